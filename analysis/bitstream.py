"""Bit densities, clock sampling and supply averages for baudwake transient records."""

import numpy as np

FULL_SCALE_V = 0.8
DENSITY_CLOCKS = 256

# Bench clock: 5.12 MHz, first rising edge half-way up its 1 ns ramp from 20 ns
CLOCK_PERIOD = 195.3125e-9
FIRST_EDGE = 20.5e-9


class RecordError(ValueError):
    """A record that is missing, garbled or too short to give the asked figure."""


def triangular_weights(count=DENSITY_CLOCKS):
    if count < 2 or count % 2:
        raise RecordError(f"triangular window needs an even length of at least 2, got {count}")
    half = np.arange(1, count // 2 + 1, dtype=float)
    return np.concatenate([half, half[::-1]])


def density(bits, count=DENSITY_CLOCKS):
    """Bipolar triangular-weighted density of the first `count` bits: +1 all ones, -1 all zeros."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < count:
        raise RecordError(f"density needs {count} bits, got {bits.size}")
    if not np.isin(bits[:count], (0, 1)).all():
        raise RecordError("bits must be 0 or 1")
    weights = triangular_weights(count)
    return float(np.dot(weights, 2.0 * bits[:count] - 1.0) / weights.sum())


def dc_error_pct(results, full_scale=FULL_SCALE_V):
    """Worst 100*|D - vin/FS| over (vin, density) pairs."""
    if not results:
        raise RecordError("no densities to compare")
    return max(100.0 * abs(d - vin / full_scale) for vin, d in results)


def mid_error_pct(results):
    """100*|D(middle) - the line through the two end densities at the middle input|.

    With inputs -v, 0 and +v this is 100*|D(0) - (D(+v) + D(-v))/2|, the bow of the transfer.
    """
    inputs = sorted(results)
    if len(inputs) != 3 or len({vin for vin, _ in inputs}) != 3:
        raise RecordError(f"mid-scale error needs densities at three distinct inputs, got {len(inputs)}")
    (low, d_low), (middle, d_middle), (high, d_high) = inputs
    line = d_low + (d_high - d_low) * (middle - low) / (high - low)
    return 100.0 * abs(d_middle - line)


def settle_error_pct(bits, count=DENSITY_CLOCKS):
    """100*|D of the first `count` bits - D of the next `count` bits|."""
    bits = np.asarray(bits)
    if len(bits) < 2 * count:
        raise RecordError(f"settling needs {2 * count} bits after ready, got {len(bits)}")
    return 100.0 * abs(density(bits[:count], count) - density(bits[count:2 * count], count))


# RECORDS

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors (time and value pairs) into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not a number row: {line[:60]!r}") from error
        if len(values) != 2 * len(names):
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time is not monotonic")
    record = {"time": time}
    for index, name in enumerate(names):
        record[name] = table[:, 2 * index + 1]
    return record


def crossing_time(time, value, level, after=0.0, rising=True):
    """First time after `after` that `value` crosses `level` in the given direction (linear interpolation)."""
    time = np.asarray(time)
    value = np.asarray(value)
    above = value > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        if t1 <= after:
            continue
        v0, v1 = value[index], value[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing >= after:
            return float(crossing)
    raise RecordError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def sample_logic(time, value, instants, vdd, margin=0.2):
    """Logic levels at `instants`; a level between margin*vdd and (1-margin)*vdd is undecided and an error."""
    time = np.asarray(time)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise RecordError("sample instants lie outside the record")
    levels = np.interp(instants, time, value)
    undecided = (levels > margin * vdd) & (levels < (1 - margin) * vdd)
    if undecided.any():
        first = instants[np.argmax(undecided)]
        raise RecordError(f"logic level undecided at {first:.4g} s ({levels[np.argmax(undecided)]:.3f} V)")
    return (levels > vdd / 2).astype(int)


def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop] (trapezoidal)."""
    time = np.asarray(time)
    value = np.asarray(value)
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"average window {start:.4g}..{stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def valid_bits(record, vdd, first_edge, period, guard=2e-9):
    """Bits of dout at each rising clock edge after ready, sampled `guard` before the edge.

    Returns (ready time, bits). dout changes on the falling edge, ready just after a rising edge, so
    both are stable at the sample instants.
    """
    ready_time, instants = valid_instants(record, vdd, first_edge, period, guard)
    return ready_time, sample_logic(record["time"], record["dout"], instants, vdd)


def drive_bits(record, vdd, first_edge, period, guard=2e-9):
    """The DAC drive q at the falling edge that registers each valid bit, one level per bit of valid_bits."""
    if "q" not in record:
        raise RecordError("the record has no DAC drive q")
    _, instants = valid_instants(record, vdd, first_edge, period, guard)
    return sample_logic(record["time"], record["q"], instants + guard - period / 2, vdd)


def drive_errors(record, bits, vdd, first_edge, period, guard=2e-9):
    """Indices of the valid bits whose clock the DAC drive q did not carry as one level.

    Bit k is registered from q at the falling edge half a clock before its sample, and q carries it from
    its decision after the rising edge before that. In that clock q must cross vdd/2 at most once, and
    must stand at the bit both at the registering falling edge and at the clock's end, so a second q
    edge late in a clock fails even where one sample a clock would pass.
    """
    if "q" not in record:
        raise RecordError("the record has no DAC drive q")
    bits = np.asarray(bits)
    _, instants = valid_instants(record, vdd, first_edge, period, guard)
    if len(bits) > len(instants):
        raise RecordError(f"{len(bits)} bits against {len(instants)} valid clocks")
    ends = instants[:len(bits)] + guard
    starts = ends - period
    time, q = record["time"], record["q"]
    if starts.size and starts[0] < time[0]:
        raise RecordError("the first valid clock starts before the record")
    above = q > vdd / 2
    crossing_times = time[1:][above[1:] != above[:-1]]
    counts = np.searchsorted(crossing_times, ends, side="left") - np.searchsorted(crossing_times, starts, side="left")
    registered = sample_logic(time, q, ends - period / 2, vdd)
    final = sample_logic(time, q, ends - 0.5 * guard, vdd)
    return np.nonzero((counts > 1) | (registered != bits) | (final != bits))[0]


def valid_instants(record, vdd, first_edge, period, guard):
    time = record["time"]
    edges = first_edge + period * np.arange(int((time[-1] - first_edge) / period) + 1)
    instants = edges[(edges - guard - period / 2 > time[0]) & (edges <= time[-1])] - guard
    ready = sample_logic(time, record["ready"], instants, vdd)
    if not ready.any():
        raise RecordError("ready never rose")
    start = int(np.argmax(ready))
    if not ready[start:].all():
        raise RecordError("ready fell after it rose")
    ready_time = crossing_time(time, record["ready"], vdd / 2)
    return ready_time, instants[start:]
