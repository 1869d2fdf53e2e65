v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cgate: glitch-free clock gate, GCK = CK AND Q2} -300 -620 0 0 0.4 0.4 {}
T {EN passes two flip-flops on CK's falling edge, each a master latch (open while CK is high, static) and a} -300 -580 0 0 0.2 0.2 {}
T {clocked-inverter slave (open while CK is low). Q2 changes only while CK is low, so GCK = CK AND Q2 never cuts} -300 -560 0 0 0.2 0.2 {}
T {a CK phase. Clear: EN low pulls M1B high at once (any CK), and EN low with CK low pulls M2B high; both} -300 -540 0 0 0.2 0.2 {}
T {slaves are open while CK is low, so Q1 and Q2 fall together. Keepers fed from the slaves' outputs make} -300 -520 0 0 0.2 0.2 {}
T {both masters static while CK is parked low. Opening takes two CK falling edges; closing the next CK low.} -300 -500 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -320 0 0 {name=p5 lab=GCK}
T {CKB for the slaves and master 2} -20 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=CK}
C {lab_pin.sym} 20 -170 0 0 {name=l1d lab=CKB}
C {lab_pin.sym} 20 -200 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {five gates of load; a short CK-to-CKB skew} -20 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l2d lab=CKB}
C {lab_pin.sym} -20 -100 0 0 {name=l2g lab=CK}
C {lab_pin.sym} 20 -70 0 0 {name=l2s lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l2b lab=VSS}
T {master 1: M1B = NOT EN while CK is high; EN low sets M1B at any time} 200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {beats the keeper NMOS} 180 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -230 0 0 {name=l3s lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l3g lab=EN}
C {lab_pin.sym} 220 -170 0 0 {name=l3d lab=M1B}
C {lab_pin.sym} 220 -200 0 0 {name=l3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l4d lab=M1B}
C {lab_pin.sym} 180 -100 0 0 {name=l4g lab=EN}
C {lab_pin.sym} 220 -70 0 0 {name=l4s lab=X1}
C {lab_pin.sym} 220 -100 0 0 {name=l4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series pair beats the keeper PMOS} 180 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5d lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l5g lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6g lab=M1B}
C {lab_pin.sym} 420 -170 0 0 {name=l6d lab=M1}
C {lab_pin.sym} 420 -200 0 0 {name=l6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch inverter: drives only the keeper; minimum} 380 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l7d lab=M1}
C {lab_pin.sym} 380 -100 0 0 {name=l7g lab=M1B}
C {lab_pin.sym} 420 -70 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l7b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M30 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l30s lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l30g lab=M1}
C {lab_pin.sym} 420 130 0 0 {name=l30d lab=M1B}
C {lab_pin.sym} 420 100 0 0 {name=l30b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M31 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper: long (L = 1), so every write wins by several times; holds M1B while CK is parked low} 380 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l31d lab=M1B}
C {lab_pin.sym} 380 200 0 0 {name=l31g lab=M1}
C {lab_pin.sym} 420 230 0 0 {name=l31s lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l31b lab=VSS}
T {slave 1: Q1 = NOT M1B while CK is low} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l8g lab=CK}
C {lab_pin.sym} 620 -170 0 0 {name=l8d lab=S1P}
C {lab_pin.sym} 620 -200 0 0 {name=l8b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l9s lab=S1P}
C {lab_pin.sym} 580 -100 0 0 {name=l9g lab=M1B}
C {lab_pin.sym} 620 -70 0 0 {name=l9d lab=Q1}
C {lab_pin.sym} 620 -100 0 0 {name=l9b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l10d lab=Q1}
C {lab_pin.sym} 580 0 0 0 {name=l10g lab=M1B}
C {lab_pin.sym} 620 30 0 0 {name=l10s lab=S1N}
C {lab_pin.sym} 620 0 0 0 {name=l10b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series stacks 2x NMOS width on the PMOS side; four gates of load} 580 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 0 {name=l11d lab=S1N}
C {lab_pin.sym} 580 100 0 0 {name=l11g lab=CKB}
C {lab_pin.sym} 620 130 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l11b lab=VSS}
T {master 2: M2B = NOT Q1 while CK is high; EN low with CK low sets M2B (the clear)} 800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l12s lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l12g lab=Q1}
C {lab_pin.sym} 820 -170 0 0 {name=l12d lab=X2P}
C {lab_pin.sym} 820 -200 0 0 {name=l12b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l13s lab=X2P}
C {lab_pin.sym} 780 -100 0 0 {name=l13g lab=CKB}
C {lab_pin.sym} 820 -70 0 0 {name=l13d lab=M2B}
C {lab_pin.sym} 820 -100 0 0 {name=l13b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M14 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l14s lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l14g lab=EN}
C {lab_pin.sym} 1020 -170 0 0 {name=l14d lab=X2C}
C {lab_pin.sym} 1020 -200 0 0 {name=l14b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M15 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clear pair: wider, so a clear begun late in the low phase decides fast} 980 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l15s lab=X2C}
C {lab_pin.sym} 980 -100 0 0 {name=l15g lab=CK}
C {lab_pin.sym} 1020 -70 0 0 {name=l15d lab=M2B}
C {lab_pin.sym} 1020 -100 0 0 {name=l15b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M16 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16d lab=M2B}
C {lab_pin.sym} 780 0 0 0 {name=l16g lab=Q1}
C {lab_pin.sym} 820 30 0 0 {name=l16s lab=X2N}
C {lab_pin.sym} 820 0 0 0 {name=l16b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M17 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l17d lab=X2N}
C {lab_pin.sym} 780 100 0 0 {name=l17g lab=CK}
C {lab_pin.sym} 820 130 0 0 {name=l17s lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l17b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l18s lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l18g lab=M2B}
C {lab_pin.sym} 1220 -170 0 0 {name=l18d lab=M2}
C {lab_pin.sym} 1220 -200 0 0 {name=l18b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch inverter, as in master 1} 1180 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l19d lab=M2}
C {lab_pin.sym} 1180 -100 0 0 {name=l19g lab=M2B}
C {lab_pin.sym} 1220 -70 0 0 {name=l19s lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l19b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l32s lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l32g lab=M2}
C {lab_pin.sym} 1220 130 0 0 {name=l32d lab=M2B}
C {lab_pin.sym} 1220 100 0 0 {name=l32b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M33 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper, as in master 1} 1180 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l33d lab=M2B}
C {lab_pin.sym} 1180 200 0 0 {name=l33g lab=M2}
C {lab_pin.sym} 1220 230 0 0 {name=l33s lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l33b lab=VSS}
T {slave 2: Q2 = NOT M2B while CK is low} 1400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l20s lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l20g lab=CK}
C {lab_pin.sym} 1420 -170 0 0 {name=l20d lab=S2P}
C {lab_pin.sym} 1420 -200 0 0 {name=l20b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l21s lab=S2P}
C {lab_pin.sym} 1380 -100 0 0 {name=l21g lab=M2B}
C {lab_pin.sym} 1420 -70 0 0 {name=l21d lab=Q2}
C {lab_pin.sym} 1420 -100 0 0 {name=l21b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l22d lab=Q2}
C {lab_pin.sym} 1380 0 0 0 {name=l22g lab=M2B}
C {lab_pin.sym} 1420 30 0 0 {name=l22s lab=S2N}
C {lab_pin.sym} 1420 0 0 0 {name=l22b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as slave 1} 1380 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 70 0 0 {name=l23d lab=S2N}
C {lab_pin.sym} 1380 100 0 0 {name=l23g lab=CKB}
C {lab_pin.sym} 1420 130 0 0 {name=l23s lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l23b lab=VSS}
T {output: GCK = CK AND Q2 (NAND, inverter); CK on the NMOS next to the output, it arrives last} 1600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l24s lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l24g lab=CK}
C {lab_pin.sym} 1620 -170 0 0 {name=l24d lab=GB}
C {lab_pin.sym} 1620 -200 0 0 {name=l24b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l25s lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l25g lab=Q2}
C {lab_pin.sym} 1820 -170 0 0 {name=l25d lab=GB}
C {lab_pin.sym} 1820 -200 0 0 {name=l25b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l26d lab=GB}
C {lab_pin.sym} 1580 -100 0 0 {name=l26g lab=CK}
C {lab_pin.sym} 1620 -70 0 0 {name=l26s lab=XN}
C {lab_pin.sym} 1620 -100 0 0 {name=l26b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND: series NMOS 2x for fall equal to rise} 1580 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l27d lab=XN}
C {lab_pin.sym} 1580 0 0 0 {name=l27g lab=Q2}
C {lab_pin.sym} 1620 30 0 0 {name=l27s lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l27b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M28 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l28s lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l28g lab=GB}
C {lab_pin.sym} 2020 -170 0 0 {name=l28d lab=GCK}
C {lab_pin.sym} 2020 -200 0 0 {name=l28b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M29 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives one obuf input (about 3 fF)} 1980 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -130 0 0 {name=l29d lab=GCK}
C {lab_pin.sym} 1980 -100 0 0 {name=l29g lab=GB}
C {lab_pin.sym} 2020 -70 0 0 {name=l29s lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l29b lab=VSS}
