vcwin_thr: VC window comparators, thresholds on a slow VC ramp, and the outputs with EN = 0
* VREF = 0.55 V from a source; NBIAS from an ideal 10 uA into one diode-connected bias unit
* (nfet_01v8 W=2 L=2), as the bias cell makes it. VC ramps 0.2 -> 0.9 V over 50 us, then back to
* 0.2 V over 50 us (14 mV/us). Xw has EN = 1; Xo, on the same VC, has EN = 0.
* th_above_mv: VC - VREF where ABOVE rises through VDD/2 (VC rising); th_above_dn_mv: where it
* falls again (VC falling). th_below_mv: VC - VREF where BELOW rises (VC falling);
* th_below_up_mv: where BELOW falls (VC rising, from its start below the window).
* above_off_v, below_off_v: the highest ABOVE and BELOW of Xo over the whole run (EN = 0: low).
* p_uw: Xw's power from VDD with VC = VREF (at 25 us); i_off_na: Xo's current from VDD then.
Vdd vdd 0 {vdd}
Vref vref 0 0.55
Vc vc 0 pwl(0 0.2 50u 0.9 100u 0.2)
Ib vdd nbias 10u
Xu nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Vdw vdd vddw 0
Vdo vdd vddo 0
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
