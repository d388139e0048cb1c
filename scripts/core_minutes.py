#!/usr/bin/env python3
"""Core-minutes of each bench in a sign-off run folder."""
import os
import sys

# A deck bench writes run.log.cmd as it starts, a command bench command.log.cmd
STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from a run's command file to the last file written under its folder."""
    start = min(os.path.getmtime(os.path.join(folder, name)) for name in STARTS
                if os.path.isfile(os.path.join(folder, name)))
    last = start
    for path, _, names in os.walk(folder):
        for name in names:
            last = max(last, os.path.getmtime(os.path.join(path, name)))
    return last - start


def bench_times(root):
    """Runs and core-minutes of each (check, bench) under root, such as spec/stage_ripple/tt/3."""
    if not os.path.isdir(root):
        raise FileNotFoundError(f"{root}: no such folder")
    times = {}
    for path, _, names in os.walk(root):
        if not any(name in names for name in STARTS):
            continue
        parts = os.path.relpath(path, root).split(os.sep)
        if len(parts) < 2:
            continue
        key = (parts[0], parts[1])
        runs, minutes = times.get(key, (0, 0.0))
        times[key] = (runs + 1, minutes + run_seconds(path) / 60)
    if not times:
        raise ValueError(f"{root}: no run folder holds {' or '.join(STARTS)}")
    return times


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: core_minutes.py RUN_FOLDER (for example build/signoff/incline_hold)")
    try:
        times = bench_times(argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"core_minutes.py: {error}")

    # print the benches, longest first
    print(f"{'check':<8} {'bench':<28} {'runs':>5} {'core-minutes':>13}")
    for (check, bench), (runs, minutes) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{check:<8} {bench:<28} {runs:>5} {minutes:>13.1f}")
    print(f"{'all':<8} {'':<28} {sum(runs for runs, _ in times.values()):>5} "
          f"{sum(minutes for _, minutes in times.values()):>13.1f}")


if __name__ == "__main__":
    main(sys.argv)
