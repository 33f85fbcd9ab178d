# ============================================================================
# test_plots.py  datasheet plot script on a made-up run
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
BOLTZMANN_EV = 8.617333262e-5


def write_run(spec):
    for corner in CORNERS:
        folder = spec / "arrhenius" / corner
        folder.mkdir(parents=True)
        lines = []
        for setting, dea in enumerate((0.05, 0.1, 0.15, 0.2)):
            for celsius in (0, 25, 50, 70):
                current = 500e-9 * math.exp(-dea / (BOLTZMANN_EV * (celsius + 273.15)))
                lines.append(f"iout_s{setting}_t{celsius} = {current:.10e}")
        (folder / "arrhenius.txt").write_text("\n".join(lines) + "\n")

        folder = spec / "ring" / corner
        folder.mkdir(parents=True)
        text = []
        for celsius in (0, 70):
            for bias in (1e-9, 1e-8):
                frequency = 0.28e12 * bias
                text.append(" time out celsius bias")
                for step in range(2001):
                    time = step * 6 / frequency / 2000
                    out = 0.9 + 0.9 * math.sin(2 * math.pi * frequency * time)
                    text.append(f" {time:.10e} {out:.10e} {celsius} {bias:.4e}")
        (folder / "ring_periods.txt").write_text("\n".join(text) + "\n")

    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        rows.append(f"count_cold,{corner},96.0,counts,schematic")
        rows.append(f"count_ratio,{corner},2.36,,schematic")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


def run(spec, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), "--out", str(out)],
                          capture_output=True, text=True)


def test_plots_from_a_run(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec)
    result = run(spec, tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("iout_arrhenius.png", "ring_fi.png", "window_counts.png"):
        assert (tmp_path / name).stat().st_size > 10000


def test_missing_corner_fails(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec)
    (spec / "arrhenius" / "ff_hot" / "arrhenius.txt").unlink()
    result = run(spec, tmp_path)
    assert result.returncode == 1
    assert "arrhenius.txt" in result.stderr


def test_garbled_values_fail(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec)
    (spec / "values.csv").write_text("row,where,value\ncount_cold,tt,96\n")
    result = run(spec, tmp_path)
    assert result.returncode == 1
    assert "no system counts" in result.stderr
