#------------------------------------------------------------------------------
# params.py  --  kakia_model parameters from block runs
#------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from trim.instrument import NgspiceInstrument
from trim import oplog
from trim.oplog import fallbacks
from trim.procedure import InstrumentError

BLOCKS      = Path(__file__).resolve().parent / "blocks"
TOP         = Path(__file__).resolve().parent.parent / "cells" / "kakia.sp"
RIG         = Path(__file__).resolve().parent.parent / "benches" / "rig.sp"
START       = Path(__file__).resolve().parent.parent / "benches" / "nodeset.inc"
LEVELS      = Path(__file__).resolve().parent.parent / "benches" / "levels.inc"
DECKS       = ("ratios", "openloop", "loop")
A1_BITS     = 6
A3_BITS     = 5
A1_MID      = 32
A3_MID      = 16
GAINS       = (2, 4, 7, 10)
LOOP_GAIN   = 10               # gain of the loop deck
SHIFTERS    = (3, 12)          # level shifters high and low, one gain at mid codes
LOAD_STEP   = 1e-6             # A into OUT at sweep point 1
NOISE_HZ    = 1000             # the noise row's frequency
CONDITIONS  = ("CORNER", "VDD", "TEMP", "SEED")

_ERROR   = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                      r"timestep too small|too many iterations|no such (command|plot|vector)|"
                      r"is not available|\binvalid\b|unable to open|undefined parameter|"
                      r"too (few|many) parameters", re.IGNORECASE)
_FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BlockError(Exception):
    """A block run failed or printed what it should not."""


# counts of the block runs' operating points that Newton alone did not
# reach, over every run of this process (trim.oplog)
STEPPED = {}


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
def run_deck(name, header, netlist, folder, whole=False):
    """Figures printed by block deck name, with header and netlist put after
    its title, and with whole the macro's top level, the benches' rig and
    their rough starting point."""
    lines = (BLOCKS / f"{name}.sp").read_text().splitlines(keepends=True)
    includes = [Path(header).resolve(), Path(netlist).resolve()] + ([TOP, RIG, START] if whole else [])
    deck = lines[0] + "".join(f'.include "{path}"\n' for path in includes) + "".join(lines[1:])
    # a block deck's own include of the benches' levels, by its full path
    deck = re.sub(r"(?m)^\.include\s+levels\.inc\s*$", f'.include "{LEVELS}"', deck)
    folder = Path(folder) / name
    runner = NgspiceInstrument(header, netlist, folder)
    try:
        text, code = runner.run(folder, deck)
    except InstrumentError as error:
        raise BlockError(f"block run {name}: {error}") from None
    STEPPED.update(oplog.add(STEPPED, text))
    try:
        return figures(text, code)
    except BlockError as error:
        raise BlockError(f"block run {name}: {error}; see {folder / 'ngspice.log'}") from None


def figures(text, code=0):
    """Every 'name = value' of an ngspice log as text, or BlockError for a failed run."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise BlockError(f"ngspice reported: {errors[0][:200]}")
    if code != 0:
        raise BlockError(f"ngspice exited with {code}")
    if fallbacks(text):
        raise BlockError("an operating point converged only through the transient fallback")
    return {match[1].lower(): match[2] for match in map(_FIGURE.match, text.splitlines()) if match}


def block_runs(header, netlist, folder):
    """Figures of every block deck, under the header's corner and mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for name in DECKS:
        found |= {f"{name}.{key}": value for key, value in run_deck(name, header, netlist, folder).items()}
    return found


#------------------------------------------------------------------------------
# Arithmetic
#------------------------------------------------------------------------------
def need(found, name):
    """Figure name of the block runs as a finite number."""
    if name not in found:
        raise BlockError(f"the block runs printed no '{name} = number'")
    try:
        value = float(found[name])
    except ValueError:
        raise BlockError(f"the block runs printed {name} as '{found[name]}', which is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"the block runs printed {name} as {found[name]}")
    return value


def bit_weights(moved, mid, scale):
    """Weights (V at the op-amp's input) of bits 0, 1, ... from the output's moves
    (V) as each bit leaves its mid-code level. A bit that is set at mid code
    was cleared, so its move counts the other way. scale is the output's gain
    from that input, and a higher code lowers the output."""
    return [move / scale * (1 if mid >> bit & 1 else -1) for bit, move in enumerate(moved)]


def dac_shift(weights, code, mid):
    """Offset added by a code, from the mid code, at the op-amp's input."""
    return sum(weight * ((code >> bit & 1) - (mid >> bit & 1)) for bit, weight in enumerate(weights))


def step(weights):
    """Mean step a code over the whole range."""
    return sum(weights) / (2 ** len(weights) - 1)


def closed_loop_gain(string_gain, ratio_a, ratio_b, a0):
    """Gain from the input to OUT: the string's first stage and the difference
    amplifier (R3a/R2a, R3b/R2b), each with its op-amp's finite gain."""
    first = string_gain / (1 + string_gain / a0)
    difference = ((1 + ratio_a) * ratio_b / (1 + ratio_b) + ratio_a) / 2
    return first * difference / (1 + (1 + ratio_a) / a0)


def noise_fit(f_low, n_low, f_high, n_high):
    """(white density, 1/f corner) of en^2 (1 + fc/f) through two points."""
    if not 0 < f_low < f_high:
        raise BlockError(f"noise points at {f_low} and {f_high} Hz are not in order")
    flicker = (n_low ** 2 - n_high ** 2) / (1 / f_low - 1 / f_high)
    white = n_high ** 2 - flicker / f_high
    if white <= 0 or flicker < 0:
        raise BlockError(f"noise {n_low:.4g} at {f_low:g} Hz and {n_high:.4g} at {f_high:g} Hz "
                         "fit no white floor with a 1/f rise")
    return math.sqrt(white), flicker / white


def parameters(found):
    """kakia_model's parameters (SI) and the block offsets, from the runs' figures."""
    a0 = 10 ** (need(found, "openloop.a0_db") / 20)
    ratio_a, ratio_b = need(found, "ratios.r3r2_a"), need(found, "ratios.r3r2_b")
    gains = {f"g{gain}": closed_loop_gain(need(found, f"ratios.string_gain_{index}"), ratio_a, ratio_b, a0)
             for index, gain in enumerate(GAINS)}

    # bits, moves printed in uV at sweep points 2 to 12
    moves = [need(found, f"loop.out_moved_{point}") * 1e-6 for point in range(2, 2 + A1_BITS + A3_BITS)]
    w1 = bit_weights(moves[:A1_BITS], A1_MID, gains[f"g{LOOP_GAIN}"])
    w3 = bit_weights(moves[A1_BITS:], A3_MID, 1 + ratio_a)

    # noise, input-referred
    if need(found, "loop.noise_hz_2") != NOISE_HZ:
        raise BlockError(f"the noise run's last point is at {found['loop.noise_hz_2']} Hz, not {NOISE_HZ:g} Hz")
    if not need(found, "loop.r2_unit_out_nv") > 0:
        raise BlockError("one R2 unit made no noise at the output, so the rhigh resistors are silent in .noise")
    en, fc = noise_fit(need(found, "loop.noise_hz_0"), need(found, "loop.noise_nv_0") * 1e-9,
                       need(found, "loop.noise_hz_2"), need(found, "loop.noise_nv_2") * 1e-9)

    # supply, less the bias pin's own current
    shifters = SHIFTERS[0] * need(found, "loop.shifter_high_ua") + SHIFTERS[1] * need(found, "loop.shifter_low_ua")
    iq = (need(found, "loop.avdd_ua") - need(found, "loop.bias_pin_ua") + shifters) * 1e-6

    vos1, vos2, vos3 = (need(found, f"loop.vos{index}_uv") * 1e-6 for index in (1, 2, 3))
    model = dict(gains)
    model |= {f"w1_{bit}": weight for bit, weight in enumerate(w1)}
    model |= {f"w3_{bit}": weight for bit, weight in enumerate(w3)}
    model |= {"vos12": vos2 - vos1, "vos3": vos3, "r3r2": ratio_a,
              "gbw": need(found, "openloop.gbw_hz"), "en": en, "fc": fc, "iq": iq,
              "rout": need(found, "loop.out_moved_1") * 1e-6 / LOAD_STEP}
    offsets = {"vos1": vos1, "vos2": vos2, "vos3": vos3}
    return model, offsets


def power_down(header, netlist, folder):
    """kakia_model's power-down parameters from the whole macro held powered
    down: a transient of some minutes, so the agreement bench, which has no
    use for them, leaves them out."""
    found = run_deck("powerdown", header, netlist, folder, whole=True)
    iq_pd, rpd = need(found, "iq_pd_na"), need(found, "rpd_mohm")
    if not 0 < iq_pd < 1e3 or not 0 < rpd < 1e3:
        raise BlockError(f"power-down current {iq_pd:g} nA or released output {rpd:g} MOhm out of range")
    return {"iq_pd": iq_pd * 1e-9, "rpd": rpd * 1e6}


def measure(header, netlist, folder):
    """(kakia_model parameters, block offsets, raw figures) at the header's corner and draw."""
    found = block_runs(header, netlist, folder)
    model, offsets = parameters(found)
    return model, offsets, found


def report(model, offsets, found):
    """(name, value) figures: the model's parameters in SI, then in the datasheet's units."""
    lines = list(model.items())
    lines += [("a1_step_uv", step([model[f"w1_{bit}"] for bit in range(A1_BITS)]) * 1e6),
              ("a3_step_uv", step([model[f"w3_{bit}"] for bit in range(A3_BITS)]) * 1e6)]
    lines += [(f"w1_{bit}_uv", model[f"w1_{bit}"] * 1e6) for bit in range(A1_BITS)]
    lines += [(f"w3_{bit}_uv", model[f"w3_{bit}"] * 1e6) for bit in range(A3_BITS)]
    lines += [("vos_a1_uv", offsets["vos1"] * 1e6), ("vos_a2_uv", offsets["vos2"] * 1e6),
              ("vos_a3_uv", offsets["vos3"] * 1e6), ("vos12_uv", model["vos12"] * 1e6),
              ("a0_db", need(found, "openloop.a0_db")), ("gbw_khz", model["gbw"] / 1e3),
              ("en_nv", model["en"] * 1e9), ("fc_hz", model["fc"]),
              ("vn_1k_nv", need(found, "loop.noise_nv_2")),
              ("r2_unit_out_nv", need(found, "loop.r2_unit_out_nv")),
              ("iq_ua", model["iq"] * 1e6), ("rout_ohm", model["rout"])]
    if "iq_pd" in model:
        lines += [("iq_pd_na", model["iq_pd"] * 1e9), ("rpd_mohm", model["rpd"] / 1e6)]
    return lines


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"model_params stopped: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    print("# " + "  ".join(f"{name.lower()} {os.environ.get('SIGNOFF_' + name, '-')}" for name in CONDITIONS))
    try:
        model, offsets, found = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                        Path(os.environ["SIGNOFF_DIR"]) / "blocks")
        model |= power_down(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            Path(os.environ["SIGNOFF_DIR"]) / "blocks")
    except BlockError as error:
        print(f"model_params stopped: {error}", file=sys.stderr)
        return 1
    for name, value in report(model, offsets, found):
        print(f"{name} = {value:.6g}")
    print("\n".join(oplog.lines(STEPPED)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
