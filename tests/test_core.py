# ============================================================================
# test_core.py  linearity fit of the core bench
# ============================================================================
import math

import numpy as np
import pytest

from measure_cli import run_measure

BOLTZMANN_EV = 8.617333262e-5
TEMPERATURES_C = (0, 25, 50, 70)
I_REF = 500e-9


def inverse_kt(temperature_c):
    return 1 / (BOLTZMANN_EV * (temperature_c + 273.15))


def core_lines(energy_mev, bow=(0, 0, 0, 0)):
    lines = []
    for temperature, offset in zip(TEMPERATURES_C, bow):
        log_current = math.log(I_REF) - energy_mev / 1000 * inverse_kt(temperature) + offset
        lines.append(f"iout_t{temperature} = {math.exp(log_current):.12e}")
    return lines


def run(tmp_path, lines):
    (tmp_path / "core.txt").write_text("\n".join(lines) + "\n")
    return run_measure("measure.core", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_exact_currents(tmp_path):
    code, figures = run(tmp_path, core_lines(200))
    assert code == 0
    assert figures["dea_mev"] == pytest.approx(200.0, abs=1e-3)
    assert figures["lin_dev"] < 1e-9


def test_sign_of_the_slope(tmp_path):
    # Current falling with temperature gives a negative energy, not 200 meV
    lines = core_lines(200)
    lines = [f"iout_t{t} = {line.split('= ')[1]}" for t, line in zip(TEMPERATURES_C[::-1], lines)]
    code, figures = run(tmp_path, lines)
    assert code == 0
    assert figures["dea_mev"] == pytest.approx(-200.0, rel=0.05)


@pytest.mark.parametrize("bow", [(0, 0.1, 0.1, 0), (0, -0.1, -0.1, 0)])
def test_bow_gives_its_residual(tmp_path, bow):
    # A bow of 0.1 on the middle points leaves a residual near 0.05,
    # whichever way it bends; the points are not evenly spaced in 1/kT
    x = np.array([inverse_kt(t) for t in TEMPERATURES_C])
    matrix = np.column_stack([x, np.ones_like(x)])
    solution = np.linalg.lstsq(matrix, np.array(bow), rcond=None)[0]
    expected = np.max(np.abs(np.array(bow) - matrix @ solution))
    code, figures = run(tmp_path, core_lines(200, bow))
    assert code == 0
    assert 0.045 < expected < 0.06
    assert figures["lin_dev"] == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_temperature(tmp_path):
    code, figures = run(tmp_path, core_lines(200)[:3])
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("index, line", [(0, "iout_t0 = -1e-10"), (2, "iout_t50 = 3.7e-10 A")])
def test_bad_current(tmp_path, index, line):
    lines = core_lines(200)
    lines[index] = line
    code, figures = run(tmp_path, lines)
    assert code != 0
    assert figures == {}


def test_missing_file(tmp_path):
    code, figures = run_measure("measure.core", tmp_path)
    assert code != 0
    assert figures == {}
