* cp_prop, behavioural stand-in: as cp_int with 5 master units (alpha = 0.2), into ISUM.
.subckt cp_prop VDD VSS UP DN EN NCTL ISUM
Xs sd NCTL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1
Vsd sd VSS 0.9
Bup VDD ISUM I = (V(UP,VSS) > V(VDD,VSS)/2) && (V(EN,VSS) > V(VDD,VSS)/2) ?
+ -5*i(Vsd)*tanh(max(V(VDD,ISUM),0)/0.1) : 0
Bdn ISUM VSS I = (V(DN,VSS) > V(VDD,VSS)/2) && (V(EN,VSS) > V(VDD,VSS)/2) ?
+ -5*i(Vsd)*tanh(max(V(ISUM,VSS),0)/0.1) : 0
.ends cp_prop
