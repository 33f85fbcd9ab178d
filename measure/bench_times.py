# ============================================================================
# bench_times.py  wall time of each bench run of a sign-off run
# ============================================================================
import os
import sys

from measure.waveform import MeasureError


def run_times(folder):
    """Seconds from each run's first command file to its last written file.

    The runs lie in folder/BENCH/RUN (RUN is a corner, or a corner with a
    sample or a temperature), each with a deck's run.log.cmd or a command's
    command.log.cmd. Returns {(bench, run): seconds}.
    """
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder} is not a folder")
    times = {}
    for bench in sorted(os.listdir(folder)):
        bench_folder = os.path.join(folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            run_folder = os.path.join(bench_folder, run)
            if not os.path.isdir(run_folder):
                continue
            files = [os.path.join(run_folder, name) for name in os.listdir(run_folder)]
            commands = [path for path in files if path.endswith(".log.cmd")]
            if not commands:
                continue
            logs = [path[:-len(".cmd")] for path in commands]
            missing = [os.path.basename(path) for path in logs if not os.path.isfile(path)]
            if missing:
                raise MeasureError(f"{bench}/{run} has no {', '.join(missing)}")
            start = min(os.path.getmtime(path) for path in commands)
            end = max(os.path.getmtime(path) for path in files if os.path.isfile(path))
            times[(bench, run)] = end - start
    if not times:
        raise MeasureError(f"{folder} holds no bench run")
    return times


def table(times):
    """Lines of bench, run and seconds, longest first, then each bench's total."""
    lines = [f"{bench:12s} {run:32s} {seconds:8.0f} s"
             for (bench, run), seconds in sorted(times.items(), key=lambda item: -item[1])]
    totals = {}
    for (bench, _), seconds in times.items():
        totals[bench] = totals.get(bench, 0.0) + seconds
    lines.append("")
    lines += [f"{bench:12s} {'all runs':32s} {seconds:8.0f} s"
              for bench, seconds in sorted(totals.items(), key=lambda item: -item[1])]
    return lines


def main(folders):
    if not folders:
        raise MeasureError("usage: python3 -m measure.bench_times SPEC_FOLDER ...")
    for folder in folders:
        print(f"== bench times in {folder}")
        for line in table(run_times(folder)):
            print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(1)
