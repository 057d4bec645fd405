# ==============================================================================
# Makefile  build, main job and tests of mobilitysense
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl demo test unit signoff pending clean

all: rtl

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include rtl/build.mk

# ------------------------------------------------------------------------------
# Main job: the whole monitor at the typical corner
# ------------------------------------------------------------------------------

demo: setup rtl
	$(PYTHON) -m mobilitysense.demo

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
