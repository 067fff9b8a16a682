# ============================================================
# bank_layout_cases.py  Small bank layouts for bank_layout.test
# ============================================================
#
# Usage: python3 tests/cases/bank_layout_cases.py DIR
# Writes into DIR small frames of unit cell u and dummy cell d on
# a 10 x 20 um pitch, 18 by 18 like a bank, with labels on met2
# (69/5) named xuR_C_ctrl inside their units:
#   good.gds       the bank's fill, every label in its place
#   swapped.gds    labels of units 0,1 and 1,0 exchanged
#   twice.gds      unit 3,4 labelled twice, unit 3,5 not at all
#   live_last.gds  a unit at the last matrix place, unlabelled

import sys

import klayout.db as db


def frame(path, swap=False, twice=False, live_last=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bank")
    unit = layout.create_cell("u")
    dummy = layout.create_cell("d")
    box = layout.layer(68, 20)
    for c in (unit, dummy):
        c.shapes(box).insert(db.DBox(0, 0, 10, 20))
    met2 = layout.layer(69, 5)
    for j in range(18):
        for i in range(18):
            r, c = j - 1, i - 1
            live = 0 <= r < 16 and 0 <= c < 16 and (live_last or not (r == 15 and c == 15))
            cell = unit if live else dummy
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(i * 10.0, j * 20.0)))
            if not live or (r == 15 and c == 15):
                continue
            name = f"xu{r}_{c}_ctrl"
            if swap and (r, c) == (0, 1):
                name = "xu1_0_ctrl"
            elif swap and (r, c) == (1, 0):
                name = "xu0_1_ctrl"
            elif twice and (r, c) == (3, 5):
                name = "xu3_4_ctrl"
            top.shapes(met2).insert(db.DText(name, db.DTrans(i * 10.0 + 5, j * 20.0 + 5)))
    layout.write(path)


out = sys.argv[1]
frame(f"{out}/good.gds")
frame(f"{out}/swapped.gds", swap=True)
frame(f"{out}/twice.gds", twice=True)
frame(f"{out}/live_last.gds", live_last=True)
with open(f"{out}/garbled.gds", "w") as fh:
    fh.write("not a GDS stream\n")
