duty: osc, cgate and obuf serving the 1000 MHz output, stepping STBY_N, band code and gate enable, and a reset while running
* NBIAS from a bench unit and vi's current from a bench source; 20 fF of dividers on CK
* the logic's pins through 100 ohm with 50 ps edges
* the run finds the lowest band that reaches the output with vi's 50 uA, then steps the inputs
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

* band code bx, one band up (by) from 19.472 to 22.09 ns
Vb0 b0s 0 pwl(0 {vdd*bx0} 19.447n {vdd*bx0} 19.497n {vdd*by0} 22.065n {vdd*by0} 22.115n {vdd*bx0})
Vb1 b1s 0 pwl(0 {vdd*bx1} 19.447n {vdd*bx1} 19.497n {vdd*by1} 22.065n {vdd*by1} 22.115n {vdd*bx1})
Vb2 b2s 0 pwl(0 {vdd*bx2} 19.447n {vdd*bx2} 19.497n {vdd*by2} 22.065n {vdd*by2} 22.115n {vdd*bx2})
Vb3 b3s 0 pwl(0 {vdd*bx3} 19.447n {vdd*bx3} 19.497n {vdd*by3} 22.065n {vdd*by3} 22.115n {vdd*bx3})

* STBY_N released at 0.5 ns; in the test run parked from 15.854 to 17.854 ns, and with EN at
* the reset from 24.708 ns for 11 ns
Vs0 s0 0 pwl(0 0 0.475n 0 0.525n {vdd})
Vs1 stbys s0 pwl(0 0 15.829n 0 15.879n {-vdd*test} 17.829n {-vdd*test} 17.879n 0
+ 24.683n 0 24.733n {-vdd*test} 35.683n {-vdd*test} 35.733n 0)

* EN high from 4 ns, once the ring has settled; in the test run low from 20 ps before CK's 5th
* rise to 20 ps after its 6th (ta1, ta2) and from 20 ps after the 7th to 20 ps before the 8th
* (ta3, ta4), low from 10.618 to 13.236 ns, and low from the reset until 3 ns after the restart
Ve0 e0 0 pwl(0 0 3.975n 0 4.025n {vdd})
Ve1 ens e0 pwl(0 0 {ta1-25p} 0 {ta1+25p} {-vdd*test} {ta2-25p} {-vdd*test} {ta2+25p} 0
+ {ta3-25p} 0 {ta3+25p} {-vdd*test} {ta4-25p} {-vdd*test} {ta4+25p} 0
+ 10.593n 0 10.643n {-vdd*test} 13.211n {-vdd*test} 13.261n 0
+ 24.683n 0 24.733n {-vdd*test} 38.683n {-vdd*test} 38.733n 0)

Rb0 b0s b0 100
Rb1 b1s b1 100
Rb2 b2s b2 100
Rb3 b3s b3 100
Rs stbys stbyn 100
Re ens en 100

Xosc vdd 0 isum b0 b1 b2 b3 stbyn nbias nctl ck osc
Cdiv ck 0 20f
Xg vdd 0 ck en gck cgate
Xb vdd 0 gck clkout obuf
Cl clkout 0 100f
.control
* kept across runs in the constant plot
setplot const
let fout = 1e9
let vth = 0
let band = 8
let next = 0
let below = 0
let redo = 0
let icur = 50e-6
let done = 0
let k = 0
let f = 0
let bv = 0
let x0 = 0
let x1 = 0
let x2 = 0
let x3 = 0
let nr = 0
let np1 = 0
let np2 = 0
let r5 = 0
let r6 = 0
let r7 = 0
let r8 = 0
let tries = 0
let t = 0
let escapes = 0
let off_min = 1
let off_max = 0
op
let vth = 0.5*v(vdd)
destroy all

* band: a first guess from band 8 with bands about 5.6 % apart, then one band at a time to the
* lowest band at or above fout, always ending on a run of that band; band 15 may take vi's top
* current, 81 uA, as the loop would; each run is 9 ns and its last four periods count
while tries < 7
  let bv = band
  let x0 = bv - 2*floor(bv/2)
  let x1 = floor(bv/2) - 2*floor(bv/4)
  let x2 = floor(bv/4) - 2*floor(bv/8)
  let x3 = floor(bv/8)
  alterparam bx0 = $&x0
  alterparam bx1 = $&x1
  alterparam bx2 = $&x2
  alterparam bx3 = $&x3
  alterparam ivi = $&icur
  reset
  tran 2p 9n 0 25p
  let np1 = length(time) - 1
  let np2 = length(time) - 2
  let c = v(ck) gt vth
  let d = c[1,$&np1] - c[0,$&np2]
  let nr = mean(d gt 0)*length(d)
  let k = nr - 4
  meas tran ta when v(ck)=$&vth rise=$&k > /dev/null
  meas tran tb when v(ck)=$&vth rise=$&nr > /dev/null
  let f = 4/(tb - ta)
  if f >= fout
    meas tran r5 when v(ck)=$&vth rise=5 > /dev/null
    meas tran r6 when v(ck)=$&vth rise=6 > /dev/null
    meas tran r7 when v(ck)=$&vth rise=7 > /dev/null
    meas tran r8 when v(ck)=$&vth rise=8 > /dev/null
  end
  destroy all
  let next = band
  let redo = 0
  if tries = 0
    let next = 8 + ceil(ln(fout/f)/ln(1.056))
  else
    if f < fout
      let next = band + 1
      let below = 1
      if band = 15
        if icur < 80e-6
          let icur = 81e-6
          let redo = 1
        end
      end
    else
      if below = 0
        if f > 1.05*fout
          let next = band - 1
        end
      end
    end
  end
  if next > 15
    let next = 15
  end
  if next < 0
    let next = 0
  end
  let done = 0
  if next = band
    if redo = 0
      let done = 1
    end
  end
  let band = next
  let tries = tries + 1
  if done
    let tries = 9
  end
end
if tries < 9
  echo "error: the band search did not settle"
end
if f < fout
  echo "error: band 15 stays below the output's frequency"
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

* the test run, the same as the last run's until EN first falls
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
tran 2p 42.5n 0 25p
write duty_test.raw v(clkout) v(ck)

* EN's edges near CK's rises, as they fell in this run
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
  meas tran tc when v(ck)=$&vth rise=1 from=$&te > /dev/null
  meas tran tp when v(ck)=$&vth rise=last to=$&te > /dev/null
  let off = tc - te
  if te - tp < off
    let off = te - tp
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
let w = (time gt 35.7e-9)*(time lt 38.7e-9)
let escapes = mean(w[1,$&np1]*(d gt 0))*length(d)
destroy all

let f_band_mhz = f/1e6
let en_near_rise_min_ps = off_min*1e12
let en_near_rise_max_ps = off_max*1e12
let i_vi_ua = icur*1e6
echo "band = $&band"
echo "i_vi_ua = $&i_vi_ua"
echo "f_band_mhz = $&f_band_mhz"
echo "en_near_rise_min_ps = $&en_near_rise_min_ps"
echo "en_near_rise_max_ps = $&en_near_rise_max_ps"
echo "escapes = $&escapes"
.endc
.end
