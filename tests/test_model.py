# ============================================================================
# test_model.py  parameter fit and window arithmetic of the model bench
# ============================================================================
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN_EV = 8.617333262e-5
I_REF = 500e-9


def inverse_kt(celsius):
    return 1 / (BOLTZMANN_EV * (celsius + 273.15))


def signal(celsius, dea, gain):
    return gain * I_REF * math.exp(-dea * inverse_kt(celsius))


def floor(celsius, ileak, eleak):
    return ileak * math.exp(-eleak * (inverse_kt(celsius) - inverse_kt(70)))


# ----------------------------------------------------------------------------
# Core fit
# ----------------------------------------------------------------------------
# At 200 meV a 20 pA floor is about 3% of I_OUT at 70 C, so a fit that
# ignored it would move dEa' by several meV
DEA, GAIN, ILEAK, ELEAK = 0.2, 0.93, 20e-12, 0.95


def test_leakage_law_recovered():
    temperatures = (50, 70)
    ileak, eleak = model.fit_leakage(temperatures, [floor(t, ILEAK, ELEAK) for t in temperatures])
    assert ileak == pytest.approx(ILEAK, rel=1e-9)
    assert eleak == pytest.approx(ELEAK, rel=1e-9)
    assert model.leakage(25, ileak, eleak) == pytest.approx(floor(25, ILEAK, ELEAK), rel=1e-9)


def test_core_fit_recovers_slope_gain_and_floor():
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) + floor(t, ILEAK, ELEAK) for t in temperatures]
    dea, gain, residual = model.fit_core(temperatures, currents, ILEAK, ELEAK)
    assert dea == pytest.approx(DEA, rel=1e-9)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert residual < 1e-9
    for celsius, current in zip(temperatures, currents):
        assert model.core_current(celsius, dea, gain, ILEAK, ELEAK) == pytest.approx(current)


def test_core_fit_sees_the_floor():
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) + floor(t, ILEAK, ELEAK) for t in temperatures]
    dea, _, _ = model.fit_core(temperatures, currents, 0, ELEAK)
    assert abs(dea - DEA) > 0.003


@pytest.mark.parametrize("part", [0.0, 0.5, 1.0])
def test_floor_is_kept_as_far_as_the_currents_show_it(part):
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) + part * floor(t, ILEAK, ELEAK) for t in temperatures]
    scale, dea, gain, residual = model.fit_core_and_floor(temperatures, currents, ILEAK, ELEAK)
    assert scale == pytest.approx(part, abs=1e-9)
    assert dea == pytest.approx(DEA, rel=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert residual < 1e-6


def test_floor_that_bends_the_line_is_dropped():
    # Currents that bend the other way from an added floor keep none of it
    temperatures = (0, 25, 50, 70)
    currents = [signal(t, DEA, GAIN) - floor(t, ILEAK, ELEAK) for t in temperatures]
    scale, _, _, _ = model.fit_core_and_floor(temperatures, currents, ILEAK, ELEAK)
    assert scale == 0.0


def test_core_fit_is_not_swapped_in_temperature():
    temperatures = (70, 50, 25, 0)
    currents = [signal(t, DEA, GAIN) for t in temperatures]
    dea, gain, _ = model.fit_core(temperatures, currents, 0, ELEAK)
    assert dea == pytest.approx(DEA, rel=1e-9)
    assert gain == pytest.approx(GAIN, rel=1e-9)


@pytest.mark.parametrize("currents", [
    [1e-10, 2e-10, -3e-10, 5e-10],
    [1e-10, 2e-10, float("nan"), 5e-10],
    [1e-10, 2e-10, 3e-10, 1e-11],
])
def test_core_fit_rejects_currents_under_the_floor(currents):
    with pytest.raises(MeasureError):
        model.fit_core((0, 25, 50, 70), currents, 2e-11, 0.0)


@pytest.mark.parametrize("floors", [[0.0, 1e-12], [1e-12], [-1e-12, 1e-12]])
def test_leakage_fit_rejects_bad_floors(floors):
    with pytest.raises(MeasureError):
        model.fit_leakage((50, 70)[:len(floors)], floors)


# ----------------------------------------------------------------------------
# Ring constant and count ratio
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_oscillator_constant_and_worst_spread(order):
    currents = (100e-12, 5e-9, 7.5e-9)[::order]
    constants = (2.8e11, 2.8e11, 2.9e11)[::order]
    periods = [1 / (k * i) for k, i in zip(constants, currents)]
    mean, spread = model.oscillator_constant(currents, periods)
    assert mean == pytest.approx(np.mean(constants))
    assert spread == pytest.approx((2.9e11 / np.mean(constants) - 1) * 100)


def test_window_current_adds_the_source_resistance():
    assert model.window_current(0, 0.65, 0.79) == pytest.approx(5e-9 + 0.65 / 10e9)
    assert model.window_current(70, 0.65, 0.79) == pytest.approx(5e-9 + 0.79 / 10e9)
    assert model.window_current(35, 0.65, 0.79) == pytest.approx(5e-9 + 0.72 / 10e9)


def test_window_count_from_periods():
    # A signal ring 1.5 times faster than the window ring counts 96 in 64 cycles
    assert model.window_count(64, 700e-6 / 1.5, 700e-6) == pytest.approx(96)
    assert model.window_count(4096, 700e-6, 700e-6 / 2) == pytest.approx(2048)
    with pytest.raises(MeasureError):
        model.window_count(64, 0.0, 700e-6)


def test_count_ratio_from_periods():
    # Counts 80 at 0 C and 200 at 70 C in 64-cycle windows
    cold = (700e-6 / 80 * 64, 700e-6)
    hot = (690e-6 / 200 * 64, 690e-6)
    assert model.count_ratio(cold, hot) == pytest.approx(2.5)
    assert model.count_ratio(hot, cold) == pytest.approx(0.4)


def test_ratio_error_in_both_orders():
    assert model.ratio_error_pct(2.5, 2.4) == pytest.approx(100 / 24)
    assert model.ratio_error_pct(2.4, 2.5) == pytest.approx(4.0)


def test_count_error_keeps_its_sign():
    assert model.count_error_pct(102, 100) == pytest.approx(2.0)
    assert model.count_error_pct(100, 102) == pytest.approx(-100 * 2 / 102)
    with pytest.raises(MeasureError):
        model.count_error_pct(100, -1)


@pytest.mark.parametrize("errors", [(0.3, -1.2), (-1.2, 0.3)])
def test_worst_error_in_both_orders(errors):
    assert model.worst_pct(errors) == pytest.approx(1.2)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        model.worst_pct([])


# ----------------------------------------------------------------------------
# Window arithmetic
# ----------------------------------------------------------------------------
def test_terms_take_the_shift_of_the_window():
    assert model.term(81, 1, 4096) == 81
    assert model.term(81, 4, 4096) == 81 ** 4
    assert model.term(3, 4, 64) == 81 << 18
    assert model.term(5, 2, 1024) == 25 << 2
    assert model.term(5, 1, 64) == 5


@pytest.mark.parametrize("count, window", [(3, 100), (-1, 64), (2.5, 64), (3, 8192)])
def test_terms_reject_bad_input(count, window):
    with pytest.raises(MeasureError):
        model.term(count, 4, window)


def test_power_dea_on_known_counts():
    # Four times the count is 256 times the term at power 4
    expected = 1000 * math.log(256) / (inverse_kt(0) - inverse_kt(70))
    assert model.power_dea_mev((0, 70), (100, 400), 4, 4096) == pytest.approx(expected)
    assert model.power_dea_mev((70, 0), (400, 100), 4, 4096) == pytest.approx(expected)
    assert model.power_dea_mev((0, 70), (100, 400), 4, 64) == pytest.approx(expected)
    assert model.power_dea_mev((0, 70), (100, 400), 1, 4096) == pytest.approx(expected / 4)
    assert model.power_dea_mev((0, 70), (400, 100), 4, 4096) == pytest.approx(-expected)


def test_power_dea_rejects_zero_count():
    with pytest.raises(MeasureError):
        model.power_dea_mev((0, 25, 50, 70), (0, 1, 3, 5), 4, 64)


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------
def pulses(rises, widths, stop, vdd=1.8, edge=1e-6):
    """Piecewise-linear pulse train rising at the given times."""
    time = [0.0]
    level = [0.0]
    for rise, width in zip(rises, widths):
        time += [rise, rise + edge, rise + width, rise + width + edge]
        level += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    level.append(0.0)
    return np.array(time), np.array(level)


def test_period_of_known_wave():
    period = 700e-6
    # The first cycle is long, as after a kick, and the duty cycle wanders,
    # so only rising edges give the period
    rises = [100e-6, 100e-6 + 1.3 * period] + [100e-6 + (1.3 + n) * period for n in range(1, 5)]
    widths = [0.5 * period, 0.3 * period, 0.6 * period, 0.2 * period, 0.7 * period, 0.4 * period]
    time, level = pulses(rises, widths, rises[-1] + period)
    assert model.settled_period(time, level, 0.9, "test") == pytest.approx(period, rel=1e-9)


def test_period_needs_three_whole_cycles():
    period = 700e-6
    rises = [100e-6 + n * period for n in range(4)]
    time, level = pulses(rises, [period / 2] * 4, rises[-1] + period)
    with pytest.raises(MeasureError):
        model.settled_period(time, level, 0.9, "test")


def test_drifting_period_fails():
    rises = np.cumsum([100e-6] + [700e-6 * (1 + 0.001 * n) for n in range(6)])
    time, level = pulses(rises, [300e-6] * len(rises), rises[-1] + 800e-6)
    with pytest.raises(MeasureError, match="drifts"):
        model.settled_period(time, level, 0.9, "test")


def test_pin_mean_over_whole_periods():
    # The pin reads 0.7 V for 0.1 of each period and 0.6 V otherwise, so its
    # mean over whole periods is 0.61 V, whatever the start-up does
    period = 700e-6
    rises = [100e-6 + n * period for n in range(7)]
    time, level = pulses(rises, [period / 2] * 7, rises[-1] + period, edge=1e-9)
    fine = np.linspace(time[0], time[-1], 200001)
    pin = np.where(((fine - 100e-6) % period) < 0.1 * period, 0.7, 0.6)
    pin[fine < 100e-6 + period] = 1.8
    mean = model.settled_mean(fine, np.interp(fine, time, level), 0.9, pin)
    assert mean == pytest.approx(0.61, abs=1e-3)


def test_extra_edge_fails():
    period = 700e-6
    rises = sorted([100e-6 + n * period for n in range(6)] + [100e-6 + 2.6 * period])
    widths = [10e-6] * len(rises)
    time, level = pulses(rises, widths, rises[-1] + period)
    with pytest.raises(MeasureError, match="extra or missing edge"):
        model.settled_period(time, level, 0.9, "test")


# ----------------------------------------------------------------------------
# Decks against their readers
# ----------------------------------------------------------------------------
def test_block_deck_prints_every_key_once():
    deck = model.block_deck("header.spice", "cells.spice", 1.8)
    printed = re.findall(r"^print (\S+) >> model_blocks.txt$", deck.text, re.MULTILINE)
    assert sorted(printed) == sorted(model.block_keys())


def test_signal_deck_kicks_both_rings_and_strips_includes():
    deck = model.signal_deck("header.spice", "cells.spice", 1.8, 200, (25, 50), (2e-10, 4e-10))
    assert ".include dea_string.spice" not in deck.text
    assert ".subckt tally_analog" in deck.text
    assert "v(xana.xrsig.n1)=1.8" in deck.text
    assert "v(xana.xrwin.n1)=1.8" in deck.text
    assert "VSEL0  sel0_s 0      1.8" in deck.text
    assert "VSEL1  sel1_s 0      1.8" in deck.text
    assert "RIWIN  vdd    iwin   1k" in deck.text
    # The run at 200 pA lasts 5.5 periods of 2.1 pF x 1.8 V / 200 pA
    assert "tran 6.3e-05 0.10395 0 6.3e-05" in deck.text


def test_window_deck_has_the_bench_source_resistance():
    deck = model.window_deck("header.spice", "cells.spice", 1.8)
    assert "RIWIN  ibias   0     1e+10" in deck.text
    assert deck.temperatures == model.WINDOW_TEMPERATURES_C


def control_temperatures(text):
    """Temperature of each analysis as the control lines set it; None after a reset."""
    celsius = None
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line == "reset":
            celsius = None
        elif line.startswith("option temp = "):
            celsius = float(line.split("=")[1])
        elif line == "op" or line.startswith("tran "):
            found.append(celsius)
    return found


def every_deck():
    yield model.block_deck("header.spice", "cells.spice", 1.8)
    for celsius in model.RING_CURRENTS:
        yield model.ring_deck("header.spice", "cells.spice", 1.8, celsius)
    yield model.window_deck("header.spice", "cells.spice", 1.8)
    for setting, temperatures in model.SIGNAL_RUNS:
        yield model.signal_deck("header.spice", "cells.spice", 1.8, setting, temperatures,
                                [1e-9] * len(temperatures))


@pytest.mark.parametrize("deck", list(every_deck()), ids=lambda deck: deck.text.split(":")[0])
def test_every_reset_is_followed_by_its_temperature(deck):
    found = control_temperatures(deck.text)
    assert None not in found
    assert found == list(deck.temperatures)


def test_ring_deck_at_70_c_runs_at_70_c():
    deck = model.ring_deck("header.spice", "cells.spice", 1.62, 70)
    assert control_temperatures(deck.text) == [70, 70, 70]


# ----------------------------------------------------------------------------
# Model equations, through OpenVAF and ngspice
# ----------------------------------------------------------------------------
@pytest.fixture
def compiled_model(tmp_path):
    osdi = tmp_path / "tally.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "tally.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    return str(init)


def test_model_counts_follow_its_equations(tmp_path, compiled_model, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", compiled_model)
    # The window ring's pin at 0.65 V and 0.79 V behind 1 GOhm adds 13% to 14%
    ring = {"iref": I_REF, "iwin": 5e-9, "gwin": 1e-9, "vwin_cold": 0.65, "vwin_hot": 0.79,
            "k_cold": 2.80e11, "k_hot": 2.86e11}
    ratio = {"dea": 0.1, "gain": 1.03, "ileak": 0.0, "eleak": ELEAK}
    power4 = {"dea": DEA, "gain": GAIN, "ileak": ILEAK, "eleak": ELEAK}
    phases = model.model_run(str(tmp_path), ratio, power4, ring)

    def count(celsius, dea, gain, ileak, cycles):
        window = 5e-9 + 1e-9 * (0.65 + 0.14 * celsius / 70)
        return cycles * (signal(celsius, dea, gain) + floor(celsius, ileak, ELEAK)) / window

    assert phases["phase_cold"] == pytest.approx(count(0, 0.1, 1.03, 0, 64), rel=1e-4)
    assert phases["phase_hot"] == pytest.approx(count(70, 0.1, 1.03, 0, 64), rel=1e-4)
    for celsius in (0, 25, 50, 70):
        assert phases[f"phase_4_{celsius}"] == pytest.approx(
            count(celsius, DEA, GAIN, ILEAK, 4096), rel=1e-4)


def test_trim_code_moves_dea_by_its_step(tmp_path, compiled_model, monkeypatch):
    # At a fixed temperature the phase grows with I_OUT, so code 18 (dEa' up
    # 0.8 meV) slows the signal ring by exp(-0.8 meV / kT) and code 14 speeds it
    monkeypatch.setenv("SPICE_USERINIT_DIR", compiled_model)
    shifts = {14: -0.8e-3, 16: 0.0, 18: 0.8e-3}
    cards = {f"trim{code}": {"dea": DEA, "gain": GAIN, "trim": code} for code in shifts}
    cards["default"] = {"dea": DEA, "gain": GAIN}
    circuit = []
    measures = []
    for name, card in cards.items():
        circuit += [model.model_line(f"tally_{name}", card),
                    f"N_{name} temp signal_{name} window_{name} tally_{name}"]
        measures += [f"meas tran phase_{name} find v(signal_{name}) at=10m",
                     f"print phase_{name} >> trim_run.txt"]
    text = "\n".join(["* trim run: one core at three trim codes and the default, 25 C",
                      "VTEMP temp 0 25", *circuit, ".control", "tran 100u 10m 0 100u uic",
                      *measures, ".endc", ".end", ""])
    model.run_decks(str(tmp_path), {"trim_run.sp": model.Deck(text, (model.SIMULATOR_DEFAULT_C,))})
    phases = model.read_values(str(tmp_path / "trim_run.txt"))
    assert phases["phase_default"] == pytest.approx(phases["phase_trim16"], rel=1e-9)
    for code, shift in shifts.items():
        assert phases[f"phase_trim{code}"] / phases["phase_trim16"] == pytest.approx(
            math.exp(-shift * inverse_kt(25)), rel=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_block_values_fail(tmp_path):
    lines = [f"{key} = 1e-9" for key in model.block_keys() if key != "iout_s3_t50"]
    (tmp_path / "model_blocks.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_values(str(tmp_path / "model_blocks.txt"), model.block_keys())


def test_garbled_ring_file_fails(tmp_path):
    (tmp_path / model.ring_file(0, 0)).write_text("time out\n0 0\n1e-6 garbled\n")
    with pytest.raises(MeasureError):
        model.ring_constants(str(tmp_path), 1.8)


def test_missing_period_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        model.signal_periods(str(tmp_path), 1.8)
    with pytest.raises(MeasureError):
        model.window_periods(str(tmp_path), 1.8)


def test_window_file_without_its_pin_fails(tmp_path):
    for celsius in model.WINDOW_TEMPERATURES_C:
        (tmp_path / model.window_file(celsius)).write_text("time out\n0 0\n1e-6 1.8\n")
    with pytest.raises(MeasureError, match="missing pin"):
        model.window_periods(str(tmp_path), 1.8)


@pytest.mark.parametrize("environment", [
    {},
    {"SIGNOFF_HEADER": "missing.spice", "SIGNOFF_NETLIST": "missing.spice", "SIGNOFF_VDD": "1.8"},
    {"SIGNOFF_VDD": "garbled"},
])
def test_bench_without_its_inputs_fails(tmp_path, environment):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(header), **environment})
    result = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
