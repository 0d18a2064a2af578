"""Merging of parallel fingers in an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))

import reduce_extracted  # noqa: E402

FINGERS = """.subckt block d g s vss
X1 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X2 s g d vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=0.45u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
C0 d g 1.5e-15
X4 d vss cap_cmim l=8u w=8u
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "cap_cmim" not in line]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_merge_into_copies_with_junctions_by_net():
    merged = devices(reduce_extracted.merge_fingers(FINGERS.splitlines(True)))
    assert len(merged) == 2
    assert merged[0][1:4] == ["d", "g", "s"]
    params = parameters(merged[0])
    # two copies of one 10u finger, each with half the junctions of its net
    assert params["w"] == "10u" and params["m"] == "2"
    assert "ng" not in params
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert float(params["as"]) == pytest.approx(2.5e-12)
    assert float(params["pd"]) == pytest.approx(4e-6)
    assert float(params["ps"]) == pytest.approx(7e-6)


def test_every_device_parameter_is_kept():
    netlist = FINGERS.replace("l=0.45u pre_layout=0", "l=0.45u pre_layout=0 trise=2")
    for words in devices(reduce_extracted.merge_fingers(netlist.splitlines(True))):
        params = parameters(words)
        assert params["pre_layout"] == "0"
        assert "l" in params
    merged = parameters(devices(reduce_extracted.merge_fingers(netlist.splitlines(True)))[0])
    assert merged["trise"] == "2"


def test_fingers_that_differ_in_a_parameter_stay_apart():
    netlist = FINGERS.replace("w=10u l=0.45u pre_layout=0\nX2", "w=10u l=0.45u pre_layout=1\nX2")
    merged = devices(reduce_extracted.merge_fingers(netlist.splitlines(True)))
    assert len(merged) == 3
    assert sorted(parameters(words)["pre_layout"] for words in merged) == ["0", "0", "1"]


def test_copies_add_up():
    netlist = FINGERS.replace("w=10u l=0.45u pre_layout=0\nX2", "w=10u l=0.45u pre_layout=0 m=3\nX2")
    params = parameters(devices(reduce_extracted.merge_fingers(netlist.splitlines(True)))[0])
    assert params["m"] == "4"
    # 3 x 1p and 1 x 1p on d, shared by four copies
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert float(params["as"]) == pytest.approx((3 * 2e-12 + 3e-12) / 4)


def test_unreadable_device_fails():
    with pytest.raises(ValueError):
        reduce_extracted.merge_fingers(FINGERS.replace("ad=1p pd=4u as=2p ps=6u w=10u l=1u",
                                                       "ad=one pd=4u as=2p ps=6u w=10u l=1u").splitlines(True))


def test_device_without_a_length_fails():
    with pytest.raises(ValueError):
        reduce_extracted.merge_fingers(FINGERS.replace("w=10u l=1u", "w=10u").splitlines(True))


def test_other_lines_stay_as_extracted():
    lines = reduce_extracted.merge_fingers(FINGERS.splitlines(True))
    assert "C0 d g 1.5e-15\n" in lines
    assert "X4 d vss cap_cmim l=8u w=8u\n" in lines
    assert lines[0].startswith(".subckt") and lines[-1] == ".ends\n"
