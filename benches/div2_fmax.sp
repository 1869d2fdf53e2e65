div2_fmax: div2 clocked through the ring's CK buffer: the highest frequency, the rating (2.1 GHz) and 0.5 GHz
.csparam vd={vdd}
Vdd vdd 0 {vdd}
Vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rsts rst_n 200
Vck cks 0 pulse(0 {vdd} 2n 50p 50p 450p 1n)
Rck cks ckin 200

* copy of the osc's CK buffer
Xbn1 ckb ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbp1 ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn2 ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

Xdut vdd 0 ck rst_n q div2

* the rest of CK's loads: div16 off, the output gate open; divm at M = 10 on Q
Xdiv16 vdd 0 ck 0 mon div16
Xcg vdd 0 ck vdd gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
Xdivm vdd 0 q rst_n 0 vdd 0 vdd fb divm
* the logic's bridges on FB and MON
Cfb fb 0 5f
Cmon mon 0 5f
.control
let vh = 0.5*vd
let cf = 0*vector(40)
let cs = 0*vector(40)
let cr = 0*vector(40)
let cf[0] = 0.5
let cf[1] = 2.1
let cf[2] = 1.0
let cs[2] = 1
let ncase = 3
let fmax_ghz = 0
let q_rst_v = 0
let c = 0
while c lt 40
  if c ge ncase
    break
  end
  let tp = 1e-9/cf[c]
  let pw = tp/2 - 50p
  alter @vck[pulse] = [ 0 $&vd 2n 50p 50p $&pw $&tp ]
  let tstop = 5n + 10.5*2*tp
  let tst = tp/100
  tran $&tst $&tstop 0 10p
  if c eq 0
    let q_rst_v = v(q)[0]
  end
  * judge Q
  let n = length(time)
  let t1 = time[1,n-1]
  let t0 = time[0,n-2]
  let dt = t1 - t0
  let win = t1 ge 5n
  let x = v(q)
  let a1 = x[1,n-1]
  let a0 = x[0,n-2]
  let er = (((a1 gt vh) - (a0 gt vh)) gt 0.5) * win
  let nedge = nint(mean(er)*(n-1))
  let good = 0
  let cnt = 0
  if nedge ge 3
    let good = 1
    let tc = t0 + (vh - a0)*dt/((a1 - a0) + (1 - er)*1e3)
    let tf = vecmin(tc*er + (1 - er))
    let tl = vecmax(tc*er)
    let p = (tl - tf)/(nedge - 1)
    let w2 = (t1 ge (tf - p/4)) * (t1 lt (tl - p/4))
    foreach lev 0.2 0.5 0.8
      let nr = nint(mean((((a1 gt $lev*vd) - (a0 gt $lev*vd)) gt 0.5)*w2)*(n-1))
      let nf = nint(mean((((a0 gt $lev*vd) - (a1 gt $lev*vd)) gt 0.5)*w2)*(n-1))
      if abs(nr - nedge + 1) gt 0.5
        let good = 0
      end
      if abs(nf - nedge + 1) gt 0.5
        let good = 0
      end
    end
    let idx = nint(avg(er)*(vector(n-1) + 1))
    let tprev = tf
    let k = 1
    while k lt nedge
      let k = k + 1
      let tk = vecmax(tc*er*(idx eq k))
      let pk = (tk - tprev)/tp
      if abs(pk - nint(pk)) gt 0.25
        let good = 0
      end
      let cnt = cnt + nint(pk)
      let tprev = tk
    end
  end
  if good gt 0.5
    let cr[c] = cnt/(nedge - 1)
  end
  let pass = abs(cr[c] - 2) lt 0.001
  * fmax search from 1.0 GHz in 0.2 GHz steps
  if cs[c] gt 0.5
    if pass gt 0.5
      let fmax_ghz = cf[c]
      let nextf = cf[c] + 0.2
      if nextf lt 6.05
        let cf[ncase] = nextf
        let cs[ncase] = 1
        let ncase = ncase + 1
      end
    end
  end
  let c = c + 1
end
let ok_500m = abs(cr[0] - 2) lt 0.001
let ok_rated = abs(cr[1] - 2) lt 0.001
echo "fmax_ghz = $&fmax_ghz"
echo "ok_rated = $&ok_rated"
echo "ok_500m = $&ok_500m"
echo "q_rst_v = $&q_rst_v"
.endc
.end
