"""Latch-up distance (LU.b) and wide-line spacing of an SG13G2 layout, measured."""
import math
import os
import re
import sys

USAGE = "usage: $PYTHON_EXE layout/layout_rules.py LAYOUT.gds [TOPCELL]"

try:
    import klayout.db as db
except ImportError:
    print("layout_rules: FAIL, cannot check: no klayout module in this Python; run it with $PYTHON_EXE")
    sys.exit(2)

# the specification's limits
LATCHUP_LIMIT = 20.0

# TM2.bR is held inside the inductor marker too, where the kit's deck
# exempts it. The core has no drawn inductor.
WIDE_RULES = [
    # rule, layer, wider than, run above, space
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
    ("M2.f", "metal2", 10.0, 10.0, 0.6),
    ("M3.f", "metal3", 10.0, 10.0, 0.6),
    ("M4.f", "metal4", 10.0, 10.0, 0.6),
    ("M5.f", "metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]
LAYER_NAMES = {
    "activ": "Activ", "psd": "pSD", "cont": "Cont", "metal1": "Metal1", "metal2": "Metal2",
    "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5", "topmetal2": "TopMetal2",
}

# A layout needs these to be checked at all. The other layers may be absent.
REQUIRED = ["activ", "psd", "cont", "metal1"]

# The space to a wide line is searched out to twice its limit, so that a
# clean layout still reports its smallest space.
SEARCH_FACTOR = 2.0

# sides of the polygon that stands in for the disc in LU.b
DISC_SIDES = 256


class CannotCheck(Exception):
    pass


def kit_layers():
    """GDS numbers of the layers we use, from the kit's DRC deck and layer map."""
    if not os.environ.get("PDK_ROOT"):
        raise CannotCheck("PDK_ROOT is not set")
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
    deck = os.path.join(tech, "drc", "rule_decks", "layers_def.drc")
    layer_map = os.path.join(tech, "sg13g2.map")

    wanted = {
        "activ": "activ_drw", "psd": "psd_drw", "nsd_block": "nsd_block",
        "cont": "cont_drw", "nwell": "nwell_drw", "pwell_block": "pwell_block",
        "digisub": "digisub_drw", "metal1": "metal1_drw", "metal2": "metal2_drw",
        "metal3": "metal3_drw", "metal4": "metal4_drw", "metal5": "metal5_drw",
        "topmetal2": "topmetal2_drw",
    }
    try:
        with open(deck) as handle:
            text = handle.read()
        with open(layer_map) as handle:
            map_lines = handle.read().splitlines()
    except OSError as error:
        raise CannotCheck(f"cannot read the kit's layer definitions: {error}")

    layers = {}
    for key, name in wanted.items():
        found = re.search(rf"^{name}\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)
        if not found:
            raise CannotCheck(f"{deck} does not define {name}")
        layers[key] = (int(found.group(1)), int(found.group(2)))

    # metals must agree with the stream map's net rows
    for key in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"):
        rows = [line.split() for line in map_lines if line.split()[:1] == [LAYER_NAMES[key]]]
        numbers = {(int(row[-2]), int(row[-1])) for row in rows if row[1].startswith("NET")}
        if numbers != {layers[key]}:
            raise CannotCheck(f"{LAYER_NAMES[key]} is {layers[key]} in the deck but {numbers} in the map")
    return layers


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotCheck(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise CannotCheck(f"{path} holds no cell")

    if top_name:
        if not layout.has_cell(top_name):
            raise CannotCheck(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops)
            raise CannotCheck(f"{path} has {len(tops)} top cells ({names}); name one")
        top = tops[0]
    if top.bbox().empty():
        raise CannotCheck(f"cell {top.name} in {path} is empty")
    return layout, top


def read_regions(layout, top, layers):
    regions = {}
    for key, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[key] = db.Region()
        else:
            regions[key] = db.Region(top.begin_shapes_rec(index))
        regions[key].merge()
    for key in REQUIRED:
        if regions[key].is_empty():
            number, datatype = layers[key]
            raise CannotCheck(f"cell {top.name} has no shapes on {LAYER_NAMES[key]} ({number}/{datatype})")
    return regions


def to_dbu(value, dbu):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise CannotCheck(f"{value} um is not a whole number of database units ({dbu} um)")
    return int(round(count))


# LU.b

def latchup_layers(regions, top, dbu):
    """N+ outside an N-well, and contacted substrate ties.

    As in the kit's deck, the p-well is the cell's extent less PWell:block,
    NWell and the rim of DigiSub. N+ is Activ less pSD and nSD:block, taken
    inside that p-well (nact_fet), and a tie is Activ inside pSD, taken inside
    the p-well (ptap). We further keep only tie polygons that hold a Cont.
    """
    extent = db.Region(top.bbox())
    digisub = regions["digisub"]
    digisub_rim = digisub - digisub.sized(-to_dbu(0.001, dbu))
    pwell = extent - regions["pwell_block"] - regions["nwell"] - digisub_rim

    activ = regions["activ"]
    nplus = (activ - (regions["psd"] + regions["nsd_block"])) & pwell
    ties = ((activ & regions["psd"]) & pwell).interacting(regions["cont"])
    return nplus.merged(), Ties(ties.merged())


def counterclockwise(points):
    """Points of a convex polygon, anticlockwise from its lowest point."""
    twice_area = sum(p[0] * q[1] - q[0] * p[1] for p, q in zip(points, points[1:] + points[:1]))
    if twice_area < 0:
        points = points[::-1]
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def disc(radius):
    step = 2.0 * math.pi / DISC_SIDES
    points = [(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(DISC_SIDES)]
    return counterclockwise(points)


def convex_sum(first, second):
    """Minkowski sum of two convex polygons, merging their edges by angle."""
    first = first + first[:2]
    second = second + second[:2]
    last_first, last_second = len(first) - 2, len(second) - 2
    points = []
    i = j = 0
    while i < last_first or j < last_second:
        points.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        a = (first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1])
        b = (second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1])
        cross = a[0] * b[1] - a[1] * b[0]
        if cross >= 0 and i < last_first:
            i += 1
        if cross <= 0 and j < last_second:
            j += 1
    return db.Polygon(points)


class Ties:
    """Contacted ties as convex pieces, grown by a radius on request.

    KLayout's own Minkowski sum took milliseconds a tie, so the sum of each
    convex piece with the disc is built here directly.
    """

    def __init__(self, region):
        self.region = region
        self.pieces = [(piece.bbox(), counterclockwise([(p.x, p.y) for p in piece.each_point_hull()]))
                       for piece in region.decompose_convex_to_region().each()]

    def grown(self, radius, near):
        shape = disc(radius)
        reach = near.enlarged(radius, radius)
        result = db.Region()
        for box, points in self.pieces:
            if box.overlaps(reach) or box.touches(reach):
                result.insert(convex_sum(points, shape))
        return result.merged()


def uncovered(area, ties, radius):
    return area - ties.grown(radius, area.bbox())


def farthest(area, ties, inside=0, outside=None):
    """Largest distance of any point of area to the ties, by bisection, in dbu.

    It is the smallest radius, to 1 dbu, at which the ties grown by a
    256-gon cover the area. The 256-gon's vertices lie on the circle, rounded
    to the grid, so it falls short of the disc by at most d (1 - cos(pi/256)),
    1.5 nm at 20 um. The figure is thus at most 1 nm under the Euclidean
    distance and at most 3.5 nm over it near 20 um. The answer must lie above
    inside and at or below outside.
    """
    if outside is None:
        box = area.bbox() + ties.region.bbox()
        outside = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while outside - inside > 1:
        middle = (inside + outside) // 2
        if uncovered(area, ties, middle).is_empty():
            outside = middle
        else:
            inside = middle

    # the part still bare one step short of the answer marks the far point
    bare = uncovered(area, ties, inside) if inside > 0 else area
    largest = max(bare.each(), key=lambda polygon: polygon.area())
    return outside, largest.bbox().center()


def check_latchup(regions, top, dbu):
    nplus, ties = latchup_layers(regions, top, dbu)
    limit = to_dbu(LATCHUP_LIMIT, dbu)
    violations = []

    if nplus.is_empty():
        return violations, "none, no N+ outside an N-well"

    if ties.region.is_empty():
        for polygon in nplus.each():
            centre = polygon.bbox().center()
            violations.append(("LU.b", "Activ", centre.x * dbu, centre.y * dbu,
                               "no contacted substrate tie in the cell"))
        return violations, "none, no contacted substrate tie"

    worst, _ = farthest(nplus, ties)

    # each N+ area left bare at the limit gets a distance of its own
    bare = uncovered(nplus, ties, limit)
    for polygon in nplus.interacting(bare).each():
        distance, where = farthest(db.Region(polygon), ties, limit, worst)
        violations.append(("LU.b", "Activ", where.x * dbu, where.y * dbu,
                           f"{distance * dbu:.3f} um to the nearest tie (at most {LATCHUP_LIMIT:.3f})"))
    return violations, f"{worst * dbu:.3f} um (at most {LATCHUP_LIMIT:.3f})"


# wide-line spacing

def overlap(piece, other):
    """Length of piece projected onto the line of other, within other."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length

    low, high = sorted((along(piece.p1), along(piece.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def parallel_run(pair, wide):
    """Longest run over which an edge of the pair lies on the wide line."""
    run = 0.0
    for edge, opposite in ((pair.first, pair.second), (pair.second, pair.first)):
        for piece in (db.Edges([edge]) & wide).each():
            run = max(run, overlap(piece, opposite))
    return run


def check_wide(regions, dbu):
    violations = []
    worst = {}
    for rule, key, width, run_limit, space in WIDE_RULES:
        metal = regions[key]
        label = LAYER_NAMES[key]
        search = SEARCH_FACTOR * space
        if metal.is_empty():
            worst[rule] = f"none, no {label} shapes"
            continue

        # Opening by half the width drops every part that is exactly as wide
        # as the threshold or narrower, as the kit's deck does.
        half = to_dbu(width / 2.0, dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            worst[rule] = f"none, no {label} wider than {width} um"
            continue

        # A single-layer space check sees notches inside one polygon too,
        # which a separation check against the wide part misses.
        pairs = metal.space_check(to_dbu(search, dbu), False, db.Metrics.Projection, None, None, None)
        smallest = None
        run_dbu = to_dbu(run_limit, dbu)
        space_dbu = to_dbu(space, dbu)
        for pair in pairs.each():
            run = parallel_run(pair, wide)
            if run <= run_dbu:
                continue
            distance = pair.distance()
            if smallest is None or distance < smallest:
                smallest = distance
            if distance < space_dbu:
                centre = pair.bbox().center()
                violations.append((rule, label, centre.x * dbu, centre.y * dbu,
                                   f"space {distance * dbu:.3f} um over {run * dbu:.3f} um (at least {space:.3f})"))
        if smallest is None:
            worst[rule] = f"none, no space below {search:.3f} um beside {label} wider than {width} um"
        else:
            worst[rule] = f"{smallest * dbu:.3f} um (at least {space:.3f})"
    return violations, worst


def main(arguments):
    if len(arguments) not in (1, 2):
        print(USAGE, file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    try:
        layers = kit_layers()
        layout, top = load(path, top_name)
        dbu = layout.dbu
        regions = read_regions(layout, top, layers)
        latchup_violations, latchup_worst = check_latchup(regions, top, dbu)
        wide_violations, wide_worst = check_wide(regions, dbu)
    except CannotCheck as error:
        print(f"layout_rules: FAIL, cannot check: {error}")
        return 2

    print(f"layout_rules: {path}, cell {top.name}")
    violations = latchup_violations + wide_violations
    for rule, layer, x, y, what in violations:
        print(f"violation {rule} {layer} at {x:.3f} {y:.3f} um: {what}")

    print(f"worst LU.b {latchup_worst}")
    for rule, *_ in WIDE_RULES:
        print(f"worst {rule} {wide_worst[rule]}")

    if violations:
        plural = "" if len(violations) == 1 else "s"
        print(f"layout_rules: FAIL, {len(violations)} violation{plural}")
        return 1
    print("layout_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
