# ============================================================================
# test_logic.py  Icarus testbench and d_cosim smoke run
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tally_logic.sv"
BENCH = ROOT / "tests" / "logic" / "tally_logic_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
COUNT = re.compile(r"^count\s*=\s*(\S+)", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


# ----------------------------------------------------------------------------
# Icarus testbench
# ----------------------------------------------------------------------------

def test_logic_bench(tmp_path):
    image = tmp_path / "tally_logic_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(RTL), str(BENCH)],
                   check=True, cwd=tmp_path)

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    print(run.stdout)

    summary = SUMMARY.findall(run.stdout)
    assert summary, "testbench printed no summary line"
    passed, failed = (int(value) for value in summary[-1])
    assert failed == 0, f"{failed} checks failed"
    assert passed > 0
    assert run.returncode == 0, f"vvp exited with {run.returncode}"


# ----------------------------------------------------------------------------
# d_cosim smoke run
# ----------------------------------------------------------------------------

def test_cosim_smoke():
    subprocess.run([tool("make"), "-f", "build.mk", "cosim"], check=True, cwd=ROOT)

    run = subprocess.run([tool("ngspice"), "-b", str(SMOKE_DECK)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    print(run.stdout[-2000:])
    assert run.returncode == 0, run.stderr

    counts = COUNT.findall(run.stdout)
    assert counts, "deck printed no count"
    count = float(counts[-1])

    # 64 cycles of a 1 kHz FWIN hold 211.2 periods of a 3.3 kHz FSIG.
    assert count in (211.0, 212.0)
