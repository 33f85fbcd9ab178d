# ============================================================================
# chatter.py  output edges per ring cycle under supply ripple
# ============================================================================
import numpy as np

from measure.waveform import MeasureError, crossings, read_transient, report, run_file

# Node levels that arm and fire one ring cycle, as shares of the node's swing
ARM_SHARE = 0.25
FIRE_SHARE = 0.75


def cycle_starts(time, node):
    """Times at which the node completes a rise, with hysteresis so ripple cannot recount."""
    low = node.min() + ARM_SHARE * np.ptp(node)
    high = node.min() + FIRE_SHARE * np.ptp(node)
    starts = []
    armed = False
    for moment, level in zip(time, node):
        if level < low:
            armed = True
        elif armed and level > high:
            starts.append(moment)
            armed = False
    return np.array(starts)


def rising_edges(time, signal):
    """Every rising crossing of half the swing, with no hysteresis."""
    return crossings(time, signal, (signal.max() + signal.min()) / 2, rising=True)


def wrong_edges(starts, edges):
    """Rising edges missing or extra, summed over the complete ring cycles."""
    counts = [np.count_nonzero((edges >= begin) & (edges < end))
              for begin, end in zip(starts[:-1], starts[1:])]
    return int(sum(abs(count - 1) for count in counts))


def main():
    time, data = read_transient(run_file("chatter.txt"), ["out", "plain", "node"])
    if np.ptp(data["node"]) < 0.5:
        raise MeasureError("the ring node does not swing")
    starts = cycle_starts(time, data["node"])
    if len(starts) < 2:
        raise MeasureError("the run holds no complete ring cycle")
    for name in ("out", "plain"):
        if np.ptp(data[name]) < 0.5:
            raise MeasureError(f"{name} does not swing")
    return {
        "extra_edges": wrong_edges(starts, rising_edges(time, data["out"])),
        "plain_extra_edges": wrong_edges(starts, rising_edges(time, data["plain"])),
    }


if __name__ == "__main__":
    report(main)
