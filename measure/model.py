# ============================================================================
# model.py  block runs, parameter fit and Verilog-A model of tally
# ============================================================================
import math
import os

import numpy as np

from measure.spice import Deck, environment, run_decks, strip_includes
from measure.string_trim import UNTRIMMED, trim_nets, trim_sources
from measure.waveform import (MeasureError, crossings, read_transient, read_values, report,
                              window_mean)

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15
I_REF        = 500e-9
I_WIN        = 5e-9

# The bench's window reference is 5 nA in parallel with this resistance, which
# draws a little more current from the window ring's bias diode
WINDOW_SOURCE_RESISTANCE = 10e9

# Block runs
SETTINGS_MEV         = (50, 100, 150, 200)
BLOCK_TEMPERATURES_C = (0, 25, 50, 70)
COLD_C               = 0
HOT_C                = 70

# The floor is measured where it stands well above the simulator's junction
# conductance, which does not fall with temperature
LEAK_TEMPERATURES_C = (50, 70)
LEAK_SCALES         = np.linspace(0, 1, 1001)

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

# Windows and the settings of the model figures
WINDOW_CYCLES         = 64
LONG_WINDOW_CYCLES    = 4096
POWER4                = 4
POWER4_TEMPERATURES_C = (0, 25, 50, 70)
COUNT4_TEMPERATURES_C = (25, 50)
RATIO_SETTING_MEV     = 100
POWER4_SETTING_MEV    = 200

# ngspice's own temperature, which a deck without the corner's header keeps
SIMULATOR_DEFAULT_C   = 27

# signoff passes no job count to a command bench, so one bench run is one
# ngspice process at a time
JOBS       = 1
ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ANALOG_TOP = os.path.join(ROOT, "ip", "tally_analog.spice")



# ----------------------------------------------------------------------------
# Arithmetic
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


def settled_mean(time, signal, level, values):
    """Time-weighted mean of values over the whole periods that settled_period keeps."""
    edges = crossings(time, signal, level, rising=True)
    if len(edges) < MINIMUM_PERIODS + 2:
        raise MeasureError("too few edges for a mean over whole periods")
    return window_mean(time, values, edges[1], edges[-1])


def oscillator_constant(currents, periods):
    """Mean f/I in Hz/A and the largest deviation of a run from it, in percent."""
    ratios = 1 / (positive(periods, "ring period") * positive(currents, "ring bias"))
    mean = float(np.mean(ratios))
    return mean, float(np.max(np.abs(ratios / mean - 1)) * 100)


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


def worst_pct(errors):
    if not errors:
        raise MeasureError("no error to judge")
    return float(max(abs(error) for error in errors))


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


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def analog_top():
    """tally_analog without its includes, since the cells come from the netlist."""
    return strip_includes(ANALOG_TOP, ".subckt tally_analog")


def selection(setting):
    return setting & 1, setting >> 1


def block_deck(header, netlist, vdd):
    control = []
    temperatures = []
    for setting in range(len(SETTINGS_MEV)):
        sel0, sel1 = selection(setting)
        control += [f"alterparam sel0 = {sel0}", f"alterparam sel1 = {sel1}", "reset"]
        for celsius in BLOCK_TEMPERATURES_C:
            control += [f"option temp = {celsius}", "op",
                        f"let iout_s{setting}_t{celsius} = -i(vam)",
                        f"print iout_s{setting}_t{celsius} >> model_blocks.txt"]
            if setting == 0 and celsius in LEAK_TEMPERATURES_C:
                control += [f"let floor_t{celsius} = -i(vamf)",
                            f"print floor_t{celsius} >> model_blocks.txt"]
            control.append("destroy all")
            temperatures.append(celsius)
    text = f"""\
* model blocks: I_OUT and its leakage floor at four temperatures and settings
.include {header}
.include {netlist}

.param sel0 = 0
.param sel1 = 0

* With the trim tree in the string, the schematic core at 200 meV and 0 C
* needs more than the default 100 DC iterations, and source stepping then
* failed
.option itl1=1000

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VREFS  vref_s 0      0.9
RREFS  vref_s vref   1k
IREF   vdd    iref   500n
RIREF  vdd    iref   10G
VSEL0  sel0_s 0      {{{vdd}*sel0}}
VSEL1  sel1_s 0      {{{vdd}*sel1}}
RSEL0  sel0_s sel0   1k
RSEL1  sel1_s sel1   1k
{trim_sources(vdd, UNTRIMMED)}
* ----------------------------------------------------------------------------
* String and core, loaded by the signal ring's bias network
* ----------------------------------------------------------------------------
XSTR   vref sel0 sel1 {trim_nets()} vg1 vg2 vdd 0 dea_string
XCORE  vg1 vg2 iref iout vdd 0 tl_core
VAM    iout iring 0
XRING  iring nb nc vdd 0 ring_bias

* ----------------------------------------------------------------------------
* Leakage floor
* ----------------------------------------------------------------------------
* A second core has its reference pin held 0.3 V below VSS, so that every
* nfet gate in it is off and only the junction leakage of its output node
* reaches the ring's bias. At VSS the output device's channel would still
* carry several pA at 70 C.
VIREFF irefn  0      -0.3
RIREFF irefn  ireff  1k
XCOREF vg1 vg2 ireff ioutf vdd 0 tl_core
VAMF   ioutf  iringf 0
XRINGF iringf nbf ncf vdd 0 ring_bias

.control
shell rm -f model_blocks.txt
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, tuple(temperatures))


def ring_period(vdd, current):
    return RING_CAPACITANCE * vdd / current


def transient(period):
    """tran line for RUN_PERIODS nominal periods with the step under period/300."""
    step = period / STEPS_A_PERIOD
    return f"tran {step:.6g} {RUN_PERIODS * period:.6g} 0 {step:.6g}"


def ring_file(celsius, index):
    return f"model_ring_{celsius}c_{index}.txt"


def window_file(celsius):
    return f"model_window_{celsius}c.txt"


def signal_limit():
    """The signal ring's limit line, rebuilt as the core's reference line."""
    line = os.path.join(os.getcwd(), "benches", "reference_line.sp")
    return f".include {line}\nXREF   lim     vdd   0 reference_line\n"


def single_ring_deck(title, header, netlist, vdd, source, runs):
    """One ring with its next stage; runs are (temperature, bias, file) in turn."""
    control = []
    for celsius, current, name in runs:
        control += [f"alterparam ibias = {current:.6g}", "reset", f"option temp = {celsius}",
                    transient(ring_period(vdd, current)),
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


def window_deck(header, netlist, vdd):
    runs = [(celsius, I_WIN, window_file(celsius)) for celsius in WINDOW_TEMPERATURES_C]
    source = (f"RIWIN  ibias   0     {WINDOW_SOURCE_RESISTANCE:g}\n"
              "XWLIM  ibias   lim   vdd 0 ring_limit\n")
    return single_ring_deck("model window: the window ring on the bench's window reference",
                            header, netlist, vdd, source, runs)


def signal_file(setting_mev, celsius):
    return f"model_signal_{setting_mev}_{celsius}c.txt"


def signal_deck(header, netlist, vdd, setting_mev, temperatures_c, currents):
    """Signal ring on the string and core of tally_analog; currents set the run lengths."""
    sel0, sel1 = selection(SETTINGS_MEV.index(setting_mev))
    kicks = []
    for ring in ("xrsig", "xrwin"):
        kicks.append(f".ic v(xana.{ring}.n1)={vdd} v(xana.{ring}.n2)=0 "
                     f"v(xana.{ring}.n3)=0")
    control = []
    for celsius, current in zip(temperatures_c, currents):
        control += ["reset", f"option temp = {celsius}", transient(ring_period(vdd, current)),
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

* The core starts from its operating point. A ring at its operating point is
* metastable, so each ring starts from its power-up state (N1 high).
{chr(10).join(kicks)}

.save v(fsig)

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, tuple(temperatures_c))


def model_line(name, parameters):
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} tally {fields}"


def model_deck(ratio, power4, ring):
    """Model cards of both settings, 100 meV at 0 and 70 C, 200 meV at four temperatures."""
    instances = []
    measures = []
    cases = [(name, celsius, "tally_ratio", WINDOW_CYCLES)
             for name, celsius in (("cold", COLD_C), ("hot", HOT_C))]
    cases += [(f"4_{celsius}", celsius, "tally_power4", LONG_WINDOW_CYCLES)
              for celsius in POWER4_TEMPERATURES_C]
    for name, celsius, card, cycles in cases:
        instances += [f"VTEMP_{name} temp_{name} 0 {celsius}",
                      f"N_{name} temp_{name} signal_{name} window_{name} {card}"]
        measures += [f"meas tran phase_{name} find v(signal_{name}) when v(window_{name})={cycles}",
                     f"print phase_{name} >> model_run.txt"]
    slowest = min(ring["k_cold"], ring["k_hot"]) * I_WIN
    stop = 1.2 * LONG_WINDOW_CYCLES / slowest
    text = f"""\
* model run: window counts of the Verilog-A model
{model_line("tally_ratio", {**ratio, **ring})}
{model_line("tally_power4", {**power4, **ring})}

* Temperatures in C, as voltages
{chr(10).join(instances)}

.control
shell rm -f model_run.txt
tran {stop / 2000:.6g} {stop:.6g} 0 {stop / 2000:.6g} uic
{chr(10).join(measures)}
.endc

.end
"""
    # The model reads its temperature from TEMP, and the deck has no header
    return Deck(text, (SIMULATOR_DEFAULT_C,))


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def block_keys():
    keys = [f"iout_s{setting}_t{celsius}"
            for setting in range(len(SETTINGS_MEV)) for celsius in BLOCK_TEMPERATURES_C]
    return keys + [f"floor_t{celsius}" for celsius in LEAK_TEMPERATURES_C]


def block_current(values, setting_mev, celsius):
    return values[f"iout_s{SETTINGS_MEV.index(setting_mev)}_t{celsius}"]


def core_parameters(values):
    """Measured floor, and the fit of every setting with the part of it kept."""
    ileak, eleak = fit_leakage(LEAK_TEMPERATURES_C,
                               [values[f"floor_t{celsius}"] for celsius in LEAK_TEMPERATURES_C])
    settings = {}
    for nominal in SETTINGS_MEV:
        currents = [block_current(values, nominal, celsius) for celsius in BLOCK_TEMPERATURES_C]
        scale, dea, gain, residual = fit_core_and_floor(BLOCK_TEMPERATURES_C, currents,
                                                        ileak, eleak)
        settings[nominal] = {"dea": dea, "gain": gain, "residual": residual,
                             "leak_scale": scale, "ileak": scale * ileak, "eleak": eleak}
    return ileak, eleak, settings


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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def block_runs(directory, header, netlist, vdd):
    run_decks(directory, {"model_blocks.sp": block_deck(header, netlist, vdd)})
    return read_values(os.path.join(directory, "model_blocks.txt"), block_keys())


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


def model_parameters(settings, pins, constants):
    ring = {"iref": I_REF, "iwin": I_WIN, "gwin": 1 / WINDOW_SOURCE_RESISTANCE,
            "vwin_cold": pins[COLD_C], "vwin_hot": pins[HOT_C],
            "k_cold": constants[COLD_C], "k_hot": constants[HOT_C]}
    cards = {nominal: {key: fitted[key] for key in ("dea", "gain", "ileak", "eleak")}
             for nominal, fitted in settings.items()}
    return cards[RATIO_SETTING_MEV], cards[POWER4_SETTING_MEV], ring


def model_run(directory, ratio, power4, ring):
    run_decks(directory, {"model_run.sp": model_deck(ratio, power4, ring)})
    keys = ["phase_cold", "phase_hot"] + [f"phase_4_{celsius}" for celsius in POWER4_TEMPERATURES_C]
    return read_values(os.path.join(directory, "model_run.txt"), keys)


def model_deviation_pct(values, fitted, nominal):
    """Largest deviation of the model's I_OUT from the block runs of one setting, in percent."""
    worst = 0.0
    for celsius in BLOCK_TEMPERATURES_C:
        model = core_current(celsius, fitted["dea"], fitted["gain"], fitted["ileak"],
                             fitted["eleak"])
        worst = max(worst, abs(model / block_current(values, nominal, celsius) - 1) * 100)
    return float(worst)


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
    ratio, power4, ring = model_parameters(settings, pins, constants)
    phases = model_run(directory, ratio, power4, ring)

    # Period ratio of the short runs against the model's count ratio, both at the
    # two temperatures of the fit
    cold = (signal[RATIO_SETTING_MEV, COLD_C], window[COLD_C])
    hot = (signal[RATIO_SETTING_MEV, HOT_C], window[HOT_C])
    ratio_transistor = count_ratio(cold, hot)
    ratio_model = phases["phase_hot"] / phases["phase_cold"]
    figures = {"ratio_error_pct": ratio_error_pct(ratio_model, ratio_transistor),
               "ratio_transistor": ratio_transistor,
               "ratio_model": ratio_model}

    # Absolute counts, 100 meV, 64-cycle windows
    figures.update(count_figures("count", [
        (name, phases[f"phase_{name}"], window_count(WINDOW_CYCLES, *periods))
        for name, periods in (("cold", cold), ("hot", hot))]))

    # Counts between the fit's temperatures, 200 meV, 4096-cycle windows
    figures.update(count_figures("count4", [
        (f"{celsius}c", phases[f"phase_4_{celsius}"],
         window_count(LONG_WINDOW_CYCLES, signal[POWER4_SETTING_MEV, celsius], window[celsius]))
        for celsius in COUNT4_TEMPERATURES_C]))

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
