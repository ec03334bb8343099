import pytest

from putlock import sim, trim_search


def test_search_deck_runs_the_normal_mode_alone_with_fewer_points():
    body = trim_search.deck_body()
    assert "\nset modes = ( 0 )\n" in body
    assert "\nset coarse_points = 111\n" in body
    assert "\nset fine_points = 201\n" in body
    assert "\nlet fine_half_span = 2e6\n" in body
    assert "\nset tone_prediction = 0\n" in body
    assert "set modes = ( 0 1 )" not in body
    assert ".include ../" not in body


def test_search_deck_fails_when_the_bench_loses_a_setting(tmp_path, monkeypatch):
    deck = tmp_path / "trim.sp"
    deck.write_text(trim_search.DECK.read_text().replace("set fine_points = 201\n", ""))
    monkeypatch.setattr(trim_search, "DECK", deck)
    with pytest.raises(sim.SimulationFailed, match="fine_points"):
        trim_search.deck_body()
