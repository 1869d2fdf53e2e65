v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=UP}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=DN}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=EN}
C {ipin.sym} -200 -190 0 0 {name=p6 lab=NCTL}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=VC}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {UP inverter, PMOS 2x NMOS for even edges} -20 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=UP}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=upb}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=upb}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=UP}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DN inverter, input load as UP's} 380 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=DN}
C {lab_pin.sym} 420 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=dnb}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=dnb}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=DN}
C {lab_pin.sym} 420 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DN inverter 2, drives M9} 780 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=dnb}
C {lab_pin.sym} 820 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l20 lab=dnd}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=dnd}
C {lab_pin.sym} 780 60 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 820 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 W=7.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {UP switch, L=0.2 for low off-current at 125 C} -20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M8 W=4 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
T {UP source, copies M12} -20 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=ps}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 20 500 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l32 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M10 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {DN source, 3 master units on NCTL: beta alpha 0.12} -20 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=x}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=NCTL}
C {lab_pin.sym} 20 700 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l36 lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M9 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DN switch, 4 mV at 45 uA} -20 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l37 lab=ns}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=dnd}
C {lab_pin.sym} 20 900 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M11 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {reference, 3 master units into M12} 580 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 580 700 0 0 {name=l42 lab=NCTL}
C {lab_pin.sym} 620 700 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 730 0 0 {name=l44 lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M15 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M9 replica, always on, so UP and DN lose the same drop} 580 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l45 lab=nr}
C {lab_pin.sym} 580 900 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 620 900 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 930 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M12 W=4 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
T {PMOS diode} 580 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=pr}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 620 500 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l52 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M13 W=7.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M7 replica, always on} 580 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l56 lab=pr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {holds pg against M8's gate kick} 920 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 470 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 900 530 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M14 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {EN pass, W=12 keeps UP flat to VC = 0.9 V} 280 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l59 lab=x}
C {lab_pin.sym} 280 600 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 320 600 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l62 lab=VC}
