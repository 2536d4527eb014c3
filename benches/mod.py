#!/usr/bin/env python3
"""Whole modulator on transistors at -0.4, 0 and +0.4 V, and the real-number model beside it."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, RecordError, average,
                                dc_error_pct, density, drive_errors, mid_error_pct, read_wrdata, valid_bits)
from analysis.model_run import NOISE_AMPLITUDES, block_runs, environment, finish_ngspice, run_model, write_parameters

INPUTS_V = (-0.4, 0.0, 0.4)
ENABLE = 1e-6
# ready is due 92 clocks after en, then 256 bits are averaged
STOP = ENABLE + 360 * PERIOD

DECK = """baudwake modulator at vin = {vin} V
.include {header}
.include {netlist}
.param vin={vin} t_period={period} t_clk={first_edge_start} t_en={enable} vdd_en={{vdd}}
Vdd vdd 0 {{vdd}}
.include {root}/blocks/int2.spice
.include {root}/blocks/baudwake.spice
.include {root}/benches/driver.spice
.include {root}/benches/edge_steps.spice
.include {root}/benches/start_steps.spice
Xdut vdd 0 inp inn vcm clk en dout ready baudwake
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
save v(en) v(ready) v(dout) vdd#branch v(xdut.q)
tran 10n {stop}
wrdata top.txt v(en) v(ready) v(dout) vdd#branch v(xdut.q)
.endc
.end
"""


def run_name(vin):
    return "vin_" + f"{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p")


def start(env, vin):
    folder = os.path.join(env["SIGNOFF_DIR"], run_name(vin))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK.format(vin=vin, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                 root=os.getcwd(), period=PERIOD, first_edge_start=FIRST_EDGE - 0.5e-9,
                                 enable=ENABLE, stop=STOP))
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, process, log


def measure(folder, vdd):
    record = read_wrdata(os.path.join(folder, "top.txt"), ["en", "ready", "dout", "idd", "q"])
    if record["time"][-1] < 0.999 * STOP:
        raise RecordError(f"{folder}: transient stopped at {record['time'][-1]:.4g} s")
    ready_time, bits = valid_bits(record, vdd, FIRST_EDGE, PERIOD)

    # A bit that the DAC did not carry makes the density wrong by up to 1.5 % FS, so such a record fails.
    wrong = drive_errors(record, bits[:DENSITY_CLOCKS], vdd, FIRST_EDGE, PERIOD)
    if wrong.size:
        raise RecordError(f"{folder}: dout differs from the DAC drive q at bits {list(wrong)} after ready")
    window = (ready_time, ready_time + DENSITY_CLOCKS * PERIOD)
    supply = -average(record["time"], record["idd"], *window)
    return density(bits), supply


def model_densities(env):
    """The model at each input with this corner's block parameters, en and window as in the top runs.

    The transistor runs are transients and carry no device noise, so the model runs with its noise
    sources off.
    """
    folder = os.path.join(env["SIGNOFF_DIR"], "model")
    os.makedirs(folder, exist_ok=True)
    # one block run at a time, beside the three top runs
    params = block_runs(env, os.path.join(folder, "blocks"), limit=1)
    quiet = dict(params, **{name: 0.0 for name in NOISE_AMPLITUDES})
    params_path = os.path.join(folder, "params.txt")
    write_parameters(params_path, quiet, f"the block runs at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
                     "with the noise sources off")
    results = {}
    for vin in INPUTS_V:
        bits, figures = run_model(folder, params_path, run_name(vin), DENSITY_CLOCKS, vin=vin, t_en=ENABLE)
        results[vin] = (density(bits), figures["ready_clocks"])
    return results


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    runs = [(vin, *start(env, vin)) for vin in INPUTS_V]
    try:
        model = model_densities(env)
    except RecordError as error:
        model = error
    failed = []
    for vin, folder, process, log in runs:
        if finish_ngspice(process, log) != 0:
            failed.append(f"ngspice exited {process.returncode} at vin = {vin} V (see {folder}/run.log)")
    if isinstance(model, RecordError):
        failed.append(f"model: {model}")
    if failed:
        raise RecordError("; ".join(failed))

    results, supplies = [], []
    for vin, folder, _, _ in runs:
        value, supply = measure(folder, vdd)
        results.append((vin, value))
        supplies.append(supply)
        print(f"density_{run_name(vin)[4:]} = {value:.5f}")
    print(f"dc_err_pct = {dc_error_pct(results):.4f}")
    print(f"mid_err_pct = {mid_error_pct(results):.4f}")
    print(f"idd_ma = {1e3 * max(supplies):.4f}")

    # AGREEMENT WITH THE MODEL
    for vin, _ in results:
        print(f"model_density_{run_name(vin)[4:]} = {model[vin][0]:.5f}")
    print(f"model_ready_clocks = {max(clocks for _, clocks in model.values()):.0f}")
    print(f"agree_pct = {agreement_pct(results, model):.4f}")


def agreement_pct(results, model):
    """Worst 100*|D(model) - D(transistors)| over the inputs, in % of full scale."""
    missing = [vin for vin, _ in results if vin not in model]
    if missing or not results:
        raise RecordError(f"no model density at {missing or 'any input'}")
    return max(100.0 * abs(model[vin][0] - value) for vin, value in results)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"mod: {error}")
