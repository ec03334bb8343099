import numpy as np
import pytest

from putlock import tester


def test_count_of_40_mhz_is_the_target():
    assert tester.predicted_count(40e6) == tester.TARGET_COUNT
    assert tester.predicted_count(41.875e6) == 134


def counts(table):
    calls = []

    def count_of(code):
        calls.append(code)
        return table[code]

    return count_of, calls


def test_search_keeps_the_last_code_that_still_reaches_the_target():
    # counts fall with the code; 40 MHz lies between codes 6 and 7
    table = [150 - 3 * code for code in range(16)]
    table[6], table[7] = 129, 126
    code, trials = tester.binary_search(counts(table)[0])
    assert code == 6
    assert [trial for trial, _ in trials] == [8, 4, 6, 7]


@pytest.mark.parametrize("table, expected", [([100] * 16, 0), ([200] * 16, 15)])
def test_search_ends_at_either_end_of_the_trim(table, expected):
    count_of, calls = counts(table)
    assert tester.binary_search(count_of)[0] == expected
    assert len(calls) == 4


def test_crossing_frequency_of_a_known_sine():
    time = np.arange(0, 1e-6, 0.2e-9)
    wave = 0.7 * np.sin(2 * np.pi * 40.4e6 * time + 0.4)
    assert tester.crossing_frequency(time, wave, 0.5e-6) == pytest.approx(40.4e6, rel=1e-4)
    assert tester.crossing_frequency(time, -wave, 0.5e-6) == pytest.approx(40.4e6, rel=1e-4)


def test_no_oscillation_is_an_error():
    time = np.arange(0, 1e-6, 0.2e-9)
    with pytest.raises(ValueError):
        tester.crossing_frequency(time, 1e-3 * np.exp(-time / 50e-9), 0.5e-6)


def test_codes_outside_four_bits_are_refused():
    assert tester.code_levels(9, 1.2) == [1.2, 0, 0, 1.2]
    with pytest.raises(ValueError):
        tester.code_levels(16, 1.2)
