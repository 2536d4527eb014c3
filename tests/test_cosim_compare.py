import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from analysis.bitstream import CLOCK_PERIOD as PERIOD, FIRST_EDGE, RecordError, density
from cosim_compare import compare_mod, compare_wake, mod, read_deck

SCRIPT = os.path.join(ROOT, "scripts", "cosim_compare.py")
VDD = 1.8
ENABLE = 1e-6
READY_EDGE = 97
MOD_STOP = mod.STOP
WAKE_STOP = 122e-6
IDD = -2e-3


def random_bits(seed, stop):
    return np.random.default_rng(seed).integers(0, 2, int((stop - FIRST_EDGE) / PERIOD) + 2)


def stepped(time, steps, levels):
    """A waveform that ramps in 0.2 ns from each level to the next at its step time."""
    levels = VDD * np.asarray(levels, dtype=float)
    before = np.concatenate([[0.0], levels[:-1]])
    points = np.concatenate([[0.0], np.column_stack([steps, steps + 0.2e-9]).ravel()])
    values = np.concatenate([[0.0], np.column_stack([before, levels]).ravel()])
    return np.interp(time, points, values)


def write_record(path, bits, ready_edge, stop, fourth, drive=None):
    """wrdata record of en, ready, dout, a fourth vector and the DAC drive q.

    dout takes bits[i] 5 ns after falling edge i and q takes it 7 ns after rising edge i, so every
    record holds bits[k - 1] as its valid bit at edge k, whatever its ready.
    """
    drive = bits if drive is None else drive
    edges = FIRST_EDGE + PERIOD * np.arange(len(bits))
    dout_steps = edges + PERIOD / 2 + 5e-9
    q_steps = edges + 7e-9
    rise = FIRST_EDGE + ready_edge * PERIOD + 0.3e-9
    points = np.concatenate([[0.0, ENABLE, ENABLE + 1e-9, rise, rise + 1e-9, stop], dout_steps, dout_steps + 0.2e-9,
                             q_steps, q_steps + 0.2e-9])
    time = np.unique(points[points <= stop])
    en = np.interp(time, [0, ENABLE, ENABLE + 1e-9, stop], [0, 0, VDD, VDD])
    ready = np.interp(time, [0, rise, rise + 1e-9, stop], [0, 0, VDD, VDD])
    columns = [en, ready, stepped(time, dout_steps, bits), np.full_like(time, fourth), stepped(time, q_steps, drive)]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def write_mod(folder, bits, ready_edge=READY_EDGE, stop=MOD_STOP):
    """top.txt in each vin_* folder, from {vin: bits}."""
    for vin in mod.INPUTS_V:
        write_record(os.path.join(folder, mod.run_name(vin), "top.txt"), bits[vin], ready_edge, stop, IDD)


def mod_bits(stop=MOD_STOP):
    return {vin: random_bits(seed, stop) for seed, vin in enumerate(mod.INPUTS_V)}


def write_wake(folder, bits, ready_edge=READY_EDGE, stop=WAKE_STOP):
    write_record(os.path.join(folder, "wake.txt"), bits, ready_edge, stop, VDD / 2)


def flipped(bits, index):
    bits = bits.copy()
    bits[index] = 1 - bits[index]
    return bits


# MOD RECORDS

def test_identical_mod_records_agree(tmp_path):
    bits = mod_bits()
    write_mod(tmp_path / "cells", bits)
    write_mod(tmp_path / "cosim", bits)
    comparisons = compare_mod(tmp_path / "cells", tmp_path / "cosim", VDD)
    assert [item.vin for item in comparisons] == list(mod.INPUTS_V)
    ready_us = 1e6 * (FIRST_EDGE + READY_EDGE * PERIOD + 0.8e-9 - (ENABLE + 0.5e-9))
    for item in comparisons:
        alignment = item.alignment
        assert alignment.ready_shift == 0
        assert alignment.first_edge == READY_EDGE + 1
        # the record ends at 1 us + 360 clocks, past edge 365
        assert alignment.count == 365 - READY_EDGE
        assert alignment.differing == 0
        assert alignment.first_differing == "none"
        assert item.cells.ready_us == pytest.approx(ready_us, abs=1e-6)
        assert item.densities[0] == item.densities[1] == density(bits[item.vin][READY_EDGE:])
        assert item.supplies == pytest.approx((2e-3, 2e-3))


def test_one_flipped_bit_is_found_at_its_index(tmp_path):
    bits = mod_bits()
    write_mod(tmp_path / "cells", bits)
    bits[0.0] = flipped(bits[0.0], READY_EDGE + 40)
    write_mod(tmp_path / "cosim", bits)
    comparisons = {item.vin: item for item in compare_mod(tmp_path / "cells", tmp_path / "cosim", VDD)}
    found = comparisons[0.0]
    assert found.alignment.differing == 1
    assert (found.alignment.first_bit, found.alignment.first_bit_edge) == (40, READY_EDGE + 41)
    assert found.alignment.first_differing == f"40 ({READY_EDGE + 41})"
    # bit 40 has weight 41 of 16512 in the triangular window
    assert 100 * abs(found.densities[1] - found.densities[0]) == pytest.approx(100 * 82 / 16512)
    assert comparisons[0.4].alignment.differing == comparisons[-0.4].alignment.differing == 0


def test_later_ready_keeps_bits_on_their_clocks(tmp_path):
    bits = mod_bits()
    write_mod(tmp_path / "cells", bits)
    bits[0.4] = flipped(bits[0.4], READY_EDGE + 40)
    write_mod(tmp_path / "cosim", bits, ready_edge=READY_EDGE + 1)
    comparisons = {item.vin: item for item in compare_mod(tmp_path / "cells", tmp_path / "cosim", VDD)}
    for vin, item in comparisons.items():
        alignment = item.alignment
        assert alignment.ready_shift == 1
        assert 1e3 * (item.cosim.ready_us - item.cells.ready_us) == pytest.approx(1e9 * PERIOD, abs=1e-3)
        assert alignment.first_edge == READY_EDGE + 2
        assert alignment.count == 365 - READY_EDGE - 1
        assert alignment.differing == (1 if vin == 0.4 else 0)
        # bits paired by their index after ready would disagree about half the time
        assert np.sum(item.cells.bits[:256] != item.cosim.bits[:256]) > 64
    assert comparisons[0.4].alignment.first_differing == f"40 ({READY_EDGE + 41})"


def test_missing_and_garbled_mod_records_fail(tmp_path):
    bits = mod_bits()
    write_mod(tmp_path / "cells", bits)
    write_mod(tmp_path / "cosim", bits)
    os.remove(tmp_path / "cosim" / "vin_p0p4" / "top.txt")
    with pytest.raises(RecordError, match="cannot read"):
        compare_mod(tmp_path / "cells", tmp_path / "cosim", VDD)
    with open(tmp_path / "cosim" / "vin_p0p4" / "top.txt", "w") as handle:
        handle.write("0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 x 1e-9 0 1e-9 0\n")
    with pytest.raises(RecordError, match="not a number"):
        compare_mod(tmp_path / "cells", tmp_path / "cosim", VDD)


def test_mod_record_that_stops_early_fails(tmp_path):
    bits = mod_bits()
    write_mod(tmp_path / "cells", bits)
    # still 300 bits after ready, but short of the bench's stop
    write_mod(tmp_path / "cosim", bits, stop=MOD_STOP - 5 * PERIOD)
    with pytest.raises(RecordError, match="stopped at"):
        compare_mod(tmp_path / "cells", tmp_path / "cosim", VDD)


def test_bit_that_q_did_not_carry_fails(tmp_path):
    bits = random_bits(3, MOD_STOP)
    path = tmp_path / "top.txt"
    write_record(path, bits, READY_EDGE, MOD_STOP, IDD, drive=flipped(bits, READY_EDGE + 10))
    with pytest.raises(RecordError, match="DAC drive q at bits \\[10\\]"):
        read_deck(path, ["en", "ready", "dout", "idd", "q"], VDD, 256)


# WAKE RECORDS

def test_wake_records_aligned_by_clock(tmp_path):
    bits = random_bits(5, WAKE_STOP)
    write_wake(tmp_path / "cells", bits)
    write_wake(tmp_path / "same", bits)
    same = compare_wake(tmp_path / "cells", tmp_path / "same", VDD)
    assert same.alignment.differing == 0
    assert same.alignment.count == 624 - READY_EDGE
    assert same.settle_errors[0] == same.settle_errors[1]

    write_wake(tmp_path / "cosim", flipped(bits, READY_EDGE + 300), ready_edge=READY_EDGE + 1)
    later = compare_wake(tmp_path / "cells", tmp_path / "cosim", VDD)
    assert later.alignment.ready_shift == 1
    assert later.alignment.count == 624 - READY_EDGE - 1
    assert later.alignment.differing == 1
    assert later.alignment.first_differing == f"300 ({READY_EDGE + 301})"
    assert 1e3 * (later.cosim.ready_us - later.cells.ready_us) == pytest.approx(1e9 * PERIOD, abs=1e-3)


def test_wake_records_missing_or_too_short_fail(tmp_path):
    bits = random_bits(5, WAKE_STOP)
    write_wake(tmp_path / "cells", bits)
    os.makedirs(tmp_path / "empty")
    with pytest.raises(RecordError, match="cannot read"):
        compare_wake(tmp_path / "cells", tmp_path / "empty", VDD)

    # 507 bits after ready
    write_wake(tmp_path / "short", bits, ready_edge=READY_EDGE + 20)
    with pytest.raises(RecordError, match="512 are judged"):
        compare_wake(tmp_path / "cells", tmp_path / "short", VDD)

    # each deck holds 517 bits, but they share only 507 clocks
    write_wake(tmp_path / "early", bits, stop=120e-6)
    write_wake(tmp_path / "late", bits, ready_edge=READY_EDGE + 10)
    with pytest.raises(RecordError, match="share 507 valid clocks"):
        compare_wake(tmp_path / "early", tmp_path / "late", VDD)


# COMMAND LINE

def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def test_cli_appends_header_and_rows(tmp_path):
    bits = mod_bits()
    write_mod(tmp_path / "cells", bits)
    write_mod(tmp_path / "cosim", bits)
    out = tmp_path / "cosim_compare.md"
    header = run_script("--kind", "mod", "--header", "--out", out)
    assert header.returncode == 0, header.stderr
    rows = run_script("--kind", "mod", "--corner", "tt", "--vdd", VDD, "--cells", tmp_path / "cells",
                      "--cosim", tmp_path / "cosim", "--out", out)
    assert rows.returncode == 0, rows.stderr
    assert len(rows.stdout.strip().split("\n")) == 3
    lines = out.read_text().strip().split("\n")
    table = [line for line in lines if line.startswith("|")]
    assert len(table) == 5
    assert len({line.count("|") for line in table}) == 1
    cells = [cell.strip() for cell in table[3].strip("|").split("|")]
    assert cells[:2] == ["tt", "+0.0"]
    assert cells[8:10] == ["0", "none"]


def test_cli_fails_on_missing_folder(tmp_path):
    write_wake(tmp_path / "cells", random_bits(5, WAKE_STOP))
    out = tmp_path / "rows.md"
    result = run_script("--kind", "wake", "--corner", "tt", "--vdd", VDD, "--cells", tmp_path / "cells",
                        "--cosim", tmp_path / "none", "--out", out)
    assert result.returncode != 0
    assert result.stderr.startswith("cosim_compare:") and "no such folder" in result.stderr
    assert not out.exists()


def test_cli_rejects_bad_arguments(tmp_path):
    missing = run_script("--kind", "mod", "--corner", "tt", "--cells", tmp_path, "--cosim", tmp_path)
    assert missing.returncode == 2 and "--vdd" in missing.stderr
    header = run_script("--kind", "mod", "--header", "--corner", "tt")
    assert header.returncode == 2 and "--header" in header.stderr
    kind = run_script("--kind", "dip", "--header")
    assert kind.returncode == 2 and "invalid choice" in kind.stderr
