# ============================================================
# check_taps.py  Every tap shape of a GDS cell holds a licon
# ============================================================
#
# Usage: python3 tests/check_taps.py GDS CELL
# Stands in for licon.16 on cells with kit varactors, where Magic's
# full rules split a varactor's tap at its gate (signoff/pending).
# Flattens CELL, merges tap (65/44) and asks each merged tap shape
# for at least one licon (66/44) inside it. Exit 0 when all are
# contacted, 1 when one is not or no tap exists, 2 on a bad input.

import sys

import klayout.db as db

TAP   = (65, 44)
LICON = (66, 44)


def check(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        print(f"check_taps: cannot read {path}: {err}")
        return 2
    cell = layout.cell(cell_name)
    if cell is None:
        print(f"check_taps: {path} has no cell {cell_name}")
        return 2

    tap   = db.Region(cell.begin_shapes_rec(layout.find_layer(*TAP))) \
        if layout.find_layer(*TAP) is not None else db.Region()
    licon = db.Region(cell.begin_shapes_rec(layout.find_layer(*LICON))) \
        if layout.find_layer(*LICON) is not None else db.Region()
    tap.merge()

    shapes = tap.count()
    bare = tap.not_interacting(licon.inside(tap))
    print(f"check_taps: {cell_name}: {shapes} tap shapes, {bare.count()} without licon")
    for poly in bare.each():
        box = poly.bbox().to_dtype(layout.dbu)
        print(f"check_taps: uncontacted tap at ({box.left:.3f}, {box.bottom:.3f})"
              f" to ({box.right:.3f}, {box.top:.3f})")
    if shapes == 0:
        print("check_taps: no tap shape found")
        return 1
    return 1 if bare.count() else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: check_taps.py GDS CELL")
        sys.exit(2)
    sys.exit(check(sys.argv[1], sys.argv[2]))
