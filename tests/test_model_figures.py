import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import __main__ as command
from model import figures
from model.parameters import Parameters
from putlock import testmode
from putlock.design import FS, PERIOD

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
SIZE = 2 ** 14


def tones(*pairs, sigma=1e-4, seed=5):
    """Cosines of (frequency_hz, amplitude in code steps) about the mid code plus white noise, not rounded."""
    time = np.arange(SIZE) / FS
    record = 3.5 + np.random.default_rng(seed).normal(0, sigma, SIZE)
    for frequency, amplitude in pairs:
        record += amplitude * np.cos(2 * np.pi * frequency * time + 0.4)
    return record


# SNDR
def test_sndr_of_a_sine_with_known_noise():
    # rounding to an eighth of a step adds step^2 / 12, and white noise spreads over fs/2, so 2 MHz holds 2/80
    tone, amplitude, sigma, step = figures.coherent(40.2e6, SIZE), 1.75, 0.05, 1 / 8
    expected = 10 * np.log10((amplitude ** 2 / 2) / ((sigma ** 2 + step ** 2 / 12) * 2e6 / (FS / 2)))
    found = [figures.sndr_of(np.round(tones((tone, amplitude), sigma=sigma, seed=seed) / step) * step, tone, 40e6)
             for seed in range(8)]
    assert np.mean(found) == pytest.approx(expected, abs=0.5)


def test_coherent_tone_lies_on_a_bin():
    tone = figures.coherent(39.34e6 + 0.2e6)
    assert tone * figures.RECORD / FS == pytest.approx(round(tone * figures.RECORD / FS), abs=1e-9)
    assert abs(tone - 39.54e6) <= FS / figures.RECORD / 2


# IM3
def two_tone_record(low_dbc, high_dbc, sigma=1e-4):
    first, second = figures.two_tones(40e6, SIZE)
    amplitude = 3.5 * 10 ** (-12 / 20)
    return first, second, tones((first, amplitude), (second, amplitude),
                                (2 * first - second, amplitude * 10 ** (low_dbc / 20)),
                                (2 * second - first, amplitude * 10 ** (high_dbc / 20)), sigma=sigma)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-60.0, -70.0), (-70.0, -60.0), (-55.0, -75.0), (-75.0, -55.0)])
def test_worst_product_is_taken_from_either_side_in_either_order(low_dbc, high_dbc):
    first, second, record = two_tone_record(low_dbc, high_dbc)
    forward = figures.intermodulation(record, first, second, 40e6)
    backward = figures.intermodulation(record, second, first, 40e6)
    assert forward == backward
    assert forward["im3_dbc"] == pytest.approx(max(low_dbc, high_dbc), abs=0.2)
    assert not forward["bound"]


def test_products_under_the_noise_give_a_bound():
    first, second, record = two_tone_record(-150.0, -150.0, sigma=0.01)
    result = figures.intermodulation(record, first, second, 40e6)
    # three bins of white noise of sigma, 2 MHz holding 2/80 of it, against tones of 0.877 code steps
    floor = 10 * np.log10(0.01 ** 2 * 2 / FS * 3 * FS / SIZE / (0.877 ** 2 / 2))
    assert result["bound"]
    assert result["im3_dbc"] == pytest.approx(floor, abs=1.5)


def test_products_outside_the_band_fail():
    first, second = figures.coherent(39.5e6, SIZE), figures.coherent(40.3e6, SIZE)
    record = tones((first, 0.9), (second, 0.9))
    with pytest.raises(ValueError, match="outside the band"):
        figures.intermodulation(record, first, second, 40e6)


@pytest.mark.parametrize("record", [np.full(SIZE, np.nan), np.full(SIZE, 9.0), np.zeros(10)])
def test_garbled_record_fails(record):
    first, second = figures.two_tones(40e6, SIZE)
    with pytest.raises(ValueError):
        figures.intermodulation(record, first, second, 40e6)
    with pytest.raises(ValueError):
        figures.sndr_of(record, first, 40e6)


def test_model_im3_does_not_depend_on_the_tone_order(monkeypatch):
    params = replace(Parameters.load(NOMINAL), cubic_per_v2=0.5)
    forward = figures.im3(params)
    first, second = figures.two_tones(params.f0_hz)
    monkeypatch.setattr(figures, "two_tones", lambda center: (second, first))
    assert figures.im3(params) == forward


# DYNAMIC RANGE
COARSE = np.array(figures.COARSE_LEVELS_DBFS)


def test_noise_floor_skips_the_idle_levels():
    # 1:1 at 56 dB over the noise floor from -33 dBFS up, with scatter, and far under it below
    scatter = np.resize([0.8, -0.6, 0.3, -0.9], COARSE.size)
    sndrs = np.where(COARSE >= -33, COARSE + 56 + scatter, -math.inf)
    sndrs[COARSE == -36] = -36 + 48
    offset, used = figures.small_signal(COARSE, sndrs)
    assert used == [-33.0, -30.0, -27.0, -24.0]
    assert offset == pytest.approx(56 + np.mean(scatter[COARSE >= -33][:4]))


@pytest.mark.parametrize("sndrs", [2 * COARSE + 100, np.full(COARSE.size, -math.inf)])
def test_no_noise_floor_fails(sndrs):
    with pytest.raises(ValueError):
        figures.small_signal(COARSE, sndrs)


@pytest.mark.parametrize("points, held", [
    ([(-3, 53.0, False), (-2, 54.0, False), (-1, 55.0, True), (0, 20.0, True)], -2),
    ([(-3, 53.0, False), (-2, 47.9, False), (-1, 55.0, False)], -3),
    ([(-3, 53.0, False), (-2, 48.1, False), (-1, 55.0, False)], -1),
])
def test_largest_held_level(points, held):
    assert figures.largest_held(points, 56.0) == held


def test_nothing_held_fails():
    with pytest.raises(ValueError):
        figures.largest_held([(-11, 20.0, False)], 56.0)


def sweep(bottom_of_trend, lost_under, overloaded_from=-2.0, floor=56.0):
    """A level_point stand-in: SNDR 1:1 at floor over the noise from bottom_of_trend up, 10 dB under the trend
    between lost_under and there (the edge of a dead zone), and the tone lost under lost_under."""
    def point(params, level, seed):
        if level < lost_under:
            return -math.inf, False
        sndr = level + floor if level >= bottom_of_trend else level + floor - 10
        return (sndr - 10, True) if level >= overloaded_from else (sndr, False)
    return point


def test_dr_of_a_loop_without_dead_zone(monkeypatch):
    monkeypatch.setattr(figures, "level_point", sweep(bottom_of_trend=-90, lost_under=-90))
    lines = []
    # held at -3 dBFS; SNDR reaches 0 dB at -56 dBFS, found between -54 and -57 and then in 1 dB steps
    assert figures.dr_db(None, report=lines.append) == pytest.approx(-3 + 56)
    text = "\n".join(lines)
    assert "noise floor at -56.0 dBFS" in text
    assert "-55: 1.0, -56: 0.0" in text
    assert "-2: 44.0 overloaded" in text and "-1:" not in text


def test_dr_of_a_loop_with_a_dead_zone_is_not_extrapolated(monkeypatch):
    # 1:1 at 56 dB down to -36 dBFS, 10 dB under that trend down to -44 dBFS (2 dB there), lost below
    monkeypatch.setattr(figures, "level_point", sweep(bottom_of_trend=-36, lost_under=-44))
    lines = []
    found = figures.dr_db(None, report=lines.append)
    # the first level under 0 dB going down is -45, whose tone is lost, so the crossing is the level above it;
    # the trend of the upper levels would have put it at -56 dBFS
    assert found == pytest.approx(-3 + 44)
    assert "SNDR falls to 0 dB at -44.00 dBFS" in lines


def test_dr_interpolates_between_the_levels_around_0_db(monkeypatch):
    def point(params, level, seed):
        return (level + 50 if level >= -45 else level + 40), False
    monkeypatch.setattr(figures, "level_point", point)
    # -45 dBFS reads 5 dB and the 1 dB step under it -6 dB, so 0 dB lies 5/11 of the way from -45 to -46
    assert figures.dr_db(None, report=lambda line: None) == pytest.approx(3 - (-45 - 5 / 11))


def test_dr_is_a_bound_where_snr_never_falls_to_0_db(monkeypatch):
    def point(params, level, seed):
        return level + 120, level >= 3
    monkeypatch.setattr(figures, "level_point", point)
    lines = []
    assert figures.dr_db(None, report=lines.append) == pytest.approx(2 - figures.LOWEST_LEVEL_DBFS)
    assert any("lower bound" in line for line in lines)


@pytest.mark.parametrize("points, crossing", [
    ([(-30, 20.0), (-33, 10.0), (-36, -5.0)], -35.0),
    ([(-30, 20.0), (-33, -math.inf)], -30.0),
    ([(-30, 20.0), (-33, 0.0)], -33.0),
    ([(-30, 20.0), (-33, 5.0)], None),
])
def test_zero_crossing(points, crossing):
    assert figures.zero_crossing(points) == crossing


@pytest.mark.parametrize("points", [[(-30, 20.0), (-27, -1.0)], [(-30, -1.0), (-33, -2.0)],
                                    [(-30, math.nan), (-33, -2.0)]])
def test_zero_crossing_refuses_a_bad_sweep(points):
    with pytest.raises(ValueError):
        figures.zero_crossing(points)


def test_overload_counts_samples_beyond_one_step():
    params = Parameters.load(NOMINAL)
    inside = np.full(1000, 0.3)
    assert not figures.overloaded(params, inside)
    assert figures.overloaded(params, np.r_[inside[:980], np.full(20, 0.33)])
    assert not figures.overloaded(params, np.r_[inside[:995], np.full(5, -0.33)])


# TEST MODE
@pytest.mark.parametrize("f_hz, count", [(40e6, 128), (41.875e6, 134), (36.25e6, 116)])
def test_count_of_an_oscillation(f_hz, count):
    for phase in np.linspace(0.1, 6.2, 7):
        assert abs(figures.testmode_count(f_hz, phase) - count) <= 1
    assert testmode.oscillation_hz(count) == pytest.approx(f_hz)


def test_count_agrees_with_the_counter_rtl(tmp_path):
    # TEST is seen at sample 10 and synchronised on the next falling edge, so the wait ends at sample 10 + 65
    start, clocks = 10, 340
    for f_hz, phase in [(40.3e6, 0.3), (41.9e6, 2.0), (38.7e6, 4.4)]:
        msb = (np.sin(2 * np.pi * f_hz * np.arange(clocks) * PERIOD + phase) > 0).astype(int)
        test = (np.arange(clocks) >= start).astype(int)
        count, done = testmode.replay(np.c_[msb, test], tmp_path)
        assert done == 1
        assert figures.testmode_count(f_hz, phase + 2 * np.pi * f_hz * (start + 65) * PERIOD) == count


# COMMAND
def test_command_prints_parameters_and_figures(capsys):
    assert command.main([str(NOMINAL)]) == 0
    output = capsys.readouterr().out
    assert "nominal value, not measured" in output and "loop k 0.7200" in output
    figures_found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    assert set(figures_found) == {"sndr_db", "dr_db", "im3_dbc"}
    assert 40 < figures_found["sndr_db"] < 60 and figures_found["im3_dbc"] < -30


@pytest.mark.parametrize("text", [None, "{not json", '{"corner": "tt"}'])
def test_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys, text):
    path = tmp_path / "params.json"
    if text is not None:
        path.write_text(text)
    assert command.main([str(path)]) == 1
    assert "Error:" in capsys.readouterr().err
