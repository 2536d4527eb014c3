#!/usr/bin/env python3
"""Whole modulator on transistors at -0.4, 0 and +0.4 V, and the real-number model beside it.

The top-level runs co-simulate the sequencer's flops (seq_cosim), so a short run of the whole cell
netlist gives the current of the cells that d_cosim replaces, which idd adds. signoff runs this
bench once a corner, because the locked rows on it read all three inputs together, so its ngspice
runs go one after another: one ngspice run a worker.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, RecordError, average,
                                dc_error_pct, density, drive_errors, mid_error_pct, read_wrdata, valid_bits,
                                valid_instants)
from analysis.cosim import model_card, report, run_ngspice
from analysis.model_run import NOISE_AMPLITUDES, block_runs, environment, run_model, write_parameters

INPUTS_V = (-0.4, 0.0, 0.4)
ENABLE = 1e-6
# ready is due 92 clocks after en, then 256 bits are averaged
STOP = ENABLE + 360 * PERIOD

DECK = """baudwake modulator at vin = {vin} V
.include {header}
.include {netlist}
{card}
.param vin={vin} t_period={period} t_clk={first_edge_start} t_en={enable} vdd_en={{vdd}}
Vdd vdd 0 {{vdd}}
.include {root}/blocks/int2.spice
.include {root}/build/baudwake_cosim.spice
.include {root}/benches/driver.spice
.include {root}/benches/edge_steps.spice
* The start-up steps of the cell decks guard the cell flops' clears as bias_ok rises; these flops
* run in Icarus, so the decks go without them.
Xdut vdd 0 inp inn vcm clk en dout ready baudwake_cosim
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
* An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit; the cell decks run at 7.
set xtrtol=7
save v(en) v(ready) v(dout) vdd#branch v(xdut.q)
tran 10n {stop}
wrdata top.txt v(en) v(ready) v(dout) vdd#branch v(xdut.q)
.endc
.end
"""


def run_name(vin):
    return "vin_" + f"{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p")


# THE CELLS' CURRENT
# The whole cell netlist of the sequencer (seq_split) alone, with the cells that d_cosim replaces on
# vdd_cells. en and bias_ok are high from the start, so ready rises 92 clocks after en; q then
# changes at every clock, a few ns after the edge as the comparator's retimed output does, which
# is every bit's change and so more than any input gives (0.62 of clocks at 0 V). dout and ready
# carry the bench's 20 fF; rst_int and the gates' enables hold still while converting.
CELL_CLOCKS = 32
CELL_STOP = ENABLE + (92 + CELL_CLOCKS + 4) * PERIOD

CELL_DECK = """baudwake sequencer cells' converting current
.include {header}
.include {netlist}
.param t_period={period} t_clk={first_edge_start} t_en={enable} vdd_en={{vdd}}
Vdd vdd 0 {{vdd}}
Vcells vdd_cells 0 {{vdd}}
Vclk clkd 0 PULSE(0 {{vdd}} {{t_clk}} 1n 1n {{t_period/2-1n}} {{t_period}})
Rclk clkd clk 50
Ven en 0 PWL(0 0 {{t_en}} 0 {{t_en+1n}} {{vdd}})
Vbias_ok bias_ok 0 {{vdd}}
Vq q 0 PULSE(0 {{vdd}} {{t_clk+3n}} 0.1n 0.1n {{t_period-0.1n}} {{2*t_period}})
* Steps of 0.4 ns over the first 1.2 ns of each clock edge, where the flops switch. The edge steps
* of the top-level decks from 4 to 12.4 ns serve the comparator, which this deck lacks; with them the
* run took 267 s of CPU at tt against 127 s, for the same 0.994 uA.
Vstep0 step0 0 PULSE(0 1 {{t_clk}} 0.4n 0.4n {{t_period/2-0.4n}} {{t_period}})
Rstep0 step0 0 1meg
Vstep1 step1 0 PULSE(0 1 {{t_clk+0.8n}} 0.4n 0.4n {{t_period/2-0.4n}} {{t_period}})
Rstep1 step1 0 1meg
Xseq vdd 0 vdd_cells clk en bias_ok q pd pdb rst_int clk_cmp dout ready seq_split
Cdout dout 0 20f
Cready ready 0 20f

.control
set num_threads=1
save v(ready) vcells#branch
tran 10n {stop}
wrdata cells.txt v(ready) vcells#branch
.endc
.end
"""


def run_top(env, vin, progress):
    folder = os.path.join(env["SIGNOFF_DIR"], run_name(vin))
    os.makedirs(folder, exist_ok=True)
    text = DECK.format(vin=vin, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       card=model_card(folder), root=os.getcwd(), period=PERIOD,
                       first_edge_start=FIRST_EDGE - 0.5e-9, enable=ENABLE, stop=STOP)
    run_ngspice(folder, text, f"mod: {run_name(vin)}", progress=progress)
    return folder


def cell_current(env, vdd, progress):
    """Mean current of the co-simulated cells over CELL_CLOCKS clocks from the second clock after ready."""
    folder = os.path.join(env["SIGNOFF_DIR"], "cells")
    text = CELL_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=os.getcwd(),
                            period=PERIOD, first_edge_start=FIRST_EDGE - 0.5e-9, enable=ENABLE, stop=CELL_STOP)
    run_ngspice(folder, text, "mod: cells", progress=progress)
    record = read_wrdata(os.path.join(folder, "cells.txt"), ["ready", "icells"])
    _, instants = valid_instants(record, vdd, FIRST_EDGE, PERIOD, 2e-9)
    if len(instants) < CELL_CLOCKS + 2:
        raise RecordError(f"{folder}: {len(instants)} clocks after ready, {CELL_CLOCKS + 2} needed")
    start = instants[1] + 2e-9
    return -average(record["time"], record["icells"], start, start + CELL_CLOCKS * PERIOD)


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
    # One block run at a time: one ngspice run a worker. The DACs' edge run is left out, since the
    # model bench carries it and its rows guard it. A DC density moves only with the edge charge's
    # even part, which the mended comparator holds under 0.0003 % of a clock at every corner (run E
    # in runs/dac_edge.md), 40 times under the 256-clock window's step.
    params = block_runs(env, os.path.join(folder, "blocks"), limit=1, edge=False)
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
    progress = os.path.join(env["SIGNOFF_DIR"], "progress.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    report(progress, f"mod: {corner}: three top-level runs, the cells' run and the model, one at a time")
    # The longest runs first, so a failure of the judged transients shows soonest.
    folders = [(vin, run_top(env, vin, progress)) for vin in INPUTS_V]
    cells = cell_current(env, vdd, progress)
    report(progress, "mod: model")
    model = model_densities(env)

    results, supplies = [], []
    for vin, folder in folders:
        value, supply = measure(folder, vdd)
        results.append((vin, value))
        supplies.append(supply)
        print(f"density_{run_name(vin)[4:]} = {value:.5f}")
    print(f"dc_err_pct = {dc_error_pct(results):.4f}")
    print(f"mid_err_pct = {mid_error_pct(results):.4f}")
    # The top-level runs' supply lacks the co-simulated cells; their current from the cell run is added.
    print(f"idd_top_ma = {1e3 * max(supplies):.4f}")
    print(f"idd_cells_ma = {1e3 * cells:.4f}")
    print(f"idd_ma = {1e3 * (max(supplies) + cells):.4f}")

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
