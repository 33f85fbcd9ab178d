# ============================================================================
# retention.py  controller power-down against an uninterrupted run
# ============================================================================
import os

import numpy as np

from measure import spice
from measure.waveform import MeasureError, crossings, read_transient, report, window_mean

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "retention.sp")
RUNS  = ("uninterrupted", "interrupted")

# ----------------------------------------------------------------------------
# Timeline, s
# ----------------------------------------------------------------------------
# FWIN at 1 MHz makes a 64-cycle window 64 us. FSIG at 1.34 times FWIN
# gives 85 or 86 counts a window, whose squares leave ACC[11:6] nonzero at
# power 2. The first strobe comes about 90 us after the reset release, before
# ISO rises, and the next one inside the off time.
FWIN_PERIOD = 1e-6
FSIG_PERIOD = 0.7463e-6
FWIN_DELAY  = 0.25e-6
FSIG_DELAY  = 0.1e-6
CLOCK_EDGE  = 5e-9
EDGE        = 10e-9
RAMP        = 3e-6

TIMELINE = {
    "t_release":  2.05e-6,
    "t_iso_rise": 110e-6,
    "t_down":     125e-6,    # controller supply ramps to 0 V
    "t_mid":      129e-6,    # every pin at mid-rail
    "t_high":     142e-6,    # low pins driven high, high pins at 0 V
    "t_low":      152e-6,    # every pin at 0 V
    "t_up":       154e-6,    # controller supply ramps back
    "t_iso_fall": 160e-6,
}

# A reset in the off time restarts the logic as the supply returns, and its
# first strobe then comes at least 83 FWIN cycles later at power 2 (64-cycle
# window and 19-cycle multiply), while an undisturbed one comes within 64
# cycles of ISO falling. The run ends 110 cycles after ISO falls.
STOP_TIME  = 270e-6
MAX_STEP   = 200e-9
PRINT_STEP = 100e-9

# Readings skip this long after an edge of ISO or of the pins. The supply
# current is averaged over equal windows before and inside the mid-rail part.
SETTLE         = 3e-6
CURRENT_WINDOW = 10e-6

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
STROBE_LEVEL     = 0.5      # dac_bridge outputs swing 0 to 1 V
INTEGER_SLACK    = 0.01
READINGS         = ("count", "acc", "high")
SETTINGS         = ("sel_held1", "sel_held0", "trim_held4", "trim_held3", "trim_held2",
                    "trim_held1", "trim_held0", "wlen_held1", "wlen_held0", "npow_held1",
                    "npow_held0")
LOW_LEVEL        = 0.3      # of VDD; a held output between the two is no level
HIGH_LEVEL       = 0.7
STIMULUS_SLACK   = 0.05     # of VDD

VECTORS = {
    "valid":      "v(valid)",
    "count":      "v(count_value)",
    "acc":        "v(acc_low)",
    "high":       "v(acc_high)",
    "fwin":       "v(fwin)",
    "iso":        "v(iso)",
    "rst_n":      "v(rst_n)",
    "wlen0":      "v(wlen0)",
    "supply":     "-i(vdd)",
    **{name: f"v({name})" for name in SETTINGS},
}


def quiet_window():
    """ISO high and the pins valid, up to the supply ramp."""
    return TIMELINE["t_down"] - CURRENT_WINDOW, TIMELINE["t_down"]


def mid_rail_window():
    return TIMELINE["t_high"] - CURRENT_WINDOW, TIMELINE["t_high"]


def checkpoints():
    """Times at which the held settings are read against their value before ISO rises."""
    return {"held":      TIMELINE["t_down"],
            "mid_rail":  TIMELINE["t_high"],
            "low_high":  TIMELINE["t_low"],
            "all_low":   TIMELINE["t_up"],
            "after":     TIMELINE["t_iso_fall"] + SETTLE}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# ngspice evaluates devices on two threads unless told otherwise, and
# OMP_NUM_THREADS does not reach it
THREADS = "set num_threads=1"


def data_file(name):
    return f"retention_{name}.txt"


def parameters(interrupted):
    values = {**TIMELINE, "ramp": RAMP, "edge": EDGE, "clock_edge": CLOCK_EDGE,
              "fwin_period": FWIN_PERIOD, "fsig_period": FSIG_PERIOD,
              "fwin_delay": FWIN_DELAY, "fsig_delay": FSIG_DELAY,
              "interrupted": int(interrupted)}
    width = max(len(name) for name in values)
    return "\n".join(f".param {name:<{width}} = {value:.9g}" for name, value in values.items())


def deck(header, name):
    bench = "".join(spice.read_bench(BENCH, "xiso"))
    title, _, body = bench.replace("$ROOT", ROOT).partition("\n")
    body = "".join(line for line in body.splitlines(True) if line.strip().lower() != ".end")
    lets = "\n".join(f"let {vector} = {expression}" for vector, expression in VECTORS.items())
    saves = " ".join(sorted({expression.lstrip("-") for expression in VECTORS.values()}))
    return f"""\
* retention, {name} run: {title.lstrip('* ')}
.include {header}

{parameters(name == "interrupted")}
{body}
.control
set wr_singlescale
set wr_vecnames
shell rm -f {data_file(name)}
{THREADS}
save {saves}
tran {PRINT_STEP:.6g} {STOP_TIME:.6g} 0 {MAX_STEP:.6g}
{lets}
wrdata {data_file(name)} {" ".join(VECTORS)}
.endc

.end
"""


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def stimulus_levels(interrupted):
    """RST_N and WLEN0 pins, in VDD, in the mid-rail part and the low-high part."""
    if interrupted:
        return {"mid_rail": {"rst_n": 0.5, "wlen0": 0.5}, "low_high": {"rst_n": 0.0, "wlen0": 1.0}}
    return {"mid_rail": {"rst_n": 1.0, "wlen0": 0.0}, "low_high": {"rst_n": 1.0, "wlen0": 0.0}}


def check_stimulus(name, time, data, vdd):
    """A run whose ISO or pins do not follow its timeline fails."""
    interrupted = name == "interrupted"
    held = (time > TIMELINE["t_iso_rise"] + SETTLE) & (time < TIMELINE["t_iso_fall"] - SETTLE)
    free = (time < TIMELINE["t_iso_rise"] - SETTLE) | (time > TIMELINE["t_iso_fall"] + SETTLE)
    iso = data["iso"] / vdd
    inside = iso[held] > HIGH_LEVEL if interrupted else iso[held] < LOW_LEVEL
    if not (np.all(iso[free] < LOW_LEVEL) and np.all(inside)):
        raise MeasureError(f"ISO of the {name} run does not follow its timeline")
    middles = {"mid_rail": (TIMELINE["t_mid"] + TIMELINE["t_high"]) / 2,
               "low_high": (TIMELINE["t_high"] + TIMELINE["t_low"]) / 2}
    for part, pins in stimulus_levels(interrupted).items():
        for pin, level in pins.items():
            found = float(np.interp(middles[part], time, data[pin])) / vdd
            if abs(found - level) > STIMULUS_SLACK:
                raise MeasureError(f"{pin.upper()} of the {name} run sits at {found:.2f} VDD "
                                   f"in the {part.replace('_', '-')} part, not {level:g} VDD")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def fwin_period(time, fwin, vdd):
    periods = np.diff(crossings(time, fwin, vdd / 2, rising=True))
    if len(periods) < 3:
        raise MeasureError(f"FWIN makes {len(periods)} whole periods, 3 needed")
    return float(np.median(periods))


def first_strobe(time, data, after, label):
    """Time and readings of the first COUNT_VALID strobe after a time, or None."""
    rises = crossings(time, data["valid"], STROBE_LEVEL, rising=True)
    falls = crossings(time, data["valid"], STROBE_LEVEL, rising=False)
    later = rises[rises > after]
    if not len(later):
        return None
    rise = later[0]
    ends = falls[falls > rise]
    if not len(ends):
        raise MeasureError(f"{label} run ends inside its strobe at {rise * 1e6:.2f} us")
    middle = (rise + ends[0]) / 2
    readings = {}
    for reading in READINGS:
        value = float(np.interp(middle, time, data[reading]))
        whole = round(value)
        if abs(value - whole) > INTEGER_SLACK:
            raise MeasureError(f"{label} {reading} at its strobe reads {value:g}, not a whole number")
        readings[reading] = whole
    return rise, readings


def held_bits(time, data, at, vdd):
    """Held settings as 0, 1, or None for a level between the thresholds."""
    bits = {}
    for name in SETTINGS:
        level = float(np.interp(at, time, data[name])) / vdd
        bits[name] = 1 if level > HIGH_LEVEL else 0 if level < LOW_LEVEL else None
    return bits


def settings_changed(time, data, vdd):
    """Held setting bits that differ from their value before ISO rises at any checkpoint."""
    before = held_bits(time, data, TIMELINE["t_iso_rise"] - SETTLE, vdd)
    unknown = [name for name, bit in before.items() if bit is None]
    if unknown:
        raise MeasureError(f"held settings {', '.join(unknown)} have no level before ISO rises")
    changed = set()
    for at in checkpoints().values():
        for name, bit in held_bits(time, data, at, vdd).items():
            if bit != before[name]:
                changed.add(name)
    return len(changed)


def figures(runs, vdd):
    """Figures from the two runs, each (time, data) by run name."""
    missing = [name for name in RUNS if name not in runs]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} run")
    for name in RUNS:
        time, data = runs[name]
        absent = [vector for vector in VECTORS if vector not in data]
        if absent:
            raise MeasureError(f"{name} run lacks {', '.join(absent)}")
        if time[0] > 0 or time[-1] < STOP_TIME * (1 - 1e-6):
            raise MeasureError(f"{name} run covers {time[0]:g} to {time[-1]:g} s, "
                               f"not 0 to {STOP_TIME:g} s")
        check_stimulus(name, time, data, vdd)

    time, data = runs["uninterrupted"]
    period = fwin_period(time, data["fwin"], vdd)
    reference = first_strobe(time, data, TIMELINE["t_iso_fall"], "uninterrupted")
    if reference is None:
        raise MeasureError("uninterrupted run makes no strobe after the off time")
    reference_time, expected = reference

    time, data = runs["interrupted"]
    moved = first_strobe(time, data, TIMELINE["t_iso_fall"], "interrupted")
    quiet = window_mean(time, data["supply"], *quiet_window())
    mid   = window_mean(time, data["supply"], *mid_rail_window())
    result = {}

    # A run that makes no strobe after the off time is given the shift to
    # its end, a lower bound, and every reading counts as different.
    if moved is None:
        result["strobe_shift_cycles"] = (time[-1] - reference_time) / period
        result["reading_mismatch"]    = len(READINGS)
    else:
        moved_time, found = moved
        result["strobe_shift_cycles"] = abs(moved_time - reference_time) / period
        result["reading_mismatch"]    = sum(found[reading] != expected[reading]
                                            for reading in READINGS)
    result["settings_changed"]        = settings_changed(time, data, vdd)
    result["iso_current_rise_na"]     = (mid - quiet) * 1e9

    # Context
    result["iso_current_before_na"]   = quiet * 1e9
    result["iso_current_mid_rail_na"] = mid * 1e9
    result["strobe_uninterrupted_us"] = reference_time * 1e6
    result["count_uninterrupted"]     = expected["count"]
    if moved is not None:
        result["strobe_interrupted_us"] = moved[0] * 1e6
        result["count_interrupted"]     = moved[1]["count"]
    return result


def main():
    directory, header, _, vdd = spice.environment()
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None
    decks = {f"retention_{name}.sp": spice.Deck(deck(header, name), (celsius,)) for name in RUNS}
    spice.run_decks(directory, decks, jobs=len(decks))
    runs = {name: read_transient(os.path.join(directory, data_file(name)), list(VECTORS))
            for name in RUNS}
    return figures(runs, vdd)


if __name__ == "__main__":
    report(main)
