"""In-band SNDR and tone level of a modulator record."""

import numpy as np

from .design import BANDWIDTH, FS, LEVELS

FULL_SCALE = (LEVELS - 1) / 2   # peak of a full-scale sine in code steps, about the mid code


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


def analyse(codes, tone_hz, center_hz, bandwidth=BANDWIDTH, fs=FS):
    """SNDR in dB and tone level in dBFS within bandwidth around center_hz.

    The tone takes its bin and one bin either side (Hann main lobe of a coherent tone). The noise in those
    three bins is taken as the mean of the other in-band bins."""
    power = power_spectrum(levels(codes))
    size = len(codes)
    resolution = fs / size
    tone_bin = int(round(tone_hz / resolution))
    if abs(tone_bin * resolution - tone_hz) > 1e-6 * resolution:
        raise ValueError(f"the tone at {tone_hz} Hz is not coherent with {size} samples at {fs} Hz")
    low = int(np.ceil((center_hz - bandwidth / 2) / resolution))
    high = int(np.floor((center_hz + bandwidth / 2) / resolution))
    if not low <= tone_bin - 1 < tone_bin + 1 <= high:
        raise ValueError(f"the tone at {tone_hz / 1e6:g} MHz lies outside the band around {center_hz / 1e6:g} MHz")
    band = np.arange(low, high + 1)
    tone_bins = np.arange(tone_bin - 1, tone_bin + 2)
    noise_bins = np.setdiff1d(band, tone_bins)
    noise = power[noise_bins].mean() * band.size
    tone = power[tone_bins].sum() - power[noise_bins].mean() * tone_bins.size
    if tone <= 0 or noise <= 0:
        raise ValueError("no tone stands above the noise in the band")
    return {"sndr_db": 10 * np.log10(tone / noise), "tone_dbfs": 10 * np.log10(tone)}
