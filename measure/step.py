# ============================================================================
# step.py  overshoot of I_OUT after a step of I_REF
# ============================================================================
import numpy as np

from measure.waveform import (MeasureError, read_transient, read_values, report,
                              run_file, window_mean)

MINIMUM_STEP = 0.005
SETTING_FILES = {"overshoot_50_pct": "step_s0.dat", "overshoot_200_pct": "step_s3.dat"}


def overshoot(time, current, t_step, label="I_OUT"):
    """Overshoot beyond the final value after t_step, in percent of the step."""
    start = time[0]
    if not start < t_step < time[-1]:
        raise MeasureError(f"{label}: t_step {t_step:g} s lies outside the run")

    initial = window_mean(time, current, t_step - 0.2 * (t_step - start), t_step)
    final = window_mean(time, current, time[-1] - 0.1 * (time[-1] - start), time[-1])
    step = final - initial
    if abs(step) < MINIMUM_STEP * abs(initial):
        raise MeasureError(f"{label}: no step seen ({step:.3g} on {initial:.3g})")

    after = current[time >= t_step]
    excursion = np.max(np.sign(step) * (after - final))
    return 100 * max(0.0, float(excursion)) / abs(step)


def main():
    t_step = read_values(run_file("step.txt"), ["t_step"])["t_step"]
    figures = {}
    for name, file_name in SETTING_FILES.items():
        time, data = read_transient(run_file(file_name), ["iout"])
        figures[name] = overshoot(time, data["iout"], t_step, file_name)
    figures["overshoot_pct"] = max(figures.values())
    return figures


if __name__ == "__main__":
    report(main)
