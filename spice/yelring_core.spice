* yelring top level
.subckt yelring_ana VDD VSS REF
+ BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3
+ PROP_EN INT_EN WIN_EN GATE MON_EN
+ BIAS_OK ABOVE BELOW UP DN UPL DNL FB MON CLKOUT

* bias, ring and loop filter
xbias   VDD VSS BIAS_EN FAST NBIAS VREF BIAS_OK             bias
xosc    VDD VSS ISUM B0 B1 B2 B3 OSC_STBY_N NBIAS NCTL CK   osc
xvi     VDD VSS VC VREF NBIAS ISUM                          vi
xcpi    VDD VSS UP DN INT_EN NCTL VC                        cp_int
xcpp    VDD VSS UP DN PROP_EN NCTL ISUM                     cp_prop
xhold   VDD VSS VC PRESET VREF                              hold
xwin    VDD VSS VC VREF NBIAS WIN_EN ABOVE BELOW            vcwin

* phase detector, dividers, output
xpfd    VDD VSS REF FB UP DN UPL DNL                        pfd
xdiv2   VDD VSS CK DIV_RST_N CK2                            div2
xdivm   VDD VSS CK2 DIV_RST_N MD0 MD1 MD2 MD3 FB            divm
xdiv16  VDD VSS CK MON_EN MON                               div16
xcg     VDD VSS CK GATE GCK                                 cgate
xob     VDD VSS GCK CLKOUT                                  obuf
.ends yelring_ana

.subckt yelring_core VDD VSS REF RST_N STBY_N
+ PCLK PSEL PENABLE PWRITE PADDR0 PADDR1 PADDR2
+ PWDATA0 PWDATA1 PWDATA2 PWDATA3 PWDATA4 PWDATA5 PWDATA6 PWDATA7
+ PRDATA0 PRDATA1 PRDATA2 PRDATA3 PRDATA4 PRDATA5 PRDATA6 PRDATA7
+ CLKOUT LOCK LOR FAIL
xana VDD VSS REF
+ BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3
+ PROP_EN INT_EN WIN_EN GATE MON_EN
+ BIAS_OK ABOVE BELOW UP DN UPL DNL FB MON CLKOUT
+ yelring_ana
xctrl VDD VSS RST_N STBY_N REF FB MON
+ PCLK PSEL PENABLE PWRITE PADDR0 PADDR1 PADDR2
+ PWDATA0 PWDATA1 PWDATA2 PWDATA3 PWDATA4 PWDATA5 PWDATA6 PWDATA7
+ BIAS_OK ABOVE BELOW UP DN UPL DNL
+ BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3
+ PROP_EN INT_EN WIN_EN GATE MON_EN LOCK LOR FAIL
+ PRDATA0 PRDATA1 PRDATA2 PRDATA3 PRDATA4 PRDATA5 PRDATA6 PRDATA7
+ yelring_ctrl
.ends yelring_core
