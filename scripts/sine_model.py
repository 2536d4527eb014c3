#!/usr/bin/env python3
"""The model on a finished sine run's input and parameters, with each DAC's edge charge set by hand.

It answers whether a measured edge charge accounts for a gap between the transistor sine run and the
model: the parameters are the run's own (noise off, or on with --noise), the input, length, seed and
spectrum are those of scripts/sine.py, and only the four edge terms change.
"""

import argparse
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from analysis.bitstream import RecordError
from analysis.model_run import full_scale, read_parameters, run_model
from analysis.spectrum import analyse_bits, tone_frequency
from sine import CLOCKS, LEVEL_DBFS, SEED, print_result

EDGE_NAMES = ("dac1_edge_rise", "dac1_edge_fall", "dac2_edge_rise", "dac2_edge_fall")



def with_edges(lines, edges, note):
    """The parameter file's lines with the edge terms replaced or added."""
    kept = [line for line in lines if not line.strip() or line.startswith("#") or line.split()[0] not in edges]
    return kept + [f"# {note}"] + [f"{name} {value:.9g}" for name, value in edges.items()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a finished sine run's folder (the one holding model/)")
    parser.add_argument("name", help="name of this model run, used for its files in RUN_DIR/model")
    parser.add_argument("--edges", nargs=4, type=float, required=True, metavar=("DAC1_RISE", "DAC1_FALL", "DAC2_RISE", "DAC2_FALL"),
                        help="charge at a rising and a falling change of q, percent of a full-scale clock's charge")
    parser.add_argument("--noise", action="store_true", help="the parameters with their noise sources on")
    args = parser.parse_args()

    if not args.name.isidentifier():
        raise RecordError(f"the run name must be a plain identifier, not {args.name!r}")
    source = os.path.join(args.run_dir, "model", "params_model.txt" if args.noise else "params_model_quiet.txt")
    params = read_parameters(source)
    with open(source) as handle:
        lines = handle.read().splitlines()
    edges = {name: value / 100 for name, value in zip(EDGE_NAMES, args.edges)}
    for name, value in edges.items():
        if abs(value) > 0.5:
            raise RecordError(f"{name} of {100 * value:g} % is beyond half a full-scale clock")
    # a folder of its own, so the model is compiled from this tree and not reused from the run's
    folder = os.path.join(args.run_dir, "model", args.name)
    if os.path.exists(folder):
        raise RecordError(f"{folder} exists; choose another run name")
    os.makedirs(folder)
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(with_edges(lines, edges, f"edge terms set by scripts/sine_model.py from {source}")) + "\n")

    amplitude = full_scale(params) * 10 ** (LEVEL_DBFS / 20)
    tone = tone_frequency(CLOCKS)
    bits, _ = run_model(folder, path, args.name, CLOCKS, seed=SEED, amplitude=amplitude, tone=tone)
    print(f"amplitude_v = {amplitude:.5f}")
    print_result(args.name, analyse_bits(bits, tone_hz=tone))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"sine_model: {error}")
