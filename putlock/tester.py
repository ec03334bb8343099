"""The production tester's trim: a four-step binary search of the trim code on the test-mode COUNT that the model
predicts from an AC run of the resonator in test mode at each trial code."""

import numpy as np

from . import sim
from .design import FS, TRIM_CODES
from .loop import IREF

TARGET_COUNT = 128      # 40 MHz: f = COUNT fs / 512
COUNT_CLOCKS = 256
OSCILLATION_STOP = 0.5e-6
OSCILLATION_WINDOW = 0.25e-6


def code_levels(code, vdd):
    """Levels of TRIM3..TRIM0 for a code."""
    if not 0 <= code < TRIM_CODES:
        raise ValueError(f"{code} is not a 4-bit trim code")
    return [vdd * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]


def loads_and_resonator(code, vdd):
    """The resonator in test mode at one code with its loads: the DAC steered to its dummy load, the buffers
    and a flash with its clock low. A differential current source at node A serves the AC run and the kick."""
    trims = code_levels(code, vdd)
    return [
        sim.level_includes(),
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        f"iref vdd iref {IREF}",
        "xbias iref ibr vbp vbc vbn ibl vdd 0 bias",
        "",
        "* QUIET INPUT, TEST HIGH",
        f"vcm cm 0 {vdd / 2}",
        "rsp cm inp 50",
        "rsn cm inn 50",
        f"vts ts 0 {vdd}",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), trims)],
        "",
        "* LOADS",
        f"vdhi dhi 0 {vdd}",
        "vclk clk 0 0",
        "xdac 0 0 0 dhi dhi dhi dhi dhi dhi dhi 0 0 0 0 ts vbp vbc vbn ap an vdd 0 dac",
        "xbufp outp bop 0 0 0 0 vbn vdd 0 buffer",
        "xbufn outn bon 0 0 0 0 vbn vdd 0 buffer",
        "xflash bop bon clk q6 q5 q4 q3 q2 q1 q0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ibl vdd 0 flash",
        "xdut inp inn ap an outp outn t3 t2 t1 t0 ts ibr vdd 0 resonator",
    ]


def oscillation_deck(code, vdd, stop=OSCILLATION_STOP):
    """The resonator oscillating in test mode. A differential kick of 20 uA for 5 ns at node A starts it near
    its final swing, so it settles within about 250 ns."""
    kick = "pwl(0 0 1n 0 1.05n 10u 6n 10u 6.05n 0)"
    return "\n".join([
        *loads_and_resonator(code, vdd),
        f"iap 0 ap {kick}",
        f"ian an 0 {kick}",
        ".control",
        "save v(outp) v(outn)",
        f"tran 100p {stop:.4e} 0 200p",
        "wrdata oscillation.txt v(outp)-v(outn)",
        ".endc",
    ])


def crossing_frequency(time, wave, after):
    """Frequency from the rising zero crossings after a given time, each placed by linear interpolation."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0) & (time[1:] > after))[0]
    if len(rising) < 5:
        raise ValueError(f"only {len(rising)} rising crossings after {after * 1e9:.0f} ns: no oscillation")
    crossings = time[rising] - wave[rising] * (time[rising + 1] - time[rising]) / (wave[rising + 1] - wave[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def oscillation(env, code):
    """The large-signal test-mode frequency at one code, in Hz, and the peak-to-peak swing in V, from the
    last OSCILLATION_WINDOW of the oscillation run."""
    folder = env["folder"] / "tester"
    folder.mkdir(exist_ok=True)
    sim.run(oscillation_deck(code, env["vdd"]), folder, f"testmode_oscillation_code{code}", env["header"],
            env["netlist"])
    data = np.loadtxt(folder / "oscillation.txt")
    if data.ndim != 2 or data.shape[1] != 2:
        raise sim.SimulationFailed("the oscillation run wrote no waveform")
    time, wave = data[:, 0], data[:, 1]
    settled = time > OSCILLATION_STOP - OSCILLATION_WINDOW
    return crossing_frequency(time, wave, OSCILLATION_STOP - OSCILLATION_WINDOW), float(np.ptp(wave[settled]))


def deck(code, vdd):
    """AC run of the resonator in test mode at one code. A coarse sweep finds the peak of the transimpedance from
    node A and a fine one, 4 MHz wide at 20 kHz, places it."""
    return "\n".join([
        *loads_and_resonator(code, vdd),
        "iap 0 ap dc 0 ac 0.5",
        "ian 0 an dc 0 ac -0.5",
        ".control",
        "option noopiter",
        "ac lin 111 20meg 75meg",
        "let zm = mag(v(outp) - v(outn))",
        "meas ac fcoarse max_at zm",
        "let fstart = fcoarse - 2e6",
        "let fstop = fcoarse + 2e6",
        "ac lin 201 $&fstart $&fstop",
        "let zm = mag(v(outp) - v(outn))",
        "meas ac ftest max_at zm",
        'echo "ftest_hz = $&ftest"',
        ".endc",
    ])


def test_mode_peak(env, code):
    """The test-mode resonance at one code, in Hz."""
    folder = env["folder"] / "tester"
    folder.mkdir(exist_ok=True)
    log = sim.run(deck(code, env["vdd"]), folder, f"testmode_ac_code{code}", env["header"], env["netlist"])
    found = sim.values(log).get("ftest_hz")
    if found is None or not found > 0:
        raise sim.SimulationFailed(f"no test-mode resonance found at code {code}")
    return found


def predicted_count(frequency):
    """The counter's COUNT for an oscillation at frequency: both edges over COUNT_CLOCKS clocks."""
    return round(2 * frequency * COUNT_CLOCKS / FS)


REFERENCE_CODE = 8      # the search's first trial


def model_counts(env):
    """The model's COUNT at any code: the AC resonance in test mode, scaled by the ratio of the large-signal
    oscillation to the AC resonance at REFERENCE_CODE. Returns the count function, the frequencies it found by
    code, and that ratio."""
    large_signal, swing = oscillation(env, REFERENCE_CODE)
    ratio = large_signal / test_mode_peak(env, REFERENCE_CODE)
    print(f"large_signal_ratio = {ratio:.5f}")
    print(f"oscillation_swing_v = {swing:.4f}")
    frequencies = {}

    def count_of(code):
        if code not in frequencies:
            frequencies[code] = test_mode_peak(env, code) * ratio
        count = predicted_count(frequencies[code])
        print(f"code {code}: model test-mode frequency {frequencies[code] / 1e6:.4f} MHz, count {count}")
        return count

    return count_of, frequencies, ratio


def binary_search(count_of):
    """Four steps from the MSB. A higher code lowers the frequency, so a bit is kept while the count at the trial
    code still reaches the target. Returns the code and the (code, count) trials in order."""
    code, trials = 0, []
    for bit in (8, 4, 2, 1):
        trial = code | bit
        count = count_of(trial)
        trials.append((trial, count))
        if count >= TARGET_COUNT:
            code = trial
    return code, trials
