"""In-band SNDR and tone level of a modulator record."""

import numpy as np

from .design import BANDWIDTH, FS, LEVELS

FULL_SCALE = (LEVELS - 1) / 2   # peak of a full-scale sine in code steps, about the mid code


class ToneLost(ValueError):
    pass


def levels(codes):
    """Codes 0..7 as levels about the mid code, in code steps."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64:
        raise ValueError(f"a record needs at least 64 codes, not {codes.size}")
    if not np.all(np.isfinite(codes)) or codes.min() < 0 or codes.max() > LEVELS - 1:
        raise ValueError("codes must lie in 0..7")
    return codes - FULL_SCALE


def power_spectrum(record):
    """One-sided power per bin of a Hann-windowed record, scaled so that a full-scale sine sums to 0 dBFS."""
    record = np.asarray(record, dtype=float)
    window = np.hanning(record.size + 1)[:-1]   # periodic Hann, exact for coherent tones
    spectrum = np.fft.rfft((record - record.mean()) * window)
    power = np.abs(spectrum) ** 2 / np.sum(window ** 2) * 2 / record.size
    return power / (FULL_SCALE ** 2 / 2)


def tone_bin(size, tone_hz, fs=FS):
    """The bin of a tone that must be coherent with the record."""
    resolution = fs / size
    index = int(round(tone_hz / resolution))
    if abs(index * resolution - tone_hz) > 1e-6 * resolution:
        raise ValueError(f"the tone at {tone_hz} Hz is not coherent with {size} samples at {fs} Hz")
    return index


def band_bins(size, center_hz, bandwidth=BANDWIDTH, fs=FS):
    resolution = fs / size
    return int(np.ceil((center_hz - bandwidth / 2) / resolution)), int(np.floor((center_hz + bandwidth / 2) / resolution))


def in_band(size, tone_hz, center_hz, bandwidth=BANDWIDTH, fs=FS):
    """Whether the tone's main lobe lies within bandwidth around center_hz."""
    low, high = band_bins(size, center_hz, bandwidth, fs)
    index = tone_bin(size, tone_hz, fs)
    return low <= index - 1 and index + 1 <= high


def tone_level(codes, tone_hz, fs=FS):
    """Tone level in dBFS wherever the tone lies: its three bins, less the mean of the four bins beyond the
    main lobe on each side."""
    power = power_spectrum(levels(codes))
    index = tone_bin(len(codes), tone_hz, fs)
    if index < 6 or index + 6 > len(power):
        raise ValueError(f"the tone at {tone_hz / 1e6:g} MHz is too near the edge of the spectrum")
    sides = np.r_[index - 5:index - 1, index + 2:index + 6]
    tone = power[index - 1:index + 2].sum() - power[sides].mean() * 3
    if tone <= 0:
        raise ToneLost("no tone stands above the noise around it")
    return 10 * np.log10(tone)


def tone_level_at(codes, tone_hz, fs=FS):
    """Tone level in dBFS of a record that need not be coherent: the Hann-windowed transform taken at the
    tone's own frequency, so no scalloping enters. Noise within the main lobe (two bins either side) adds to it,
    which near the notch is far below the tone."""
    record = levels(codes)
    size = record.size
    if not 0 < tone_hz < fs / 2:
        raise ValueError(f"the tone at {tone_hz} Hz does not lie between 0 and fs/2")
    if min(tone_hz, fs / 2 - tone_hz) < 3 * fs / size:
        raise ValueError(f"the tone at {tone_hz / 1e6:g} MHz is too near the edge of the spectrum")
    window = np.hanning(size + 1)[:-1]
    phase = np.exp(-2j * np.pi * tone_hz / fs * np.arange(size))
    amplitude = 2 * abs(np.sum((record - record.mean()) * window * phase)) / window.sum()
    if amplitude <= 0:
        raise ValueError("no tone in the record")
    return 20 * np.log10(amplitude / FULL_SCALE)


def analyse(codes, tone_hz, center_hz, bandwidth=BANDWIDTH, fs=FS):
    """SNDR in dB and tone level in dBFS within bandwidth around center_hz.

    The tone takes its bin and one bin either side (Hann main lobe of a coherent tone). The noise in those
    three bins is taken as the mean of the other in-band bins."""
    power = power_spectrum(levels(codes))
    size = len(codes)
    index = tone_bin(size, tone_hz, fs)
    if not in_band(size, tone_hz, center_hz, bandwidth, fs):
        raise ValueError(f"the tone at {tone_hz / 1e6:g} MHz lies outside the band around {center_hz / 1e6:g} MHz")
    low, high = band_bins(size, center_hz, bandwidth, fs)
    band = np.arange(low, high + 1)
    tone_bins = np.arange(index - 1, index + 2)
    noise_bins = np.setdiff1d(band, tone_bins)
    noise = power[noise_bins].mean() * band.size
    tone = power[tone_bins].sum() - power[noise_bins].mean() * tone_bins.size
    if tone <= 0:
        raise ToneLost("no tone stands above the noise in the band")
    if noise <= 0:
        raise ValueError("no noise in the band")
    return {"sndr_db": 10 * np.log10(tone / noise), "tone_dbfs": 10 * np.log10(tone)}
