#!/usr/bin/env python3
# ============================================================================
# run.py  Icarus logic bench and reset test of tally_digital
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT = BENCH_DIR.parents[1]
DEFAULT_RTL = ROOT / "rtl" / "tally_logic.sv"
FRONT_END = [ROOT / "rtl" / "tally_iso.sv", ROOT / "rtl" / "tally_digital.sv"]
CLOCKS = BENCH_DIR / "tally_clocks.sv"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_MODEL_DIR = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TIMEOUT_S = 900

BENCH_SUMMARY = re.compile(r"^logic bench: (\d+) checks, (\d+) failed$", re.MULTILINE)
RESET_SUMMARY = re.compile(
    r"^reset test: (\d+) samples, (\d+) strobes missing, (\d+) unknown output bits$",
    re.MULTILINE)
SUMMARY_START = re.compile(r"^(logic bench|reset test):", re.MULTILINE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------
def _one_summary(text, pattern, name):
    starts = SUMMARY_START.findall(text)
    found = pattern.findall(text)
    if not found:
        if name in starts:
            raise BenchError(f"the {name} summary line is garbled")
        raise BenchError(f"the {name} printed no summary line")
    if len(found) > 1 or starts.count(name) > 1:
        raise BenchError(f"the {name} printed {len(found)} summary lines")
    return [int(value) for value in found[0]]


def parse_bench(text):
    """Failed checks of the logic bench, from its summary line."""
    checks, failed = _one_summary(text, BENCH_SUMMARY, "logic bench")
    if checks == 0:
        raise BenchError("the logic bench made no checks")
    if failed > checks:
        raise BenchError(f"the logic bench reports {failed} failures in {checks} checks")
    return failed


def parse_reset(text):
    """Unknown output bits seen by the reset test, from its summary line."""
    samples, missing, unknown = _one_summary(text, RESET_SUMMARY, "reset test")
    if samples == 0:
        raise BenchError("the reset test sampled no output")
    # Known outputs from logic that never strobes would pass without running
    # a single window, so that case cannot count as a result.
    if unknown == 0 and missing > 0:
        raise BenchError(f"the reset test missed {missing} strobes with no unknown output")
    return unknown


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def cell_models(environ=os.environ):
    """Functional Verilog models of the kit's standard cells."""
    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = [Path(pdk_root) / CELL_MODEL_DIR / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"cell model {model} not found")
    return models


def simulate(name, top, sources, work):
    """Compile and run one testbench; return its output."""
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} not found")

    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", *CELL_DEFINES, "-o", str(image), "-s", top,
         *[str(source) for source in sources]],
        cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    sys.stderr.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {name} with status {compile_run.returncode}")

    try:
        run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=work,
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish within {TIMEOUT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise BenchError(f"vvp exited with status {run.returncode} on {name}")
    return run.stdout


def run_benches(rtl, work):
    design = [*cell_models(), *FRONT_END, rtl, CLOCKS]
    bench_text = simulate("logic_bench", "tally_logic_tb",
                          [*design, BENCH_DIR / "tally_logic_tb.sv"], work)
    reset_text = simulate("logic_reset", "tally_logic_reset_tb",
                          [*design, BENCH_DIR / "tally_logic_reset_tb.sv"], work)

    for line in bench_text.splitlines():
        if line.startswith(("FAIL", "failed checks")):
            print(line, file=sys.stderr)
    failures = parse_bench(bench_text)
    unknown = parse_reset(reset_text)

    for line in (bench_text + reset_text).splitlines():
        if SUMMARY_START.match(line) or line.startswith("strobe delay") or " lane" in line:
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus logic bench and reset test")
    parser.add_argument("--rtl", type=Path, default=DEFAULT_RTL,
                        help="logic source to test (default: rtl/tally_logic.sv)")
    options = parser.parse_args(argv)
    rtl = options.rtl.resolve()

    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if directory:
            work = Path(directory)
            if not work.is_dir():
                raise BenchError(f"SIGNOFF_DIR {directory} is not a folder")
            run_benches(rtl, work)
        else:
            with tempfile.TemporaryDirectory(prefix="tally_logic_") as scratch:
                run_benches(rtl, Path(scratch))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
