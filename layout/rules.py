#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rules.py  --  latch-up tie reach and wide-metal spacing
#------------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

#------------------------------------------------------------------------------
# Kit layers and rules
#------------------------------------------------------------------------------
# Layer numbers, derivations and values follow the IHP SG13G2 KLayout DRC deck
# (libs.tech/klayout/tech/drc): its layer definitions, its general derivations
# of pwell, ptap and nact_fet, its rule table and the rules 5.16 M1.e and
# M1.f, 5.17 Mn.e and Mn.f, 5.25 TM2.bR and 7.2 LU.b.
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}
NEEDED = ("Activ", "pSD", "Metal1")

LUB_REACH_UM = 20.0


@dataclass(frozen=True)
class SpaceRule:
    name:     str
    layers:   tuple
    width_um: float     # line wider than this
    run_um:   float     # parallel run longer than this
    space_um: float     # at least this beside it
    exempt:   tuple = ()


# TM2.bR is only a recommended rule in the kit's deck, and is held as a hard one here.
METALN = ("Metal2", "Metal3", "Metal4", "Metal5")
SPACE_RULES = (
    SpaceRule("m1e",   ("Metal1",),     0.30,  1.0, 0.22),
    SpaceRule("m1f",   ("Metal1",),    10.00, 10.0, 0.60),
    SpaceRule("mne",   METALN,          0.39,  1.0, 0.24),
    SpaceRule("mnf",   METALN,         10.00, 10.0, 0.60),
    SpaceRule("tm2br", ("TopMetal2",),  5.00, 50.0, 5.00, exempt=("IND",)),
)

#------------------------------------------------------------------------------
# Reporting limits
#------------------------------------------------------------------------------
# A rule with no wide line facing a neighbour within SEARCH_UM reads
# SEARCH_UM. N+ outside a well in a cell without any tie reads NO_TIE_UM.
SEARCH_UM    = 10.0
NO_TIE_UM    = 1000.0
CIRCLE_SIDES = 256

LEGEND = f"""\
# lub_nplus_areas         N+ areas outside an n-well (N+ Activ in PWell)
# lub_ties                substrate ties (pSD Activ in PWell)
# lub_violations          N+ areas with a point beyond {LUB_REACH_UM:g} um of every tie
# lub_worst_um            largest distance from an N+ point to its nearest tie,
#                         0 with no N+ outside a well, {NO_TIE_UM:g} with no tie
# metal_space_violations  spaces beside a wide line below their rule, all rules
# metal_space_worst_um    smallest space beside a wide line (m1e, mne, tm2br)
# metal_space_margin_um   smallest space less its rule, all rules (below 0 fails)
# RULE_violations         spaces below the rule RULE
# RULE_space_um           smallest space beside a line wide and long enough for RULE
#   m1e    Metal1, wider than 0.3 um, run above 1 um, at least 0.22 um
#   m1f    Metal1, wider than 10 um, run above 10 um, at least 0.6 um
#   mne    Metal2 to Metal5, wider than 0.39 um, run above 1 um, at least 0.24 um
#   mnf    Metal2 to Metal5, wider than 10 um, run above 10 um, at least 0.6 um
#   tm2br  TopMetal2 outside IND, wider than 5 um, run above 50 um, at least 5 um
# A space is the facing distance over the parallel run, searched out to
# {SEARCH_UM:g} um. A rule that finds no such pair reads {SEARCH_UM:g}."""


class RuleError(Exception):
    pass


#------------------------------------------------------------------------------
# Layout access
#------------------------------------------------------------------------------
class Cell:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RuleError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise RuleError(f"{path}: cannot be read ({error})") from None

        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
        self.top = tops[0]
        self.dbu = self.layout.dbu

        for name in NEEDED:
            if self.region(name).is_empty():
                layer, datatype = LAYERS[name]
                raise RuleError(f"{path}: layer {name} ({layer}/{datatype}) is missing from {self.top.name}")

    def units(self, microns):
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


#------------------------------------------------------------------------------
# LU.b: N+ outside a well within reach of a ptap
#------------------------------------------------------------------------------
def disc(radius):
    """Polygon holding the disc of this radius, within 0.01 percent."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (step + 0.5) / CIRCLE_SIDES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def reach(pieces, radius):
    """Points within radius of the convex pieces of the ties."""
    shape = disc(radius)
    covered = db.Region()
    for piece in pieces:
        covered.insert(piece.minkowski_sum(shape, False))
    return covered.merged()


def latchup(cell):
    activ = cell.region("Activ")
    psd = cell.region("pSD")
    pwell = db.Region(cell.top.bbox()) - cell.region("PWell.block") - cell.region("NWell")

    nplus = (activ - (psd + cell.region("nSD.block"))) & pwell
    ties = activ & psd & pwell
    result = {"lub_nplus_areas": nplus.count(), "lub_ties": ties.count()}

    if nplus.is_empty():
        return result | {"lub_violations": 0, "lub_worst_um": 0.0}
    if ties.is_empty():
        return result | {"lub_violations": nplus.count(), "lub_worst_um": NO_TIE_UM}

    # Convex pieces make the Minkowski sums several times faster than rings.
    pieces = [shape.polygon for shape in ties.decompose_convex().each()]
    beyond = nplus - reach(pieces, cell.units(LUB_REACH_UM))
    violations = nplus.overlapping(beyond).count()

    # Bisect for the smallest reach covering every N+ point, to one unit.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle

    return result | {"lub_violations": violations, "lub_worst_um": cell.microns(high)}


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
def line_key(edge):
    """Line through an edge, and the edge's span along it, direction-free."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    offset = dx * edge.p1.y - dy * edge.p1.x
    start = dx * edge.p1.x + dy * edge.p1.y
    end = dx * edge.p2.x + dy * edge.p2.y
    return (dx, dy, offset), min(start, end), max(start, end), math.hypot(dx, dy)


def wide_sides(metal, wide):
    """Sides of the wide parts that are sides of the metal, by line."""
    sides = {}
    for edge in (wide.edges() & metal.edges()).each():
        if edge.length() == 0:
            continue
        key, start, end, _ = line_key(edge)
        sides.setdefault(key, []).append((start, end))
    return sides


def run_beside(edge, sides):
    """Longest stretch of an edge along one wide side."""
    if edge.length() == 0:
        return 0.0
    key, start, end, scale = line_key(edge)
    longest = 0
    for side_start, side_end in sides.get(key, ()):
        longest = max(longest, min(end, side_end) - max(start, side_start))
    return longest / scale


def spacing(cell, rule, metal, pairs):
    """Pairs of one layer that rule applies to, as facing distances."""
    half = cell.units(rule.width_um / 2)
    shape = metal
    for name in rule.exempt:
        shape -= cell.region(name)
    wide = shape.sized(-half).sized(half) & shape
    if wide.is_empty():
        return []

    sides = wide_sides(metal, wide)
    run = cell.units(rule.run_um)
    found = []
    for pair in pairs:
        if max(run_beside(pair.first, sides), run_beside(pair.second, sides)) > run:
            found.append(cell.microns(pair.distance()))
    return found


def metal_spacing(cell):
    search = cell.units(SEARCH_UM)
    layers = {name for rule in SPACE_RULES for name in rule.layers}
    metals, pairs = {}, {}
    for name in sorted(layers):
        metals[name] = cell.region(name)
        checked = metals[name].space_check(search, False, db.Metrics.Projection)
        pairs[name] = [pair for pair in checked.each() if pair.distance() > 0]

    result = {}
    for rule in SPACE_RULES:
        spaces = []
        for name in rule.layers:
            spaces += spacing(cell, rule, metals[name], pairs[name])
        result[rule.name] = spaces
    return result


#------------------------------------------------------------------------------
# Measurement of all files
#------------------------------------------------------------------------------
def measure(paths):
    cells = [Cell(path) for path in paths]
    if not cells:
        raise RuleError("no GDS file given")

    figures = {"lub_nplus_areas": 0, "lub_ties": 0, "lub_violations": 0, "lub_worst_um": 0.0}
    spaces = {rule.name: [] for rule in SPACE_RULES}
    notes = []
    for cell in cells:
        lub = latchup(cell)
        for name in ("lub_nplus_areas", "lub_ties", "lub_violations"):
            figures[name] += lub[name]
        figures["lub_worst_um"] = max(figures["lub_worst_um"], lub["lub_worst_um"])

        found = metal_spacing(cell)
        under = 0
        for rule in SPACE_RULES:
            spaces[rule.name] += found[rule.name]
            under += sum(space < rule.space_um - 1e-9 for space in found[rule.name])
        smallest = min(min(found[rule.name], default=SEARCH_UM) for rule in SPACE_RULES)
        notes.append(f"# {cell.path.name}, top cell {cell.top.name}: LU.b {lub['lub_violations']} over "
                     f"(worst {lub['lub_worst_um']:.3f} um), wide metal {under} under "
                     f"(smallest {smallest:.3f} um)")

    violations, margin = 0, math.inf
    for rule in SPACE_RULES:
        found = spaces[rule.name]
        count = sum(space < rule.space_um - 1e-9 for space in found)
        smallest = min(found, default=SEARCH_UM)
        figures[f"{rule.name}_violations"] = count
        figures[f"{rule.name}_space_um"] = smallest
        violations += count
        margin = min(margin, smallest - rule.space_um)

    figures["metal_space_violations"] = violations
    figures["metal_space_worst_um"] = min(figures[f"{name}_space_um"] for name in ("m1e", "mne", "tm2br"))
    figures["metal_space_margin_um"] = margin
    return figures, notes


ORDER = ("lub_violations", "lub_worst_um", "lub_nplus_areas", "lub_ties",
         "metal_space_violations", "metal_space_worst_um", "metal_space_margin_um")


def report(figures, notes):
    lines = [LEGEND] + notes
    names = list(ORDER) + [name for name in figures if name not in ORDER]
    for name in names:
        value = figures[name]
        lines.append(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines)


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print("usage: python3 layout/rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(arguments)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    print(report(figures, notes))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
