#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
NAME_OK = re.compile(r"[^A-Za-z0-9_]")
MOSFET_LINE = re.compile(r"^(X\S+\s.*\ssky130_fd_pr__\S*fet\S*\s.*)$", re.IGNORECASE)
WIDTH = re.compile(r"\bw=([0-9.eE+-]+)(u?)\b", re.IGNORECASE)
DIFFUSION_UM = 0.29  # contacted diffusion length beside the gate


class NetlistError(Exception):
    pass


def read_design(path):
    """A Yosys JSON netlist as a dict."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(design, dict):
        raise NetlistError(f"{path} is not a Yosys JSON netlist")
    return design


def read_subckts(path):
    """Return {name: (pins, lines, called)} for every .subckt in a SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell file {path}: {error.strerror}") from None

    # Join continuation lines, keeping the original lines for the copy.
    logical = []
    for raw in text.splitlines():
        if raw.startswith("+") and logical:
            logical[-1][0] += " " + raw[1:].strip()
            logical[-1][1].append(raw)
        else:
            logical.append([raw.strip(), [raw]])

    subckts = {}
    current = None
    for line, raws in logical:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current[0]}")
            if len(words) < 3:
                raise NetlistError(f"{path}: .subckt line without pins: {line}")
            pins = [word for word in words[2:] if "=" not in word]
            current = (words[1], pins, list(raws), [])
        elif current is not None:
            current[2].extend(raws)
            if keyword.startswith("x"):
                current[3].append(words[-1])
            elif keyword == ".ends":
                name, pins, lines, called = current
                if name in subckts:
                    raise NetlistError(f"{path}: .subckt {name} is defined twice")
                subckts[name] = (pins, lines, called)
                current = None
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return subckts


def with_junctions(line):
    """Add drain and source areas and perimeters to a kit transistor that has none.

    The kit's cell netlists carry no junction areas, which leaves the nodes between
    stacked transistors with almost no capacitance. ngspice then lets such nodes
    jump within one time step and the flops lose their state at clock edges.
    """
    match = MOSFET_LINE.match(line)
    if not match or re.search(r"\b(ad|as|pd|ps)=", line, re.IGNORECASE):
        return line
    width = WIDTH.search(line)
    if not width:
        raise NetlistError(f"cannot read the width of a cell transistor: {line.strip()}")
    microns = float(width.group(1)) * (1e-6 if width.group(2) else 1.0)
    area = microns * DIFFUSION_UM
    perimeter = 2 * (microns + DIFFUSION_UM)
    return f"{line.rstrip()} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def used_cells(types, subckts):
    """Cell types in first-use order, followed by any kit cells that they call."""
    order = []
    pending = list(types)
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        if name not in subckts:
            raise NetlistError(f"cell {name} is not in the kit's SPICE file")
        order.append(name)
        pending.extend(called for called in subckts[name][2] if called in subckts)
    return order


def spice_name(name, taken):
    base = NAME_OK.sub("_", name.lstrip("\\")) or "n"
    candidate = base
    index = 1
    while candidate.lower() in taken:
        candidate = f"{base}_{index}"
        index += 1
    taken.add(candidate.lower())
    return candidate


def build(design, top, subckts, order=None):
    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} is not in the JSON netlist")
    module = modules[top]
    ports = module.get("ports", {})
    cells = module.get("cells", {})
    if not ports:
        raise NetlistError(f"module {top} has no ports")
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"module {top} has ports {list(ports)}, expected {order}")
        ports = {port: ports[port] for port in order}

    # NET NAMES
    taken = {"vdd", "vss"}
    net = {}
    for port, info in ports.items():
        bits = info.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide; only single-bit ports are supported")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit!r}")
        if bit in net:
            raise NetlistError(f"ports {net[bit]} and {port} share one net; buffer one of them (insbuf)")
        if port.lower() in taken:
            raise NetlistError(f"port name {port} clashes with a supply name")
        taken.add(port.lower())
        net[bit] = port
    for name, info in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net:
                label = name if len(bits) == 1 else f"{name}_{index}"
                net[bit] = spice_name(label if not info.get("hide_name") else f"n{bit}", taken)

    # INSTANCES
    instances = []
    taken_instances = set()
    for name, cell in cells.items():
        kind = cell.get("type", "")
        if kind not in subckts:
            raise NetlistError(f"cell {name} has type {kind}, which is not in the kit's SPICE file")
        pins = subckts[kind][0]
        connections = cell.get("connections", {})
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {name} ({kind}) connects pins {sorted(extra)} that the kit's cell lacks")
        directions = {pin: info.get("direction") for pin, info in modules.get(kind, {}).get("ports", {}).items()}
        directions.update(cell.get("port_directions", {}))
        label = spice_name("X" + (name if not cell.get("hide_name") else f"u{len(instances)}"), taken_instances)
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"cell {name} ({kind}) connects supply pin {pin} in the netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None and directions.get(pin) == "output":
                nodes.append(spice_name(f"{label}_{pin}", taken))
                continue
            if bits is None:
                raise NetlistError(f"cell {name} ({kind}) leaves input pin {pin} unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"cell {name} ({kind}) pin {pin} is tied to {bits!r}; map constants to tie cells")
            if bits[0] not in net:
                net[bits[0]] = spice_name(f"n{bits[0]}", taken)
            nodes.append(net[bits[0]])
        instances.append((label, nodes, kind))
    return list(ports), instances


def write(path, top, ports, instances, subckts, sources):
    lines = [
        f"* Generated by scripts/netlist_spice.py from {sources['json']}",
        f"* with cells copied from {sources['cells']}",
        f"* and junction areas added to their transistors (diffusion {DIFFUSION_UM} um long). Do not edit.",
        "",
        f".subckt {top} vdd vss " + " ".join(ports),
    ]
    for label, nodes, kind in instances:
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    for kind in used_cells(sorted({kind for _, _, kind in instances}), subckts):
        lines.append("")
        lines.extend(with_junctions(line) for line in subckts[kind][1])
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of sky130 standard cells as a SPICE subcircuit "
        "with vdd and vss first, followed by a copy of every cell used.")
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    parser.add_argument("--ports", help="required port order after vdd and vss, space separated")
    args = parser.parse_args(argv)

    try:
        design = read_design(args.json)
        subckts = read_subckts(args.cells)
        order = args.ports.split() if args.ports else None
        ports, instances = build(design, args.top, subckts, order)
        write(args.output, args.top, ports, instances, subckts, {"json": args.json, "cells": args.cells})
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
