* div16, behavioural stand-in (XSPICE digital): CK gated by EN, divided by 16.
.subckt div16 VDD VSS CK EN MON
.model d16_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model d16_and d_and(rise_delay=10p fall_delay=10p)
.model d16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20p fall_delay=20p)
.model d16_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
ain [CK EN] [dck den] d16_in
aand [dck den] gck d16_and
adiv gck dq d16
aout [dq] [MON] d16_out
.ends div16
