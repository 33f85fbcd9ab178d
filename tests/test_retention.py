# ============================================================================
# test_retention.py  controller power-down figures and decks
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import retention
from measure.retention import TIMELINE
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD  = 1.8
STEP = 50e-9
EDGE = 1e-9

# SEL = 01, TRIM = 10101, WLEN = 00, NPOW = 01
CODE = {"sel_held1": 0, "sel_held0": 1, "trim_held4": 1, "trim_held3": 0, "trim_held2": 1,
        "trim_held1": 0, "trim_held0": 1, "wlen_held1": 0, "wlen_held0": 0, "npow_held1": 0,
        "npow_held0": 1}

REFERENCE_STROBE = 217.257e-6


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def steps(time, start, levels):
    """Piecewise-constant signal: start level, then (time, level) changes whose edges centre there."""
    points, values = [0.0], [start]
    for at, level in levels:
        points += [at - EDGE / 2, at + EDGE / 2]
        values += [values[-1], level]
    return np.interp(time, points, values)


def run(name, strobes=(REFERENCE_STROBE,), readings=(85, 64, 1), fwin_period=1e-6,
        quiet=0.05e-9, mid_rail=0.05e-9, flips=(), stop=retention.STOP_TIME, drop=None):
    """One run's (time, data) as the bench would write it."""
    interrupted = name == "interrupted"
    events = [strobe + offset for strobe in strobes
              for offset in (-EDGE / 2, EDGE / 2, 1e-6 - EDGE / 2, 1e-6 + EDGE / 2)]
    time = np.unique(np.concatenate((np.arange(0, stop, STEP), [stop], events)))
    time = time[time <= stop]
    data = {}

    data["fwin"] = np.where((time / fwin_period) % 1 < 0.5, 0.0, VDD)
    data["valid"] = steps(time, 0.0, [(at, level) for strobe in strobes
                                      for at, level in ((strobe, 1.0), (strobe + 1e-6, 0.0))])
    for reading, value in zip(retention.READINGS, readings):
        data[reading] = np.full_like(time, float(value))

    on = float(interrupted)
    data["iso"] = steps(time, 0.0, [(TIMELINE["t_iso_rise"], VDD * on),
                                    (TIMELINE["t_iso_fall"], 0.0)])
    data["rst_n"] = steps(time, VDD, [(TIMELINE["t_mid"], VDD * (1 - on / 2)),
                                      (TIMELINE["t_high"], VDD * (1 - on)),
                                      (TIMELINE["t_up"], VDD)])
    data["wlen0"] = steps(time, 0.0, [(TIMELINE["t_mid"], VDD * on / 2),
                                      (TIMELINE["t_high"], VDD * on),
                                      (TIMELINE["t_low"], 0.0)])

    # A charging spike just after the pins reach mid-rail, which the window skips
    data["supply"] = steps(time, quiet, [(TIMELINE["t_mid"], 1e-6),
                                         (TIMELINE["t_mid"] + 1e-6, mid_rail),
                                         (TIMELINE["t_high"] + 1e-6, quiet)])

    for setting, bit in CODE.items():
        changes = [(start, VDD * (1 - bit)) for flipped, start, _ in flips if flipped == setting]
        changes += [(stop_at, VDD * bit) for flipped, _, stop_at in flips if flipped == setting]
        data[setting] = steps(time, VDD * bit, sorted(changes))

    if drop:
        del data[drop]
    return time, data


def runs(**interrupted):
    return {"uninterrupted": run("uninterrupted"), "interrupted": run("interrupted", **interrupted)}


# ----------------------------------------------------------------------------
# Strobe and readings
# ----------------------------------------------------------------------------
def test_undisturbed_runs_agree():
    result = retention.figures(runs(), VDD)
    assert result["strobe_shift_cycles"] == pytest.approx(0, abs=1e-9)
    assert result["reading_mismatch"] == 0
    assert result["settings_changed"] == 0
    assert result["iso_current_rise_na"] == pytest.approx(0, abs=1e-9)
    assert result["strobe_uninterrupted_us"] == pytest.approx(217.257)
    assert result["count_interrupted"] == 85


@pytest.mark.parametrize("shift", [2.5e-6, -2.5e-6])
def test_strobe_shift_is_in_fwin_periods_either_way(shift):
    result = retention.figures(runs(strobes=(REFERENCE_STROBE + shift,)), VDD)
    assert result["strobe_shift_cycles"] == pytest.approx(2.5, rel=1e-6)


def test_strobe_shift_follows_the_measured_fwin_period():
    both = {"uninterrupted": run("uninterrupted", fwin_period=0.8e-6),
            "interrupted": run("interrupted", strobes=(REFERENCE_STROBE + 2e-6,),
                               fwin_period=0.8e-6)}
    assert retention.figures(both, VDD)["strobe_shift_cycles"] == pytest.approx(2.5, rel=1e-6)


def test_run_order_does_not_matter():
    interrupted = run("interrupted", strobes=(REFERENCE_STROBE + 2.5e-6,))
    forward = {"uninterrupted": run("uninterrupted"), "interrupted": interrupted}
    backward = {"interrupted": interrupted, "uninterrupted": run("uninterrupted")}
    assert retention.figures(forward, VDD) == retention.figures(backward, VDD)


def test_only_the_first_strobe_after_iso_falls_counts():
    early = (TIMELINE["t_iso_fall"] - 5e-6, REFERENCE_STROBE + 3e-6, REFERENCE_STROBE + 64e-6)
    result = retention.figures(runs(strobes=early), VDD)
    assert result["strobe_shift_cycles"] == pytest.approx(3, rel=1e-6)


@pytest.mark.parametrize("readings, mismatch", [
    ((86, 64, 1), 1),
    ((85, 1088, 1), 1),
    ((85, 64, 2), 1),
    ((86, 1088, 0), 3),
])
def test_each_differing_reading_counts(readings, mismatch):
    assert retention.figures(runs(readings=readings), VDD)["reading_mismatch"] == mismatch


def test_a_strobe_missing_after_the_off_time_is_a_lower_bound():
    result = retention.figures(runs(strobes=(100e-6,)), VDD)
    bound = (retention.STOP_TIME - REFERENCE_STROBE) / 1e-6
    assert result["strobe_shift_cycles"] == pytest.approx(bound, rel=1e-6)
    assert result["reading_mismatch"] == len(retention.READINGS)
    assert "strobe_interrupted_us" not in result


# ----------------------------------------------------------------------------
# Held settings
# ----------------------------------------------------------------------------
def test_a_setting_lost_only_in_the_mid_rail_part_counts():
    flips = [("wlen_held0", TIMELINE["t_mid"] + 2e-6, TIMELINE["t_iso_fall"])]
    assert retention.figures(runs(flips=flips), VDD)["settings_changed"] == 1


@pytest.mark.parametrize("first, second", [("sel_held0", "npow_held1"),
                                           ("npow_held1", "sel_held0")])
def test_settings_lost_at_different_checkpoints_add_up(first, second):
    flips = [(first, TIMELINE["t_mid"] + 2e-6, TIMELINE["t_high"] + 2e-6),
             (second, TIMELINE["t_iso_fall"], retention.STOP_TIME + 1)]
    assert retention.figures(runs(flips=flips), VDD)["settings_changed"] == 2


def test_one_setting_lost_twice_counts_once():
    flips = [("trim_held2", TIMELINE["t_mid"] + 2e-6, TIMELINE["t_high"] + 2e-6),
             ("trim_held2", TIMELINE["t_up"] - 1e-6, retention.STOP_TIME + 1)]
    assert retention.figures(runs(flips=flips), VDD)["settings_changed"] == 1


def test_a_setting_without_a_level_before_iso_fails():
    time, data = run("interrupted")
    data["trim_held3"] = np.full_like(time, VDD / 2)
    with pytest.raises(MeasureError, match="no level"):
        retention.figures({"uninterrupted": run("uninterrupted"), "interrupted": (time, data)}, VDD)


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("mid_rail, rise", [(1.75e-6, 1750 - 0.05), (0.02e-9, -0.03)])
def test_current_rise_has_its_sign(mid_rail, rise):
    result = retention.figures(runs(mid_rail=mid_rail), VDD)
    assert result["iso_current_rise_na"] == pytest.approx(rise, rel=1e-6)
    assert result["iso_current_before_na"] == pytest.approx(0.05, rel=1e-6)


# ----------------------------------------------------------------------------
# Missing or broken runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vector", ["valid", "supply", "npow_held0", "wlen0"])
def test_a_missing_vector_fails(vector):
    both = {"uninterrupted": run("uninterrupted"), "interrupted": run("interrupted", drop=vector)}
    with pytest.raises(MeasureError, match="lacks"):
        retention.figures(both, VDD)


def test_a_missing_run_fails():
    with pytest.raises(MeasureError, match="no interrupted run"):
        retention.figures({"uninterrupted": run("uninterrupted")}, VDD)


def test_a_short_run_fails():
    both = {"uninterrupted": run("uninterrupted"), "interrupted": run("interrupted", stop=200e-6)}
    with pytest.raises(MeasureError, match="covers"):
        retention.figures(both, VDD)


def test_a_reading_between_whole_numbers_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        retention.figures(runs(readings=(85, 63.5, 1)), VDD)


def test_a_reference_without_its_strobe_fails():
    both = {"uninterrupted": run("uninterrupted", strobes=(100e-6,)),
            "interrupted": run("interrupted")}
    with pytest.raises(MeasureError, match="uninterrupted run makes no strobe"):
        retention.figures(both, VDD)


def test_an_interrupted_run_without_its_disturbance_fails():
    both = {"uninterrupted": run("uninterrupted"), "interrupted": run("uninterrupted")}
    with pytest.raises(MeasureError, match="ISO of the interrupted run"):
        retention.figures(both, VDD)


def test_pins_that_skip_the_mid_rail_part_fail():
    time, data = run("interrupted")
    data["wlen0"] = steps(time, 0.0, [(TIMELINE["t_high"], VDD), (TIMELINE["t_low"], 0.0)])
    with pytest.raises(MeasureError, match="WLEN0 .* mid-rail part"):
        retention.figures({"uninterrupted": run("uninterrupted"), "interrupted": (time, data)}, VDD)


def test_bench_without_its_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.retention"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not set" in result.stderr


# ----------------------------------------------------------------------------
# Timeline and decks
# ----------------------------------------------------------------------------
def test_windows_lie_inside_their_parts():
    quiet_start, quiet_stop = retention.quiet_window()
    mid_start, mid_stop = retention.mid_rail_window()
    assert quiet_stop - quiet_start == pytest.approx(mid_stop - mid_start)
    assert quiet_start >= TIMELINE["t_iso_rise"] + retention.SETTLE
    assert quiet_stop <= TIMELINE["t_down"]
    assert mid_start >= TIMELINE["t_mid"] + retention.SETTLE
    assert TIMELINE["t_down"] + retention.RAMP < TIMELINE["t_mid"]
    assert TIMELINE["t_up"] + retention.RAMP < TIMELINE["t_iso_fall"]


def test_a_reset_in_the_off_time_delays_the_strobe_by_a_window():
    # The earliest restart is at the start of the supply's return, its first
    # strobe at least 83 cycles later; an undisturbed one is at most 64
    # cycles after ISO falls. The restarted strobe must also fall inside the run.
    period = retention.FWIN_PERIOD
    restart = TIMELINE["t_up"]
    assert restart + 83 * period - (TIMELINE["t_iso_fall"] + 64 * period) >= 10 * period
    assert TIMELINE["t_up"] + retention.RAMP + 95 * period < retention.STOP_TIME


def test_decks_differ_in_the_disturbance_alone():
    decks = {name: retention.deck("/run/header.spice", name) for name in retention.RUNS}
    for name, text in decks.items():
        lines = text.splitlines()
        assert lines[0].startswith(f"* retention, {name} run")
        assert ".include /run/header.spice" in lines
        assert f".include {ROOT}/ip/tally_iso.spice" in lines
        assert "$ROOT" not in text and os.path.join(ROOT, "build", "tally_logic_cosim.so") in text
        control = lines.index(".control")
        assert ".end" not in lines[:control]
        tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
        assert control < lines.index(retention.THREADS) < tran
        assert lines[-1] == ".end"
    first, second = (decks[name].splitlines() for name in retention.RUNS)
    differing = [(one, two) for one, two in zip(first, second) if one != two]
    assert [two.split() for _, two in differing if two.startswith(".param")] == [
        [".param", "interrupted", "=", "1"]]
    assert all(one.startswith(("* retention", "shell", "wrdata", ".param interrupted"))
               for one, _ in differing)
