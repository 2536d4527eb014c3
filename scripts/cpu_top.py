#!/usr/bin/env python3
"""User CPU of the top-level deck over its first 128 clocks, with parts of the deck taken out one at a time.

The variants are for measurement only and change no product deck. They take the corner's header and
cell netlist from the folder of a `signoff sim` run at that corner (for example the linearity run's).
"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from analysis.bitstream import CLOCK_PERIOD, FIRST_EDGE, RecordError, crossing_time, read_wrdata
from analysis.model_run import finish_ngspice

ENABLE = 1e-6
CLOCKS = 128
STOP = ENABLE + CLOCKS * CLOCK_PERIOD
VIN = 0.4
MAX_RUNS = 3
SEQ_OUTPUTS = ("pd", "pdb", "rst", "clk_cmp", "dout", "ready")
SEQ_PORTS = {"pd": "pd", "pdb": "pdb", "rst": "rst_int", "clk_cmp": "clk_cmp", "dout": "dout", "ready": "ready"}

DECK = """baudwake top-level CPU variant {name} at vin = {vin} V
.include {header}
.include {netlist}
.param vin={vin} t_period={period} t_clk={clock_start} t_en={enable} vdd_en={{vdd}}
Vdd vdd 0 {{vdd}}
.include {root}/blocks/int2.spice
.include {root}/blocks/baudwake.spice
.include {root}/benches/driver.spice
{steps}
Xdut vdd 0 inp inn vcm clk en dout ready baudwake
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
save v(en) v(ready) v(dout) vdd#branch v(xdut.q) v(xdut.pd) v(xdut.pdb) v(xdut.rst) v(xdut.clk_cmp)
tran 10n {stop}
wrdata top.txt v(xdut.q) v(xdut.pd) v(xdut.pdb) v(xdut.rst) v(xdut.clk_cmp) v(dout) v(ready)
.endc
.end
"""
RECORD = ["q", "pd", "pdb", "rst", "clk_cmp", "dout", "ready"]

EDGE_STEPS = ".include {root}/benches/edge_steps.spice"
START_STEPS = ".include {root}/benches/start_steps.spice"

# name: (edge steps, start-up steps, sequencer replayed), what it leaves out
VARIANTS = {
    "deck": (True, True, False, "the mod deck as it is"),
    "no_start_steps": (True, False, False, "without the breakpoints over the bias start-up"),
    "no_edge_steps": (False, True, False, "without the breakpoints after each clock edge"),
    "no_steps": (False, False, False, "without either set of breakpoints"),
    "seq_replayed": (True, True, True, "the sequencer's cells replaced by sources that replay its outputs"),
}


def replay_subcircuit(record, vdd, edge=0.1e-9, source_ohms=200.0):
    """The sequencer as sources that replay the levels and edges of its outputs in `record`."""
    lines = [".subckt seq vdd vss clk en bias_ok q pd pdb rst_int clk_cmp dout ready"]
    time = record["time"]
    for name in SEQ_OUTPUTS:
        value = record[name]
        above = value > vdd / 2
        level = vdd if above[0] else 0.0
        points = [(0.0, level)]
        for index in np.nonzero(above[1:] != above[:-1])[0]:
            t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
            crossing = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
            new = vdd if above[index + 1] else 0.0
            points += [(crossing - edge / 2, level), (crossing + edge / 2, new)]
            level = new
        if len(points) > 1 and points[1][0] <= 0:
            raise RecordError(f"{name} switches at the start of the record")
        pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        port = SEQ_PORTS[name]
        lines += [f"V{name} {name}_src vss PWL({pairs})", f"R{name} {name}_src {port} {source_ohms:g}"]
    lines.append(".ends seq")
    return "\n".join(lines) + "\n"


def write_variant(folder, name, header, netlist, replay=None):
    edges, start, replayed, _ = VARIANTS[name]
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    if replayed:
        with open(netlist) as handle:
            cells = [line for line in handle.read().split("\n") if not line.strip().lower().endswith('seq.spice"')]
        netlist = os.path.join(path, "cells_replay.spice")
        with open(netlist, "w") as handle:
            handle.write("\n".join(cells) + "\n" + replay)
    steps = "\n".join(text.format(root=ROOT) for text, used in ((EDGE_STEPS, edges), (START_STEPS, start)) if used)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(DECK.format(name=name, vin=VIN, header=header, netlist=netlist, root=ROOT, period=CLOCK_PERIOD,
                                 clock_start=FIRST_EDGE - 0.5e-9, enable=ENABLE, stop=STOP, steps=steps))
    return path


def run(paths):
    """Run the decks in `paths`, at most MAX_RUNS at once; returns {path: user CPU in s}."""
    pending, running, cpu = list(paths), [], {}
    while pending or running:
        while pending and len(running) < MAX_RUNS:
            path = pending.pop(0)
            log = open(os.path.join(path, "run.log"), "w")
            running.append((path, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=path, stdout=log,
                                                   stderr=subprocess.STDOUT), log))
        path, process, log = running.pop(0)
        if finish_ngspice(process, log) != 0:
            raise RecordError(f"ngspice exited {process.returncode} in {path}")
        cpu[path] = read_cpu(path)
    return cpu


def read_cpu(path):
    with open(os.path.join(path, "run.log"), errors="replace") as handle:
        lines = [line for line in handle if line.startswith("ngspice_user_cpu_s = ")]
    if not lines:
        raise RecordError(f"{path}: no CPU figure in run.log")
    return float(lines[-1].split("=")[1])


def decisions(path, vdd):
    """q at the middle of every clock after the integrators' release."""
    record = read_wrdata(os.path.join(path, "top.txt"), RECORD)
    if record["time"][-1] < 0.999 * STOP:
        raise RecordError(f"{path}: the transient stopped at {record['time'][-1]:.4g} s")
    release = crossing_time(record["time"], record["rst"], vdd / 2, after=ENABLE, rising=False)
    middles = FIRST_EDGE + CLOCK_PERIOD * (np.arange(CLOCKS + 5) + 0.5)
    middles = middles[(middles > release) & (middles < record["time"][-1])]
    return (np.interp(middles, record["time"], record["q"]) > vdd / 2).astype(int), record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder of a signoff sim run with header.spice and cells.spice")
    parser.add_argument("out", help="folder for the variants' runs")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--only", nargs="*", help="variants to run (default all)")
    args = parser.parse_args()
    header = os.path.join(os.path.abspath(args.run_dir), "header.spice")
    netlist = os.path.join(os.path.abspath(args.run_dir), "cells.spice")
    for path in (header, netlist):
        if not os.path.isfile(path):
            sys.exit(f"cpu_top: {path} is missing")
    out = os.path.abspath(args.out)
    names = args.only or list(VARIANTS)
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        sys.exit(f"cpu_top: unknown variants {unknown}")

    # the replay needs the deck's own record first
    first = [name for name in names if not VARIANTS[name][2]]
    later = [name for name in names if VARIANTS[name][2]]
    if later and "deck" not in first and not os.path.isfile(os.path.join(out, "deck", "top.txt")):
        first.insert(0, "deck")
    cpu = run([write_variant(out, name, header, netlist) for name in first])
    if later:
        _, record = decisions(os.path.join(out, "deck"), args.vdd)
        replay = replay_subcircuit(record, args.vdd)
        cpu.update(run([write_variant(out, name, header, netlist, replay) for name in later]))

    reference, _ = decisions(os.path.join(out, "deck"), args.vdd)
    for name in names:
        path = os.path.join(out, name)
        bits, _ = decisions(path, args.vdd)
        count = min(len(bits), len(reference))
        differ = int(np.sum(bits[:count] != reference[:count]))
        print(f"{name}: user_cpu_s = {cpu[path] if path in cpu else read_cpu(path):.1f}, decisions = {count}, differing from the deck = {differ}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"cpu_top: {error}")
