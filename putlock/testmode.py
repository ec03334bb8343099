"""Test mode on the whole IP: the tester's trim search on the model's counts, loop start and TEST on transistors,
then the edge counter in Icarus on the MSB and TEST that the run recorded at each falling clock edge, and the
model's frequency against the transistors'."""

import os
import subprocess

import numpy as np

from . import sim, tester
from .tester import COUNT_CLOCKS
from .design import FS, PERIOD
from .loop import FIRST_EDGE, read_columns, sample_times, stimulus, unsettled

CODE_CLOCKS = 8         # the trim code is changed from its complement after these, as by the tester
LOOP_CLOCKS = 40        # loop runs before TEST, so that the resonator holds a seed
WAIT_CLOCKS = 64
COUNTER = sim.ROOT / "build/rtl/edge_counter_replay.vvp"


def oscillation_hz(count):
    """Both edges are counted, so one cycle of the oscillation adds two."""
    return count / 2 / (COUNT_CLOCKS / FS)


def msb_samples(path, count, vdd):
    """MSB and TEST at the first count falling clock edges of the run, as logic levels, and the number of
    MSB samples within 30% of VDD/2 of the threshold."""
    levels = read_columns(path, 2, sample_times(count, 0))
    return (levels > vdd / 2).astype(int).T, unsettled(levels[0], vdd)


def replay(samples, folder):
    """Run the SystemVerilog counter on the recorded samples in Icarus; returns its count and done."""
    path = folder / "msb_samples.txt"
    np.savetxt(path, samples, fmt="%d")
    done = subprocess.run(["vvp", "-n", str(COUNTER), f"+samples={path}"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    (folder / "counter.log").write_text(done.stdout + done.stderr)
    found = sim.values(done.stdout)
    if done.returncode != 0 or not {"samples", "count", "done"} <= found.keys():
        raise sim.SimulationFailed(f"the counter run failed; see {folder / 'counter.log'}")
    if found["samples"] != len(samples):
        raise sim.SimulationFailed(f"the counter read {found['samples']:.0f} of {len(samples)} samples")
    return round(found["count"]), round(found["done"])


def main():
    env = sim.environment()
    sim.require_transistors(env["netlist"], sim.CELLS)
    if not COUNTER.exists():
        raise sim.SimulationFailed(f"{COUNTER} is missing: run make rtl first")
    folder, vdd = env["folder"], env["vdd"]

    asked = os.environ.get("TRIM_CODE")
    if asked and not (asked.isdigit() and 0 <= int(asked) <= 15):
        raise ValueError(f"TRIM_CODE {asked} is not a 4-bit code")

    # The tester's search on the counts that the model predicts, unless a code is asked for
    count_of, frequencies, _ = tester.model_counts(env)
    code = int(asked) if asked else tester.binary_search(count_of)[0]
    model_count = count_of(code)
    print(f"trim_code = {code}")
    print(f"model_count = {model_count}")
    print(f"model_f_mhz = {frequencies[code] / 1e6:.4f}")

    code_at = FIRST_EDGE + CODE_CLOCKS * PERIOD + PERIOD / 4
    test_at = FIRST_EDGE + LOOP_CLOCKS * PERIOD + PERIOD / 4
    stop = test_at + (WAIT_CLOCKS + COUNT_CLOCKS + 6) * PERIOD
    samples = int((stop - FIRST_EDGE - PERIOD / 2) // PERIOD) + 1
    body = "\n".join([
        sim.level_includes(),
        stimulus(vdd, code, 0.0, test_at=test_at, previous_code=15 - code, code_at=code_at),
        ".control",
        "save v(d3) v(test)",
        f"tran 100p {stop:.6e} 0 {sim.STEP_CEILING}",
        "wrdata msb.txt v(d3) v(test)",
        ".endc",
    ])
    sim.run(body, folder, "testmode_tran", env["header"], env["netlist"])
    recorded, unsettled_msb = msb_samples(folder / "msb.txt", samples, vdd)
    print(f"unsettled_msb = {unsettled_msb}")
    count, done = replay(recorded, folder)
    if done != 1:
        raise sim.SimulationFailed("the counter did not finish its window")
    print(f"count = {count}")
    print(f"f_osc_mhz = {oscillation_hz(count) / 1e6:.4f}")
    error = (frequencies[code] - oscillation_hz(count)) / oscillation_hz(count) * 100
    print(f"freq_error_signed_pct = {error:.3f}")
    print(f"freq_error_pct = {abs(error):.3f}")


if __name__ == "__main__":
    sim.command(main)
