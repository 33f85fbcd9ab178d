# ============================================================================
# model.py  model bench: block runs, fit, model and transistor counts
# ============================================================================
import math

from measure.model_blocks import SETTINGS_MEV, block_runs, core_parameters, model_deviation_pct
from measure.model_fit import (COLD_C, HOT_C, LONG_WINDOW_CYCLES, count_error_pct, count_ratio,
                               frequency_error_pct, power_dea_mev, ratio_error_pct, window_count,
                               window_current, worst_pct)
from measure.model_run import (POWER4_SETTING_MEV, POWER4_TEMPERATURES_C, RATIO_SETTING_MEV,
                               WINDOW_CYCLES, model_parameters, model_run)
from measure.model_transistor import (CHECK_SETTING_MEV, CHECK_TEMPERATURES_C, check_runs,
                                      period_runs, ring_runs)
from measure.spice import environment
from measure.waveform import report

POWER4                = 4
COUNT4_TEMPERATURES_C = (25, 50)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def count_figures(prefix, cases):
    """Model and transistor counts of each case, their errors and the worst error."""
    figures = {}
    errors = []
    for name, modelled, transistor in cases:
        error = count_error_pct(modelled, transistor)
        errors.append(error)
        figures[f"{prefix}_{name}_transistor"] = transistor
        figures[f"{prefix}_{name}_model"] = modelled
        figures[f"{prefix}_{name}_error_pct"] = error
    figures[f"{prefix}_error_pct"] = worst_pct(errors)
    return figures


def main():
    directory, header, netlist, vdd = environment()
    values = block_runs(directory, header, netlist, vdd)
    ileak, eleak, settings = core_parameters(values)
    constants, spread = ring_runs(directory, header, netlist, vdd)
    signal, window, pins = period_runs(directory, header, netlist, vdd, values)
    signal_check, window_check, ring_check = check_runs(directory, header, netlist, vdd,
                                                        settings[CHECK_SETTING_MEV], constants)
    ratio, power4, ring = model_parameters(settings, pins, constants)
    phases = model_run(directory, ratio, power4, ring)

    # Period ratio of the short runs against the model's count ratio, both at the
    # two temperatures of the fit, where K cancels
    cold = (signal[RATIO_SETTING_MEV, COLD_C], window[COLD_C])
    hot = (signal[RATIO_SETTING_MEV, HOT_C], window[HOT_C])
    ratio_transistor = count_ratio(cold, hot)
    ratio_model = phases["phase_hot"] / phases["phase_cold"]
    figures = {"ratio_error_pct": ratio_error_pct(ratio_model, ratio_transistor),
               "ratio_transistor": ratio_transistor,
               "ratio_model": ratio_model}

    # Counts at the fit's temperatures, 100 meV, 64-cycle windows
    figures.update(count_figures("count", [
        (name, phases[f"phase_{name}"], window_count(WINDOW_CYCLES, *periods))
        for name, periods in (("cold", cold), ("hot", hot))]))

    # Counts between the fit's temperatures, 200 meV, 4096-cycle windows
    figures.update(count_figures("count4", [
        (f"{celsius}c", phases[f"phase_4_{celsius}"],
         window_count(LONG_WINDOW_CYCLES, signal[POWER4_SETTING_MEV, celsius], window[celsius]))
        for celsius in COUNT4_TEMPERATURES_C]))

    # Counts at temperatures that neither the fit nor the block runs use
    figures.update(count_figures("count_out", [
        (f"{celsius}c", phases[f"phase_out_{celsius}"],
         window_count(WINDOW_CYCLES, signal_check[celsius], window_check[celsius]))
        for celsius in CHECK_TEMPERATURES_C]))

    # Ring frequency K(T) I at a bias and temperature outside the fit
    ring_transistor = 1 / ring_check
    figures["ring_out_transistor_hz"] = ring_transistor
    figures["ring_out_model_hz"] = phases["ring_hz"]
    figures["ring_out_error_pct"] = abs(frequency_error_pct(phases["ring_hz"], ring_transistor))

    # Power-of-4 mode on the model's whole counts
    counts4 = [math.floor(phases[f"phase_4_{celsius}"]) for celsius in POWER4_TEMPERATURES_C]
    figures["dea4_mev"] = power_dea_mev(POWER4_TEMPERATURES_C, counts4, POWER4,
                                        LONG_WINDOW_CYCLES)
    for celsius, count in zip(POWER4_TEMPERATURES_C, counts4):
        figures[f"count4_{celsius}c"] = count

    # Parameters
    for nominal in SETTINGS_MEV:
        figures[f"dea_fit_{nominal}_mev"] = 1000 * settings[nominal]["dea"]
        figures[f"gain_{nominal}"] = settings[nominal]["gain"]
        figures[f"leak_scale_{nominal}"] = settings[nominal]["leak_scale"]
    figures["fit_residual_200"] = settings[POWER4_SETTING_MEV]["residual"]
    figures["model_dev_200_pct"] = model_deviation_pct(values, settings[POWER4_SETTING_MEV],
                                                       POWER4_SETTING_MEV)
    figures["ileak_pa"] = ileak * 1e12
    figures["eleak_ev"] = eleak
    for celsius, name in ((COLD_C, "cold"), (HOT_C, "hot")):
        figures[f"iwin_{name}_na"] = window_current(celsius, ring["vwin_cold"],
                                                    ring["vwin_hot"]) * 1e9
    figures["k_cold_hz_per_na"] = constants[COLD_C] * 1e-9
    figures["k_hot_hz_per_na"] = constants[HOT_C] * 1e-9
    figures["k_spread_pct"] = spread
    return figures


if __name__ == "__main__":
    report(main)
