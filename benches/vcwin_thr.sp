vcwin_thr: VC window comparators, thresholds on a slow VC ramp, and the outputs with EN = 0
Vdd vdd 0 {vdd}
Vref vref 0 0.55
* slow VC ramp up and down, 14 mV/us
Vc vc 0 pwl(0 0.2 50u 0.9 100u 0.2)
* NBIAS from one bias unit
Ib vdd nbias 10u
Xu nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Vdw vdd vddw 0
Vdo vdd vddo 0
* EN high and EN low on the same VC
Xw vddw 0 vc vref nbias vdd above below vcwin
Xo vddo 0 vc vref nbias 0 above_o below_o vcwin
Cla above 0 5f
Clb below 0 5f
Clc above_o 0 5f
Cld below_o 0 5f
.control
tran 10n 100u
let vh = v(vdd)/2
meas tran vhalf find vh at=1u
meas tran va_up find v(vc) when v(above)=$&vhalf rise=1
meas tran va_dn find v(vc) when v(above)=$&vhalf fall=1
meas tran vb_dn find v(vc) when v(below)=$&vhalf rise=1
meas tran vb_up find v(vc) when v(below)=$&vhalf fall=1
meas tran ao max v(above_o)
meas tran bo max v(below_o)
meas tran idw find i(vdw) at=25u
meas tran ido find i(vdo) at=25u
meas tran vcm find v(vc) at=25u
let th_above_mv = 1e3*(va_up - 0.55)
let th_above_dn_mv = 1e3*(va_dn - 0.55)
let th_below_mv = 1e3*(vb_dn - 0.55)
let th_below_up_mv = 1e3*(vb_up - 0.55)
let above_off_v = ao
let below_off_v = bo
let p_uw = 1e6*idw*vhalf*2
let i_off_na = 1e9*ido
print th_above_mv th_above_dn_mv th_below_mv th_below_up_mv above_off_v below_off_v p_uw i_off_na
.endc
.end
