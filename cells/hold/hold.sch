v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold: the integral path's capacitor on VC, 40 pF of cap_mim_m3_1, and a preset buffer that drives VC to VREF while PRESET = 1} -240 -460 0 0 0.4 0.4 {}
T {Buffer: a five-transistor OTA with a PMOS pair (M4 on VREF, M5 on VC; VREF at 0.55 V needs a PMOS input), its output VC fed back} -240 -420 0 0 0.2 0.2 {}
T {to M5's gate: unity gain, VREF sees gates only. Its own bias: PRESET turns on M1, R1 sets 19 uA through the diode M2,} -240 -400 0 0 0.2 0.2 {}
T {M3 copies it x5 into the 93 uA tail. From VC = 0 the tail slews 40 pF at 2.3 V/us (0.24 us to 0.55 V), then VC settles} -240 -380 0 0 0.2 0.2 {}
T {with 40 pF / gm4. PRESET = 0: M9 pulls pb to VDD (tail off at once) and nb follows it through R1, so M8 pulls n1} -240 -360 0 0 0.2 0.2 {}
T {to VSS: M7 off at once. VC is left on C1 with M5 (gate and drain, its well at the dead tail) and M7, both off. 9 MOSFETs.} -240 -340 0 0 0.2 0.2 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VC}
C {ipin.sym} -200 -190 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bias diode, 19 uA at VSG = 1.19 V; L=1 as M3} -20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=pb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 150 0 0 {name=R1 L=4.0 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {29 kOhm (the kit model at L = 4; the symbol's formula reads 23): (1.8 - 1.19 - 0.05) V / 29 kOhm = 19 uA} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 0 150 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {PRESET switch: 20 uA with 1.8 V of gate drive drops 46 mV, so M8 stays off} -20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l8 lab=nb}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=PRESET}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=16 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {tail, 5 x M2 = 93 uA: the slew current; W=16: 0.3 V across it is enough} 380 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M4 W=10 L=0.2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {pair, VREF side: W=20 L=0.2, body to the tail; L=0.15 left 13 mV of offset} 280 240 0 0 0.2 0.2 {}
T {(drain-induced: M4 at n1, M5 at VC), L=0.25 lifts the tail 50 mV more} 280 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M5 W=10 L=0.2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {pair, VC side (the feedback input)} 580 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=VC}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror diode, W=40 L=1: n1 at 0.66 V, near VC (W=8: 0.77 V, 12 mV more offset)} 280 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 280 400 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 320 400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 320 430 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror output: sinks up to 100 uA when VC is above VREF;} 580 440 0 0 0.2 0.2 {}
T {L=1: little off-current on VC once n1 has fallen} 580 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l28 lab=VC}
C {lab_pin.sym} 580 400 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 620 400 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
T {C_i: 22 x (30 um x 30 um) at 2 fF/um2 + edges = 40 pF, 19,800 um2} 920 340 0 0 0.2 0.2 {}
T {(MIM top plate on VC, bottom plate on VSS)} 920 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l32 lab=VC}
C {lab_pin.sym} 900 330 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {n1 pull-down when PRESET = 0 (its gate nb is then at VDD)} -20 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l34 lab=n1}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pb pull-up when PRESET = 0: without it pb crept up through M2 alone} -20 -160 0 0 0.2 0.2 {}
T {and the dying tail charged VC by 4 nA for microseconds} -20 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l39 lab=PRESET}
C {lab_pin.sym} 20 -200 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l41 lab=pb}
