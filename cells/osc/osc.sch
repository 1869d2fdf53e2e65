v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -140 0 0 {name=p3 lab=ISUM}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=B0}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=B1}
C {ipin.sym} -600 -50 0 0 {name=p6 lab=B2}
C {ipin.sym} -600 -20 0 0 {name=p7 lab=B3}
C {ipin.sym} -600 10 0 0 {name=p8 lab=STBY_N}
C {ipin.sym} -600 40 0 0 {name=p9 lab=NBIAS}
C {opin.sym} -600 70 0 0 {name=p10 lab=NCTL}
C {opin.sym} -600 100 0 0 {name=p11 lab=CK}
T {Master and NCTL} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=100 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ISUM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ISUM}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {master: 4 fingers of 25, L=0.5} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=R1 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ISUM}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=NCTL}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
T {369 kOhm} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l8 lab=NCTL}
C {lab_pin.sym} 650 30 0 0 {name=l9 lab=VSS}
T {0.81 pF: NCTL corner 0.5 MHz} 630 50 0 0 0.2 0.2 {}
T {Starving bias} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=40 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=PB}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=ISUM}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=VSS}
T {0.4 I_SUM, stiff PB and NB} -20 350 0 0 0.2 0.2 {}
T {so the ring cannot pump them} -20 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M2 W=11 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 320 300 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 320 330 0 0 {name=l17 lab=PB}
T {stages copy x3} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M3 W=11 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l21 lab=NB}
T {as M2, into NB} 580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M4 W=5.5 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 880 300 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 920 300 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 920 330 0 0 {name=l25 lab=VSS}
T {NB diode} 880 350 0 0 0.2 0.2 {}
T {Ring stage 1: X3 -> X1} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=M5 W=33 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 580 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 20 580 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 20 610 0 0 {name=l29 lab=VP1}
T {L=2x min: 1.2 I_SUM; one drain} -20 630 0 0 0.2 0.2 {}
T {region keeps VP light} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 580 0 0 {name=M6 W=12.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 550 0 0 {name=l30 lab=X1}
C {lab_pin.sym} 230 580 0 0 {name=l31 lab=X3}
C {lab_pin.sym} 270 580 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 270 610 0 0 {name=l33 lab=VP1}
T {switch 2.5x the NMOS; middle diffusion} 230 630 0 0 0.2 0.2 {}
T {inside, so the inner node stays light} 230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=M7 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l34 lab=VN1}
C {lab_pin.sym} 480 580 0 0 {name=l35 lab=X3}
C {lab_pin.sym} 520 580 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 520 610 0 0 {name=l37 lab=X1}
T {NMOS switch, middle diffusion on VN;} 480 630 0 0 0.2 0.2 {}
T {wider switches stall the ring cold} 480 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 580 0 0 {name=M8 W=16.5 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 550 0 0 {name=l38 lab=VN1}
C {lab_pin.sym} 730 580 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 770 580 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 770 610 0 0 {name=l41 lab=VSS}
T {equal to the PMOS side: even duty} 730 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 580 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l900 lab=X1}
C {lab_pin.sym} 1000 610 0 0 {name=l901 lab=VSS}
T {timing capacitor, 9.5 fF} 980 630 0 0 0.2 0.2 {}
T {Ring stage 2: NOR(X1, ENB) -> X2} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M9 W=33 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 20 880 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 20 910 0 0 {name=l47 lab=VP2}
T {as M5} -20 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 880 0 0 {name=M10 W=12.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 850 0 0 {name=l48 lab=N2}
C {lab_pin.sym} 230 880 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 270 880 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 270 910 0 0 {name=l51 lab=VP2}
T {run switch, on the rail side so X1} 230 930 0 0 0.2 0.2 {}
T {sees the same load as X2 and X3} 230 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=M11 W=12.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l52 lab=X2}
C {lab_pin.sym} 480 880 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 520 880 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 520 910 0 0 {name=l55 lab=N2}
T {as M6} 480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 880 0 0 {name=M12 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 850 0 0 {name=l56 lab=VN2}
C {lab_pin.sym} 730 880 0 0 {name=l57 lab=X1}
C {lab_pin.sym} 770 880 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 770 910 0 0 {name=l59 lab=X2}
T {as M7} 730 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 850 0 0 {name=l60 lab=X2}
C {lab_pin.sym} 980 880 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1020 880 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 910 0 0 {name=l63 lab=VSS}
T {holds X2 low while parked; L=1 so it} 980 930 0 0 0.2 0.2 {}
T {does not hurry X2's last fall} 980 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 880 0 0 {name=M14 W=16.5 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 850 0 0 {name=l64 lab=VN2}
C {lab_pin.sym} 1230 880 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 1270 880 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1270 910 0 0 {name=l67 lab=VSS}
T {as M8} 1230 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 880 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 850 0 0 {name=l902 lab=X2}
C {lab_pin.sym} 1500 910 0 0 {name=l903 lab=VSS}
T {timing capacitor, 9.5 fF} 1480 930 0 0 0.2 0.2 {}
T {Ring stage 3: X2 -> X3} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=M15 W=33 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} -20 1180 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 20 1180 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 20 1210 0 0 {name=l73 lab=VP3}
T {as M5} -20 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1180 0 0 {name=M16 W=12.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1150 0 0 {name=l74 lab=X3}
C {lab_pin.sym} 230 1180 0 0 {name=l75 lab=X2}
C {lab_pin.sym} 270 1180 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 270 1210 0 0 {name=l77 lab=VP3}
T {as M6} 230 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1180 0 0 {name=M17 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1150 0 0 {name=l78 lab=VN3}
C {lab_pin.sym} 480 1180 0 0 {name=l79 lab=X2}
C {lab_pin.sym} 520 1180 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 520 1210 0 0 {name=l81 lab=X3}
T {as M7} 480 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1180 0 0 {name=M18 W=16.5 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1150 0 0 {name=l82 lab=VN3}
C {lab_pin.sym} 730 1180 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 770 1180 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 770 1210 0 0 {name=l85 lab=VSS}
T {as M8} 730 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1180 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1150 0 0 {name=l904 lab=X3}
C {lab_pin.sym} 1000 1210 0 0 {name=l905 lab=VSS}
T {timing capacitor, 9.5 fF} 980 1230 0 0 0.2 0.2 {}
T {Park latch: E = run; cleared while PR is high and X1, CK are both high; set at once by PR low} 0 1360 0 0 0.3 0.3 {}
T {keepers and ENB inverter strong, so a half-cleared E settles within a stage delay} 0 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1480 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1450 0 0 {name=l92 lab=E}
C {lab_pin.sym} 230 1480 0 0 {name=l93 lab=PR}
C {lab_pin.sym} 270 1480 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 270 1510 0 0 {name=l95 lab=LA}
T {clear path, three in series;} 230 1530 0 0 0.2 0.2 {}
T {W=2 clears E within one window} 230 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1480 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1450 0 0 {name=l96 lab=LA}
C {lab_pin.sym} 480 1480 0 0 {name=l97 lab=X1}
C {lab_pin.sym} 520 1480 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 520 1510 0 0 {name=l99 lab=LB}
T {X1 high ...} 480 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1480 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1450 0 0 {name=l100 lab=LB}
C {lab_pin.sym} 730 1480 0 0 {name=l101 lab=CK}
C {lab_pin.sym} 770 1480 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 770 1510 0 0 {name=l103 lab=VSS}
T {... and CK high} 730 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1480 0 0 {name=M24 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1450 0 0 {name=l104 lab=LA}
C {lab_pin.sym} 980 1480 0 0 {name=l105 lab=ENB}
C {lab_pin.sym} 1020 1480 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1020 1510 0 0 {name=l107 lab=VSS}
T {keeps E low while parked} 980 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1480 0 0 {name=M29 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1450 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 1230 1480 0 0 {name=l109 lab=E}
C {lab_pin.sym} 1270 1480 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1270 1510 0 0 {name=l111 lab=VSS}
T {ENB = not E} 1230 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1780 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1750 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 230 1780 0 0 {name=l117 lab=PR}
C {lab_pin.sym} 270 1780 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 270 1810 0 0 {name=l119 lab=E}
T {asynchronous set} 230 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1780 0 0 {name=M26 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1750 0 0 {name=l120 lab=LC}
C {lab_pin.sym} 480 1780 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 520 1780 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 520 1810 0 0 {name=l123 lab=E}
T {keeps E high outside the window} 480 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1780 0 0 {name=M27 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1750 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 730 1780 0 0 {name=l125 lab=X1}
C {lab_pin.sym} 770 1780 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 770 1810 0 0 {name=l127 lab=LC}
T {X1 low ...} 730 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1780 0 0 {name=M28 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1750 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 980 1780 0 0 {name=l129 lab=CK}
C {lab_pin.sym} 1020 1780 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1020 1810 0 0 {name=l131 lab=LC}
T {... or CK low} 980 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1780 0 0 {name=M30 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1750 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 1230 1780 0 0 {name=l133 lab=E}
C {lab_pin.sym} 1270 1780 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1270 1810 0 0 {name=l135 lab=ENB}
T {ENB inverter} 1230 1830 0 0 0.2 0.2 {}
T {CK buffer: X2 -> CKB -> CK, 30 fF} 0 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M31 W=1.05 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l136 lab=CKB}
C {lab_pin.sym} -20 2080 0 0 {name=l137 lab=X2}
C {lab_pin.sym} 20 2080 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 20 2110 0 0 {name=l139 lab=VSS}
T {small: about 4 fF on X2} -20 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2080 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2050 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 230 2080 0 0 {name=l141 lab=X2}
C {lab_pin.sym} 270 2080 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 270 2110 0 0 {name=l143 lab=CKB}
T {threshold a little under VDD/2: X2 rises slower than it falls} 230 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2080 0 0 {name=M33 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2050 0 0 {name=l144 lab=CK}
C {lab_pin.sym} 480 2080 0 0 {name=l145 lab=CKB}
C {lab_pin.sym} 520 2080 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 520 2110 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 2080 0 0 {name=M34 W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2050 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 730 2080 0 0 {name=l149 lab=CKB}
C {lab_pin.sym} 770 2080 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 770 2110 0 0 {name=l151 lab=CK}
T {Band DAC: 1 uA units, I_SUM = I0 (vi) + 40 uA + 28 uA x band; each bit switched in its drain} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=M35 W=16 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2350 0 0 {name=l152 lab=PD}
C {lab_pin.sym} -20 2380 0 0 {name=l153 lab=NBIAS}
C {lab_pin.sym} 20 2380 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 20 2410 0 0 {name=l155 lab=VSS}
T {8 bias units of W=2 L=2, 80 uA} -20 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2380 0 0 {name=M36 W=160 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2350 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 230 2380 0 0 {name=l157 lab=PD}
C {lab_pin.sym} 270 2380 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 270 2410 0 0 {name=l159 lab=PD}
T {80 uA at 1 uA per W=2 L=1, long for low} 230 2430 0 0 0.2 0.2 {}
T {flicker into ISUM} 230 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2380 0 0 {name=M37 W=80 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2350 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 480 2380 0 0 {name=l161 lab=PD}
C {lab_pin.sym} 520 2380 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 520 2410 0 0 {name=l163 lab=ISUM}
T {base, 40 uA} 480 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2680 0 0 {name=M38 W=56 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2650 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} -20 2680 0 0 {name=l165 lab=PD}
C {lab_pin.sym} 20 2680 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 20 2710 0 0 {name=l167 lab=DK0}
T {B0: 28 uA, under half of vi's narrowest window;} -20 2730 0 0 0.2 0.2 {}
T {the gate stays on PD, so no mirror gate is recharged} -20 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2680 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2650 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 230 2680 0 0 {name=l169 lab=B0}
C {lab_pin.sym} 270 2680 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 270 2710 0 0 {name=l171 lab=BN0}
T {BN0 = not B0} 230 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2680 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2650 0 0 {name=l172 lab=BN0}
C {lab_pin.sym} 480 2680 0 0 {name=l173 lab=B0}
C {lab_pin.sym} 520 2680 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 520 2710 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 2680 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2650 0 0 {name=l176 lab=DK0}
C {lab_pin.sym} 730 2680 0 0 {name=l177 lab=BN0}
C {lab_pin.sym} 770 2680 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 770 2710 0 0 {name=l179 lab=ISUM}
T {series switch, 0.5 um per 30 uA} 730 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2980 0 0 {name=M42 W=112 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2950 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} -20 2980 0 0 {name=l181 lab=PD}
C {lab_pin.sym} 20 2980 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 20 3010 0 0 {name=l183 lab=DK1}
T {B1: 56 uA} -20 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2980 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2950 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 230 2980 0 0 {name=l185 lab=B1}
C {lab_pin.sym} 270 2980 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 270 3010 0 0 {name=l187 lab=BN1}
T {BN1 = not B1} 230 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2980 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2950 0 0 {name=l188 lab=BN1}
C {lab_pin.sym} 480 2980 0 0 {name=l189 lab=B1}
C {lab_pin.sym} 520 2980 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 520 3010 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 2980 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2950 0 0 {name=l192 lab=DK1}
C {lab_pin.sym} 730 2980 0 0 {name=l193 lab=BN1}
C {lab_pin.sym} 770 2980 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 770 3010 0 0 {name=l195 lab=ISUM}
T {as M41} 730 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3280 0 0 {name=M46 W=224 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} -20 3280 0 0 {name=l197 lab=PD}
C {lab_pin.sym} 20 3280 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 20 3310 0 0 {name=l199 lab=DK2}
T {B2: 112 uA} -20 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 3280 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 3250 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 230 3280 0 0 {name=l201 lab=B2}
C {lab_pin.sym} 270 3280 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 270 3310 0 0 {name=l203 lab=BN2}
T {BN2 = not B2} 230 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3280 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3250 0 0 {name=l204 lab=BN2}
C {lab_pin.sym} 480 3280 0 0 {name=l205 lab=B2}
C {lab_pin.sym} 520 3280 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 520 3310 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 3280 0 0 {name=M49 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 3250 0 0 {name=l208 lab=DK2}
C {lab_pin.sym} 730 3280 0 0 {name=l209 lab=BN2}
C {lab_pin.sym} 770 3280 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 770 3310 0 0 {name=l211 lab=ISUM}
T {as M41} 730 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3580 0 0 {name=M50 W=448 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3550 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} -20 3580 0 0 {name=l213 lab=PD}
C {lab_pin.sym} 20 3580 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 20 3610 0 0 {name=l215 lab=DK3}
T {B3: 224 uA} -20 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 3580 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 3550 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 230 3580 0 0 {name=l217 lab=B3}
C {lab_pin.sym} 270 3580 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 270 3610 0 0 {name=l219 lab=BN3}
T {BN3 = not B3} 230 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3580 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3550 0 0 {name=l220 lab=BN3}
C {lab_pin.sym} 480 3580 0 0 {name=l221 lab=B3}
C {lab_pin.sym} 520 3580 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 520 3610 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 3580 0 0 {name=M53 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 3550 0 0 {name=l224 lab=DK3}
C {lab_pin.sym} 730 3580 0 0 {name=l225 lab=BN3}
C {lab_pin.sym} 770 3580 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 770 3610 0 0 {name=l227 lab=ISUM}
T {as M41} 730 3630 0 0 0.2 0.2 {}
T {Park request: PR set while STBY_N and CK are both low; cleared at once by STBY_N high} 0 3860 0 0 0.3 0.3 {}
T {the window closes as CK rises, half a period before the park latch's: PR settles in between} 0 3895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3980 0 0 {name=M56 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3950 0 0 {name=l951 lab=PR}
C {lab_pin.sym} -20 3980 0 0 {name=l952 lab=STBY_N}
C {lab_pin.sym} 20 3980 0 0 {name=l953 lab=VSS}
C {lab_pin.sym} 20 4010 0 0 {name=l954 lab=VSS}
T {asynchronous clear} -20 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 3980 0 0 {name=M58 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 3950 0 0 {name=l955 lab=PR}
C {lab_pin.sym} 230 3980 0 0 {name=l956 lab=PRB}
C {lab_pin.sym} 270 3980 0 0 {name=l957 lab=VSS}
C {lab_pin.sym} 270 4010 0 0 {name=l958 lab=LE}
T {keeps PR low ...} 230 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3980 0 0 {name=M59 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3950 0 0 {name=l959 lab=LE}
C {lab_pin.sym} 480 3980 0 0 {name=l960 lab=CK}
C {lab_pin.sym} 520 3980 0 0 {name=l961 lab=VSS}
C {lab_pin.sym} 520 4010 0 0 {name=l962 lab=VSS}
T {... while CK is high} 480 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 3980 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 3950 0 0 {name=l963 lab=PRB}
C {lab_pin.sym} 730 3980 0 0 {name=l964 lab=PR}
C {lab_pin.sym} 770 3980 0 0 {name=l965 lab=VSS}
C {lab_pin.sym} 770 4010 0 0 {name=l966 lab=VSS}
T {PRB = not PR} 730 4030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4280 0 0 {name=M54 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4250 0 0 {name=l967 lab=VDD}
C {lab_pin.sym} -20 4280 0 0 {name=l968 lab=CK}
C {lab_pin.sym} 20 4280 0 0 {name=l969 lab=VDD}
C {lab_pin.sym} 20 4310 0 0 {name=l970 lab=LD}
T {CK low ...} -20 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 4280 0 0 {name=M55 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 4250 0 0 {name=l971 lab=LD}
C {lab_pin.sym} 230 4280 0 0 {name=l972 lab=STBY_N}
C {lab_pin.sym} 270 4280 0 0 {name=l973 lab=VDD}
C {lab_pin.sym} 270 4310 0 0 {name=l974 lab=PR}
T {... and STBY_N low} 230 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 4280 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4250 0 0 {name=l975 lab=VDD}
C {lab_pin.sym} 480 4280 0 0 {name=l976 lab=PRB}
C {lab_pin.sym} 520 4280 0 0 {name=l977 lab=VDD}
C {lab_pin.sym} 520 4310 0 0 {name=l978 lab=LD}
T {keeps PR high while parked} 480 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 4280 0 0 {name=M60 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 4250 0 0 {name=l979 lab=VDD}
C {lab_pin.sym} 730 4280 0 0 {name=l980 lab=PR}
C {lab_pin.sym} 770 4280 0 0 {name=l981 lab=VDD}
C {lab_pin.sym} 770 4310 0 0 {name=l982 lab=PRB}
T {light: PR drives the park latch} 730 4330 0 0 0.2 0.2 {}
