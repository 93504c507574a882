current_design nectime_enc

set clk_period 10.0

# CLOCKS
# CLK is high while the comparator evaluates. TEND is the guard tap of the delay line
# and rises 2.0 ns (fast corner) to 4.7 ns (slow corner) after the CLK rise, in step
# with it. The waveform carries the earliest TEND, which binds the path from CLK into
# TEND. Paths from TEND back into CLK are held to the 5.3 ns after the latest TEND.
create_clock -name clk -period $clk_period -waveform {0.0 5.0} [get_ports clk]
create_clock -name tend -period $clk_period -waveform {2.0 7.0} [get_ports tend]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# FROZEN TAPS, DONE AND SIGN
# The capture latches set Q and DONE together, a strobe after the decision. For a
# decision up to tap 16 they have settled 0.2 ns before TEND (the guard taps less the
# latch's own delay), and they hold until the CLK fall clears the line, at least
# 0.3 ns after the latest TEND. A later decision races TEND, which the MTBF argument
# covers and no timing check can.
set analog_inputs [get_ports {q[*] done sign}]
set_input_delay -clock tend -max [expr {$clk_period - 0.2}] $analog_inputs
set_input_delay -clock tend -min 0.3 $analog_inputs

# RESET
# rst_n must be released from a flop on CLK within 1.0 ns of its rise, so that
# recovery holds at the earliest TEND.
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# CODE AND VALID
# The consumer is a flip-flop on the next CLK rise.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# CROSSINGS
# loaded and cleared cross between the two clocks by design. The path into loaded
# gets the 2.0 ns of the earliest TEND from the waveform, and every path from TEND
# into CLK the 5.3 ns left after the latest one.
set_max_delay 5.3 -from [get_clocks tend] -to [get_clocks clk]
