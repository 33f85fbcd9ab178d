# ============================================================================
# test_system.py  whole-circuit bench decks and figures
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import system
from measure.waveform import MeasureError, check_pulses

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_deck_sets_its_temperature_and_stops_at_the_strobe():
    text = system.deck("/run/header.spice", "/run/cells.spice", "hot", 70)
    lines = text.splitlines()
    assert lines[0].startswith("* system at 70 C")
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert not any(line.startswith(".include $ROOT") for line in lines)
    assert "$ROOT" not in text and os.path.join(ROOT, "build") in text
    control = lines.index(".control")
    assert ".end" not in lines[:control]
    assert lines.index("option temp = 70") < next(
        index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "stop when v(valid) > 0.5" in lines
    assert sum(line.startswith("stop when time = ") for line in lines) == 15
    assert sum(line == "resume" for line in lines) == 15
    assert (".subckt tally_analog VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IWIN FSIG FWIN "
            "VDD VSS") in lines


def test_pause_points_lie_inside_the_run():
    points = system.reports()
    assert points[0] == pytest.approx(5e-3)
    assert points[-1] == pytest.approx(75e-3)
    assert all(0 < point < system.STOP_TIME for point in points)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def readings(count, acc, high=0.0):
    return {"count": count, "acc": acc, "high": high}


def test_ratio_is_hot_over_cold():
    result = system.figures(readings(96, 96), readings(227, 227))
    assert result["count_cold"] == 96 and result["count_hot"] == 227
    assert result["count_ratio"] == pytest.approx(227 / 96)
    assert result["acc_error"] == 0


@pytest.mark.parametrize("cold, hot, error", [
    (readings(96, 95), readings(227, 227), 1),
    (readings(96, 96), readings(227, 229), 2),
    (readings(96, 96, 1), readings(227, 227), 1),
    (readings(96, 97), readings(227, 226, 1), 3),
])
def test_accumulator_error_sums_both_runs(cold, hot, error):
    assert system.figures(cold, hot)["acc_error"] == error


@pytest.mark.parametrize("cold, hot", [
    (readings(0, 0), readings(227, 227)),
    (readings(96, 96), readings(0, 0)),
    (readings(96.5, 96.5), readings(227, 227)),
])
def test_missing_or_broken_count_fails(cold, hot):
    with pytest.raises(MeasureError):
        system.figures(cold, hot)


def test_progress_reads_the_last_pause(tmp_path):
    (tmp_path / "progress_cold.txt").write_text("now = 5.000000e-03\nnow = 1.000000e-02\n")
    (tmp_path / "progress_hot.txt").write_text("garbled\n")
    line = system.progress(str(tmp_path))
    assert "0 C at 10 ms" in line and "70 C at 0 ms" in line


def test_bench_without_its_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.system"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not set" in result.stderr


# ----------------------------------------------------------------------------
# Ring periods
# ----------------------------------------------------------------------------
def square(period, cycles, extra=None, step=1e-6):
    """A 0 to 1.8 V square wave; extra adds a 20 us pulse in a low half."""
    time = np.arange(0, period * cycles, step)
    phase = (time / period) % 1
    signal = np.where(phase < 0.5, 1.8, 0.0)
    if extra is not None:
        signal[(time > extra) & (time < extra + 20e-6)] = 1.8
    return time, signal


def test_regular_ring_passes():
    time, signal = square(0.7e-3, 20)
    assert system.median_period(time, signal, 0.9, "FWIN") == pytest.approx(0.7e-3, rel=1e-3)
    check_pulses(time, {"FWIN": (signal, 0.25 * 0.7e-3)}, 0.9)


@pytest.mark.parametrize("extra", [6.0e-3, 0.5e-3])
def test_extra_edge_fails(extra):
    time, signal = square(0.7e-3, 20, extra=extra)
    with pytest.raises(MeasureError, match="extra edge"):
        check_pulses(time, {"FSIG": (signal, 0.25 * 0.7e-3)}, 0.9)


@pytest.mark.parametrize("bad_first", [True, False])
def test_any_output_with_an_extra_edge_fails(bad_first):
    time, good = square(0.7e-3, 20)
    _, bad = square(0.7e-3, 20, extra=6.0e-3)
    outputs = [("FSIG", (bad, 1e-4)), ("FWIN", (good, 1e-4))]
    with pytest.raises(MeasureError, match="FSIG has a pulse of 2e-05 s"):
        check_pulses(time, dict(outputs if bad_first else outputs[::-1]), 0.9)


def test_too_short_a_run_fails():
    time, signal = square(0.7e-3, 3)
    with pytest.raises(MeasureError, match="whole periods"):
        system.median_period(time, signal, 0.9, "FSIG")
    with pytest.raises(MeasureError, match="no whole pulse"):
        check_pulses(time[:500], {"FSIG": (signal[:500], 1e-4)}, 0.9)
