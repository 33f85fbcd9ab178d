# ============================================================================
# test_model_blocks.py  block run deck, readings and fit
# ============================================================================
import math
import re

import pytest

from measure import model_blocks
from measure.waveform import MeasureError, read_values

BOLTZMANN_EV = 8.617333262e-5
I_REF        = 500e-9
ILEAK        = 4e-12
ELEAK        = 0.95
GAINS        = {50: 1.02, 100: 1.03, 150: 1.025, 200: 0.96}


def inverse_kt(celsius):
    return 1 / (BOLTZMANN_EV * (celsius + 273.15))


def floor(celsius):
    return ILEAK * math.exp(-ELEAK * (inverse_kt(celsius) - inverse_kt(70)))


def block_values(part=1.0):
    """Block readings of the subthreshold law with the given part of the floor."""
    values = {}
    for setting, nominal in enumerate(model_blocks.SETTINGS_MEV):
        for celsius in model_blocks.BLOCK_TEMPERATURES_C:
            current = GAINS[nominal] * I_REF * math.exp(-nominal / 1000 * inverse_kt(celsius))
            values[f"iout_s{setting}_t{celsius}"] = current + part * floor(celsius)
    for celsius in model_blocks.LEAK_TEMPERATURES_C:
        values[f"floor_t{celsius}"] = floor(celsius)
    return values


# ----------------------------------------------------------------------------
# Deck against its reader
# ----------------------------------------------------------------------------
def test_block_deck_prints_every_key_once():
    deck = model_blocks.block_deck("header.spice", "cells.spice", 1.8)
    printed = re.findall(r"^print (\S+) >> model_blocks.txt$", deck.text, re.MULTILINE)
    assert sorted(printed) == sorted(model_blocks.block_keys())
    assert ".option reltol=1e-6" in deck.text.splitlines()
    assert "XCOREF" not in deck.text


def test_floor_deck_prints_every_floor_once_with_the_gates_off():
    deck = model_blocks.floor_deck("header.spice", "cells.spice", 1.8)
    printed = re.findall(r"^print (\S+) >> model_floor.txt$", deck.text, re.MULTILINE)
    assert printed == model_blocks.floor_keys() == ["floor_t50", "floor_t70"]
    assert deck.temperatures == (50, 70)
    assert "VIREFF irefn  0      -0.3" in deck.text
    # The floor deck has no reference current, which would find no path
    assert "IREF" not in deck.text.replace("VIREFF", "").replace("RIREFF", "")
    assert ".option" not in deck.text


def test_block_deck_starts_each_setting_near_its_operating_point():
    deck = model_blocks.block_deck("header.spice", "cells.spice", 1.62)
    nodeset = [line for line in deck.text.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [model_blocks.core_nodeset("xcore", 1.62, "sel0+2*sel1")]
    assert "v(xcore.sl)={0.062+0.0575*(sel0+2*sel1)}" in nodeset[0]
    assert "v(xcore.d2)={0.769+0.085*(sel0+2*sel1)}" in nodeset[0]


@pytest.mark.parametrize("step, sl, d2", [(0, "0.062", "0.949"), (3, "0.2345", "1.204")])
def test_core_guess_follows_the_setting(step, sl, d2):
    line = model_blocks.core_nodeset("xana.xcore", 1.8, step)
    fields = dict(field.split("=") for field in line.split()[1:])
    assert fields["v(xana.xcore.sl)"] == sl
    assert fields["v(xana.xcore.d2)"] == d2
    assert fields["v(xana.xcore.d1)"] == "0.83"
    assert set(fields) == {f"v(xana.xcore.{node})"
                           for node in ("g1", "tail", "sl", "x", "y", "d1", "d2")}


def test_settings_select_their_lines():
    assert [model_blocks.selection(setting) for setting in range(4)] == [
        (0, 0), (1, 0), (0, 1), (1, 1)]
    values = block_values()
    assert model_blocks.block_current(values, 150, 25) == values["iout_s2_t25"]


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("part", [0.0, 1.0])
def test_fit_recovers_every_setting(part):
    ileak, eleak, settings = model_blocks.core_parameters(block_values(part))
    assert ileak == pytest.approx(ILEAK, rel=1e-9)
    assert eleak == pytest.approx(ELEAK, rel=1e-9)
    for nominal, fitted in settings.items():
        assert fitted["dea"] == pytest.approx(nominal / 1000, rel=1e-6)
        assert fitted["gain"] == pytest.approx(GAINS[nominal], rel=1e-6)
        assert fitted["leak_scale"] == pytest.approx(part, abs=1e-9)
        assert fitted["ileak"] == pytest.approx(part * ILEAK, abs=1e-20)


def test_model_deviation_finds_the_worst_temperature():
    values = block_values()
    _, _, settings = model_blocks.core_parameters(values)
    assert model_blocks.model_deviation_pct(values, settings[200], 200) < 1e-4
    values["iout_s3_t25"] *= 1.02
    values["iout_s3_t50"] *= 0.99
    assert model_blocks.model_deviation_pct(values, settings[200], 200) == pytest.approx(
        100 * (1 - 1 / 1.02), rel=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_block_run_without_its_floor_fails(tmp_path, monkeypatch):
    # A run whose floor deck wrote nothing fails on its missing values
    def fake_run(directory, decks, jobs=1):
        lines = [f"{key} = 1e-9" for key in model_blocks.block_keys()]
        (tmp_path / "model_blocks.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(model_blocks, "run_decks", fake_run)
    with pytest.raises(MeasureError):
        model_blocks.block_runs(str(tmp_path), "header.spice", "cells.spice", 1.8)


def test_missing_block_values_fail(tmp_path):
    lines = [f"{key} = 1e-9" for key in model_blocks.block_keys() if key != "iout_s3_t50"]
    (tmp_path / "model_blocks.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_values(str(tmp_path / "model_blocks.txt"), model_blocks.block_keys())


def test_negative_current_fails_the_fit():
    values = block_values()
    values["iout_s1_t0"] = -1e-12
    with pytest.raises(MeasureError):
        model_blocks.core_parameters(values)
