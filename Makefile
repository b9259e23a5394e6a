# ----------------------------------------------------------------------------
# Makefile  escmerge build, tests and sign-off
# ----------------------------------------------------------------------------

# Python packages live in a project venv, which every target below puts first on PATH.
VENV   := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test signoff array venv

all: cosim layout

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include mk/logic.mk
include mk/layout.mk

# ============================================================================
# Generated netlists
# ============================================================================

array: venv
	$(PYTHON) tools/gen_cap_array.py

# ============================================================================
# Tests and sign-off
# ============================================================================

test: venv cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

signoff: venv cosim layout
	signoff run signoff/escmerge.toml
