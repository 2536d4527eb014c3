import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from analysis.bitstream import RecordError
from analysis.model_run import write_parameters
from analysis.model_run import read_parameters
from sine_model import with_edges
from test_model_run import IDEAL

SCRIPT = os.path.join(ROOT, "scripts", "sine_model.py")


def test_edge_terms_are_replaced_or_added():
    lines = ["# header", "r1 100000", "dac1_edge_rise 0.5", ""]
    out = with_edges(lines, {"dac1_edge_rise": 0.001, "dac2_edge_fall": -0.002}, "set here")
    assert "dac1_edge_rise 0.5" not in out
    assert out[-2:] == ["dac1_edge_rise 0.001", "dac2_edge_fall -0.002"]
    assert "r1 100000" in out and "# set here" in out


def test_a_garbled_parameter_line_is_refused(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# header\nr1 100000\nc1 8e-12 extra\n")
    with pytest.raises(RecordError, match="params.txt:3"):
        read_parameters(str(path))


def run(tmp_path, name, edges):
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path), name, "--edges", *edges],
                          capture_output=True, text=True, cwd=ROOT)


def test_an_even_edge_charge_costs_sndr_and_raises_hd2(tmp_path):
    os.makedirs(tmp_path / "model")
    write_parameters(str(tmp_path / "model" / "params_model_quiet.txt"), IDEAL, "test")
    figures = {}
    for name, edges in (("plain", ["0", "0", "0", "0"]), ("even", ["0.05", "0.05", "0", "0"])):
        result = run(tmp_path, name, edges)
        assert result.returncode == 0, result.stderr
        figures[name] = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["even"]["even_sndr_db"]) < float(figures["plain"]["plain_sndr_db"]) - 3
    assert float(figures["even"]["even_hd2_dbc"]) > float(figures["plain"]["plain_hd2_dbc"]) + 6


def test_a_missing_run_and_a_reused_name_are_refused(tmp_path):
    result = run(tmp_path, "plain", ["0", "0", "0", "0"])
    assert result.returncode != 0 and "cannot read" in result.stderr
    os.makedirs(tmp_path / "model")
    write_parameters(str(tmp_path / "model" / "params_model_quiet.txt"), IDEAL, "test")
    os.makedirs(tmp_path / "model" / "plain")
    result = run(tmp_path, "plain", ["0", "0", "0", "0"])
    assert result.returncode != 0 and "exists" in result.stderr
