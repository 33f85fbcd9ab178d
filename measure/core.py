# ============================================================================
# core.py  linearity of the translinear core alone
# ============================================================================
from measure.arrhenius import TEMPERATURES_C, fit
from measure.waveform import read_values, report, run_file


def measure(values):
    currents = [values[f"iout_t{temperature}"] for temperature in TEMPERATURES_C]
    dea, deviation = fit(TEMPERATURES_C, currents, "I_OUT")
    return {"lin_dev": deviation, "dea_mev": dea}


def main():
    names = [f"iout_t{temperature}" for temperature in TEMPERATURES_C]
    return measure(read_values(run_file("core.txt"), names))


if __name__ == "__main__":
    report(main)
