# ============================================================================
# test_logic_run.py  summaries and failures of the logic bench script
# ============================================================================
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "run.py"

spec = importlib.util.spec_from_file_location("logic_run", SCRIPT)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

BENCH_TEXT = """power-on, ratio 20    4 windows  power 1  L   64
FAIL 1200 ps: COUNT 5, expected 6 (L = 64)
strobe delay after the window edge: power 1 2 to 2, power 2 19 to 19, power 4 53 to 53 cycles
logic bench: 1289 checks, 3 failed
"""
RESET_TEXT = """fast lane: 3826 samples, 25 strobes, 0 unknown output bits
reset test: 7652 samples, 0 strobes missing, 12 unknown output bits
"""


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------
def test_bench_summary():
    assert logic_run.parse_bench(BENCH_TEXT) == 3


def test_bench_summary_clean():
    assert logic_run.parse_bench("logic bench: 10 checks, 0 failed\n") == 0


def test_reset_summary():
    assert logic_run.parse_reset(RESET_TEXT) == 12


@pytest.mark.parametrize("text", [
    "",
    "power-on, ratio 20    4 windows\n",
    "logic bench: 1289 checks, three failed\n",
    "logic bench: 1289 checks\n",
    "logic bench: 1289 checks, 0 failed (watchdog)\n",
    "logic bench: 0 checks, 0 failed\n",
    "logic bench: 10 checks, 11 failed\n",
    "logic bench: 10 checks, 0 failed\nlogic bench: 10 checks, 0 failed\n",
    "logic bench: 10 checks, 0 failed\nlogic bench: garbled\n",
])
def test_bad_bench_summary_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_bench(text)


@pytest.mark.parametrize("text", [
    "",
    "fast lane: 3826 samples, 25 strobes, 0 unknown output bits\n",
    "reset test: 7652 samples, 0 strobes missing, -1 unknown output bits\n",
    "reset test: 7652 samples, 0 unknown output bits\n",
    "reset test: 0 samples, 0 strobes missing, 0 unknown output bits\n",
    "reset test: 7652 samples, 4 strobes missing, 0 unknown output bits\n",
])
def test_bad_reset_summary_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_reset(text)


def test_missing_strobes_with_unknown_outputs_is_a_result():
    text = "reset test: 7652 samples, 4 strobes missing, 30 unknown output bits\n"
    assert logic_run.parse_reset(text) == 30


# ----------------------------------------------------------------------------
# Cell models of the kit
# ----------------------------------------------------------------------------
def fake_kit(root, names=logic_run.CELL_MODELS):
    folder = root / logic_run.CELL_MODEL_DIR
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("// cell models\n")
    return folder


def test_cell_models_in_compile_order(tmp_path):
    folder = fake_kit(tmp_path)
    models = logic_run.cell_models({"PDK_ROOT": str(tmp_path)})
    assert models == [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


@pytest.mark.parametrize("missing", logic_run.CELL_MODELS)
def test_missing_cell_model_is_an_error(tmp_path, missing):
    fake_kit(tmp_path, [name for name in logic_run.CELL_MODELS if name != missing])
    with pytest.raises(logic_run.BenchError, match=missing):
        logic_run.cell_models({"PDK_ROOT": str(tmp_path)})


@pytest.mark.parametrize("environ", [{}, {"PDK_ROOT": ""}])
def test_unset_pdk_root_is_an_error(environ):
    with pytest.raises(logic_run.BenchError, match="PDK_ROOT"):
        logic_run.cell_models(environ)


# ----------------------------------------------------------------------------
# Runs that cannot finish
# ----------------------------------------------------------------------------
def run_script(tmp_path, *arguments, path=None, pdk_root=None):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    if path is not None:
        env["PATH"] = path
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_unset_pdk_root_fails(tmp_path):
    run = run_script(tmp_path, pdk_root="")
    assert run.returncode != 0
    assert "PDK_ROOT is not set" in run.stderr
    assert " = " not in run.stdout


def test_missing_cell_model_fails(tmp_path):
    fake_kit(tmp_path / "kit", ["primitives.v"])
    run = run_script(tmp_path, pdk_root=str(tmp_path / "kit"))
    assert run.returncode != 0
    assert "sky130_fd_sc_hd.v not found" in run.stderr
    assert " = " not in run.stdout


def test_missing_simulator_fails(tmp_path):
    run = run_script(tmp_path, path=str(tmp_path))
    assert run.returncode != 0
    assert "iverilog not found" in run.stderr
    assert " = " not in run.stdout


def test_missing_rtl_fails(tmp_path):
    run = run_script(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "tally_logic.sv"
    broken.write_text("module tally_logic (input FSIG);\n  assign = ;\nendmodule\n")
    run = run_script(tmp_path, "--rtl", str(broken))
    assert run.returncode != 0
    assert "iverilog failed" in run.stderr
    assert " = " not in run.stdout


def test_missing_work_folder_fails(tmp_path):
    run = run_script(tmp_path / "absent")
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_simulator_crash_fails(tmp_path):
    crashing = tmp_path / "tally_logic.sv"
    crashing.write_text(
        "module tally_logic (input FSIG, FWIN, RST_N, input [1:0] WLEN, input [1:0] NPOW,\n"
        "                    output [16:0] COUNT, output COUNT_VALID, output [95:0] ACC,\n"
        "                    output ACC_OVF);\n"
        "  initial $fatal(1, \"stop\");\n"
        "endmodule\n")
    run = run_script(tmp_path, "--rtl", str(crashing))
    assert run.returncode != 0
    assert "vvp exited" in run.stderr
    assert " = " not in run.stdout
