v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc: three-stage current-starved inverter ring with its starving master, NCTL low-pass, park latch, CK buffer and 4-bit band DAC} -600 -580 0 0 0.4 0.4 {}
T {ISUM is the master M0 (25 master units, diode). M1 (3 master units) copies 3 x I_SUM/25 into the PMOS diode M2; M3 copies it into the NMOS diode M4.} -600 -540 0 0 0.2 0.2 {}
T {Each stage is starved by 33 PMOS units on PB (M5, M9, M15) and 33 NMOS units on NB (M8, M14, M18), I_SUM/25 a unit: 1.32 x I_SUM at each edge.} -600 -520 0 0 0.2 0.2 {}
T {Starving units are small (NMOS W=0.5, PMOS W=1, L=0.3) on their own diodes, not master units on ISUM: at the master's density their drain} -600 -500 0 0 0.2 0.2 {}
T {capacitance matched a ring node's, the starving rails held charge, and the ring ran at partial swing with f nearly flat in I_SUM.} -600 -480 0 0 0.2 0.2 {}
T {Each node carries a 20 fF MIM timing capacitor (C2, C4, C6), capacitance that does not drive: the switches can be strong enough for band 15} -600 -460 0 0 0.2 0.2 {}
T {and the ring still swings rail to rail at I_SUM = 30 uA at tt, ss and ff, -40 and 125 C (no standstill at mid-rail).} -600 -440 0 0 0.2 0.2 {}
T {Wire load C3, C5, C7 = 18.3 fF. Bare speed, measured once at tt (this cell alone, I_SUM = 300 uA forced, NBIAS at 0 V, wire loads out): 1320 MHz;} -600 -420 0 0 0.2 0.2 {}
T {with the wire loads 925 MHz = 0.70 of bare.} -600 -400 0 0 0.2 0.2 {}
T {Stage 2 is a NOR with ENB: ENB high opens the stage's pull-up (M10) and holds X2 low (M13). CK = X2 through M31..M34, so parked CK is low.} -600 -380 0 0 0.2 0.2 {}
T {Park latch: node E (run) is cleared only while X1 and X2 are both high (M21..M23), the first stage delay after X1 rises, as CK is falling;} -600 -360 0 0 0.2 0.2 {}
T {X1 falls, which would start the next CK high phase, two stage delays later, so the last high phase is never cut. STBY_N high sets E at once} -600 -340 0 0 0.2 0.2 {}
T {through M19/M25 (asynchronous restart) and X2 rises from a full low. M24, M26..M28 keep E static while parked.} -600 -320 0 0 0.2 0.2 {}
T {Band DAC: 2 NBIAS units (M35, 20 uA) into a 20-unit PMOS diode (M36, 1 uA a unit); base M37 = 85 units, bits 21/42/84/168 units, each switched} -600 -300 0 0 0.2 0.2 {}
T {at its gate (pull-up to VDD, NMOS pass to PD), so no switch sits in the current path. I_SUM = 50 uA (vi) + 85 uA + 21 uA x band.} -600 -280 0 0 0.2 0.2 {}
T {50 MOSFETs (50 instances; multiples counted once).} -600 -260 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=4 L=0.5 nf=1 mult=25 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ISUM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ISUM}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {master: 25 units W=4 L=0.5 (the interface's unit);} -20 50 0 0 0.2 0.2 {}
T {0.67 V at band 0 (135 uA) to 0.74 V at band 15 (448 uA)} -20 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=R1 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ISUM}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=NCTL}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
T {NCTL low-pass R: 50 um of 0.35 um xhigh poly, 369 kOhm} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l8 lab=NCTL}
C {lab_pin.sym} 650 30 0 0 {name=l9 lab=VSS}
T {NCTL low-pass C: 20x20 um MIM, 0.81 pF;} 630 50 0 0 0.2 0.2 {}
T {corner 0.52 MHz (limit 1 MHz); NCTL feeds gates only} 630 70 0 0 0.2 0.2 {}
T {Starving bias} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=PB}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=ISUM}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=VSS}
T {3 master units: 3 x I_SUM/25 into PB; with one unit} -20 350 0 0 0.2 0.2 {}
T {the ring kicked PB and NB: f settled 2.5% low over 20 ns} -20 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M2 W=1 L=0.3 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 320 300 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 320 330 0 0 {name=l17 lab=PB}
T {PMOS diode, 3 starving units W=1 L=0.3} 280 350 0 0 0.2 0.2 {}
T {(2x min L), dense so each rail stays light} 280 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M3 W=1 L=0.3 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l21 lab=NB}
T {copies 3 x I_SUM/25 into the NMOS diode} 580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M4 W=0.5 L=0.3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 880 300 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 920 300 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 920 330 0 0 {name=l25 lab=VSS}
T {NMOS diode, 3 starving units W=0.5 L=0.3,} 880 350 0 0 0.2 0.2 {}
T {dense: an earlier W=0.7 stood at mid-rail at ff 125 C} 880 370 0 0 0.2 0.2 {}
T {Ring stage 1: X3 -> X1} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M5 W=1 L=0.3 nf=1 mult=33 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 20 700 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=l29 lab=VP1}
T {PMOS starving: 33 units, 1.32 x I_SUM} -20 750 0 0 0.2 0.2 {}
T {(33/25 with C2, C3 sets f per I_SUM)} -20 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 700 0 0 {name=M6 W=12.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 670 0 0 {name=l30 lab=VP1}
C {lab_pin.sym} 230 700 0 0 {name=l31 lab=X3}
C {lab_pin.sym} 270 700 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 270 730 0 0 {name=l33 lab=X1}
T {PMOS switch: 2.5 x the NMOS for equal} 230 750 0 0 0.2 0.2 {}
T {edges; 3.5/8.75 reached only 1130 MHz at band 15} 230 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=M7 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 480 700 0 0 {name=l35 lab=X3}
C {lab_pin.sym} 520 700 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 520 730 0 0 {name=l37 lab=VN1}
T {NMOS switch W=5: wide enough that the} 480 750 0 0 0.2 0.2 {}
T {top bands keep 1.4 MHz/uA or more} 480 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 700 0 0 {name=M8 W=0.5 L=0.3 nf=1 mult=33 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 670 0 0 {name=l38 lab=VN1}
C {lab_pin.sym} 730 700 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 770 700 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 770 730 0 0 {name=l41 lab=VSS}
T {NMOS starving: 33 units on NB,} 730 750 0 0 0.2 0.2 {}
T {equal to the PMOS side: even duty} 730 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l42 lab=X1}
C {lab_pin.sym} 1000 730 0 0 {name=l43 lab=VSS}
T {timing C, 20 fF MIM} 980 750 0 0 0.2 0.2 {}
C {capa.sym} 1150 700 0 0 {name=C3 m=1 value=18.3f}
C {lab_pin.sym} 1150 670 0 0 {name=l44 lab=X1}
C {lab_pin.sym} 1150 730 0 0 {name=l45 lab=VSS}
T {wire load: 0.70 of bare speed} 1130 750 0 0 0.2 0.2 {}
T {Ring stage 2: NOR(X1, ENB) -> X2} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M9 W=1 L=0.3 nf=1 mult=33 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 20 1000 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l49 lab=VP2}
T {PMOS starving, as M5} -20 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1000 0 0 {name=M10 W=12.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l50 lab=VP2}
C {lab_pin.sym} 230 1000 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 270 1000 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 270 1030 0 0 {name=l53 lab=N2}
T {run switch, on the rail side of M11 so} 230 1050 0 0 0.2 0.2 {}
T {X1 sees the same load as X2 and X3} 230 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M11 W=12.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l54 lab=N2}
C {lab_pin.sym} 480 1000 0 0 {name=l55 lab=X1}
C {lab_pin.sym} 520 1000 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 520 1030 0 0 {name=l57 lab=X2}
T {PMOS switch, as M6} 480 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1000 0 0 {name=M12 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 970 0 0 {name=l58 lab=X2}
C {lab_pin.sym} 730 1000 0 0 {name=l59 lab=X1}
C {lab_pin.sym} 770 1000 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 770 1030 0 0 {name=l61 lab=VN2}
T {NMOS switch, as M7} 730 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l62 lab=X2}
C {lab_pin.sym} 980 1000 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 1020 1000 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1020 1030 0 0 {name=l65 lab=VSS}
T {holds X2 low while parked; L=1 so it} 980 1050 0 0 0.2 0.2 {}
T {does not hurry X2's last fall} 980 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1000 0 0 {name=M14 W=0.5 L=0.3 nf=1 mult=33 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 970 0 0 {name=l66 lab=VN2}
C {lab_pin.sym} 1230 1000 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1270 1000 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1270 1030 0 0 {name=l69 lab=VSS}
T {NMOS starving, as M8} 1230 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l70 lab=X2}
C {lab_pin.sym} 1500 1030 0 0 {name=l71 lab=VSS}
T {timing C, as C2} 1480 1050 0 0 0.2 0.2 {}
C {capa.sym} 1650 1000 0 0 {name=C5 m=1 value=18.3f}
C {lab_pin.sym} 1650 970 0 0 {name=l72 lab=X2}
C {lab_pin.sym} 1650 1030 0 0 {name=l73 lab=VSS}
T {wire load, as C3} 1630 1050 0 0 0.2 0.2 {}
T {Ring stage 3: X2 -> X3} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M15 W=1 L=0.3 nf=1 mult=33 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 20 1300 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l77 lab=VP3}
T {PMOS starving, as M5} -20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1300 0 0 {name=M16 W=12.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1270 0 0 {name=l78 lab=VP3}
C {lab_pin.sym} 230 1300 0 0 {name=l79 lab=X2}
C {lab_pin.sym} 270 1300 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 270 1330 0 0 {name=l81 lab=X3}
T {PMOS switch, as M6} 230 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=M17 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l82 lab=X3}
C {lab_pin.sym} 480 1300 0 0 {name=l83 lab=X2}
C {lab_pin.sym} 520 1300 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 520 1330 0 0 {name=l85 lab=VN3}
T {NMOS switch, as M7} 480 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1300 0 0 {name=M18 W=0.5 L=0.3 nf=1 mult=33 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1270 0 0 {name=l86 lab=VN3}
C {lab_pin.sym} 730 1300 0 0 {name=l87 lab=NB}
C {lab_pin.sym} 770 1300 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 770 1330 0 0 {name=l89 lab=VSS}
T {NMOS starving, as M8} 730 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l90 lab=X3}
C {lab_pin.sym} 1000 1330 0 0 {name=l91 lab=VSS}
T {timing C, as C2} 980 1350 0 0 0.2 0.2 {}
C {capa.sym} 1150 1300 0 0 {name=C7 m=1 value=18.3f}
C {lab_pin.sym} 1150 1270 0 0 {name=l92 lab=X3}
C {lab_pin.sym} 1150 1330 0 0 {name=l93 lab=VSS}
T {wire load, as C3} 1130 1350 0 0 0.2 0.2 {}
T {Park latch: E = run; cleared while STBY_N is low and X1, X2 are both high; set at once by STBY_N high} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l94 lab=SB}
C {lab_pin.sym} -20 1600 0 0 {name=l95 lab=STBY_N}
C {lab_pin.sym} 20 1600 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 20 1630 0 0 {name=l97 lab=VSS}
T {SB = not STBY_N: minimum inverter} -20 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1600 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1570 0 0 {name=l98 lab=E}
C {lab_pin.sym} 230 1600 0 0 {name=l99 lab=SB}
C {lab_pin.sym} 270 1600 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 270 1630 0 0 {name=l101 lab=LA}
T {clear path: three W=1 in series, so E falls} 230 1650 0 0 0.2 0.2 {}
T {within the X1-and-X2-high window} 230 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l102 lab=LA}
C {lab_pin.sym} 480 1600 0 0 {name=l103 lab=X1}
C {lab_pin.sym} 520 1600 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 520 1630 0 0 {name=l105 lab=LB}
T {window: X1 high ...} 480 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1600 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1570 0 0 {name=l106 lab=LB}
C {lab_pin.sym} 730 1600 0 0 {name=l107 lab=X2}
C {lab_pin.sym} 770 1600 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 770 1630 0 0 {name=l109 lab=VSS}
T {... and X2 still high} 730 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l110 lab=LA}
C {lab_pin.sym} 980 1600 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 1020 1600 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1020 1630 0 0 {name=l113 lab=VSS}
T {keeper: holds E low while parked} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1600 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1570 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} 1230 1600 0 0 {name=l115 lab=E}
C {lab_pin.sym} 1270 1600 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1270 1630 0 0 {name=l117 lab=VSS}
T {ENB = not E, drives M10, M13 (about 20 fF)} 1230 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l119 lab=STBY_N}
C {lab_pin.sym} 20 1900 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 20 1930 0 0 {name=l121 lab=SB}
T {SB inverter, PMOS 2x} -20 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1900 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1870 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 230 1900 0 0 {name=l123 lab=SB}
C {lab_pin.sym} 270 1900 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 270 1930 0 0 {name=l125 lab=E}
T {asynchronous set: STBY_N high restarts} 230 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1900 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1870 0 0 {name=l126 lab=LC}
C {lab_pin.sym} 480 1900 0 0 {name=l127 lab=ENB}
C {lab_pin.sym} 520 1900 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 520 1930 0 0 {name=l129 lab=E}
T {keeper: holds E high outside the window} 480 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1900 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1870 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 730 1900 0 0 {name=l131 lab=X1}
C {lab_pin.sym} 770 1900 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 770 1930 0 0 {name=l133 lab=LC}
T {keeper on while X1 low ...} 730 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 980 1900 0 0 {name=l135 lab=X2}
C {lab_pin.sym} 1020 1900 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 1020 1930 0 0 {name=l137 lab=LC}
T {... or X2 low (static complement of M22, M23)} 980 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1900 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1870 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1230 1900 0 0 {name=l139 lab=E}
C {lab_pin.sym} 1270 1900 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1270 1930 0 0 {name=l141 lab=ENB}
T {ENB inverter, PMOS 2x} 1230 1950 0 0 0.2 0.2 {}
T {CK buffer: X2 -> CKB -> CK, 30 fF} 0 2080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l142 lab=CKB}
C {lab_pin.sym} -20 2200 0 0 {name=l143 lab=X2}
C {lab_pin.sym} 20 2200 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 20 2230 0 0 {name=l145 lab=VSS}
T {first inverter small: about 4 fF on X2} -20 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2200 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2170 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 230 2200 0 0 {name=l147 lab=X2}
C {lab_pin.sym} 270 2200 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 270 2230 0 0 {name=l149 lab=CKB}
T {PMOS 2.4x: switching point near VDD/2} 230 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=M33 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l150 lab=CK}
C {lab_pin.sym} 480 2200 0 0 {name=l151 lab=CKB}
C {lab_pin.sym} 520 2200 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 520 2230 0 0 {name=l153 lab=VSS}
T {output stage for the 30 fF of CK} 480 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 2200 0 0 {name=M34 W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2170 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 730 2200 0 0 {name=l155 lab=CKB}
C {lab_pin.sym} 770 2200 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 770 2230 0 0 {name=l157 lab=CK}
T {output PMOS 2.5x} 730 2250 0 0 0.2 0.2 {}
T {Band DAC: I_base + band x I_step into ISUM, 1 uA units} 0 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M35 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l158 lab=PD}
C {lab_pin.sym} -20 2500 0 0 {name=l159 lab=NBIAS}
C {lab_pin.sym} 20 2500 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 20 2530 0 0 {name=l161 lab=VSS}
T {2 bias units (the interface's W=2 L=2): 20 uA} -20 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2500 0 0 {name=M36 W=2 L=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2470 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 230 2500 0 0 {name=l163 lab=PD}
C {lab_pin.sym} 270 2500 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 270 2530 0 0 {name=l165 lab=PD}
T {PMOS diode, 20 units W=2 L=1: 1 uA a unit,} 230 2550 0 0 0.2 0.2 {}
T {long and large for low 1/f noise into ISUM} 230 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2500 0 0 {name=M37 W=2 L=1 nf=1 mult=85 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2470 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 480 2500 0 0 {name=l167 lab=PD}
C {lab_pin.sym} 520 2500 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 520 2530 0 0 {name=l169 lab=ISUM}
T {I_base 85 uA: with vi's 50 uA, 135 uA = band 0 at 520 MHz} 480 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M38 W=2 L=1 nf=1 mult=21 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l171 lab=G0}
C {lab_pin.sym} 20 2800 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 20 2830 0 0 {name=l173 lab=ISUM}
T {B0: I_step 21 uA (band 15 near 1180 MHz;} -20 2850 0 0 0.2 0.2 {}
T {vi's 62 uA window = 3 steps)} -20 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2800 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 2770 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 230 2800 0 0 {name=l175 lab=B0}
C {lab_pin.sym} 270 2800 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 270 2830 0 0 {name=l177 lab=G0}
T {B0 low: G0 to VDD, M38 off} 230 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2800 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l178 lab=G0}
C {lab_pin.sym} 480 2800 0 0 {name=l179 lab=B0}
C {lab_pin.sym} 520 2800 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 520 2830 0 0 {name=l181 lab=PD}
T {B0 high: G0 to PD (~1 V below VDD,} 480 2850 0 0 0.2 0.2 {}
T {an NMOS passes it); no current flows} 480 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 2800 0 0 {name=M41 W=2 L=1 nf=1 mult=42 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2770 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 730 2800 0 0 {name=l183 lab=G1}
C {lab_pin.sym} 770 2800 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 770 2830 0 0 {name=l185 lab=ISUM}
T {B1: 42 uA} 730 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2800 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 980 2800 0 0 {name=l187 lab=B1}
C {lab_pin.sym} 1020 2800 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 1020 2830 0 0 {name=l189 lab=G1}
T {as M39} 980 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 2800 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 2770 0 0 {name=l190 lab=G1}
C {lab_pin.sym} 1230 2800 0 0 {name=l191 lab=B1}
C {lab_pin.sym} 1270 2800 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 1270 2830 0 0 {name=l193 lab=PD}
T {as M40} 1230 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3100 0 0 {name=M44 W=2 L=1 nf=1 mult=84 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} -20 3100 0 0 {name=l195 lab=G2}
C {lab_pin.sym} 20 3100 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 20 3130 0 0 {name=l197 lab=ISUM}
T {B2: 84 uA} -20 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 3100 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 3070 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 230 3100 0 0 {name=l199 lab=B2}
C {lab_pin.sym} 270 3100 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 270 3130 0 0 {name=l201 lab=G2}
T {as M39} 230 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3100 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3070 0 0 {name=l202 lab=G2}
C {lab_pin.sym} 480 3100 0 0 {name=l203 lab=B2}
C {lab_pin.sym} 520 3100 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 520 3130 0 0 {name=l205 lab=PD}
T {as M40} 480 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 3100 0 0 {name=M47 W=2 L=1 nf=1 mult=168 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 3070 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 730 3100 0 0 {name=l207 lab=G3}
C {lab_pin.sym} 770 3100 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 770 3130 0 0 {name=l209 lab=ISUM}
T {B3: 168 uA} 730 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3100 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3070 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 980 3100 0 0 {name=l211 lab=B3}
C {lab_pin.sym} 1020 3100 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1020 3130 0 0 {name=l213 lab=G3}
T {as M39} 980 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 3100 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 3070 0 0 {name=l214 lab=G3}
C {lab_pin.sym} 1230 3100 0 0 {name=l215 lab=B3}
C {lab_pin.sym} 1270 3100 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 1270 3130 0 0 {name=l217 lab=PD}
T {as M40} 1230 3150 0 0 0.2 0.2 {}
