v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=REF}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=FB}
C {opin.sym} -300 -180 0 0 {name=p5 lab=UP}
C {opin.sym} -300 -150 0 0 {name=p6 lab=DN}
C {opin.sym} -300 -120 0 0 {name=p7 lab=UPL}
C {opin.sym} -300 -90 0 0 {name=p8 lab=DNL}
T {UP side: set by REF's rising edge} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=AU}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
T {arm: charges node A in half a period} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=AU}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=UP}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
T {disarm once the output is high} 180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=RSTB}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=QBU}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
T {reset pull-up, beats the keeper} 380 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=QBU}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=REF}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=XU}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
T {set pair} 580 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=XU}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=AU}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=QBU}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=VDD}
T {output: 15 fF of pumps and wire} 980 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=M7 W=1.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l24 lab=UP}
C {lab_pin.sym} -20 190 0 0 {name=l25 lab=QBU}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=VSS}
T {its fall ends the reset pulse} -20 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 190 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 160 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 180 190 0 0 {name=l29 lab=UP}
C {lab_pin.sym} 220 220 0 0 {name=l30 lab=QBU}
C {lab_pin.sym} 220 190 0 0 {name=l31 lab=VDD}
T {keeper, long} 180 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 190 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 160 0 0 {name=l32 lab=QBU}
C {lab_pin.sym} 380 190 0 0 {name=l33 lab=UP}
C {lab_pin.sym} 420 220 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 420 190 0 0 {name=l35 lab=VSS}
T {DN side: the same on FB} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l37 lab=FB}
C {lab_pin.sym} 20 570 0 0 {name=l38 lab=AD}
C {lab_pin.sym} 20 540 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l40 lab=AD}
C {lab_pin.sym} 180 540 0 0 {name=l41 lab=DN}
C {lab_pin.sym} 220 570 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 0 0 {name=M12 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 380 540 0 0 {name=l45 lab=RSTB}
C {lab_pin.sym} 420 570 0 0 {name=l46 lab=QBD}
C {lab_pin.sym} 420 540 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l48 lab=QBD}
C {lab_pin.sym} 580 540 0 0 {name=l49 lab=FB}
C {lab_pin.sym} 620 570 0 0 {name=l50 lab=XD}
C {lab_pin.sym} 620 540 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l52 lab=XD}
C {lab_pin.sym} 780 540 0 0 {name=l53 lab=AD}
C {lab_pin.sym} 820 570 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 820 540 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 540 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 980 540 0 0 {name=l57 lab=QBD}
C {lab_pin.sym} 1020 570 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 1020 540 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 730 0 0 {name=M16 W=1.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l60 lab=DN}
C {lab_pin.sym} -20 730 0 0 {name=l61 lab=QBD}
C {lab_pin.sym} 20 760 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 730 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 180 730 0 0 {name=l65 lab=DN}
C {lab_pin.sym} 220 760 0 0 {name=l66 lab=QBD}
C {lab_pin.sym} 220 730 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 730 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 700 0 0 {name=l68 lab=QBD}
C {lab_pin.sym} 380 730 0 0 {name=l69 lab=DN}
C {lab_pin.sym} 420 760 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 420 730 0 0 {name=l71 lab=VSS}
T {reset: NAND(UP, DN) and two inverters, skewed for the edges that start it} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l73 lab=UP}
C {lab_pin.sym} 20 1110 0 0 {name=l74 lab=RN}
C {lab_pin.sym} 20 1080 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 180 1080 0 0 {name=l77 lab=DN}
C {lab_pin.sym} 220 1110 0 0 {name=l78 lab=RN}
C {lab_pin.sym} 220 1080 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=M21 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l80 lab=RN}
C {lab_pin.sym} 380 1080 0 0 {name=l81 lab=UP}
C {lab_pin.sym} 420 1110 0 0 {name=l82 lab=XR}
C {lab_pin.sym} 420 1080 0 0 {name=l83 lab=VSS}
T {fast fall starts the reset} 380 1120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=M22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1050 0 0 {name=l84 lab=XR}
C {lab_pin.sym} 580 1080 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 620 1110 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 620 1080 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1080 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1050 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 780 1080 0 0 {name=l89 lab=RN}
C {lab_pin.sym} 820 1110 0 0 {name=l90 lab=R1}
C {lab_pin.sym} 820 1080 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1080 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 0 {name=l92 lab=R1}
C {lab_pin.sym} 980 1080 0 0 {name=l93 lab=RN}
C {lab_pin.sym} 1020 1110 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1020 1080 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1270 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1240 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} -20 1270 0 0 {name=l97 lab=R1}
C {lab_pin.sym} 20 1300 0 0 {name=l98 lab=RSTB}
C {lab_pin.sym} 20 1270 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1270 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1240 0 0 {name=l100 lab=RSTB}
C {lab_pin.sym} 180 1270 0 0 {name=l101 lab=R1}
C {lab_pin.sym} 220 1300 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 220 1270 0 0 {name=l103 lab=VSS}
T {drives both reset pull-ups} 180 1310 0 0 0.15 0.15 {}
T {UPL: UP outlived a copy delayed by the reset path plus 0.25 ns} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l105 lab=UP}
C {lab_pin.sym} 1220 30 0 0 {name=l106 lab=RNU}
C {lab_pin.sym} 1220 0 0 0 {name=l107 lab=VDD}
T {nand as the reset's} 1180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l110 lab=RNU}
C {lab_pin.sym} 1420 0 0 0 {name=l111 lab=VDD}
T {other input held high} 1380 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l112 lab=RNU}
C {lab_pin.sym} 1580 0 0 0 {name=l113 lab=UP}
C {lab_pin.sym} 1620 30 0 0 {name=l114 lab=XRU}
C {lab_pin.sym} 1620 0 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l116 lab=XRU}
C {lab_pin.sym} 1780 0 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=RNU}
C {lab_pin.sym} 2020 30 0 0 {name=l122 lab=R1U}
C {lab_pin.sym} 2020 0 0 0 {name=l123 lab=VDD}
T {delay inverters as the reset's} 1980 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l124 lab=R1U}
C {lab_pin.sym} 2180 0 0 0 {name=l125 lab=RNU}
C {lab_pin.sym} 2220 30 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 190 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 160 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1180 190 0 0 {name=l129 lab=R1U}
C {lab_pin.sym} 1220 220 0 0 {name=l130 lab=RSU}
C {lab_pin.sym} 1220 190 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 190 0 0 {name=M34 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 160 0 0 {name=l132 lab=RSU}
C {lab_pin.sym} 1380 190 0 0 {name=l133 lab=R1U}
C {lab_pin.sym} 1420 220 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1420 190 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 190 0 0 {name=M35 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 160 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 1580 190 0 0 {name=l137 lab=RSU}
C {lab_pin.sym} 1620 220 0 0 {name=l138 lab=QRU}
C {lab_pin.sym} 1620 190 0 0 {name=l139 lab=VDD}
T {QB replica} 1580 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 190 0 0 {name=M36 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 160 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1780 190 0 0 {name=l141 lab=RSU}
C {lab_pin.sym} 1820 220 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1820 190 0 0 {name=l143 lab=VDD}
T {load of the other side's pull-up} 1780 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 190 0 0 {name=M37 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 160 0 0 {name=l144 lab=QRU}
C {lab_pin.sym} 1980 190 0 0 {name=l145 lab=R1U}
C {lab_pin.sym} 2020 220 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2020 190 0 0 {name=l147 lab=VSS}
T {keeper it fights} 1980 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 190 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 160 0 0 {name=l148 lab=QRU}
C {lab_pin.sym} 2180 190 0 0 {name=l149 lab=RSU}
C {lab_pin.sym} 2220 220 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 2220 190 0 0 {name=l151 lab=VSS}
T {restores QR between pulses} 2180 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 380 0 0 {name=M39 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1180 380 0 0 {name=l153 lab=QRU}
C {lab_pin.sym} 1220 410 0 0 {name=l154 lab=ORU}
C {lab_pin.sym} 1220 380 0 0 {name=l155 lab=VDD}
T {output replica} 1180 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 380 0 0 {name=M40 W=1.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l156 lab=ORU}
C {lab_pin.sym} 1380 380 0 0 {name=l157 lab=QRU}
C {lab_pin.sym} 1420 410 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1420 380 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 380 0 0 {name=CU model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l160 lab=ORU}
C {lab_pin.sym} 1600 410 0 0 {name=l161 lab=VSS}
T {15 fF, the output's load} 1580 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=M41 W=0.42 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1780 380 0 0 {name=l163 lab=ORU}
C {lab_pin.sym} 1820 410 0 0 {name=l164 lab=DU}
C {lab_pin.sym} 1820 380 0 0 {name=l165 lab=VDD}
T {0.25 ns more: long inverter} 1780 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 380 0 0 {name=M42 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l166 lab=DU}
C {lab_pin.sym} 1980 380 0 0 {name=l167 lab=ORU}
C {lab_pin.sym} 2020 410 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 2020 380 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 380 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 350 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 2180 380 0 0 {name=l171 lab=UP}
C {lab_pin.sym} 2220 410 0 0 {name=l172 lab=LBU}
C {lab_pin.sym} 2220 380 0 0 {name=l173 lab=VDD}
T {and: minimum, light on the output} 2180 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 570 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 540 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1180 570 0 0 {name=l175 lab=DU}
C {lab_pin.sym} 1220 600 0 0 {name=l176 lab=LBU}
C {lab_pin.sym} 1220 570 0 0 {name=l177 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 570 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 540 0 0 {name=l178 lab=LBU}
C {lab_pin.sym} 1380 570 0 0 {name=l179 lab=DU}
C {lab_pin.sym} 1420 600 0 0 {name=l180 lab=XLU}
C {lab_pin.sym} 1420 570 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 570 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 540 0 0 {name=l182 lab=XLU}
C {lab_pin.sym} 1580 570 0 0 {name=l183 lab=UP}
C {lab_pin.sym} 1620 600 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 1620 570 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 570 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 540 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 1780 570 0 0 {name=l187 lab=LBU}
C {lab_pin.sym} 1820 600 0 0 {name=l188 lab=UPL}
C {lab_pin.sym} 1820 570 0 0 {name=l189 lab=VDD}
T {drives the logic's input, 5 fF} 1780 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 570 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 540 0 0 {name=l190 lab=UPL}
C {lab_pin.sym} 1980 570 0 0 {name=l191 lab=LBU}
C {lab_pin.sym} 2020 600 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 2020 570 0 0 {name=l193 lab=VSS}
T {DNL: the same on DN} 1200 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 920 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 1180 920 0 0 {name=l195 lab=DN}
C {lab_pin.sym} 1220 950 0 0 {name=l196 lab=RND}
C {lab_pin.sym} 1220 920 0 0 {name=l197 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 920 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 890 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 1380 920 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1420 950 0 0 {name=l200 lab=RND}
C {lab_pin.sym} 1420 920 0 0 {name=l201 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=M52 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l202 lab=RND}
C {lab_pin.sym} 1580 920 0 0 {name=l203 lab=DN}
C {lab_pin.sym} 1620 950 0 0 {name=l204 lab=XRD}
C {lab_pin.sym} 1620 920 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 920 0 0 {name=M53 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 890 0 0 {name=l206 lab=XRD}
C {lab_pin.sym} 1780 920 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1820 950 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 1820 920 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 920 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 890 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 1980 920 0 0 {name=l211 lab=RND}
C {lab_pin.sym} 2020 950 0 0 {name=l212 lab=R1D}
C {lab_pin.sym} 2020 920 0 0 {name=l213 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 920 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 890 0 0 {name=l214 lab=R1D}
C {lab_pin.sym} 2180 920 0 0 {name=l215 lab=RND}
C {lab_pin.sym} 2220 950 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 2220 920 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1110 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1080 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 1180 1110 0 0 {name=l219 lab=R1D}
C {lab_pin.sym} 1220 1140 0 0 {name=l220 lab=RSD}
C {lab_pin.sym} 1220 1110 0 0 {name=l221 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1110 0 0 {name=M57 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1080 0 0 {name=l222 lab=RSD}
C {lab_pin.sym} 1380 1110 0 0 {name=l223 lab=R1D}
C {lab_pin.sym} 1420 1140 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 1420 1110 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1110 0 0 {name=M58 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1080 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 1580 1110 0 0 {name=l227 lab=RSD}
C {lab_pin.sym} 1620 1140 0 0 {name=l228 lab=QRD}
C {lab_pin.sym} 1620 1110 0 0 {name=l229 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1110 0 0 {name=M59 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1080 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1780 1110 0 0 {name=l231 lab=RSD}
C {lab_pin.sym} 1820 1140 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 1820 1110 0 0 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1110 0 0 {name=M60 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1080 0 0 {name=l234 lab=QRD}
C {lab_pin.sym} 1980 1110 0 0 {name=l235 lab=R1D}
C {lab_pin.sym} 2020 1140 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 2020 1110 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1110 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1080 0 0 {name=l238 lab=QRD}
C {lab_pin.sym} 2180 1110 0 0 {name=l239 lab=RSD}
C {lab_pin.sym} 2220 1140 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 2220 1110 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M62 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l243 lab=QRD}
C {lab_pin.sym} 1220 1330 0 0 {name=l244 lab=ORD}
C {lab_pin.sym} 1220 1300 0 0 {name=l245 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M63 W=1.9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l246 lab=ORD}
C {lab_pin.sym} 1380 1300 0 0 {name=l247 lab=QRD}
C {lab_pin.sym} 1420 1330 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 1420 1300 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=CD model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l250 lab=ORD}
C {lab_pin.sym} 1600 1330 0 0 {name=l251 lab=VSS}
T {15 fF, the output's load} 1580 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M64 W=0.42 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 1780 1300 0 0 {name=l253 lab=ORD}
C {lab_pin.sym} 1820 1330 0 0 {name=l254 lab=DD}
C {lab_pin.sym} 1820 1300 0 0 {name=l255 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=M65 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l256 lab=DD}
C {lab_pin.sym} 1980 1300 0 0 {name=l257 lab=ORD}
C {lab_pin.sym} 2020 1330 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1300 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 2180 1300 0 0 {name=l261 lab=DN}
C {lab_pin.sym} 2220 1330 0 0 {name=l262 lab=LBD}
C {lab_pin.sym} 2220 1300 0 0 {name=l263 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1490 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1460 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 1180 1490 0 0 {name=l265 lab=DD}
C {lab_pin.sym} 1220 1520 0 0 {name=l266 lab=LBD}
C {lab_pin.sym} 1220 1490 0 0 {name=l267 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1490 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1460 0 0 {name=l268 lab=LBD}
C {lab_pin.sym} 1380 1490 0 0 {name=l269 lab=DD}
C {lab_pin.sym} 1420 1520 0 0 {name=l270 lab=XLD}
C {lab_pin.sym} 1420 1490 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1490 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1460 0 0 {name=l272 lab=XLD}
C {lab_pin.sym} 1580 1490 0 0 {name=l273 lab=DN}
C {lab_pin.sym} 1620 1520 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 1620 1490 0 0 {name=l275 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1490 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1460 0 0 {name=l276 lab=VDD}
C {lab_pin.sym} 1780 1490 0 0 {name=l277 lab=LBD}
C {lab_pin.sym} 1820 1520 0 0 {name=l278 lab=DNL}
C {lab_pin.sym} 1820 1490 0 0 {name=l279 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1490 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1460 0 0 {name=l280 lab=DNL}
C {lab_pin.sym} 1980 1490 0 0 {name=l281 lab=LBD}
C {lab_pin.sym} 2020 1520 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 2020 1490 0 0 {name=l283 lab=VSS}
