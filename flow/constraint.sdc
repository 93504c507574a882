current_design nectime_enc

set clk_period 10.0

# CLOCKS
# CLK is high while the comparator evaluates. TEND is the guard output of the delay
# line and follows each CLK rise by the channel's own delay, carried as source latency
# from its earliest to its latest (config.mk). The setup check from CLK into TEND is
# the same cycle's edge.
create_clock -name clk -period $clk_period -waveform {0.0 5.0} [get_ports clk]
create_clock -name tend -period $clk_period -waveform {0.0 5.0} [get_ports tend]
set_clock_latency -source -early $::env(TEND_EARLIEST) [get_clocks tend]
set_clock_latency -source -late $::env(TEND_LATEST) [get_clocks tend]
set_multicycle_path -setup 0 -from [get_clocks clk] -to [get_clocks tend]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# The capture latches' small output stages give Q and the captured DONE 20 to 80 % rises
# of up to 0.26 ns at ss_hot, and the detector's SIGN buffer 0.10 ns (the same run as
# clear_min below).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk tend rst_n}]
set_input_transition 0.26 [get_ports {q[*] done}]
set_input_transition 0.10 [get_ports sign]
set_load 0.010 [all_outputs]

# CAPTURE LATCHES
# The flow optimizes the decode with Q, the captured DONE and SIGN taken at TEND. Q and the
# captured DONE settle up to LATCH_LATE after it (config.mk), because the capture path from
# DONE is longer than the line's guard after tap 16, and flow/final.tcl times them there
# before it reports. With that arrival here the resizer, unable to close the path, put buf_16
# input buffers on Q pins (20 fF on a latch output sized for 5 fF), and the decode from Q
# came out 26 to 104 ps slower over set-up margins of -1 to 0.3 ns. SIGN settles with the
# decision, before TEND in any cycle whose captured DONE sets. All three hold until the
# comparator and the latches clear after the CLK fall, SIGN first, 0.64 ns after it at
# ff_cold (a copy of the latency deck with SIGN saved, extracted core, tree of commit
# 09ed383), taken as 0.5 ns.
set clear_min 0.5
set analog_inputs [get_ports {q[*] done sign}]
set_input_delay -clock tend -max 0.0 $analog_inputs
set_input_delay -clock clk -clock_fall -min $clear_min -add_delay $analog_inputs

# RESET
# rst_n must be released from a flop on CLK within 0.8 ns of its rise, so that
# recovery holds at the earliest TEND (1.4 ns). At 1.0 ns it failed by 0.02 ns.
set_input_delay -clock clk -max 0.8 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# CODE AND VALID
# The consumer is a flip-flop on the CLK fall. sg13g2_dfrbp_1 needs 0.19 ns of set-up
# with sharp edges at the slow corner and at most 0.16 ns of hold at the fast one.
set_output_delay -clock clk -clock_fall -max 0.2 [all_outputs]
set_output_delay -clock clk -clock_fall -min -0.16 [all_outputs]
