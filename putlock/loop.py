"""Whole-IP transient at one corner: trim search, a -6 dBFS tone at 40.2 MHz, power, SNDR and tone level."""

import numpy as np

from . import sim, spectrum, trim_search
from .design import FS, PERIOD, VFS

SETTLE_CLOCKS = 64
RECORD = 800
TONE_HZ = 40.2e6
LEVEL_DBFS = -6.0
FIRST_EDGE = 1e-9       # first rising clock edge
EDGE = 50e-12           # clock, TEST and input source edges
IREF = 20e-6


def stimulus(vdd, code, amplitude, tone_hz=TONE_HZ, test_at=None):
    """Bench sources around the top level. Every signal enters through a source impedance with real edges."""
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    test = (f"vtest test_src 0 pwl(0 0 {test_at:.4e} 0 {test_at + EDGE:.4e} {vdd})" if test_at is not None
            else "vtest test_src 0 0")
    lines = [
        "* SUPPLY AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        f"iref vdd iref_pin {IREF}",
        "rref vdd iref_pin 10meg",
        "cref iref_pin 0 1p",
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
        *[f"vtrim{bit} trim{bit}_src 0 {vdd * level}" for bit, level in zip((3, 2, 1, 0), bits)],
        *[f"rtrim{bit} trim{bit}_src trim{bit} 1k" for bit in (3, 2, 1, 0)],
        test,
        "rtest test_src test 1k",
        "",
        "xdut inp inn clk iref_pin trim3 trim2 trim1 trim0 test d6 d5 d4 d3 d2 d1 d0 vdd 0 putlock_band",
    ]
    return "\n".join(lines)


def sample_times(count, start_clock):
    """Falling clock edges, half a period after each decision."""
    return FIRST_EDGE + (start_clock + np.arange(count)) * PERIOD + PERIOD / 2


def read_codes(path, times, vdd):
    """Thermometer codes of D0..D6 at the given times, from wrdata columns (time, value) for each bit, with the
    number of bit samples within 30% of VDD/2 of the threshold and of samples whose code has a bubble."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 14:
        raise sim.SimulationFailed(f"{path} does not hold seven bits")
    bits = np.array([np.interp(times, data[:, 2 * bit], data[:, 2 * bit + 1]) for bit in range(7)])
    thermometer = bits > vdd / 2
    faults = {
        "unsettled_bits": int(np.sum(np.abs(bits - vdd / 2) < 0.3 * vdd)),
        "bubbles": int(np.sum(np.any(thermometer[1:] & ~thermometer[:-1], axis=0))),
    }
    return thermometer.sum(axis=0), faults


def main():
    env = sim.environment()
    sim.require_transistors(env["netlist"], sim.CELLS)
    folder, vdd = env["folder"], env["vdd"]

    code, f_trim = trim_search.search(env)
    print(f"trim_code = {code}")
    print(f"f_trim_mhz = {f_trim / 1e6:.4f}")

    clocks = SETTLE_CLOCKS + RECORD
    stop = FIRST_EDGE + clocks * PERIOD
    start = FIRST_EDGE + SETTLE_CLOCKS * PERIOD
    amplitude = VFS * 10 ** (LEVEL_DBFS / 20)
    body = "\n".join([
        sim.level_includes(),
        stimulus(vdd, code, amplitude),
        ".control",
        "save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vdd)",
        f"tran 100p {stop:.6e} 0 {sim.STEP_CEILING}",
        f"meas tran supply_current avg i(vdd) from={start:.6e} to={stop:.6e}",
        "wrdata bits.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)",
        ".endc",
    ])
    log = sim.run(body, folder, "loop_tran", env["header"], env["netlist"])
    current = sim.values(log).get("supply_current")
    if current is None:
        raise sim.SimulationFailed("the supply current was not measured")

    codes, faults = read_codes(folder / "bits.txt", sample_times(RECORD, SETTLE_CLOCKS), vdd)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    for name, number in faults.items():
        print(f"{name} = {number}")
    result = spectrum.analyse(codes, TONE_HZ, f_trim)
    print(f"power_mw = {-current * vdd * 1e3:.4f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"tone_dbfs = {result['tone_dbfs']:.3f}")


if __name__ == "__main__":
    sim.command(main)
