v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=MON}
T {enable and clock gate} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ENB = not EN, minimum} 40 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l1d lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l2d lab=ENB}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=EN}
C {lab_pin.sym} 20 130 0 0 {name=l2s lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR pull-up pair, wide for four clock gates} 40 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l3s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l3g lab=ENB}
C {lab_pin.sym} 20 230 0 0 {name=l3d lab=NN}
C {lab_pin.sym} 20 200 0 0 {name=l3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {CK's PMOS next to C1} 40 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l4s lab=NN}
C {lab_pin.sym} -20 300 0 0 {name=l4g lab=CK}
C {lab_pin.sym} 20 330 0 0 {name=l4d lab=C1}
C {lab_pin.sym} 20 300 0 0 {name=l4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down by CK} 40 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l5d lab=C1}
C {lab_pin.sym} -20 400 0 0 {name=l5g lab=CK}
C {lab_pin.sym} 20 430 0 0 {name=l5s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds C1 low while EN is low, minimum} 40 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l6d lab=C1}
C {lab_pin.sym} -20 500 0 0 {name=l6g lab=ENB}
C {lab_pin.sym} 20 530 0 0 {name=l6s lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l6b lab=VSS}
T {FF1, toggles on CK's falling edge} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {p-latch, D = X1, as div2's} 440 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l7s lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7g lab=X1}
C {lab_pin.sym} 420 30 0 0 {name=l7d lab=P1}
C {lab_pin.sym} 420 0 0 0 {name=l7b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l8s lab=P1}
C {lab_pin.sym} 380 100 0 0 {name=l8g lab=C1}
C {lab_pin.sym} 420 130 0 0 {name=l8d lab=A1}
C {lab_pin.sym} 420 100 0 0 {name=l8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l9d lab=A1}
C {lab_pin.sym} 380 200 0 0 {name=l9g lab=X1}
C {lab_pin.sym} 420 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l9b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge and evaluate, as div2's} 440 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l10g lab=C1}
C {lab_pin.sym} 420 330 0 0 {name=l10d lab=B1}
C {lab_pin.sym} 420 300 0 0 {name=l10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l11d lab=B1}
C {lab_pin.sym} 380 400 0 0 {name=l11g lab=A1}
C {lab_pin.sym} 420 430 0 0 {name=l11s lab=E1}
C {lab_pin.sym} 420 400 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l12d lab=E1}
C {lab_pin.sym} 380 500 0 0 {name=l12g lab=C1}
C {lab_pin.sym} 420 530 0 0 {name=l12s lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l12b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {n-latch, X1 clocks FF2} 440 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l13s lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l13g lab=B1}
C {lab_pin.sym} 420 630 0 0 {name=l13d lab=X1}
C {lab_pin.sym} 420 600 0 0 {name=l13b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M14 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l14d lab=X1}
C {lab_pin.sym} 380 700 0 0 {name=l14g lab=C1}
C {lab_pin.sym} 420 730 0 0 {name=l14s lab=K1}
C {lab_pin.sym} 420 700 0 0 {name=l14b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M15 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l15d lab=K1}
C {lab_pin.sym} 380 800 0 0 {name=l15g lab=B1}
C {lab_pin.sym} 420 830 0 0 {name=l15s lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l15b lab=VSS}
T {FF2, toggles on X1} 800 -140 0 0 0.3 0.3 {}
T {FF2 to FF4 alike, near minimum at half the rate or less} 800 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M16 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l16g lab=X2}
C {lab_pin.sym} 820 30 0 0 {name=l16d lab=P2}
C {lab_pin.sym} 820 0 0 0 {name=l16b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M17 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l17s lab=P2}
C {lab_pin.sym} 780 100 0 0 {name=l17g lab=X1}
C {lab_pin.sym} 820 130 0 0 {name=l17d lab=A2}
C {lab_pin.sym} 820 100 0 0 {name=l17b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l18d lab=A2}
C {lab_pin.sym} 780 200 0 0 {name=l18g lab=X2}
C {lab_pin.sym} 820 230 0 0 {name=l18s lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l18b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l19s lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l19g lab=X1}
C {lab_pin.sym} 820 330 0 0 {name=l19d lab=B2}
C {lab_pin.sym} 820 300 0 0 {name=l19b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M20 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l20d lab=B2}
C {lab_pin.sym} 780 400 0 0 {name=l20g lab=A2}
C {lab_pin.sym} 820 430 0 0 {name=l20s lab=E2}
C {lab_pin.sym} 820 400 0 0 {name=l20b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M21 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l21d lab=E2}
C {lab_pin.sym} 780 500 0 0 {name=l21g lab=X1}
C {lab_pin.sym} 820 530 0 0 {name=l21s lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l21b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M22 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l22s lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l22g lab=B2}
C {lab_pin.sym} 820 630 0 0 {name=l22d lab=X2}
C {lab_pin.sym} 820 600 0 0 {name=l22b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l23d lab=X2}
C {lab_pin.sym} 780 700 0 0 {name=l23g lab=X1}
C {lab_pin.sym} 820 730 0 0 {name=l23s lab=K2}
C {lab_pin.sym} 820 700 0 0 {name=l23b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l24d lab=K2}
C {lab_pin.sym} 780 800 0 0 {name=l24g lab=B2}
C {lab_pin.sym} 820 830 0 0 {name=l24s lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l24b lab=VSS}
T {FF3, toggles on X2} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M25 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25s lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l25g lab=X3}
C {lab_pin.sym} 1220 30 0 0 {name=l25d lab=P3}
C {lab_pin.sym} 1220 0 0 0 {name=l25b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M26 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l26s lab=P3}
C {lab_pin.sym} 1180 100 0 0 {name=l26g lab=X2}
C {lab_pin.sym} 1220 130 0 0 {name=l26d lab=A3}
C {lab_pin.sym} 1220 100 0 0 {name=l26b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l27d lab=A3}
C {lab_pin.sym} 1180 200 0 0 {name=l27g lab=X3}
C {lab_pin.sym} 1220 230 0 0 {name=l27s lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l27b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l28s lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l28g lab=X2}
C {lab_pin.sym} 1220 330 0 0 {name=l28d lab=B3}
C {lab_pin.sym} 1220 300 0 0 {name=l28b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M29 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l29d lab=B3}
C {lab_pin.sym} 1180 400 0 0 {name=l29g lab=A3}
C {lab_pin.sym} 1220 430 0 0 {name=l29s lab=E3}
C {lab_pin.sym} 1220 400 0 0 {name=l29b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M30 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l30d lab=E3}
C {lab_pin.sym} 1180 500 0 0 {name=l30g lab=X2}
C {lab_pin.sym} 1220 530 0 0 {name=l30s lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l30b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M31 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l31s lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l31g lab=B3}
C {lab_pin.sym} 1220 630 0 0 {name=l31d lab=X3}
C {lab_pin.sym} 1220 600 0 0 {name=l31b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l32d lab=X3}
C {lab_pin.sym} 1180 700 0 0 {name=l32g lab=X2}
C {lab_pin.sym} 1220 730 0 0 {name=l32s lab=K3}
C {lab_pin.sym} 1220 700 0 0 {name=l32b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l33d lab=K3}
C {lab_pin.sym} 1180 800 0 0 {name=l33g lab=B3}
C {lab_pin.sym} 1220 830 0 0 {name=l33s lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l33b lab=VSS}
T {FF4, toggles on X3} 1600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M34 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l34s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l34g lab=X4}
C {lab_pin.sym} 1620 30 0 0 {name=l34d lab=P4}
C {lab_pin.sym} 1620 0 0 0 {name=l34b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M35 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l35s lab=P4}
C {lab_pin.sym} 1580 100 0 0 {name=l35g lab=X3}
C {lab_pin.sym} 1620 130 0 0 {name=l35d lab=A4}
C {lab_pin.sym} 1620 100 0 0 {name=l35b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l36d lab=A4}
C {lab_pin.sym} 1580 200 0 0 {name=l36g lab=X4}
C {lab_pin.sym} 1620 230 0 0 {name=l36s lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l36b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37s lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l37g lab=X3}
C {lab_pin.sym} 1620 330 0 0 {name=l37d lab=B4}
C {lab_pin.sym} 1620 300 0 0 {name=l37b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M38 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l38d lab=B4}
C {lab_pin.sym} 1580 400 0 0 {name=l38g lab=A4}
C {lab_pin.sym} 1620 430 0 0 {name=l38s lab=E4}
C {lab_pin.sym} 1620 400 0 0 {name=l38b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M39 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l39d lab=E4}
C {lab_pin.sym} 1580 500 0 0 {name=l39g lab=X3}
C {lab_pin.sym} 1620 530 0 0 {name=l39s lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l39b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M40 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l40s lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l40g lab=B4}
C {lab_pin.sym} 1620 630 0 0 {name=l40d lab=X4}
C {lab_pin.sym} 1620 600 0 0 {name=l40b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l41d lab=X4}
C {lab_pin.sym} 1580 700 0 0 {name=l41g lab=X3}
C {lab_pin.sym} 1620 730 0 0 {name=l41s lab=K4}
C {lab_pin.sym} 1620 700 0 0 {name=l41b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l42d lab=K4}
C {lab_pin.sym} 1580 800 0 0 {name=l42g lab=B4}
C {lab_pin.sym} 1620 830 0 0 {name=l42s lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l42b lab=VSS}
T {stop state and output} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {X1 low while EN is low, minimum} 2040 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l43d lab=X1}
C {lab_pin.sym} 1980 0 0 0 {name=l43g lab=ENB}
C {lab_pin.sym} 2020 30 0 0 {name=l43s lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l43b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {X2 low, likewise} 2040 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 0 {name=l44d lab=X2}
C {lab_pin.sym} 1980 100 0 0 {name=l44g lab=ENB}
C {lab_pin.sym} 2020 130 0 0 {name=l44s lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l44b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {X3 low, likewise} 2040 160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l45d lab=X3}
C {lab_pin.sym} 1980 200 0 0 {name=l45g lab=ENB}
C {lab_pin.sym} 2020 230 0 0 {name=l45s lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l45b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {X4 high (MON low) while EN is low, minimum} 2040 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 270 0 0 {name=l46s lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l46g lab=EN}
C {lab_pin.sym} 2020 330 0 0 {name=l46d lab=X4}
C {lab_pin.sym} 2020 300 0 0 {name=l46b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M47 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MON inverter, X4 floats while X3 is low} 2040 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l47s lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l47g lab=X4}
C {lab_pin.sym} 2020 430 0 0 {name=l47d lab=MON}
C {lab_pin.sym} 2020 400 0 0 {name=l47b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M48 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l48d lab=MON}
C {lab_pin.sym} 1980 500 0 0 {name=l48g lab=X4}
C {lab_pin.sym} 2020 530 0 0 {name=l48s lab=VSS}
C {lab_pin.sym} 2020 500 0 0 {name=l48b lab=VSS}
