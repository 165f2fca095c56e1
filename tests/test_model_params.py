#------------------------------------------------------------------------------
# test_model_params.py  --  block-run figures, parameters and agreement parts
#------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import params as blocks
from model.bench import parts
from model.params import BlockError
from trim.procedure import Reading, TrimResult

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOGS = {name: CASES / f"model_params_{name}.log" for name in blocks.DECKS}


def found_from(texts):
    """Figures as block_runs gathers them, from one log text a deck."""
    found = {}
    for name, text in texts.items():
        found |= {f"{name}.{key}": value for key, value in blocks.figures(text).items()}
    return found


def case_texts(**changes):
    """The case logs, with lines replaced in one deck's log: deck=[(old, new), ...]."""
    texts = {name: path.read_text() for name, path in LOGS.items()}
    for name, swaps in changes.items():
        for old, new in swaps:
            assert old in texts[name], f"{old!r} is not in the {name} case"
            texts[name] = texts[name].replace(old, new)
    return texts


#------------------------------------------------------------------------------
# Bit weights and steps
#------------------------------------------------------------------------------
def test_bit_weights_of_a1_from_output_moves():
    # gain 10, a higher code lowers OUT; bit 5 is set at mid code 32
    moves = [-1500e-6, -3200e-6, -6100e-6, -12700e-6, -24500e-6, +51000e-6]
    weights = blocks.bit_weights(moves, 32, 10.0)
    assert weights == pytest.approx([150e-6, 320e-6, 610e-6, 1270e-6, 2450e-6, 5100e-6], rel=1e-12)


def test_bit_weights_of_a3_use_its_own_scale_and_mid_code():
    # 1 + R3/R2 = 2; bit 4 is set at mid code 16
    moves = [-600e-6, -1280e-6, -2440e-6, -5100e-6, +9800e-6]
    weights = blocks.bit_weights(moves, 16, 2.0)
    assert weights == pytest.approx([300e-6, 640e-6, 1220e-6, 2550e-6, 4900e-6], rel=1e-12)


def test_bit_weights_keep_a_wrong_sign():
    # a DAC wired the other way round shows negative weights, never hidden by abs
    weights = blocks.bit_weights([+1500e-6, -51000e-6], 2, 10.0)
    assert weights == pytest.approx([-150e-6, -5100e-6])


def test_dac_shift_against_the_binary_equation():
    weights = [2 ** bit * 156.25e-6 for bit in range(6)]
    for code in (0, 1, 31, 32, 33, 47, 63):
        assert blocks.dac_shift(weights, code, 32) == pytest.approx(156.25e-6 * (code - 32), abs=1e-15)


def test_dac_shift_follows_each_bit():
    weights = [150e-6, 320e-6, 610e-6, 1270e-6, 2450e-6]
    assert blocks.dac_shift(weights, 16, 16) == 0
    assert blocks.dac_shift(weights, 0, 16) == pytest.approx(-2450e-6)
    assert blocks.dac_shift(weights, 31, 16) == pytest.approx(150e-6 + 320e-6 + 610e-6 + 1270e-6)
    assert blocks.dac_shift(weights, 17, 16) == pytest.approx(150e-6)
    assert blocks.dac_shift(weights, 18, 16) == pytest.approx(320e-6)


def test_step_is_the_span_over_the_codes():
    assert blocks.step([150e-6, 320e-6, 610e-6, 1270e-6, 2450e-6, 5100e-6]) == pytest.approx(9900e-6 / 63)
    assert blocks.step([300e-6, 640e-6, 1220e-6, 2550e-6, 4900e-6]) == pytest.approx(310e-6)


#------------------------------------------------------------------------------
# Closed-loop gain
#------------------------------------------------------------------------------
def solved_gain(string_gain, ratio_a, ratio_b, a0):
    """Gain of the three op-amps with finite gain a0, by a linear solve."""
    tap = (1 - 1 / string_gain) / 2        # share of the string from each end to its tap

    # unknowns: out1, out2, fb1, fb2, inn3, out
    r2a, r3a, r2b, r3b = 1.0, ratio_a, 1.0, ratio_b
    inn, inp = -0.5e-3, 0.5e-3
    matrix = np.zeros((6, 6))
    right = np.zeros(6)
    matrix[0] = [1, 0, a0, 0, 0, 0]; right[0] = a0 * inn                       # A1
    matrix[1] = [0, 1, 0, a0, 0, 0]; right[1] = a0 * inp                       # A2
    matrix[2] = [-(1 - tap), -tap, 1, 0, 0, 0]                                 # FB1
    matrix[3] = [-tap, -(1 - tap), 0, 1, 0, 0]                                 # FB2
    matrix[4] = [1 / r2a, 0, 0, 0, -1 / r2a - 1 / r3a, 1 / r3a]                # INN3
    divider = r3b / (r2b + r3b)
    matrix[5] = [0, -a0 * divider, 0, 0, a0, 1]                                # A3
    out = np.linalg.solve(matrix, right)[5]
    return out / (inp - inn)


@pytest.mark.parametrize("string_gain", [2.0, 4.0, 7.0, 10.0])
def test_ideal_gain_is_the_string_gain(string_gain):
    assert blocks.closed_loop_gain(string_gain, 1.0, 1.0, 1e15) == pytest.approx(string_gain, rel=1e-12)


@pytest.mark.parametrize("string_gain, ratio_a, ratio_b, a0", [
    (10.0, 1.0, 1.0, 1e5),
    (9.99, 1.01, 0.99, 3e4),
    (2.002, 0.98, 1.03, 1e3),
])
def test_gain_against_a_solve_of_the_three_op_amps(string_gain, ratio_a, ratio_b, a0):
    assert blocks.closed_loop_gain(string_gain, ratio_a, ratio_b, a0) == \
        pytest.approx(solved_gain(string_gain, ratio_a, ratio_b, a0), rel=1e-9)


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------
@pytest.mark.parametrize("white, corner", [(100e-9, 400.0), (150e-9, 30.0)])
def test_noise_fit_recovers_floor_and_corner(white, corner):
    def density(frequency):
        return white * math.sqrt(1 + corner / frequency)
    en, fc = blocks.noise_fit(10, density(10), 1000, density(1000))
    assert en == pytest.approx(white, rel=1e-9)
    assert fc == pytest.approx(corner, rel=1e-9)


def test_noise_fit_refuses_points_out_of_order():
    with pytest.raises(BlockError):
        blocks.noise_fit(1000, 120e-9, 10, 640e-9)


def test_noise_fit_refuses_noise_that_falls_at_low_frequency():
    with pytest.raises(BlockError):
        blocks.noise_fit(10, 100e-9, 1000, 200e-9)


#------------------------------------------------------------------------------
# Parameters from the case logs
#------------------------------------------------------------------------------
def test_parameters_of_the_case_logs():
    model, offsets = blocks.parameters(found_from(case_texts()))

    assert [model[f"g{gain}"] for gain in (2, 4, 7, 10)] == pytest.approx([2, 4, 7, 10], rel=1e-12)
    assert [model[f"w1_{bit}"] for bit in range(6)] == \
        pytest.approx([150e-6, 320e-6, 610e-6, 1270e-6, 2450e-6, 5100e-6], rel=1e-9)
    assert [model[f"w3_{bit}"] for bit in range(5)] == \
        pytest.approx([300e-6, 640e-6, 1220e-6, 2550e-6, 4900e-6], rel=1e-9)
    assert model["vos12"] == pytest.approx(80e-6)
    assert model["vos3"] == pytest.approx(180e-6)
    assert offsets == pytest.approx({"vos1": -60e-6, "vos2": 20e-6, "vos3": 180e-6})
    assert model["r3r2"] == 1.0
    assert model["gbw"] == 400e3
    assert model["en"] == pytest.approx(100e-9, rel=1e-5)
    assert model["fc"] == pytest.approx(400, rel=1e-4)
    assert model["iq"] == pytest.approx((9.7 - 0.5 + 3 * 2e-6 + 12 * 1e-6) * 1e-6, rel=1e-12)
    assert model["rout"] == pytest.approx(2.5)


def test_parameters_are_the_model_card_exactly():
    model, _ = blocks.parameters(found_from(case_texts()))
    names = {f"g{gain}" for gain in (2, 4, 7, 10)} | {f"w1_{bit}" for bit in range(6)}
    names |= {f"w3_{bit}" for bit in range(5)} | {"vos12", "vos3", "r3r2", "gbw", "en", "fc", "iq", "rout"}
    assert set(model) == names


def test_weights_are_referred_through_their_own_gains():
    # A1's weights scale by 1/g10, A3's by 1/(1 + R3a/R2a); the b side only
    # enters the difference gain
    texts = case_texts(ratios=[("string_gain_3 = 10", "string_gain_3 = 9.9"), ("r3r2_a = 1", "r3r2_a = 1.02"),
                               ("r3r2_b = 1", "r3r2_b = 0.98")])
    model, _ = blocks.parameters(found_from(texts))
    g10 = solved_gain(9.9, 1.02, 0.98, 1e8)
    assert model["g10"] == pytest.approx(g10, rel=1e-6)
    assert model["w1_0"] == pytest.approx(1500e-6 / g10, rel=1e-6)
    assert model["w3_0"] == pytest.approx(600e-6 / 2.02, rel=1e-9)
    assert model["r3r2"] == 1.02


def test_gains_keep_their_order():
    texts = case_texts(ratios=[("string_gain_1 = 4", "string_gain_1 = 4.01"), ("string_gain_2 = 7", "string_gain_2 = 6.98")])
    model, _ = blocks.parameters(found_from(texts))
    assert (model["g4"], model["g7"]) == pytest.approx((4.01, 6.98), rel=1e-12)


def test_report_names_and_units():
    model, offsets = blocks.parameters(found_from(case_texts()))
    found = found_from(case_texts())
    figures = dict(blocks.report(model, offsets, found))
    assert figures["a1_step_uv"] == pytest.approx(9900 / 63)
    assert figures["a3_step_uv"] == pytest.approx(310)
    assert figures["w1_5_uv"] == pytest.approx(5100)
    assert figures["w3_0_uv"] == pytest.approx(300)
    assert figures["vos_a1_uv"] == pytest.approx(-60)
    assert figures["vos12_uv"] == pytest.approx(80)
    assert figures["gbw_khz"] == pytest.approx(400)
    assert figures["a0_db"] == 300
    assert figures["en_nv"] == pytest.approx(100, rel=1e-5)
    assert figures["vn_1k_nv"] == pytest.approx(118.322)
    assert figures["iq_ua"] == pytest.approx(9.200018)
    assert len(figures) == len(blocks.report(model, offsets, found))


#------------------------------------------------------------------------------
# Failed and garbled runs
#------------------------------------------------------------------------------
@pytest.mark.parametrize("deck, old, new", [
    ("loop", "out_moved_7 = 51000\n", ""),
    ("loop", "out_moved_7 = 51000", "out_moved_7 = "),
    ("loop", "noise_nv_2 = 118.322", "noise_nv_2 = nan"),
    ("loop", "vos3_uv = 180", "vos3_uv = 1.8e+x"),
    ("ratios", "string_gain_3 = 10\n", ""),
    ("openloop", "a0_db = 300", "a0_db = inf"),
    ("loop", "noise_hz_2 = 1000", "noise_hz_2 = 100"),
], ids=["missing", "empty", "nan", "garbled", "missing_gain", "infinite", "noise_frequency"])
def test_a_missing_or_garbled_figure_fails(deck, old, new):
    texts = case_texts(**{deck: [(old, new)]})
    with pytest.raises(BlockError):
        blocks.parameters(found_from(texts))


@pytest.mark.parametrize("line", [
    "Error: RHS \"moved[7]\" invalid",
    "Warning from checkvalid: vector inoise_spectrum is not available or has zero length.",
    "doAnalyses: Too many iterations without convergence",
    "dc simulation(s) aborted",
    "error: the sweep stopped after 9 of 13 settings",
    "Note: Transient op started",
], ids=["error", "vector", "iterations", "aborted", "sweep", "fallback"])
def test_a_failed_run_fails(line):
    text = LOGS["loop"].read_text().replace("No. of Data Rows : 13\n", f"No. of Data Rows : 13\n{line}\n")
    with pytest.raises(BlockError):
        blocks.figures(text)


def test_a_nonzero_exit_fails():
    with pytest.raises(BlockError):
        blocks.figures(LOGS["loop"].read_text(), code=1)


def test_silent_resistors_fail():
    texts = case_texts(loop=[("r2_unit_out_nv = 64.3702", "r2_unit_out_nv = 0")])
    with pytest.raises(BlockError):
        blocks.parameters(found_from(texts))


def test_the_command_fails_without_a_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "model_header_mismatch.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "model.params"], cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "a3_step_uv" not in done.stdout


def test_the_command_fails_without_its_variables():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    for module in ("model.params", "model.bench"):
        done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
        assert done.returncode != 0


#------------------------------------------------------------------------------
# Parts of the agreement
#------------------------------------------------------------------------------
def trim_result(c1, c3, s1, r10, r_v):
    readings = (Reading("r2", 2, 32, 16, 0.0), Reading("r10", 10, 32, 16, r10),
                Reading("r_a", 10, c1, c3, 0.0), Reading("r_b", 10, c1 + 8, c3, 0.0),
                Reading("r_v", 10, c1, c3, r_v))
    return TrimResult(readings, c1, c3, s1, 0.0, 0.0, r10 / 10, r_v / 10)


def test_parts_add_up_and_split_off_a1():
    model = {"g10": 10.0} | {f"w1_{bit}": 2 ** bit * 160e-6 for bit in range(6)}
    result = trim_result(28, 14, 156e-6, r10=-7.8e-3, r_v=-0.33e-3)
    split = parts(model, result, model_trimmed=-0.06e-3, model_mid=-7.799e-3)

    assert split.error == pytest.approx((-0.06e-3 + 0.33e-3) / 10)
    assert split.mid == pytest.approx(0.1e-6)
    # the model moves 4 codes of 160 uV, the procedure saw 156 uV a code
    assert split.a1 == pytest.approx(4 * 160e-6 - 4 * 156e-6)
    assert split.error == pytest.approx(split.mid + split.a1 + split.rest)


def test_parts_keep_the_sign_above_mid_code():
    model = {"g10": 10.0} | {f"w1_{bit}": 2 ** bit * 150e-6 for bit in range(6)}
    result = trim_result(38, 16, 155e-6, r10=5.0e-3, r_v=0.02e-3)
    split = parts(model, result, model_trimmed=0.05e-3, model_mid=5.0e-3)
    assert split.a1 == pytest.approx(-6 * 150e-6 + 6 * 155e-6)
    assert split.error == pytest.approx(3e-6)
