"""Block runs that give the model of errors and noise its parameters, at the corner and sample that signoff sets."""

import json
import math
import os
import re
import resource
import time

import numpy as np

from putlock import sim, thresholds
from putlock.design import F_CENTER, PERIOD, TRIM_CODES

from .dither import STAGES, TAPS, shift

CELLS = ["resonator", "buffer", "strongarm", "ladder", "dac_cell", "bias", "dither"]
COMPARATORS = 7
IREF = 20e-6

# Every deck places the bias, buffers, flash, DAC and resonator in this order. A mismatch sample draws in
# instance order, so each block should then be the same draw in every deck; the cell deck has no buffers or
# flash, so its DAC is a draw of its own.

# Block decks run at reltol 1e-3 with gear, as the whole IP does. KLU breaks .noise, so the AC deck, which
# ends with the noise analysis, runs with the default solver. So do the flash and edge transients: with KLU
# the edge deck stopped at the first clock edge at slow_cold, with a time step too small at IREF, as the
# whole-IP decks did (Design failures, Whole IP). Only the compression run, the resonator alone, keeps KLU.
TRAN_OPTIONS = ".options reltol=1e-3 method=gear rshunt=1e10"
AC_OPTIONS = ".options reltol=1e-3 method=gear rshunt=1e10"
CUBIC_OPTIONS = ".options reltol=1e-4 method=gear klu rshunt=1e10"

# TRIM SEARCH
COARSE = (111, 20e6, 75e6)      # points, start, stop
FINE_STEP = 50e3
FINE_HALF_SPAN = 1.5e6

# THRESHOLD SEARCH
WINDOW_HALF = 0.1               # V at the buffer input, about the ladder tap over the buffer gain
STEPS = {"nominal": 6, "sample": 5}
BISECTION_RESOLUTION = 0.5e-3   # V at the flash input, inside which a trial may decide either way
BALANCE_LIMIT = 0.3             # V at the buffer input
LEVEL_CHANGE = 2.5e-9           # after a rising edge, while the latches hold
READ_AFTER = 2.3e-9             # after a rising edge, the decision settled and the level not yet moved
FLASH_BEFORE = 30e-12           # flash input read this long before the edge

# EDGE SWEEP
OVERDRIVES = (0.002, 0.01, 0.04, 0.08)  # V at the buffer input, each taken up and down, as in loop_delay
SAMPLE_OVERDRIVES = (0.04,)
GRID = (0.2e-9, 1.1e-9, 30e-12)  # forced time points after each measured edge: start, stop, spacing

# COMPRESSION RUN
CUBIC_CYCLES = 5
CUBIC_TARGET = 0.3              # V, linear resonator output amplitude at the end of the large run
CUBIC_RATIO = 4.0               # large over small drive

# DITHER RUN
DITHER_CLOCKS = 48              # rising edges after the first
DITHER_SETTLE = 7               # clocks before every stage holds a shifted bit
LOGIC_MARGIN = 0.1              # of VDD, from either rail


class Measurement:
    """Parameters with the run that made each, and the block figures printed beside them."""

    def __init__(self, corner, seed):
        self.values = {"corner": corner}
        if seed:
            self.values["seed"] = int(seed)
        self.runs = {}

    def put(self, name, value, run):
        self.values[name] = value
        self.runs[name] = run

    def document(self):
        return {**self.values, "runs": dict(self.runs)}


def timed(name, body, env, options):
    """Run one deck in its own folder; prints its wall-clock and processor seconds."""
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    started, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    text = sim.run(body, folder, f"model_{name}", env["header"], env["netlist"], options=options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    show(f"{name}_seconds", time.monotonic() - started)
    show(f"{name}_cpu_seconds", after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    return text, folder


def show(name, value, run=""):
    tail = f"   # {run}" if run else ""
    print(f"{name} = {value:.6g}{tail}", flush=True)


# RESULT FILES
def read_table(path, count):
    """wrdata columns of count real vectors as an array (count + 1, points): the scale, then each vector.
    ngspice writes a pair (scale, value) for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} does not hold {count} vectors")
    return np.vstack([data[:, 0], data[:, 1::2].T])


def log_values(text, names):
    """The last value printed under each name; a name that is missing or not a number is an error."""
    found = sim.values(text)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"the log holds no {', '.join(missing)}")
    return {name: found[name] for name in names}


def printed(text):
    """{vector: value} of the lines that print writes for single values, dotted names included."""
    found = {}
    for name, value in re.findall(r"^([\w.]+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def trim_lines(variable, vdd):
    """Control lines that set the trim sources to the code held in a vector."""
    lines = [f"let bit3 = floor({variable}/8)",
             f"let bit2 = floor({variable}/4) - 2*floor({variable}/8)",
             f"let bit1 = floor({variable}/2) - 2*floor({variable}/4)",
             f"let bit0 = {variable} - 2*floor({variable}/2)"]
    for bit in (3, 2, 1, 0):
        lines += [f"let level = bit{bit}*{vdd}", f"alter @vt{bit}[dc] = level"]
    return lines


# TRIM SEARCH
def search(centre_of, target=F_CENTER):
    """The tester's four-step binary search, code 0 being the highest frequency: each step keeps its bit when
    the trial code still lies above the target. The last choice is between the code found and the next one,
    whichever lies nearer; both were tried, except code 0 when every trial lay below the target, which is
    measured then. Returns the codes in the order they were measured and the chosen code."""
    measured, result = [], 0
    for bit in (8, 4, 2, 1):
        trial = result + bit
        measured.append(trial)
        if centre_of(trial) > target:
            result = trial
    if result == TRIM_CODES - 1:
        return measured, result
    if result not in measured:
        measured.append(result)
    low, high = centre_of(result), centre_of(result + 1)
    return measured, result if abs(low - target) <= abs(high - target) else result + 1


def search_lines(vdd):
    """The same search in the control language, one coarse AC sweep per trial."""
    points, start, stop = COARSE
    sweep = [f"ac lin {points} {start:g} {stop:g}",
             "let zd = v(outp) - v(outn)",
             "let zm = mag(zd)",
             "let yi = imag(1/zd)",
             "meas ac fpk max_at zm",
             "let lo = fpk - 2e6",
             "let hi = fpk + 2e6",
             "meas ac fcross when yi=0 fall=1 from=$&lo to=$&hi",
             "let centres[trial] = fcross",
             'echo "trial $&trial $&fcross"',
             "destroy all"]
    lines = ["* BINARY SEARCH",
             "* The centre is where the transimpedance from node A is real, which a 0.5 MHz",
             "* sweep finds to a few kHz at any Q."]
    for bit in (8, 4, 2, 1):
        lines += [f"let trial = result + {bit}", *trim_lines("trial", vdd), *sweep,
                  f"if centres[trial] > {F_CENTER:g}", "  let result = trial", "end"]
    lines += ["let chosen = result",
              "if result < 15",
              "  if centres[result] = 0",
              "    let trial = result", *["    " + line for line in trim_lines("trial", vdd) + sweep],
              "  end",
              "  let high = result + 1",
              f"  if abs(centres[result] - {F_CENTER:g}) > abs(centres[high] - {F_CENTER:g})",
              "    let chosen = high",
              "  end",
              "end",
              'echo "chosen_code = $&chosen"']
    return lines


def read_search(text):
    centres = {}
    for code, centre in re.findall(r"^trial (\d+) (\S+)$", text, re.M):
        centres[int(code)] = float(centre)
    chosen = log_values(text, ["chosen_code"])["chosen_code"]
    if not centres:
        raise ValueError("the log holds no trial of the trim search")
    return centres, int(chosen)


def check_search(centres, chosen):
    """Replay the search on the centres that the deck measured: the same codes must have been tried and the
    same code chosen."""
    def centre_of(code):
        if code not in centres:
            raise ValueError(f"the deck never measured code {code}, which the search needs")
        return centres[code]
    measured, code = search(centre_of)
    if sorted(measured) != sorted(centres) or code != chosen:
        raise ValueError(f"the deck tried {sorted(centres)} and chose {chosen}; the search tries "
                         f"{sorted(measured)} and chooses {code}")
    return code


def fit_resonator(frequencies, transimpedance):
    """f0, signed q, R' and excess phase of Z = -R' w0 s / (s^2 + w0 s / q + w0^2) exp(-j phase), from complex
    samples near the centre. The admittance of the ideal form is -1/(R' q) + j (w0^2 - w^2) / (R' w0 w), so the
    excess phase makes its real part a straight line in its imaginary part, of slope -tan(phase). Turned back
    by that phase, the imaginary part times w is a straight line in w^2 and the real part a constant, so the
    fit needs no peak to be resolved."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    admittance = 1 / np.asarray(transimpedance, dtype=complex)
    tilt, _ = np.polyfit(admittance.imag, admittance.real, 1)
    phase = math.atan(-tilt)
    ideal = admittance * np.exp(-1j * phase)
    slope, intercept = np.polyfit(omega ** 2, ideal.imag * omega, 1)
    if slope >= 0 or intercept <= 0:
        raise ValueError("the transimpedance from node A does not resonate in the window")
    w0 = math.sqrt(-intercept / slope)
    resistance = -1 / (slope * w0)
    conductance = float(np.mean(ideal.real))
    if conductance == 0:
        raise ValueError("the resonator shows no loss or gain at all, so q is not defined")
    return w0 / (2 * np.pi), -1 / (resistance * conductance), resistance, phase


def at_frequency(frequencies, values, frequency):
    """Complex value at one frequency, interpolated in magnitude and unwrapped phase."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency / 1e6:g} MHz lies outside the sweep")
    magnitude = np.interp(frequency, frequencies, np.abs(values))
    phase = np.interp(frequency, frequencies, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def noise_names(netlist, instances):
    """Noise vectors of every rppd resistor in the named instances: {instance: subcircuit}."""
    text = open(netlist).read().lower()
    names = []
    for instance, cell in instances.items():
        body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.M | re.S)
        if not body:
            raise ValueError(f"the netlist has no {cell}")
        for resistor in re.findall(r"^(x\S+)\s.*\srppd\b", body[1], re.M):
            names.append(f"onoise_n.{instance}.{resistor}.nr1")
    if not names:
        raise ValueError("no rppd resistor found for the noise check")
    return names


# SHARED LINES
def bias_lines():
    """IREF into the bias block."""
    return [f"iref vdd iref {IREF:g}", "xbias iref ibr vbp vbc vbn ibl vdd 0 bias"]


def load_lines(vdd, test):
    """The resonator's loads: the DAC at code 4 with its TEST input on the given node, the buffers, and a
    flash with its clock low."""
    return [sim.level_includes(),
            f"vdhi dhi 0 {vdd}",
            "vclk clk 0 0",
            "xbufp outp bop 0 0 0 0 vbn vdd 0 buffer",
            "xbufn outn bon 0 0 0 0 vbn vdd 0 buffer",
            "xflash bop bon clk q6 q5 q4 q3 q2 q1 q0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ibl vdd 0 flash",
            f"xdac 0 0 0 dhi dhi dhi dhi dhi dhi dhi 0 0 0 0 {test} vbp vbc vbn ap an vdd 0 dac"]


def ac_deck(vdd, resistors):
    lines = [
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        *bias_lines(),
        "",
        "* INPUT THROUGH 50 OHM, SWITCHED ON FOR THE INPUT PATH AND THE NOISE",
        f"vcm cm 0 {vdd / 2}",
        "vsp sp cm dc 0 ac 0",
        "vsn sn cm dc 0 ac 0 180",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "",
        "* TRIM IN NORMAL MODE, SET FROM THE CONTROL SECTION",
        *[f"vt{bit} t{bit} 0 0" for bit in (3, 2, 1, 0)],
        "vts ts 0 0",
        "",
        "* DAC CURRENT INTO NODE A, AND THE DAC AT CODE 4, BUFFERS AND FLASH AS LOADS",
        "iap 0 ap dc 0 ac 0.5",
        "ian 0 an dc 0 ac -0.5",
        *load_lines(vdd, "ts"),
        "xdut inp inn ap an outp outn t3 t2 t1 t0 ts ibr vdd 0 resonator",
        "",
        ".control",
        "set num_threads=1",
        "* Every operating point here needs gmin stepping (trim bench).",
        "option noopiter",
        "",
        "* Vectors made before the first analysis outlive the plots of each run.",
        "let centres = 0*vector(16)",
        *[f"let {name} = 0" for name in ("result", "trial", "chosen", "high", "level", "bit0", "bit1", "bit2",
                                          "bit3", "fc", "fstart", "fstop", "points")],
        "",
        *search_lines(vdd),
        "",
        "* CHOSEN CODE",
        "* One window holds the centre and 40 MHz, where the buffer and the noise are read.",
        *trim_lines("chosen", vdd),
        "let fc = centres[chosen]",
        f"let fstart = fc - {FINE_HALF_SPAN:g}",
        f"if fstart > {F_CENTER - FINE_HALF_SPAN:g}",
        f"  let fstart = {F_CENTER - FINE_HALF_SPAN:g}",
        "end",
        f"let fstop = fc + {FINE_HALF_SPAN:g}",
        f"if fstop < {F_CENTER + FINE_HALF_SPAN:g}",
        f"  let fstop = {F_CENTER + FINE_HALF_SPAN:g}",
        "end",
        f"let points = floor((fstop - fstart)/{FINE_STEP:g} + 0.5) + 1",
        "ac lin $&points $&fstart $&fstop",
        "wrdata dac_path.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn)) real(v(bop)-v(bon)) imag(v(bop)-v(bon))",
        "destroy all",
        "alter @iap[acmag] = 0",
        "alter @ian[acmag] = 0",
        "alter @vsp[acmag] = 0.5",
        "alter @vsn[acmag] = 0.5",
        "ac lin $&points $&fstart $&fstop",
        "wrdata input_path.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn)) real(v(bop)-v(bon)) imag(v(bop)-v(bon))",
        "destroy all",
        "* The noise is referred through the gain at 40 MHz itself: at a |q| of several",
        "* thousand the resonance is narrower than the sweep step.",
        f"ac lin 3 {F_CENTER - 1e3:g} {F_CENTER + 1e3:g}",
        "wrdata input_40.txt real(v(bop)-v(bon)) imag(v(bop)-v(bon))",
        "destroy all",
        "",
        "* NOISE AT THE FLASH INPUT",
        "* The input source is only the analysis's reference. The density is referred to",
        "* the differential input afterwards, through the input path above.",
        f"noise v(bop,bon) vsp lin 1 {F_CENTER:g} {F_CENTER:g} 1",
        "setplot noise1",
        "print onoise_spectrum",
        *[f"print {name}" for name in resistors],
        ".endc",
    ]
    return "\n".join(lines)


def resonator_block(env, result):
    """Trim search, resonator, input path, buffer and noise from one AC deck."""
    resistors = noise_names(env["netlist"], {"xdut": "resonator", "xbufp": "buffer", "xbufn": "buffer"})
    text, folder = timed("ac", ac_deck(env["vdd"], resistors), env, AC_OPTIONS)

    centres, chosen = read_search(text)
    code = check_search(centres, chosen)
    for trial, centre in centres.items():
        print(f"trim trial: code {trial} centred at {centre / 1e6:.4f} MHz")
    frequencies, out_re, out_im, flash_re, flash_im = read_table(folder / "dac_path.txt", 4)
    dac_out = out_re + 1j * out_im
    dac_flash = flash_re + 1j * flash_im
    _, in_re, in_im, in_flash_re, in_flash_im = read_table(folder / "input_path.txt", 4)
    input_out = in_re + 1j * in_im
    input_flash = in_flash_re + 1j * in_flash_im

    # The search's centre is where Z is real, which the resonator's excess phase moves by about
    # f0 phase / (2 q), so a low Q gets a wider allowance.
    f0, q, scale, phase = fit_resonator(frequencies, dac_out)
    if abs(f0 - centres[code]) > 0.2e6 + f0 / abs(q) / 10:
        raise ValueError(f"the fitted centre {f0 / 1e6:.3f} MHz is far from the search's {centres[code] / 1e6:.3f}")
    ratio = at_frequency(frequencies, input_out, f0) / at_frequency(frequencies, dac_out, f0)
    buffer = at_frequency(frequencies, dac_flash, F_CENTER) / at_frequency(frequencies, dac_out, F_CENTER)
    lag = -np.angle(buffer) / (2 * np.pi * F_CENTER)

    found = printed(text)
    if "onoise_spectrum" not in found:
        raise ValueError("the noise analysis printed no density")
    contributions = {name: found.get(name) for name in resistors}
    silent = [name for name, value in contributions.items() if value is None or not value > 0]
    if silent:
        raise ValueError(f"rppd resistors without noise: {', '.join(silent[:4])}")
    output_density = found["onoise_spectrum"] ** 2
    at_centre = read_table(folder / "input_40.txt", 2)
    if at_centre.shape[1] != 3 or not np.isclose(at_centre[0][1], F_CENTER):
        raise ValueError(f"{folder / 'input_40.txt'} does not hold the input path at {F_CENTER / 1e6:g} MHz")
    gain = abs(complex(at_centre[1][1], at_centre[2][1]))
    noise = output_density / gain ** 2
    share = sum(value ** 2 for value in contributions.values()) / output_density

    run = "model_ac.sp"
    result.put("code", code, f"{run}: four-step binary search on coarse AC sweeps, normal mode, with loads")
    result.put("f0_hz", f0, f"{run}: AC from node A at code {code}, admittance fit")
    result.put("q", q, f"{run}: AC from node A at code {code}, admittance fit")
    result.put("scale_ohm", scale, f"{run}: AC from node A at code {code}, admittance fit")
    result.put("input_siemens", abs(ratio), f"{run}: input path over DAC path at the centre, code {code}")
    result.put("buffer_gain", abs(buffer), f"{run}: flash input over resonator output at 40 MHz, code {code}")
    result.put("buffer_lag_s", lag, f"{run}: phase of the same ratio at 40 MHz")
    result.put("noise_v2_per_hz", noise, f"{run}: .noise at 40 MHz, estimate, referred to the input")
    result.put("resonator_lag_s", phase / (2 * math.pi * f0), f"{run}: excess phase of the same fit at f0")

    show("code", code, result.runs["code"])
    show("f0_hz", f0, result.runs["f0_hz"])
    show("q", q, result.runs["q"])
    show("scale_ohm", scale, result.runs["scale_ohm"])
    show("input_siemens", abs(ratio), result.runs["input_siemens"])
    show("buffer_gain", abs(buffer), result.runs["buffer_gain"])
    show("buffer_lag_s", lag, result.runs["buffer_lag_s"])
    show("noise_v2_per_hz", noise, result.runs["noise_v2_per_hz"])
    show("resonator_excess_phase_deg", math.degrees(phase))
    show("resonator_lag_s", phase / (2 * math.pi * f0), result.runs["resonator_lag_s"])
    show("noise_rppd_share", share)
    show("input_gain_to_flash", gain)
    return {"code": code, "f0": f0, "q": q, "scale": scale, "input_siemens": abs(ratio), "buffer_gain": abs(buffer),
            "buffer_lag": lag}


# THRESHOLDS
def bias_and_clock(vdd):
    """IREF into the bias block, and the clock through 50 ohm, rising every 6.25 ns from 6.25 ns."""
    return [*bias_lines(),
            "",
            "* CLOCK, RISING EVERY 6.25 NS FROM 6.25 NS",
            f"vclk clk_src 0 pulse(0 {vdd} 6.225n 50p 50p 3.075n 6.25n)",
            "rclk clk_src clk 50"]


STEP_CLOCKS = 2 * COMPARATORS + 2


def round_order(steps):
    """(comparator, search) of every clock: a first round that brings the flash into its running state, then
    each step climbs through the comparators and descends again, because a comparator remembers a little of
    the level one clock before. The threshold is the mean of the two searches. A balance clock follows each
    round; its level holds the mean of the step at zero, because the buffers are AC-coupled and the flash
    input's mean over a few hundred ns is the buffers' own offset whatever the levels. Without it, a sample
    whose offset differs from the thresholds' mean drove every search the same way and drifted off."""
    order = [(index, "warm") for index in range(COMPARATORS)]
    for _ in range(steps):
        order += [(index, "up") for index in range(COMPARATORS)] + [(None, "balance")]
        order += [(index, "down") for index in reversed(range(COMPARATORS))] + [(None, "balance")]
    return order


def edge_time(clock):
    """Rising clock edges from 6.25 ns."""
    return (clock + 1) * PERIOD


def level_points(levels, held):
    """PWL points from the start: the held level, then each clock's level from 2.5 ns after the edge before."""
    points = [0.0, held]
    for clock, level in enumerate(levels):
        change = edge_time(clock - 1) + LEVEL_CHANGE
        points += [change, points[-1], change + 50e-12, level]
    return points


def bracket_lines(direction, vdd):
    """Narrow one search's bracket at the flash input and aim its next trial at the middle, set from the last
    trial through the buffer gain. The bracket is kept in flash-input terms, since the buffers' offset can
    move while the search runs. A search that has seen one decision only steps out by a fixed width, so
    that it reaches thresholds far from the nominal 80 mV steps (comparator 6 of a slow_cold sample lay
    near 300 mV)."""
    trial, flash, decision = f"trial_{direction}[k]", f"flash_{direction}[k]", f"decision_{direction}[k]"
    low, high = f"low_{direction}[k]", f"high_{direction}[k]"
    return [f"  if {decision} > {vdd / 2}",
            f"    if {flash} < {high}",
            f"      let {high} = {flash}",
            "    end",
            f"    let target = {flash} - width",
            "  else",
            f"    if {flash} > {low}",
            f"      let {low} = {flash}",
            "    end",
            f"    let target = {flash} + width",
            "  end",
            f"  if {low} > -5",
            f"    if {high} < 5",
            f"      let target = ({low} + {high})/2",
            "    end",
            "  end",
            f"  let {trial} = {trial} + (target - {flash})/gain"]


def flash_deck(vdd, centres, steps, gain):
    """Thresholds of the seven comparators, bisected side by side in one transient through the buffers."""
    order = round_order(steps)
    clocks = len(order)
    stop = edge_time(clocks - 1) + READ_AFTER + 0.1e-9

    def source_line(name, node, sign, levels):
        points = level_points([vdd / 2 + sign * level / 2 for level in levels], vdd / 2)
        text = " ".join(f"{value:.6g}" for value in points)
        return f"{name} {node} 0 pwl({text})"

    warm = [0.0 if index is None else centres[index] for index, _ in order[:COMPARATORS + STEP_CLOCKS]]
    lines = [
        "* SUPPLY AND BIAS",
        "* The buffers and the flash have their own supply sources.",
        f"vdd vdd 0 {vdd}",
        f"vdd_buffers vdd_buffers 0 {vdd}",
        f"vdd_flash vdd_flash 0 {vdd}",
        *bias_and_clock(vdd),
        "",
        "* RESONATOR OUTPUTS THROUGH 1 KOHM",
        "* Each clock presents the trial level of one comparator. The control section",
        "* rewrites the sources after each step, 2.3 ns after its last edge, before the",
        "* next level change at 2.5 ns.",
        source_line("vop", "op_src", 1, warm),
        source_line("von", "on_src", -1, warm),
        "rop op_src outp 1k",
        "ron on_src outn 1k",
        "",
        "* BUFFERS AND FLASH",
        sim.level_includes(),
        "xbufp outp qp 0 0 0 0 vbn vdd_buffers 0 buffer",
        "xbufn outn qn 0 0 0 0 vbn vdd_buffers 0 buffer",
        "xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd_flash 0 flash",
        "cw_qp qp 0 4f",
        "cw_qn qn 0 4f",
        "",
        "* DAC SWITCH DRIVERS AND THEIR WIRES",
        *[f"cl_{name}{index} {name}{index} 0 15f" for index in range(COMPARATORS) for name in ("d", "db")],
        "",
        ".control",
        "set num_threads=1",
        "save qp qn d0 d1 d2 d3 d4 d5 d6",
        f"let centre = vector({COMPARATORS})",
        *[f"let centre[{index}] = {centres[index]:.6g}" for index in range(COMPARATORS)],
        "* Brackets at the flash input; beyond 5 V means none yet.",
        f"let low_up = -9 + 0*vector({COMPARATORS})",
        f"let high_up = 9 + 0*vector({COMPARATORS})",
        "let low_down = low_up",
        "let high_down = high_up",
        f"let gain = {gain:.6g}",
        f"let width = {WINDOW_HALF * gain / 2:.6g}",
        "let target = 0",
        f"let deviation = vector({COMPARATORS})",
        "let offset = 0",
        "let trial_up = centre",
        "let trial_down = centre",
        f"let decision_up = vector({COMPARATORS})",
        f"let decision_down = vector({COMPARATORS})",
        f"let flash_up = vector({COMPARATORS})",
        f"let flash_down = vector({COMPARATORS})",
        *[f"let {name} = 0" for name in ("k", "step", "q", "p", "n", "tu", "td", "fu", "fd", "du", "dd", "last",
                                          "hold_vop", "hold_von")],
        *[f"let l{index} = 0" for index in range(STEP_CLOCKS)],
        "let balance = 0",
        "",
    ]

    # one stop per step; the first step's levels are already in the sources
    first_step_clock = COMPARATORS
    stops = []
    for step in range(steps):
        last = first_step_clock + (step + 1) * STEP_CLOCKS - 1
        stops.append(edge_time(last) + READ_AFTER)
    lines += [f"stop when time > {stops[0]:.6e}", f"tran 20p {stop:.6e} 0 250p"]
    for step in range(steps):
        start = first_step_clock + step * STEP_CLOCKS
        lines += [f"* STEP {step + 1}"]
        lines += [f"let step = {step + 1}",
                  "let last = length(time) - 1",
                  f"if time[last] < {stops[step] - 0.05e-9:.6e}",
                  '  echo "the transient stopped early"',
                  "  quit",
                  "end"]
        for offset in range(STEP_CLOCKS):
            index, direction = order[start + offset]
            if index is None:
                continue
            edge = edge_time(start + offset)
            lines += [f"meas tran q find v(d{index}) at={edge + READ_AFTER - 0.05e-9:.6e}",
                      f"meas tran p find v(qp) at={edge - FLASH_BEFORE:.6e}",
                      f"meas tran n find v(qn) at={edge - FLASH_BEFORE:.6e}",
                      f"let decision_{direction}[{index}] = q",
                      f"let flash_{direction}[{index}] = p - n"]
        lines += [f"let hold_vop = {vdd / 2}+balance/2",
                  f"let hold_von = {vdd / 2}-balance/2",
                  "let deviation = flash_up - gain*trial_up",
                  "let offset = mean(deviation)",
                  'echo "offset $&step $&offset"',
                  "let k = 0",
                  f"while k < {COMPARATORS}",
                  "  let tu = trial_up[k]",
                  "  let td = trial_down[k]",
                  "  let fu = flash_up[k]",
                  "  let fd = flash_down[k]",
                  "  let du = decision_up[k]",
                  "  let dd = decision_down[k]",
                  '  echo "bisect $&step $&k $&tu $&fu $&du $&td $&fd $&dd"',
                  *bracket_lines("up", vdd), *bracket_lines("down", vdd),
                  "  let k = k + 1",
                  "end",
                  f"let balance = -(mean(trial_up) + mean(trial_down))*{COMPARATORS / 2:g}",
                  f"if abs(balance) > {BALANCE_LIMIT:g}",
                  f"  let balance = {BALANCE_LIMIT:g}*balance/abs(balance)",
                  "end"]
        if step < steps - 1:
            next_start = start + STEP_CLOCKS
            for source, sign in (("vop", "+"), ("von", "-")):
                for offset in range(STEP_CLOCKS):
                    index, direction = order[next_start + offset]
                    level = "balance" if index is None else f"trial_{direction}[{index}]"
                    lines.append(f"let l{offset} = {vdd / 2}{sign}{level}/2")
                points = [f"0 $&hold_{source}"]
                for offset in range(STEP_CLOCKS):
                    change = edge_time(next_start + offset - 1) + LEVEL_CHANGE
                    previous = f"$&hold_{source}" if offset == 0 else f"$&l{offset - 1}"
                    points += [f"{change:.6e} {previous}", f"{change + 50e-12:.6e} $&l{offset}"]
                lines.append(f"alter @{source}[pwl] = [ {' '.join(points)} ]")
            lines += ["delete all", f"stop when time > {stops[step + 1]:.6e}", "resume"]
    lines += [".endc"]
    return "\n".join(lines)


def read_bisection(text, vdd, steps):
    """{comparator: {direction: [(trial at the buffer input, flash input, decided high)]}} from the log."""
    records = {index: {"up": [], "down": []} for index in range(COMPARATORS)}
    pattern = r"^bisect (\d+) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$"
    for fields in re.findall(pattern, text, re.M):
        step, index = int(fields[0]), int(fields[1])
        trial_up, flash_up, up, trial_down, flash_down, down = map(float, fields[2:])
        if index not in records or not 1 <= step <= steps:
            raise ValueError(f"bad bisection line for comparator {index}, step {step}")
        records[index]["up"].append((trial_up, flash_up, up > vdd / 2))
        records[index]["down"].append((trial_down, flash_down, down > vdd / 2))
    for index, directions in records.items():
        if any(len(rows) != steps for rows in directions.values()):
            raise ValueError(f"comparator {index} has not {steps} bisection steps in the log")
    return records


def threshold_pair(rows, column):
    """Threshold of one search from its trials, at the buffer input (column 0) or the flash input (column 1)."""
    levels = [row[column] for row in rows]
    decisions = [row[2] for row in rows]
    return thresholds.threshold(levels, decisions, BISECTION_RESOLUTION)


def flash_thresholds(records):
    """Flash-input threshold of each comparator, the mean of its two searches, and half their difference."""
    at_flash, memory = [], []
    for index in range(COMPARATORS):
        try:
            up = threshold_pair(records[index]["up"], 1)
            down = threshold_pair(records[index]["down"], 1)
        except ValueError as error:
            raise ValueError(f"comparator {index}: {error}") from None
        at_flash.append((up + down) / 2)
        memory.append(abs(up - down) / 2)
    return at_flash, memory


def trial_gain(records):
    """Least-squares slope of the flash input against the trial level of each step's climbing round."""
    steps = len(records[0]["up"])
    slopes = [thresholds.gain([records[index]["up"][step][1] for index in range(COMPARATORS)],
                              [records[index]["up"][step][0] for index in range(COMPARATORS)])
              for step in range(steps)]
    return float(np.mean(slopes))


def flash_block(env, result, steps, gain):
    text, _ = timed("flash", flash_deck(env["vdd"], ladder_centres(gain), steps, gain), env, TRAN_OPTIONS)
    if "the transient stopped early" in text:
        raise ValueError("the threshold transient stopped early")
    records = read_bisection(text, env["vdd"], steps)
    offsets = [float(value) for value in re.findall(r"^offset \d+ (\S+)$", text, re.M)]
    if len(offsets) != steps:
        raise ValueError("the log does not hold the flash offset of every step")
    show("flash_offset_drift_mv", (offsets[-1] - offsets[0]) * 1e3)
    at_flash, memory = flash_thresholds(records)
    run = f"model_flash.sp: one transient, seven comparators bisected side by side in {steps} steps"
    result.put("thresholds_v", at_flash, run)
    for index, value in enumerate(at_flash):
        show(f"threshold{index}_mv", value * 1e3, run if index == 0 else "")
    errors = [abs(value - (index - 3) * 0.08) * 1e3 for index, value in enumerate(at_flash)]
    show("threshold_error_max_mv", max(errors))
    show("memory_max_mv", max(memory) * 1e3)
    show("flash_deck_buffer_gain", trial_gain(records))
    return at_flash


# CELL CURRENTS
def cells_deck(vdd):
    lines = [
        "* SUPPLY AND BIAS, LOADED AS IN THE IP",
        f"vdd vdd 0 {vdd}",
        *bias_lines(),
        "xmibr ibr ibr 0 0 sg13_lv_nmos w=4u l=1u ng=2",
        "xladder ibl ref6 ref5 ref4 ref3 ref2 ref1 ref0 vdd 0 ladder",
        "",
        "* DATA THROUGH THE LATCH OUTPUT RESISTANCE, EVERY CELL ON AN",
        *[f"vd{index} d{index}s 0 0" for index in range(COMPARATORS)],
        *[f"vdb{index} db{index}s 0 {vdd}" for index in range(COMPARATORS)],
        *[f"rd{index} d{index}s d{index} 1k" for index in range(COMPARATORS)],
        *[f"rdb{index} db{index}s db{index} 1k" for index in range(COMPARATORS)],
        "rtest test 0 1k",
        "",
        "* DAC, NODE A HELD AT VDD/2 THROUGH THE AMMETERS",
        sim.level_includes(),
        "xdac d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 test vbp vbc vbn ap an vdd 0 dac",
        f"vap ap 0 {vdd / 2}",
        f"van an 0 {vdd / 2}",
        "",
        ".control",
        "set num_threads=1",
        f"let cells = vector({COMPARATORS + 1})",
        "op",
        "let cells[0] = vap#branch - van#branch",
    ]
    for index in range(COMPARATORS):
        lines += [f"alter @vd{index}[dc] = {vdd}", f"alter @vdb{index}[dc] = 0", "op",
                  f"let cells[{index + 1}] = vap#branch - van#branch",
                  f"alter @vd{index}[dc] = 0", f"alter @vdb{index}[dc] = {vdd}"]
    lines += ["let k = 0", f"while k < {COMPARATORS + 1}", "  let value = cells[k]",
              '  echo "cell_state $&k $&value"', "  let k = k + 1", "end", ".endc"]
    return "\n".join(lines)


def read_cells(text):
    """Cell currents from the differential current into node A with each cell alone on AP, against every
    cell on AN: cell i moves i_AP - i_AN by 2 I_i."""
    states = {int(index): float(value) for index, value in re.findall(r"^cell_state (\d+) (\S+)$", text, re.M)}
    if sorted(states) != list(range(COMPARATORS + 1)):
        raise ValueError("the log does not hold the eight DAC states")
    currents = [(states[index + 1] - states[0]) / 2 for index in range(COMPARATORS)]
    if min(currents) <= 0:
        raise ValueError(f"a cell does not steer its current to AP: {currents}")
    return currents


def cells_block(env, result):
    text, _ = timed("cells", cells_deck(env["vdd"]), env, TRAN_OPTIONS)
    currents = read_cells(text)
    run = "model_cells.sp: operating points, each cell alone to AP, node A at VDD/2"
    result.put("cell_currents_a", currents, run)
    for index, value in enumerate(currents):
        show(f"cell{index}_ua", value * 1e6, run if index == 0 else "")
    show("cell_mean_ua", float(np.mean(currents)) * 1e6)
    return currents


# EDGES
def edge_levels(overdrives):
    """Levels at the buffer input: two clocks into the running state, then each overdrive up and down, so that
    the middle comparator toggles on every clock after the first. The buffers are AC-coupled, so the flash
    input swings about the buffers' own offset whatever the mean level, and each overdrive is read at the
    flash input against the middle threshold."""
    levels = [0.04, -0.04]
    for size in overdrives:
        levels += [size, -size]
    return levels


def grid_line(clocks):
    start, stop, spacing = GRID
    points = []
    for index in range(2, clocks):
        for number in range(int(round((stop - start) / spacing)) + 1):
            points.append(edge_time(index) + start + number * spacing)
    values = " ".join(f"{moment:.6e} {0.001 * (number % 2):g}" for number, moment in enumerate(points))
    return f"vgrid grid 0 pwl(0 0 {values})"


def edges_deck(vdd, code, overdrives):
    levels = edge_levels(overdrives)
    stop = edge_time(len(levels) - 1) + 3e-9

    def source_line(name, node, sign):
        points = level_points([vdd / 2 + sign * level / 2 for level in levels], vdd / 2)
        return f"{name} {node} 0 pwl({' '.join(f'{value:.6g}' for value in points)})"

    lines = [
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        *bias_and_clock(vdd),
        "",
        "* BUFFER INPUT THROUGH 1 KOHM",
        source_line("vop", "op_src", 1),
        source_line("von", "on_src", -1),
        "rop op_src outp 1k",
        "ron on_src outn 1k",
        "",
        "* QUANTIZER AND DAC",
        sim.level_includes(),
        "xbufp outp qp 0 0 0 0 vbn vdd 0 buffer",
        "xbufn outn qn 0 0 0 0 vbn vdd 0 buffer",
        "xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd 0 flash",
        "xdac d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 0 vbp vbc vbn dap dan vdd 0 dac",
        "cw_qp qp 0 4f",
        "cw_qn qn 0 4f",
        *[f"cw_{name}{index} {name}{index} 0 3f" for index in range(COMPARATORS) for name in ("d", "db")],
        "",
        "* TIME GRID",
        "* The cell current rings while it steps, so its 50% point is only resolved with",
        "* time points every 30 ps. The corners of this idle source force them where the",
        "* steps fall, and the 500 ps ceiling holds elsewhere.",
        grid_line(len(levels)),
        "rgrid grid 0 1k",
        "",
        "* RESONATOR AT NODE A, QUIET INPUT",
        "* The zero-volt sources only read the DAC current into node A. The resonator",
        "* outputs are loaded by a second pair of buffers; the flash behind them is left",
        "* out, since it reaches node A only through the buffer inputs.",
        "vmap dap ap 0",
        "vman dan an 0",
        f"vcm cm 0 {vdd / 2}",
        "rsp cm rinp 50",
        "rsn cm rinn 50",
        *[f"vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0)],
        "xres rinp rinn ap an outp_r outn_r t3 t2 t1 t0 0 ibr vdd 0 resonator",
        "xbufp_load outp_r qp_load 0 0 0 0 vbn vdd 0 buffer",
        "xbufn_load outn_r qn_load 0 0 0 0 vbn vdd 0 buffer",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) i(vmap) i(vman) v(qp) v(qn)",
        f"tran 5p {stop:.6e} 0 500p",
        "wrdata edges.txt v(clk) i(vmap) i(vman) v(qp) v(qn)",
        ".endc",
    ]
    return "\n".join(lines)


def crossing(times, values, level, after, rising):
    """First time after 'after' where values cross level in the given direction, linearly interpolated."""
    times, values = np.asarray(times), np.asarray(values)
    above = values > level
    start = np.searchsorted(times, after)
    for index in range(max(start, 1), len(times)):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after * 1e9:.3f} ns")


def window_mean(times, values, start, stop):
    """Time average over a window, trapezoidal on the solver's own points."""
    times, values = np.asarray(times), np.asarray(values)
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    samples = np.interp(grid, times, values)
    if grid.size < 3:
        raise ValueError(f"no points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.trapezoid(samples, grid) / (stop - start))


def edge_delays(data, levels, threshold, vdd, cell_step):
    """Clock edge to 50% of a cell step at node A, for each clock after the first two, against the flash
    input's overdrive. Where the current steps by more than one and a half cells, a second comparator has
    toggled with the middle one (at 80 mV, or with a sample's offsets), and the 50% point is taken of one
    cell's step, cell_step, from the cell deck."""
    times, clock, into_ap, into_an, flash_p, flash_n = data
    current = into_ap - into_an
    flash = flash_p - flash_n
    edges = []
    for index in range(2, len(levels)):
        edge = edge_time(index)
        rising = levels[index] > levels[index - 1]
        clocked = crossing(times, clock, vdd / 2, edge - 0.2e-9, True)
        before = window_mean(times, current, edge - 1.05e-9, edge - 0.05e-9)
        after = window_mean(times, current, edge + 1.75e-9, edge + 2.75e-9)
        step = after - before
        if (step > 0) != rising or abs(step) < cell_step / 2:
            raise ValueError(f"the DAC current stepped the wrong way at {levels[index] * 1e3:+g} mV")
        cells = int(round(abs(step) / cell_step))
        if abs(step) > 1.5 * cell_step:
            step = cell_step if rising else -cell_step
        delay = crossing(times, current, before + step / 2, clocked, rising) - clocked
        if not GRID[0] <= delay <= GRID[1]:
            raise ValueError(f"the edge at {levels[index] * 1e3:+g} mV falls {delay * 1e9:.3f} ns after the clock, "
                             "outside the forced time grid")
        edges.append({"level": levels[index], "rising": rising, "delay": delay, "cells": cells,
                      "step": after - before, "overdrive": float(np.interp(edge - FLASH_BEFORE, times, flash)) - threshold})
    return edges


def edges_block(env, result, code, threshold_flash, lag, overdrives, cell_current):
    levels = edge_levels(overdrives)
    _, folder = timed("edges", edges_deck(env["vdd"], code, overdrives), env, TRAN_OPTIONS)
    edges = edge_delays(read_table(folder / "edges.txt", 5), levels, threshold_flash, env["vdd"], 2 * cell_current)
    table = sorted([edge["overdrive"], edge["delay"]] for edge in edges)
    run = (f"model_edges.sp: one transient, D3 at {len(edges)} overdrives about its threshold, resonator at "
           f"node A (code {code})")
    result.put("edge_table", table, run)
    for edge in edges:
        print(f"overdrive {edge['level'] * 1e3:+g} mV at the buffer input, {edge['overdrive'] * 1e3:+.2f} mV at "
              f"the flash, clock to DAC {edge['delay'] * 1e12:.1f} ps, {edge['cells']} cell(s) stepped")
    delays = np.array([edge["delay"] for edge in edges])
    show("eld_ns", (float(delays.mean()) + lag) * 1e9, run)
    if len(delays) > 2:
        show("edge_spread_ps", float(np.std(delays)) * 1e12)
    else:
        print("edge_spread_ps is not printed: a mismatch sample takes one overdrive only")
    steps = [abs(edge["step"]) / 2 for edge in edges if edge["cells"] == 1]
    if steps:
        show("edge_cell_step_ua", float(np.mean(steps)) * 1e6)
    return table


# COMPRESSION
def cubic_deck(vdd, code, frequency, amplitudes, stop):
    small, large = amplitudes
    lines = [
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        *bias_lines(),
        "",
        "* TONE AT THE CENTRE THROUGH 50 OHM, FROM ZERO PHASE",
        f"vsp sp 0 sin({vdd / 2} {small / 2:.6g} {frequency:.6g})",
        f"vsn sn 0 sin({vdd / 2} {-small / 2:.6g} {frequency:.6g})",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "",
        "* RESONATOR WITH THE DAC AT CODE 4, BUFFERS AND FLASH AS LOADS",
        *[f"vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0)],
        *load_lines(vdd, "0"),
        "xdut inp inn ap an outp outn t3 t2 t1 t0 0 ibr vdd 0 resonator",
        "",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(bop) v(bon)",
        f"tran 20p {stop:.6e} 0 400p",
        "wrdata small.txt v(outp)-v(outn) v(bop)-v(bon)",
        "destroy all",
        f"alter @vsp[sin] = [ {vdd / 2} {large / 2:.6g} {frequency:.6g} ]",
        f"alter @vsn[sin] = [ {vdd / 2} {-large / 2:.6g} {frequency:.6g} ]",
        f"tran 20p {stop:.6e} 0 400p",
        "wrdata large.txt v(outp)-v(outn) v(bop)-v(bon)",
        ".endc",
    ]
    return "\n".join(lines)


def cubic_interpolate(times, values, targets):
    """Four-point Lagrange interpolation on the solver's uneven time points."""
    times, values, targets = map(np.asarray, (times, values, targets))
    index = np.clip(np.searchsorted(times, targets) - 2, 0, len(times) - 4)
    nodes = np.stack([times[index + offset] for offset in range(4)])
    samples = np.stack([values[index + offset] for offset in range(4)])
    total = np.zeros_like(targets, dtype=float)
    for j in range(4):
        weight = np.ones_like(targets, dtype=float)
        for m in range(4):
            if m != j:
                weight *= (targets - nodes[m]) / (nodes[j] - nodes[m])
        total += weight * samples[j]
    return total


def cubic_fit(small, large, ratio, start):
    """Cubic coefficient c of large = ratio * small + c * (ratio * small)^3 + ..., from two runs whose drives
    differ by ratio alone. The difference holds only what is not linear, so no settling needs to be waited for.
    With y = a L + a^3 C for drive a, large - ratio * small = (1 - 1/ratio^2) a_large^3 C. The cube is taken
    of the swing about the window's mean, since a resonator output sits off its common level."""
    times, signal = large
    reference = ratio * cubic_interpolate(small[0], small[1], times)
    use = times > start
    residual = (signal - reference)[use]
    swing = reference[use] - np.mean(reference[use])
    basis = swing ** 3
    if not np.any(basis):
        raise ValueError("the compression run has no signal")

    # an offset leaves (1 - ratio) times itself in the difference, so it is fitted alongside
    terms = np.vstack([np.ones_like(basis), basis]).T
    (constant, slope), *_ = np.linalg.lstsq(terms, residual, rcond=None)
    varying = residual - constant
    explained = 1 - np.sum((varying - slope * basis) ** 2) / np.sum(varying ** 2)
    return float(slope) / (1 - 1 / ratio ** 2), float(explained), float(np.max(np.abs(swing)))


def cubic_block(env, result, ac):
    # A tone at w0 into -R' w0 s / (s^2 + w0 s / q + w0^2) grows as R' I q (1 - exp(-w0 t / 2q)), which
    # holds for either sign of q while |q| is well above 1.
    stop = CUBIC_CYCLES / ac["f0"]
    growth = abs(ac["q"] * (1 - math.exp(-math.pi * ac["f0"] * stop / ac["q"])))
    large = CUBIC_TARGET / (ac["scale"] * ac["input_siemens"] * growth)
    amplitudes = (large / CUBIC_RATIO, large)
    _, folder = timed("cubic", cubic_deck(env["vdd"], ac["code"], ac["f0"], amplitudes, stop), env, CUBIC_OPTIONS)
    small = read_table(folder / "small.txt", 2)
    large_run = read_table(folder / "large.txt", 2)
    start = 2 / ac["f0"]
    total, explained, peak = cubic_fit(small[[0, 2]], large_run[[0, 2]], CUBIC_RATIO, start)
    resonator, resonator_explained, out_peak = cubic_fit(small[[0, 1]], large_run[[0, 1]], CUBIC_RATIO, start)
    gain = ac["buffer_gain"]
    cubic = -total * gain ** 2
    run = (f"model_cubic.sp: two transients at {ac['f0'] / 1e6:.3f} MHz, drives {CUBIC_RATIO:g}:1, "
           f"cubic fit of the flash input")
    result.put("cubic_per_v2", cubic, run)
    show("cubic_per_v2", cubic, run)
    show("cubic_fit_explained", explained)
    show("cubic_resonator_per_v2", -resonator)
    show("cubic_resonator_fit_explained", resonator_explained)
    show("cubic_amplitude_flash_v", peak)
    show("cubic_amplitude_resonator_v", out_peak)
    return cubic


# DITHER
def dither_deck(vdd):
    stop = edge_time(DITHER_CLOCKS) + 0.2e-9
    lines = [
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        *bias_and_clock(vdd),
        "",
        "* BUFFER INPUTS HELD AT VDD/2 THROUGH 1 KOHM",
        f"vop op_src 0 {vdd / 2}",
        f"von on_src 0 {vdd / 2}",
        "rop op_src outp 1k",
        "ron on_src outn 1k",
        "",
        "* BUFFERS AND FLASH",
        sim.level_includes(),
        "xbufp outp qp p1 p3 p4 p6 vbn vdd 0 buffer",
        "xbufn outn qn n1 n3 n4 n6 vbn vdd 0 buffer",
        "xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd 0 flash",
        "cw_qp qp 0 4f",
        "cw_qn qn 0 4f",
        "",
        "* DITHER GENERATOR IN NORMAL MODE",
        "* Placed after the flash, so that a mismatch sample draws the buffers and the",
        "* flash as in the other decks.",
        "vtest test 0 0",
        "xdither clk test p1 p3 p4 p6 n1 n3 n4 n6 vdd 0 dither",
        "",
        "* DAC SWITCH DRIVERS AND THEIR WIRES",
        *[f"cl_{name}{index} {name}{index} 0 15f" for index in range(COMPARATORS) for name in ("d", "db")],
        "",
        ".control",
        "set num_threads=1",
        "save qp qn p1 p3 p4 p6",
        f"tran 20p {stop:.6e} 0 250p",
        "wrdata dither.txt v(qp)-v(qn) v(p1) v(p3) v(p4) v(p6)",
        ".endc",
    ]
    return "\n".join(lines)


def read_dither(path):
    """QP - QN and the tap levels P1, P3, P4 and P6, each read FLASH_BEFORE the rising edges from DITHER_SETTLE to
    DITHER_CLOCKS. The register starts from whatever state the operating point leaves, so the first clocks are
    not read."""
    times, flash, *taps = read_table(path, 1 + len(TAPS))
    moments = np.array([edge_time(clock) - FLASH_BEFORE for clock in range(DITHER_SETTLE, DITHER_CLOCKS + 1)])
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path} does not run forward in time")
    if times[0] > moments[0] or times[-1] < moments[-1]:
        raise ValueError(f"{path} covers {times[0] * 1e9:.2f} to {times[-1] * 1e9:.2f} ns, not every reading to "
                         f"{moments[-1] * 1e9:.2f} ns")
    levels = np.array([np.interp(moments, times, tap) for tap in taps]).T
    return np.interp(moments, times, flash), levels


def tap_bits(levels, vdd):
    """The taps as bits, each of which must lie within LOGIC_MARGIN of a rail."""
    high = levels > (1 - LOGIC_MARGIN) * vdd
    low = levels < LOGIC_MARGIN * vdd
    unclear = np.argwhere(~(high | low))
    if len(unclear):
        reading, column = unclear[0]
        raise ValueError(f"P{TAPS[column]} sits at {levels[reading, column]:.3f} V before edge "
                         f"{DITHER_SETTLE + reading}, not a logic level")
    return high.astype(int)


def check_register(bits):
    """q3, q4 and q6 must be q1 delayed by 2, 3 and 5 clocks, and q1 must follow the generator's recurrence, with
    the stages that no tap reaches taken from q1's own history."""
    q1 = bits[:, 0]
    for column in range(1, len(TAPS)):
        tap = TAPS[column]
        for reading in range(tap - 1, len(bits)):
            if bits[reading, column] != q1[reading - tap + 1]:
                raise ValueError(f"q{tap} before edge {DITHER_SETTLE + reading} is not q1 of {tap - 1} clocks "
                                 "before")
    for reading in range(STAGES, len(bits)):
        before = tuple(int(q1[reading - stage]) for stage in range(1, STAGES + 1))
        if shift(before)[0] != q1[reading]:
            raise ValueError(f"q1 before edge {DITHER_SETTLE + reading} breaks the recurrence")


def fit_dither(flash, bits):
    """Tap weights by least squares on first differences, QP-QN[n] - QP-QN[n-1] against s_i[n] - s_i[n-1], in
    which the buffers' slow AC-coupling drift nearly cancels. Returns the weights and the rms residual."""
    change = np.diff(flash)
    steps = np.diff(2 * bits - 1, axis=0)
    if len(change) < 2 * len(TAPS) or np.linalg.matrix_rank(steps) < len(TAPS):
        raise ValueError("the dither record is too short to separate the four taps")
    weights, *_ = np.linalg.lstsq(steps, change, rcond=None)
    residual = change - steps @ weights
    return weights, float(np.sqrt(np.mean(residual ** 2)))


def dither_block(env, result):
    _, folder = timed("dither", dither_deck(env["vdd"]), env, TRAN_OPTIONS)
    flash, levels = read_dither(folder / "dither.txt")
    bits = tap_bits(levels, env["vdd"])
    check_register(bits)
    weights, residual = fit_dither(flash, bits)

    run = (f"model_dither.sp: one transient of {DITHER_CLOCKS} clocks, least squares on first differences of the "
           "flash input")
    result.put("dither_v", weights.tolist(), run)
    for tap, weight in zip(TAPS, weights):
        show(f"dither_q{tap}_mv", weight * 1e3, run if tap == TAPS[0] else "")
    show("dither_residual_mv", residual * 1e3)
    return weights


# MAIN
def ladder_centres(buffer_gain):
    """Window centres at the buffer input: the nominal 80 mV steps over the buffer gain."""
    return [(index - 3) * 0.08 / buffer_gain for index in range(COMPARATORS)]


def measure(env):
    """Every block run of one corner and sample. Returns the parameter file and whether this is a sample."""
    sim.require_transistors(env["netlist"], CELLS)
    seed = os.environ.get("SIGNOFF_SEED", "")
    sample = bool(seed)
    result = Measurement(env["corner"], seed)
    print(f"model parameters at {env['corner']}, " + (f"mismatch sample {seed}" if sample else "nominal devices"))

    ac = resonator_block(env, result)
    dither_block(env, result)
    cells = cells_block(env, result)
    at_flash = flash_block(env, result, STEPS["sample" if sample else "nominal"], ac["buffer_gain"])
    edges_block(env, result, ac["code"], at_flash[3], ac["buffer_lag"], SAMPLE_OVERDRIVES if sample else OVERDRIVES,
                float(np.mean(cells)))
    cubic_block(env, result, ac)

    path = env["folder"] / "params.json"
    path.write_text(json.dumps(result.document(), indent=2) + "\n")
    print(f"parameters written to {path}")
    return path, sample


if __name__ == "__main__":
    sim.command(lambda: measure(sim.environment()))
