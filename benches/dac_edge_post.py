#!/usr/bin/env python3
"""DAC1's and DAC2's charge at a bit change, from the dac_edge bench's record."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import RecordError
from analysis.dac_edge import edge_fractions, figure_lines


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        raise RecordError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    print("\n".join(figure_lines(edge_fractions(run_dir, float(vdd)))))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"dac_edge_post: {error}")
