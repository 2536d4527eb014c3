#!/usr/bin/env python3
"""The comparator's outputs in power-down and from its release to its first clocks, from a wake record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import RecordError, crossing_time, read_wrdata

NAMES = ["pd", "clk_cmp", "q", "qb", "v2p", "v2n"]

# levels within this fraction of vdd from a rail count as logic levels
RAIL_MARGIN = 0.1

# the decision is judged against v2 only where v2 is this far from zero
MIN_INPUT = 5e-3

# a clock's bit is read this long before the next comparator clock
GUARD = 5e-9


def edges(time, value, level):
    """Rising crossings of `level`, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def release_figures(record, vdd, clocks):
    time = record["time"]
    low, high = RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd
    pd_fall = crossing_time(time, record["pd"], vdd / 2, rising=False)

    # PARKED
    parked = (time > 0.1 * pd_fall) & (time < pd_fall)
    if not parked.any():
        raise RecordError("no power-down time before pd falls")
    park_mv = 1e3 * max(record["q"][parked].max(), record["qb"][parked].max())

    # RELEASED, NOT YET CLOCKED
    clock_edges = edges(time, record["clk_cmp"], vdd / 2)
    clock_edges = clock_edges[clock_edges > pd_fall]
    if len(clock_edges) < clocks + 1:
        raise RecordError(f"{len(clock_edges)} comparator clocks after pd falls, {clocks + 1} needed")
    first_clock = clock_edges[0]
    settled = (time > pd_fall + 100e-9) & (time < first_clock)
    q, qb = record["q"][settled], record["qb"][settled]
    complementary = ((q > high) & (qb < low)) | ((q < low) & (qb > high))
    waiting_faults = int(np.count_nonzero(~complementary))
    waiting_edges = int(np.count_nonzero(np.diff(q > vdd / 2)))

    # FIRST CLOCKS
    starts = clock_edges[:clocks]
    ends = clock_edges[1:clocks + 1] - GUARD
    q_end = np.interp(ends, time, record["q"])
    qb_end = np.interp(ends, time, record["qb"])
    level_faults = int(np.count_nonzero(~(((q_end > high) & (qb_end < low)) | ((q_end < low) & (qb_end > high)))))
    v2 = np.interp(starts, time, record["v2p"] - record["v2n"])
    judged = np.abs(v2) > MIN_INPUT
    wrong = judged & ((q_end > vdd / 2) != (v2 > 0))

    return {
        "pd_fall_us": 1e6 * pd_fall,
        "park_mv": park_mv,
        "first_clock_us": 1e6 * first_clock,
        "release_q": int(q[-1] > vdd / 2) if q.size else -1,
        "waiting_faults": waiting_faults,
        "waiting_edges": waiting_edges,
        "clocks": clocks,
        "level_faults": level_faults,
        "judged": int(np.count_nonzero(judged)),
        "wrong_decisions": int(np.count_nonzero(wrong)),
        "largest_wrong_mv": 1e3 * float(np.abs(v2[wrong]).max()) if wrong.any() else 0.0,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wake_cmp.txt of a wake run")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply in V")
    parser.add_argument("--clocks", type=int, default=64, help="comparator clocks judged from the first")
    args = parser.parse_args()
    if args.vdd <= 0 or args.clocks < 1:
        parser.error("--vdd and --clocks must be positive")
    figures = release_figures(read_wrdata(args.record, NAMES), args.vdd, args.clocks)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"cmp_release: {error}")
