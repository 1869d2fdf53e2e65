* divm, behavioural stand-in (XSPICE digital): five fixed dividers (6 to 10) on CK, and FB taken
* from the one that M3..M0 selects; FB is held low while RST_N is low.
.subckt divm VDD VSS CK RST_N M0 M1 M2 M3 FB
.model dm_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dm_out dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model dm6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=20p fall_delay=20p)
.model dm7 d_fdiv(div_factor=7 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)
.model dm8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)
.model dm9 d_fdiv(div_factor=9 high_cycles=5 i_count=0 rise_delay=20p fall_delay=20p)
.model dm10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=20p fall_delay=20p)
ain [CK] [dck] dm_in
a6 dck q6 dm6
a7 dck q7 dm7
a8 dck q8 dm8
a9 dck q9 dm9
a10 dck q10 dm10
aout [q6 q7 q8 q9 q10] [f6 f7 f8 f9 f10] dm_out
Bm m VSS V = (V(M0,VSS) > V(VDD,VSS)/2 ? 1 : 0) + 2*(V(M1,VSS) > V(VDD,VSS)/2 ? 1 : 0)
+ + 4*(V(M2,VSS) > V(VDD,VSS)/2 ? 1 : 0) + 8*(V(M3,VSS) > V(VDD,VSS)/2 ? 1 : 0)
Bfb FB VSS V = V(RST_N,VSS) > V(VDD,VSS)/2 ? V(VDD,VSS)*(V(m) < 6.5 ? V(f6) : V(m) < 7.5 ? V(f7)
+ : V(m) < 8.5 ? V(f8) : V(m) < 9.5 ? V(f9) : V(f10)) : 0
.ends divm
