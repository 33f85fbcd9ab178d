# ============================================================================
# test_bench_times.py  wall times read from sign-off run folders
# ============================================================================
import os

import pytest

from measure import bench_times
from measure.waveform import MeasureError

START = 1_800_000_000


def make_run(root, bench, run, command, seconds, extra=()):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / f"{command}.cmd").write_text("ngspice -b run.sp\n")
    (folder / command).write_text("done\n")
    os.utime(folder / f"{command}.cmd", (START, START))
    os.utime(folder / command, (START + seconds, START + seconds))
    for name, offset in extra:
        (folder / name).write_text("x\n")
        os.utime(folder / name, (START + offset, START + offset))


def test_deck_and_command_runs_are_timed(tmp_path):
    make_run(tmp_path, "system", "tt", "command.log", 400, [("system_hot.log", 420)])
    make_run(tmp_path, "ring", "ss_cold", "run.log", 90)
    times = bench_times.run_times(str(tmp_path))
    assert times == {("system", "tt"): pytest.approx(420), ("ring", "ss_cold"): pytest.approx(90)}


@pytest.mark.parametrize("first, second", [(30, 700), (700, 30)])
def test_longest_run_comes_first(tmp_path, first, second):
    make_run(tmp_path, "startup", "tt", "run.log", first)
    make_run(tmp_path, "startup", "ff_hot", "run.log", second)
    lines = bench_times.table(bench_times.run_times(str(tmp_path)))
    assert lines[0].split()[1] == ("tt" if first > second else "ff_hot")
    assert lines[0].split()[2] == "700"
    assert lines[-1].split()[-2] == "730"


def test_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "ring", "tt", "run.log", 10)
    os.remove(tmp_path / "ring" / "tt" / "run.log")
    with pytest.raises(MeasureError, match="no run.log"):
        bench_times.run_times(str(tmp_path))


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no bench run"):
        bench_times.run_times(str(tmp_path))
    with pytest.raises(MeasureError, match="not a folder"):
        bench_times.run_times(str(tmp_path / "missing"))
