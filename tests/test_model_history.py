# ============================================================================
# test_model_history.py  window counts and accumulator of the long records
# ============================================================================
import math

import numpy as np
import pytest

from measure import model, model_history
from measure.waveform import MeasureError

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
    celsius = model_history.PLATEAUS[1][0]
    current = model.I_REF * math.exp(-0.2 / (BOLTZMANN_EV * (celsius + 273.15)))
    count = 4096 * current / model.I_WIN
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
    ring = {"iref": model.I_REF, "iwin": model.I_WIN, "k_cold": 2.8e11, "k_hot": 2.8e11,
            "ileak": 4e-12, "eleak": 0.95}
    cards = {100: {"dea": 0.1, "gain": 1.0}, 200: {"dea": 0.2, "gain": 0.93}}
    deck = model_history.history_deck(cards, ring)
    assert "pwl(0 5 172800 5 176400 25 349200 25 352800 40 525600 40)" in deck
    assert "N200 temp signal_200 window_200 tally_200" in deck


def test_empty_span_fails():
    time, signal, window = linear_phases(1000, 1000, 10.0)
    data = {"time": time, "signal100": signal, "window100": window,
            "signal200": signal, "window200": window}
    ring = {"k_cold": 2.8e11, "k_hot": 2.8e11}
    with pytest.raises(MeasureError):
        model_history.records(data, {}, ring)
