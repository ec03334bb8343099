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


class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def scripted(monkeypatch, outputs):
    """ngspice stand-in that answers each run with the next output and records the options line of each deck."""
    decks = []

    def fake(command, cwd, **kwargs):
        text = open(command[-1]).read()
        decks.append(next(line for line in text.splitlines() if line.startswith(".options")))
        return Finished(outputs[len(decks) - 1])
    monkeypatch.setattr(sim.subprocess, "run", fake)
    return decks


STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.9e-07\n"


def test_stopped_whole_ip_deck_runs_again_with_a_looser_abstol(monkeypatch, tmp_path, capsys):
    decks = scripted(monkeypatch, [STOP, "done = 1\n"])
    assert sim.run("* body", tmp_path, "loop_tran", "* header", tmp_path / "cells.spice") == "done = 1\n"
    assert decks == [sim.WHOLE_IP_OPTIONS, sim.RETRY_OPTIONS]
    assert "abstol=1e-10" in decks[1] and "abstol" not in decks[0]
    assert (tmp_path / "loop_tran_stopped.log").read_text() == STOP
    assert "run again with abstol 1e-10" in capsys.readouterr().err


def test_a_second_stop_fails(monkeypatch, tmp_path):
    scripted(monkeypatch, [STOP, STOP])
    with pytest.raises(sim.TimeStepTooSmall):
        sim.run("* body", tmp_path, "loop_tran", "* header", tmp_path / "cells.spice")


def test_block_decks_and_other_errors_are_not_run_again(monkeypatch, tmp_path):
    decks = scripted(monkeypatch, [STOP])
    with pytest.raises(sim.TimeStepTooSmall):
        sim.run("* body", tmp_path, "model_flash", "* header", tmp_path / "cells.spice", options=".options reltol=1e-3")
    assert len(decks) == 1
    decks = scripted(monkeypatch, ["Error: unknown subckt\n"])
    with pytest.raises(sim.SimulationFailed) as failure:
        sim.run("* body", tmp_path, "loop_tran", "* header", tmp_path / "cells.spice")
    assert not isinstance(failure.value, sim.TimeStepTooSmall) and len(decks) == 1
