* obuf, behavioural stand-in: an ideal follower through 50 Ohm (about 5 ps into 100 fF).
.subckt obuf VDD VSS A Y
Bb yi VSS V = V(A,VSS)
Rb yi Y 50
.ends obuf
