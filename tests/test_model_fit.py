# ============================================================================
# test_model_fit.py  Arrhenius fits and window arithmetic of the model bench
# ============================================================================
import math

import numpy as np
import pytest

from arrhenius_law import DEA, ELEAK, GAIN, ILEAK, floor, inverse_kt, signal
from measure import model_fit
from measure.waveform import MeasureError


# ----------------------------------------------------------------------------
# Core fit
# ----------------------------------------------------------------------------
def test_leakage_law_recovered():
    temperatures = (50, 70)
    ileak, eleak = model_fit.fit_leakage(temperatures,
                                         [floor(t, ILEAK, ELEAK) for t in temperatures])
    assert ileak == pytest.approx(ILEAK, rel=1e-9)
    assert eleak == pytest.approx(ELEAK, rel=1e-9)
    assert model_fit.leakage(25, ileak, eleak) == pytest.approx(floor(25, ILEAK, ELEAK), rel=1e-9)


def test_core_fit_recovers_slope_gain_and_floor():
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) + floor(t, ILEAK, ELEAK) for t in temperatures]
    dea, gain, residual = model_fit.fit_core(temperatures, currents, ILEAK, ELEAK)
    assert dea == pytest.approx(DEA, rel=1e-9)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert residual < 1e-9
    for celsius, current in zip(temperatures, currents):
        assert model_fit.core_current(celsius, dea, gain, ILEAK, ELEAK) == pytest.approx(current)


def test_core_fit_sees_the_floor():
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) + floor(t, ILEAK, ELEAK) for t in temperatures]
    dea, _, _ = model_fit.fit_core(temperatures, currents, 0, ELEAK)
    assert abs(dea - DEA) > 0.003


@pytest.mark.parametrize("part", [0.0, 0.5, 1.0])
def test_floor_is_kept_as_far_as_the_currents_show_it(part):
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) + part * floor(t, ILEAK, ELEAK) for t in temperatures]
    scale, dea, gain, residual = model_fit.fit_core_and_floor(temperatures, currents, ILEAK, ELEAK)
    assert scale == pytest.approx(part, abs=1e-9)
    assert dea == pytest.approx(DEA, rel=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert residual < 1e-6


def test_floor_that_bends_the_line_is_dropped():
    # Currents that bend the other way from an added floor keep none of it
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) - floor(t, ILEAK, ELEAK) for t in temperatures]
    scale, _, _, _ = model_fit.fit_core_and_floor(temperatures, currents, ILEAK, ELEAK)
    assert scale == 0.0


def test_core_fit_is_not_swapped_in_temperature():
    temperatures = (70, 50, 25, 0)
    currents = [signal(t, DEA, GAIN) for t in temperatures]
    dea, gain, _ = model_fit.fit_core(temperatures, currents, 0, ELEAK)
    assert dea == pytest.approx(DEA, rel=1e-9)
    assert gain == pytest.approx(GAIN, rel=1e-9)


@pytest.mark.parametrize("currents", [
    [1e-10, 2e-10, -3e-10, 5e-10],
    [1e-10, 2e-10, float("nan"), 5e-10],
    [1e-10, 2e-10, 3e-10, 1e-11],
])
def test_core_fit_rejects_currents_under_the_floor(currents):
    with pytest.raises(MeasureError):
        model_fit.fit_core((0, 25, 50, 70), currents, 2e-11, 0.0)


@pytest.mark.parametrize("floors", [[0.0, 1e-12], [1e-12], [-1e-12, 1e-12]])
def test_leakage_fit_rejects_bad_floors(floors):
    with pytest.raises(MeasureError):
        model_fit.fit_leakage((50, 70)[:len(floors)], floors)


# ----------------------------------------------------------------------------
# Ring constant and count ratio
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_oscillator_constant_and_worst_spread(order):
    currents = (100e-12, 5e-9, 7.5e-9)[::order]
    constants = (2.8e11, 2.8e11, 2.9e11)[::order]
    periods = [1 / (k * i) for k, i in zip(constants, currents)]
    mean, spread = model_fit.oscillator_constant(currents, periods)
    assert mean == pytest.approx(np.mean(constants))
    assert spread == pytest.approx((2.9e11 / np.mean(constants) - 1) * 100)


@pytest.mark.parametrize("celsius, expected", [(0, 2.80e11), (70, 2.87e11), (40, 2.84e11),
                                               (10, 2.81e11)])
def test_oscillator_constant_between_its_two_temperatures(celsius, expected):
    assert model_fit.oscillator_constant_at(celsius, {0: 2.80e11, 70: 2.87e11}) == pytest.approx(
        expected)
    assert model_fit.oscillator_constant_at(70 - celsius, {0: 2.87e11, 70: 2.80e11}) == (
        pytest.approx(expected))


def test_window_current_adds_the_source_resistance():
    assert model_fit.window_current(0, 0.65, 0.79) == pytest.approx(5e-9 + 0.65 / 10e9)
    assert model_fit.window_current(70, 0.65, 0.79) == pytest.approx(5e-9 + 0.79 / 10e9)
    assert model_fit.window_current(35, 0.65, 0.79) == pytest.approx(5e-9 + 0.72 / 10e9)


def test_window_count_from_periods():
    # A signal ring 1.5 times faster than the window ring counts 96 in 64 cycles
    assert model_fit.window_count(64, 700e-6 / 1.5, 700e-6) == pytest.approx(96)
    assert model_fit.window_count(4096, 700e-6, 700e-6 / 2) == pytest.approx(2048)
    with pytest.raises(MeasureError):
        model_fit.window_count(64, 0.0, 700e-6)


def test_count_ratio_from_periods():
    # Counts 80 at 0 C and 200 at 70 C in 64-cycle windows
    cold = (700e-6 / 80 * 64, 700e-6)
    hot = (690e-6 / 200 * 64, 690e-6)
    assert model_fit.count_ratio(cold, hot) == pytest.approx(2.5)
    assert model_fit.count_ratio(hot, cold) == pytest.approx(0.4)


def test_ratio_error_in_both_orders():
    assert model_fit.ratio_error_pct(2.5, 2.4) == pytest.approx(100 / 24)
    assert model_fit.ratio_error_pct(2.4, 2.5) == pytest.approx(4.0)


def test_count_error_keeps_its_sign():
    assert model_fit.count_error_pct(102, 100) == pytest.approx(2.0)
    assert model_fit.count_error_pct(100, 102) == pytest.approx(-100 * 2 / 102)
    with pytest.raises(MeasureError):
        model_fit.count_error_pct(100, -1)


def test_frequency_error_keeps_its_sign():
    assert model_fit.frequency_error_pct(10100.0, 10000.0) == pytest.approx(1.0)
    assert model_fit.frequency_error_pct(10000.0, 10100.0) == pytest.approx(-100 / 101)
    with pytest.raises(MeasureError):
        model_fit.frequency_error_pct(10000.0, 0.0)


@pytest.mark.parametrize("errors", [(0.3, -1.2), (-1.2, 0.3)])
def test_worst_error_in_both_orders(errors):
    assert model_fit.worst_pct(errors) == pytest.approx(1.2)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        model_fit.worst_pct([])


# ----------------------------------------------------------------------------
# Window arithmetic
# ----------------------------------------------------------------------------
def test_terms_take_the_shift_of_the_window():
    assert model_fit.term(81, 1, 4096) == 81
    assert model_fit.term(81, 4, 4096) == 81 ** 4
    assert model_fit.term(3, 4, 64) == 81 << 18
    assert model_fit.term(5, 2, 1024) == 25 << 2
    assert model_fit.term(5, 1, 64) == 5


@pytest.mark.parametrize("count, window", [(3, 100), (-1, 64), (2.5, 64), (3, 8192)])
def test_terms_reject_bad_input(count, window):
    with pytest.raises(MeasureError):
        model_fit.term(count, 4, window)


def test_power_dea_on_known_counts():
    # Four times the count is 256 times the term at power 4
    expected = 1000 * math.log(256) / (inverse_kt(0) - inverse_kt(70))
    assert model_fit.power_dea_mev((0, 70), (100, 400), 4, 4096) == pytest.approx(expected)
    assert model_fit.power_dea_mev((70, 0), (400, 100), 4, 4096) == pytest.approx(expected)
    assert model_fit.power_dea_mev((0, 70), (100, 400), 4, 64) == pytest.approx(expected)
    assert model_fit.power_dea_mev((0, 70), (100, 400), 1, 4096) == pytest.approx(expected / 4)
    assert model_fit.power_dea_mev((0, 70), (400, 100), 4, 4096) == pytest.approx(-expected)


def test_power_dea_rejects_zero_count():
    with pytest.raises(MeasureError):
        model_fit.power_dea_mev((0, 25, 50, 70), (0, 1, 3, 5), 4, 64)
