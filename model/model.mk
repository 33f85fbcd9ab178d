# ============================================================================
# model.mk  Verilog-A model of tally and its long records
# ============================================================================

MODEL_OSDI    := build/model/tally.osdi
MODEL_HISTORY := build/model/history
PYTHON        ?= python3

.PHONY: model model-history

# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/tally.va
	mkdir -p $(dir $@)
	openvaf model/tally.va -o $@

# ----------------------------------------------------------------------------
# Long records, outside CI
# ----------------------------------------------------------------------------
# Untrimmed, then at code 18, two trim steps (0.8 meV) above it
model-history: $(MODEL_OSDI)
	$(PYTHON) -m measure.model_history $(MODEL_HISTORY) --trim 16 --trim 18
