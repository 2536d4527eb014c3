import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from analysis.bitstream import RecordError
from cpu_top import SEQ_OUTPUTS, replay_subcircuit


def test_replay_puts_each_edge_at_its_crossing():
    time = np.array([0.0, 1e-6, 1.001e-6, 2e-6, 2.002e-6, 3e-6])
    rising_then_falling = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    record = {"time": time, **{name: rising_then_falling for name in SEQ_OUTPUTS}}
    record["pdb"] = 1.8 - rising_then_falling
    text = replay_subcircuit(record, 1.8)
    pd = next(line for line in text.split("\n") if line.startswith("Vpd "))
    values = [float(word) for word in pd.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert times[1] == pytest.approx(1.0005e-6 - 0.05e-9)
    assert times[4] == pytest.approx(2.001e-6 + 0.05e-9)
    pdb = next(line for line in text.split("\n") if line.startswith("Vpdb "))
    assert pdb.split("PWL(")[1].split()[1] == "1.8"
    assert "Rrst rst_src rst_int 200" in text


def test_replay_rejects_an_edge_at_time_zero():
    time = np.array([0.0, 1e-12, 1e-6])
    wave = np.array([0.0, 1.8, 1.8])
    with pytest.raises(RecordError):
        replay_subcircuit({"time": time, **{name: wave for name in SEQ_OUTPUTS}}, 1.8)
