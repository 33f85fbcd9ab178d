# ============================================================================
# trim.py  one-temperature offset trim of the string, read through the count
# ============================================================================
import math
import os

import numpy as np

from measure.model_blocks import SETTINGS_MEV, core_nodeset, selection
from measure.model_fit import (COLD_C, HOT_C, I_REF, I_WIN, WINDOW_SOURCE_RESISTANCE, inverse_kt,
                               window_count)
from measure.model_transistor import reference_line_file, signal_limit
from measure.spice import Deck, environment, run_decks
from measure.string_trim import CODES, STEP_MEV, UNTRIMMED, trim_nets
from measure.waveform import (MeasureError, crossings, read_transient, read_values, report,
                              window_mean)

# The trim reads 16 windows of 4096 cycles at 200 meV, about 1,280 counts at
# 0 C, and judges the count's slope between 0 and 70 C
TRIM_SETTING_MEV = 200
OTHER_SETTINGS   = (50, 100, 150)
WINDOW_CYCLES    = 4096
TRIM_WINDOWS     = 16
T0_ERROR_C       = 0.5

# Design constants, fixed once from the untrimmed counts of the typical,
# nominal run (its g0_run and slope_ratio_run)
G0          = 0.95550
SLOPE_RATIO = 1.0003

# Each ring run starts from its power-up state (N1 high), so OUT first falls
# a third of a period in and first rises at 0.8 of one. A run of 1.95 periods
# holds one whole period between falling edges and one between rising
# edges. The first runs, at T0, have 40% to spare on the estimated
# capacitance; the later runs take the capacitance that those gave, with 20%
# to spare (8% left one mismatch sample with one whole period at 90 nA and
# 70 C). The step limit matters little, since the edges set the steps.
RING_CAPACITANCE  = 2.0e-12
FIRST_RUN_PERIODS = 2.5
RUN_PERIODS       = 2.2
STEPS_A_PERIOD    = 200
PERIOD_SPREAD     = 0.002

# Operating points of two passes of one sample must agree to this share
REPEAT_TOLERANCE = 1e-6

# Step of the short transient whose initial point gives a ring's bias
BIAS_STEP = 1e-9

# The window reference is an ideal sink with WINDOW_SOURCE_RESISTANCE across
# the pin. Its ideal part is set at each temperature so that I_WIN flows at
# the pin voltage of the held initial point; a second pass follows the small
# move of the pin voltage under the first pass's current. The run's mean pin
# current must then be I_WIN to within PIN_TOLERANCE, since the count's
# prefactor takes I_REF / I_WIN = 100.
PIN_PASSES    = 2
PIN_TOLERANCE = 1e-4


# Every deck of a sample includes the same header with the same seed, so its
# devices draw their mismatch from one sequence, in the deck's order. The
# signal ring's deck draws first (its limit line, then the ring), the window
# ring's next (its limit, then the ring), the string and core last. Each later
# deck first places, with every pin on ground, copies of the blocks that the
# earlier decks draw, in their order, so that the two rings and the string
# with the core take disjoint stretches of the sequence, as three blocks of
# one part do. Every node of the copies rests at 0 V.
SIGNAL_DRAWS = (("XRSREF", "reference_line", 3), ("XRSIG", "ring", 5))
WINDOW_DRAWS = (("XRWLIM", "ring_limit", 4), ("XRWIN", "ring", 5))


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
def positive(value, label):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{label} is not positive: {value!r}")
    return value


def expected_count(celsius, energy_ev, g0=G0, windows=TRIM_WINDOWS):
    """Count of the subthreshold law, N = W g0 (I_REF / I_WIN) exp(-E / kT0)."""
    return windows * WINDOW_CYCLES * g0 * I_REF / I_WIN * math.exp(-energy_ev * inverse_kt(celsius))


def one_temperature_dea(count, celsius, g0=G0, windows=TRIM_WINDOWS):
    """dEa in eV that the count at one temperature gives: kT0 ln(W g0 I_REF / I_WIN / count)."""
    positive(count, "trim count")
    prefactor = windows * WINDOW_CYCLES * g0 * I_REF / I_WIN
    return math.log(prefactor / count) / inverse_kt(celsius)


def trim_code(count, celsius, g0=G0, slope_ratio=SLOPE_RATIO):
    """Code and offset in meV from the count at T0, against the 200 meV target."""
    slope = slope_ratio * one_temperature_dea(count, celsius, g0)
    offset_mev = 1000 * slope - TRIM_SETTING_MEV
    code = UNTRIMMED - int(round(offset_mev / STEP_MEV))
    return min(max(code, 0), CODES - 1), offset_mev


def count_dea_mev(cold_count, hot_count):
    """Apparent activation energy of the count between 0 and 70 C, in meV."""
    positive(cold_count, "count at 0 C")
    positive(hot_count, "count at 70 C")
    return 1000 * math.log(hot_count / cold_count) / (inverse_kt(COLD_C) - inverse_kt(HOT_C))


def error_pct(dea_mev, setting_mev):
    return 100 * (dea_mev / setting_mev - 1)


def design_constants(cold_count, hot_count, t0_count, t0_celsius, windows=TRIM_WINDOWS):
    """g0 and the slope ratio that these untrimmed counts give."""
    slope_ev = count_dea_mev(cold_count, hot_count) / 1000
    prefactor = cold_count * math.exp(slope_ev * inverse_kt(COLD_C))
    g0 = prefactor / (windows * WINDOW_CYCLES * I_REF / I_WIN)
    return g0, slope_ev / one_temperature_dea(t0_count, t0_celsius, g0, windows)


def settled_period(time, signal, level, label):
    """Mean of the whole periods between falling and between rising edges.

    Fewer than two periods, or a spread over PERIOD_SPREAD (an extra or
    missing edge, or a ring that has not settled), fails.
    """
    periods = np.concatenate([np.diff(crossings(time, signal, level, rising))
                              for rising in (False, True)])
    if len(periods) < 2:
        raise MeasureError(f"{label} makes {len(periods)} whole periods, 2 needed")
    mean = float(np.mean(periods))
    if np.max(np.abs(periods / mean - 1)) > PERIOD_SPREAD:
        raise MeasureError(f"{label} has an extra or missing edge or has not settled "
                           f"(periods {np.min(periods):.6g} to {np.max(periods):.6g} s)")
    return mean


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def rest_copies(blocks):
    """Copies of blocks with every pin on ground, which only take their draws."""
    lines = [f".include {reference_line_file()}"] if any(
        cell == "reference_line" for _, cell, _ in blocks) else []
    lines += [f"{name:<6} {' '.join(['0'] * pins)} {cell}" for name, cell, pins in blocks]
    return "\n".join(lines)


def core_key(setting_mev, celsius, code):
    return f"iout_{setting_mev}_{celsius:g}c_{code}".replace(".", "p").replace("-", "m")


def core_deck(header, netlist, vdd, points, name):
    """Operating points of the string and core, loaded by the signal ring's input."""
    control = []
    for setting_mev, celsius, code in points:
        sel0, sel1 = selection(SETTINGS_MEV.index(setting_mev))
        control += [f"alterparam sel0 = {sel0}", f"alterparam sel1 = {sel1}"]
        control += [f"alterparam trim{bit} = {code >> bit & 1}" for bit in range(5)]
        key = core_key(setting_mev, celsius, code)
        control += ["reset", f"option temp = {celsius:g}", "op", f"let {key} = -i(vam)",
                    f"print {key} >> {name}.txt", "destroy all"]
    trims = "\n".join(f".param trim{bit} = {UNTRIMMED >> bit & 1}" for bit in range(5))
    sources = "\n".join(f"VTRIM{bit} trim{bit}_s 0      {{{vdd}*trim{bit}}}\n"
                        f"RTRIM{bit} trim{bit}_s trim{bit}  1k" for bit in range(5))
    text = f"""\
* trim core: I_OUT of the string and core at each setting, code and temperature
.include {header}
.include {netlist}

.param sel0 = 1
.param sel1 = 1
{trims}

* As in the model bench's block runs, more than the default 100 DC
* iterations, so that no operating point ends in source stepping
.option itl1=1000

* Initial guess of the core's operating point at each setting. From it
* Newton's method converges without stepping, and with the default reltol it
* stopped up to 0.2% away from the solution, so reltol is tightened.
{core_nodeset("xcore", vdd, "sel0+2*sel1")}
.option reltol=1e-6

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VREFS  vref_s 0      0.9
RREFS  vref_s vref   1k
IREF   vdd    iref   {I_REF:g}
RIREF  vdd    iref   10G
VSEL0  sel0_s 0      {{{vdd}*sel0}}
VSEL1  sel1_s 0      {{{vdd}*sel1}}
RSEL0  sel0_s sel0   1k
RSEL1  sel1_s sel1   1k
{sources}

* ----------------------------------------------------------------------------
* The rings' draws, at rest, so that the string and core draw their own
* ----------------------------------------------------------------------------
{rest_copies(SIGNAL_DRAWS + WINDOW_DRAWS)}

* ----------------------------------------------------------------------------
* String and core, loaded by the signal ring's bias network
* ----------------------------------------------------------------------------
XSTR   vref sel0 sel1 {trim_nets()} vg1 vg2 vdd 0 dea_string
XCORE  vg1 vg2 iref iout vdd 0 tl_core
VAM    iout iring 0
XLOAD  iring nb nc vdd 0 ring_bias

.control
shell rm -f {name}.txt
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, tuple(celsius for _, celsius, _ in points))


def ring_file(name, index):
    return f"{name}_{index}.txt"


def ring_vectors(ring):
    """Vectors that each run of the ring writes and its reader needs."""
    return ["v(out)", "i(vamw)"] if ring == "window" else ["v(out)"]


def ring_deck(header, netlist, vdd, corner_c, ring, runs, name):
    """One ring, on a bench current (signal) or on the window reference (window).

    runs are (current, temperature, run length in s); the window ring's
    current is its reference's, whose ideal part is set before each run so
    that I_WIN flows at the pin. A two-step transient at the corner's
    temperature first gives the ring's bias voltage, by which two passes of
    one sample must match.
    """
    if ring == "signal":
        bias = "ISIG   ibias  0      {ibias}\n" + signal_limit()
    elif ring == "window":
        bias = ("* The signal ring's draws, at rest, so that the window ring draws its own\n"
                f"{rest_copies(SIGNAL_DRAWS)}\n"
                f"IWIN   iwin_s 0      {I_WIN:g}\n"
                f"RIWIN  iwin_s 0      {WINDOW_SOURCE_RESISTANCE:g}\n"
                "VAMW   ibias  iwin_s 0\n"
                "XWLIM  ibias  lim    vdd 0 ring_limit")
    else:
        raise MeasureError(f"no ring named {ring!r}")
    # The bias is read at the initial point of a transient, where the .ic
    # line holds the ring in its power-up state. A plain op of the running
    # ring failed in some samples and fell back to a transient op, which
    # stopped before the bias diode had settled.
    control = [f"tran {BIAS_STEP:g} {2 * BIAS_STEP:g} 0 {BIAS_STEP:g}",
               "let nb = v(xdut.nb)[0]", f"print nb > {name}_bias.txt", "destroy all"]
    for index, (current, celsius, length) in enumerate(runs):
        positive(length, f"{ring} ring run length")
        step = length / FIRST_RUN_PERIODS / STEPS_A_PERIOD
        if ring == "signal":
            control += [f"alterparam ibias = {positive(current, 'signal ring bias'):.9g}"]
        control += ["reset", f"option temp = {celsius:g}"]
        if ring == "window":
            for _ in range(PIN_PASSES):
                control += [f"tran {BIAS_STEP:g} {2 * BIAS_STEP:g} 0 {BIAS_STEP:g}",
                            f"let iwin_set = {I_WIN:g} - v(ibias)[0] / "
                            f"{WINDOW_SOURCE_RESISTANCE:g}",
                            "alter iwin dc = $&iwin_set"]
        control += [f"tran {step:.6g} {length:.6g} 0 {step:.6g}",
                    f"wrdata {ring_file(name, index)} {' '.join(ring_vectors(ring))}",
                    "destroy all"]
    text = f"""\
* trim {ring} ring: ring periods at the currents of the trim
.include {header}
.include {netlist}

.param ibias = 100p

* The stage edges need gear and tight charge tolerances beside the slow nodes
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

VDD    vdd    0      {vdd}
{bias}
XDUT   ibias  lim    out    vdd 0 ring
CWO    out    0      5f

* The ring starts from its power-up state (N1 high)
.ic v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)=0

.save {' '.join(ring_vectors(ring))} v(xdut.nb){" v(ibias)" if ring == "window" else ""}

.control
set wr_singlescale
set wr_vecnames
shell rm -f {name}_bias.txt
{chr(10).join(control)}
.endc

.end
"""
    analyses = 1 + PIN_PASSES if ring == "window" else 1
    return Deck(text, (corner_c,) + tuple(celsius for _, celsius, _ in runs
                                          for _ in range(analyses)))


# ----------------------------------------------------------------------------
# Passes
# ----------------------------------------------------------------------------
def core_pass(directory, header, netlist, vdd, points, name):
    """I_OUT in A at each (setting, temperature, code)."""
    run_decks(directory, {f"{name}.sp": core_deck(header, netlist, vdd, points, name)})
    keys = [core_key(*point) for point in points]
    values = read_values(os.path.join(directory, f"{name}.txt"), keys)
    return {point: positive(values[core_key(*point)], f"I_OUT at {point}") for point in points}


def read_run(path, ring, vdd, label):
    """Period of one ring run and, for the window ring, its mean pin current."""
    time, data = read_transient(path, ring_vectors(ring))
    period = settled_period(time, data["v(out)"], vdd / 2, label)
    if ring != "window":
        return period, None
    return period, check_pin_current(
        pin_current(time, data["v(out)"], data["i(vamw)"], vdd / 2, label), label)


def ring_pass(directory, header, netlist, vdd, corner_c, ring, runs, name):
    """Bias voltage of the ring, the period of each run and, for the window
    ring, each run's mean pin current, in order."""
    run_decks(directory, {f"{name}.sp": ring_deck(header, netlist, vdd, corner_c, ring, runs,
                                                  name)})
    bias = read_values(os.path.join(directory, f"{name}_bias.txt"), ["nb"])
    periods, pins = [], []
    for index, (current, celsius, _) in enumerate(runs):
        label = f"{ring} ring at {celsius:g} C" + (f", {current:.4g} A" if current else "")
        period, pin = read_run(os.path.join(directory, ring_file(name, index)), ring, vdd, label)
        periods.append(period)
        pins.append(pin)
    return bias, periods, pins


def pin_current(time, signal, current, level, label):
    """Mean pin current between the first and last falling edges of OUT."""
    falls = crossings(time, signal, level, False)
    if len(falls) < 2:
        raise MeasureError(f"{label} makes {max(len(falls) - 1, 0)} whole periods, 1 needed "
                           "for its pin current")
    return window_mean(time, current, falls[0], falls[-1])


def check_pin_current(current, label):
    """The window ring's reference must deliver I_WIN at the pin."""
    if not math.isfinite(current) or abs(current / I_WIN - 1) > PIN_TOLERANCE:
        raise MeasureError(f"{label}: the window reference delivers {current!r} A at the pin, "
                           f"not {I_WIN:g} A")
    return current


def check_repeat(first, second, label):
    """Two passes of one sample must see the same circuit."""
    for key in first:
        if key not in second or abs(second[key] - first[key]) > REPEAT_TOLERANCE * abs(first[key]):
            raise MeasureError(f"{label} differs between two passes of the same sample "
                               f"({key}: {first[key]!r} against {second.get(key)!r})")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise MeasureError("SIGNOFF_TEMP not set") from None
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None


def run_length(capacitance, vdd, current, periods):
    return periods * capacitance * vdd / current


def main():
    directory, header, netlist, vdd = environment()
    t0 = corner_temperature()
    total = TRIM_WINDOWS * WINDOW_CYCLES

    # Trim count at T0, untrimmed, and the window ring at every temperature
    start = (TRIM_SETTING_MEV, t0, UNTRIMMED)
    first_core = core_pass(directory, header, netlist, vdd, [start], "trim_core_t0")
    signal_bias, (signal_t0,), _ = ring_pass(
        directory, header, netlist, vdd, t0, "signal",
        [(first_core[start], t0, run_length(RING_CAPACITANCE, vdd, first_core[start],
                                            FIRST_RUN_PERIODS))], "trim_signal_t0")
    temperatures = sorted({t0, COLD_C, HOT_C})
    _, window_periods, window_pins = ring_pass(
        directory, header, netlist, vdd, t0, "window",
        [(None, celsius, run_length(RING_CAPACITANCE, vdd, I_WIN, FIRST_RUN_PERIODS))
         for celsius in temperatures], "trim_window")
    window = dict(zip(temperatures, window_periods))
    pin = dict(zip(temperatures, window_pins))
    count_t0 = math.floor(window_count(total, signal_t0, window[t0]))
    code, offset_mev = trim_code(count_t0, t0)
    code_off, _ = trim_code(count_t0, t0 + T0_ERROR_C)

    # I_OUT at 0 and 70 C: untrimmed, trimmed, trimmed with T0 off, other settings
    points = [start]
    for celsius in (COLD_C, HOT_C):
        for setting_mev, point_code in ([(TRIM_SETTING_MEV, UNTRIMMED), (TRIM_SETTING_MEV, code),
                                         (TRIM_SETTING_MEV, code_off)]
                                        + [(setting, code) for setting in OTHER_SETTINGS]):
            point = (setting_mev, celsius, point_code)
            if point not in points:
                points.append(point)
    currents = core_pass(directory, header, netlist, vdd, points, "trim_core")
    check_repeat({start: first_core[start]}, currents, "I_OUT at T0")

    # Signal ring periods at 0 and 70 C
    capacitance = signal_t0 * first_core[start] / vdd
    runs = [(currents[point], point[1], run_length(capacitance, vdd, currents[point], RUN_PERIODS))
            for point in points[1:]]
    bias, periods, _ = ring_pass(directory, header, netlist, vdd, t0, "signal", runs,
                                 "trim_signal")
    check_repeat(signal_bias, bias, "signal ring bias")
    signal = dict(zip(points[1:], periods))
    signal[start] = signal_t0

    def counts(setting_mev, point_code):
        return [window_count(total, signal[setting_mev, celsius, point_code], window[celsius])
                for celsius in (COLD_C, HOT_C)]

    trimmed = count_dea_mev(*counts(TRIM_SETTING_MEV, code))
    untrimmed = count_dea_mev(*counts(TRIM_SETTING_MEV, UNTRIMMED))
    off = count_dea_mev(*counts(TRIM_SETTING_MEV, code_off))
    g0_run, slope_ratio_run = design_constants(*counts(TRIM_SETTING_MEV, UNTRIMMED),
                                               window_count(total, signal_t0, window[t0]), t0)
    figures = {"code": code, "count_t0": count_t0, "iwin_t0_na": 1e9 * pin[t0],
               f"iwin_{COLD_C}c_na": 1e9 * pin[COLD_C], f"iwin_{HOT_C}c_na": 1e9 * pin[HOT_C],
               "offset_mev": offset_mev,
               "dea_mev": trimmed, "dea_error_pct": abs(error_pct(trimmed, TRIM_SETTING_MEV)),
               "dea_untrimmed_mev": untrimmed,
               "untrimmed_error_pct": abs(error_pct(untrimmed, TRIM_SETTING_MEV)),
               "code_t0_off": code_off,
               "t0_off_error_pct": abs(error_pct(off, TRIM_SETTING_MEV))}
    for setting_mev in OTHER_SETTINGS:
        value = count_dea_mev(*counts(setting_mev, code))
        figures[f"dea_{setting_mev}_mev"] = value
        figures[f"error_{setting_mev}_pct"] = error_pct(value, setting_mev)
    figures["g0_run"] = g0_run
    figures["slope_ratio_run"] = slope_ratio_run
    return figures


if __name__ == "__main__":
    report(main)
