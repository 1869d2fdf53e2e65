park_aperture: STBY_N and GATE falling together at the park's critical instant, at the bands nearest 600 and 1000 MHz
* the analog top level with the gate open, then standby and the gate's close as the logic's bridge
* drives them at once; the fall stepped over one CK period, bisected onto the instant at which the
* park moves to the next CK cycle until the bracket is under 0.01 fs, stepped at 0.02 to 5 fs on
* both sides of that instant, then refined around the shortest CLKOUT phase
* operating point parked, as STBY_N low leaves it
.ic v(xosc.e)=0 v(xosc.pr)={vdd} v(xosc.x2)=0
Vdd vdd 0 {vdd}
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
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
* edge times held as voltages, so a run alters them in double precision: GATE's rise in ns,
* the fall's base in ns and its offset in fs
Vtg tg 0 100
Vtf0 tf0 0 100
Vtf1 tf1 0 0
* STBY_N and DIV_RST_N released at 0.5 ns, GATE raised at tg, both falling at tf0 + tf1,
* 50 ps edges through 200 ohm as the logic's bridge drives them
Bs stbys 0 V = {vdd}*min(max((time-0.5n)/50p+0.5, 0), 1)
+ *(1-min(max((time-v(tf0)*1e-9-v(tf1)*1e-15)/50p+0.5, 0), 1))
Rs stbys stbyn 200
Bg gates 0 V = {vdd}*min(max((time-v(tg)*1e-9)/50p+0.5, 0), 1)
+ *(1-min(max((time-v(tf0)*1e-9-v(tf1)*1e-15)/50p+0.5, 0), 1))
Rg gates gate 200
Xosc vddo 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc

* REF, the PFD and CK's loads, div16 off
Vref refs 0 pulse(0 {vdd} 3n 50p 50p 9.95n 20n)
Rref refs ref 200
Xpfd vdd 0 ref fb up dn upl dnl pfd
Cupl upl 0 5f
Cdnl dnl 0 5f
Xdiv2 vdd 0 ck stbyn ck2 div2
Xdivm vdd 0 ck2 stbyn 0 vdd 0 vdd fb divm
Xdiv16 vdd 0 ck 0 mon div16
Xcg vdd 0 ck gate gck cgate
Xob vdd 0 gck clkout obuf
Cout clkout 0 100f
Cfb fb 0 5f
Cmon mon 0 5f

.control
setplot const
let vd = 0
let th = 0
let fband = vector(16)*0
let phmin = 1
let nsel = vector(2)*0
let nsel[0] = 12
let nsel[1] = 20
let bsel = vector(2)*0
let brk = vector(2)*0
let nrun = 0
* largest step in the park runs
let tmx = 15.7e-12
* offsets about the instant, and refinement passes about the shortest phase
compose offa values 0.02e-15 0.05e-15 0.1e-15 0.2e-15 0.3e-15 0.5e-15 0.7e-15 1e-15 2e-15 5e-15
let noff = length(offa)
let nref = 4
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
  let vb = vd*x0
  alter vb0 dc = vb
  let vb = vd*x1
  alter vb1 dc = vb
  let vb = vd*x2
  alter vb2 dc = vb
  let vb = vd*x3
  alter vb3 dc = vb
  let tlast = 0.5e-9 + 7.5/fest
  tran 15.7p $&tlast 0 15.7p
  meas tran ta when v(ck)=th rise=2
  meas tran tb when v(ck)=th rise=6
  let fband[bv] = 4/(tb-ta)
  let fest = fband[bv]
  destroy all
end

let n = 0
while n < 2
  let ftgt = nsel[n]*50e6
  let dbest = 1e12
  let k = 0
  while k < 16
    if abs(fband[k]-ftgt) < dbest
      let dbest = abs(fband[k]-ftgt)
      let bsel[n] = k
    end
    let k = k + 1
  end
  let bv = bsel[n]
  let x0 = bv - 2*floor(bv/2)
  let x1 = floor(bv/2) - 2*floor(bv/4)
  let x2 = floor(bv/4) - 2*floor(bv/8)
  let x3 = floor(bv/8)
  let vb = vd*x0
  alter vb0 dc = vb
  let vb = vd*x1
  alter vb1 dc = vb
  let vb = vd*x2
  alter vb2 dc = vb
  let vb = vd*x3
  alter vb3 dc = vb
  let tper = 1/fband[bv]
  let tg = (0.5e-9 + 4*tper)*1e9
  alter vtg dc = tg
  let ts0 = 0.5e-9 + 10*tper
  let tf = ts0*1e9
  alter vtf0 dc = tf
* stage 0: runs 0 to 8 step the fall over one period; stage 1: bisection between the two steps
* the park moved across, lo parking a cycle earlier than hi; stage 2: offsets on both sides of
* the instant; stage 3: steps either side of the shortest phase so far, at ob
  let tpc = vector(9)*0
  let lo = 0
  let hi = 0
  let plo = 0
  let i = 0
  let j = 0
  let stage = 0
  let tc = 0
  let ob = 0
  let pb = 2
  let hs = 0
  let pa = 2
  let da = 0
  let done = 0
  while done < 1
    if stage eq 0
      let dl = i*tper/8
    end
    if stage eq 1
      let dl = (lo + hi)/2
    end
    if stage eq 2
      let jj = floor(j/2)
      let dl = tc + offa[jj]
      if j - 2*jj > 0
        let dl = tc - offa[jj]
      end
    end
    if stage eq 3
      let dl = ob + hs
      if j - 2*floor(j/2) eq 0
        let dl = ob - hs
      end
    end
    let ts = ts0 + dl
    let tend = ts + 5*tper
    let df = dl*1e15
    alter vtf1 dc = df
    let drel = (dl - tc)*1e15
    tran $&tmx $&tend 0 $&tmx
    let nrun = nrun + 1
    meas tran ta when v(ck)=th rise=2
    meas tran tb when v(ck)=th rise=6
    let trun = (tb-ta)/4
    meas tran tpk when v(ck)=th fall=last
    let tq = tend - 1.5*tper
    meas tran ckend max v(ck) from=$&tq to=$&tend
* CLKOUT's last three high and low phases before it stops
    let tw = ts - 3*tper
    meas tran of3 when v(clkout)=th fall=last from=$&tw
    meas tran or3 when v(clkout)=th rise=last from=$&tw to=of3
    meas tran of2 when v(clkout)=th fall=last from=$&tw to=or3
    meas tran or2 when v(clkout)=th rise=last from=$&tw to=of2
    meas tran of1 when v(clkout)=th fall=last from=$&tw to=or2
    meas tran or1 when v(clkout)=th rise=last from=$&tw to=of1
    meas tran omax max v(clkout) from=of3 to=$&tend
    let p = vector(5)*0
    let p[0] = of1 - or1
    let p[1] = or2 - of1
    let p[2] = of2 - or2
    let p[3] = or3 - of2
    let p[4] = of3 - or3
    let pm = vecmin(p)/trun
* a ring still running, or a runt on CLKOUT after its last fall, is no park
    if ckend > th
      let pm = 0
    end
    if omax > th
      let pm = 0
    end
    if pm < phmin
      let phmin = pm
    end
    echo run $&i stage $&stage band $&bv from the instant $&drel fs park $&tpk phase $&pm
* each pass tries ob - hs and ob + hs, keeps the shortest of the three and halves hs
    if stage eq 3
      if j - 2*floor(j/2) eq 0
        let pa = pm
        let da = dl
      else
        let dnew = ob
        let pnew = pb
        if pa < pnew
          let dnew = da
          let pnew = pa
        end
        if pm < pnew
          let dnew = dl
          let pnew = pm
        end
        let ob = dnew
        let pb = pnew
        let hs = hs/2
      end
      let j = j + 1
      if j >= 2*nref
        let done = 1
      end
    end
* the sample with the shortest phase so far
    if stage eq 2
      if pm < pb
        let pb = pm
        let ob = dl
      end
      let j = j + 1
      if j >= 2*noff
* the first step a quarter of the shortest phase's offset from the instant
        let hs = abs(ob - tc)/4
        let stage = 3
        let j = 0
      end
    end
    if stage eq 1
      if tpk - plo > tper/2
        let hi = dl
      else
        let lo = dl
      end
      if hi - lo < 1e-17
        let brk[n] = (hi - lo)*1e15
        let tc = (lo + hi)/2
        let stage = 2
      end
    end
    if stage eq 0
      let tpc[i] = tpk
      if i > 0
        if hi eq 0
          if tpk - tpc[i-1] > tper/2
            let lo = dl - tper/8
            let hi = dl
            let plo = tpc[i-1]
          end
        end
      end
      if i eq 8
        let stage = 1
        if hi eq 0
          echo no park step found over one period at band $&bv
          let phmin = -1
          let done = 1
        end
      end
    end
    let i = i + 1
    destroy all
  end
  let n = n + 1
end
let clkout_min_phase_pct = 100*phmin
let band_n12 = bsel[0]
let band_n20 = bsel[1]
let bracket_fs = vecmax(brk)
print clkout_min_phase_pct band_n12 band_n20 bracket_fs nrun
.endc
.end
