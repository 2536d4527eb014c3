import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from analysis.bitstream import density

PERIOD = 195.3125e-9
FIRST_EDGE = 20.5e-9
VDD = 1.62


def step(time, points):
    """A waveform that holds each (start, level) from its start time on."""
    wave = np.zeros_like(time)
    for start, level in points:
        wave[time >= start] = level
    return wave


def write_record(folder, ready_through_dip=False):
    time = np.arange(0, 147e-6, 2e-9)
    vdd = np.interp(time, [0, 70e-6, 71e-6, 76e-6, 77e-6, 147e-6], [VDD, VDD, 0.6, 0.6, VDD, VDD])
    en = step(time, [(1e-6, VDD)])
    ready_points = [(19e-6, VDD)] if ready_through_dip else [(19e-6, VDD), (70.3e-6, 0), (95e-6, VDD)]
    ready = step(time, ready_points)
    bias_ok = step(time, [(2e-6, VDD), (70.5e-6, 0), (77.6e-6, VDD)])

    # Bits change 10 ns after each rising edge: three ones in four before the dip, all ones after.
    index = np.floor((time - FIRST_EDGE - 10e-9) / PERIOD).astype(int)
    bits = np.where(time < 80e-6, (index % 4 != 0).astype(float), 1.0)
    q = VDD * bits
    vcm = vdd / 2
    iref = np.full_like(time, 0.75)
    ng = np.where(time < 100e-6, 0.75, 0.7503)
    psp = vdd - np.where(time < 100e-6, 0.2, 0.201)
    columns = [vdd, en, ready, q, vcm, q, bias_ok, step(time, []), iref, ng, psp, psp]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(os.path.join(folder, "dip.txt"), table)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dip_post.py")], env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def test_known_record(tmp_path):
    write_record(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    settled = density(np.array([0, 1, 1, 1] * 64))
    assert abs(found["dip_ready_us"] - 18.0) < 0.01
    assert abs(found["dip_bias_ok_us"] - 0.6) < 0.01
    assert abs(found["dip_ready_fall_us"] - 0.3) < 0.01
    assert abs(found["dip_settle_err_pct"] - 100 * (1 - settled)) < 1.0
    assert found["dip_ready_clocks"] == round((95e-6 - 77.6e-6) / PERIOD)
    assert abs(found["dip_dac1_err_pct"] - 0.5) < 1e-3
    assert abs(found["dip_ng_shift_mv"] - 0.3) < 1e-3


def test_ready_held_through_the_dip_fails(tmp_path):
    write_record(tmp_path, ready_through_dip=True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ready stayed high" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
