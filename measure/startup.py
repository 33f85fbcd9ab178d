# ============================================================================
# startup.py  settling of I_OUT after the supply ramp
# ============================================================================
import numpy as np

from measure.waveform import (MeasureError, check_pulses, crossings, moving_mean,
                              read_transient, read_values, report, run_file, window_mean)

WINDOW_CYCLES = 64
SETTLE_BAND = 0.05
PERIODS_AVERAGED = 4

# An output pulse under this share of the window ring's period is an extra
# edge. At 200 meV the signal ring is slower than the window ring, and each
# output holds its level for about half of its own period.
SHORTEST_PULSE = 0.25

# Settling counts from the start of the supply ramp, not its end
RAMP_START = 0.0


def full_swing(time, signal, vdd, after):
    """True if the signal is seen both below 10% and above 90% of vdd after a time."""
    level = signal[time >= after]
    return bool(np.any(level < 0.1 * vdd) and np.any(level > 0.9 * vdd))


def period(time, signal, vdd, after, label):
    """Mean period over the last few full cycles, from rising edges at vdd/2."""
    edges = crossings(time, signal, vdd / 2, rising=True)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise MeasureError(f"{label} makes no full period after the ramp")
    count = min(PERIODS_AVERAGED, len(edges) - 1)
    return (edges[-1] - edges[-1 - count]) / count


def settle_time(time, current):
    """Time from the ramp start until the current stays within 5% of its final value."""
    final = window_mean(time, current, time[-1] - 0.1 * (time[-1] - time[0]), time[-1])
    excess = np.abs(current - final) - SETTLE_BAND * abs(final)
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("I_OUT is outside the 5% band at the end of the run")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - RAMP_START


def main():
    settings = read_values(run_file("startup.txt"), ["t_ramp_end", "vdd"])
    vdd = settings["vdd"]
    ramp_end = settings["t_ramp_end"]
    time, data = read_transient(run_file("startup.dat"), ["iout", "fsig", "fwin"])
    if vdd <= 0:
        raise MeasureError("vdd not positive")
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError(f"t_ramp_end {ramp_end:g} s lies outside the run")

    for ring in ("fsig", "fwin"):
        if not full_swing(time, data[ring], vdd, ramp_end):
            raise MeasureError(f"{ring} makes no full output swing after the ramp")

    # I_OUT is read at the signal ring's bias diode, whose gate takes a kick
    # from every stage edge. It is averaged over one window-ring period, the
    # resolution of a count, so that those kicks are not taken for settling.
    cycle = period(time, data["fwin"], vdd, ramp_end, "fwin")
    window = WINDOW_CYCLES * cycle
    after = time >= ramp_end
    check_pulses(time[after], {ring: (data[ring][after], SHORTEST_PULSE * cycle)
                                for ring in ("fsig", "fwin")}, vdd / 2)
    average_time, average = moving_mean(time, data["iout"], cycle)
    return {
        "settle_windows": settle_time(average_time, average) / window,
        "fwin_hz": WINDOW_CYCLES / window,
    }


if __name__ == "__main__":
    report(main)
