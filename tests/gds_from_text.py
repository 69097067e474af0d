# ----------------------------------------------------------------------
# gds_from_text.py   Writes a test GDS from a rectangle list
# ----------------------------------------------------------------------

import sys

import klayout.db as db


def layer_of(word):
    return tuple(int(part) for part in word.split("/"))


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

            # text L/D X Y STRING
            if cell is not None and words[0] == "text" and len(words) == 5 \
                    and "/" in words[1]:
                layer, datatype = layer_of(words[1])
                text = db.DText(words[4], float(words[2]), float(words[3]))
                cell.shapes(layout.layer(layer, datatype)).insert(text)
                continue

            # place CELL X Y, of a cell named earlier in the file
            if cell is not None and words[0] == "place" and len(words) == 4:
                child = layout.cell(words[1])
                if child is None or child.cell_index() == cell.cell_index():
                    raise SystemExit(f"{source}:{number}: no earlier cell {words[1]}")
                offset = db.DTrans(float(words[2]), float(words[3]))
                cell.insert(db.DCellInstArray(child.cell_index(), offset))
                continue

            if cell is None or len(words) != 5 or "/" not in words[0]:
                raise SystemExit(f"{source}:{number}: unreadable line")
            layer, datatype = layer_of(words[0])
            box = db.DBox(*(float(word) for word in words[1:]))
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(target)


if __name__ == "__main__":
    convert(sys.argv[1], sys.argv[2])
