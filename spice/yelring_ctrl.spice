* yelring_ctrl: the control logic (rtl/yelring_ctrl.sv) in the transistor loop, co-simulated by
* ngspice's d_cosim with the Verilator library that `make rtl` builds (rtl/rtl.mk).
*
* The include below is resolved relative to this file: it brings the generated d_cosim model,
* which names the library by its absolute path. So a deck may run in any folder, provided it
* includes this file by its absolute path (e.g. .include /path/to/project/spice/yelring_ctrl.spice,
* or $ROOT/spice/yelring_ctrl.spice where signoff expands $ROOT). Without `make rtl` the include
* is missing and ngspice stops with an error; a stale library path stops it the same way.
*
* Pins: digital, 0 to VDD, read against VDD/2 (the global parameter vdd). Inputs pass an
* adc_bridge with 10 ps delays (each may add up to one time step of jitter); the logic answers
* through d_cosim's 10 ps output delay and a dac_bridge with 50 ps edges. Time inside the
* Verilator model is ngspice's; the logic has no delays of its own.
* Bit order: d_cosim gives the i-th node of a list the vector's bit (MSB - i), and
* rtl/yelring_ctrl_cosim.sv maps the bits in the port order below.
.include ../build/rtl/yelring_ctrl_model.spice

.subckt yelring_ctrl VDD VSS RST_N STBY_N REF FB GATE_EN M0 M1 M2 M3 BOVR_EN BO0 BO1 BO2 BO3
+ BIAS_OK ABOVE BELOW UP DN
+ BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3 PROP_EN INT_EN WIN_EN GATE MON_EN
+ LOCK LOR FAIL NO_BAND LOCK_FAIL BIAS_FAIL WRONG_BAND
.model yelring_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model yelring_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
ain [RST_N STBY_N REF FB GATE_EN M0 M1 M2 M3 BOVR_EN BO0 BO1 BO2 BO3 BIAS_OK ABOVE BELOW UP DN]
+ [i_rst_n i_stby_n i_ref i_fb i_gate_en i_m0 i_m1 i_m2 i_m3 i_bovr_en i_bo0 i_bo1 i_bo2 i_bo3
+ i_bias_ok i_above i_below i_up i_dn] yelring_ctrl_in
acosim [i_rst_n i_stby_n i_ref i_fb i_gate_en i_m0 i_m1 i_m2 i_m3 i_bovr_en i_bo0 i_bo1 i_bo2 i_bo3
+ i_bias_ok i_above i_below i_up i_dn]
+ [o_bias_en o_fast o_preset o_osc_stby_n o_div_rst_n o_b0 o_b1 o_b2 o_b3 o_md0 o_md1 o_md2 o_md3
+ o_prop_en o_int_en o_win_en o_gate o_mon_en o_lock o_lor o_fail o_no_band o_lock_fail o_bias_fail
+ o_wrong_band] yelring_ctrl_dcosim
aout [o_bias_en o_fast o_preset o_osc_stby_n o_div_rst_n o_b0 o_b1 o_b2 o_b3 o_md0 o_md1 o_md2 o_md3
+ o_prop_en o_int_en o_win_en o_gate o_mon_en o_lock o_lor o_fail o_no_band o_lock_fail o_bias_fail
+ o_wrong_band]
+ [BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3 PROP_EN INT_EN WIN_EN GATE
+ MON_EN LOCK LOR FAIL NO_BAND LOCK_FAIL BIAS_FAIL WRONG_BAND] yelring_ctrl_out
.ends yelring_ctrl
