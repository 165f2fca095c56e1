#!/usr/bin/env python3
#------------------------------------------------------------------------------
# characteristics.py  --  datasheet characteristics table from sign-off runs
#------------------------------------------------------------------------------
import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

DATASHEET = Path("doc/datasheet.md")

#------------------------------------------------------------------------------
# Rows in datasheet order
#------------------------------------------------------------------------------
# name, parameter, conditions, source
ROWS = (
    ("supply_current",     "Supply current",                   "AVDD 3.3 V, 27 C, no signal",              "extracted core"),
    ("offset_untrimmed",   "Input offset, untrimmed",          "gain 10, mid codes",                       "extracted core"),
    ("offset_trimmed",     "Input offset, trimmed",            "gain 10, trimmed at the corner",           "extracted core"),
    ("offset_drift",       "Input offset over temperature",    "trimmed at 27 C, read at -40 and 85 C",    "extracted core"),
    ("offset_drift_slope", "Input offset drift",               "trimmed at 27 C, steeper end of the range", "extracted core"),
    ("gain_error",         "Gain error",                       "gain 10, VREF +-1 V, trimmed codes",       "extracted core"),
    ("gain_error_cm_low",  "Gain error",                       "as above, common mode 0.8 V",              "extracted core"),
    ("gain_error_cm_high", "Gain error",                       "as above, common mode 1.8 V",              "extracted core"),
    ("function",           "Gain error, sampled output",       "gains 2, 4, 7, 10, worst",                 "extracted core"),
    ("bandwidth",          "Bandwidth, -3 dB",                 "gain 10, 10 pF + 2 pF",                    "extracted core"),
    ("bandwidth_hot_wcs",  "Bandwidth, -3 dB",                 "gain 10, 85 C, 3.0 V, wcs passives",       "extracted core"),
    ("cmrr",               "CMRR, DC",                         "gain 10, common mode 0.8 to 1.8 V",        "extracted core"),
    ("noise",              "Input noise density",              "1 kHz, gain 10, .noise",                   "extracted core"),
    ("phase_margin_a1",    "Phase margin A1",                  "worst of four gains",                      "extracted core"),
    ("phase_margin_a2",    "Phase margin A2",                  "worst of four gains",                      "extracted core"),
    ("phase_margin_a3",    "Phase margin A3",                  "sampler connected, bridge 0.8 to 1.8 V",   "extracted core"),
    ("opamp_gain",         "Op-amp open-loop gain",            "into A1's load, both swing ends",          "extracted core"),
    ("dac_dnl",            "A1 trim DAC DNL",                  "64 codes, every sample",                   "extracted core"),
    ("dac_step_drift",     "Trim step over temperature",       "A1's and A3's, -40 and 85 C against 27 C", "extracted core"),
    ("model_agreement",    "Model offset agreement",           "gain 10, equal corner, sample and codes",  "model and extracted core"),
    ("a3_step",            "A3 trim step at A3's input",       "nominal blocks",                           "extracted core"),
    ("gain_change_taps",   "Time with no gain tap closed",     "three gain changes by kakia_ctrl",         "extracted core and RTL"),
    ("pd_current_corners", "Supply current, powered down",     "AVDD, bias source on and off",             "extracted core"),
    ("pd_clamp_gates",     "Pair gate difference, powered down", "bridge pins at AVSS, AVDD, split",       "extracted core"),
    ("pd_clamp_vsg",       "Pair device Vsg, powered down",    "the same four cases",                      "extracted core"),
    ("pd_fb_tie",          "FB to its tie's pin, powered down", "the same four cases",                     "extracted core"),
    ("pd_overlap",         "Switch and clamp overlap",         "PD, reset, DVDD lost in 1 us and 1 ms",    "extracted core and RTL"),
    ("wake",               "Wake-up to 1 mV at OUT",           "gain 10, code ends, largest-offset sample", "extracted core"),
    ("kick_charge",        "Wake-up charge through a bridge pin", "bridge at half supply, 50 us after PD falls", "extracted core"),
    ("kick_differential",  "Wake-up charge, INP less INN",     "the same, ten mismatch samples at tt",     "extracted core"),
    ("logic_bench",        "Control logic testbench failures", "every gain pair, code edges",              "RTL, Icarus"),
    ("logic_reset",        "Outputs X or Z after reset",       "Icarus",                                   "RTL, Icarus"),
    ("logic_setup",        "Control logic setup slack",        "routed, slow and fast, 5 % derate",        "routed logic"),
    ("logic_hold",         "Control logic hold slack",         "routed, slow and fast, 5 % derate",        "routed logic"),
    ("logic_route",        "Control logic violations",         "routing, DRC and antenna",                 "routed logic"),
)

# model parameters in the datasheet: figure, parameter, unit
PARAMETERS = (
    ("g2",         "closed-loop gain, setting 2",   ""),
    ("g10",        "closed-loop gain, setting 10",  ""),
    ("a1_step_uv", "A1 step a code at A1's input",  "uV"),
    ("a3_step_uv", "A3 step a code at A3's input",  "uV"),
    ("a0_db",      "op-amp open-loop gain",         "dB"),
    ("gbw_khz",    "op-amp gain-bandwidth",         "kHz"),
    ("en_nv",      "white input noise",             "nV/rtHz"),
    ("fc_hz",      "1/f corner of the input noise", "Hz"),
    ("iq_ua",      "AVDD current beside IBIAS",     "uA"),
    ("rout_ohm",   "output resistance",             "Ohm"),
    ("iq_pd_na",   "AVDD current, powered down",    "nA"),
    ("rpd_mohm",   "OUT to VREF, powered down",     "MOhm"),
)
CORNERS = ("tt", "slow_cold", "fast_hot")


#------------------------------------------------------------------------------
# Values and limits
#------------------------------------------------------------------------------
def read_values(folders):
    """Row name -> list of (where, value, unit) from each run's spec/values.csv."""
    values = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"characteristics: {path} is missing; run signoff first")
        with path.open() as handle:
            for record in csv.DictReader(handle):
                if record["value"] in ("", None):
                    continue
                values.setdefault(record["row"], []).append(
                    (record["where"], float(record["value"]), record["unit"]))
    return values


def read_limits(paths):
    """Row name -> (limit text, stretch) from the configurations' [[spec]] rows."""
    limits = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            parts = []
            if "min" in row and "max" in row and row["min"] == -row["max"]:
                parts.append(f"+-{row['max']:g}")
            else:
                if "min" in row:
                    parts.append(f">= {row['min']:g}")
                if "max" in row:
                    parts.append(f"<= {row['max']:g}")
            limits[row["name"]] = (", ".join(parts), bool(row.get("stretch")))
    return limits


def pending_rows(path):
    """Row names that signoff/pending lists as not met."""
    names = set()
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\S+:spec:(\w+)\s", line)
        if found:
            names.add(found[1])
    return names


def figure(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------
def table(values, limits, pending, run):
    lines = ["| parameter | conditions | min | typ | max | unit | limit | source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, parameter, conditions, source in ROWS:
        found = values.get(name)
        limit, stretch = limits.get(name, ("", False))
        if stretch:
            limit = f"{limit} (stretch)" if limit else "printed only"
        if not found:
            lines.append(f"| {parameter} | {conditions} | | | | | {limit} | not measured in this run |")
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where.split()[0] == "tt"]
        typ = figure(statistics.median(typical)) if typical else ""
        unit = found[0][2]
        note = " (not met, in signoff/pending)" if name in pending else ""
        lines.append(f"| {parameter} | {conditions} | {figure(min(numbers))} | {typ} | {figure(max(numbers))} "
                     f"| {unit} | {limit}{note} | {source} |")
    lines.append("")
    lines.append(f"Run: {run}.")
    return "\n".join(lines)


def parameter_table(folder, run):
    """Model parameters at each corner from the nominal model_params runs."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / "model_params" / corner / "command.log"
        if not path.is_file():
            raise SystemExit(f"characteristics: {path} is missing")
        found[corner] = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    lines = ["| parameter | " + " | ".join(CORNERS) + " | unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    for name, parameter, unit in PARAMETERS:
        try:
            values = [f"{float(found[corner][name]):.5f}" if name.startswith("g") and name[1:].isdigit()
                      else figure(float(found[corner][name])) for corner in CORNERS]
        except (KeyError, ValueError):
            raise SystemExit(f"characteristics: model_params printed no {name} at every corner") from None
        lines.append(f"| {parameter} | " + " | ".join(values) + f" | {unit} |")
    lines += ["", f"Run: {run}, nominal block runs (no mismatch)."]
    return "\n".join(lines)


def pending_list(path):
    """signoff/pending as a table."""
    lines = ["| item | reason |", "|---|---|"]
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"| {key} | {reason.strip()} |")
    return "\n".join(lines)


def replace(text, marker, body):
    begin, end = f"<!-- {marker}: begin -->", f"<!-- {marker}: end -->"
    if begin not in text or end not in text:
        raise SystemExit(f"characteristics: {DATASHEET} has no {begin} ... {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    generated = f"<!-- written by doc/characteristics.py; do not edit by hand -->\n{body}"
    return f"{head}{begin}\n{generated}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/characteristics.py")
    parser.add_argument("run", help="the run named under the table, e.g. the commit and date")
    parser.add_argument("folders", nargs="+", help="signoff output folders, e.g. build/signoff/kakia")
    arguments = parser.parse_args(argv)

    values = read_values(arguments.folders)
    limits = read_limits(["signoff/kakia.limits.toml", "signoff/kakia.toml", "signoff/kakia_hot.toml"])
    pending = pending_rows("signoff/pending")

    text = DATASHEET.read_text()
    text = replace(text, "characteristics", table(values, limits, pending, arguments.run))
    text = replace(text, "model parameters", parameter_table(arguments.folders[0], arguments.run))
    text = replace(text, "pending", pending_list("signoff/pending"))
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
