# ============================================================================
# build.mk  co-simulation build of tally_logic
# ============================================================================

COSIM_SOURCES := benches/cosim/tally_logic_cosim.v rtl/tally_logic.sv
COSIM_VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_WORK    := build/cosim

.PHONY: cosim
cosim: build/tally_logic_cosim.so

# vlnggen exits with status 0 even when Verilator fails, so the rule checks
# for the library itself and prints the log when it is missing.
build/tally_logic_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice -b $(COSIM_VLNGGEN) $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_WORK)/tally_logic_cosim.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	cp $(COSIM_WORK)/tally_logic_cosim.so $@
