#!/usr/bin/env python3
"""Judged figures of a top-level record from the cells deck and from the cosim deck, side by side.

The cosim deck simulates the sequencer's flip-flops in Icarus through d_cosim, and the cells deck
as transistor standard cells. Both records are read and judged as the mod or wake bench judges
them, and their decisions are compared clock edge by clock edge.
"""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, RecordError, average,
                                crossing_time, density, drive_errors, read_wrdata, settle_error_pct, valid_bits,
                                valid_instants)
import mod

# valid_bits samples this long before each rising edge
GUARD = 2e-9

MOD_RECORD = ("top.txt", ["en", "ready", "dout", "idd", "q"])
WAKE_RECORD = ("wake.txt", ["en", "ready", "dout", "vcm", "q"])
WAKE_CLOCKS = 2 * DENSITY_CLOCKS

ALIGNMENT_NOTE = (
    "Decisions are compared on the bench clock: the bit that a deck samples before rising edge k "
    "(FIRST_EDGE + k PERIOD) against the other deck's bit at the same edge, from the later ready to the "
    "end of the shorter record. The ready shift is the cosim deck's first valid edge minus the cells "
    "deck's, in whole clocks, and ready times count from the en crossing. A differing bit is numbered "
    "from the cells deck's first valid bit, with its edge k in brackets.")
JUDGED_NOTES = {
    "mod": "Densities and supply currents are each deck's own, over its first 256 clocks after ready.",
    "wake": "Settling errors are each deck's own, over its first 512 clocks after ready.",
}

MOD_COLUMNS = ["corner", "vin (V)", "ready cells (us)", "ready cosim (us)", "ready cosim - cells (ns)",
               "ready shift (clocks)", "first edge compared", "clocks compared", "differing decisions",
               "first differing bit (edge)", "density cells", "density cosim", "density difference (% FS)",
               "idd cells (mA)", "idd cosim (mA)"]
WAKE_COLUMNS = ["corner", "ready_us cells", "ready_us cosim", "ready cosim - cells (ns)", "ready shift (clocks)",
                "first edge compared", "clocks compared", "differing decisions", "first differing bit (edge)",
                "settle_err_pct cells", "settle_err_pct cosim", "settle_err_pct cosim - cells"]


# ONE DECK

@dataclass
class Deck:
    record: dict
    enable_time: float
    ready_time: float
    first_edge: int
    bits: np.ndarray

    @property
    def ready_us(self):
        return 1e6 * (self.ready_time - self.enable_time)


def read_deck(path, names, vdd, judged, stop=None):
    """A deck's record and its valid bits, with the edge number of the first one.

    The record must reach `stop` where given, and its first `judged` bits must be there and carried
    by the DAC drive q, as the benches require.
    """
    record = read_wrdata(path, names)
    try:
        if stop is not None and record["time"][-1] < 0.999 * stop:
            raise RecordError(f"transient stopped at {record['time'][-1]:.4g} s, the bench runs to {stop:.4g} s")
        enable_time = crossing_time(record["time"], record["en"], vdd / 2)
        ready_time, bits = valid_bits(record, vdd, FIRST_EDGE, PERIOD, GUARD)
        _, instants = valid_instants(record, vdd, FIRST_EDGE, PERIOD, GUARD)
        if len(bits) < judged:
            raise RecordError(f"{len(bits)} valid clocks after ready, {judged} are judged")
        wrong = drive_errors(record, bits[:judged], vdd, FIRST_EDGE, PERIOD, GUARD)
        if wrong.size:
            raise RecordError(f"dout differs from the DAC drive q at bits {[int(bit) for bit in wrong]} after ready")
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error
    first_edge = int(round((instants[0] + GUARD - FIRST_EDGE) / PERIOD))
    return Deck(record, enable_time, ready_time, first_edge, bits)


# CLOCK ALIGNMENT

@dataclass
class Alignment:
    ready_shift: int
    first_edge: int
    count: int
    differing: int
    first_bit: int | None
    first_bit_edge: int | None

    @property
    def first_differing(self):
        return "none" if self.first_bit is None else f"{self.first_bit} ({self.first_bit_edge})"


def align(cells, cosim, judged):
    """Decisions of the two decks on the edges that both hold after ready."""
    start = max(cells.first_edge, cosim.first_edge)
    stop = min(cells.first_edge + len(cells.bits), cosim.first_edge + len(cosim.bits))
    if stop - start < judged:
        raise RecordError(f"the decks share {max(stop - start, 0)} valid clocks from edge {start}, "
                          f"{judged} are judged")
    reference = cells.bits[start - cells.first_edge:stop - cells.first_edge]
    other = cosim.bits[start - cosim.first_edge:stop - cosim.first_edge]
    differ = np.nonzero(reference != other)[0]
    first_edge = start + int(differ[0]) if differ.size else None
    first_bit = first_edge - cells.first_edge if differ.size else None
    return Alignment(cosim.first_edge - cells.first_edge, start, stop - start, int(differ.size), first_bit,
                     first_edge)


# MOD AND WAKE

@dataclass
class ModComparison:
    vin: float
    cells: Deck
    cosim: Deck
    alignment: Alignment
    densities: tuple
    supplies: tuple


@dataclass
class WakeComparison:
    cells: Deck
    cosim: Deck
    alignment: Alignment
    settle_errors: tuple


def mod_deck(folder, vdd):
    path = os.path.join(folder, MOD_RECORD[0])
    deck = read_deck(path, MOD_RECORD[1], vdd, DENSITY_CLOCKS, stop=mod.STOP)
    window = (deck.ready_time, deck.ready_time + DENSITY_CLOCKS * PERIOD)
    try:
        supply = -average(deck.record["time"], deck.record["idd"], *window)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error
    return deck, density(deck.bits), supply


def compare_mod(cells_dir, cosim_dir, vdd):
    """One comparison per bench input, from the vin_* folders of each deck."""
    check_folders(cells_dir, cosim_dir)
    comparisons = []
    for vin in mod.INPUTS_V:
        cells, cells_density, cells_supply = mod_deck(os.path.join(cells_dir, mod.run_name(vin)), vdd)
        cosim, cosim_density, cosim_supply = mod_deck(os.path.join(cosim_dir, mod.run_name(vin)), vdd)
        comparisons.append(ModComparison(vin, cells, cosim, align(cells, cosim, DENSITY_CLOCKS),
                                         (cells_density, cosim_density), (cells_supply, cosim_supply)))
    return comparisons


def compare_wake(cells_dir, cosim_dir, vdd):
    check_folders(cells_dir, cosim_dir)
    decks = [read_deck(os.path.join(folder, WAKE_RECORD[0]), WAKE_RECORD[1], vdd, WAKE_CLOCKS)
             for folder in (cells_dir, cosim_dir)]
    settle_errors = tuple(settle_error_pct(deck.bits) for deck in decks)
    return WakeComparison(*decks, align(*decks, WAKE_CLOCKS), settle_errors)


def check_folders(*folders):
    for folder in folders:
        if not os.path.isdir(folder):
            raise RecordError(f"{folder}: no such folder")


# TABLES

def table_row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def header_lines(kind):
    columns = MOD_COLUMNS if kind == "mod" else WAKE_COLUMNS
    return [f"{ALIGNMENT_NOTE} {JUDGED_NOTES[kind]}", "", table_row(columns), "|" + "---|" * len(columns)]


def alignment_cells(cells, cosim, alignment):
    return [f"{cells.ready_us:.4f}", f"{cosim.ready_us:.4f}", f"{1e3 * (cosim.ready_us - cells.ready_us):+.2f}",
            f"{alignment.ready_shift:+d}", alignment.first_edge, alignment.count, alignment.differing,
            alignment.first_differing]


def mod_rows(corner, comparisons):
    rows = []
    for item in comparisons:
        cells_density, cosim_density = item.densities
        rows.append(table_row([corner, f"{item.vin:+.1f}", *alignment_cells(item.cells, item.cosim, item.alignment),
                               f"{cells_density:.5f}", f"{cosim_density:.5f}",
                               f"{100.0 * abs(cosim_density - cells_density):.4f}",
                               *(f"{1e3 * supply:.4f}" for supply in item.supplies)]))
    return rows


def wake_rows(corner, comparison):
    cells_error, cosim_error = comparison.settle_errors
    return [table_row([corner, *alignment_cells(comparison.cells, comparison.cosim, comparison.alignment),
                       f"{cells_error:.4f}", f"{cosim_error:.4f}", f"{cosim_error - cells_error:+.4f}"])]


# COMMAND LINE

USAGE = """\
For --kind mod each folder holds vin_m0p4, vin_p0p0 and vin_p0p4 with top.txt in each, as the mod
bench writes them; for --kind wake each folder holds the wake bench's wake.txt. The corners run at
tt 1.8 V, ss_cold 1.62 V and ff_hot 1.98 V.

One call compares one corner and prints its rows; --header prints the note on how bits are aligned
and the table header instead. A report is built from one header and one call per corner:

  cosim_compare.py --kind mod --header --out runs/cosim_compare.md
  cosim_compare.py --kind mod --corner tt --vdd 1.8 --cells CELLS_DIR --cosim COSIM_DIR \\
      --out runs/cosim_compare.md
  (and so on for ss_cold and ff_hot, then the same for --kind wake)

A record that is missing, garbled or too short, or whose bits the DAC drive did not carry, stops
the script with a non-zero exit and nothing is appended.
"""


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(prog="cosim_compare.py", description=__doc__, epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--kind", required=True, choices=("mod", "wake"), help="which bench wrote the records")
    parser.add_argument("--header", action="store_true", help="print the alignment note and table header only")
    parser.add_argument("--cells", metavar="CELLS_DIR", help="run folder of the cells deck (the reference)")
    parser.add_argument("--cosim", metavar="COSIM_DIR", help="run folder of the cosim deck")
    parser.add_argument("--corner", metavar="NAME", help="corner name for the table")
    parser.add_argument("--vdd", metavar="V", type=float, help="the corner's supply in V")
    parser.add_argument("--out", metavar="FILE", help="append the printed lines to FILE as well")
    args = parser.parse_args(argv)

    case = {"--cells": args.cells, "--cosim": args.cosim, "--corner": args.corner, "--vdd": args.vdd}
    if args.header:
        given = [name for name, value in case.items() if value is not None]
        if given:
            parser.error(f"--header takes only --kind and --out, not {', '.join(given)}")
        return args
    missing = [name for name, value in case.items() if value is None]
    if missing:
        parser.error(f"the comparison needs {', '.join(missing)}")
    if not 0 < args.vdd < 5:
        parser.error(f"--vdd {args.vdd:g} V is not a supply")
    if not args.corner.strip() or "|" in args.corner:
        parser.error(f"--corner {args.corner!r} cannot name a table row")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    if args.header:
        lines = header_lines(args.kind)
    elif args.kind == "mod":
        lines = mod_rows(args.corner, compare_mod(args.cells, args.cosim, args.vdd))
    else:
        lines = wake_rows(args.corner, compare_wake(args.cells, args.cosim, args.vdd))
    print("\n".join(lines))

    if args.out:
        # A table must end at a blank line before the next note, or the note reads as a row.
        if args.header and os.path.isfile(args.out) and os.path.getsize(args.out):
            lines = [""] + lines
        with open(args.out, "a") as handle:
            handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as error:
        sys.exit(f"cosim_compare: {error}")
