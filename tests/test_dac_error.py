import numpy as np
import pytest

from putlock import dac_error, sim, spectrum
from putlock.design import FS, PERIOD

IU = 5e-6
SIZE = dac_error.RECORD


def random_codes(seed=3, size=SIZE + 1):
    return np.random.default_rng(seed).integers(0, 8, size)


def charges_for(codes, error_steps=0.0, delayed=0.08, offset=-7 * IU * PERIOD):
    """Differential charge per period for codes whose first entry precedes the record, plus an error in code steps."""
    step = 2 * IU * PERIOD
    return step * ((1 - delayed) * codes[1:] + delayed * codes[:-1] + error_steps) + offset


def tone(amplitude, hz=40.2e6, size=SIZE):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(size) / FS + 0.4)


def test_clean_record_gives_unit_current_and_no_error():
    codes = random_codes()
    found = dac_error.error_figures(codes, charges_for(codes))
    assert found["iu_ua"] == pytest.approx(5.0, rel=1e-9)
    assert found["delayed_share"] == pytest.approx(0.08, rel=1e-9)
    assert found["dac_error_dbfs"] < -200


def test_known_error_tone_reads_its_level():
    # a sine of 0.035 code steps peak is -40 dBFS, spread by the Hann window over three of the eleven bins
    codes = random_codes()
    found = dac_error.error_figures(codes, charges_for(codes, tone(0.035)))
    assert found["dac_error_dbfs"] == pytest.approx(-40 - 10 * np.log10(11), abs=0.2)
    assert found["iu_ua"] == pytest.approx(5.0, rel=1e-3)


def test_twice_the_error_reads_six_db_higher():
    codes = random_codes()
    single = dac_error.error_figures(codes, charges_for(codes, tone(0.01)))["dac_error_dbfs"]
    double = dac_error.error_figures(codes, charges_for(codes, tone(0.02)))["dac_error_dbfs"]
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_error_outside_the_band_is_not_counted():
    codes = random_codes()
    found = dac_error.error_figures(codes, charges_for(codes, tone(0.035, hz=60e6)))
    assert found["dac_error_dbfs"] < -40 - 10 * np.log10(11) - 40


def test_error_that_grows_with_switching_activity_is_kept():
    # current that follows the number of switching cells, as a disturbed bias line gives, is not linear in the codes
    codes = random_codes()
    activity = 0.01 * np.abs(np.diff(codes))
    found = dac_error.error_figures(codes, charges_for(codes, activity))
    power = spectrum.power_spectrum(activity)
    band = np.abs(np.arange(power.size) * FS / SIZE - 40e6) <= 1e6 + 1
    assert found["dac_error_dbfs"] == pytest.approx(10 * np.log10(power[band].mean()), abs=1.0)


def test_unit_current_follows_the_charge_scale():
    codes = random_codes()
    assert dac_error.error_figures(codes, 2 * charges_for(codes))["iu_ua"] == pytest.approx(10.0, rel=1e-9)


def test_charge_falling_with_the_code_fails():
    codes = random_codes()
    with pytest.raises(ValueError, match="does not rise"):
        dac_error.error_figures(codes, -charges_for(codes))


def test_codes_and_charges_of_unequal_length_fail():
    codes = random_codes()
    with pytest.raises(ValueError):
        dac_error.error_figures(codes[1:], charges_for(codes))


def test_period_charges_of_a_known_current():
    times = np.linspace(0, 4 * PERIOD, 4001)
    current = np.where(times < 2 * PERIOD, 10e-6, -5e-6)
    edges = np.arange(5) * PERIOD
    found = dac_error.period_charges(times, current, edges)
    assert found == pytest.approx([10e-6 * PERIOD, 10e-6 * PERIOD, -5e-6 * PERIOD, -5e-6 * PERIOD], rel=2e-3)


def test_period_charges_beyond_the_record_fail():
    times = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(ValueError, match="cover"):
        dac_error.period_charges(times, np.ones_like(times), np.arange(4) * PERIOD)


def test_case_file_reads_back(tmp_path):
    path = tmp_path / "codes.txt"
    codes = random_codes(size=SIZE)
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    assert list(dac_error.read_codes(path)) == list(codes)


@pytest.mark.parametrize("text", ["3\n" * 799, "3\n" * 799 + "8\n", "3\n" * 799 + "x\n", "3\n" * 799 + "-1\n",
                                  "3\n" * 799 + "2.5\n", "3\n" * 801])
def test_garbled_case_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        dac_error.read_codes(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(OSError):
        dac_error.read_codes(tmp_path / "codes.txt")


def test_project_case_file_is_a_full_record():
    codes = dac_error.read_codes(dac_error.CODES)
    assert codes.size == SIZE and codes.min() >= 0 and codes.max() <= 7


def test_output_stage_is_taken_from_the_strongarm():
    stage = dac_error.output_stage(sim.ROOT / "ip/strongarm.spice")
    assert stage.startswith(".subckt sr_stage OA OB Q QB VDD VSS")
    assert len(stage.splitlines()) == 12


def test_netlist_without_the_latch_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt strongarm INP INN REFP REFN CLK Q QB VDD VSS\n"
                       "xian IA OA VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends strongarm\n")
    with pytest.raises(sim.SimulationFailed):
        dac_error.output_stage(netlist)
    netlist.write_text(".subckt buffer IN OUT DA DB DC DD VBN VDD VSS\n.ends buffer\n")
    with pytest.raises(sim.SimulationFailed):
        dac_error.output_stage(netlist)


def test_latch_sources_follow_the_thermometer_code():
    lines = dac_error.latch_sources(np.array([0, 3, 7]), 1.2)
    pulses = {}
    for line in lines:
        if line.startswith("v"):
            levels = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[1::2]]
            pulses[line.split()[0]] = (levels[0], levels.count(0.0) // 2)
    # OA of bit b falls in each clock whose code exceeds b, OB in every other clock; the first code's side also
    # starts low
    assert pulses["voa0"] == (1.2, 2) and pulses["vob0"] == (0.0, 2)
    assert pulses["voa3"] == (1.2, 1) and pulses["vob3"] == (0.0, 3)
    assert pulses["voa6"] == (1.2, 1) and pulses["vob6"] == (0.0, 3)
