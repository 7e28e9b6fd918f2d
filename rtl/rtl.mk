# Logic build rules

RTL_SOURCES := rtl/pdsync.sv rtl/phasegen.sv rtl/sarlogic.sv rtl/dwa.sv rtl/intreset.sv \
               rtl/gopshare_logic.sv rtl/cosim_wrap.sv
COSIM_DIR ?= build/cosim
COSIM_LIB ?= $(COSIM_DIR)/cosim_wrap.so
NGSPICE_SHIM ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

.PHONY: cosim cosim-clean rtl-lint

cosim: $(COSIM_LIB)

# vlnggen takes the shim from the working directory before its own copy. The
# stock shim shifts an int by the bit index, which breaks output bits above 31,
# so a copy with 64-bit shifts is built instead. vlnggen names the library
# after a .v source and, given only .sv files, writes it as .so.
$(COSIM_LIB): $(RTL_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp -R $(NGSPICE_SHIM)/. $(COSIM_DIR)/
	sed -i 's/(1 << /(1ULL << /g' $(COSIM_DIR)/verilator_shim.cpp
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cosim_wrap $(abspath $(RTL_SOURCES))
	mv $(COSIM_DIR)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)

rtl-lint:
	verilator --lint-only -Wall --top-module cosim_wrap $(RTL_SOURCES)
