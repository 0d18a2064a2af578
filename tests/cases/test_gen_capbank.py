"""Unit counts of the generated capacitor banks."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "cells"))

import gen_capbank  # noqa: E402

VALUES = {"nominal_pf": 12.3, "parasitic_pf": 0.69, "fixed_pf": 9.15,
          "unit_pf": [0.369, 0.738, 1.476, 2.952]}


def units(netlist):
    """(top, bottom) of every cap_cmim."""
    return [tuple(line.split()[1:3]) for line in netlist.splitlines()
            if line.startswith("XC") and "cap_cmim" in line]


def test_sides_hold_equal_units():
    netlist = gen_capbank.bank("test", VALUES)
    caps = units(netlist)
    for side in ("p", "n"):
        bottoms = [bottom for top, bottom in caps if top == side]
        assert bottoms.count("vss") == round(9.15 / 0.369)
        for bit in range(4):
            assert bottoms.count(f"b{side}{bit}") == 2 ** bit
    sizes = set(re.findall(r"cap_cmim (w=\S+ l=\S+)", netlist))
    assert len(sizes) == 1


def test_dummies_fill_the_ring():
    netlist = gen_capbank.bank("test", VALUES)
    per_side = round(9.15 / 0.369) + 15
    rows, dummies = gen_capbank.array_shape(per_side)
    assert rows % 2 == 0 and rows * gen_capbank.COLUMNS >= per_side
    assert units(netlist).count(("vss", "vss")) == dummies
    assert dummies == 2 * (rows * gen_capbank.COLUMNS - per_side) + 2 * (gen_capbank.COLUMNS + 2) + 4 * rows


def test_one_spare_unit_per_side_is_filled():
    rows, dummies = gen_capbank.array_shape(39)
    assert rows == 4
    assert dummies == 2 + 2 * 12 + 16


def test_switch_follows_its_bit():
    netlist = gen_capbank.bank("test", VALUES)
    widths = [float(re.search(r" w=([0-9.]+)u", line).group(1))
              for line in netlist.splitlines() if line.startswith("XMTp")]
    assert widths == pytest.approx([2.4, 4.8, 9.6, 19.2], rel=0.01)
