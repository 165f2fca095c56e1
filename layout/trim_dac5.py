#------------------------------------------------------------------------------
# trim_dac5.py  --  layout of the 5-bit offset trim DAC
#------------------------------------------------------------------------------
from dac_draw import device, gate_contacts, label, pin, rect, stack, start, via1, via2, write

start("trim_dac5")

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# Bottom to top: XMN2 along the bottom edge, the substrate tie, the switch
# row, the cascode row, then the unit array. Metal3 trunks run left of the
# array.
EDGE_Y     = -3.0
MIRROR_Y   = -2.0
TIE_Y      = 0.03
SWITCH_Y   = 6.0
CASCODE_Y  = 17.0
ARRAY_X    = 0.0
ARRAY_Y    = 31.0
TRUNK_X    = {"U0": -3.0, "U1": -5.0, "U2": -7.0, "U3": -9.0, "U4": -11.0, "VBD": -13.0, "AVDD": -15.0}
trunk_reach = {net: [] for net in TRUNK_X}


def to_trunk(net, x, y, half=0.3):
    """A Metal2 track from x left to the trunk of net, at y."""
    trunk = TRUNK_X[net]
    rect("Metal2", trunk - 0.5, y - half, x, y + half)
    via2(trunk, y)
    trunk_reach[net].append(y)


#------------------------------------------------------------------------------
# Unit array plan
#------------------------------------------------------------------------------
# 8 rows by 8 columns of units inside a ring of dummies. The diode takes
# the checkerboard's even squares, whose centroid is the array's. Bits take
# odd squares in point-symmetric pairs, bit 0 and the filler the pair next
# to the centre. The other pairs are taken outwards from the centre, pair i
# going to bit 4 - (trailing zeros of i), so every bit spans all radii.
ROWS, COLUMNS = 8, 8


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
        bit = 4 - ((index & -index).bit_length() - 1) if index else 0
        plan[row, column] = f"U{bit}"
        plan[ROWS - 1 - row, COLUMNS - 1 - column] = "AVDD" if index == 0 else f"U{bit}"
    return plan


PLAN = unit_plan()

#------------------------------------------------------------------------------
# Unit array geometry
#------------------------------------------------------------------------------
# Unit: pmosHV 20u/10u as two 10 um fingers, sources outside, drain in the
# middle. Active 21.06 x 10 um at the unit's origin.
UNIT_W = 21.06
PITCH_X, PITCH_Y = 22.06, 13.5
SOURCES = (0.15, 20.91)
DRAIN = 10.53

# Drain tracks on Metal2 over each row, the gate track over the poly bar
TRACK_Y = {"U4": 1.0, "U3": 2.8, "U2": 4.6, "U1": 6.4, "U0": 8.2}
GATE_Y = 10.6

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


for line in range(ROWS + 2):
    y = ARRAY_Y + line * PITCH_Y

    # well tie under the row, joined to the AVDD trunk on Metal1
    device("ntap1", ARRAY_X, y - 2.0, w=f"{ARRAY_RIGHT - ARRAY_X:.2f}u", l="1u")
    rect("Metal1", TRUNK_X["AVDD"] - 0.5, y - 1.92, ARRAY_X + 1.0, y - 1.08)
    stack(TRUNK_X["AVDD"], y - 1.5)
    trunk_reach["AVDD"].append(y - 1.5)

    nets = set()
    for column in range(COLUMNS + 2):
        net = PLAN.get((line - 1, column - 1), "AVDD")
        unit(ARRAY_X + column * PITCH_X, y, net)
        nets.add(net)
    if nets != {"AVDD"}:
        to_trunk("VBD", ARRAY_RIGHT, y + GATE_Y)
    for net in sorted(nets & set(TRACK_Y)):
        to_trunk(net, ARRAY_RIGHT, y + TRACK_Y[net])

#------------------------------------------------------------------------------
# Cascode row
#------------------------------------------------------------------------------
# Each cascode is one pmosHV of 0.5 um fingers, a finger a unit, so that a
# unit's share of cascode drain stays 0.5 um wide. XMC, 32 fingers, ends
# the row. Strips rise to a Metal2 track of their net above the row; the
# gates share a poly bar below it, strapped on Metal1.
FINGER_PITCH = 1.38
CASCODE_GAP  = 1.0
CASCODES = [("U4", "D4", 16), ("U3", "D3", 8), ("U2", "D2", 4), ("U1", "D1", 2), ("U0", "D0", 1),
            ("VBD", "VBC", 32)]
ROW_TRACKS = ["VBC", "VBD", "U0", "U1", "U2", "U3", "U4", "D0", "D1", "D2", "D3", "D4"]
ROW_TRACK_Y = {net: CASCODE_Y + 1.3 + index * 0.8 for index, net in enumerate(ROW_TRACKS)}
row_reach = {net: [] for net in ROW_TRACKS}

x = ARRAY_X
for source, drain, fingers in CASCODES:
    device("pmosHV", x, CASCODE_Y, w=f"{fingers * 0.5:g}u", l="1u", ng=str(fingers))
    for finger in range(fingers):
        left = x + 0.34 + finger * FINGER_PITCH
        rect("GatPoly", left, CASCODE_Y - 0.8, left + 1.0, CASCODE_Y - 0.17)
        rect("Cont", left + 0.42, CASCODE_Y - 0.68, left + 0.58, CASCODE_Y - 0.52)
    rect("GatPoly", x + 0.34, CASCODE_Y - 0.8, x + 0.34 + (fingers - 1) * FINGER_PITCH + 1.0, CASCODE_Y - 0.4)
    for strip in range(fingers + 1):
        xs = x + 0.15 + strip * FINGER_PITCH
        net = drain if strip % 2 else source
        rect("Metal1", xs - 0.08, CASCODE_Y, xs + 0.08, ROW_TRACK_Y[net] + 0.2)
        via1(xs, ROW_TRACK_Y[net])
        row_reach[net].append(xs)
    x += fingers * FINGER_PITCH + 0.3 + CASCODE_GAP
ROW_RIGHT = x - CASCODE_GAP
rect("Metal1", ARRAY_X + 0.34, CASCODE_Y - 0.74, ROW_RIGHT - 0.34, CASCODE_Y - 0.46)

# well tie below the row
CASCODE_TIE_Y = CASCODE_Y - 3.0
device("ntap1", ARRAY_X, CASCODE_TIE_Y, w=f"{ROW_RIGHT - ARRAY_X:.2f}u", l="1u")
rect("Metal1", TRUNK_X["AVDD"] - 0.5, CASCODE_TIE_Y + 0.08, ARRAY_X + 1.0, CASCODE_TIE_Y + 0.92)
stack(TRUNK_X["AVDD"], CASCODE_TIE_Y + 0.5)
trunk_reach["AVDD"].append(CASCODE_TIE_Y + 0.5)

# one well and one thick-oxide region over the cascodes and the array
rect("NWell", ARRAY_X - 1.0, CASCODE_TIE_Y - 1.0, ROW_RIGHT + 1.0, ARRAY_Y - 2.0)
rect("NWell", ARRAY_X - 1.0, ARRAY_Y - 3.0, ARRAY_RIGHT + 1.0, ARRAY_TOP + 1.0)
rect("ThickGateOx", ARRAY_X - 0.8, CASCODE_TIE_Y - 0.8, ROW_RIGHT + 0.8, ARRAY_Y - 2.0)
rect("ThickGateOx", ARRAY_X - 0.8, ARRAY_Y - 2.8, ARRAY_RIGHT + 0.8, ARRAY_TOP + 0.8)

#------------------------------------------------------------------------------
# Steering switches
#------------------------------------------------------------------------------
# Pair k: XNAk mirrored (TRA | TBk | Dk) beside XNBk (Dk | Tk | TRB), with
# the sources joined between them. Dk comes down on Metal3 from its track
# over the cascode row; the gates leave on Metal3 to the bottom edge.
PAIR_PITCH = 6.0
TRA_Y, TRB_Y = SWITCH_Y + 2.0, SWITCH_Y + 3.0


def switch_gate(x, name):
    """Poly pad below a switch whose gate is centred on x, out to pin name."""
    rect("GatPoly", x - 0.225, SWITCH_Y - 1.05, x + 0.225, SWITCH_Y)
    rect("Cont", x - 0.08, SWITCH_Y - 0.88, x + 0.08, SWITCH_Y - 0.72)
    stack(x, SWITCH_Y - 0.8)
    pin("Metal3", name, x - 0.2, EDGE_Y, x + 0.2, SWITCH_Y - 0.6)


def drop(net, x, y):
    """The cascode row's track of net down to (x, y) on Metal3."""
    top_y = ROW_TRACK_Y[net]
    via2(x, top_y)
    rect("Metal3", x - 0.2, y - 0.2, x + 0.2, top_y + 0.2)
    row_reach[net].append(x)


for bit in range(5):
    x = ARRAY_X + (4 - bit) * PAIR_PITCH
    device("nmosHV", x + 1.13, SWITCH_Y, mirror=True, w="0.3u", l="0.45u", ng="1")
    device("nmosHV", x + 2.13, SWITCH_Y, w="0.3u", l="0.45u", ng="1")

    # sources
    rect("Metal1", x + 0.9, SWITCH_Y, x + 2.36, SWITCH_Y + 0.3)
    stack(x + 1.63, SWITCH_Y + 0.15)
    drop(f"D{bit}", x + 1.63, SWITCH_Y + 0.15)

    # drains up to the output buses
    rect("Metal1", x + 0.07, SWITCH_Y + 0.2, x + 0.23, TRA_Y)
    via1(x + 0.15, TRA_Y)
    rect("Metal1", x + 3.03, SWITCH_Y + 0.2, x + 3.19, TRB_Y)
    via1(x + 3.11, TRB_Y)

    switch_gate(x + 0.565, f"TB{bit}")
    switch_gate(x + 2.695, f"T{bit}")

# output buses, each down to the bottom edge beside the row
BUS_RIGHT = ARRAY_X + 5 * PAIR_PITCH
rect("Metal2", ARRAY_X - 1.0, TRA_Y - 0.3, BUS_RIGHT, TRA_Y + 0.3)
rect("Metal2", ARRAY_X - 1.0, TRB_Y - 0.3, BUS_RIGHT, TRB_Y + 0.3)
via2(ARRAY_X - 0.6, TRA_Y)
pin("Metal3", "TRA", ARRAY_X - 0.8, EDGE_Y, ARRAY_X - 0.4, TRA_Y + 0.2)
via2(BUS_RIGHT - 0.5, TRB_Y)
pin("Metal3", "TRB", BUS_RIGHT - 0.7, EDGE_Y, BUS_RIGHT - 0.3, TRB_Y + 0.2)

# one thick-oxide region over the row, since the pairs' own are too close
rect("ThickGateOx", ARRAY_X - 0.4, SWITCH_Y - 0.6, ARRAY_X + 4 * PAIR_PITCH + 3.6, SWITCH_Y + 0.9)

#------------------------------------------------------------------------------
# XMN2
#------------------------------------------------------------------------------
# Four 1 um fingers make one row 242 um long, wider than the array, so XMN2
# lies flat along the bottom edge under the substrate tie that its sources
# rise to. The gate bar runs below it, and NR leaves it for its pin. The
# drains join on Metal2, and VBC rises on Metal3 to the cascodes' gate
# strap and the track of XMC's drains, and falls to its pin.
MN_W, MN_L, MN_FINGERS = 4.0, 60.0, 4
MN_PITCH     = MN_L + 0.38
MIRROR_X     = -18.0
MIRROR_RIGHT = MIRROR_X + MN_FINGERS * MN_PITCH + 0.3

device("nmosHV", MIRROR_X, MIRROR_Y, w=f"{MN_W:g}u", l=f"{MN_L:g}u", ng=str(MN_FINGERS))
for finger in range(MN_FINGERS):
    left = MIRROR_X + 0.34 + finger * MN_PITCH
    rect("GatPoly", left, MIRROR_Y - 0.8, left + MN_L, MIRROR_Y)
BAR_RIGHT = MIRROR_X + 0.34 + (MN_FINGERS - 1) * MN_PITCH + MN_L
rect("GatPoly", MIRROR_X + 0.34, MIRROR_Y - 0.8, BAR_RIGHT, MIRROR_Y - 0.4)
gate_contacts(MIRROR_X + 0.84, BAR_RIGHT - 0.5, MIRROR_Y - 0.6)
rect("Metal1", MIRROR_X + 0.34, MIRROR_Y - 0.74, BAR_RIGHT, MIRROR_Y - 0.46)

# sources up to the tie, drains onto one Metal2 line
strips = [MIRROR_X + 0.15 + index * MN_PITCH for index in range(MN_FINGERS + 1)]
sources, drains = strips[0::2], strips[1::2]
for strip in sources:
    rect("Metal1", strip - 0.08, MIRROR_Y + 0.9, strip + 0.08, TIE_Y + 0.5)
for strip in drains:
    via1(strip, MIRROR_Y + 0.5)
rect("Metal2", drains[0] - 0.2, MIRROR_Y + 0.3, drains[-1] + 0.2, MIRROR_Y + 0.7)

# VBC
VBC_X = drains[0]
stack(VBC_X, MIRROR_Y + 0.5)
stack(VBC_X, CASCODE_Y - 0.6)
drop("VBC", VBC_X, EDGE_Y + 0.2)
pin("Metal3", "VBC", VBC_X - 0.2, EDGE_Y, VBC_X + 0.2, EDGE_Y + 1.0)

# NR: the gate strap, down to the bottom edge
NR_X = MIRROR_X + 0.34 + 2.5 * MN_PITCH
stack(NR_X, MIRROR_Y - 0.6)
pin("Metal3", "NR", NR_X - 0.2, EDGE_Y, NR_X + 0.2, MIRROR_Y - 0.4)

#------------------------------------------------------------------------------
# Substrate tie, tracks, trunks and ports
#------------------------------------------------------------------------------
device("ptap1", MIRROR_X, TIE_Y, w=f"{MIRROR_RIGHT - MIRROR_X:.2f}u", l="1u")
pin("Metal1", "AVSS", MIRROR_X, 0.0, MIRROR_RIGHT, TIE_Y + 0.94)

# the cascode row's tracks; U and VBD go on to their trunks
for net, reach in row_reach.items():
    y = ROW_TRACK_Y[net]
    if net in TRUNK_X:
        to_trunk(net, max(reach) + 0.2, y, half=0.2)
    else:
        rect("Metal2", min(reach) - 0.2, y - 0.2, max(reach) + 0.2, y + 0.2)

# VBD and AVDD reach the top edge
EDGE_TOP = ARRAY_TOP + 1.0
for net, x in TRUNK_X.items():
    upper = EDGE_TOP if net in ("VBD", "AVDD") else max(trunk_reach[net]) + 0.5
    rect("Metal3", x - 0.5, min(trunk_reach[net]) - 0.5, x + 0.5, upper)
pin("Metal3", "VBD", TRUNK_X["VBD"] - 0.5, EDGE_TOP - 2.0, TRUNK_X["VBD"] + 0.5, EDGE_TOP)
pin("Metal3", "AVDD", TRUNK_X["AVDD"] - 0.5, EDGE_TOP - 2.0, TRUNK_X["AVDD"] + 0.5, EDGE_TOP)

# Inner nets keep their names in the extracted netlist, where the whole
# macro's benches set nodesets on them.
for bit in range(5):
    label("Metal3", f"U{bit}", TRUNK_X[f"U{bit}"], min(trunk_reach[f"U{bit}"]))
    label("Metal3", f"D{bit}", ARRAY_X + (4 - bit) * PAIR_PITCH + 1.63, SWITCH_Y + 1.0)

write("trim_dac5")
