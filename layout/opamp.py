#------------------------------------------------------------------------------
# opamp.py  --  layout of the two-stage op-amp cell
#------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
from pathlib import Path

TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(TECH / "python"), str(TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db
# The kit's PCell library writes and deletes a fixed file in the temporary
# folder as it loads, so two scripts loading at once (planted faults build
# in parallel) broke each other: each script takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycell")
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/opamp.gds"

#------------------------------------------------------------------------------
# Device sizes (cells/opamp.sp), in um
#------------------------------------------------------------------------------
# Each transistor is drawn as equal parallel segments, each segment as fingers
# no wider than finger_max.
#                 w       l      segments  finger_max
PAIR_SOURCE = dict(w=50.0,  l=5.0,  segments=4, finger_max=12.5)  # XM1A, XM2A
PAIR_DRAIN  = dict(w=100.0, l=2.0,  segments=4, finger_max=12.5)  # XM1B, XM2B
LOAD_TOP    = dict(w=32.0,  l=4.0,  segments=2, finger_max=8.0)   # XM3T, XM4T
LOAD_STACK  = dict(w=4.0,   l=10.0, segments=1, finger_max=4.0)   # XM3A-C, XM4A-C
STAGE2_N    = dict(w=80.0,  l=3.0,  segments=1, finger_max=10.0)  # XM6
STAGE2_P    = dict(w=10.0,  l=2.5,  segments=1, finger_max=10.0)  # XM7, each copy
STAGE2_P_COUNT = 5                                                 # XM7 m
TAIL        = dict(w=10.0,  l=2.5,  segments=1, finger_max=10.0)  # XMT
SWITCH_N    = dict(w=2.0,   l=0.45, segments=1, finger_max=2.0)   # XSNP, XSNN
SWITCH_P    = dict(w=4.0,   l=0.45, segments=1, finger_max=4.0)   # XSPP, XSPN
CLAMP       = dict(w=1.0,   l=2.0,  segments=1, finger_max=1.0)   # XKP, XKN, XKT, XKSA, XKSB
LOAD_TIE    = dict(w=0.3,   l=2.0,  segments=1, finger_max=0.3)   # XRA, XRB
CC_SIDE     = 36.7                                                 # XCC w = l
RZ_DEVICE   = "rppd"                                               # XRZ
RZ_W        = 0.5                                                  # XRZ w
RZ_L        = 943.0                                                # XRZ l
RZ_SEGMENT_MAX = 66.0                                              # straight pieces

#------------------------------------------------------------------------------
# Drawing rules used by the routing, in um
#------------------------------------------------------------------------------
DEVICE_GAP   = 1.0    # active to active inside a row
ROW_GAP      = 0.8    # metal of one row to the next
STRIP_WIDTH  = 0.28   # source and drain Metal1, widened for Via1
TRACK_WIDTH  = 0.30   # Metal2 tracks
TRACK_PITCH  = 0.80
GATE_PITCH   = 0.70
TRUNK_WIDTH  = 0.36   # Metal3 trunks
TRUNK_PITCH  = 1.00
VIA          = 0.19
TAP_WIDTH    = 1.0    # ntap1 narrower than 1 um breaks NBL.a
WELL_MARGIN  = 0.8    # NWell and ThickGateOx past active (0.62 rules)
WELL_SPACE   = 2.4    # between wells of different nets (NW.b1 1.8)
RZ_PITCH     = 2.0    # resistor pieces side by side

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal3.pin": (30, 2), "Metal3.label": (30, 25)}

PORTS = ["AVDD", "AVSS", "VBP", "INP", "INN", "OUT", "TRA", "TRB", "CON", "CONB", "CLPB", "BONB"]
TRUNKS = ["OUT", "TRB", "AVDD", "VBP", "TAIL", "INP", "INN", "GP", "GN", "SA", "SB",
          "TRA", "LA2", "LA1", "LA0", "LB2", "LB1", "LB0", "CON", "CONB", "CLPB", "BONB", "AVSS"]

#------------------------------------------------------------------------------
# Layout and shape helpers
#------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y):
    rect(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def place(pcell, params, x, y):
    """One kit PCell, placed so that its own origin lands on (x, y)."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, name, x, y):
    """Merged boxes of one layer in a placed PCell, in top-cell um."""
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((box.to_dtype(layout.dbu).moved(x, y) for box in (p.bbox() for p in region.each())),
                  key=lambda box: (box.left, box.bottom))


def um(value):
    return f"{value:.3f}u"


def fingers(width, finger_max):
    """Fewest fingers no wider than finger_max whose width is on the 10 nm grid."""
    count = max(1, math.ceil(width / finger_max - 1e-9))
    while round(width * 100) % count:
        count += 1
    return count


#------------------------------------------------------------------------------
# Trunks of the routing channel
#------------------------------------------------------------------------------
# Every net runs on one vertical Metal3 trunk left of the transistor rows; each
# row's Metal2 tracks end on their trunks. trunk_x is set once the channel is
# placed, and the reach of each trunk is collected as the rows are drawn.
trunk_x = {}
trunk_reach = {net: [] for net in TRUNKS}


def to_trunk(net, x, y):
    """A Metal2 track from (x, y) left to the trunk of net, with its Via2."""
    xt = trunk_x[net]
    rect("Metal2", xt - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
    via("Via2", xt, y)
    trunk_reach[net].append(y)


#------------------------------------------------------------------------------
# Transistor rows
#------------------------------------------------------------------------------
def expand(device, gate, source, drain, name):
    """Segments of one schematic transistor: (params, gate, source, drain, name)."""
    width = device["w"] / device["segments"]
    if abs(width * 100 - round(width * 100)) > 1e-6:
        sys.exit(f"{name}: w = {device['w']} um does not split into {device['segments']} segments on the 10 nm grid")
    count = fingers(width, device["finger_max"])
    params = {"w": um(width), "l": um(device["l"]), "ng": str(count)}
    return [(params, gate, source, drain, name)] * device["segments"]


def dummy(device, tie):
    width = min(device["finger_max"], device["w"] / device["segments"])
    return ({"w": um(width), "l": um(device["l"]), "ng": "1"}, tie, tie, tie, "dummy")


def mos_row(kind, x0, y0, segments):
    """Draw one row of transistors with its active bottom at y0.

    Each source and drain strip drops a Via1 on the Metal2 track of its net
    above it; each gate has a poly bar below the active and a Metal1 stub to the
    Metal2 track of its gate net. Returns the row's top and right edge."""
    pcell = "pmosHV" if kind == "p" else "nmosHV"
    nets = list(dict.fromkeys(net for _, _, source, drain, _ in segments for net in (source, drain)))
    gates = list(dict.fromkeys(gate for _, gate, _, _, name in segments if name != "dummy"))
    track_y = {net: y0 + 0.5 + n * TRACK_PITCH for n, net in enumerate(nets)}
    gate_y = {net: y0 - 1.4 - n * GATE_PITCH for n, net in enumerate(gates)}

    x, strips, height = x0, [], 0.0
    for params, gate, source, drain, name in segments:
        cell = place(pcell, params, x, y0)
        active = shapes_of(cell, "Activ", x, y0)[0]
        height = max(height, active.height())
        metal = [box for box in shapes_of(cell, "Metal1", x, y0)
                 if box.height() > min(1.0, 0.5 * active.height()) and box.bottom >= active.bottom - 0.2]
        polys = shapes_of(cell, "GatPoly", x, y0)
        for n, box in enumerate(metal):
            strips.append((box.center().x, source if n % 2 == 0 else drain))

        # gate contacts on a poly bar below the active
        left, right = polys[0].left, polys[-1].right
        for box in polys:
            rect("GatPoly", box.left, y0 - 0.80, box.right, box.bottom + 0.01)
        rect("GatPoly", left, y0 - 0.80, right, y0 - 0.40)
        xc = left + 0.15
        if xc + 0.16 > right - 0.15 + 1e-9:
            xc = (left + right) / 2 - 0.08      # a short gate takes one centred contact
        while xc + 0.16 <= right - 0.07 + 1e-9:
            rect("Cont", xc, y0 - 0.68, xc + 0.16, y0 - 0.52)
            xc += 0.50
        rect("Metal1", left, y0 - 0.74, right, y0 - 0.46)
        if name == "dummy":
            first = metal[0].center().x
            rect("Metal1", first - STRIP_WIDTH / 2, y0 - 0.74, left + 0.3, y0 + 0.3)
        else:
            xs = (left + right) / 2
            rect("Metal1", xs - 0.14, min(gate_y.values()) - 0.25, xs + 0.14, y0 - 0.46)
            via("Via1", xs, gate_y[gate])
        x = active.right + DEVICE_GAP

    strip_top = max(height, max(track_y.values()) - y0 + 0.35)
    for xs, net in strips:
        rect("Metal1", xs - STRIP_WIDTH / 2, y0, xs + STRIP_WIDTH / 2, y0 + strip_top)
        via("Via1", xs, track_y[net])
    for net, y in track_y.items():
        to_trunk(net, max(xs for xs, each in strips if each == net), y)
    for net, y in gate_y.items():
        to_trunk(net, x - DEVICE_GAP, y)
    return y0 + strip_top + 0.2, x - DEVICE_GAP


def row_depth(segments):
    """Distance from the active bottom down to the lowest gate track's edge."""
    gates = {gate for _, gate, _, _, name in segments if name != "dummy"}
    return 1.4 + (len(gates) - 1) * GATE_PITCH + 0.4


def stack_rows(kind, x0, y0, rows):
    """Rows one above the other from y0; returns the top and the right edge."""
    right = x0
    for segments in rows:
        y0 += row_depth(segments)
        y0, edge = mos_row(kind, x0, y0, segments)
        right = max(right, edge)
        y0 += ROW_GAP
    return y0 - ROW_GAP, right


#------------------------------------------------------------------------------
# Taps
#------------------------------------------------------------------------------
def tap_ring(pcell, x1, y1, x2, y2, net, middles=()):
    """A ring of tap strips inside the box, tied to the trunk of net, with more
    horizontal strips at the heights in middles."""
    gap = 0.4
    length_h = x2 - x1
    length_v = (y2 - y1) - 2 * (TAP_WIDTH + gap)

    def params(w, l):
        return {"w": um(w), "l": um(l)}

    place(pcell, params(length_h, TAP_WIDTH), x1, y1)
    place(pcell, params(length_h, TAP_WIDTH), x1, y2 - TAP_WIDTH)
    for ym in middles:
        place(pcell, params(length_h - 2 * (TAP_WIDTH + gap), TAP_WIDTH), x1 + TAP_WIDTH + gap, ym)
    for xv in (x1, x2 - TAP_WIDTH):
        place(pcell, params(TAP_WIDTH, length_v), xv, y1 + TAP_WIDTH + gap)
        # Metal1 bridges over the corner gaps
        rect("Metal1", xv + 0.2, y1 + 0.3, xv + TAP_WIDTH - 0.2, y1 + TAP_WIDTH + gap + 0.5)
        rect("Metal1", xv + 0.2, y2 - 0.3, xv + TAP_WIDTH - 0.2, y2 - TAP_WIDTH - gap - 0.5)
    for ym in middles:
        rect("Metal1", x1 + 0.5, ym + 0.3, x1 + TAP_WIDTH + gap + 0.5, ym + TAP_WIDTH - 0.3)
        rect("Metal1", x2 - TAP_WIDTH - gap - 0.5, ym + 0.3, x2 - 0.5, ym + TAP_WIDTH - 0.3)
    for y in (y1 + TAP_WIDTH / 2, y2 - TAP_WIDTH / 2, *(ym + TAP_WIDTH / 2 for ym in middles)):
        via("Via1", x1 + 1.0, y)
        to_trunk(net, x1 + 1.0, y)


def ringed_rows(kind, pcell, net, y_ring, lower, upper):
    """Two groups of rows in a ring of taps on net, with a strip of taps
    between them, from y_ring up; returns the ring's top and right edge."""
    lower_top, lower_right = stack_rows(kind, x_rows, y_ring + TAP_WIDTH + 1.0, lower)
    middle = lower_top + 1.0
    upper_top, upper_right = stack_rows(kind, x_rows, middle + TAP_WIDTH + 1.0, upper)
    ring_top = upper_top + 1.0 + TAP_WIDTH
    ring_right = max(lower_right, upper_right) + 2.0 + TAP_WIDTH
    tap_ring(pcell, x_ring, y_ring, ring_right, ring_top, net, middles=[middle])
    return ring_top, ring_right


#------------------------------------------------------------------------------
# Segment order
#------------------------------------------------------------------------------
def abba(a, b):
    """A B B A from two equal lists of segments (A B for one segment each)."""
    half = len(a) // 2
    return a[:half] + b + a[half:] if half else a + b


def with_dummies(segments, device, tie):
    return [dummy(device, tie)] + segments + [dummy(device, tie)]


def pair_rows(a, b, device):
    """Cross-coupled rows, B A A B under A B B A, half of each device a row."""
    half = len(a) // 2
    lower = abba(b[half:], a[half:])
    upper = abba(a[:half], b[:half])
    return [with_dummies(lower, device, "TAIL"), with_dummies(upper, device, "TAIL")]


def via_stack(bottom, top_layer, x, y):
    """Two by two vias, so that each metal between is large enough (Mn.d)."""
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2}, x, y)


#------------------------------------------------------------------------------
# Segments
#------------------------------------------------------------------------------
m1a = expand(PAIR_SOURCE, "GN", "TAIL", "SA",  "XM1A")
m2a = expand(PAIR_SOURCE, "GP", "TAIL", "SB",  "XM2A")
m1b = expand(PAIR_DRAIN,  "GN", "SA",   "TRA", "XM1B")
m2b = expand(PAIR_DRAIN,  "GP", "SB",   "TRB", "XM2B")
pair = pair_rows(m1b, m2b, PAIR_DRAIN) + pair_rows(m1a, m2a, PAIR_SOURCE)

# mirror load, one row a level of the stacks
load_t3 = expand(LOAD_TOP, "TRA", "LA2", "TRA", "XM3T")
load_t4 = expand(LOAD_TOP, "TRA", "LB2", "TRB", "XM4T")
levels = {}
for level, source3, drain3, source4, drain4 in (("A", "AVSS", "LA0", "AVSS", "LB0"),
                                                ("B", "LA0",  "LA1", "LB0",  "LB1"),
                                                ("C", "LA1",  "LA2", "LB1",  "LB2")):
    levels[level] = (expand(LOAD_STACK, "TRA", source3, drain3, "XM3" + level),
                     expand(LOAD_STACK, "TRA", source4, drain4, "XM4" + level))
# input switches' nMOS and the load ties, mirrored about the row's centre
switch_n = (expand(LOAD_TIE, "BONB", "AVSS", "TRA", "XRA") + expand(SWITCH_N, "CON", "INP", "GP", "XSNP")
            + expand(SWITCH_N, "CON", "INN", "GN", "XSNN") + expand(LOAD_TIE, "BONB", "AVSS", "TRB", "XRB"))
nmos_rows = [
    with_dummies(switch_n, SWITCH_N, "AVSS"),
    expand(STAGE2_N, "TRB", "AVSS", "OUT", "XM6"),
    with_dummies(levels["A"][0] + levels["A"][1], LOAD_STACK, "AVSS"),
    with_dummies(levels["B"][1] + levels["B"][0], LOAD_STACK, "AVSS"),
    with_dummies(levels["C"][0] + levels["C"][1], LOAD_STACK, "AVSS"),
    with_dummies(abba(load_t3, load_t4), LOAD_TOP, "AVSS"),
]

# XMT amid the copies of XM7
xm7 = [segment for _ in range(STAGE2_P_COUNT) for segment in expand(STAGE2_P, "VBP", "AVDD", "OUT", "XM7")]
half = len(xm7) // 2
pmos_row = with_dummies(xm7[:half] + expand(TAIL, "VBP", "AVDD", "TAIL", "XMT") + xm7[half:], STAGE2_P, "AVDD")

# input switches' pMOS and the power-down clamps, mirrored about XKT
switch_p = (expand(CLAMP, "CLPB", "AVDD", "SA", "XKSA") + expand(CLAMP, "CLPB", "AVDD", "GN", "XKN")
            + expand(SWITCH_P, "CONB", "INN", "GN", "XSPN") + expand(CLAMP, "CLPB", "AVDD", "TAIL", "XKT")
            + expand(SWITCH_P, "CONB", "INP", "GP", "XSPP") + expand(CLAMP, "CLPB", "AVDD", "GP", "XKP")
            + expand(CLAMP, "CLPB", "AVDD", "SB", "XKSB"))
switch_row = with_dummies(switch_p, SWITCH_P, "AVDD")

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# Left to right: Cc, Rz, the channel of trunks, then the transistors. Bottom
# to top: XM6 and the mirror load inside a ring of substrate ties, the input
# pair in its own n-well on TAIL, then the AVDD pMOS row.
rz_count = max(1, math.ceil(RZ_L / RZ_SEGMENT_MAX - 1e-9))
rz_pieces = [round(RZ_L / rz_count, 2)] * (rz_count - 1)
rz_pieces.append(round(RZ_L - sum(rz_pieces), 2))

x_cap = 0.0
x_rz = x_cap + CC_SIDE + 0.6 + 3.0
x_channel = x_rz + rz_count * RZ_PITCH + 3.0
for n, net in enumerate(TRUNKS):
    trunk_x[net] = x_channel + n * TRUNK_PITCH
x_ring = x_channel + len(TRUNKS) * TRUNK_PITCH + 1.0
x_rows = x_ring + TAP_WIDTH + 2.0

#------------------------------------------------------------------------------
# nMOS: XM6 and the mirror load, in a ring of substrate ties
#------------------------------------------------------------------------------
# A strip of ties across the middle keeps the centre of the mirror rows
# within the 20 um of LU.b; the ring alone left them 22.7 um away.
y_ring = 0.0
ring_top, ring_right = ringed_rows("n", "ptap1", "AVSS", y_ring, nmos_rows[:2], nmos_rows[2:])

#------------------------------------------------------------------------------
# Input pair: one n-well on TAIL
#------------------------------------------------------------------------------
well_bottom = ring_top + WELL_MARGIN + 1.0
pair_ring_bottom = well_bottom + WELL_MARGIN
pair_ring_top, pair_right = ringed_rows("p", "ntap1", "TAIL", pair_ring_bottom, pair[:2], pair[2:])
rect("NWell", x_ring - WELL_MARGIN, well_bottom, pair_right + WELL_MARGIN, pair_ring_top + WELL_MARGIN)

#------------------------------------------------------------------------------
# Input switches, clamps, tail and XM7: n-well on AVDD
#------------------------------------------------------------------------------
# well ties below and above the two rows, since LU.a allows 20 um
avdd_well = pair_ring_top + WELL_MARGIN + WELL_SPACE
y_ntap_low = avdd_well + WELL_MARGIN
p_top, p_right = stack_rows("p", x_rows, y_ntap_low + TAP_WIDTH + 0.5, [switch_row, pmos_row])
y_ntap = p_top + 1.0
for y in (y_ntap_low, y_ntap):
    place("ntap1", {"w": um(p_right - x_ring), "l": um(TAP_WIDTH)}, x_ring, y)
    via("Via1", x_ring + 1.0, y + TAP_WIDTH / 2)
    to_trunk("AVDD", x_ring + 1.0, y + TAP_WIDTH / 2)
avdd_top = y_ntap + TAP_WIDTH + WELL_MARGIN
rect("NWell", x_ring - WELL_MARGIN, avdd_well, p_right + WELL_MARGIN, avdd_top)

# one thick-oxide region over every transistor and tap (TGO.e merges closer ones)
rect("ThickGateOx", x_ring - WELL_MARGIN, y_ring - WELL_MARGIN,
     max(ring_right, pair_right, p_right) + WELL_MARGIN, avdd_top)

#------------------------------------------------------------------------------
# Rz: straight resistor pieces in series
#------------------------------------------------------------------------------
y_rz = 2.0
pads = []
for n, piece in enumerate(rz_pieces):
    x = x_rz + n * RZ_PITCH
    cell = place(RZ_DEVICE, {"w": um(RZ_W), "l": um(piece)}, x, y_rz)
    pads.append(shapes_of(cell, "Metal1", x, y_rz))  # bottom pad, top pad
for n in range(len(pads) - 1):
    end = 1 if n % 2 == 0 else 0
    a, b = pads[n][end], pads[n + 1][end]
    rect("Metal1", a.left, a.bottom, b.right, a.top)
cz_pad = pads[0][0]
# an even count of pieces leaves both free ends at the bottom
out_pad = pads[-1][0 if len(pads) % 2 == 0 else 1]


# OUT end: up to Metal4, across to the OUT trunk
out_y = out_pad.bottom - 1.2 if out_pad is pads[-1][0] else out_pad.top + 1.2
ox = out_pad.center().x
rect("Metal1", ox - 0.23, out_pad.center().y, ox + 0.23, out_y)
via_stack("Metal1", "Metal4", ox, out_y)
rect("Metal4", ox - 0.2, out_y - 0.2, trunk_x["OUT"] + 0.2, out_y + 0.2)
via_stack("Metal3", "Metal4", trunk_x["OUT"], out_y)
trunk_reach["OUT"].append(out_y)

# CZ end: up to Metal5, joined to the bottom plate
cz_y = cz_pad.bottom - 1.2
cx = cz_pad.center().x
rect("Metal1", cx - 0.23, cz_pad.center().y, cx + 0.23, cz_y)
via_stack("Metal1", "Metal5", cx, cz_y)

#------------------------------------------------------------------------------
# Cc: cmim, TRB on the top plate
#------------------------------------------------------------------------------
y_cap = y_rz
place("cmim", {"w": um(CC_SIDE), "l": um(CC_SIDE)}, x_cap, y_cap)
rect("Metal5", x_cap + CC_SIDE, cz_y - 0.4, cx + 0.4, cz_y + 0.4)
rect("Metal5", x_cap + CC_SIDE, cz_y - 0.4, x_cap + CC_SIDE + 0.6, y_cap + 1.0)
trb_y = y_cap + CC_SIDE / 2
rect("TopMetal1", x_cap + CC_SIDE - 3.0, trb_y - 1.0, trunk_x["TRB"] + 1.0, trb_y + 1.0)
via_stack("Metal3", "TopMetal1", trunk_x["TRB"], trb_y)
trunk_reach["TRB"].append(trb_y)

#------------------------------------------------------------------------------
# Trunks and port labels
#------------------------------------------------------------------------------
for net, reach in trunk_reach.items():
    if not reach:
        continue
    xt = trunk_x[net]
    rect("Metal3", xt - TRUNK_WIDTH / 2, min(reach) - 0.25, xt + TRUNK_WIDTH / 2, max(reach) + 0.25)
    if net in PORTS:
        y = max(reach)
        rect("Metal3.pin", xt - TRUNK_WIDTH / 2, y - 0.25, xt + TRUNK_WIDTH / 2, y + 0.25)
        top.shapes(layer("Metal3.label")).insert(db.DText(net, xt, y))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
