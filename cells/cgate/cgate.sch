v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -210 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -150 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -90 0 0 {name=p5 lab=GCK}
T {clock and enable complements} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
T {CKB: PMOS 2x for equal edges} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=CKB}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
T {master 1: M1 = EN while CK is high} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l16 lab=M1B}
C {lab_pin.sym} -20 350 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 20 380 0 0 {name=l18 lab=SM1}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=VSS}
T {write stacks 1.5 um, two high} -20 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=SM1}
C {lab_pin.sym} 180 350 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 220 380 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l24 lab=M1}
C {lab_pin.sym} 380 350 0 0 {name=l25 lab=CK}
C {lab_pin.sym} 420 380 0 0 {name=l26 lab=RM1}
C {lab_pin.sym} 420 350 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l28 lab=RM1}
C {lab_pin.sym} 580 350 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 620 380 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 350 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 780 350 0 0 {name=l33 lab=M1B}
C {lab_pin.sym} 820 380 0 0 {name=l34 lab=M1}
C {lab_pin.sym} 820 350 0 0 {name=l35 lab=VDD}
T {pair unstacked: a balanced state} 780 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=M10 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l36 lab=M1}
C {lab_pin.sym} 980 350 0 0 {name=l37 lab=M1B}
C {lab_pin.sym} 1020 380 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 350 0 0 {name=l39 lab=VSS}
T {resolves in tens of ps; stacks win 2:1 at sf} 980 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l41 lab=M1}
C {lab_pin.sym} 20 570 0 0 {name=l42 lab=M1B}
C {lab_pin.sym} 20 540 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M12 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l44 lab=M1B}
C {lab_pin.sym} 180 540 0 0 {name=l45 lab=M1}
C {lab_pin.sym} 220 570 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l47 lab=VSS}
T {slave 1: Q1 = M1 while CK is low} 0 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 890 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 860 0 0 {name=l48 lab=Q1B}
C {lab_pin.sym} -20 890 0 0 {name=l49 lab=CKB}
C {lab_pin.sym} 20 920 0 0 {name=l50 lab=SQ1}
C {lab_pin.sym} 20 890 0 0 {name=l51 lab=VSS}
T {as master 1} -20 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 890 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 860 0 0 {name=l52 lab=SQ1}
C {lab_pin.sym} 180 890 0 0 {name=l53 lab=M1}
C {lab_pin.sym} 220 920 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 220 890 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 890 0 0 {name=M15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 860 0 0 {name=l56 lab=Q1}
C {lab_pin.sym} 380 890 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} 420 920 0 0 {name=l58 lab=RQ1}
C {lab_pin.sym} 420 890 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 890 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 860 0 0 {name=l60 lab=RQ1}
C {lab_pin.sym} 580 890 0 0 {name=l61 lab=M1B}
C {lab_pin.sym} 620 920 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 890 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 890 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 860 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 780 890 0 0 {name=l65 lab=Q1B}
C {lab_pin.sym} 820 920 0 0 {name=l66 lab=Q1}
C {lab_pin.sym} 820 890 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 890 0 0 {name=M18 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 860 0 0 {name=l68 lab=Q1}
C {lab_pin.sym} 980 890 0 0 {name=l69 lab=Q1B}
C {lab_pin.sym} 1020 920 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 890 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l73 lab=Q1}
C {lab_pin.sym} 20 1110 0 0 {name=l74 lab=Q1B}
C {lab_pin.sym} 20 1080 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=M20 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l76 lab=Q1B}
C {lab_pin.sym} 180 1080 0 0 {name=l77 lab=Q1}
C {lab_pin.sym} 220 1110 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 220 1080 0 0 {name=l79 lab=VSS}
T {master 2: M2 = Q1 while CK is high} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M21 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l80 lab=M2B}
C {lab_pin.sym} 1180 0 0 0 {name=l81 lab=CK}
C {lab_pin.sym} 1220 30 0 0 {name=l82 lab=SM2}
C {lab_pin.sym} 1220 0 0 0 {name=l83 lab=VSS}
T {as master 1} 1180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l84 lab=SM2}
C {lab_pin.sym} 1380 0 0 0 {name=l85 lab=Q1}
C {lab_pin.sym} 1420 30 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l88 lab=M2}
C {lab_pin.sym} 1580 0 0 0 {name=l89 lab=CK}
C {lab_pin.sym} 1620 30 0 0 {name=l90 lab=RM2}
C {lab_pin.sym} 1620 0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M24 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l92 lab=RM2}
C {lab_pin.sym} 1780 0 0 0 {name=l93 lab=Q1B}
C {lab_pin.sym} 1820 30 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l97 lab=M2B}
C {lab_pin.sym} 2020 30 0 0 {name=l98 lab=M2}
C {lab_pin.sym} 2020 0 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M26 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l100 lab=M2}
C {lab_pin.sym} 2180 0 0 0 {name=l101 lab=M2B}
C {lab_pin.sym} 2220 30 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 190 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 160 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1180 190 0 0 {name=l105 lab=M2}
C {lab_pin.sym} 1220 220 0 0 {name=l106 lab=M2B}
C {lab_pin.sym} 1220 190 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 190 0 0 {name=M28 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 160 0 0 {name=l108 lab=M2B}
C {lab_pin.sym} 1380 190 0 0 {name=l109 lab=M2}
C {lab_pin.sym} 1420 220 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1420 190 0 0 {name=l111 lab=VSS}
T {slave 2, the gating latch: Q2 = M2 while CK is low} 1200 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l112 lab=Q2B}
C {lab_pin.sym} 1180 540 0 0 {name=l113 lab=CKB}
C {lab_pin.sym} 1220 570 0 0 {name=l114 lab=SQ2}
C {lab_pin.sym} 1220 540 0 0 {name=l115 lab=VSS}
T {as master 1} 1180 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l116 lab=SQ2}
C {lab_pin.sym} 1380 540 0 0 {name=l117 lab=M2}
C {lab_pin.sym} 1420 570 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1420 540 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 540 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l120 lab=Q2}
C {lab_pin.sym} 1580 540 0 0 {name=l121 lab=CKB}
C {lab_pin.sym} 1620 570 0 0 {name=l122 lab=RQ2}
C {lab_pin.sym} 1620 540 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=M32 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l124 lab=RQ2}
C {lab_pin.sym} 1780 540 0 0 {name=l125 lab=M2B}
C {lab_pin.sym} 1820 570 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1820 540 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1980 540 0 0 {name=l129 lab=Q2B}
C {lab_pin.sym} 2020 570 0 0 {name=l130 lab=Q2}
C {lab_pin.sym} 2020 540 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 540 0 0 {name=M34 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 510 0 0 {name=l132 lab=Q2}
C {lab_pin.sym} 2180 540 0 0 {name=l133 lab=Q2B}
C {lab_pin.sym} 2220 570 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2220 540 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 730 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 700 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 1180 730 0 0 {name=l137 lab=Q2}
C {lab_pin.sym} 1220 760 0 0 {name=l138 lab=Q2B}
C {lab_pin.sym} 1220 730 0 0 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 730 0 0 {name=M36 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 700 0 0 {name=l140 lab=Q2B}
C {lab_pin.sym} 1380 730 0 0 {name=l141 lab=Q2}
C {lab_pin.sym} 1420 760 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1420 730 0 0 {name=l143 lab=VSS}
T {clear of both masters while CK is parked and EN is low} 1200 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=M37 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 0 {name=l144 lab=M1}
C {lab_pin.sym} 1180 1080 0 0 {name=l145 lab=CLR}
C {lab_pin.sym} 1220 1110 0 0 {name=l146 lab=XA}
C {lab_pin.sym} 1220 1080 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1080 0 0 {name=M38 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 0 {name=l148 lab=XA}
C {lab_pin.sym} 1380 1080 0 0 {name=l149 lab=ENB}
C {lab_pin.sym} 1420 1110 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1420 1080 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1080 0 0 {name=M39 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 0 {name=l152 lab=M2}
C {lab_pin.sym} 1580 1080 0 0 {name=l153 lab=CLR}
C {lab_pin.sym} 1620 1110 0 0 {name=l154 lab=XC}
C {lab_pin.sym} 1620 1080 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1080 0 0 {name=M40 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1050 0 0 {name=l156 lab=XC}
C {lab_pin.sym} 1780 1080 0 0 {name=l157 lab=ENB}
C {lab_pin.sym} 1820 1110 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1820 1080 0 0 {name=l159 lab=VSS}
T {park timer: CLR after CK has been low for 3 to 9 ns} 2400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M41 W=0.42 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 2420 30 0 0 {name=l162 lab=PK}
C {lab_pin.sym} 2420 0 0 0 {name=l163 lab=VDD}
T {long: about 1 uA into PK} 2380 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l164 lab=PK}
C {lab_pin.sym} 2580 0 0 0 {name=l165 lab=CK}
C {lab_pin.sym} 2620 30 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=l167 lab=VSS}
T {empties PK in every high phase} 2580 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l168 lab=PK}
C {lab_pin.sym} 2800 30 0 0 {name=l169 lab=VSS}
T {with M41: 5.3 ns at tt} 2780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l171 lab=PK}
C {lab_pin.sym} 3020 30 0 0 {name=l172 lab=PKB}
C {lab_pin.sym} 3020 0 0 0 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l174 lab=PKB}
C {lab_pin.sym} 3180 0 0 0 {name=l175 lab=PK}
C {lab_pin.sym} 3220 30 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l179 lab=PKB}
C {lab_pin.sym} 3420 30 0 0 {name=l180 lab=CLR}
C {lab_pin.sym} 3420 0 0 0 {name=l181 lab=VDD}
T {sharp edge for the clear stacks} 3380 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 190 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 160 0 0 {name=l182 lab=CLR}
C {lab_pin.sym} 2380 190 0 0 {name=l183 lab=PKB}
C {lab_pin.sym} 2420 220 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 2420 190 0 0 {name=l185 lab=VSS}
T {output: GCK = NOR(CKB, QX) = CK AND Q2} 2400 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 540 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 2380 540 0 0 {name=l187 lab=Q2}
C {lab_pin.sym} 2420 570 0 0 {name=l188 lab=QX}
C {lab_pin.sym} 2420 540 0 0 {name=l189 lab=VDD}
T {keeps the NOR off the pair} 2380 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 540 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 510 0 0 {name=l190 lab=QX}
C {lab_pin.sym} 2580 540 0 0 {name=l191 lab=Q2}
C {lab_pin.sym} 2620 570 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 2620 540 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 540 0 0 {name=M49 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 2780 540 0 0 {name=l195 lab=QX}
C {lab_pin.sym} 2820 570 0 0 {name=l196 lab=XO}
C {lab_pin.sym} 2820 540 0 0 {name=l197 lab=VDD}
T {series PMOS 2x NMOS; one obuf input} 2780 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 540 0 0 {name=M50 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 510 0 0 {name=l198 lab=XO}
C {lab_pin.sym} 2980 540 0 0 {name=l199 lab=CKB}
C {lab_pin.sym} 3020 570 0 0 {name=l200 lab=GCK}
C {lab_pin.sym} 3020 540 0 0 {name=l201 lab=VDD}
T {CKB, which switches last, next to GCK} 2980 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 540 0 0 {name=M51 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 510 0 0 {name=l202 lab=GCK}
C {lab_pin.sym} 3180 540 0 0 {name=l203 lab=CKB}
C {lab_pin.sym} 3220 570 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 3220 540 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 540 0 0 {name=M52 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 510 0 0 {name=l206 lab=GCK}
C {lab_pin.sym} 3380 540 0 0 {name=l207 lab=QX}
C {lab_pin.sym} 3420 570 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 3420 540 0 0 {name=l209 lab=VSS}
