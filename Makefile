# ============================================================================
# Makefile  build, demo and test of the tally IP
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

# KLayout's Python module lives with the EDA tools' Python
PYTHON_EXE ?= /opt/eda/bin/python3

CROSSING_CONFIG  := crossings/tally.toml
CROSSING_CORNERS := ss_cold_lowrc ff_hot_lowv
CROSSING_BENCHES := arrhenius ring step startup chatter string iref_missing
CROSSING_CORES   ?= 3

.PHONY: all layout demo demo-circuit test unit signoff crossings plots clean

all: cosim layout model

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
layout: build/gds/tl_core.gds

build/gds/tl_core.gds: layout/tl_core.py
	$(PYTHON_EXE) layout/tl_core.py

-include build.mk
include model/model.mk

# ----------------------------------------------------------------------------
# Block runs at tt, fitted model and a short storage history
# ----------------------------------------------------------------------------
demo: model
	$(PYTHON) -m measure.demo

# ----------------------------------------------------------------------------
# Whole circuit at the typical corner
# ----------------------------------------------------------------------------
# Progress lines come from the run folder while signoff runs the bench
DEMO_CIRCUIT := build/demo-circuit

demo-circuit: all
	@signoff sim --out $(DEMO_CIRCUIT) signoff/tally.toml system --corner tt & pid=$$!; \
	$(PYTHON) -m measure.system --follow $(DEMO_CIRCUIT)/spec/system/tt $$pid; \
	wait $$pid

# ----------------------------------------------------------------------------
# Unit tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
test: unit signoff

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# ----------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
# Every bench runs even after one fails, so that a single pass records all
# figures. The target still fails if any run failed or missed a row.
crossings:
	@mkdir -p build/crossings; failed=; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$$corner.$$bench.log; \
	    echo "== signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner"; \
	    signoff sim -j $(CROSSING_CORES) --out build/crossings/$$corner.$$bench \
	      $(CROSSING_CONFIG) $$bench --corner $$corner > $$log 2>&1 \
	      || failed="$$failed $$corner.$$bench"; \
	    cat $$log; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# ----------------------------------------------------------------------------
# Datasheet curves from the last sign-off run
# ----------------------------------------------------------------------------
plots:
	$(PYTHON) doc/plots.py build/signoff/tally/spec

clean:
	rm -rf build
