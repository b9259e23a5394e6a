# ----------------------------------------------------------------------------
# Makefile  escmerge build, tests and sign-off
# ----------------------------------------------------------------------------

# Python packages live in a project venv, which every target below puts first on PATH.
VENV   := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test signoff array layout-rules crossings venv trim-plots trim-seeds

all: cosim layout

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk

# ============================================================================
# Generated netlists
# ============================================================================

array: venv
	$(PYTHON) tools/gen_cap_array.py

# ============================================================================
# Layout rules the project measures itself
# ============================================================================

ARRAY_GDS ?= build/gds/cap_array.gds

layout-rules: venv
	$(PYTHON) tools/check_layout_rules.py $(ARRAY_GDS) cap_array

# ============================================================================
# Tests and sign-off
# ============================================================================

test: venv cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

signoff: venv cosim layout
	signoff run signoff/escmerge.toml

# ============================================================================
# Corner crossings, outside sign-off
# ============================================================================

# Each block's shortest testbench at the corners that the locked limits leave
# out. The log is kept beside the run folder, which signoff empties first.
CROSSING_CORNERS ?= ff_hot_low,ff_cold_high,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
CROSSING_BENCHES ?= hold noise offset settle startup convert sfdr
CROSSING_JOBS    ?= 4

crossings: venv cosim layout
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  -j $(CROSSING_JOBS) --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# ============================================================================
# Datasheet curves
# ============================================================================

# From one trim run of a sign-off run; the title names that run on the plots.
TRIM_RUN   ?= build/signoff/escmerge/spec/trim/slow_cold_sample_1
TRIM_TITLE ?= model, $(notdir $(TRIM_RUN))

trim-plots: venv
	$(PYTHON) tools/plot_trim.py $(TRIM_RUN) --title "$(TRIM_TITLE)"

# ============================================================================
# Trim over many seeds, outside sign-off
# ============================================================================

# The trim testbench at 40 mismatch seeds at both trim corners, with a table of
# every sample. The table, the log and the run folder stay in build.
TRIM_SEEDS      ?= 40
TRIM_SEEDS_JOBS ?= 4
TRIM_SEEDS_RUN  ?= build/trim_seeds

trim-seeds: venv cosim layout
	signoff sim signoff/escmerge.toml trim --samples $(TRIM_SEEDS) --corner slow_cold,slow_hot \
	  -j $(TRIM_SEEDS_JOBS) --out $(TRIM_SEEDS_RUN) > $(TRIM_SEEDS_RUN).log 2>&1; \
	  status=$$?; \
	  $(PYTHON) tools/trim_seeds.py $(TRIM_SEEDS_RUN) --samples $(TRIM_SEEDS) \
	    --corners slow_cold,slow_hot > $(TRIM_SEEDS_RUN).rst; \
	  table=$$?; cat $(TRIM_SEEDS_RUN).rst; \
	  test $$status -eq 0 -a $$table -eq 0
