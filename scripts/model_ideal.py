#!/usr/bin/env python3
"""Hold the real-number model with ideal parameters against the difference-equation loop."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis.bitstream import CLOCK_PERIOD, DENSITY_CLOCKS, FULL_SCALE_V, RecordError, density
from analysis.ideal_loop import K2, step, window_density
from analysis.model_run import run_model, write_parameters, MODEL_NAMES
from analysis.spectrum import analyse_bits, tone_frequency

FOLDER = "build/model_ideal"
CLOCKS = 65536
DC_INPUTS_V = (-0.4, 0.0, 0.4)

# Ideal loop: OTAs of 1e12 gain and 1 THz crossover, no delay, no noise, k2/k1 = 1.5.
R1, C1, I1 = 100e3, 8e-12, 4e-6
R2, C2 = 200e3, 1.5e-12
I2 = K2 * I1 * CLOCK_PERIOD / (R2 * C1)
IDEAL = {
    "r1": R1, "c1": C1, "r2": R2, "c2": C2, "i1_q1": I1, "i1_q0": I1, "i2_q1": I2, "i2_q0": I2,
    "gain1": 1e12, "gain2": 1e12, "ugf1": 1e12, "ugf2": 1e12, "swing1": 100.0, "swing2": 100.0,
    "t_cmp": 0.0, "vos_cmp": 0.0, "t_bias_ok": 1e-6, "t_ota": 2e-6, "t_release": 3e-6, "dac1_step": 0.0, "dac1_tau": 1e3,
    "noise1_floor": 0.0, "noise1_flicker": 0.0, "noise1_lorentz": 0.0, "noise1_corner": 10.0,
    "noise2_floor": 0.0, "noise2_flicker": 0.0, "noise2_lorentz": 0.0, "noise2_corner": 10.0,
}


def sine_loop(count, amplitude, tone, start, skip):
    """Bits of the difference-equation loop on a sine (full-scale units) with each clock's mean input held.

    The integrators are released one clock before the first decision at `start` (s) with the DAC low,
    as in the model, and the first `skip` decisions are dropped.
    """
    omega = 2 * math.pi * tone * CLOCK_PERIOD
    phase = 2 * math.pi * tone * (start - CLOCK_PERIOD)

    def level(index):
        return amplitude * (math.cos(phase + omega * index) - math.cos(phase + omega * (index + 1))) / omega

    first, second = step(0.0, 0.0, level(0), -1.0, K2)
    bits = np.empty(skip + count, dtype=int)
    for index in range(skip + count):
        bit = 1 if second >= 0.0 else 0
        bits[index] = bit
        first, second = step(first, second, level(index + 1), 2.0 * bit - 1.0, K2)
    return bits[skip:]


def main():
    os.makedirs(FOLDER, exist_ok=True)
    params_path = os.path.join(FOLDER, "params.txt")
    write_parameters(params_path, IDEAL, "the ideal loop of scripts/model_ideal.py")
    assert set(IDEAL) == set(MODEL_NAMES)
    print(f"k2_ratio = {I2 * R2 * C1 / (I1 * CLOCK_PERIOD):.6f}")

    # DC DENSITIES IN THE TRANSISTOR WINDOW
    worst = 0.0
    for vin in DC_INPUTS_V:
        name = f"dc_{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p")
        bits, figures = run_model(FOLDER, params_path, name, DENSITY_CLOCKS, vin=vin)
        skip = int(figures["decisions_before_ready"]) - 1
        model = density(bits)
        ideal = window_density(vin / FULL_SCALE_V, skip, first_bit=0, settle=1)
        worst = max(worst, 100 * abs(model - ideal))
        print(f"density_{name[3:]} = {model:.5f}")
        print(f"ideal_{name[3:]} = {ideal:.5f}")
    print(f"skip_clocks = {skip}")
    print(f"dc_gap_pct = {worst:.4f}")

    # SQNR AT -6 DBFS
    tone = tone_frequency(CLOCKS)
    amplitude = 0.5 * FULL_SCALE_V
    bits, figures = run_model(FOLDER, params_path, "sine", CLOCKS, amplitude=amplitude, tone=tone)
    reference = sine_loop(CLOCKS, 0.5, tone, 1e-9 * figures["first_decision_ns"],
                          int(figures["decisions_before_ready"]) - 1)
    model = analyse_bits(bits, tone_hz=tone)
    loop = analyse_bits(reference, tone_hz=tone)
    same = int(np.argmax(bits != reference)) if np.any(bits != reference) else CLOCKS
    print(f"same_bits = {same}")
    print(f"differing_bits = {int(np.sum(bits != reference))}")
    print(f"tone_hz = {tone:.3f}")
    print(f"model_sqnr_db = {model.sndr_db:.3f}")
    print(f"loop_sqnr_db = {loop.sndr_db:.3f}")
    print(f"model_harmonic_dbc = {model.harmonic_dbc:.2f}")
    print(f"loop_harmonic_dbc = {loop.harmonic_dbc:.2f}")
    print(f"sqnr_gap_db = {model.sndr_db - loop.sndr_db:.3f}")

    # The loop is chaotic, so one record's SQNR scatters with its start by a few tenths of a dB or
    # more. Both are run from several starts, the model with en one to five clocks later and the
    # loop from the same starts and ten more, and their means are compared.
    model_runs, loop_runs = [], []
    for shift in range(1, 6):
        bits, figures = run_model(FOLDER, params_path, f"sine_{shift}", CLOCKS, amplitude=amplitude, tone=tone,
                                  t_en=1e-6 + shift * CLOCK_PERIOD)
        model_runs.append(analyse_bits(bits, tone_hz=tone).sndr_db)
    for shift in range(0, 16):
        reference = sine_loop(CLOCKS, 0.5, tone, 1e-9 * figures["first_decision_ns"] + (shift - 5) * CLOCK_PERIOD,
                              int(figures["decisions_before_ready"]) - 1)
        loop_runs.append(analyse_bits(reference, tone_hz=tone).sndr_db)
    print(f"model_sqnr_runs_db = {' '.join(f'{value:.2f}' for value in model_runs)}")
    print(f"loop_sqnr_runs_db = {' '.join(f'{value:.2f}' for value in loop_runs)}")
    print(f"model_sqnr_mean_db = {np.mean(model_runs):.3f}")
    print(f"loop_sqnr_mean_db = {np.mean(loop_runs):.3f}")
    print(f"loop_sqnr_sigma_db = {np.std(loop_runs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"model_ideal: {error}")
