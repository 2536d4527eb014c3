"""In-band SNDR, SNR and harmonic distortion of a modulator record with a sine input."""

from dataclasses import dataclass

import numpy as np

from analysis.bitstream import RecordError

CLOCK_HZ = 5.12e6
BAND_HZ = 20e3
TONE_HZ = 3e3

# Records must hold a power of two of at least 8192 clocks, so the band holds at least 32 bins and a
# coherent tone on an odd bin meets every phase of the record exactly once.
MIN_COUNT = 8192

# A periodic Hann window. Its sidelobes fall at 60 dB a decade, faster than the 40 dB a decade at which
# a second-order loop shapes its noise, so shaped noise from out of band does not leak into the band.
# A coherent tone then lies in exactly three bins (k - 1, k, k + 1), and so does each harmonic. DC
# lies in bins 0 and 1. In-band bins are 2 to the bin at BAND_HZ, both included, and the noise under
# the tone's and DC's bins is not counted. SNDR counts every other in-band bin. SNR also leaves out
# the bins of the harmonics 2 to 9 that lie in band.
LOBE = 1
DC_BINS = 2
HARMONICS = range(2, 10)

# With no tone frequency given, the largest in-band bin is the tone only if it stands this far above
# the median in-band bin. Shaped noise alone reaches about 20 dB over its median at the band edge.
TONE_MARGIN_DB = 30.0


class SpectrumError(RecordError):
    """A record or tone that the spectrum cannot be taken of."""


@dataclass
class Result:
    sndr_db: float
    snr_db: float
    harmonic_dbc: float  # largest in-band harmonic against the tone
    harmonic_order: int
    orders_dbc: dict  # each in-band harmonic's order against its power in dBc
    tone_hz: float
    tone_bin: int
    signal_dbfs: float  # tone against a full-scale sine of amplitude 1
    count: int
    band_bins: int


def check_count(count):
    if count < MIN_COUNT or count & (count - 1):
        raise SpectrumError(f"a record must be a power of two of at least {MIN_COUNT} clocks, got {count}")


def band_bin(count):
    """Last bin of the band (the bin at or just under BAND_HZ)."""
    return int(np.floor(BAND_HZ * count / CLOCK_HZ + 1e-9))


def tone_frequency(count, target_hz=TONE_HZ):
    """Frequency of the odd, coherent bin nearest target_hz in a record of `count` clocks."""
    check_count(count)
    if not np.isfinite(target_hz) or not 0 < target_hz < BAND_HZ:
        raise SpectrumError(f"tone target {target_hz} Hz lies outside the {BAND_HZ:g} Hz band")
    tone_bin = 2 * int(np.floor(target_hz * count / CLOCK_HZ / 2)) + 1
    check_tone_bin(tone_bin, count)
    return tone_bin * CLOCK_HZ / count


def check_tone_bin(tone_bin, count):
    """The tone's bins must clear DC's, and its second and third harmonics must lie in band."""
    last = band_bin(count)
    if tone_bin - LOBE < DC_BINS:
        raise SpectrumError(f"tone bin {tone_bin} overlaps the DC bins")
    if 3 * tone_bin + LOBE > last:
        raise SpectrumError(f"tone at {tone_bin * CLOCK_HZ / count:.6g} Hz puts its third harmonic out of "
                            f"the {BAND_HZ:g} Hz band")


def power_spectrum(signal):
    """One-sided power in each bin, scaled so that a full-scale sine's three bins sum to 0.5."""
    signal = as_record(signal)
    count = len(signal)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(signal * window)) ** 2 * 2 / (count * np.sum(window ** 2))
    power[0] /= 2
    return np.arange(len(power)) * CLOCK_HZ / count, power


def as_record(signal):
    try:
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from error
    if signal.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, got shape {signal.shape}")
    check_count(len(signal))
    if not np.isfinite(signal).all():
        raise SpectrumError(f"record holds NaN or inf at sample {int(np.argmin(np.isfinite(signal)))}")
    return signal


def analyse_bits(bits, tone_hz=None):
    """Spectrum of a bitstream of 0 and 1, taken as -1 and +1 (full scale is +-1)."""
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"bits are not numeric: {error}") from error
    if bits.ndim != 1:
        raise SpectrumError(f"bits must be one-dimensional, got shape {bits.shape}")
    wrong = ~np.isin(bits, (0.0, 1.0))
    if wrong.any():
        index = int(np.argmax(wrong))
        raise SpectrumError(f"bits must be 0 or 1, got {bits[index]!r} at bit {index}")
    return analyse(2 * bits - 1, tone_hz)


def analyse(signal, tone_hz=None):
    """Spectrum of a real-valued record at CLOCK_HZ, with a sine of amplitude 1 at full scale."""
    frequencies, power = power_spectrum(signal)
    count = 2 * (len(power) - 1)
    last = band_bin(count)
    band = np.arange(DC_BINS, last + 1)

    # TONE
    if tone_hz is None:
        tone_bin = int(band[np.argmax(power[band])])
        margin = 10 * np.log10(power[tone_bin] / max(np.median(power[band]), 1e-300))
        if margin < TONE_MARGIN_DB:
            raise SpectrumError(f"no tone in band: the largest in-band bin ({frequencies[tone_bin]:.6g} Hz) "
                                f"stands {margin:.1f} dB over the median, under {TONE_MARGIN_DB:g} dB")
    else:
        exact = tone_hz * count / CLOCK_HZ
        tone_bin = int(round(exact))
        if not np.isfinite(exact) or abs(exact - tone_bin) > 1e-6:
            raise SpectrumError(f"tone {tone_hz} Hz is not on a bin of a {count}-clock record")
    check_tone_bin(tone_bin, count)

    # POWERS
    def lobe(center):
        return slice(center - LOBE, center + LOBE + 1)

    signal_power = power[lobe(tone_bin)].sum()
    if signal_power <= 0:
        raise SpectrumError(f"no power at the tone bin {tone_bin}")
    orders = [order for order in HARMONICS if order * tone_bin + LOBE <= last]
    harmonics = [power[lobe(order * tone_bin)].sum() for order in orders]
    largest = int(np.argmax(harmonics))

    counted = np.ones(last + 1, dtype=bool)
    counted[:DC_BINS] = False
    counted[lobe(tone_bin)] = False
    distortion = power[:last + 1][counted].sum()
    for order in orders:
        counted[lobe(order * tone_bin)] = False
    noise = power[:last + 1][counted].sum()

    with np.errstate(divide="ignore"):
        return Result(sndr_db=float(10 * np.log10(signal_power / distortion)),
                      snr_db=float(10 * np.log10(signal_power / noise)),
                      harmonic_dbc=float(10 * np.log10(harmonics[largest] / signal_power)),
                      harmonic_order=orders[largest],
                      orders_dbc={order: float(10 * np.log10(value / signal_power))
                                  for order, value in zip(orders, harmonics)},
                      tone_hz=tone_bin * CLOCK_HZ / count,
                      tone_bin=tone_bin,
                      signal_dbfs=float(10 * np.log10(signal_power / 0.5)),
                      count=count,
                      band_bins=last)
