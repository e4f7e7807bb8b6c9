.DEFAULT_GOAL := all

# sequencer for d_cosim

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/wincyc_seq_cosim.sv rtl/wincyc_seq.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/wincyc_seq_cosim.so

# vlnggen names its library after a .v source (a bare .so for .sv sources)
# and stops if an inputs.h is lying in its folder, so it runs in a fresh
# folder and the library is renamed. ngspice exits 0 even when the build
# fails, so the library's presence is the check.
$(COSIM_DIR)/wincyc_seq_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && ngspice vlnggen -- --top-module wincyc_seq_cosim \
		$(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/vlnggen.log; \
		echo "vlnggen built no library"; exit 1; }
	cp $(COSIM_DIR)/vlnggen/.so $@

# benches and checks

PYTHON ?= python3

include layout/layout.mk

.PHONY: all setup codes test signoff
all: cosim layout

# apt for the build tools, pip for the test runner
setup:
	if command -v apt-get >/dev/null; then apt-get update -qq && apt-get install -y -qq make patch >/dev/null; fi
	$(PYTHON) -m pip install -q pytest

codes: cosim layout
	signoff sim signoff/wincyc.toml codes --corner tt

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run signoff/wincyc.toml

# crossings of supply, temperature and passives outside CI; results go to doc/verification.rst
.PHONY: crossing
crossing: cosim layout
	$(PYTHON) scripts/crossing.py

# the datasheet's curves from the last whole run of signoff/wincyc.toml, committed as PNG
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet_plots.py build/signoff/wincyc doc
