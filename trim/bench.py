#------------------------------------------------------------------------------
# bench.py  --  trim, drift, CMRR and gain-error benches
#------------------------------------------------------------------------------
import argparse
import math
import os
import sys

from trim import oplog, procedure
from trim.instrument import NgspiceInstrument
from trim.procedure import InstrumentError, TrimError

TRIM_TEMPERATURE   = 27        # C
DRIFT_TEMPERATURES = (-40, 85) # C
COMMON_MODES       = (0.8, 1.8) # V, the bridge's range
SWING              = 1.0       # V, output either side of VREF
CONDITIONS         = ("CORNER", "VDD", "DVDD", "TEMP", "SEED")


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def worst_offset(offsets):
    """The offset of largest magnitude, sign kept."""
    return max(offsets, key=abs)


def worst_drift(trimmed, offsets):
    """The steeper change of offset from its value at the trim temperature, per C, sign kept."""
    slopes = [(value - trimmed) / (temperature - TRIM_TEMPERATURE)
              for temperature, value in zip(DRIFT_TEMPERATURES, offsets)]
    return max(slopes, key=abs)


def notes(instrument):
    """What the instrument noted on its readings, such as one taken from a power-up transient."""
    return list(getattr(instrument, "notes", []))


def _measure(instrument, label, gain, c1, c3, common=None, differential=0.0):
    try:
        value = instrument.reading(gain, c1, c3, common, differential)
    except InstrumentError as error:
        raise TrimError(f"{label}: {error}") from error
    return procedure.check_reading(value, label)


def offset(instrument):
    """(figures, comments) of a trim at the instrument's own temperature."""
    result = procedure.run(instrument)
    figures = [("offset_untrimmed_uv", result.untrimmed * 1e6),
               ("offset_trimmed_uv",   result.trimmed * 1e6)]
    return figures, procedure.describe(result) + notes(instrument)


def drift(instrument):
    """(figures, comments) of a trim at 27 C read again at both ends of the range."""
    instrument.temperature = TRIM_TEMPERATURE
    result = procedure.run(instrument)
    comments = [f"trim at {TRIM_TEMPERATURE} C"] + procedure.describe(result)

    offsets = []
    for temperature in DRIFT_TEMPERATURES:
        instrument.temperature = temperature
        label = f"drift reading at {temperature} C (gain {procedure.TRIM_GAIN}, c1 {result.c1}, c3 {result.c3})"
        offsets.append(_measure(instrument, label, procedure.TRIM_GAIN, result.c1, result.c3) / procedure.TRIM_GAIN)
        comments.append(f"offset at input at {temperature} C {offsets[-1] * 1e6:+.2f} uV")
    figures = [("offset_worst_uv",  worst_offset(offsets) * 1e6),
               ("drift_uv_per_c",   worst_drift(result.trimmed, offsets) * 1e6)]
    return figures, comments + notes(instrument)


def cmrr_db(gain, common_step, output_step):
    """DC CMRR referred to the input, from an output step for a common-mode step."""
    if output_step == 0:
        raise TrimError("the output did not move with the common mode, so CMRR is not measured")
    return 20 * math.log10(gain * abs(common_step) / abs(output_step))


def gain_error_pct(gain, high, low, differential):
    """End-point gain error for outputs high and low at inputs +-differential/2."""
    return 100 * ((high - low) / (gain * differential) - 1)


def cmrr(instrument):
    """(figures, comments): CMRR at gain 10 over the bridge's range, at trimmed and at mid codes."""
    result = procedure.run(instrument)
    comments = procedure.describe(result)
    gain, low, high = procedure.TRIM_GAIN, *COMMON_MODES
    figures = []
    for name, c1, c3 in (("cmrr_db", result.c1, result.c3),
                         ("cmrr_mid_db", procedure.C1_MID, procedure.C3_MID)):
        r = [_measure(instrument, f"{name} reading at common mode {common} V", gain, c1, c3, common)
             for common in (low, high)]
        figures.append((name, cmrr_db(gain, high - low, r[1] - r[0])))
        comments.append(f"c1 {c1} c3 {c3}: output {r[0] * 1e3:+.4f} mV at {low} V, {r[1] * 1e3:+.4f} mV at {high} V")
    return figures, comments + notes(instrument)


def gain_error(instrument):
    """(figures, comments): gain-10 error over VREF +-1 V on trimmed codes, at mid and extreme common mode."""
    result = procedure.run(instrument)
    comments = procedure.describe(result)
    gain = procedure.TRIM_GAIN
    differential = 2 * SWING / gain
    figures = []
    for name, common in (("gain_error_pct", None), ("gain_error_cm_low_pct", COMMON_MODES[0]),
                         ("gain_error_cm_high_pct", COMMON_MODES[1])):
        high, low = (_measure(instrument, f"{name} reading at {sign * SWING:+g} V", gain, result.c1, result.c3,
                              common, sign * differential / 2) for sign in (1, -1))
        figures.append((name, gain_error_pct(gain, high, low, differential)))
        comments.append(f"common mode {common or 'centre'}: outputs {high:+.5f} V and {low:+.5f} V")
    return figures, comments + notes(instrument)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench")
    parser.add_argument("bench", choices=("offset", "drift", "cmrr", "gainerr"))
    arguments = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"trim bench {arguments.bench} stopped: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    instrument = NgspiceInstrument(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    print("# " + "  ".join(f"{name.lower()} {os.environ.get('SIGNOFF_' + name, '-')}" for name in CONDITIONS))

    bench = {"offset": offset, "drift": drift, "cmrr": cmrr, "gainerr": gain_error}[arguments.bench]
    try:
        figures, comments = bench(instrument)
    except TrimError as error:
        print(f"trim bench {arguments.bench} stopped, no code set: {error}", file=sys.stderr)
        return 1
    report(comments, figures, getattr(instrument, "stepped", None))
    return 0


def report(comments, figures, stepped=None):
    """A command bench's comment lines, then its figures as 'name = number',
    and with stepped the counts of its operating points that Newton alone did
    not reach (trim.oplog)."""
    for line in comments:
        print(f"# {line}")
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    if stepped is not None:
        print("\n".join(oplog.lines(stepped)))


if __name__ == "__main__":
    sys.exit(main())
