# ============================================================================
# Makefile  build, demo and test of the tally IP
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

.PHONY: all demo test unit signoff clean

all: cosim

-include build.mk

# ----------------------------------------------------------------------------
# Whole circuit at the typical corner
# ----------------------------------------------------------------------------
demo: all
	signoff sim signoff/tally.toml system --corner tt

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

clean:
	rm -rf build
