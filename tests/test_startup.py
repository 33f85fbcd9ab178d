# ============================================================================
# test_startup.py  settling in windows after the supply ramp
# ============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure_cli import run_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
RAMP_END = 100e-6
FWIN_PERIOD = 20e-6
WINDOW = 64 * FWIN_PERIOD
T_STOP = 2.5 * WINDOW
I_FINAL = 200e-12
TAU = 100e-6


def square(time, period, start, edge=0.1e-6):
    """Rail-to-rail clock from start on, with linear edges."""
    phase = np.mod(time - start, period) / period
    level = np.clip(np.minimum(phase, 0.5 - phase + edge / period) * period / edge, 0, 1)
    return np.where(time >= start, VDD * level, 0.0)


def waveforms(time=None):
    if time is None:
        time = np.linspace(0, T_STOP, 64001)
    supply = VDD * np.clip(time / RAMP_END, 0, 1)
    signals = {
        "iout": I_FINAL * (1 - np.exp(-time / TAU)),
        "fsig": np.minimum(square(time, 700e-6, RAMP_END), supply),
        "fwin": np.minimum(square(time, FWIN_PERIOD, RAMP_END), supply),
    }
    return time, signals


def write(tmp_path, time, signals, settings=None):
    names = ["iout", "fsig", "fwin"]
    rows = [" time " + " ".join(names)]
    columns = np.column_stack([time] + [signals[name] for name in names])
    rows += [" ".join(f"{value:.10e}" for value in row) for row in columns]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    if settings is None:
        settings = f"t_ramp_end = {RAMP_END}\nvdd = {VDD}\n"
    (tmp_path / "startup.txt").write_text(settings)


def run(tmp_path):
    return run_measure("measure.startup", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_exponential_settling(tmp_path):
    # I_OUT is within 5% from TAU ln 20 on, counted from the start of the ramp
    write(tmp_path, *waveforms())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["fwin_hz"] == pytest.approx(1 / FWIN_PERIOD, rel=1e-4)
    assert figures["settle_windows"] == pytest.approx(TAU * math.log(20) / WINDOW, rel=2e-3)


def test_late_glitch_sets_the_time(tmp_path):
    time, signals = waveforms()
    glitch = (time > 1.5e-3) & (time < 1.6e-3)
    signals["iout"][glitch] *= 0.9
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_windows"] == pytest.approx(1.6e-3 / WINDOW, rel=1e-3)


def test_bias_kicks_are_averaged(tmp_path):
    # Kicks of +20% for 1 us every 150 us, as the ring's stage edges give the
    # bias diode, carry 1% of the current over one FWIN period.
    time, signals = waveforms(np.linspace(0, T_STOP, 320001))
    kicks = (time > 0.5e-3) & (np.mod(time, 150e-6) < 1e-6)
    signals["iout"][kicks] *= 1.2
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    # The final value carries the kicks' own mean, 0.2 / 150 of the current
    final = 1 + 0.2 / 150
    settle = TAU * math.log(1 / (1 - 0.95 * final))
    assert figures["settle_windows"] == pytest.approx(settle / WINDOW, rel=1e-3)


def test_long_dip_is_not_averaged_away(tmp_path):
    # A 20% dip lasting two FWIN periods still moves the mean out of the band,
    # until a quarter of the centred span overlaps it
    time, signals = waveforms()
    dip = (time > 2.0e-3) & (time < 2.0e-3 + 2 * FWIN_PERIOD)
    signals["iout"][dip] *= 0.8
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_windows"] == pytest.approx((2.0e-3 + 2.25 * FWIN_PERIOD) / WINDOW, rel=2e-3)


def test_window_from_last_periods(tmp_path):
    # FWIN runs at half speed for its first 12 cycles (0.48 ms)
    time, signals = waveforms()
    slow = square(time, 2 * FWIN_PERIOD, RAMP_END)
    fast = square(time, FWIN_PERIOD, 0.48e-3 + RAMP_END)
    signals["fwin"] = np.where(time < 0.48e-3 + RAMP_END, slow, fast)
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["fwin_hz"] == pytest.approx(1 / FWIN_PERIOD, rel=1e-4)


def test_ringing_to_the_end(tmp_path):
    time, signals = waveforms()
    ringing = time < 0.95 * T_STOP
    signals["iout"] = I_FINAL * (1 + 0.2 * np.sin(2 * np.pi * time / 50e-6) * ringing)
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_windows"] == pytest.approx(0.95 * T_STOP / WINDOW, abs=0.02)


# ----------------------------------------------------------------------------
# Rings that do not run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ring", ["fsig", "fwin"])
@pytest.mark.parametrize("fault", ["stuck_high", "stuck_low", "half_swing"])
def test_ring_without_full_swing(tmp_path, ring, fault):
    time, signals = waveforms()
    supply = VDD * np.clip(time / RAMP_END, 0, 1)
    if fault == "stuck_high":
        signals[ring] = supply
    elif fault == "stuck_low":
        signals[ring] = np.zeros_like(time)
    else:
        signals[ring] = 0.25 * VDD + 0.5 * signals[ring]
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_still_moving_at_the_end(tmp_path):
    time, signals = waveforms()
    signals["iout"] = I_FINAL * time / T_STOP
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("settings", [
    f"t_ramp_end = {RAMP_END}\n",
    f"vdd = {VDD}\n",
    f"t_ramp_end = {RAMP_END}\nvdd = 1.8 V\n",
    f"t_ramp_end = 1\nvdd = {VDD}\n",
])
def test_bad_settings(tmp_path, settings):
    write(tmp_path, *waveforms(), settings=settings)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_vector(tmp_path):
    time, signals = waveforms()
    rows = [" time iout fsig"]
    rows += [f"{t:.6e} {i:.6e} {f:.6e}" for t, i, f in zip(time, signals["iout"], signals["fsig"])]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "startup.txt").write_text(f"t_ramp_end = {RAMP_END}\nvdd = {VDD}\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_file(tmp_path):
    (tmp_path / "startup.txt").write_text(f"t_ramp_end = {RAMP_END}\nvdd = {VDD}\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_latch_flip_on_a_ring_output_fails(tmp_path):
    # A 50 ns pulse in a low half of FWIN, as from an edge flipped for a step
    time = np.sort(np.concatenate((np.linspace(0, T_STOP, 64001), [1.01201e-3, 1.01204e-3])))
    _, signals = waveforms(time)
    signals["fwin"][(time > 1.012e-3) & (time < 1.01205e-3)] = VDD
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 1
    assert figures == {}
