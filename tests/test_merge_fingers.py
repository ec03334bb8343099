import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FINGERS = [
    ".subckt core A B G VSS\n",
    "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.13u pre_layout=0\n",
    "X1 B G A VSS sg13_lv_nmos ad=2p pd=6u as=1p pd=4u w=1u l=0.13u pre_layout=0\n".replace("pd=4u w", "ps=4u w"),
    "X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0\n",
    "C0 A B 1f\n",
    ".ends core\n",
]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_swapped_fingers_merge_with_their_junctions_swapped():
    out, before, after = merge_fingers.merge(FINGERS)
    assert (before, after) == (3, 2)
    merged = dict(word.split("=") for word in devices(out)[0][6:])
    # X1 is drawn with drain and source the other way: its as (1p) is the drain side of X0's node A
    assert merged["m"] == "2"
    assert merged["ad"] == "1e-12" and merged["as"] == "2.5e-12"
    assert merged["pd"] == "4e-06" and merged["ps"] == "7e-06"
    assert "C0 A B 1f\n" in out


def test_other_widths_stay_apart():
    out, _, _ = merge_fingers.merge(FINGERS)
    widths = sorted(dict(word.split("=") for word in device[6:])["w"] for device in devices(out))
    assert widths == ["1u", "2u"]


def test_fingers_of_two_subcircuits_never_merge():
    out, before, after = merge_fingers.merge(FINGERS[:2] + [".ends core\n", ".subckt other A B G VSS\n"] + FINGERS[1:2] + [".ends other\n"])
    assert (before, after) == (2, 2)


def test_multiplied_or_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([FINGERS[1].replace("pre_layout=0", "m=2")])
    with pytest.raises(ValueError):
        merge_fingers.merge([FINGERS[1].replace("w=1u", "w1u")])
    with pytest.raises(ValueError):
        merge_fingers.spice_number("1x")
