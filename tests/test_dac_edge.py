import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from analysis.bitstream import RecordError
from analysis.dac_edge import (CLOCK_PERIOD, CLOCKS, FIRST_EDGE, edge_fractions, fit_edge, model_edges, pattern,
                               pattern_pwl, pwl_text)

VDD = 1.8
CURRENT = -8e-6  # differential DAC current for a 1
DELAY = 6e-9  # start of the q and DAC ramps after the clock edge
TAIL = 0.3


def synthetic_charges(bits, a, b, c, e, noise=0.0, seed=3):
    d = 2.0 * np.asarray(bits) - 1.0
    charges = np.empty_like(d)
    charges[0] = a + (b + c) * d[0]
    charges[1:] = a + b * d[1:] + c * d[:-1] + e * (d[1:] != d[:-1])
    return charges + noise * np.random.default_rng(seed).standard_normal(d.size)


def write_record(folder, edge_charge1=0.0, edge_charge2=0.0, bits=None, clocks=CLOCKS, lag=0.0):
    """A record whose q, qb and DACs switch over 0.2 ns from DELAY after each clock edge, and whose
    DACs add a 1 ns triangle of charge at each change, with the DACs `lag` behind q. The waveforms are
    piecewise linear with a time point at every corner, so the trapezoidal charge is exact.
    """
    bits = np.array(pattern(CLOCKS) if bits is None else bits)
    steps = np.array([0.0, 0.1e-9, 0.2e-9, 0.5e-9, 1e-9])
    corners = np.unique(np.concatenate([[0.0, CLOCK_PERIOD / 2], DELAY + steps, DELAY + lag + steps]))
    rows = []
    bits = np.concatenate([bits[:1], bits, bits[-1:]])
    for clock in range(clocks + 1):
        before = 2.0 * bits[clock] - 1.0
        now = 2.0 * bits[clock + 1] - 1.0
        change = float(now != before)
        for corner in corners:
            time = FIRST_EDGE + clock * CLOCK_PERIOD + corner
            ramp = np.clip((corner - DELAY) / 0.2e-9, 0.0, 1.0)
            dac_ramp = np.clip((corner - DELAY - lag) / 0.2e-9, 0.0, 1.0)
            level = before + (now - before) * dac_ramp
            q = VDD * (bits[clock] + (bits[clock + 1] - bits[clock]) * ramp)
            pulse = max(0.0, 1.0 - abs(corner - DELAY - lag - 0.5e-9) / 0.5e-9) / 0.5e-9 * change
            currents = [CURRENT * level + edge * pulse for edge in (edge_charge1, edge_charge2)]
            rows.append([time, q, VDD - q] + currents + [TAIL, TAIL])
    table = np.array(rows)
    columns = [table[:, 0]]
    for index in range(1, 7):
        columns += [table[:, 0], table[:, index]]
    np.savetxt(os.path.join(folder, "dac_edge.txt"), np.column_stack(columns[1:]))


# FIT

def test_fit_recovers_rise_and_fall():
    bits = pattern(300)
    full_scale, delay, even = -1.5e-12, 0.02, 3e-4
    c = full_scale * delay
    charges = synthetic_charges(bits, 1e-15, full_scale - c, c, even * full_scale, noise=1e-19)
    fit = fit_edge(charges, bits)
    assert fit["full_scale"] == pytest.approx(full_scale, rel=1e-6)
    assert fit["rise"] == pytest.approx(-2 * delay + even, abs=1e-6)
    assert fit["fall"] == pytest.approx(2 * delay + even, abs=1e-6)
    assert fit["change"] == pytest.approx(even, abs=1e-6)
    assert fit["fit_rms"] < 1e-6
    assert sum(fit[name] for name in ("rise_clocks", "fall_clocks", "high_clocks", "low_clocks")) == 299


def test_fit_needs_every_kind_of_clock():
    bits = [0, 1] * 40
    with pytest.raises(RecordError, match="lacks clocks"):
        fit_edge(synthetic_charges(bits, 0, 1, 0, 0), bits)


def test_fit_refuses_mismatched_lengths():
    with pytest.raises(RecordError):
        fit_edge(np.zeros(10), np.zeros(9, dtype=int))


# RECORD

def test_record_gives_known_change_charges(tmp_path):
    full_scale = CURRENT * CLOCK_PERIOD
    write_record(tmp_path, edge_charge1=2e-4 * full_scale, edge_charge2=-1e-3 * full_scale)
    results = edge_fractions(str(tmp_path), VDD)
    delay = (DELAY + 0.1e-9 - 2.5e-9) / CLOCK_PERIOD
    for dac, even in (("dac1", 2e-4), ("dac2", -1e-3)):
        fit = results[dac]
        assert fit["full_scale"] == pytest.approx(full_scale, rel=1e-4)
        assert fit["change"] == pytest.approx(even, abs=1e-8)
        assert fit["rise"] == pytest.approx(-2 * delay + even, abs=1e-8)
        assert fit["fall"] == pytest.approx(2 * delay + even, abs=1e-8)
        assert fit["fit_rms"] < 1e-8
        assert fit["model_rise"] == pytest.approx(even, abs=1e-8)
        assert fit["model_fall"] == pytest.approx(even, abs=1e-8)
    assert results["q_delay"] == pytest.approx(DELAY + 0.1e-9, abs=1e-13)
    assert results["cross_min_v"] == pytest.approx(VDD / 2, abs=1e-9)
    assert results["dac1"]["tail_dip"] == pytest.approx(0.0, abs=1e-12)


def test_model_edges_name_the_model_terms(tmp_path):
    full_scale = CURRENT * CLOCK_PERIOD
    write_record(tmp_path, edge_charge1=-3e-4 * full_scale, edge_charge2=5e-4 * full_scale)
    edges = model_edges(str(tmp_path), VDD)
    assert sorted(edges) == ["dac1_edge_fall", "dac1_edge_rise", "dac2_edge_fall", "dac2_edge_rise"]
    assert edges["dac1_edge_rise"] == pytest.approx(-3e-4, abs=1e-8)
    assert edges["dac2_edge_fall"] == pytest.approx(5e-4, abs=1e-8)


def test_model_terms_carry_the_dac_delay_beyond_q(tmp_path):
    lag = 0.3e-9
    write_record(tmp_path, edge_charge1=1e-4 * CURRENT * CLOCK_PERIOD, lag=lag)
    fit = edge_fractions(str(tmp_path), VDD)["dac1"]
    assert fit["change"] == pytest.approx(1e-4, abs=1e-8)
    assert fit["model_rise"] == pytest.approx(1e-4 - 2 * lag / CLOCK_PERIOD, abs=1e-8)
    assert fit["model_fall"] == pytest.approx(1e-4 + 2 * lag / CLOCK_PERIOD, abs=1e-8)


def test_missing_record_raises(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        edge_fractions(str(tmp_path), VDD)


def test_short_record_raises(tmp_path):
    write_record(tmp_path, clocks=100)
    with pytest.raises(RecordError, match="record ends"):
        edge_fractions(str(tmp_path), VDD)


def test_wrong_decision_raises(tmp_path):
    bits = np.array(pattern(CLOCKS))
    bits[40] ^= 1
    write_record(tmp_path, bits=bits)
    with pytest.raises(RecordError, match="differs from the input pattern"):
        edge_fractions(str(tmp_path), VDD)


def test_post_prints_figures_and_fails_on_a_bad_record(tmp_path):
    write_record(tmp_path, edge_charge1=1e-4 * CURRENT * CLOCK_PERIOD)
    script = os.path.join(ROOT, "benches", "dac_edge_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["dac1_edge_pct"]) == pytest.approx(0.01, abs=1e-5)
    assert float(figures["dac2_edge_pct"]) < 1e-5
    os.remove(os.path.join(tmp_path, "dac_edge.txt"))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# DECK

def test_deck_pattern_matches_the_generator():
    with open(os.path.join(ROOT, "benches", "dac_edge.sp")) as handle:
        deck = handle.read()
    body = deck.split("Vhalf half 0 PWL(\n", 1)[1].split("\n+ )", 1)[0]
    assert body.split("\n") == pwl_text(pattern_pwl(CLOCKS))


def test_pattern_is_maximal_length():
    bits = pattern(2 * 511)
    assert bits[:511] == bits[511:]
    assert sum(bits[:511]) == 256
