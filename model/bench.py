#------------------------------------------------------------------------------
# bench.py  --  model against the transistors at trimmed codes
#------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from model.instrument import ModelInstrument
from model.params import A1_BITS, A1_MID, A3_BITS, A3_MID, STEPPED, BlockError, dac_shift, measure, step
from trim import oplog
from trim import procedure
from trim.bench import notes, report
from trim.instrument import NgspiceInstrument
from trim.procedure import InstrumentError, TrimError

ROOT        = Path(__file__).resolve().parent.parent
SOURCE      = ROOT / "model" / "kakia.va"
GAIN        = procedure.TRIM_GAIN
CONDITIONS  = ("CORNER", "VDD", "TEMP", "SEED")

# Most the blocks' vOS2 - vOS1 may lie from the readings' before the blocks
# count as another draw; one sigma of vOS2 - vOS1 is about 800 uV.
DRAW_TOLERANCE = 50e-6          # V


class BenchError(Exception):
    """The comparison could not be made."""


@dataclass(frozen=True)
class Parts:
    error:  float              # (model - transistors) at the input, V
    mid:    float              # the same at mid codes, V
    a1:     float              # A1's DAC from the blocks against the step the procedure measured, V
    rest:   float              # A3's DAC and both DACs' nonlinearity, V


#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------
def parts(params, result, model_trimmed, model_mid):
    """The input-referred difference at the trimmed codes and its parts."""
    reading = {reading.name: reading.r for reading in result.readings}
    transistors_mid, transistors = reading[f"r{GAIN}"], reading["r_v"]
    error = (model_trimmed - transistors) / GAIN
    mid = (model_mid - transistors_mid) / GAIN
    shift = dac_shift([params[f"w1_{bit}"] for bit in range(A1_BITS)], result.c1, A1_MID)
    a1 = -params[f"g{GAIN}"] / GAIN * shift + result.s1 * (result.c1 - A1_MID)
    return Parts(error, mid, a1, error - mid - a1)


def describe(params, result):
    """Comment lines on where the parts come from."""
    s1 = step([params[f"w1_{bit}"] for bit in range(A1_BITS)])
    s3 = step([params[f"w3_{bit}"] for bit in range(A3_BITS)])
    return [f"codes c1 {result.c1} ({result.c1 - A1_MID:+d} from mid)  c3 {result.c3} ({result.c3 - A3_MID:+d} from mid)",
            f"A1 step: block runs {s1 * 1e6:.2f} uV, measured by the procedure {result.s1 * 1e6:.2f} uV "
            f"({(result.s1 / s1 - 1) * 100:+.2f} %)",
            f"A3 step: block runs {s3 * 1e6:.2f} uV, {procedure.step_at_input('A3', s3, GAIN) * 1e6:.2f} uV "
            f"at the input",
            f"model: g{GAIN} {params[f'g{GAIN}']:.5f}  r3r2 {params['r3r2']:.5f}  "
            f"vos12 {params['vos12'] * 1e6:+.1f} uV  vos3 {params['vos3'] * 1e6:+.1f} uV (from r2 and r10)"]


def compile_model(folder):
    """This commit's model compiled by OpenVAF into folder."""
    if not shutil.which("openvaf"):
        raise BenchError("openvaf is not installed, so the model cannot be compiled")
    target = Path(folder) / "kakia.osdi"
    target.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError("openvaf ran past 5 minutes") from None
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {(done.stdout + done.stderr).strip()[-500:]}")
    return target


def agreement(header, netlist, folder, vdd):
    """(figures, comments) of the model at the codes that the trim set on the transistors."""
    folder = Path(folder)
    osdi = compile_model(folder / "model")

    # Parameters come from the blocks at this corner and sample. The loop
    # deck places the blocks in kakia_core's order, so ngspice hands them the
    # mismatch draw that the same blocks have inside the macro; the step of
    # A1's DAC varies 2.3 % (sigma) from draw to draw, which a nominal step
    # would put straight into the comparison.
    params, blocks, _ = measure(header, netlist, folder / "blocks")

    # trim on the transistors, this sample
    instrument = NgspiceInstrument(header, netlist, folder / "trim")
    result = procedure.run(instrument)

    # The offsets are the tester's, from the mid-code readings. The blocks'
    # own must agree with them, or the blocks did not get the macro's draw.
    drift = blocks["vos2"] - blocks["vos1"] - result.d
    if abs(drift) > DRAW_TOLERANCE:
        raise BenchError(f"the blocks' vOS2 - vOS1 is {drift * 1e6:+.1f} uV from the readings' "
                         f"{result.d * 1e6:+.1f} uV, so they did not get the macro's mismatch draw")
    params = dict(params, vos12=result.d, vos3=result.v3)

    # model at the same codes
    with ModelInstrument(params, folder / "model", osdi=osdi, vdd=vdd) as model:
        trimmed = model.reading(GAIN, result.c1, result.c3)
        mid = model.reading(GAIN, A1_MID, A3_MID)

    split = parts(params, result, trimmed, mid)
    comments = procedure.describe(result) + notes(instrument) + describe(params, result)
    comments += [f"blocks' vOS2 - vOS1 {(blocks['vos2'] - blocks['vos1']) * 1e6:+.1f} uV against the readings' "
                 f"{result.d * 1e6:+.1f} uV; vOS3 {blocks['vos3'] * 1e6:+.1f} uV against {result.v3 * 1e6:+.1f} uV"]
    comments += [f"model at gain {GAIN}: {mid * 1e3:+.4f} mV at mid codes, {trimmed * 1e3:+.4f} mV at the codes set",
                 f"model - transistors at the input {split.error * 1e6:+.2f} uV: mid codes {split.mid * 1e6:+.2f}, "
                 f"A1 step {split.a1 * 1e6:+.2f}, rest (A3 step, DNL) {split.rest * 1e6:+.2f}"]
    figures = [("offset_error_uv", abs(split.error) * 1e6)]
    return figures, comments, oplog.merge(STEPPED, instrument.stepped)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"model bench stopped: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    print("# " + "  ".join(f"{name.lower()} {os.environ.get('SIGNOFF_' + name, '-')}" for name in CONDITIONS))
    try:
        figures, comments, stepped = agreement(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                               os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (BenchError, BlockError, TrimError, InstrumentError) as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        return 1
    report(comments, figures, stepped)
    return 0


if __name__ == "__main__":
    sys.exit(main())
