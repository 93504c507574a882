# COSIM LIBRARY
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/nectime_cosim.so
COSIM_SOURCES := rtl/nectime_enc.sv rtl/nectime_cosim.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source only (here ".so") and quits with status 0
# when Verilator fails, so it runs in a scratch folder and the library must exist after it.
$(COSIM_LIB): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)/work $@
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice vlnggen -- --build-jobs 1 -Wall --top-module nectime_cosim \
	  $(addprefix ../../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/work/.so || { cat $(COSIM_DIR)/work/vlnggen.log; echo "cosim: no library built" >&2; exit 1; }
	mv $(COSIM_DIR)/work/.so $@
