import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis import spectrum
from analysis.bitstream import RecordError
from analysis.spectrum import (BAND_HZ, CLOCK_HZ, SpectrumError, analyse, analyse_bits, power_spectrum,
                               tone_frequency)

COUNT = 65536


def sine(count, amplitude, tone_hz, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_hz * np.arange(count) / CLOCK_HZ + phase)


def ideal_loop(inputs):
    """Second-order NRZ loop stepped per clock with the input held, as in analysis/ideal_loop.py.

    Returns the bits (-1 or +1) and the quantization error e = y - x2 at the comparator. The output is
    y = 0.5 (z^-1 + z^-2) u + (1 - z^-1)^2 e, exactly.
    """
    first = second = 0.0
    outputs = np.empty(len(inputs))
    errors = np.empty(len(inputs))
    for index, level in enumerate(inputs):
        output = 1.0 if second >= 0.0 else -1.0
        outputs[index] = output
        errors[index] = output - second
        difference = level - output
        second += first + 0.5 * difference - 1.5 * output
        first += difference
    return outputs, errors


def direct_sqnr_db(amplitude, tone_hz, errors):
    """Tone against the in-band power of (1 - z^-1)^2 e, from an unwindowed FFT of e."""
    count = len(errors)
    bins = np.arange(count // 2 + 1)
    shaping = (2 * np.sin(np.pi * bins / count)) ** 4
    band = bins[1:int(BAND_HZ * count / CLOCK_HZ) + 1]
    noise = np.sum(np.abs(np.fft.rfft(errors)[band]) ** 2 * shaping[band]) * 2 / count ** 2
    transfer = np.cos(np.pi * tone_hz / CLOCK_HZ)
    return 10 * np.log10(0.5 * (amplitude * transfer) ** 2 / noise)


# TONE

def test_tone_lies_on_an_odd_coherent_bin():
    tone = tone_frequency(COUNT)
    assert tone == pytest.approx(3046.875)
    assert tone * COUNT / CLOCK_HZ == 39
    assert tone_frequency(8192, 3e3) == pytest.approx(3125.0)
    assert tone_frequency(COUNT, 1.5e3) * COUNT / CLOCK_HZ == 19


@pytest.mark.parametrize("count, target", [(COUNT, 25e3), (COUNT, 7e3), (COUNT, 50.0), (COUNT, -3e3),
                                           (COUNT, float("nan")), (4096, 3e3), (COUNT + 2, 3e3)])
def test_tone_frequency_rejects(count, target):
    with pytest.raises(SpectrumError):
        tone_frequency(count, target)


# IDEAL LOOP

@pytest.mark.parametrize("amplitude", [0.5, 0.1])
def test_ideal_loop_against_its_shaped_error(amplitude):
    tone = tone_frequency(COUNT)
    outputs, errors = ideal_loop(sine(COUNT, amplitude, tone))
    result = analyse_bits((outputs + 1) / 2)
    assert result.tone_hz == tone
    assert result.signal_dbfs == pytest.approx(20 * np.log10(amplitude), abs=0.05)
    assert result.sndr_db == pytest.approx(direct_sqnr_db(amplitude, tone, errors), abs=0.5)
    assert result.sndr_db > 70


def test_ideal_loop_at_minus_6_dbfs_is_near_84_db():
    outputs, _ = ideal_loop(sine(COUNT, 0.5, tone_frequency(COUNT)))
    result = analyse_bits((outputs + 1) / 2, tone_frequency(COUNT))
    assert 82 < result.sndr_db < 87
    assert result.harmonic_dbc < -90


# WHITE NOISE OF A SET POWER

NOISE_COUNT = 2 ** 20
NOISE_SNDR_DB = 60.0


def noisy_sine(count=NOISE_COUNT, seed=5):
    """-6 dBFS sine with white noise whose in-band power sits NOISE_SNDR_DB under it."""
    tone = tone_frequency(count)
    in_band = 0.125 / 10 ** (NOISE_SNDR_DB / 10)
    sigma = np.sqrt(in_band * CLOCK_HZ / (2 * BAND_HZ))
    noise = np.random.default_rng(seed).normal(0.0, sigma, count)
    return sine(count, 0.5, tone) + noise


def test_sine_in_white_noise():
    result = analyse(noisy_sine())
    assert result.sndr_db == pytest.approx(NOISE_SNDR_DB, abs=0.2)
    assert result.snr_db == pytest.approx(NOISE_SNDR_DB, abs=0.2)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.02)


@pytest.mark.parametrize("band_hz", [10e3, 40e3])
def test_a_wrong_band_edge_misses_the_known_sndr(monkeypatch, band_hz):
    monkeypatch.setattr(spectrum, "BAND_HZ", band_hz)
    result = analyse(noisy_sine())
    assert abs(result.sndr_db - NOISE_SNDR_DB) > 2.5


def test_noise_power_counts_once():
    doubled = noisy_sine() + (noisy_sine(seed=6) - sine(NOISE_COUNT, 0.5, tone_frequency(NOISE_COUNT)))
    assert analyse(doubled).sndr_db == pytest.approx(NOISE_SNDR_DB - 3.01, abs=0.2)


def test_full_scale_sine_reads_0_dbfs():
    frequencies, power = power_spectrum(sine(COUNT, 1.0, tone_frequency(COUNT)))
    tone_bin = 39
    assert frequencies[tone_bin] == pytest.approx(tone_frequency(COUNT))
    assert power[tone_bin - 1:tone_bin + 2].sum() == pytest.approx(0.5, rel=1e-9)


# HARMONICS AND TONE CHOICE

def distorted(second_dbc, third_dbc, count=COUNT):
    tone = tone_frequency(count)
    record = sine(count, 0.5, tone)
    record += sine(count, 0.5 * 10 ** (second_dbc / 20), 2 * tone, 1.1)
    record += sine(count, 0.5 * 10 ** (third_dbc / 20), 3 * tone, 2.0)
    return record + np.random.default_rng(3).normal(0.0, 1e-5, count)


@pytest.mark.parametrize("second, third, order", [(-70, -80, 2), (-80, -70, 3)])
def test_largest_harmonic_in_both_orders(second, third, order):
    result = analyse(distorted(second, third))
    assert result.harmonic_order == order
    assert result.harmonic_dbc == pytest.approx(-70, abs=0.05)
    # SNDR counts both harmonics, SNR neither
    noise = 1e-10 * 2 * BAND_HZ / CLOCK_HZ
    harmonics = 0.125 * (1e-7 + 1e-8)
    assert result.sndr_db == pytest.approx(10 * np.log10(0.125 / (noise + harmonics)), abs=0.2)
    assert result.snr_db == pytest.approx(10 * np.log10(0.125 / noise), abs=0.3)


@pytest.mark.parametrize("larger_first", [True, False])
def test_tone_is_the_largest_in_band_bin(larger_first):
    low, high = tone_frequency(COUNT, 2e3), tone_frequency(COUNT, 5e3)
    levels = (0.5, 0.05) if larger_first else (0.05, 0.5)
    record = sine(COUNT, levels[0], low) + sine(COUNT, levels[1], high) + 0.3
    result = analyse(record)
    assert result.tone_hz == (low if larger_first else high)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.02)


# GARBLED RECORDS

def bitstream(count=COUNT):
    outputs, _ = ideal_loop(sine(count, 0.5, tone_frequency(count)))
    return ((outputs + 1) / 2).astype(int)


@pytest.mark.parametrize("value", [2, -1, 0.5, float("nan"), float("inf")])
def test_bits_other_than_0_and_1_fail(value):
    bits = bitstream(8192).astype(float)
    bits[1000] = value
    with pytest.raises(SpectrumError, match="0 or 1"):
        analyse_bits(bits)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_samples_fail(value):
    record = sine(8192, 0.5, tone_frequency(8192))
    record[17] = value
    with pytest.raises(SpectrumError, match="NaN or inf"):
        analyse(record)


@pytest.mark.parametrize("count", [4096, 10000, 8190, 0])
def test_short_or_odd_lengths_fail(count):
    with pytest.raises(SpectrumError, match="power of two"):
        analyse_bits(np.resize(bitstream(8192), count))


def test_shapes_and_types_fail():
    with pytest.raises(SpectrumError):
        analyse_bits(bitstream(8192).reshape(2, -1))
    with pytest.raises(SpectrumError):
        analyse(["a"] * 8192)
    with pytest.raises(SpectrumError):
        analyse_bits(None)


def test_no_tone_in_band_fails():
    rng = np.random.default_rng(9)
    with pytest.raises(SpectrumError, match="no tone"):
        analyse_bits(rng.integers(0, 2, COUNT))
    outputs, _ = ideal_loop(np.full(COUNT, 0.3))
    with pytest.raises(SpectrumError, match="no tone"):
        analyse_bits((outputs + 1) / 2)
    out_of_band = sine(COUNT, 0.5, 31 * tone_frequency(COUNT)) + rng.normal(0, 1e-4, COUNT)
    with pytest.raises(SpectrumError, match="no tone"):
        analyse(out_of_band)


@pytest.mark.parametrize("tone_hz", [3000.0, 25e3, 12e3, 0.0])
def test_a_bad_tone_frequency_fails(tone_hz):
    with pytest.raises(SpectrumError):
        analyse_bits(bitstream(), tone_hz)


def test_spectrum_error_is_a_record_error():
    assert issubclass(SpectrumError, RecordError)


def test_each_harmonic_order_is_reported():
    count = 8192
    tone = tone_frequency(count)
    time = np.arange(count) / 5.12e6
    signal = 0.5 * np.sin(2 * np.pi * tone * time) + 0.5e-4 * np.sin(2 * np.pi * 2 * tone * time) \
        + 0.5e-3 * np.sin(2 * np.pi * 3 * tone * time)
    result = analyse(signal, tone_hz=tone)
    assert result.orders_dbc[2] == pytest.approx(-80, abs=0.05)
    assert result.orders_dbc[3] == pytest.approx(-60, abs=0.05)
