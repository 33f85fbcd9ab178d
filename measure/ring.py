# ============================================================================
# ring.py  ring oscillator f/I linearity and sense delay
# ============================================================================
import math

import numpy as np

from measure.waveform import MeasureError, _number, crossings, report, run_file

# Bias spans of the linearity row, in A, by temperature in C
SWEEPS = {0: (30e-12, 100e-9), 70: (200e-12, 100e-9)}
SPAN_TOLERANCE = 0.01

# The first fifth of every run is start-up and is not measured
STARTUP_SHARE = 0.2
MINIMUM_PERIODS = 2

# A period further than this from the run's mean period means a lost or
# extra OUT edge, which no figure may average away
PERIOD_SPREAD = 0.01

# The window ring's bias, at which K is compared between the sweeps
WINDOW_BIAS = 5e-9

# Supply current by part, as the bench probes it. The total is the ring's
# own supply ammeter, so it also holds junction leakage.
PARTS         = ("legs", "sense", "drive", "buffer")
SUPPLY_BIASES = {5e-9: "5n", 72e-9: "72n"}


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
def _is_header(fields):
    try:
        float(fields[0])
    except ValueError:
        return True
    return False


def read_runs(path, required):
    """Runs appended by wrdata with wr_vecnames, one header line each."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    runs = []
    names = None
    rows = []
    for line_number, fields in enumerate(lines, start=1):
        if not fields:
            continue
        if _is_header(fields):
            if names is not None:
                runs.append((names, rows, line_number))
            names = fields
            rows = []
            if fields[0] != "time" or len(set(fields)) != len(fields):
                raise MeasureError(f"{path}:{line_number}: bad header {' '.join(fields)!r}")
            missing = [name for name in required if name not in fields]
            if missing:
                raise MeasureError(f"{path}:{line_number}: missing {', '.join(missing)}")
            continue
        if names is None:
            raise MeasureError(f"{path}:{line_number}: data before a header")
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} values, header has {len(names)}")
        rows.append([_number(field, path, line_number) for field in fields])
    if names is None:
        raise MeasureError(f"{path} holds no run")
    runs.append((names, rows, len(lines) + 1))

    tables = []
    for names, rows, line_number in runs:
        if len(rows) < 2:
            raise MeasureError(f"{path}: run ending at line {line_number} has no data")
        table = np.array(rows)
        data = {name: table[:, column] for column, name in enumerate(names)}
        # wrdata prints nine digits, so two close time points can print alike
        time = data["time"]
        if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
            raise MeasureError(f"{path}: time does not increase in run ending at line {line_number}")
        tables.append(data)
    return tables


def constant(run, name):
    """A column that must hold one value over the run, such as the bias."""
    values = run[name]
    if np.ptp(values) > 1e-6 * abs(values[0]):
        raise MeasureError(f"{name} changes within a run")
    return float(values[0])


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------
def settled(time):
    return time[0] + STARTUP_SHARE * (time[-1] - time[0])


def half_supply(run):
    time = run["time"]
    return float(np.median(run["supply"][time > settled(time)])) / 2


def period(run):
    """Mean period of OUT from its rising edges at half its swing."""
    time = run["time"]
    out = run["out"]
    half = (out.max() + out.min()) / 2
    edges = crossings(time, out, half, rising=True)
    edges = edges[edges > settled(time)]
    if len(edges) < MINIMUM_PERIODS + 1:
        raise MeasureError(
            f"OUT makes {max(len(edges) - 1, 0)} periods after start-up at "
            f"{constant(run, 'bias'):g} A, {constant(run, 'celsius'):g} C")
    periods = np.diff(edges)
    mean = float(np.mean(periods))
    if np.max(np.abs(periods / mean - 1)) > PERIOD_SPREAD:
        raise MeasureError(
            f"OUT periods spread beyond {PERIOD_SPREAD:.0%} at "
            f"{constant(run, 'bias'):g} A, {constant(run, 'celsius'):g} C")
    return mean


# ----------------------------------------------------------------------------
# Frequency per current
# ----------------------------------------------------------------------------
def check_sweeps(points):
    for celsius, (lowest, highest) in SWEEPS.items():
        biases = [bias for temperature, bias, _ in points if temperature == celsius]
        if len(biases) < 2:
            raise MeasureError(f"no bias sweep at {celsius} C")
        if (min(biases) > lowest * (1 + SPAN_TOLERANCE)
                or max(biases) < highest * (1 - SPAN_TOLERANCE)):
            raise MeasureError(
                f"sweep at {celsius} C spans {min(biases):g} to {max(biases):g} A, "
                f"not {lowest:g} to {highest:g} A")
    extra = sorted({temperature for temperature, _, _ in points} - set(SWEEPS))
    if extra:
        raise MeasureError(f"runs at unexpected temperatures {extra}")


def linearity(points):
    """Mean f/I over all points and the largest deviation from it, in percent."""
    ratios = np.array([frequency / bias for _, bias, frequency in points])
    mean = float(np.mean(ratios))
    deviation = float(np.max(np.abs(ratios / mean - 1))) * 100
    return mean, deviation


# ----------------------------------------------------------------------------
# Sense delay
# ----------------------------------------------------------------------------
def trip_levels(run):
    """Node voltage where the sense output crosses half supply, falling and rising node."""
    time = run["time"]
    half = half_supply(run)
    start = settled(time)
    levels = []
    for sense_rising in (True, False):
        edges = crossings(time, run["sense"], half, sense_rising)
        edges = edges[edges > start]
        if len(edges) == 0:
            raise MeasureError("sense output makes no edge after start-up")
        levels.append(float(np.mean(np.interp(edges, time, run["node"]))))
    return levels


def sense_delay(reference, fast):
    """Mean time from the node passing its slow trip level to the sense output edge."""
    time = fast["time"]
    half = half_supply(fast)
    start = settled(time)
    sense_edges = np.sort(np.concatenate([crossings(time, fast["sense"], half, True),
                                          crossings(time, fast["sense"], half, False)]))
    delays = []
    for sense_rising, level in zip((True, False), trip_levels(reference)):
        node_edges = crossings(time, fast["node"], level, rising=not sense_rising)
        for edge in crossings(time, fast["sense"], half, sense_rising):
            earlier = sense_edges[sense_edges < edge]
            previous = earlier[-1] if len(earlier) else time[0]
            cause = node_edges[(node_edges > previous) & (node_edges <= edge)]
            if edge > start and len(cause):
                delays.append(edge - cause[-1])
    if len(delays) < 2:
        raise MeasureError("too few sense edges to measure a delay")
    return float(np.mean(delays))


def stage_delay(run):
    """Mean time from a sense edge of the first stage to the next one of the second."""
    time = run["time"]
    half = half_supply(run)
    start = settled(time)
    first = np.sort(np.concatenate([crossings(time, run["sense"], half, True),
                                    crossings(time, run["sense"], half, False)]))
    second = np.sort(np.concatenate([crossings(time, run["next"], half, True),
                                     crossings(time, run["next"], half, False)]))
    delays = []
    for edge in first[first > start]:
        after = second[second > edge]
        if len(after):
            delays.append(after[0] - edge)
    if len(delays) < 2:
        raise MeasureError("too few stage edges to measure a stage delay")
    return float(np.mean(delays))


def k_drift(points, bias=WINDOW_BIAS):
    """f/I at 70 C over f/I at 0 C at one bias, minus 1, in percent."""
    ratio = {}
    for celsius in SWEEPS:
        matches = [frequency / current for temperature, current, frequency in points
                   if temperature == celsius and math.isclose(current, bias, rel_tol=1e-6)]
        if len(matches) != 1:
            raise MeasureError(f"{len(matches)} runs at {bias:g} A and {celsius} C, expected one")
        ratio[celsius] = matches[0]
    cold, hot = sorted(SWEEPS)
    return (ratio[hot] / ratio[cold] - 1) * 100


# ----------------------------------------------------------------------------
# Supply current by part
# ----------------------------------------------------------------------------
def whole_periods(run):
    """Time span of the whole OUT periods after start-up."""
    time = run["time"]
    out = run["out"]
    edges = crossings(time, out, (out.max() + out.min()) / 2, rising=True)
    edges = edges[edges > settled(time)]
    if len(edges) < MINIMUM_PERIODS + 1:
        raise MeasureError(f"OUT makes {max(len(edges) - 1, 0)} periods after start-up "
                           f"in the supply run at {constant(run, 'bias'):g} A")
    return edges[0], edges[-1]


def span_mean(time, values, start, stop):
    """Time average of a sampled signal between two instants."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def supply_parts(runs):
    """Mean supply current of each part, in nA, keyed by bias label."""
    figures = {}
    for run in runs:
        bias = constant(run, "bias")
        labels = [label for value, label in SUPPLY_BIASES.items()
                  if math.isclose(bias, value, rel_tol=1e-6)]
        if not labels:
            raise MeasureError(f"supply run at an unexpected bias {bias:g} A")
        start, stop = whole_periods(run)
        means = {part: span_mean(run["time"], run[part], start, stop) * 1e9
                 for part in PARTS + ("total",)}
        for part, value in means.items():
            if value <= 0:
                raise MeasureError(f"{part} draws {value:g} nA at {bias:g} A, not a supply current")
        for part, value in means.items():
            key = f"supply_{labels[0]}_{part}_na"
            if key in figures:
                raise MeasureError(f"two supply runs at {bias:g} A")
            figures[key] = value
    missing = [label for label in SUPPLY_BIASES.values()
               if f"supply_{label}_total_na" not in figures]
    if missing:
        raise MeasureError(f"no supply run at {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(period_runs, sense_runs, supply_runs):
    points = [(constant(run, "celsius"), constant(run, "bias"), 1 / period(run))
              for run in period_runs]
    check_sweeps(points)
    mean, deviation = linearity(points)

    if len(sense_runs) != 2:
        raise MeasureError(f"{len(sense_runs)} sense runs, expected the lowest and highest bias")
    slow, fast = sorted(sense_runs, key=lambda run: constant(run, "bias"))
    share = sense_delay(slow, fast) / stage_delay(fast) * 100

    return {
        "fi_dev_pct": deviation,
        "sense_delay_pct": share,
        "fi_khz_per_na": mean * 1e-12,
        "k_drift_pct": k_drift(points),
        **supply_parts(supply_runs),
    }


def main():
    period_runs = read_runs(run_file("ring_periods.txt"), ["out", "celsius", "bias"])
    sense_runs = read_runs(run_file("ring_sense.txt"), ["node", "sense", "next", "supply", "bias"])
    supply_runs = read_runs(run_file("ring_supply.txt"), ["out", *PARTS, "total", "bias"])
    return figures(period_runs, sense_runs, supply_runs)


if __name__ == "__main__":
    report(main)
