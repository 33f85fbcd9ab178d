# ============================================================================
# model_fit.py  parameter fits and window arithmetic of the model bench
# ============================================================================
import math

import numpy as np

from measure.waveform import MeasureError

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15
I_REF        = 500e-9
I_WIN        = 5e-9

# The bench's window reference is 5 nA in parallel with this resistance, which
# draws a little more current from the window ring's bias diode
WINDOW_SOURCE_RESISTANCE = 10e9

# Temperatures of the model's two ring constants and of its leakage floor
COLD_C = 0
HOT_C  = 70

LEAK_SCALES        = np.linspace(0, 1, 1001)
LONG_WINDOW_CYCLES = 4096


# ----------------------------------------------------------------------------
# Arrhenius fits
# ----------------------------------------------------------------------------
def inverse_kt(celsius):
    return 1 / (BOLTZMANN_EV * (np.asarray(celsius, dtype=float) + ZERO_CELSIUS))


def positive(values, label):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(~np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{label} not positive")
    return values


def fit_leakage(temperatures_c, floors):
    """Leakage floor at 70 C in A and its activation energy in eV."""
    floors = positive(floors, "leakage floor")
    if len(floors) < 2 or len(set(temperatures_c)) != len(floors):
        raise MeasureError("leakage floor needs two temperatures or more")
    slope, intercept = np.polyfit(inverse_kt(temperatures_c), np.log(floors), 1)
    return float(np.exp(intercept + slope * inverse_kt(HOT_C))), float(-slope)


def leakage(celsius, ileak, eleak):
    return ileak * np.exp(-eleak * (inverse_kt(celsius) - inverse_kt(HOT_C)))


def arrhenius_line(temperatures_c, currents, ileak, eleak):
    """Slope, intercept and ln residuals of ln(I_OUT - I_leak) against 1/kT."""
    signal = positive(np.asarray(currents, dtype=float) - leakage(temperatures_c, ileak, eleak),
                      "I_OUT above its leakage floor")
    x = inverse_kt(temperatures_c)
    slope, intercept = np.polyfit(x, np.log(signal), 1)
    return slope, intercept, np.log(signal) - (slope * x + intercept)


def fit_core(temperatures_c, currents, ileak, eleak):
    """dEa' in eV, gain g and largest ln residual of I_OUT - I_leak against 1/kT."""
    slope, intercept, residual = arrhenius_line(temperatures_c, currents, ileak, eleak)
    return float(-slope), float(np.exp(intercept) / I_REF), float(np.max(np.abs(residual)))


def fit_core_and_floor(temperatures_c, currents, ileak, eleak):
    """Fraction of the measured floor kept, dEa', g and largest ln residual.

    The fraction is fitted with the line by least squares within 0 to 1, so
    the floor stays only as far as it lowers the residual.
    """
    errors = []
    for scale in LEAK_SCALES:
        try:
            _, _, residual = arrhenius_line(temperatures_c, currents, scale * ileak, eleak)
            errors.append(float(np.sum(residual ** 2)))
        except MeasureError:
            errors.append(math.inf)
    best = int(np.argmin(errors))
    if not math.isfinite(errors[best]):
        raise MeasureError("I_OUT not positive")
    scale = float(LEAK_SCALES[best])
    return (scale, *fit_core(temperatures_c, currents, scale * ileak, eleak))


def core_current(celsius, dea, gain, ileak, eleak):
    """I_OUT of the model: g I_REF exp(-dEa'/kT) + I_leak(T)."""
    return gain * I_REF * np.exp(-dea * inverse_kt(celsius)) + leakage(celsius, ileak, eleak)


def window_current(celsius, vwin_cold, vwin_hot):
    """I_WIN of the model: the source current and its resistance at the ring's pin voltage."""
    vwin = vwin_cold + (vwin_hot - vwin_cold) * (celsius - COLD_C) / (HOT_C - COLD_C)
    return I_WIN + vwin / WINDOW_SOURCE_RESISTANCE


# ----------------------------------------------------------------------------
# Rings and counts
# ----------------------------------------------------------------------------
def oscillator_constant(currents, periods):
    """Mean f/I in Hz/A and the largest deviation of a run from it, in percent."""
    ratios = 1 / (positive(periods, "ring period") * positive(currents, "ring bias"))
    mean = float(np.mean(ratios))
    return mean, float(np.max(np.abs(ratios / mean - 1)) * 100)


def oscillator_constant_at(celsius, constants):
    """K at a temperature, linear between its values at 0 and 70 C, as in the model."""
    k_cold, k_hot = constants[COLD_C], constants[HOT_C]
    return k_cold + (k_hot - k_cold) * (celsius - COLD_C) / (HOT_C - COLD_C)


def window_count(cycles, signal_period, window_period):
    """Signal cycles in a window of the given window-ring cycles."""
    positive((signal_period, window_period), "period")
    return cycles * window_period / signal_period


def count_ratio(cold, hot):
    """count(70 C) / count(0 C), each count given as a pair of (T_sig, T_win)."""
    return window_count(1, *hot) / window_count(1, *cold)


def ratio_error_pct(modelled, transistor):
    positive((modelled, transistor), "count ratio")
    return 100 * abs(modelled / transistor - 1)


def count_error_pct(modelled, transistor):
    """Signed error of a model count against a transistor count, in percent."""
    positive((modelled, transistor), "window count")
    return 100 * (modelled / transistor - 1)


def frequency_error_pct(modelled, transistor):
    """Signed error of a model ring frequency against a transistor ring's, in percent."""
    positive((modelled, transistor), "ring frequency")
    return 100 * (modelled / transistor - 1)


def worst_pct(errors):
    if not errors:
        raise MeasureError("no error to judge")
    return float(max(abs(error) for error in errors))


# ----------------------------------------------------------------------------
# Power modes
# ----------------------------------------------------------------------------
def term(count, power, window_cycles):
    """One window's addend to ACC: count^n shifted to 4096-cycle units."""
    shift = math.log2(LONG_WINDOW_CYCLES / window_cycles)
    if shift != int(shift) or shift < 0:
        raise MeasureError(f"window of {window_cycles} cycles is not 4096 / 2^k")
    if count < 0 or count != int(count):
        raise MeasureError(f"count {count} is not a whole number")
    return int(count) ** power << ((power - 1) * int(shift))


def power_dea_mev(temperatures_c, counts, power, window_cycles):
    """Apparent activation energy of ln(term) against 1/kT, in meV."""
    if len(counts) < 2 or len(set(temperatures_c)) != len(counts):
        raise MeasureError("power fit needs counts at two temperatures or more")
    terms = [term(count, power, window_cycles) for count in counts]
    if min(terms) == 0:
        raise MeasureError("a window count of zero has no logarithm")
    slope, _ = np.polyfit(inverse_kt(temperatures_c), np.log(np.array(terms, dtype=float)), 1)
    return float(-1000 * slope)
