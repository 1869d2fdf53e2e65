pfd_reset: reset delay, pulse widths and the UPL and DNL width thresholds of the pfd at 50 MHz
* one case a run; widths at VDD/2 on the second reference cycle (REF at 27 ns)
* REF and FB rise together at 7 ns, which clears whatever state the pfd powered up in
.param lag=0 refdel=0
Vdd vdd 0 {vdd}
Vref ref 0 pwl(0 0 6.975n 0 7.025n {vdd} 16.975n {vdd} 17.025n 0 {26.975n+refdel} 0 {27.025n+refdel} {vdd} {36.975n+refdel} {vdd} {37.025n+refdel} 0)
Vfb fb 0 pwl(0 0 6.975n 0 7.025n {vdd} 16.975n {vdd} 17.025n 0 {26.975n+lag} 0 {27.025n+lag} {vdd} {36.975n+lag} {vdd} {37.025n+lag} 0)
Xdut vdd 0 ref fb up dn upl dnl pfd
* pumps and wire on UP and DN, the logic's bridge on UPL and DNL
Cu up 0 15f
Cd dn 0 15f
Cul upl 0 5f
Cdl dnl 0 5f
.control
let vth = 0
let trst = 0
let lo = 0
let hi = 0
let wth = 0
let k = 0
let lg = 0
let lock_l_v = 0
op
let vth = 0.5*v(vdd)

* reset delay, and the widths for a lead of 1 and 5 ns either way
foreach case 0 1000 5000 -1000 -5000
  let lg = $case*1e-12
  alterparam lag = $&lg
  reset
  if $case = 5000
    tran 1p 33n 0 5p
  else
    tran 1p 29n 0 5p
  end
  meas tran wu trig v(up) val=$&vth rise=1 td=21n targ v(up) val=$&vth fall=1 td=21n > /dev/null
  meas tran wd trig v(dn) val=$&vth rise=1 td=21n targ v(dn) val=$&vth fall=1 td=21n > /dev/null
  meas tran lu max v(upl) from=21n to=29n > /dev/null
  meas tran ld max v(dnl) from=21n to=29n > /dev/null
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  if $case = 0
    echo "t_reset_up_ps = $&wu_ps"
    echo "t_reset_dn_ps = $&wd_ps"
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

* outputs held with the other input absent
alterparam lag = 100n
reset
tran 2p 29n 0 20p
meas tran us find v(up) at=28.9n > /dev/null
meas tran uls find v(upl) at=28.9n > /dev/null
echo "up_stuck_v = $&us"
echo "upl_stuck_v = $&uls"
destroy all
alterparam lag = 0
alterparam refdel = 100n
reset
tran 2p 29n 0 20p
meas tran ds find v(dn) at=28.9n > /dev/null
meas tran dls find v(dnl) at=28.9n > /dev/null
echo "dn_stuck_v = $&ds"
echo "dnl_stuck_v = $&dls"
destroy all
alterparam refdel = 0

* width thresholds: bisect the lead that first lifts UPL (DNL) past VDD/2 and take that run's
* UP (DN) width; 3 ps resolution
foreach side 1 -1
  let lo = 0
  let hi = 0.8e-9
  let wth = 0
  let k = 0
  while k < 8
    let mid = (lo + hi)/2
    let lg = $side*mid
    alterparam lag = $&lg
    reset
    tran 1p 29n 0 10p
    if $side > 0
      meas tran w trig v(up) val=$&vth rise=1 td=21n targ v(up) val=$&vth fall=1 td=21n > /dev/null
      meas tran lmax max v(upl) from=21n to=29n > /dev/null
    else
      meas tran w trig v(dn) val=$&vth rise=1 td=21n targ v(dn) val=$&vth fall=1 td=21n > /dev/null
      meas tran lmax max v(dnl) from=21n to=29n > /dev/null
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
alterparam lag = 0
.endc
.end
