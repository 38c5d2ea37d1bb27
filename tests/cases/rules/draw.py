"""Draws the layout rule test cases of cases.txt into GDS files."""
import os
import sys

import klayout.db as db

# SG13G2 stream numbers
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# placed far from every case, so it never sets a case's figures
BASE = [
    ("Activ", -300.0, -300.0, -299.0, -299.0),
    ("Activ", -299.0, -300.0, -298.0, -299.0),
    ("pSD", -299.0, -300.0, -298.0, -299.0),
    ("Cont", -298.58, -299.58, -298.42, -299.42),
    ("Metal1", -299.0, -300.0, -298.0, -299.0),
]


def read_cases(path):
    cases = {}
    current = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "case" and len(words) == 2:
                current = cases.setdefault(words[1], [])
            elif current is None:
                sys.exit(f"{path}:{number}: a line before the first case")
            else:
                current.append((number, words))
    return cases


def shapes_of(words, where):
    kind, *values = words
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        sys.exit(f"{where}: not a number in {' '.join(words)}")
    if kind == "base" and not numbers:
        return BASE
    if len(numbers) != 4:
        sys.exit(f"{where}: {kind} needs four coordinates")
    x1, y1, x2, y2 = numbers
    if kind == "nplus":
        return [("Activ", x1, y1, x2, y2)]
    if kind == "tie":
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2),
                ("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)]
    if kind in LAYERS:
        return [(kind, x1, y1, x2, y2)]
    sys.exit(f"{where}: unknown shape {kind}")


def draw(name, lines, folder, source):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    garble = False
    for number, words in lines:
        where = f"{source}:{number}"
        if words[0] == "cell" and len(words) == 2:
            cell = layout.create_cell(words[1])
            continue
        if words == ["garble"]:
            garble = True
            continue
        if cell is None:
            cell = layout.create_cell("top")
        for layer, x1, y1, x2, y2 in shapes_of(words, where):
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)

    # A cut stream with text after it, as a broken copy would look.
    if garble:
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[: len(data) // 2] + b"\x00\x07not a stream record\n" * 4)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: draw.py CASES.txt FOLDER")
    source, folder = sys.argv[1:]
    os.makedirs(folder, exist_ok=True)
    for name, lines in read_cases(source).items():
        draw(name, lines, folder, source)


if __name__ == "__main__":
    main()
