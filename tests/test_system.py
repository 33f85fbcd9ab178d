# ============================================================================
# test_system.py  whole-circuit bench decks and figures
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import system
from measure.waveform import MeasureError, check_pulses

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_deck_sets_its_temperature_and_stops_at_the_strobe():
    text = system.deck("/run/header.spice", "/run/cells.spice", "hot", 70)
    lines = text.splitlines()
    assert lines[0].startswith("* system at 70 C")
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert not any(line.startswith(".include $ROOT") for line in lines)
    assert "$ROOT" not in text and os.path.join(ROOT, "build") in text
    control = lines.index(".control")
    assert ".end" not in lines[:control]
    assert lines.index("option temp = 70") < next(
        index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "stop when v(valid) > 0.5" in lines
    assert sum(line.startswith("stop when time = ") for line in lines) == 15
    assert sum(line == "resume" for line in lines) == 15
    assert (".subckt tally_analog VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IWIN FSIG FWIN "
            "VDD VSS") in lines


def test_deck_records_every_logic_output_after_the_run():
    text = system.deck("/run/header.spice", "/run/cells.spice", "cold", 0)
    lines = text.splitlines()
    record = next(line for line in lines if line.startswith("eprvcd "))
    nodes = record.split(">")[0].split()[1:]
    assert record.endswith("> system_cold.vcd")
    assert sorted(nodes) == sorted(["d_valid"] + COUNT + ACC + HIGH)
    assert lines.index(record) > max(index for index, line in enumerate(lines) if line == "resume")
    assert not any(line.startswith("meas ") for line in lines)
    # every node read from the record is an output of the logic instance
    outputs = text[text.index("Alogic"):text.index("tally_logic_cosim\n", text.index("Alogic"))]
    assert all(node in outputs.replace("[", " ").replace("]", " ").split() for node in nodes)


def test_pause_points_lie_inside_the_run():
    points = system.reports()
    assert points[0] == pytest.approx(5e-3)
    assert points[-1] == pytest.approx(75e-3)
    assert all(0 < point < system.STOP_TIME for point in points)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def readings(count, acc, high=0.0):
    return {"count": count, "acc": acc, "high": high}


def test_ratio_is_hot_over_cold():
    result = system.figures(readings(96, 96), readings(227, 227))
    assert result["count_cold"] == 96 and result["count_hot"] == 227
    assert result["count_ratio"] == pytest.approx(227 / 96)
    assert result["acc_error"] == 0


@pytest.mark.parametrize("cold, hot, error", [
    (readings(96, 95), readings(227, 227), 1),
    (readings(96, 96), readings(227, 229), 2),
    (readings(96, 96, 1), readings(227, 227), 1),
    (readings(96, 97), readings(227, 226, 1), 3),
])
def test_accumulator_error_sums_both_runs(cold, hot, error):
    assert system.figures(cold, hot)["acc_error"] == error


@pytest.mark.parametrize("cold, hot", [
    (readings(0, 0), readings(227, 227)),
    (readings(96, 96), readings(0, 0)),
    (readings(96.5, 96.5), readings(227, 227)),
])
def test_missing_or_broken_count_fails(cold, hot):
    with pytest.raises(MeasureError):
        system.figures(cold, hot)


# ----------------------------------------------------------------------------
# Logic outputs at the strobe
# ----------------------------------------------------------------------------
# Bit n of COUNT is d_c<n> and bit n of ACC d_a<n>, as the bench names them
COUNT = [f"d_c{bit}" for bit in range(17)]
ACC   = [f"d_a{bit}" for bit in range(12)]
HIGH  = ["d_ahigh", "d_ovf"]


def event_record(path, count, acc, high=(0, 0), strobe=50e-3, later=None, unknown=None):
    """A VCD of the logic outputs: COUNT at 40 ms, ACC at 49 ms, COUNT_VALID at strobe."""
    nodes = ["d_valid"] + COUNT + ACC + HIGH
    codes = {node: chr(33 + index) for index, node in enumerate(nodes)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[node]} {node} $end" for node in nodes]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{codes[node]}" for node in nodes]
    lines += ["$end"]
    changes = []

    def word(moment, bits, value):
        changes.extend((round(moment * 1e12), f"{(value >> weight) & 1}{codes[bit]}")
                       for weight, bit in enumerate(bits))

    word(40e-3, COUNT, count)
    word(49e-3, ACC, acc)
    word(49e-3 + 1e-9, HIGH, high[0] | high[1] << 1)
    if unknown:
        changes.append((round(49e-3 * 1e12), f"x{codes[unknown]}"))
    word(strobe, ["d_valid"], 1)
    if later is not None:
        word(strobe + 1e-9, COUNT, later)
        word(strobe + 2e-9, ["d_valid"], 0)
    for moment in sorted({moment for moment, _ in changes}):
        lines.append(f"#{moment}")
        lines.extend(change for when, change in changes if when == moment)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("count, acc", [(96, 95), (95, 96), (227, 1), (1, 227)])
def test_strobe_reads_count_and_accumulator(tmp_path, count, acc):
    values = system.strobe_readings(event_record(tmp_path / "cold.vcd", count, acc))
    assert values == {"count": count, "acc": acc, "high": 0}


@pytest.mark.parametrize("high, ones", [((1, 0), 1), ((0, 1), 1), ((1, 1), 2)])
def test_strobe_counts_high_bits(tmp_path, high, ones):
    values = system.strobe_readings(event_record(tmp_path / "hot.vcd", 227, 227, high))
    assert values["high"] == ones


def test_strobe_ignores_changes_after_it(tmp_path):
    values = system.strobe_readings(event_record(tmp_path / "hot.vcd", 227, 227, later=5))
    assert values["count"] == 227


def test_strobe_before_the_count_reads_the_reset_value(tmp_path):
    values = system.strobe_readings(event_record(tmp_path / "hot.vcd", 227, 227, strobe=30e-3))
    assert values == {"count": 0, "acc": 0, "high": 0}


def edited_record(tmp_path, old, new):
    """The record of a count of 96 and an ACC of 95 with one edit."""
    path = tmp_path / "cold.vcd"
    event_record(path, 96, 95)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(path)


def test_unknown_strobe_is_no_strobe(tmp_path):
    path = edited_record(tmp_path, "#49000000000\n", "#45000000000\nx!\n#49000000000\n")
    assert system.strobe_readings(path) == {"count": 96, "acc": 95, "high": 0}


def test_unknown_bit_at_the_strobe_fails(tmp_path):
    path = event_record(tmp_path / "cold.vcd", 96, 96, unknown="d_c3")
    with pytest.raises(MeasureError, match="d_c3 is x"):
        system.strobe_readings(path)


def test_strobe_that_never_comes_fails(tmp_path):
    path = edited_record(tmp_path, "#50000000000\n1!", "#50000000000\n0!")
    with pytest.raises(MeasureError, match="never rises"):
        system.strobe_readings(path)


def test_record_without_an_output_fails(tmp_path):
    path = edited_record(tmp_path, " d_ovf $end", " d_other $end")
    with pytest.raises(MeasureError, match="d_ovf"):
        system.strobe_readings(path)


def test_progress_reads_the_last_pause(tmp_path):
    (tmp_path / "progress_cold.txt").write_text("now = 5.000000e-03\nnow = 1.000000e-02\n")
    (tmp_path / "progress_hot.txt").write_text("garbled\n")
    line = system.progress(str(tmp_path))
    assert "0 C at 10 ms" in line and "70 C at 0 ms" in line


def test_bench_without_its_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.system"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not set" in result.stderr


# ----------------------------------------------------------------------------
# Ring periods
# ----------------------------------------------------------------------------
def square(period, cycles, extra=None, step=1e-6):
    """A 0 to 1.8 V square wave; extra adds a 20 us pulse in a low half."""
    time = np.arange(0, period * cycles, step)
    phase = (time / period) % 1
    signal = np.where(phase < 0.5, 1.8, 0.0)
    if extra is not None:
        signal[(time > extra) & (time < extra + 20e-6)] = 1.8
    return time, signal


def test_regular_ring_passes():
    time, signal = square(0.7e-3, 20)
    assert system.median_period(time, signal, 0.9, "FWIN") == pytest.approx(0.7e-3, rel=1e-3)
    check_pulses(time, {"FWIN": (signal, 0.25 * 0.7e-3)}, 0.9)


@pytest.mark.parametrize("extra", [6.0e-3, 0.5e-3])
def test_extra_edge_fails(extra):
    time, signal = square(0.7e-3, 20, extra=extra)
    with pytest.raises(MeasureError, match="extra edge"):
        check_pulses(time, {"FSIG": (signal, 0.25 * 0.7e-3)}, 0.9)


@pytest.mark.parametrize("bad_first", [True, False])
def test_any_output_with_an_extra_edge_fails(bad_first):
    time, good = square(0.7e-3, 20)
    _, bad = square(0.7e-3, 20, extra=6.0e-3)
    outputs = [("FSIG", (bad, 1e-4)), ("FWIN", (good, 1e-4))]
    with pytest.raises(MeasureError, match="FSIG has a pulse of 2e-05 s"):
        check_pulses(time, dict(outputs if bad_first else outputs[::-1]), 0.9)


def test_too_short_a_run_fails():
    time, signal = square(0.7e-3, 3)
    with pytest.raises(MeasureError, match="whole periods"):
        system.median_period(time, signal, 0.9, "FSIG")
    with pytest.raises(MeasureError, match="no whole pulse"):
        check_pulses(time[:500], {"FSIG": (signal[:500], 1e-4)}, 0.9)
