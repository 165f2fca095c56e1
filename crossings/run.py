#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run.py  --  block benches at the crossings, into doc/crossings.md
#------------------------------------------------------------------------------
import argparse
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "crossings/crossings.toml"
OUTPUT  = "doc/crossings.md"
WORK    = "build/crossings"
RESULTS = "build/crossings/results.json"

# shortest bench of each block, and its main figures
BENCHES = (
    ("opamp_ol", "op-amp open-loop gain into A1's load",     ("a0_worst_db", "a0_rest_db")),
    ("dac",      "trim_dac6 code sweep",                      ("dnl_worst_lsb", "step_na", "span_na")),
    ("dac_tc",   "trim steps at -40, 27 and 85 C",            ("a1_step_uv", "a3_step_uv", "step_drift_pct")),
    ("ls",       "level shifters",                            ("ls_errors", "ls_delay_us")),
    ("ac",       "bandwidth at gain 10",                      ("bw_khz", "gain_miss_db", "latch_wrong", "op_fallback")),
    ("pm",       "phase margins, four gains, three levels",   ("a1_deg", "a2_deg", "a3_deg", "gain_miss_db", "latch_wrong")),
    ("noise",    "input noise at 1 kHz, three code settings", ("vn_1k_nv", "vn_mid_nv", "latch_wrong")),
    ("trim",     "trim procedure, two mismatch draws",        ("offset_untrimmed_uv", "offset_trimmed_uv")),
    ("pd",       "powered down: current and pair bias",       ("pd_current_na", "pd_gate_diff_mv", "pd_vsg_mv")),
    ("pd_overlap", "switch drives through resets and DVDD loss", ("pd_overlap_ns", "state_errors")),
    ("wake",     "wake-up at the code ends",                  ("wake_us", "wake_sample")),
)

FIGURES = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")
ROW     = re.compile(r"^row (\w+), (.*)$")
SECTION = re.compile(r"^## \d+\. (\w+): ")
RUN     = re.compile(r"\(run of ([^,]+), commit (.*)\)\.$")


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
def crossing_corners():
    """Corners that the crossings configuration adds to the macro's own."""
    text = Path(CONFIG).read_text()
    corners = tomllib.loads(text).get("corner", [])
    if not corners:
        raise SystemExit(f"{CONFIG} names no corners")
    return corners


def relative(text):
    """text with the project root's absolute paths made relative to it."""
    return text.replace(f"{ROOT}/", "")


def run_bench(bench, corners, cores):
    """Figures by corner and row lines of one bench at the crossings."""
    names = ",".join(corner["name"] for corner in corners)
    command = ["signoff", "sim", CONFIG, bench, "--corner", names, "-j", str(cores),
               "--out", f"{WORK}/{bench}"]
    if bench == "trim":
        command += ["--samples", "2"]
    done = subprocess.run(command, capture_output=True, text=True)

    figures, rows, other = {}, [], []
    for line in relative(done.stdout).splitlines():
        found = FIGURES.match(line)
        if found and found[1] == bench:
            figures[found[2]] = dict(pair.split("=", 1) for pair in re.split(r", (?=\w+=)", found[3]) if "=" in pair)
            if not figures[found[2]]:
                figures[found[2]] = {"error": found[3]}
            continue
        found = ROW.match(line)
        if found:
            rows.append((found[1], found[2]))
        elif line.strip() and not line.startswith("Not a sign-off"):
            other.append(line.strip())
    if done.returncode not in (0, 1):
        other.append(f"signoff sim exited with {done.returncode}: {relative(done.stderr).strip()[:300]}")
    return figures, rows, other


def settled(verdict, rerun):
    """Whether an earlier verdict only said that runs at corners now rerun
    gave no value, so that the rerun's own verdict replaces it."""
    if not verdict.startswith("not measured"):
        return False
    named = set(re.findall(r"\bat (\w+),", verdict))
    return bool(named) and named <= set(rerun)


def earlier_results(path=OUTPUT):
    """The results that the last report holds, for a pass with --only where no
    results file of earlier passes is left, as in a fresh clone."""
    if not Path(path).is_file():
        return {}
    results, bench, names, part = {}, None, [], None
    for line in Path(path).read_text().splitlines():
        found = SECTION.match(line)
        if found:
            bench, names, part = found[1], [], None
            continue
        if bench is None:
            continue
        found = RUN.search(line)
        if found:
            results[bench] = {"figures": {}, "rows": [], "other": [], "date": found[1], "commit": found[2]}
        elif bench not in results:
            continue
        elif line.startswith("| crossing |"):
            names = [cell.strip() for cell in line.strip("|").split("|")[1:]]
        elif line.startswith("| ") and names:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            values = dict(zip(names, cells[1:]))
            if all(value == "no run" for value in values.values()):
                continue
            if not all(values.values()):
                values = {"error": cells[1]}
            results[bench]["figures"][cells[0]] = {name: value for name, value in values.items()
                                                   if value != "not printed"}
        elif line.startswith("Rows of the macro"):
            part = "rows"
        elif line.startswith("Other output"):
            part = "other"
        elif line.startswith("- ") and part == "rows":
            name, verdict = line[2:].split(": ", 1)
            results[bench]["rows"].append((name, verdict))
        elif line.startswith("- ") and part == "other":
            results[bench]["other"].append(line[2:])
    return results


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------
def corner_table(corners):
    lines = ["| crossing | process | AVDD | temperature | passives |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                     f"| {corner.get('res', 'typ')} |")
    return lines


def bench_table(corners, figures, wanted):
    lines = ["| crossing | " + " | ".join(wanted) + " |", "|---|" + "---|" * len(wanted)]
    for corner in corners:
        values = figures.get(corner["name"])
        if values is None:
            cells = ["no run"] * len(wanted)
        elif "error" in values:
            cells = [values["error"][:120]] + [""] * (len(wanted) - 1)
        else:
            cells = [values.get(name, "not printed") for name in wanted]
        lines.append(f"| {corner['name']} | " + " | ".join(cells) + " |")
    return lines


def report(corners, results):
    lines = [
        "# KAKIA at the crossings",
        "",
        "Generated by crossings/run.py (`make crossings`); edit the generator, not this file. Each section names",
        "the date and commit of its run. Each block's shortest bench ran once at each crossing through `signoff sim` on",
        f"{CONFIG}, with the op-amp, both trim DACs and their reference extracted from their layouts and the other cells as",
        "schematics. Every figure printed is kept, failures too.",
        "",
        "## 1. Crossings",
        "",
        "The crossings are the corners of the specification's ranges that the three signed-off corners do not reach.",
        "",
        *corner_table(corners),
    ]
    for number, (bench, title, wanted) in enumerate(BENCHES, start=2):
        result = results.get(bench)
        lines += ["", f"## {number}. {bench}: {title}", ""]
        if result is None:
            lines.append("Not run yet.")
            continue
        figures, rows, other = result["figures"], result["rows"], result["other"]
        lines += [f"The {bench} bench printed these figures at each crossing (run of {result['date']}, commit "
                  f"{result['commit']}).", "", *bench_table(corners, figures, wanted)]
        if rows:
            lines += ["", "Rows of the macro's configuration judged at these corners:", ""]
            lines += [f"- {name}: {verdict}" for name, verdict in rows]
        if other:
            lines += ["", "Other output:", ""] + [f"- {line}" for line in other]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings/run.py")
    parser.add_argument("--cores", type=int, default=5, help="ngspice runs at once")
    parser.add_argument("--only", nargs="*", help="benches to run (default: all)")
    parser.add_argument("--corners", nargs="*", help="crossings to run (default: all)")
    arguments = parser.parse_args(argv)

    corners = crossing_corners()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    if commit and changed:
        commit += " with uncommitted changes"
    stamp = datetime.date.today().isoformat()

    # A pass with --only keeps the other benches' results of earlier passes,
    # from the results file or, without one, from the last report.
    partial = arguments.only or arguments.corners
    results = {}
    if partial:
        results = json.loads(Path(RESULTS).read_text()) if Path(RESULTS).is_file() else earlier_results()
    chosen = [corner for corner in corners if not arguments.corners or corner["name"] in arguments.corners]
    for bench, _, _ in BENCHES:
        if arguments.only and bench not in arguments.only:
            continue
        print(f"crossings: {bench}", flush=True)
        figures, rows, other = run_bench(bench, chosen, arguments.cores)
        run = f"{stamp}, commit {commit or 'unknown'}"
        if arguments.corners and bench in results:
            kept = results[bench]
            kept["figures"] |= figures
            kept["rows"] = [(name, verdict) for name, verdict in kept["rows"]
                            if not settled(verdict, arguments.corners)]
            kept["rows"] += [(name, f"{verdict} ({run})") for name, verdict in rows]
            kept["other"] += other
            kept["commit"] += f"; {', '.join(arguments.corners)} rerun from commit {commit or 'unknown'}"
        else:
            results[bench] = {"figures": figures, "rows": rows, "other": other,
                              "commit": commit or "unknown", "date": stamp}
        Path(RESULTS).parent.mkdir(parents=True, exist_ok=True)
        Path(RESULTS).write_text(json.dumps(results, indent=1))
    Path(OUTPUT).write_text(relative(report(corners, results)))
    print(f"crossings: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
