# ------------------------------------------------------------------------------------------
# Makefile: Cadiq build, sign-off and tests
# ------------------------------------------------------------------------------------------

CONFIG ?= signoff/cadiq.toml
PYTHON ?= python3

.PHONY: all signoff test sim clean
all: cosim

include rtl/cosim.mk

# =========================== sign-off =====================================================
signoff: all
	signoff run $(CONFIG)

# =========================== tests ========================================================
test: all
	$(PYTHON) -m pytest -q tests

# One bench at the typical corner while designing, e.g. make sim BENCH=osc
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner tt

clean:
	rm -rf build
