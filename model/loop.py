import cmath
import math
from dataclasses import dataclass

import numpy as np

from putlock.design import FS, VFS

from .dither import levels as dither_levels
from .parameters import COMPARATORS

PERIOD = 1 / FS
DIVERGED_V = 1e3        # far beyond any swing the circuit can make


@dataclass(frozen=True)
class Resonator:
    """Z_A(s) = -R' w0 s / (s^2 + w0 s / q + w0^2) as one complex mode: z' = p z + r i, v = 2 Re z."""
    pole: complex
    residue: complex

    @classmethod
    def of(cls, params):
        w0 = 2 * math.pi * params.f0_hz
        pole = complex(-w0 / (2 * params.q), w0 * math.sqrt(1 - 1 / (4 * params.q ** 2)))
        residue = -params.scale_ohm * w0 * pole / (pole - pole.conjugate())
        return cls(pole, residue)

    def held(self, duration):
        """State added by one ampere held over duration, ending at the end of the interval."""
        return self.residue * (cmath.exp(self.pole * duration) - 1) / self.pole

    def forced(self, tones, times):
        """Mode of the particular solution for sinusoidal currents [(amplitude_a, frequency_hz, phase)], each
        amplitude * cos(2 pi f t + phase), at the given times."""
        state = np.zeros(len(times), dtype=complex)
        for amplitude, frequency, phase in tones:
            w = 2 * math.pi * frequency
            phasor = amplitude * np.exp(1j * (w * times + phase))
            state += self.residue / 2 * (phasor / (1j * w - self.pole) + phasor.conjugate() / (-1j * w - self.pole))
        return state


class Diverged(ValueError):
    """The resonator's state left every bound, as an overloaded loop around an unstable resonator does."""


def input_currents(params, tones):
    """Tones [(frequency_hz, level_dbfs)] as currents at node A, sorted by frequency so that their order does not
    matter. A positive input must raise the code, so it enters against the DAC."""
    currents = []
    for frequency, level in sorted(tones):
        if not 0 < frequency < FS / 2:
            raise ValueError(f"a tone at {frequency} Hz lies outside 0 to fs/2")
        currents.append((-params.input_siemens * VFS * 10 ** (level / 20), frequency, 0.0))
    return currents


def noise_sigma_a(params):
    """rms of the noise current held over one period.

    This is an estimate. The density comes from .noise and is held for one period at a time. The hold's sinc
    takes 0.9 dB at f0, which is restored here, and tilts the 2 MHz band by under 0.05 dB."""
    hold = math.sin(math.pi * params.f0_hz * PERIOD) / (math.pi * params.f0_hz * PERIOD)
    return params.input_siemens * math.sqrt(params.noise_v2_per_hz / (2 * PERIOD)) / hold


def record(params, tones, clocks, seed=0, noise=True, bits=None):
    """Codes and flash inputs at clocks decisions, the first at t = 0 with the resonator at rest and the dither
    register empty.

    With bits (clocks rows of seven 0 or 1), the DAC follows them instead of the comparators, still with the
    edge delay of each comparator's overdrive and with the dither on the flash input."""
    resonator = Resonator.of(params)
    lag = params.buffer_lag_s
    late = params.resonator_lag_s
    if lag + late + max(delay for _, delay in params.edge_table) >= PERIOD:
        raise ValueError("buffer lag, resonator lag and edge delay must stay within one clock period")

    # INPUT
    # The resonator starts at rest, so the free part starts against the tones' particular solution.
    samples = np.arange(clocks) * PERIOD - lag
    currents = input_currents(params, tones)
    tone_mode = resonator.forced(currents, samples)
    tone_output = (2 * tone_mode.real).tolist()
    state = -complex(tone_mode[0]) if clocks else 0j

    if noise and params.noise_v2_per_hz > 0:
        noise_current = (np.random.default_rng(seed).standard_normal(clocks) * noise_sigma_a(params)).tolist()
    else:
        noise_current = [0.0] * clocks
    if bits is not None:
        bits = np.asarray(bits, dtype=int)
        if bits.shape != (clocks, COMPARATORS) or not np.isin(bits, (0, 1)).all():
            raise ValueError(f"forced bits must be {clocks} rows of seven 0 or 1")
        bits = bits.tolist()
    dither = dither_levels(params.dither_v, clocks).tolist()

    # LOOP
    decay = cmath.exp(resonator.pole * PERIOD)
    held = resonator.held
    whole = held(PERIOD)
    gain, cubic = params.buffer_gain, params.cubic_per_v2
    thresholds = params.thresholds_v
    steps = [2 * current for current in params.cell_currents_a]
    delay = params.delay_s

    codes = [0] * clocks
    flash = [0.0] * clocks
    previous = None
    dac = 0.0
    for n in range(clocks):
        v = 2 * state.real + tone_output[n]
        if not abs(v) < DIVERGED_V:
            raise Diverged(f"the resonator output reached {v:g} V at decision {n}")
        x = gain * (v - cubic * v * v * v) + dither[n]
        decided = [1 if x > threshold else 0 for threshold in thresholds] if bits is None else bits[n]
        codes[n] = sum(decided)
        flash[n] = x
        if previous is None:
            previous = decided
            dac = sum(step * (bit - 0.5) for step, bit in zip(steps, decided))

        # period from this sample to the next, with each changed cell stepping at its own edge
        state = decay * state + whole * (dac + noise_current[n])
        for i in range(COMPARATORS):
            if decided[i] != previous[i]:
                change = steps[i] if decided[i] else -steps[i]
                remaining = PERIOD - lag - late - delay(x - thresholds[i])
                state += held(remaining) * change
                dac += change
        previous = decided

    return np.array(codes), np.array(flash)


def simulate(params, tones, samples, settle=64, seed=0, noise=True):
    """Codes 0..7 of samples decisions after settle, for tones [(frequency_hz, level_dbfs)]."""
    if samples < 1 or settle < 0:
        raise ValueError("samples must be positive and settle at least zero")
    codes, _ = record(params, tones, settle + samples, seed, noise)
    return codes[settle:]
