import numpy as np
import pytest

from putlock import spectrum
from putlock.design import FS

SIZE = 800
TONE = 40.2e6


def quantized(amplitude, noise_sigma, seed=7):
    """A sine of amplitude code steps about the mid code plus white noise, not rounded."""
    time = np.arange(SIZE) / FS
    noise = np.random.default_rng(seed).normal(0, noise_sigma, SIZE)
    return np.clip(amplitude * np.sin(2 * np.pi * TONE * time + 0.3) + noise + 3.5, 0, 7)


def test_full_scale_tone_reads_zero_dbfs():
    result = spectrum.analyse(quantized(3.5, 1e-4), TONE, 40e6)
    assert result["tone_dbfs"] == pytest.approx(0.0, abs=0.05)


def test_half_amplitude_reads_six_db_lower():
    full = spectrum.analyse(quantized(3.5, 1e-3), TONE, 40e6)["tone_dbfs"]
    half = spectrum.analyse(quantized(1.75, 1e-3), TONE, 40e6)["tone_dbfs"]
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_known_snr_in_band():
    # white noise of sigma spreads over fs/2, so 2 MHz holds 2/80 of its power
    amplitude, sigma = 1.75, 0.4
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2e6 / (FS / 2)))
    found = [spectrum.analyse(quantized(amplitude, sigma, seed), TONE, 40e6)["sndr_db"] for seed in range(40)]
    assert np.mean(found) == pytest.approx(expected, abs=1.0)


def test_noise_out_of_band_is_not_counted():
    time = np.arange(SIZE) / FS
    clean = quantized(1.75, 1e-3)
    spur = clean + 0.5 * np.sin(2 * np.pi * 60e6 * time)
    assert spectrum.analyse(spur, TONE, 40e6)["sndr_db"] == pytest.approx(spectrum.analyse(clean, TONE, 40e6)["sndr_db"], abs=1.0)


def test_spur_in_band_is_counted():
    time = np.arange(SIZE) / FS
    clean = quantized(1.75, 1e-3)
    spur = clean + 0.0175 * np.sin(2 * np.pi * 39.4e6 * time)
    # 40 dB below the tone; the three tone bins are filled with the mean of the other eight of the eleven in-band bins
    expected = 40.0 - 10 * np.log10(11 / 8)
    assert spectrum.analyse(spur, TONE, 40e6)["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.analyse(quantized(1.75, 0.1), TONE, 45e6)


def test_incoherent_tone_fails():
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.analyse(quantized(1.75, 0.1), 40.25e6 + 1e3, 40e6)


@pytest.mark.parametrize("codes", [np.full(800, np.nan), np.full(800, 9.0), np.zeros(10), np.zeros((2, 400))])
def test_garbled_record_fails(codes):
    with pytest.raises(ValueError):
        spectrum.analyse(codes, TONE, 40e6)


def test_tone_level_agrees_with_the_in_band_figure():
    codes = quantized(1.75, 0.05)
    assert spectrum.tone_level(codes, TONE) == pytest.approx(spectrum.analyse(codes, TONE, 40e6)["tone_dbfs"], abs=0.05)


def test_tone_level_outside_the_band():
    codes = quantized(1.75, 1e-3)
    assert not spectrum.in_band(SIZE, TONE, 39.19e6)
    assert spectrum.in_band(SIZE, TONE, 40e6)
    assert spectrum.tone_level(codes, TONE) == pytest.approx(-6.02, abs=0.1)


@pytest.mark.parametrize("codes", [np.full(800, np.nan), np.zeros(10)])
def test_tone_level_of_a_garbled_record_fails(codes):
    with pytest.raises(ValueError):
        spectrum.tone_level(codes, TONE)


def test_tone_level_without_a_tone_fails():
    with pytest.raises(spectrum.ToneLost):
        spectrum.tone_level(np.full(SIZE, 3.5), TONE)


def quantized_tone(size, tone_hz, level_dbfs, seed=1):
    """An 8-level code record of a sine with uniform dither of one code step, so the quantization is noise."""
    rng = np.random.default_rng(seed)
    amplitude = spectrum.FULL_SCALE * 10 ** (level_dbfs / 20)
    wave = amplitude * np.sin(2 * np.pi * tone_hz / FS * np.arange(size) + 0.3) + spectrum.FULL_SCALE
    return np.clip(np.round(wave + rng.uniform(-0.5, 0.5, size)), 0, 7)


@pytest.mark.parametrize("level", [-6.0, -12.0])
def test_tone_level_at_reads_a_tone_between_bins(level):
    # 40.78 MHz lies 0.6 of a bin from the nearest one of a 128-sample record
    found = spectrum.tone_level_at(quantized_tone(128, 40.78e6, level), 40.78e6)
    assert found == pytest.approx(level, abs=0.4)


def test_tone_level_at_agrees_with_the_coherent_reading():
    codes = quantized_tone(800, 40.2e6, -6.0, seed=3)
    assert spectrum.tone_level_at(codes, 40.2e6) == pytest.approx(spectrum.tone_level(codes, 40.2e6), abs=0.1)


def test_tone_level_at_refuses_a_tone_at_the_edge():
    with pytest.raises(ValueError):
        spectrum.tone_level_at(quantized_tone(128, 40e6, -6.0), 1e6)
