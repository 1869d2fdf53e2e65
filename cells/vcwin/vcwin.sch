v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=VC}
C {ipin.sym} -200 -230 0 0 {name=p4 lab=VREF}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -200 -170 0 0 {name=p6 lab=EN}
C {opin.sym} -200 -140 0 0 {name=p7 lab=ABOVE}
C {opin.sym} -200 -110 0 0 {name=p8 lab=BELOW}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bias unit, 10 uA} -20 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=ne}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 400 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {EN switch on the drain side} -20 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=ne}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS diode} -20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ABOVE tail, 10 uA} 380 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {VC device, body to source for the lowest VSG} 380 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=ta}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=VC}
C {lab_pin.sym} 420 200 0 0 {name=l19 lab=ta}
C {lab_pin.sym} 420 230 0 0 {name=l20 lab=na}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 100 0 0 {name=R1 L=3.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {offset resistor, trip near I/2 x R} 720 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 70 0 0 {name=l21 lab=ta}
C {lab_pin.sym} 700 130 0 0 {name=l22 lab=sa}
C {lab_pin.sym} 680 100 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {VREF device, as M5, under R1} 780 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l24 lab=sa}
C {lab_pin.sym} 780 200 0 0 {name=l25 lab=VREF}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=sa}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M7 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror diode at the bias unit's density} 780 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l28 lab=ma}
C {lab_pin.sym} 780 400 0 0 {name=l29 lab=ma}
C {lab_pin.sym} 820 400 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=nsrc}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror output} 380 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l32 lab=na}
C {lab_pin.sym} 380 400 0 0 {name=l33 lab=ma}
C {lab_pin.sym} 420 400 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=nsrc}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {na high while EN is low} 380 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 420 -200 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l39 lab=na}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ABOVE inverter} 1080 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 170 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1080 200 0 0 {name=l41 lab=na}
C {lab_pin.sym} 1120 200 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1120 230 0 0 {name=l43 lab=ABOVE}
C {lab_pin.sym} 1120 370 0 0 {name=l44 lab=ABOVE}
C {lab_pin.sym} 1080 400 0 0 {name=l45 lab=na}
C {lab_pin.sym} 1120 400 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1120 430 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M12 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {BELOW tail, 10 uA} 380 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 670 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l49 lab=pb}
C {lab_pin.sym} 420 700 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l51 lab=tb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 800 0 0 {name=R2 L=3.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {offset resistor as R1, under the VC device} 420 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 770 0 0 {name=l52 lab=tb}
C {lab_pin.sym} 400 830 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {VC device, as M5, under R2} 380 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 380 900 0 0 {name=l56 lab=VC}
C {lab_pin.sym} 420 900 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 420 930 0 0 {name=l58 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {VREF device, as M5} 780 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l59 lab=tb}
C {lab_pin.sym} 780 900 0 0 {name=l60 lab=VREF}
C {lab_pin.sym} 820 900 0 0 {name=l61 lab=tb}
C {lab_pin.sym} 820 930 0 0 {name=l62 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M15 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror diode, as M7} 380 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 0 {name=l63 lab=mb}
C {lab_pin.sym} 380 1100 0 0 {name=l64 lab=mb}
C {lab_pin.sym} 420 1100 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 420 1130 0 0 {name=l66 lab=nsrc}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M16 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror output} 780 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 780 1100 0 0 {name=l68 lab=mb}
C {lab_pin.sym} 820 1100 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 820 1130 0 0 {name=l70 lab=nsrc}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nb high while EN is low} 780 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 820 600 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l74 lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {BELOW inverter} 1080 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 870 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1080 900 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 1120 900 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1120 930 0 0 {name=l78 lab=BELOW}
C {lab_pin.sym} 1120 1070 0 0 {name=l79 lab=BELOW}
C {lab_pin.sym} 1080 1100 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 1120 1100 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1120 1130 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {EN switch under both mirrors, so no path to VSS is left while EN is low} 1080 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 570 0 0 {name=l83 lab=nsrc}
C {lab_pin.sym} 1080 600 0 0 {name=l84 lab=EN}
C {lab_pin.sym} 1120 600 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1120 630 0 0 {name=l86 lab=VSS}
