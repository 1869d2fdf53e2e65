duty: osc, cgate and obuf serving the 1000 MHz output with the dividers on CK, stepping STBY_N, band code and gate enable, and a reset while running
* NBIAS from a bench unit and vi's current from a bench source
* CK carries div2, with divm's input stage behind it, and div16's input stage with MON off, as in
* lock; div2's reset is STBY_N, which the logic drops and raises with it
* the logic's pins through 200 ohm with 50 ps edges
* the ring is set to the output's frequency first, as the loop would: the band nearest it with
* vi's 50 uA, then the current that brings it there
* the test run writes CLKOUT; the post script takes its least phase as a share of 1 ns
.param bx0=0 bx1=0 bx2=0 bx3=0 by0=0 by1=0 by2=0 by3=0
.param ta1=5n ta2=6n ta3=7n ta4=8n test=0 ivi=50u
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}
Inb vaux nbias 10u
Xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Ivi vaux isum {ivi}

* steps other than EN's near CK's rises fall at whole nanoseconds plus multiples of 0.618 ns, so
* that their phases spread over CK's period; the samples' mismatch moves them further

* band code bx; in the test run one band up (by) from 13.618 to 16.236 ns, with the gate closed
* as the sequencer closes it for a band step
Vb0 b0s 0 pwl(0 {vdd*bx0} 13.593n {vdd*bx0} 13.643n {vdd*by0} 16.211n {vdd*by0} 16.261n {vdd*bx0})
Vb1 b1s 0 pwl(0 {vdd*bx1} 13.593n {vdd*bx1} 13.643n {vdd*by1} 16.211n {vdd*by1} 16.261n {vdd*bx1})
Vb2 b2s 0 pwl(0 {vdd*bx2} 13.593n {vdd*bx2} 13.643n {vdd*by2} 16.211n {vdd*by2} 16.261n {vdd*bx2})
Vb3 b3s 0 pwl(0 {vdd*bx3} 13.593n {vdd*bx3} 13.643n {vdd*by3} 16.211n {vdd*by3} 16.261n {vdd*bx3})

* STBY_N released at 0.5 ns; in the test run parked with EN at the reset, 20.472 ns, for 11 ns
Vs0 s0 0 pwl(0 0 0.475n 0 0.525n {vdd})
Vs1 stbys s0 pwl(0 0 20.447n 0 20.497n {-vdd*test} 31.447n {-vdd*test} 31.497n 0)

* EN high from 4 ns, once the ring has settled; in the test run low from 20 ps before CK's 5th
* rise to 20 ps after its 6th (ta1, ta2) and from 20 ps after the 7th to 20 ps before the 8th
* (ta3, ta4), from 11.618 to 17.854 ns around the band step, and from the reset until 3 ns
* after the restart
Ve0 e0 0 pwl(0 0 3.975n 0 4.025n {vdd})
Ve1 ens e0 pwl(0 0 {ta1-25p} 0 {ta1+25p} {-vdd*test} {ta2-25p} {-vdd*test} {ta2+25p} 0
+ {ta3-25p} 0 {ta3+25p} {-vdd*test} {ta4-25p} {-vdd*test} {ta4+25p} 0
+ 11.593n 0 11.643n {-vdd*test} 17.829n {-vdd*test} 17.879n 0
+ 20.447n 0 20.497n {-vdd*test} 34.447n {-vdd*test} 34.497n 0)

Rb0 b0s b0 200
Rb1 b1s b1 200
Rb2 b2s b2 200
Rb3 b3s b3 200
Rs stbys stbyn 200
Re ens en 200

Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc
Xdiv2 vdd 0 ck stbyn ck2 div2
Xg vdd 0 ck en gck cgate
Xb vdd 0 gck clkout obuf
Cl clkout 0 100f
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
.control
* kept across runs in the constant plot
setplot const
let fout = 1e9
let vth = 0
let fb = vector(16)*0
let state = 0
let band = 8
let ratio = 0
let ik = 20e-6
let nb = 0
let skip = 0
let ical = 50e-6
let f = 0
let bv = 0
let x0 = 0
let x1 = 0
let x2 = 0
let x3 = 0
let nr = 0
let np1 = 0
let np2 = 0
let k = 0
let r5 = 0
let r6 = 0
let r7 = 0
let r8 = 0
let runs = 0
let t = 0
let escapes = 0
let off_min = 1
let off_max = 0
op
let vth = 0.5*v(vdd)
destroy all

* setting the ring: state 0 runs band 8 and state 1 band 4 or 12, for the ratio between bands;
* state 2 walks up from the guess to the lowest band at or above fout with vi's 50 uA, skipping
* bands already run, and takes the band below instead where that one was nearer; state 3 runs the
* band with 20 uA (80 uA for the band below), for the current that gives fout; state 4 is the map
* run at that current, whose CK rises place EN's edges in the test run. Each frequency is the
* last three periods'.
while state < 5
  let skip = 0
  if state = 2
    if fb[band] > 0
      let skip = 1
    end
  end
  if skip = 0
    let bv = band
    let x0 = bv - 2*floor(bv/2)
    let x1 = floor(bv/2) - 2*floor(bv/4)
    let x2 = floor(bv/4) - 2*floor(bv/8)
    let x3 = floor(bv/8)
    alterparam bx0 = $&x0
    alterparam bx1 = $&x1
    alterparam bx2 = $&x2
    alterparam bx3 = $&x3
    alterparam ivi = 50u
    if state = 3
      alterparam ivi = $&ik
    end
    if state = 4
      alterparam ivi = $&ical
    end
    reset
    if state < 4
      tran 2p 8n 0 40p
    else
      tran 2p 10n 0 25p
    end
    let np1 = length(time) - 1
    let np2 = length(time) - 2
    let c = v(ck) gt vth
    let d = c[1,$&np1] - c[0,$&np2]
    let nr = mean(d gt 0)*length(d)
    let k = nr - 3
    meas tran ta when v(ck)=$&vth rise=$&k > /dev/null
    meas tran tb when v(ck)=$&vth rise=$&nr > /dev/null
    let f = 3/(tb - ta)
    if state = 4
      meas tran r5 when v(ck)=$&vth rise=5 > /dev/null
      meas tran r6 when v(ck)=$&vth rise=6 > /dev/null
      meas tran r7 when v(ck)=$&vth rise=7 > /dev/null
      meas tran r8 when v(ck)=$&vth rise=8 > /dev/null
    end
    setplot const
    if state < 3
      let fb[bv] = f
    end
    destroy all
    let runs = runs + 1
  end

  if state = 4
    let state = 5
  end
  if state = 3
    let ical = 50e-6 + (ik - 50e-6)*(fout - fb[band])/(f - fb[band])
    let state = 4
  end
  if state = 2
    if fb[band] >= fout
      let state = 3
      let ik = 20e-6
      let nb = band - 1
      if band > 0
        if fb[nb] > 0
          if fout - fb[nb] < fb[band] - fout
            let band = nb
            let ik = 80e-6
          end
        end
      end
    else
      if band = 15
        echo "error: band 15 stays below the output's frequency with vi's 50 uA"
        let state = 9
      else
        let band = band + 1
      end
    end
  end
  if state = 1
    let ratio = (fb[12]/fb[8])^(1/4)
    if fb[4] > 0
      let ratio = (fb[8]/fb[4])^(1/4)
    end
    let band = 8 + floor(ln(fout/fb[8])/ln(ratio))
    if band > 15
      let band = 15
    end
    if band < 0
      let band = 0
    end
    let state = 2
  end
  if state = 0
    let band = 12
    if fb[8] > fout
      let band = 4
    end
    let state = 1
  end
  if runs > 12
    echo "error: setting the ring took more than 12 runs"
    let state = 9
  end
end

let bv = band + 1
if band = 15
  let bv = 14
end
let x0 = bv - 2*floor(bv/2)
let x1 = floor(bv/2) - 2*floor(bv/4)
let x2 = floor(bv/4) - 2*floor(bv/8)
let x3 = floor(bv/8)
alterparam by0 = $&x0
alterparam by1 = $&x1
alterparam by2 = $&x2
alterparam by3 = $&x3

* the test run, the same as the map run until EN first falls
let t = r5 - 20e-12
alterparam ta1 = $&t
let t = r6 + 20e-12
alterparam ta2 = $&t
let t = r7 + 20e-12
alterparam ta3 = $&t
let t = r8 - 20e-12
alterparam ta4 = $&t
alterparam test = 1
reset
tran 2p 37.5n 0 25p
write duty_test.raw v(clkout) v(ck)

* EN's edges near CK's rises, as they fell in this run (a crossing within a step of a measure's
* start is missed, so each search starts half a period early)
foreach edge 1 2 3 4
  if $edge = 1
    meas tran te when v(en)=$&vth fall=1 > /dev/null
  end
  if $edge = 2
    meas tran te when v(en)=$&vth rise=2 > /dev/null
  end
  if $edge = 3
    meas tran te when v(en)=$&vth fall=2 > /dev/null
  end
  if $edge = 4
    meas tran te when v(en)=$&vth rise=3 > /dev/null
  end
  let t = te - 500e-12
  meas tran tc when v(ck)=$&vth rise=1 from=$&t > /dev/null
  let t = tc + 100e-12
  meas tran tn when v(ck)=$&vth rise=1 from=$&t > /dev/null
  let off = abs(tc - te)
  if abs(tn - te) < off
    let off = abs(tn - te)
  end
  if off < off_min
    let off_min = off
  end
  if off > off_max
    let off_max = off
  end
end

* CLKOUT past 0.2 VDD between the restart and EN's return
let np1 = length(time) - 1
let np2 = length(time) - 2
let c = v(clkout) gt 0.2*v(vdd)
let d = c[1,$&np1] - c[0,$&np2]
let w = (time gt 31.47e-9)*(time lt 34.47e-9)
let escapes = mean(w[1,$&np1]*(d gt 0))*length(d)
destroy all

let f_set_mhz = f/1e6
let en_near_rise_min_ps = off_min*1e12
let en_near_rise_max_ps = off_max*1e12
let i_vi_ua = ical*1e6
echo "band = $&band"
echo "setting_runs = $&runs"
echo "i_vi_ua = $&i_vi_ua"
echo "f_set_mhz = $&f_set_mhz"
echo "en_near_rise_min_ps = $&en_near_rise_min_ps"
echo "en_near_rise_max_ps = $&en_near_rise_max_ps"
echo "escapes = $&escapes"
.endc
.end
