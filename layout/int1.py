"""First integrator int1 (OTA1, DAC1, R1, C1 and reset switches), drawn flat with klayout.db."""

import re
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

TRACK_PITCH = 0.6
STRAP = 0.3


# NETLIST
def read_subckts(paths):
    subckts = {}
    for path in paths:
        name = None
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
                walk(model, name.split("X", 1)[1].lower() + ".", dict(zip(subckts[model]["ports"], nets)))
                continue
            devices[name] = {"model": model, "nets": nets,
                             "params": {k.lower(): float(v) for k, v in params.items()}}

    walk(top, "", {p: p for p in subckts[top]["ports"]})
    return devices


# DRAWING PRIMITIVES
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

    def label(self, text, x, y):
        self.box("met1_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.index["met1_label"]).insert(db.Text(text, round(x * 1000), round(y * 1000)))


def snap(value):
    return round(value / 0.005) * 0.005


def column(y1, y2, size, pitch, margin):
    """Centres of a column of cuts of the given size between y1 and y2."""
    count = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
    span = (count - 1) * pitch
    start = snap((y1 + y2) / 2 - span / 2)
    return [snap(start + i * pitch) for i in range(count)]


def via1(cv, x, y):
    cv.square("via1", x, y, 0.15)


# MOSFET
# Diffusion from y0 to y0 + w. Source pin left, gate pin centre, drain pin right,
# all on one pin row below the device. Returns the pins and the right edge.
MOS_PIN_DROP = 1.7


def mosfet(cv, x_left, y0, dev):
    w, l = dev["params"]["w"], dev["params"]["l"]
    drain, gate, source, _ = dev["nets"]
    pmos = dev["model"].startswith("sky130_fd_pr__pfet")
    lvt = dev["model"].endswith("_lvt")

    source_pin = x_left + 0.3
    xs = source_pin + 0.45
    gl = xs + 0.145
    gr = snap(gl + l)
    gc = snap((gl + gr) / 2)
    xd = gr + 0.145
    drain_pin = xd + 0.45
    y_jog = y0 - 1.0
    y_pin = y0 - MOS_PIN_DROP

    # diffusion, implant, threshold
    cv.box("diff", xs - 0.145, y0, xd + 0.145, y0 + w)
    cv.box("psdm" if pmos else "nsdm", xs - 0.27, y0 - 0.125, xd + 0.27, y0 + w + 0.125)
    if lvt:
        cv.box("lvtn", xs - 0.325, y0 - 0.31, xd + 0.325, y0 + w + 0.31)

    # gate and its contact
    cv.box("poly", gl, y0 - 0.435, gr, y0 + w + 0.13)
    pad = max(l, 0.33) / 2
    cv.box("poly", gc - pad, y0 - 0.765, gc + pad, y0 - 0.435)
    cv.square("licon", gc, y0 - 0.6, 0.17)
    cv.box("npc", gc - 0.185, y0 - 0.785, gc + 0.185, y0 - 0.415)
    cv.box("li", gc - 0.085, y_pin - 0.165, gc + 0.085, y0 - 0.435)
    cv.square("mcon", gc, y_pin, 0.17)
    cv.box("met1", gc - 0.13, y_pin - 0.165, gc + 0.13, y_pin + 0.165)
    via1(cv, gc, y_pin)

    # source and drain
    cuts = column(y0, y0 + w, 0.17, 0.34, 0.06)
    mcons = column(y0, y0 + w, 0.17, 0.36, 0.06)
    for xc, pin in ((xs, source_pin), (xd, drain_pin)):
        for y in cuts:
            cv.square("licon", xc, y, 0.17)
        for y in mcons:
            cv.square("mcon", xc, y, 0.17)
        li_bottom = min(cuts[0], mcons[0]) - 0.185
        li_top = max(cuts[-1], mcons[-1]) + 0.185
        cv.box("li", xc - 0.085, li_bottom, xc + 0.085, li_top)
        cv.box("met1", xc - 0.13, y_jog - 0.13, xc + 0.13, mcons[-1] + 0.145)
        cv.box("met1", min(xc, pin) - 0.13, y_jog - 0.13, max(xc, pin) + 0.13, y_jog + 0.13)
        cv.box("met1", pin - 0.13, y_pin - 0.165, pin + 0.13, y_jog + 0.13)
        via1(cv, pin, y_pin)

    pins = [(source_pin, y_pin, source), (gc, y_pin, gate), (drain_pin, y_pin, drain)]
    return pins, drain_pin + 0.3


def tap_strip(cv, x1, x2, y, pmos):
    """Substrate or well tap along a row, from x1 to x2, centred at y."""
    cv.box("tap", x1, y - 0.3, x2, y + 0.3)
    cv.box("nsdm" if pmos else "psdm", x1 - 0.125, y - 0.425, x2 + 0.125, y + 0.425)
    xs = column(x1, x2, 0.17, 0.34, 0.12)
    for x in xs:
        cv.square("licon", x, y, 0.17)
    for x in column(x1, x2, 0.17, 0.36, 0.12):
        cv.square("mcon", x, y, 0.17)
    cv.box("li", x1 + 0.03, y - 0.085, x2 - 0.03, y + 0.085)
    cv.box("met1", x1, y - 0.15, x2, y + 0.15)


# POLY RESISTOR
# res_high_po body from yb to yb + l, with a 2.08 um contact head at each end.
HEAD = 2.08


def resistor(cv, xc, yb, width, length):
    half = width / 2
    yt = snap(yb + length)
    cv.box("poly", xc - half, yb - HEAD, xc + half, yt + HEAD)
    cv.box("polyres", xc - half, yb, xc + half, yt)
    cv.box("psdm", xc - half - 0.11, yb - HEAD - 0.11, xc + half + 0.11, yt + HEAD + 0.11)
    cv.box("npc", xc - half - 0.095, yb - HEAD - 0.095, xc + half + 0.095, yt + HEAD + 0.095)
    rpm = max(half + 0.29, 0.635)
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
# capm from (x, y) to (x + w, y + l). The bottom plate (met3) comes out on a tab below the unit,
# the top plate (met4) on a met3 island further down, kept 1.2 um from the bottom plate (capm.2b).
def mim(cv, x, y, w, l, pin_x):
    cv.box("capm", x, y, x + w, y + l)
    cv.box("met3", x - 0.2, y - 1.0, x + w + 0.2, y + l + 0.2)
    cv.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    for vx in column(x, x + w, 0.2, 1.0, 0.3):
        for vy in column(y, y + l, 0.2, 1.0, 0.3):
            cv.square("via3", vx, vy, 0.2)

    bottom_x = x + pin_x
    cv.square("via2", bottom_x, y - 0.6, 0.2)
    cv.box("met2", bottom_x - 0.15, y - 0.8, bottom_x + 0.15, y - 0.4)

    top_x = bottom_x + 0.6
    cv.box("met4", top_x - 0.3, y - 2.2, top_x + 0.3, y + 0.4)
    cv.box("met3", top_x - 0.35, y - 2.2, top_x + 0.95, y - 1.4)
    cv.square("via3", top_x, y - 1.8, 0.2)
    cv.square("via2", top_x + 0.6, y - 1.8, 0.2)
    cv.box("met2", top_x + 0.45, y - 2.0, top_x + 0.75, y - 1.6)
    return (top_x + 0.6, y - 1.8), (bottom_x, y - 0.6)


# GROUPS
# Each group is a row of devices with its pins on met1/met2 and a channel of met1 tracks below.
# Every pin is strapped down in met2 to its net's track. Nets that appear in more than one group
# run on met2 spines right of the groups.
class Group:
    def __init__(self, name):
        self.name = name
        self.pins = []      # (x, y, net, via1 at the pin)
        self.bars = []
        self.bottom = 0.0
        self.right = 0.0


def dummy_of(devices, ref, net):
    dev = devices[ref]
    return {"model": dev["model"], "nets": [net] * len(dev["nets"]), "params": dict(dev["params"])}


def tap_column(cv, x, y1, y2, pmos):
    cv.box("tap", x + 0.1, y1, x + 0.7, y2)
    cv.box("nsdm" if pmos else "psdm", x - 0.025, y1 - 0.125, x + 1.025, y2)
    cuts = column(y1, y2 - 0.3, 0.17, 0.34, 0.12)
    for y in cuts:
        cv.square("licon", x + 0.4, y, 0.17)
    cv.box("li", x + 0.315, cuts[0] - 0.185, x + 0.485, y2)
    return x + 1.0


def mos_group(cv, devices, names, y_top, bulk, pmos):
    group = Group(names[0])
    height = max(devices_for(devices, n, bulk)["params"]["w"] for n in names)
    y0 = y_top - 1.0 - height
    x = 1.2

    tap_y = y0 + height + 0.9
    for name in names:
        dev = devices_for(devices, name, bulk)
        if dev["nets"][3] != bulk:
            sys.exit(f"int1.py: {name} has bulk {dev['nets'][3]}, its row is on {bulk}")

        # tall devices get a tap column beside them, so every diffusion is within 15 um of a tap (LU.2, LU.3)
        w = dev["params"]["w"]
        top = y0 + height - w
        if w > 12:
            x = tap_column(cv, x, top, tap_y, pmos)
        pins, x = mosfet(cv, x, top, dev)
        if w > 12 and dev["params"]["l"] > 8:
            x = tap_column(cv, x, top, tap_y, pmos)
        group.pins += [(px, py, net, False) for px, py, net in pins]

    tap_strip(cv, 0.2, x, tap_y, pmos)
    via1(cv, 0.6, tap_y)
    group.pins.append((0.6, tap_y, bulk, False))
    if pmos:
        cv.box("nwell", -0.3, y0 - 0.5, x + 0.5, tap_y + 0.6)
    group.bottom = y0 - MOS_PIN_DROP - 0.3
    group.right = x + 0.5
    return group


def devices_for(devices, name, bulk):
    if name.startswith("dummy:"):
        return dummy_of(devices, name.split(":", 1)[1], bulk)
    return devices[name]


RES_PITCH = 2.5


def res_group(cv, devices, names, y_top, shared):
    group = Group(names[0])
    resistors = [devices_for(devices, n, "vss") for n in names]
    length = max(r["params"]["l"] for r in resistors)
    yb = y_top - 2.5 - HEAD - length
    heads = {}

    sides = []
    for k, dev in enumerate(resistors):
        a, b = dev["nets"][:2]
        order = (a, b)
        if k and not names[k].startswith("dummy:"):
            previous = sides[-1]
            if b in previous and previous.index(b) == 0 or a in previous and previous.index(a) == 1:
                order = (b, a)
        sides.append(order)
        xc = 1.5 + k * RES_PITCH
        width = 0.69 if dev["model"].endswith("0p69") else 0.35
        bottom_y, top_y = resistor(cv, xc, yb, width, dev["params"]["l"])
        for side, net, y in ((0, order[0], bottom_y), (1, order[1], top_y)):
            heads.setdefault(net, []).append((k, side, xc, y))

    for net, places in heads.items():
        adjacent = (len(places) == 2 and places[0][1] == places[1][1]
                    and abs(places[0][0] - places[1][0]) == 1 and net not in shared)
        if adjacent:
            (_, _, x1, y), (_, _, x2, _) = places
            cv.box("met1", x1, y - 0.15, x2, y + 0.15)
            continue
        for k, side, xc, y in places:
            if side == 0:
                cv.box("met1", xc - 0.16, y - 0.16, xc + 0.16, y + 0.16)
                group.pins.append((xc, y, net, True))
            else:
                cv.box("met1", xc, y - 0.16, xc + 0.73, y + 0.16)
                group.pins.append((xc + 0.6, y, net, True))

    group.bottom = yb - HEAD - 0.5
    group.right = 1.5 + len(names) * RES_PITCH
    return group


def cap_array(cv, devices, grid, y_top, bulk):
    """grid: rows from the top, each a list of device names or 'dummy'."""
    group = Group("caps")
    widths = []
    for row in grid:
        for name in row:
            dev = devices_for(devices, name, bulk) if name != "dummy" else None
            widths.append(dev["params"]["w"] if dev else None)
    unit = max(w for w in widths if w)
    pitch_x, pitch_y = unit + 2.0, unit + 4.0
    rows = len(grid)
    for r, row in enumerate(grid):
        y = y_top - (r + 1) * pitch_y + 2.5
        for c, name in enumerate(row):
            if name == "dummy":
                w = l = unit
                top_net = bottom_net = bulk
            else:
                dev = devices[name]
                w, l = dev["params"]["w"], dev["params"]["l"]
                top_net, bottom_net = dev["nets"][:2]
            pin_x = 0.6 + (rows - 1 - r) * 1.8
            x = 1.0 + c * pitch_x
            (tx, ty), (bx, by) = mim(cv, x, y, w, l, pin_x)
            group.pins.append((tx, ty, top_net, False))
            group.pins.append((bx, by, bottom_net, False))
    group.bottom = y_top - rows * pitch_y + 2.5 - 2.6
    group.right = 1.0 + max(len(r) for r in grid) * pitch_x
    return group


def route(cv, groups, y_bottoms):
    """Channels below every group, then spines for the nets shared between groups."""
    nets_by_group = [sorted({p[2] for p in g.pins}, key=lambda n: min(
        (p[0] for p in g.pins if p[2] == n))) for g in groups]
    owners = {}
    for index, nets in enumerate(nets_by_group):
        for net in nets:
            owners.setdefault(net, []).append(index)
    spine_nets = sorted((n for n, o in owners.items() if len(o) > 1 or n in PORTS),
                        key=lambda n: (PORTS.index(n) if n in PORTS else len(PORTS), n))
    spine_left = max(g.right for g in groups) + 2.0
    spine_x = {net: spine_left + i * TRACK_PITCH for i, net in enumerate(spine_nets)}
    spans = {}
    tracks = {}

    for index, (group, nets) in enumerate(zip(groups, nets_by_group)):
        track_y = {net: y_bottoms[index] - 0.8 - i * TRACK_PITCH for i, net in enumerate(nets)}
        for x, y, net, pin_via in group.pins:
            ty = track_y[net]
            if pin_via:
                via1(cv, x, y)
            cv.box("met2", x - STRAP / 2, ty - 0.2, x + STRAP / 2, y + 0.2)
            via1(cv, x, ty)
        for net, ty in track_y.items():
            xs = [p[0] for p in group.pins if p[2] == net]
            x2 = spine_x.get(net, max(xs))
            cv.box("met1", min(xs) - 0.3, ty - 0.15, x2 + 0.3, ty + 0.15)
            tracks.setdefault(net, []).append((min(xs), ty))
            if net in spine_x:
                via1(cv, x2, ty)
                spans.setdefault(net, []).append(ty)

    for net, ys in spans.items():
        x = spine_x[net]
        cv.box("met2", x - STRAP / 2, min(ys) - 0.2, x + STRAP / 2, max(ys) + 0.2)
    return tracks, spine_x


# PLACEMENT
def dac_units():
    return ["dac.XNS1", "dac.XNB1", "dac.XND1", "dac.XNS2", "dac.XNS3", "dac.XND2", "dac.XNB2", "dac.XNS4"]


def unit_resistors(unit):
    kind, index = unit[-2], unit[-1]
    return [f"dac.XR{kind}{index}{s}" for s in "ABCDEFG"]


def plan(devices):
    """(kind, names, bulk) for every group, from the top down."""
    ota = lambda names: ["ota." + n for n in names]
    dac = lambda names: ["dac." + n for n in names]

    p_ota = (["dummy:ota.XM3.a", "ota.XM3.a", "ota.XM4.a", "ota.XM4.b", "ota.XM3.b", "dummy:ota.XM3.a"]
             + ota(["XMPB", "XM5", "XM6", "XMPS", "XMC3", "XMC4", "XMC5", "XMC6", "XMS0",
                    "XMP2", "XMP3", "XMP4", "XMP5"]))
    p_dac = (["dummy:dac.XPHP.a", "dac.XPHP.a", "dac.XPHN.a", "dac.XPHN.b", "dac.XPHP.b", "dummy:dac.XPHP.a"]
             + dac(["XPD", "XTP", "XI1P", "XI2P", "XDP1", "XDP2"]) + ["XMRP", "XMSPP", "XMSNP"])
    p_iref = dac(["XBY", "XBD", "XLK"])
    n_ota = (["dummy:ota.XM1.a", "ota.XM1.a", "ota.XM2.a", "ota.XM2.b", "ota.XM1.b", "dummy:ota.XM1.a"]
             + ota(["XM7", "XM8", "XMB", "XMN1", "XM0F1", "XM0F2", "XM0C1", "XM0C2", "XM0C3", "XM0C4",
                    "XMC0", "XMC1", "XMC2", "XMD", "XMDC", "XMC7", "XMC8", "XMSP", "XMSN",
                    "XMP1", "XMP6", "XMP7", "XMP8", "XMP9"]))
    n_dac = (["dummy:dac.XND1"] + dac_units() + ["dummy:dac.XND1"]
             + dac(["XFS1", "XFB1", "XFD1", "XFS2", "XFS3", "XFD2", "XFB2", "XFS4",
                    "XSWP", "XSWN", "XTR", "XI1N", "XI2N", "XDN1"]) + ["XMRN", "XMSPN", "XMSNN"])
    r1 = ["dummy:XRP1", "XRP1", "XRN1", "XRN2", "XRP2", "XRP3", "XRN3", "XRN4", "XRP4", "dummy:XRP1"]
    r_ota = (["dummy:ota.XRSP1"] + [f"ota.XRSP{i}" for i in range(1, 9)]
             + [f"ota.XRSN{i}" for i in range(1, 9)] + ["dummy:ota.XRSP1", "ota.XRZP", "ota.XRZN"])
    r_dac = ["dummy:dac.XRD1A"]
    for unit in dac_units():
        r_dac += unit_resistors(unit)
    r_dac += ["dummy:dac.XRD1A"] + dac(["XRPD", "XRGA", "XRGB", "XRHP", "XRHN"])

    # C1: common centroid of the two sides inside a ring of dummies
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
    c_misc = [ota(["XCCP", "XCCN", "XCSP", "XCSN"]) + dac(["XCF", "XCT"])]

    return [
        ("mos", p_ota, "vdd", True),
        ("mos", p_dac, "vdd", True),
        ("mos", p_iref, "dac.iref_well", True),
        ("mos", n_ota, "vss", False),
        ("mos", n_dac, "vss", False),
        ("res", r1, "vss", None),
        ("res", r_ota, "vss", None),
        ("res", r_dac, "vss", None),
        ("cap", c1, "vss", None),
        ("cap", c_misc, "vss", None),
    ]


def split(devices, name, parts=2):
    dev = devices.pop(name)
    for suffix in "ab"[:parts]:
        half = {"model": dev["model"], "nets": list(dev["nets"]), "params": dict(dev["params"])}
        half["params"]["w"] = snap(dev["params"]["w"] / parts)
        devices[f"{name}.{suffix}"] = half


def build(out):
    subckts = read_subckts(["blocks/int1.spice", "blocks/ota1.spice", "blocks/dac1.spice"])
    devices = flatten(subckts, "int1")
    for name in ("ota.XM1", "ota.XM2", "ota.XM3", "ota.XM4", "dac.XPHP", "dac.XPHN"):
        split(devices, name)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("int1")
    cv = Canvas(layout, cell)

    placed = set()
    groups = []
    y_bottoms = []
    y = 0.0
    shared = set()
    for kind, names, bulk, _ in plan(devices):
        flat = [n for row in names for n in row] if kind == "cap" else names
        placed.update(n for n in flat if not n.startswith("dummy"))
    missing = sorted(set(devices) - placed)
    if missing:
        sys.exit("int1.py: devices without a place: " + " ".join(missing))

    # nets that leave a resistor group need a pin even where two heads sit side by side
    usage = {}
    for kind, names, bulk, _ in plan(devices):
        flat = [n for row in names for n in row] if kind == "cap" else names
        group_nets = {bulk}
        for n in flat:
            if not n.startswith("dummy"):
                group_nets.update(devices[n]["nets"][:2] if kind != "mos" else devices[n]["nets"])
        for net in group_nets:
            usage[net] = usage.get(net, 0) + 1
    shared = {n for n, c in usage.items() if c > 1} | set(PORTS)

    for kind, names, bulk, pmos in plan(devices):
        well = "iref" if bulk == "dac.iref_well" else bulk
        if kind == "mos":
            group = mos_group(cv, devices, names, y, well, pmos)
        elif kind == "res":
            group = res_group(cv, devices, names, y, shared)
        else:
            group = cap_array(cv, devices, names, y, bulk)
        nets = {p[2] for p in group.pins}
        groups.append(group)
        bottom = min([group.bottom] + [p[1] - 0.4 for p in group.pins])
        y_bottoms.append(bottom)
        y = bottom - 0.8 - len(nets) * TRACK_PITCH - 3.0

    tracks, spine_x = route(cv, groups, y_bottoms)
    for net in PORTS:
        x, ty = tracks[net][0]
        cv.label(net, x, ty)

    layout.write(str(out))
    box = cell.bbox()
    print(f"int1: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{len(devices)} devices, {len(groups)} groups, written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: int1.py OUTPUT.gds")
    build(Path(sys.argv[1]))
