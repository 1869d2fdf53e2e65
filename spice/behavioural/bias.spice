* bias, behavioural stand-in (ngspice B-sources).
* NBIAS is made exactly as the contract defines it: 10 uA into one diode-connected bias unit
* (nfet_01v8 W=2 L=2), so transistor consumers see the right gate voltage at any corner.
* VREF = 0.55 V. BIAS_OK follows EN through a 0.3 us RC: the start-up time of the real cell.
.subckt bias VDD VSS EN FAST NBIAS VREF BIAS_OK
Bi VDD NBIAS I = V(EN,VSS) > V(VDD,VSS)/2 ? 10u : 0
Xu NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Rnb NBIAS VSS 1G
Ren EN enf 30k
Cen enf VSS 10p
Bref VREF VSS V = V(EN,VSS) > V(VDD,VSS)/2 ? 0.55 : 0
Bok BIAS_OK VSS V = V(enf,VSS) > 0.7*V(VDD,VSS) ? V(VDD,VSS) : 0
.ends bias
