#!/usr/bin/env python3
#------------------------------------------------------------------------------
# curves.py  --  datasheet curves of KAKIA as small PNG plots
#------------------------------------------------------------------------------
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "doc/curves/curves.toml"
WORK   = Path("build/curves")
SIZE   = (5.0, 3.2)        # inches
DPI    = 110

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
def run_bench(bench, reuse, corner="tt"):
    """Run one curve deck at a corner, or take its last run; its run folder."""
    out = WORK / bench
    if reuse and (out / "spec" / bench / corner / "run.log").is_file():
        return out / "spec" / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout.strip())
    folder = out / "spec" / bench / corner
    if done.returncode != 0 or re.search(r"ngspice: Error", done.stdout):
        raise SystemExit(f"curves: {bench} failed at {corner}; see {folder}/run.log")
    return folder


def columns(path, count):
    """Columns of an ngspice wrdata file: x, y1, x, y2, ... as lists."""
    if not path.is_file():
        raise SystemExit(f"curves: {path} was not written")
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) < 2 * count:
        raise SystemExit(f"curves: {path} holds fewer than {count} traces")
    x = [row[0] for row in rows]
    return x, [[row[2 * k + 1] for row in rows] for k in range(count)]


def finish(figure, axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


#------------------------------------------------------------------------------
# Curves from the decks
#------------------------------------------------------------------------------
def gain_curve(folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for gain in (2, 4, 7, 10):
        frequency, (response,) = columns(folder / f"curve_gain_{gain}.txt", 1)
        axes.semilogx(frequency, response, label=f"G = {gain}", linewidth=1)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("gain (dB)", fontsize=8)
    axes.set_ylim(-10, 25)
    axes.legend(fontsize=7)
    finish(figure, axes, "doc/curve_gain.png", "Gain against frequency, tt (extracted core)")


def noise_curve(folder):
    frequency, (density,) = columns(folder / "curve_noise.txt", 1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, [value * 1e9 for value in density], linewidth=1)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("input noise (nV/rtHz)", fontsize=8)
    finish(figure, axes, "doc/curve_noise.png", "Input noise, gain 10, tt, .noise (extracted core)")


def step_curve(folder):
    time, (output, sampled) = columns(folder / "curve_step.txt", 2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([t * 1e6 for t in time], output, label="OUT - VREF", linewidth=1)
    # the sampling capacitor only while it is connected (20 us of every 100 us from 60 us),
    # less the first 0.5 us in which it is charged from empty
    connected = [value if 0.5e-6 < (t - 60e-6) % 100e-6 < 20e-6 and t >= 60e-6 else float("nan")
                 for t, value in zip(time, sampled)]
    axes.plot([t * 1e6 for t in time], connected, label="sampled 2 pF - VREF", linewidth=0.8)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("V", fontsize=8)
    axes.legend(fontsize=7)
    finish(figure, axes, "doc/curve_step.png", "Output step, gain 10, sampled, tt (extracted core)")


#------------------------------------------------------------------------------
# Curves from sign-off and yield results
#------------------------------------------------------------------------------
def offset_curve(signoff_folder, run):
    path = Path(signoff_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"curves: {path} is missing")
    before, after = {}, {}
    for line in path.read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if row == "offset_untrimmed":
            before[where] = float(value)
        elif row == "offset_trimmed":
            after[where] = float(value)
    places = sorted(set(before) & set(after))
    if not places:
        raise SystemExit(f"curves: {path} holds no trimmed and untrimmed offsets")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, marker in (("tt", "o"), ("slow_cold", "v"), ("fast_hot", "^")):
        mine = [place for place in places if place.split()[0] == corner]
        axes.scatter([before[place] for place in mine], [after[place] for place in mine],
                     marker=marker, s=14, label=corner)
    axes.axhline(200, color="red", linewidth=0.6)
    axes.axhline(-200, color="red", linewidth=0.6)
    axes.set_xlabel("offset before trim (uV, gain 10, mid codes)", fontsize=8)
    axes.set_ylabel("offset after trim (uV)", fontsize=8)
    axes.legend(fontsize=7)
    finish(figure, axes, "doc/curve_offset.png", f"Offset before and after trim (extracted core, {run})")


def yield_curve(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"curves: {path} is missing; run make yield first")
    corners = json.loads(path.read_text()).get("corners")
    if not corners:
        raise SystemExit(f"curves: {path} holds no corners")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in corners.items():
        trimmed = [record["trimmed_uv"] for record in data["draws"]]
        if trimmed:
            axes.hist(trimmed, bins=60, range=(-300, 300), histtype="step", label=f"{corner} ({len(trimmed)})")
    axes.axvline(200, color="red", linewidth=0.6)
    axes.axvline(-200, color="red", linewidth=0.6)
    axes.set_xlabel("trimmed input offset (uV)", fontsize=8)
    axes.set_ylabel("parts", fontsize=8)
    axes.legend(fontsize=7)
    finish(figure, axes, "doc/curve_yield.png", "Trimmed offset, mismatch draws (model)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/curves.py")
    parser.add_argument("--signoff", default="build/signoff/kakia", help="signoff output folder with the trim rows")
    parser.add_argument("--run", default="this run", help="name of the sign-off run, for the offset plot")
    parser.add_argument("--yield-json", default="build/yield/yield.json")
    parser.add_argument("--only", default="gain,noise,step,offset,yield")
    parser.add_argument("--reuse", action="store_true", help="plot the decks' last runs in build/curves")
    arguments = parser.parse_args(argv)

    wanted = arguments.only.split(",")
    if "gain" in wanted:
        gain_curve(run_bench("curve_gain", arguments.reuse))
    if "noise" in wanted:
        noise_curve(run_bench("curve_noise", arguments.reuse))
    if "step" in wanted:
        step_curve(run_bench("curve_step", arguments.reuse))
    if "offset" in wanted:
        offset_curve(arguments.signoff, arguments.run)
    if "yield" in wanted:
        yield_curve(arguments.yield_json)
    return 0


if __name__ == "__main__":
    sys.exit(main())
