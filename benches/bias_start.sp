bias_start: bias cell start-up from EN with FAST, unit current, VREF, supply current, FAST step, noise
* EN and FAST rise together at 100 ns with 50 ps edges through 200 ohm, as the logic drives
* them; FAST falls at 1.5 us. The load is one bias unit (nfet_01v8 W=2 L=2) with its gate on NBIAS
* and its drain on 0.9 V: its drain current is the unit current. VDD feeds the cell alone.
* t_bias_ok_us: EN rising to BIAS_OK rising, both at VDD/2.
* i_unit_ua: the unit current, averaged over 3.5 to 4 us (FAST low since 1.5 us).
* vref_v: VREF at 4 us. idd_ua: the cell's supply current, averaged over 3.5 to 4 us.
* nbias_step_mv: NBIAS at 1.7 us minus NBIAS at 1.45 us (the jump when FAST falls).
* vref_fast_err_mv: VREF at 1.45 us (FAST still high) minus the cell's net VR0 (VREF's source,
* ahead of its filter) at 4 us: what is left for the 20 kHz filter to settle after FAST falls.
* ok_trip_pct: the replica unit's current when BIAS_OK rises, as a share of its final current,
* from the cell's net X = VDD - I(replica) * ROK: 100 * (VDD - X at the rise) / (VDD - X at 4 us).
* EN falls at 4.2 us (FAST stays low): idd_off_na is the cell's supply current averaged over
* 4.8 to 5 us, nbias_off_mv and bias_ok_off_v are NBIAS and BIAS_OK at 5 us.
* At the operating point with EN = 1 and FAST = 0 (filter in):
* f_nbias_khz: the NBIAS filter's -3 dB frequency, v(NBIAS) / v(NB0) for a test current into NB0;
* in_1m_pa: the unit's drain-current noise density at 1 MHz (.noise);
* vn_nbias_1m_nv, vn_vref_1m_nv: the noise densities of NBIAS and VREF at 1 MHz.
* in_1m_fast_pa: the unit's drain-current noise density at 1 MHz with FAST = 1 (filter bypassed).
* Currents are averaged over 0.5 us: trap's point-to-point ringing in branch currents (about
* 2 % of the unit current, step to step) averages out.
VDD vdd 0 {vdd}
VEN ens 0 dc 0 pwl(0 0 100n 0 100.05n {vdd} 4.2u {vdd} 4.20005u 0)
REN ens en 200
VFAST fasts 0 dc 0 pwl(0 0 100n 0 100.05n {vdd} 1.5u {vdd} 1.50005u 0)
RFAST fasts fast 200
XDUT vdd 0 en fast nbias vref bias_ok bias
* BIAS_OK's load: one logic input and its wire
CLOAD bias_ok 0 5f
VDU du 0 0.9
XUNIT du nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
* 1 ohm transresistance: the unit's drain-current noise as a voltage, for .noise
HUNIT inoise 0 VDU 1
* test current into the cell's net NB0 (zero at DC): the filter's transfer, and the input of .noise
ITEST 0 xdut.nb0 dc 0 ac 1
.control
tran 1n 5u
meas tran vdd_v find v(vdd) at=50n
let vhalf = vdd_v/2
set vddv = "$&vdd_v"
meas tran t_ok trig v(en) val=$&vhalf rise=1 targ v(bias_ok) val=$&vhalf rise=1
meas tran iu avg i(vdu) from=3.5u to=4u
meas tran vref_at find v(vref) at=4u
meas tran idd avg i(vdd) from=3.5u to=4u
meas tran vnb_before find v(nbias) at=1.45u
meas tran vnb_after find v(nbias) at=1.7u
meas tran vref_fast find v(vref) at=1.45u
meas tran vr0_final find v(xdut.vr0) at=4u
meas tran x_trip find v(xdut.x) when v(bias_ok)=$&vhalf rise=1
meas tran x_final find v(xdut.x) at=4u
meas tran idd_off avg i(vdd) from=4.8u to=5u
meas tran nbias_off find v(nbias) at=5u
meas tran bias_ok_off_v find v(bias_ok) at=5u
let t_bias_ok_us = t_ok*1e6
let i_unit_ua = -iu*1e6
let idd_ua = -idd*1e6
let nbias_step_mv = (vnb_after-vnb_before)*1e3
let vref_v = vref_at
let vref_fast_err_mv = (vref_fast-vr0_final)*1e3
let ok_trip_pct = 100*(vdd_v-x_trip)/(vdd_v-x_final)
let idd_off_na = -idd_off*1e9
let nbias_off_mv = nbias_off*1e3
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "i_unit_ua = $&i_unit_ua"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
echo "nbias_step_mv = $&nbias_step_mv"
echo "vref_fast_err_mv = $&vref_fast_err_mv"
echo "ok_trip_pct = $&ok_trip_pct"
echo "idd_off_na = $&idd_off_na"
echo "nbias_off_mv = $&nbias_off_mv"
* EN = 1 at the operating point, filter in: its -3 dB frequency and the noise densities at 1 MHz
alter VEN dc = $vddv
ac dec 50 100 10meg
let hmag = abs(v(nbias)/v(xdut.nb0))
meas ac f_3db when hmag=0.7071 fall=1
let f_nbias_khz = f_3db/1e3
echo "f_nbias_khz = $&f_nbias_khz"
noise v(inoise) ITEST lin 1 1meg 1meg
let in_1m_pa = onoise_spectrum*1e12
echo "in_1m_pa = $&in_1m_pa"
noise v(nbias) ITEST lin 1 1meg 1meg
let vn_nbias_1m_nv = onoise_spectrum*1e9
echo "vn_nbias_1m_nv = $&vn_nbias_1m_nv"
noise v(vref) ITEST lin 1 1meg 1meg
let vn_vref_1m_nv = onoise_spectrum*1e9
echo "vn_vref_1m_nv = $&vn_vref_1m_nv"
* the same unit with the filter bypassed
alter VFAST dc = $vddv
noise v(inoise) ITEST lin 1 1meg 1meg
let in_1m_fast_pa = onoise_spectrum*1e12
echo "in_1m_fast_pa = $&in_1m_fast_pa"
.endc
.end
