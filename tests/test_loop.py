import math

import numpy as np
import pytest

from putlock import loop, sim
from putlock.design import PERIOD

VDD = 1.2


def bits_file(tmp_path, codes, start_clock=0, delay=0.3e-9, edge=40e-12):
    """wrdata columns of D0..D6 for a thermometer code that changes delay after each rising clock edge."""
    times = [0.0]
    for index in range(len(codes)):
        change = loop.FIRST_EDGE + (start_clock + index) * PERIOD + delay
        times += [change, change + edge]
    times.append(times[-1] + PERIOD)
    columns = []
    for bit in range(7):
        levels = [VDD * (codes[0] > bit)]
        for index, code in enumerate(codes):
            previous = codes[index - 1] if index else codes[0]
            levels += [VDD * (previous > bit), VDD * (code > bit)]
        levels.append(VDD * (codes[-1] > bit))
        columns += [times, levels]
    path = tmp_path / "bits.txt"
    np.savetxt(path, np.array(columns).T)
    return path


def test_codes_read_back_at_falling_edges(tmp_path):
    codes = [0, 7, 3, 4, 1, 6, 2, 5, 3, 3]
    found, faults = loop.read_bits(bits_file(tmp_path, codes), loop.sample_times(len(codes), 0), VDD)
    assert list(found.sum(axis=0)) == codes
    assert list(found[3]) == [code > 3 for code in codes]
    assert faults == {"unsettled_bits": 0, "bubbles": 0}


def test_late_decisions_are_read_as_unsettled(tmp_path):
    codes = [0, 7, 0, 7]
    # an edge that ends at the falling clock edge leaves bits half way at the sample
    path = bits_file(tmp_path, codes, delay=PERIOD / 2 - 20e-12, edge=40e-12)
    _, faults = loop.read_bits(path, loop.sample_times(len(codes), 0), VDD)
    assert faults["unsettled_bits"] > 0


def test_sample_times_fall_half_a_period_after_each_edge():
    times = loop.sample_times(3, 64)
    assert times[0] == pytest.approx(loop.FIRST_EDGE + 64.5 * PERIOD)
    assert np.diff(times) == pytest.approx([PERIOD, PERIOD])
    assert loop.decision_times(3, 64) == pytest.approx(times - PERIOD / 2)


def test_garbled_bits_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 0 0\n1 1 1\n")
    with pytest.raises(sim.SimulationFailed):
        loop.read_bits(path, loop.sample_times(2, 0), VDD)


def test_missing_bits_file_fails(tmp_path):
    with pytest.raises(OSError):
        loop.read_bits(tmp_path / "bits.txt", loop.sample_times(2, 0), VDD)


def test_stimulus_sets_the_trim_bits_most_significant_first():
    text = loop.stimulus(VDD, 9, 0.1)
    assert f"vtrim3 trim3_src 0 {VDD}" in text and "vtrim0 trim0_src 0 1.2" in text
    assert "vtrim2 trim2_src 0 0.0" in text and "vtrim1 trim1_src 0 0.0" in text


def test_stimulus_steps_every_trim_bit_from_the_previous_code():
    text = loop.stimulus(VDD, 9, 0.1, previous_code=6, code_at=50e-9)
    assert f"vtrim3 trim3_src 0 pwl(0 0.0 5.0000e-08 0.0 5.0050e-08 {VDD})" in text
    assert f"vtrim2 trim2_src 0 pwl(0 {VDD} 5.0000e-08 {VDD} 5.0050e-08 0.0)" in text
    assert f"vtrim0 trim0_src 0 pwl(0 0.0 5.0000e-08 0.0 5.0050e-08 {VDD})" in text


def test_stimulus_asserts_test_at_the_given_time():
    assert "vtest test_src 0 pwl(0 0.0 2.0000e-07 0.0 2.0005e-07 1.2)" in loop.stimulus(VDD, 9, 0.1, test_at=200e-9)
    assert "vtest test_src 0 0.0" in loop.stimulus(VDD, 9, 0.1)


def test_record_is_full_at_tt_and_short_elsewhere(monkeypatch):
    monkeypatch.delenv("PUTLOCK_LOOP_RECORD", raising=False)
    assert loop.record_length("tt") == (loop.SETTLE_CLOCKS, loop.RECORD)
    assert loop.record_length("slow_cold") == (loop.SHORT_SETTLE_CLOCKS, loop.SHORT_RECORD)
    monkeypatch.setenv("PUTLOCK_LOOP_RECORD", "800")
    assert loop.record_length("slow_cold") == (loop.SETTLE_CLOCKS, loop.RECORD)
    monkeypatch.setenv("PUTLOCK_LOOP_RECORD", "400")
    with pytest.raises(ValueError):
        loop.record_length("slow_cold")


def test_tone_sits_above_the_trimmed_centre_away_from_tt():
    assert loop.tone_frequency("tt", 39.34e6) == 40.2e6
    # 0.2 MHz above 39.34 is bin 197.7: bin 198 shares a factor with 800, bin 197 does not
    assert loop.tone_frequency("slow_hot", 39.34e6) == pytest.approx(39.4e6)
    # bin 203.9: 204 and 205 share factors with 800
    assert loop.tone_frequency("slow_cold", 40.58e6) == pytest.approx(40.6e6)
    assert loop.tone_frequency("fast_cold", 40.42e6) == pytest.approx(40.6e6)


@pytest.mark.parametrize("f_trim", [38.1e6, 39.34e6, 40.0e6, 40.58e6, 41.77e6])
def test_tone_bin_shares_no_factor_with_the_record(f_trim):
    index = loop.tone_frequency("slow_cold", f_trim) * loop.RECORD / 160e6
    assert abs(index - round(index)) < 1e-9
    assert math.gcd(round(index), loop.RECORD) == 1
    assert abs(index - (f_trim + loop.TONE_OFFSET) * loop.RECORD / 160e6) <= 2


def test_tone_offset_moves_the_tone_at_every_corner(monkeypatch):
    monkeypatch.delenv("PUTLOCK_TONE_OFFSET_MHZ", raising=False)
    assert loop.tone_offset() is None
    monkeypatch.setenv("PUTLOCK_TONE_OFFSET_MHZ", "0.4")
    assert loop.tone_offset() == pytest.approx(0.4e6)
    # 0.4 MHz above 39.34 is bin 198.7, and bin 199 shares no factor with 800
    assert loop.tone_frequency("slow_hot", 39.34e6, loop.tone_offset()) == pytest.approx(39.8e6)
    # with an offset, tt leaves 40.2 MHz too: 0.6 MHz above 39.98 is bin 202.9
    assert loop.tone_frequency("tt", 39.98e6, 0.6e6) == pytest.approx(40.6e6)


@pytest.mark.parametrize("asked", ["-0.1", "0.95", "nan", "wide"])
def test_tone_offset_outside_the_channel_is_refused(monkeypatch, asked):
    monkeypatch.setenv("PUTLOCK_TONE_OFFSET_MHZ", asked)
    with pytest.raises(ValueError):
        loop.tone_offset()


def test_level_is_minus_6_dbfs_unless_set(monkeypatch):
    monkeypatch.delenv("PUTLOCK_LEVEL_DBFS", raising=False)
    assert loop.input_level() == -6.0
    monkeypatch.setenv("PUTLOCK_LEVEL_DBFS", "-40")
    assert loop.input_level() == -40.0


@pytest.mark.parametrize("asked", ["-81", "0.5", "nan", "-inf", "-40dB", "weak"])
def test_level_out_of_range_or_not_a_number_is_refused(monkeypatch, asked):
    monkeypatch.setenv("PUTLOCK_LEVEL_DBFS", asked)
    with pytest.raises(ValueError):
        loop.input_level()


def test_bad_level_is_refused_before_the_trim_search(monkeypatch, tmp_path):
    for name, value in [("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("VDD", VDD), ("CORNER", "slow_hot")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (tmp_path / "header.spice").write_text("* slow_hot\n")
    monkeypatch.setattr(sim, "require_transistors", lambda netlist, cells: None)
    monkeypatch.setattr(loop.trim_search, "search", lambda env: pytest.fail("the trim search ran"))
    monkeypatch.setenv("PUTLOCK_LEVEL_DBFS", "-90")
    with pytest.raises(ValueError):
        loop.main()


def sines(bins_and_steps, size=loop.RECORD):
    """Codes about the mid code holding a sine of the given peak, in code steps, at each bin."""
    samples = np.arange(size)
    return 3.5 + sum(step * np.sin(2 * np.pi * index * samples / size) for index, step in bins_and_steps)


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_weak_tone_between_strong_neighbours_is_reported_lost(capsys):
    # bin 197 is 39.4 MHz; bins 194 and 200 fill the side bins that its level is judged against
    loop.report_tone(sines([(194, 0.5), (197, 0.01), (200, 0.5)]), 39.4e6, 39.2e6)
    out, err = capsys.readouterr()
    assert "tone lost" in err
    figures = printed(out)
    assert figures.keys() == {"tone_bound_dbfs"}
    assert figures["tone_bound_dbfs"] == pytest.approx(20 * math.log10(0.01 / 3.5), abs=0.1)


def test_clear_tone_gives_level_and_sndr(capsys):
    rng = np.random.default_rng(2)
    codes = np.clip(np.round(sines([(197, 3.5 / 2)]) + rng.uniform(-0.5, 0.5, loop.RECORD)), 0, 7)
    loop.report_tone(codes, 39.4e6, 39.2e6)
    out, err = capsys.readouterr()
    assert "tone lost" not in err
    figures = printed(out)
    assert figures.keys() == {"tone_dbfs", "sndr_db"}
    assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.3)
