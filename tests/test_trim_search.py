from putlock import trim_search


def test_search_deck_runs_the_normal_mode_alone():
    body = trim_search.deck_body()
    assert "\nforeach mode 0\n" in body
    assert "foreach mode 0 1" not in body
    assert ".include ../" not in body
