# ==============================================================================
# Makefile  build, main job and tests of mobilitysense
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl demo test unit signoff pending logic flow blocks crossings mismatch-trim \
        model-records mismatch-corners plots clean

all: rtl

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include rtl/build.mk
include layout/build.mk

# ------------------------------------------------------------------------------
# Main job: the whole monitor at the typical corner
# ------------------------------------------------------------------------------

demo: setup rtl
	$(PYTHON) -m mobilitysense.demo

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup rtl layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# block benches at the four corners, outside CI (all but osc on the schematic)
BLOCK_BENCHES := refs_dc refs_p_dc osc_bank osc_relax osc_shift osc_kick
VTHP_BENCHES  := vthp_startup vthp_loop vthp_recovery vthp_dc

blocks:
	@for corner in tt ss_cold ff_hot fs_low; do \
	  $(SIGNOFF) sim benches/blocks.toml osc --corner $$corner --at vdd=1.62,1.8,1.98 || exit 1; \
	  for bench in $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner --schematic || exit 1; \
	  done; \
	  for bench in $(VTHP_BENCHES); do \
	    $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner --schematic --at temp=0,70 || exit 1; \
	  done; \
	done

# logic testbenches and flow by hand, into build/logic and build/flow
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) -m benches.logic_bench

flow:
	$(PYTHON) -m benches.flow_bench

# datasheet curves from the last sign-off run and the model records
plots:
	$(PYTHON) doc/plots.py build/signoff/mobilitysense

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Crossings of the ranges and the trim bench under mismatch, outside CI
# ------------------------------------------------------------------------------
# Each job is corner:temperatures:bench. Results go to build/crossings/ and are
# recorded by hand in doc/crossings.md. refs_dc probes devices inside bias_core,
# so it runs on the schematic.

CROSSING_POINTS := ss_hv:0 ff_lv:70 sf_lv:0,70 fs_lv:0,70 ff_rc_high:70 ss_rc_low:0
CROSSING_BENCHES := osc $(BLOCK_BENCHES) trim
SUPPLY_EVENTS := tt:0,70 ss_cold:0,70 ff_hot:0,70
CROSSING_JOBS := $(foreach point,$(CROSSING_POINTS),$(foreach bench,$(CROSSING_BENCHES),$(point):$(bench))) \
                 $(foreach point,$(SUPPLY_EVENTS),$(point):startup_slow $(point):startup_dip)
JOBS ?= 4

crossings: rtl layout
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_JOBS) | xargs -P $(JOBS) -n 1 sh -c \
	  'set -- $$(echo "$$0" | tr ":" " "); \
	   $(SIGNOFF) sim benches/blocks.toml $$3 --corner $$1 --at temp=$$2 --out build/crossings/$$1_$$3 -j 2 \
	     $$(test $$3 = refs_dc && echo --schematic) \
	     > build/crossings/$$1_$$3.log 2>&1; echo "$$1 $$3: exit $$?"'

mismatch-trim: rtl layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim signoff/mobilitysense.toml trim --corner tt --at temp=0,70 --samples 5 --out build/crossings/mismatch_trim \
	  -j 8 > build/crossings/mismatch_trim.log 2>&1; status=$$?; tail -5 build/crossings/mismatch_trim.log; exit $$status

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------
# Each record run simulates the blocks from 0 to 70 C at one corner and supply,
# and the model reads them in 1 C steps. benches/records.py writes the block
# figures to mobilitysense/records/ (read by the logic bench) and the tables to
# doc/records/. The mismatch spread uses the mismatch bench's 30 samples.

RECORD_CORNERS  := tt ss_cold ff_hot fs_low
RECORD_SUPPLIES := 1.62 1.8 1.98
RECORD_JOBS     := $(foreach corner,$(RECORD_CORNERS),$(foreach vdd,$(RECORD_SUPPLIES),$(corner):$(vdd)))

model-records: rtl layout
	@mkdir -p build/records
	@printf '%s\n' $(RECORD_JOBS) | xargs -P 3 -n 1 sh -c \
	  'set -- $$(echo "$$0" | tr ":" " "); \
	   $(SIGNOFF) sim benches/blocks.toml model_record --corner $$1 --at vdd=$$2 --out build/records/$$1_$$2 -j 1 \
	     > build/records/$$1_$$2.log 2>&1; echo "$$1 $$2: exit $$?"'
	$(PYTHON) -m benches.records build/records

mismatch-corners: rtl layout
	@mkdir -p build/records
	@for corner in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim signoff/mobilitysense.toml mismatch --corner $$corner --samples 30 --out build/records/mismatch_$$corner \
	    -j 8 > build/records/mismatch_$$corner.log 2>&1; echo "$$corner: exit $$?"; \
	done
	$(PYTHON) -m benches.records build/records
