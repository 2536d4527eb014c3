#!/usr/bin/env python3
"""Enable-to-ready time and settling error from the wake bench's record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import (CLOCK_PERIOD as PERIOD, DENSITY_CLOCKS, FIRST_EDGE, RecordError, crossing_time,
                                drive_errors, read_wrdata, settle_error_pct, valid_bits)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        raise RecordError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    record = read_wrdata(os.path.join(run_dir, "wake.txt"), ["en", "ready", "dout", "vcm", "q"])
    enable_time = crossing_time(record["time"], record["en"], vdd / 2)
    ready_time, bits = valid_bits(record, vdd, FIRST_EDGE, PERIOD)
    wrong = drive_errors(record, bits[:2 * DENSITY_CLOCKS], vdd, FIRST_EDGE, PERIOD)
    if wrong.size:
        raise RecordError(f"dout differs from the DAC drive q at bits {list(wrong)} after ready")
    print(f"ready_us = {1e6 * (ready_time - enable_time):.4f}")
    print(f"ready_clocks = {(ready_time - enable_time) / PERIOD:.2f}")
    print(f"settle_err_pct = {settle_error_pct(bits):.4f}")

    # The in-amp drives its output common mode from vcm, so vcm must have settled when ready rises.
    vcm_at_ready = float(np.interp(ready_time, record["time"], record["vcm"]))
    print(f"vcm_err_mv = {1e3 * abs(vcm_at_ready - vdd / 2):.3f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"wake_post: {error}")
