"""Charge that DAC1 and DAC2 add at a bit change, from the dac_edge bench's record."""

import os

import numpy as np

from analysis.bitstream import RecordError, read_wrdata, sample_logic

# Bench timing, as in benches/dac_edge.sp
CLOCK_PERIOD = 195.3125e-9
FIRST_EDGE = 25.0205e-6  # first rising clock edge, half-way up its 1 ns ramp
CLOCKS = 264
SKIPPED = 8  # clocks left out while the retiming register's dynamic nodes take their first states
WINDOW_DELAY = 2.5e-9  # each clock's charge is counted from here after its rising edge, before q moves

RECORD = "dac_edge.txt"
NAMES = ["q", "qb", "current1", "current2", "tail1", "tail2"]  # currents are i(outp) - i(outn)
DACS = ("dac1", "dac2")

# Input pattern
PATTERN_SEED = 0x1A5
PATTERN_MV = 15.0  # each input, either way from the common mode


def pattern(count, seed=PATTERN_SEED):
    """Bits of a 9-bit maximal-length LFSR (x^9 + x^5 + 1) from a nonzero seed."""
    state = seed & 0x1FF
    if not state:
        raise ValueError("the LFSR seed must be nonzero in its low nine bits")
    bits = []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1FF
        bits.append(bit)
    return bits


def pattern_pwl(count, half_mv=PATTERN_MV, seed=PATTERN_SEED):
    """PWL points (time, mV on inp against the common mode) that set bit k 20 ns after edge k - 1."""
    bits = pattern(count, seed)
    points = [(0.0, half_mv * (2 * bits[0] - 1))]
    for index in range(1, count):
        if bits[index] == bits[index - 1]:
            continue
        start = FIRST_EDGE + (index - 1) * CLOCK_PERIOD + 20e-9
        points += [(start, points[-1][1]), (start + 1e-9, -points[-1][1])]
    return points


def pwl_text(points, per_line=6):
    """The PWL points as continuation lines of a deck, in ns and mV."""
    fields = [f"{time * 1e9:.4f}n {level:g}m" for time, level in points]
    return ["+ " + " ".join(fields[first:first + per_line]) for first in range(0, len(fields), per_line)]


# CHARGE PER CLOCK

def clock_charges(time, current, starts, stops):
    """Charge of `current` in each window, trapezoidal between the time points."""
    time = np.asarray(time)
    current = np.asarray(current)
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise RecordError("the clock windows reach past the record")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.interp(stops, time, charge) - np.interp(starts, time, charge)


def fit_edge(charges, bits):
    """Fit Q(n) = a + b d(n) + c d(n-1) + e [d(n) != d(n-1)] over clocks 1 on.

    `charges` is each clock's differential charge and `bits` the bit (0 or 1) the DAC carries in it.
    Returns the rising and falling change charges against a clock of the new bit, their even part,
    the share c / (b + c) of the clock that still carries the old bit, the change term's standard
    error and the fit residual, each as a fraction of the full-scale clock charge b + c, and the
    count of each kind of clock.
    """
    charges = np.asarray(charges, dtype=float)
    bits = np.asarray(bits)
    if charges.shape != bits.shape or charges.ndim != 1:
        raise RecordError(f"{charges.size} charges against {bits.size} bits")
    if not np.isin(bits, (0, 1)).all():
        raise RecordError("bits must be 0 or 1")
    now = 2.0 * bits[1:] - 1.0
    before = 2.0 * bits[:-1] - 1.0
    change = (now != before).astype(float)
    kinds = {
        "rise_clocks": int(np.sum((now > 0) & (before < 0))),
        "fall_clocks": int(np.sum((now < 0) & (before > 0))),
        "high_clocks": int(np.sum((now > 0) & (before > 0))),
        "low_clocks": int(np.sum((now < 0) & (before < 0))),
    }
    missing = [name for name, count in kinds.items() if count < 2]
    if missing:
        raise RecordError(f"the pattern lacks clocks of kind {', '.join(missing)} ({kinds})")

    matrix = np.column_stack([np.ones_like(now), now, before, change])
    (a, b, c, e), *_ = np.linalg.lstsq(matrix, charges[1:], rcond=None)
    full_scale = b + c
    if full_scale == 0:
        raise RecordError("the full-scale clock charge fits to zero")
    residual = charges[1:] - matrix @ np.array([a, b, c, e])
    spread = np.sqrt(np.sum(residual ** 2) / (now.size - 4) * np.linalg.inv(matrix.T @ matrix)[3, 3])
    rise = (-2 * c + e) / full_scale
    fall = (2 * c + e) / full_scale
    return {
        "full_scale": float(full_scale),
        "rise": float(rise),
        "fall": float(fall),
        "change": float(e / full_scale),
        "change_error": float(spread / abs(full_scale)),
        "delay": float(c / full_scale),
        "fit_rms": float(np.sqrt(np.mean(residual ** 2)) / abs(full_scale)),
        "clocks": int(now.size),
        **kinds,
    }


def edge_fractions(run_dir, vdd):
    """{dac: fit_edge result} for DAC1 and DAC2 from the record in a dac_edge run folder.

    Each result also carries "model_rise" and "model_fall": the charge of a rising and of a falling
    clock beyond that of an ideal DAC that switches when q crosses vdd/2, at the mean of q's crossings
    over every change, as the model switches its DACs t_cmp after the clock.
    """
    record = read_wrdata(os.path.join(run_dir, RECORD), NAMES)
    time = record["time"]
    edges = FIRST_EDGE + CLOCK_PERIOD * np.arange(SKIPPED, CLOCKS)
    starts = edges + WINDOW_DELAY
    stops = starts + CLOCK_PERIOD
    if time[-1] < stops[-1]:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.3f} us, before clock {CLOCKS} ends "
                          f"at {stops[-1] * 1e6:.3f} us")
    bits = sample_logic(time, record["q"], starts + CLOCK_PERIOD / 2, vdd)
    expected = np.array(pattern(CLOCKS))[SKIPPED:]
    if not np.array_equal(bits, expected):
        wrong = int(np.sum(bits != expected))
        raise RecordError(f"q differs from the input pattern in {wrong} of {bits.size} clocks")

    changed = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    q_delay = float(np.mean([crossing_time(time, record["q"], vdd / 2, edges[k] - 1e-9) - edges[k]
                             for k in changed]))
    results = {"q_delay": q_delay}
    for index, dac in enumerate(DACS, 1):
        fit = fit_edge(clock_charges(time, record[f"current{index}"], starts, stops), bits)
        skew = fit["delay"] - (q_delay - WINDOW_DELAY) / CLOCK_PERIOD
        fit["model_rise"] = fit["change"] - 2 * skew
        fit["model_fall"] = fit["change"] + 2 * skew
        results[dac] = fit

    results["cross_min_v"] = min(crossing_level(time, record["q"], record["qb"], starts[k]) for k in changed)
    for index, dac in enumerate(DACS, 1):
        tail = record[f"tail{index}"]
        results[dac]["tail_v"] = float(np.median(np.interp(starts, time, tail)))
        results[dac]["tail_dip"] = max(tail_dip(time, tail, starts[k]) for k in changed)
    return results


def model_edges(run_dir, vdd):
    """The model's edge terms (dac1_edge_rise and so on) from a finished dac_edge run folder."""
    results = edge_fractions(run_dir, vdd)
    return {f"{dac}_edge_{kind}": results[dac][f"model_{kind}"] for dac in DACS for kind in ("rise", "fall")}


def crossing_time(time, value, level, start, span=20e-9):
    """First time after `start`, within `span`, at which `value` crosses `level`."""
    inside = np.nonzero((time >= start) & (time <= start + span))[0]
    above = value[inside] > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if not turns.size:
        raise RecordError(f"no crossing of {level:.3f} V within {span * 1e9:g} ns after {start * 1e6:.4f} us")
    first, second = inside[turns[0]], inside[turns[0] + 1]
    share = (level - value[first]) / (value[second] - value[first])
    return float(time[first] + share * (time[second] - time[first]))


def crossing_level(time, q, qb, start, span=20e-9):
    """Level at which q and qb cross in the span after `start`."""
    inside = np.nonzero((time >= start) & (time <= start + span))[0]
    split = q[inside] - qb[inside]
    turns = np.nonzero(np.sign(split[1:]) != np.sign(split[:-1]))[0]
    if not turns.size:
        raise RecordError(f"q and qb do not cross within {span * 1e9:g} ns after {start * 1e6:.4f} us")
    first, second = inside[turns[0]], inside[turns[0] + 1]
    share = split[turns[0]] / (split[turns[0]] - split[turns[0] + 1])
    return float(q[first] + share * (q[second] - q[first]))


def tail_dip(time, tail, start, span=20e-9):
    """Fall of a DAC tail below its level at `start` over the span after it."""
    inside = (time >= start) & (time <= start + span)
    return float(np.interp(start, time, tail) - tail[inside].min())


def figure_lines(results):
    """The post's figure lines, in percent of each DAC's full-scale clock charge.

    rise and fall are the model's terms, against a DAC that switches at q's mean crossing. edge, which
    the rows read, is the size of the change term, the part that has one sign at every change.
    """
    lines = []
    for dac in DACS:
        fit = results[dac]
        lines += [
            f"{dac}_rise_pct = {100 * fit['model_rise']:.5f}",
            f"{dac}_fall_pct = {100 * fit['model_fall']:.5f}",
            f"{dac}_change_pct = {100 * fit['change']:.5f}",
            f"{dac}_edge_pct = {100 * abs(fit['change']):.5f}",
            f"{dac}_change_error_pct = {100 * fit['change_error']:.5f}",
            f"{dac}_fit_rms_pct = {100 * fit['fit_rms']:.5f}",
            f"{dac}_full_scale_fc = {1e15 * fit['full_scale']:.3f}",
        ]
    lines.append(f"q_delay_ns = {1e9 * results['q_delay']:.4f}")
    lines.append(f"cross_min_v = {results['cross_min_v']:.4f}")
    for dac in DACS:
        lines.append(f"{dac}_tail_v = {results[dac]['tail_v']:.4f}")
        lines.append(f"{dac}_tail_dip_mv = {1e3 * results[dac]['tail_dip']:.2f}")
    first = results[DACS[0]]
    for name in ("clocks", "rise_clocks", "fall_clocks", "high_clocks", "low_clocks"):
        lines.append(f"{name} = {first[name]}")
    return lines
