* cp_int, behavioural stand-in. One master unit on NCTL (nfet_01v8 W=4 L=0.5, drain held at 0.9 V)
* senses I_SUM/25; the pump sources or sinks 2 units (beta*alpha = 0.08) into VC, with a soft
* compliance limit 0.1 V from either rail; EN = 0 tri-states it.
.subckt cp_int VDD VSS UP DN EN NCTL VC
Xs sd NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
Vsd sd VSS 0.9
Bup VDD VC I = (V(UP,VSS) > V(VDD,VSS)/2) && (V(EN,VSS) > V(VDD,VSS)/2) ?
+ -2*i(Vsd)*tanh(max(V(VDD,VC),0)/0.1) : 0
Bdn VC VSS I = (V(DN,VSS) > V(VDD,VSS)/2) && (V(EN,VSS) > V(VDD,VSS)/2) ?
+ -2*i(Vsd)*tanh(max(V(VC,VSS),0)/0.1) : 0
.ends cp_int
