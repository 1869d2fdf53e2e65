* hold, behavioural stand-in: 40 pF; PRESET = 1 drives VC to VREF through 1 mS, at most 100 uA.
.subckt hold VDD VSS VC PRESET VREF
C1 VC VSS 40p
Bpre VSS VC I = V(PRESET,VSS) > V(VDD,VSS)/2 ? max(-100u, min(100u, 1m*V(VREF,VC))) : 0
.ends hold
