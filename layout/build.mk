# ==============================================================================
# build.mk  drawn blocks and their pictures
# ==============================================================================

LAYOUT_CELLS   := bias_core mirror_bank relax_osc out_buffer
LAYOUT_GDS     := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PICTURE := $(LAYOUT_CELLS:%=doc/%_layout.png)
LAYOUT_RENDER  := layout/render.py
PYTHON         ?= python3

# Keep the including Makefile's default goal
layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

layout-png: $(LAYOUT_PICTURE)

build/gds/%.gds: layout/%.py layout/rows.py
	$(PYTHON) $< $@

doc/%_layout.png: build/gds/%.gds $(LAYOUT_RENDER)
	$(PYTHON) $(LAYOUT_RENDER) $< $@

.DEFAULT_GOAL := $(layout_saved_goal)
