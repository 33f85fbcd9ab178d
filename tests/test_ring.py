# ============================================================================
# test_ring.py  f/I linearity and sense delay of the ring bench
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure_cli import run_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
FI = 0.28e12
DUTY = 0.3
EDGE_SHARE = 1e-4
POINTS = [(0, 30e-12), (0, 1e-9), (0, 5e-9), (0, 100e-9),
          (70, 200e-12), (70, 5e-9), (70, 100e-9)]

# Supply runs: the mean current of each part in nA, by bias
SUPPLY = {5e-9:  {"legs": 15.0, "sense": 72.0, "drive": 11.0, "buffer": 0.5},
          72e-9: {"legs": 215.0, "sense": 73.0, "drive": 27.0, "buffer": 0.7}}
LEAK_NA = 0.3

# Sense runs: node trip levels for a falling and a rising node, the sense
# delay at the high bias and the stage delay
TRIP_FALLING = 0.75
TRIP_RISING = 0.85
SENSE_DELAY = 20e-9
STAGE_DELAY = 6e-6


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def edge_grid(stop, corners, samples=4000):
    """A coarse grid plus the corners of every piecewise-linear signal."""
    return np.unique(np.concatenate([np.linspace(0, stop, samples), corners]))


def clock(period, stop, start=0.0):
    """OUT as a rail-to-rail clock with short linear edges and 30% duty."""
    edge = EDGE_SHARE * period
    corners = []
    for cycle in np.arange(start, stop, period):
        corners += [cycle, cycle + edge, cycle + DUTY * period, cycle + DUTY * period + edge]
    corners = np.array(corners)
    levels = np.tile([0.0, VDD, VDD, 0.0], len(corners) // 4)
    return corners, levels


def out_run(celsius, bias, error=0.0, glitch=None):
    period = 1 / (FI * bias * (1 + error))
    stop = 4.5 * period
    corners, levels = clock(period, stop, start=0.3 * period)
    time = edge_grid(stop, corners)
    out = np.interp(time, corners, levels)
    if glitch is not None:
        pulse = (time > glitch * stop) & (time < glitch * stop + 0.01 * period)
        out[pulse] = VDD - out[pulse]
    return {"time": time, "out": out, "celsius": np.full_like(time, celsius),
            "bias": np.full_like(time, bias)}


def sense_run(bias, delay):
    """Triangle node, sense output inverted after a delay, next stage after that."""
    period = 6 * STAGE_DELAY * 1e-7 / bias
    stop = 4.5 * period
    half = period / 2
    node_corners = np.arange(0, stop + half, half)
    node_levels = np.tile([0.0, VDD], len(node_corners))[:len(node_corners)]

    rise = np.arange(0, stop, period) + TRIP_RISING / VDD * half
    fall = np.arange(0, stop, period) + half + (1 - TRIP_FALLING / VDD) * half
    rise = rise[rise < stop - delay]
    fall = fall[fall < stop - delay]
    width = 1e-9
    sense_corners = []
    sense_levels = []
    for start in np.sort(np.concatenate([rise, fall])) + delay:
        falling = np.any(np.isclose(start - delay, rise))
        sense_corners += [start - width / 2, start + width / 2]
        sense_levels += [VDD, 0.0] if falling else [0.0, VDD]
    sense_corners = np.array(sense_corners)
    next_corners = sense_corners + STAGE_DELAY * 1e-7 / bias

    time = edge_grid(stop, np.concatenate([node_corners, sense_corners, next_corners]))
    sense = np.interp(time, sense_corners, sense_levels, left=VDD)
    return {"time": time,
            "node": np.interp(time, node_corners, node_levels),
            "sense": sense,
            "next": np.interp(time, next_corners, sense_levels, left=VDD),
            "supply": np.full_like(time, VDD),
            "bias": np.full_like(time, bias)}


def supply_run(bias, parts):
    """OUT with each part's current pulsed once a period around its mean.

    A pulse that is cut at the edge of the averaging span would move the mean,
    so only whole periods of OUT give the stated values.
    """
    run = out_run(27, bias)
    time = run["time"]
    period = 1 / (FI * bias)
    phase = ((time - 0.3 * period) % period) / period
    pulse = np.where(phase < 0.1, 9.0, -1.0)
    supply = {"time": time, "out": run["out"]}
    for part, mean in parts.items():
        supply[part] = mean * 1e-9 * (1 + 0.5 * pulse)
    supply["total"] = sum(supply[part] for part in parts) + LEAK_NA * 1e-9
    supply["bias"] = np.full_like(time, bias)
    return supply


def write_runs(path, runs):
    lines = []
    for run in runs:
        names = list(run)
        lines.append(" " + "  ".join(f"{name:<14}" for name in names))
        table = np.column_stack([run[name] for name in names])
        lines += [" " + "  ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write(tmp_path, errors=None, glitch=None, points=POINTS, delay=SENSE_DELAY, sense=None,
          supply=None):
    errors = errors or {}
    runs = [out_run(celsius, bias, errors.get((celsius, bias), 0.0),
                    glitch if (celsius, bias) == points[0] else None)
            for celsius, bias in points]
    write_runs(tmp_path / "ring_periods.txt", runs)
    if sense is None:
        sense = [sense_run(30e-12, 0.0), sense_run(100e-9, delay)]
    write_runs(tmp_path / "ring_sense.txt", sense)
    if supply is None:
        supply = [supply_run(bias, parts) for bias, parts in SUPPLY.items()]
    write_runs(tmp_path / "ring_supply.txt", supply)


def run(tmp_path):
    return run_measure("measure.ring", tmp_path)


def failed(tmp_path):
    code, figures = run(tmp_path)
    return code != 0 and figures == {}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_ring(tmp_path):
    write(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["fi_khz_per_na"] == pytest.approx(FI * 1e-12, rel=1e-4)
    assert figures["fi_dev_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["k_drift_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["sense_delay_pct"] == pytest.approx(100 * SENSE_DELAY / STAGE_DELAY, rel=1e-3)


@pytest.mark.parametrize("point", [POINTS[0], POINTS[-1]])
@pytest.mark.parametrize("error", [0.05, -0.05])
def test_one_point_off(tmp_path, point, error):
    # One mean over all five points, so the odd point sets the worst deviation
    write(tmp_path, errors={point: error})
    code, figures = run(tmp_path)
    mean = 1 + error / len(POINTS)
    assert code == 0
    assert figures["fi_dev_pct"] == pytest.approx(100 * abs((1 + error) / mean - 1), rel=1e-3)
    assert figures["fi_khz_per_na"] == pytest.approx(FI * 1e-12 * mean, rel=1e-4)


def test_worst_of_two_in_either_order(tmp_path):
    for errors in ({POINTS[1]: 0.02, POINTS[3]: -0.04}, {POINTS[1]: -0.04, POINTS[3]: 0.02}):
        write(tmp_path, errors=errors)
        code, figures = run(tmp_path)
        mean = 1 - 0.02 / len(POINTS)
        assert code == 0
        assert figures["fi_dev_pct"] == pytest.approx(100 * abs(0.96 / mean - 1), rel=1e-3)


def test_startup_edges_are_skipped(tmp_path):
    write(tmp_path, glitch=0.1)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["fi_dev_pct"] == pytest.approx(0, abs=1e-3)


def test_sense_delay_scales(tmp_path):
    write(tmp_path, delay=2 * SENSE_DELAY)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["sense_delay_pct"] == pytest.approx(200 * SENSE_DELAY / STAGE_DELAY, rel=1e-3)


def test_sense_runs_in_either_order(tmp_path):
    write(tmp_path, sense=[sense_run(100e-9, SENSE_DELAY), sense_run(30e-12, 0.0)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["sense_delay_pct"] == pytest.approx(100 * SENSE_DELAY / STAGE_DELAY, rel=1e-3)


# ----------------------------------------------------------------------------
# Runs that give no figure
# ----------------------------------------------------------------------------
def test_extra_edge_after_startup(tmp_path):
    write(tmp_path, glitch=0.6)
    assert failed(tmp_path)


def test_missing_hot_sweep(tmp_path):
    write(tmp_path, points=POINTS[:3])
    assert failed(tmp_path)


def test_sweep_short_of_30_pa(tmp_path):
    write(tmp_path, points=[(0, 100e-12)] + POINTS[1:])
    assert failed(tmp_path)


def test_one_sense_run(tmp_path):
    write(tmp_path, sense=[sense_run(100e-9, SENSE_DELAY)])
    assert failed(tmp_path)


def test_too_few_periods(tmp_path):
    write(tmp_path)
    path = tmp_path / "ring_periods.txt"
    lines = path.read_text().splitlines()
    header = [number for number, line in enumerate(lines) if "time" in line]
    cut = header[1] - (header[1] - header[0]) // 2
    path.write_text("\n".join(lines[:cut] + lines[header[1]:]) + "\n")
    assert failed(tmp_path)


@pytest.mark.parametrize("point, drift", [((70, 5e-9), 1.0), ((0, 5e-9), 1 / 1.01 * 100 - 100)])
def test_k_drift_sign(tmp_path, point, drift):
    write(tmp_path, errors={point: 0.01})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["k_drift_pct"] == pytest.approx(drift, rel=1e-3)


def test_k_drift_needs_the_window_bias(tmp_path):
    write(tmp_path, points=[point for point in POINTS if point != (70, 5e-9)])
    assert failed(tmp_path)


def test_supply_parts(tmp_path):
    write(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    for bias, label in ((5e-9, "5n"), (72e-9, "72n")):
        for part, mean in SUPPLY[bias].items():
            assert figures[f"supply_{label}_{part}_na"] == pytest.approx(mean, rel=2e-3)
        total = sum(SUPPLY[bias].values()) + LEAK_NA
        assert figures[f"supply_{label}_total_na"] == pytest.approx(total, rel=2e-3)


def test_supply_runs_in_either_order(tmp_path):
    runs = [supply_run(bias, parts) for bias, parts in SUPPLY.items()]
    write(tmp_path, supply=runs[::-1])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["supply_5n_sense_na"] == pytest.approx(72.0, rel=2e-3)
    assert figures["supply_72n_legs_na"] == pytest.approx(215.0, rel=2e-3)


@pytest.mark.parametrize("case", ["one_bias", "same_bias_twice", "other_bias", "negative"])
def test_bad_supply_runs(tmp_path, case):
    if case == "one_bias":
        runs = [supply_run(5e-9, SUPPLY[5e-9])]
    elif case == "same_bias_twice":
        runs = [supply_run(5e-9, SUPPLY[5e-9])] * 2
    elif case == "other_bias":
        runs = [supply_run(5e-9, SUPPLY[5e-9]), supply_run(50e-9, SUPPLY[72e-9])]
    else:
        runs = [supply_run(5e-9, {**SUPPLY[5e-9], "drive": -11.0}), supply_run(72e-9, SUPPLY[72e-9])]
    write(tmp_path, supply=runs)
    assert failed(tmp_path)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ring_periods.txt", "ring_sense.txt", "ring_supply.txt"])
def test_missing_file(tmp_path, name):
    write(tmp_path)
    (tmp_path / name).unlink()
    assert failed(tmp_path)


@pytest.mark.parametrize("garble", ["empty", "no_header", "short_row", "word", "nan",
                                    "no_bias", "backwards"])
def test_garbled_periods(tmp_path, garble):
    write(tmp_path)
    path = tmp_path / "ring_periods.txt"
    lines = path.read_text().splitlines()
    if garble == "empty":
        lines = []
    elif garble == "no_header":
        lines = lines[1:]
    elif garble == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif garble == "word":
        lines[5] = lines[5].replace("e+00", "e+0x", 1)
    elif garble == "nan":
        lines[5] = " nan " + " ".join(lines[5].split()[1:])
    elif garble == "no_bias":
        lines[0] = lines[0].replace("bias", "ibias")
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    assert failed(tmp_path)


def test_bias_changes_within_a_run(tmp_path):
    write(tmp_path)
    path = tmp_path / "ring_periods.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = f"{2 * float(fields[-1]):.8e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert failed(tmp_path)
