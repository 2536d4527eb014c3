#!/usr/bin/env python3
"""Wall time and user CPU of every ngspice run under a sign-off output folder."""

import argparse
import re
import sys
from pathlib import Path

# Written at the end of a run's log by scripts/ngspice_cpu.sh (decks) or by the command benches
CPU_LINE = re.compile(r"ngspice_user_cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def user_cpu(log):
    """The last user CPU figure in a run's log, in seconds, or None where the log holds none."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def run_times(spec_dir):
    """{bench: [(run folder, wall seconds, user CPU seconds or None)]}.

    A run folder holds run.log and the deck it ran, and its wall time runs from the earliest of its
    other files to the last write of run.log. A link counts at the time it was made, not its
    target's: the co-simulated decks link the compiled sequencer from build/.
    """
    times = {}
    for log in sorted(spec_dir.rglob("run.log")):
        folder = log.parent
        files = [path for path in folder.iterdir() if path.is_file() and path.name != "run.log"]
        if not files:
            raise ValueError(f"{folder}: no input file beside run.log")
        start = min(path.lstat().st_mtime for path in files)
        bench = folder.relative_to(spec_dir).parts[0]
        times.setdefault(bench, []).append((folder.relative_to(spec_dir), log.stat().st_mtime - start, user_cpu(log)))
    if not times:
        raise ValueError(f"{spec_dir}: no run.log found")
    return times


def minutes(value):
    return "unread" if value is None else f"{value / 60:.1f}"


def bench_table(times, total):
    lines = ["| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) "
             "| summed user CPU (min) | runs with CPU unread |",
             "|---|---|---|---|---|---|---|"]
    for bench, runs in sorted(times.items()):
        walls = [wall for _, wall, _ in runs]
        cpus = [cpu for _, _, cpu in runs if cpu is not None]
        unread = len(runs) - len(cpus)
        lines.append(f"| {bench} | {len(runs)} | {max(walls) / 60:.1f} | {sum(walls) / 60:.1f} | "
                     f"{minutes(max(cpus) if cpus else None)} | {minutes(sum(cpus) if cpus else None)} | {unread} |")
    lines.append(f"| whole CI run | | {total / 60:.1f} | | | | |")
    return lines


def run_table(times):
    lines = ["| run | wall (min) | user CPU (min) |", "|---|---|---|"]
    for bench, runs in sorted(times.items()):
        for folder, wall, cpu in runs:
            lines.append(f"| {folder} | {wall / 60:.2f} | {'unread' if cpu is None else f'{cpu / 60:.2f}'} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", type=Path, help="the spec folder of a sign-off run")
    parser.add_argument("--total", type=float, required=True, help="whole CI wall time in seconds")
    parser.add_argument("--runs", action="store_true", help="also list every run")
    args = parser.parse_args()
    if not args.spec_dir.is_dir():
        sys.exit(f"bench_times: {args.spec_dir} is not a folder")
    try:
        times = run_times(args.spec_dir)
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times: {error}")

    print("\n".join(bench_table(times, args.total)))
    if args.runs:
        print()
        print("\n".join(run_table(times)))


if __name__ == "__main__":
    main()
