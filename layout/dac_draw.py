#------------------------------------------------------------------------------
# dac_draw.py  --  layers and drawing helpers of the trim DACs
#------------------------------------------------------------------------------
import os
import sys
import tempfile

PDK_KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", PDK_KLAYOUT)
sys.path += [PDK_KLAYOUT + "/python", PDK_KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
# The kit's PCell library writes and deletes a fixed file in the temporary
# folder as it loads, so two scripts loading at once (planted faults build
# in parallel) broke each other: each script takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycell")
import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)

#------------------------------------------------------------------------------
# Layers and helpers
#------------------------------------------------------------------------------
LAYERS = {"GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
          "Metal3": 30, "NWell": 31, "ThickGateOx": 44}

layout = None
top = None


def start(name):
    """A fresh layout and its top cell, which the helpers below draw into."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top


def write(name):
    """The layout into build/gds/NAME.gds, and its size printed."""
    output = f"build/gds/{name}.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


def rect(layer, x1, y1, x2, y2, purpose=0):
    top.shapes(layout.layer(LAYERS[layer], purpose)).insert(db.DBox(x1, y1, x2, y2))


def device(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    turn = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), turn))


def via1(x, y):
    rect("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(x, y):
    via1(x, y)
    via2(x, y)


def gate_contacts(x1, x2, y):
    """Poly contacts centred on y, every micron from x1 to x2, under Metal1."""
    count = int((x2 - x1) // 1.0) + 1
    for index in range(count):
        x = x1 + index * 1.0
        rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(layer, name, x, y):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(name, x, y))


def pin(layer, name, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    rect(layer, x1, y1, x2, y2, purpose=2)
    label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)
