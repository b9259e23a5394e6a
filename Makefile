# ----------------------------------------------------------------------------
# Makefile  escmerge build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all test signoff array

all: cosim

include mk/logic.mk

# ============================================================================
# Generated netlists
# ============================================================================

array:
	$(PYTHON) tools/gen_cap_array.py

# ============================================================================
# Tests and sign-off
# ============================================================================

test: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

signoff: cosim
	signoff run signoff/escmerge.toml
