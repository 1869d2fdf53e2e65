* vi, behavioural stand-in: I = I0 + gm (VC - VREF) into ISUM, I0 = 50 uA, gm = 125 uA/V,
* on while the bias is up (NBIAS above 0.5 V), never negative.
.subckt vi VDD VSS VC VREF NBIAS ISUM
Bvi VDD ISUM I = V(NBIAS,VSS) > 0.5 ? max(0, 50u + 125u*(V(VC,VSS) - V(VREF,VSS))) : 0
.ends vi
