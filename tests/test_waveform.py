# ============================================================================
# test_waveform.py  readers for ngspice data files
# ============================================================================
import numpy as np
import pytest

from measure.waveform import (MeasureError, level_at, moving_mean, read_transient, read_values,
                              read_vcd, read_wrdata, report, window_mean)

WRDATA = """ time            iout            v(fsig)
 0.00000000e+00  1.00000000e-09  0.00000000e+00
 1.00000000e-06  2.00000000e-09  1.80000000e+00
 3.00000000e-06 -3.50000000e-09  9.00000000e-01
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------
def test_wrdata_columns(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA), ["iout", "v(fsig)"])
    assert list(data) == ["time", "iout", "v(fsig)"]
    assert np.array_equal(data["time"], [0, 1e-6, 3e-6])
    assert np.array_equal(data["iout"], [1e-9, 2e-9, -3.5e-9])
    assert np.array_equal(data["v(fsig)"], [0, 1.8, 0.9])


def test_transient_time(tmp_path):
    time, data = read_transient(write(tmp_path, WRDATA), ["iout"])
    assert np.array_equal(time, [0, 1e-6, 3e-6])
    assert data["iout"][2] == -3.5e-9


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time iout\n",
    " time iout\n 0 1\n 1e-6\n",
    " time iout\n 0 1\n 1e-6 2 3\n",
    " time iout\n 0 1\n 1e-6 2.0x\n",
    " time iout\n 0 1\n 1e-6 nan\n",
    " time iout\n 0 1\n 1e-6 inf\n",
    " time\n 0\n 1\n",
    " time iout iout\n 0 1 2\n",
])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text))


def test_wrdata_missing_vector(tmp_path):
    with pytest.raises(MeasureError, match="fwin"):
        read_wrdata(write(tmp_path, WRDATA), ["iout", "fwin"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.dat"))


def test_transient_time_backwards(tmp_path):
    text = " time iout\n 0 1\n 2e-6 2\n 1e-6 3\n"
    with pytest.raises(MeasureError):
        read_transient(write(tmp_path, text))


# ----------------------------------------------------------------------------
# name = number
# ----------------------------------------------------------------------------
def test_values(tmp_path):
    text = "t_step = 2.000000e-06\n\nvdd = 1.8\niout_s0_t0 = -7.5e-11\n"
    values = read_values(write(tmp_path, text), ["t_step", "vdd"])
    assert values == {"t_step": 2e-6, "vdd": 1.8, "iout_s0_t0": -7.5e-11}


@pytest.mark.parametrize("text", [
    "",
    "t_step 2e-6\n",
    "t_step = \n",
    "= 2e-6\n",
    "t step = 2e-6\n",
    "t_step = 2e-6 3e-6\n",
    "t_step = nan\n",
    "t_step = 2e-6\nt_step = 3e-6\n",
])
def test_values_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_values(write(tmp_path, text))


def test_values_missing_key(tmp_path):
    with pytest.raises(MeasureError, match="vdd"):
        read_values(write(tmp_path, "t_step = 1\n"), ["t_step", "vdd"])


def test_values_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_values(str(tmp_path / "absent.txt"))


# ----------------------------------------------------------------------------
# eprvcd
# ----------------------------------------------------------------------------
# As ngspice 45 writes it for an adc_bridge input and an inverter after it
VCD = """$date December 25, 2026 00:18:04 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! d_in $end
$var wire 1 " d_out $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1004000
x!
#1005000
x"
#1008800
1!
#1009800
0"
"""


def test_vcd_changes(tmp_path):
    changes = read_vcd(write(tmp_path, VCD), ["d_in", "d_out"])
    assert changes["d_in"] == [(0, "0"), (pytest.approx(1.004e-6), "x"),
                               (pytest.approx(1.0088e-6), "1")]
    assert changes["d_out"] == [(0, "1"), (pytest.approx(1.005e-6), "x"),
                                (pytest.approx(1.0098e-6), "0")]


def test_vcd_timescale(tmp_path):
    changes = read_vcd(write(tmp_path, VCD.replace("1 ps", "10 ns")))
    assert changes["d_in"][-1][0] == pytest.approx(1.0088e-2)


def test_level_at_takes_changes_up_to_the_time(tmp_path):
    changes = read_vcd(write(tmp_path, VCD))["d_out"]
    assert level_at(changes, 1.0098e-6 - 1e-12) == "x"
    assert level_at(changes, 1.0098e-6) == "0"
    assert level_at(changes, 1.0097e-6) == "x"
    assert level_at([(1e-6, "1")], 0.5e-6) is None


@pytest.mark.parametrize("old, new", [
    ("$timescale 1 ps $end\n", ""),
    ("$timescale 1 ps $end", "$timescale 3 ps $end"),
    ("$timescale 1 ps $end", "$timescale 1 hours $end"),
    ("$enddefinitions $end", ""),
    ("$enddefinitions $end", "$enddefinitions"),
    ("$var wire 1 \" d_out $end", "$var wire 8 \" d_out $end"),
    ("$var wire 1 \" d_out $end", "$var wire 1 ! d_out $end"),
    ("$var wire 1 \" d_out $end", "$var wire 1 \" d_in $end"),
    ("$var wire 1 \" d_out $end", "$var wire 1 \" d_out"),
    ("#1009800", "#1000000"),
    ("#1009800", "#10098OO"),
    ("1!", "1#"),
    ("1!", "b101 !"),
    ("1!", "garbled"),
])
def test_vcd_garbled(tmp_path, old, new):
    text = VCD.replace(old, new)
    assert text != VCD
    with pytest.raises(MeasureError):
        read_vcd(write(tmp_path, text))


def test_vcd_without_nodes_or_text(tmp_path):
    with pytest.raises(MeasureError):
        read_vcd(write(tmp_path, ""))
    with pytest.raises(MeasureError, match="no \\$var"):
        read_vcd(write(tmp_path, "$timescale 1 ps $end $enddefinitions $end\n#0\n"))


def test_vcd_missing_node(tmp_path):
    with pytest.raises(MeasureError, match="d_valid"):
        read_vcd(write(tmp_path, VCD), ["d_in", "d_valid"])


def test_vcd_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_vcd(str(tmp_path / "absent.vcd"))


# ----------------------------------------------------------------------------
# Window mean and report
# ----------------------------------------------------------------------------
def test_window_mean_weights_time():
    # Dense samples on the low level must not pull the mean down
    time = np.array([0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0])
    level = np.array([0, 0, 0, 0, 0, 0, 1.0])
    assert window_mean(time, level, 0.5, 1.0) == pytest.approx(0.5)
    assert window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5)


def test_window_mean_outside_run():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


def test_moving_mean_centred():
    # A ramp keeps its value under a centred mean, and a pulse is spread
    time = np.linspace(0, 1, 1001)
    centre, mean = moving_mean(time, 3 * time, 0.2)
    assert centre[0] == pytest.approx(0.1) and centre[-1] == pytest.approx(0.9)
    assert np.allclose(mean, 3 * centre)

    pulse = np.where((time >= 0.5) & (time < 0.52), 1.0, 0.0)
    centre, mean = moving_mean(time, pulse, 0.2)
    assert mean.max() == pytest.approx(0.1, rel=0.06)
    assert centre[np.argmax(mean)] == pytest.approx(0.51, abs=0.1)


def test_moving_mean_weights_time():
    # Dense samples early in the run must not pull the mean towards them
    time = np.array([0, 0.01, 0.02, 0.03, 0.5, 1.0])
    centre, mean = moving_mean(time, 2 * time, 0.5)
    assert list(centre) == [0.5]
    assert mean[0] == pytest.approx(1.0)


@pytest.mark.parametrize("span", [0.0, -0.1, 1.0, 2.0])
def test_moving_mean_span_outside_run(span):
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        moving_mean(time, time, span)


def test_report_prints_figures(capsys):
    report(lambda: {"overshoot_pct": 12.0, "lin_dev": 0.0125})
    assert capsys.readouterr().out == "overshoot_pct = 12\nlin_dev = 0.0125\n"


def test_report_failure_prints_nothing(capsys):
    def failing():
        raise MeasureError("no step seen")

    with pytest.raises(SystemExit) as stop:
        report(failing)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no step seen" in output.err
