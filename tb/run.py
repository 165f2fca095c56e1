#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run.py  --  compile and run the control logic testbench
#------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SOURCES = [ROOT / "rtl" / "kakia_ctrl.sv", ROOT / "tb" / "kakia_ctrl_tb.sv"]
FIGURES = ("failures", "unknown_after_reset")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "kakia_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    # compile
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout, end="")
    if done.returncode or not image.exists():
        print(f"Error: iverilog exited with {done.returncode}")
        return 1

    # simulate
    done = subprocess.run(["vvp", "-n", str(image)], cwd=BUILD, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)
    (BUILD / "kakia_ctrl_tb.log").write_text(done.stdout)
    if done.returncode:
        print(done.stdout[-2000:], end="")
        print(f"Error: vvp exited with {done.returncode}")
        return 1

    # Each figure must be printed exactly once, as a whole number.
    status = 0
    for line in done.stdout.splitlines():
        if line.startswith("# "):
            print(line)
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", done.stdout)
        if len(found) != 1 or not found[0].isdigit():
            print(f"Error: the testbench printed {name} {len(found)} times: {found}")
            status = 1
        else:
            print(f"{name} = {found[0]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
