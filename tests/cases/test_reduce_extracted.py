"""Lumping of small coupling capacitors in an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))

import reduce_extracted  # noqa: E402

NETLIST = """* test
.subckt block a b c vdd vss
X1 a b c vss sg13_lv_nmos w=1u l=1u
Cw0 a b 1e-15
Cw1 a c 3e-16
Cw2 b c 5e-15
Cw3 a vss 2e-15
Cw4 c vdd 1e-16
.ends
"""


def capacitors(lines):
    """{(net, net): value}, the last one listed where a pair repeats."""
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}


def test_small_couplings_go_to_ground_on_both_nets():
    caps = capacitors(reduce_extracted.lump(NETLIST.splitlines(True), 2e-15))
    assert caps[("b", "c")] == 5e-15
    lumped = {net: value for (net, ground), value in caps.items() if ground == "vss"}
    assert lumped["a"] == pytest.approx(1.3e-15)
    assert lumped["b"] == pytest.approx(1e-15)
    assert lumped["c"] == pytest.approx(3e-16)
    assert ("a", "b") not in caps and ("a", "c") not in caps


def test_total_capacitance_is_kept():
    def total(lines):
        return sum(float(line.split()[3]) for line in lines if line.startswith("C"))

    lines = reduce_extracted.lump(NETLIST.splitlines(True), 2e-15)
    # each lumped coupling lands once on each of its nets
    assert total(lines) == pytest.approx(total(NETLIST.splitlines(True)) + 1e-15 + 3e-16)


def test_supplies_and_kept_pairs_stay():
    lines = reduce_extracted.lump(NETLIST.splitlines(True), 1e-14, keep=("a", "b"))
    caps = capacitors(lines)
    assert caps[("c", "vdd")] == 1e-16
    assert caps[("a", "b")] == 1e-15
    assert ("b", "c") not in caps


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        reduce_extracted.lump(NETLIST.replace("5e-15", "five").splitlines(True), 2e-15)


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        reduce_extracted.lump(NETLIST.replace(".ends\n", "").splitlines(True), 2e-15)


FINGERS = """.subckt block d g s vss
X1 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X2 s g d vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=0.45u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
.ends
"""


def test_parallel_fingers_merge_with_junctions_by_net():
    lines = reduce_extracted.merge_fingers(FINGERS.splitlines(True))
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 2
    merged = dict(word.split("=") for word in devices[0][6:])
    assert devices[0][1:4] == ["d", "g", "s"]
    assert float(merged["w"]) == pytest.approx(20e-6)
    assert merged["ng"] == "2"
    assert float(merged["ad"]) == pytest.approx(2e-12)
    assert float(merged["as"]) == pytest.approx(5e-12)
    assert float(merged["pd"]) == pytest.approx(8e-6)


def test_unreadable_device_fails():
    with pytest.raises(ValueError):
        reduce_extracted.merge_fingers(FINGERS.replace("w=10u l=1u", "w=ten l=1u").splitlines(True))
