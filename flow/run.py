#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run.py  --  kakia_ctrl through ORFS, then slack and violations
#------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
RESULTS = WORK / "results" / "ihp-sg13g2" / "kakia_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "kakia_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "kakia_ctrl" / "base"

CORNERS = {"slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORNER_FIGURES = ("setup_ns", "hold_ns", "slew_violations", "cap_violations", "fanout_violations", "endpoints")

# The global density rules of the kit's deck hold for a whole chip after its
# fill, and a block of a few hundred um^2 can never meet them on its own.
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, **options)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n" + "\n".join(tail))


def report(name):
    path = REPORTS / name
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def one(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: found {len(found)} times, not once")
    return found[0]


#------------------------------------------------------------------------------
# Flow
#------------------------------------------------------------------------------
def flow():
    shutil.rmtree(WORK, ignore_errors=True)
    home = BUILD / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), FLOW_HOME=str(FLOW_HOME))
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         "NUM_CORES=2", "finish", "drc"], BUILD / "flow.log", env=environment)


#------------------------------------------------------------------------------
# Violations from the flow's own reports
#------------------------------------------------------------------------------
def violations():
    counts = {}
    counts["route_drc"] = len(re.findall(r"(?m)^\s*violation type", report("5_route_drc.rpt")))

    # drt_antennas.log lists only violators, so take the counts of the last
    # check_antennas from the routing log.
    report("drt_antennas.log")
    route_log = LOGS / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"the flow wrote no {route_log}")
    for kind in ("net", "pin"):
        found = re.findall(rf"Found (\d+) {kind} violations", route_log.read_text(errors="replace"))
        if not found:
            raise FlowError(f"{route_log} has no count of antenna {kind} violations")
        counts[f"antenna_{kind}s"] = int(found[-1])

    finish = report("6_finish.rpt")
    for kind in ("slew", "fanout", "cap"):
        counts[f"flow_{kind}"] = int(one(finish, rf"^max {kind} violation count (\d+)$", f"max {kind} violation count"))

    try:
        tree = ElementTree.fromstring(report("6_drc.lyrdb"))
    except ElementTree.ParseError as error:
        raise FlowError(f"6_drc.lyrdb: {error}") from None
    rules = {rule.findtext("name"): rule.findtext("description") or "" for rule in tree.iter("category")}
    if not rules:
        raise FlowError("6_drc.lyrdb lists no rules")
    broken = [item.findtext("category", "").strip("'") for item in tree.iter("item")]
    counts["klayout_drc"] = sum(not DENSITY.search(rules.get(name, "")) for name in broken)
    counts["density_left_to_chip"] = len(broken) - counts["klayout_drc"]
    return counts


#------------------------------------------------------------------------------
# Sign-off timing, one corner loaded at a time
#------------------------------------------------------------------------------
def timing(corner, liberty):
    environment = dict(os.environ, KAKIA_LIB=str(liberty), KAKIA_ODB=str(RESULTS / "6_final.odb"),
                       KAKIA_SDC=str(FLOW / "constraint.sdc"), KAKIA_SPEF=str(RESULTS / "6_final.spef"))
    for path in (liberty, RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    log = BUILD / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-exit", "-threads", "2", str(FLOW / "timing.tcl")], log, env=environment)
    text = log.read_text(errors="replace")
    if re.search(r"(?m)^\[ERROR", text):
        raise FlowError(f"OpenROAD reported an error at {corner}; see {log}")
    figures = {name: float(one(text, rf"^corner_{name} = (\S+)$", f"{corner} {name}")) for name in CORNER_FIGURES}
    if figures["endpoints"] < 21 or any(abs(figures[name]) > 1e6 for name in ("setup_ns", "hold_ns")):
        raise FlowError(f"{corner}: {figures['endpoints']:g} endpoints, slacks {figures['setup_ns']} and "
                        f"{figures['hold_ns']} ns, so paths went untimed")
    return figures


def main():
    try:
        flow()
        counts = violations()
        corners = {corner: timing(corner, liberty) for corner, liberty in CORNERS.items()}
    except (FlowError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    for corner, figures in corners.items():
        print(f"# {corner}: setup {figures['setup_ns']:.3f} ns, hold {figures['hold_ns']:.3f} ns")
        for kind in ("slew", "cap", "fanout"):
            counts[f"{corner}_{kind}"] = int(figures[f"{kind}_violations"])
    for name, count in counts.items():
        print(f"# {name}: {count}")

    print(f"setup_slack_ns = {min(figures['setup_ns'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_ns'] for figures in corners.values()):.4f}")
    print(f"violations = {sum(count for name, count in counts.items() if name != 'density_left_to_chip')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
