# drawn blocks, from their schematics; the GDS stays under build/ and is never committed

LAYOUT_DIR := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: layout layout-png
layout: $(LAYOUT_DIR)/wincyc_core.gds $(LAYOUT_DIR)/wincyc_amp.gds

$(LAYOUT_DIR)/wincyc_core.gds: layout/draw.py design/core.spice
	$(LAYOUT_PYTHON) layout/draw.py --out $(LAYOUT_DIR) --cells wincyc_core

$(LAYOUT_DIR)/wincyc_amp.gds: layout/draw.py design/amp.spice
	$(LAYOUT_PYTHON) layout/draw.py --out $(LAYOUT_DIR) --cells wincyc_amp

# pictures for the documents, committed
layout-png: doc/layout_core.png doc/layout_amp.png

doc/layout_core.png: $(LAYOUT_DIR)/wincyc_core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

doc/layout_amp.png: $(LAYOUT_DIR)/wincyc_amp.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@
