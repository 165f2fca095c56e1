#------------------------------------------------------------------------------
# test_rules.py  --  latch-up reach and wide-metal spacing measurement
#------------------------------------------------------------------------------
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, PWELL_BLOCK, IND = (rules.LAYERS[name] for name in ("Activ", "pSD", "NWell", "PWell.block", "IND"))
METAL1, METAL2, METAL3, TOPMETAL2 = (rules.LAYERS[name] for name in ("Metal1", "Metal2", "Metal3", "TopMetal2"))

# Measured distances hold to one database unit
SLACK = 0.0015


#------------------------------------------------------------------------------
# Layout builders
#------------------------------------------------------------------------------
def tie(x, y, size=2.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


# A Metal1 scrap and a tie far from everything keep the needed layers present.
SCRAP = [(METAL1, (-200, -180, -199.8, -179.8))]
BASE = SCRAP + tie(-200, -200)


def write(path, shapes, base=BASE, tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for (layer, datatype), (x1, y1, x2, y2) in shapes + base:
        box = db.DBox(x1, y1, x2, y2)
        cells[0].shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, **options):
    figures, _ = rules.measure([write(tmp_path / "cell.gds", shapes, **options)])
    return figures


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures_of(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("#"):
            name, value = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line).groups()
            found[name] = float(value)
    return found


#------------------------------------------------------------------------------
# LU.b: distance from N+ to a tie
#------------------------------------------------------------------------------
def nplus_beside(far, side):
    """A tie at the origin and N+ whose far end lies far from it, on one side."""
    near = 3.0
    if side == "right":
        strip = (2 + near, 0, 2 + far, 2)
    else:
        strip = (-far, 0, -near, 2)
    return tie(0, 0) + [(ACTIV, strip)]


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("far, over", [(19.9, 0), (20.1, 1)])
def test_lub_straight(tmp_path, side, far, over):
    figures = measure(tmp_path, nplus_beside(far, side))
    assert figures["lub_violations"] == over
    assert figures["lub_worst_um"] == pytest.approx(far, abs=SLACK)
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 2


@pytest.mark.parametrize("corner, over", [(14.0, 0), (14.3, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, corner, over):
    # Far corner at 19.80 and 20.22 um, so a square or Manhattan reach fails one case.
    shapes = tie(0, 0) + [(ACTIV, (2 + corner - 1, 2 + corner - 1, 2 + corner, 2 + corner))]
    figures = measure(tmp_path, shapes)
    assert figures["lub_violations"] == over
    assert figures["lub_worst_um"] == pytest.approx(corner * 2 ** 0.5, abs=0.003)


def test_lub_nearest_tie_counts(tmp_path):
    shapes = nplus_beside(30, "right") + tie(40, 0)
    figures = measure(tmp_path, shapes)
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=SLACK)


def test_lub_ignores_nplus_in_nwell(tmp_path):
    shapes = nplus_beside(19.0, "right") + [(ACTIV, (60, 0, 70, 2)), (NWELL, (58, -2, 72, 4))]
    figures = measure(tmp_path, shapes)
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=SLACK)


def test_lub_ignores_nplus_under_pwell_block(tmp_path):
    shapes = nplus_beside(19.0, "right") + [(ACTIV, (60, 0, 70, 2)), (PWELL_BLOCK, (58, -2, 72, 4))]
    assert measure(tmp_path, shapes)["lub_nplus_areas"] == 1


def test_lub_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-2, -2, 4, 4)), (ACTIV, (5, 0, 8, 2))]
    figures = measure(tmp_path, shapes, base=SCRAP)
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == rules.NO_TIE_UM


def test_lub_guard_ring_hole(tmp_path):
    # N+ centre 21 um inside a 4 um ring of tie, so a filled ring would read 0
    ring = [(0, 0, 50, 4), (0, 46, 50, 50), (0, 0, 4, 50), (46, 0, 50, 50)]
    shapes = [(ACTIV, box) for box in ring]
    shapes += [(PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)) for x1, y1, x2, y2 in ring]
    figures = measure(tmp_path, shapes + [(ACTIV, (22, 22, 28, 28))], base=SCRAP)
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=SLACK)


def test_lub_no_nplus_reads_zero(tmp_path):
    figures = measure(tmp_path, [])
    assert figures["lub_nplus_areas"] == 0
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == 0


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
def pair(layer, width, space, run=2.0, neighbour=0.2, order="wide_left", length=None):
    """A wide line and a neighbour facing it over run, the wide one on one side."""
    length = length or run
    if order == "wide_left":
        return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + neighbour, run))]
    return [(layer, (neighbour + space, 0, neighbour + space + width, length)), (layer, (0, 0, neighbour, run))]


ORDERS = ["wide_left", "wide_right"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, over", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_space(tmp_path, order, space, over):
    figures = measure(tmp_path, pair(METAL2, 0.4, space, order=order))
    assert figures["mne_violations"] == over
    assert figures["metal_space_violations"] == over
    assert figures["mne_space_um"] == pytest.approx(space, abs=SLACK)
    assert figures["metal_space_worst_um"] == pytest.approx(space, abs=SLACK)
    assert figures["metal_space_margin_um"] == pytest.approx(space - 0.24, abs=SLACK)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, over", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, order, space, over):
    figures = measure(tmp_path, pair(METAL1, 0.31, space, order=order))
    assert figures["m1e_violations"] == over
    assert figures["m1e_space_um"] == pytest.approx(space, abs=SLACK)
    assert figures["mne_violations"] == 0


@pytest.mark.parametrize("layer, width, rule", [(METAL1, 0.3, "m1e"), (METAL2, 0.39, "mne")])
def test_line_at_width_limit_is_not_wide(tmp_path, layer, width, rule):
    figures = measure(tmp_path, pair(layer, width, 0.2))
    assert figures[f"{rule}_violations"] == 0
    assert figures[f"{rule}_space_um"] == rules.SEARCH_UM
    assert figures["metal_space_worst_um"] == rules.SEARCH_UM


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("run, over", [(0.9, 0), (1.1, 1)])
def test_parallel_run(tmp_path, order, run, over):
    # Wide line 5 um long, its neighbour reaching past its end and overlapping by run only
    wide, (layer, (x1, _, x2, _)) = pair(METAL2, 0.4, 0.23, run=5.0, order=order)
    figures = measure(tmp_path, [wide, (layer, (x1, 5.0 - run, x2, 8.0))])
    assert figures["mne_violations"] == over
    assert figures["mne_space_um"] == (pytest.approx(0.23, abs=SLACK) if over else rules.SEARCH_UM)


@pytest.mark.parametrize("space, over", [(0.23, 1), (0.25, 0)])
def test_horizontal_lines(tmp_path, space, over):
    shapes = [(layer, (y1, x1, y2, x2)) for layer, (x1, y1, x2, y2) in pair(METAL2, 0.4, space, run=1.1)]
    figures = measure(tmp_path, shapes)
    assert figures["mne_violations"] == over
    assert figures["mne_space_um"] == pytest.approx(space, abs=SLACK)


@pytest.mark.parametrize("end", ["bottom", "top"])
@pytest.mark.parametrize("wide_length, over", [(0.9, 0), (1.1, 1)])
def test_run_counts_only_beside_wide_part(tmp_path, end, wide_length, over):
    # 0.4 um wide for wide_length at one end, 0.2 um wide beyond, neighbour along all of it
    y1, y2 = (0, wide_length) if end == "bottom" else (5 - wide_length, 5)
    shapes = [(METAL2, (0, y1, 0.4, y2)), (METAL2, (0.2, 0, 0.4, 5)), (METAL2, (0.63, 0, 0.83, 5))]
    assert measure(tmp_path, shapes)["mne_violations"] == over


def test_space_between_narrow_lines_is_not_checked(tmp_path):
    # Two narrow lines 0.23 um apart, and a wide line 3 um from them over the same span
    shapes = [(METAL2, (0, 0, 0.2, 2)), (METAL2, (0.43, 0, 0.63, 2)), (METAL2, (3.63, 0, 4.03, 2)),
              (METAL2, (0, 3, 2, 3.2)), (METAL2, (0, 3.43, 2, 3.63))]
    figures = measure(tmp_path, shapes)
    assert figures["mne_violations"] == 0
    assert figures["mne_space_um"] == pytest.approx(3.0, abs=SLACK)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("layer, rule", [(METAL1, "m1f"), (METAL3, "mnf")])
@pytest.mark.parametrize("space, over", [(0.55, 1), (0.65, 0)])
def test_very_wide_space(tmp_path, order, layer, rule, space, over):
    figures = measure(tmp_path, pair(layer, 12, space, run=12, neighbour=1, order=order))
    assert figures[f"{rule}_violations"] == over
    assert figures[f"{rule}_space_um"] == pytest.approx(space, abs=SLACK)
    assert figures["metal_space_violations"] == over
    assert figures["metal_space_margin_um"] == pytest.approx(space - 0.6, abs=SLACK)


def test_very_wide_needs_long_run(tmp_path):
    figures = measure(tmp_path, pair(METAL3, 12, 0.55, run=9.9, neighbour=1, length=12))
    assert figures["mnf_violations"] == 0
    assert figures["mne_space_um"] == pytest.approx(0.55, abs=SLACK)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, over", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_space(tmp_path, order, space, over):
    figures = measure(tmp_path, pair(TOPMETAL2, 6, space, run=60, neighbour=2, order=order))
    assert figures["tm2br_violations"] == over
    assert figures["tm2br_space_um"] == pytest.approx(space, abs=SLACK)
    assert figures["metal_space_worst_um"] == pytest.approx(space, abs=SLACK)


def test_topmetal2_short_run_and_inductor(tmp_path):
    assert measure(tmp_path, pair(TOPMETAL2, 6, 4.9, run=49, neighbour=2))["tm2br_violations"] == 0
    shapes = pair(TOPMETAL2, 6, 4.9, run=60, neighbour=2) + [(IND, (-1, -1, 7, 61))]
    assert measure(tmp_path, shapes)["tm2br_violations"] == 0


def test_two_wide_lines(tmp_path):
    figures = measure(tmp_path, pair(METAL2, 0.4, 0.23, neighbour=0.4))
    assert figures["mne_violations"] == 1


def test_nearest_neighbour_only(tmp_path):
    shapes = pair(METAL2, 0.4, 0.25) + [(METAL2, (1.1, 0, 1.3, 2))]
    figures = measure(tmp_path, shapes)
    assert figures["mne_violations"] == 0
    assert figures["mne_space_um"] == pytest.approx(0.25, abs=SLACK)


def test_layers_do_not_mix(tmp_path):
    shapes = [(METAL2, (0, 0, 0.4, 2)), (METAL3, (0.63, 0, 0.83, 2))]
    assert measure(tmp_path, shapes)["metal_space_violations"] == 0


#------------------------------------------------------------------------------
# Command line and failures
#------------------------------------------------------------------------------
def test_output_names_every_figure(tmp_path):
    done = run(write(tmp_path / "cell.gds", nplus_beside(19.9, "right") + pair(METAL2, 0.4, 0.23)))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    legend = [line.split()[1] for line in lines if line.startswith("# ") and len(line.split()) > 1]
    assert lines[0].startswith("#")
    figures = figures_of(done.stdout)
    for name in figures:
        assert re.sub(r"^(m1e|m1f|mne|mnf|tm2br)_", "RULE_", name) in legend, name
    for rule in rules.SPACE_RULES:
        assert rule.name in legend
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.9, abs=SLACK)
    assert figures["metal_space_violations"] == 1


def test_several_files_add_up(tmp_path):
    first = write(tmp_path / "first.gds", nplus_beside(20.1, "right") + pair(METAL2, 0.4, 0.23))
    second = write(tmp_path / "second.gds", nplus_beside(25, "left") + pair(METAL1, 0.31, 0.21))
    figures = figures_of(run(first, second).stdout)
    assert figures["lub_violations"] == 2
    assert figures["lub_worst_um"] == pytest.approx(25, abs=SLACK)
    assert figures["metal_space_violations"] == 2
    assert figures["metal_space_worst_um"] == pytest.approx(0.21, abs=SLACK)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "absent.gds" in done.stderr


def test_one_missing_file_of_several_fails(tmp_path):
    done = run(write(tmp_path / "cell.gds", []), tmp_path / "absent.gds")
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("layer", ["Activ", "pSD", "Metal1"])
def test_missing_layer_fails(tmp_path, layer):
    shapes = [shape for shape in BASE if shape[0] != rules.LAYERS[layer]]
    done = run(write(tmp_path / "cell.gds", [], base=shapes))
    assert done.returncode != 0
    assert layer in done.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("not a layout\n")
    done = run(path)
    assert done.returncode != 0
    assert "cannot be read" in done.stderr


def test_two_top_cells_fail(tmp_path):
    done = run(write(tmp_path / "cell.gds", [], tops=("ONE", "TWO")))
    assert done.returncode != 0
    assert "top cell" in done.stderr


def test_no_argument_fails():
    assert run().returncode != 0


#------------------------------------------------------------------------------
# Agreement with the kit
#------------------------------------------------------------------------------
DRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def test_layers_match_kit():
    text = (DRC / "rule_decks" / "layers_def.drc").read_text()
    defined = {name: tuple(map(int, numbers)) for name, *numbers in
               re.findall(r"(?m)^(\w+) = get_polygons\((\d+), (\d+)\)", text)}
    kit_names = {"Activ": "activ_drw", "nSD.block": "nsd_block", "pSD": "psd_drw", "NWell": "nwell_drw",
                 "PWell.block": "pwell_block", "IND": "ind_drw", "Metal1": "metal1_drw", "Metal2": "metal2_drw",
                 "Metal3": "metal3_drw", "Metal4": "metal4_drw", "Metal5": "metal5_drw",
                 "TopMetal2": "topmetal2_drw"}
    assert set(kit_names) == set(rules.LAYERS)
    for name, kit_name in kit_names.items():
        assert rules.LAYERS[name] == defined[kit_name], name


def test_values_match_kit():
    table = json.loads((DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())

    def find(key):
        stack = [table]
        while stack:
            item = stack.pop()
            if isinstance(item, dict):
                if key in item:
                    return item[key]
                stack += item.values()
            elif isinstance(item, list):
                stack += item
        raise KeyError(key)

    assert rules.LUB_REACH_UM == find("LU_b")
    kit_keys = {"m1e": "M1_e", "m1f": "M1_f", "mne": "Mn_e", "mnf": "Mn_f", "tm2br": "TM2_bR"}
    for rule in rules.SPACE_RULES:
        key = kit_keys[rule.name]
        assert (rule.space_um, rule.width_um, rule.run_um) == (find(key), find(key + "_w"), find(key + "_cr")), key
