# ============================================================================
# test_arrhenius.py  activation energy fit of the arrhenius bench
# ============================================================================
import math
import os
import subprocess
import sys

import pytest

from measure_cli import run_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN_EV = 8.617333262e-5
TEMPERATURES_C = (0, 25, 50, 70)
I_REF = 500e-9


def inverse_kt(temperature_c):
    return 1 / (BOLTZMANN_EV * (temperature_c + 273.15))


def arrhenius_lines(energies_mev, bow=None, vds=None):
    """Exact Arrhenius currents per setting, with an optional bow on setting 3."""
    lines = []
    for setting, energy in enumerate(energies_mev):
        for index, temperature in enumerate(TEMPERATURES_C):
            log_current = math.log(I_REF) - energy / 1000 * inverse_kt(temperature)
            if bow and setting == 3:
                log_current += bow[index]
            lines.append(f"iout_s{setting}_t{temperature} = {math.exp(log_current):.12e}")
            volts = vds[(setting, temperature)] if vds and (setting, temperature) in vds else 0.3
            lines.append(f"vds_mb_s{setting}_t{temperature} = {volts}")
    return lines


def run(tmp_path, lines):
    (tmp_path / "arrhenius.txt").write_text("\n".join(lines) + "\n")
    return run_measure("measure.arrhenius", tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_exact_currents(tmp_path):
    code, figures = run(tmp_path, arrhenius_lines((50, 100, 150, 200)))
    assert code == 0
    assert figures["dea_mev"] == pytest.approx(200.0, abs=1e-3)
    assert figures["lin_dev"] < 1e-9
    assert figures["dea_50_mev"] == pytest.approx(50.0, abs=1e-3)
    assert figures["dea_100_mev"] == pytest.approx(100.0, abs=1e-3)
    assert figures["dea_150_mev"] == pytest.approx(150.0, abs=1e-3)
    assert figures["dea_200_mev"] == figures["dea_mev"]
    assert figures["vds_mb_min_mv"] == pytest.approx(300.0)


def test_settings_keep_their_order(tmp_path):
    code, figures = run(tmp_path, arrhenius_lines((210, 160, 90, 45)))
    assert code == 0
    assert figures["dea_mev"] == pytest.approx(45.0, abs=1e-3)
    assert figures["dea_50_mev"] == pytest.approx(210.0, abs=1e-3)
    assert figures["dea_150_mev"] == pytest.approx(90.0, abs=1e-3)


def test_bowed_curve(tmp_path):
    # A second difference over the first three points is orthogonal to the
    # line, so the fit is unchanged and the residuals are the bow itself.
    x0, x1, x2 = (inverse_kt(t) for t in TEMPERATURES_C[:3])
    shape = (x2 - x1, x0 - x2, x1 - x0, 0.0)
    scale = 0.04 / max(abs(value) for value in shape)
    bow = [scale * value for value in shape]
    code, figures = run(tmp_path, arrhenius_lines((50, 100, 150, 200), bow=bow))
    assert code == 0
    assert figures["dea_mev"] == pytest.approx(200.0, abs=1e-3)
    assert figures["lin_dev"] == pytest.approx(0.04, rel=1e-4)


@pytest.mark.parametrize("low, high", [((0, 0), (3, 70)), ((3, 70), (0, 0))])
def test_smallest_vds_in_both_orders(tmp_path, low, high):
    vds = {low: 0.105, high: 0.2}
    code, figures = run(tmp_path, arrhenius_lines((50, 100, 150, 200), vds=vds))
    assert code == 0
    assert figures["vds_mb_min_mv"] == pytest.approx(105.0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.arrhenius"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "arrhenius.txt" in result.stderr


def test_missing_signoff_dir():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.arrhenius"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("iout_s3_t50 ")],
    lambda lines: [line for line in lines if not line.startswith("vds_mb_s0_t0 ")],
    lambda lines: lines + ["iout_s3_t70 = 1e-10"],
    lambda lines: lines + ["this line is garbled"],
    lambda lines: [line.replace("iout_s2_t25 = ", "iout_s2_t25 = -") for line in lines],
    lambda lines: ["iout_s1_t0 = 0" if line.startswith("iout_s1_t0 ") else line for line in lines],
    lambda lines: ["iout_s0_t70 = nan" if line.startswith("iout_s0_t70 ") else line
                   for line in lines],
])
def test_bad_input_fails(tmp_path, edit):
    code, figures = run(tmp_path, edit(arrhenius_lines((50, 100, 150, 200))))
    assert code != 0
    assert figures == {}
