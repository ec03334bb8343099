import math

import numpy as np
import pytest

from model import bench, blocks, dither
from putlock import sim
from putlock.design import PERIOD


# TRIM SEARCH
def table(centres):
    return lambda code: centres[code]


def falling(top, step):
    return [top * (1 - step) ** code for code in range(16)]


def test_search_finds_the_code_nearest_the_target():
    centres = falling(48.1e6, 0.0265)
    measured, code = blocks.search(table(centres))
    nearest = min(range(16), key=lambda index: abs(centres[index] - 40e6))
    assert code == nearest
    assert measured[0] == 8 and len(measured) == 4


def test_search_takes_the_nearer_neighbour_either_way():
    # codes 6 and 7 straddle 40 MHz; only which one lies nearer changes
    above = [50e6 - 1.5e6 * code for code in range(16)]
    above[6], above[7] = 40.2e6, 39.1e6
    assert blocks.search(table(above))[1] == 6
    below = list(above)
    below[6], below[7] = 41.1e6, 39.8e6
    assert blocks.search(table(below))[1] == 7


def test_search_measures_code_0_when_every_trial_lies_below():
    centres = [40.3e6 - 1e6 * code for code in range(16)]
    measured, code = blocks.search(table(centres))
    assert measured == [8, 4, 2, 1, 0] and code == 0
    centres[0] = 40.9e6
    centres[1] = 39.8e6
    assert blocks.search(table(centres))[1] == 1


def test_search_stops_at_code_15_when_every_trial_lies_above():
    centres = [60e6 - 1e6 * code for code in range(16)]
    assert blocks.search(table(centres)) == ([8, 12, 14, 15], 15)


def test_log_of_the_search_is_replayed():
    text = "trial 8 38.2e6\ntrial 4 42.0e6\ntrial 6 40.3e6\ntrial 7 39.2e6\nchosen_code = 6\n"
    assert blocks.check_search(*blocks.read_search(text)) == 6
    with pytest.raises(ValueError, match="chooses 6"):
        blocks.check_search(*blocks.read_search(text.replace("chosen_code = 6", "chosen_code = 7")))
    with pytest.raises(ValueError, match="never measured code 7"):
        blocks.check_search(*blocks.read_search(text.replace("trial 7 39.2e6\n", "")))


def test_search_log_without_a_choice_fails():
    with pytest.raises(ValueError, match="chosen_code"):
        blocks.read_search("trial 8 38.2e6\n")
    with pytest.raises(ValueError, match="chosen_code"):
        blocks.read_search("trial 8 38.2e6\nchosen_code = nan\n")


# RESONATOR FIT
def resonator(frequencies, f0, q, scale):
    s = 2j * np.pi * np.asarray(frequencies)
    w0 = 2 * np.pi * f0
    return -scale * w0 * s / (s ** 2 + w0 * s / q + w0 ** 2)


@pytest.mark.parametrize("q", [30.0, -2400.0, 800.0])
def test_fit_returns_centre_q_and_scale(q):
    frequencies = np.linspace(38.5e6, 41.5e6, 61)
    f0, fitted_q, scale, phase = blocks.fit_resonator(frequencies, resonator(frequencies, 39.98e6, q, 4830.0))
    assert f0 == pytest.approx(39.98e6, rel=1e-9)
    assert fitted_q == pytest.approx(q, rel=1e-6)
    assert scale == pytest.approx(4830.0, rel=1e-9)
    assert phase == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("lag", [0.05, -0.03])
def test_fit_separates_an_excess_phase_from_the_damping(lag):
    frequencies = np.linspace(38.5e6, 41.5e6, 61)
    rotated = resonator(frequencies, 39.98e6, 40.0, 3460.0) * np.exp(-1j * lag)
    f0, q, scale, phase = blocks.fit_resonator(frequencies, rotated)
    assert phase == pytest.approx(lag, rel=1e-6)
    assert q == pytest.approx(40.0, rel=1e-6)
    assert scale == pytest.approx(3460.0, rel=1e-6)
    assert f0 == pytest.approx(39.98e6, rel=1e-9)


def test_fit_of_a_reversed_transimpedance_fails():
    frequencies = np.linspace(38.5e6, 41.5e6, 61)
    with pytest.raises(ValueError, match="does not resonate"):
        blocks.fit_resonator(frequencies, 1 / resonator(frequencies, 40e6, 30, 4830.0))


def test_value_between_sweep_points():
    frequencies = np.linspace(38e6, 42e6, 81)
    values = np.exp(-2j * np.pi * frequencies * 1e-9) * 1.25
    found = blocks.at_frequency(frequencies, values, 40.01e6)
    assert found == pytest.approx(1.25 * np.exp(-2j * np.pi * 40.01e6 * 1e-9), rel=1e-4)
    with pytest.raises(ValueError, match="outside"):
        blocks.at_frequency(frequencies, values, 43e6)


# FILES AND LOGS
def test_table_reads_pairs_and_rejects_garbage(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    data = blocks.read_table(path, 2)
    assert data.tolist() == [[0, 1e-9], [1, 3], [2, 4]]
    with pytest.raises(ValueError, match="3 vectors"):
        blocks.read_table(path, 3)
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_table(path, 2)
    with pytest.raises(OSError):
        blocks.read_table(tmp_path / "missing.txt", 2)


def test_printed_values_keep_dotted_names():
    text = "onoise_spectrum = 1.5e-08\nonoise_n.xdut.x58.nr1 = 2.0e-09\nnote = text\n"
    assert blocks.printed(text) == {"onoise_spectrum": 1.5e-8, "onoise_n.xdut.x58.nr1": 2e-9}


def test_cells_from_the_eight_states():
    states = [-3e-5, -3e-5 + 2 * 5.0e-6, -3e-5 + 2 * 5.1e-6] + [-3e-5 + 2 * 4.9e-6] * 5
    text = "".join(f"cell_state {index} {value}\n" for index, value in enumerate(states))
    assert blocks.read_cells(text) == pytest.approx([5.0e-6, 5.1e-6] + [4.9e-6] * 5)
    with pytest.raises(ValueError, match="eight"):
        blocks.read_cells(text.replace("cell_state 7", "cell_state 9"))
    reversed_cell = text.replace(f"cell_state 1 {states[1]}", f"cell_state 1 {-3e-5 - 1e-5}")
    with pytest.raises(ValueError, match="AP"):
        blocks.read_cells(reversed_cell)


# THRESHOLDS
def bisection_log(thresholds_v, memory, steps=7, vdd=1.2, gain=1.2):
    """The deck's bisection lines for comparators with known thresholds at the flash input."""
    lines = []
    low = {(index, direction): (index - 3) * 0.08 / gain - 0.1 for index in range(7) for direction in "ud"}
    high = {key: value + 0.2 for key, value in low.items()}
    for step in range(1, steps + 1):
        for index, threshold in enumerate(thresholds_v):
            fields = []
            for direction, shift in (("u", -memory), ("d", memory)):
                trial = (low[index, direction] + high[index, direction]) / 2
                flash = gain * trial
                decided = flash > threshold + shift
                fields += [trial, flash, vdd if decided else 0.0]
                if decided:
                    high[index, direction] = trial
                else:
                    low[index, direction] = trial
            lines.append(f"bisect {step} {index} " + " ".join(f"{value:.9g}" for value in fields))
    return "\n".join(lines) + "\n"


def test_thresholds_from_the_bisection_lines():
    truth = [-0.2347, -0.1413, -0.0684, -0.0017, 0.0687, 0.1386, 0.2316]
    records = blocks.read_bisection(bisection_log(truth, 0.006), 1.2, 7)
    at_flash, memory = blocks.flash_thresholds(records)
    assert at_flash == pytest.approx(truth, abs=1.2e-3)
    assert memory == pytest.approx([0.006] * 7, abs=1.2e-3)
    assert blocks.trial_gain(records) == pytest.approx(1.2)


def test_threshold_outside_the_window_fails():
    truth = [-0.2347, -0.1413, -0.0684, -0.0017, 0.0687, 0.1386, 0.45]
    records = blocks.read_bisection(bisection_log(truth, 0.0), 1.2, 7)
    with pytest.raises(ValueError, match="comparator 6"):
        blocks.flash_thresholds(records)


def test_short_bisection_log_fails():
    text = bisection_log([-0.24, -0.16, -0.08, 0, 0.08, 0.16, 0.24], 0.0)
    with pytest.raises(ValueError, match="comparator 3"):
        blocks.read_bisection("\n".join(line for line in text.splitlines() if not line.startswith("bisect 7 3 ")),
                              1.2, 7)


# EDGES
def edge_record(levels, delays, vdd=1.2, cell=5e-6, threshold=-0.002):
    """A made-up edge run: the clock, a DAC current that steps by one cell 'delay' after each clock edge, and the
    flash input at the level times 1.2."""
    times = np.arange(0, blocks.edge_time(len(levels) - 1) + 3e-9, 5e-12)
    clock = np.where((times % blocks.PERIOD) < blocks.PERIOD / 2, 0.0, vdd)
    clock = np.roll(clock, int(round(blocks.PERIOD / 2 / 5e-12)))
    current = np.full(times.shape, -cell)
    flash = np.zeros(times.shape)
    state = -cell
    for index, level in enumerate(levels):
        edge = blocks.edge_time(index)
        flash[times >= edge - 3.75e-9] = 1.2 * level + threshold
        target = cell if level > 0 else -cell
        delay = delays.get(index, 0.3e-9)
        ramp = np.clip((times - edge - delay) / 100e-12 + 0.5, 0, 1)
        current = np.where(times >= edge - 1e-12, state + (target - state) * ramp, current)
        state = target
    return np.vstack([times, clock, current, np.zeros(times.shape), flash / 2, -flash / 2])


def test_edge_delays_follow_the_current_and_its_sign():
    levels = blocks.edge_levels((0.002, 0.04))
    delays = {2: 0.52e-9, 3: 0.47e-9, 4: 0.40e-9, 5: 0.35e-9}
    edges = blocks.edge_delays(edge_record(levels, delays), levels, -0.002, 1.2, 10e-6)
    assert [edge["delay"] for edge in edges] == pytest.approx([0.52e-9, 0.47e-9, 0.40e-9, 0.35e-9], abs=3e-12)
    assert [edge["overdrive"] for edge in edges] == pytest.approx([0.0024, -0.0024, 0.048, -0.048], abs=1e-6)
    assert [edge["rising"] for edge in edges] == [True, False, True, False]


def test_edge_with_the_current_stepping_the_wrong_way_fails():
    levels = blocks.edge_levels((0.002, 0.04))
    data = edge_record(levels, {})
    data[2] = -data[2]
    with pytest.raises(ValueError, match="wrong way"):
        blocks.edge_delays(data, levels, -0.002, 1.2, 10e-6)


def test_edge_with_two_cells_takes_the_50_percent_point_of_one():
    levels = blocks.edge_levels((0.002, 0.04))
    data = edge_record(levels, {3: 0.47e-9})
    # a second cell turns off 150 ps after the first at the falling edge of clock 3, and stays off
    data[2] = data[2] + np.where(data[0] > blocks.edge_time(3) + 0.62e-9, -10e-6, 0.0)
    edges = blocks.edge_delays(data, levels, -0.002, 1.2, 10e-6)
    assert edges[1]["cells"] == 2
    assert edges[1]["delay"] == pytest.approx(0.47e-9, abs=3e-12)


def test_crossing_is_interpolated_and_a_missing_one_fails():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert blocks.crossing(times, values, 0.25, 0.5, True) == pytest.approx(1.25)
    with pytest.raises(ValueError, match="falling"):
        blocks.crossing(times, values, 0.25, 0.5, False)


# COMPRESSION
def drive_runs(cubic, ratio=4.0, gain=1.2, amplitude=0.3, frequency=40e6, offset=0.0):
    """Two made-up runs of a resonator output that grows at the centre, through y = G (v - a3 v^3), seen on
    top of a fixed offset."""
    def run(scale, step):
        times = np.arange(0, 200e-9, step)
        envelope = amplitude * scale * (1 - np.exp(-times / 300e-9)) / (1 - np.exp(-200e-9 / 300e-9))
        v = envelope * np.sin(2 * np.pi * frequency * times)
        return np.vstack([times, offset + gain * (v - cubic * v ** 3)])
    return run(1 / ratio, 61e-12), run(1.0, 53e-12)


@pytest.mark.parametrize("cubic", [0.4, -0.25])
def test_cubic_fit_recovers_the_coefficient(cubic):
    small, large = drive_runs(cubic)
    coefficient, explained, _ = blocks.cubic_fit(small, large, 4.0, 50e-9)
    assert -coefficient * 1.2 ** 2 == pytest.approx(cubic, rel=0.03)
    assert explained > 0.99


def test_cubic_fit_ignores_an_offset():
    small, large = drive_runs(0.4, offset=-0.03)
    coefficient, _, swing = blocks.cubic_fit(small, large, 4.0, 50e-9)
    assert -coefficient * 1.2 ** 2 == pytest.approx(0.4, rel=0.05)
    assert swing == pytest.approx(0.36, rel=0.05)


def test_cubic_fit_of_a_linear_stage_is_near_zero():
    small, large = drive_runs(0.0)
    coefficient, _, _ = blocks.cubic_fit(small, large, 4.0, 50e-9)
    assert abs(coefficient * 1.2 ** 2) < 2e-3


def test_interpolation_on_uneven_points():
    times = np.sort(np.random.default_rng(3).uniform(0, 1e-6, 600))
    targets = np.linspace(0.1e-6, 0.9e-6, 50)
    found = blocks.cubic_interpolate(times, np.sin(2 * np.pi * 4e6 * times), targets)
    assert found == pytest.approx(np.sin(2 * np.pi * 4e6 * targets), abs=5e-5)


# RUN RECORD
def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimulationFailed):
        bench.main()


def test_log_values_must_be_present_and_numbers():
    assert blocks.log_values("chosen_code = 6\n", ["chosen_code"]) == {"chosen_code": 6.0}
    with pytest.raises(ValueError, match="chosen_code"):
        blocks.log_values("", ["chosen_code"])


def test_measurement_names_the_run_of_each_parameter():
    result = blocks.Measurement("tt", "2")
    result.put("code", 6, "model_ac.sp: search")
    document = result.document()
    assert document == {"corner": "tt", "seed": 2, "code": 6, "runs": {"code": "model_ac.sp: search"}}
    assert "seed" not in blocks.Measurement("tt", "").document()
    assert math.isclose(blocks.ladder_centres(1.25)[6], 0.192)


# DITHER
START = (1, 0, 1, 1, 0, 0, 1)


def register(clocks, flip=None):
    """q1..q7 before each rising edge from START, with q1 inverted at one edge where asked and the later stages
    following it."""
    rows = dither.states(clocks, START)
    if flip is not None:
        q1 = rows[:, 0].copy()
        q1[flip] ^= 1
        for edge in range(clocks):
            for stage in range(min(edge + 1, 7)):
                rows[edge, stage] = q1[edge - stage]
    return rows


def dither_run(path, weights, rows=None, vdd=1.2, order=(0, 1, 2, 3), stuck=None, stop=None):
    """A made-up dither run as wrdata writes it. The taps switch 0.4 ns after each falling clock edge, in the
    given order of columns, and the flash input carries the weights on an offset and a slow drift."""
    clocks = blocks.DITHER_CLOCKS + 1
    rows = register(clocks) if rows is None else rows
    taps = rows[:, [tap - 1 for tap in dither.TAPS]][:, list(order)]
    stop = blocks.edge_time(blocks.DITHER_CLOCKS) + 0.2e-9 if stop is None else stop
    times = np.arange(0, stop, 20e-12)
    first_switch = blocks.edge_time(1) - PERIOD / 2 + 0.4e-9
    held = np.clip(np.floor((times - first_switch) / PERIOD).astype(int) + 1, 0, clocks - 1)
    levels = vdd * taps[held].astype(float)
    if stuck is not None:
        column, level = stuck
        levels[:, column] = level
    flash = 0.003 + 0.004 * np.sin(2 * np.pi * 0.8e6 * times) + (2 * rows[held][:, [0, 2, 3, 5]] - 1) @ weights
    columns = [times, flash]
    for column in range(4):
        columns += [times, levels[:, column]]
    np.savetxt(path, np.column_stack(columns))
    return path


def fitted(path, vdd=1.2):
    flash, levels = blocks.read_dither(path)
    bits = blocks.tap_bits(levels, vdd)
    blocks.check_register(bits)
    return blocks.fit_dither(flash, bits)


@pytest.mark.parametrize("weights", [dither.DESIGN_V, (0.021, 0.012, 0.009, 0.004), (0.004, 0.009, 0.012, 0.021)])
def test_dither_weights_are_recovered(tmp_path, weights):
    found, residual = fitted(dither_run(tmp_path / "dither.txt", weights))
    assert found == pytest.approx(weights, abs=0.3e-3)
    assert residual < 0.3e-3


@pytest.mark.parametrize("change", [lambda w: (w[2], w[1], w[0], w[3]), lambda w: tuple(2 * v for v in w),
                                    lambda w: tuple(-v for v in w)])
def test_dither_fit_tells_swapped_doubled_and_inverted_weights(tmp_path, change):
    weights = change(dither.DESIGN_V)
    found, _ = fitted(dither_run(tmp_path / "dither.txt", weights))
    assert found == pytest.approx(weights, abs=0.3e-3)
    assert np.max(np.abs(found - np.array(dither.DESIGN_V))) > 5e-3


def test_dither_taps_wired_in_the_wrong_order_fail(tmp_path):
    path = dither_run(tmp_path / "dither.txt", dither.DESIGN_V, order=(0, 2, 1, 3))
    with pytest.raises(ValueError, match="q3 before edge"):
        fitted(path)


@pytest.mark.parametrize("column, level, message", [(2, 1.2, "q4 before edge"), (0, 0.0, "q3 before edge"),
                                                    (3, 0.6, "P6 sits at 0.600 V")])
def test_a_stuck_dither_tap_fails(tmp_path, column, level, message):
    path = dither_run(tmp_path / "dither.txt", dither.DESIGN_V, stuck=(column, level))
    with pytest.raises(ValueError, match=message):
        fitted(path)


def test_a_register_off_its_recurrence_fails(tmp_path):
    rows = register(blocks.DITHER_CLOCKS + 1, flip=30)
    path = dither_run(tmp_path / "dither.txt", dither.DESIGN_V, rows=rows)
    with pytest.raises(ValueError, match="q1 before edge 30 breaks the recurrence"):
        fitted(path)


def test_the_power_up_state_is_not_judged(tmp_path):
    # a tap halfway between the rails before the first falling edge, as a latch left metastable would be
    path = dither_run(tmp_path / "dither.txt", dither.DESIGN_V)
    data = np.loadtxt(path)
    data[data[:, 0] < blocks.edge_time(0), 3] = 0.6
    np.savetxt(path, data)
    assert fitted(path)[0] == pytest.approx(dither.DESIGN_V, abs=0.3e-3)


def test_a_short_garbled_or_missing_dither_file_fails(tmp_path):
    short = dither_run(tmp_path / "short.txt", dither.DESIGN_V, stop=blocks.edge_time(40))
    with pytest.raises(ValueError, match="not every reading"):
        blocks.read_dither(short)
    garbled = tmp_path / "garbled.txt"
    lines = dither_run(tmp_path / "good.txt", dither.DESIGN_V).read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_dither(garbled)
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.loadtxt(tmp_path / "good.txt")[:, :8])
    with pytest.raises(ValueError, match="5 vectors"):
        blocks.read_dither(narrow)
    with pytest.raises(OSError):
        blocks.read_dither(tmp_path / "missing.txt")


def test_dither_fit_needs_enough_readings():
    bits = blocks.tap_bits(1.2 * register(6)[:, [0, 2, 3, 5]].astype(float), 1.2)
    with pytest.raises(ValueError, match="too short"):
        blocks.fit_dither(np.zeros(6), bits)


def test_dither_deck_wires_the_taps_in_order():
    deck = blocks.dither_deck(1.2).splitlines()
    assert "xbufp outp qp p1 p3 p4 p6 vbn vdd 0 buffer" in deck
    assert "xbufn outn qn n1 n3 n4 n6 vbn vdd 0 buffer" in deck
    assert "xdither clk test p1 p3 p4 p6 n1 n3 n4 n6 vdd 0 dither" in deck
    assert "vtest test 0 0" in deck
    assert deck.index("xdither clk test p1 p3 p4 p6 n1 n3 n4 n6 vdd 0 dither") > deck.index(
        next(line for line in deck if line.startswith("xflash")))
    stop = float(next(line for line in deck if line.startswith("tran ")).split()[2])
    assert blocks.edge_time(blocks.DITHER_CLOCKS) < stop < blocks.edge_time(blocks.DITHER_CLOCKS) + PERIOD / 2


@pytest.mark.parametrize("seed", ["", "3"])
def test_every_run_measures_the_dither_after_the_ac_deck(tmp_path, monkeypatch, seed):
    called = []

    def block(name, value):
        def run(*arguments):
            called.append(name)
            return value
        return run

    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(sim, "require_transistors", lambda *arguments: None)
    monkeypatch.setattr(blocks, "resonator_block", block("ac", {"code": 6, "buffer_gain": 1.2, "buffer_lag": 0.0}))
    monkeypatch.setattr(blocks, "dither_block", block("dither", None))
    monkeypatch.setattr(blocks, "cells_block", block("cells", [5e-6] * 7))
    monkeypatch.setattr(blocks, "flash_block", block("flash", [0.0] * 7))
    monkeypatch.setattr(blocks, "edges_block", block("edges", None))
    monkeypatch.setattr(blocks, "cubic_block", block("cubic", None))
    blocks.measure({"folder": tmp_path, "corner": "tt", "netlist": tmp_path / "none.spice"})
    assert called[:2] == ["ac", "dither"] and len(called) == 6
