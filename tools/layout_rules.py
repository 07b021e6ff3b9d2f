# Latch-up and wide-metal figures
#
# Magic's DRC only flags a shape against a fixed distance and gives no largest
# distance or smallest space over a run, so these figures are measured with
# KLayout's region API instead.

import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# SG13G2 layers (GDS layer, datatype)
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = METALS.values()
LAYER_NAMES = {layer: name for name, layer in METALS.items()}
MEASURED_LAYERS = [ACTIV, PSD, NWELL] + list(METALS.values())

# LU.b limit, for the notes only
LATCHUP_LIMIT_UM = 20.0


@dataclass
class WideClass:
    name: str
    layers: list
    width_um: float
    run_um: float
    limit_um: float
    window_um: float


# Rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. A line is wide when it is wider
# than width_um, and only runs longer than run_um are measured.
WIDE_CLASSES = [
    WideClass("m1", [METAL1], 0.3, 1.0, 0.22, 1.0),
    WideClass("m1_10", [METAL1], 10.0, 10.0, 0.6, 2.5),
    WideClass("mx", [METAL2, METAL3, METAL4, METAL5], 0.39, 1.0, 0.24, 1.0),
    WideClass("mx10", [METAL2, METAL3, METAL4, METAL5], 10.0, 10.0, 0.6, 2.5),
    WideClass("tm2", [TOPMETAL2], 5.0, 50.0, 5.0, 20.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


def fail(message):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(1)


def format_um(value):
    return f"{value:.3f}"


# Open the GDS and pick the top cell
def read_layout(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    with open(path, "rb") as handle:
        start = handle.read(4)
    if not start:
        fail(f"{path}: empty file, not a GDS layout")

    # KLayout guesses the format from the content and would take a text file
    # for another format, so the GDS header record is checked first.
    if not start.startswith(GZIP_MAGIC) and start != GDS_HEADER:
        fail(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        fail(f"{path}: unreadable GDS: {reason}")

    if layout.cells() == 0:
        fail(f"{path}: empty layout, no cells")
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) > 1:
            names = " ".join(sorted(cell.name for cell in tops))
            fail(f"{path}: {len(tops)} top cells ({names}), name one")
        cell = tops[0]
    else:
        cell = layout.cell(top_name)
        if cell is None:
            fail(f"{path}: no cell named {top_name}")

    if cell.bbox().empty():
        fail(f"{path}: empty layout, cell {cell.name} has no shapes")
    if all(flat(layout, cell, layer).is_empty() for layer in MEASURED_LAYERS):
        fail(f"{path}: cell {cell.name} has no shapes on Activ, pSD, NWell or "
             "Metal1 to TopMetal2 (check the GDS layer numbers)")
    return layout, cell


# Flat region of one layer below a cell
def flat(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# N+ active in PWell and the pSD-PWell ties, derived as in the PDK deck
def latchup_regions(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = (db.Region(cell.bbox())
             - flat(layout, cell, PWELL_BLOCK)
             - flat(layout, cell, NWELL)
             - digisub_gap)
    nactiv = activ - (psd + flat(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


# Convex pieces of the ties as counter-clockwise point lists
def convex_pieces(ties):
    pieces = []
    for polygon in ties.each():
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            points = [(point.x, point.y) for point in piece.each_point()]
            twice_area = sum(points[index - 1][0] * points[index][1]
                             - points[index][0] * points[index - 1][1]
                             for index in range(len(points)))
            if twice_area < 0:
                points.reverse()
            pieces.append(points)
    return pieces


# Grow every piece by a radius with round corners
def grown(pieces, radius):
    if radius < 2:
        sides = 8
    else:
        sides = math.ceil(math.pi / math.acos(1.0 - 0.5 / radius))
        sides = min(max(8, sides), 2048)
    step = 2.0 * math.pi / sides

    # The corner arcs are chords inside the circle and the offsets are
    # truncated towards the corner, so the grown ties never reach further
    # than the radius and the distance found is never below the true one.
    polygons = []
    for points in pieces:
        outline = []
        count = len(points)
        for index in range(count):
            x_before, y_before = points[index - 1]
            x, y = points[index]
            x_after, y_after = points[(index + 1) % count]
            first = math.atan2(y - y_before, x - x_before) - math.pi / 2
            last = math.atan2(y_after - y, x_after - x) - math.pi / 2
            while last < first:
                last += 2.0 * math.pi
            steps = range(math.floor(first / step) + 1, math.ceil(last / step))
            for angle in [first] + [number * step for number in steps] + [last]:
                outline.append(db.Point(x + int(radius * math.cos(angle)),
                                        y + int(radius * math.sin(angle))))
        polygons.append(db.Polygon(outline))
    return db.Region(polygons)


# Largest distance from any point of N+ to the nearest tie, in database units
def farthest_nplus(nplus, ties, first_radius):
    pieces = convex_pieces(ties)
    box = nplus.bbox() + ties.bbox()
    reach = math.ceil(math.hypot(box.width(), box.height())) + 10

    def covered(radius):
        return (nplus - grown(pieces, radius)).is_empty()

    # The PDK deck grows the ties in 0.5 um octagon steps and only flags what
    # is left. Here the growth is round and is doubled until every N+ point
    # is covered, then bisected down to one grid step.
    low = 0
    high = max(1, first_radius)
    while not covered(high):
        if high > reach:
            raise RuntimeError("ties grown past the layout size leave N+ uncovered")
        low = high
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    left = nplus - grown(pieces, low)
    return high, next(left.each()).bbox().center()


def measure_latchup(layout, cell, report):
    dbu = layout.dbu
    nplus, ties = latchup_regions(layout, cell)
    if nplus.is_empty():
        report.append("lub_max_um = 0")
        report.append("# lub: no N+ active outside NWell")
        return
    if ties.is_empty():
        fail(f"cell {cell.name} has N+ active outside NWell but no pSD-PWell "
             "tie, so LU.b cannot be measured")

    distance, where = farthest_nplus(nplus.merged(), ties.merged(),
                                     round(1.0 / dbu))
    report.append(f"lub_max_um = {format_um(distance * dbu)}")
    report.append(f"# lub: farthest N+ point near ({format_um(where.x * dbu)}, "
                  f"{format_um(where.y * dbu)}) um, limit {LATCHUP_LIMIT_UM:g} um")


# Spaces beside the wide lines of one class
def measure_wide(layout, cell, rule, report):
    dbu = layout.dbu
    half_width = round(rule.width_um / 2 / dbu)
    window = round(rule.window_um / dbu)
    limit = round(rule.limit_um / dbu)
    min_run = round(rule.run_um / dbu) + 1
    inductor = flat(layout, cell, IND)

    pieces = 0
    smallest = None
    violations = db.Region()
    for layer in rule.layers:
        metal = flat(layout, cell, layer)
        lines = metal

        # TM2.bR in the PDK deck leaves out TopMetal2 under the IND marker
        if layer == TOPMETAL2:
            lines = metal - inductor

        wide = lines.sized(-half_width).sized(half_width)
        pieces += wide.count()
        if wide.is_empty():
            continue

        # Shielding is turned off because the wide pieces lie on top of the
        # metal they came from, and with it two facing wide lines hide each
        # other and give no space at all.
        pairs = metal.separation_check(wide, window, False, db.Region.Projection,
                                       None, min_run, None, False)
        for pair in pairs.each():
            if smallest is None or pair.distance() < smallest[0]:
                smallest = (pair.distance(), layer, pair.bbox().center())
        violations += pairs.with_distance(0, limit, False).polygons(1)

    report.append(f"{rule.name}_wide_lines = {pieces}")
    if pieces == 0:
        return 0
    if smallest is None:
        report.append(f"{rule.name}_space_um = {format_um(rule.window_um)}")
        report.append(f"# {rule.name}: nothing within {rule.window_um:g} um of a "
                      f"wide line over a run above {rule.run_um:g} um")
        return 0

    distance, layer, where = smallest
    report.append(f"{rule.name}_space_um = {format_um(distance * dbu)}")
    report.append(f"# {rule.name}: smallest space on {LAYER_NAMES[layer]} near "
                  f"({format_um(where.x * dbu)}, {format_um(where.y * dbu)}) um, "
                  f"limit {rule.limit_um:g} um")

    # Both lines of a facing pair report the same place, so places are counted
    # after merging the marker polygons.
    places = violations.merged()
    for place in places.each():
        center = place.bbox().center()
        report.append(f"# {rule.name}: space below {rule.limit_um:g} um near "
                      f"({format_um(center.x * dbu)}, {format_um(center.y * dbu)}) um")
    return places.count()


def check_netlist(path, cell_name):
    """Fail unless the netlist under sign-off defines the measured cell"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read netlist {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return
    fail(f"netlist {path} defines no subcircuit {cell_name}")


def main(arguments):
    netlist = None
    wants_netlist = "--netlist" in arguments
    if wants_netlist:
        index = arguments.index("--netlist")
        if index + 1 < len(arguments):
            netlist = arguments[index + 1]
        arguments = arguments[:index] + arguments[index + 2:]
    if len(arguments) not in (1, 2) or (wants_netlist and netlist is None):
        print("usage: layout_rules.py [--netlist FILE.spice] FILE.gds [TOPCELL]", file=sys.stderr)
        sys.exit(2)
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    layout, cell = read_layout(path, top_name)

    # The measured cell must be the one the sign-off extracted
    if netlist is not None:
        check_netlist(netlist, cell.name)

    # Print only when every check has run, so that a check failing halfway
    # leaves no figure behind
    report = []
    try:
        measure_latchup(layout, cell, report)
        violations = 0
        for rule in WIDE_CLASSES:
            violations += measure_wide(layout, cell, rule, report)
    except Exception as error:
        fail(f"cell {cell.name}: measurement failed: {error}")
    report.append(f"wide_space_violations = {violations}")
    print("\n".join(report))


if __name__ == "__main__":
    main(sys.argv[1:])
