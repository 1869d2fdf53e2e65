* div2, behavioural stand-in (XSPICE digital): a toggle flip-flop on CK's rising edge, held low
* while RST_N is low.
.subckt div2 VDD VSS CK RST_N Q
.model d2_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model d2_ff d_dff(clk_delay=30p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model d2_inv d_inverter(rise_delay=5p fall_delay=5p)
.model d2_zero d_pulldown(load=0)
.model d2_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
ain [CK RST_N] [dck drst_n] d2_in
ainv drst_n drst d2_inv
azero zero d2_zero
aff dnq dck zero drst dq dnq d2_ff
aout [dq] [Q] d2_out
.ends div2
