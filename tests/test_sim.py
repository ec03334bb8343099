import pytest

from putlock import sim


def test_values_read_measures_with_their_window():
    text = "supply_current      =  -2.838492e-03 from=  4.010000e-07 to=  5.401000e-06\ncounted = 1.31e+02\n"
    assert sim.values(text) == {"supply_current": pytest.approx(-2.838492e-3), "counted": pytest.approx(131.0)}


def test_values_skip_lines_that_are_not_figures():
    assert sim.values("Reference value :  1.0e-09\nvdd#branch  -0.0028\nnote = see the log\n") == {}


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimulationFailed, match="not run by signoff"):
        sim.environment()


def test_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt resonator a b\nr1 a b 1k\n.ends\n.subckt buffer in out vdd vss\nxm out in vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    sim.require_transistors(netlist, ["buffer"])
    with pytest.raises(sim.SimulationFailed, match="resonator"):
        sim.require_transistors(netlist, ["buffer", "resonator"])
