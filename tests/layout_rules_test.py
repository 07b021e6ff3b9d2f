# Tests of the layout rule tool

import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "layout_rules")
MISS_FILE = os.path.join(ROOT, "tests", "known_misses.txt")

# Layers named as in the PDK layer map, with one the tool does not read
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "Metal4": (50, 0), "DIGISUB": (60, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0), "unused": (63, 0),
}

LATCHUP_TOLERANCE = 0.05
SPACE_TOLERANCE = 0.0005

# Tie of Activ and pSD from (0, 0) to (1, 1)
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (0, 0, 1, 1))]

# Wide line 1 um by 10 um from the origin
WIDE_LINE = (0, 0, 10, 1)

passed = 0
failed = []
ran = set()


def read_listed():
    listed = set()
    if os.path.exists(MISS_FILE):
        with open(MISS_FILE) as handle:
            for line in handle:
                fields = line.split()
                if fields and not fields[0].startswith("#"):
                    listed.add(fields[0])
    return listed


LISTED = read_listed()


def report(name, ok, detail=""):
    global passed
    ran.add(name)
    if ok:
        passed += 1
        print(f"ok {name}", flush=True)
    elif name in LISTED:
        failed.append(name)
        print(f"MISS {name}: {detail} (listed)", flush=True)
    else:
        failed.append(name)
        print(f"FAIL {name}: {detail}", flush=True)


# Write one case as GDS, boxes in um, top cell ota_core
def write_case(name, shapes, top="ota_core", extra_tops=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for extra in extra_tops:
        layout.create_cell(extra).shapes(layout.layer(*LAYERS["unused"])).insert(
            db.DBox(0, 0, 1, 1))
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = os.path.join(CASES, name + ".gds")
    layout.write(path)
    return path


def on(layer, boxes):
    return [(layer, box) for box in boxes]


# Run the tool and keep its exit code, stdout and stderr apart
def run_tool(arguments):
    result = subprocess.run([sys.executable, TOOL] + arguments,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr.strip()


def parse_figures(output):
    figures = {}
    for line in output.splitlines():
        if line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
        if match is None:
            raise ValueError(f"not a figure line: '{line}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


# Compare figures with known answers, where None means the figure is absent
def expect_figures(name, shapes, expected, arguments=(), **options):
    path = write_case(name, shapes, **options)
    code, output, message = run_tool([path] + list(arguments))
    if code != 0 or message:
        report(name, False, f"tool failed (exit {code}): {message}")
        return
    try:
        figures = parse_figures(output)
    except ValueError as error:
        report(name, False, str(error))
        return

    for key, value in expected.items():
        if value is None:
            if key in figures:
                report(name, False, f"{key} = {figures[key]:g}, expected none")
                return
            continue
        if key not in figures:
            report(name, False, f"no figure {key}")
            return
        tolerance = LATCHUP_TOLERANCE if key == "lub_max_um" else SPACE_TOLERANCE
        if abs(figures[key] - value) > tolerance:
            report(name, False, f"{key} = {figures[key]:g}, expected {value:g}")
            return
    report(name, True)


# Expect a bad input to fail with a message naming the fault
def expect_error(name, arguments, pattern):
    code, output, message = run_tool(arguments)
    if code == 0:
        report(name, False, "tool passed a bad input: "
               + ", ".join(output.splitlines()))
    elif output:
        report(name, False, "figures printed before failing: "
               + ", ".join(output.splitlines()))
    elif not re.fullmatch(pattern, message):
        report(name, False, f"unexpected message: {message}")
    else:
        report(name, True)


# Wide line with one neighbour above it, given the space and the run
def neighbour(layer, line, space, run, width):
    x1, y1, x2, y2 = line
    return [(layer, line), (layer, (x1, y2 + space, x1 + run, y2 + space + width))]


def check_latchup():
    print("LU.b: largest distance from N+ to a tie", flush=True)

    # Far corner at (12.4, 16.2) and (13.6, 17.8), 19 and 21 um from the tie
    # corner along a slant, so square or octagon growth would not match
    expect_figures("lub_19", TIE + [("Activ", (2, 2, 12.4, 16.2))],
                   {"lub_max_um": 19.0})
    expect_figures("lub_21", TIE + [("Activ", (2, 2, 13.6, 17.8))],
                   {"lub_max_um": 21.0})

    expect_figures("lub_straight_5", TIE + [("Activ", (2, 0, 6, 1))],
                   {"lub_max_um": 5.0})
    expect_figures("lub_nwell_not_counted",
                   TIE + [("Activ", (2, 0, 6, 1)), ("Activ", (2, 2, 13.6, 17.8)),
                          ("NWell", (1.5, 1.5, 14.5, 18.5))],
                   {"lub_max_um": 5.0})
    expect_figures("lub_nsd_block_not_counted",
                   TIE + [("Activ", (2, 0, 6, 1)), ("Activ", (2, 2, 13.6, 17.8)),
                          ("nSD.block", (1.5, 1.5, 14.5, 18.5))],
                   {"lub_max_um": 5.0})
    expect_figures("lub_pwell_block_not_counted",
                   TIE + [("Activ", (2, 0, 6, 1)), ("Activ", (2, 2, 13.6, 17.8)),
                          ("PWell.block", (1.5, 1.5, 14.5, 18.5))],
                   {"lub_max_um": 5.0})

    # The PDK deck cuts PWell along the DIGISUB edge with a 1 nm gap, so an
    # N+ sliver drawn in that gap, 29 um from the tie, is no N+ in PWell
    expect_figures("lub_digisub_gap_not_counted",
                   TIE + [("Activ", (2, 0, 6, 1)), ("Activ", (29.999, 0, 30, 1)),
                          ("DIGISUB", (29.999, -5, 40, 5))],
                   {"lub_max_um": 5.0})
    expect_figures("lub_digisub_inside_counted",
                   TIE + [("Activ", (2, 0, 6, 1)), ("Activ", (29, 0, 30, 1)),
                          ("DIGISUB", (28, -5, 40, 5))],
                   {"lub_max_um": 29.0})

    expect_figures("lub_no_nplus",
                   TIE + [("Activ", (2, 2, 13.6, 17.8)), ("NWell", (1.5, 1.5, 14.5, 18.5))],
                   {"lub_max_um": 0.0})

    # N+ inside a tie ring is farthest at its centre, not at a corner
    ring = [(0, 0, 30, 1), (0, 29, 30, 30), (0, 0, 1, 30), (29, 0, 30, 30)]
    expect_figures("lub_ring_centre",
                   on("Activ", ring) + on("pSD", ring) + [("Activ", (5, 5, 25, 25))],
                   {"lub_max_um": 14.0})

    # P+ active inside NWell is no substrate tie, so the N+ area 4 um from it
    # is measured to the tie 18 um away
    expect_figures("lub_pplus_in_nwell",
                   TIE + [("Activ", (-18, 0, -16, 1)), ("Activ", (-30, 0, -20, 1)),
                          ("pSD", (-30, 0, -20, 1)), ("NWell", (-31, -1, -19, 2))],
                   {"lub_max_um": 18.0})

    near = ("Activ", (2, 0, 6, 1))
    far = ("Activ", (8, 0, 16, 1))
    expect_figures("lub_worst_last", TIE + [near, far], {"lub_max_um": 15.0})
    expect_figures("lub_worst_first", [far, near] + TIE, {"lub_max_um": 15.0})

    path = write_case("lub_no_tie", [("Activ", (2, 0, 6, 1))])
    expect_error("lub_no_tie", [path],
                 r"layout_rules: cell ota_core has N\+ active outside NWell "
                 r"but no pSD-PWell tie, so LU\.b cannot be measured")


# Wide line with one neighbour: name, layer, wide line, space, run and width of
# the neighbour, class, wide lines, space figure (None for none) and violations
NEIGHBOUR_CASES = [
    ("m1_space_0.21_run_2", "Metal1", WIDE_LINE, 0.21, 2, 0.3, "m1", 1, 0.21, 1),
    ("m1_space_0.22_run_2", "Metal1", WIDE_LINE, 0.22, 2, 0.3, "m1", 1, 0.22, 0),
    ("m1_space_0.23_run_2", "Metal1", WIDE_LINE, 0.23, 2, 0.3, "m1", 1, 0.23, 0),
    ("m1_space_0.21_run_0.5", "Metal1", WIDE_LINE, 0.21, 0.5, 0.3, "m1", 1, 1.0, 0),
    ("m1_space_0.21_run_1", "Metal1", WIDE_LINE, 0.21, 1, 0.3, "m1", 1, 1.0, 0),
    ("m1_narrow_0.29", "Metal1", (0, 0, 10, 0.29), 0.21, 2, 0.2, "m1", 0, None, 0),
    ("m1_narrow_0.30", "Metal1", (0, 0, 10, 0.3), 0.21, 2, 0.2, "m1", 0, None, 0),
    ("m1_facing_wide_lines", "Metal1", WIDE_LINE, 0.21, 10, 1, "m1", 2, 0.21, 1),
    ("m1_10_space_0.59", "Metal1", (0, 0, 30, 12), 0.59, 12, 0.3, "m1_10", 1, 0.59, 1),
    ("m1_10_space_0.61", "Metal1", (0, 0, 30, 12), 0.61, 12, 0.3, "m1_10", 1, 0.61, 0),
    ("mx_space_0.23", "Metal2", WIDE_LINE, 0.23, 2, 0.3, "mx", 1, 0.23, 1),
    ("mx_space_0.25", "Metal2", WIDE_LINE, 0.25, 2, 0.3, "mx", 1, 0.25, 0),
    ("mx_metal4_space_0.23", "Metal4", WIDE_LINE, 0.23, 2, 0.3, "mx", 1, 0.23, 1),
    ("mx_metal5_space_0.23", "Metal5", WIDE_LINE, 0.23, 2, 0.3, "mx", 1, 0.23, 1),
    ("mx_narrow_0.39", "Metal2", (0, 0, 10, 0.39), 0.23, 2, 0.3, "mx", 0, None, 0),
    ("mx10_space_0.59", "Metal3", (0, 0, 30, 12), 0.59, 12, 0.3, "mx10", 1, 0.59, 1),
    ("mx10_space_0.61", "Metal3", (0, 0, 30, 12), 0.61, 12, 0.3, "mx10", 1, 0.61, 0),
    ("mx10_metal4_space_0.59", "Metal4", (0, 0, 30, 12), 0.59, 12, 0.3, "mx10", 1, 0.59, 1),
    ("mx10_run_9", "Metal3", (0, 0, 30, 12), 0.59, 9, 0.3, "mx10", 1, 2.5, 0),
    ("tm2_space_4.9", "TopMetal2", (0, 0, 60, 6), 4.9, 55, 2, "tm2", 1, 4.9, 1),
    ("tm2_space_5.1", "TopMetal2", (0, 0, 60, 6), 5.1, 55, 2, "tm2", 1, 5.1, 0),
    ("tm2_run_45", "TopMetal2", (0, 0, 60, 6), 4.9, 45, 2, "tm2", 1, 20.0, 0),
]


def check_wide_metal():
    print("M1.e, M1.f, Mn.e, Mn.f and TM2.bR: space beside wide lines", flush=True)

    # A run too short for the class leaves nothing in the window, so the
    # window itself is the space figure
    for name, layer, line, space, run, width, rule, lines, figure, places in NEIGHBOUR_CASES:
        expect_figures(name, neighbour(layer, line, space, run, width),
                       {f"{rule}_wide_lines": lines, f"{rule}_space_um": figure,
                        "wide_space_violations": places})

    expect_figures("m1_two_sides",
                   neighbour("Metal1", WIDE_LINE, 0.21, 2, 0.3)
                   + [("Metal1", (5, -0.51, 7, -0.21))],
                   {"m1_wide_lines": 1, "m1_space_um": 0.21, "wide_space_violations": 2})

    # Metal1 shapes do not count as neighbours of a Metal2 line
    expect_figures("mx_other_layer",
                   [("Metal2", WIDE_LINE), ("Metal1", (0, 1.1, 2, 1.4))],
                   {"mx_wide_lines": 1, "mx_space_um": 1.0, "wide_space_violations": 0})

    upper = ("Metal2", (0, 1.25, 2, 1.55))
    lower = ("Metal2", (4, -0.53, 6, -0.23))
    expect_figures("mx_worst_last", [("Metal2", WIDE_LINE), upper, lower],
                   {"mx_space_um": 0.23, "wide_space_violations": 1})
    expect_figures("mx_worst_first", [lower, upper, ("Metal2", WIDE_LINE)],
                   {"mx_space_um": 0.23, "wide_space_violations": 1})

    expect_figures("tm2_inductor",
                   neighbour("TopMetal2", (0, 0, 60, 6), 4.9, 55, 2)
                   + [("IND", (-1, -1, 61, 7))],
                   {"tm2_wide_lines": 0, "tm2_space_um": None, "wide_space_violations": 0})


def check_inputs():
    print("Inputs", flush=True)
    good = write_case("good", TIE + [("Activ", (2, 0, 6, 1))])
    expect_figures("named_top", TIE + [("Activ", (2, 0, 6, 1))], {"lub_max_um": 5.0},
                   arguments=["ota_core"], extra_tops=["spare"])

    expect_error("usage", [], r"usage: layout_rules\.py \[--netlist FILE\.spice\] FILE\.gds \[TOPCELL\]")

    # The netlist under sign-off must define the measured cell
    netlist = os.path.join(CASES, "ota_core.spice")
    with open(netlist, "w") as handle:
        handle.write("* extracted\n.subckt ota_core A B\n.ends\n")
    expect_figures("netlist_match", TIE + [("Activ", (2, 0, 6, 1))], {"lub_max_um": 5.0},
                   arguments=["--netlist", netlist])
    other = os.path.join(CASES, "other.spice")
    with open(other, "w") as handle:
        handle.write("* extracted\n.subckt nokit_core A B\n.ends\n")
    expect_error("netlist_other_cell", ["--netlist", other, good],
                 r"layout_rules: netlist .*/other\.spice defines no subcircuit ota_core")
    # A cell of the same prefix is another cell
    for name in ("ota_net", "ota_core_replica"):
        near = os.path.join(CASES, name + ".spice")
        with open(near, "w") as handle:
            handle.write(f"* extracted\n.subckt {name} A B\n.ends\n")
        expect_error(f"netlist_cell_{name}", ["--netlist", near, good],
                     rf"layout_rules: netlist .*/{name}\.spice defines no subcircuit ota_core")
    expect_error("netlist_missing", ["--netlist", os.path.join(CASES, "none.spice"), good],
                 r"layout_rules: cannot read netlist .*/none\.spice: .+")
    missing = os.path.join(CASES, "no_such_layout.gds")
    expect_error("missing_file", [missing],
                 r"layout_rules: no such file: .*/no_such_layout\.gds")

    garbled = os.path.join(CASES, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("This is not a layout.\nMetal1 8 0\n")
    expect_error("garbled_file", [garbled],
                 r"layout_rules: .*/garbled\.gds: not a GDS file \(no GDS header record\)")

    with open(good, "rb") as handle:
        content = handle.read()
    truncated = os.path.join(CASES, "truncated.gds")
    with open(truncated, "wb") as handle:
        handle.write(content[:len(content) // 2])
    expect_error("truncated_file", [truncated],
                 r"layout_rules: .*/truncated\.gds: unreadable GDS: .+")

    zero_bytes = os.path.join(CASES, "zero_bytes.gds")
    open(zero_bytes, "wb").close()
    expect_error("zero_bytes", [zero_bytes],
                 r"layout_rules: .*/zero_bytes\.gds: empty file, not a GDS layout")

    empty = write_case("empty", [])
    expect_error("empty_layout", [empty],
                 r"layout_rules: .*/empty\.gds: empty layout, cell ota_core has no shapes")

    no_cells = os.path.join(CASES, "no_cells.gds")
    db.Layout().write(no_cells)
    expect_error("no_cells", [no_cells],
                 r"layout_rules: .*/no_cells\.gds: empty layout, no cells")

    foreign = write_case("foreign_layers", [("unused", (0, 0, 5, 5))])
    expect_error("foreign_layers", [foreign],
                 r"layout_rules: .*/foreign_layers\.gds: cell ota_core has no shapes "
                 r"on Activ, pSD, NWell or Metal1 to TopMetal2 \(check the GDS layer numbers\)")

    expect_error("top_not_found", [good, "nokit_core"],
                 r"layout_rules: .*/good\.gds: no cell named nokit_core")
    several = write_case("several_tops", TIE, extra_tops=["spare"])
    expect_error("several_tops", [several],
                 r"layout_rules: .*/several_tops\.gds: 2 top cells \(ota_core spare\), "
                 r"name one")


# Take another copy of the tool from the command line, as for mutation runs
if len(sys.argv) > 2:
    print("usage: layout_rules_test.py [TOOL]", file=sys.stderr)
    sys.exit(2)
TOOL = os.path.join(ROOT, "tools", "layout_rules.py")
if len(sys.argv) == 2:
    TOOL = os.path.abspath(sys.argv[1])
if not os.path.isfile(TOOL):
    print(f"layout_rules_test: no such tool: {TOOL}", file=sys.stderr)
    sys.exit(2)
print(f"tool {TOOL}", flush=True)
os.makedirs(CASES, exist_ok=True)

check_latchup()
check_wide_metal()
check_inputs()

# Sum up; a listed miss that now passes fails too, so that it leaves the list
unlisted = [name for name in failed if name not in LISTED]
misses = [name for name in failed if name in LISTED]
stale = sorted(name for name in LISTED & ran if name not in failed)
if misses:
    print(f"listed misses ({len(misses)}): {' '.join(misses)}")
if stale:
    print(f"listed in known_misses.txt but passing: {' '.join(stale)}")
count = len(unlisted) + len(stale)
print(f"{passed} passed, {count} failed")
sys.exit(1 if count else 0)
