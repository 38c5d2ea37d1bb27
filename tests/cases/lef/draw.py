"""Draws the GDS of each LEF pin access test case of cases.txt."""
import os
import sys

import klayout.db as db


def main():
    cases_path, out = sys.argv[1:3]
    os.makedirs(out, exist_ok=True)
    with open(cases_path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            name, values = words[0], words[1:]
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(name)
            if values != ["none"]:
                try:
                    x1, y1, x2, y2 = (float(value) for value in values)
                except ValueError:
                    sys.exit(f"{cases_path}:{number}: give four numbers or none")
                cell.shapes(layout.layer(189, 4)).insert(db.DBox(x1, y1, x2, y2))
            # one wire on Metal5 (67/0), so that the cell is not empty
            cell.shapes(layout.layer(67, 0)).insert(db.DBox(0.0, 4.0, 2.0, 6.0))
            layout.write(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    main()
