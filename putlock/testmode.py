"""Test mode on the whole IP: trim search, loop start, TEST, and the edge counter run in Icarus through d_cosim."""

import os

from . import sim, trim_search
from .design import FS, PERIOD
from .loop import FIRST_EDGE, stimulus

CODE_CLOCKS = 8         # the trim code is changed from its complement after these, as by the tester
LOOP_CLOCKS = 40        # loop runs before TEST, so that the resonator holds a seed
WAIT_CLOCKS = 64
COUNT_CLOCKS = 256
COUNTER = sim.ROOT / "build/rtl/edge_counter_cosim.vvp"


def oscillation_hz(count):
    """Both edges are counted, so one cycle of the oscillation adds two."""
    return count / 2 / (COUNT_CLOCKS / FS)


def counter_lines(vdd):
    """d_cosim maps each vector most significant bit first. The bridge has one threshold: with two, an edge
    that spans time steps passes through x, and Icarus takes 1-x-0 as two falling edges."""
    return "\n".join([
        "* EDGE COUNTER",
        f"vrst rst_src 0 pwl(0 0 {FIRST_EDGE:.4e} 0 {FIRST_EDGE + 50e-12:.4e} {vdd})",
        "rrst rst_src rst_n 1k",
        "aclock [d3 test rst_n clk] [msb_d test_d rst_d clk_d] to_digital",
        f".model to_digital adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        "acount [msb_d test_d rst_d clk_d] [done_d c8 c7 c6 c5 c4 c3 c2 c1 c0] counter",
        f'.model counter d_cosim simulation="ivlng" sim_args=["{COUNTER}"]',
        "aread [done_d c8 c7 c6 c5 c4 c3 c2 c1 c0] [done a8 a7 a6 a5 a4 a3 a2 a1 a0] to_analog",
        ".model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
    ])


def main():
    env = sim.environment()
    sim.require_transistors(env["netlist"], sim.CELLS)
    if not COUNTER.exists():
        raise sim.SimulationFailed(f"{COUNTER} is missing: run make rtl first")
    folder, vdd = env["folder"], env["vdd"]

    if os.environ.get("TRIM_CODE"):
        code = int(os.environ["TRIM_CODE"])
        if not 0 <= code <= 15:
            raise ValueError(f"TRIM_CODE {code} is not a 4-bit code")
    else:
        code, _, _ = trim_search.search(env)
    print(f"trim_code = {code}")

    code_at = FIRST_EDGE + CODE_CLOCKS * PERIOD + PERIOD / 4
    test_at = FIRST_EDGE + LOOP_CLOCKS * PERIOD + PERIOD / 4
    stop = test_at + (WAIT_CLOCKS + COUNT_CLOCKS + 6) * PERIOD
    body = "\n".join([
        sim.level_includes(),
        stimulus(vdd, code, 0.0, test_at=test_at, previous_code=15 - code, code_at=code_at),
        counter_lines(vdd),
        ".control",
        "save v(d3) done a0 a1 a2 a3 a4 a5 a6 a7 a8",
        f"tran 100p {stop:.6e} 0 {sim.STEP_CEILING}",
        "let count = a0 + 2*a1 + 4*a2 + 8*a3 + 16*a4 + 32*a5 + 64*a6 + 128*a7 + 256*a8",
        f"meas tran counted find count at={stop - PERIOD:.6e}",
        f"meas tran finished find done at={stop - PERIOD:.6e}",
        ".endc",
    ])
    found = sim.values(sim.run(body, folder, "testmode_tran", env["header"], env["netlist"]))
    if found.get("finished") != 1:
        raise sim.SimulationFailed("the counter did not finish its window")
    count = round(found["counted"])
    print(f"count = {count}")
    print(f"f_osc_mhz = {oscillation_hz(count) / 1e6:.4f}")


if __name__ == "__main__":
    sim.command(main)
