# ============================================================================
# model.py  block runs, parameter fit and Verilog-A model of tally
# ============================================================================
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.waveform import MeasureError, crossings, read_transient, read_values, report

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15
I_REF        = 500e-9
I_WIN        = 5e-9

# Block runs
SETTINGS_MEV         = (50, 100, 150, 200)
BLOCK_TEMPERATURES_C = (0, 25, 50, 70)
COLD_C               = 0
HOT_C                = 70

# The floor is fitted where it stands well above the simulator's junction
# conductance, which does not fall with temperature
LEAK_TEMPERATURES_C = (50, 70)

# Ring bias currents: the signal currents at 200 and 100 meV, and I_WIN
RING_CURRENTS = {COLD_C: (100e-12, 5e-9, 7.5e-9), HOT_C: (560e-12, 5e-9, 18e-9)}

# Run lengths, from N C_P of one ring
RING_CAPACITANCE   = 2.1e-12
RING_RUN_PERIODS   = 5.5
SYSTEM_RUN_PERIODS = 5.5
SYSTEM_MAX_STEP    = 5e-6

# Whole periods kept after the first one. A period far from the median is an
# extra or missing edge, and a drift between the first and last periods means
# that the bias has not settled.
MINIMUM_PERIODS = 3
PERIOD_SPREAD   = 0.01
PERIOD_DRIFT    = 0.002

# Windows and the settings of the two model figures
WINDOW_CYCLES         = 64
LONG_WINDOW_CYCLES    = 4096
POWER4                = 4
POWER4_TEMPERATURES_C = (0, 25, 50, 70)
RATIO_SETTING_MEV     = 100
POWER4_SETTING_MEV    = 200

PARALLEL_RUNS = 3
ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ANALOG_TOP    = os.path.join(ROOT, "ip", "tally_analog.spice")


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


def fit_core(temperatures_c, currents, ileak, eleak):
    """dEa' in eV, gain g and largest ln residual of I_OUT - I_leak against 1/kT."""
    signal = positive(np.asarray(currents, dtype=float) - leakage(temperatures_c, ileak, eleak),
                      "I_OUT above its leakage floor")
    x = inverse_kt(temperatures_c)
    slope, intercept = np.polyfit(x, np.log(signal), 1)
    residual = np.log(signal) - (slope * x + intercept)
    return float(-slope), float(np.exp(intercept) / I_REF), float(np.max(np.abs(residual)))


def core_current(celsius, dea, gain, ileak, eleak):
    """I_OUT of the model: g I_REF exp(-dEa'/kT) + I_leak(T)."""
    return gain * I_REF * np.exp(-dea * inverse_kt(celsius)) + leakage(celsius, ileak, eleak)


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


def oscillator_constant(currents, periods):
    """Mean f/I in Hz/A and the largest deviation of a run from it, in percent."""
    ratios = 1 / (positive(periods, "ring period") * positive(currents, "ring bias"))
    mean = float(np.mean(ratios))
    return mean, float(np.max(np.abs(ratios / mean - 1)) * 100)


def count_ratio(cold, hot):
    """count(70 C) / count(0 C), each count given as a pair of (T_sig, T_win)."""
    (signal_cold, window_cold), (signal_hot, window_hot) = cold, hot
    positive((signal_cold, window_cold, signal_hot, window_hot), "period")
    return (window_hot / signal_hot) / (window_cold / signal_cold)


def ratio_error_pct(modelled, transistor):
    positive((modelled, transistor), "count ratio")
    return 100 * abs(modelled / transistor - 1)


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
    try:
        with open(ANALOG_TOP) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {ANALOG_TOP}: {error.strerror}") from None
    if not any(line.lower().startswith(".subckt tally_analog") for line in lines):
        raise MeasureError(f"{ANALOG_TOP} holds no tally_analog")
    return "".join(line for line in lines if not line.lower().startswith(".include"))


def selection(setting):
    return setting & 1, setting >> 1


def block_deck(header, netlist, vdd):
    control = []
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
    return f"""\
* model blocks: I_OUT and its leakage floor at four temperatures and settings
.include {header}
.include {netlist}

.param sel0 = 0
.param sel1 = 0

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

* ----------------------------------------------------------------------------
* String and core, loaded by the signal ring's bias network
* ----------------------------------------------------------------------------
XSTR   vref sel0 sel1 vg1 vg2 vdd 0 dea_string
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


def ring_period(vdd, current):
    return RING_CAPACITANCE * vdd / current


def ring_file(celsius, index):
    return f"model_ring_{celsius}c_{index}.txt"


def ring_deck(header, netlist, vdd, celsius):
    control = [f"option temp = {celsius}"]
    for index, current in enumerate(RING_CURRENTS[celsius]):
        period = ring_period(vdd, current)
        step = period / 300
        control += [f"alterparam ibias = {current:.6g}", "reset",
                    f"tran {step:.6g} {RING_RUN_PERIODS * period:.6g} 0 {step:.6g}",
                    "let out = v(out)", f"wrdata {ring_file(celsius, index)} out"]
    return f"""\
* model rings: one ring with its next stage at {celsius} C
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

* ----------------------------------------------------------------------------
* Ring and its next stage
* ----------------------------------------------------------------------------
XDUT   ibias out vdd 0 ring
XNEXT  out 0 0 0 vdd vdd qnext sky130_fd_sc_hd__dfxtp_1
CWOUT  out 0 5f

.save v(out)

* The output latch needs gear and tight charge tolerances at slow edges
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc

.end
"""


def system_file(celsius):
    return f"model_system_{celsius}c.txt"


def system_deck(header, netlist, vdd, celsius):
    stop = SYSTEM_RUN_PERIODS * ring_period(vdd, I_WIN)
    kicks = []
    for ring in ("xrsig", "xrwin"):
        kicks.append(f".ic v(xana.{ring}.n1)={vdd} v(xana.{ring}.n2)=0 "
                     f"v(xana.{ring}.n3)=0 v(xana.{ring}.q)=0")
    return f"""\
* model system: ring periods of the whole analog part at {celsius} C, 100 meV
.include {header}
.include {netlist}

{analog_top()}
* With the system bench's tolerances the signal ring's latch flipped for one
* step while it held (ff, 1.98 V, 0 C), an extra FSIG edge. Gear and the
* ring bench's charge tolerances keep both latches honest.
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VREFS  vref_s 0      0.9
RREFS  vref_s vref   1k
IREF   vdd    iref   500n
RIREF  vdd    iref   10G
IWIN   iwin   0      5n
RIWIN  iwin   0      10G

* 100 meV: SEL1 = 0, SEL0 = 1
VSEL0  sel0_s 0      {vdd}
RSEL0  sel0_s sel0   1k
RSEL1  0      sel1   1k

* ----------------------------------------------------------------------------
* Analog part and its loads
* ----------------------------------------------------------------------------
XANA   vref sel0 sel1 iref iwin fsig fwin vdd 0 tally_analog
CFS    fsig   0      5f
CFW    fwin   0      5f

* The core starts from its operating point. A ring at its operating point is
* metastable, so each ring starts from its power-up state (N1 high).
{chr(10).join(kicks)}

.save v(fsig) v(fwin)

.control
set wr_singlescale
set wr_vecnames
option temp = {celsius}
tran {SYSTEM_MAX_STEP:.6g} {stop:.6g} 0 {SYSTEM_MAX_STEP:.6g}
let fsig = v(fsig)
let fwin = v(fwin)
wrdata {system_file(celsius)} fsig fwin
.endc

.end
"""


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
    return f"""\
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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
FAILURE = re.compile(r"error|abort|too small|singular", re.IGNORECASE)


def run_ngspice(directory, deck):
    """Run one deck in batch mode on one thread; any error in its log fails."""
    log = deck.replace(".sp", ".log")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=directory,
                                env=environment, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    try:
        with open(os.path.join(directory, log), errors="replace") as handle:
            text = handle.read()
    except OSError:
        text = ""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures or not text:
        detail = failures[0] if failures else f"exit {result.returncode}"
        raise MeasureError(f"{deck}: {detail}")


def run_decks(directory, decks):
    """Write and run decks, at most PARALLEL_RUNS at once, longest first."""
    for name, text in decks.items():
        with open(os.path.join(directory, name), "w") as handle:
            handle.write(text)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = [pool.submit(run_ngspice, directory, name) for name in decks]
        errors = []
        for job in jobs:
            try:
                job.result()
            except MeasureError as error:
                errors.append(str(error))
    if errors:
        raise MeasureError("; ".join(errors))


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def block_keys():
    keys = [f"iout_s{setting}_t{celsius}"
            for setting in range(len(SETTINGS_MEV)) for celsius in BLOCK_TEMPERATURES_C]
    return keys + [f"floor_t{celsius}" for celsius in LEAK_TEMPERATURES_C]


def core_parameters(values):
    """Fitted parameters of every setting from the block runs."""
    ileak, eleak = fit_leakage(LEAK_TEMPERATURES_C,
                               [values[f"floor_t{celsius}"] for celsius in LEAK_TEMPERATURES_C])
    settings = {}
    for setting, nominal in enumerate(SETTINGS_MEV):
        currents = [values[f"iout_s{setting}_t{celsius}"] for celsius in BLOCK_TEMPERATURES_C]
        dea, gain, residual = fit_core(BLOCK_TEMPERATURES_C, currents, ileak, eleak)
        settings[nominal] = {"dea": dea, "gain": gain, "residual": residual}
    return ileak, eleak, settings


def ring_constants(directory, vdd):
    constants = {}
    spread = 0.0
    for celsius, currents in RING_CURRENTS.items():
        periods = []
        for index, current in enumerate(currents):
            time, data = read_transient(os.path.join(directory, ring_file(celsius, index)), ["out"])
            periods.append(settled_period(time, data["out"], vdd / 2,
                                          f"ring at {current:g} A, {celsius} C"))
        constants[celsius], deviation = oscillator_constant(currents, periods)
        spread = max(spread, deviation)
    return constants, spread


def system_periods(directory, vdd, celsius):
    time, data = read_transient(os.path.join(directory, system_file(celsius)), ["fsig", "fwin"])
    return (settled_period(time, data["fsig"], vdd / 2, f"FSIG at {celsius} C"),
            settled_period(time, data["fwin"], vdd / 2, f"FWIN at {celsius} C"))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    directory = os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(directory):
        raise MeasureError(f"SIGNOFF_DIR {directory} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} {os.environ[name]} is not a file")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd


def transistor_runs(directory, header, netlist, vdd):
    """Block runs and the short whole-circuit runs; parameters and periods."""
    decks = {f"model_system_{celsius}c.sp": system_deck(header, netlist, vdd, celsius)
             for celsius in (HOT_C, COLD_C)}
    decks.update({f"model_ring_{celsius}c.sp": ring_deck(header, netlist, vdd, celsius)
                  for celsius in RING_CURRENTS})
    decks["model_blocks.sp"] = block_deck(header, netlist, vdd)
    run_decks(directory, decks)

    values = read_values(os.path.join(directory, "model_blocks.txt"), block_keys())
    ileak, eleak, settings = core_parameters(values)
    constants, spread = ring_constants(directory, vdd)
    periods = {celsius: system_periods(directory, vdd, celsius) for celsius in (COLD_C, HOT_C)}
    return values, ileak, eleak, settings, constants, spread, periods


def model_parameters(settings, ileak, eleak, constants):
    ring = {"iref": I_REF, "iwin": I_WIN, "k_cold": constants[COLD_C],
            "k_hot": constants[HOT_C], "ileak": ileak, "eleak": eleak}
    ratio = {"dea": settings[RATIO_SETTING_MEV]["dea"],
             "gain": settings[RATIO_SETTING_MEV]["gain"]}
    power4 = {"dea": settings[POWER4_SETTING_MEV]["dea"],
              "gain": settings[POWER4_SETTING_MEV]["gain"]}
    return ratio, power4, ring


def model_run(directory, ratio, power4, ring):
    run_decks(directory, {"model_run.sp": model_deck(ratio, power4, ring)})
    keys = ["phase_cold", "phase_hot"] + [f"phase_4_{celsius}" for celsius in POWER4_TEMPERATURES_C]
    return read_values(os.path.join(directory, "model_run.txt"), keys)


def model_deviation(values, settings, ileak, eleak):
    """Largest deviation of the model's I_OUT from the block runs, 100 and 200 meV, in percent."""
    worst = 0.0
    for nominal in (RATIO_SETTING_MEV, POWER4_SETTING_MEV):
        setting = SETTINGS_MEV.index(nominal)
        fitted = settings[nominal]
        for celsius in BLOCK_TEMPERATURES_C:
            model = core_current(celsius, fitted["dea"], fitted["gain"], ileak, eleak)
            worst = max(worst, abs(model / values[f"iout_s{setting}_t{celsius}"] - 1) * 100)
    return float(worst)


def main():
    directory, header, netlist, vdd = environment()
    values, ileak, eleak, settings, constants, spread, periods = transistor_runs(
        directory, header, netlist, vdd)
    ratio, power4, ring = model_parameters(settings, ileak, eleak, constants)
    phases = model_run(directory, ratio, power4, ring)

    ratio_transistor = count_ratio(periods[COLD_C], periods[HOT_C])
    ratio_model = phases["phase_hot"] / phases["phase_cold"]
    counts4 = [math.floor(phases[f"phase_4_{celsius}"]) for celsius in POWER4_TEMPERATURES_C]

    figures = {"ratio_error_pct": ratio_error_pct(ratio_model, ratio_transistor),
               "ratio_transistor": ratio_transistor,
               "ratio_model": ratio_model,
               "dea4_mev": power_dea_mev(POWER4_TEMPERATURES_C, counts4, POWER4,
                                         LONG_WINDOW_CYCLES)}
    for celsius, count in zip(POWER4_TEMPERATURES_C, counts4):
        figures[f"count4_{celsius}c"] = count

    for celsius, name in ((COLD_C, "cold"), (HOT_C, "hot")):
        signal, window = periods[celsius]
        figures[f"count_{name}_transistor"] = WINDOW_CYCLES * window / signal
        figures[f"count_{name}_model"] = phases[f"phase_{name}"]
        figures[f"count_{name}_model_int"] = math.floor(phases[f"phase_{name}"])

    for nominal in SETTINGS_MEV:
        figures[f"dea_fit_{nominal}_mev"] = 1000 * settings[nominal]["dea"]
        figures[f"gain_{nominal}"] = settings[nominal]["gain"]
    figures["fit_dev_200"] = settings[POWER4_SETTING_MEV]["residual"]
    figures["model_dev_pct"] = model_deviation(values, settings, ileak, eleak)
    figures["ileak_pa"] = ileak * 1e12
    figures["eleak_ev"] = eleak
    figures["k_cold_hz_per_na"] = constants[COLD_C] * 1e-9
    figures["k_hot_hz_per_na"] = constants[HOT_C] * 1e-9
    figures["k_spread_pct"] = spread
    return figures


if __name__ == "__main__":
    report(main)
