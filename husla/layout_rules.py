# ----------------------------------------------------------------------------
# layout_rules.py  latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------
LAYERS = {
    "activ":       (1, 0),
    "nsd_block":   (7, 21),
    "psd":         (14, 0),
    "ind":         (27, 0),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "digisub":     (60, 0),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "metal3":      (30, 0),
    "metal4":      (50, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

REQUIRED = ("activ", "metal1")

LU_B_LIMIT = 20.0
DISK_SIDES = 256

# name, layer, wide above, run above, space, search window (um)
SPACING = [
    ("metal1_wide",      "metal1",    0.30,  1.0, 0.22,  2.0),
    ("metal1_very_wide", "metal1",   10.00, 10.0, 0.60,  5.0),
    ("metal2_wide",      "metal2",    0.39,  1.0, 0.24,  2.0),
    ("metal2_very_wide", "metal2",   10.00, 10.0, 0.60,  5.0),
    ("metal3_wide",      "metal3",    0.39,  1.0, 0.24,  2.0),
    ("metal3_very_wide", "metal3",   10.00, 10.0, 0.60,  5.0),
    ("metal4_wide",      "metal4",    0.39,  1.0, 0.24,  2.0),
    ("metal4_very_wide", "metal4",   10.00, 10.0, 0.60,  5.0),
    ("metal5_wide",      "metal5",    0.39,  1.0, 0.24,  2.0),
    ("metal5_very_wide", "metal5",   10.00, 10.0, 0.60,  5.0),
    ("topmetal2_wide",   "topmetal2", 5.00, 50.0, 5.00, 20.0),
]

MARKERS_SHOWN = 10


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def load(path, top_name=None):
    """Layout and top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def regions(layout, top):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            shapes[name] = db.Region()
        else:
            shapes[name] = db.Region(top.begin_shapes_rec(index)).merged()
    for name in REQUIRED:
        if shapes[name].is_empty():
            layer, datatype = LAYERS[name]
            raise LayoutError(f"{top.name} has no {name} ({layer}/{datatype}) shapes")
    return shapes


# ----------------------------------------------------------------------------
# LU.b substrate tie distance
# ----------------------------------------------------------------------------
def derived_wells(shapes, extent):
    """N+ active in the p-well and its substrate ties, derived as the kit's deck.

    As in the kit's deck: pwell is the extent less PWell:block, NWell and the
    1 nm rim of DigiSub, N+ active is Activ less (pSD or nSD:block), and a tie
    (ptap) is Activ and pSD inside pwell. The deck only flags an N+ area that
    has no tie within 20 um at all, while this check asks it of every point.
    """
    digisub = shapes["digisub"]
    digisub_rim = digisub - digisub.sized(-1)
    pwell = extent - shapes["pwell_block"] - shapes["nwell"] - digisub_rim
    nactiv = shapes["activ"] - (shapes["psd"] + shapes["nsd_block"])
    pactiv = shapes["activ"] & shapes["psd"]
    return (nactiv & pwell).merged(), (pactiv & pwell).merged()


def disk(radius):
    """Polygon inscribed in a circle of the given radius (dbu)."""
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    reach = (ties.minkowski_sum(disk(radius)) + ties).merged()
    return nplus - reach


def tie_distance(nplus, ties):
    """Largest distance (dbu) from a point of nplus to the nearest tie.

    The ties are grown by a disk and the radius that just covers every N+
    point is found by bisection. The inscribed polygon makes the figure read
    high by at most 1.5 nm at 20 um, and vertex rounding adds up to 1 dbu.
    """
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, low).bbox().center()


def check_latchup(shapes, extent, dbu, report):
    nplus, ties = derived_wells(shapes, extent)
    if nplus.is_empty():
        report("lu_b_max_um", "none (no N+ active outside NWell)")
        return True
    if ties.is_empty():
        report("lu_b_max_um", "inf (no substrate tie)")
        where = nplus.bbox().to_dtype(dbu)
        print(f"LU.b: N+ active in {where} has no substrate tie", file=sys.stderr)
        return False

    distance, worst = tie_distance(nplus, ties)
    distance_um = distance * dbu
    report("lu_b_max_um", f"{distance_um:.3f}")
    point = worst.to_dtype(dbu)
    print(f"LU.b: farthest N+ point near ({point.x:.3f}, {point.y:.3f})", file=sys.stderr)
    return distance_um <= LU_B_LIMIT + 1e-9


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_pairs(metal, wide, distance, run):
    """Edge pairs closer than distance between metal and a wide line."""
    return metal.separation_check(wide, distance, False, db.Metrics.Projection,
                                  None, run + 1, None)


def check_spacing(shapes, dbu, report):
    passed = True
    for name, layer, width, run, space, window in SPACING:
        metal = shapes[layer]
        if layer == "topmetal2":
            metal = metal - shapes["ind"]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            report(f"{name}_space_min_um", f"none (no line wider than {width:.2f} um)")
            report(f"{name}_space_violations", "0")
            continue

        run_dbu = round(run / dbu)
        nearby = wide_pairs(shapes[layer], wide, round(window / dbu), run_dbu)
        if nearby.is_empty():
            report(f"{name}_space_min_um",
                   f"none (no neighbour within {window:.1f} um over a run above {run:.1f} um)")
        else:
            closest = min(pair.distance() for pair in nearby.each())
            report(f"{name}_space_min_um", f"{closest * dbu:.3f}")

        markers = wide_pairs(shapes[layer], wide, round(space / dbu), run_dbu)
        sites = markers.polygons().merged()
        report(f"{name}_space_violations", str(sites.count()))
        for site in list(sites.each())[:MARKERS_SHOWN]:
            print(f"{name}: space below {space} um in {site.bbox().to_dtype(dbu)}",
                  file=sys.stderr)
        passed = passed and sites.is_empty()
    return passed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    options = parser.parse_args(argv)

    try:
        layout, top = load(options.gds, options.top)
        shapes = regions(layout, top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    def report(name, value):
        print(f"{name} = {value}")

    extent = db.Region(top.bbox())
    latchup = check_latchup(shapes, extent, layout.dbu, report)
    spacing = check_spacing(shapes, layout.dbu, report)
    return 0 if latchup and spacing else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
