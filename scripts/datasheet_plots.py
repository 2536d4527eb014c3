#!/usr/bin/env python3
import argparse
import importlib.util
import io
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, FULL_SCALE_V, RecordError,
                                crossing_time, density, read_wrdata, valid_bits)
from analysis.model_run import full_scale, read_parameters, run_model
from analysis.spectrum import BAND_HZ, CLOCK_HZ, analyse_bits, power_spectrum, tone_frequency

PLOTS = ("spectrum", "sndr", "wake", "density", "layout", "inl")
LIMITS = os.path.join(ROOT, "signoff", "baudwake.limits.toml")
CONFIG = "signoff/baudwake.toml"

# MODEL SWEEPS
# One model run at a time, each with the same noise seed.
SWEEP_LEVELS_DBFS = (-90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2)
SWEEP_CLOCKS = 65536
SWEEP_SEED = 1
DC_INPUTS_V = tuple(round(0.05 * step, 2) for step in range(-14, 15))

# Every figure is written at this size and resolution, which keeps each PNG under about 60 kB.
SIZE_IN = (6.4, 3.6)
DPI = 90


class PlotError(RecordError):
    """A run folder or record that a plot needs is missing or garbled."""


# RUNS

def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def run_folder(out, bench):
    """The one corner folder of a `signoff sim CONFIG BENCH --corner X --out OUT` run, and X."""
    spec = os.path.join(out, "spec", bench)
    if not os.path.isdir(spec):
        raise PlotError(f"{out}: no {bench} run in it (looked for {spec})")
    found = sorted(name for name in os.listdir(spec) if name in corners())
    if len(found) != 1:
        raise PlotError(f"{spec}: expected one corner folder, found {found or 'none'}")
    return os.path.join(spec, found[0]), found[0]


def run_title(out, bench, corner):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --out {os.path.normpath(out)}"


def read_bits(path):
    """Bits of a record of 0 and 1, one or more to a line, blank lines and # comments ignored."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    bits = []
    for number, line in enumerate(lines, 1):
        line = line.split("#", 1)[0]
        for token in line.split():
            if set(token) - {"0", "1"}:
                raise PlotError(f"{path}:{number}: not a bit: {token[:20]!r}")
            bits.extend(int(character) for character in token)
    if not bits:
        raise PlotError(f"{path}: no bits")
    return np.array(bits)


def worst(runs):
    """The run of least SNDR from runs that carry a spectrum result."""
    if not runs:
        raise PlotError("no model runs to pick the worst corner from")
    return min(runs, key=lambda run: run["result"].sndr_db)


def params_title(path):
    return f"model parameters {os.path.normpath(path)}"


def load_module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RECORDS FOR EACH PLOT
# Every record is read before anything is drawn, so a missing one leaves the old plots in place.

def load_spectrum(options):
    runs = []
    for out in options.model:
        folder, corner = run_folder(out, "model")
        bits = read_bits(os.path.join(folder, "bits.txt"))
        runs.append({"out": out, "corner": corner, "bits": bits, "result": analyse_bits(bits)})
    return {"worst": worst(runs), "runs": runs}


def load_wake(options):
    folder, corner = run_folder(options.wake, "wake")
    vdd = float(corners()[corner]["vdd"])
    record = read_wrdata(os.path.join(folder, "wake.txt"), ["en", "ready", "dout", "vcm", "q"])
    enable = crossing_time(record["time"], record["en"], vdd / 2)
    ready, bits = valid_bits(record, vdd, FIRST_EDGE, PERIOD)
    if len(bits) < 2 * DENSITY_CLOCKS:
        raise PlotError(f"{folder}/wake.txt: {len(bits)} bits after ready, needs {2 * DENSITY_CLOCKS}")
    grid = np.arange(record["time"][0], record["time"][-1], 20e-9)
    starts = np.arange(0, len(bits) - DENSITY_CLOCKS + 1, 4)
    return {"out": options.wake, "corner": corner, "grid": grid, "enable": enable, "ready": ready,
            "levels": {name: np.interp(grid, record["time"], record[name]) for name in ("en", "ready", "vcm")},
            "starts": ready + starts * PERIOD,
            "densities": np.array([density(bits[start:start + DENSITY_CLOCKS]) for start in starts]),
            "settled": density(bits[DENSITY_CLOCKS:2 * DENSITY_CLOCKS]), "stop": record["time"][-1]}


def transistor_densities(out):
    """(input, density) of a mod run from its three records, read as the mod bench reads them."""
    folder, corner = run_folder(out, "mod")
    vdd = float(corners()[corner]["vdd"])
    mod = load_module(os.path.join(ROOT, "benches", "mod.py"), "mod_bench")
    points = []
    for vin in mod.INPUTS_V:
        value, _ = mod.measure(os.path.join(folder, mod.run_name(vin)), vdd)
        points.append((vin, value))
    return corner, points


def load_density(options):
    runs = []
    for out in options.mod:
        corner, points = transistor_densities(out)
        runs.append({"out": out, "corner": corner, "points": points})
    model = []
    for index, vin in enumerate(DC_INPUTS_V):
        bits, _ = run_model(options.sweep, options.params, f"dc_{index:02d}", DENSITY_CLOCKS, seed=SWEEP_SEED,
                            vin=vin)
        model.append((vin, density(bits)))
    return {"transistors": runs, "model": model, "params": options.params}


def load_inl(options):
    """Densities, INL and cubic of a linearity run, read from its records as make linearity reads them."""
    folder, corner = run_folder(options.linearity, "linearity")
    linearity = load_module(os.path.join(ROOT, "scripts", "linearity.py"), "linearity_run")
    results = linearity.measure_all(folder, float(corners()[corner]["vdd"]))
    return {"out": options.linearity, "corner": corner, "figures": linearity.analyse(results)}


def load_layout(options):
    if not os.path.isfile(options.layout):
        raise PlotError(f"{options.layout} not found, run make layout and make plot first")
    return {"image": options.layout}


def load_sndr(options):
    scale = full_scale(read_parameters(options.params))
    tone = tone_frequency(SWEEP_CLOCKS)
    points = []
    for level in SWEEP_LEVELS_DBFS:
        bits, _ = run_model(options.sweep, options.params, f"sine_{-level:02d}", SWEEP_CLOCKS, seed=SWEEP_SEED,
                            amplitude=scale * 10 ** (level / 20), tone=tone)
        points.append((level, analyse_bits(bits, tone)))
    return {"points": points, "params": options.params, "scale": scale}


# DRAWING

def draw_spectrum(pyplot, data, output):
    run = data["worst"]
    result = run["result"]
    frequencies, power = power_spectrum(2.0 * run["bits"] - 1.0)

    # Each bin against the peak bin of a full-scale sine, which holds 2/3 of the tone's power under Hann
    level = 10 * np.log10(np.maximum(power, 1e-30) / (0.5 * 2 / 3))
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    axes.semilogx(frequencies[1:], level[1:], linewidth=0.6, color="tab:blue")
    axes.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequencies[1], CLOCK_HZ / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    others = ", ".join(f"{other['corner']} {other['result'].sndr_db:.1f} dB" for other in data["runs"])
    axes.text(0.02, 0.95, f"SNDR {result.sndr_db:.1f} dB, SNR {result.snr_db:.1f} dB, "
                          f"HD{result.harmonic_order} {result.harmonic_dbc:.1f} dBc\n"
                          f"tone {result.tone_hz:.0f} Hz at {result.signal_dbfs:.2f} dBFS, "
                          f"{result.count} clocks, Hann window\nSNDR by corner: {others}",
              transform=axes.transAxes, va="top", fontsize=8)
    axes.set_title(f"Model output spectrum at the worst corner, {run['corner']}\n"
                   f"{run_title(run['out'], 'model', run['corner'])}", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    save(pyplot, figure, output)


def draw_wake(pyplot, data, output):
    figure, (levels, window) = pyplot.subplots(2, 1, figsize=(SIZE_IN[0], 4.6), sharex=True,
                                               gridspec_kw={"height_ratios": [3, 2]})
    for name, colour, style in (("ready", "tab:green", "-"), ("vcm", "tab:orange", "-"), ("en", "black", "--")):
        levels.plot(1e6 * data["grid"], data["levels"][name], color=colour, linestyle=style, linewidth=1,
                    label=name)
    levels.axvline(1e6 * data["ready"], color="tab:green", linestyle=":", linewidth=0.8)
    levels.set_ylabel("V")
    levels.legend(loc="center right", fontsize=8)
    levels.text(0.02, 0.92, f"en to ready {1e6 * (data['ready'] - data['enable']):.2f} us",
                transform=levels.transAxes, fontsize=8, va="top")
    levels.set_title(f"Wake-up at {data['corner']}, +0.4 V input (transistors, extracted int1)\n"
                     f"{run_title(data['out'], 'wake', data['corner'])}", fontsize=8)

    window.plot(1e6 * data["starts"], data["densities"], color="tab:blue", linewidth=1)
    for bound in (data["settled"] - 0.01, data["settled"] + 0.01):
        window.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    window.set_ylabel("density of\n256 bits")
    window.set_xlabel("time (us); below, the start of each 256-bit window")
    window.set_xlim(0, 1e6 * data["stop"])
    save(pyplot, figure, output)


def draw_density(pyplot, data, output):
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    titles = []
    for run in data["transistors"]:
        inputs = np.array([vin for vin, _ in run["points"]])
        errors = np.array([100 * (value - vin / FULL_SCALE_V) for vin, value in run["points"]])
        axes.plot(inputs, errors, "o", label=f"transistors, {run['corner']}")
        titles.append(run_title(run["out"], "mod", run["corner"]))
    inputs = np.array([vin for vin, _ in data["model"]])
    axes.plot(inputs, [100 * (value - vin / FULL_SCALE_V) for vin, value in data["model"]], ".-", linewidth=0.8,
              label="model")
    titles.append(params_title(data["params"]))
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("DC input (V)")
    axes.set_ylabel("density - vin / 0.8 V (% FS)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.set_title("Density error against DC input, 256-clock triangular window\n" + "\n".join(titles),
                   fontsize=8)
    save(pyplot, figure, output)


def draw_inl(pyplot, data, output):
    figures = data["figures"]
    levels = np.array(figures["levels"])
    fine = np.linspace(levels[0], levels[-1], 141)
    x = fine / FULL_SCALE_V
    line = np.polyfit(levels / FULL_SCALE_V, figures["densities"], 1)
    cubic = figures["cubic"]
    bow = 100 * (cubic[0] + cubic[1] * x + cubic[2] * x ** 2 + cubic[3] * x ** 3 - np.polyval(line, x))
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    axes.plot(levels, figures["inl"], "o", label=f"transistors, {data['corner']}")
    axes.plot(fine, bow, "-", linewidth=0.8, label="fitted cubic less the same line")
    axes.plot(levels, figures["ideal_inl"], "x", label="ideal loop, same window")
    for bound in (-100 * figures["window_worst"], 100 * figures["window_worst"]):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    hd2, hd3 = figures["harmonics"]
    axes.text(0.02, 0.05, f"cubic at -6 dBFS: HD2 {hd2:.1f} dBc, HD3 {hd3:.1f} dBc; "
                          f"HD3 floor of the window {figures['floor_dbc']:.1f} dBc\n"
                          f"dashed: worst error of the ideal loop's 256-clock window",
              transform=axes.transAxes, fontsize=8, va="bottom")
    axes.set_xlabel("DC input (V)")
    axes.set_ylabel("density less best line (% FS)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, linewidth=0.3)
    axes.set_title("INL of the transistor loop, 256-clock triangular window after ready\n"
                   + run_title(data["out"], "linearity", data["corner"]), fontsize=8)
    save(pyplot, figure, output)


def draw_layout(pyplot, data, output):
    figure, axes = pyplot.subplots(figsize=(3.6, 5.6))
    axes.imshow(pyplot.imread(data["image"]), interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title("First integrator (int1), 290 um x 520 um\nbuild/int1.gds from make layout, "
                   "drawn by make plot", fontsize=8)
    save(pyplot, figure, output)


def draw_sndr(pyplot, data, output):
    levels = np.array([level for level, _ in data["points"]])
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    axes.plot(levels, [result.sndr_db for _, result in data["points"]], "o-", markersize=3, label="SNDR")
    axes.plot(levels, [result.snr_db for _, result in data["points"]], "s--", markersize=3, linewidth=0.8,
              label="SNR")
    axes.axhline(78, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel(f"input level (dBFS, full scale {data['scale']:.4f} V)")
    axes.set_ylabel("dB in 20 kHz")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Model SNDR against input level, {SWEEP_CLOCKS} clocks a level, seed {SWEEP_SEED}\n"
                   f"{params_title(data['params'])}", fontsize=8)
    save(pyplot, figure, output)


def save(pyplot, figure, output):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)

    # 64 colours keep the layout image and the spectra small without visible loss
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(output, optimize=True)


# MAIN

LOADERS = {"spectrum": load_spectrum, "sndr": load_sndr, "wake": load_wake, "density": load_density,
           "layout": load_layout, "inl": load_inl}
DRAWERS = {"spectrum": draw_spectrum, "sndr": draw_sndr, "wake": draw_wake, "density": draw_density,
           "layout": draw_layout, "inl": draw_inl}
NEEDS = {"spectrum": ["model"], "sndr": ["params"], "wake": ["wake"], "density": ["mod", "params"],
         "inl": ["linearity"]}


def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from recorded runs.")
    parser.add_argument("--model", nargs="+", metavar="OUT", help="model runs, one a corner (spectrum)")
    parser.add_argument("--params", help="the model's tt parameters file (sndr and density sweeps)")
    parser.add_argument("--sweep", default="build/ds_sweep", help="work folder of the model sweeps")
    parser.add_argument("--wake", metavar="OUT", help="a wake run (wake)")
    parser.add_argument("--mod", nargs="+", metavar="OUT", help="mod runs (density)")
    parser.add_argument("--layout", default="doc/int1_layout.png", help="the int1 layout image (layout)")
    parser.add_argument("--linearity", metavar="OUT", help="a linearity run (inl)")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"plots to draw, from {','.join(PLOTS)}")
    parser.add_argument("--output", default="doc/datasheet", help="folder for the PNG files")
    options = parser.parse_args(argv)
    chosen = [name for name in options.only.split(",") if name]
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown or not chosen:
        parser.error(f"--only takes names from {','.join(PLOTS)}, got {options.only!r}")
    for name in chosen:
        for needed in NEEDS.get(name, []):
            if not getattr(options, needed):
                parser.error(f"plot {name} needs --{needed}")
    options.only = chosen
    return options


def main(argv):
    options = arguments(argv)

    # run_model reuses a compiled model in its folder, so the sweeps compile afresh
    if {"sndr", "density"} & set(options.only):
        os.makedirs(options.sweep, exist_ok=True)
        stale = os.path.join(options.sweep, "model.vvp")
        if os.path.exists(stale):
            os.remove(stale)
    data = {name: LOADERS[name](options) for name in options.only}

    # matplotlib is imported only once every record has been read
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    os.makedirs(options.output, exist_ok=True)
    for name in options.only:
        output = os.path.join(options.output, f"{name}.png")
        DRAWERS[name](pyplot, data[name], output)
        print(f"datasheet_plots: wrote {output} ({os.path.getsize(output) // 1024} kB)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        sys.exit(f"datasheet_plots: {error}")
