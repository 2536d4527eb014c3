import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from analysis.bitstream import RecordError
from scripts.cmp_release import release_figures

PERIOD = 195.3125e-9
VDD = 1.8


def make_record(first_clock=12e-6, wrong_at=None, stuck_qb=False):
    """pd falls at 1 us, q rises 5 ns later, and the comparator is clocked from `first_clock`.

    v2 alternates in sign half-way through every clock, and q follows it 6 ns after each clock edge.
    """
    time = np.arange(0, 30e-6, 0.5e-9)
    pd = np.where(time < 1e-6, VDD, 0.0)
    phase = (time - first_clock) % PERIOD
    clk_cmp = np.where((time >= first_clock) & (phase < PERIOD / 2), VDD, 0.0)
    count = np.floor((time - first_clock + PERIOD / 2) / PERIOD).astype(int)
    v2 = np.where(count % 2 == 0, 0.02, -0.02)
    decided = np.floor((time - first_clock - 6e-9) / PERIOD).astype(int)
    bit = np.where(decided % 2 == 0, 1.0, 0.0)
    if wrong_at is not None:
        bit[decided == wrong_at] = 1.0 - bit[decided == wrong_at]
    q = np.where(time < 1.005e-6, 0.0, np.where(time < first_clock + 6e-9, VDD, VDD * bit))
    qb = np.where(time < 1.005e-6, 0.0, VDD - q)
    if stuck_qb:
        qb = np.where(time > first_clock + 20 * PERIOD, 0.0, qb)
    return {"time": time, "pd": pd, "clk_cmp": clk_cmp, "q": q, "qb": qb, "v2p": v2 / 2, "v2n": -v2 / 2}


def test_a_clean_release_has_no_faults():
    figures = release_figures(make_record(), VDD, 64)
    assert figures["park_mv"] == 0
    assert abs(figures["first_clock_us"] - 12) < 1e-3
    assert figures["release_q"] == 1
    assert figures["waiting_faults"] == 0
    assert figures["waiting_edges"] == 0
    assert figures["level_faults"] == 0
    assert figures["judged"] == 64
    assert figures["wrong_decisions"] == 0
    assert figures["largest_wrong_mv"] == 0


def test_a_wrong_decision_and_a_stuck_output_are_counted():
    figures = release_figures(make_record(wrong_at=3), VDD, 64)
    assert figures["wrong_decisions"] == 1
    assert abs(figures["largest_wrong_mv"] - 20) < 1e-6
    assert release_figures(make_record(stuck_qb=True), VDD, 64)["level_faults"] > 0


def test_too_few_clocks_fail():
    with pytest.raises(RecordError):
        release_figures(make_record(first_clock=29e-6), VDD, 64)


def test_the_script_fails_on_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "cmp_release.py"),
                             str(tmp_path / "none.txt"), "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cmp_release:" in result.stderr
