import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import kit_rules

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV = kit_rules.ACTIV
PSD = kit_rules.PSD
NWELL = kit_rules.NWELL
METAL1 = kit_rules.METALS["Metal1"]
TOPMETAL2 = kit_rules.METALS["TopMetal2"]


def write(path, shapes, name="top"):
    """GDS of one cell; shapes maps a (layer, datatype) to boxes (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def results(tmp_path, shapes):
    design = kit_rules.Design(write(tmp_path / "case.gds", shapes))
    return {result.name: result for result in kit_rules.measure(design)}


def tie(x, y, size=1.0):
    return {ACTIV: [(x, y, x + size, y + size)], PSD: [(x, y, x + size, y + size)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# LU.b

@pytest.mark.parametrize("reach, margin", [(19.9, 0.1), (20.1, -0.1), (10.0, 10.0)])
def test_latchup_straight(tmp_path, reach, margin):
    # tie from 0 to 1 um, N+ from 2 um to 1 um + reach
    shapes = merge(tie(0, 0), {ACTIV: [(2, 0, 1 + reach, 1)]})
    result = results(tmp_path, shapes)["LU.b"]
    assert result.margin == pytest.approx(margin, abs=0.003)
    assert result.failed == (margin < 0)


@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_diagonal_is_euclidean(tmp_path, distance):
    # the far corner sits on a 3-4-5 diagonal from the tie's corner, so a square metric misreads it
    x, y = 0.6 * distance, 0.8 * distance
    shapes = merge(tie(-1, -1), {ACTIV: [(x - 1, y - 1, x, y)]})
    result = results(tmp_path, shapes)["LU.b"]
    assert result.margin == pytest.approx(20 - distance, abs=0.003)
    assert result.failed == (distance > 20)


@pytest.mark.parametrize("order", [(15.0, 21.0), (21.0, 15.0)])
def test_latchup_worst_of_two_in_both_orders(tmp_path, order):
    boxes = [(x, 3, x + 1, 4) for x in order]
    shapes = merge(tie(0, 3), {ACTIV: boxes})
    result = results(tmp_path, shapes)["LU.b"]
    assert result.margin == pytest.approx(20 - 21, abs=0.003)


def test_latchup_ring_tie_reaches_the_centre(tmp_path):
    ring = [(0, 0, 40, 2), (0, 38, 40, 40), (0, 2, 2, 38), (38, 2, 40, 38)]
    shapes = {ACTIV: ring + [(10, 10, 30, 30)], PSD: ring}
    result = results(tmp_path, shapes)["LU.b"]
    assert result.margin == pytest.approx(20 - 18, abs=0.003)


def test_latchup_ignores_nplus_inside_nwell(tmp_path):
    shapes = merge(tie(0, 0), {ACTIV: [(2, 0, 5, 1), (60, 0, 61, 1)], NWELL: [(55, -5, 70, 6)]})
    result = results(tmp_path, shapes)["LU.b"]
    assert result.margin == pytest.approx(20 - 4, abs=0.003)


def test_latchup_tie_inside_nwell_does_not_count(tmp_path):
    shapes = merge(tie(0, 0), tie(10, 0), {ACTIV: [(30, 0, 31, 1)], NWELL: [(8, -2, 14, 3)]})
    result = results(tmp_path, shapes)["LU.b"]
    assert result.margin == pytest.approx(20 - 30, abs=0.003)


def test_latchup_without_ties_fails(tmp_path):
    shapes = {ACTIV: [(0, 0, 1, 1)], METAL1: [(0, 0, 1, 1)]}
    result = results(tmp_path, shapes)["LU.b"]
    assert result.failed and result.margin is None
    assert "pSD" in result.text


def test_latchup_with_nothing_to_measure_says_so(tmp_path):
    shapes = {METAL1: [(0, 0, 1, 1)]}
    result = results(tmp_path, shapes)["LU.b"]
    assert not result.failed and result.margin is None
    assert "nothing to measure" in result.text


# Wide-metal spacing

def line_pair(layer, width, gap, run, length=20.0):
    """A line of the given width and a 0.2 um line above it at the gap, facing it over run."""
    return {layer: [(0, 0, length, width), (1, width + gap, 1 + run, width + gap + 0.2)]}


@pytest.mark.parametrize("gap", [0.21, 0.23])
def test_metal1_wide_space(tmp_path, gap):
    result = results(tmp_path, line_pair(METAL1, 0.5, gap, 3.0))["M1.e"]
    assert result.margin == pytest.approx(gap - 0.22, abs=0.0005)
    assert result.failed == (gap < 0.22)


@pytest.mark.parametrize("width, applies", [(0.28, False), (0.32, True)])
def test_metal1_width_limit(tmp_path, width, applies):
    result = results(tmp_path, line_pair(METAL1, width, 0.2, 3.0))["M1.e"]
    assert result.failed == applies
    if not applies:
        assert result.text == "no Metal1 line wider than 0.3 um"


@pytest.mark.parametrize("run, applies", [(0.9, False), (1.1, True)])
def test_metal1_run_limit(tmp_path, run, applies):
    result = results(tmp_path, line_pair(METAL1, 0.5, 0.2, run))["M1.e"]
    assert result.failed == applies
    if not applies:
        assert result.margin is None and "run above 1 um" in result.text


def test_metal1_run_counts_only_the_facing_part(tmp_path):
    # a 3 um neighbour that faces the wide line over 0.9 um only
    shapes = {METAL1: [(0, 0, 5, 0.5), (4.1, 0.7, 7.1, 0.9)]}
    result = results(tmp_path, shapes)["M1.e"]
    assert not result.failed and result.margin is None


@pytest.mark.parametrize("gaps", [(0.21, 0.25), (0.25, 0.21)])
def test_metal1_worst_of_two_in_both_orders(tmp_path, gaps):
    below, above = gaps
    shapes = {METAL1: [(0, 0, 10, 0.5), (1, 0.5 + above, 4, 0.7 + above), (1, -below - 0.2, 4, -below)]}
    result = results(tmp_path, shapes)["M1.e"]
    assert result.margin == pytest.approx(0.21 - 0.22, abs=0.0005)


def test_metal1_two_wide_lines(tmp_path):
    # shielding by the wide line's own shape must not hide the space between two wide lines
    shapes = {METAL1: [(0, 0, 10, 0.5), (0, 0.7, 10, 1.2)]}
    result = results(tmp_path, shapes)["M1.e"]
    assert result.margin == pytest.approx(0.2 - 0.22, abs=0.0005)


def test_metal1_notch_beside_a_plate(tmp_path):
    # a narrow arm 0.2 um from a plate of the same shape
    shapes = {METAL1: [(0, 0, 10, 0.5), (0, 0.5, 0.2, 3), (0.4, 0.5, 10, 3)]}
    result = results(tmp_path, shapes)["M1.e"]
    assert result.margin == pytest.approx(0.2 - 0.22, abs=0.0005)


@pytest.mark.parametrize("gap, run, margin", [(0.5, 11.0, -0.1), (0.7, 11.0, 0.1), (0.5, 9.0, None)])
def test_metal1_very_wide_space(tmp_path, gap, run, margin):
    shapes = {METAL1: [(0, 0, 30, 12), (1, 12 + gap, 1 + run, 12.2 + gap)]}
    result = results(tmp_path, shapes)
    if margin is None:
        assert result["M1.f"].margin is None and not result["M1.f"].failed
    else:
        assert result["M1.f"].margin == pytest.approx(margin, abs=0.0005)
        assert result["M1.f"].failed == (margin < 0)
    assert not result["M1.e"].failed


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, gap, failed", [(0.40, 0.23, True), (0.40, 0.25, False), (0.38, 0.23, False)])
def test_upper_metal_wide_space(tmp_path, metal, width, gap, failed):
    layer = kit_rules.METALS[metal]
    result = results(tmp_path, line_pair(layer, width, gap, 2.0))[f"M{metal[-1]}.e"]
    assert result.failed == failed
    if width > 0.39:
        assert result.margin == pytest.approx(gap - 0.24, abs=0.0005)
    assert all(not other.failed for other in results(tmp_path, line_pair(layer, width, gap, 2.0)).values()
               if other.name != f"M{metal[-1]}.e")


@pytest.mark.parametrize("width, gap, run, margin", [
    (6.0, 4.9, 51.0, -0.1), (6.0, 5.1, 51.0, 0.1), (6.0, 4.9, 49.0, None), (4.8, 4.9, 51.0, None)])
def test_topmetal2_wide_space(tmp_path, width, gap, run, margin):
    shapes = {TOPMETAL2: [(0, 0, 60, width), (2, width + gap, 2 + run, width + gap + 2)]}
    result = results(tmp_path, shapes)["TM2.bR"]
    if margin is None:
        assert result.margin is None and not result.failed
    else:
        assert result.margin == pytest.approx(margin, abs=0.0005)
        assert result.failed == (margin < 0)


def test_topmetal2_inside_inductor_is_left_out(tmp_path):
    shapes = {TOPMETAL2: [(0, 0, 60, 6), (2, 10.9, 53, 12.9)], kit_rules.IND: [(-5, -5, 65, 20)]}
    result = results(tmp_path, shapes)["TM2.bR"]
    assert result.margin is None and not result.failed


# Inputs and exit codes

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def test_script_prints_every_rule_and_passes(tmp_path):
    path = write(tmp_path / "clean.gds", merge(tie(0, 0), {ACTIV: [(2, 0, 5, 1)]}, line_pair(METAL1, 0.5, 0.3, 3)))
    run = run_script(path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == kit_rules.RULE_NAMES
    assert lines[0].startswith("LU.b: worst margin 16.000 um")
    assert lines[1].startswith("M1.e: worst margin 0.080 um")


def test_script_fails_on_a_violation(tmp_path):
    path = write(tmp_path / "close.gds", merge(tie(0, 0), {ACTIV: [(2, 0, 5, 1)]}, line_pair(METAL1, 0.5, 0.2, 3)))
    run = run_script(path)
    assert run.returncode == 1
    assert "M1.e: worst margin -0.020 um" in run.stdout


def test_script_fails_where_an_expected_rule_finds_nothing(tmp_path):
    path = write(tmp_path / "metal.gds", line_pair(METAL1, 0.5, 0.3, 3))
    assert run_script(path).returncode == 0
    run = run_script(path, "--expect", "LU.b")
    assert run.returncode == 1
    assert "LU.b: no N+ Activ outside NWell" in run.stdout


def test_expected_rule_with_only_distant_neighbours_passes(tmp_path):
    path = write(tmp_path / "far.gds", line_pair(METAL1, 0.5, 1.0, 3))
    run = run_script(path, "--expect", "M1.e")
    assert run.returncode == 0
    assert "M1.e: no Metal1 space under 0.44 um" in run.stdout


def test_missing_gds_fails(tmp_path):
    run = run_script(tmp_path / "absent.gds")
    assert run.returncode == 2 and "cannot open" in run.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    run = run_script(path)
    assert run.returncode == 2 and "empty" in run.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream file\n" * 20)
    assert run_script(path).returncode == 2

    whole = Path(write(tmp_path / "whole.gds", line_pair(METAL1, 0.5, 0.3, 3))).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    run = run_script(cut)
    assert run.returncode == 2 and "cannot read" in run.stderr


def test_gds_without_shapes_fails(tmp_path):
    path = write(tmp_path / "bare.gds", {})
    run = run_script(path)
    assert run.returncode == 2 and "no shapes" in run.stderr


def test_two_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run_script(path).returncode == 2
    assert run_script(path, "--top", "second").returncode == 0
    assert run_script(path, "--top", "third").returncode == 2


def test_circle_error_is_small():
    radius = 20000
    polygon = kit_rules.circle(radius)
    inner = min(math.hypot(edge.p1.x + edge.p2.x, edge.p1.y + edge.p2.y) / 2 for edge in polygon.each_edge())
    assert radius - 2 <= inner <= radius
