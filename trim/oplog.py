#------------------------------------------------------------------------------
# oplog.py  --  operating points that Newton alone did not reach
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

# What ngspice 45 prints as an operating point leaves Newton for its next
# method. It tries dynamic gmin stepping first (the default gminsteps of 1),
# then true gmin stepping, then source stepping, and last a pseudo-transient,
# which can leave a latch half way. Every operating point that Newton alone
# did not reach therefore starts with a gmin line.
GMIN     = ("starting dynamic gmin stepping", "starting gmin stepping")
SOURCE   = "starting source stepping"
FALLBACK = "transient op started"

FIGURES  = ("op_stepped", "op_source", "op_fallback")


def _count(text, marks):
    return sum(any(mark in line for mark in marks) for line in text.lower().splitlines())


def fallbacks(text):
    """Operating points in an ngspice log that only the transient fallback reached."""
    return _count(text, (FALLBACK,))


def stepping(text):
    """{figure: count} of an ngspice log: operating points that Newton alone
    did not reach, those that needed source stepping too, and those that only
    the transient fallback reached."""
    return {"op_stepped": _count(text, GMIN), "op_source": _count(text, (SOURCE,)),
            "op_fallback": fallbacks(text)}


def merge(first, second):
    """The sum of two sets of counts."""
    return {name: first.get(name, 0) + second.get(name, 0) for name in FIGURES}


def add(total, text):
    """total with the counts of one more log added in."""
    return merge(total, stepping(text))


def lines(counts):
    """A bench's figures of its counts, as 'name = number'."""
    return [f"{name} = {counts.get(name, 0)}" for name in FIGURES]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("oplog: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder, "run.log")
    if not log.is_file():
        print(f"oplog: no {log}", file=sys.stderr)
        return 2
    text = log.read_text(errors="replace")
    if "operating point" not in text.lower() and "doing analysis" not in text.lower():
        print(f"oplog: {log} holds no analysis", file=sys.stderr)
        return 2
    print("\n".join(lines(stepping(text))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
