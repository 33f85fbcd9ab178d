# ============================================================================
# model_transistor.py  short transistor runs of both rings
# ============================================================================
import os

import numpy as np

from measure.model_blocks import SETTINGS_MEV, block_current, core_nodeset, selection
from measure.model_fit import (COLD_C, HOT_C, I_WIN, WINDOW_SOURCE_RESISTANCE, core_current,
                               oscillator_constant, oscillator_constant_at)
from measure.spice import Deck, run_decks, strip_includes
from measure.string_trim import UNTRIMMED, trim_nets, trim_sources
from measure.waveform import MeasureError, crossings, read_transient, window_mean

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ANALOG_TOP = os.path.join(ROOT, "ip", "tally_analog.spice")

# signoff passes no job count to a command bench, so one bench run is one
# ngspice process at a time
JOBS = 1

# Ring bias currents for K: the signal currents at 200 and 100 meV, and I_WIN
RING_CURRENTS = {COLD_C: (100e-12, 5e-9, 7.5e-9), HOT_C: (560e-12, 5e-9, 18e-9)}

# Short transistor runs: the window ring alone on the bench's window
# reference, and the signal ring on the string and core at each setting
WINDOW_TEMPERATURES_C = (0, 25, 50, 70)
SIGNAL_RUNS           = ((100, (COLD_C, HOT_C)), (200, (25, 50)))

# Run lengths, from N C_P of one ring
RING_CAPACITANCE = 2.1e-12
RUN_PERIODS      = 5.5
STEPS_A_PERIOD   = 300

# Whole periods kept after the first one. A period far from the median is an
# extra or missing edge, and a drift between the first and last periods means
# that the bias has not settled.
MINIMUM_PERIODS = 3
PERIOD_SPREAD   = 0.01
PERIOD_DRIFT    = 0.002

# Check runs at points that neither the fit nor the block runs use: the
# counts at 100 meV at three temperatures, and the signal ring alone at one
# bias (C, A). Their lengths come from K(T) I, which is known within about 3%
# once the ring runs are done. A run of 2.8 such periods holds two whole
# periods between falling edges and at least one between the rising edges
# after the first fall, which must agree within CHECK_SPREAD.
CHECK_SETTING_MEV    = 100
CHECK_TEMPERATURES_C = (10, 40, 60)
CHECK_RING           = (40, 40e-9)
CHECK_PERIODS        = 2.8
CHECK_MINIMUM        = 3
CHECK_SPREAD         = 0.002


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------
def settled_period(time, signal, level, label):
    """Mean period from rising edges, first cycle left out, once it no longer drifts."""
    edges = crossings(time, signal, level, rising=True)
    periods = np.diff(edges)[1:]
    if len(periods) < MINIMUM_PERIODS:
        raise MeasureError(f"{label} makes {max(len(periods), 0)} whole periods after its "
                           f"first, {MINIMUM_PERIODS} needed")
    median = np.median(periods)
    if np.max(np.abs(periods / median - 1)) > PERIOD_SPREAD:
        raise MeasureError(f"{label} has an extra or missing edge (periods "
                           f"{np.min(periods):.4g} to {np.max(periods):.4g} s)")
    half = len(periods) // 2
    early = np.mean(periods[:half])
    late = np.mean(periods[-half:])
    if abs(late / early - 1) > PERIOD_DRIFT:
        raise MeasureError(f"{label} period drifts by {100 * (late / early - 1):.3g}% "
                           f"within the run, so it has not settled")
    return float(np.mean(periods))


def check_period(time, signal, level, label):
    """Mean of the whole periods between falling edges and between the rising edges after them.

    A rising edge before the first fall can come from the supply ramp, so it
    is left out.
    """
    falls = crossings(time, signal, level, rising=False)
    rises = crossings(time, signal, level, rising=True)
    if len(falls):
        rises = rises[rises > falls[0]]
    periods = np.concatenate([np.diff(falls), np.diff(rises)])
    if len(periods) < CHECK_MINIMUM:
        raise MeasureError(f"{label} makes {len(periods)} whole periods, {CHECK_MINIMUM} needed")
    mean = float(np.mean(periods))
    if np.max(np.abs(periods / mean - 1)) > CHECK_SPREAD:
        raise MeasureError(f"{label} has an extra or missing edge or has not settled "
                           f"(periods {np.min(periods):.6g} to {np.max(periods):.6g} s)")
    return mean


def settled_mean(time, signal, level, values):
    """Time-weighted mean of values over the whole periods that settled_period keeps."""
    edges = crossings(time, signal, level, rising=True)
    if len(edges) < MINIMUM_PERIODS + 2:
        raise MeasureError("too few edges for a mean over whole periods")
    return window_mean(time, values, edges[1], edges[-1])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def analog_top():
    """tally_analog without its includes, since the cells come from the netlist."""
    return strip_includes(ANALOG_TOP, ".subckt tally_analog")


def ring_period(vdd, current):
    return RING_CAPACITANCE * vdd / current


def expected_period(vdd, celsius, current, constants=None):
    """Ring period from N C_P, or from K(T) I once the ring runs have given K."""
    if constants is None:
        return ring_period(vdd, current)
    return 1 / (oscillator_constant_at(celsius, constants) * current)


def transient(period, periods=RUN_PERIODS):
    """tran line for the given nominal periods with the step under period/300."""
    step = period / STEPS_A_PERIOD
    return f"tran {step:.6g} {periods * period:.6g} 0 {step:.6g}"


def ring_file(celsius, index):
    return f"model_ring_{celsius}c_{index}.txt"


def window_file(celsius):
    return f"model_window_{celsius}c.txt"


def reference_line_file():
    """The bench file of the core's reference line, from the project's root."""
    return os.path.join(os.getcwd(), "benches", "reference_line.sp")


def signal_limit():
    """The signal ring's limit line, rebuilt as the core's reference line."""
    return f".include {reference_line_file()}\nXREF   lim     vdd   0 reference_line\n"


def single_ring_deck(title, header, netlist, vdd, source, runs, periods=RUN_PERIODS,
                     constants=None):
    """One ring with its next stage; runs are (temperature, bias, file) in turn."""
    control = []
    for celsius, current, name in runs:
        control += [f"alterparam ibias = {current:.6g}", "reset", f"option temp = {celsius}",
                    transient(expected_period(vdd, celsius, current, constants), periods),
                    "let out = v(out)", "let pin = v(ibias)", f"wrdata {name} out pin"]
    text = f"""\
* {title}
.include {header}
.include {netlist}

.param ibias = 1n
.param tramp = 20u

* ----------------------------------------------------------------------------
* Supply and bias reference
* ----------------------------------------------------------------------------
VSUP   vsupply 0     pwl(0 0 {{tramp}} {vdd})
RSUP   vsupply vdd   1
IBIAS  ibias   0     pwl(0 0 {{tramp}} {{ibias}})
{source}
* ----------------------------------------------------------------------------
* Ring and its next stage
* ----------------------------------------------------------------------------
XDUT   ibias lim out vdd 0 ring
XNEXT  out 0 0 0 vdd vdd qnext sky130_fd_sc_hd__dfxtp_1
CWOUT  out 0 5f

.save v(out) v(ibias)

* The stage edges need gear and tight charge tolerances beside the slow nodes
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, tuple(celsius for celsius, _, _ in runs))


def ring_deck(header, netlist, vdd, celsius):
    runs = [(celsius, current, ring_file(celsius, index))
            for index, current in enumerate(RING_CURRENTS[celsius])]
    return single_ring_deck(f"model rings: one ring with its next stage at {celsius} C",
                            header, netlist, vdd, signal_limit(), runs)


def window_deck(header, netlist, vdd, temperatures_c=WINDOW_TEMPERATURES_C,
                periods=RUN_PERIODS, constants=None):
    runs = [(celsius, I_WIN, window_file(celsius)) for celsius in temperatures_c]
    source = (f"RIWIN  ibias   0     {WINDOW_SOURCE_RESISTANCE:g}\n"
              "XWLIM  ibias   lim   vdd 0 ring_limit\n")
    return single_ring_deck("model window: the window ring on the bench's window reference",
                            header, netlist, vdd, source, runs, periods, constants)


def check_ring_file():
    celsius, current = CHECK_RING
    return f"model_check_ring_{celsius}c_{current * 1e9:g}na.txt"


def check_ring_deck(header, netlist, vdd, constants=None):
    celsius, current = CHECK_RING
    return single_ring_deck(f"model check ring: the signal ring alone at {current * 1e9:g} nA "
                            f"and {celsius} C", header, netlist, vdd, signal_limit(),
                            [(celsius, current, check_ring_file())], CHECK_PERIODS, constants)


def signal_file(setting_mev, celsius):
    return f"model_signal_{setting_mev}_{celsius}c.txt"


def signal_deck(header, netlist, vdd, setting_mev, temperatures_c, currents,
                periods=RUN_PERIODS, constants=None):
    """Signal ring on the string and core of tally_analog; currents set the run lengths."""
    sel0, sel1 = selection(SETTINGS_MEV.index(setting_mev))
    kicks = []
    for ring in ("xrsig", "xrwin"):
        kicks.append(f".ic v(xana.{ring}.n1)={vdd} v(xana.{ring}.n2)=0 "
                     f"v(xana.{ring}.n3)=0")
    control = []
    for celsius, current in zip(temperatures_c, currents):
        control += ["reset", f"option temp = {celsius}",
                    transient(expected_period(vdd, celsius, current, constants), periods),
                    "let fsig = v(fsig)", f"wrdata {signal_file(setting_mev, celsius)} fsig"]
    text = f"""\
* model signal: signal ring of the analog part at {setting_mev} meV
.include {header}
.include {netlist}

{analog_top()}
* With the system bench's tolerances a fast node of the signal ring flipped
* for one step (ff, 1.98 V, 0 C), an extra FSIG edge. Gear and the ring
* bench's charge tolerances keep the edges clean.
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VREFS  vref_s 0      0.9
RREFS  vref_s vref   1k
IREF   vdd    iref   500n
RIREF  vdd    iref   10G

* The window ring's bias pin is held at VDD, so that ring carries no current
* and keeps its power-up state. Its edges would cost time, and its period
* comes from its own run.
RIWIN  vdd    iwin   1k

* {setting_mev} meV: SEL1 = {sel1}, SEL0 = {sel0}
VSEL0  sel0_s 0      {vdd * sel0:g}
VSEL1  sel1_s 0      {vdd * sel1:g}
RSEL0  sel0_s sel0   1k
RSEL1  sel1_s sel1   1k
{trim_sources(vdd, UNTRIMMED)}
* ----------------------------------------------------------------------------
* Analog part and its loads
* ----------------------------------------------------------------------------
XANA   vref sel0 sel1 {trim_nets()} iref iwin fsig fwin vdd 0 tally_analog
CFS    fsig   0      5f
CFW    fwin   0      5f

* The core starts from its operating point, found from the guess of the
* .nodeset line. A ring at its operating point is metastable, so each ring
* starts from its power-up state (N1 high).
{chr(10).join(kicks)}
{core_nodeset("xana.xcore", vdd, SETTINGS_MEV.index(setting_mev))}

.save v(fsig)

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, tuple(temperatures_c))


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def ring_periods_at(directory, vdd, celsius):
    """Periods of the ring runs at one temperature, in the order of RING_CURRENTS."""
    periods = []
    for index, current in enumerate(RING_CURRENTS[celsius]):
        time, data = read_transient(os.path.join(directory, ring_file(celsius, index)), ["out"])
        periods.append(settled_period(time, data["out"], vdd / 2,
                                      f"ring at {current:g} A, {celsius} C"))
    return periods


def ring_periods(directory, vdd):
    return {celsius: ring_periods_at(directory, vdd, celsius) for celsius in RING_CURRENTS}


def ring_constants(directory, vdd):
    constants = {}
    spread = 0.0
    for celsius, periods in ring_periods(directory, vdd).items():
        constants[celsius], deviation = oscillator_constant(RING_CURRENTS[celsius], periods)
        spread = max(spread, deviation)
    return constants, spread


def window_periods(directory, vdd):
    """Period of the window ring and mean voltage of its bias pin, by temperature."""
    periods = {}
    pins = {}
    for celsius in WINDOW_TEMPERATURES_C:
        time, data = read_transient(os.path.join(directory, window_file(celsius)), ["out", "pin"])
        periods[celsius] = settled_period(time, data["out"], vdd / 2,
                                          f"window ring at {celsius} C")
        pins[celsius] = settled_mean(time, data["out"], vdd / 2, data["pin"])
    return periods, pins


def signal_periods(directory, vdd):
    periods = {}
    for setting_mev, temperatures_c in SIGNAL_RUNS:
        for celsius in temperatures_c:
            time, data = read_transient(os.path.join(directory, signal_file(setting_mev, celsius)),
                                        ["fsig"])
            periods[setting_mev, celsius] = settled_period(
                time, data["fsig"], vdd / 2, f"FSIG at {setting_mev} meV, {celsius} C")
    return periods


def check_periods(directory, vdd):
    """Periods of the check runs: signal and window ring by temperature, and the ring alone."""
    signal = {}
    window = {}
    for celsius in CHECK_TEMPERATURES_C:
        time, data = read_transient(
            os.path.join(directory, signal_file(CHECK_SETTING_MEV, celsius)), ["fsig"])
        signal[celsius] = check_period(time, data["fsig"], vdd / 2,
                                       f"FSIG at {CHECK_SETTING_MEV} meV, {celsius} C")
        time, data = read_transient(os.path.join(directory, window_file(celsius)), ["out"])
        window[celsius] = check_period(time, data["out"], vdd / 2, f"window ring at {celsius} C")
    celsius, current = CHECK_RING
    time, data = read_transient(os.path.join(directory, check_ring_file()), ["out"])
    ring = check_period(time, data["out"], vdd / 2, f"ring at {current:g} A, {celsius} C")
    return signal, window, ring


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def ring_runs(directory, header, netlist, vdd, jobs=JOBS):
    run_decks(directory, {f"model_ring_{celsius}c.sp": ring_deck(header, netlist, vdd, celsius)
                          for celsius in RING_CURRENTS}, jobs)
    return ring_constants(directory, vdd)


def period_runs(directory, header, netlist, vdd, values, jobs=JOBS):
    """Short runs of the signal ring on the core and of the window ring alone."""
    decks = {}
    for setting_mev, temperatures_c in SIGNAL_RUNS:
        currents = [block_current(values, setting_mev, celsius) for celsius in temperatures_c]
        decks[f"model_signal_{setting_mev}.sp"] = signal_deck(header, netlist, vdd, setting_mev,
                                                              temperatures_c, currents)
    decks["model_window.sp"] = window_deck(header, netlist, vdd)
    run_decks(directory, decks, jobs)
    return (signal_periods(directory, vdd), *window_periods(directory, vdd))


def check_runs(directory, header, netlist, vdd, fitted, constants, jobs=JOBS):
    """Short runs at the check points; the fitted core and K(T) set their lengths."""
    currents = [core_current(celsius, fitted["dea"], fitted["gain"], fitted["ileak"],
                             fitted["eleak"]) for celsius in CHECK_TEMPERATURES_C]
    decks = {"model_check_signal.sp": signal_deck(header, netlist, vdd, CHECK_SETTING_MEV,
                                                  CHECK_TEMPERATURES_C, currents, CHECK_PERIODS,
                                                  constants),
             "model_check_window.sp": window_deck(header, netlist, vdd, CHECK_TEMPERATURES_C,
                                                  CHECK_PERIODS, constants),
             "model_check_ring.sp": check_ring_deck(header, netlist, vdd, constants)}
    run_decks(directory, decks, jobs)
    return check_periods(directory, vdd)
