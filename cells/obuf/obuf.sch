v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four tapered inverters into CLKOUT's 100 fF, A to Y in phase} -240 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=A}
C {opin.sym} -200 -70 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=0.9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stage 1: PMOS 0.9 um centres CLKOUT's duty behind the gate} -20 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stage 2: x2.4} 180 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=n2}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M5 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stage 3: x3} 380 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 420 -60 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=n3}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 420 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M7 W=26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M8 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stage 4: x3.2, 100 fF in about 60 ps} 580 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -60 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 620 -30 0 0 {name=l28 lab=Y}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 580 60 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 620 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 90 0 0 {name=l32 lab=VSS}
