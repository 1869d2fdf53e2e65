band_step: ring settling after band-code steps, transistor bias and vi with VC at the bias's VREF
.param tseg=60n
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nbias vref bok bias
Vst stbyn 0 pwl(0 0 0.5n 0 0.55n {vdd})

* band 7, then 8, 7, 0, 15, 0 at 20 ns + k*tseg, 50 ps edges
Vb0 b0 0 pwl(0 {vdd} {20n+tseg} {vdd} {20n+tseg+50p} 0 {20n+2*tseg} 0 {20n+2*tseg+50p} {vdd}
+ {20n+3*tseg} {vdd} {20n+3*tseg+50p} 0 {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd}
+ {20n+5*tseg+50p} 0)
Vb1 b1 0 pwl(0 {vdd} {20n+tseg} {vdd} {20n+tseg+50p} 0 {20n+2*tseg} 0 {20n+2*tseg+50p} {vdd}
+ {20n+3*tseg} {vdd} {20n+3*tseg+50p} 0 {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd}
+ {20n+5*tseg+50p} 0)
Vb2 b2 0 pwl(0 {vdd} {20n+tseg} {vdd} {20n+tseg+50p} 0 {20n+2*tseg} 0 {20n+2*tseg+50p} {vdd}
+ {20n+3*tseg} {vdd} {20n+3*tseg+50p} 0 {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd}
+ {20n+5*tseg+50p} 0)
Vb3 b3 0 pwl(0 0 {20n+tseg} 0 {20n+tseg+50p} {vdd} {20n+2*tseg} {vdd} {20n+2*tseg+50p} 0
+ {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd} {20n+5*tseg+50p} 0)

Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc
* div2, div16 and cgate on CK
Cck ck 0 30f
Xvi vdd 0 vref vref nbias isum vi

.control
set num_threads=1
setplot const
let vd = 0
let th = 0
let ts = 0
let fin = 0
let worst = 0
let edges = vector(400)*0
let segs = vector(4)*0
let j = 0
op
let vd = v(vdd)
let th = vd/2
destroy all
let t0 = 20e-9
let seg = 60e-9
let tend = t0 + 6*seg
tran 19p $&tend 0 19p

* each measured step: the final frequency over the segment's last 10 ns, then the last cycle
* whose frequency lies outside 0.5 % of it
compose segs values 1 2 4 5
let j = 0
foreach step 7to8 8to7 0to15 15to0
  let ts = t0 + segs[j]*seg
  let j = j + 1
  let te = ts + seg
  let tf = te - 10e-9
  meas tran fa when v(ck)=$&th rise=1 from=$&tf to=$&te
  meas tran fb when v(ck)=$&th rise=last from=$&tf to=$&te
  let n = 1
  let tk = ts
  while tk lt fb
    meas tran tk when v(ck)=$&th rise=$&n from=$&ts
    let edges[n-1] = tk
    let n = n + 1
  end
  let nedge = n - 1
  let nfin = 0
  let k = 0
  while k lt nedge
    if (edges[k] ge fa) and (edges[k] le fb)
      let nfin = nfin + 1
    end
    let k = k + 1
  end
  let fin = (nfin - 1)/(fb - fa)
  let settle = 0
  let k = 0
  while k lt nedge - 1
    let fk = 1/(edges[k+1] - edges[k])
    if abs(fk/fin - 1) gt 0.005
      let settle = edges[k+1] - ts
    end
    let k = k + 1
  end
  let settle_ns = settle*1e9
  let fin_mhz = fin/1e6
  echo "settle_{$step}_ns = $&settle_ns"
  echo "f_{$step}_mhz = $&fin_mhz"
  if settle gt worst
    let worst = settle
  end
end
let settle_ns = worst*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
