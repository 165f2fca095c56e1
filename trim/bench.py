#------------------------------------------------------------------------------
# bench.py  --  offset and drift benches on the transistors
#------------------------------------------------------------------------------
import argparse
import os
import sys

from trim import procedure
from trim.instrument import NgspiceInstrument
from trim.procedure import InstrumentError, TrimError

TRIM_TEMPERATURE   = 27        # C
DRIFT_TEMPERATURES = (-40, 85) # C
CONDITIONS         = ("CORNER", "VDD", "DVDD", "TEMP", "SEED")


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def worst_offset(offsets):
    """The offset of largest magnitude, sign kept."""
    return max(offsets, key=abs)


def offset(instrument):
    """(figures, comments) of a trim at the instrument's own temperature."""
    result = procedure.run(instrument)
    figures = [("offset_untrimmed_uv", result.untrimmed * 1e6),
               ("offset_trimmed_uv",   result.trimmed * 1e6)]
    return figures, procedure.describe(result)


def drift(instrument):
    """(figures, comments) of a trim at 27 C read again at both ends of the range."""
    instrument.temperature = TRIM_TEMPERATURE
    result = procedure.run(instrument)
    comments = [f"trim at {TRIM_TEMPERATURE} C"] + procedure.describe(result)

    offsets = []
    for temperature in DRIFT_TEMPERATURES:
        instrument.temperature = temperature
        label = f"drift reading at {temperature} C (gain {procedure.TRIM_GAIN}, c1 {result.c1}, c3 {result.c3})"
        try:
            value = instrument.reading(procedure.TRIM_GAIN, result.c1, result.c3)
        except InstrumentError as error:
            raise TrimError(f"{label}: {error}") from error
        offsets.append(procedure.check_reading(value, label) / procedure.TRIM_GAIN)
        comments.append(f"offset at input at {temperature} C {offsets[-1] * 1e6:+.2f} uV")
    return [("offset_worst_uv", worst_offset(offsets) * 1e6)], comments


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench")
    parser.add_argument("bench", choices=("offset", "drift"))
    arguments = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"trim bench {arguments.bench} stopped: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    instrument = NgspiceInstrument(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    print("# " + "  ".join(f"{name.lower()} {os.environ.get('SIGNOFF_' + name, '-')}" for name in CONDITIONS))

    bench = {"offset": offset, "drift": drift}[arguments.bench]
    try:
        figures, comments = bench(instrument)
    except TrimError as error:
        print(f"trim bench {arguments.bench} stopped, no code set: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(f"# {line}")
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
