bias_start: bias cell start-up from EN with FAST, unit current, VREF, supply current, FAST step, noise
* EN and FAST rise together at 100 ns with 50 ps edges, as the logic's bridges drive them; FAST
* falls at 1.5 us. The load is one bias unit (nfet_01v8 W=2 L=2) with its gate on NBIAS and its
* drain on 0.9 V: its drain current is the unit current. VDD feeds the cell alone.
* t_bias_ok_us: EN rising to BIAS_OK rising, both at VDD/2.
* i_unit_ua: the unit current, averaged over 3.5 to 4 us (FAST low since 1.5 us).
* vref_v: VREF at 4 us. idd_ua: the cell's supply current, averaged over 3.5 to 4 us.
* nbias_step_mv: NBIAS at 1.7 us minus NBIAS at 1.45 us (the jump when FAST falls).
* in_1m_pa, in_1m_fast_pa: the unit's drain-current noise density at 1 MHz from .noise at the
* operating point with EN = 1, with the filter in (FAST = 0) and bypassed (FAST = 1).
* Averages span a whole number of steps: trap's point-to-point ringing in branch currents cancels.
VDD vdd 0 {vdd}
VEN en 0 dc 0 ac 1 pwl(0 0 100n 0 100.05n {vdd})
VFAST fast 0 dc 0 pwl(0 0 100n 0 100.05n {vdd} 1.5u {vdd} 1.50005u 0)
XDUT vdd 0 en fast nbias vref bias_ok bias
* BIAS_OK's load: one logic input and its wire
CLOAD bias_ok 0 5f
VDU du 0 0.9
XUNIT du nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
* 1 ohm transresistance: the unit's drain-current noise as a voltage, for .noise
HUNIT inoise 0 VDU 1
.control
tran 1n 4u
meas tran vdd_v find v(vdd) at=50n
let vhalf = vdd_v/2
set vddv = "$&vdd_v"
meas tran t_ok trig v(en) val=$&vhalf rise=1 targ v(bias_ok) val=$&vhalf rise=1
meas tran iu avg i(vdu) from=3.5u to=4u
meas tran vref_v find v(vref) at=4u
meas tran idd avg i(vdd) from=3.5u to=4u
meas tran vnb_before find v(nbias) at=1.45u
meas tran vnb_after find v(nbias) at=1.7u
let t_bias_ok_us = t_ok*1e6
let i_unit_ua = -iu*1e6
let idd_ua = -idd*1e6
let nbias_step_mv = (vnb_after-vnb_before)*1e3
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "i_unit_ua = $&i_unit_ua"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
echo "nbias_step_mv = $&nbias_step_mv"
* noise: EN = 1 at the operating point, first with the filter in, then with FAST = 1
alter VEN dc = $vddv
noise v(inoise) VEN lin 1 1meg 1meg
let in_1m_pa = onoise_spectrum*1e12
echo "in_1m_pa = $&in_1m_pa"
alter VFAST dc = $vddv
noise v(inoise) VEN lin 1 1meg 1meg
let in_1m_fast_pa = onoise_spectrum*1e12
echo "in_1m_fast_pa = $&in_1m_fast_pa"
.endc
.end
