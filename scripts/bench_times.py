#!/usr/bin/env python3
"""Wall time of every bench run under a sign-off output folder, from its files' modification times."""

import argparse
import os
import sys
from pathlib import Path


def run_times(spec_dir):
    """{bench: [(run folder, seconds)]}; a run folder holds run.log and the deck or command it ran."""
    times = {}
    for log in sorted(spec_dir.rglob("run.log")):
        folder = log.parent
        files = [path for path in folder.iterdir() if path.is_file()]
        start = min(path.stat().st_mtime for path in files if path.name != "run.log") if len(files) > 1 else None
        if start is None:
            raise ValueError(f"{folder}: no input file beside run.log")
        bench = folder.relative_to(spec_dir).parts[0]
        times.setdefault(bench, []).append((folder.relative_to(spec_dir), log.stat().st_mtime - start))
    if not times:
        raise ValueError(f"{spec_dir}: no run.log found")
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", type=Path, help="the spec folder of a sign-off run")
    parser.add_argument("--total", type=float, required=True, help="whole CI wall time in seconds")
    args = parser.parse_args()
    if not args.spec_dir.is_dir():
        sys.exit(f"bench_times: {args.spec_dir} is not a folder")
    try:
        times = run_times(args.spec_dir)
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times: {error}")

    print("| bench | runs | longest run (min) | summed run time (min) |")
    print("|---|---|---|---|")
    for bench, runs in sorted(times.items()):
        seconds = [value for _, value in runs]
        print(f"| {bench} | {len(runs)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.1f} |")
    print(f"| whole CI run | | {args.total / 60:.1f} | |")


if __name__ == "__main__":
    main()
