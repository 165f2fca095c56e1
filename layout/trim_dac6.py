#------------------------------------------------------------------------------
# trim_dac6.py  --  layout of the 6-bit offset trim DAC
#------------------------------------------------------------------------------
import os
import sys

PDK_KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", PDK_KLAYOUT)
sys.path += [PDK_KLAYOUT + "/python", PDK_KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)

OUTPUT = "build/gds/trim_dac6.gds"

#------------------------------------------------------------------------------
# Layers and helpers
#------------------------------------------------------------------------------
LAYERS = {"GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
          "Metal3": 30, "NWell": 31, "ThickGateOx": 44}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trim_dac6")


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


def pin(layer, name, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    rect(layer, x1, y1, x2, y2, purpose=2)
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


#------------------------------------------------------------------------------
# Unit array plan
#------------------------------------------------------------------------------
# 16 rows by 8 columns of units inside a ring of dummies. The diode takes
# the checkerboard's even squares, whose centroid is the array's. Bits take
# odd squares in point-symmetric pairs, bit 0 and the filler the pair next
# to the centre. The other pairs are taken outwards from the centre, pair i
# going to bit 5 - (trailing zeros of i), so every bit spans all radii.
ROWS, COLUMNS = 16, 8


def unit_plan():
    plan = {}
    centre_row, centre_column = (ROWS - 1) / 2, (COLUMNS - 1) / 2
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row + column) % 2 == 0:
                plan[row, column] = "VBD"
    lower = [(row, column) for row in range(ROWS // 2) for column in range(COLUMNS) if (row, column) not in plan]
    lower.sort(key=lambda place: (place[0] - centre_row) ** 2 + (2 * (place[1] - centre_column)) ** 2)
    for index, (row, column) in enumerate(lower):
        bit = 5 - ((index & -index).bit_length() - 1) if index else 0
        plan[row, column] = f"D{bit}"
        plan[ROWS - 1 - row, COLUMNS - 1 - column] = "AVDD" if index == 0 else f"D{bit}"
    return plan


PLAN = unit_plan()

#------------------------------------------------------------------------------
# Unit array geometry
#------------------------------------------------------------------------------
# Unit: pmosHV 20u/10u as two 10 um fingers, sources outside, drain in the
# middle. Active 21.06 x 10 um at the unit's origin.
UNIT_W = 21.06
PITCH_X, PITCH_Y = 22.06, 13.5
ARRAY_X, ARRAY_Y = 0.0, 32.0
SOURCES = (0.15, 20.91)
DRAIN = 10.53

# Drain tracks on Metal2 over each row, the gate track over the poly bar
TRACK_Y = {"D5": 1.0, "D4": 2.6, "D3": 4.2, "D2": 5.8, "D1": 7.4, "D0": 9.0}
GATE_Y = 10.6

# Metal3 trunks left of the array
TRUNK_X = {"D0": -3.0, "D1": -5.0, "D2": -7.0, "D3": -9.0, "D4": -11.0, "D5": -13.0,
           "VBD": -15.0, "AVDD": -17.0}

ARRAY_RIGHT = ARRAY_X + (COLUMNS + 1) * PITCH_X + UNIT_W
ARRAY_TOP = ARRAY_Y + (ROWS + 1) * PITCH_Y + 10.9


def unit(x, y, net):
    """One unit at (x, y); net is its drain's, AVDD for a dummy."""
    device("pmosHV", x, y, w="20u", l="10u", ng="2")

    # gate bar
    rect("GatPoly", x + 0.34, y + 10.1, x + 20.72, y + 10.9)
    gate_contacts(x + 0.8, x + 20.3, y + GATE_Y)
    rect("Metal1", x + 0.6, y + 10.4, x + 20.46, y + 10.8)

    # sources down to the well tie
    for source in SOURCES:
        rect("Metal1", x + source - 0.08, y - 1.5, x + source + 0.08, y + 0.1)

    # A dummy's gate, source and drain all go to AVDD, so LVS drops it.
    if net == "AVDD":
        rect("Metal1", x + 0.07, y + 10.4, x + 20.99, y + 10.8)
        for strap in (*SOURCES, DRAIN):
            rect("Metal1", x + strap - 0.08, y + 9.9, x + strap + 0.08, y + 10.8)
        return
    via1(x + DRAIN, y + GATE_Y)
    if net == "VBD":
        rect("Metal1", x + DRAIN - 0.08, y + 9.9, x + DRAIN + 0.08, y + 10.8)
    else:
        via1(x + DRAIN, y + TRACK_Y[net])


def track(net, y):
    trunk = TRUNK_X[net]
    rect("Metal2", trunk - 0.5, y - 0.3, ARRAY_RIGHT, y + 0.3)
    via2(trunk, y)


for line in range(ROWS + 2):
    y = ARRAY_Y + line * PITCH_Y

    # well tie under the row, joined to the AVDD trunk on Metal1
    device("ntap1", ARRAY_X, y - 2.0, w=f"{ARRAY_RIGHT - ARRAY_X:.2f}u", l="1u")
    rect("Metal1", TRUNK_X["AVDD"] - 0.5, y - 1.92, ARRAY_X + 1.0, y - 1.08)
    stack(TRUNK_X["AVDD"], y - 1.5)

    nets = set()
    for column in range(COLUMNS + 2):
        net = PLAN.get((line - 1, column - 1), "AVDD")
        unit(ARRAY_X + column * PITCH_X, y, net)
        nets.add(net)
    if nets != {"AVDD"}:
        track("VBD", y + GATE_Y)
    for net in sorted(nets & set(TRACK_Y)):
        track(net, y + TRACK_Y[net])

rect("NWell", ARRAY_X - 1.0, ARRAY_Y - 3.0, ARRAY_RIGHT + 1.0, ARRAY_TOP + 1.0)
rect("ThickGateOx", ARRAY_X - 0.8, ARRAY_Y - 2.8, ARRAY_RIGHT + 0.8, ARRAY_TOP + 0.8)

#------------------------------------------------------------------------------
# Steering switches
#------------------------------------------------------------------------------
# Pair k: XNAk mirrored (TRA | TBk | Dk) beside XNBk (Dk | Tk | TRB), with
# the sources joined between them. Gates leave downwards on Metal3 to the
# cell's bottom edge.
SWITCH_Y = 6.0
PAIR_PITCH = 6.0
TRA_Y, TRB_Y = SWITCH_Y + 2.0, SWITCH_Y + 3.0
JOG_Y = {"D5": 11.0, "D4": 13.0, "D3": 15.0, "D2": 17.0, "D1": 19.0, "D0": 21.0,
         "VBD": 23.0, "AVDD": 25.0}


def switch_gate(x, name):
    """Poly pad below a switch whose gate is centred on x, out to pin name."""
    rect("GatPoly", x - 0.225, SWITCH_Y - 1.05, x + 0.225, SWITCH_Y)
    rect("Cont", x - 0.08, SWITCH_Y - 0.88, x + 0.08, SWITCH_Y - 0.72)
    stack(x, SWITCH_Y - 0.8)
    pin("Metal3", name, x - 0.2, 0.0, x + 0.2, SWITCH_Y - 0.6)


def jog(net, x_to, y_from):
    """Trunk of net over to x_to on Metal2, then down to y_from on Metal3."""
    y = JOG_Y[net]
    trunk = TRUNK_X[net]
    rect("Metal2", min(trunk, x_to) - 0.3, y - 0.3, max(trunk, x_to) + 0.3, y + 0.3)
    via2(trunk, y)
    via2(x_to, y)
    rect("Metal3", x_to - 0.2, min(y, y_from) - 0.2, x_to + 0.2, max(y, y_from) + 0.2)


for bit in range(6):
    x = ARRAY_X + (5 - bit) * PAIR_PITCH
    device("nmosHV", x + 1.13, SWITCH_Y, mirror=True, w="0.3u", l="0.45u", ng="1")
    device("nmosHV", x + 2.13, SWITCH_Y, w="0.3u", l="0.45u", ng="1")

    # sources
    rect("Metal1", x + 0.9, SWITCH_Y, x + 2.36, SWITCH_Y + 0.3)
    stack(x + 1.63, SWITCH_Y + 0.15)
    jog(f"D{bit}", x + 1.63, SWITCH_Y + 0.15)

    # drains up to the output buses
    rect("Metal1", x + 0.07, SWITCH_Y + 0.2, x + 0.23, TRA_Y)
    via1(x + 0.15, TRA_Y)
    rect("Metal1", x + 3.03, SWITCH_Y + 0.2, x + 3.19, TRB_Y)
    via1(x + 3.11, TRB_Y)

    switch_gate(x + 0.565, f"TB{bit}")
    switch_gate(x + 2.695, f"T{bit}")

# one thick-oxide region over the row, since the pairs' own are too close
rect("ThickGateOx", ARRAY_X - 0.4, SWITCH_Y - 0.6, ARRAY_X + 5 * PAIR_PITCH + 3.6, SWITCH_Y + 0.9)

BUS_RIGHT = ARRAY_X + 6 * PAIR_PITCH
pin("Metal2", "TRA", ARRAY_X - 1.0, TRA_Y - 0.3, BUS_RIGHT, TRA_Y + 0.3)
pin("Metal2", "TRB", ARRAY_X - 1.0, TRB_Y - 0.3, BUS_RIGHT, TRB_Y + 0.3)

#------------------------------------------------------------------------------
# Reference
#------------------------------------------------------------------------------
# XMN1 (diode) and XMN2 side by side on one gate bar, sources down to the
# substrate tie. XMR sits above them in a well of its own.
REF_X = 45.0
MIRROR_Y = 6.0
MN_W, MN_L = 4.0, 60.0
MR_W, MR_L = 4.0, 18.0
XMN2_X = REF_X + MN_L + 2.68
XMR_Y = 20.0

device("nmosHV", REF_X, MIRROR_Y, w=f"{MN_W:g}u", l=f"{MN_L:g}u", ng="1")
device("nmosHV", XMN2_X, MIRROR_Y, w=f"{MN_W:g}u", l=f"{MN_L:g}u", ng="1")
for x in (REF_X, XMN2_X):
    rect("GatPoly", x + 0.34, MIRROR_Y + MN_W + 0.1, x + MN_L + 0.34, MIRROR_Y + MN_W + 0.9)
    gate_contacts(x + 0.8, x + MN_L - 0.2, MIRROR_Y + MN_W + 0.6)
    rect("Metal1", x + 0.07, MIRROR_Y - 3.5, x + 0.23, MIRROR_Y + 0.1)

# NR: both gates, XMN1's drain, XMR's drain; a pin for the power-down tie
pin("Metal1", "NR", REF_X + 0.6, MIRROR_Y + MN_W + 0.4, XMN2_X + MN_L + 0.2, MIRROR_Y + MN_W + 0.8)
rect("Metal1", REF_X + MN_L + 0.45, MIRROR_Y + MN_W - 0.1, REF_X + MN_L + 0.61, MIRROR_Y + MN_W + 0.8)
rect("Metal1", REF_X + MR_L + 0.45, MIRROR_Y + MN_W + 0.4, REF_X + MR_L + 0.61, XMR_Y + 0.1)

# VBD: XMN2's drain
stack(XMN2_X + MN_L + 0.53, MIRROR_Y + MN_W / 2)
jog("VBD", XMN2_X + MN_L + 0.53, MIRROR_Y + MN_W / 2)

# XMR with a well tie at each end, since its 18 um would put the far end
# of the P+ beyond LU.a's 20 um from a single tie
device("pmosHV", REF_X, XMR_Y, w=f"{MR_W:g}u", l=f"{MR_L:g}u", ng="1")
device("ntap1", REF_X - 2.5, XMR_Y, w="1u", l="2u")
device("ntap1", REF_X + MR_L + 2.0, XMR_Y, w="1u", l="2u")
rect("Metal1", REF_X - 2.0, XMR_Y + 0.8, REF_X + 0.23, XMR_Y + 1.2)
rect("NWell", REF_X - 3.5, XMR_Y - 1.5, REF_X + MR_L + 4.0, XMR_Y + MR_W + 2.0)
for x in (REF_X - 2.0, REF_X + MR_L + 2.5):
    stack(x, XMR_Y + 1.0)
    jog("AVDD", x, XMR_Y + 1.0)

# VBP gate bar
rect("GatPoly", REF_X + 0.34, XMR_Y + MR_W + 0.1, REF_X + MR_L + 0.34, XMR_Y + MR_W + 0.9)
gate_contacts(REF_X + 0.8, REF_X + MR_L - 0.2, XMR_Y + MR_W + 0.6)
pin("Metal1", "VBP", REF_X + 0.6, XMR_Y + MR_W + 0.4, REF_X + MR_L, XMR_Y + MR_W + 0.8)

#------------------------------------------------------------------------------
# Substrate tie, trunks and ports
#------------------------------------------------------------------------------
device("ptap1", ARRAY_X - 1.0, 2.0, w=f"{XMN2_X + MN_L + 2.0 - ARRAY_X:.2f}u", l="1u")
pin("Metal1", "AVSS", ARRAY_X - 0.75, 2.08, XMN2_X + MN_L + 0.75, 2.92)

for net, x in TRUNK_X.items():
    rect("Metal3", x - 0.5, JOG_Y[net] - 0.5, x + 0.5, ARRAY_TOP)
# the units' gate line, for the power-down tie and the wake-up assist
pin("Metal3", "VBD", TRUNK_X["VBD"] - 0.5, ARRAY_TOP - 2.0, TRUNK_X["VBD"] + 0.5, ARRAY_TOP)
pin("Metal3", "AVDD", TRUNK_X["AVDD"] - 0.5, JOG_Y["AVDD"] - 0.5, TRUNK_X["AVDD"] + 0.5, JOG_Y["AVDD"] + 2.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
