# DRAWN BLOCKS
LAYOUT_DIR    := build/layout
LAYOUT_BLOCKS := nectime_done nectime_comp nectime_dline
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout rules layout-png

layout: $(LAYOUT_BLOCKS:%=$(LAYOUT_DIR)/%.gds)

# Magic exits 0 after a script error, so the GDS is removed first and must exist after the run.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/lib.tcl cells/%.spice mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../$< $(CURDIR)/$(LAYOUT_DIR) \
	  > $*.log 2>&1 < /dev/null
	@test -f $@ || { tail -20 $(LAYOUT_DIR)/$*.log; echo "layout: $* was not written" >&2; exit 1; }
	@grep -h "^$*:" $(LAYOUT_DIR)/$*.log

# Own rule script (LU.b and wide-metal spacing) on every drawn block
rules: layout
	@for block in $(LAYOUT_BLOCKS); do \
	  tclsh layout/rules.tcl $(LAYOUT_DIR)/$$block.gds || exit 1; \
	done

# LAYOUT PICTURES FOR THE DOCUMENTS
layout-png: layout
	@for block in $(LAYOUT_BLOCKS); do \
	  $(PYTHON_EXE) doc/layout_png.py $(LAYOUT_DIR)/$$block.gds doc/$${block}_layout.png || exit 1; \
	done
