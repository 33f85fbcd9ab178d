# ============================================================================
# test_spice.py  ngspice runs and their log checks
# ============================================================================
import os

import pytest

from measure import spice
from measure.waveform import MeasureError


# ----------------------------------------------------------------------------
# Analysis temperatures in the logs
# ----------------------------------------------------------------------------
GOOD_LOG = """Circuit: * model rings: one ring with its next stage at 70 c

Reset re-loads circuit * model rings: one ring with its next stage at 70 c
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Reset re-loads circuit * model rings: one ring with its next stage at 70 c
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
"""


def test_good_log_passes():
    assert spice.analysis_temperatures(GOOD_LOG) == [70.0, 70.0]
    spice.check_temperatures("ring.sp", GOOD_LOG, (70, 70))


@pytest.mark.parametrize("text, expected", [
    (GOOD_LOG.replace("TEMP = 70.000000", "TEMP = 0.000000", 1), (70, 70)),
    (GOOD_LOG, (70, 70, 70)),
    (GOOD_LOG, (70,)),
    (GOOD_LOG, (0, 70)),
    ("no analysis\n", (70,)),
])
def test_wrong_missing_or_extra_temperature_fails(text, expected):
    with pytest.raises(MeasureError, match="meant"):
        spice.check_temperatures("ring.sp", text, expected)


def test_garbled_temperature_fails():
    with pytest.raises(MeasureError):
        spice.analysis_temperatures("Doing analysis at TEMP = seventy and TNOM = 27\n")


def test_deck_run_at_the_wrong_temperature_fails(tmp_path):
    (tmp_path / "warm.sp").write_text("warm deck\nV1 a 0 1\nR1 a 0 1k\n"
                                      ".control\noption temp = 40\nop\n.endc\n.end\n")
    spice.run_ngspice(str(tmp_path), "warm.sp", (40,))
    with pytest.raises(MeasureError, match="ran its analyses at 40 C, meant 70 C"):
        spice.run_ngspice(str(tmp_path), "warm.sp", (70,))


def test_failed_operating_point_fails():
    assert spice.FAILURE.search("Warning: source stepping failed")
    assert not spice.FAILURE.search("Warning: Dynamic gmin stepping failed")


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------
def test_failing_deck_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("bad deck\nX1 a b nosuchcell\n.end\n")
    with pytest.raises(MeasureError):
        spice.run_ngspice(str(tmp_path), "bad.sp", ())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "any.sp").write_text("any deck\n.end\n")
    with pytest.raises(MeasureError):
        spice.run_ngspice(str(tmp_path), "any.sp", ())


# ----------------------------------------------------------------------------
# Transient operating point
# ----------------------------------------------------------------------------
# Start of an ngspice 45 log whose first op failed every stepping and fell back
CASES        = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FALLBACK_LOG = os.path.join(CASES, "ngspice_transient_op.log")


def fallback_log():
    with open(FALLBACK_LOG) as handle:
        return handle.read()


def without(text, part):
    return "".join(line + "\n" for line in text.splitlines() if part not in line)


def fake_ngspice(folder, log_text):
    """An ngspice on PATH that writes the given log and exits 0."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat > \"$3\" <<'LOG'\n" + log_text + "LOG\n")
    script.chmod(0o755)


def test_fallback_of_ngspice_45_is_found():
    text = fallback_log()
    assert "Note: Transient op started" in text
    assert spice.FALLBACK.search(text)
    assert not spice.FALLBACK.search(without(text, "Transient op"))


def test_fallback_is_named_with_its_deck_and_cause():
    reason = spice.log_failure("trim_window.sp", fallback_log())
    assert reason.startswith("trim_window.sp: an operating point fell back to a transient run")
    assert "after Warning: source stepping failed" in reason


def test_fallback_alone_fails():
    text = without(fallback_log(), "source stepping failed")
    reason = spice.log_failure("model_blocks.sp", text)
    assert reason.startswith("model_blocks.sp: an operating point fell back")
    assert "after" not in reason


def test_log_without_fallback_or_failure_passes():
    text = without(without(fallback_log(), "Transient op"), "stepping failed")
    assert spice.log_failure("trim_window.sp", text) is None
    assert spice.log_failure("trim_window.sp", text, returncode=1) == "trim_window.sp: exit 1"
    assert spice.log_failure("trim_window.sp", "") == "trim_window.sp: exit 0"


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, without(fallback_log(), "source stepping failed"))
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    (tmp_path / "trim_window.sp").write_text("window deck\n.end\n")
    with pytest.raises(MeasureError, match="trim_window.sp: an operating point fell back"):
        spice.run_ngspice(str(tmp_path), "trim_window.sp", (27,))


def test_same_log_without_the_fallback_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, without(without(fallback_log(), "Transient op"), "stepping failed"))
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    (tmp_path / "trim_window.sp").write_text("window deck\n.end\n")
    spice.run_ngspice(str(tmp_path), "trim_window.sp", (27,))
