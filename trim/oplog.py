#------------------------------------------------------------------------------
# oplog.py  --  operating points reached only by the transient fallback
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

# ngspice 45 prints this when gmin and source stepping both failed and it
# fell back to a pseudo-transient, which can leave a latch half way.
FALLBACK = "transient op started"


def fallbacks(text):
    """Operating points in an ngspice log that only the transient fallback reached."""
    return sum(FALLBACK in line.lower() for line in text.splitlines())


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
    print(f"op_fallback = {fallbacks(text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
