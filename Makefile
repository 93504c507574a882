SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test tcltest signoff stimulus offset-case sim corners crossings logic flow decode-table flow-png cell-ratio transfer model-parameters curves clean

all: cosim layout

include mk/cosim.mk
include mk/layout.mk

# MEASUREMENT TESTS
tcltest:
	tclsh tests/all.tcl

# STIMULUS
# The committed sources must equal what the generator writes now.
stimulus:
	tclsh benches/stimulus.tcl
	git diff --exit-code -- benches/stimulus

# SIGN-OFF
# Every configuration in signoff/, whole. Only SIGNOFF PASS is signed off.
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# OFFSET SEARCH AGAINST A KNOWN SOURCE
offset-case: cosim layout
	tclsh tests/offset_case.tcl

test: tcltest stimulus offset-case rules signoff

# RAMP AT TT
sim: cosim layout
	$(SIGNOFF) sim signoff/nectime.toml ramp --corner tt
	@cat build/signoff/nectime.sim.ramp/spec/ramp/tt/post.log

# ENCODER BENCH AND RESET TEST
logic:
	tclsh tb/run.tcl

# CORNER TABLE
corners: cosim layout
	tclsh doc/corners.tcl > doc/corners.md

# ENCODER THROUGH OPENROAD
flow:
	sh flow/run.sh

# SS_COLD MARGIN OF THE ENCODER CELLS
cell-ratio:
	tclsh benches/cell_ratio.tcl

# DECODE DELAYS FOR THE BAND BENCH
# From the last `make flow`, into meas/decode_delay.txt, which is committed.
FLOW_REPORT := build/flow/reports/ihp-sg13g2/nectime_enc/base/6_corners.rpt
decode-table:
	tclsh meas/flow.tcl table $(FLOW_REPORT) build/flow/cell_ratio.txt build/flow/source.txt meas/decode_delay.txt

flow-png:
	$(PYTHON_EXE) doc/layout_png.py build/flow/results/ihp-sg13g2/nectime_enc/base/6_final.gds doc/encoder_layout.png

# MODEL CODE TRANSFER
# -60 to +60 mV in 0.1 mV steps at each corner, 30 offset samples and noise, on the model
# with the parameters in model/parameters.txt. Outside CI.
transfer:
	tclsh benches/model/transfer.tcl
	gnuplot doc/transfer.gp

# The parameter table from the model bench at the four corners. RUN names the run in the table.
# A missed model_agreement still leaves every corner's parameters, so its status is ignored
# here, and the table's script fails on any corner without them.
model-parameters: cosim layout
	-$(SIGNOFF) sim signoff/nectime.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/model
	tclsh benches/model/parameters.tcl build/model/spec/model "$(RUN)"

# DATASHEET CURVES
# Decision time from the corner table's run (TRACK, build/corners by default) and tau and t_d
# from model/parameters.txt. LABEL names the track run in the plot.
TRACK ?= build/corners
curves:
	tclsh doc/curves.tcl $(TRACK) "$(LABEL)"

clean:
	rm -rf build

# CROSSINGS
# Once before the corners are called closed, outside CI.
crossings: cosim
	tclsh benches/crossings/run.tcl
