import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python/pycell4klayout-api/source/python"))
import pya  # noqa: E402,F401  the kit's library code imports pya by name
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)


def place(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, um(x), um(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


# Port label: a pin square on the layer's datatype 2 and the text on datatype 25
def label(layer, text, x, y, half):
    box((layer[0], 2), x - half, y - half, x + half, y + half)
    top.shapes(layout.layer(layer[0], 25)).insert(db.Text(text, db.Trans(um(x), um(y))))
