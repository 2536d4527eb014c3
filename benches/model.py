#!/usr/bin/env python3
"""SNDR of the real-number model on a -6 dBFS sine, with parameters from this corner's block runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import RecordError
from analysis.model_run import NOISE_AMPLITUDES, block_runs, environment, full_scale, run_model, write_parameters
from analysis.spectrum import analyse_bits, tone_frequency

CLOCKS = 65536
LEVEL_DBFS = -6.0
SEED = 1


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    # one block run at a time: one ngspice run a worker
    params = block_runs(env, limit=1)
    params_path = os.path.join(folder, "params.txt")
    write_parameters(params_path, params, f"the block runs at {corner} in {folder}/blocks")

    scale = full_scale(params)
    amplitude = scale * 10 ** (LEVEL_DBFS / 20)
    tone = tone_frequency(CLOCKS)
    bits, figures = run_model(folder, params_path, "sine", CLOCKS, seed=SEED, amplitude=amplitude, tone=tone)
    np.savetxt(os.path.join(folder, "bits.txt"), bits, fmt="%d")
    result = analyse_bits(bits, tone_hz=tone)

    # QUANTIZATION MARGIN
    # The same record with the noise sources off leaves quantization and the blocks' own limits.
    quiet = dict(params, **{name: 0.0 for name in NOISE_AMPLITUDES})
    quiet_path = os.path.join(folder, "params_quiet.txt")
    write_parameters(quiet_path, quiet, f"the block runs at {corner} with the noise sources off")
    quiet_bits, _ = run_model(folder, quiet_path, "quiet", CLOCKS, seed=SEED, amplitude=amplitude, tone=tone)
    quantization = analyse_bits(quiet_bits, tone_hz=tone)

    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sqnr_db = {quantization.sndr_db:.3f}")
    print(f"snr_db = {result.snr_db:.3f}")
    print(f"harmonic_dbc = {result.harmonic_dbc:.2f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"tone_hz = {result.tone_hz:.2f}")
    print(f"full_scale_v = {scale:.5f}")
    print(f"k2_ratio = {params['i2_q1'] * params['r2'] * params['c1'] / (params['i1_q1'] * 195.3125e-9):.4f}")
    for name, unit, factor in (("r1", "kohm", 1e-3), ("c1", "pf", 1e12), ("r2", "kohm", 1e-3), ("c2", "pf", 1e12),
                               ("i1_q1", "ua", 1e6), ("i2_q1", "ua", 1e6), ("ugf1", "mhz", 1e-6),
                               ("ugf2", "mhz", 1e-6), ("swing1", "v", 1), ("swing2", "v", 1),
                               ("t_cmp", "ns", 1e9), ("vos_cmp", "mv", 1e3), ("t_bias_ok", "us", 1e6),
                               ("t_ota", "us", 1e6), ("t_release", "us", 1e6), ("noise1_floor", "nv", 1e9),
                               ("noise1_flicker", "nv", 1e9), ("noise1_lorentz", "nv", 1e9),
                               ("noise1_corner", "hz", 1), ("noise2_floor", "nv", 1e9),
                               ("noise2_flicker", "nv", 1e9), ("noise2_lorentz", "nv", 1e9),
                               ("noise2_corner", "hz", 1), ("noise1_band", "uv", 1e6),
                               ("noise1_fit_band", "uv", 1e6), ("noise2_band", "uv", 1e6),
                               ("noise2_fit_band", "uv", 1e6)):
        print(f"{name}_{unit} = {factor * params[name]:.5g}")
    print(f"dac1_step_pct = {100 * params['dac1_step']:.4f}")
    for dac in ("dac1", "dac2"):
        print(f"{dac}_edge_pct = {100 * abs(params[f'{dac}_edge_change']):.5f}")
        print(f"{dac}_edge_change_pct = {100 * params[f'{dac}_edge_change']:.5f}")
        print(f"{dac}_edge_change_error_pct = {100 * params[f'{dac}_edge_change_error']:.5f}")
        for kind in ("rise", "fall"):
            print(f"{dac}_edge_{kind}_pct = {100 * params[f'{dac}_edge_{kind}']:.5f}")
    print(f"gain1_db = {20 * np.log10(params['gain1']):.2f}")
    print(f"gain2_db = {20 * np.log10(params['gain2']):.2f}")
    print(f"noise1_fit_pct = {100 * params['noise1_fit_error']:.2f}")
    print(f"noise2_fit_pct = {100 * params['noise2_fit_error']:.2f}")
    print(f"v1_peak_v = {figures['v1_peak']:.4f}")
    print(f"v2_peak_v = {figures['v2_peak']:.4f}")
    print(f"ready_clocks = {figures['ready_clocks']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"model: {error}")
