# ============================================================================
# test_step.py  overshoot after the I_REF step
# ============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure.step import overshoot
from measure.waveform import MeasureError

from measure_cli import run_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_STEP = 20e-6
T_STOP = 60e-6
I_START = 10e-9


def response(peak_overshoot, step, time=None):
    """Second-order step response of I_OUT with a known peak overshoot."""
    if time is None:
        time = np.linspace(0, T_STOP, 24001)
    log_overshoot = math.log(peak_overshoot) if peak_overshoot > 0 else None
    current = np.full_like(time, I_START)

    # Start-up transient early in the run, before the initial window
    current[time < 0.3 * T_STEP] = 0.0

    after = time >= T_STEP
    elapsed = time[after] - T_STEP
    if log_overshoot is None:
        current[after] += step * (1 - np.exp(-elapsed / 1e-6))
        return time, current
    damping = -log_overshoot / math.sqrt(math.pi ** 2 + log_overshoot ** 2)
    natural = 2 * math.pi * 200e3
    damped = natural * math.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * natural * elapsed)
    current[after] += step * (1 - envelope * (np.cos(damped * elapsed)
                                              + damping / math.sqrt(1 - damping ** 2)
                                              * np.sin(damped * elapsed)))
    return time, current


def write_wrdata(path, time, current):
    rows = [" time            iout"]
    rows += [f" {t:.10e} {i:.10e}" for t, i in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, first, second, t_step_text=f"t_step = {T_STEP}"):
    if first is not None:
        write_wrdata(tmp_path / "step_s0.dat", *first)
    if second is not None:
        write_wrdata(tmp_path / "step_s3.dat", *second)
    (tmp_path / "step.txt").write_text(t_step_text + "\n")
    return run_measure("measure.step", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("step", [0.05 * I_START, -0.05 * I_START])
def test_known_overshoot_both_signs(step):
    time, current = response(0.12, step)
    assert overshoot(time, current, T_STEP) == pytest.approx(12.0, abs=0.05)


def test_no_overshoot():
    time, current = response(0, 0.05 * I_START)
    assert overshoot(time, current, T_STEP) == pytest.approx(0.0, abs=1e-6)


def test_uneven_sampling():
    # A bump of 0.2% over a quarter of the initial window, sampled densely,
    # raises the initial level by 0.05% of I_START and so shrinks the step by 1%.
    time = np.unique(np.concatenate((np.linspace(0, T_STOP, 6001),
                                     np.linspace(0.8 * T_STEP, 0.85 * T_STEP, 20001))))
    time, current = response(0.12, 0.05 * I_START, time)
    current[(time > 0.8 * T_STEP) & (time < 0.85 * T_STEP)] += 0.002 * I_START
    assert overshoot(time, current, T_STEP) == pytest.approx(12.0 / 0.99, abs=0.03)


def test_edge_at_wrong_time_is_seen():
    time, current = response(0.12, 0.05 * I_START)
    with pytest.raises(MeasureError):
        overshoot(time, current, T_STOP * 1.1)


def test_worst_setting_in_both_orders(tmp_path):
    small = response(0.04, 0.05 * I_START)
    large = response(0.12, 0.05 * I_START)

    code, figures = run(tmp_path, large, small)
    assert code == 0
    assert figures["overshoot_50_pct"] == pytest.approx(12.0, abs=0.05)
    assert figures["overshoot_200_pct"] == pytest.approx(4.0, abs=0.05)
    assert figures["overshoot_pct"] == figures["overshoot_50_pct"]

    code, figures = run(tmp_path, small, large)
    assert code == 0
    assert figures["overshoot_50_pct"] == pytest.approx(4.0, abs=0.05)
    assert figures["overshoot_pct"] == figures["overshoot_200_pct"]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_no_step_seen(tmp_path):
    flat = response(0.12, 0.001 * I_START)
    code, figures = run(tmp_path, flat, response(0.12, 0.05 * I_START))
    assert code != 0
    assert figures == {}


def test_missing_file(tmp_path):
    code, figures = run(tmp_path, response(0.12, 0.05 * I_START), None)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text", ["", "t_stop = 2e-05", "t_step = 2e-05 4e-05", "t_step: 2e-05"])
def test_bad_step_time(tmp_path, text):
    good = response(0.12, 0.05 * I_START)
    code, figures = run(tmp_path, good, good, text)
    assert code != 0
    assert figures == {}


def test_garbled_data(tmp_path):
    good = response(0.12, 0.05 * I_START)
    code, _ = run(tmp_path, good, good)
    assert code == 0
    path = tmp_path / "step_s3.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0]
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "measure.step"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
