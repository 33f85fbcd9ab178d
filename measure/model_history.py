# ============================================================================
# model_history.py  storage history of the model against Arrhenius
# ============================================================================
import argparse
import os
import re
import sys
from collections import namedtuple

import numpy as np

from measure.model_blocks import block_runs, core_parameters
from measure.model_fit import (COLD_C, HOT_C, I_REF, I_WIN, LONG_WINDOW_CYCLES, inverse_kt,
                               term)
from measure.model_run import SIMULATOR_DEFAULT_C, model_line
from measure.model_transistor import ROOT, ring_runs
from measure.spice import Deck, run_decks
from measure.string_trim import CODES, STEP_MEV, UNTRIMMED, check_code
from measure.waveform import MeasureError, read_transient

DAY  = 86400.0
HOUR = 3600.0

# Storage plateaus (C, days) in turn, joined by one-hour ramps, the counting
# modes (setting in meV, window length in FWIN cycles) and the powers
Storage = namedtuple("Storage", "plateaus modes powers")
RECORD  = Storage(plateaus=((5, 2), (25, 2), (40, 2)), modes=((100, 64), (200, 4096)),
                  powers=(1, 2, 4))

RAMP         = HOUR
HISTORY_STEP = 60.0
NORMALISE_C  = 25
ACC_BITS     = 96
ACC_FULL     = (1 << ACC_BITS) - 1
CHUNK        = 1 << 20
WHOLE        = "whole history"

# Typical corner, schematic cells
CORNER = "tt"
VDD    = 1.8
OSDI   = os.path.join(ROOT, "build", "model", "tally.osdi")
CELLS  = ("dea_string", "tl_core", "ring")


# ----------------------------------------------------------------------------
# History
# ----------------------------------------------------------------------------
def temperature_points(plateaus=RECORD.plateaus):
    """Corners of the piecewise-linear storage temperature, in s and C."""
    points = [(0.0, float(plateaus[0][0]))]
    for index, (celsius, days) in enumerate(plateaus):
        if index:
            points.append((points[-1][0] + RAMP, float(celsius)))
        points.append((points[-1][0] + days * DAY, float(celsius)))
    return points


def plateau_name(celsius, days):
    return f"{celsius} C, {days:g} day" + ("" if days == 1 else "s")


def spans(plateaus=RECORD.plateaus):
    """Each plateau, and the whole history, as (name, start, stop) in s."""
    points = temperature_points(plateaus)
    result = []
    for index, (celsius, days) in enumerate(plateaus):
        start, stop = points[2 * index][0], points[2 * index + 1][0]
        result.append((plateau_name(celsius, days), start, stop))
    result.append((WHOLE, 0.0, points[-1][0]))
    return result


def temperature_at(time, plateaus=RECORD.plateaus):
    times, levels = zip(*temperature_points(plateaus))
    return np.interp(time, times, levels)


def oscillator_constant_at(celsius, k_cold, k_hot):
    return k_cold + (k_hot - k_cold) * (celsius - COLD_C) / (HOT_C - COLD_C)


# ----------------------------------------------------------------------------
# Logic arithmetic
# ----------------------------------------------------------------------------
def window_counts(time, signal_phase, window_phase, window_cycles, first=0, number=None):
    """End times and counts of windows first+1 .. first+number.

    A window closes when the window phase reaches a multiple of its length, and
    its count is the number of whole signal cycles begun since the last close,
    as the Gray counter's difference of two samples gives it.
    """
    available = int(window_phase[-1] // window_cycles)
    if number is None:
        number = available - first
    number = min(number, available - first)
    if number <= 0:
        return np.zeros(0), np.zeros(0, dtype=np.int64)
    closes = np.arange(first, first + number + 1, dtype=float) * window_cycles
    ends = np.interp(closes, window_phase, time)
    phases = np.interp(ends, time, signal_phase)
    whole = np.floor(phases).astype(np.int64)
    return ends[1:], np.diff(whole)


def accumulate(multiplicities, power, window_cycles):
    """Saturating ACC from {count: windows}, and whether it saturated."""
    total = sum(windows * term(count, power, window_cycles)
                for count, windows in multiplicities.items())
    return min(total, ACC_FULL), total >= ACC_FULL


def ideal_integral(start, stop, dea, power, window_rate, plateaus=RECORD.plateaus):
    """Arrhenius integral in 4096-cycle windows of an ideal core over a span.

    window_rate is the FWIN frequency that sets the time base, in Hz.
    """
    corners = [time for time, _ in temperature_points(plateaus) if start < time < stop]
    edges = np.array([start] + corners + [stop])
    total = 0.0
    for left, right in zip(edges[:-1], edges[1:]):
        time = np.linspace(left, right, 2001)
        current = I_REF * np.exp(-dea * inverse_kt(temperature_at(time, plateaus)))
        rate = window_rate / LONG_WINDOW_CYCLES * (
            LONG_WINDOW_CYCLES * current / I_WIN) ** power
        total += float(np.sum(np.diff(time) * (rate[1:] + rate[:-1]) / 2))
    return total


# ----------------------------------------------------------------------------
# Decks and files
# ----------------------------------------------------------------------------
def kit_files(folder):
    """Header with the kit's typical corner, schematic netlist and ngspice start-up."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    library = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    cells = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
    for path in (library, cells, OSDI):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")

    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f"* sky130 {CORNER}, {VDD} V\n.lib {library} {CORNER}\n"
                     f".option gmin=1e-15\n.param vdd={VDD}\n.include \"{cells}\"\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("* schematic cells\n")
        for cell in CELLS:
            handle.write(f".include {os.path.join(ROOT, 'ip', cell + '.spice')}\n")
    init = os.path.join(folder, "spice")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     f"set ngbehavior=hsa\nosdi '{OSDI}'\n")
    return header, netlist, init


def history_deck(cards, ring, storage=RECORD):
    points = " ".join(f"{time:.9g} {celsius:g}"
                      for time, celsius in temperature_points(storage.plateaus))
    stop = temperature_points(storage.plateaus)[-1][0]
    models = []
    instances = []
    outputs = ["celsius"]
    lets = ["let celsius = v(temp)"]
    for setting, _ in storage.modes:
        models.append(model_line(f"tally_{setting}", {**cards[setting], **ring}))
        instances.append(f"N{setting} temp signal_{setting} window_{setting} tally_{setting}")
        lets += [f"let signal{setting} = v(signal_{setting})",
                 f"let window{setting} = v(window_{setting})"]
        outputs += [f"signal{setting}", f"window{setting}"]
    text = f"""\
* model history: storage at {', '.join(f'{c} C' for c, _ in storage.plateaus)} in turn
{chr(10).join(models)}

* Storage temperature in C, as a voltage
VTEMP temp 0 pwl({points})
{chr(10).join(instances)}

.control
set numdgt = 15
set wr_singlescale
set wr_vecnames
tran {HISTORY_STEP:g} {stop:.9g} 0 {HISTORY_STEP:g} uic
{chr(10).join(lets)}
wrdata model_history.txt {' '.join(outputs)}
.endc

.end
"""
    # The model reads its temperature from TEMP, and the deck has no header
    return Deck(text, (SIMULATOR_DEFAULT_C,))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def multiplicities_by_span(time, signal_phase, window_phase, window_cycles,
                           plateaus=RECORD.plateaus):
    """{span name: {count: windows}}, each window placed by its end time."""
    table = {name: {} for name, _, _ in spans(plateaus)}
    first = 0
    while True:
        ends, counts = window_counts(time, signal_phase, window_phase, window_cycles,
                                     first, CHUNK)
        if len(counts) == 0:
            break
        if np.any(counts < 0):
            raise MeasureError("a window count is negative")
        first += len(counts)
        for name, start, stop in spans(plateaus):
            inside = counts[(ends > start) & (ends <= stop)]
            values, windows = np.unique(inside, return_counts=True)
            for count, number in zip(values.tolist(), windows.tolist()):
                table[name][count] = table[name].get(count, 0) + number
    return table


def records(data, cards, ring, storage=RECORD):
    if NORMALISE_C not in dict(storage.plateaus):
        raise MeasureError(f"the history holds no {NORMALISE_C} C plateau to normalise at")
    window_rate = oscillator_constant_at(NORMALISE_C, ring["k_cold"], ring["k_hot"]) * I_WIN
    normal_span = plateau_name(NORMALISE_C, dict(storage.plateaus)[NORMALISE_C])
    rows = []
    for setting, window_cycles in storage.modes:
        table = multiplicities_by_span(data["time"], data[f"signal{setting}"],
                                       data[f"window{setting}"], window_cycles, storage.plateaus)
        dea = setting / 1000
        for power in storage.powers:
            ratios = {}
            for name, start, stop in spans(storage.plateaus):
                acc, saturated = accumulate(table[name], power, window_cycles)
                ideal = ideal_integral(start, stop, dea, power, window_rate, storage.plateaus)
                windows = sum(table[name].values())
                if not windows:
                    raise MeasureError(f"no window closes within {name}")
                mean = sum(count * number for count, number in table[name].items()) / windows
                ratios[name] = acc / ideal
                rows.append({"setting": setting, "window": window_cycles, "power": power,
                             "span": name, "windows": windows, "mean_count": mean,
                             "acc": acc, "saturated": saturated, "ideal": ideal,
                             "error_pct": 100 * (acc / ideal - 1)})
            normal = ratios[normal_span]
            for row in rows[-len(ratios):]:
                row["normalised_pct"] = 100 * (ratios[row["span"]] / normal - 1)
    return rows


def worst_plateaus(rows):
    """Whole history beside its worst plateau, raw and normalised, for each mode and power."""
    groups = {}
    for row in rows:
        groups.setdefault((row["setting"], row["window"], row["power"]), []).append(row)
    summary = []
    for (setting, window, power), group in groups.items():
        whole = [row for row in group if row["span"] == WHOLE]
        plateaus = [row for row in group if row["span"] != WHOLE]
        if len(whole) != 1 or not plateaus:
            raise MeasureError(f"{setting} meV, power {power} lacks its whole history "
                               f"or its plateaus")
        entry = {"setting": setting, "window": window, "power": power}
        for key in ("error_pct", "normalised_pct"):
            worst = max(plateaus, key=lambda row: abs(row[key]))
            entry[key] = whole[0][key]
            entry[f"worst_{key}"] = worst[key]
            entry[f"worst_{key}_span"] = worst["span"]
        summary.append(entry)
    return summary


def rst_table(header, lines):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(),
            rule]
    text += ["  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip()
             for line in lines]
    text.append(rule)
    return "\n".join(text)


def table_text(rows):
    header = ("Setting", "Window", "Power", "Span", "Windows", "Mean count", "ACC",
              "Ideal", "Error %", f"Normalised at {NORMALISE_C} C %")
    lines = [[f"{row['setting']} meV", f"{row['window']}", f"{row['power']}", row["span"],
              f"{row['windows']}", f"{row['mean_count']:.3f}",
              f"{row['acc']}" + (" (saturated)" if row["saturated"] else ""),
              f"{row['ideal']:.6e}", f"{row['error_pct']:+.3f}", f"{row['normalised_pct']:+.3f}"]
             for row in rows]
    return rst_table(header, lines)


def summary_text(summary):
    header = ("Setting", "Window", "Power", "Whole history %", "Worst plateau %",
              f"Whole history normalised at {NORMALISE_C} C %",
              f"Worst plateau normalised at {NORMALISE_C} C %")
    lines = [[f"{entry['setting']} meV", f"{entry['window']}", f"{entry['power']}",
              f"{entry['error_pct']:+.3f}",
              f"{entry['worst_error_pct']:+.3f} ({entry['worst_error_pct_span']})",
              f"{entry['normalised_pct']:+.3f}",
              f"{entry['worst_normalised_pct']:+.3f} ({entry['worst_normalised_pct_span']})"]
             for entry in summary]
    return rst_table(header, lines)


def code_text(code):
    """Trim code of the string that the history replays, and its move of dEa."""
    if code == UNTRIMMED:
        return f"untrimmed, code {code}"
    return f"string trim code {code} ({(code - UNTRIMMED) * STEP_MEV:+.1f} meV)"


def history_file(code):
    return f"history_trim{code}.txt"


def parameter_text(settings, ileak, eleak, constants):
    lines = [f"{nominal} meV setting: dEa' = {1000 * fitted['dea']:.3f} meV, "
             f"g = {fitted['gain']:.5f}, floor kept {fitted['leak_scale']:.3f}, "
             f"largest ln residual {fitted['residual']:.4f}"
             for nominal, fitted in settings.items()]
    lines += [f"measured floor: I_leak(70 C) = {ileak * 1e12:.4g} pA, E_leak = {eleak:.4g} eV",
              f"K(0 C) = {constants[COLD_C] * 1e-9:.5g} Hz/nA, "
              f"K(70 C) = {constants[HOT_C] * 1e-9:.5g} Hz/nA"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def fitted_cards(settings, constants, storage, code=UNTRIMMED):
    """Model cards of each mode's setting at one trim code, and the rings on exactly 5 nA.

    The ideal integral counts windows of a 5 nA reference, so the history
    leaves out the bench's source resistance across IWIN.
    """
    check_code(code)
    ring = {"iref": I_REF, "iwin": I_WIN, "k_cold": constants[COLD_C],
            "k_hot": constants[HOT_C]}
    trim = {"trim": code, "trim_step": STEP_MEV / 1000}
    cards = {setting: {**{key: settings[setting][key]
                          for key in ("dea", "gain", "ileak", "eleak")}, **trim}
             for setting, _ in storage.modes}
    return cards, ring


def history(folder, cards, ring, storage=RECORD):
    """Run the model through the storage history; records of every mode and power."""
    run_decks(folder, {"model_history.sp": history_deck(cards, ring, storage)})
    columns = ["celsius"] + [f"{kind}{setting}" for setting, _ in storage.modes
                             for kind in ("signal", "window")]
    time, data = read_transient(os.path.join(folder, "model_history.txt"), columns)
    data["time"] = time
    expected = temperature_at(time, storage.plateaus)
    if np.max(np.abs(data["celsius"] - expected)) > 1e-6:
        raise MeasureError("history temperature does not follow its plateaus")
    return records(data, cards, ring, storage)


def parse_code(text):
    """Trim code from the command line, a whole number from 0 to 31."""
    if not re.fullmatch(r"[0-9]+", text):
        raise MeasureError(f"trim code {text!r} is not a whole number from 0 to {CODES - 1}")
    return check_code(int(text))


def main(folder, codes=(UNTRIMMED,)):
    """Block runs once, then the history of the part at each trim code."""
    for code in codes:
        check_code(code)
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    header, netlist, init = kit_files(folder)
    os.environ["SPICE_USERINIT_DIR"] = init

    # Block runs at the typical corner
    values = block_runs(folder, header, netlist, VDD)
    ileak, eleak, settings = core_parameters(values)
    constants, _ = ring_runs(folder, header, netlist, VDD)

    # History on the model, once for each code
    for code in codes:
        cards, ring = fitted_cards(settings, constants, RECORD, code)
        rows = history(folder, cards, ring, RECORD)
        text = (f"Verilog-A model alone at {CORNER}, {code_text(code)}.\n"
                f"Parameters come from block runs of the untrimmed schematic cells. The trim code\n"
                f"moves dEa' of every setting by {STEP_MEV:g} meV a code and leaves g. No transistor\n"
                f"or RTL run takes part in the history.\n\n"
                + parameter_text(settings, ileak, eleak, constants) + "\n\n"
                + table_text(rows) + "\n\n" + summary_text(worst_plateaus(rows)) + "\n")
        with open(os.path.join(folder, history_file(code)), "w") as handle:
            handle.write(text)
        print(text, end="")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_history")
    parser.add_argument("folder")
    parser.add_argument("--trim", action="append", metavar="CODE",
                        help=f"trim code of the setting string, 0 to {CODES - 1}; may be "
                             f"given again for more records (default {UNTRIMMED})")
    arguments = parser.parse_args()
    try:
        main(arguments.folder,
             [parse_code(text) for text in arguments.trim or [str(UNTRIMMED)]])
    except MeasureError as error:
        print(f"model_history.py: {error}", file=sys.stderr)
        sys.exit(1)
