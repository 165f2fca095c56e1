#------------------------------------------------------------------------------
# trim_dac6.py  --  layout of the 6-bit offset trim DAC
#------------------------------------------------------------------------------
from dac_draw import device, gate_contacts, label, pin, rect, stack, start, via1, via2, write

start("trim_dac6")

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
ARRAY_X, ARRAY_Y = 0.0, 26.5
SOURCES = (0.15, 20.91)
DRAIN = 10.53

# Drain tracks on Metal2 over each row, the gate track over the poly bar
TRACK_Y = {"U5": 1.0, "U4": 2.6, "U3": 4.2, "U2": 5.8, "U1": 7.4, "U0": 9.0}
GATE_Y = 10.6

# Metal3 trunks left of the array
TRUNK_X = {"U0": -3.0, "U1": -5.0, "U2": -7.0, "U3": -9.0, "U4": -11.0, "U5": -13.0,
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


#------------------------------------------------------------------------------
# Cascodes
#------------------------------------------------------------------------------
# One row under the array, in the array's own well, whose lowest tie is
# 10 um above: XCk as one pmosHV of 2^k fingers, then XMC's 64 as one of
# 64. Gates below the active on one VBC line, the source track (Uk, VBD)
# and drain track (Dk) above. A cascode starts at least a switch pair's
# pitch after the one before, so that its pair fits right under it.
CASC_Y = 14.0
SOURCE_Y, DRAIN_Y = CASC_Y + 1.2, CASC_Y + 2.2
FINGER_PITCH = 1.38
PAIR_PITCH = 6.0
JOG_Y = {"U0": 17.5, "U1": 18.5, "U2": 19.5, "U3": 20.5, "U4": 21.5, "U5": 22.5, "VBD": 23.5}


def jog(net, x_to, y_from):
    """Trunk of net over to x_to on Metal2, then down to y_from on Metal3."""
    y = JOG_Y[net]
    trunk = TRUNK_X[net]
    rect("Metal2", min(trunk, x_to) - 0.3, y - 0.3, max(trunk, x_to) + 0.3, y + 0.3)
    via2(trunk, y)
    via2(x_to, y)
    rect("Metal3", x_to - 0.2, min(y, y_from) - 0.2, x_to + 0.2, max(y, y_from) + 0.2)


def cascode(x, fingers, source, drain):
    """One cascode at x, fingers of 0.5u/1u; returns its first drain strip and right edge."""
    device("pmosHV", x, CASC_Y, w=f"{fingers * 0.5:g}u", l="1u", ng=str(fingers))
    bar_right = x + 0.34 + (fingers - 1) * FINGER_PITCH + 1.0

    # gate bar
    for finger in range(fingers):
        left = x + 0.34 + finger * FINGER_PITCH
        rect("GatPoly", left, CASC_Y - 0.8, left + 1.0, CASC_Y)
    rect("GatPoly", x + 0.34, CASC_Y - 0.8, bar_right, CASC_Y - 0.4)
    gate_contacts(x + 0.84, bar_right - 0.5, CASC_Y - 0.6)

    # sources up to their track, drains up to theirs or down to the gate
    strips = [x + 0.15 + index * FINGER_PITCH for index in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        rect("Metal1", strip - 0.08, CASC_Y, strip + 0.08, SOURCE_Y + 0.2)
        via1(strip, SOURCE_Y)
    for strip in drains:
        if drain == "VBC":
            rect("Metal1", strip - 0.08, CASC_Y - 0.6, strip + 0.08, CASC_Y + 0.5)
        else:
            rect("Metal1", strip - 0.08, CASC_Y, strip + 0.08, DRAIN_Y + 0.2)
            via1(strip, DRAIN_Y)
    rect("Metal2", sources[0] - 0.3, SOURCE_Y - 0.3, sources[-1] + 0.3, SOURCE_Y + 0.3)
    if drain != "VBC":
        rect("Metal2", drains[0] - 0.3, DRAIN_Y - 0.3, drains[-1] + 0.3, DRAIN_Y + 0.3)
    via2(sources[-1], SOURCE_Y)
    jog(source, sources[-1], SOURCE_Y)
    return drains[0], x + 0.3 + fingers * FINGER_PITCH


x = ARRAY_X
drains = []
for bit in range(6):
    drain, right = cascode(x, 2 ** bit, f"U{bit}", f"D{bit}")
    drains.append(drain)
    x = max(right + 1.0, x + PAIR_PITCH)
XMC_X = x
_, CASC_RIGHT = cascode(XMC_X, 64, "VBD", "VBC")
rect("Metal1", ARRAY_X + 0.34, CASC_Y - 0.74, CASC_RIGHT - 0.34, CASC_Y - 0.46)

rect("NWell", ARRAY_X - 1.0, CASC_Y - 1.6, ARRAY_RIGHT + 1.0, ARRAY_TOP + 1.0)
rect("ThickGateOx", ARRAY_X - 0.8, CASC_Y - 1.4, ARRAY_RIGHT + 0.8, ARRAY_TOP + 0.8)

#------------------------------------------------------------------------------
# Steering switches
#------------------------------------------------------------------------------
# Pair k under XCk: XNAk mirrored (TRA | TBk | Dk) beside XNBk (Dk | Tk |
# TRB), the sources joined between them and up to XCk's drain track on
# Metal3. Gates leave downwards on Metal3 to the cell's bottom edge, under
# XMN2's gate bar.
SWITCH_Y = 6.0
TRA_Y, TRB_Y = SWITCH_Y + 2.0, SWITCH_Y + 3.0
MIRROR_Y = 0.0
EDGE_Y   = MIRROR_Y - 1.0


def switch_gate(x, name):
    """Poly pad below a switch whose gate is centred on x, out to pin name."""
    rect("GatPoly", x - 0.225, SWITCH_Y - 1.05, x + 0.225, SWITCH_Y)
    rect("Cont", x - 0.08, SWITCH_Y - 0.88, x + 0.08, SWITCH_Y - 0.72)
    stack(x, SWITCH_Y - 0.8)
    pin("Metal3", name, x - 0.2, EDGE_Y, x + 0.2, SWITCH_Y - 0.6)


for bit, drain in enumerate(drains):
    x = drain - 1.63
    device("nmosHV", x + 1.13, SWITCH_Y, mirror=True, w="0.3u", l="0.45u", ng="1")
    device("nmosHV", x + 2.13, SWITCH_Y, w="0.3u", l="0.45u", ng="1")

    # sources up to the cascode
    rect("Metal1", x + 0.9, SWITCH_Y, x + 2.36, SWITCH_Y + 0.3)
    stack(drain, SWITCH_Y + 0.15)
    via2(drain, DRAIN_Y)
    rect("Metal3", drain - 0.2, SWITCH_Y - 0.05, drain + 0.2, DRAIN_Y + 0.2)
    label("Metal3", f"D{bit}", drain, (SWITCH_Y + CASC_Y) / 2)

    # drains up to the output buses
    rect("Metal1", x + 0.07, SWITCH_Y + 0.2, x + 0.23, TRA_Y)
    via1(x + 0.15, TRA_Y)
    rect("Metal1", x + 3.03, SWITCH_Y + 0.2, x + 3.19, TRB_Y)
    via1(x + 3.11, TRB_Y)

    switch_gate(x + 0.565, f"TB{bit}")
    switch_gate(x + 2.695, f"T{bit}")

# one thick-oxide region over the row, since the pairs' own are too close
rect("ThickGateOx", drains[0] - 2.03, SWITCH_Y - 0.6, drains[-1] + 2.0, SWITCH_Y + 0.9)

pin("Metal2", "TRA", TRUNK_X["AVDD"] - 0.5, TRA_Y - 0.3, drains[-1] + 1.8, TRA_Y + 0.3)
pin("Metal2", "TRB", TRUNK_X["AVDD"] - 0.5, TRB_Y - 0.3, drains[-1] + 1.8, TRB_Y + 0.3)

#------------------------------------------------------------------------------
# Mirror
#------------------------------------------------------------------------------
# XMN2's four 1 um fingers make one row 242 um long, wider than the array,
# so it lies flat along the bottom edge under the substrate tie that its
# sources rise to. The gate bar runs below it, and NR leaves it for its pin.
# The drains join on Metal2; VBC rises on Metal3 to the cascodes' gates.
MN_W, MN_L, MN_FINGERS = 4.0, 60.0, 4
MN_PITCH     = MN_L + 0.38
MIRROR_X     = -19.0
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
    rect("Metal1", strip - 0.08, MIRROR_Y + 0.9, strip + 0.08, 2.5)
for strip in drains:
    via1(strip, MIRROR_Y + 0.5)
rect("Metal2", drains[0] - 0.2, MIRROR_Y + 0.3, drains[-1] + 0.2, MIRROR_Y + 0.7)

NR_X = MIRROR_X + 0.34 + 2.5 * MN_PITCH
stack(NR_X, MIRROR_Y - 0.6)
pin("Metal3", "NR", NR_X - 0.2, EDGE_Y, NR_X + 0.2, MIRROR_Y - 0.4)

VBC_X = drains[-1]
stack(VBC_X, MIRROR_Y + 0.5)
stack(VBC_X, CASC_Y - 0.6)
rect("Metal3", VBC_X - 0.2, EDGE_Y, VBC_X + 0.2, CASC_Y - 0.4)
pin("Metal3", "VBC", VBC_X - 0.2, EDGE_Y, VBC_X + 0.2, EDGE_Y + 1.0)

#------------------------------------------------------------------------------
# Substrate tie, trunks and ports
#------------------------------------------------------------------------------
device("ptap1", MIRROR_X, 2.0, w=f"{MIRROR_RIGHT - MIRROR_X:.2f}u", l="1u")
pin("Metal1", "AVSS", MIRROR_X, 2.08, MIRROR_RIGHT, 2.92)

# AVDD's trunk starts at the array's lowest well tie
for net, x in TRUNK_X.items():
    rect("Metal3", x - 0.5, JOG_Y.get(net, ARRAY_Y - 1.5) - 0.5, x + 0.5, ARRAY_TOP + 1.0)
for bit in range(6):
    label("Metal3", f"U{bit}", TRUNK_X[f"U{bit}"], JOG_Y[f"U{bit}"])
# the units' gate line, for the power-down tie and the wake-up assist
pin("Metal3", "VBD", TRUNK_X["VBD"] - 0.5, ARRAY_TOP - 1.0, TRUNK_X["VBD"] + 0.5, ARRAY_TOP + 1.0)
pin("Metal3", "AVDD", TRUNK_X["AVDD"] - 0.5, ARRAY_Y - 2.0, TRUNK_X["AVDD"] + 0.5, ARRAY_Y + 0.5)

write("trim_dac6")
