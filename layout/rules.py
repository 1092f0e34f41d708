#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Rules and derived layers are those of the SG13G2 Layout Rules (IHP, Rev. 0.4):
# section 4.2 for PWell, nSD, N+Activ and the substrate tie, 5.16 (M1.e, M1.f),
# 5.17 (Mn.e, Mn.f), 5.25 (TM2.bR) and 7.2.2 (LU.b).

# layers, as layer and datatype
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b
TIE_REACH_UM = 20.0

# The reach of a tie is grown with a 512-gon inside the 20 um circle, so a part of N+
# up to about 1.5 nm inside the limit may be flagged. This errs on the safe side.
CIRCLE_POINTS = 512

# rule, figure, layer, line wider than, run longer than, least space (um)
WIDE_SPACING = [
    ("M1.e", "m1_e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "m1_f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", "mn_e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", "mn_f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "tm2_br", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


class Drawing:
    def __init__(self, path, top):
        if not path.is_file():
            raise LayoutError(f"no GDS file at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None

        if top:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise LayoutError(f"{path} has no cell {top}")
        else:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                names = " ".join(cell.name for cell in tops[:10]) + (" ..." if len(tops) > 10 else "")
                raise LayoutError(f"{path} needs --top, since it has {len(tops)} top cells: {names}")
            self.cell = tops[0]
        if self.cell.bbox().empty():
            raise LayoutError(f"cell {self.cell.name} in {path} is empty")
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, pair):
        if pair not in self.regions:
            index = self.layout.find_layer(*pair)
            found = db.Region() if index is None or index < 0 else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[pair] = found.merged()
        return self.regions[pair]

    def units(self, microns):
        count = microns / self.dbu
        if abs(count - round(count)) > 1e-6:
            raise LayoutError(f"{microns} um is off the database grid of {self.dbu} um")
        return round(count)

    def place(self, box):
        centre = box.center()
        return f"x={centre.x * self.dbu:.3f} y={centre.y * self.dbu:.3f}"


def circle(radius, points):
    # truncate towards the centre to keep every vertex inside the circle
    return db.Polygon([
        db.Point(math.trunc(radius * math.cos(2 * math.pi * k / points)),
                 math.trunc(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def latchup(drawing):
    frame = db.Region(drawing.cell.bbox().enlarged(1, 1))
    activ = drawing.region(ACTIV)
    pwell = (frame - (drawing.region(NWELL) + drawing.region(PWELL_BLOCK))) + drawing.region(PWELL)
    n_select = (frame - (drawing.region(PSD) + drawing.region(NSD_BLOCK))) + drawing.region(NSD)
    n_plus = activ & n_select & pwell
    ties = activ & drawing.region(PSD) & pwell
    if n_plus.is_empty():
        raise LayoutError(f"cell {drawing.cell.name} has no N+ Activ outside an NWell, so LU.b has nothing to judge")

    # Every part of N+ is held to the limit, as the rule is worded, so a long N+ area with one
    # end near a tie can still fail. The kit's deck flags only N+ areas that no grown tie touches.
    reach = ties.minkowski_sum(circle(drawing.units(TIE_REACH_UM), CIRCLE_POINTS))
    far = (n_plus - reach).merged()
    found = []
    for polygon in far.each():
        area = polygon.area() * drawing.dbu ** 2
        found.append(f"LU.b Activ {drawing.place(polygon.bbox())}: {area:.4f} um2 of N+ "
                     f"farther than {TIE_REACH_UM:g} um from a substrate tie")
    return found, n_plus.count(), ties.count()


def facing_stretch(pair):
    """The facing stretch of a pair of parallel edges: a point on the wide side, the direction
    along it, the normal towards the other edge, and where the stretch starts and ends."""
    near, far = pair.first, pair.second
    length = near.length()
    ux, uy = near.dx() / length, near.dy() / length
    offset_x, offset_y = far.p1.x - near.p1.x, far.p1.y - near.p1.y
    gap = offset_y * ux - offset_x * uy
    ends = sorted((point.x - near.p1.x) * ux + (point.y - near.p1.y) * uy for point in (far.p1, far.p2))
    return near.p1, (ux, uy), (-uy * gap, ux * gap), max(0.0, ends[0]), min(length, ends[1])


def rectangle(origin, along, normal, start, end):
    ux, uy = along
    corners = [(start, 0), (end, 0), (end, 1), (start, 1)]
    return db.DPolygon([
        db.DPoint(origin.x + ux * position + normal[0] * side, origin.y + uy * position + normal[1] * side)
        for position, side in corners
    ]).to_itype(1.0)


def unblocked(origin, along, start, end, blocks):
    """Parts of [start, end] along the side that no metal hides from the other edge."""
    ux, uy = along
    hidden = []
    for block in blocks:
        positions = [(point.x - origin.x) * ux + (point.y - origin.y) * uy for point in block.each_point_hull()]
        hidden.append((min(positions), max(positions)))
    parts, position = [], start
    for low, high in sorted(hidden):
        if low > position:
            parts.append((position, min(low, end)))
        position = max(position, high)
        if position >= end:
            break
    if position < end:
        parts.append((position, end))
    return parts


def wide_spacing(drawing, rule, layer, width, run, space):
    metal = drawing.region(METALS[layer])
    lines = metal - drawing.region(IND) if layer == "TopMetal2" else metal

    # sides of the wide parts
    half = drawing.units(width / 2)
    wide = lines.sized(-half).sized(half) & metal
    sides = (metal.edges() & wide.edges()).merged()
    if sides.is_empty():
        return []

    # Shielding is done here rather than in the check, since the region's own space check took
    # minutes on a kit SRAM. A neighbour hidden behind other metal is no violation.
    pairs = sides.separation_check(metal.edges(), drawing.units(space), False, db.Metrics.Projection)
    candidates = []
    for pair in pairs.each():
        # Only parallel edges have a parallel run. Bent lines have their own rules (M1.i, Mn.i).
        if pair.first.dx() * pair.second.dy() != pair.first.dy() * pair.second.dx():
            continue
        origin, along, normal, start, end = facing_stretch(pair)
        if end > start:
            candidates.append((origin, along, normal, start, end, math.hypot(*normal)))
    between = db.Region([rectangle(*candidate[:5]) for candidate in candidates])
    blocked = list((between & metal).each())

    run_limit = drawing.units(run)
    markers = db.Region()
    measured = []
    for origin, along, normal, start, end, gap in candidates:
        outline = rectangle(origin, along, normal, start, end)
        box = outline.bbox()
        blocks = []
        if blocked:
            nearby = db.Region([block for block in blocked if block.bbox().overlaps(box)])
            blocks = list((nearby & db.Region(outline)).each())
        for low, high in unblocked(origin, along, start, end, blocks):
            if high - low > run_limit:
                marker = rectangle(origin, along, normal, low, high)
                markers.insert(marker)
                measured.append((marker.bbox(), gap, high - low))

    found = []
    for polygon in markers.merged().each():
        box = polygon.bbox()
        inside = [(gap, length) for marker, gap, length in measured if box.contains(marker.p1) and box.contains(marker.p2)]
        gap = min(gap for gap, _ in inside) * drawing.dbu
        length = max(length for _, length in inside) * drawing.dbu
        found.append(f"{rule} {layer} {drawing.place(box)}: space {gap:.3f} um over {length:.3f} um "
                     f"beside a line wider than {width:g} um (at least {space:g} um)")
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an IHP SG13G2 GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="cell to judge (default: the only top cell)")
    options = parser.parse_args()

    try:
        drawing = Drawing(options.gds, options.top)
        if all(drawing.region(pair).is_empty() for pair in METALS.values()):
            raise LayoutError(f"cell {drawing.cell.name} has no metal, so the spacing rules have nothing to judge")
        latchup_found, n_plus, ties = latchup(drawing)
        spacing_found = {}
        for rule, figure, layer, width, run, space in WIDE_SPACING:
            spacing_found.setdefault(figure, []).extend(wide_spacing(drawing, rule, layer, width, run, space))
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    # violations, then figures
    for line in latchup_found + [line for lines in spacing_found.values() for line in lines]:
        print(line)

    spacing = sum(len(lines) for lines in spacing_found.values())
    print(f"n_plus_areas = {n_plus}")
    print(f"substrate_ties = {ties}")
    print(f"lu_b_violations = {len(latchup_found)}")
    for figure, lines in spacing_found.items():
        print(f"{figure}_violations = {len(lines)}")
    print(f"metal_spacing_violations = {spacing}")
    print(f"violations = {len(latchup_found) + spacing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
