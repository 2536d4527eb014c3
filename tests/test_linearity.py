import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from linearity import LEVELS_V, analyse, harmonics_dbc, inl_pct


def test_harmonics_of_a_known_cubic():
    # x + 0.004 x^3 at x = 0.5: HD3 = 0.004*0.125/4 over 0.5 + 0.75*0.004*0.125
    _, third = harmonics_dbc(np.array([0.0, 1.0, 0.0, 0.004]), 0.5)
    assert third == pytest.approx(20 * math.log10(0.000125 / 0.500375), abs=1e-9)
    second, _ = harmonics_dbc(np.array([0.0, 1.0, -0.002, 0.0]), 0.5)
    assert second == pytest.approx(20 * math.log10(0.00025 / 0.5), abs=1e-9)


def test_analysis_recovers_a_planted_cubic_and_its_sign():
    x = np.array(LEVELS_V) / 0.8
    densities = 0.995 * x - 0.002 * x ** 3 + 0.0003
    figures = analyse([(vin, value, 0.0, None) for vin, value in zip(LEVELS_V, densities)])
    assert figures["cubic"][3] == pytest.approx(-0.002, abs=1e-9)
    assert figures["cubic"][1] == pytest.approx(0.995, abs=1e-9)
    assert np.max(np.abs(figures["inl"])) > 0.01
    assert list(inl_pct(LEVELS_V, 0.5 * x)) == pytest.approx([0.0] * 9, abs=1e-12)
    assert figures["floor_dbc"] < -90


def test_report_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "linearity.py"), "--report", str(tmp_path),
                             str(tmp_path / "out.md"), "test"], capture_output=True, text=True)
    assert result.returncode != 0 and "linearity:" in result.stderr
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("value", ["0", "10", "three", "-1"])
def test_a_bad_run_count_is_refused_before_any_run(tmp_path, value):
    env = dict(os.environ, LINEARITY_RUNS=value, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "linearity.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "LINEARITY_RUNS" in result.stderr
    assert list(tmp_path.iterdir()) == []
