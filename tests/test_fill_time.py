# ============================================================================
# test_fill_time.py  fill time of the accumulator
# ============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "fill_time.py"

spec = importlib.util.spec_from_file_location("fill_time", SCRIPT)
fill_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fill_time)

ACC_MAX = 2**96 - 1
PERIOD_S = 1e-3


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_power_1_counts_every_signal_cycle():
    # One FSIG cycle per FWIN cycle adds one count per cycle
    assert fill_time.fill_time_s(1.0, 64, 1, PERIOD_S) == pytest.approx(ACC_MAX * PERIOD_S, rel=1e-12)


@pytest.mark.parametrize("length", [64, 256, 1024, 4096])
def test_power_4_is_in_4096_cycle_units(length):
    # Count L a window, term L^4 (4096 / L)^3 = 2^36 L, so 2^36 a cycle
    time = fill_time.fill_time_s(1.0, length, 4, PERIOD_S)
    assert time == pytest.approx(ACC_MAX / 2**36 * PERIOD_S, rel=1e-12)


@pytest.mark.parametrize("length", [64, 256, 1024, 4096])
def test_power_2_is_in_4096_cycle_units(length):
    time = fill_time.fill_time_s(2.0, length, 2, PERIOD_S)
    assert time == pytest.approx(ACC_MAX / (4 * 4096) * PERIOD_S, rel=1e-12)


def test_fractional_count_takes_mean_of_powers():
    # Count 1.5 at 64 cycles: half the windows hold 1, half hold 2
    assert fill_time.mean_term(1.5 / 64, 64, 2) == pytest.approx(2.5 * 2**6)
    assert fill_time.mean_term(1.5 / 64, 64, 4) == pytest.approx(8.5 * 2**18)
    assert fill_time.mean_term(1.5 / 64, 64, 1) == pytest.approx(1.5)


def test_period_scales_time():
    short = fill_time.fill_time_s(3.0, 256, 2, PERIOD_S)
    long = fill_time.fill_time_s(3.0, 256, 2, 2 * PERIOD_S)
    assert long == pytest.approx(2 * short)


def test_worst_rate_lasts_about_220_years():
    ratio = fill_time.signal_ratio(50, 70)
    assert ratio * 64 == pytest.approx(1180, abs=1)
    assert fill_time.fill_time_years(ratio, 4096, 4, 0.68e-3) == pytest.approx(215, abs=3)


def test_typical_rate():
    assert fill_time.signal_ratio(50, 27) * 5 == pytest.approx(72.3, abs=0.1)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, length, power, period", [
    (1.0, 128, 1, PERIOD_S),
    (1.0, 64, 3, PERIOD_S),
    (0.0, 64, 1, PERIOD_S),
    (-1.0, 64, 1, PERIOD_S),
    (1.0, 64, 1, 0.0),
    (40.0, 4096, 4, PERIOD_S),
])
def test_bad_input_fails(ratio, length, power, period):
    with pytest.raises(ValueError):
        fill_time.fill_time_s(ratio, length, power, period)


def test_table_prints():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "70 C" in run.stdout and "27 C" in run.stdout
    assert len([line for line in run.stdout.splitlines() if line.split()[:1] == ["3"]]) == 2
