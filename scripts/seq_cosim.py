#!/usr/bin/env python3
"""The synthesized sequencer split in two for the long top-level transients and the idd row.

--cosim writes a SPICE subcircuit seq_cosim, with the ports of seq, in which the cells named by
--keep stay transistor cells and every other cell runs in Icarus inside an XSPICE d_cosim
instance, and the Verilog netlist of those other cells as a module seq_logic with one input
vector and one output vector (ngspice's Verilog shim reorders ports otherwise).

--split writes a subcircuit seq_split: the whole cell netlist, with the cells not named by
--keep on their own supply pin vdd_cells, so that a short run can read their current alone.

Both read the Yosys JSON netlist that build/seq.spice comes from, and the cells' pin
capacitances from a Liberty file, which the co-simulated nets keep as capacitors.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netlist_spice import (SUPPLY_PINS, NetlistError, build, read_design, read_subckts, used_cells,  # noqa: E402
                           with_junctions)

# BRIDGES
# A flop's Q (dfrtp_1, dfstp_1, dfrtn_1) and clkinv_1's Y change at 3.2 to 6.3 kOhm per pF in the
# tt Liberty's 20-80 % transition tables, so each co-simulated output drives its net through
# 4.5 kOhm from an edge of 30 ps, the cells' own transition into their smallest load.
OUTPUT_OHMS = 4.5e3
EDGE_S = 30e-12
# The input bridges switch at vdd/2 with 1 ps of delay; the transistor clock gates before them
# give the gated clocks their real delay from clk.
INPUT_DELAY_S = 1e-12


class CosimError(Exception):
    pass


def read_pin_caps(path, kinds):
    """Return {(cell, pin): capacitance in F} for the input pins of the given cells."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CosimError(f"cannot read Liberty file {path}: {error.strerror}") from None
    caps = {}
    for kind in sorted(kinds):
        start = text.find(f'cell ("{kind}")')
        if start < 0:
            raise CosimError(f"cell {kind} is not in {path}")
        end = text.find("\n    cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        for match in re.finditer(r'\n\s*pin \("(\w+)"\) \{(.*?)\n\s*direction : "(\w+)"', body, re.S):
            pin, head, direction = match.groups()
            if direction != "input":
                continue
            value = re.search(r"capacitance : ([0-9.eE+-]+);", head)
            if not value:
                raise CosimError(f"{path}: input pin {pin} of {kind} has no capacitance")
            caps[(kind, pin)] = float(value.group(1)) * 1e-12  # the Liberty's unit is pF
    return caps


def split_cells(design, top, subckts, keep):
    """Return the module's ports, kept and co-simulated instances, each as (label, {pin: net}, kind)."""
    ports, instances = build(design, top, subckts)
    labels = {label for label, _, _ in instances}
    missing = sorted(f"X{name}" for name in keep if f"X{name}" not in labels)
    if missing:
        raise CosimError(f"cells {missing} to keep are not in module {top}")
    kept, moved = [], []
    for label, nodes, kind in instances:
        pins = dict(zip(subckts[kind][0], nodes))
        (kept if label[1:] in keep else moved).append((label, pins, kind))
    return ports, kept, moved


def cell_pin_directions(liberty_caps, kind, pins):
    """Inputs are the pins that the Liberty file gives a capacitance; the rest of the signal pins are outputs."""
    signal = [pin for pin in pins if pin not in SUPPLY_PINS]
    inputs = [pin for pin in signal if (kind, pin) in liberty_caps]
    outputs = [pin for pin in signal if (kind, pin) not in liberty_caps]
    return inputs, outputs


def boundary(ports, kept, moved, caps, port_directions):
    """Nets that cross into and out of the co-simulated cells, and each net's co-simulated pin load."""
    read_by_moved, driven_by_moved, load = set(), set(), {}
    for _, pins, kind in moved:
        inputs, outputs = cell_pin_directions(caps, kind, pins)
        for pin in inputs:
            read_by_moved.add(pins[pin])
            load[pins[pin]] = load.get(pins[pin], 0.0) + caps[(kind, pin)]
        for pin in outputs:
            driven_by_moved.add(pins[pin])
    read_outside, driven_outside = set(), set()
    for _, pins, kind in kept:
        inputs, outputs = cell_pin_directions(caps, kind, pins)
        read_outside.update(pins[pin] for pin in inputs)
        driven_outside.update(pins[pin] for pin in outputs)
    for port in ports:
        (read_outside if port_directions[port] == "output" else driven_outside).add(port)
    inputs = sorted(read_by_moved & driven_outside)
    outputs = sorted(driven_by_moved & read_outside)
    undriven = sorted(read_by_moved - driven_outside - driven_by_moved)
    if undriven:
        raise CosimError(f"co-simulated cells read nets that nothing drives: {undriven}")
    return inputs, outputs, load


def write_verilog(path, moved, inputs, outputs, caps):
    lines = [
        "// Generated by scripts/seq_cosim.py from build/seq.json: the sequencer's cells that run in",
        "// Icarus inside ngspice's d_cosim, one input vector and one output vector. Do not edit.",
        "`timescale 1ns / 1ps",
        f"module seq_logic (input wire [0:{len(inputs) - 1}] din, output wire [0:{len(outputs) - 1}] dq);",
    ]
    nets = sorted({net for _, pins, _ in moved for net in pins.values()} - {"vdd", "vss"})
    for net in nets:
        lines.append(f"    wire {net};")
    for index, net in enumerate(inputs):
        lines.append(f"    assign {net} = din[{index}];")
    for index, net in enumerate(outputs):
        lines.append(f"    assign dq[{index}] = {net};")
    for label, pins, kind in moved:
        inputs_of, outputs_of = cell_pin_directions(caps, kind, pins)
        connections = ", ".join(f".{pin}({pins[pin]})" for pin in inputs_of + outputs_of)
        lines.append(f"    {kind} {label} ({connections});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")


def subckt_head(about, name, pins, kept):
    """Comment lines, the .subckt line and the kept cells' instances."""
    lines = ["* Generated by scripts/seq_cosim.py from build/seq.json. Do not edit."]
    lines += [f"* {line}" for line in about] + ["", f".subckt {name} " + " ".join(pins)]
    lines += [f"{label} {' '.join(cell_pins.values())} {kind}" for label, cell_pins, kind in kept]
    return lines


def write_cosim(path, ports, kept, inputs, outputs, load, subckts, model):
    lines = subckt_head([
        "The sequencer with its en drivers and clock gates as the kit's transistor cells and its",
        f"other cells in Icarus (d_cosim model {model}, which the deck defines with the path of",
        "the compiled build/seq_cosim/seq_logic.vvp). Bridges switch at vdd/2 and drive vdd or vss;",
        "each co-simulated net keeps the input pin capacitance of the cells it left.",
    ], "seq_cosim", ["vdd", "vss"] + ports, kept)
    lines += [
        f".model seq_cosim_in adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={INPUT_DELAY_S:g} fall_delay={INPUT_DELAY_S:g})",
        f".model seq_cosim_out dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={EDGE_S:g} t_fall={EDGE_S:g})",
        "* one bridge a net, digital nets named d_NET",
    ]
    for net in inputs:
        lines.append(f"Ain_{net} [{net}] [d_{net}] seq_cosim_in")
    lines.append(f"Alogic [{' '.join('d_' + net for net in inputs)}] [{' '.join('d_' + net for net in outputs)}] {model}")
    for net in outputs:
        lines.append(f"Aout_{net} [d_{net}] [a_{net}] seq_cosim_out")
        lines.append(f"Rout_{net} a_{net} {net} {OUTPUT_OHMS:g}")
    lines.append("* the input pin loads of the co-simulated cells on the nets they read, from the tt Liberty")
    for net in inputs:
        lines.append(f"Cpin_{net} {net} vss {load[net]:.4g}")
    lines.append(".ends seq_cosim")
    for kind in used_cells(sorted({kind for _, _, kind in kept}), subckts):
        lines.append("")
        lines.extend(with_junctions(line) for line in subckts[kind][1])
    Path(path).write_text("\n".join(lines) + "\n")


def write_split(path, ports, kept, moved, subckts):
    lines = subckt_head([
        "The whole cell netlist of seq, with every cell that d_cosim replaces in seq_cosim on its",
        "own supply pin vdd_cells, so that a run reads those cells' current alone.",
    ], "seq_split", ["vdd", "vss", "vdd_cells"] + ports, kept)
    for label, pins, kind in moved:
        nodes = ["vdd_cells" if SUPPLY_PINS.get(pin) == "vdd" else net for pin, net in pins.items()]
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    lines.append(".ends seq_split")
    for kind in used_cells(sorted({kind for _, _, kind in kept + moved}), subckts):
        lines.append("")
        lines.extend(with_junctions(line) for line in subckts[kind][1])
    Path(path).write_text("\n".join(lines) + "\n")


def write_top(source, path):
    """The macro's subcircuit with the sequencer instance on seq_cosim, as baudwake_cosim."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise CosimError(f"cannot read {source}: {error.strerror}") from None
    out, opened, closed, moved = [], 0, 0, 0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "baudwake"]:
            line, opened = line.replace("baudwake", "baudwake_cosim", 1), opened + 1
        elif words[:2] == [".ends", "baudwake"]:
            line, closed = ".ends baudwake_cosim", closed + 1
        elif words and words[0].lower().startswith("x") and words[-1] == "seq":
            line, moved = " ".join(words[:-1] + ["seq_cosim"]), moved + 1
        out.append(line)
    if (opened, closed, moved) != (1, 1, 1):
        raise CosimError(f"{source}: expected one .subckt baudwake with one seq instance, found "
                         f"{opened} subcircuits, {closed} ends and {moved} seq instances")
    header = [f"* Generated by scripts/seq_cosim.py from {source}: the macro with its sequencer's flops",
              "* co-simulated (seq_cosim). Do not edit.", ""]
    Path(path).write_text("\n".join(header + out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--liberty", required=True, help="Liberty file for the input pin capacitances")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", required=True, help="port order after vdd and vss, space separated")
    parser.add_argument("--keep", required=True, help="instances that stay transistor cells, space separated")
    parser.add_argument("--cosim", help="SPICE file of seq_cosim to write")
    parser.add_argument("--verilog", help="Verilog file of seq_logic to write (with --cosim)")
    parser.add_argument("--model", default="seq_logic", help="name of the d_cosim model card (default seq_logic)")
    parser.add_argument("--split", help="SPICE file of seq_split to write")
    parser.add_argument("--macro", nargs=2, metavar=("SOURCE", "OUTPUT"),
                        help="write the macro SOURCE with its seq instance on seq_cosim to OUTPUT")
    args = parser.parse_args(argv)
    if not args.cosim and not args.split:
        parser.error("give --cosim with --verilog, or --split, or both")
    if bool(args.cosim) != bool(args.verilog):
        parser.error("--cosim and --verilog go together")

    try:
        design = read_design(args.json)
        if args.top not in design.get("modules", {}):
            raise CosimError(f"{args.json} has no module {args.top}")
        keep = set(args.keep.split())
        if not keep:
            raise CosimError("--keep names no cell")
        subckts = read_subckts(args.cells)
        ports, kept, moved = split_cells(design, args.top, subckts, keep)
        order = args.ports.split()
        if sorted(order) != sorted(ports):
            raise CosimError(f"module {args.top} has ports {ports}, expected {order}")
        kinds = {kind for _, _, kind in kept + moved}
        caps = read_pin_caps(args.liberty, kinds)
        port_directions = {port: info["direction"] for port, info in design["modules"][args.top]["ports"].items()}
        if args.cosim:
            inputs, outputs, load = boundary(order, kept, moved, caps, port_directions)
            if not inputs or not outputs:
                raise CosimError("the co-simulated cells have no input or no output net")
            write_verilog(args.verilog, moved, inputs, outputs, caps)
            write_cosim(args.cosim, order, kept, inputs, outputs, load, subckts, args.model)
        if args.split:
            write_split(args.split, order, kept, moved, subckts)
        if args.macro:
            write_top(*args.macro)
    except (CosimError, NetlistError) as error:
        print(f"seq_cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
