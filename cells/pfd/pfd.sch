v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector on the rising edges of REF and FB} -300 -520 0 0 0.4 0.4 {}
T {Each side is an edge-set latch: node A is armed high while its input is low, the input's rising edge} -300 -480 0 0 0.2 0.2 {}
T {then pulls QB low through two series NMOS (input and A), the output inverter raises UP (DN), and UP} -300 -460 0 0 0.2 0.2 {}
T {disarms A, so the output sets once per rising edge. A weak keeper inverter makes QB static: UP stays} -300 -440 0 0 0.2 0.2 {}
T {high for as long as FB is absent. NAND(UP, DN) and two inverters give RSTB, which pulls both QB high:} -300 -420 0 0 0.2 0.2 {}
T {the reset delay (UP and DN width at zero phase error) is the NAND, two inverters, QB and the output: 192 ps at tt,} -300 -400 0 0 0.2 0.2 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=REF}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=FB}
C {opin.sym} -300 -220 0 0 {name=p5 lab=UP}
C {opin.sym} -300 -190 0 0 {name=p6 lab=DN}
T {centred between 150 and 250 ps: it moves with the gate delays, about -20 % at ff and +30 % at ss.} -300 -380 0 0 0.2 0.2 {}
T {delay inverters skewed for the edges that start the reset (R1 rising, RSTB falling); the edges that end it are not timed} 1280 40 0 0 0.15 0.15 {}
T {UP side} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {arm: charges only node A in half a REF period; minimum} -20 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=REF}
C {lab_pin.sym} 20 -170 0 0 {name=l1d lab=AU}
C {lab_pin.sym} 20 -200 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {disarm once UP is high; minimum} -20 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l2d lab=AU}
C {lab_pin.sym} -20 -100 0 0 {name=l2g lab=UP}
C {lab_pin.sym} 20 -70 0 0 {name=l2s lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset: beats the keeper NMOS many times over, and wins against a set edge that lands in the reset} 180 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -230 0 0 {name=l3s lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l3g lab=RSTB}
C {lab_pin.sym} 220 -170 0 0 {name=l3d lab=QBU}
C {lab_pin.sym} 220 -200 0 0 {name=l3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l4d lab=QBU}
C {lab_pin.sym} 180 -100 0 0 {name=l4g lab=REF}
C {lab_pin.sym} 220 -70 0 0 {name=l4s lab=XU}
C {lab_pin.sym} 220 -100 0 0 {name=l4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {set pair: fast fall of QB against the weak keeper PMOS} 180 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5d lab=XU}
C {lab_pin.sym} 180 0 0 0 {name=l5g lab=AU}
C {lab_pin.sym} 220 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6g lab=QBU}
C {lab_pin.sym} 420 -170 0 0 {name=l6d lab=UP}
C {lab_pin.sym} 420 -200 0 0 {name=l6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {output: 15 fF of pumps and bridges; its fall ends the reset pulse, so NMOS 1.5 um} 380 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l7d lab=UP}
C {lab_pin.sym} 380 -100 0 0 {name=l7g lab=QBU}
C {lab_pin.sym} 420 -70 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l7b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l8g lab=UP}
C {lab_pin.sym} 620 -170 0 0 {name=l8d lab=QBU}
C {lab_pin.sym} 620 -200 0 0 {name=l8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper: long and narrow, only holds QB against leakage} 580 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -130 0 0 {name=l9d lab=QBU}
C {lab_pin.sym} 580 -100 0 0 {name=l9g lab=UP}
C {lab_pin.sym} 620 -70 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l9b lab=VSS}
T {DN side: the same on FB} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l10g lab=FB}
C {lab_pin.sym} 20 230 0 0 {name=l10d lab=AD}
C {lab_pin.sym} 20 200 0 0 {name=l10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11d lab=AD}
C {lab_pin.sym} -20 300 0 0 {name=l11g lab=DN}
C {lab_pin.sym} 20 330 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l12s lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l12g lab=RSTB}
C {lab_pin.sym} 220 230 0 0 {name=l12d lab=QBD}
C {lab_pin.sym} 220 200 0 0 {name=l12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l13d lab=QBD}
C {lab_pin.sym} 180 300 0 0 {name=l13g lab=FB}
C {lab_pin.sym} 220 330 0 0 {name=l13s lab=XD}
C {lab_pin.sym} 220 300 0 0 {name=l13b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l14d lab=XD}
C {lab_pin.sym} 180 400 0 0 {name=l14g lab=AD}
C {lab_pin.sym} 220 430 0 0 {name=l14s lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l14b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l15s lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l15g lab=QBD}
C {lab_pin.sym} 420 230 0 0 {name=l15d lab=DN}
C {lab_pin.sym} 420 200 0 0 {name=l15b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l16d lab=DN}
C {lab_pin.sym} 380 300 0 0 {name=l16g lab=QBD}
C {lab_pin.sym} 420 330 0 0 {name=l16s lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l16b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17s lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l17g lab=DN}
C {lab_pin.sym} 620 230 0 0 {name=l17d lab=QBD}
C {lab_pin.sym} 620 200 0 0 {name=l17b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l18d lab=QBD}
C {lab_pin.sym} 580 300 0 0 {name=l18g lab=DN}
C {lab_pin.sym} 620 330 0 0 {name=l18s lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l18b lab=VSS}
T {reset: NAND(UP, DN), then two inverters to RSTB (active low)} 900 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l19s lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l19g lab=UP}
C {lab_pin.sym} 920 -170 0 0 {name=l19d lab=RN}
C {lab_pin.sym} 920 -200 0 0 {name=l19b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l20s lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l20g lab=DN}
C {lab_pin.sym} 1120 -170 0 0 {name=l20d lab=RN}
C {lab_pin.sym} 1120 -200 0 0 {name=l20b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M21 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l21d lab=RN}
C {lab_pin.sym} 880 -100 0 0 {name=l21g lab=UP}
C {lab_pin.sym} 920 -70 0 0 {name=l21s lab=XR}
C {lab_pin.sym} 920 -100 0 0 {name=l21b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M22 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND: series NMOS about 3x the PMOS, a fast fall (the edge that starts the reset)} 880 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l22d lab=XR}
C {lab_pin.sym} 880 0 0 0 {name=l22g lab=DN}
C {lab_pin.sym} 920 30 0 0 {name=l22s lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l22b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M23 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l23s lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l23g lab=RN}
C {lab_pin.sym} 1320 -170 0 0 {name=l23d lab=R1}
C {lab_pin.sym} 1320 -200 0 0 {name=l23b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l24d lab=R1}
C {lab_pin.sym} 1280 -100 0 0 {name=l24g lab=RN}
C {lab_pin.sym} 1320 -70 0 0 {name=l24s lab=VSS}
C {lab_pin.sym} 1320 -100 0 0 {name=l24b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l25s lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l25g lab=R1}
C {lab_pin.sym} 1520 -170 0 0 {name=l25d lab=RSTB}
C {lab_pin.sym} 1520 -200 0 0 {name=l25b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l26d lab=RSTB}
C {lab_pin.sym} 1480 -100 0 0 {name=l26g lab=R1}
C {lab_pin.sym} 1520 -70 0 0 {name=l26s lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l26b lab=VSS}
