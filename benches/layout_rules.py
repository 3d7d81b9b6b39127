import argparse
import math
import os
import sys

import klayout.db as db

# KIT LAYERS
# GDS numbers from the layer properties of the kit's KLayout technology sg13g2 ("IHP SiGe
# 130nm technology"). N+ and p+ active follow the common derivations of the kit's DRC deck:
# N+ is Activ without pSD or nSD:block, p+ is Activ with pSD, and the substrate (PWell) is
# everything outside NWell and PWell:block.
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

# LU.b
LATCHUP_REACH_UM = 20.0
DISK_VERTICES = 256         # inscribed, so a distance reads at most 2 nm long at 20 um
FARTHEST_STEP_UM = 0.001

# WIDE-METAL SPACING
# (rule, layer, width above, parallel run above, least space), all in um
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in (2, 3, 4, 5):
    SPACING_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    SPACING_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load_cell(path, name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})")
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {name}")
    if shapes(layout, cell, ACTIV).is_empty():
        raise LayoutError(f"{path}: cell {name} has no active area")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disk(radius):
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    reach = ties.minkowski_sum(disk(radius))
    reach.merge()
    return nplus - reach


def latchup(layout, cell):
    """Return (violations, farthest distance in um or None when there is no tie)."""
    extent = db.Region(cell.bbox())
    substrate = extent - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & substrate
    ties = (activ & psd) & substrate
    nplus.merge()
    ties.merge()

    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), None

    limit = to_dbu(layout, LATCHUP_REACH_UM)
    beyond = uncovered(nplus, ties, limit)
    beyond.merge()
    violations = beyond.count()

    # Bisection on the radius that covers every N+ area
    span = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 1
    step = max(1, to_dbu(layout, FARTHEST_STEP_UM))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * layout.dbu


def spacing_violations(layout, cell, layer, width_um, run_um, space_um):
    metal = shapes(layout, cell, METALS[layer])
    if metal.is_empty():
        return []
    half = to_dbu(layout, width_um / 2)
    wide = metal.sized(-half).sized(half)

    # The run must exceed the limit, so the projection starts one grid step above it.
    # Shielding is off because a wide line's own metal edge lies on its wide edge and would
    # hide a gap between two wide lines.
    pairs = metal.separation_check(
        wide, to_dbu(layout, space_um), False, db.Metrics.Euclidian, None,
        to_dbu(layout, run_um) + 1, None, False)
    marks = pairs.polygons()
    marks.merge()
    return [polygon.bbox() for polygon in marks.each()]


def metal_spacing(layout, cell):
    """Return a list of (rule, box in um) for every wide-metal spacing violation."""
    found = []
    for rule, layer, width_um, run_um, space_um in SPACING_RULES:
        for box in spacing_violations(layout, cell, layer, width_um, run_um, space_um):
            found.append((rule, box.to_dtype(layout.dbu)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on drawn cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="path pattern of each cell's GDS")
    options = parser.parse_args(argv)

    # Every file is read before any figure is printed, so a missing cell prints none.
    loaded = {}
    try:
        for name in options.cells:
            loaded[name] = load_cell(options.gds.format(cell=name), name)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    figures = []
    for name, (layout, cell) in loaded.items():
        violations, farthest = latchup(layout, cell)
        figures.append((f"{name}_lub_violations", str(violations)))
        if farthest is None:
            print(f"layout_rules: {name} has N+ active but no substrate tie", file=sys.stderr)
        else:
            figures.append((f"{name}_lub_farthest_um", f"{farthest:.3f}"))

        found = metal_spacing(layout, cell)
        for rule, box in found:
            print(f"layout_rules: {name} {rule} at {box}", file=sys.stderr)
        figures.append((f"{name}_metal_spacing_violations", str(len(found))))

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
