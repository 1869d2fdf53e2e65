band_step: ring settling after band-code steps, transistor bias and vi with VC at the bias's VREF
.param tseg=60n
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nbias vref bok bias
* STBY_N and div2's reset rise together, as the logic raises them
Vst sts 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rst sts stbyn 200

* band 7, then 8, 7, 0, 15, 0 at 20 ns + k*tseg, 50 ps edges through 200 ohm
Vb0 b0s 0 pwl(0 {vdd} {20n+tseg} {vdd} {20n+tseg+50p} 0 {20n+2*tseg} 0 {20n+2*tseg+50p} {vdd}
+ {20n+3*tseg} {vdd} {20n+3*tseg+50p} 0 {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd}
+ {20n+5*tseg+50p} 0)
Vb1 b1s 0 pwl(0 {vdd} {20n+tseg} {vdd} {20n+tseg+50p} 0 {20n+2*tseg} 0 {20n+2*tseg+50p} {vdd}
+ {20n+3*tseg} {vdd} {20n+3*tseg+50p} 0 {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd}
+ {20n+5*tseg+50p} 0)
Vb2 b2s 0 pwl(0 {vdd} {20n+tseg} {vdd} {20n+tseg+50p} 0 {20n+2*tseg} 0 {20n+2*tseg+50p} {vdd}
+ {20n+3*tseg} {vdd} {20n+3*tseg+50p} 0 {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd}
+ {20n+5*tseg+50p} 0)
Vb3 b3s 0 pwl(0 0 {20n+tseg} 0 {20n+tseg+50p} {vdd} {20n+2*tseg} {vdd} {20n+2*tseg+50p} 0
+ {20n+4*tseg} 0 {20n+4*tseg+50p} {vdd} {20n+5*tseg} {vdd} {20n+5*tseg+50p} 0)
Rb0 b0s b0 200
Rb1 b1s b1 200
Rb2 b2s b2 200
Rb3 b3s b3 200

Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc

* CK's loads as in lock: div2, div16 off and the output gate open
* div16 and divm by their input stages
Xdiv2 vdd 0 ck stbyn ck2 div2
Xcg vdd 0 ck vdd gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
* div16's clock input: with EN low it holds the rest of the cell still
Xd16a enb16 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd16b enb16 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd16c nn16 enb16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd16d c16 ck nn16 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd16e c16 ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xd16f c16 enb16 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* divm's clock gates on CK2, each channel on its own rail
Xdmp1 vdd ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=7
Xdmp2 vdd ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 m=4
Xdmn1 0 ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
Xdmn2 0 ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=4
Xdmn3 0 ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=5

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
