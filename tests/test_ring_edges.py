# ============================================================================
# test_ring_edges.py  ring output edges per cycle at the lowest currents
# ============================================================================
import numpy as np
import pytest

from measure_cli import run_measure

VDD = 1.8
PERIODS = {30e-12: 120e-3, 100e-12: 33e-3}
RUN_PERIODS = 4.0
SAMPLES = 40001
EDGE_SHARE = 1e-4
RUNT_SHARE = 0.01

# OUT rises late in each cycle of N2, far from the cycle boundary at N2's rise
OUT_DELAY_SHARE = 0.8


def clock(time, period):
    """Rail-to-rail OUT with linear edges and 50% duty."""
    phase = np.mod(time - OUT_DELAY_SHARE * period, period)
    edge = EDGE_SHARE * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def node(time, period):
    """Triangle N2 that rises through its swing once per period."""
    phase = np.mod(time, period) / period
    return VDD * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def rising_edge(period, cycle):
    return (cycle + OUT_DELAY_SHARE) * period


def runt(time, period, cycle, height=1.04):
    """A pulse to a given height shortly before a rising edge, while OUT is low."""
    start = rising_edge(period, cycle) - 3 * RUNT_SHARE * period
    return height * ((time >= start) & (time < start + RUNT_SHARE * period))


def dip(time, period, cycle, depth=0.8):
    """A dip while OUT is high, staying above half the supply."""
    start = rising_edge(period, cycle) + 0.2 * period
    return -depth * ((time >= start) & (time < start + RUNT_SHARE * period))


def one_run(current, stop_periods=RUN_PERIODS):
    period = PERIODS[current]
    time = np.linspace(0, stop_periods * period, SAMPLES)
    supply = np.minimum(time / (1e-3 * period), 1) * VDD
    return {"time": time, "out": clock(time, period), "node": node(time, period),
            "supply": supply, "bias": np.full_like(time, current)}


def runs():
    return {current: one_run(current) for current in PERIODS}


def write(tmp_path, tables, names=("out", "node", "supply", "bias")):
    rows = []
    for table in tables.values():
        rows.append(" time " + " ".join(names))
        columns = np.column_stack([table["time"]] + [table[name] for name in names])
        rows += [" ".join(f"{value: .10e}" for value in row) for row in columns]
    (tmp_path / "ring_edges.txt").write_text("\n".join(rows) + "\n")


def run(tmp_path):
    return run_measure("measure.ring_edges", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_one_edge_per_cycle(tmp_path):
    # N2 completes a rise at 0.375, 1.375, 2.375 and 3.375 periods
    write(tmp_path, runs())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 0
    assert figures["cycles"] == 6
    assert figures["fi_30p_khz_per_na"] == pytest.approx(1 / (120e-3 * 30e-12) * 1e-12, rel=1e-3)
    assert figures["fi_100p_khz_per_na"] == pytest.approx(1 / (33e-3 * 100e-12) * 1e-12, rel=1e-3)


def test_runs_in_either_order(tmp_path):
    tables = runs()
    write(tmp_path, dict(reversed(list(tables.items()))))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["fi_30p_khz_per_na"] == pytest.approx(0.27778, rel=1e-3)
    assert figures["fi_100p_khz_per_na"] == pytest.approx(0.30303, rel=1e-3)


def test_runts_sum_over_runs(tmp_path):
    # One runt in the 30 pA run and two in the 100 pA run
    tables = runs()
    slow, fast = tables[30e-12], tables[100e-12]
    slow["out"] = slow["out"] + runt(slow["time"], PERIODS[30e-12], 1)
    fast["out"] = (fast["out"] + runt(fast["time"], PERIODS[100e-12], 1)
                   + runt(fast["time"], PERIODS[100e-12], 2))
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 3


def test_worst_level_runts_over_dips(tmp_path):
    # Two runts seen at the lower levels and one dip seen at the top level
    tables = runs()
    table = tables[100e-12]
    period = PERIODS[100e-12]
    table["out"] = (table["out"] + runt(table["time"], period, 1)
                    + runt(table["time"], period, 2) + dip(table["time"], period, 1))
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 2


def test_worst_level_dips_over_runts(tmp_path):
    tables = runs()
    table = tables[30e-12]
    period = PERIODS[30e-12]
    table["out"] = (table["out"] + runt(table["time"], period, 1)
                    + dip(table["time"], period, 1) + dip(table["time"], period, 2))
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 2


def test_low_runt_is_seen(tmp_path):
    # A runt to 0.6 V passes only the bottom level
    tables = runs()
    table = tables[30e-12]
    table["out"] = table["out"] + runt(table["time"], PERIODS[30e-12], 2, height=0.6)
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 1


def test_missing_edge_counts(tmp_path):
    # OUT stays low through the second complete cycle of the 100 pA run
    tables = runs()
    table = tables[100e-12]
    period = PERIODS[100e-12]
    lost = (table["time"] > 1.4 * period) & (table["time"] < 2.35 * period)
    table["out"][lost] = 0.0
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["extra_edges"] == 1


# ----------------------------------------------------------------------------
# Runs that give no figure
# ----------------------------------------------------------------------------
def test_run_too_short(tmp_path):
    # Two periods hold one complete cycle of N2
    tables = runs()
    tables[100e-12] = one_run(100e-12, stop_periods=2.0)
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_current(tmp_path):
    tables = runs()
    del tables[100e-12]
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_unexpected_current(tmp_path):
    tables = runs()
    tables[100e-12]["bias"] = np.full_like(tables[100e-12]["time"], 300e-12)
    tables[300e-12] = tables.pop(100e-12)
    tables[100e-12] = one_run(100e-12)
    write(tmp_path, tables)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name", ["out", "node"])
def test_stuck_signal(tmp_path, name):
    tables = runs()
    tables[30e-12][name] = np.full_like(tables[30e-12]["time"], VDD)
    write(tmp_path, tables)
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
    write(tmp_path, runs(), names=("out", "supply", "bias"))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_row(tmp_path):
    write(tmp_path, runs())
    path = tmp_path / "ring_edges.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
