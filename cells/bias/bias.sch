v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core (Banba form): A = B, so I = dVBE/R1 + VBE/R2, PTAT + CTAT, 4.9 uA at 27 C} -240 -480 0 0 0.3 0.3 {}
T {Outputs: 2I into the bias unit MN4 (NB0) and into R3 (VR0), each filtered; FAST bypasses both filters} -240 -440 0 0 0.3 0.3 {}
T {Start-up and BIAS_OK: the replica unit MREP into ROK sets X; EN = 0 leaves no current} -240 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -170 0 0 {name=p4 lab=FAST}
C {opin.sym} -200 -140 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -200 -110 0 0 {name=p6 lab=VREF}
C {opin.sym} -200 -80 0 0 {name=p7 lab=BIAS_OK}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core source into A, 5 uA: L=1 for output resistance and} -20 50 0 0 0.2 0.2 {}
T {matching with MP2; W=8 keeps VSG near 1.0 V (1.2 V cold)} -20 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core source into B, equal to MP1} 280 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4 W=8 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 x MP1: 10 uA into MN4; VSD about 0.95 V, near MP1's} 580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=NB0}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP6 W=8 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 x MP1: 10 uA into R3 (VREF); twice the current into half the} 880 50 0 0 0.2 0.2 {}
T {resistance halves R3*CF2, the settling while FAST = 1} 880 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=G}
C {lab_pin.sym} 920 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=VR0}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPLA W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {amplifier load, copies MNB's current into G} 1280 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 1320 0 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l20 lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPLB W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {amplifier load diode: XB near G, so MNA and MNB see the same VDS} 1580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 1620 0 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l24 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MDIS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {EN = 0: G to VDD, every core source off} 1880 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1920 0 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=l28 lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {EN inverter (ENB): minimum logic} 2180 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=l32 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MI1P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {BIAS_OK inverter: a weak PMOS (L=1) against NMOS L=0.5 sets its} 2480 50 0 0 0.2 0.2 {}
T {threshold near 0.68 V, flat over temperature (0.68 to 0.70 V)} 2480 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l34 lab=X}
C {lab_pin.sym} 2520 0 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2520 30 0 0 {name=l36 lab=BIAS_OK}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
T {1 emitter: VBE 0.77 V at 2.4 uA} -20 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=A}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=R1 L=35.9 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 37 kohm: dVBE (87 mV at 27 C) / 2.4 uA} 320 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 370 0 0 {name=l40 lab=B}
C {lab_pin.sym} 300 430 0 0 {name=l41 lab=E2}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one bias unit as a diode at 10 uA: NB0 = the unit's VGS} 580 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=NB0}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=NB0}
C {lab_pin.sym} 620 400 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 620 430 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=R3 L=54 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 55 kohm: 0.55 V at 2I, 10 uA; its ratio to R1, R2 sets VREF} 920 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=l47 lab=VR0}
C {lab_pin.sym} 900 430 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNA W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {amplifier input on A, biased by VBE (1.4 to 10 uA, 125 to -40 C);} 1280 460 0 0 0.2 0.2 {}
T {L=2 for offset, kept short so that A and B stay fast nodes} 1280 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 0 {name=l50 lab=G}
C {lab_pin.sym} 1280 400 0 0 {name=l51 lab=A}
C {lab_pin.sym} 1320 400 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 430 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNB W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {amplifier input on B: B above A raises G, less current} 1580 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 0 {name=l54 lab=XB}
C {lab_pin.sym} 1580 400 0 0 {name=l55 lab=B}
C {lab_pin.sym} 1620 400 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1620 430 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MS1 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {start-up: pulls G down while X is high (NBIAS low);} 1880 460 0 0 0.2 0.2 {}
T {L=16 keeps it weak, so VREF does not overshoot} 1880 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 370 0 0 {name=l58 lab=G}
C {lab_pin.sym} 1880 400 0 0 {name=l59 lab=X}
C {lab_pin.sym} 1920 400 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1920 430 0 0 {name=l61 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 2180 400 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 2220 400 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2220 430 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MI1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l66 lab=BIAS_OK}
C {lab_pin.sym} 2480 400 0 0 {name=l67 lab=X}
C {lab_pin.sym} 2520 400 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2520 430 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=R2A L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 300 kohm: VBE / 2.6 uA, the CTAT part on A} 20 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l70 lab=A}
C {lab_pin.sym} 0 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 800 0 0 {name=Q2 model=pnp_05v5_W0p68L0p68 m=24 spiceprefix=X}
T {24 emitters: dVBE = VT ln 24 (87 mV), 1.5 x that of 8,} 280 860 0 0 0.2 0.2 {}
T {so the amplifier's offset moves I a third less} 280 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 0 {name=l73 lab=E2}
C {lab_pin.sym} 280 800 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 320 830 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 800 0 0 {name=R2B L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
T {equal to R2A, on B} 520 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 770 0 0 {name=l76 lab=B}
C {lab_pin.sym} 500 830 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 800 0 0 {name=RF1 L=434 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {NBIAS filter, 3.2 Mohm with MC1: 11 kHz, so that NBIAS is} 720 860 0 0 0.2 0.2 {}
T {1 nV/rtHz at 1 MHz, mostly RF1's own noise} 720 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 770 0 0 {name=l79 lab=NB0}
C {lab_pin.sym} 700 830 0 0 {name=l80 lab=NBIAS}
C {lab_pin.sym} 680 800 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MF1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {FAST bypass of RF1, NMOS half; W=4 each, both halves near} 980 860 0 0 0.2 0.2 {}
T {threshold at ss, -40 C (NB0 = 0.88 V): 28 kOhm together} 980 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 0 {name=l82 lab=NB0}
C {lab_pin.sym} 980 800 0 0 {name=l83 lab=FAST}
C {lab_pin.sym} 1020 800 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1020 830 0 0 {name=l85 lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MC1 W=30 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NBIAS filter capacitor: 600 um2 of gate, 4.4 pF,} 1280 860 0 0 0.2 0.2 {}
T {inverted at NBIAS = 0.85 V; 4 x denser than MIM} 1280 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 770 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l87 lab=NBIAS}
C {lab_pin.sym} 1320 800 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1320 830 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MOFF W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {EN = 0: NBIAS to VSS; L=1 keeps its leakage through} 1580 860 0 0 0.2 0.2 {}
T {RF1 small when off at 125 C} 1580 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 1580 800 0 0 {name=l91 lab=ENB}
C {lab_pin.sym} 1620 800 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1620 830 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1200 0 0 {name=RF2 L=543 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {VREF filter, 4 MOhm with CF2: 20 kHz; VREF 6 nV/rtHz at 1 MHz} 720 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1170 0 0 {name=l94 lab=VR0}
C {lab_pin.sym} 700 1230 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 680 1200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MF2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {FAST bypass of RF2} 980 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l97 lab=VR0}
C {lab_pin.sym} 980 1200 0 0 {name=l98 lab=FAST}
C {lab_pin.sym} 1020 1200 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1020 1230 0 0 {name=l100 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=CF2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF MIM: VREF sits below VT, too low for a gate capacitor} 1320 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1170 0 0 {name=l101 lab=VREF}
C {lab_pin.sym} 1300 1230 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1200 0 0 {name=ROK L=147 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 147 kohm: 1.42 V at the replica's current, X = 0.38 V} 1620 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1170 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1600 1230 0 0 {name=l104 lab=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MREP W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica bias unit on NBIAS: BIAS_OK watches the current} 1880 1260 0 0 0.2 0.2 {}
T {that the consumers actually get, after the filter} 1880 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1170 0 0 {name=l106 lab=X}
C {lab_pin.sym} 1880 1200 0 0 {name=l107 lab=NBIAS}
C {lab_pin.sym} 1920 1200 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1920 1230 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MF1P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {FAST bypass of RF1, PMOS half: the NMOS alone is 67 kOhm at ss, -40 C;} 980 1650 0 0 0.2 0.2 {}
T {body on NB0, so no body effect} 980 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1570 0 0 {name=l110 lab=NB0}
C {lab_pin.sym} 980 1600 0 0 {name=l111 lab=FASTB}
C {lab_pin.sym} 1020 1600 0 0 {name=l112 lab=NB0}
C {lab_pin.sym} 1020 1630 0 0 {name=l113 lab=NBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MFBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {FAST inverter (FASTB): minimum logic} 1280 1650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1570 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1280 1600 0 0 {name=l115 lab=FAST}
C {lab_pin.sym} 1320 1600 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 1320 1630 0 0 {name=l117 lab=FASTB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=MFBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l118 lab=FASTB}
C {lab_pin.sym} 1280 1800 0 0 {name=l119 lab=FAST}
C {lab_pin.sym} 1320 1800 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1320 1830 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=CC model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {0.5 pF MIM from G to VDD: doubles G's capacitance (six L=1 PMOS gates),} 1620 1650 0 0 0.2 0.2 {}
T {the loop's dominant pole; G moves with VDD, as the sources want} 1620 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1570 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1600 1630 0 0 {name=l123 lab=G}
