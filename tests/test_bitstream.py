import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from analysis.bitstream import (RecordError, average, crossing_time, dc_error_pct, density, drive_bits, drive_errors,
                                mid_error_pct, read_wrdata, sample_logic, settle_error_pct, triangular_weights, valid_bits)
from analysis.ideal_loop import loop_bits, window_density

PERIOD = 195.3125e-9
FIRST_EDGE = 20.5e-9


def first_order_bits(level, count):
    """Ideal first-order delta-sigma loop on a DC level in [-1, 1]; its density converges to the level."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += level - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


# DENSITY

def test_weights_are_triangular():
    weights = triangular_weights(256)
    assert weights.sum() == 16512
    assert weights[0] == weights[-1] == 1
    assert weights[127] == weights[128] == 128


def test_density_rails():
    assert density(np.ones(256, int)) == 1.0
    assert density(np.zeros(256, int)) == -1.0


@pytest.mark.parametrize("level", [0.3, -0.55, 0.5, 0.0])
def test_density_of_known_loop(level):
    assert density(first_order_bits(level, 256)) == pytest.approx(level, abs=0.005)


def test_density_weights_the_middle():
    bits = np.zeros(256, int)
    bits[100:156] = 1
    edge = np.zeros(256, int)
    edge[:28] = 1
    edge[-28:] = 1
    assert density(bits) > density(edge)


def test_density_rejects_short_and_garbled():
    with pytest.raises(RecordError):
        density(np.ones(255, int))
    with pytest.raises(RecordError):
        density(np.full(256, 2))


def test_dc_error_picks_worst_in_both_orders():
    results = [(0.4, 0.5), (-0.4, -0.48), (0.0, 0.004)]
    assert dc_error_pct(results) == pytest.approx(2.0)
    assert dc_error_pct(results[::-1]) == pytest.approx(2.0)
    with pytest.raises(RecordError):
        dc_error_pct([])


def test_mid_error_against_the_line_through_the_ends():
    # the ends put the line at -0.01 for 0 V, so a swapped sign would read 0 and a lost half 4
    results = [(-0.4, -0.52), (0.0, 0.01), (0.4, 0.50)]
    assert mid_error_pct(results) == pytest.approx(2.0)
    assert mid_error_pct(results[::-1]) == pytest.approx(2.0)
    assert mid_error_pct([results[1], results[2], results[0]]) == pytest.approx(2.0)
    assert mid_error_pct([(-0.4, -0.5), (0.0, 0.0), (0.4, 0.5)]) == pytest.approx(0.0)


def test_mid_error_needs_three_inputs():
    with pytest.raises(RecordError):
        mid_error_pct([(-0.4, -0.5), (0.4, 0.5)])
    with pytest.raises(RecordError):
        mid_error_pct([(-0.4, -0.5), (0.4, 0.5), (0.4, 0.49)])
    with pytest.raises(RecordError):
        mid_error_pct([])


def test_settle_error():
    settled = first_order_bits(0.5, 512)
    assert settle_error_pct(settled) < 0.5
    stepped = np.concatenate([np.ones(256, int), first_order_bits(0.5, 256)])
    assert settle_error_pct(stepped) == pytest.approx(50.0, abs=0.5)
    with pytest.raises(RecordError):
        settle_error_pct(np.ones(511, int))


# IDEAL LOOP

def test_ideal_loop_idles_in_its_known_pattern():
    # from empty integrators the first decision is 1 and the loop falls into 1001 at once
    assert list(loop_bits(0.0, 12)) == [1, 0, 0, 1] * 3


@pytest.mark.parametrize("level", [-0.5, -0.013, 0.0, 0.21, 0.5])
@pytest.mark.parametrize("k2", [1.25, 1.5, 2.0])
def test_ideal_loop_density_tracks_the_level(level, k2):
    assert window_density(level, 30, k2=k2, settle=1) == pytest.approx(level, abs=0.0004)


def test_ideal_loop_rejects_bad_input():
    with pytest.raises(RecordError):
        loop_bits(1.2, 10)
    with pytest.raises(RecordError):
        loop_bits(0.1, 10, first_bit=2)


# RECORDS

def write_record(path, time, columns):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.9e} {column[index]:.6e}" for column in columns) + "\n")


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "r.txt"
    write_record(path, [0, 1e-9, 2e-9], [[0, 1, 2], [5, 6, 7]])
    record = read_wrdata(path, ["a", "b"])
    assert list(record["b"]) == [5, 6, 7]


def test_read_wrdata_fails_on_missing_garbled_and_short(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "g.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(RecordError):
        read_wrdata(garbled, ["a"])
    columns = tmp_path / "c.txt"
    columns.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(RecordError):
        read_wrdata(columns, ["a"])
    single = tmp_path / "s.txt"
    single.write_text("0 1\n")
    with pytest.raises(RecordError):
        read_wrdata(single, ["a"])


def test_crossing_direction():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 0, 1, 0.0])
    assert crossing_time(time, value, 0.5) == pytest.approx(0.5)
    assert crossing_time(time, value, 0.5, rising=False) == pytest.approx(1.5)
    assert crossing_time(time, value, 0.5, after=1.0) == pytest.approx(2.5)
    with pytest.raises(RecordError):
        crossing_time(time, value, 2.0)


def test_sample_logic_rejects_undecided():
    time = np.array([0, 1, 2.0])
    value = np.array([0, 0.9, 1.8])
    assert list(sample_logic(time, value, [0.0, 2.0], 1.8)) == [0, 1]
    with pytest.raises(RecordError):
        sample_logic(time, value, [1.0], 1.8)
    with pytest.raises(RecordError):
        sample_logic(time, value, [3.0], 1.8)


def test_average_of_uneven_square_wave():
    time = np.array([0, 1, 1.001, 4, 4.001, 5, 5.001, 8])
    value = np.array([2, 2, 0, 0, 2, 2, 0, 0.0])
    assert average(time, value, 0, 8) == pytest.approx(0.5, abs=0.002)
    assert average(time, value, 0, 1) == pytest.approx(2.0)
    with pytest.raises(RecordError):
        average(time, value, 0, 9)


def synthetic_top(bits, ready_edge, vdd=1.8):
    """Record with dout changing 5 ns after each falling edge and ready rising just after one rising edge."""
    time, dout, ready = [0.0], [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits):
        falling = FIRST_EDGE + (index + 0.5) * PERIOD + 5e-9
        time += [falling, falling + 1e-9]
        dout += [level, vdd * bit]
        level = vdd * bit
    time.append(FIRST_EDGE + (len(bits) + 1) * PERIOD)
    dout.append(level)
    time = np.array(time)
    dout = np.array(dout)
    rise = FIRST_EDGE + ready_edge * PERIOD + 0.3e-9
    ready = np.interp(time, [0, rise, rise + 1e-9, time[-1]], [0, 0, vdd, vdd])
    extra = np.array([rise, rise + 1e-9])
    full = np.sort(np.concatenate([time, extra]))
    return {"time": full, "dout": np.interp(full, time, dout),
            "ready": np.interp(full, [0, rise, rise + 1e-9, full[-1]], [0, 0, vdd, vdd])}


def test_valid_bits_recover_the_stream():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 120)
    record = synthetic_top(bits, ready_edge=20)
    ready_time, sampled = valid_bits(record, 1.8, FIRST_EDGE, PERIOD)
    assert ready_time == pytest.approx(FIRST_EDGE + 20 * PERIOD + 0.8e-9, abs=1e-10)
    # the first sample with ready high is before edge 21, which holds the bit of falling edge 20
    assert list(sampled[:50]) == list(bits[20:70])


def with_drive(record, bits, vdd=1.8):
    """Add q, changing 7 ns after each rising edge to the bit that the next falling edge registers."""
    steps = [0.0]
    levels = [0.0]
    for index, bit in enumerate(bits):
        change = FIRST_EDGE + index * PERIOD + 7e-9
        steps += [change, change + 0.2e-9]
        levels += [levels[-1], vdd * bit]
    time = np.union1d(record["time"], [step for step in steps if step <= record["time"][-1]])
    record = {name: np.interp(time, record["time"], wave) for name, wave in record.items() if name != "time"}
    record["time"] = time
    record["q"] = np.interp(time, steps, levels)
    return record


def test_drive_bits_follow_the_registered_bits():
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 120)
    record = with_drive(synthetic_top(bits, ready_edge=20), bits)
    _, sampled = valid_bits(record, 1.8, FIRST_EDGE, PERIOD)
    drive = drive_bits(record, 1.8, FIRST_EDGE, PERIOD)
    assert len(drive) == len(sampled)
    assert list(drive) == list(sampled)

    # a DAC pulse that dout does not show is found at its own clock
    flipped = bits.copy()
    flipped[40] = 1 - flipped[40]
    record = with_drive(synthetic_top(bits, ready_edge=20), flipped)
    drive = drive_bits(record, 1.8, FIRST_EDGE, PERIOD)
    assert list(np.nonzero(drive != sampled)[0]) == [20]


def test_drive_errors_count_every_q_edge_in_a_clock():
    rng = np.random.default_rng(13)
    bits = rng.integers(0, 2, 120)
    record = with_drive(synthetic_top(bits, ready_edge=20), bits)
    _, sampled = valid_bits(record, 1.8, FIRST_EDGE, PERIOD)
    assert drive_errors(record, sampled, 1.8, FIRST_EDGE, PERIOD).size == 0

    # q flips 170 ns into the clock of valid bit 30 and back 10 ns later, after dout registered it
    # at the falling edge, so one sample a clock still reads the right level
    start = FIRST_EDGE + 50 * PERIOD
    level = 1.8 * bits[50]
    glitch = [start + 170e-9, start + 170.2e-9, start + 180e-9, start + 180.2e-9]
    time = np.sort(np.concatenate([record["time"], glitch]))
    record = {name: np.interp(time, record["time"], wave) for name, wave in record.items()}
    record["q"][np.searchsorted(time, glitch[1]):np.searchsorted(time, glitch[2]) + 1] = 1.8 - level
    assert list(np.nonzero(drive_bits(record, 1.8, FIRST_EDGE, PERIOD) != sampled)[0]) == []
    assert list(drive_errors(record, sampled, 1.8, FIRST_EDGE, PERIOD)) == [30]


def test_drive_errors_find_a_bit_that_q_did_not_carry():
    bits = np.tile([1, 0, 0, 1, 1], 24)
    flipped = bits.copy()
    flipped[40] = 1 - flipped[40]
    record = with_drive(synthetic_top(bits, ready_edge=20), flipped)
    _, sampled = valid_bits(record, 1.8, FIRST_EDGE, PERIOD)
    assert list(drive_errors(record, sampled, 1.8, FIRST_EDGE, PERIOD)) == [20]
    with pytest.raises(RecordError):
        drive_errors(record, np.ones(500, int), 1.8, FIRST_EDGE, PERIOD)
    del record["q"]
    with pytest.raises(RecordError):
        drive_errors(record, sampled, 1.8, FIRST_EDGE, PERIOD)


def test_drive_bits_need_q():
    record = synthetic_top(np.ones(40, int), ready_edge=10)
    with pytest.raises(RecordError):
        drive_bits(record, 1.8, FIRST_EDGE, PERIOD)


def test_valid_bits_fail_without_ready():
    record = synthetic_top(np.ones(40, int), ready_edge=10)
    record["ready"] = np.zeros_like(record["ready"])
    with pytest.raises(RecordError):
        valid_bits(record, 1.8, FIRST_EDGE, PERIOD)


# SCRIPTS

def test_scripts_fail_on_missing_input(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    wake = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wake_post.py")], env=env,
                          capture_output=True, text=True)
    assert wake.returncode != 0 and "cannot read" in wake.stderr
    env.pop("SIGNOFF_DIR")
    mod = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mod.py")], env=env,
                         capture_output=True, text=True)
    assert mod.returncode != 0 and "not set" in mod.stderr


def test_wake_post_reads_a_known_record(tmp_path):
    bits = np.tile([1, 1, 1, 0], 160)
    record = synthetic_top(bits, ready_edge=92)
    enable = FIRST_EDGE + 0.4 * PERIOD
    time = np.sort(np.concatenate([record["time"], [enable, enable + 1e-9]]))
    record = {name: np.interp(time, record["time"], wave) for name, wave in record.items()}
    en = np.interp(time, [0, enable, enable + 1e-9, time[-1]], [0, 0, 1.8, 1.8])
    # vcm settles to 0.88 V, 20 mV under vdd/2, well before ready
    vcm = 0.88 - 0.9 * np.exp(-time / 1e-6)
    record["en"] = en
    record["vcm"] = vcm
    record = with_drive(record, bits)
    columns = [record["time"]]
    for name in ("en", "ready", "dout", "vcm", "q"):
        columns += [record["time"], record[name]]
    np.savetxt(tmp_path / "wake.txt", np.column_stack(columns)[:, 1:])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wake_post.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    ready_us = (FIRST_EDGE + 92 * PERIOD + 0.8e-9 - (enable + 0.5e-9)) * 1e6
    assert float(figures["ready_us"]) == pytest.approx(ready_us, abs=1e-3)
    assert float(figures["settle_err_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["vcm_err_mv"]) == pytest.approx(20.0, abs=0.01)
