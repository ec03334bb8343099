"""Effective quantizer thresholds and the realised loop coefficient, from what the running loop decided."""

import numpy as np

from .design import LEVELS


def threshold(inputs, decisions, resolution=0.0):
    """The input level that best separates the decisions of one comparator: the middle of the interval where
    the fewest samples fall on the wrong side (decision 1 below, or decision 0 above). A sample within
    resolution of a cut is not counted wrong there, because a bisection that has closed in on the threshold
    can see one level decide both ways."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.shape != decisions.shape or inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs and decisions must be finite records of one length")
    if decisions.all() or not decisions.any():
        raise ValueError("the comparator decided one way only, so its threshold lies outside the record")
    if not resolution >= 0:
        raise ValueError(f"a resolution of {resolution} is not a level")
    order = np.argsort(inputs, kind="stable")
    values, ones = inputs[order], decisions[order]

    # a cut at i lies between values[i - 1] and values[i]; only cuts between two samples count
    cuts = np.arange(1, values.size)
    middles = (values[cuts - 1] + values[cuts]) / 2
    # the values are sorted, so a sample more than resolution below a cut's middle lies below the cut, and one
    # more than resolution above it lies above
    ones_before = np.concatenate(([0], np.cumsum(ones)))
    zeros_before = np.concatenate(([0], np.cumsum(~ones)))
    low = np.searchsorted(values, middles - resolution, side="left")
    high = np.searchsorted(values, middles + resolution, side="right")
    wrong = ones_before[low] + (zeros_before[-1] - zeros_before[high])
    if wrong.min() > min(ones.sum(), (~ones).sum()) / 2:
        raise ValueError("the decisions do not rise with the input, so the comparator has no threshold here")
    best = middles[wrong == wrong.min()]
    return float((best[0] + best[-1]) / 2)


def thresholds(inputs, bits):
    """{comparator: threshold} of the LEVELS - 1 comparators, from the sampled input and each comparator's
    decisions. A comparator that decided one way only over the record has no measurable threshold and is left
    out."""
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[0] != LEVELS - 1:
        raise ValueError(f"expected {LEVELS - 1} rows of decisions")
    return {index: threshold(inputs, row) for index, row in enumerate(bits) if row.any() and not row.all()}


def step(levels):
    """Least-squares step of {comparator: threshold}, from two comparators or more."""
    if len(levels) < 2:
        raise ValueError("a step needs the thresholds of two comparators")
    index = np.array(list(levels), dtype=float)
    values = np.array(list(levels.values()), dtype=float)
    index -= index.mean()
    return float(np.dot(index, values - values.mean()) / np.dot(index, index))


def gain(outputs, inputs):
    """Least-squares slope of a stage's output against its input, both taken at the same instants."""
    inputs = np.asarray(inputs, dtype=float) - np.mean(inputs)
    outputs = np.asarray(outputs, dtype=float) - np.mean(outputs)
    if not np.any(inputs):
        raise ValueError("the input does not move")
    return float(np.dot(inputs, outputs) / np.dot(inputs, inputs))


def loop_coefficient(transimpedance, unit_current, buffer_gain, quantizer_step):
    """k = G * R2 * 2 * Iu / Dq, with R2 the resonator's A-to-OUT scale and Dq taken at the flash input."""
    if quantizer_step <= 0:
        raise ValueError("the thresholds do not rise with the comparator index")
    return buffer_gain * transimpedance * 2 * unit_current / quantizer_step
