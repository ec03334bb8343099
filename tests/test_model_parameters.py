import json
import math
from pathlib import Path

import pytest

from model.parameters import Parameters

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"


def nominal_dict():
    return json.loads(NOMINAL.read_text())


def test_nominal_set_loads_with_its_loop_coefficient():
    params = Parameters.load(NOMINAL)
    assert params.step_v == pytest.approx(0.08)
    assert params.loop_k == pytest.approx(1.2 * 4800 * 2 * 5e-6 / 0.08)
    assert params.runs["q"] == "nominal value, not measured"
    assert params.dither_v == pytest.approx((-0.04 / 3, -0.04 / 3, -0.04 / 6, -0.04 / 6))
    assert params.runs["dither_v"] == "nominal value, not measured"


def test_round_trip_through_json(tmp_path):
    params = Parameters.load(NOMINAL)
    path = tmp_path / "params.json"
    params.save(path)
    assert Parameters.load(path) == params
    assert Parameters.from_dict(params.to_dict()) == params
    assert json.loads(path.read_text())["dither_v"] == list(params.dither_v)


def test_step_is_a_least_squares_fit():
    data = nominal_dict()
    data["thresholds_v"] = [-0.25, -0.15, -0.09, 0.01, 0.07, 0.17, 0.23]
    # offsets -3..3 weight the thresholds by their index
    expected = sum((i - 3) * value for i, value in enumerate(data["thresholds_v"])) / 28
    assert Parameters.from_dict(data).step_v == pytest.approx(expected)


def test_delay_is_interpolated_in_log_overdrive_and_clamped():
    params = Parameters.load(NOMINAL)
    middle = math.sqrt(0.002 * 0.08)
    assert params.delay_s(middle) == pytest.approx(0.35e-9)
    assert params.delay_s(-middle) == pytest.approx(0.35e-9)
    assert params.delay_s(0.01) == pytest.approx(0.45e-9 - 0.2e-9 * math.log10(5) / math.log10(40))
    assert params.delay_s(0.0) == pytest.approx(0.45e-9)
    assert params.delay_s(1e-6) == pytest.approx(0.45e-9)
    assert params.delay_s(0.5) == pytest.approx(0.25e-9)


def test_edge_spread_and_its_stretch():
    params = Parameters.load(NOMINAL)
    delays = [0.45e-9 - 0.2e-9 * math.log10(v / 0.002) / math.log10(40) for v in (0.002, 0.01, 0.04, 0.08)]
    mean = sum(delays) / 4
    assert params.edge_spread_s() == pytest.approx(math.sqrt(sum((d - mean) ** 2 for d in delays) / 4))
    wider = params.with_edge_spread(120e-12)
    assert wider.edge_spread_s() == pytest.approx(120e-12)
    assert wider.delay_s(0.002) > params.delay_s(0.002) and wider.delay_s(0.08) < params.delay_s(0.08)


def test_edge_table_is_sorted_by_overdrive():
    data = nominal_dict()
    data["edge_table"] = [[0.08, 0.25e-9], [0.002, 0.45e-9]]
    assert Parameters.from_dict(data).delay_s(0.003) > 0.4e-9


def broken(change):
    data = nominal_dict()
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("q"),
    lambda data: data.pop("runs"),
    lambda data: data.update(q=float("nan")),
    lambda data: data.update(scale_ohm=float("inf")),
    lambda data: data.update(buffer_gain="1.2"),
    lambda data: data.update(thresholds_v=[-0.24, -0.16, 0.0, -0.08, 0.08, 0.16, 0.24]),
    lambda data: data.update(thresholds_v=[-0.24, -0.16, -0.08, 0.0, 0.08, 0.16]),
    lambda data: data.update(cell_currents_a=[5e-6, 5e-6, 5e-6, 0.0, 5e-6, 5e-6, 5e-6]),
    lambda data: data.update(scale_ohm=-4800.0),
    lambda data: data.update(edge_table=[]),
    lambda data: data.update(edge_table=[[0.0, 1e-10]]),
    lambda data: data.update(edge_table=[[0.01]]),
    lambda data: data.update(q=0.3),
    lambda data: data.update(code=16),
    lambda data: data.update(extra=1.0),
    lambda data: data.pop("dither_v"),
    lambda data: data.update(dither_v=0.05),
    lambda data: data.update(dither_v="0.0167 0.0167 0.0083 0.0083"),
    lambda data: data.update(dither_v=[0.0167, 0.0167, 0.0083]),
    lambda data: data.update(dither_v=[0.0167, 0.0167, 0.0083, 0.0083, 0.0]),
    lambda data: data.update(dither_v=[0.0167, float("nan"), 0.0083, 0.0083]),
    lambda data: data.update(dither_v=[0.0167, "0.0167", 0.0083, 0.0083]),
    lambda data: data.update(dither_v=[0.0167, 0.0167, None, 0.0083]),
])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        Parameters.from_dict(broken(change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        Parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}'])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        Parameters.load(path)


def test_signed_edge_table_takes_the_rows_of_the_same_sign():
    data = nominal_dict()
    data["edge_table"] = [[-0.04, 0.5e-9], [-0.002, 0.8e-9], [0.002, 0.4e-9], [0.04, 0.3e-9]]
    params = Parameters.from_dict(data)
    assert params.delay_s(-0.002) == pytest.approx(0.8e-9)
    assert params.delay_s(0.002) == pytest.approx(0.4e-9)
    assert params.delay_s(-1.0) == pytest.approx(0.5e-9)
    one_sided = Parameters.from_dict({**data, "edge_table": [[0.002, 0.4e-9], [0.04, 0.3e-9]]})
    assert one_sided.delay_s(-0.002) == pytest.approx(0.4e-9)


def test_an_edge_before_its_decision_is_refused():
    data = nominal_dict()
    with pytest.raises(ValueError, match="before its own decision"):
        Parameters.from_dict({**data, "buffer_lag_s": -0.5e-9})


def test_seed_is_optional_and_must_be_a_number():
    data = nominal_dict()
    assert Parameters.from_dict({**data, "seed": 2}).seed == 2
    with pytest.raises(ValueError):
        Parameters.from_dict({**data, "seed": "two"})


def test_input_noise_in_the_channel():
    # 1.0403e-14 V^2/Hz over 2 MHz against a 0.495 V peak sine is -67.7 dBFS
    assert Parameters.load(NOMINAL).input_noise_dbfs == pytest.approx(-67.7, abs=0.05)
