source /opt/signoff/sdc.tcl

# clocks
# FB and MON are timed at 1.3 times the ring's fastest top band: band 15 at VREF runs
# 1813.3 MHz at ff and -40 C on the extracted oscillator (osc_tune at ff), against 1551.3 MHz
# at tt. 2357 MHz gives FB at N = 12 a period of 5.09 ns, rounded down to 5.0 ns so that its edges
# fall on the reference's, and MON 6.79 ns.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb_clk  -period 5.0  [get_ports fb_clk]
create_clock -name mon_clk -period 6.79 [get_ports mon_clk]
create_clock -name pclk    -period 40.0 [get_ports pclk]

# upl and dnl clock only their own toggles, at most once per reference cycle
create_clock -name upl -period 20.0 [get_ports upl]
create_clock -name dnl -period 20.0 [get_ports dnl]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set register_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set analog_inputs   [get_ports {rst_n stby_n bias_ok above below up dn}]
set ref_outputs     [get_ports {bias_en fast preset osc_stby_n div_rst_n band* m_div* win_en gate}]
set fb_outputs      [get_ports {prop_en int_en lock lor}]
set pclk_outputs    [get_ports {prdata* fail mon_en}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set ref_outside  [at_mean_arrival ref_clk]
set fb_outside   [at_mean_arrival fb_clk]
set pclk_outside [at_mean_arrival pclk]

set_input_delay  {*}$pclk_outside -max 10.0 $register_inputs
set_input_delay  {*}$pclk_outside -min 1.0  $register_inputs
set_input_delay  {*}$ref_outside  -max 2.0  $analog_inputs
set_input_delay  {*}$ref_outside  -min 0.5  $analog_inputs

# The pump enables and the status pins mix REF, PCLK and FB terms, and no clock takes them
# in, so they are timed against FB, the fastest clock that launches them.
set_output_delay {*}$ref_outside  -max 4.0  $ref_outputs
set_output_delay {*}$ref_outside  -min 0.0  $ref_outputs
set_output_delay {*}$fb_outside   -max 1.0  $fb_outputs
set_output_delay {*}$fb_outside   -min 0.0  $fb_outputs
set_output_delay {*}$pclk_outside -max 10.0 $pclk_outputs
set_output_delay {*}$pclk_outside -min 0.0  $pclk_outputs

# In lock the PFD acts on REF's next rise, half a reference period (10 ns) after FB's falling
# edge. prop_en follows the capture on that falling edge, so it gets until the second rising edge
# of the fastest FB (7.5 ns), and the sequencer, standby and reset, which change it on REF's
# edges or with no clock at all, get the half reference period.
set_multicycle_path 2 -setup -fall_from [get_clocks fb_clk] -to [get_ports prop_en]
set_multicycle_path 1 -hold  -fall_from [get_clocks fb_clk] -to [get_ports prop_en]
set_max_delay 10.0 -from [get_clocks ref_clk] -to [get_ports prop_en]

# crossings
# Every clock is asynchronous to the others. Paths from the other clocks into the first stage
# of a two-stage or reset synchroniser are bounded with no clock latency: a Gray count to 4 ns,
# under one period of the fastest clock so that it is never read two codes apart, and a single
# bit to one period of the clock that takes it in.
proc first_stage {clock bound pattern pin} {
    set cells [get_cells $pattern]
    if {![llength $cells]} { error "no register matches $pattern" }
    set others [list]
    foreach other [all_clocks] {
        if {[get_name $other] ne $clock} { lappend others $other }
    }
    if {$bound eq "period"} { set bound [get_property [get_clocks $clock] period] }
    set pins [get_pins -of_objects $cells -filter "name == $pin"]
    set_max_delay $bound -ignore_clock_latency -from $others -to $pins
    set_false_path -hold -from $others -to $pins
}

first_stage ref_clk 4.0    u_fb_count.u_sync.meta*         D
first_stage ref_clk 4.0    u_monitor.u_count.u_sync.meta*  D
first_stage fb_clk  4.0    u_refloss.capture*              D
first_stage ref_clk period u_sync_bits.meta*               D
first_stage ref_clk period u_sync_cfg.meta*                D
first_stage ref_clk period u_wide.u_sync.meta*             D
first_stage ref_clk period u_monitor.u_request.meta*       D
first_stage mon_clk period u_monitor.u_beat.meta*          D
first_stage pclk    period u_regs.u_sync.meta*             D

first_stage ref_clk period u_rst_ref.*                     RESET_B
first_stage fb_clk  period u_rst_fb.*                      RESET_B
first_stage pclk    period u_regs.u_rst.*                  RESET_B
first_stage mon_clk period u_monitor.u_rst_mon.*           RESET_B
first_stage fb_clk  period u_refloss.u_run.*               RESET_B
first_stage fb_clk  period u_refloss.u_arm.*               RESET_B
