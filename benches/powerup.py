#!/usr/bin/env python3
"""Whole modulator powered up with en tied to the supply, converting +0.4 V."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, RecordError, crossing_time,
                                density, drive_errors, read_wrdata, settle_error_pct, valid_bits)
from analysis.cosim import model_card, run_ngspice

VIN = 0.4
RAMP = 10e-6  # vdd from 0 to its corner value
# ready is due about 78 clocks after bias_ok, near the end of the ramp, then 512 bits are judged
STOP = RAMP + (80 + 2 * DENSITY_CLOCKS + 40) * PERIOD
NAMES = ["vdd", "en", "ready", "dout", "q", "bias_ok", "rst", "filter_on"]

# The en and clock drivers of benches/driver.spice, with en tied to vdd through the same 50 Ohm and
# the clock clipped to the supply, as a clock from the same rail would be.
DECK = """baudwake power-up with en tied high at vin = {vin} V
.include {header}
.include {netlist}
{card}
.param vin={vin} t_period={period} t_clk={first_edge_start}
Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})
.include {root}/blocks/int2.spice
.include {root}/build/baudwake_cosim.spice
.include {root}/benches/edge_steps.spice
Xdut vdd 0 inp inn vcm clk en dout ready baudwake_cosim
Cdout dout 0 20f
Cready ready 0 20f

* DRIVERS
Cvcm vcm 0 10p
Vvin vind 0 {{vin}}
Bdrvp drvp 0 V = v(vcm) + v(vind)/2
Bdrvn drvn 0 V = v(vcm) - v(vind)/2
Rsrcp drvp inp 200
Rsrcn drvn inn 200
Vclk clks 0 PULSE(0 {{vdd}} {{t_clk}} 1n 1n {{t_period/2-1n}} {{t_period}})
Bclk clkd 0 V = min(v(clks), v(vdd))
Rclk clkd clk 50
Ren vdd en 50

.control
set num_threads=1
* An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit; the cell decks run at 7.
set xtrtol=7
save v(vdd) v(en) v(ready) v(dout) v(xdut.q) v(xdut.bias_ok) v(xdut.rst) v(xdut.xint1.xdac_filter_on)
tran 10n {stop}
wrdata top.txt v(vdd) v(en) v(ready) v(dout) v(xdut.q) v(xdut.bias_ok) v(xdut.rst) v(xdut.xint1.xdac_filter_on)
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""


def edges_between(start, stop):
    """Rising clock edges in (start, stop]."""
    first = int(np.ceil((start - FIRST_EDGE) / PERIOD))
    edges = FIRST_EDGE + PERIOD * np.arange(max(first, 0), int((stop - FIRST_EDGE) / PERIOD) + 1)
    return edges[(edges > start) & (edges <= stop)]


def measure(folder, vdd):
    record = read_wrdata(os.path.join(folder, "top.txt"), NAMES)
    time = record["time"]
    if time[-1] < 0.999 * STOP:
        raise RecordError(f"{folder}: transient stopped at {time[-1]:.4g} s")
    half = vdd / 2

    # READY AND RELEASE AGAINST BIAS_OK
    ready_time, bits = valid_bits(record, vdd, FIRST_EDGE, PERIOD)
    before = time <= ready_time
    low = before & (record["bias_ok"] < 0.5 * record["vdd"])
    if not low.any():
        raise RecordError("bias_ok was never low before ready")
    last_low = float(time[np.nonzero(low)[0][-1]])
    bias_time = crossing_time(time, record["bias_ok"], half, after=last_low - 1e-9)
    release_time = crossing_time(time, record["rst"], half, after=bias_time, rising=False)
    if release_time > ready_time:
        raise RecordError("the integrators were released after ready")

    # DAC1'S BYPASS
    # filter_on rises when the bypass timer runs out.
    bypass_time = crossing_time(time, record["filter_on"], half, after=bias_time)

    # BITS
    count = 2 * DENSITY_CLOCKS
    if len(bits) < count:
        raise RecordError(f"{len(bits)} bits after ready, {count} needed")
    wrong = drive_errors(record, bits[:count], vdd, FIRST_EDGE, PERIOD)
    if wrong.size:
        raise RecordError(f"dout differs from the DAC drive q at bits {list(wrong)} after ready")

    print(f"powerup_vdd_at_bias_ok_v = {np.interp(bias_time, time, record['vdd']):.4f}")
    print(f"powerup_bias_ok_us = {1e6 * bias_time:.4f}")
    print(f"powerup_release_clocks = {len(edges_between(bias_time, release_time))}")
    print(f"powerup_ready_clocks = {len(edges_between(bias_time, ready_time))}")
    print(f"powerup_ready_us = {1e6 * ready_time:.4f}")
    print(f"powerup_bypass_before_ready_us = {1e6 * (ready_time - bypass_time):.4f}")
    print(f"powerup_first_density = {density(bits[:DENSITY_CLOCKS]):.5f}")
    print(f"powerup_settled_density = {density(bits[DENSITY_CLOCKS:count]):.5f}")
    print(f"powerup_settle_err_pct = {settle_error_pct(bits[:count]):.4f}")


def main():
    env = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(name):
            raise RecordError(f"{name} is not set")
    folder = os.path.join(env["SIGNOFF_DIR"], "powerup")
    os.makedirs(folder, exist_ok=True)
    text = DECK.format(vin=VIN, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       card=model_card(folder), root=os.getcwd(), period=PERIOD,
                       first_edge_start=FIRST_EDGE - 0.5e-9, ramp=RAMP, stop=STOP)
    cpu = run_ngspice(folder, text, "powerup")
    measure(folder, float(env["SIGNOFF_VDD"]))
    print(f"ngspice_user_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"powerup: {error}")
