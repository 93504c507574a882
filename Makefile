SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test tcltest signoff stimulus sim corners clean

all: cosim

include mk/cosim.mk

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
signoff: cosim
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: tcltest stimulus signoff

# RAMP AT TT
sim: cosim
	$(SIGNOFF) sim signoff/nectime.toml ramp --corner tt
	@cat build/signoff/nectime.sim.ramp/spec/ramp/tt/post.log

# CORNER TABLE
corners: cosim
	tclsh doc/corners.tcl > doc/corners.md

clean:
	rm -rf build
