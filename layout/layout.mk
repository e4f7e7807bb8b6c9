# drawn blocks, from their schematics; the GDS stays under build/ and is never committed

LAYOUT_DIR := build/layout

# the kit and the Python that has klayout come from the environment, and a recipe stops without them
require = $(or $($(1)),$(error $(1) is not set: it must name $(2)))
LAYOUT_PYTHON ?= $(call require,PYTHON_EXE,the Python that has klayout)
LAYOUT_KIT = $(call require,PDK_ROOT,the folder that holds the ihp-sg13g2 kit)

.PHONY: layout layout-png
layout: $(LAYOUT_DIR)/wincyc_core.gds $(LAYOUT_DIR)/wincyc_amp.gds

$(LAYOUT_DIR)/wincyc_core.gds: layout/draw.py design/core.spice
	PDK_ROOT=$(LAYOUT_KIT) $(LAYOUT_PYTHON) layout/draw.py --out $(LAYOUT_DIR) --cells wincyc_core

$(LAYOUT_DIR)/wincyc_amp.gds: layout/draw.py design/amp.spice
	PDK_ROOT=$(LAYOUT_KIT) $(LAYOUT_PYTHON) layout/draw.py --out $(LAYOUT_DIR) --cells wincyc_amp

# pictures for the documents, committed
layout-png: doc/layout_core.png doc/layout_amp.png

doc/layout_core.png: $(LAYOUT_DIR)/wincyc_core.gds layout/plot.py
	PDK_ROOT=$(LAYOUT_KIT) $(LAYOUT_PYTHON) layout/plot.py $< $@

doc/layout_amp.png: $(LAYOUT_DIR)/wincyc_amp.gds layout/plot.py
	PDK_ROOT=$(LAYOUT_KIT) $(LAYOUT_PYTHON) layout/plot.py $< $@
