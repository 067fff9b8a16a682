# ============================================================
# bank_layout.py  Units, dummies and control labels of a bank
# ============================================================
#
# Usage: python3 tests/bank_layout.py GDS CELL UNIT DUMMY
# Reads the instances of UNIT and DUMMY placed in CELL and the
# text labels on met2 named xuR_C_ctrl. Frame positions (i, j) are
# the ranks of the instances' lower-left corners along x and y.
# Prints one line each:
#   units N          placed UNIT instances
#   dummies N        placed DUMMY instances
#   frame I J        frame columns and rows
#   labels N M       control labels, of which M distinct
#   misplaced N      labels not inside the UNIT at (C + 1, R + 1)
#   corners D        of the four frame corners, how many are DUMMY
#   last KIND        the cell at (16, 16), the last matrix place
# Exit 0 after printing, 2 on an input it cannot read.

import re
import sys

import klayout.db as db

MET2_LABEL = [(69, 5), (69, 16), (69, 20)]
NAME = re.compile(r"^xu(\d+)_(\d+)_ctrl$")


def main(argv):
    if len(argv) != 5:
        print("bank_layout: usage: bank_layout.py GDS CELL UNIT DUMMY")
        return 2
    path, cell_name, unit, dummy = argv[1:]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        print(f"bank_layout: cannot read {path}: {err}")
        return 2
    cell = layout.cell(cell_name)
    if cell is None:
        print(f"bank_layout: {path} has no cell {cell_name}")
        return 2

    # Placed units and dummies with their boxes
    placed = []
    for inst in cell.each_inst():
        name = inst.cell.name
        if name in (unit, dummy):
            placed.append((name, inst.bbox()))
    if not placed:
        print(f"bank_layout: {cell_name} places no {unit} or {dummy}")
        return 2
    xs = sorted({b.left for _, b in placed})
    ys = sorted({b.bottom for _, b in placed})
    at = {(xs.index(b.left), ys.index(b.bottom)): (name, b) for name, b in placed}

    # Control labels on met2
    labels = []
    for layer, purpose in MET2_LABEL:
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and NAME.match(shape.text.string):
                labels.append((shape.text.string, shape.text.position()))

    misplaced = 0
    for text, point in labels:
        r, c = (int(v) for v in NAME.match(text).groups())
        hit = at.get((c + 1, r + 1))
        if hit is None or hit[0] != unit or not hit[1].contains(point):
            misplaced += 1

    ni, nj = len(xs), len(ys)
    corners = [at.get(p, ("none",))[0] for p in ((0, 0), (ni - 1, 0), (0, nj - 1), (ni - 1, nj - 1))]
    print(f"units {sum(1 for n, _ in placed if n == unit)}")
    print(f"dummies {sum(1 for n, _ in placed if n == dummy)}")
    print(f"frame {ni} {nj}")
    print(f"labels {len(labels)} {len({t for t, _ in labels})}")
    print(f"misplaced {misplaced}")
    print(f"corners {corners.count(dummy)}")
    print(f"last {'unit' if at.get((16, 16), ('none',))[0] == unit else 'dummy' if at.get((16, 16), ('none',))[0] == dummy else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
