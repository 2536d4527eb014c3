import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vdd vss pd pdb rst ib iref q qb vcm inp inn sump sumn gp gn outp outn".split()

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met1_pin": (68, 16),
}

# Every pin of a group sits on the grid 0.6 + 1.2 k. The row below a channel is shifted by 0.6,
# so the straps of the two rows never share a column.
GRID = 1.2
TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
STRAP = 0.3
SPINE_ORDER = ["gp", "vss", "gn", "sump", "vdd", "sumn", "outp", "pd", "outn", "dac.tail", "vcm", "ib"]
# DAC1's filtered gate is held through gigaohms, so a step coupled in after the bypass opens
# stays for tens of milliseconds and moves the DAC current. Its tracks and spine keep four empty
# places each side.
QUIET = {"dac.ng": 4}
# ng also gets a vss shield: met1 guards beside its tracks and met3 over all of its wiring.
SHIELDED = ["dac.ng"]


# NETLIST
def read_subckts(paths):
    subckts = {}
    for path in paths:
        name = None
        if not (ROOT / path).is_file():
            sys.exit(f"int1.py: {path} not found")
        for line in (ROOT / path).read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name]["lines"].append(words)
    return subckts


def flatten(subckts, top):
    devices = {}

    def walk(cell, prefix, netmap):
        for words in subckts[cell]["lines"]:
            params = dict(w.split("=") for w in words if "=" in w)
            terms = [w for w in words[1:] if "=" not in w]
            model = terms[-1]
            nets = [netmap.get(n, prefix + n) for n in terms[:-1]]
            name = prefix + words[0]
            if model in subckts:
                walk(model, name[1:].lower() + ".", dict(zip(subckts[model]["ports"], nets)))
                continue
            try:
                values = {k.lower(): float(v) for k, v in params.items()}
            except ValueError:
                sys.exit(f"int1.py: {name} has a parameter that is not a plain number: {' '.join(words)}")
            devices[name] = {"model": model, "nets": nets, "params": values}

    walk(top, "", {p: p for p in subckts[top]["ports"]})
    return devices


def split(devices, name, parts):
    """Parallel parts of one device; LVS merges them back into the schematic's width."""
    dev = devices.pop(name)
    for suffix in "abcd"[:parts]:
        part = {"model": dev["model"], "nets": list(dev["nets"]), "params": dict(dev["params"])}
        part["params"]["w"] = snap(dev["params"]["w"] / parts)
        devices[f"{name}.{suffix}"] = part


def lookup(devices, name, rail):
    """A device by name, or a dummy shaped like one with every terminal on the rail."""
    if name.startswith("dummy:"):
        dev = devices[name.split(":", 1)[1]]
        return {"model": dev["model"], "nets": [rail] * len(dev["nets"]), "params": dict(dev["params"])}
    return devices[name]


# DRAWING PRIMITIVES
def snap(value):
    return round(value / 0.005) * 0.005


def on_grid(x, start):
    """The first pin position at or right of x, on the grid that starts at start."""
    steps = max(0, -(-round((x - start) * 1000) // round(GRID * 1000)))
    return snap(start + steps * GRID)


def column(y1, y2, size, pitch, margin):
    """Centres of a row of cuts of the given size between y1 and y2."""
    count = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
    span = (count - 1) * pitch
    start = snap((y1 + y2) / 2 - span / 2)
    return [snap(start + i * pitch) for i in range(count)]


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.Box(
            round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
            round(max(x1, x2) * 1000), round(max(y1, y2) * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def label(self, text, x, y):
        self.box("met1_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.index["met1_label"]).insert(db.Text(text, round(x * 1000), round(y * 1000)))


# MOSFET
# Diffusion from y0 to y0 + w, gate along y. The source, gate and drain come out on met1 pins,
# each with its via1, on one pin row 1.7 um below the diffusion.
PIN_DROP = 1.7


def mosfet(cv, x_left, y0, dev, rail, rail_y):
    w, l = dev["params"]["w"], dev["params"]["l"]
    drain, gate, source, _ = dev["nets"]
    pmos = dev["model"].startswith("sky130_fd_pr__pfet")

    source_pin = x_left + 0.6
    xs = source_pin + 0.45
    gl = xs + 0.145
    gr = snap(gl + l)
    gc = snap((gl + gr) / 2)
    xd = gr + 0.145
    gate_pin = max(on_grid(gc - 0.3, source_pin), source_pin + GRID)
    drain_pin = on_grid(max(xd + 0.45, gate_pin + GRID), source_pin)
    y_jog = y0 - 1.0
    y_pin = y0 - PIN_DROP

    # diffusion, implant and threshold
    cv.box("diff", xs - 0.145, y0, xd + 0.145, y0 + w)
    cv.box("psdm" if pmos else "nsdm", xs - 0.27, y0 - 0.125, xd + 0.27, y0 + w + 0.125)
    if dev["model"].endswith("_lvt"):
        cv.box("lvtn", xs - 0.325, y0 - 0.31, xd + 0.325, y0 + w + 0.31)

    # gate, contacted below the diffusion
    cv.box("poly", gl, y0 - 0.435, gr, y0 + w + 0.13)
    pad = max(l, 0.33) / 2
    cv.box("poly", gc - pad, y0 - 0.765, gc + pad, y0 - 0.435)
    cv.square("licon", gc, y0 - 0.6, 0.17)
    cv.box("npc", gc - 0.185, y0 - 0.785, gc + 0.185, y0 - 0.415)
    cv.box("li", gc - 0.085, y_pin - 0.125, gc + 0.085, y0 - 0.435)
    cv.box("li", min(gc, gate_pin) - 0.085, y_pin - 0.125, max(gc, gate_pin) + 0.085, y_pin + 0.125)
    cv.square("mcon", gate_pin, y_pin, 0.17)
    cv.box("met1", gate_pin - 0.13, y_pin - 0.165, gate_pin + 0.13, y_pin + 0.165)
    cv.via1(gate_pin, y_pin)

    # source and drain
    cuts = column(y0, y0 + w, 0.17, 0.34, 0.06)
    mcons = column(y0, y0 + w, 0.17, 0.36, 0.06)
    pins = [(gate_pin, y_pin, gate)]
    for xc, pin, net in ((xs, source_pin, source), (xd, drain_pin, drain)):
        for y in cuts:
            cv.square("licon", xc, y, 0.17)
        for y in mcons:
            cv.square("mcon", xc, y, 0.17)
        cv.box("li", xc - 0.085, min(cuts[0], mcons[0]) - 0.185, xc + 0.085, max(cuts[-1], mcons[-1]) + 0.185)

        # a terminal on the row's rail goes straight up to the tap strip
        if net == rail:
            cv.box("met1", xc - 0.13, mcons[0] - 0.145, xc + 0.13, rail_y)
            continue
        cv.box("met1", xc - 0.13, y_jog - 0.13, xc + 0.13, mcons[-1] + 0.145)
        cv.box("met1", min(xc, pin) - 0.13, y_jog - 0.13, max(xc, pin) + 0.13, y_jog + 0.13)
        cv.box("met1", pin - 0.13, y_pin - 0.165, pin + 0.13, y_jog + 0.13)
        cv.via1(pin, y_pin)
        pins.append((pin, y_pin, net))
    return pins, drain_pin + 0.6


def tap_strip(cv, x1, x2, y, pmos):
    cv.box("tap", x1, y - 0.3, x2, y + 0.3)
    cv.box("nsdm" if pmos else "psdm", x1 - 0.125, y - 0.425, x2 + 0.125, y + 0.425)
    for x in column(x1, x2, 0.17, 0.34, 0.12):
        cv.square("licon", x, y, 0.17)
    for x in column(x1, x2, 0.17, 0.36, 0.12):
        cv.square("mcon", x, y, 0.17)
    cv.box("li", x1 + 0.03, y - 0.085, x2 - 0.03, y + 0.085)
    cv.box("met1", x1, y - 0.3, x2, y + 0.3)


def tap_column(cv, x, y1, y2, pmos):
    """A contacted tap beside a tall device, joined to the strip above (LU.2, LU.3)."""
    cv.box("tap", x + 0.3, y1, x + 0.9, y2)
    cv.box("nsdm" if pmos else "psdm", x - 0.025, y1 - 0.125, x + GRID + 0.025, y2)
    cuts = column(y1, y2 - 0.3, 0.17, 0.34, 0.12)
    for y in cuts:
        cv.square("licon", x + 0.6, y, 0.17)
    cv.box("li", x + 0.515, cuts[0] - 0.185, x + 0.685, y2)
    return x + GRID


# POLY RESISTOR
# res_high_po body from yb to yb + l, with a 2.08 um contact head at each end.
HEAD = 2.08


def resistor(cv, xc, yb, width, length):
    half = width / 2
    yt = snap(yb + length)
    rpm = max(half + 0.29, 0.635)
    cv.box("poly", xc - half, yb - HEAD, xc + half, yt + HEAD)
    cv.box("polyres", xc - half, yb, xc + half, yt)
    cv.box("psdm", xc - half - 0.11, yb - HEAD - 0.11, xc + half + 0.11, yt + HEAD + 0.11)
    cv.box("npc", xc - half - 0.095, yb - HEAD - 0.095, xc + half + 0.095, yt + HEAD + 0.095)
    cv.box("rpm", xc - rpm, yb - HEAD - 0.2, xc + rpm, yt + HEAD + 0.2)
    metal = 0.59 if width > 0.5 else 0.25
    mcon_columns = [xc - 0.18, xc + 0.18] if width > 0.5 else [xc]
    heads = []
    for y1, y2 in ((yb - 2.0, yb), (yt, yt + 2.0)):
        cv.box("licon", xc - 0.095, y1, xc + 0.095, y2)
        cv.box("li", xc - half, y1 - 0.08, xc + half, y2 + 0.08)
        for x in mcon_columns:
            for y in column(y1, y2, 0.17, 0.36, 0.05):
                cv.square("mcon", x, y, 0.17)
        cv.box("met1", xc - metal / 2, y1 - 0.055, xc + metal / 2, y2 + 0.05)
        heads.append(snap((y1 + y2) / 2))
    return heads


# MIM UNIT
# capm from (x, y) to (x + w, y + l). The bottom plate (met3) comes out on a tab below the unit.
# The top plate is reached through one met4 strap, not a full met4 plate, because met4 over met3
# extracts as wiring capacitance on top of the MIM itself. The strap drops onto a met3 island
# kept 1.2 um from the bottom plate (capm.2b).
def mim(cv, x, y, w, l, bottom_pin):
    cv.box("capm", x, y, x + w, y + l)
    cv.box("met3", x - 0.2, y - 1.0, x + w + 0.2, y + l + 0.2)

    cv.square("via2", bottom_pin, y - 0.6, 0.2)
    cv.box("met2", bottom_pin - 0.15, y - 0.8, bottom_pin + 0.15, y - 0.4)

    strap = bottom_pin + 0.6
    top_pin = strap + 0.6
    cv.box("met4", strap - 0.5, y - 2.2, strap + 0.5, y + l - 0.2)
    for vy in column(y, y + l, 0.2, 0.8, 0.3):
        cv.square("via3", strap, vy, 0.2)
    cv.box("met3", strap - 0.35, y - 2.2, top_pin + 0.35, y - 1.4)
    cv.square("via3", strap, y - 1.8, 0.2)
    cv.square("via2", top_pin, y - 1.8, 0.2)
    cv.box("met2", top_pin - 0.15, y - 2.0, top_pin + 0.15, y - 1.6)
    return top_pin, y - 1.8, y - 0.6


# GROUPS
# A group is one row of devices drawn in its own cell, with its pins on met2-ready via1 or via2
# pads along the grid. Straps, channels and spines are drawn in the top cell.
def mos_group(cv, devices, segments, pmos):
    """segments: (names, bulk) side by side, each with its own tap and, for PMOS, its own n-well."""
    pins = []
    x = 0.0
    for names, bulk in segments:
        start = x
        height = max(lookup(devices, n, bulk)["params"]["w"] for n in names)
        y0 = -1.0 - height
        tap_y = y0 + height + 0.9
        x += GRID
        for name in names:
            dev = lookup(devices, name, bulk)
            if dev["nets"][3] != bulk:
                sys.exit(f"int1.py: {name} has bulk {dev['nets'][3]}, its row is on {bulk}")
            w = dev["params"]["w"]
            # in a tall row the devices hang from the tap strip (LU.2, LU.3), else they line up on the pins
            top = y0 + height - w if height > 12 else y0
            if w > 12:
                x = tap_column(cv, x, top, tap_y, pmos)
            device_pins, x = mosfet(cv, x, top, dev, bulk, tap_y)
            pins += device_pins
            if w > 12 and dev["params"]["l"] > 8:
                x = tap_column(cv, x, top, tap_y, pmos)
        tap_strip(cv, start + 0.2, x, tap_y, pmos)
        cv.via1(start + 0.6, tap_y)
        pins.append((start + 0.6, tap_y, bulk))
        if pmos:
            cv.box("nwell", start - 0.3, y0 - 0.5, x + 0.5, tap_y + 0.6)
        x += 2 * GRID
    return pins


RES_PITCH = 2 * GRID


def res_group(cv, devices, names, local):
    """Resistors side by side. Two heads of a net that stays in the group, side by side on the same
    end, are joined by a met1 bar; every other head is a pin (top heads one grid step right)."""
    resistors = [lookup(devices, n, "vss") for n in names]
    length = max(r["params"]["l"] for r in resistors)
    yb = -2.5 - HEAD - length
    heads = {}
    sides = []
    for k, dev in enumerate(resistors):
        a, b = dev["nets"][:2]
        order = (a, b)
        if k and not names[k].startswith("dummy:"):
            below, above = sides[-1]
            if b == below or a == above:
                order = (b, a)
        sides.append(order)
        xc = 0.6 + GRID + k * RES_PITCH
        width = 0.69 if dev["model"].endswith("0p69") else 0.35
        bottom_y, top_y = resistor(cv, xc, yb, width, dev["params"]["l"])
        for side, net, y in ((0, order[0], bottom_y), (1, order[1], top_y)):
            heads.setdefault(net, []).append((k, side, xc, y))

    pins = []
    for net, places in heads.items():
        if (len(places) == 2 and places[0][1] == places[1][1]
                and abs(places[0][0] - places[1][0]) == 1 and net in local):
            (_, _, x1, y), (_, _, x2, _) = places
            cv.box("met1", x1, y - 0.15, x2, y + 0.15)
            continue
        for k, side, xc, y in places:
            if side == 0:
                cv.box("met1", xc - 0.16, y - 0.16, xc + 0.16, y + 0.16)
                cv.via1(xc, y)
                pins.append((xc, y, net))
            else:
                cv.box("met1", xc, y - 0.16, xc + GRID + 0.13, y + 0.16)
                cv.via1(xc + GRID, y)
                pins.append((xc + GRID, y, net))
    return pins


def cap_group(cv, devices, grid, rail):
    """grid: rows from the top, each a list of device names or 'dummy' (both plates on the rail)."""
    sizes = [devices[n]["params"]["w"] for row in grid for n in row if n != "dummy"]
    unit = max(sizes)
    pitch_x = on_grid(unit + 2.0, 0.0)
    pitch_y = unit + 4.0
    rows = len(grid)
    pins = []
    for r, row in enumerate(grid):
        y = -(r + 1) * pitch_y + 2.5
        for c, name in enumerate(row):
            if name == "dummy":
                w = l = unit
                top_net = bottom_net = rail
            else:
                dev = devices[name]
                w, l = dev["params"]["w"], dev["params"]["l"]
                top_net, bottom_net = dev["nets"][:2]
            x = GRID + c * pitch_x
            bottom_pin = x + 0.6 + (rows - 1 - r) * 2 * GRID
            top_pin, top_y, bottom_y = mim(cv, x, y, w, l, bottom_pin)
            pins += [(top_pin, top_y, top_net), (bottom_pin, bottom_y, bottom_net)]
    return pins


# PLACEMENT
def dac_units():
    return ["dac.XNS1", "dac.XNB1", "dac.XND1", "dac.XNS2", "dac.XNS3", "dac.XND2", "dac.XNB2", "dac.XNS4"]


def plan():
    """Channels from the top down. Each has a row above it and a mirrored row below it, and a row
    is a list of segments (kind, devices, rail) side by side."""
    ota = lambda names: ["ota." + n for n in names]
    dac = lambda names: ["dac." + n for n in names]
    interleave = lambda a, b: [f"{a}.a", f"{b}.a", f"{b}.b", f"{a}.b", f"{a}.c", f"{b}.c", f"{b}.d", f"{a}.d"]

    # OTA: the common-mode loop (sense resistors, sense capacitors, CMFB pair and mirrors) sits at
    # the left end of both rows, because every femtofarad on cms and nb costs common-mode margin
    r_sense = (["dummy:ota.XRSP1"] + [f"ota.XRSP{i}" for i in range(1, 9)]
               + [f"ota.XRSN{i}" for i in range(8, 0, -1)] + ["dummy:ota.XRSP1"])
    p_small = ota(["XMC5", "XMC6", "XMC3", "XMC4", "XMP5", "XMS0", "XMP2", "XMP3", "XMP4"])
    p_load = ota(["XMPB"]) + ["dummy:ota.XM3.a", "ota.XM3.a", "ota.XM4.a", "ota.XM4.b", "ota.XM3.b",
                              "dummy:ota.XM3.a"]
    p_out = interleave("ota.XM5", "ota.XM6") + ota(["XMPS.a", "XMPS.b", "XMPS.c", "XMPS.d"])
    r_zero = ota(["XRZP", "XRZN"])
    c_sense = [ota(["XCSP", "XCSN"])]
    n_small = ota(["XMC7", "XMC8", "XMP9", "XMC1", "XMC0", "XMC2", "XMD", "XMDC", "XMP6",
                   "XM0C1", "XM0C2", "XM0F1", "XM0F2", "XM0C3", "XM0C4"])
    n_pair = ["dummy:ota.XM1.a", "ota.XM1.a", "ota.XM2.a", "ota.XM2.b", "ota.XM1.b", "dummy:ota.XM1.a"]
    n_aux = ota(["XMSP", "XMSN", "XMB", "XMN1", "XMP1", "XMP7", "XMP8"])
    n_out = interleave("ota.XM7", "ota.XM8")
    c_comp = [ota(["XCCP", "XCCN"])]

    r1 = ["dummy:XRP1", "XRP1", "XRN1", "XRN2", "XRP2", "XRP3", "XRN3", "XRN4", "XRP4", "dummy:XRP1"]
    pattern = ["PNNP", "NPPN", "NPPN", "PNNP"]
    count = {"P": 0, "N": 0}
    c1 = [["dummy"] * 6]
    for line in pattern:
        row = ["dummy"]
        for side in line:
            count[side] += 1
            row.append(f"XC{side}{count[side]}")
        c1.append(row + ["dummy"])
    c1.append(["dummy"] * 6)

    p_dac = [(["dummy:dac.XPHP.a", "dac.XPHP.a", "dac.XPHN.a", "dac.XPHN.b", "dac.XPHP.b", "dummy:dac.XPHP.a"]
              + dac(["XPD", "XTP", "XI1P", "XI2P", "XDP1", "XDP2"]) + ["XMRP", "XMSPP", "XMSNP"]
              + ["XMCP.a", "XMCN.a", "XMCN.b", "XMCP.b", "XMCP.c", "XMCN.c", "XMCN.d", "XMCP.d"], "vdd"),
             (dac(["XGP", "XLP"]), "vdd")]
    # ng's bypass and hold chain sit under its capacitors, so its tracks stay in one short channel
    p_hold = [(dac(["XBY", "XBD", "XGH1", "XGH2", "XGH3", "XGH4"] + [f"XGR{i}" for i in range(1, 17)]), "iref")]
    n_switch = (dac(["XSWP", "XSWN", "XTR", "XTL", "XLS", "XI1N", "XI2N", "XDN1", "XGS", "XGN"])
                + ["XMRN", "XMSPN", "XMSNN"])
    r_dac = ["dummy:dac.XRD1A"]
    for unit in dac_units():
        r_dac += [f"dac.XR{unit[-2]}{unit[-1]}{s}" for s in "ABCDEFG"]
    r_dac += ["dummy:dac.XRD1A"] + dac(["XRPD", "XRGA", "XRGB"])
    r_dac += ["dummy:dac.XRHP1"] + dac(["XRHP1", "XRHN1", "XRHN2", "XRHP2"]) + ["dummy:dac.XRHP1"]
    n_unit = (["dummy:dac.XND1"] + dac_units() + ["dummy:dac.XND1"]
              + dac(["XFS1", "XFB1", "XFD1", "XFS2", "XFS3", "XFD2", "XFB2", "XFS4"]))
    c_dac = [dac(["XCF1", "XCF2", "XCF3", "XCF4", "XCT"])]

    return [
        ([("res", r_sense, None), ("mos", [(p_small, "vdd")], True), ("mos", [(p_load, "vdd")], True),
          ("mos", [(p_out, "vdd")], True), ("res", r_zero, None)],
         [("cap", c_sense, "vss"), ("mos", [(n_small, "vss")], False), ("mos", [(n_pair, "vss")], False),
          ("mos", [(n_aux, "vss")], False), ("mos", [(n_out, "vss")], False), ("cap", c_comp, "vss")]),
        ([("res", r1, None)], [("cap", c1, "vss")]),
        ([("mos", p_dac, True)], [("mos", [(n_switch, "vss")], False)]),
        ([("res", r_dac, None)], [("mos", [(n_unit, "vss")], False)]),
        ([("cap", c_dac, "vss")], [("mos", p_hold, True)]),
    ]


def group_names(kind, content):
    if kind == "mos":
        return [n for names, _ in content for n in names]
    if kind == "cap":
        return [n for row in content for n in row]
    return content


def segment_nets(devices, segment):
    kind, content, rail = segment
    nets = {b for _, b in content} if kind == "mos" else {rail or "vss"}
    for n in group_names(kind, content):
        if n != "dummy" and not n.startswith("dummy:"):
            nets.update(devices[n]["nets"][:3 if kind == "mos" else 2])
    return nets


def draw_row(layout, name, segments, devices, local):
    """One cell with the segments side by side, their lowest pins on y = 0."""
    row = layout.create_cell(name)
    pins = []
    x = 0.0
    for number, segment in enumerate(segments):
        kind, content, rail = segment
        cell = layout.create_cell(f"{name}_{number}")
        cv = Canvas(layout, cell)
        if kind == "mos":
            segment_pins = mos_group(cv, devices, content, rail)
        elif kind == "res":
            segment_pins = res_group(cv, devices, content, local)
        else:
            segment_pins = cap_group(cv, devices, content, rail)
        lowest = min(p[1] for p in segment_pins)
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, -lowest)))
        pins += [(snap(px + x), snap(py - lowest), net) for px, py, net in segment_pins]
        x = on_grid(x + cell.dbbox().right + 2.0, 0.0)
    return row, pins


def places(nets):
    """Track or spine index of each net in order, with empty places around the quiet nets."""
    index, result = 0, []
    for number, net in enumerate(nets):
        gap = QUIET.get(net, 0)
        if number:
            index += 1 + max(gap, QUIET.get(nets[number - 1], 0))
        result.append(index)
    return result


def shield(cv, spine_x, spine_ys, straps, tracks):
    """vss metal beside and over the quiet nets: met1 guards in the empty track places on either
    side, met3 over their tracks, spines and straps, tied to the vss spine by via2."""
    vss_x = spine_x["vss"]
    vss_low, vss_high = min(spine_ys["vss"]) - 0.2, max(spine_ys["vss"]) + 0.2
    half = 0.45
    for x1, x2, ty, bottom, top in tracks:
        for gy in (ty - 2 * TRACK_PITCH, ty + 2 * TRACK_PITCH):
            if bottom <= gy <= top:
                cv.box("met1", vss_x - 0.3, gy - 0.15, x2 + 0.3, gy + 0.15)
                cv.via1(vss_x, gy)
                cv.box("met2", vss_x - STRAP / 2, min(gy - 0.2, vss_high), vss_x + STRAP / 2, max(gy + 0.2, vss_low))
        cv.box("met3", min(x1, vss_x) - half, ty - half, x2 + half, ty + half)
        cv.square("via2", vss_x, ty, 0.2)
        cv.box("met2", vss_x - STRAP / 2, min(ty - 0.2, vss_high), vss_x + STRAP / 2, max(ty + 0.2, vss_low))
    for net in SHIELDED:
        if net in spine_ys:
            x = spine_x[net]
            cv.box("met3", x - half, min(spine_ys[net]) - half, x + half, max(spine_ys[net]) + half)
    # a strap's shield stops 1 um short of its pin, clear of a capacitor's met3 island
    for px, py, ty in straps:
        end = py + 1.0 if py < ty else py - 1.0
        if abs(end - ty) > half:
            cv.box("met3", px - half, min(end, ty), px + half, max(end, ty))


def build(out):
    subckts = read_subckts(["blocks/int1.spice", "blocks/ota1.spice", "blocks/dac1.spice"])
    devices = flatten(subckts, "int1")
    for name, parts in (("ota.XM1", 2), ("ota.XM2", 2), ("ota.XM3", 2), ("ota.XM4", 2),
                        ("ota.XM5", 4), ("ota.XM6", 4), ("ota.XM7", 4), ("ota.XM8", 4),
                        ("ota.XMPS", 4), ("dac.XPHP", 2), ("dac.XPHN", 2), ("XMCP", 4), ("XMCN", 4)):
        split(devices, name, parts)

    channels = plan()
    segments = [s for channel in channels for row in channel if row for s in row]
    placed = [n for kind, content, _ in segments for n in group_names(kind, content)
              if not n.startswith("dummy")]
    missing = sorted(set(devices) - set(placed))
    twice = sorted({n for n in placed if placed.count(n) > 1})
    if missing or twice:
        sys.exit(f"int1.py: not placed: {' '.join(missing)}; placed twice: {' '.join(twice)}")

    # nets that stay inside one channel need no spine, and nets that stay inside one segment
    # may be joined there without a track
    segment_count = {}
    for segment in segments:
        for net in segment_nets(devices, segment):
            segment_count[net] = segment_count.get(net, 0) + 1
    local = {n for n, c in segment_count.items() if c == 1 and n not in PORTS}
    row_nets = lambda row: set().union(*(segment_nets(devices, s) for s in row)) if row else set()
    usage = {}
    for channel in channels:
        for net in row_nets(channel[0]) | row_nets(channel[1]):
            usage[net] = usage.get(net, 0) + 1
    # the spines nearest the rows carry the nets that load the amplifier most
    spine_nets = sorted([n for n in PORTS] + [n for n, c in usage.items() if c > 1 and n not in PORTS],
                        key=lambda n: (SPINE_ORDER.index(n) if n in SPINE_ORDER else len(SPINE_ORDER), n))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("int1")
    cv = Canvas(layout, top)

    spine_x = dict(zip(spine_nets, (-GRID - i * SPINE_PITCH for i in places(spine_nets))))
    spine_ys = {}
    first_track = {}
    shield_straps, shield_tracks = [], []
    y = 0.0
    for index, (upper, lower) in enumerate(channels):
        cell, pins = draw_row(layout, f"int1_row{index}a", upper, devices, local)
        box = cell.dbbox()
        trans = db.DTrans(0.0, y - box.top)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed_pins = [(snap(px), snap(py + trans.disp.y), net) for px, py, net in pins]
        tracks_top = min([box.bottom] + [p[1] - 0.4 for p in pins]) + trans.disp.y - 0.8

        # nets of the upper row only, then nets of both rows (those with more pins above first), then
        # nets of the lower row only
        upper_nets = {p[2] for p in placed_pins}
        lower_pins = []
        if lower:
            cell_b, lower_pins = draw_row(layout, f"int1_row{index}b", lower, devices, local)
        lower_nets = {p[2] for p in lower_pins}
        # Both keys end in the net name. The nets come from sets, whose order follows the hash
        # seed, and two nets can share a first pin x (an upper pin over an unshifted lower one).
        first_x = lambda n: (min([p[0] for p in placed_pins + lower_pins if p[2] == n]), n)
        share = lambda n: (sum(p[2] == n for p in lower_pins) - sum(p[2] == n for p in placed_pins),) + first_x(n)
        nets = (sorted(upper_nets - lower_nets, key=first_x) + sorted(upper_nets & lower_nets, key=share)
                + sorted(lower_nets - upper_nets, key=first_x))
        slots = places(nets)
        track_y = {net: snap(tracks_top - i * TRACK_PITCH) for net, i in zip(nets, slots)}
        tracks_bottom = tracks_top - slots[-1] * TRACK_PITCH
        y_after = tracks_bottom

        if lower:
            cell, pins = cell_b, lower_pins
            box = cell.dbbox()
            flipped_top = max([-box.bottom] + [-p[1] + 0.4 for p in pins])
            trans = db.DTrans(GRID / 2, tracks_bottom - 0.8 - flipped_top) * db.DTrans.M0
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            for px, py, net in pins:
                point = trans * db.DPoint(px, py)
                placed_pins.append((snap(point.x), snap(point.y), net))
            y_after = (trans * box).bottom
        if {p[2] for p in placed_pins} - set(track_y):
            sys.exit(f"int1.py: pins without a track in channel {index}")

        # straps and tracks
        for px, py, net in placed_pins:
            ty = track_y[net]
            if net in SHIELDED:
                shield_straps.append((px, py, ty))
            cv.box("met2", px - STRAP / 2, min(py, ty) - 0.2, px + STRAP / 2, max(py, ty) + 0.2)
            cv.via1(px, ty)
        for net, ty in track_y.items():
            xs = [p[0] for p in placed_pins if p[2] == net]
            if not xs:
                continue
            x1 = spine_x[net] if net in spine_x else min(xs)
            cv.box("met1", x1 - 0.3, ty - 0.15, max(xs) + 0.3, ty + 0.15)
            if net in SHIELDED:
                shield_tracks.append((x1, max(xs), ty, tracks_bottom, tracks_top))
            if net in spine_x:
                cv.via1(x1, ty)
                spine_ys.setdefault(net, []).append(ty)
                first_track.setdefault(net, (x1, ty))
        y = y_after - 4.0

    for net, ys in spine_ys.items():
        x = spine_x[net]
        cv.box("met2", x - STRAP / 2, min(ys) - 0.2, x + STRAP / 2, max(ys) + 0.2)
    shield(cv, spine_x, spine_ys, shield_straps, shield_tracks)
    for net in PORTS:
        x, ty = first_track[net]
        cv.label(net, x + 0.8, ty)

    layout.write(str(out))
    box = top.dbbox()
    print(f"int1: {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices drawn "
          f"(parallel parts counted), {len(channels)} channels, written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: int1.py OUTPUT.gds")
    build(Path(sys.argv[1]))
