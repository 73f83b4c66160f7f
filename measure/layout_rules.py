import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS layer and datatype, as in the kit's KLayout layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# LU.b (SG13G2 layout rules, section 7.2): N+Activ inside PWell within 20 um of a pSD-PWell tie
TIE_REACH = 20.0
DISC_SIDES = 128

# Rule, layer, line wider than, parallel run above, least space (um): M1.e, M1.f, Mn.e, Mn.f (sections 5.16
# and 5.17) and TM2.bR (section 5.25). A layer's narrowest threshold comes first.
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

Violation = namedtuple("Violation", "rule x y measured required")  # x, y, measured and required in um


class LayoutError(Exception):
    pass


# READING

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def match_netlist(path, cell):
    """Fail unless the SPICE netlist defines a subcircuit of the layout cell's name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"{path}: {error}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise LayoutError(f"{path}: no subcircuit {cell.name}, so the layout is not this netlist's cell")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# LU.B

def disc(radius):
    # The polygon is inscribed in the circle, so a distance reads high by at most 0.03 %.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
        for k in range(DISC_SIDES)
    ])


def beyond(area, ties, radius):
    """The part of the area farther than radius (database units) from every tie."""
    near = ties & db.Region(area.bbox().enlarged(radius))
    return area - near.minkowski_sum(disc(radius))


def farthest(area, ties, start):
    """Distance in database units from the point of the area farthest from every tie to its nearest tie."""
    low, high = 0, start
    while not beyond(area, ties, high).is_empty():
        low, high = high, 2 * high

    near = ties & db.Region(area.bbox().enlarged(high))
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, near, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, cell):
    """LU.b violations, the number of N+ areas examined and the worst distance (um) of any of them."""
    dbu = layout.dbu
    reach = round(TIE_REACH / dbu)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    areas = list((activ - psd - region(layout, cell, NSD_BLOCK) - wells).each_merged())
    ties = ((activ & psd) - wells).merged()

    # Every part of an area must be in reach, where the kit's deck flags only an area that no tie reaches at all.
    violations, worst = [], 0.0
    for polygon in areas:
        area = db.Region(polygon)
        distance = farthest(area, ties, reach) * dbu if not ties.is_empty() else math.inf
        worst = max(worst, distance)
        if distance > TIE_REACH:
            center = beyond(area, ties, reach).bbox().center()
            violations.append(Violation("LU.b", center.x * dbu, center.y * dbu, distance, TIE_REACH))
    return violations, len(areas), worst


# WIDE-LINE SPACING

def wide_spacing(layout, cell):
    """Wide-line spacing violations, and the number of wide lines examined on each layer."""
    dbu = layout.dbu
    violations, lines = [], {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[layer])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        lines.setdefault(layer, len(list(wide.each_merged())))

        # Shielding is turned off because the wide lines lie on the metal itself, and their coincident edges
        # would hide every pair. The kit's deck keeps it on and passes two 1 um Metal1 lines 0.21 um apart.
        pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Euclidian,
                                       min_projection=round(run / dbu) + 1, shielded=False)

        # Two wide lines give each pair twice, once from either side.
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            center = box.center()
            violations.append(Violation(rule, center.x * dbu, center.y * dbu, pair.distance() * dbu, space))
    return violations, lines


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file holds more than one")
    parser.add_argument("--netlist", help="netlist under sign-off, which must define the same cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            match_netlist(args.netlist, cell)
    except LayoutError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 1

    latchup, areas, worst = lu_b(layout, cell)
    spacing, lines = wide_spacing(layout, cell)
    for violation in latchup + spacing:
        print(f"{violation.rule} at ({violation.x:.3f}, {violation.y:.3f}) um: "
              f"{violation.measured:.3f} um, required {violation.required} um", file=sys.stderr)

    print(f"lu_b_areas = {areas}")
    print(f"lu_b_violations = {len(latchup)}")
    print(f"lu_b_worst_distance_um = {worst:.3f}")
    for layer, count in lines.items():
        print(f"wide_lines_{layer.lower()} = {count}")
    print(f"wide_lines = {sum(lines.values())}")
    print(f"wide_space_violations = {len(spacing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
