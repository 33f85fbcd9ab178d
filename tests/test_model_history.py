# ============================================================================
# test_model_history.py  window counts and accumulator of the long records
# ============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import model_history
from measure.model_fit import COLD_C, HOT_C, I_REF, I_WIN
from measure.model_run import SIMULATOR_DEFAULT_C
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN_EV = 8.617333262e-5


def linear_phases(signal_rate, window_rate, stop, points=7):
    time = np.linspace(0, stop, points)
    return time, signal_rate * time, window_rate * time


# ----------------------------------------------------------------------------
# Window counts
# ----------------------------------------------------------------------------
def test_counts_of_steady_rates():
    # 2.3 signal cycles a window cycle gives 147.2 a 64-cycle window, so the
    # counts are 147 and 148 with 147.2 on average
    time, signal, window = linear_phases(2.3 * 1000, 1000, 10.0)
    ends, counts = model_history.window_counts(time, signal, window, 64)
    assert len(counts) == int(10000 // 64)
    assert set(counts.tolist()) == {147, 148}
    assert counts.sum() == math.floor(2.3 * 64 * len(counts))
    assert ends[0] == pytest.approx(0.064)
    assert np.all(np.diff(ends) == pytest.approx(0.064))


def test_counts_in_chunks_match_one_pass():
    time, signal, window = linear_phases(1.37 * 1000, 1000, 10.0)
    _, whole = model_history.window_counts(time, signal, window, 64)
    parts = [model_history.window_counts(time, signal, window, 64, first, 7)[1]
             for first in range(0, len(whole), 7)]
    assert np.array_equal(np.concatenate(parts), whole)


def test_counts_follow_the_signal_not_the_window():
    time, signal, window = linear_phases(1000, 2.3 * 1000, 10.0)
    _, counts = model_history.window_counts(time, signal, window, 64)
    assert set(counts.tolist()) == {27, 28}


# ----------------------------------------------------------------------------
# Accumulator
# ----------------------------------------------------------------------------
def test_accumulator_sums_shifted_terms():
    acc, saturated = model_history.accumulate({3: 2, 5: 1}, 4, 64)
    assert acc == (2 * 81 + 625) << 18
    assert not saturated
    acc, _ = model_history.accumulate({3: 2, 5: 1}, 1, 64)
    assert acc == 11


def test_accumulator_saturates():
    windows = (1 << 96) // (1000 ** 4) + 1
    acc, saturated = model_history.accumulate({1000: windows}, 4, 4096)
    assert acc == (1 << 96) - 1
    assert saturated
    acc, saturated = model_history.accumulate({1000: windows - 1}, 4, 4096)
    assert acc == (windows - 1) * 1000 ** 4
    assert not saturated


# ----------------------------------------------------------------------------
# Ideal integral
# ----------------------------------------------------------------------------
def test_ideal_integral_on_a_plateau():
    name, start, stop = model_history.spans()[1]
    celsius = model_history.RECORD.plateaus[1][0]
    current = I_REF * math.exp(-0.2 / (BOLTZMANN_EV * (celsius + 273.15)))
    count = 4096 * current / I_WIN
    expected = (stop - start) * 1400.0 / 4096 * count ** 4
    assert model_history.ideal_integral(start, stop, 0.2, 4, 1400.0) == pytest.approx(
        expected, rel=1e-9)


def test_ideal_integral_over_a_ramp_lies_between_its_ends():
    points = model_history.temperature_points()
    start, stop = points[1][0], points[2][0]
    cold = model_history.ideal_integral(points[0][0], points[0][0] + (stop - start), 0.2, 2, 1400.0)
    hot = model_history.ideal_integral(points[2][0], points[2][0] + (stop - start), 0.2, 2, 1400.0)
    ramp = model_history.ideal_integral(start, stop, 0.2, 2, 1400.0)
    assert cold < ramp < hot


def test_history_holds_every_plateau_in_turn():
    points = model_history.temperature_points()
    levels = [celsius for _, celsius in points]
    assert levels == [5, 5, 25, 25, 40, 40]
    assert points[1][0] == 2 * model_history.DAY
    assert points[2][0] - points[1][0] == model_history.RAMP


def test_history_deck_follows_the_plateaus():
    ring = {"iref": I_REF, "iwin": I_WIN, "k_cold": 2.8e11, "k_hot": 2.8e11}
    cards = {100: {"dea": 0.1, "gain": 1.0, "ileak": 4e-12, "eleak": 0.95},
             200: {"dea": 0.2, "gain": 0.93, "ileak": 0.0, "eleak": 0.95}}
    deck = model_history.history_deck(cards, ring)
    assert "pwl(0 5 172800 5 176400 25 349200 25 352800 40 525600 40)" in deck.text
    assert "N200 temp signal_200 window_200 tally_200" in deck.text
    assert deck.temperatures == (SIMULATOR_DEFAULT_C,)


def test_short_history_keeps_one_day_plateaus():
    storage = model_history.Storage(((5, 1), (25, 1), (40, 1)), ((200, 4096),), (1, 4))
    names = [name for name, _, _ in model_history.spans(storage.plateaus)]
    assert names == ["5 C, 1 day", "25 C, 1 day", "40 C, 1 day", "whole history"]
    deck = model_history.history_deck({200: {"dea": 0.2, "gain": 0.93, "ileak": 0.0,
                                             "eleak": 0.95}},
                                      {"k_cold": 2.8e11, "k_hot": 2.8e11}, storage)
    assert "pwl(0 5 86400 5 90000 25 176400 25 180000 40 266400 40)" in deck.text
    assert "tally_100" not in deck.text


def test_history_without_its_normalising_plateau_fails():
    storage = model_history.Storage(((5, 1), (40, 1)), ((200, 4096),), (1,))
    time, signal, window = linear_phases(1000, 1000, 10.0)
    data = {"time": time, "signal200": signal, "window200": window}
    with pytest.raises(MeasureError, match="25 C"):
        model_history.records(data, {}, {"k_cold": 2.8e11, "k_hot": 2.8e11}, storage)


# ----------------------------------------------------------------------------
# Worst plateau
# ----------------------------------------------------------------------------
def summary_rows(errors, normalised):
    spans = ["5 C, 2 days", "25 C, 2 days", "40 C, 2 days", "whole history"]
    return [{"setting": 200, "window": 4096, "power": 4, "span": span, "error_pct": error,
             "normalised_pct": normal} for span, error, normal in zip(spans, errors, normalised)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_plateau_beside_the_whole_history(order):
    # The 5 C and 40 C plateaus err in opposite directions, so the whole history
    # reads less than either
    errors = [-8.3, -9.5, -10.1][::order] + [-9.96]
    normalised = [+1.29, 0.0, -0.69][::order] + [-0.53]
    summary = model_history.worst_plateaus(summary_rows(errors, normalised))
    assert len(summary) == 1
    entry = summary[0]
    assert entry["normalised_pct"] == -0.53
    assert entry["worst_normalised_pct"] == 1.29
    assert entry["worst_normalised_pct_span"] == ("5 C, 2 days" if order == 1 else "40 C, 2 days")
    assert entry["worst_error_pct"] == -10.1
    assert entry["error_pct"] == -9.96


def test_summary_headings_name_the_normalising_plateau():
    summary = model_history.worst_plateaus(summary_rows([1.0, 2.0, 3.0, 4.0],
                                                        [0.1, 0.0, 0.2, 0.3]))
    text = model_history.summary_text(summary)
    assert "Whole history normalised at 25 C %" in text
    assert "trim" not in text.lower()


def test_worst_plateau_needs_the_whole_history():
    rows = summary_rows([1.0, 2.0, 3.0, 4.0], [0.1, 0.0, 0.2, 0.3])[:3]
    with pytest.raises(MeasureError):
        model_history.worst_plateaus(rows)


def test_empty_span_fails():
    time, signal, window = linear_phases(1000, 1000, 10.0)
    data = {"time": time, "signal100": signal, "window100": window,
            "signal200": signal, "window200": window}
    ring = {"k_cold": 2.8e11, "k_hot": 2.8e11}
    with pytest.raises(MeasureError):
        model_history.records(data, {}, ring)


# ----------------------------------------------------------------------------
# String trim code
# ----------------------------------------------------------------------------
FITTED = {100: {"dea": 0.0996, "gain": 1.03, "ileak": 1e-12, "eleak": 0.95, "residual": 0.001},
          200: {"dea": 0.1992, "gain": 0.93, "ileak": 0.0, "eleak": 0.95, "residual": 0.002}}
CONSTANTS = {COLD_C: 2.80e11, HOT_C: 2.86e11}


@pytest.mark.parametrize("code", [16, 18])
def test_every_card_carries_the_trim_code(code):
    cards, ring = model_history.fitted_cards(FITTED, CONSTANTS, model_history.RECORD, code)
    deck = model_history.history_deck(cards, ring)
    lines = [line for line in deck.text.splitlines() if line.startswith(".model")]
    assert len(lines) == 2
    for line in lines:
        assert f" trim={code} trim_step=0.0004 " in line


def test_untrimmed_is_the_default_card():
    cards, _ = model_history.fitted_cards(FITTED, CONSTANTS, model_history.RECORD)
    assert {card["trim"] for card in cards.values()} == {16}


@pytest.mark.parametrize("code, text", [
    (16, "untrimmed, code 16"),
    (18, "string trim code 18 (+0.8 meV)"),
    (14, "string trim code 14 (-0.8 meV)"),
])
def test_record_names_its_code(code, text):
    assert model_history.code_text(code) == text
    assert str(code) in model_history.history_file(code)


def test_records_of_two_codes_keep_their_own_files():
    assert model_history.history_file(16) != model_history.history_file(18)


@pytest.mark.parametrize("text", ["32", "-1", "17.5", "1_8", "eighteen", ""])
def test_trim_code_out_of_range_fails(text):
    with pytest.raises(MeasureError, match="0 to 31"):
        model_history.parse_code(text)


def test_cards_out_of_range_fail():
    with pytest.raises(MeasureError):
        model_history.fitted_cards(FITTED, CONSTANTS, model_history.RECORD, 32)


def test_command_rejects_a_bad_code_before_any_run(tmp_path):
    folder = tmp_path / "history"
    result = subprocess.run([sys.executable, "-m", "measure.model_history", str(folder),
                             "--trim", "40"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "trim code 40" in result.stderr
    assert not folder.exists()


def test_command_rejects_a_later_bad_code_before_any_run(tmp_path):
    folder = tmp_path / "history"
    result = subprocess.run([sys.executable, "-m", "measure.model_history", str(folder),
                             "--trim", "16", "--trim", "x"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "trim code 'x'" in result.stderr
    assert not folder.exists()
