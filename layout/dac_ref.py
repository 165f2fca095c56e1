#------------------------------------------------------------------------------
# dac_ref.py  --  layout of the trim DACs' reference
#------------------------------------------------------------------------------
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
OUTPUT = ROOT / "build/gds/dac_ref.gds"

#------------------------------------------------------------------------------
# Device sizes (cells/dac_ref.sp), in um
#------------------------------------------------------------------------------
# Each transistor is drawn as equal parallel segments of one finger. The
# replica keeps the op-amp pair's 12.5 um fingers on its 2 um halves; its
# 5 um halves are split in two so that both get a common centroid. XMN1's
# four 1 um fingers are four devices, as the DACs' XMN2 are.
#                    w      l      segments
REPLICA_SOURCE = dict(w=12.5, l=5.0,  segments=2)   # XRA1, XRB1
REPLICA_DRAIN  = dict(w=25.0, l=2.0,  segments=2)   # XRA2, XRB2
COPY           = dict(w=2.5,  l=2.5,  segments=1)   # XMR, XRT
LEVEL          = dict(w=10.0, l=10.0, segments=1)   # XRC1, XRC2
MIRROR         = dict(w=4.0,  l=60.0, segments=1)   # XNA, XNB
DIODE          = dict(w=4.0,  l=60.0, segments=4)   # XMN1
TIE            = dict(w=0.5,  l=0.45, segments=1)   # XTT, XTG, XTD, XTN
RR_W           = 0.5                                 # XRR w
RR_L           = 300.0                               # XRR l
RR_PIECES      = 4                                   # straight pieces, even

#------------------------------------------------------------------------------
# Drawing rules used by the routing, in um
#------------------------------------------------------------------------------
DEVICE_GAP    = 1.0    # active to active inside a row
ROW_GAP       = 0.8    # metal of one row to the next
STRIP_WIDTH   = 0.28   # source and drain Metal1, widened for Via1
TRACK_WIDTH   = 0.30   # Metal2 tracks
TRACK_PITCH   = 0.80
GATE_PITCH    = 0.70
UPRIGHT_PITCH = 1.20   # upright row's tracks, apart for their via stacks
TRUNK_WIDTH   = 0.36   # Metal3 trunks
TRUNK_PITCH   = 1.00
VIA           = 0.19
TAP_WIDTH     = 1.0    # ntap1 narrower than 1 um breaks NBL.a
WELL_MARGIN   = 0.8    # NWell and ThickGateOx past active
WELL_SPACE    = 2.4    # between wells of different nets
RR_PITCH      = 2.0    # resistor pieces side by side
RR_CLEAR      = 3.0    # resistor to the transistors' wells and oxide

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25)}

PORTS = ["AVDD", "AVSS", "VBP", "NR", "BONB"]
LABELLED = ["GA", "GB", "RT", "SA", "SB", "DB"]
TRUNKS = ["AVDD", "VBP", "GB", "GA", "RT", "SA", "SB", "DB", "NR", "GC", "BONB", "AVSS"]

#------------------------------------------------------------------------------
# Layout and shape helpers
#------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_ref")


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


def via_stack(bottom, top_layer, x, y):
    """Two by two vias, so that each metal between is large enough (Mn.d)."""
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2}, x, y)


#------------------------------------------------------------------------------
# Trunks of the routing channel
#------------------------------------------------------------------------------
# Every net runs on one vertical Metal3 trunk left of the transistors; each
# row's Metal2 tracks end on their trunks.
X_CHANNEL = 0.0
trunk_x = {net: X_CHANNEL + n * TRUNK_PITCH for n, net in enumerate(TRUNKS)}
trunk_reach = {net: [] for net in TRUNKS}


def to_trunk(net, x, y):
    """A Metal2 track from (x, y) left to the trunk of net, with its Via2."""
    xt = trunk_x[net]
    rect("Metal2", xt - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
    via("Via2", xt, y)
    trunk_reach[net].append(y)


def over_trunk(net, bottom, x, y):
    """From the metal bottom at (x, y) up to Metal4 and left to the trunk of
    net, over the transistors between."""
    via_stack(bottom, "Metal4", x, y)
    rect("Metal4", trunk_x[net] - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via_stack("Metal3", "Metal4", trunk_x[net], y)
    trunk_reach[net].append(y)


#------------------------------------------------------------------------------
# Transistor rows
#------------------------------------------------------------------------------
def expand(device, gate, source, drain, name):
    """Segments of one schematic transistor: (params, gate, source, drain, name)."""
    width = device["w"] / device["segments"]
    if abs(width * 100 - round(width * 100)) > 1e-6:
        sys.exit(f"{name}: w = {device['w']} um does not split into {device['segments']} segments on the 10 nm grid")
    params = {"w": um(width), "l": um(device["l"]), "ng": "1"}
    return [(params, gate, source, drain, name)] * device["segments"]


def dummy(device, tie):
    width = device["w"] / device["segments"]
    return ({"w": um(width), "l": um(device["l"]), "ng": "1"}, tie, tie, tie, "dummy")


def with_dummies(segments, device, tie):
    return [dummy(device, tie)] + segments + [dummy(device, tie)]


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
def tap_ring(pcell, x1, y1, x2, y2, net, middles=(), channel=True):
    """A ring of tap strips inside the box, with more horizontal strips at the
    heights in middles; tied to the trunk of net on Metal2 if channel."""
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
        if not channel:
            break
        via("Via1", x1 + 1.0, y)
        to_trunk(net, x1 + 1.0, y)


def ringed_rows(kind, pcell, net, y_ring, groups):
    """Groups of rows in a ring of taps on net, with a strip of taps between
    each two, from y_ring up; returns the ring's top and right edge."""
    y, right, middles = y_ring + TAP_WIDTH + 1.0, x_rows, []
    for n, group in enumerate(groups):
        if n:
            middles.append(y + 1.0)
            y += 2.0 + TAP_WIDTH
        y, edge = stack_rows(kind, x_rows, y, group)
        right = max(right, edge)
    ring_top = y + 1.0 + TAP_WIDTH
    ring_right = right + 2.0 + TAP_WIDTH
    tap_ring(pcell, x_ring, y_ring, ring_right, ring_top, net, middles=middles)
    return ring_top, ring_right


#------------------------------------------------------------------------------
# Upright long transistors
#------------------------------------------------------------------------------
def turned(name, trans, x1, y1, x2, y2):
    """A rectangle given in a placed PCell's own frame."""
    box = trans * db.DBox(x1, y1, x2, y2)
    rect(name, box.left, box.bottom, box.right, box.top)


def upright_row(x0, y0, y_tap, segments):
    """nMOS turned a quarter, side by side from x0 with the active bottom at
    y0, each gate's poly bar on the right of its active.

    Sources go down on Metal1 to the tap at y_tap, so they must all be the
    tap's net. Drain and gate risers drop a Via1 on the Metal2 track of their
    net above the row. Returns the tracks' heights, their top and the row's
    right edge."""
    length = max(float(params["l"][:-1]) for params, *_ in segments)
    nets = list(dict.fromkeys(net for _, gate, _, drain, _ in segments for net in (drain, gate)))
    track_y = {net: y0 + length + 1.6 + n * UPRIGHT_PITCH for n, net in enumerate(nets)}

    x, risers = x0, []
    for params, gate, _, drain, _ in segments:
        width, gate_length = float(params["w"][:-1]), float(params["l"][:-1])
        turn = db.DTrans(db.DTrans.R90, db.DVector(x + width, y0))
        cell = layout.create_cell("nmosHV", "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), turn))

        # gate bar and its Metal1, as mos_row draws them below a flat device
        poly_bottom, poly_top = 0.34, 0.34 + gate_length
        turned("GatPoly", turn, poly_bottom, -0.80, poly_top, -0.17)
        yc = poly_bottom + 0.15
        while yc + 0.16 <= poly_top - 0.07 + 1e-9:
            turned("Cont", turn, yc, -0.68, yc + 0.16, -0.52)
            yc += 0.50
        turned("Metal1", turn, poly_bottom, -0.74, poly_top, -0.46)

        rect("Metal1", x, y_tap, x + width, y0 + 0.23)
        risers.append((x + width / 2, y0 + gate_length + 0.45, drain))
        risers.append((x + width + 0.6, y0 + poly_bottom, gate))
        x += width + 0.8 + DEVICE_GAP

    for xr, bottom, net in risers:
        rect("Metal1", xr - 0.14, bottom, xr + 0.14, track_y[net] + 0.2)
        via("Via1", xr, track_y[net])
    return track_y, max(track_y.values()) + 0.35, x - DEVICE_GAP


#------------------------------------------------------------------------------
# Segments
#------------------------------------------------------------------------------
# replica, B A under A B in each pair of rows, as the op-amp draws its pair
ra1 = expand(REPLICA_SOURCE, "GA", "RT", "SA", "XRA1")
rb1 = expand(REPLICA_SOURCE, "GB", "RT", "SB", "XRB1")
ra2 = expand(REPLICA_DRAIN,  "GA", "SA", "NR", "XRA2")
rb2 = expand(REPLICA_DRAIN,  "GB", "SB", "DB", "XRB2")
replica_rows = [with_dummies(rb2[1:] + ra2[1:], REPLICA_DRAIN, "RT"),
                with_dummies(ra2[:1] + rb2[:1], REPLICA_DRAIN, "RT"),
                with_dummies(rb1[1:] + ra1[1:], REPLICA_SOURCE, "RT"),
                with_dummies(ra1[:1] + rb1[:1], REPLICA_SOURCE, "RT")]

# the two copies of VBP, which set the gate step and the tail together
copy_row = with_dummies(expand(COPY, "VBP", "AVDD", "GB", "XMR") + expand(COPY, "VBP", "AVDD", "RT", "XRT"),
                        COPY, "AVDD")

# level diodes and the power-down ties
level_row = (expand(LEVEL, "GA", "GC", "GA", "XRC2") + expand(LEVEL, "GC", "AVSS", "GC", "XRC1")
             + expand(TIE, "BONB", "AVSS", "RT", "XTT") + expand(TIE, "BONB", "AVSS", "GB", "XTG")
             + expand(TIE, "BONB", "AVSS", "DB", "XTD") + expand(TIE, "BONB", "AVSS", "NR", "XTN"))

# the difference mirror and the reference diode
mirror_row = (expand(MIRROR, "DB", "AVSS", "DB", "XNB") + expand(MIRROR, "DB", "AVSS", "NR", "XNA")
              + expand(DIODE, "NR", "AVSS", "NR", "XMN1"))

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# Left to right: the channel of trunks, a column of rows, the resistor and
# the mirror with the reference diode XMN1. The column
# holds, bottom to top, the level diodes and ties in a ring of substrate
# ties, the replica in its own n-well on RT, then XMR and XRT on AVDD. The
# resistor and the mirror reach their trunks on Metal4, over the column.
x_ring = X_CHANNEL + len(TRUNKS) * TRUNK_PITCH + 1.0
x_rows = x_ring + TAP_WIDTH + 2.0

#------------------------------------------------------------------------------
# Level diodes and ties, in a ring of substrate ties
#------------------------------------------------------------------------------
y_ring = 0.0
ring_top, ring_right = ringed_rows("n", "ptap1", "AVSS", y_ring, [[level_row]])

#------------------------------------------------------------------------------
# Replica: one n-well on RT
#------------------------------------------------------------------------------
well_bottom = ring_top + WELL_MARGIN + 1.0
pair_ring_bottom = well_bottom + WELL_MARGIN
pair_ring_top, pair_right = ringed_rows("p", "ntap1", "RT", pair_ring_bottom, [replica_rows[:2], replica_rows[2:]])
rect("NWell", x_ring - WELL_MARGIN, well_bottom, pair_right + WELL_MARGIN, pair_ring_top + WELL_MARGIN)

#------------------------------------------------------------------------------
# XMR and XRT: n-well on AVDD
#------------------------------------------------------------------------------
avdd_well = pair_ring_top + WELL_MARGIN + WELL_SPACE
y_ntap_low = avdd_well + WELL_MARGIN
p_top, p_right = stack_rows("p", x_rows, y_ntap_low + TAP_WIDTH + 0.5, [copy_row])
y_ntap = p_top + 1.0
for y in (y_ntap_low, y_ntap):
    place("ntap1", {"w": um(p_right + 2.0 - x_ring), "l": um(TAP_WIDTH)}, x_ring, y)
    via("Via1", x_ring + 1.0, y + TAP_WIDTH / 2)
    to_trunk("AVDD", x_ring + 1.0, y + TAP_WIDTH / 2)
avdd_top = y_ntap + TAP_WIDTH + WELL_MARGIN
rect("NWell", x_ring - WELL_MARGIN, avdd_well, p_right + 2.0 + WELL_MARGIN, avdd_top)

# one thick-oxide region over the column's transistors and taps (TGO.e
# merges closer ones)
column_right = max(ring_right, pair_right, p_right + 2.0) + WELL_MARGIN
rect("ThickGateOx", x_ring - WELL_MARGIN, y_ring - WELL_MARGIN, column_right, avdd_top)

#------------------------------------------------------------------------------
# XRR: straight rppd pieces in series, GB to GA
#------------------------------------------------------------------------------
rr_pieces = [round(RR_L / RR_PIECES, 2)] * (RR_PIECES - 1)
rr_pieces.append(round(RR_L - sum(rr_pieces), 2))

x_rr = column_right + RR_CLEAR
y_rr = 4.0
pads = []
for n, piece in enumerate(rr_pieces):
    x = x_rr + n * RR_PITCH
    cell = place("rppd", {"w": um(RR_W), "l": um(piece)}, x, y_rr)
    pads.append(shapes_of(cell, "Metal1", x, y_rr))  # bottom pad, top pad
for n in range(len(pads) - 1):
    end = 1 if n % 2 == 0 else 0
    a, b = pads[n][end], pads[n + 1][end]
    rect("Metal1", a.left, a.bottom, b.right, a.top)

# both free ends at the bottom
for pad, net, drop in ((pads[0][0], "GB", 1.2), (pads[-1][0], "GA", 2.4)):
    xp, yp = pad.center().x, pad.bottom - drop
    rect("Metal1", xp - 0.23, pad.center().y, xp + 0.23, yp)
    over_trunk(net, "Metal1", xp, yp)
rr_right = x_rr + (RR_PIECES - 1) * RR_PITCH + RR_W

#------------------------------------------------------------------------------
# Mirror and XMN1: upright, in a ring of substrate ties
#------------------------------------------------------------------------------
# Turned a quarter, the six 60 um gates stand side by side in the column's
# height. Laid flat, XMN1 alone made the cell 242 um wide.
x_upright_ring = rr_right + RR_CLEAR
y_upright_ring = y_ring
x_upright = x_upright_ring + TAP_WIDTH + 2.0
upright_tracks, upright_top, upright_right = upright_row(x_upright, y_upright_ring + TAP_WIDTH + 1.5,
                                                        y_upright_ring + TAP_WIDTH / 2, mirror_row)
upright_ring_top = upright_top + 1.0 + TAP_WIDTH
upright_ring_right = upright_right + 2.0 + TAP_WIDTH
tap_ring("ptap1", x_upright_ring, y_upright_ring, upright_ring_right, upright_ring_top, "AVSS", channel=False)
over_trunk("AVSS", "Metal1", x_upright_ring + TAP_WIDTH / 2, upright_ring_top - TAP_WIDTH / 2)
x_stack = x_upright - 0.8
for net, y in upright_tracks.items():
    rect("Metal2", x_stack, y - TRACK_WIDTH / 2, upright_right, y + TRACK_WIDTH / 2)
    over_trunk(net, "Metal2", x_stack, y)
rect("ThickGateOx", x_upright_ring - WELL_MARGIN, y_upright_ring - WELL_MARGIN,
     upright_ring_right + WELL_MARGIN, upright_ring_top + WELL_MARGIN)

#------------------------------------------------------------------------------
# Trunks, port pins and net labels
#------------------------------------------------------------------------------
# Port trunks run down to the cell's bottom edge and carry their pins there.
bottom = top.dbbox().bottom
for net, reach in trunk_reach.items():
    xt = trunk_x[net]
    low = bottom if net in PORTS else min(reach) - 0.25
    rect("Metal3", xt - TRUNK_WIDTH / 2, low, xt + TRUNK_WIDTH / 2, max(reach) + 0.25)
    if net in PORTS:
        rect("Metal3.pin", xt - TRUNK_WIDTH / 2, bottom, xt + TRUNK_WIDTH / 2, bottom + 0.5)
        top.shapes(layer("Metal3.label")).insert(db.DText(net, xt, bottom + 0.25))
    elif net in LABELLED:
        top.shapes(layer("Metal3.label")).insert(db.DText(net, xt, max(reach)))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
