import math

import numpy as np

from putlock import spectrum
from putlock.design import FS, PERIOD

from .loop import Diverged, record, simulate

RECORD = 2 ** 16
SETTLE = 64
TONE_OFFSET_HZ = 0.2e6
SNDR_LEVEL_DBFS = -6.0
TWO_TONE_LEVEL_DBFS = -12.0
TWO_TONE_SPACING_HZ = 0.4e6

COARSE_STEP_DB = 3.0
COARSE_LEVELS_DBFS = tuple(float(level) for level in range(-60, -11, 3))
FINE_LEVELS_DBFS = tuple(float(level) for level in range(-11, 4))
LOWEST_LEVEL_DBFS = -90.0
REFINE_STEP_DB = 1.0
SMALL_POINTS = 4

TREND_BAND_DB = 3.0             # small-signal points lie within this of the trend
HOLD_MARGIN_DB = 6.0            # a level is held while its SNDR stays within this of the trend
OVERLOAD_FRACTION = 0.01

COUNTER_WINDOW = 256


def coherent(frequency_hz, size=RECORD):
    """The frequency of the bin nearest frequency_hz."""
    return round(frequency_hz * size / FS) * FS / size


def tone_bins(size, frequencies):
    return sorted(spectrum.tone_bin(size, frequency) for frequency in frequencies)


# SNDR
def sndr_of(codes, tone_hz, center_hz):
    return float(spectrum.analyse(codes, tone_hz, center_hz)["sndr_db"])


def sndr_db(params, seed=0, level_dbfs=SNDR_LEVEL_DBFS):
    tone = coherent(params.f0_hz + TONE_OFFSET_HZ)
    codes = simulate(params, [(tone, level_dbfs)], RECORD, SETTLE, seed)
    return sndr_of(codes, tone, params.f0_hz)


# DYNAMIC RANGE
def overloaded(params, flash):
    """Whether more than OVERLOAD_FRACTION of the samples put the flash input more than one step beyond the
    outer thresholds, where the quantization error passes half a step."""
    step = params.step_v
    beyond = (flash < params.thresholds_v[0] - step) | (flash > params.thresholds_v[-1] + step)
    return bool(np.mean(beyond) > OVERLOAD_FRACTION)


def level_point(params, level_dbfs, seed):
    """SNDR at one level (minus infinity where no tone stands above the noise) and whether the loop overloaded.
    A loop whose resonator diverges is overloaded."""
    tone = coherent(params.f0_hz + TONE_OFFSET_HZ)
    try:
        codes, flash = record(params, [(tone, level_dbfs)], SETTLE + RECORD, seed)
    except Diverged:
        return -math.inf, True
    try:
        sndr = sndr_of(codes[SETTLE:], tone, params.f0_hz)
    except ValueError:
        sndr = -math.inf
    return sndr, overloaded(params, flash[SETTLE:])


def small_signal(levels, sndrs):
    """SNDR - level of the noise floor and the levels it was taken from: the lowest SMALL_POINTS consecutive
    levels whose SNDR - level lies within TREND_BAND_DB of the median over the sweep. It judges only whether the
    loop still holds a large level, never where SNDR reaches 0 dB."""
    levels, sndrs = np.asarray(levels, dtype=float), np.asarray(sndrs, dtype=float)
    offsets = sndrs - levels
    finite = np.isfinite(offsets)
    if finite.sum() < SMALL_POINTS:
        raise ValueError("fewer than four levels give an SNDR")
    reference = np.median(offsets[finite])
    near = finite & (np.abs(offsets - reference) <= TREND_BAND_DB)
    for first in range(len(levels) - SMALL_POINTS + 1):
        if near[first:first + SMALL_POINTS].all():
            chosen = slice(first, first + SMALL_POINTS)
            return float(np.mean(offsets[chosen])), levels[chosen].tolist()
    raise ValueError("no four consecutive levels follow the level 1:1, so SNDR has no noise floor")


def holds(sndr, overload, level, offset):
    return not overload and sndr >= level + offset - HOLD_MARGIN_DB


def largest_held(points, offset):
    """The highest of the ascending (level, sndr, overload) points before the first one the loop does not hold."""
    held = None
    for level, sndr, overload in points:
        if not holds(sndr, overload, level, offset):
            break
        held = level
    if held is None:
        raise ValueError(f"the loop does not hold even {points[0][0]:g} dBFS")
    return held


def zero_crossing(points):
    """The level at which SNDR first falls to 0 dB, from (level, sndr) points taken going down the sweep: linear
    in the level between the last point above 0 dB and the first at or under it. A point whose tone is lost
    reads minus infinity, so the crossing then lies at the point above it. None while every point lies above
    0 dB."""
    for (upper, above), (lower, below) in zip(points, points[1:]):
        if not upper > lower:
            raise ValueError("the sweep must go down in level")
        if not above > 0:
            raise ValueError(f"SNDR is {above:.1f} dB already at {upper:g} dBFS, the top of the sweep")
        if not below > 0:
            if below == -math.inf:
                return upper
            return upper - (upper - lower) * above / (above - below)
    return None


def lower_end(params, seed, coarse, report):
    """Going down from the top of the coarse sweep, the level at which SNDR first falls to 0 dB, with the last
    step before it measured again in 1 dB steps. Below the coarse sweep the levels go on in 3 dB steps down to
    LOWEST_LEVEL_DBFS; a loop that holds SNDR above 0 dB even there gives that level, and DR is then a lower
    bound."""
    points = [(level, sndr) for level, (sndr, _) in sorted(zip(COARSE_LEVELS_DBFS, coarse), reverse=True)]
    while zero_crossing(points) is None and points[-1][0] - COARSE_STEP_DB >= LOWEST_LEVEL_DBFS:
        level = points[-1][0] - COARSE_STEP_DB
        points.append((level, level_point(params, level, seed)[0]))
    if zero_crossing(points) is None:
        report(f"SNDR stays above 0 dB down to {points[-1][0]:g} dBFS, so DR is a lower bound")
        return points[-1][0]

    first = next(index for index, (_, sndr) in enumerate(points) if not sndr > 0)
    upper, lower = points[first - 1][0], points[first][0]
    finer = [(level, level_point(params, level, seed)[0])
             for level in np.arange(upper - REFINE_STEP_DB, lower + REFINE_STEP_DB / 2, -REFINE_STEP_DB)]
    going_down = points[:first] + finer + points[first:first + 1]
    report("levels going down (dBFS: SNDR dB): " + ", ".join(f"{level:g}: {sndr:.1f}" for level, sndr in going_down))
    return zero_crossing(going_down)


def dr_db(params, seed=0, report=print):
    """Largest level held minus the level at which SNDR, going down the sweep, first falls to 0 dB."""
    coarse = [level_point(params, level, seed) for level in COARSE_LEVELS_DBFS]
    offset, used = small_signal(COARSE_LEVELS_DBFS, [sndr for sndr, _ in coarse])
    report("coarse levels (dBFS: SNDR dB): " + ", ".join(
        f"{level:g}: {sndr:.1f}" for level, (sndr, _) in zip(COARSE_LEVELS_DBFS, coarse)))
    report(f"noise floor at {-offset:.1f} dBFS, from {', '.join(f'{level:g}' for level in used)} dBFS")
    bottom = lower_end(params, seed, coarse, report)
    report(f"SNDR falls to 0 dB at {bottom:.2f} dBFS")

    points = []
    for level in FINE_LEVELS_DBFS:
        points.append((level, *level_point(params, level, seed)))
        if not holds(*points[-1][1:], level, offset):
            break
    report("fine levels (dBFS: SNDR dB): " + ", ".join(
        f"{level:g}: {sndr:.1f}{' overloaded' if overload else ''}" for level, sndr, overload in points))
    held = largest_held(points, offset)
    if held == FINE_LEVELS_DBFS[-1]:
        report(f"the loop still holds at {held:g} dBFS, the top of the sweep, so DR is a lower bound")
    report(f"held to {held:g} dBFS (SNDR within {HOLD_MARGIN_DB:g} dB of the noise floor's trend, at most "
           f"{OVERLOAD_FRACTION:.0%} of samples more than one step beyond the outer thresholds)")
    return held - bottom


# TWO TONES
def intermodulation(codes, first_hz, second_hz, center_hz):
    """The larger third-order product against the mean of the two tones, in dBc, and whether that product stood
    above the noise. A product that does not reads as the noise in its three bins, so the figure is a bound."""
    power = spectrum.power_spectrum(spectrum.levels(codes))
    size = len(codes)
    low, high = tone_bins(size, (first_hz, second_hz))
    if high - low < 3:
        raise ValueError("the two tones must lie at least three bins apart")
    products = (2 * low - high, 2 * high - low)

    band_low, band_high = spectrum.band_bins(size, center_hz)
    if products[0] - 1 < band_low or products[1] + 1 > band_high:
        raise ValueError("the third-order products lie outside the band")
    taken = {bin + offset for bin in (low, high, *products) for offset in (-1, 0, 1)}
    floor = np.mean([power[bin] for bin in range(band_low, band_high + 1) if bin not in taken]) * 3

    def three(bin):
        return power[bin - 1:bin + 2].sum() - floor

    tones = (three(low) + three(high)) / 2
    if tones <= 0:
        raise ValueError("the tones do not stand above the noise")
    worst = max(three(bin) for bin in products)
    return {"im3_dbc": 10 * math.log10(max(worst, floor) / tones), "bound": bool(worst <= floor)}


def two_tones(center_hz, size=RECORD):
    return (coherent(center_hz - TWO_TONE_SPACING_HZ / 2, size), coherent(center_hz + TWO_TONE_SPACING_HZ / 2, size))


def im3(params, seed=0):
    tones = two_tones(params.f0_hz)
    codes = simulate(params, [(tone, TWO_TONE_LEVEL_DBFS) for tone in tones], RECORD, SETTLE, seed)
    return intermodulation(codes, *tones, params.f0_hz)


def im3_dbc(params, seed=0):
    return im3(params, seed)["im3_dbc"]


# TEST MODE
def testmode_count(f_hz, phase):
    """COUNT for an MSB that follows sin(2 pi f t + phase), with phase taken at the last falling edge of the wait.
    The counter compares each of its window's samples with the one before."""
    times = np.arange(COUNTER_WINDOW + 1) * PERIOD
    msb = np.sin(2 * math.pi * f_hz * times + phase) > 0
    return int(np.count_nonzero(msb[1:] != msb[:-1]))
