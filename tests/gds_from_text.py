# ----------------------------------------------------------------------
# gds_from_text.py   Writes a test GDS from a rectangle list
# ----------------------------------------------------------------------

import sys

import klayout.db as db


def convert(source, target):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    with open(source) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "cell" and len(words) == 2:
                cell = layout.create_cell(words[1])
                continue
            if cell is None or len(words) != 5 or "/" not in words[0]:
                raise SystemExit(f"{source}:{number}: unreadable line")
            layer, datatype = (int(part) for part in words[0].split("/"))
            box = db.DBox(*(float(word) for word in words[1:]))
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(target)


if __name__ == "__main__":
    convert(sys.argv[1], sys.argv[2])
