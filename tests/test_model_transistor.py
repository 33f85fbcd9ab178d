# ============================================================================
# test_model_transistor.py  transistor run decks and period readings
# ============================================================================
import numpy as np
import pytest

from measure import model_transistor
from measure.waveform import MeasureError


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------
def pulses(rises, widths, stop, vdd=1.8, edge=1e-6):
    """Piecewise-linear pulse train rising at the given times."""
    time = [0.0]
    level = [0.0]
    for rise, width in zip(rises, widths):
        time += [rise, rise + edge, rise + width, rise + width + edge]
        level += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    level.append(0.0)
    return np.array(time), np.array(level)


def test_period_of_known_wave():
    period = 700e-6
    # The first cycle is long, as after a kick, and the duty cycle wanders,
    # so only rising edges give the period
    rises = [100e-6, 100e-6 + 1.3 * period] + [100e-6 + (1.3 + n) * period for n in range(1, 5)]
    widths = [0.5 * period, 0.3 * period, 0.6 * period, 0.2 * period, 0.7 * period, 0.4 * period]
    time, level = pulses(rises, widths, rises[-1] + period)
    assert model_transistor.settled_period(time, level, 0.9, "test") == pytest.approx(
        period, rel=1e-9)


def test_period_needs_three_whole_cycles():
    period = 700e-6
    rises = [100e-6 + n * period for n in range(4)]
    time, level = pulses(rises, [period / 2] * 4, rises[-1] + period)
    with pytest.raises(MeasureError):
        model_transistor.settled_period(time, level, 0.9, "test")


def test_drifting_period_fails():
    rises = np.cumsum([100e-6] + [700e-6 * (1 + 0.001 * n) for n in range(6)])
    time, level = pulses(rises, [300e-6] * len(rises), rises[-1] + 800e-6)
    with pytest.raises(MeasureError, match="drifts"):
        model_transistor.settled_period(time, level, 0.9, "test")


def test_pin_mean_over_whole_periods():
    # The pin reads 0.7 V for 0.1 of each period and 0.6 V otherwise, so its
    # mean over whole periods is 0.61 V, whatever the start-up does
    period = 700e-6
    rises = [100e-6 + n * period for n in range(7)]
    time, level = pulses(rises, [period / 2] * 7, rises[-1] + period, edge=1e-9)
    fine = np.linspace(time[0], time[-1], 200001)
    pin = np.where(((fine - 100e-6) % period) < 0.1 * period, 0.7, 0.6)
    pin[fine < 100e-6 + period] = 1.8
    mean = model_transistor.settled_mean(fine, np.interp(fine, time, level), 0.9, pin)
    assert mean == pytest.approx(0.61, abs=1e-3)


def test_extra_edge_fails():
    period = 700e-6
    rises = sorted([100e-6 + n * period for n in range(6)] + [100e-6 + 2.6 * period])
    widths = [10e-6] * len(rises)
    time, level = pulses(rises, widths, rises[-1] + period)
    with pytest.raises(MeasureError, match="extra or missing edge"):
        model_transistor.settled_period(time, level, 0.9, "test")


def test_check_period_skips_the_ramp_edge():
    # A run of 2.8 periods: OUT rises with the supply ramp, falls a third of a
    # period in and then rises at 0.86 of one. The duty cycle is not a half.
    period = 94e-6
    rises = [0.0, 0.86 * period, 1.86 * period]
    widths = [0.33 * period, 0.47 * period, 0.47 * period]
    time, level = pulses(rises, widths, 2.8 * period, edge=1e-9)
    assert model_transistor.check_period(time, level, 0.9, "test") == pytest.approx(
        period, rel=1e-6)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_check_period_scales_with_the_wave(scale):
    period = 94e-6 * scale
    rises = [0.86 * period + n * period for n in range(3)]
    time, level = pulses(rises, [0.47 * period] * 3, 3.2 * period, edge=1e-9)
    assert model_transistor.check_period(time, level, 0.9, "test") == pytest.approx(
        period, rel=1e-6)


def test_check_period_needs_three_whole_periods():
    period = 94e-6
    rises = [0.86 * period + n * period for n in range(2)]
    time, level = pulses(rises, [0.47 * period] * 2, 2.2 * period, edge=1e-9)
    with pytest.raises(MeasureError, match="3 needed"):
        model_transistor.check_period(time, level, 0.9, "test")


def test_check_period_with_an_extra_edge_fails():
    period = 94e-6
    rises = sorted([0.86 * period + n * period for n in range(3)] + [1.5 * period])
    time, level = pulses(rises, [0.1 * period] * 4, 3.2 * period, edge=1e-9)
    with pytest.raises(MeasureError, match="extra or missing edge"):
        model_transistor.check_period(time, level, 0.9, "test")


def test_check_period_of_a_flat_line_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        model_transistor.check_period(time, np.full(11, 1.8), 0.9, "test")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_signal_deck_kicks_both_rings_and_strips_includes():
    deck = model_transistor.signal_deck("header.spice", "cells.spice", 1.8, 200, (25, 50),
                                        (2e-10, 4e-10))
    assert ".include dea_string.spice" not in deck.text
    assert ".subckt tally_analog" in deck.text
    assert "v(xana.xrsig.n1)=1.8" in deck.text
    assert "v(xana.xrwin.n1)=1.8" in deck.text
    assert "VSEL0  sel0_s 0      1.8" in deck.text
    assert "VSEL1  sel1_s 0      1.8" in deck.text
    assert "RIWIN  vdd    iwin   1k" in deck.text
    # The run at 200 pA lasts 5.5 periods of 2.1 pF x 1.8 V / 200 pA
    assert "tran 6.3e-05 0.10395 0 6.3e-05" in deck.text


def test_window_deck_has_the_bench_source_resistance():
    deck = model_transistor.window_deck("header.spice", "cells.spice", 1.8)
    assert "RIWIN  ibias   0     1e+10" in deck.text
    assert deck.temperatures == model_transistor.WINDOW_TEMPERATURES_C



def test_ring_deck_at_70_c_runs_at_70_c():
    deck = model_transistor.ring_deck("header.spice", "cells.spice", 1.62, 70)
    assert deck.text.count("option temp = 70\n") == 3
    assert deck.text.count("\ntran ") == 3
    assert deck.temperatures == (70, 70, 70)


def test_check_decks_run_at_points_outside_the_fit():
    check = model_transistor.CHECK_TEMPERATURES_C
    assert not set(check) & set(model_transistor.WINDOW_TEMPERATURES_C)
    window = model_transistor.window_deck("header.spice", "cells.spice", 1.8, check, 2.8)
    assert window.temperatures == check
    # 2.8 periods of 2.1 pF x 1.8 V / 5 nA
    assert "tran 2.52e-06 0.0021168 0 2.52e-06" in window.text
    ring = model_transistor.check_ring_deck("header.spice", "cells.spice", 1.8)
    celsius, current = model_transistor.CHECK_RING
    assert ring.temperatures == (celsius,)
    assert celsius not in model_transistor.RING_CURRENTS
    assert f"alterparam ibias = {current:g}" in ring.text
    assert "XREF   lim     vdd   0 reference_line" in ring.text


def test_check_runs_last_their_periods_from_k():
    # 2.8 periods of 1 / (2.8e11 Hz/A x 40 nA) at 40 C, K = 2.8e11 Hz/A at both ends
    constants = {0: 2.8e11, 70: 2.8e11}
    ring = model_transistor.check_ring_deck("header.spice", "cells.spice", 1.8, constants)
    assert "tran 2.97619e-07 0.00025 0 2.97619e-07" in ring.text
    # K of 2.7e11 at 0 C and 2.9e11 at 70 C is 2.74e11 at 14 C, and I_WIN is 5 nA
    window = model_transistor.window_deck("header.spice", "cells.spice", 1.8, (14,), 2.8,
                                          {0: 2.7e11, 70: 2.9e11})
    period = 1 / (2.74e11 * 5e-9)
    assert f"tran {period / 300:.6g} {2.8 * period:.6g} 0 {period / 300:.6g}" in window.text
    signal = model_transistor.signal_deck("header.spice", "cells.spice", 1.8, 100, (40,),
                                          (1e-9,), 2.8, constants)
    assert f"tran {1 / 2.8e2 / 300:.6g} {2.8 / 2.8e2:.6g}" in signal.text


def test_signal_deck_starts_the_core_near_its_operating_point():
    deck = model_transistor.signal_deck("header.spice", "cells.spice", 1.62, 200, (25,), (2e-10,))
    assert ".nodeset v(xana.xcore.g1)=0.395" in deck.text
    assert "v(xana.xcore.sl)=0.2345" in deck.text
    assert "v(xana.xcore.d1)=0.65" in deck.text


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_garbled_ring_file_fails(tmp_path):
    (tmp_path / model_transistor.ring_file(0, 0)).write_text("time out\n0 0\n1e-6 garbled\n")
    with pytest.raises(MeasureError):
        model_transistor.ring_constants(str(tmp_path), 1.8)


def test_missing_period_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_transistor.signal_periods(str(tmp_path), 1.8)
    with pytest.raises(MeasureError):
        model_transistor.window_periods(str(tmp_path), 1.8)


def test_window_file_without_its_pin_fails(tmp_path):
    for celsius in model_transistor.WINDOW_TEMPERATURES_C:
        (tmp_path / model_transistor.window_file(celsius)).write_text("time out\n0 0\n1e-6 1.8\n")
    with pytest.raises(MeasureError, match="missing pin"):
        model_transistor.window_periods(str(tmp_path), 1.8)


def test_missing_check_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_transistor.check_periods(str(tmp_path), 1.8)
