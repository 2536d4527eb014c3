"""Ideal second-order NRZ loop stepped as difference equations, for holding transistor densities against."""

import numpy as np

from analysis.bitstream import DENSITY_CLOCKS, RecordError, density

K1 = 1.0
K2 = 1.5


def loop_bits(level, count, k2=K2, first_bit=1, settle=0):
    """Bits (0 or 1) of the loop on a DC level in full-scale units, started from empty integrators.

    The loop filter is L(s) = K1/(sT)^2 + k2/(sT) with a DAC held for a whole clock, which gives
    NTF(z) = (1 - z^-1)^2 at k2 = 1.5. `settle` clocks of DAC level `first_bit` run before the first
    decision, as the integrators do between their release and the first comparator clock.
    """
    if not -1.0 <= level <= 1.0:
        raise RecordError(f"level {level} lies outside full scale")
    if count < 0 or settle < 0:
        raise RecordError("count and settle must not be negative")
    if first_bit not in (0, 1):
        raise RecordError("first_bit must be 0 or 1")
    first, second = 0.0, 0.0
    feedback = 2.0 * first_bit - 1.0
    for _ in range(settle):
        first, second = step(first, second, level, feedback, k2)
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bit = 1 if second >= 0.0 else 0
        bits[index] = bit
        first, second = step(first, second, level, 2.0 * bit - 1.0, k2)
    return bits


def step(first, second, level, feedback, k2):
    """One clock of both integrators with the DAC held at `feedback` (exact for a constant DAC)."""
    error = level - feedback
    second += K1 * (first + 0.5 * error) - k2 * feedback
    first += error
    return first, second


def window_density(level, skip, count=DENSITY_CLOCKS, **options):
    """Triangular-weighted density of `count` bits that follow `skip` decisions."""
    bits = loop_bits(level, skip + count, **options)
    return density(bits[skip:], count)


def sine_bits(amplitude, tone_hz, count, clock_hz, phase_clocks=0.0, **options):
    """Bits of the loop on a sine of `amplitude` in full-scale units, read at the middle of each clock.

    `phase_clocks` is the time of the first decision from the sine's zero, in clocks.
    """
    if not 0.0 < amplitude <= 1.0:
        raise RecordError(f"amplitude {amplitude} must lie in (0, 1] of full scale")
    if not 0.0 < tone_hz < clock_hz / 2:
        raise RecordError(f"tone {tone_hz} Hz must lie between 0 and half the clock")
    times = (phase_clocks + np.arange(count) + 0.5) / clock_hz
    levels = amplitude * np.sin(2 * np.pi * tone_hz * times)
    k2 = options.get("k2", K2)
    first, second = 0.0, 0.0
    bits = np.empty(count, dtype=int)
    for index, level in enumerate(levels):
        bit = 1 if second >= 0.0 else 0
        bits[index] = bit
        first, second = step(first, second, level, 2.0 * bit - 1.0, k2)
    return bits
