"""Tone and harmonic readings"""

import numpy as np


def coherent_bin(frequency, fs, count):
    """Return the odd FFT bin of count samples nearest to frequency."""
    if not np.isfinite(frequency) or not np.isfinite(fs) or frequency <= 0 or fs <= 0:
        raise ValueError("frequency and fs must be positive and finite")
    nearest = 2 * round((frequency * count / fs - 1) / 2) + 1
    if not 0 < nearest < count // 2:
        raise ValueError(f"{frequency:g} Hz has no bin in {count} samples at {fs:g} Hz")
    return nearest


def powers(samples):
    """Return the power of each FFT bin of samples under a Hann window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be at least 16 finite numbers")
    window = np.hanning(samples.size + 1)[:-1]
    return np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2


def group(power, centre):
    """Return the power of bin centre and its two neighbours, where the window spreads a tone."""
    if not 1 <= centre < power.size - 1:
        raise ValueError(f"bin {centre} lies outside the spectrum of {power.size} bins")
    return power[centre - 1:centre + 2].sum()


def harmonic_dbc(samples, tone_bin, order, carrier=None):
    """Return the harmonic of samples at order times tone_bin in dB below the tone of carrier.

    carrier is samples itself when None.
    """
    power = powers(samples)
    tone = group(power if carrier is None else powers(carrier), tone_bin)
    if tone == 0:
        raise ValueError(f"no tone at bin {tone_bin}")
    harmonic = group(power, order * tone_bin)
    return -np.inf if harmonic == 0 else 10 * np.log10(harmonic / tone)


def floor_dbc(samples, tone_bin, centre, span, carrier=None):
    """Return the highest reading of bins 3 to span away from centre in dB below the tone.

    Bins whose groups touch DC or a harmonic of tone_bin are refused, because they are no floor.
    """
    power = powers(samples)
    tone = group(power if carrier is None else powers(carrier), tone_bin)
    if tone == 0:
        raise ValueError(f"no tone at bin {tone_bin}")
    bins = [centre + step for offset in range(3, span + 1) for step in (-offset, offset)]
    if not bins:
        raise ValueError(f"span {span} holds no bin")
    for index in bins:
        if any((index + step) % tone_bin == 0 for step in (-1, 0, 1)):
            raise ValueError(f"bin {index} touches DC or a harmonic of bin {tone_bin}")
    highest = max(group(power, index) for index in bins)
    return -np.inf if highest == 0 else 10 * np.log10(highest / tone)


def inband_sndr_db(samples, tone_bin, band_bins):
    """Return the SNDR of samples in dB over bins 0 to band_bins under a Hann window.

    The tone is the group of tone_bin and its two neighbours. The noise and distortion are every other
    bin from 2 to band_bins, because the window spreads what is left of DC into bins 0 and 1.
    """
    power = powers(samples)
    if not isinstance(band_bins, (int, np.integer)) or not 2 < band_bins < power.size:
        raise ValueError(f"band edge bin {band_bins!r} lies outside the spectrum of {power.size} bins")
    if not 3 <= tone_bin <= band_bins - 1:
        raise ValueError(f"tone bin {tone_bin} and its neighbours must lie inside bins 2 to {band_bins}")
    tone = group(power, tone_bin)
    if tone == 0:
        raise ValueError(f"no tone at bin {tone_bin}")
    noise = power[2:band_bins + 1].sum() - tone
    return np.inf if noise <= 0 else 10 * np.log10(tone / noise)
