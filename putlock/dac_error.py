"""In-band error of the feedback DAC alone, driven by the loop's recorded codes at one corner."""

import os
import re
from pathlib import Path

import numpy as np

from . import sim, spectrum
from .design import FS, LEVELS, PERIOD
from .loop import EDGE, decision_times, supply_lines

CODES = sim.ROOT / "tests/cases/loop_codes_tt.txt"   # DAC_CODES names another record
RECORD = 800
SETTLE_CLOCKS = 16      # the last codes of the record, replayed so that the record starts settled
SET_DELAY = 0.2e-9      # StrongARM decision after the rising clock edge
START_HOLD = 0.5e-9     # first code held into the latches from the operating point
BAND_CENTER = 40e6
HALF_BAND = 1e6
OUTPUT_STAGE = {"IA", "IB", "Q", "QB"}   # drains of the StrongARM's isolating inverters and SR latch


def read_codes(path, count=RECORD):
    """Exactly count thermometer codes, one integer from 0 to 7 a line."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != count:
        raise ValueError(f"{path} holds {len(lines)} codes, not {count}")
    codes = []
    for number, line in enumerate(lines, 1):
        if not re.fullmatch(r"\d+", line) or int(line) >= LEVELS:
            raise ValueError(f"{path} line {number}: {line!r} is not a code from 0 to {LEVELS - 1}")
        codes.append(int(line))
    return np.array(codes)


def output_stage(netlist):
    """The StrongARM's isolating inverters and SR latch, taken from the cell itself, as subcircuit sr_stage."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+strongarm\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise sim.SimulationFailed("the netlist holds no strongarm")
    devices = [line for line in body[1].splitlines()
               if re.match(r"x\S*\s", line, re.I) and line.split()[1].upper() in OUTPUT_STAGE]
    drains = {line.split()[1].upper() for line in devices}
    if drains != OUTPUT_STAGE or len(devices) != 10:
        raise sim.SimulationFailed("the strongarm's output inverters and SR latch were not found by their nets")
    return "\n".join([".subckt sr_stage OA OB Q QB VDD VSS", *devices, ".ends sr_stage"])


def latch_sources(codes, vdd):
    """PWL sources for the StrongARM outputs OA and OB of each bit. The side that decides falls SET_DELAY after
    the rising clock edge and both return high at the falling edge, as the StrongARM resets. The side of the
    first code is also held low from the start, so that the operating point finds every latch set."""
    lines = []
    for bit in range(LEVELS - 1):
        for side, decides in (("oa", codes > bit), ("ob", codes <= bit)):
            points = [(0.0, 0.0 if decides[0] else vdd), (START_HOLD, 0.0 if decides[0] else vdd),
                      (START_HOLD + EDGE, vdd)]
            for edge, low in zip(decision_times(len(codes), 0), decides):
                if low:
                    fall, rise = edge + SET_DELAY, edge + PERIOD / 2
                    points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
            pwl = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
            lines += [f"v{side}{bit} {side}{bit}_src 0 pwl({pwl})", f"r{side}{bit} {side}{bit}_src {side}{bit} 1k"]
    return lines


def bench(codes, vdd):
    """Bias, DAC level and seven latches. Node A is loaded by R1 and C1 to a VDD/2 node through zero-volt
    ammeters. In the loop C1 goes to X, which barely moves, and it takes the switch-gate feedthrough there."""
    bits = range(LEVELS - 1)
    data = " ".join(f"d{bit}" for bit in reversed(bits))
    inverse = " ".join(f"db{bit}" for bit in reversed(bits))
    return "\n".join([
        *supply_lines(vdd),
        "",
        "* BIAS",
        "xbias iref_pin ibr vbp vbc vbn ibl vdd 0 bias",
        "xmibr ibr ibr 0 0 sg13_lv_nmos w=4u l=1u ng=2",
        "xladder ibl ref6 ref5 ref4 ref3 ref2 ref1 ref0 vdd 0 ladder",
        "",
        "* LATCHES",
        *latch_sources(codes, vdd),
        *[f"xlatch{bit} oa{bit} ob{bit} d{bit} db{bit} vdd 0 sr_stage" for bit in bits],
        *[f"cw_d{bit} d{bit} 0 3f" for bit in bits],
        *[f"cw_db{bit} db{bit} 0 3f" for bit in bits],
        "",
        "* DAC",
        "rtest test 0 1k",
        f"xdac {data} {inverse} test vbp vbc vbn ap an vdd 0 dac",
        "",
        "* NODE A LOAD",
        f"vmid mid 0 {vdd / 2}",
        "vmp ap apr 0",
        "vmn an anr 0",
        "xr1p apr mid 0 rppd w=2u l=18.5u",
        "xr1n anr mid 0 rppd w=2u l=18.5u",
        "xc1p apr mid cap_cmim w=33u l=33u",
        "xc1n anr mid cap_cmim w=33u l=33u",
    ])


def period_charges(times, current, edges):
    """Charge of each period between consecutive edges, from a trapezoidal integral of the current."""
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    if times.ndim != 1 or times.size != current.size or times.size < 2 or np.any(np.diff(times) < 0):
        raise ValueError("the current record is not a time series")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise ValueError("the current record does not cover every period")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, times, charge))


def error_figures(codes, charges, fs=FS):
    """Least-squares fit of each period's charge against its code and the code before it, with the preceding
    code first in codes. The DAC's delay hands part of every step to the next period, which is linear and so no
    error. Returns the unit current and the mean in-band power per bin, in dBFS with the spectrum's scaling, of
    the residual in code steps."""
    codes, charges = np.asarray(codes, dtype=float), np.asarray(charges, dtype=float)
    if codes.ndim != 1 or codes.size != charges.size + 1 or not np.all(np.isfinite(charges)):
        raise ValueError("codes and charges do not pair up")
    fit = np.vstack([codes[1:], codes[:-1], np.ones(charges.size)]).T
    (present, delayed, offset), *_ = np.linalg.lstsq(fit, charges, rcond=None)
    step = present + delayed
    if not step > 0 or not present > 0:
        raise ValueError("the charge does not rise with the code")
    residual = (charges - fit @ [present, delayed, offset]) / step
    power = spectrum.power_spectrum(residual)
    frequencies = np.arange(power.size) * fs / charges.size
    band = np.abs(frequencies - BAND_CENTER) <= HALF_BAND + 1e-6
    # each code step moves Iu from one side to the other, so it carries twice Iu differentially
    return {
        "iu_ua": step / (2 / fs) * 1e6,
        "delayed_share": delayed / step,
        "dac_error_dbfs": 10 * np.log10(power[band].mean()),
    }


def main():
    env = sim.environment()
    sim.require_transistors(env["netlist"], ["strongarm", "dac_cell", "bias", "ladder"])
    folder, vdd = env["folder"], env["vdd"]

    record = read_codes(Path(os.environ.get("DAC_CODES") or CODES))
    codes = np.concatenate([record[-SETTLE_CLOCKS:], record])
    edges = decision_times(len(codes) + 1, 0)
    stop = edges[-1] + PERIOD / 4
    body = "\n".join([
        f'.include "{sim.ROOT / "ip/dac.spice"}"',
        output_stage(env["netlist"]),
        bench(codes, vdd),
        # Against a 100 ps step ceiling at reltol 1e-4, a 250 ps ceiling at the whole-IP reltol of 1e-3 moved the
        # in-band figure by 2 dB on a trial record, so this bench keeps reltol at 1e-4.
        ".options reltol=1e-4",
        ".control",
        "save i(vmp) i(vmn)",
        f"tran 10p {stop:.6e} 0 250p",
        "wrdata node_a.txt i(vmp) i(vmn)",
        ".endc",
    ])
    sim.run(body, folder, "dac_error_tran", env["header"], env["netlist"])

    data = np.loadtxt(folder / "node_a.txt")
    if data.ndim != 2 or data.shape[1] != 4:
        raise sim.SimulationFailed("node_a.txt does not hold the two ammeter currents")
    differential = data[:, 1] - data[:, 3]
    charges = period_charges(data[:, 0], differential, edges)[SETTLE_CLOCKS:]
    for name, value in error_figures(codes[SETTLE_CLOCKS - 1:], charges).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sim.command(main)
