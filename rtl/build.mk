# ==============================================================================
# build.mk  conversion control images for Icarus and d_cosim
# ==============================================================================

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/mobilitysense_ctrl.sv
RTL_BENCH   := tests/rtl/tb_ctrl.sv
IVERILOG    ?= iverilog
VVP         ?= vvp

# Keep the including Makefile's default goal
rtl_saved_goal := $(.DEFAULT_GOAL)

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/mobilitysense_ctrl.vvp $(RTL_BUILD)/tb_ctrl.vvp

rtl-test: $(RTL_BUILD)/tb_ctrl.vvp
	$(VVP) -n $<

# d_cosim drives the first top-level module that it finds, so the image holds
# the controller alone.
$(RTL_BUILD)/mobilitysense_ctrl.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s mobilitysense_ctrl -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/tb_ctrl.vvp: $(RTL_SOURCES) $(RTL_BENCH) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_ctrl -o $@ $(RTL_SOURCES) $(RTL_BENCH)

$(RTL_BUILD):
	mkdir -p $@

.DEFAULT_GOAL := $(rtl_saved_goal)
