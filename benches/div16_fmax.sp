div16_fmax: div16 clocked through the ring's CK buffer: ratio at the rating (2.1 GHz), the highest frequency, 0.5 GHz, and MON held while EN = 0
.csparam vd={vdd}
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 2n 50p 50p 188p 476p)
Rck cks ckin 200
Ven ens 0 pwl(0 0 10n 0 10.05n {vdd} 60n {vdd} 60.05n 0)
Ren ens en 200

* copy of the osc's CK buffer
Xbn1 ckb ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbp1 ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn2 ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* MON loaded by the logic
Xdut vdd 0 ck en mon div16
Cmon mon 0 10f

* the rest of CK's loads: the dividers at M = 10, the output gate open
Xdiv2 vdd 0 ck vdd ck2 div2
Xdivm vdd 0 ck2 vdd 0 vdd 0 vdd fb divm
Xcg vdd 0 ck vdd gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
* the logic's bridge on FB
Cfb fb 0 5f
.control
let vh = 0.5*vd
let cf = 0*vector(40)
let cs = 0*vector(40)
let cr = 0*vector(40)
let cf[0] = 2.1
let cf[1] = 0.5
let cf[2] = 1.6
let cs[2] = 1
let ncase = 3
let fmax_ghz = 0
let offx = 0
let c = 0
while c lt 40
  if c ge ncase
    break
  end
  let tp = 1e-9/cf[c]
  let pw = tp/2 - 50p
  alter @vck[pulse] = [ 0 $&vd 2n 50p 50p $&pw $&tp ]
  let nper = 4.5
  if cf[c] lt 0.9
    let nper = 3.5
  end
  let tfall = 12n + nper*16*tp
  let tfall2 = tfall + 50p
  let tstop = tfall + 30n
  alter @ven[pwl] = [ 0 0 10n 0 10.05n $&vd $&tfall $&vd $&tfall2 0 ]
  let tst = tp/100
  tran $&tst $&tstop 0 10p
  * judge MON
  let n = length(time)
  let t1 = time[1,n-1]
  let t0 = time[0,n-2]
  let dt = t1 - t0
  let win = (t1 ge 12n) * (t1 le tfall)
  let offw = (t1 ge 2n) * (t1 lt 10n) + (t1 gt (tfall + 1n))
  let x = v(mon)
  let a1 = x[1,n-1]
  let a0 = x[0,n-2]
  foreach lev 0.2 0.5 0.8
    let offx = offx + nint(mean((((a1 gt $lev*vd) - (a0 gt $lev*vd)) ne 0)*offw)*(n-1))
  end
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
  let pass = abs(cr[c] - 16) lt 0.001
  * fmax search from 1.6 GHz in 0.2 GHz steps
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
let ratio = cr[0]
let ok_500m = abs(cr[1] - 16) lt 0.001
let mon_toggles_off = offx
echo "ratio = $&ratio"
echo "fmax_ghz = $&fmax_ghz"
echo "ok_500m = $&ok_500m"
echo "mon_toggles_off = $&mon_toggles_off"
.endc
.end
