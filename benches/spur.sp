spur: 50 MHz reference spur at the 1000 MHz output from the transistor pfd, both pumps and vi on the ring's bias, with the ring's measured gain
* bias, osc, vi, hold, cp_int, cp_prop and pfd as in the core; REF and FB from bench sources through
* 200 ohm with 50 ps edges
* CK carries div2, div16 with MON off and the output gate open, as in lock; div2's reset is STBY_N
* the ring, started from park at 0.5 ns with VC preset to VREF, picks the band nearest 1000 MHz and
* gives K_ico with 10 uA more into ISUM; it is then parked, which keeps ISUM and NCTL, while the
* pumps run in lock
.param bb0=0 bb1=0 bb2=0 bb3=0 ik=0 run=1 fbdel=0
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Xbias vdd 0 en fast nbias vref bias_ok bias
Cok bias_ok 0 5f

* ring and its current
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vstby stbys 0 pwl(0 0 0.475n 0 0.525n {vdd*run})
Rstby stbys stbyn 200
Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc
Ik vaux isum {ik}

* CK's loads; div16 and divm by their input stages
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

* integral path: VC held at VREF while the ring runs; in the pump runs released at 1 ns
Vpre pres 0 pwl(0 {vdd} 0.975n {vdd} 1.025n {vdd*run})
Rpre pres preset 200
Xhold vdd 0 vc preset vref hold
Xvi vdd 0 vc vref nbias ivi vi
Vsv ivi isum 0

* pumps, enabled, on the pfd's outputs; the current senses are in series with their outputs
Xcpi vdd 0 up dn en nctl icp cp_int
Vsi icp vc 0
Xcpp vdd 0 up dn en nctl ipp cp_prop
Vsp ipp isum 0

* REF at 50 MHz from 4 ns; FB the same, later by fbdel
Vref ref0 0 pulse(0 {vdd} 3.975n 50p 50p 9.95n 20n)
Rref ref0 ref 200
Vfb fb0 0 pulse(0 {vdd} {3.975n+fbdel} 50p 50p 9.95n 20n)
Rfb fb0 fb 200
Xpfd vdd 0 ref fb up dn upl dnl pfd
* the logic's bridges on UP, DN, UPL and DNL
Cup up 0 5f
Cdn dn 0 5f
Cupl upl 0 5f
Cdnl dnl 0 5f

* the current into ISUM from cp_prop and vi, projected on the reference's fundamental
Bic pc 0 v = (i(vsp) + i(vsv))*cos(2*pi*50e6*time)
Bis ps 0 v = (i(vsp) + i(vsv))*sin(2*pi*50e6*time)
Bpc qc 0 v = i(vsp)*cos(2*pi*50e6*time)
Bps qs 0 v = i(vsp)*sin(2*pi*50e6*time)
.control
* kept across runs in the constant plot
setplot const
let fout = 1e9
let fref = 50e6
let vth = 0
let band = 8
let f = 0
let fb = vector(16)*0
let bv = 0
let x0 = 0
let x1 = 0
let x2 = 0
let x3 = 0
let np1 = 0
let np2 = 0
let nr = 0
let k = 0
let fk = 0
let lo = 0
let hi = 0
let mid = 0
let qi = 0
let qlo = 0
let qhi = 0
let side = 0
let w = 0
let done = 0
let qp = 0
let i1 = 0
let i1p = 0
op
let vth = 0.5*v(vdd)
destroy all

* band nearest fout: the highest band at or below it by halving the codes, then the band above it;
* each ring run is 10 ns and its last four periods count
let band = 0
foreach step 8 4 2 1 0
  let bv = band + $step
  if $step = 0
    let bv = band + 1
  end
  if bv > 15
    let bv = 15
  end
  if fb[bv] = 0
    let x0 = bv - 2*floor(bv/2)
    let x1 = floor(bv/2) - 2*floor(bv/4)
    let x2 = floor(bv/4) - 2*floor(bv/8)
    let x3 = floor(bv/8)
    alterparam bb0 = $&x0
    alterparam bb1 = $&x1
    alterparam bb2 = $&x2
    alterparam bb3 = $&x3
    reset
    tran 2p 10n 0 20p
    let np1 = length(time) - 1
    let np2 = length(time) - 2
    let c = v(ck) gt vth
    let d = c[1,$&np1] - c[0,$&np2]
    let nr = mean(d gt 0)*length(d)
    let k = nr - 4
    meas tran ta when v(ck)=$&vth rise=$&k > /dev/null
    meas tran tb when v(ck)=$&vth rise=$&nr > /dev/null
    let f = 4/(tb - ta)
    setplot const
    let fb[bv] = f
    destroy all
  end
  if $step > 0
    if fb[bv] <= fout
      let band = bv
    end
  end
end
if abs(fb[bv] - fout) < abs(fb[band] - fout)
  let band = bv
end
let f = fb[band]

* K_ico: the same band with 10 uA more into ISUM
let bv = band
let x0 = bv - 2*floor(bv/2)
let x1 = floor(bv/2) - 2*floor(bv/4)
let x2 = floor(bv/4) - 2*floor(bv/8)
let x3 = floor(bv/8)
alterparam bb0 = $&x0
alterparam bb1 = $&x1
alterparam bb2 = $&x2
alterparam bb3 = $&x3
alterparam ik = 10u
reset
tran 2p 10n 0 20p
let np1 = length(time) - 1
let np2 = length(time) - 2
let c = v(ck) gt vth
let d = c[1,$&np1] - c[0,$&np2]
let nr = mean(d gt 0)*length(d)
let k = nr - 4
meas tran ta when v(ck)=$&vth rise=$&k > /dev/null
meas tran tb when v(ck)=$&vth rise=$&nr > /dev/null
let fk = 4/(tb - ta)
setplot const
destroy all
alterparam ik = 0
let kico = (fk - f)/10e-6

* lock: the FB delay for zero net integral-pump charge over the second reference period (23 to
* 43 ns), with the ring parked and VC released; charge to 1e-18 C, since the pulses carry a few fC.
* the bracket starts at -20 and +20 ps and walks out, doubling, towards the root its two ends
* point at; inside it, false position with the stale end's charge halved (illinois). ends when
* the charge is within 0.02 fC or the bracket is 0.05 ps wide, 16 runs at most
alterparam run = 0
let k = 0
let done = 0
let side = 0
let lo = -20e-12
let hi = 20e-12
let qlo = 0
let qhi = 0
let w = 0
while (k < 16) and (done = 0)
  let mid = lo
  if k = 1
    let mid = hi
  end
  if k > 1
    let mid = lo - qlo*(hi - lo)/(qhi - qlo)
  end
  if (k > 1) and (qlo*qhi > 0)
    let w = hi - lo
    if mid > hi
      let lo = hi
      let qlo = qhi
      let mid = hi + 2*w
    else
      let hi = lo
      let qhi = qlo
      let mid = lo - 2*w
    end
  end
  alterparam fbdel = $&mid
  reset
  option reltol=3e-4 abstol=1e-14 chgtol=1e-18
  tran 2p 45n 0 100p
  meas tran qi integ i(vsi) from=23n to=43n > /dev/null
  if k = 0
    let qlo = qi
  end
  if k = 1
    let qhi = qi
  end
  if k > 1
    if (qlo*qhi > 0) and (mid > hi)
      let hi = mid
      let qhi = qi
    end
    if (qlo*qhi > 0) and (mid < lo)
      let lo = mid
      let qlo = qi
    end
    if (mid > lo) and (mid < hi)
      if abs(qi) < 0.02e-15
        let done = 1
      else
        if qi*qlo > 0
          let lo = mid
          let qlo = qi
          if side = -1
            let qhi = qhi/2
          end
          let side = -1
        else
          let hi = mid
          let qhi = qi
          if side = 1
            let qlo = qlo/2
          end
          let side = 1
        end
      end
      if (done = 0) and (hi - lo < 0.05e-12)
        let done = 1
      end
    end
  end
  if done = 0
    destroy all
  end
  let k = k + 1
end
if done = 0
  echo "error: the integral pump's net charge did not reach zero"
end

* the last run's currents into ISUM over that period
meas tran qp integ i(vsp) from=23n to=43n > /dev/null
meas tran ac integ v(pc) from=23n to=43n > /dev/null
meas tran as integ v(ps) from=23n to=43n > /dev/null
meas tran bc integ v(qc) from=23n to=43n > /dev/null
meas tran bs integ v(qs) from=23n to=43n > /dev/null
let i1 = 2*fref*sqrt(ac^2 + as^2)
let i1p = 2*fref*sqrt(bc^2 + bs^2)
destroy all

let ref_spur_dbc = 20*log10(kico*i1/(2*fref))
let prop_spur_dbc = 20*log10(kico*i1p/(2*fref))
let kico_mhz_per_ua = kico/1e12
let f_band_mhz = f/1e6
let offset_ps = mid*1e12
let q_int_fc = qi*1e15
let q_prop_fc = qp*1e15
let i1_na = i1*1e9
if done = 1
  echo "band = $&band"
  echo "f_band_mhz = $&f_band_mhz"
  echo "kico_mhz_per_ua = $&kico_mhz_per_ua"
  echo "offset_ps = $&offset_ps"
  echo "q_int_fc = $&q_int_fc"
  echo "q_prop_fc = $&q_prop_fc"
  echo "i1_na = $&i1_na"
  echo "prop_spur_dbc = $&prop_spur_dbc"
  echo "ref_spur_dbc = $&ref_spur_dbc"
end
.endc
.end
