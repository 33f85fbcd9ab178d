# ============================================================================
# waveform.py  readers for ngspice data files and figure output
# ============================================================================
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def run_file(name):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(directory):
        raise MeasureError(f"SIGNOFF_DIR {directory} is not a folder")
    return os.path.join(directory, name)


def _lines(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line]
    if not lines:
        raise MeasureError(f"{path} is empty")
    return lines


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: not finite: {text!r}")
    return value


def _require(found, required, path):
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")


# ----------------------------------------------------------------------------
# wrdata with wr_singlescale and wr_vecnames
# ----------------------------------------------------------------------------
def read_wrdata(path, required=()):
    lines = _lines(path)
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header needs a scale and a vector")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated name in header")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} values, header has {len(names)}")
        rows.append([_number(field, path, line_number) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: header without data")

    table = np.array(rows)
    _require(names, required, path)
    return {name: table[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Lines of name = number
# ----------------------------------------------------------------------------
def read_values(path, required=()):
    values = {}
    for line_number, line in enumerate(_lines(path), start=1):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name or len(name.split()) != 1:
            raise MeasureError(f"{path}:{line_number}: not 'name = number': {line!r}")
        if name in values:
            raise MeasureError(f"{path}:{line_number}: {name} given twice")
        values[name] = _number(text.strip(), path, line_number)
    _require(values, required, path)
    return values


# ----------------------------------------------------------------------------
# eprvcd of one-bit event nodes
# ----------------------------------------------------------------------------
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def _vcd_sections(tokens, path):
    """Header sections as (keyword, words), then the tokens after them."""
    sections = []
    index = 0
    while index < len(tokens):
        keyword = tokens[index]
        if keyword == "$enddefinitions":
            if tokens[index + 1:index + 2] != ["$end"]:
                raise MeasureError(f"{path}: $enddefinitions without $end")
            return sections, tokens[index + 2:]
        if not keyword.startswith("$"):
            raise MeasureError(f"{path}: {keyword!r} in the header")
        try:
            end = tokens.index("$end", index + 1)
        except ValueError:
            raise MeasureError(f"{path}: {keyword} without $end") from None
        sections.append((keyword, tokens[index + 1:end]))
        index = end + 1
    raise MeasureError(f"{path}: no $enddefinitions")


def read_vcd(path, required=()):
    """Changes of each one-bit node, as {name: [(time in s, '0' '1' 'x' or 'z')]}."""
    try:
        with open(path) as handle:
            tokens = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    sections, body = _vcd_sections(tokens, path)

    unit = None
    names = {}
    for keyword, words in sections:
        if keyword == "$timescale":
            text = "".join(words)
            digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
            if digits not in ("1", "10", "100") or text[len(digits):] not in VCD_UNITS:
                raise MeasureError(f"{path}: timescale {text!r}")
            unit = int(digits) * VCD_UNITS[text[len(digits):]]
        elif keyword == "$var":
            if len(words) != 4 or words[1] != "1":
                raise MeasureError(f"{path}: not a one-bit $var: {' '.join(words)}")
            if words[2] in names or words[3] in names.values():
                raise MeasureError(f"{path}: {words[3]} declared twice")
            names[words[2]] = words[3]
    if unit is None:
        raise MeasureError(f"{path}: no $timescale")
    if not names:
        raise MeasureError(f"{path}: no $var")

    changes = {name: [] for name in names.values()}
    now = 0
    for token in body:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:])
            except ValueError:
                raise MeasureError(f"{path}: time {token!r}") from None
            if time < now:
                raise MeasureError(f"{path}: time {token} goes back")
            now = time
        elif token[:1] in "01xz" and len(token) > 1:
            if token[1:] not in names:
                raise MeasureError(f"{path}: change {token!r} of an undeclared node")
            changes[names[token[1:]]].append((now * unit, token[0]))
        else:
            raise MeasureError(f"{path}: {token!r} is no one-bit change")
    _require(changes, required, path)
    return changes


def level_at(changes, time):
    """Level of a node after every change at or before time, or None before any."""
    level = None
    for moment, value in changes:
        if moment > time:
            break
        level = value
    return level


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------
def window_mean(time, values, start, stop):
    """Time-weighted mean of a sampled signal between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([np.interp(start, time, values)], values[inside],
                            [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(span) * (level[1:] + level[:-1])) / 2 / (stop - start))


def moving_mean(time, values, span):
    """Time-weighted mean over a span centred on each sample that allows it."""
    if not 0 < span < time[-1] - time[0]:
        raise MeasureError(f"averaging span {span:g} s does not fit the run")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))

    def integral_at(points):
        index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
        level = np.interp(points, time, values)
        return integral[index] + (points - time[index]) * (values[index] + level) / 2

    inside = (time >= time[0] + span / 2) & (time <= time[-1] - span / 2)
    centre = time[inside]
    return centre, (integral_at(centre + span / 2) - integral_at(centre - span / 2)) / span


def crossings(time, signal, level, rising):
    """Times at which the signal crosses a level, by linear interpolation."""
    if rising:
        index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        index = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def shortest_pulse(time, signal, level):
    """Shortest time between two successive crossings of a level, either way."""
    rising = crossings(time, signal, level, rising=True)
    falling = crossings(time, signal, level, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    if len(edges) < 2:
        raise MeasureError("fewer than two edges, so no whole pulse")
    return float(np.min(np.diff(edges)))


def check_pulses(time, signals, level):
    """Fail on a pulse shorter than its signal's limit: an extra edge.

    signals maps a name to (samples, shortest pulse in s). An edge that the
    simulator flips for a few steps, or a runt from a slow sense node, shows
    as such a pulse.
    """
    for name, (signal, shortest) in signals.items():
        try:
            width = shortest_pulse(time, signal, level)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        if width < shortest:
            raise MeasureError(f"{name} has a pulse of {width:.3g} s, under {shortest:.3g} s, "
                               f"so an extra edge")


def read_transient(path, required=()):
    """Time (the scale column) and the vectors of a wrdata file."""
    data = read_wrdata(path, required)
    time = next(iter(data.values()))
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not increase")
    return time, data


# ----------------------------------------------------------------------------
# Script entry
# ----------------------------------------------------------------------------
def report(measure):
    """Run a measure and print its figures, or exit 1 with nothing printed."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
