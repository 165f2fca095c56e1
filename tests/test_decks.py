#------------------------------------------------------------------------------
# test_decks.py  --  bench measurements on ideal circuits
#------------------------------------------------------------------------------
import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from trim.instrument import read_figure
from trim.procedure import InstrumentError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")

# the sign-off header at tt, 3.3 V, 27 C
CORNERS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
OPTIONS = ".option seed=1 method=gear reltol=1e-4 rshunt=1e14"
VDD, DVDD = 3.3, 1.2

CELL_INCLUDE = re.compile(r"^\s*\.include\s+\.\./cells/", re.IGNORECASE)

# The ideal cores have none of the transistor nodes that nodeset.inc (or a
# block deck's own nodesets on the levels of levels.inc) starts Newton from,
# and ngspice stops on a nodeset of a missing node.
START_INCLUDE = re.compile(r"^\s*(\.include\s+(nodeset|levels)\.inc|\.nodeset\b)", re.IGNORECASE)

# what voids a run: an ngspice error line or a failed measure
VOID = re.compile(r"^\s*error\b|^\s*meas\b.*\bfailed!?\s*$|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)

KT4 = 4 * 1.380649e-23 * 300.15

SHIFTERS = "ideal_shifters.sp"


#------------------------------------------------------------------------------
# Running a bench on an ideal circuit
#------------------------------------------------------------------------------
def simulate(folder, bench, fixtures, params):
    """Log of the bench's own deck with its cells replaced by the fixtures."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not CELL_INCLUDE.match(line) and not START_INCLUDE.match(line)]
    assert len(body) < len(lines) - 1, f"{bench}.sp includes no cells"

    header = [lines[0]]
    header += [f".lib {KIT}/models/{name} {section}" for name, section in CORNERS]
    header += [OPTIONS, ".temp 27", f".param vdd={VDD:g}", f".param dvdd={DVDD:g}"]
    header += [f".param {name}={value:.12g}" for name, value in params.items()]
    header += [f'.include "{CASES / name}"' for name in fixtures]

    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(header + body) + "\n"

    # Compiled logic for d_cosim is linked in by a short name, as the sign-off
    # run does, because ngspice lowers the case of the path in sim_args.
    for path in re.findall(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', text):
        built = ROOT / path
        assert built.is_file(), f"{path} is not built (make cosim)"
        (folder / built.name).unlink(missing_ok=True)
        (folder / built.name).symlink_to(built)
        text = text.replace(f"$ROOT/{path}", f"./{built.name}")
    (folder / "deck.sp").write_text(text)
    for name in ("rig.sp", "conditions.inc", "pm_point.inc"):
        shutil.copy(ROOT / "benches" / name, folder)
    shutil.copy(KIT / ".spiceinit", folder)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout)
    return done.stdout, done.returncode


def figures(text, *names):
    return {name: read_figure(text, name) for name in names}


def clean(text, code):
    voids = [line.strip() for line in text.splitlines() if VOID.search(line)]
    assert code == 0 and not voids, f"ngspice exit {code}, {voids[:3]}"


def printed(text, name):
    """The figure, or None when the deck printed none or no number."""
    try:
        return read_figure(text, name)
    except InstrumentError:
        return None


#------------------------------------------------------------------------------
# ac: closed-loop gain, its miss and the -3 dB point
#------------------------------------------------------------------------------
KAKIA = dict(ideal_flip=0, ideal_depth=1, ideal_pole=30e3, ideal_rout=1,
             ideal_error2=0.01, ideal_error4=0.01, ideal_error7=0.01, ideal_error10=0.01)
ONE_POLE = [SHIFTERS, "ideal_kakia.sp"]


def one_pole_db(gain, pole, frequency):
    return 20 * math.log10(gain / math.hypot(1, frequency / pole))


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_ac_gain_and_bandwidth(tmp_path, error):
    text, code = simulate(tmp_path, "ac", ONE_POLE, KAKIA | {"ideal_error10": error})
    clean(text, code)
    got = figures(text, "latch_wrong", "gain_db", "gain_miss_db", "bw_khz")

    gain = 10 * (1 + error)
    gain_db = one_pole_db(gain, 30e3, 10)
    corner = 30e3 * math.sqrt(10 ** 0.3 * (1 + (10 / 30e3) ** 2) - 1)
    assert got["latch_wrong"] == 0
    assert got["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert got["gain_miss_db"] == pytest.approx(abs(20 * math.log10(1 + error)), abs=1e-3)
    assert got["bw_khz"] == pytest.approx(corner / 1e3, rel=5e-3)


@pytest.mark.parametrize("node", range(1, 16))
def test_ac_one_latch_wrong(tmp_path, node):
    text, code = simulate(tmp_path, "ac", ONE_POLE, KAKIA | {"ideal_flip": node})
    assert code == 0
    assert read_figure(text, "latch_wrong") == 1


# A shifter output 0.495 V from its rail is wrong, one 0.165 V away is not
# (the limit is 0.3 V). G2H, T1H3 and T3H0 are low here, G10H, T1H5 and
# T3H4 high.
@pytest.mark.parametrize("node", [1, 4, 5, 7, 11, 15])
@pytest.mark.parametrize("depth, wrong", [(0.15, 1), (0.05, 0)])
def test_ac_latch_margin(tmp_path, node, depth, wrong):
    text, code = simulate(tmp_path, "ac", ONE_POLE, KAKIA | {"ideal_flip": node, "ideal_depth": depth})
    assert code == 0
    assert read_figure(text, "latch_wrong") == wrong


def test_ac_no_corner_prints_no_bandwidth(tmp_path):
    text, code = simulate(tmp_path, "ac", ONE_POLE, KAKIA | {"ideal_pole": 10e6})
    assert read_figure(text, "gain_miss_db") == pytest.approx(20 * math.log10(1.01), abs=1e-3)
    assert printed(text, "bw_khz") is None
    assert code != 0 or VOID.search(text)


#------------------------------------------------------------------------------
# noise: conditions at three code pairs, input-referred density
#------------------------------------------------------------------------------
def test_noise_conditions_and_density(tmp_path):
    text, code = simulate(tmp_path, "noise", ONE_POLE, KAKIA)
    got = figures(text, "latch_wrong", "gain_miss_db", "vn_mid_nv", "vn_1k_nv")

    # Bridge arms give the input noise; the pole's 1 kOhm and ideal_rout
    # reach the input divided by the gain.
    gain = 10.1
    density = math.sqrt(KT4 * (2e3 + (1e3 + 1) / gain ** 2)) * 1e9
    assert got["latch_wrong"] == 0
    assert got["gain_miss_db"] == pytest.approx(20 * math.log10(1.01), abs=1e-3)
    assert got["vn_mid_nv"] == pytest.approx(density, rel=5e-3)
    assert got["vn_1k_nv"] == pytest.approx(density, rel=5e-3)


@pytest.mark.parametrize("node", [4, 5, 10, 11, 15])
def test_noise_one_latch_wrong_at_every_code(tmp_path, node):
    text, code = simulate(tmp_path, "noise", ONE_POLE, KAKIA | {"ideal_flip": node})
    assert read_figure(text, "latch_wrong") == 3


#------------------------------------------------------------------------------
# func: gain error per setting, worst pick and sampled settling
#------------------------------------------------------------------------------
SETTLE_ROUT = 150e3
SETTLE_TAU = SETTLE_ROUT * 12e-12
STEPS = {2: 0.5, 4: 0.25, 7: 0.1428572, 10: 0.1}         # V, INP - INN


@pytest.mark.parametrize("errors", [
    {2: 0.01, 4: 0.01, 7: 0.01, 10: 0.01},
    {2: 0.0, 4: 0.005, 7: 0.0, 10: -0.008},
    {2: 0.0, 4: -0.008, 7: 0.0, 10: 0.005},
    {2: 0.008, 4: 0.0, 7: -0.005, 10: 0.0},
], ids=["all_1pct", "worst_late", "worst_early", "worst_first_positive"])
def test_func_gain_errors_and_settling(tmp_path, errors):
    params = KAKIA | {f"ideal_error{gain}": error for gain, error in errors.items()}
    text, code = simulate(tmp_path, "func", ONE_POLE, params | {"ideal_pole": 10e6, "ideal_rout": SETTLE_ROUT})
    clean(text, code)

    for gain, error in errors.items():
        assert read_figure(text, f"g{gain}_error_pct") == pytest.approx(100 * error, abs=0.005)
    worst = max(errors.values(), key=abs)
    assert read_figure(text, "gain_error_pct") == pytest.approx(100 * worst, abs=0.005)

    # Each connection shares OUT's 10 pF with 2 pF emptied to 0 V, so OUT
    # drops by V0/6 and recovers through ideal_rout into 12 pF.
    highest = VDD / 2 + max(gain * (1 + error) * STEPS[gain] for gain, error in errors.items())
    settle = SETTLE_TAU * math.log(highest / 6 / 1e-3)
    assert read_figure(text, "settle_worst_us") == pytest.approx(settle * 1e6, rel=0.04)


#------------------------------------------------------------------------------
# dac: DNL and INL from the code sweep
#------------------------------------------------------------------------------
UNIT = 1e-9
BINARY = (32, 16, 8, 4, 2, 1)


def linearity(weights):
    """Worst DNL and INL (endpoint fit) of the TRB - TRA difference, in LSB."""
    total = sum(weights)
    levels = [2 * sum(w for bit, w in zip(range(5, -1, -1), weights) if code >> bit & 1) - total
              for code in range(64)]
    lsb = (levels[63] - levels[0]) / 63
    dnl = max(abs((levels[code + 1] - levels[code]) / lsb - 1) for code in range(63))
    inl = max(abs(levels[code] - levels[0] - lsb * code) / lsb for code in range(64))
    return dnl, inl, lsb, total


@pytest.mark.parametrize("weights", [BINARY, (32, 16, 8, 4, 2, 1.5), (31, 16, 8, 4, 2, 1)],
                         ids=["binary", "bit0_1.5", "bit5_31"])
def test_dac_linearity(tmp_path, weights):
    params = {"ideal_unit": UNIT} | {f"ideal_weight{bit}": w for bit, w in zip(range(5, -1, -1), weights)}
    text, code = simulate(tmp_path, "dac", ["ideal_trim_dac6.sp"], params)
    clean(text, code)
    got = figures(text, "dnl_worst_lsb", "inl_worst_lsb", "step_na", "span_na", "idd_na")

    dnl, inl, lsb, total = linearity(weights)
    assert got["dnl_worst_lsb"] == pytest.approx(dnl, abs=1e-4)
    assert got["inl_worst_lsb"] == pytest.approx(inl, abs=1e-4)
    assert got["step_na"] == pytest.approx(lsb * UNIT * 1e9, rel=1e-4)
    assert got["span_na"] == pytest.approx(63 * lsb * UNIT * 1e9, rel=1e-4)
    assert got["idd_na"] == pytest.approx(total * UNIT * 1e9, rel=1e-4)


def test_dac_half_unit_lsb_closed_form():
    # Steps alternate 3 and 1 units around 127/63.
    dnl, inl, _, _ = linearity((32, 16, 8, 4, 2, 1.5))
    assert dnl == pytest.approx(64 / 127) and inl == pytest.approx(62 / 127)


#------------------------------------------------------------------------------
# pm: double-injection loop gain of A1, A2 and A3
#------------------------------------------------------------------------------
AMPLIFIERS = {"a1": (1e4, 100, 2e6), "a2": (1e4, 100, 1.2e6), "a3": (1e4, 100, 3e6)}
RLOAD, ROUT = 100e3, 1.0
LOOPS = [SHIFTERS, "ideal_kakia_loops.sp"]


def loop_params(amplifiers=AMPLIFIERS, scale=None):
    scale = scale or {}
    params = {"ideal_flip": 0, "ideal_depth": 1, "ideal_rload": RLOAD, "ideal_rout": ROUT}
    params |= {f"ideal_k{gain}": scale.get(gain, 1.0) for gain in (2, 4, 7, 10)}
    for name, (a0, p1, p2) in amplifiers.items():
        params |= {f"ideal_a0_{name}": a0, f"ideal_p1_{name}": p1, f"ideal_p2_{name}": p2}
    return params


def margin(gain, load):
    """Phase margin (deg) of the loop gain T(f) = gain(f) load(f)."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle) * load(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low) * load(low)))


def expected_margins(amplifiers=AMPLIFIERS, scale=None):
    scale = scale or {}
    result = {}
    for name, (a0, p1, p2) in amplifiers.items():
        worst = 180.0
        # the deck opens A3 at gain 10 only
        gains = (10,) if name == "a3" else (2, 4, 7, 10)
        for k in (scale.get(gain, 1.0) for gain in gains):
            amplifier = lambda f: a0 * k / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
            if name == "a3":
                # OUT's 10 pF, plus the 2 pF sampling capacitor when connected
                loads = [lambda f, c=c: 1 / (1 + ROUT * 2j * math.pi * f * c) for c in (12e-12, 10e-12)]
            else:
                loads = [lambda f: RLOAD / (RLOAD + ROUT)]
            worst = min([worst] + [margin(amplifier, load) for load in loads])
        result[f"{name}_deg"] = worst
    return result


def expected_miss(amplifiers=AMPLIFIERS, scale=None):
    scale = scale or {}
    settle = lambda a: a / (1 + a)
    worst = 0.0
    for k in (scale.get(gain, 1.0) for gain in (2, 4, 7, 10)):
        first = [settle(amplifiers[name][0] * k * RLOAD / (RLOAD + ROUT)) for name in ("a1", "a2")]
        closed = settle(amplifiers["a3"][0] * k) * sum(first) / 2
        worst = max(worst, abs(20 * math.log10(closed)))
    return worst


@pytest.mark.parametrize("scale", [{}, {2: 2.0}, {10: 2.0}], ids=["equal", "worst_at_gain2", "worst_at_gain10"])
def test_pm_margins(tmp_path, scale):
    text, code = simulate(tmp_path, "pm", LOOPS, loop_params(scale=scale))
    clean(text, code)
    assert "transient op started" not in text.lower()
    got = figures(text, "latch_wrong", "gain_miss_db", "a1_deg", "a2_deg", "a3_deg")

    assert got["latch_wrong"] == 0
    assert got["gain_miss_db"] == pytest.approx(expected_miss(scale=scale), abs=2e-4)
    for name, value in expected_margins(scale=scale).items():
        assert got[name] == pytest.approx(value, abs=0.5), name


def test_pm_swapped_amplifiers(tmp_path):
    swapped = AMPLIFIERS | {"a1": AMPLIFIERS["a2"], "a2": AMPLIFIERS["a3"], "a3": AMPLIFIERS["a1"]}
    text, code = simulate(tmp_path, "pm", LOOPS, loop_params(swapped))
    clean(text, code)
    for name, value in expected_margins(swapped).items():
        assert read_figure(text, name) == pytest.approx(value, abs=0.5), name


def test_pm_one_latch_wrong(tmp_path):
    # T1H0 is low at mid code and inverted: wrong at all 12 operating points
    text, code = simulate(tmp_path, "pm", LOOPS, loop_params() | {"ideal_flip": 10})
    assert read_figure(text, "latch_wrong") == 12


# An amplifier whose loop gain stays above 1 over the whole sweep
NO_CROSSING = {"a1": (1e6, 5e6, 5e6), "a2": (1e6, 5e6, 5e6), "a3": (1e5, 5e6, 5e6)}


@pytest.mark.parametrize("name", [
    "a1",
    "a2",
    "a3",
])
def test_pm_no_crossing_prints_no_other_margin(tmp_path, name):
    amplifiers = AMPLIFIERS | {name: NO_CROSSING[name]}
    text, code = simulate(tmp_path, "pm", LOOPS, loop_params(amplifiers))
    assert code != 0 or VOID.search(text) or printed(text, f"{name}_deg") is None

    others = expected_margins()
    value = printed(text, f"{name}_deg")
    for other in AMPLIFIERS:
        if other != name and value is not None:
            assert abs(value - others[f"{other}_deg"]) > 0.5, f"{name}_deg printed {other}'s margin"


#------------------------------------------------------------------------------
# Starting point
#------------------------------------------------------------------------------
def subcircuit_nets(path, name):
    """Ports and nets of subcircuit name in a netlist file, lower case."""
    text = re.sub(r"\n\+", " ", path.read_text().lower())
    body = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)[1]
    lines = body.splitlines()
    nets = set(lines[0].split())
    for line in lines[1:]:
        tokens = [token for token in line.split("$")[0].split() if "=" not in token]
        if tokens and not tokens[0].startswith("*"):
            nets |= set(tokens[1:-1])
    return nets


def test_nodeset_nodes_are_nets_of_the_macro():
    # A nodeset on a missing node is ignored, or stops ngspice when its value
    # is an expression, so each must name a net of kakia_core or of a cell
    # placed in it.
    core = subcircuit_nets(ROOT / "cells" / "kakia.sp", "kakia_core")
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "kakia.sp").read_text().lower())
    body = re.search(r"^\.subckt\s+kakia_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)[1]
    cells = {}
    for line in body.splitlines():
        tokens = [token for token in line.split("$")[0].split() if "=" not in token]
        if tokens and tokens[0].startswith("x") and (ROOT / "cells" / f"{tokens[-1]}.sp").is_file():
            cells[tokens[0]] = subcircuit_nets(ROOT / "cells" / f"{tokens[-1]}.sp", tokens[-1])
    nodes = re.findall(r"v\(([\w.]+)\)", (ROOT / "benches" / "nodeset.inc").read_text())
    assert nodes and "xa1" in cells and "xlpd" in cells and "xw3" in cells
    for node in nodes:
        path = node.split(".")
        if path[:2] != ["xdut", "xcore"]:
            assert path == ["out"], node
        elif len(path) == 3:
            assert path[2] in core, node
        else:
            assert path[2] in cells and path[3] in cells[path[2]], node
