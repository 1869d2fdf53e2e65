v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=VC}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -600 -50 0 0 {name=p6 lab=ISUM}
T {Tails} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 W=20 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=pb}
T {tail diode, L=2 for low flicker into ISUM;} -20 50 0 0 0.2 0.2 {}
T {wide so the copies keep 0.33 V or more} -20 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=20 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=s1}
T {VC side tail, 50 uA} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4 W=20 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=s2}
T {VREF side tail, 50 uA} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=2 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=VSS}
T {5 bias units: I0 = 50 uA} -20 250 0 0 0.2 0.2 {}
T {Degenerated pair} 400 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M5 W=10 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=VC}
C {lab_pin.sym} 420 300 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l20 lab=dmp}
T {lvt, L=0.35: VSG 0.57 V at ss, -40 C, so the tail} 380 350 0 0 0.2 0.2 {}
T {keeps 0.3 V at the window's top; body on VDD lifts VSG hot} 380 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M6 W=10 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 820 300 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l24 lab=ISUM}
T {as M5, output into ISUM} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 180 0 0 {name=R1 L=6.67 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 150 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 600 210 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 580 180 0 0 {name=l27 lab=VSS}
T {3.7 kOhm: with the pair's 1/gm and body effect} 580 230 0 0 0.2 0.2 {}
T {gm is 126.6 uA/V at tt} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M7 W=4 L=0.5 nf=1 mult=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l28 lab=dmp}
C {lab_pin.sym} 380 500 0 0 {name=l29 lab=dmp}
C {lab_pin.sym} 420 500 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 420 530 0 0 {name=l31 lab=VSS}
T {12 lvt units: dmp low enough that M5 stays} 380 550 0 0 0.2 0.2 {}
T {saturated at the window's bottom (fs, hot)} 380 570 0 0 0.2 0.2 {}
