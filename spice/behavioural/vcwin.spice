* vcwin, behavioural stand-in: ABOVE = VC > VREF + 0.15 V, BELOW = VC < VREF - 0.15 V, while EN;
* outputs through 1 kOhm and 20 fF.
.subckt vcwin VDD VSS VC VREF NBIAS EN ABOVE BELOW
Ba a VSS V = (V(EN,VSS) > V(VDD,VSS)/2) && (V(VC,VREF) > 0.15) ? V(VDD,VSS) : 0
Bb b VSS V = (V(EN,VSS) > V(VDD,VSS)/2) && (V(VC,VREF) < -0.15) ? V(VDD,VSS) : 0
Ra a ABOVE 1k
Rb b BELOW 1k
Ca ABOVE VSS 20f
Cb BELOW VSS 20f
.ends vcwin
