* osc, behavioural stand-in. The master is the contract's own: 25 master units (nfet_01v8 W=4
* L=0.5) diode-connected at ISUM, so NCTL and the pumps' mirrors are exact. The band DAC sources
* I_base + b * I_step into ISUM while the bias is up (with vi's 50 uA, band 0 is about 520 MHz and
* each band about 45 MHz more), and the ring runs at f = 1 MHz + 2 MHz/uA * I_SUM.
* The ring's phase, in cycles, is the voltage on Cph: it integrates f continuously, so a pulse of
* the proportional pump a fraction of a cycle long moves it by exactly its area. CK parks low
* through a flip-flop that takes STBY_N on the ring's falling edge, and restarts with a full high
* phase.
.subckt osc VDD VSS ISUM B0 B1 B2 B3 STBY_N NBIAS NCTL CK
+ ibase=210u istep=22.5u
Vm ISUM im 0
Xm im im VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=25
Rf ISUM NCTL 160k
Cf NCTL VSS 1p
Bdac VDD ISUM I = V(NBIAS,VSS) > 0.5 ? ibase + istep*((V(B0,VSS) > V(VDD,VSS)/2 ? 1 : 0)
+ + 2*(V(B1,VSS) > V(VDD,VSS)/2 ? 1 : 0) + 4*(V(B2,VSS) > V(VDD,VSS)/2 ? 1 : 0)
+ + 8*(V(B3,VSS) > V(VDD,VSS)/2 ? 1 : 0)) : 0

* phase: 1 nF charged by f * 1 nA, from zero at the operating point
Bph 0 ph I = (time > 0 ? 1 : 0) * 1e-9 * (1e6 + 2e12 * max(i(Vm), 0))
Cph ph 0 1n
Rph ph 0 1e15
Bwave wave 0 V = sin(6.283185307179586 * V(ph))

.model osc_sq adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model osc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model osc_inv d_inverter(rise_delay=5p fall_delay=5p)
.model osc_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
.model osc_and d_and(rise_delay=10p fall_delay=10p)
.model osc_zero d_pulldown(load=0)
.model osc_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
asq [wave] [cki] osc_sq
ainv cki ckib osc_inv
ain [STBY_N] [stby] osc_in
azero zero osc_zero
arun stby ckib zero zero run nrun osc_ff
aand [cki run] ckg osc_and
aout [ckg] [CK] osc_out
.ends osc
