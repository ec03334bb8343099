import hashlib
import json
import math
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

from model import dither, loop
from model.parameters import Parameters
from putlock import spectrum
from putlock.design import FS, PERIOD, VFS

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
STEP = 0.08
GAIN = 1.2
SCALE = 4800.0


def nominal(**changes):
    return replace(Parameters.load(NOMINAL), **changes)


def ideal(k, noise_dbfs=None):
    """No damping, delay, lag, compression or dither, equal cells and thresholds every STEP about zero."""
    unit = k * STEP / (2 * GAIN * SCALE)
    density = 0.0 if noise_dbfs is None else VFS ** 2 / 2 * 10 ** (noise_dbfs / 10) / 2e6
    return nominal(q=1e9, f0_hz=FS / 4, scale_ohm=SCALE, buffer_gain=GAIN, buffer_lag_s=0.0, cubic_per_v2=0.0,
                   thresholds_v=tuple((i - 3) * STEP for i in range(7)), cell_currents_a=(unit,) * 7,
                   input_siemens=7 * unit / VFS, edge_table=((0.01, 0.0),), noise_v2_per_hz=density,
                   dither_v=(0.0,) * 4)


def loop_impulse(k, count):
    """Coefficients of L(z) = k (z^-1 - z^-2) / (1 + z^-2)."""
    impulse = np.zeros(count)
    impulse[0] = 1
    return signal.lfilter([0, k, -k], [1, 0, 1], impulse)


def bit_rows(count, cell=None, rows=()):
    bits = np.zeros((count, 7), dtype=int)
    bits[:, :4] = 1
    for row in rows:
        bits[row, cell] = 1
    return bits


# PULSE RESPONSE
@pytest.mark.parametrize("k", [0.5, 0.9])
def test_one_cell_pulse_follows_the_loop_filter(k):
    params, count, start = ideal(k), 16, 2
    _, base = loop.record(params, [], count, noise=False, bits=bit_rows(count))
    _, pulsed = loop.record(params, [], count, noise=False, bits=bit_rows(count, 5, [start]))
    expected = np.zeros(count)
    expected[start:] = -loop_impulse(k, count - start)
    assert (pulsed - base) / STEP == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("k", [0.5, 0.9])
def test_one_cell_step_follows_the_loop_filter(k):
    params, count, start = ideal(k), 16, 3
    _, base = loop.record(params, [], count, noise=False, bits=bit_rows(count))
    _, stepped = loop.record(params, [], count, noise=False, bits=bit_rows(count, 6, range(start, count)))
    expected = np.zeros(count)
    expected[start:] = -np.cumsum(loop_impulse(k, count - start))
    assert (stepped - base) / STEP == pytest.approx(expected, abs=1e-6)


# QUANTIZATION NOISE
def ntf_noise_dbfs(k):
    """Uniform quantization noise of one code step squared over 12, through the NTF, in 2 MHz about fs/4."""
    def shaped(frequency):
        z = np.exp(2j * np.pi * frequency / FS)
        return abs((1 + z ** -2) / (1 + k / z + (1 - k) / z ** 2)) ** 2
    power = integrate.quad(shaped, FS / 4 - 1e6, FS / 4 + 1e6)[0] / (FS / 2) / 12
    return 10 * np.log10(power / spectrum.FULL_SCALE ** 2 * 2)


@pytest.mark.parametrize("k", [0.6, 1.0])
def test_in_band_noise_follows_the_ntf(k):
    # A dither 20 dB under the quantization noise breaks up the idle patterns of this low-order loop. The
    # tolerance covers the quantization error that is not white: 1.2 dB at most from k = 0.5 to 1.0.
    params, size = ideal(k, noise_dbfs=-80.0), 2 ** 15
    tone = round((FS / 4 + 0.2e6) * size / FS) * FS / size
    found = []
    for seed in (0, 1):
        for level in (-6.0, -12.0):
            result = spectrum.analyse(loop.simulate(params, [(tone, level)], size, seed=seed), tone, FS / 4)
            found.append(10 ** ((result["tone_dbfs"] - result["sndr_db"]) / 10))
    assert 10 * np.log10(np.mean(found)) == pytest.approx(ntf_noise_dbfs(k), abs=1.5)


def test_ntf_noise_falls_with_k():
    assert ntf_noise_dbfs(1.0) - ntf_noise_dbfs(0.6) == pytest.approx(-4.45, abs=0.05)


# EXACT INTEGRATION
def test_edges_and_tone_against_a_fine_grid():
    # damped, detuned, with lag, overdrive-dependent edges, unequal cells and a tone, the loop forced open
    params = nominal(q=30.0, f0_hz=39.5e6, buffer_lag_s=0.2e-9, edge_table=((0.002, 0.6e-9), (0.08, 0.3e-9)),
                     cell_currents_a=(4.6e-6, 5.3e-6, 4.9e-6, 5.1e-6, 5.4e-6, 4.8e-6, 5.0e-6))
    count, tone = 40, (40.1e6, -20.0)
    bits = np.random.default_rng(3).integers(0, 2, (count, 7))
    _, flash = loop.record(params, [tone], count, noise=False, bits=bits)

    # reference: the transfer function on a grid of PERIOD / 2000 from rest at the first sample
    lag, grid = params.buffer_lag_s, PERIOD / 2000
    times = -lag + np.arange(count * 2000 + 1) * grid
    amplitude = params.input_siemens * VFS * 10 ** (tone[1] / 20)
    current = -amplitude * np.cos(2 * np.pi * tone[0] * times)
    steps = 2 * np.array(params.cell_currents_a)
    current += np.sum(steps * (bits[0] - 0.5))
    for n in range(1, count):
        for i in np.flatnonzero(bits[n] != bits[n - 1]):
            edge = n * PERIOD + params.delay_s(flash[n] - params.thresholds_v[i])
            current += np.where(times >= edge, steps[i] * (1 if bits[n][i] else -1), 0.0)
    w0 = 2 * np.pi * params.f0_hz
    system = ([-params.scale_ohm * w0, 0], [1, w0 / params.q, w0 ** 2])
    _, output, _ = signal.lsim(system, current, times - times[0], interp=False)
    reference = params.buffer_gain * output[:count * 2000:2000] + dither.levels(params.dither_v, count)
    assert flash == pytest.approx(reference, abs=2e-3 * np.max(np.abs(reference)))


def test_compression_acts_on_the_resonator_output():
    # fixed edges, because the overdrive that sets them moves with the compression
    bits = np.random.default_rng(8).integers(0, 2, (24, 7))
    params = nominal(edge_table=((0.01, 0.3e-9),))
    _, linear = loop.record(params, [(40.1e6, -6.0)], 24, noise=False, bits=bits)
    _, compressed = loop.record(replace(params, cubic_per_v2=2.0), [(40.1e6, -6.0)], 24, noise=False, bits=bits)
    offset = dither.levels(params.dither_v, 24)
    output = (linear - offset) / GAIN
    assert compressed == pytest.approx(GAIN * (output - 2.0 * output ** 3) + offset, abs=1e-12)
    assert np.max(np.abs(compressed - linear)) > 1e-3


def test_tone_order_does_not_matter():
    params = nominal()
    tones = [(39.8e6, -12.0), (40.2e6, -14.0)]
    assert np.array_equal(loop.simulate(params, tones, 4096), loop.simulate(params, tones[::-1], 4096))


def test_codes_lead_the_input_by_half_a_period():
    # the DAC's held codes act at the middle of their period, so the codes run half a period ahead of the input
    size = 4096
    tone = round(40.2e6 * size / FS) * FS / size
    codes = loop.simulate(ideal(0.8), [(tone, -6.0)], size, settle=0, noise=False)
    phasor = np.sum((codes - 3.5) * np.exp(-2j * np.pi * tone * np.arange(size) / FS))
    assert np.degrees(np.angle(phasor)) == pytest.approx(360 * tone * PERIOD / 2, abs=3)


# NOISE AND LEVELS
def test_input_noise_sets_the_sndr():
    # -40 dBFS in band, far above the quantization noise, against a -6 dBFS tone
    params = nominal(noise_v2_per_hz=VFS ** 2 / 2 * 1e-4 / 2e6)
    size = 2 ** 15
    tone = round(40.2e6 * size / FS) * FS / size
    found = [spectrum.analyse(loop.simulate(params, [(tone, -6.0)], size, seed=seed), tone, 40e6)["sndr_db"]
             for seed in (0, 1)]
    assert np.mean(found) == pytest.approx(34.0, abs=0.7)


def test_noise_is_seeded():
    params, tones = nominal(), [(40.2e6, -6.0)]
    assert np.array_equal(loop.simulate(params, tones, 2048, seed=4), loop.simulate(params, tones, 2048, seed=4))
    assert not np.array_equal(loop.simulate(params, tones, 2048, seed=4), loop.simulate(params, tones, 2048, seed=5))


def test_full_scale_tone_level():
    size = 2 ** 14
    tone = round(40.2e6 * size / FS) * FS / size
    codes = loop.simulate(nominal(), [(tone, -6.0)], size)
    assert codes.min() >= 0 and codes.max() <= 7 and len(codes) == size
    assert spectrum.analyse(codes, tone, 40e6)["tone_dbfs"] == pytest.approx(-6.0, abs=0.5)


def test_record_time():
    start = time.perf_counter()
    loop.simulate(nominal(), [(40.2e6, -6.0)], 2 ** 16)
    assert time.perf_counter() - start < 20


# BAD INPUT
def test_delay_past_a_period_fails():
    with pytest.raises(ValueError, match="period"):
        loop.simulate(nominal(edge_table=((0.01, 6.2e-9),)), [], 16)


@pytest.mark.parametrize("tones", [[(0.0, -6.0)], [(90e6, -6.0)]])
def test_tone_outside_the_nyquist_band_fails(tones):
    with pytest.raises(ValueError):
        loop.simulate(nominal(), tones, 16)


def test_garbled_forced_bits_fail():
    with pytest.raises(ValueError):
        loop.record(nominal(), [], 4, bits=np.full((4, 7), 2))


def test_a_diverging_loop_is_an_overload_in_the_level_sweep():
    # poles in the right half plane with a weak loop: the input alone drives the state beyond every bound
    params = nominal(q=-5.0, cell_currents_a=(1e-9,) * 7)
    with pytest.raises(loop.Diverged):
        loop.simulate(params, [(40.2e6, 0.0)], 4096)
    from model import figures
    assert figures.level_point(params, 0.0, 0) == (-math.inf, True)


# DITHER
def test_register_follows_its_recurrence():
    rows = dither.states(300, start=(1, 0, 1, 1, 0, 0, 1))
    for now, after in zip(rows, rows[1:]):
        q1, q2, q3, q4, q5, q6, q7 = now
        empty = int(not any((q1, q2, q3, q4, q5, q6)))
        assert tuple(after) == (q6 ^ q7 ^ empty, q1, q2, q3, q4, q5, q6)


@pytest.mark.parametrize("start", [(0,) * 7, (1,) * 7])
def test_register_runs_through_all_128_states(start):
    rows = [tuple(row) for row in dither.states(3 * 128 + 5, start)]
    assert len(set(rows[:128])) == 128
    assert rows[128:] == rows[:-128]


def test_register_refuses_a_bad_start():
    with pytest.raises(ValueError):
        dither.states(8, start=(0, 1, 2, 0, 0, 0, 0))
    with pytest.raises(ValueError):
        dither.states(8, start=(0,) * 6)


def test_dither_levels_of_the_first_decisions():
    # from the empty register a single one walks down the stages, met by the taps q1, q3, q4 and q6 in turn
    w1, w3, w4, w6 = 0.004, 0.003, 0.002, 0.001
    low = -w1 - w3 - w4 - w6
    found = dither.levels((w1, w3, w4, w6), 7)
    assert found == pytest.approx([low, low + 2 * w1, low, low + 2 * w3, low + 2 * w4, low, low + 2 * w6], abs=1e-15)


@pytest.mark.parametrize("level, digest", [
    (-6.0, "29e994329cf2c2ee782f8567251c93021e6c458bb6424f836b25f18eea4bdaed"),
    (-50.0, "403088b5a758f34de19cf1f4cc80dd0d0454f9c54c4d96b7cb9d27f6320738ea"),
])
def test_zero_weights_give_the_codes_of_the_loop_without_dither(level, digest):
    # digests of the codes of the model before the dither entered the flash input
    codes = loop.simulate(nominal(dither_v=(0.0,) * 4), [(40.2e6, level)], 4096)
    assert hashlib.sha256(codes.astype(np.int8).tobytes()).hexdigest() == digest


def test_dither_lifts_a_tone_out_of_the_dead_zone():
    from model import figures
    params = nominal()
    assert params.dither_v == pytest.approx(dither.DESIGN_V)
    lost, _ = figures.level_point(replace(params, dither_v=(0.0,) * 4), -50.0, 0)
    assert lost == -math.inf or lost < -20

    tone = figures.coherent(params.f0_hz + figures.TONE_OFFSET_HZ)
    codes = loop.simulate(params, [(tone, -50.0)], figures.RECORD, figures.SETTLE)
    found = spectrum.analyse(codes, tone, params.f0_hz)
    assert found["tone_dbfs"] == pytest.approx(-50.0, abs=2.0)
    assert found["sndr_db"] > 3


def test_forced_bits_keep_the_dither_on_the_flash_input():
    # fixed edges, so that the dither moves no DAC edge and the flash records differ by the dither alone
    count = 160
    bits = np.random.default_rng(11).integers(0, 2, (count, 7))
    params = nominal(edge_table=((0.01, 0.3e-9),))
    _, plain = loop.record(replace(params, dither_v=(0.0,) * 4), [(40.1e6, -20.0)], count, noise=False, bits=bits)
    w1, w3, w4, w6 = dither.DESIGN_V
    variants = {"design": (w1, w3, w4, w6), "q1 and q4 swapped": (w4, w3, w1, w6),
                "doubled": (2 * w1, 2 * w3, 2 * w4, 2 * w6), "inverted": (-w1, -w3, -w4, -w6)}
    records = {}
    for name, weights in variants.items():
        _, flash = loop.record(replace(params, dither_v=weights), [(40.1e6, -20.0)], count, noise=False, bits=bits)
        assert flash - plain == pytest.approx(dither.levels(weights, count), abs=1e-12)
        records[name] = flash
    for name in ("q1 and q4 swapped", "doubled", "inverted"):
        assert np.max(np.abs(records[name] - records["design"])) > 0.3 * np.sum(np.abs(dither.DESIGN_V))
