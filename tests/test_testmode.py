import numpy as np
import pytest

from putlock import sim, testmode
from putlock.design import PERIOD
from putlock.loop import FIRST_EDGE


def test_count_of_a_40_mhz_oscillation():
    # 256 clocks at 160 MHz hold 64 cycles of 40 MHz, each with two edges
    assert testmode.oscillation_hz(128) == pytest.approx(40e6)
    assert testmode.oscillation_hz(134) == pytest.approx(41.875e6)


def record(tmp_path, msb, test, vdd=1.2, step=PERIOD / 25):
    """A wrdata file of MSB and TEST waveforms given as one level per clock, changing just after each rising edge."""
    time = np.arange(0, FIRST_EDGE + len(msb) * PERIOD, step)
    clock = np.clip(np.floor((time - FIRST_EDGE - 0.1 * PERIOD) / PERIOD).astype(int), 0, len(msb) - 1)
    path = tmp_path / "msb.txt"
    np.savetxt(path, np.c_[time, vdd * np.asarray(msb)[clock], time, vdd * np.asarray(test)[clock]])
    return path


def test_samples_are_taken_at_the_falling_edges(tmp_path):
    msb = [0, 1, 1, 0, 1]
    test = [0, 0, 1, 1, 1]
    samples, unsettled = testmode.msb_samples(record(tmp_path, msb, test), 5, 1.2)
    assert samples.tolist() == [list(pair) for pair in zip(msb, test)]
    assert unsettled == 0


def test_a_sample_near_half_supply_is_counted_as_unsettled(tmp_path):
    path = record(tmp_path, [0.5, 1, 0], [1, 1, 1])
    assert testmode.msb_samples(path, 3, 1.2)[1] == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "msb.txt"
    path.write_text("0 0.1 0\n")
    with pytest.raises(sim.SimulationFailed):
        testmode.msb_samples(path, 3, 1.2)


def counter_input(clocks, half_period, test_from=10):
    test = (np.arange(clocks) >= test_from).astype(int)
    msb = ((np.arange(clocks) // half_period) % 2).astype(int)
    return np.c_[msb, test]


@pytest.mark.parametrize("half_period, count", [(2, 128), (1, 256), (4, 64)])
def test_counter_counts_both_edges_over_its_window(tmp_path, half_period, count):
    assert testmode.replay(counter_input(400, half_period), tmp_path) == (count, 1)


def test_counter_short_of_its_window_is_not_done(tmp_path):
    assert testmode.replay(counter_input(200, 2), tmp_path)[1] == 0


def test_counter_refuses_a_garbled_sample(tmp_path):
    samples = counter_input(40, 2)
    samples[5, 0] = 2
    with pytest.raises(sim.SimulationFailed):
        testmode.replay(samples, tmp_path)
