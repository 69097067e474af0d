# ----------------------------------------------------------------------
# well_ties.py   VBN ties and tie distance in each isolated p-well
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
PSD    = (14, 0)
VIA1   = (19, 0)
METAL2 = (10, 0)
VIA2   = (29, 0)
METAL3 = (30, 0)
NWELL  = (31, 0)
NBULAY = (32, 0)
VIA3   = (49, 0)
METAL4 = (50, 0)

# VBN trace, pin to contact
STACK = [METAL4, VIA3, METAL3, VIA2, METAL2, VIA1, METAL1, CONT]

# pin text layers and the metal each labels
PIN_LAYERS = {
    (8, 0):  METAL1, (8, 2):  METAL1, (8, 25):  METAL1,
    (10, 0): METAL2, (10, 2): METAL2, (10, 25): METAL2,
    (30, 0): METAL3, (30, 2): METAL3, (30, 25): METAL3,
    (50, 0): METAL4, (50, 2): METAL4, (50, 25): METAL4,
}

PIN_NAME   = "VBN"
LIMIT      = 20.0    # um, LU.b
STEP       = 0.5     # um, growth step of the kit's LU.b
GDS_HEADER = b"\x00\x06\x00\x02"

# The kit's DRC octagon_limit is Region.sized mode 1.
OCTAGON = 1


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as handle:
        header = handle.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: not a readable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region_of(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


# ----------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------

# An isolated p-well is a hole of the merged NWell over nBuLay. The
# strips of nBuLay below the bottom row and above the top row lie
# outside NWell but in no hole of it, so they drop out here.
def wells_of(regions):
    nwell = regions[NWELL]
    holes = nwell.holes() - nwell
    wells = (holes & regions[NBULAY]).merged()
    return sorted(wells.each(), key=lambda polygon: (polygon.bbox().bottom,
                                                     polygon.bbox().left))


# ----------------------------------------------------------------------
# VBN net
# ----------------------------------------------------------------------

# Only the top cell's own texts count; the kit's and the project's cells
# carry VBN labels of their own, which would join a floating track.
def pins_of(layout, top):
    pins = []
    for layer, metal in PIN_LAYERS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == PIN_NAME:
                pins.append((layer, metal, db.Point(shape.text.x, shape.text.y)))
    return pins


def seeds_of(pins, regions, dbu):
    seeds = {layer: db.Region() for layer in STACK}
    faults = []
    if not pins:
        faults.append(f"no {PIN_NAME} text in the top cell")
    for layer, metal, point in pins:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        hits = [polygon for polygon in regions[metal].interacting(probe).each()
                if polygon.inside(point)]
        if not hits:
            faults.append(f"{PIN_NAME} text at {um(point.x, dbu)} {um(point.y, dbu)} "
                          f"on {layer[0]}/{layer[1]} lies on no {metal[0]}/{metal[1]}")
        for polygon in hits:
            seeds[metal].insert(polygon)
    return seeds, faults


# Layers join only where they overlap with area; shapes that merely
# touch at an edge or a corner are not joined. The fill grows by whole
# polygons of each merged layer, so it ends within one pass per polygon.
def vbn_net(seeds, regions):
    net = {layer: db.Region() for layer in STACK}
    limit = sum(regions[layer].count() for layer in STACK) + 1
    for _ in range(limit):
        grown = False
        for position, layer in enumerate(STACK):
            reach = seeds[layer].dup()
            if position > 0:
                reach += net[STACK[position - 1]]
            if position + 1 < len(STACK):
                reach += net[STACK[position + 1]]
            joined = regions[layer].overlapping(reach)
            if joined.count() != net[layer].count():
                net[layer] = joined
                grown = True
        if not grown:
            return net
    raise CheckError("VBN trace did not settle")


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

# Grow the ties as the kit's LU.b does, 0.5 um at a time with octagon
# corners. The kit then drops any N+ shape that reaches the grown ties
# at all; here every portion outside them fails, as LU.b is worded.
def grown_ties(ties, dbu):
    step = int(round(STEP / dbu))
    grown = ties.dup()
    for _ in range(int(round(LIMIT / STEP))):
        grown = grown.sized(step, OCTAGON)
    return grown


def judge(wells, regions, net, dbu):
    area = db.Region()
    for well in wells:
        area.insert(well)
    ptap = (regions[ACTIV] & regions[PSD] & area).merged()
    nplus = (regions[ACTIV] - regions[PSD]) & area
    ties = ptap.overlapping(net[CONT])

    faults = []
    for well in wells:
        inside = db.Region(well)
        name = f"well at {um(well.bbox().left, dbu)} {um(well.bbox().bottom, dbu)}"
        own = ties & inside
        if own.is_empty():
            faults.append(f"{name}: no ptap1 joined to {PIN_NAME}")
            continue
        far = ((nplus & inside) - grown_ties(own, dbu)).merged()
        for portion in sorted(far.each(), key=lambda polygon: (polygon.bbox().left,
                                                               polygon.bbox().bottom)):
            corner = portion.bbox()
            faults.append(f"{name}: N+ active at {um(corner.left, dbu)} "
                          f"{um(corner.bottom, dbu)} more than {LIMIT:.2f} um from a tie")
    return ties.count(), faults


def check(path):
    layout, top = read_layout(path)
    dbu = layout.dbu
    layers = set(STACK) | {ACTIV, PSD, NWELL, NBULAY}
    regions = {layer: region_of(layout, top, layer) for layer in layers}

    wells = wells_of(regions)
    if not wells:
        raise CheckError(f"{path}: no isolated p-well (no hole of NWell over nBuLay)")

    seeds, faults = seeds_of(pins_of(layout, top), regions, dbu)
    net = vbn_net(seeds, regions)
    ties, well_faults = judge(wells, regions, net, dbu)
    return len(wells), ties, faults + well_faults


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# Exit 1 is a judged fault; exit 2 means the GDS could not be judged.
def main(argv):
    if len(argv) != 1:
        print("well_ties: usage: well_ties.py GDS", file=sys.stderr)
        return 2
    try:
        wells, ties, faults = check(argv[0])
    except CheckError as error:
        print(f"well_ties: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"well_ties: {argv[0]}: check stopped ({type(error).__name__}: {error})",
              file=sys.stderr)
        return 2

    for fault in faults:
        print(f"well_ties: {fault}")
    print(f"well_ties: {wells} wells, {ties} ties, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
