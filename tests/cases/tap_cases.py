# ============================================================
# tap_cases.py  Writes the small GDS cases of check_taps.test
# ============================================================
#
# Usage: python3 tests/cases/tap_cases.py OUTDIR
# Cells, all 1 x 1 um taps (65/44) with 0.17 um licons (66/44):
#   contacted   licon in the middle of the tap
#   bare        no licon
#   outside     licon just past the tap's right edge, touching it
#   two_taps    two taps, only the first contacted

import os
import sys

import klayout.db as db


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def main(outdir):
    layout = db.Layout()
    layout.dbu = 0.001
    tap = layout.layer(65, 44)
    licon = layout.layer(66, 44)

    c = layout.create_cell("contacted")
    box(c, tap, 0, 0, 1, 1)
    box(c, licon, 0.415, 0.415, 0.585, 0.585)

    c = layout.create_cell("bare")
    box(c, tap, 0, 0, 1, 1)

    c = layout.create_cell("outside")
    box(c, tap, 0, 0, 1, 1)
    box(c, licon, 1.0, 0.415, 1.17, 0.585)

    c = layout.create_cell("two_taps")
    box(c, tap, 0, 0, 1, 1)
    box(c, licon, 0.415, 0.415, 0.585, 0.585)
    box(c, tap, 2, 0, 3, 1)

    layout.write(os.path.join(outdir, "taps.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
