v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VC}
C {ipin.sym} -200 -190 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bias diode, 19 uA} -20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=pb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 150 0 0 {name=R1 L=4.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {29 kohm simulated (the symbol formula reads 23)} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 0 150 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {preset switch, small drop keeps M8 off} -20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l8 lab=nb}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=PRESET}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=16 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {tail, 5 x M2 = 93 uA of slew current} 380 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M4 W=10 L=0.2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {pair, VREF side, L=0.2 against drain-induced offset} 280 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M5 W=10 L=0.2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {pair, VC side} 580 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=VC}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror diode, wide so n1 sits near VC} 280 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 280 400 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 320 400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 320 430 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror output, L=1 for little off-current on VC} 580 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l28 lab=VC}
C {lab_pin.sym} 580 400 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 620 400 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
T {c_i 40 pF, top plate on VC} 920 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l32 lab=VC}
C {lab_pin.sym} 900 330 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {n1 pull-down while PRESET is low} -20 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l34 lab=n1}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pb pull-up while PRESET is low, so the tail stops at once} -20 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l39 lab=PRESET}
C {lab_pin.sym} 20 -200 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l41 lab=pb}
