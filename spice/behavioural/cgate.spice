* cgate, behavioural stand-in (XSPICE digital): EN through two flip-flops on CK's falling edge;
* EN low while CK is low clears both; GCK = CK while the second flip-flop is set (it changes only
* while CK is low).
.subckt cgate VDD VSS CK EN GCK
.model cg_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cg_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model cg_inv d_inverter(rise_delay=10p fall_delay=10p)
.model cg_nor d_nor(rise_delay=10p fall_delay=10p)
.model cg_zero d_pulldown(load=0)
.model cg_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
ain [CK EN] [dck den] cg_in
ainv dck dckb cg_inv
azero zero cg_zero
aclr [den dck] clr cg_nor
aff1 den dckb zero clr q1 nq1 cg_ff
aff2 q1 dckb zero clr q2 nq2 cg_ff
aout [q2] [q2a] cg_out
Bg GCK VSS V = V(CK,VSS)*V(q2a,VSS)
.ends cgate
