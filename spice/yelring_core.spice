* yelring_core: the top level of yelring, hand-written SPICE above the leaf cells.
* The leaf cells (bias, osc, vi, cp_int, cp_prop, hold, vcwin, pfd, div2, divm, div16, cgate, obuf)
* come from their xschem netlists, or from spice/behavioural/ for the behavioural loop; the logic is
* the subcircuit yelring_ctrl (d_cosim under Verilator, spice/yelring_ctrl.spice).
* Net names follow the architecture's block diagram.
*
* Pins: supplies; REF (50 MHz); RST_N, STBY_N (active low); the register-side inputs that the
* register block will drive (GATE_EN, M3..M0, band override BOVR_EN, BO3..BO0); CLKOUT; the status
* pins LOCK, LOR, FAIL; MON (the monitor's divide-by-16, for the self-test).
.subckt yelring_core VDD VSS REF RST_N STBY_N GATE_EN M0 M1 M2 M3 BOVR_EN BO0 BO1 BO2 BO3
+ CLKOUT LOCK LOR FAIL MON

* ---- analog core ----
xbias   VDD VSS BIAS_EN FAST NBIAS VREF BIAS_OK             bias
xosc    VDD VSS ISUM B0 B1 B2 B3 OSC_STBY_N NBIAS NCTL CK   osc
xvi     VDD VSS VC VREF NBIAS ISUM                          vi
xcpi    VDD VSS UP DN INT_EN NCTL VC                        cp_int
xcpp    VDD VSS UP DN PROP_EN NCTL ISUM                     cp_prop
xhold   VDD VSS VC PRESET VREF                              hold
xwin    VDD VSS VC VREF NBIAS WIN_EN ABOVE BELOW            vcwin

* ---- phase detector, dividers, output ----
xpfd    VDD VSS REF FB UP DN                                pfd
xdiv2   VDD VSS CK DIV_RST_N CK2                            div2
xdivm   VDD VSS CK2 DIV_RST_N MD0 MD1 MD2 MD3 FB            divm
xdiv16  VDD VSS CK MON_EN MON                               div16
xcg     VDD VSS CK GATE GCK                                 cgate
xob     VDD VSS GCK CLKOUT                                  obuf

* ---- logic ----
xctrl VDD VSS RST_N STBY_N REF FB GATE_EN M0 M1 M2 M3 BOVR_EN BO0 BO1 BO2 BO3
+ BIAS_OK ABOVE BELOW UP DN
+ BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3 PROP_EN INT_EN WIN_EN GATE MON_EN
+ LOCK LOR FAIL NO_BAND LOCK_FAIL BIAS_FAIL WRONG_BAND
+ yelring_ctrl
.ends yelring_core
