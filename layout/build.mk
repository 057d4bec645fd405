# ==============================================================================
# build.mk  drawn bias core and its picture
# ==============================================================================

LAYOUT_GDS     := build/gds/bias_core.gds
LAYOUT_SCRIPT  := layout/bias_core.py
LAYOUT_RENDER  := layout/render.py
LAYOUT_PICTURE := doc/bias_core_layout.png
PYTHON         ?= python3

# Keep the including Makefile's default goal
layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

layout-png: $(LAYOUT_PICTURE)

$(LAYOUT_GDS): $(LAYOUT_SCRIPT)
	$(PYTHON) $(LAYOUT_SCRIPT) $@

$(LAYOUT_PICTURE): $(LAYOUT_GDS) $(LAYOUT_RENDER)
	$(PYTHON) $(LAYOUT_RENDER) $(LAYOUT_GDS) $@

.DEFAULT_GOAL := $(layout_saved_goal)
