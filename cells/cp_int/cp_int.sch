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
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {UP nand} -20 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=UP}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=upb}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M16 W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {EN low holds the UP switch off} 380 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 -60 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=upb}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=M2 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {UP next to the output; 0.75 and 0.75 keep the pfd's load at 1.5 um} 780 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -90 0 0 {name=l9 lab=upb}
C {lab_pin.sym} 780 -60 0 0 {name=l10 lab=UP}
C {lab_pin.sym} 820 -60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l12 lab=ua}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {EN foot, wide so the stack pulls down as one W=0.6} 1180 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -90 0 0 {name=l13 lab=ua}
C {lab_pin.sym} 1180 -60 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1220 -60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M3 W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {DN nand, input load as UP's} -20 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 20 140 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l20 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=M18 W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {EN low holds the DN switch off} 380 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 110 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 140 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 420 140 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 170 0 0 {name=l24 lab=dnb}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DN next to the output} 780 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 110 0 0 {name=l25 lab=dnb}
C {lab_pin.sym} 780 140 0 0 {name=l26 lab=DN}
C {lab_pin.sym} 820 140 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 170 0 0 {name=l28 lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {EN foot, as M17} 1180 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 110 0 0 {name=l29 lab=da}
C {lab_pin.sym} 1180 140 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1220 140 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 170 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {DN inverter 2, drives M9} -20 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 310 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l34 lab=dnb}
C {lab_pin.sym} 20 340 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l36 lab=dnd}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DN inverter 2} 380 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 310 0 0 {name=l37 lab=dnd}
C {lab_pin.sym} 380 340 0 0 {name=l38 lab=dnb}
C {lab_pin.sym} 420 340 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 370 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 340 0 0 {name=M7 W=7.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {UP switch, L=0.2 for low off-current} 780 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 310 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 340 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 820 340 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 370 0 0 {name=l44 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=M8 W=4 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
T {UP source, copies M12 at VC} 1180 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 310 0 0 {name=l45 lab=ps}
C {lab_pin.sym} 1180 340 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1220 340 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 370 0 0 {name=l48 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=M10 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {DN source, 3 master units on NCTL} -20 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 0 0 {name=l49 lab=VC}
C {lab_pin.sym} -20 540 0 0 {name=l50 lab=NCTL}
C {lab_pin.sym} 20 540 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l52 lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=M9 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DN switch} 380 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 510 0 0 {name=l53 lab=ns}
C {lab_pin.sym} 380 540 0 0 {name=l54 lab=dnd}
C {lab_pin.sym} 420 540 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 570 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=M11 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {reference, 3 master units into M12} 780 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 510 0 0 {name=l57 lab=r}
C {lab_pin.sym} 780 540 0 0 {name=l58 lab=NCTL}
C {lab_pin.sym} 820 540 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 570 0 0 {name=l60 lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=M15 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M9 replica, always on} 1180 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 510 0 0 {name=l61 lab=nr}
C {lab_pin.sym} 1180 540 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 540 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 570 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=M12 W=4 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
T {M8 replica, its drain held at VC by the servo} -20 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 710 0 0 {name=l65 lab=pr}
C {lab_pin.sym} -20 740 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 20 740 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 770 0 0 {name=l68 lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=M13 W=7.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M7 replica, always on} 380 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 710 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 380 740 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 420 740 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 420 770 0 0 {name=l72 lab=pr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 740 0 0 {name=M20 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {servo pair, lvt so the tail keeps headroom at VC = 0.8 V, ss, -40 C} 780 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 710 0 0 {name=l73 lab=t}
C {lab_pin.sym} 780 740 0 0 {name=l74 lab=r}
C {lab_pin.sym} 820 740 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 820 770 0 0 {name=l76 lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 740 0 0 {name=M21 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {servo pair, VC side} 1180 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 710 0 0 {name=l77 lab=t}
C {lab_pin.sym} 1180 740 0 0 {name=l78 lab=VC}
C {lab_pin.sym} 1220 740 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 770 0 0 {name=l80 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=M22 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {servo load} -20 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 910 0 0 {name=l81 lab=a}
C {lab_pin.sym} -20 940 0 0 {name=l82 lab=a}
C {lab_pin.sym} 20 940 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 940 0 0 {name=M23 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {servo load, drives pg} 380 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 910 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 380 940 0 0 {name=l86 lab=a}
C {lab_pin.sym} 420 940 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 970 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 940 0 0 {name=M24 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {servo tail} 780 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 910 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 780 940 0 0 {name=l90 lab=pb}
C {lab_pin.sym} 820 940 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 820 970 0 0 {name=l92 lab=t}
C {sky130_fd_pr/pfet_01v8.sym} 1200 940 0 0 {name=M25 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {tail mirror} 1180 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 910 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 940 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1220 940 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1220 970 0 0 {name=l96 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=M26 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {about 1 uA from NCTL, so C1 sets the dominant pole} -20 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1110 0 0 {name=l97 lab=pb}
C {lab_pin.sym} -20 1140 0 0 {name=l98 lab=NCTL}
C {lab_pin.sym} 20 1140 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1170 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1140 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {holds pg against M8's gate kick, since the servo is slow} 420 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1110 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 400 1170 0 0 {name=l102 lab=VDD}
