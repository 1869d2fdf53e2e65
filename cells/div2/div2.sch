v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=RST_N}
C {opin.sym} -300 -280 0 0 {name=p5 lab=Q}
T {p-latch} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {data PMOS, in series with M2} 40 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l1g lab=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1d lab=S1}
C {lab_pin.sym} 20 -300 0 0 {name=l1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clock PMOS, as wide as M1} 40 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l2s lab=S1}
C {lab_pin.sym} -20 -200 0 0 {name=l2g lab=CK}
C {lab_pin.sym} 20 -170 0 0 {name=l2d lab=A}
C {lab_pin.sym} 20 -200 0 0 {name=l2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data NMOS, minimum} 40 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l3d lab=A}
C {lab_pin.sym} -20 -100 0 0 {name=l3g lab=X}
C {lab_pin.sym} 20 -70 0 0 {name=l3s lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l3b lab=VSS}
T {precharged stage} 300 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge, light load on B} 340 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -330 0 0 {name=l4s lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l4g lab=CK}
C {lab_pin.sym} 320 -270 0 0 {name=l4d lab=B}
C {lab_pin.sym} 320 -300 0 0 {name=l4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {evaluate pair, wider than the n-latch so B falls first} 340 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l5d lab=B}
C {lab_pin.sym} 280 -200 0 0 {name=l5g lab=A}
C {lab_pin.sym} 320 -170 0 0 {name=l5s lab=S2}
C {lab_pin.sym} 320 -200 0 0 {name=l5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l6d lab=S2}
C {lab_pin.sym} 280 -100 0 0 {name=l6g lab=CK}
C {lab_pin.sym} 320 -70 0 0 {name=l6s lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l6b lab=VSS}
T {n-latch} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M7 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {X pull-up} 640 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -330 0 0 {name=l7s lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l7g lab=B}
C {lab_pin.sym} 620 -270 0 0 {name=l7d lab=X}
C {lab_pin.sym} 620 -300 0 0 {name=l7b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M8 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {X pull-down, clock on top} 640 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 0 {name=l8d lab=X}
C {lab_pin.sym} 580 -200 0 0 {name=l8g lab=CK}
C {lab_pin.sym} 620 -170 0 0 {name=l8s lab=S3}
C {lab_pin.sym} 620 -200 0 0 {name=l8b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M9 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l9d lab=S3}
C {lab_pin.sym} 580 -100 0 0 {name=l9g lab=B}
C {lab_pin.sym} 620 -70 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l9b lab=VSS}
T {output and reset} 900 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M10 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {output inverter, X floats while CK is low} 940 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -330 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l10g lab=X}
C {lab_pin.sym} 920 -270 0 0 {name=l10d lab=Q}
C {lab_pin.sym} 920 -300 0 0 {name=l10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l11d lab=Q}
C {lab_pin.sym} 880 -200 0 0 {name=l11g lab=X}
C {lab_pin.sym} 920 -170 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset, holds X high while CK is parked} 940 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 0 {name=l12s lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l12g lab=RST_N}
C {lab_pin.sym} 920 -70 0 0 {name=l12d lab=X}
C {lab_pin.sym} 920 -100 0 0 {name=l12b lab=VDD}
