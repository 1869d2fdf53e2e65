vi_iv: V-to-I converter, output current into ISUM against VC, VC swept 0.2 to 0.9 V
* VREF = 0.55 V and ISUM = 0.75 V (the master's VGS) are held by sources; NBIAS comes from an ideal
* 10 uA into one diode-connected bias unit (nfet_01v8 W=2 L=2), as the bias cell makes it.
* i0_ua: current into ISUM at VC = VREF. gm_uapv: its slope there.
* i_lo_ua, i_hi_ua: the current at VC = VREF - 0.25 V and VREF + 0.25 V (the compliance window).
* lin_err_pct: the largest distance of the curve from the chord through (VREF - 0.25 V, i_lo) and
* (VREF + 0.25 V, i_hi), over that window, as a share of i_hi - i_lo.
* p_uw: the cell's power from VDD at VC = VREF (the bias unit's 10 uA is the bias cell's, not counted).
Vdd vdd 0 {vdd}
Vref vref 0 0.55
Visum isum 0 0.75
Vc vc 0 0.55
Ib vdd nbias 10u
Xu nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Vdut vdd vddc 0
Xdut vddc 0 vc vref nbias isum vi
.control
dc vc 0.2 0.9 0.005
let ivi = i(visum)
let vcv = v(vc)
meas dc i0 find ivi at=0.55
meas dc i_lo find ivi at=0.3
meas dc i_hi find ivi at=0.8
let gmv = deriv(ivi)
meas dc gm0 find gmv at=0.55
let pdc = v(vdd)*i(vdut)
meas dc p0 find pdc at=0.55
let chord = i_lo + (i_hi - i_lo)*(vcv - 0.3)/0.5
let dev = abs(ivi - chord)
meas dc dev_max max dev from=0.3 to=0.8
let i0_ua = i0*1e6
let gm_uapv = gm0*1e6
let i_lo_ua = i_lo*1e6
let i_hi_ua = i_hi*1e6
let lin_err_pct = 100*dev_max/(i_hi - i_lo)
let p_uw = p0*1e6
print i0_ua gm_uapv i_lo_ua i_hi_ua lin_err_pct p_uw
.endc
.end
