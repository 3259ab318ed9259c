#!/usr/bin/env python3
"""Latch-up and wide-metal rules"""
import argparse
import math
import sys

import klayout.db as db

# Drawn layers of the kit
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# N+ is Activ without pSD or nSD:block, and a substrate tie is Activ with pSD, both
# outside NWell. The kit's PWell also leaves out PWell:block, so P+ there is no tie, but
# N+ there still sits in the substrate and is checked.
# The kit's LU.b deck only flags an N+ area that has no tie within the distance at all.
# Here every point of the area must be within it, so a long strip is flagged for its far part.
LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 256
DISTANCE_RESOLUTION = 0.002

# Wide-metal rules as (rule, layer name, layer, width, space, run), all in um
# The kit calls these M1.e and M1.f, Mn.e and Mn.f, and TM2.bR (M1.j and M1.k are its
# density rules). A line is wide when it is wider than the width, and the space must
# be at least the given one wherever the run beside it is longer than the run.
# TM2.bR is a recommended rule that the kit skips inside IND. It is checked everywhere
# here, which is stricter, and the core has no inductor.
WIDE_RULES = [
    ("M1.e", "metal1", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", "metal1", (8, 0), 10.0, 0.6, 10.0),
    ("M2.e", "metal2", (10, 0), 0.39, 0.24, 1.0),
    ("M2.f", "metal2", (10, 0), 10.0, 0.6, 10.0),
    ("M3.e", "metal3", (30, 0), 0.39, 0.24, 1.0),
    ("M3.f", "metal3", (30, 0), 10.0, 0.6, 10.0),
    ("M4.e", "metal4", (50, 0), 0.39, 0.24, 1.0),
    ("M4.f", "metal4", (50, 0), 10.0, 0.6, 10.0),
    ("M5.e", "metal5", (67, 0), 0.39, 0.24, 1.0),
    ("M5.f", "metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TM2.bR", "topmetal2", (134, 0), 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


class Checker:
    def __init__(self, gds, top_name, report):
        self.report = report
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise RuleError(f"cannot read {gds}: {error}")
        if not self.layout.has_cell(top_name):
            raise RuleError(f"{gds} has no cell {top_name}")
        self.top = self.layout.cell(top_name)
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value):
        return int(round(value / self.dbu))

    def box_text(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}) to "
                f"({self.um(box.right):.3f}, {self.um(box.top):.3f}) um")

    def violation(self, line):
        print(line, file=sys.stderr)
        if self.report:
            self.report.write(line + "\n")

    # LU.b

    def covered(self, ties, distance):
        radius = self.dbu_of(distance)
        if radius < 1:
            return ties

        # Keep the circle's corners on the circle, so that a point a hair inside the
        # distance can be flagged but never one beyond it.
        circle = [db.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                           round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
                  for i in range(CIRCLE_POINTS)]

        # Sweep the circle along the ties' edges as a band around each edge and a circle
        # on each corner, because KLayout's Minkowski sum of a ring takes seconds.
        edges = ties.edges()
        reach = edges.extended(0, 0, radius, radius, False)
        for edge in edges.each():
            reach.insert(db.Polygon([point + db.Vector(edge.p1) for point in circle]))
        return (reach + ties).merged()

    def worst_distance(self, nplus, ties):
        low, high = 0.0, LU_B_DISTANCE
        limit = 2 * (nplus + ties).bbox().perimeter() * self.dbu
        while not (nplus - self.covered(ties, high)).is_empty():
            low, high = high, 2 * high
            if high > limit:
                raise RuleError("LU.b distance search did not converge")
        while high - low > DISTANCE_RESOLUTION:
            middle = 0.5 * (low + high)
            if (nplus - self.covered(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        return high

    def lu_b(self):
        activ = self.region(ACTIV)
        if activ.is_empty():
            raise RuleError("no Activ in the layout, so LU.b cannot run")

        # Form N+ outside NWell and the substrate ties
        outside_well = activ - self.region(NWELL)
        psd = self.region(PSD)
        nplus = (outside_well - psd - self.region(NSD_BLOCK)).merged()
        ties = ((outside_well & psd) - self.region(PWELL_BLOCK)).merged()
        progress(f"checking LU.b on {nplus.count()} N+ areas outside NWell and {ties.count()} substrate ties")

        figures = {}
        if nplus.is_empty():
            progress("no N+ outside NWell, so LU.b has no distance to print")
            figures["lu_b_violations"] = 0
            return figures
        if ties.is_empty():
            for area in nplus.each():
                self.violation(f"LU.b: N+ area at {self.box_text(area.bbox())} has no substrate tie")
            progress("no substrate tie, so LU.b has no distance to print")
            figures["lu_b_violations"] = nplus.count()
            return figures

        # Flag every N+ area with a part beyond the distance
        far = nplus - self.covered(ties, LU_B_DISTANCE)
        offenders = nplus.overlapping(far)
        worst = self.worst_distance(nplus, ties)

        # Search each offender against the ties within the worst distance of it only
        reach = self.dbu_of(worst) + 1
        for area in offenders.each():
            part = far & db.Region(area)
            near = ties.interacting(db.Region(area.bbox().enlarged(reach, reach)))
            distance = self.worst_distance(db.Region(area), near)
            self.violation(f"LU.b: N+ area at {self.box_text(area.bbox())} reaches {distance:.3f} um "
                           f"from the nearest tie, the part beyond {LU_B_DISTANCE:g} um spans "
                           f"{self.box_text(part.bbox())}")
        figures["lu_b_violations"] = offenders.count()
        figures["lu_b_worst_distance"] = round(worst, 3)
        return figures

    # Wide-metal spacing

    def wide_spacing(self, rule, metal, width, space, run):
        half = self.dbu_of(width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            return db.Region()

        # Turn shielding off, because the metal's own edges lie on the wide part's edges and
        # would shield every pair in which the other line is wide too.
        pairs = wide.separation_check(metal, self.dbu_of(space), False, db.Metrics.Euclidian, None,
                                      self.dbu_of(run) + 1, None, False)
        markers = db.Region()
        for pair in pairs.each():
            markers.insert(pair.polygon(0))
        markers.merge()

        # Report each marker with the closest pair inside it
        for marker in markers.each():
            closest = min(pair.distance() for pair in pairs.each()
                          if marker.inside(pair.bbox().center()))
            self.violation(f"{rule}: space {self.um(closest):.3f} um "
                           f"beside a line wider than {width:g} um, below {space:g} um, at "
                           f"{self.box_text(marker.bbox())}")
        return markers

    def wide_metal(self):
        layers = {}
        for rule, name, layer, width, space, run in WIDE_RULES:
            layers.setdefault(name, (layer, []))[1].append((rule, width, space, run))

        figures = {}
        found = False
        total = 0
        for name, (layer, rules) in layers.items():
            metal = self.region(layer)
            found = found or not metal.is_empty()
            progress(f"checking wide-metal spacing on {metal.count()} {name} shapes")
            union = db.Region()
            for rule, width, space, run in rules:
                markers = self.wide_spacing(rule, metal, width, space, run)
                figures[f"{rule.lower().replace('.', '_')}_violations"] = markers.count()
                union += markers
            figures[f"wide_{name}_violations"] = union.merged().count()
            total += figures[f"wide_{name}_violations"]
        if not found:
            raise RuleError("no Metal1 to Metal5 or TopMetal2 in the layout, so the wide-metal rules cannot run")
        figures["wide_metal_violations"] = total
        return figures


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--report", help="also write the violations to this file")
    parser.add_argument("--require-clean", action="store_true",
                        help="exit 3 when any rule has a violation")
    arguments = parser.parse_args()

    report = open(arguments.report, "w") if arguments.report else None
    try:
        progress(f"reading {arguments.gds}, cell {arguments.top}")
        checker = Checker(arguments.gds, arguments.top, report)
    except RuleError as error:
        progress(f"error: {error}")
        return 2

    # Print what can run, and fail on what cannot
    status = 0
    for check in (checker.lu_b, checker.wide_metal):
        try:
            figures = check()
        except RuleError as error:
            progress(f"error: {error}")
            status = 1
            continue
        for name, value in figures.items():
            print(f"{name} = {value}")
        violations = sum(value for name, value in figures.items() if name.endswith("_violations"))
        if arguments.require_clean and violations and status == 0:
            progress(f"error: {check.__name__} has violations")
            status = 3
    if report:
        report.close()
    return status


if __name__ == "__main__":
    sys.exit(main())
