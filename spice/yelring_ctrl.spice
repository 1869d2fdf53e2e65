* yelring_ctrl: the logic through d_cosim and the Verilator library of make rtl
* The model file is found relative to this file, so decks include this file by its absolute path.
* d_cosim gives the i-th node of each list bit (MSB - i): keep both lists in the port order below,
* which rtl/yelring_ctrl_cosim.sv decodes.
.include ../build/rtl/yelring_ctrl_model.spice

.subckt yelring_ctrl VDD VSS RST_N STBY_N REF FB MON
+ PCLK PSEL PENABLE PWRITE PADDR0 PADDR1 PADDR2
+ PWDATA0 PWDATA1 PWDATA2 PWDATA3 PWDATA4 PWDATA5 PWDATA6 PWDATA7
+ BIAS_OK ABOVE BELOW UP DN UPL DNL
+ BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3
+ PROP_EN INT_EN WIN_EN GATE MON_EN LOCK LOR FAIL
+ PRDATA0 PRDATA1 PRDATA2 PRDATA3 PRDATA4 PRDATA5 PRDATA6 PRDATA7
.model yelring_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model yelring_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
ain [RST_N STBY_N REF FB MON PCLK PSEL PENABLE PWRITE PADDR0 PADDR1 PADDR2
+ PWDATA0 PWDATA1 PWDATA2 PWDATA3 PWDATA4 PWDATA5 PWDATA6 PWDATA7
+ BIAS_OK ABOVE BELOW UP DN UPL DNL]
+ [i_rst_n i_stby_n i_ref i_fb i_mon i_pclk i_psel i_penable i_pwrite i_paddr0 i_paddr1 i_paddr2
+ i_pwdata0 i_pwdata1 i_pwdata2 i_pwdata3 i_pwdata4 i_pwdata5 i_pwdata6 i_pwdata7
+ i_bias_ok i_above i_below i_up i_dn i_upl i_dnl] yelring_ctrl_in
acosim [i_rst_n i_stby_n i_ref i_fb i_mon i_pclk i_psel i_penable i_pwrite i_paddr0 i_paddr1 i_paddr2
+ i_pwdata0 i_pwdata1 i_pwdata2 i_pwdata3 i_pwdata4 i_pwdata5 i_pwdata6 i_pwdata7
+ i_bias_ok i_above i_below i_up i_dn i_upl i_dnl]
+ [o_bias_en o_fast o_preset o_osc_stby_n o_div_rst_n o_b0 o_b1 o_b2 o_b3 o_md0 o_md1 o_md2 o_md3
+ o_prop_en o_int_en o_win_en o_gate o_mon_en o_lock o_lor o_fail
+ o_prdata0 o_prdata1 o_prdata2 o_prdata3 o_prdata4 o_prdata5 o_prdata6 o_prdata7] yelring_ctrl_dcosim
aout [o_bias_en o_fast o_preset o_osc_stby_n o_div_rst_n o_b0 o_b1 o_b2 o_b3 o_md0 o_md1 o_md2 o_md3
+ o_prop_en o_int_en o_win_en o_gate o_mon_en o_lock o_lor o_fail
+ o_prdata0 o_prdata1 o_prdata2 o_prdata3 o_prdata4 o_prdata5 o_prdata6 o_prdata7]
+ [BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3
+ PROP_EN INT_EN WIN_EN GATE MON_EN LOCK LOR FAIL
+ PRDATA0 PRDATA1 PRDATA2 PRDATA3 PRDATA4 PRDATA5 PRDATA6 PRDATA7] yelring_ctrl_out
.ends yelring_ctrl
