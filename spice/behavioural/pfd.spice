* pfd, behavioural stand-in (XSPICE digital): two D flip-flops with D = 1 on REF and FB, reset
* through an AND with a 200 ps delay (the reset delay). UPL and DNL are UP and DN anded with a copy
* of themselves delayed by 450 ps, the reset delay plus 0.25 ns.
.subckt pfd VDD VSS REF FB UP DN UPL DNL
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=200p fall_delay=10p)
.model pfd_late d_buffer(rise_delay=450p fall_delay=10p)
.model pfd_both d_and(rise_delay=10p fall_delay=10p)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
ain [REF FB] [dref dfb] pfd_in
aone one pfd_one
azero zero pfd_zero
aup one dref zero rst qu nqu pfd_ff
adn one dfb zero rst qd nqd pfd_ff
arst [qu qd] rst pfd_and
aupd qu qud pfd_late
adnd qd qdd pfd_late
aupl [qu qud] qul pfd_both
adnl [qd qdd] qdl pfd_both
aout [qu qd qul qdl] [UP DN UPL DNL] pfd_out
.ends pfd
