pfd_reset: reset delay, pulse widths and the UPL and DNL width thresholds of the pfd at 50 MHz, FB from div2 and divm
* div2 and divm at M = 6 make FB from a 600 MHz clock; the clock, the dividers' reset and REF come
* through 200 ohm with 50 ps edges
* REF rises with FB's first edge, which clears whatever state the pfd powered up in, and once more
* against FB's second edge for each case; the first run finds FB's edges and REF's own delay
* widths at VDD/2 around FB's second edge
.param tr1=0.3n tr2=100n
Vdd vdd 0 {vdd}

* dividers
Vck cks 0 pulse(0 {vdd} {1n-25p} 50p 50p {0.5/600e6-50p} {1/600e6})
Rck cks ck 200
Vrst rsts 0 pwl(0 0 0.475n 0 0.525n {vdd})
Rrst rsts rst_n 200
Xdiv2 vdd 0 ck rst_n ck2 div2
Xdivm vdd 0 ck2 rst_n 0 vdd vdd 0 fb divm

Vref refs 0 pwl(0 0 {tr1-25p} 0 {tr1+25p} {vdd} {tr1+9.975n} {vdd} {tr1+10.025n} 0
+ {tr2-25p} 0 {tr2+25p} {vdd} {tr2+9.975n} {vdd} {tr2+10.025n} 0)
Rref refs ref 200
Xdut vdd 0 ref fb up dn upl dnl pfd

* both pumps enabled with their mirrors off, and the logic's bridges
Vvc vc 0 {0.3*vdd}
Vis is 0 {0.4*vdd}
Xcpi vdd 0 up dn vdd 0 vc cp_int
Xcpp vdd 0 up dn vdd 0 is cp_prop
Cfb fb 0 5f
Cu up 0 5f
Cd dn 0 5f
Cul upl 0 5f
Cdl dnl 0 5f
.control
let vth = 0
let fb1 = 0
let fb2 = 0
let dref = 0
let ta = 0
let tb = 0
let tw = 0
let tend = 0
let trst = 0
let lo = 0
let hi = 0
let wth = 0
let k = 0
let lg = 0
let lock_l_v = 0
op
let vth = 0.5*v(vdd)

* FB's first two rising edges, and REF's delay from its source's mid-edge to the pfd's pin
tran 2p 45n 0 20p
meas tran f1 when v(fb)=$&vth rise=1 > /dev/null
meas tran f2 when v(fb)=$&vth rise=2 > /dev/null
meas tran r1 when v(ref)=$&vth rise=1 > /dev/null
let fb1 = f1
let fb2 = f2
let dref = r1 - 0.3e-9
let tw = fb2 - 6e-9
let ta = fb1 - dref
destroy all
alterparam tr1 = $&ta

* reset delay, and the widths for a lead of 1 and 5 ns either way (FB late: positive)
foreach case 0 1000 5000 -1000 -5000
  let lg = $case*1e-12
  let tb = fb2 - lg - dref
  alterparam tr2 = $&tb
  reset
  let tend = fb2 + 2e-9
  if $case = -5000
    let tend = fb2 + 7e-9
  end
  tran 1p $&tend 0 5p
  meas tran wu trig v(up) val=$&vth rise=1 td=$&tw targ v(up) val=$&vth fall=1 td=$&tw > /dev/null
  meas tran wd trig v(dn) val=$&vth rise=1 td=$&tw targ v(dn) val=$&vth fall=1 td=$&tw > /dev/null
  meas tran lu max v(upl) from=$&tw to=$&tend > /dev/null
  meas tran ld max v(dnl) from=$&tw to=$&tend > /dev/null
  meas tran rr when v(ref)=$&vth rise=2 > /dev/null
  meas tran ff when v(fb)=$&vth rise=2 > /dev/null
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  let lead_ps = (ff - rr)*1e12
  if $case = 0
    echo "t_reset_up_ps = $&wu_ps"
    echo "t_reset_dn_ps = $&wd_ps"
    echo "fb_late_0_ps = $&lead_ps"
    let trst = wu
    if wd > wu
      let trst = wd
    end
    let lock_l_v = lu
    if ld > lu
      let lock_l_v = ld
    end
    echo "lock_l_v = $&lock_l_v"
  end
  if $case = 1000
    echo "fb_late_1ns_ps = $&lead_ps"
    echo "up_1ns_ps = $&wu_ps"
    echo "dn_w_up1ns_ps = $&wd_ps"
    echo "upl_1ns_v = $&lu"
    echo "dnl_w_up1ns_v = $&ld"
  end
  if $case = 5000
    echo "up_5ns_ps = $&wu_ps"
  end
  if $case = -1000
    echo "dn_1ns_ps = $&wd_ps"
    echo "up_w_dn1ns_ps = $&wu_ps"
    echo "dnl_1ns_v = $&ld"
    echo "upl_w_dn1ns_v = $&lu"
  end
  if $case = -5000
    echo "dn_5ns_ps = $&wd_ps"
  end
  destroy all
end

* outputs held with the other input absent: REF 12 ns after FB's first edge with FB not yet back,
* then FB's second edge with no REF
let tb = fb1 + 12e-9
alterparam tr2 = $&tb
reset
let tend = tb + 2e-9
tran 2p $&tend 0 20p
let tb = tb + 1.9e-9
meas tran us find v(up) at=$&tb > /dev/null
meas tran uls find v(upl) at=$&tb > /dev/null
echo "up_stuck_v = $&us"
echo "upl_stuck_v = $&uls"
destroy all
alterparam tr2 = 100n
reset
let tend = fb2 + 2e-9
tran 2p $&tend 0 20p
let tb = fb2 + 1.9e-9
meas tran ds find v(dn) at=$&tb > /dev/null
meas tran dls find v(dnl) at=$&tb > /dev/null
echo "dn_stuck_v = $&ds"
echo "dnl_stuck_v = $&dls"
destroy all

* width thresholds: bisect the lead that first lifts UPL (DNL) past VDD/2 and take that run's
* UP (DN) width; 3 ps resolution
let tend = fb2 + 2e-9
foreach side 1 -1
  let lo = 0
  let hi = 0.8e-9
  let wth = 0
  let k = 0
  while k < 8
    let mid = (lo + hi)/2
    let lg = $side*mid
    let tb = fb2 - lg - dref
    alterparam tr2 = $&tb
    reset
    tran 1p $&tend 0 5p
    if $side > 0
      meas tran w trig v(up) val=$&vth rise=1 td=$&tw targ v(up) val=$&vth fall=1 td=$&tw > /dev/null
      meas tran lmax max v(upl) from=$&tw to=$&tend > /dev/null
    else
      meas tran w trig v(dn) val=$&vth rise=1 td=$&tw targ v(dn) val=$&vth fall=1 td=$&tw > /dev/null
      meas tran lmax max v(dnl) from=$&tw to=$&tend > /dev/null
    end
    if lmax > vth
      let hi = mid
      let wth = w
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  if wth = 0
    echo "error: the width test never fired"
  end
  let th_ps = wth*1e12
  let margin_ps = (wth - trst)*1e12
  if $side > 0
    echo "upl_threshold_ps = $&th_ps"
    echo "upl_margin_ps = $&margin_ps"
  else
    echo "dnl_threshold_ps = $&th_ps"
    echo "dnl_margin_ps = $&margin_ps"
  end
end
.endc
.end
