divm_fmax: divm clocked through a copy of div2's output: M = 6 to 10 at the rating (1.05 GHz), the highest frequency for M = 7 and 10, M = 7 at 0.25 GHz
.csparam vd={vdd}
Vdd vdd 0 {vdd}
Vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rsts rst_n 200
Vck cks 0 pulse(0 {vdd} 2n 50p 50p 426p 952p)
Rck cks ckin 200

* copy of div2's output inverter and the node that drives it, with 3 fF of wire
Xbn1 ckx ckin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xbp1 ckx ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xbn2 ck ckx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xbp2 ck ckx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cck ck 0 3f

Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 {vdd}
Vm3 m3 0 0
Xdut vdd 0 ck rst_n m0 m1 m2 m3 fb divm
* FB loaded by the pfd, with REF held low, and the logic's bridge
Xpfd vdd 0 0 fb up dn upl dnl pfd
Cfb fb 0 5f
.control
let vh = 0.5*vd
* the cases: M and input frequency (GHz); fmax cases are appended as the search goes
let cm = 0*vector(48)
let cf = 0*vector(48)
let cr = 0*vector(48)
let cd = 0*vector(48)
let cm[0] = 6
let cm[1] = 7
let cm[2] = 8
let cm[3] = 9
let cm[4] = 10
let cm[5] = 7
let cf[0] = 1.05
let cf[1] = 1.05
let cf[2] = 1.05
let cf[3] = 1.05
let cf[4] = 1.05
let cf[5] = 0.25
let ncase = 6
let fmax7 = 1.05
let fmax10 = 1.05
let fb_rst_v = 0
let c = 0
while c lt 48
  if c ge ncase
    break
  end
  let mm = cm[c]
  let tp = 1e-9/cf[c]
  let b3 = mm ge 8
  let r = mm - 8*b3
  let b2 = r ge 4
  let r = r - 4*b2
  let b1 = r ge 2
  let b0 = r - 2*b1
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  alter vm0 = $&v0
  alter vm1 = $&v1
  alter vm2 = $&v2
  alter vm3 = $&v3
  let pw = tp/2 - 50p
  alter @vck[pulse] = [ 0 $&vd 2n 50p 50p $&pw $&tp ]
  let nper = 4.5
  if cf[c] lt 0.5
    let nper = 3.5
  end
  let tstop = 10n + nper*mm*tp
  let tst = tp/100
  tran $&tst $&tstop 0 10p
  if c eq 0
    let fb_rst_v = v(fb)[0]
  end
  * judge FB
  let n = length(time)
  let t1 = time[1,n-1]
  let t0 = time[0,n-2]
  let dt = t1 - t0
  let win = t1 ge 10n
  let x = v(fb)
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
    let ef = (((a0 gt vh) - (a1 gt vh)) gt 0.5) * w2
    let tcf = t0 + (vh - a0)*dt/((a1 - a0) + (1 - ef)*1e3)
    let cd[c] = 100*(mean(tcf*ef) - mean(tc*er*w2))*(n-1)/(tl - tf)
  end
  if good gt 0.5
    let cr[c] = cnt/(nedge - 1)
  end
  let pass = abs(cr[c] - mm) lt 0.001
  * fmax search from the rated cases of M = 7 and 10, then 1.2 GHz on in 0.2 GHz steps
  let grow = 0
  if cf[c] gt 1.0
    if pass gt 0.5
      let grow = 1
    end
  end
  if grow gt 0.5
    if mm eq 7
      let fmax7 = cf[c]
    end
    if mm eq 10
      let fmax10 = cf[c]
    end
    let nextf = cf[c] + 0.2
    if cf[c] lt 1.1
      let nextf = 1.2
    end
    let spot = (mm eq 7) + (mm eq 10)
    if nextf lt 4.05
      if spot gt 0.5
        let cm[ncase] = mm
        let cf[ncase] = nextf
        let ncase = ncase + 1
      end
    end
  end
  if c lt 5
    if pass lt 0.5
      if mm eq 7
        let fmax7 = 0
      end
      if mm eq 10
        let fmax10 = 0
      end
    end
  end
  let c = c + 1
end
let ratio_m6 = cr[0]
let ratio_m7 = cr[1]
let ratio_m8 = cr[2]
let ratio_m9 = cr[3]
let ratio_m10 = cr[4]
let fb_duty_m7_pct = cd[1]
let fb_duty_m10_pct = cd[4]
let ok_250m = abs(cr[5] - 7) lt 0.001
let fmax_ghz = fmax7
if fmax10 lt fmax7
  let fmax_ghz = fmax10
end
echo "ratio_m6 = $&ratio_m6"
echo "ratio_m7 = $&ratio_m7"
echo "ratio_m8 = $&ratio_m8"
echo "ratio_m9 = $&ratio_m9"
echo "ratio_m10 = $&ratio_m10"
echo "fb_duty_m7_pct = $&fb_duty_m7_pct"
echo "fb_duty_m10_pct = $&fb_duty_m10_pct"
echo "fmax_ghz = $&fmax_ghz"
echo "ok_250m = $&ok_250m"
echo "fb_rst_v = $&fb_rst_v"
.endc
.end
