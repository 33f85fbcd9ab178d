# ============================================================================
# ring_edges.py  ring output edges per cycle at the lowest currents
# ============================================================================
import numpy as np

from measure.chatter import cycle_starts, wrong_edges
from measure.ring import constant, read_runs
from measure.waveform import MeasureError, crossings, report, run_file

# Bias currents that the deck must run, in A
CURRENTS = (30e-12, 100e-12)
CURRENT_TOLERANCE = 0.01

# Rising edges of OUT are counted at each share of the supply, so that a runt
# which stops below the top level and a dip which stays above the bottom
# level are both seen. The worst level counts.
LEVEL_SHARES = (0.25, 0.5, 0.75)

MINIMUM_CYCLES = 2
MINIMUM_SWING_SHARE = 0.5


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def run_edges(run):
    """Extra or missing OUT edges of one run at its worst level, its cycle count and f/I."""
    time = run["time"]
    bias = constant(run, "bias")
    supply = float(np.median(run["supply"]))
    if supply <= 0:
        raise MeasureError(f"no supply at {bias:g} A")
    for name in ("out", "node"):
        if np.ptp(run[name]) < MINIMUM_SWING_SHARE * supply:
            raise MeasureError(f"{name} does not swing at {bias:g} A")

    starts = cycle_starts(time, run["node"])
    cycles = max(len(starts) - 1, 0)
    if cycles < MINIMUM_CYCLES:
        raise MeasureError(f"run at {bias:g} A holds {cycles} complete ring cycles, "
                           f"{MINIMUM_CYCLES} needed")

    wrong = [wrong_edges(starts, crossings(time, run["out"], share * supply, rising=True))
             for share in LEVEL_SHARES]
    frequency_per_current = 1 / (float(np.mean(np.diff(starts))) * bias)
    return max(wrong), cycles, frequency_per_current


def check_currents(biases):
    for current in CURRENTS:
        if not any(abs(bias / current - 1) <= CURRENT_TOLERANCE for bias in biases):
            raise MeasureError(f"no run at {current:g} A")
    unexpected = [bias for bias in biases
                  if not any(abs(bias / current - 1) <= CURRENT_TOLERANCE for current in CURRENTS)]
    if unexpected:
        raise MeasureError(f"runs at unexpected currents {unexpected}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    runs = read_runs(run_file("ring_edges.txt"), ["out", "node", "supply", "bias"])
    check_currents([constant(run, "bias") for run in runs])
    results = {constant(run, "bias"): run_edges(run) for run in runs}
    if len(results) != len(runs):
        raise MeasureError("two runs at the same current")

    # f/I beside the counts shows each mismatch sample's own ring
    figures = {
        "extra_edges": sum(wrong for wrong, _, _ in results.values()),
        "cycles": sum(cycles for _, cycles, _ in results.values()),
    }
    for bias, (_, _, ratio) in sorted(results.items()):
        figures[f"fi_{bias * 1e12:.0f}p_khz_per_na"] = ratio * 1e-12
    return figures


if __name__ == "__main__":
    report(main)
