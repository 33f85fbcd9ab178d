# ============================================================================
# test_logic.py  Icarus logic bench and d_cosim smoke run
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_SCRIPT = ROOT / "benches" / "logic" / "run.py"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
COUNT = re.compile(r"^count\s*=\s*(\S+)", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


# ----------------------------------------------------------------------------
# Icarus logic bench and reset test
# ----------------------------------------------------------------------------

def test_logic_bench(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, str(BENCH_SCRIPT)], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=1200)
    print(run.stdout)
    print(run.stderr[-3000:])
    assert run.returncode == 0, f"bench script exited with {run.returncode}"

    figures = dict(FIGURE.findall(run.stdout))
    assert figures == {"failures": "0", "unknown_outputs": "0"}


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
