# ============================================================================
# test_chatter.py  output edges per ring cycle under supply ripple
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure_cli import run_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
PERIOD = 45e-3
STOP = 1.9 * PERIOD
EDGE = 10e-6


def clock(time, delay):
    """Rail-to-rail clock of the ring period with linear edges, 50% duty."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (rise - fall)


def node(time):
    """Triangle node that rises through its swing once per period."""
    phase = np.mod(time, PERIOD) / PERIOD
    return VDD * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def pulse(time, start, width=20e-6):
    """A rail-to-rail pulse, added to a low signal or taken from a high one."""
    return VDD * ((time >= start) & (time < start + width))


def waveforms():
    time = np.linspace(0, STOP, 40001)
    return time, {"out": clock(time, 0.3 * PERIOD), "plain": clock(time, 0.3 * PERIOD),
                  "node": node(time)}


def write(tmp_path, time, signals, names=("out", "plain", "node")):
    rows = [" time " + " ".join(names)]
    columns = np.column_stack([time] + [signals[name] for name in names])
    rows += [" ".join(f"{value: .8e}" for value in row) for row in columns]
    (tmp_path / "chatter.txt").write_text("\n".join(rows) + "\n")


def run(tmp_path):
    return run_measure("measure.chatter", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_one_edge_per_cycle(tmp_path):
    write(tmp_path, *waveforms())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures == {"extra_edges": 0, "plain_extra_edges": 0}


def test_chatter_counts_per_signal(tmp_path):
    # One glitch on OUT and two on the plain chain, one of them a dip while
    # high, all within the complete cycle
    time, signals = waveforms()
    signals["out"] = signals["out"] + pulse(time, 1.0 * PERIOD)
    signals["plain"] = (signals["plain"] + pulse(time, 1.0 * PERIOD)
                        - pulse(time, 0.5 * PERIOD))
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures == {"extra_edges": 1, "plain_extra_edges": 2}


def test_ripple_on_the_node_is_not_a_cycle(tmp_path):
    # 20 mV of ripple at 100 kHz around the node's own levels
    time, signals = waveforms()
    signals["node"] = signals["node"] + 0.02 * np.sin(2 * np.pi * 1e5 * time)
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures == {"extra_edges": 0, "plain_extra_edges": 0}


def test_missing_edge_counts(tmp_path):
    # OUT stays low through the one complete cycle
    time, signals = waveforms()
    cycle = (time > 0.5 * PERIOD) & (time < 1.5 * PERIOD)
    signals["out"][cycle] = 0.0
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 1
    assert figures["plain_extra_edges"] == 0


# ----------------------------------------------------------------------------
# Runs that give no figure
# ----------------------------------------------------------------------------
def test_no_complete_cycle(tmp_path):
    time, signals = waveforms()
    short = time < 0.9 * PERIOD
    write(tmp_path, time[short], {name: value[short] for name, value in signals.items()})
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name", ["out", "node"])
def test_stuck_signal(tmp_path, name):
    time, signals = waveforms()
    signals[name] = np.full_like(time, VDD)
    write(tmp_path, time, signals)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_vector(tmp_path):
    time, signals = waveforms()
    write(tmp_path, time, signals, names=("out", "node"))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_row(tmp_path):
    time, signals = waveforms()
    write(tmp_path, time, signals)
    path = tmp_path / "chatter.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
