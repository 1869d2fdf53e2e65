osc_park: a running ring parked by STBY_N and restarted, at bands 0 and 15 and the band nearest 1000 MHz
* the analog top level in the band search, then in standby
.param bb0=0 bb1=0 bb2=0 bb3=0 tsd=100n tpw=5n
* operating point parked, as STBY_N low leaves it
.ic v(xosc.e)=0 v(xosc.pr)={vdd} v(xosc.x2)=0
Vdd vdd 0 {vdd}
* the oscillator on its own supply
Vddo vddo 0 {vdd}

Xbias vdd 0 vdd 0 nbias vref bok bias
Xhold vdd 0 vc vdd vref hold
Xvi vdd 0 vc vref nbias isum vi
Xcpi vdd 0 up dn 0 nctl vc cp_int
Xcpp vdd 0 up dn 0 nctl isum cp_prop
Xwin vdd 0 vc vref nbias 0 above below vcwin
Cab above 0 5f
Cbe below 0 5f

* band code
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
* STBY_N and DIV_RST_N from the logic's bridge: released at 0.5 ns, low for tpw from tsd
Vs1 s1 0 pwl(0 0 0.475n 0 0.525n {vdd})
Vs2 stbys s1 pulse(0 {-vdd} {tsd} 50p 50p {tpw} 1)
Rs stbys stbyn 200
Xosc vddo 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc

* REF, the PFD and CK's loads, the gate closed and div16 off
Vref refs 0 pulse(0 {vdd} 3n 50p 50p 9.95n 20n)
Rref refs ref 200
Xpfd vdd 0 ref fb up dn upl dnl pfd
Cupl upl 0 5f
Cdnl dnl 0 5f
Xdiv2 vdd 0 ck stbyn ck2 div2
Xdivm vdd 0 ck2 stbyn 0 vdd 0 vdd fb divm
Xdiv16 vdd 0 ck 0 mon div16
Xcg vdd 0 ck 0 gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
Cfb fb 0 5f
Cmon mon 0 5f

.control
setplot const
let vd = 0
let th = 0
let fband = vector(16)*0
let bsel = 0
let ckpark = 0
let iratio = 0
let phmin = 1
let trest = 0
let idd1g = 0
let tper = 0
let tlast = 0
op
let vd = v(vdd)
let th = vd/2
destroy all
setplot const

* band table, each run sized from the band below
* max step 15.7 ps: whole steps on REF's 20 ns grid stall the solver
let fest = 300e6
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bv = $b
  let x0 = bv - 2*floor(bv/2)
  let x1 = floor(bv/2) - 2*floor(bv/4)
  let x2 = floor(bv/4) - 2*floor(bv/8)
  let x3 = floor(bv/8)
  alterparam bb0 = $&x0
  alterparam bb1 = $&x1
  alterparam bb2 = $&x2
  alterparam bb3 = $&x3
  let tlast = 0.5e-9 + 7.5/fest
  reset
  tran 15.7p $&tlast 0 15.7p
  meas tran ta when v(ck)=th rise=2
  meas tran tb when v(ck)=th rise=6
  let fband[bv] = 4/(tb-ta)
  let fest = fband[bv]
  let fm = fband[bv]/1e6
  echo f_b{$b}_mhz = $&fm
  destroy all
end

let dbest = 1e12
let k = 0
while k < 16
  if abs(fband[k]-1e9) < dbest
    let dbest = abs(fband[k]-1e9)
    let bsel = k
  end
  let k = k + 1
end
let fsel = fband[bsel]/1e6
echo band_1ghz = $&bsel
echo f_band_1ghz_mhz = $&fsel

* park runs: 8 phases at band_1ghz, 3 at bands 0 and 15
let runs = vector(14)*0
let runb = vector(14)*0
let k = 0
while k < 8
  let runs[k] = k
  let runb[k] = bsel
  let k = k + 1
end
let runs[8] = 0
let runs[9] = 3
let runs[10] = 7
let runs[11] = 0
let runs[12] = 3
let runs[13] = 7
let runb[11] = 15
let runb[12] = 15
let runb[13] = 15
let r = 0
while r < 14
  let bv = runb[r]
  let x0 = bv - 2*floor(bv/2)
  let x1 = floor(bv/2) - 2*floor(bv/4)
  let x2 = floor(bv/4) - 2*floor(bv/8)
  let x3 = floor(bv/8)
  alterparam bb0 = $&x0
  alterparam bb1 = $&x1
  alterparam bb2 = $&x2
  alterparam bb3 = $&x3
  let tper = 1/fband[bv]
* STBY_N's corners on a 0.1 ps grid: a corner within a few ulp of a time step stalls the solver
  let tpk = 1e-13*floor(6*tper/1e-13)
  let ts = 1e-13*floor((0.5e-9 + 8*tper + runs[r]*tper/10)/1e-13)
  let tr = ts + tpk + 50e-12
  let tend = tr + 4*tper
  alterparam tpw = $&tpk
  alterparam tsd = $&ts
  reset
  tran 15.7p $&tend 0 15.7p
  meas tran ta when v(ck)=th rise=2
  meas tran tb when v(ck)=th rise=6
  let trun = (tb-ta)/4
  meas tran tf1 when v(ck)=th fall=last from=tb to=$&tr
  meas tran tr0 when v(ck)=th rise=last from=tb to=tf1
  meas tran tf0 when v(ck)=th fall=last from=tb to=tr0
  meas tran trr when v(ck)=th rise=1 from=$&tr
  meas tran tfr when v(ck)=th fall=1 from=trr
  meas tran trr2 when v(ck)=th rise=1 from=tfr
  meas tran tfr2 when v(ck)=th fall=1 from=trr2
* CK and current from two periods after the fall to the rise
  let tq = ts + 2*trun
  meas tran ckmax max v(ck) from=$&tq to=$&tr
  meas tran iddp avg i(vddo) from=$&tq to=$&tr
  meas tran idd0 avg i(vddo) from=0.1n to=0.45n
  let p = vector(5)*0
  let p[0] = tr0 - tf0
  let p[1] = tf1 - tr0
  let p[2] = tfr - trr
  let p[3] = trr2 - tfr
  let p[4] = tfr2 - trr2
  let pm = vecmin(p)/trun
  if pm < phmin
    let phmin = pm
  end
  if ckmax > ckpark
    let ckpark = ckmax
  end
  if iddp/idd0 > iratio
    let iratio = iddp/idd0
  end
  if bv eq bsel
    if -iddp > idd1g
      let idd1g = -iddp
    end
  end
  if trr - tr > trest
    let trest = trr - tr
  end
  destroy all
  let r = r + 1
end
let park_ck_pct = 100*ckpark/vd
let park_idd_ratio = iratio
let park_idd_ua = idd1g*1e6
let park_min_phase_pct = 100*phmin
let restart_delay_ps = trest*1e12
print park_ck_pct park_idd_ratio park_idd_ua park_min_phase_pct restart_delay_ps
.endc
.end
