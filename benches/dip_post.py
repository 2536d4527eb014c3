#!/usr/bin/env python3
"""Ready and bit density around a supply dip with en high, from the dip bench's record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, RecordError, crossing_time,
                                density, read_wrdata, sample_logic)

NAMES = ["vdd", "en", "ready", "dout", "vcm", "q", "bias_ok", "rst", "iref", "ng", "psp", "psn"]
DIP_START = 70e-6  # vdd starts to fall
DIP_END = 77e-6  # vdd is back
GUARD = 2e-9
HELD = 10e-6  # DAC1 is read over this long before the dip and at the end of the record


def edges_between(start, stop):
    """Rising clock edges in (start, stop]."""
    first = int(np.ceil((start - FIRST_EDGE) / PERIOD))
    edges = FIRST_EDGE + PERIOD * np.arange(max(first, 0), int((stop - FIRST_EDGE) / PERIOD) + 1)
    return edges[(edges > start) & (edges <= stop)]


def judged_bits(record, vdd, ready_time, count):
    """dout and the DAC drive q for `count` bits from the first rising edge after ready."""
    edges = edges_between(ready_time, record["time"][-1])[:count]
    if len(edges) < count:
        raise RecordError(f"only {len(edges)} clocks after ready at {ready_time * 1e6:.3f} us, {count} needed")
    bits = sample_logic(record["time"], record["dout"], edges - GUARD, vdd)
    drive = sample_logic(record["time"], record["q"], edges - PERIOD / 2, vdd)
    wrong = np.nonzero(bits != drive)[0]
    if wrong.size:
        raise RecordError(f"dout differs from the DAC drive q at bits {list(wrong)} after {ready_time * 1e6:.3f} us")
    ready = sample_logic(record["time"], record["ready"], edges - GUARD, vdd)
    if not ready.all():
        raise RecordError(f"ready fell within the {count} judged bits after {ready_time * 1e6:.3f} us")
    return bits


def window_mean(record, name, start, stop):
    inside = (record["time"] >= start) & (record["time"] <= stop)
    if inside.sum() < 10:
        raise RecordError(f"fewer than 10 points of {name} from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    return float(np.mean(record[name][inside]))


def dac1_reading(record, start, stop):
    """DAC1's current as the drop across both half sources' degeneration, iref and ng, in a window."""
    drop = sum(window_mean(record, "vdd", start, stop) - window_mean(record, name, start, stop)
               for name in ("psp", "psn"))
    if drop <= 0:
        raise RecordError(f"no drop across DAC1's half sources from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    return drop, window_mean(record, "iref", start, stop), window_mean(record, "ng", start, stop)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        raise RecordError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    path = os.path.join(run_dir, "dip.txt")
    record = read_wrdata(path, NAMES)
    time = record["time"]
    half = vdd / 2

    # NORMAL WAKE
    enable = crossing_time(time, record["en"], half)
    ready_first = crossing_time(time, record["ready"], half, after=enable)
    if ready_first >= DIP_START:
        raise RecordError("ready did not rise before the dip")
    settled = density(judged_bits(record, vdd, ready_first, DENSITY_CLOCKS))

    # LOSS
    # ready is judged against the momentary supply during the dip.
    inside = (time >= DIP_START) & (time <= DIP_END + 2e-6)
    low = inside & (record["ready"] < 0.5 * record["vdd"])
    if not low.any():
        raise RecordError("ready stayed high through the dip")
    ready_fall = float(time[np.argmax(low)])
    bias_low = inside & (record["bias_ok"] < 0.5 * record["vdd"])
    if not bias_low.any():
        raise RecordError("bias_ok stayed high through the dip")

    # RETURN
    bias_back = crossing_time(time, record["bias_ok"], half, after=float(time[np.argmax(bias_low)]))
    ready_back = crossing_time(time, record["ready"], half, after=ready_fall)
    if ready_back < DIP_END:
        raise RecordError(f"ready rose at {ready_back * 1e6:.3f} us, before the supply was back")
    again = density(judged_bits(record, vdd, ready_back, DENSITY_CLOCKS))
    clocks_from_bias = len(edges_between(bias_back, ready_back))
    clocks_from_en = len(edges_between(enable, ready_first))

    # DAC1 AFTER THE DIP
    # Its bypass has reopened long before the end of the record, so the end reads the held gate.
    end = float(time[-1])
    if end - HELD < bias_back + 15e-6:
        raise RecordError(f"the record ends {1e6 * (end - bias_back):.1f} us after bias_ok returned, too soon for DAC1")
    drop_before, iref_before, ng_before = dac1_reading(record, DIP_START - HELD, DIP_START)
    drop_after, iref_after, ng_after = dac1_reading(record, end - HELD, end)

    print(f"ready_clocks = {clocks_from_en}")
    print(f"settled_density = {settled:.5f}")
    print(f"dip_ready_fall_us = {1e6 * (ready_fall - DIP_START):.4f}")
    print(f"dip_bias_ok_us = {1e6 * (bias_back - DIP_END):.4f}")
    print(f"dip_ready_us = {1e6 * (ready_back - DIP_END):.4f}")
    print(f"dip_ready_clocks = {clocks_from_bias}")
    print(f"dip_density = {again:.5f}")
    print(f"dip_settle_err_pct = {100.0 * abs(again - settled):.4f}")
    print(f"dip_dac1_err_pct = {100.0 * abs(drop_after / drop_before - 1):.4f}")
    print(f"dip_iref_shift_mv = {1e3 * (iref_after - iref_before):.3f}")
    print(f"dip_ng_shift_mv = {1e3 * (ng_after - ng_before):.3f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"dip_post: {error}")
