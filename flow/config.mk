export DESIGN_NAME     = nectime_enc
export DESIGN_NICKNAME = nectime_enc
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/nectime_enc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# TEND AFTER THE CLK RISE (ns)
# Earliest: 1.46 ns at ff_cold (T_TEND of the model bench in model/parameters.txt, CI run
# of commit ce292db, extracted line), taken as 1.4 ns. Latest: the 3.5 ns that the timing
# budget allows at the slow corners. constraint.sdc and final.tcl read both.
export TEND_EARLIEST = 1.4
export TEND_LATEST   = 3.5

# LATCH OUTPUTS AFTER TEND (ns)
# A decision just before TEND sets the captured DONE up to 0.327 ns after it, at ss_hot with
# V_REF 0.5 and 0.6 V (latency_band bench, clean-clone CI run of commit 36a0e68), and the Q
# latches of a captured decision set before their captured DONE. Taken as 0.33 ns on both.
# A latch whose tap was caught in mid-edge can settle later still; that race is not a path,
# and the datasheet gives its MTBF. final.tcl reads it.
export LATCH_LATE = 0.33

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die: the decode is too small for a core that fits the platform's TopMetal
# straps (75.6 um pitch) at any sensible utilisation.
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.6

# PORT BUFFERS
# Inputs only. Each capture latch output then drives one buffer, as the latch was sized
# for, while an output buffer would cost 0.17 ns of the 1.2 ns from TEND at slow.
export BUFFER_PORTS_ARGS = -inputs
export MAKE_TRACKS      = $(PROJECT_DIR)/flow/make_tracks.tcl

# CLOCK TREE
# The library's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# FILL WITHOUT DECAPS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/final.tcl
