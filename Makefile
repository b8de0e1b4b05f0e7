# ==============================================================================
# Makefile : build, simulate and sign off the mixer
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test test-own signoff clean

all: flow logic model build/layout/mixer_core.gds build/layout/mixer.gds

include flow/rules.mk
include rtl/rules.mk
include model/rules.mk
include layout/rules.mk
include crossings/rules.mk
include curves/rules.mk

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
# One calibrated gain run at the typical corner, printing the code and gain.

sim: all
	$(SIGNOFF) sim signoff/mixer.toml gain --corner tt --samples 0

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all test-own signoff

test-own: test-logic-rtl test-logic-gates test-logic-cosim
	@$(PYTHON) -c 'import pytest' 2> /dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
