# ============================================================================
# test_model_run.py  model equations through OpenVAF and ngspice
# ============================================================================
import math
import os
import subprocess

import pytest

from arrhenius_law import DEA, ELEAK, GAIN, I_REF, ILEAK, floor, inverse_kt, signal
from measure import model_run
from measure.model_transistor import CHECK_SETTING_MEV
from measure.spice import Deck, run_decks
from measure.waveform import read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------
def test_cards_take_each_setting_and_the_ring_readings():
    settings = {100: {"dea": 0.099, "gain": 1.03, "ileak": 0.0, "eleak": ELEAK, "residual": 0.01},
                200: {"dea": DEA, "gain": GAIN, "ileak": ILEAK, "eleak": ELEAK, "residual": 0.02}}
    ratio, power4, ring = model_run.model_parameters(settings, {0: 0.65, 70: 0.79},
                                                     {0: 2.80e11, 70: 2.86e11})
    assert ratio == {"dea": 0.099, "gain": 1.03, "ileak": 0.0, "eleak": ELEAK}
    assert power4 == {"dea": DEA, "gain": GAIN, "ileak": ILEAK, "eleak": ELEAK}
    assert (ring["vwin_cold"], ring["vwin_hot"]) == (0.65, 0.79)
    assert (ring["k_cold"], ring["k_hot"]) == (2.80e11, 2.86e11)
    assert ring["gwin"] == pytest.approx(1e-10)


def test_check_counts_use_the_ratio_card():
    assert model_run.RATIO_SETTING_MEV == CHECK_SETTING_MEV


@pytest.mark.parametrize("celsius, current", [(40, 40e-9), (60, 2e-9)])
def test_ring_card_gives_the_check_bias(celsius, current):
    card = model_run.ring_card(celsius, current)
    assert signal(celsius, card["dea"], card["gain"]) == pytest.approx(current, rel=1e-12)
    assert card["ileak"] == 0


def test_model_deck_reads_the_ring_halfway():
    ring = {"k_cold": 2.8e11, "k_hot": 2.7e11}
    stop = model_run.run_stop(ring)
    assert stop == pytest.approx(1.2 * 4096 / (2.7e11 * 5e-9))
    deck = model_run.model_deck({"dea": 0.1}, {"dea": 0.2}, ring)
    assert f"meas tran phase_ring find v(signal_ring) at={stop / 2:.6g}" in deck.text
    assert f"let ring_hz = phase_ring / {stop / 2:.6g}" in deck.text
    assert "VTEMP_out_40 temp_out_40 0 40" in deck.text


def test_model_line_keeps_nine_digits():
    line = model_run.model_line("tally_ratio", {"dea": 0.0992901234567, "gain": 1.5})
    assert line == ".model tally_ratio tally dea=0.0992901235 gain=1.5"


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
    phases = model_run.model_run(str(tmp_path), ratio, power4, ring)

    def count(celsius, dea, gain, ileak, cycles):
        window = 5e-9 + 1e-9 * (0.65 + 0.14 * celsius / 70)
        return cycles * (signal(celsius, dea, gain) + floor(celsius, ileak, ELEAK)) / window

    assert phases["phase_cold"] == pytest.approx(count(0, 0.1, 1.03, 0, 64), rel=1e-4)
    assert phases["phase_hot"] == pytest.approx(count(70, 0.1, 1.03, 0, 64), rel=1e-4)
    for celsius in (0, 25, 50, 70):
        assert phases[f"phase_4_{celsius}"] == pytest.approx(
            count(celsius, DEA, GAIN, ILEAK, 4096), rel=1e-4)
    for celsius in (10, 40, 60):
        assert phases[f"phase_out_{celsius}"] == pytest.approx(
            count(celsius, 0.1, 1.03, 0, 64), rel=1e-4)

    # K at 40 C lies 4/7 of the way from K(0 C) to K(70 C)
    assert phases["ring_hz"] == pytest.approx((2.80e11 + 0.06e11 * 40 / 70) * 40e-9, rel=1e-5)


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
        circuit += [model_run.model_line(f"tally_{name}", card),
                    f"N_{name} temp signal_{name} window_{name} tally_{name}"]
        measures += [f"meas tran phase_{name} find v(signal_{name}) at=10m",
                     f"print phase_{name} >> trim_run.txt"]
    text = "\n".join(["* trim run: one core at three trim codes and the default, 25 C",
                      "VTEMP temp 0 25", *circuit, ".control", "tran 100u 10m 0 100u uic",
                      *measures, ".endc", ".end", ""])
    run_decks(str(tmp_path), {"trim_run.sp": Deck(text, (model_run.SIMULATOR_DEFAULT_C,))})
    phases = read_values(str(tmp_path / "trim_run.txt"))
    assert phases["phase_default"] == pytest.approx(phases["phase_trim16"], rel=1e-9)
    for code, shift in shifts.items():
        assert phases[f"phase_trim{code}"] / phases["phase_trim16"] == pytest.approx(
            math.exp(-shift * inverse_kt(25)), rel=1e-6)
