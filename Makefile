# ==============================================================================
# Makefile  build, main job and tests of mobilitysense
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl demo test unit signoff pending blocks clean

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

# block benches at the three corners, outside CI
BLOCK_BENCHES := refs_dc osc_bank osc_relax osc_shift osc_kick

blocks:
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim benches/blocks.toml osc --corner $$corner --at vdd=1.62,1.8,1.98 || exit 1; \
	  for bench in $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
