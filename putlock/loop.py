"""Whole-IP transient at one corner: trim search, a tone near the trimmed centre (-6 dBFS unless
PUTLOCK_LEVEL_DBFS sets it), power, SNDR and tone level."""

import math
import os
import resource
import sys
import time

import numpy as np

from . import sim, spectrum, thresholds, trim_search
from .design import BANDWIDTH, FS, PERIOD, VFS

SETTLE_CLOCKS = 64
RECORD = 800
SHORT_SETTLE_CLOCKS = 32
SHORT_RECORD = 128
TONE_HZ = 40.2e6        # tt, as make typical runs it
TONE_OFFSET = 0.2e6     # above the trimmed centre at the other corners
LEVEL_DBFS = -6.0
LOWEST_LEVEL_DBFS = -80.0
FIRST_EDGE = 1e-9       # first rising clock edge
EDGE = 50e-12           # clock, TEST and input source edges
IREF = 20e-6


def step_source(name, vdd, before, after=None, at=None):
    """A logic source that holds one level, or steps from one to the other at a given time."""
    if at is None or after is None:
        return f"{name} 0 {vdd * before}"
    return f"{name} 0 pwl(0 {vdd * before} {at:.4e} {vdd * before} {at + EDGE:.4e} {vdd * after})"


def supply_lines(vdd):
    """Supply, and IREF from a current source with its own impedance."""
    return [
        "* SUPPLY AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        f"iref vdd iref_pin {IREF}",
        "rref vdd iref_pin 10meg",
        "cref iref_pin 0 1p",
    ]


def stimulus(vdd, code, amplitude, tone_hz=TONE_HZ, test_at=None, previous_code=None, code_at=None):
    """Bench sources around the top level. Every signal enters through a source impedance with real edges.
    With previous_code, the trim bits start there and change to code at code_at, as a tester changes them."""
    start = code if previous_code is None else previous_code
    trims = [step_source(f"vtrim{bit} trim{bit}_src", vdd, (start >> bit) & 1, (code >> bit) & 1, code_at)
             for bit in (3, 2, 1, 0)]
    lines = [
        *supply_lines(vdd),
        "",
        "* CLOCK",
        f"vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "rclk clk_src clk 50",
        "",
        "* INPUT THROUGH 50 OHM",
        f"vinp inp_src 0 sin({vdd / 2} {amplitude / 2:.6e} {tone_hz:.6e})",
        f"vinn inn_src 0 sin({vdd / 2} {-amplitude / 2:.6e} {tone_hz:.6e})",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "",
        "* TRIM AND TEST",
        *trims,
        *[f"rtrim{bit} trim{bit}_src trim{bit} 1k" for bit in (3, 2, 1, 0)],
        step_source("vtest test_src", vdd, 0, 1, test_at),
        "rtest test_src test 1k",
        "",
        "xdut inp inn clk iref_pin trim3 trim2 trim1 trim0 test d6 d5 d4 d3 d2 d1 d0 vdd 0 putlock_band",
    ]
    return "\n".join(lines)


def decision_times(count, start_clock):
    """Rising clock edges, where the comparators decide."""
    return FIRST_EDGE + (start_clock + np.arange(count)) * PERIOD


def sample_times(count, start_clock):
    """Falling clock edges, half a period after each decision."""
    return decision_times(count, start_clock) + PERIOD / 2


def read_columns(path, count, times):
    """wrdata columns (time, value) of count vectors, each interpolated at the given times."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise sim.SimulationFailed(f"{path} does not hold {count} vectors")
    return np.array([np.interp(times, data[:, 2 * column], data[:, 2 * column + 1]) for column in range(count)])


def unsettled(levels, vdd):
    """Samples within 30% of VDD/2 of the logic threshold."""
    return int(np.sum(np.abs(levels - vdd / 2) < 0.3 * vdd))


def read_bits(path, times, vdd):
    """Thermometer bits D0..D6 at the given times, with the number of bit samples within 30% of VDD/2 of the
    threshold and of samples whose code has a bubble."""
    bits = read_columns(path, 7, times)
    thermometer = bits > vdd / 2
    faults = {
        "unsettled_bits": unsettled(bits, vdd),
        "bubbles": int(np.sum(np.any(thermometer[1:] & ~thermometer[:-1], axis=0))),
    }
    return thermometer, faults


def unit_current(env):
    """Mean DAC cell current, with every cell steered to AP and node A held at VDD/2."""
    vdd = env["vdd"]
    body = "\n".join([
        sim.level_includes(),
        f"vdd vdd 0 {vdd}",
        f"iref vdd iref {IREF}",
        "xbias iref ibr vbp vbc vbn ibl vdd 0 bias",
        f"vhigh high 0 {vdd}",
        "xdac high high high high high high high 0 0 0 0 0 0 0 0 vbp vbc vbn ap an vdd 0 dac",
        f"vap ap 0 {vdd / 2}",
        f"van an 0 {vdd / 2}",
        ".control",
        "op",
        "let cell_ua = (i(vap) - i(van))/7*1e6",
        'echo "cell_ua = $&cell_ua"',
        ".endc",
    ])
    found = sim.values(sim.run(body, env["folder"], "dac_unit", env["header"], env["netlist"]))
    if "cell_ua" not in found:
        raise sim.SimulationFailed("the DAC cell current was not measured")
    return found["cell_ua"] * 1e-6


def record_length(corner):
    """Settling clocks and samples. tt runs the 800-sample record that SNDR is judged on; the other corners
    run 128 samples, where only the tone level is judged, unless PUTLOCK_LOOP_RECORD asks for 800."""
    asked = os.environ.get("PUTLOCK_LOOP_RECORD", "")
    if asked not in ("", str(RECORD)):
        raise ValueError(f"PUTLOCK_LOOP_RECORD={asked} is not {RECORD}")
    if corner == "tt" or asked:
        return SETTLE_CLOCKS, RECORD
    return SHORT_SETTLE_CLOCKS, SHORT_RECORD


def setting(name, low, high, meaning):
    """A number from the environment variable name, from low to high, or None where it is unset."""
    asked = os.environ.get(name, "")
    if not asked:
        return None
    try:
        value = float(asked)
    except ValueError:
        value = math.nan
    if not low <= value <= high:
        raise ValueError(f"{name}={asked} is not {meaning}")
    return value


def input_level():
    """Tone level in dBFS, LEVEL_DBFS unless PUTLOCK_LEVEL_DBFS asks for another from -80 to 0."""
    level = setting("PUTLOCK_LEVEL_DBFS", LOWEST_LEVEL_DBFS, 0, f"a level from {LOWEST_LEVEL_DBFS:g} to 0 dBFS")
    return LEVEL_DBFS if level is None else level


def tone_offset():
    """Offset of the tone above the trimmed centre, in Hz: None (the default tone) unless PUTLOCK_TONE_OFFSET_MHZ
    asks for one within the channel."""
    widest = (BANDWIDTH / 2 - 2 * FS / RECORD) / 1e6
    offset = setting("PUTLOCK_TONE_OFFSET_MHZ", 0, widest,
                     "an offset that keeps the tone and its main lobe in the channel")
    return None if offset is None else offset * 1e6


def tone_frequency(corner, f_trim, offset=None):
    """40.2 MHz at tt unless an offset is given. Elsewhere, or with an offset, the bin of the 800-sample record
    nearest the offset (0.2 MHz by default) above the trimmed centre whose index shares no factor with 800. The
    transistor loop has no noise, and a tone whose bin shares a factor with the record locks it into a short
    periodic orbit: at slow_cold, 40.8 MHz (bin 204, 51/200 of fs) gave codes that repeat every 200 samples and
    an SNDR of 81 dB."""
    if corner == "tt" and offset is None:
        return TONE_HZ
    grid = FS / RECORD
    target = (f_trim + (TONE_OFFSET if offset is None else offset)) / grid
    coprime = [index for index in range(int(target) - 8, int(target) + 10) if math.gcd(index, RECORD) == 1]
    return min(coprime, key=lambda index: (abs(index - target), index)) * grid


def report_tone(codes, tone_hz, f_trim):
    """Tone level and SNDR of a full record."""
    # A weak tone can sink into the idle pattern of the codes. The level read at the tone's own frequency is
    # then printed under its own name, because the noise in the main lobe adds to it and it only bounds the tone.
    try:
        print(f"tone_dbfs = {spectrum.tone_level(codes, tone_hz):.3f}")
    except spectrum.ToneLost:
        print(f"tone_bound_dbfs = {spectrum.tone_level_at(codes, tone_hz):.3f}")
        print(f"tone lost: no tone at {tone_hz / 1e6:g} MHz stands above the noise around it, so tone_bound_dbfs "
              "gives the level at its frequency, tone and noise together, and there is no SNDR", file=sys.stderr)
        return

    # Where no code reaches the tone, SNDR in the band around the trimmed centre has no tone to measure.
    if not spectrum.in_band(len(codes), tone_hz, f_trim):
        print(f"no SNDR: the tone at {tone_hz / 1e6:g} MHz lies outside {BANDWIDTH / 1e6:g} MHz around the trimmed "
              f"centre at {f_trim / 1e6:.2f} MHz", file=sys.stderr)
        return
    try:
        print(f"sndr_db = {spectrum.analyse(codes, tone_hz, f_trim)['sndr_db']:.3f}")
    except spectrum.ToneLost:
        print(f"no SNDR: the tone at {tone_hz / 1e6:g} MHz does not stand above the mean noise of the band",
              file=sys.stderr)


def measure():
    env = sim.environment()
    sim.require_transistors(env["netlist"], sim.CELLS)
    folder, vdd = env["folder"], env["vdd"]
    settle, record = record_length(env["corner"])
    level = input_level()
    offset = tone_offset()

    code, f_trim, r2_eff = trim_search.search(env)
    print(f"trim_code = {code}")
    print(f"f_trim_mhz = {f_trim / 1e6:.4f}")
    print(f"scale_kohm = {r2_eff / 1e3:.4f}")
    cell = unit_current(env)

    tone_hz = tone_frequency(env["corner"], f_trim, offset)
    print(f"tone_mhz = {tone_hz / 1e6:.4f}")
    print(f"level_dbfs = {level:g}")
    stop = FIRST_EDGE + (settle + record) * PERIOD
    start = FIRST_EDGE + settle * PERIOD
    amplitude = VFS * 10 ** (level / 20)
    body = "\n".join([
        sim.level_includes(),
        stimulus(vdd, code, amplitude, tone_hz),
        ".control",
        "save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vdd) v(xdut.qp) v(xdut.qn) v(xdut.outp) v(xdut.outn)",
        f"tran 100p {stop:.6e} 0 {sim.STEP_CEILING}",
        f"meas tran supply_current avg i(vdd) from={start:.6e} to={stop:.6e}",
        "wrdata bits.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)",
        "wrdata stages.txt v(xdut.qp)-v(xdut.qn) v(xdut.outp)-v(xdut.outn)",
        ".endc",
    ])
    log = sim.run(body, folder, "loop_tran", env["header"], env["netlist"])
    current = sim.values(log).get("supply_current")
    if current is None:
        raise sim.SimulationFailed("the supply current was not measured")

    bits, faults = read_bits(folder / "bits.txt", sample_times(record, settle), vdd)
    codes = bits.sum(axis=0)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    for name, number in faults.items():
        print(f"{name} = {number}")

    flash_input, resonator_output = read_columns(folder / "stages.txt", 2, decision_times(record, settle))
    levels = thresholds.thresholds(flash_input, bits)
    buffer_gain = thresholds.gain(flash_input, resonator_output)
    for index in range(len(bits)):
        if index in levels:
            print(f"threshold{index}_mv = {levels[index] * 1e3:.2f}")
        else:
            print(f"comparator {index} decided one way only over the record, so its threshold was not measured")
    print(f"buffer_gain = {buffer_gain:.4f}")
    print(f"cell_ua = {cell * 1e6:.4f}")
    if len(levels) > 1:
        print(f"loop_k = {thresholds.loop_coefficient(r2_eff, cell, buffer_gain, thresholds.step(levels)):.4f}")
    else:
        print("no loop_k: the quantizer step needs the thresholds of two comparators", file=sys.stderr)
    print(f"power_mw = {-current * vdd * 1e3:.4f}")
    if record < RECORD:
        print(f"tone_dbfs = {spectrum.tone_level_at(codes, tone_hz):.3f}")
        print(f"no SNDR: {record} samples give the tone level alone", file=sys.stderr)
        return
    report_tone(codes, tone_hz, f_trim)


def main():
    started = time.monotonic()
    try:
        measure()
    finally:
        spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"wall_seconds = {time.monotonic() - started:.1f}")
        print(f"cpu_seconds = {sum(usage.ru_utime + usage.ru_stime for usage in spent):.1f}")


if __name__ == "__main__":
    sim.command(main)
