# ============================================================================
# system.py  whole circuit at 0 and 70 C, two ngspice runs
# ============================================================================
import os
import sys
import time

import numpy as np

from measure import model_transistor, spice
from measure.waveform import (MeasureError, check_pulses, crossings, level_at, read_transient,
                              read_vcd, report)

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH        = os.path.join(ROOT, "benches", "system.sp")
TEMPERATURES = {"cold": 0, "hot": 70}

# Each transient stops at the first COUNT_VALID strobe after reset. At
# power 1 it comes 72 window-ring cycles after the reset release (the first
# window starts at the sixth FWIN edge, then a 64-cycle window and two cycles
# to the strobe), 52 ms at the slowest window ring (0.72 ms), so 80 ms leaves
# room. The run pauses every 5 ms to report its progress.
STOP_TIME   = 80e-3
MAX_STEP    = 20e-6
PRINT_STEP  = 5e-6
REPORT_STEP = 5e-3

# Logic outputs, read from the event record at the COUNT_VALID strobe.
# ACC_HIGH and ACC_OVF are read as a count of ones.
VALID      = "d_valid"
COUNT_BITS = [f"d_c{bit}" for bit in range(17)]
ACC_BITS   = [f"d_a{bit}" for bit in range(12)]
HIGH_BITS  = ["d_ahigh", "d_ovf"]

# A ring output pulse under this share of its median period is an extra
# edge. Each output holds its level for about half a period.
SHORTEST_PULSE = 0.25


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def reports():
    """Pause points of the transient, in s."""
    count = int(round(STOP_TIME / REPORT_STEP))
    return [REPORT_STEP * index for index in range(1, count)]


def deck(header, netlist, name, celsius):
    bench = spice.strip_includes(BENCH, "xana").replace("$ROOT", ROOT)
    title, _, body = bench.partition("\n")
    body = "".join(line for line in body.splitlines(True) if line.strip().lower() != ".end")
    pauses = "\n".join(f"stop when time = {point:.6g}" for point in reports())
    # Each pause records the simulated time, then the run goes on. After
    # the strobe, every resume takes one more step and stops again.
    resumes = (f"let now = time[length(time) - 1]\nprint now >> progress_{name}.txt\nresume\n"
               * len(reports()))
    nodes = " ".join([VALID] + COUNT_BITS + ACC_BITS + HIGH_BITS)
    measures = (f"eprvcd {nodes} > {events_file(name)}\n"
                f"let fsig = v(fsig)\nlet fwin = v(fwin)\nwrdata {edges_file(name)} fsig fwin")
    return f"""\
* system at {celsius} C: {title.lstrip('* ')}
.include {header}
.include {netlist}

{model_transistor.analog_top()}
{body}
.control
set wr_singlescale
set wr_vecnames
shell rm -f {events_file(name)} progress_{name}.txt {edges_file(name)}
option temp = {celsius}
stop when v(valid) > 0.5
{pauses}
tran {PRINT_STEP:.6g} {STOP_TIME:.6g} 0 {MAX_STEP:.6g}
{resumes}{measures}
.endc

.end
"""


def edges_file(name):
    return f"system_{name}_edges.txt"


def events_file(name):
    return f"system_{name}.vcd"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def median_period(time, signal, level, label):
    periods = np.diff(crossings(time, signal, level, rising=True))
    if len(periods) < 3:
        raise MeasureError(f"{label} makes {len(periods)} whole periods, 3 needed")
    return float(np.median(periods))


def strobe_readings(path):
    """COUNT, ACC[11:0] and the ones of ACC_HIGH and ACC_OVF at the first strobe."""
    changes = read_vcd(path, [VALID] + COUNT_BITS + ACC_BITS + HIGH_BITS)
    strobe = next((time for time, level in changes[VALID] if level == "1"), None)
    if strobe is None:
        raise MeasureError(f"{path}: COUNT_VALID never rises")

    def word(bits):
        value = 0
        for weight, bit in enumerate(bits):
            level = level_at(changes[bit], strobe)
            if level not in ("0", "1"):
                raise MeasureError(f"{path}: {bit} is {level or 'not set'} at the strobe "
                                   f"({strobe:.6g} s)")
            value += int(level) << weight
        return value

    return {"count": word(COUNT_BITS), "acc": word(ACC_BITS),
            "high": sum(word([bit]) for bit in HIGH_BITS)}


def figures(cold, hot):
    """Counts, their ratio and the accumulator's error from each run's readings."""
    for name, values in (("cold", cold), ("hot", hot)):
        if values["count"] <= 0:
            raise MeasureError(f"{name} window count is {values['count']:g}")
        if values["count"] != int(values["count"]):
            raise MeasureError(f"{name} window count {values['count']:g} is not whole")
    error = sum(abs(values["acc"] - values["count"]) + values["high"] for values in (cold, hot))
    return {"count_cold": cold["count"], "count_hot": hot["count"],
            "count_ratio": hot["count"] / cold["count"], "acc_error": error}


def progress(directory):
    """Last simulated time of each run, in ms, as one line."""
    parts = []
    for name, celsius in TEMPERATURES.items():
        try:
            with open(os.path.join(directory, f"progress_{name}.txt")) as handle:
                lines = handle.read().split()
            now = float(lines[-1]) * 1e3
        except (OSError, IndexError, ValueError):
            now = 0.0
        parts.append(f"{celsius} C at {now:.0f} ms")
    return "system: " + ", ".join(parts) + f" (strobe near 50 ms, {STOP_TIME * 1e3:.0f} ms at most)"


def main():
    directory, header, netlist, vdd = spice.environment()
    # ngspice reports the temperature again at every resume
    analyses = 1 + len(reports())
    decks = {f"system_{name}.sp": spice.Deck(deck(header, netlist, name, celsius),
                                             (celsius,) * analyses)
             for name, celsius in TEMPERATURES.items()}
    spice.run_decks(directory, decks, jobs=len(decks))
    readings = {}
    for name, celsius in TEMPERATURES.items():
        time, data = read_transient(os.path.join(directory, edges_file(name)), ["fsig", "fwin"])
        outputs = {}
        for output in ("fsig", "fwin"):
            label = f"{output.upper()} at {celsius} C"
            period = median_period(time, data[output], vdd / 2, label)
            outputs[label] = (data[output], SHORTEST_PULSE * period)
        check_pulses(time, outputs, vdd / 2)
        readings[name] = strobe_readings(os.path.join(directory, events_file(name)))
    return figures(readings["cold"], readings["hot"])


# ----------------------------------------------------------------------------
# Progress of a run in another process
# ----------------------------------------------------------------------------
def follow(directory, pid, period=10.0):
    """Print the runs' progress until the process pid ends."""
    last = None
    while os.path.exists(f"/proc/{pid}"):
        line = progress(directory)
        if line != last:
            print(line, flush=True)
            last = line
        time.sleep(period)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--follow":
        follow(sys.argv[2], int(sys.argv[3]))
    else:
        report(main)
