# ============================================================================
# arrhenius.py  apparent activation energy and linearity fit
# ============================================================================
import numpy as np

from measure.waveform import MeasureError, read_values, report, run_file

BOLTZMANN_EV = 8.617333262e-5
SETTINGS_MEV = (50, 100, 150, 200)
TEMPERATURES_C = (0, 25, 50, 70)


def keys(prefix):
    return [f"{prefix}_s{setting}_t{temperature}"
            for setting in range(len(SETTINGS_MEV)) for temperature in TEMPERATURES_C]


def fit(temperatures_c, currents, label="current"):
    """Apparent activation energy in meV and largest residual of ln(I)."""
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise MeasureError(f"{label} not positive")
    inverse_kt = 1 / (BOLTZMANN_EV * (np.asarray(temperatures_c, dtype=float) + 273.15))
    log_current = np.log(currents)
    slope, intercept = np.polyfit(inverse_kt, log_current, 1)
    residual = log_current - (slope * inverse_kt + intercept)
    return -1000 * slope, float(np.max(np.abs(residual)))


def measure(values):
    figures = {}
    deviations = {}
    for setting, dea_nominal in enumerate(SETTINGS_MEV):
        currents = [values[f"iout_s{setting}_t{temperature}"] for temperature in TEMPERATURES_C]
        dea, deviations[setting] = fit(TEMPERATURES_C, currents, f"I_OUT of setting {setting}")
        figures[f"dea_{dea_nominal}_mev"] = dea

    vds_mb = min(values[key] for key in keys("vds_mb"))
    return {
        "dea_mev": figures["dea_200_mev"],
        "lin_dev": deviations[3],
        **figures,
        "vds_mb_min_mv": 1000 * vds_mb,
    }


def main():
    values = read_values(run_file("arrhenius.txt"), keys("iout") + keys("vds_mb"))
    return measure(values)


if __name__ == "__main__":
    report(main)
