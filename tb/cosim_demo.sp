yelring_ctrl through d_cosim: reset, register writes, bias, ring release, band search, lock, a status read
* Ideal surroundings: REF at 50 MHz and PCLK at 25 MHz with 50 ps edges through 200 ohm; BIAS_OK 0.9 us after reset
* release; ABOVE, BELOW, UP, DN, UPL, DNL and MON low; FB from an XSPICE oscillator at f(band)/12 with
* f(band) = 505 MHz + band * 45 MHz, running while OSC_STBY_N and DIV_RST_N are high. CTRL is written
* with M = 6 and GATE_EN; STATUS is read at 8.5 us. The search should try 8, 4, 2, 3 and keep band 2.
* Run: make rtl, then ngspice -b tb/cosim_demo.sp from any folder.
.include ../spice/yelring_ctrl.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 100n 50p 50p 9.95n 20n)
Rref ref_src ref 200
Vpclk pclk_src 0 pulse(0 {vdd} 12.5n 50p 50p 19.95n 40n)
Rpclk pclk_src pclk 200
Vrst rst_n 0 pwl(0 0 100n 0 100.05n {vdd})
Vbok bias_ok 0 pwl(0 0 1u 0 1.00005u {vdd})
Vhi hi 0 {vdd}
Vlo lo 0 0

* APB: CTRL = 0x16 (M = 6, GATE_EN) at the PCLK edge of 252.5 ns; STATUS read in 8.5 to 8.58 us
Vpsel psel 0 pwl(0 0 192.5n 0 192.55n {vdd} 272.5n {vdd} 272.55n 0
+ 8.4925u 0 8.49255u {vdd} 8.5725u {vdd} 8.57255u 0)
Vpenable penable 0 pwl(0 0 232.5n 0 232.55n {vdd} 272.5n {vdd} 272.55n 0
+ 8.5325u 0 8.53255u {vdd} 8.5725u {vdd} 8.57255u 0)
Vpwrite pwrite 0 pwl(0 0 192.5n 0 192.55n {vdd} 272.5n {vdd} 272.55n 0)
Vpaddr1 paddr1 0 pwl(0 0 8.4925u 0 8.49255u {vdd})
Vpwdata pwdata 0 pwl(0 0 192.5n 0 192.55n {vdd})

* ideal FB: band code to control to an oscillator at f/12, gated by OSC_STBY_N and DIV_RST_N
Bcb cb 0 V = (V(b0) > {vdd/2} ? 1 : 0) + 2*(V(b1) > {vdd/2} ? 1 : 0)
+ + 4*(V(b2) > {vdd/2} ? 1 : 0) + 8*(V(b3) > {vdd/2} ? 1 : 0)
.model fbosc d_osc(cntl_array=[0 15] freq_array=[42.0833333e6 98.3333333e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)
.model fb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model fb_and d_and(rise_delay=1p fall_delay=1p)
.model fb_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
aosc cb dosc fbosc
arun [osc_stby_n div_rst_n] [drun ddiv] fb_in
afb [dosc drun ddiv] dfb fb_and
afbo [dfb] [fb] fb_out

xdut vdd 0 rst_n hi ref fb lo pclk psel penable pwrite lo paddr1 lo
+ lo pwdata pwdata lo pwdata lo lo lo
+ bias_ok lo lo lo lo lo lo
+ bias_en fast preset osc_stby_n div_rst_n b0 b1 b2 b3 md0 md1 md2 md3
+ prop_en int_en win_en gate mon_en lock lor fail
+ prdata0 prdata1 prdata2 prdata3 prdata4 prdata5 prdata6 prdata7
+ yelring_ctrl

.control
tran 0.1n 8.7u 0 0.1n
meas tran t_bias_en when v(bias_en)={vdd/2} rise=1
meas tran t_ring when v(osc_stby_n)={vdd/2} rise=1
meas tran t_pumps when v(int_en)={vdd/2} rise=1
meas tran t_lock when v(lock)={vdd/2} rise=1
meas tran t_gate when v(gate)={vdd/2} rise=1
* 'gt', not '>', which the control language reads as a redirection
let bandv = (v(b0) gt 0.9) + 2*(v(b1) gt 0.9) + 4*(v(b2) gt 0.9) + 8*(v(b3) gt 0.9)
let mv = (v(md0) gt 0.9) + 2*(v(md1) gt 0.9) + 4*(v(md2) gt 0.9) + 8*(v(md3) gt 0.9)
let status = (v(prdata0) gt 0.9) + 2*(v(prdata1) gt 0.9) + 4*(v(prdata2) gt 0.9)
+ + 8*(v(prdata3) gt 0.9) + 16*(v(prdata4) gt 0.9) + 32*(v(prdata5) gt 0.9)
+ + 64*(v(prdata6) gt 0.9) + 128*(v(prdata7) gt 0.9)
meas tran band_end find bandv at=8.4u
meas tran m_end find mv at=8.4u
meas tran fail_end find v(fail) at=8.4u
meas tran lor_end find v(lor) at=8.4u
meas tran status_read find status at=8.56u
set wr_singlescale
set wr_vecnames
wrdata cosim_demo.txt bandv v(lock) v(gate) v(osc_stby_n) v(preset) v(int_en)
.endc
.end
