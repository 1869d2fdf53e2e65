* osc, behavioural stand-in (XSPICE d_osc with a B-source control).
* The master is the contract's own: 25 master units (nfet_01v8 W=4 L=0.5) diode-connected at ISUM,
* so NCTL and the pumps' mirrors are exact. The ring is a current-controlled oscillator,
*   f = f0 + kico * I_SUM,  kico = 2 MHz/uA  (the architecture's target, Loop design),
* and the band DAC sources I_base + b * I_step into ISUM while the bias is up: with vi's 50 uA,
* band 0 is about 520 MHz and each band about 45 MHz more.
* Park: the free-running oscillator's output passes through an AND with a flip-flop that takes
* STBY_N on its falling edge, so CK parks low and restarts with a full high phase (R4).
.subckt osc VDD VSS ISUM B0 B1 B2 B3 STBY_N NBIAS NCTL CK
+ ibase=210u istep=22.5u
Vm ISUM im 0
Xm im im VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=25
Rf ISUM NCTL 160k
Cf NCTL VSS 1p
Bdac VDD ISUM I = V(NBIAS,VSS) > 0.5 ? ibase + istep*((V(B0,VSS) > V(VDD,VSS)/2 ? 1 : 0)
+ + 2*(V(B1,VSS) > V(VDD,VSS)/2 ? 1 : 0) + 4*(V(B2,VSS) > V(VDD,VSS)/2 ? 1 : 0)
+ + 8*(V(B3,VSS) > V(VDD,VSS)/2 ? 1 : 0)) : 0
* control in uA of I_SUM
Bc cntl VSS V = max(i(Vm), 0)*1e6
.model osc_vco d_osc(cntl_array=[0 1000] freq_array=[1e6 2.001e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
.model osc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model osc_inv d_inverter(rise_delay=5p fall_delay=5p)
.model osc_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
.model osc_and d_and(rise_delay=10p fall_delay=10p)
.model osc_zero d_pulldown(load=0)
.model osc_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
avco cntl cki osc_vco
ainv cki ckib osc_inv
ain [STBY_N] [stby] osc_in
azero zero osc_zero
arun stby ckib zero zero run nrun osc_ff
aand [cki run] ckg osc_and
aout [ckg] [CK] osc_out
.ends osc
