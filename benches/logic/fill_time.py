#!/usr/bin/env python3
# ============================================================================
# fill_time.py  time for ACC to reach its largest value
# ============================================================================
import math
import sys

ACC_MAX = 2**96 - 1
COUNT_LIMIT = 2**17
BOLTZMANN_EV = 8.617333262e-5
I_REF = 500e-9
I_WIN = 5e-9
SECONDS_PER_YEAR = 365.25 * 86400
WINDOW_LENGTHS = (64, 256, 1024, 4096)
POWERS = (1, 2, 4)

# Table conditions
FWIN_PERIOD_S = 0.68e-3
DEA_MEV = 50
TEMPERATURES_C = (70, 27)


def signal_ratio(dea_mev, temp_c):
    """FSIG over FWIN, I_OUT / I_WIN with I_OUT = I_REF exp(-dEa/kT)."""
    current = I_REF * math.exp(-dea_mev / 1000 / (BOLTZMANN_EV * (temp_c + 273.15)))
    return current / I_WIN


def mean_term(ratio, length, power):
    """Mean term added to ACC by one window of a steady signal.

    A steady signal gives counts of floor(x) and floor(x) + 1 in the
    proportion that makes their mean x = ratio * length, so the mean power
    is taken over those two counts.
    """
    if length not in WINDOW_LENGTHS:
        raise ValueError(f"window length {length} is not one of {WINDOW_LENGTHS}")
    if power not in POWERS:
        raise ValueError(f"power {power} is not one of {POWERS}")
    if not ratio > 0:
        raise ValueError(f"clock ratio {ratio} is not positive")
    count = ratio * length
    if count + 1 >= COUNT_LIMIT:
        raise ValueError(f"a window count of {count:.0f} does not fit in 17 bits")

    low = math.floor(count)
    share = count - low
    power_mean = (1 - share) * low**power + share * (low + 1) ** power
    shift = (power - 1) * int(math.log2(4096 // length))
    return power_mean * 2**shift


def fill_time_s(ratio, length, power, fwin_period_s):
    """Seconds of steady signal until ACC reaches 2^96 - 1."""
    if not fwin_period_s > 0:
        raise ValueError(f"FWIN period {fwin_period_s} is not positive")
    return ACC_MAX / mean_term(ratio, length, power) * length * fwin_period_s


def fill_time_years(ratio, length, power, fwin_period_s):
    return fill_time_s(ratio, length, power, fwin_period_s) / SECONDS_PER_YEAR


def main():
    for temp_c in TEMPERATURES_C:
        ratio = signal_ratio(DEA_MEV, temp_c)
        print(f"{DEA_MEV} meV, {temp_c} C: I_OUT {ratio * I_WIN * 1e9:.1f} nA, "
              f"{ratio * 64:.0f} counts a 64-cycle window, FWIN period "
              f"{FWIN_PERIOD_S * 1e3:.2f} ms, fill time in years")
        print(f"{'WLEN':>6} {'L':>6}" + "".join(f"{f'power {power}':>12}" for power in POWERS))
        for wlen, length in enumerate(WINDOW_LENGTHS):
            years = [fill_time_years(ratio, length, power, FWIN_PERIOD_S) for power in POWERS]
            print(f"{wlen:>6} {length:>6}" + "".join(f"{value:>12.4g}" for value in years))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
