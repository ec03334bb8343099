import numpy as np
import pytest

from putlock import thresholds

NOMINAL = (np.arange(7) - 3) * 0.08


def ladder_record(levels, noise=0.0, count=4000, seed=1):
    generator = np.random.default_rng(seed)
    inputs = generator.uniform(-0.4, 0.4, count)
    seen = inputs + generator.normal(0, noise, count) if noise else inputs
    return inputs, np.array([seen > level for level in levels])


def test_thresholds_of_an_uneven_ladder():
    levels = NOMINAL + np.array([-0.026, 0.003, 0.021, -0.004, 0.016, -0.034, 0.027])
    found = thresholds.thresholds(*ladder_record(levels))
    assert sorted(found) == list(range(7))
    assert np.max(np.abs(np.array(list(found.values())) - levels)) < 0.002


def test_thresholds_under_decision_noise():
    found = thresholds.thresholds(*ladder_record(NOMINAL, noise=0.005))
    assert np.max(np.abs(np.array(list(found.values())) - NOMINAL)) < 0.004


def test_comparators_that_never_toggle_are_left_out():
    inputs, bits = ladder_record(NOMINAL)
    inside = np.abs(inputs) < 0.2
    found = thresholds.thresholds(inputs[inside], bits[:, inside])
    assert sorted(found) == [1, 2, 3, 4, 5]
    assert thresholds.step(found) == pytest.approx(0.08, abs=0.001)


def ladder(levels):
    return dict(enumerate(levels))


def test_step_of_the_nominal_ladder():
    assert thresholds.step(ladder(NOMINAL)) == pytest.approx(0.08)
    assert thresholds.step(ladder(2 * NOMINAL)) == pytest.approx(0.16)
    assert thresholds.step(ladder(NOMINAL[::-1])) == pytest.approx(-0.08)
    assert thresholds.step({2: -0.08, 5: 0.16}) == pytest.approx(0.08)
    with pytest.raises(ValueError):
        thresholds.step({3: 0.0})


def test_loop_coefficient_of_the_plan():
    assert thresholds.loop_coefficient(4800, 5e-6, 1.0, 0.08) == pytest.approx(0.6)
    assert thresholds.loop_coefficient(4800, 5e-6, 0.5, 0.08) == pytest.approx(0.3)


def test_reversed_ladder_has_no_coefficient():
    with pytest.raises(ValueError):
        thresholds.loop_coefficient(4800, 5e-6, 1.0, thresholds.step(ladder(NOMINAL[::-1])))


def test_gain_in_both_directions():
    inputs = np.linspace(-0.3, 0.3, 101)
    outputs = 0.9 * inputs + 0.6
    assert thresholds.gain(outputs, inputs) == pytest.approx(0.9)
    assert thresholds.gain(inputs, outputs) == pytest.approx(1 / 0.9)
    assert thresholds.gain(-outputs, inputs) == pytest.approx(-0.9)


def test_inverted_comparator_fails():
    inputs, bits = ladder_record([0.08])
    with pytest.raises(ValueError):
        thresholds.threshold(inputs, ~bits[0])


def test_bisection_closed_in_on_the_threshold():
    # the last two trials lie 19 uV apart near 170.67 mV and decide both ways, as a running comparator can
    levels = np.array([0.170662, 0.140757, 0.165575, 0.160236, 0.170681])
    decisions = np.array([1, 0, 0, 0, 0], bool)
    with pytest.raises(ValueError):
        thresholds.threshold(levels, decisions)
    assert thresholds.threshold(levels, decisions, resolution=0.5e-3) == pytest.approx(0.17067, abs=1e-5)
    assert thresholds.threshold(-levels, ~decisions, resolution=0.5e-3) == pytest.approx(-0.17067, abs=1e-5)


def test_resolution_does_not_hide_an_inverted_comparator():
    inputs, bits = ladder_record([0.08])
    with pytest.raises(ValueError):
        thresholds.threshold(inputs, ~bits[0], resolution=0.5e-3)
    with pytest.raises(ValueError):
        thresholds.threshold(inputs, bits[0], resolution=-1e-3)


@pytest.mark.parametrize("decisions", [np.ones(50, bool), np.zeros(50, bool)])
def test_one_sided_decisions_fail(decisions):
    with pytest.raises(ValueError):
        thresholds.threshold(np.linspace(-1, 1, 50), decisions)


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        thresholds.threshold(np.array([0.1, np.nan, 0.3]), np.array([0, 1, 1], bool))
    with pytest.raises(ValueError):
        thresholds.threshold(np.linspace(0, 1, 10), np.ones(9, bool))
    with pytest.raises(ValueError):
        thresholds.thresholds(np.linspace(0, 1, 10), np.ones((6, 10), bool))
    with pytest.raises(ValueError):
        thresholds.gain(np.linspace(0, 1, 10), np.ones(10))
