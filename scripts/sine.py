#!/usr/bin/env python3
"""-6 dBFS sine near 3 kHz on the whole modulator on transistors, beside the model and the ideal loop.

All three take the same input from t = 0, en at 1 us and the first CLOCKS bits after ready, and the
same spectrum: a Hann window over the bits and a coherent tone on an odd bin (analysis/spectrum.py).
"""

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from analysis.bitstream import CLOCK_PERIOD, FIRST_EDGE, RecordError, drive_errors, read_wrdata, valid_bits
from analysis.cosim import model_card, report, run_ngspice
from analysis.ideal_loop import sine_bits
from analysis.model_run import NOISE_AMPLITUDES, block_runs, environment, full_scale, run_model, write_parameters
from analysis.spectrum import CLOCK_HZ, analyse_bits, band_bin, tone_frequency
import mod

CLOCKS = 8192
LEVEL_DBFS = -6.0
SEED = 1
# ready comes 92 clocks after en; a few clocks more cover the last bit's register
STOP = mod.ENABLE + (92 + CLOCKS + 6) * CLOCK_PERIOD
SOURCE_LINE = "Vvin vind 0 {vin}"


def sine_driver(folder, amplitude, tone):
    """The in-amp driver with its differential source a sine, written into the run folder."""
    with open(os.path.join(ROOT, "benches", "driver.spice")) as handle:
        text = handle.read()
    if text.count(SOURCE_LINE) != 1:
        raise RecordError(f"benches/driver.spice must hold the line '{SOURCE_LINE}' exactly once")
    path = os.path.join(folder, "driver_sine.spice")
    with open(path, "w") as handle:
        handle.write(text.replace(SOURCE_LINE, f"Vvin vind 0 SIN(0 {amplitude:.9g} {tone:.9g})"))
    return path


def transistor_run(env, amplitude, tone, progress):
    folder = os.path.join(env["SIGNOFF_DIR"], "top")
    os.makedirs(folder, exist_ok=True)
    include = ".include {root}/benches/driver.spice".format(root=os.getcwd())
    text = mod.DECK.format(vin=0.0, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                           card=model_card(folder), root=os.getcwd(), period=CLOCK_PERIOD,
                           first_edge_start=FIRST_EDGE - 0.5e-9, enable=mod.ENABLE, stop=STOP)
    if text.count(include) != 1:
        raise RecordError("the mod deck must include benches/driver.spice exactly once")
    text = text.replace(include, f".include {sine_driver(folder, amplitude, tone)}")
    cpu = run_ngspice(folder, text, "sine: top", progress=progress)
    return folder, cpu


def transistor_bits(folder, vdd):
    record = read_wrdata(os.path.join(folder, "top.txt"), ["en", "ready", "dout", "idd", "q"])
    if record["time"][-1] < 0.999 * STOP:
        raise RecordError(f"{folder}: transient stopped at {record['time'][-1]:.4g} s")
    ready_time, bits = valid_bits(record, vdd, FIRST_EDGE, CLOCK_PERIOD)
    if len(bits) < CLOCKS:
        raise RecordError(f"{folder}: {len(bits)} bits after ready, {CLOCKS} needed")
    bits = bits[:CLOCKS]
    wrong = drive_errors(record, bits, vdd, FIRST_EDGE, CLOCK_PERIOD)
    if wrong.size:
        raise RecordError(f"{folder}: dout differs from the DAC drive q at bits {list(wrong)} after ready")
    return ready_time, bits


def print_result(prefix, result):
    print(f"{prefix}_sndr_db = {result.sndr_db:.2f}")
    print(f"{prefix}_snr_db = {result.snr_db:.2f}")
    print(f"{prefix}_hd2_dbc = {result.orders_dbc[2]:.2f}")
    print(f"{prefix}_hd3_dbc = {result.orders_dbc[3]:.2f}")
    print(f"{prefix}_signal_dbfs = {result.signal_dbfs:.3f}")


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = env["SIGNOFF_DIR"]
    progress = os.path.join(folder, "progress.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")

    # INPUT
    # The model's block runs come first, since the sine's amplitude is the corner's own full scale.
    report(progress, f"sine: {corner}: the model's block runs, then the top-level run")
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    params = block_runs(env, os.path.join(model_folder, "blocks"), limit=1)
    scale = full_scale(params)
    amplitude = scale * 10 ** (LEVEL_DBFS / 20)
    tone = tone_frequency(CLOCKS)

    # TRANSISTORS
    top, cpu = transistor_run(env, amplitude, tone, progress)
    ready_time, bits = transistor_bits(top, vdd)
    np.savetxt(os.path.join(folder, "bits_top.txt"), bits, fmt="%d")

    # MODEL, NOISE OFF AND ON
    results = {"top": analyse_bits(bits, tone_hz=tone)}
    for name, values in (("model_quiet", dict(params, **{key: 0.0 for key in NOISE_AMPLITUDES})),
                         ("model", params)):
        path = os.path.join(model_folder, f"params_{name}.txt")
        write_parameters(path, values, f"the block runs at {corner}" + (", noise off" if name == "model_quiet" else ""))
        model_bits, _ = run_model(model_folder, path, name, CLOCKS, seed=SEED, amplitude=amplitude, tone=tone)
        np.savetxt(os.path.join(folder, f"bits_{name}.txt"), model_bits, fmt="%d")
        results[name] = analyse_bits(model_bits, tone_hz=tone)

    # IDEAL LOOP
    # The same amplitude in full-scale units, first decision at the transistor run's first bit
    phase = (ready_time - FIRST_EDGE) / CLOCK_PERIOD
    results["ideal"] = analyse_bits(sine_bits(10 ** (LEVEL_DBFS / 20), tone, CLOCKS, CLOCK_HZ, phase), tone_hz=tone)

    print(f"clocks = {CLOCKS}")
    print(f"tone_hz = {tone:.2f}")
    print(f"bin_hz = {CLOCK_HZ / CLOCKS:.2f}")
    print(f"band_bins = {band_bin(CLOCKS)}")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"ready_us = {1e6 * ready_time:.3f}")
    for name, result in results.items():
        print_result(name, result)
    print(f"top_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"sine: {error}")
