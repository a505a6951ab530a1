# ============================================================================
# cosim.mk
# Verilator library of the counter for d_cosim
# ============================================================================

COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/cadiq_counter.sv rtl/cadiq_counter_cosim.sv
COSIM_LIBRARY := $(COSIM_DIR)/cadiq_counter_cosim.so
COSIM_INCLUDE := $(COSIM_DIR)/cadiq_counter_xspice.inc
COSIM_SHIM    := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

.PHONY: cosim
cosim: $(COSIM_LIBRARY) $(COSIM_INCLUDE)

# The stock shim sets input bits with (1 << n) on an int, so bits 31 to 42 of
# pins_in land on the wrong bits. A corrected copy is placed in src/ under the
# build folder, which vlnggen finds first because "." leads ngspice's
# sourcepath. vlnggen names its library after the first .v argument and so
# writes ".so" for these .sv sources, which is then renamed.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp -r $(COSIM_SHIM) $(COSIM_DIR)/src
	sed -i 's/(1 << /(1ULL << /g' $(COSIM_DIR)/src/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_DIR)/src/verilator_shim.cpp
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cadiq_counter_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# Deck-ready copy of the subcircuit with $ROOT filled in
$(COSIM_INCLUDE): benches/cadiq_counter_xspice.inc $(COSIM_LIBRARY)
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@
