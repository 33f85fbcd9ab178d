# ============================================================================
# test_model.py  model bench entry, its decks and inputs
# ============================================================================
import os
import subprocess
import sys

import pytest

from measure import model, model_blocks, model_transistor
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Decks of the bench
# ----------------------------------------------------------------------------
def control_temperatures(text):
    """Temperature of each analysis as the control lines set it; None after a reset."""
    celsius = None
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line == "reset":
            celsius = None
        elif line.startswith("option temp = "):
            celsius = float(line.split("=")[1])
        elif line == "op" or line.startswith("tran "):
            found.append(celsius)
    return found


def every_deck():
    yield model_blocks.block_deck("header.spice", "cells.spice", 1.8)
    yield model_blocks.floor_deck("header.spice", "cells.spice", 1.8)
    for celsius in model_transistor.RING_CURRENTS:
        yield model_transistor.ring_deck("header.spice", "cells.spice", 1.8, celsius)
    yield model_transistor.window_deck("header.spice", "cells.spice", 1.8)
    for setting, temperatures in model_transistor.SIGNAL_RUNS:
        yield model_transistor.signal_deck("header.spice", "cells.spice", 1.8, setting,
                                           temperatures, [1e-9] * len(temperatures))
    yield model_transistor.signal_deck("header.spice", "cells.spice", 1.8,
                                       model_transistor.CHECK_SETTING_MEV,
                                       model_transistor.CHECK_TEMPERATURES_C, [1e-9] * 3, 2.8)
    yield model_transistor.window_deck("header.spice", "cells.spice", 1.8,
                                       model_transistor.CHECK_TEMPERATURES_C, 2.8)
    yield model_transistor.check_ring_deck("header.spice", "cells.spice", 1.8)


@pytest.mark.parametrize("deck", list(every_deck()), ids=lambda deck: deck.text.split(":")[0])
def test_every_reset_is_followed_by_its_temperature(deck):
    found = control_temperatures(deck.text)
    assert None not in found
    assert found == list(deck.temperatures)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_count_figures_keep_each_case_and_the_worst(order):
    cases = [("cold", 102.0, 100.0), ("hot", 297.0, 300.0)][::order]
    figures = model.count_figures("count", cases)
    assert figures["count_cold_error_pct"] == pytest.approx(2.0)
    assert figures["count_hot_error_pct"] == pytest.approx(-1.0)
    assert figures["count_hot_model"] == 297.0
    assert figures["count_hot_transistor"] == 300.0
    assert figures["count_error_pct"] == pytest.approx(2.0)


def test_count_figures_without_a_case_fail():
    with pytest.raises(MeasureError):
        model.count_figures("count", [])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("environment", [
    {},
    {"SIGNOFF_HEADER": "missing.spice", "SIGNOFF_NETLIST": "missing.spice", "SIGNOFF_VDD": "1.8"},
    {"SIGNOFF_VDD": "garbled"},
])
def test_bench_without_its_inputs_fails(tmp_path, environment):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(header), **environment})
    result = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
