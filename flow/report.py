# ============================================================================
# report.py  figures of one stock flow run
# ============================================================================
import json
import math
import os
import re

from measure.waveform import MeasureError, report, run_file

STAGE = os.path.join("sky130hd", "tally", "base")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+[\d.]+%\s*$", re.MULTILINE)

PLACED = ("PLACED", "LOCKED", "FIRM")
INVERTER = re.compile(r"^sky130_fd_sc_hd__(?:clk)?inv_\d+$")

# check_setup findings that leave paths untimed
UNTIMED = ("unclocked register/latch pin", "combinational loop",
           "not connected to a clock source")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_text(path, allow_empty=False):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip() and not allow_empty:
        raise MeasureError(f"{path} is empty")
    return text


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {text!r} is not finite")
    return value


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error.msg}") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path} holds no metrics")
    values = {}
    for name in names:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{path} has no number for {name}")
        values[name] = number(str(value), path)
    return values


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------
def drc_markers(text, path):
    """Count the markers of a detailed-routing DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise MeasureError(f"{path}: unexpected line {line.strip()!r}")
    return count


def worst_slack(text, path):
    """Worst of setup and hold slack in ns from one corner's timing report."""
    for finding in UNTIMED:
        if finding in text:
            raise MeasureError(f"{path}: check_setup found {finding}s")
    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise MeasureError(f"{path}: more than one worst {kind} slack")
        slacks[kind] = number(value, path)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"{path}: no worst {kind} slack")
    return min(slacks.values())


def total_power_uw(text, path):
    """Total power in uW from an OpenSTA power report in watts."""
    if "Power (Watts)" not in text:
        raise MeasureError(f"{path}: no power report in watts")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise MeasureError(f"{path}: expected one Total row, found {len(totals)}")
    internal, switching, leakage, total = (number(field, path) for field in totals[0].split())
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise MeasureError(f"{path}: Total row does not add up")
    return total * 1e6


def isolation_cells(text, path):
    """Placed kit isolation cells, plus the inverter when one placed inverter drives every enable."""
    cells = {}
    drivers = {}
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "isolation":
            continue
        if ended:
            raise MeasureError(f"{path}: {line.strip()!r} after the end line")
        if fields == ["isolation", "end"]:
            ended = True
        elif len(fields) == 5 and fields[1] == "cell" and fields[2] not in cells:
            cells[fields[2]] = fields[4]
        elif (len(fields) == 6 and fields[1] == "enable" and fields[2] in cells
              and fields[2] not in drivers):
            drivers[fields[2]] = tuple(fields[3:])
        else:
            raise MeasureError(f"{path}: unexpected line {line.strip()!r}")
    if not ended:
        raise MeasureError(f"{path} has no end line")

    count = sum(status in PLACED for status in cells.values())
    if len(set(drivers.values())) == 1:
        _, master, status = next(iter(drivers.values()))
        if INVERTER.match(master) and status in PLACED:
            count += 1
    return count


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def route_violations():
    """DRC markers after the final route, plus antenna and global-route violations."""
    drc_path = run_file(os.path.join("reports", STAGE, "5_route_drc.rpt"))
    markers = drc_markers(read_text(drc_path, allow_empty=True), drc_path)

    route = read_metrics(run_file(os.path.join("logs", STAGE, "5_2_route.json")),
                         ("detailedroute__route__drc_errors",
                          "detailedroute__antenna__violating__nets"))
    if route["detailedroute__route__drc_errors"] != markers:
        raise MeasureError(f"{drc_path} holds {markers} markers, the route metrics "
                           f"{route['detailedroute__route__drc_errors']:g}")
    congestion = read_metrics(run_file(os.path.join("logs", STAGE, "5_1_grt.json")),
                              ("globalroute__design__violations",))

    return (markers + route["detailedroute__antenna__violating__nets"]
            + congestion["globalroute__design__violations"])


def design_size():
    """Cells other than taps and fillers, and the core area in um2."""
    names = ("finish__design__instance__count__stdcell",
             "finish__design__instance__count__class:tap_cell",
             "finish__design__core__area")
    finish = read_metrics(run_file(os.path.join("logs", STAGE, "6_report.json")), names)
    cells = finish[names[0]] - finish[names[1]]
    if cells <= 0 or finish[names[2]] <= 0:
        raise MeasureError("the final metrics hold no cells or no core")
    return cells, finish[names[2]]


def measure():
    slow_path = run_file("timing_slow.rpt")
    fast_path = run_file("timing_fast.rpt")
    power_path = run_file("power.rpt")
    isolation_path = run_file("isolation.rpt")
    cells, core_area = design_size()
    return {
        "route_violations": route_violations(),
        "slack_slow_ns":    worst_slack(read_text(slow_path), slow_path),
        "slack_fast_ns":    worst_slack(read_text(fast_path), fast_path),
        "logic_power_uw":   total_power_uw(read_text(power_path), power_path),
        "cell_count":       cells,
        "core_area_um2":    core_area,
        "isolation_cells":  isolation_cells(read_text(isolation_path), isolation_path),
    }


if __name__ == "__main__":
    report(measure)
