v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cgate: glitch-free clock gate, GCK = CKD AND Q2 (CKD: CK delayed by two inverters, about 105 ps at tt)} -300 -700 0 0 0.4 0.4 {}
T {EN passes two flip-flops on CK's falling edge. Each is a master latch (open while CK is high; static: latch inverter} -300 -660 0 0 0.2 0.2 {}
T {and long keeper) and a slave (open while CK is low). Clear: EN low pulls M1B high at once (any CK); EN low with CK} -300 -640 0 0 0.2 0.2 {}
T {low pulls M2B high; the slaves pass both on, so a ring parked with CK low and EN low restarts closed.} -300 -620 0 0 0.2 0.2 {}
T {Slave 2 decides at CK's rise: it is written only while CK and CKD are both low, and its always-on pair regenerates} -300 -600 0 0 0.2 0.2 {}
T {from there. The output follows CKDB, about 110 ps later, so a clear that CK's rise cuts short has mostly settled} -300 -580 0 0 0.2 0.2 {}
T {before GCK can move. Open item: EN falling in a window about 1 ps wide, near 195 ps before CK's rise at tt, still shortens one GCK high phase (to 37 % at worst in a 0.25 ps sweep).} -300 -560 0 0 0.2 0.2 {}
T {Slave 2 stays shut until GCK has fallen (CKD low). Opening takes two CK falling edges after EN rises; EN falling takes effect in the next CK low phase.} -300 -540 0 0 0.2 0.2 {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -390 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -360 0 0 {name=p5 lab=GCK}
T {clock chain: CKB, CKD, CKDB, PMOS 2x to 3x NMOS for equal edges; CKD at L = 0.25 for the delay that lets slave 2 settle} -20 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=CK}
C {lab_pin.sym} 20 -170 0 0 {name=l1d lab=CKB}
C {lab_pin.sym} 20 -200 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l2d lab=CKB}
C {lab_pin.sym} -20 -100 0 0 {name=l2g lab=CK}
C {lab_pin.sym} 20 -70 0 0 {name=l2s lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M40 W=1.6 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l40s lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l40g lab=CKB}
C {lab_pin.sym} 20 130 0 0 {name=l40d lab=CKD}
C {lab_pin.sym} 20 100 0 0 {name=l40b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M41 W=0.55 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41d lab=CKD}
C {lab_pin.sym} -20 200 0 0 {name=l41g lab=CKB}
C {lab_pin.sym} 20 230 0 0 {name=l41s lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l41b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M42 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l42s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l42g lab=CKD}
C {lab_pin.sym} 20 430 0 0 {name=l42d lab=CKDB}
C {lab_pin.sym} 20 400 0 0 {name=l42b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M43 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {CKDB drives the output NOR: sharp edges} -20 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l43d lab=CKDB}
C {lab_pin.sym} -20 500 0 0 {name=l43g lab=CKD}
C {lab_pin.sym} 20 530 0 0 {name=l43s lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l43b lab=VSS}
T {master 1: M1B = NOT EN while CK is high; EN low sets M1B at any time} 180 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {beats the keeper NMOS many times over} 180 -250 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l8g lab=M1}
C {lab_pin.sym} 420 130 0 0 {name=l8d lab=M1B}
C {lab_pin.sym} 420 100 0 0 {name=l8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper: long (L = 1), so every write wins; holds M1B while CK is parked low} 380 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l9d lab=M1B}
C {lab_pin.sym} 380 200 0 0 {name=l9g lab=M1}
C {lab_pin.sym} 420 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l9b lab=VSS}
T {slave 1: Q1 = NOT M1B while CK is low} 580 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l10g lab=CK}
C {lab_pin.sym} 620 -170 0 0 {name=l10d lab=S1P}
C {lab_pin.sym} 620 -200 0 0 {name=l10b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l11s lab=S1P}
C {lab_pin.sym} 580 -100 0 0 {name=l11g lab=M1B}
C {lab_pin.sym} 620 -70 0 0 {name=l11d lab=Q1}
C {lab_pin.sym} 620 -100 0 0 {name=l11b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12d lab=Q1}
C {lab_pin.sym} 580 0 0 0 {name=l12g lab=M1B}
C {lab_pin.sym} 620 30 0 0 {name=l12s lab=S1N}
C {lab_pin.sym} 620 0 0 0 {name=l12b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked inverter, PMOS 2x NMOS; dynamic while CK is high (half a period); four gates of load} 580 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 0 {name=l13d lab=S1N}
C {lab_pin.sym} 580 100 0 0 {name=l13g lab=CKB}
C {lab_pin.sym} 620 130 0 0 {name=l13s lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l13b lab=VSS}
T {master 2: M2B = NOT Q1 while CK is high; EN low with CK low sets M2B (the clear)} 780 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l14s lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14g lab=Q1}
C {lab_pin.sym} 820 -170 0 0 {name=l14d lab=X2P}
C {lab_pin.sym} 820 -200 0 0 {name=l14b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l15s lab=X2P}
C {lab_pin.sym} 780 -100 0 0 {name=l15g lab=CKB}
C {lab_pin.sym} 820 -70 0 0 {name=l15d lab=M2B}
C {lab_pin.sym} 820 -100 0 0 {name=l15b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M18 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l18d lab=M2B}
C {lab_pin.sym} 780 0 0 0 {name=l18g lab=Q1}
C {lab_pin.sym} 820 30 0 0 {name=l18s lab=X2N}
C {lab_pin.sym} 820 0 0 0 {name=l18b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M19 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {write: as master 1} 780 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 0 {name=l19d lab=X2N}
C {lab_pin.sym} 780 100 0 0 {name=l19g lab=CK}
C {lab_pin.sym} 820 130 0 0 {name=l19s lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l19b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l16s lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l16g lab=EN}
C {lab_pin.sym} 1020 -170 0 0 {name=l16d lab=X2C}
C {lab_pin.sym} 1020 -200 0 0 {name=l16b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clear pair: M2B past VDD/2 about 85 ps after EN falls, well inside the 310 ps low phase at 1.6 GHz} 980 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l17s lab=X2C}
C {lab_pin.sym} 980 -100 0 0 {name=l17g lab=CK}
C {lab_pin.sym} 1020 -70 0 0 {name=l17d lab=M2B}
C {lab_pin.sym} 1020 -100 0 0 {name=l17b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l20s lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l20g lab=M2B}
C {lab_pin.sym} 1220 -170 0 0 {name=l20d lab=M2}
C {lab_pin.sym} 1220 -200 0 0 {name=l20b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch inverter, as in master 1} 1180 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l21d lab=M2}
C {lab_pin.sym} 1180 -100 0 0 {name=l21g lab=M2B}
C {lab_pin.sym} 1220 -70 0 0 {name=l21s lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l21b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l22s lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l22g lab=M2}
C {lab_pin.sym} 1220 130 0 0 {name=l22d lab=M2B}
C {lab_pin.sym} 1220 100 0 0 {name=l22b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper, as in master 1} 1180 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l23d lab=M2B}
C {lab_pin.sym} 1180 200 0 0 {name=l23g lab=M2}
C {lab_pin.sym} 1220 230 0 0 {name=l23s lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l23b lab=VSS}
T {slave 2: cross-coupled pair Q2, Q2B; written only while CK and CKD are both low (CKB and CKDB high)} 1380 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l26d lab=Q2}
C {lab_pin.sym} 1380 -200 0 0 {name=l26g lab=CKB}
C {lab_pin.sym} 1420 -170 0 0 {name=l26s lab=S2N}
C {lab_pin.sym} 1420 -200 0 0 {name=l26b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M27 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l27d lab=S2N}
C {lab_pin.sym} 1380 -100 0 0 {name=l27g lab=M2B}
C {lab_pin.sym} 1420 -70 0 0 {name=l27s lab=S2M}
C {lab_pin.sym} 1420 -100 0 0 {name=l27b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M45 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset stack (M2B high: Q2 low): clock next to Q2, so a closed stack hides its inner nodes; three NMOS of 1.5 um beat the pair's PMOS} 1380 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l45d lab=S2M}
C {lab_pin.sym} 1380 0 0 0 {name=l45g lab=CKDB}
C {lab_pin.sym} 1420 30 0 0 {name=l45s lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l45b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M24 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l24d lab=Q2B}
C {lab_pin.sym} 1380 200 0 0 {name=l24g lab=CKB}
C {lab_pin.sym} 1420 230 0 0 {name=l24s lab=S2S}
C {lab_pin.sym} 1420 200 0 0 {name=l24b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M44 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l44d lab=S2S}
C {lab_pin.sym} 1380 300 0 0 {name=l44g lab=M2}
C {lab_pin.sym} 1420 330 0 0 {name=l44s lab=S2T}
C {lab_pin.sym} 1420 300 0 0 {name=l44b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M25 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {set stack (M2 high: Q2B low), the same} 1380 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 370 0 0 {name=l25d lab=S2T}
C {lab_pin.sym} 1380 400 0 0 {name=l25g lab=CKDB}
C {lab_pin.sym} 1420 430 0 0 {name=l25s lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l25b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l28s lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l28g lab=Q2}
C {lab_pin.sym} 1620 -170 0 0 {name=l28d lab=Q2B}
C {lab_pin.sym} 1620 -200 0 0 {name=l28b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M29 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l29d lab=Q2B}
C {lab_pin.sym} 1580 -100 0 0 {name=l29g lab=Q2}
C {lab_pin.sym} 1620 -70 0 0 {name=l29s lab=VSS}
C {lab_pin.sym} 1620 -100 0 0 {name=l29b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l30s lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l30g lab=Q2B}
C {lab_pin.sym} 1820 -170 0 0 {name=l30d lab=Q2}
C {lab_pin.sym} 1820 -200 0 0 {name=l30b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M31 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair: minimum length, unstacked, always on, so a half-written state regenerates;} 1780 -60 0 0 0.15 0.15 {}
T {PMOS small enough that the stacks write it about 2:1} 1780 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l31d lab=Q2}
C {lab_pin.sym} 1780 -100 0 0 {name=l31g lab=Q2B}
C {lab_pin.sym} 1820 -70 0 0 {name=l31s lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l31b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l48s lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l48g lab=Q2}
C {lab_pin.sym} 2020 130 0 0 {name=l48d lab=QX}
C {lab_pin.sym} 2020 100 0 0 {name=l48b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {QX = NOT Q2 for the NOR: keeps the output's load off the pair, which regenerates faster} 1980 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l49d lab=QX}
C {lab_pin.sym} 1980 200 0 0 {name=l49g lab=Q2}
C {lab_pin.sym} 2020 230 0 0 {name=l49s lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l49b lab=VSS}
T {output: GCK = NOR(CKDB, QX); CKDB, which switches last, next to the output} 2180 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M34 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l34s lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l34g lab=QX}
C {lab_pin.sym} 2220 -170 0 0 {name=l34d lab=XO}
C {lab_pin.sym} 2220 -200 0 0 {name=l34b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M35 W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l35s lab=XO}
C {lab_pin.sym} 2180 -100 0 0 {name=l35g lab=CKDB}
C {lab_pin.sym} 2220 -70 0 0 {name=l35d lab=GCK}
C {lab_pin.sym} 2220 -100 0 0 {name=l35b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M36 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l36d lab=GCK}
C {lab_pin.sym} 2180 0 0 0 {name=l36g lab=CKDB}
C {lab_pin.sym} 2220 30 0 0 {name=l36s lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l36b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M37 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR: series PMOS 2x NMOS; one obuf input (about 3 fF) is light} 2180 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l37d lab=GCK}
C {lab_pin.sym} 2380 0 0 0 {name=l37g lab=QX}
C {lab_pin.sym} 2420 30 0 0 {name=l37s lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l37b lab=VSS}
