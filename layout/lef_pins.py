"""Pin access of a block's LEF abstract against its GDS outline."""
import sys

USAGE = "usage: $PYTHON_EXE layout/lef_pins.py BLOCK.lef BLOCK.gds"

# prBoundary, as the kit's layer map calls it for a cell's outline
BOUNDARY = (189, 4)

# LEF and GDS agree to 1 nm
TOLERANCE = 0.001


class CannotCheck(Exception):
    pass


def tokens(text):
    """LEF words with their line numbers, comments dropped."""
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        for word in line.replace(";", " ; ").split():
            yield number, word


def number(word, line):
    try:
        return float(word)
    except ValueError:
        raise CannotCheck(f"line {line}: not a number: {word}")


def read_lef(path):
    """The macro's origin, size, pins (use, direction, rectangles by layer)
    and obstructions (rectangles by layer)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CannotCheck(f"cannot read {path}: {error}")

    macro = {"name": None, "origin": None, "size": None, "pins": {}, "obs": []}
    words = list(tokens(text))
    position = 0

    def statement():
        """The words up to the next semicolon, and the line they start on."""
        nonlocal position
        start = words[position][0]
        found = []
        while position < len(words) and words[position][1] != ";":
            found.append(words[position][1])
            position += 1
        if position == len(words):
            raise CannotCheck(f"line {start}: no semicolon after {' '.join(found)}")
        position += 1
        return start, found

    def take():
        nonlocal position
        if position == len(words):
            raise CannotCheck(f"{path}: ends inside a statement")
        position += 1
        return words[position - 1]

    def shapes(target):
        """LAYER and RECT statements up to a bare END."""
        layer = None
        while True:
            line, word = words[position] if position < len(words) else (None, None)
            if word == "END":
                take()
                return
            line, found = statement()
            if found[0] == "LAYER" and len(found) == 2:
                layer = found[1]
            elif found[0] == "RECT" and len(found) == 5 and layer:
                values = [number(value, line) for value in found[1:]]
                target.append((layer, (min(values[0], values[2]), min(values[1], values[3]),
                                       max(values[0], values[2]), max(values[1], values[3]))))
            else:
                raise CannotCheck(f"line {line}: cannot read {' '.join(found)}")

    header = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"}
    ignored = {"CLASS", "FOREIGN", "SYMMETRY", "SITE"}
    ended = False
    while position < len(words):
        line, word = words[position]
        if word == "MACRO":
            take()
            if macro["name"] is not None:
                raise CannotCheck(f"line {line}: a second MACRO")
            macro["name"] = take()[1]
            while True:
                line, word = words[position] if position < len(words) else (line, None)
                if word is None:
                    raise CannotCheck(f"{path}: MACRO {macro['name']} has no END")
                if word == "END":
                    take()
                    if take()[1] != macro["name"]:
                        raise CannotCheck(f"line {line}: END of another name in MACRO {macro['name']}")
                    break
                if word == "PIN":
                    take()
                    name = take()[1]
                    pin = macro["pins"].setdefault(name, {"use": None, "direction": None, "rects": []})
                    while True:
                        line, word = words[position] if position < len(words) else (line, None)
                        if word == "END":
                            take()
                            if take()[1] != name:
                                raise CannotCheck(f"line {line}: END of another name in PIN {name}")
                            break
                        if word == "PORT":
                            take()
                            shapes(pin["rects"])
                            continue
                        line, found = statement()
                        if found[0] in ("USE", "DIRECTION") and len(found) == 2:
                            pin[found[0].lower()] = found[1]
                        elif found[0] in ("SHAPE",) or found[0].startswith("ANTENNA"):
                            continue
                        else:
                            raise CannotCheck(f"line {line}: cannot read {' '.join(found)}")
                    continue
                if word == "OBS":
                    take()
                    shapes(macro["obs"])
                    continue
                line, found = statement()
                if found[0] == "ORIGIN" and len(found) == 3:
                    macro["origin"] = (number(found[1], line), number(found[2], line))
                elif found[0] == "SIZE" and len(found) == 4 and found[2] == "BY":
                    macro["size"] = (number(found[1], line), number(found[3], line))
                elif found[0] not in ignored:
                    raise CannotCheck(f"line {line}: cannot read {' '.join(found)}")
        elif word == "END":
            take()
            if take()[1] != "LIBRARY":
                raise CannotCheck(f"line {line}: END outside a MACRO")
            ended = True
        else:
            line, found = statement()
            if found[0] not in header:
                raise CannotCheck(f"line {line}: cannot read {' '.join(found)}")
    if macro["name"] is None or not ended:
        raise CannotCheck(f"{path}: no MACRO and END LIBRARY")
    if macro["origin"] is None or macro["size"] is None:
        raise CannotCheck(f"{path}: the macro has no ORIGIN or no SIZE")
    if not macro["pins"]:
        raise CannotCheck(f"{path}: the macro has no PIN")
    return macro


def read_boundary(path, name):
    """The prBoundary box of the GDS's cell of the macro's name, in um."""
    try:
        import klayout.db as db
    except ImportError:
        raise CannotCheck("no klayout module in this Python; run it with $PYTHON_EXE")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotCheck(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise CannotCheck(f"{path} has no cell {name}")
    index = layout.find_layer(*BOUNDARY)
    shapes = [] if index is None else [shape for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]
    if len(shapes) != 1:
        raise CannotCheck(f"{path}: cell {name} has {len(shapes)} prBoundary shapes, not one")
    box = shapes[0].dbbox()
    if not shapes[0].is_box() and not shapes[0].polygon.is_box():
        raise CannotCheck(f"{path}: the prBoundary of {name} is not a rectangle")
    return (box.left, box.bottom, box.right, box.top)


def overlaps(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > TOLERANCE and min(a[3], b[3]) - max(a[1], b[1]) > TOLERANCE


def reaches(rect, outline):
    """A pin rectangle inside the outline with one side on its edge."""
    x1, y1, x2, y2 = outline
    inside = rect[0] >= x1 - TOLERANCE and rect[1] >= y1 - TOLERANCE and rect[2] <= x2 + TOLERANCE and rect[3] <= y2 + TOLERANCE
    on_edge = (abs(rect[0] - x1) <= TOLERANCE or abs(rect[1] - y1) <= TOLERANCE
               or abs(rect[2] - x2) <= TOLERANCE or abs(rect[3] - y2) <= TOLERANCE)
    return inside and on_edge


def check(lef_path, gds_path):
    macro = read_lef(lef_path)
    boundary = read_boundary(gds_path, macro["name"])
    problems = []

    (origin_x, origin_y), (width, height) = macro["origin"], macro["size"]
    outline = (0.0 - origin_x, 0.0 - origin_y, width - origin_x, height - origin_y)
    if any(abs(a - b) > TOLERANCE for a, b in zip(outline, boundary)):
        problems.append("size: LEF outline {:.3f} {:.3f} {:.3f} {:.3f} is not the GDS prBoundary {:.3f} {:.3f} {:.3f} {:.3f}"
                        .format(*outline, *boundary))

    for name, pin in macro["pins"].items():
        if pin["use"] is None or pin["direction"] is None:
            problems.append(f"kind: PIN {name} has no USE or no DIRECTION")
        if not pin["rects"]:
            problems.append(f"reach: PIN {name} has no shape")
        elif not any(reaches(rect, boundary) for layer, rect in pin["rects"]):
            problems.append(f"reach: PIN {name} does not reach the outline")
        for layer, rect in pin["rects"]:
            for obs_layer, obs in macro["obs"]:
                if obs_layer == layer and overlaps(rect, obs):
                    problems.append("covered: PIN {} on {} at {:.3f} {:.3f} {:.3f} {:.3f} lies under an OBS on its layer"
                                    .format(name, layer, *rect))
                    break
    return macro, problems


def main():
    if len(sys.argv) != 3:
        print(USAGE)
        return 2
    try:
        macro, problems = check(*sys.argv[1:3])
    except CannotCheck as error:
        print(f"lef_pins: FAIL, cannot check: {error}")
        return 2
    for problem in problems:
        print(f"violation {problem}")
    print(f"{macro['name']}: {len(macro['pins'])} pins, {len(problems)} problems")
    print(f"lef_pins: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
