#!/usr/bin/env python3
"""Measures the worst margin of the SG13G2 substrate-tie distance (LU.b) and wide-metal spacing rules on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# GDS layers, as in the layer definitions of the kit's KLayout DRC deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 layout rules, section 7.2 Latch-up: every part of N+Activ in PWell lies within this of a substrate tie
LU_B_DISTANCE = 20.0

# Sides of the polygon that stands in for a circle when the ties are grown. It lies inside the
# circle, so a measured distance errs long by at most 1/cos(pi/256) - 1, 1.5 nm at 20 um.
CIRCLE_SIDES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    exclude: tuple = None


# SG13G2 layout rules, sections 5.16 Metal1, 5.17 Metal(n) and 5.25 TopMetal2. A line is wide where
# it is wider than `width`, and the rule holds where a neighbour faces it over a run above `run`.
SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    # the kit's deck leaves TopMetal2 inside inductor regions out of this rule
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude=IND),
]

RULE_NAMES = ["LU.b"] + [rule.name for rule in SPACING_RULES]


class LayoutError(Exception):
    pass


@dataclass
class Result:
    name: str
    margin: float
    text: str
    failed: bool
    found: bool = True

    def line(self):
        if self.margin is None:
            return f"{self.name}: {self.text}"
        return f"{self.name}: worst margin {self.margin:.3f} um ({self.text})"


class Design:
    def __init__(self, path, top=None):
        try:
            with open(path, "rb") as stream:
                head = stream.read(4)
        except OSError as error:
            raise LayoutError(f"cannot open {path}: {error.strerror}") from None
        if not head:
            raise LayoutError(f"{path} is empty")
        if head != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None

        if top is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise LayoutError(f"{path} needs exactly one top cell, has {names} (choose with --top)")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise LayoutError(f"{path} has no cell {top}")
        if self.cell.bbox().empty():
            raise LayoutError(f"cell {self.cell.name} in {path} has no shapes")

        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu


def circle(radius, sides=CIRCLE_SIDES):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def uncovered(targets, sources, radius):
    """Parts of targets farther than radius (database units) from every source."""
    if radius <= 0:
        return targets - sources
    return targets - sources.minkowski_sum(circle(radius))


def farthest_distance(targets, sources):
    """Largest distance from a point of targets to the nearest source, in database units, and where."""
    box = (targets + sources).bbox()
    low = 0
    high = int(math.hypot(box.width(), box.height())) + 2
    if not uncovered(targets, sources, high).is_empty():
        raise LayoutError("distance search did not close")

    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(targets, sources, middle).is_empty():
            high = middle
        else:
            low = middle
    where = next(uncovered(targets, sources, low).each()).bbox().center()
    return high, where


def measure_latchup(design):
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    nwell = design.region(NWELL)

    # well and diffusion types as the kit's deck derives them
    extent = db.Region(design.cell.bbox())
    digisub = design.region(DIGISUB)
    digisub_rim = digisub - digisub.sized(-design.units(0.001))
    pwell = extent - design.region(PWELL_BLOCK) - nwell - digisub_rim
    nplus = (activ - (psd + design.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        return Result("LU.b", None, "no N+ Activ outside NWell, nothing to measure", False, found=False)
    if psd.is_empty():
        return Result("LU.b", None, "N+ Activ outside NWell but no pSD layer, so no substrate tie can be found", True)
    if ties.is_empty():
        return Result("LU.b", None, "N+ Activ outside NWell but no substrate tie (P+ Activ in PWell)", True)

    distance, where = farthest_distance(nplus, ties)
    distance = design.microns(distance)
    margin = LU_B_DISTANCE - distance
    text = (f"N+ Activ at {design.microns(where.x):.3f}, {design.microns(where.y):.3f} "
            f"lies {distance:.3f} um from a substrate tie")
    return Result("LU.b", margin, text, margin < 0)


def measure_spacing(design, rule):
    metal = design.region(METALS[rule.layer])
    if metal.is_empty():
        return Result(rule.name, None, f"no {rule.layer} shapes, nothing to measure", False, found=False)

    # wide parts survive an opening by half the width limit, and only their outer sides face a space
    candidates = metal - design.region(rule.exclude) if rule.exclude else metal
    half = design.units(rule.width / 2)
    wide = candidates.sized(-half).sized(half) & candidates
    wide_sides = wide.edges() & metal.edges()
    if wide_sides.is_empty():
        return Result(rule.name, None, f"no {rule.layer} line wider than {rule.width:g} um", False, found=False)

    # search to twice the rule so that a margin shows, and keep runs longer than the limit
    search = 2 * rule.space
    pairs = wide_sides.separation_check(metal.edges(), design.units(search), False, db.Metrics.Euclidian,
                                        None, design.units(rule.run) + 1, None)
    if pairs.is_empty():
        return Result(rule.name, None, f"no {rule.layer} space under {search:g} um beside a line wider than "
                      f"{rule.width:g} um over a run above {rule.run:g} um", False)

    worst = min(pairs.each(), key=lambda pair: pair.distance())
    space = design.microns(worst.distance())
    margin = space - rule.space
    where = worst.bbox().center()
    text = f"space {space:.3f} um at {design.microns(where.x):.3f}, {design.microns(where.y):.3f}"
    return Result(rule.name, margin, text, margin < 0)


def measure(design):
    return [measure_latchup(design)] + [measure_spacing(design, rule) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the GDS has several")
    parser.add_argument("--expect", action="append", default=[], choices=RULE_NAMES,
                        help="fail if this rule finds nothing to measure (repeatable)")
    args = parser.parse_args(argv)

    try:
        design = Design(args.gds, args.top)
        results = measure(design)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for result in results:
        if not result.found and result.name in args.expect:
            result.failed = True
            result.text += " (a measurement was expected)"
        print(result.line())
        if result.failed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
