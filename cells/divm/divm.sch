v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=RST_N}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=M0}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=M1}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=M2}
C {ipin.sym} -400 10 0 0 {name=p8 lab=M3}
C {opin.sym} -400 40 0 0 {name=p9 lab=FB}
T {FF1 tap network, Q1 next = NOR of the selected taps} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge of B1 and F1} 40 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l1d lab=B1}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tap Q3 next to B1, so an off tap shares no charge} 40 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l2d lab=B1}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=L3}
C {lab_pin.sym} 20 130 0 0 {name=l2s lab=N3}
C {lab_pin.sym} 20 100 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {select tap 3 (M = 6, 7), wide for low series resistance} 40 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l3d lab=N3}
C {lab_pin.sym} -20 200 0 0 {name=l3g lab=M2}
C {lab_pin.sym} 20 230 0 0 {name=l3s lab=F1}
C {lab_pin.sym} 20 200 0 0 {name=l3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tap Q4, as M2} 40 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l4d lab=B1}
C {lab_pin.sym} -20 300 0 0 {name=l4g lab=L4}
C {lab_pin.sym} 20 330 0 0 {name=l4s lab=N4}
C {lab_pin.sym} 20 300 0 0 {name=l4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {select tap 4 when M0 (M = 7, 9)} 40 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l5d lab=N4}
C {lab_pin.sym} -20 400 0 0 {name=l5g lab=M0}
C {lab_pin.sym} 20 430 0 0 {name=l5s lab=F1}
C {lab_pin.sym} 20 400 0 0 {name=l5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {select tap 4 when not M1 (M = 8, 9)} 40 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l6d lab=N4}
C {lab_pin.sym} -20 500 0 0 {name=l6g lab=M1B}
C {lab_pin.sym} 20 530 0 0 {name=l6s lab=F1}
C {lab_pin.sym} 20 500 0 0 {name=l6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tap Q5, as M2} 40 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l7d lab=B1}
C {lab_pin.sym} -20 600 0 0 {name=l7g lab=L5}
C {lab_pin.sym} 20 630 0 0 {name=l7s lab=N5}
C {lab_pin.sym} 20 600 0 0 {name=l7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {select tap 5 when M3 ...} 40 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 0 {name=l8d lab=N5}
C {lab_pin.sym} -20 700 0 0 {name=l8g lab=M3}
C {lab_pin.sym} 20 730 0 0 {name=l8s lab=N5B}
C {lab_pin.sym} 20 700 0 0 {name=l8b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {... and M0 (M = 9)} 40 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l9d lab=N5B}
C {lab_pin.sym} -20 800 0 0 {name=l9g lab=M0}
C {lab_pin.sym} 20 830 0 0 {name=l9s lab=F1}
C {lab_pin.sym} 20 800 0 0 {name=l9b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {... or M1 (M = 10)} 440 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l10d lab=N5B}
C {lab_pin.sym} 380 0 0 0 {name=l10g lab=M1}
C {lab_pin.sym} 420 30 0 0 {name=l10s lab=F1}
C {lab_pin.sym} 420 0 0 0 {name=l10b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {foot, wide for the charge of every branch} 440 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 0 {name=l11d lab=F1}
C {lab_pin.sym} 380 100 0 0 {name=l11g lab=CK}
C {lab_pin.sym} 420 130 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {FF1 n-latch} 440 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l12s lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l12g lab=B1}
C {lab_pin.sym} 420 230 0 0 {name=l12d lab=Y1}
C {lab_pin.sym} 420 200 0 0 {name=l12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, so a held-high Y1 dips least} 440 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l13d lab=Y1}
C {lab_pin.sym} 380 300 0 0 {name=l13g lab=CK}
C {lab_pin.sym} 420 330 0 0 {name=l13s lab=K1}
C {lab_pin.sym} 420 300 0 0 {name=l13b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l14d lab=K1}
C {lab_pin.sym} 380 400 0 0 {name=l14g lab=B1}
C {lab_pin.sym} 420 430 0 0 {name=l14s lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l14b lab=VSS}
T {FF2, Y1 to Y2} 800 -140 0 0 0.3 0.3 {}
T {FF2 to FF5 alike, evaluate wider than the n-latch for a shallow dip} 800 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {data PMOS, in series with M16} 840 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l15s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l15g lab=Y1}
C {lab_pin.sym} 820 30 0 0 {name=l15d lab=P2}
C {lab_pin.sym} 820 0 0 0 {name=l15b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clock PMOS} 840 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 0 {name=l16s lab=P2}
C {lab_pin.sym} 780 100 0 0 {name=l16g lab=CK}
C {lab_pin.sym} 820 130 0 0 {name=l16d lab=A2}
C {lab_pin.sym} 820 100 0 0 {name=l16b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data NMOS, minimum} 840 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l17d lab=A2}
C {lab_pin.sym} 780 200 0 0 {name=l17g lab=Y1}
C {lab_pin.sym} 820 230 0 0 {name=l17s lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l17b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M18 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge} 840 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l18s lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l18g lab=CK}
C {lab_pin.sym} 820 330 0 0 {name=l18d lab=B2}
C {lab_pin.sym} 820 300 0 0 {name=l18b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate pair, twice the n-latch's width} 840 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l19d lab=B2}
C {lab_pin.sym} 780 400 0 0 {name=l19g lab=A2}
C {lab_pin.sym} 820 430 0 0 {name=l19s lab=E2}
C {lab_pin.sym} 820 400 0 0 {name=l19b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l20d lab=E2}
C {lab_pin.sym} 780 500 0 0 {name=l20g lab=CK}
C {lab_pin.sym} 820 530 0 0 {name=l20s lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l20b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {n-latch pull-up} 840 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l21s lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l21g lab=B2}
C {lab_pin.sym} 820 630 0 0 {name=l21d lab=Y2}
C {lab_pin.sym} 820 600 0 0 {name=l21b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {n-latch pull-down, minimum} 840 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 670 0 0 {name=l22d lab=Y2}
C {lab_pin.sym} 780 700 0 0 {name=l22g lab=CK}
C {lab_pin.sym} 820 730 0 0 {name=l22s lab=K2}
C {lab_pin.sym} 820 700 0 0 {name=l22b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l23d lab=K2}
C {lab_pin.sym} 780 800 0 0 {name=l23g lab=B2}
C {lab_pin.sym} 820 830 0 0 {name=l23s lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l23b lab=VSS}
T {FF3, Y2 to Y3} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l24s lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l24g lab=Y2}
C {lab_pin.sym} 1220 30 0 0 {name=l24d lab=P3}
C {lab_pin.sym} 1220 0 0 0 {name=l24b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l25s lab=P3}
C {lab_pin.sym} 1180 100 0 0 {name=l25g lab=CK}
C {lab_pin.sym} 1220 130 0 0 {name=l25d lab=A3}
C {lab_pin.sym} 1220 100 0 0 {name=l25b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l26d lab=A3}
C {lab_pin.sym} 1180 200 0 0 {name=l26g lab=Y2}
C {lab_pin.sym} 1220 230 0 0 {name=l26s lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l26b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M27 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l27s lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l27g lab=CK}
C {lab_pin.sym} 1220 330 0 0 {name=l27d lab=B3}
C {lab_pin.sym} 1220 300 0 0 {name=l27b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l28d lab=B3}
C {lab_pin.sym} 1180 400 0 0 {name=l28g lab=A3}
C {lab_pin.sym} 1220 430 0 0 {name=l28s lab=E3}
C {lab_pin.sym} 1220 400 0 0 {name=l28b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l29d lab=E3}
C {lab_pin.sym} 1180 500 0 0 {name=l29g lab=CK}
C {lab_pin.sym} 1220 530 0 0 {name=l29s lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l29b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l30s lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l30g lab=B3}
C {lab_pin.sym} 1220 630 0 0 {name=l30d lab=Y3}
C {lab_pin.sym} 1220 600 0 0 {name=l30b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l31d lab=Y3}
C {lab_pin.sym} 1180 700 0 0 {name=l31g lab=CK}
C {lab_pin.sym} 1220 730 0 0 {name=l31s lab=K3}
C {lab_pin.sym} 1220 700 0 0 {name=l31b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l32d lab=K3}
C {lab_pin.sym} 1180 800 0 0 {name=l32g lab=B3}
C {lab_pin.sym} 1220 830 0 0 {name=l32s lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l32b lab=VSS}
T {FF4, Y3 to Y4, its p-latch is L3} 1600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l33g lab=Y3}
C {lab_pin.sym} 1620 30 0 0 {name=l33d lab=P4}
C {lab_pin.sym} 1620 0 0 0 {name=l33b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L3 = Q3 also drives FF1's tap M2} 1640 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 70 0 0 {name=l34s lab=P4}
C {lab_pin.sym} 1580 100 0 0 {name=l34g lab=CK}
C {lab_pin.sym} 1620 130 0 0 {name=l34d lab=L3}
C {lab_pin.sym} 1620 100 0 0 {name=l34b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l35d lab=L3}
C {lab_pin.sym} 1580 200 0 0 {name=l35g lab=Y3}
C {lab_pin.sym} 1620 230 0 0 {name=l35s lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l35b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M36 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l36s lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l36g lab=CK}
C {lab_pin.sym} 1620 330 0 0 {name=l36d lab=B4}
C {lab_pin.sym} 1620 300 0 0 {name=l36b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l37d lab=B4}
C {lab_pin.sym} 1580 400 0 0 {name=l37g lab=L3}
C {lab_pin.sym} 1620 430 0 0 {name=l37s lab=E4}
C {lab_pin.sym} 1620 400 0 0 {name=l37b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l38d lab=E4}
C {lab_pin.sym} 1580 500 0 0 {name=l38g lab=CK}
C {lab_pin.sym} 1620 530 0 0 {name=l38s lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l38b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l39s lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l39g lab=B4}
C {lab_pin.sym} 1620 630 0 0 {name=l39d lab=Y4}
C {lab_pin.sym} 1620 600 0 0 {name=l39b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l40d lab=Y4}
C {lab_pin.sym} 1580 700 0 0 {name=l40g lab=CK}
C {lab_pin.sym} 1620 730 0 0 {name=l40s lab=K4}
C {lab_pin.sym} 1620 700 0 0 {name=l40b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l41d lab=K4}
C {lab_pin.sym} 1580 800 0 0 {name=l41g lab=B4}
C {lab_pin.sym} 1620 830 0 0 {name=l41s lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l41b lab=VSS}
T {FF5, Y4 to Y5} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l42s lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l42g lab=Y4}
C {lab_pin.sym} 2020 30 0 0 {name=l42d lab=P5}
C {lab_pin.sym} 2020 0 0 0 {name=l42b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l43s lab=P5}
C {lab_pin.sym} 1980 100 0 0 {name=l43g lab=CK}
C {lab_pin.sym} 2020 130 0 0 {name=l43d lab=A5}
C {lab_pin.sym} 2020 100 0 0 {name=l43b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l44d lab=A5}
C {lab_pin.sym} 1980 200 0 0 {name=l44g lab=Y4}
C {lab_pin.sym} 2020 230 0 0 {name=l44s lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l44b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M45 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45s lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l45g lab=CK}
C {lab_pin.sym} 2020 330 0 0 {name=l45d lab=B5}
C {lab_pin.sym} 2020 300 0 0 {name=l45b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l46d lab=B5}
C {lab_pin.sym} 1980 400 0 0 {name=l46g lab=A5}
C {lab_pin.sym} 2020 430 0 0 {name=l46s lab=E5}
C {lab_pin.sym} 2020 400 0 0 {name=l46b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l47d lab=E5}
C {lab_pin.sym} 1980 500 0 0 {name=l47g lab=CK}
C {lab_pin.sym} 2020 530 0 0 {name=l47s lab=VSS}
C {lab_pin.sym} 2020 500 0 0 {name=l47b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l48s lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l48g lab=B5}
C {lab_pin.sym} 2020 630 0 0 {name=l48d lab=Y5}
C {lab_pin.sym} 2020 600 0 0 {name=l48b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l49d lab=Y5}
C {lab_pin.sym} 1980 700 0 0 {name=l49g lab=CK}
C {lab_pin.sym} 2020 730 0 0 {name=l49s lab=K5}
C {lab_pin.sym} 2020 700 0 0 {name=l49b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l50d lab=K5}
C {lab_pin.sym} 1980 800 0 0 {name=l50g lab=B5}
C {lab_pin.sym} 2020 830 0 0 {name=l50s lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l50b lab=VSS}
T {tap latches and FB} 2400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {FB p-latch, L4 = Q4} 2440 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l51s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l51g lab=FB}
C {lab_pin.sym} 2420 30 0 0 {name=l51d lab=P6}
C {lab_pin.sym} 2420 0 0 0 {name=l51b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l52s lab=P6}
C {lab_pin.sym} 2380 100 0 0 {name=l52g lab=CK}
C {lab_pin.sym} 2420 130 0 0 {name=l52d lab=L4}
C {lab_pin.sym} 2420 100 0 0 {name=l52b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l53d lab=L4}
C {lab_pin.sym} 2380 200 0 0 {name=l53g lab=FB}
C {lab_pin.sym} 2420 230 0 0 {name=l53s lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l53b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Y5 p-latch, L5 = Q5} 2440 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 0 {name=l54s lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l54g lab=Y5}
C {lab_pin.sym} 2420 330 0 0 {name=l54d lab=P7}
C {lab_pin.sym} 2420 300 0 0 {name=l54b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l55s lab=P7}
C {lab_pin.sym} 2380 400 0 0 {name=l55g lab=CK}
C {lab_pin.sym} 2420 430 0 0 {name=l55d lab=L5}
C {lab_pin.sym} 2420 400 0 0 {name=l55b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l56d lab=L5}
C {lab_pin.sym} 2380 500 0 0 {name=l56g lab=Y5}
C {lab_pin.sym} 2420 530 0 0 {name=l56s lab=VSS}
C {lab_pin.sym} 2420 500 0 0 {name=l56b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M57 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {FB inverter, threshold clear of Y4's dip} 2440 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 570 0 0 {name=l57s lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l57g lab=Y4}
C {lab_pin.sym} 2420 630 0 0 {name=l57d lab=FB}
C {lab_pin.sym} 2420 600 0 0 {name=l57b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M58 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l58d lab=FB}
C {lab_pin.sym} 2380 700 0 0 {name=l58g lab=Y4}
C {lab_pin.sym} 2420 730 0 0 {name=l58s lab=VSS}
C {lab_pin.sym} 2420 700 0 0 {name=l58b lab=VSS}
T {decode and reset, Q = 01111 lies on every loop} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {M1B = not M1, minimum} 2840 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l59s lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l59g lab=M1}
C {lab_pin.sym} 2820 30 0 0 {name=l59d lab=M1B}
C {lab_pin.sym} 2820 0 0 0 {name=l59b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l60d lab=M1B}
C {lab_pin.sym} 2780 100 0 0 {name=l60g lab=M1}
C {lab_pin.sym} 2820 130 0 0 {name=l60s lab=VSS}
C {lab_pin.sym} 2820 100 0 0 {name=l60b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {RST = not RST_N, minimum} 2840 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 170 0 0 {name=l61s lab=VDD}
C {lab_pin.sym} 2780 200 0 0 {name=l61g lab=RST_N}
C {lab_pin.sym} 2820 230 0 0 {name=l61d lab=RST}
C {lab_pin.sym} 2820 200 0 0 {name=l61b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l62d lab=RST}
C {lab_pin.sym} 2780 300 0 0 {name=l62g lab=RST_N}
C {lab_pin.sym} 2820 330 0 0 {name=l62s lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l62b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset Y1 high, minimum since Y nodes float while CK is low} 2840 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 370 0 0 {name=l63s lab=VDD}
C {lab_pin.sym} 2780 400 0 0 {name=l63g lab=RST_N}
C {lab_pin.sym} 2820 430 0 0 {name=l63d lab=Y1}
C {lab_pin.sym} 2820 400 0 0 {name=l63b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset Y2 high (Q2 = 1)} 2840 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 470 0 0 {name=l64s lab=VDD}
C {lab_pin.sym} 2780 500 0 0 {name=l64g lab=RST_N}
C {lab_pin.sym} 2820 530 0 0 {name=l64d lab=Y2}
C {lab_pin.sym} 2820 500 0 0 {name=l64b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset Y4 high (Q4 = 1, FB low)} 2840 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 570 0 0 {name=l65s lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=l65g lab=RST_N}
C {lab_pin.sym} 2820 630 0 0 {name=l65d lab=Y4}
C {lab_pin.sym} 2820 600 0 0 {name=l65b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset Y3 low (Q3 = 1)} 2840 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 670 0 0 {name=l66d lab=Y3}
C {lab_pin.sym} 2780 700 0 0 {name=l66g lab=RST}
C {lab_pin.sym} 2820 730 0 0 {name=l66s lab=VSS}
C {lab_pin.sym} 2820 700 0 0 {name=l66b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset Y5 low (Q5 = 1)} 2840 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 770 0 0 {name=l67d lab=Y5}
C {lab_pin.sym} 2780 800 0 0 {name=l67g lab=RST}
C {lab_pin.sym} 2820 830 0 0 {name=l67s lab=VSS}
C {lab_pin.sym} 2820 800 0 0 {name=l67b lab=VSS}
