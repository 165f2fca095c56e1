#------------------------------------------------------------------------------
# yield.py  --  trimmed-offset yield of the model over mismatch draws
#------------------------------------------------------------------------------
import argparse
import json
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from model.instrument import INTEGERS, OSDI, PARAMETERS, ModelInstrument, RailedOutput
from trim import procedure
from trim.procedure import InstrumentError, TrimError

ROOT        = Path(__file__).resolve().parent.parent
CONFIG      = "signoff/kakia.toml"
BENCH       = "model_params"
CORNERS     = ("tt", "slow_cold", "fast_hot")
DRAWS       = 10000            # a corner
SAMPLES     = 30               # block runs under mismatch, a corner, each sigma to about 13 %
SEED        = 1
LIMIT       = 200e-6           # V, trimmed offset at the input
CHUNK       = 250              # draws a task
OUTPUT      = ROOT / "build" / "yield"
DOCUMENT    = ROOT / "doc" / "yield.md"
BIN         = 25e-6            # V, histogram
PERCENTILES = (0.1, 1, 50, 99, 99.9)

A1_BITS, A3_BITS = 6, 5
FIGURES = tuple(name for name in PARAMETERS if name not in INTEGERS)

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_RUNS   = re.compile(r"runs in (\S+)")


class YieldError(Exception):
    """The yield run cannot stand: block runs missing or a simulation failed."""


#------------------------------------------------------------------------------
# Mismatch statistics
#------------------------------------------------------------------------------
@dataclass
class Statistics:
    source:       str
    nominal:      dict         # kakia_model parameters, SI
    sigma_vos12:  float        # V
    sigma_vos3:   float        # V
    sigma_scale1: float        # relative, A1 DAC step
    sigma_scale3: float        # relative, A3 DAC step
    sigma_dnl1:   list         # relative, a bit of A1's DAC
    sigma_dnl3:   list         # relative, a bit of A3's DAC


def weights(params, dac, bits):
    return np.array([params[f"w{dac}_{k}"] for k in range(bits)])


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def statistics(nominal, samples, source):
    """Sigmas of offsets, DAC scale and bit weights, each the RMS deviation of
    the mismatch samples from the nominal run.

    A sample's scale is its summed bit weights over the nominal sum. Its DNL
    a bit is what remains of the weight once that scale is taken out."""
    if len(samples) < 2:
        raise YieldError(f"{len(samples)} mismatch samples give no sigma")
    sigmas = {}
    for dac, bits in ((1, A1_BITS), (3, A3_BITS)):
        reference = weights(nominal, dac, bits)
        drawn = np.array([weights(sample, dac, bits) for sample in samples])
        scale = drawn.sum(axis=1) / reference.sum()
        dnl = drawn / (scale[:, None] * reference) - 1
        sigmas[f"sigma_scale{dac}"] = rms(scale - 1)
        sigmas[f"sigma_dnl{dac}"] = [rms(dnl[:, k]) for k in range(bits)]
    return Statistics(source, dict(nominal),
                      rms([sample["vos12"] - nominal["vos12"] for sample in samples]),
                      rms([sample["vos3"] - nominal["vos3"] for sample in samples]),
                      **sigmas)


# These stand in for the block runs while model_params is written. make yield
# never takes them: only --development does, into a folder of its own.
def development_statistics():
    nominal = {"g2": 2.0, "g4": 4.0, "g7": 7.0, "g10": 10.0,
               "vos12": 0.0, "vos3": 0.0, "r3r2": 1.0,
               "gbw": 300e3, "en": 150e-9, "fc": 0.0, "iq": 9.7e-6, "rout": 10.0}
    nominal |= {f"w1_{k}": 2 ** k * 156e-6 for k in range(A1_BITS)}
    nominal |= {f"w3_{k}": 2 ** k * 312.5e-6 for k in range(A3_BITS)}
    return Statistics("development values, not block runs", nominal, 0.5e-3, 0.5e-3, 0.043, 0.043,
                      [0.0084 / math.sqrt(2 ** k) for k in range(A1_BITS)],
                      [0.0084 / math.sqrt(2 ** k) for k in range(A3_BITS)])


#------------------------------------------------------------------------------
# Block runs
#------------------------------------------------------------------------------
def figures(text, where):
    """Every kakia_model parameter printed as 'name = number' in text."""
    found = {}
    for match in map(_FIGURE.match, text.splitlines()):
        if match and match[1] in FIGURES:
            try:
                value = float(match[2])
            except ValueError:
                raise YieldError(f"{where}: {match[1]} printed as '{match[2]}', not a number") from None
            if not math.isfinite(value):
                raise YieldError(f"{where}: {match[1]} printed as {match[2]}")
            found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise YieldError(f"{where}: no figure for {', '.join(missing)}")
    return found


def block_runs(corner, samples, cores, folder):
    """(nominal figures, figures of each mismatch sample) of model_params at corner."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise YieldError(f"{' '.join(command)} did not start: {error}") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise YieldError(f"{' '.join(command)} exited with {done.returncode}:\n{output[-2000:]}")
    runs = _RUNS.search(output)
    if not runs:
        raise YieldError(f"{' '.join(command)} named no run folder:\n{output[-2000:]}")

    folder = ROOT / runs[1] / BENCH

    def read(name):
        log = folder / name / "command.log"
        if not log.is_file():
            raise YieldError(f"block run {name} of {BENCH} left no {log}")
        return figures(log.read_text(errors="replace"), log)

    return read(corner), [read(f"{corner}_sample_{index}") for index in range(1, samples + 1)]


#------------------------------------------------------------------------------
# Draws
#------------------------------------------------------------------------------
def draws(stats, count, seed):
    """count parameter sets of kakia_model, seeded, about the nominal."""
    rng = np.random.default_rng(seed)
    nominal = stats.nominal
    vos12 = nominal["vos12"] + stats.sigma_vos12 * rng.standard_normal(count)
    vos3 = nominal["vos3"] + stats.sigma_vos3 * rng.standard_normal(count)
    dac = {}
    for index, bits in ((1, A1_BITS), (3, A3_BITS)):
        scale = 1 + getattr(stats, f"sigma_scale{index}") * rng.standard_normal(count)
        dnl = 1 + np.array(getattr(stats, f"sigma_dnl{index}")) * rng.standard_normal((count, bits))
        dac[index] = weights(nominal, index, bits) * scale[:, None] * dnl

    sets = []
    for draw in range(count):
        params = dict(nominal, vos12=float(vos12[draw]), vos3=float(vos3[draw]))
        params |= {f"w1_{k}": float(dac[1][draw, k]) for k in range(A1_BITS)}
        params |= {f"w3_{k}": float(dac[3][draw, k]) for k in range(A3_BITS)}
        sets.append(params)
    return sets


#------------------------------------------------------------------------------
# Trim on the model, one ngspice a worker
#------------------------------------------------------------------------------
_instrument = None


def _start_worker(osdi, folder):
    global _instrument
    _instrument = ModelInstrument({}, Path(folder) / f"worker{os.getpid()}", osdi=osdi)


def trim_draw(instrument, draw, params):
    """One draw's record: offsets, readings and codes, or its failure."""
    try:
        instrument.set_params(params)
        result = procedure.run(instrument)
    except TrimError as error:
        cause = error.__cause__
        simulation = isinstance(cause, InstrumentError) and not isinstance(cause, RailedOutput)
        return {"draw": draw, "error": str(error), "simulation": simulation}
    except InstrumentError as error:
        return {"draw": draw, "error": str(error), "simulation": True}
    return {"draw": draw,
            "untrimmed_uv": result.untrimmed * 1e6,
            "trimmed_uv":   result.trimmed * 1e6,
            "readings_mv":  [reading.r * 1e3 for reading in result.readings],
            "c1":           result.c1,
            "c3":           result.c3,
            "s1_uv":        result.s1 * 1e6}


def _trim_chunk(start, sets):
    return [trim_draw(_instrument, start + offset, params) for offset, params in enumerate(sets)]


def trim_corner(sets, workers, osdi, folder):
    """Records of every draw, in draw order."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                             initargs=(str(osdi), str(folder))) as pool:
        jobs = [pool.submit(_trim_chunk, start, sets[start:start + CHUNK])
                for start in range(0, len(sets), CHUNK)]
        return [record for job in jobs for record in job.result()]


#------------------------------------------------------------------------------
# Summary
#------------------------------------------------------------------------------
def histogram(values_uv, limit_uv=LIMIT * 1e6, bin_uv=BIN * 1e6):
    """Counts below -limit, in each bin across +-limit, and above +limit."""
    edges = np.linspace(-limit_uv, limit_uv, int(round(2 * limit_uv / bin_uv)) + 1)
    values = np.asarray(values_uv, dtype=float)
    inside, _ = np.histogram(values[(values >= -limit_uv) & (values <= limit_uv)], bins=edges)
    return ([float(edge) for edge in edges],
            [int(np.sum(values < -limit_uv))] + [int(count) for count in inside] + [int(np.sum(values > limit_uv))])


def distribution(values_uv):
    values = np.asarray(values_uv, dtype=float)
    if values.size == 0:
        return {}
    summary = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)) if values.size > 1 else 0.0,
               "min": float(values.min()), "max": float(values.max())}
    summary |= {f"p{percentile:g}": float(np.percentile(values, percentile)) for percentile in PERCENTILES}
    return summary


def summarise(records, limit_uv=LIMIT * 1e6):
    trimmed = [record["trimmed_uv"] for record in records if "trimmed_uv" in record]
    untrimmed = [record["untrimmed_uv"] for record in records if "untrimmed_uv" in record]
    failures = [record for record in records if "error" in record]
    passed = sum(abs(value) <= limit_uv for value in trimmed)
    readings = [len(record["readings_mv"]) for record in records if "readings_mv" in record]
    edges, counts = histogram(trimmed, limit_uv)
    return {"draws":        len(records),
            "passed":       passed,
            "yield":        passed / len(records) if records else 0.0,
            "failures":     len(failures),
            "simulation_failures": sum(record["simulation"] for record in failures),
            "readings":     {"min": min(readings, default=0), "max": max(readings, default=0),
                             "mean": float(np.mean(readings)) if readings else 0.0},
            "trimmed_uv":   distribution(trimmed),
            "untrimmed_uv": distribution(untrimmed),
            "histogram":    {"edges_uv": edges, "counts": counts}}


#------------------------------------------------------------------------------
# Record and datasheet
#------------------------------------------------------------------------------
def _percent(value):
    return f"{100 * value:.2f} %"


def commit():
    """The commit of the tree that ran, and whether it had changes beyond it."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode:
        return "a tree outside git"
    name = done.stdout.strip()
    if name.endswith("-dirty"):
        return f"commit {name[:-6]} with changes not yet committed"
    return f"commit {name}"


def document(run, corners):
    names = list(corners)
    generator = "make yield" if run["full"] else "python3 -m model.yield " + " ".join(run["options"])
    lines = [f"<!-- Generated by `{generator}` (model/yield.py). Do not edit. -->",
             "",
             "# KAKIA trimmed-offset yield on the model",
             ""]
    if run["development"]:
        lines += ["These figures come from development values, not from block runs, and do not stand for "
                  "the design.", ""]

    # method
    lines += ["## 1. Method",
              "",
              f"The trim procedure runs unchanged on the Verilog-A model, one ngspice operating point a reading, "
              f"with the inputs shorted at half supply and VREF at half supply on a {run['vdd']:g} V supply. "
              f"Each corner takes the model's nominal parameters and the mismatch sigmas from {run['source']}. "
              f"Each of the {run['draws']:,} draws a corner adds a normal offset to vOS2 - vOS1 and vOS3, "
              f"scales each trim DAC by a normal factor and perturbs each bit weight by its own DNL. "
              f"The draws are seeded (numpy default_rng, seed {run['seed']} and the corner's index), so a rerun "
              f"repeats them exactly. A part passes when its trimmed offset at gain 10 is within "
              f"±{LIMIT * 1e6:.0f} uV. A part on which the procedure stops counts as a failure.",
              "",
              "Each sigma is the RMS deviation of the mismatch samples from the nominal run, so a shift of "
              "the samples' mean counts as spread. The sigmas used at each corner are listed below "
              "(DNL of the least and the most significant bit), beside the nominal steps a code at each "
              "op-amp's input.",
              "",
              "| corner | A1 step (uV) | A3 step (uV) | sigma vOS2 - vOS1 (uV) | sigma vOS3 (uV) "
              "| sigma A1 step (%) | sigma A3 step (%) | sigma A1 DNL (%) | sigma A3 DNL (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        stats = corners[name]["statistics"]
        steps = [sum(weights(stats["nominal"], dac, bits)) / (2 ** bits - 1) * 1e6
                 for dac, bits in ((1, A1_BITS), (3, A3_BITS))]
        lines.append(f"| {name} | {steps[0]:.2f} | {steps[1]:.2f} "
                     f"| {stats['sigma_vos12'] * 1e6:.1f} | {stats['sigma_vos3'] * 1e6:.1f} "
                     f"| {stats['sigma_scale1'] * 100:.2f} | {stats['sigma_scale3'] * 100:.2f} "
                     f"| {stats['sigma_dnl1'][0] * 100:.2f} to {stats['sigma_dnl1'][-1] * 100:.2f} "
                     f"| {stats['sigma_dnl3'][0] * 100:.2f} to {stats['sigma_dnl3'][-1] * 100:.2f} |")

    # yield
    lines += ["", "## 2. Yield", "",
              f"The yield at each corner is the share of draws trimmed to within ±{LIMIT * 1e6:.0f} uV.",
              "",
              "| corner | draws | passed | failures | yield |",
              "|---|---|---|---|---|"]
    for name in names:
        summary = corners[name]["summary"]
        lines.append(f"| {name} | {summary['draws']} | {summary['passed']} | {summary['failures']} "
                     f"| {_percent(summary['yield'])} |")

    # distribution
    lines += ["", "## 3. Distribution", "",
              "The offsets at gain 10 referred to the input are summarised below, before trim at mid codes "
              "and after trim, in uV.",
              "",
              "| corner | offset | mean | sigma | min | " + " | ".join(f"{p:g} %" for p in PERCENTILES)
              + " | max |",
              "|---|---|---|---|---|" + "---|" * len(PERCENTILES) + "---|"]
    for name in names:
        for label, key in (("untrimmed", "untrimmed_uv"), ("trimmed", "trimmed_uv")):
            values = corners[name]["summary"][key]
            if not values:
                continue
            lines.append(f"| {name} | {label} | {values['mean']:+.1f} | {values['sigma']:.1f} | {values['min']:+.1f} | "
                         + " | ".join(f"{values[f'p{p:g}']:+.1f}" for p in PERCENTILES)
                         + f" | {values['max']:+.1f} |")

    edges = corners[names[0]]["summary"]["histogram"]["edges_uv"]
    labels = [f"below {edges[0]:+.0f}"]
    labels += [f"{low:+.0f} to {high:+.0f}" for low, high in zip(edges[:-1], edges[1:])]
    labels += [f"above {edges[-1]:+.0f}"]
    lines += ["", "The trimmed offsets fall into these bins (uV, counts of draws).", "",
              "| trimmed offset | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for index, label in enumerate(labels):
        lines.append(f"| {label} | "
                     + " | ".join(str(corners[name]["summary"]["histogram"]["counts"][index]) for name in names)
                     + " |")

    # test time
    lines += ["", "## 4. Test time", "",
              f"The procedure takes exactly {procedure.READINGS} readings of OUT - VREF a part and never searches, "
              "so the test time does not depend on the part. The readings taken by the trimmed draws are listed below.",
              "",
              "| corner | readings a part, min | mean | max |",
              "|---|---|---|---|"]
    for name in names:
        readings = corners[name]["summary"]["readings"]
        lines.append(f"| {name} | {readings['min']} | {readings['mean']:.2f} | {readings['max']} |")

    # failures
    lines += ["", "## 5. Failures", ""]
    failed = [(name, record) for name in names for record in corners[name]["failures"]]
    if not failed:
        lines.append("No draw stopped the procedure at any corner.")
    else:
        lines += ["The draws on which the procedure stopped are listed below with its message.", "",
                  "| corner | draw | message |", "|---|---|---|"]
        lines += [f"| {name} | {record['draw']} | {record['error']} |" for name, record in failed]

    # run
    lines += ["", "## 6. Run", "",
              f"The run of {run['date']} on {run['commit']} took {run['wall_seconds']:.0f} s of wall time "
              f"on {run['workers']} workers, "
              f"{run['block_seconds']:.0f} s of it in block runs, with one ngspice (libngspice) a worker.",
              ""]
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------
def run_yield(corners=CORNERS, draws_count=DRAWS, samples=SAMPLES, workers=None, development=False,
              output=OUTPUT, doc=DOCUMENT, osdi=OSDI, options=(), full=False):
    workers = workers or min(6, os.cpu_count() or 1)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    block_seconds = 0.0
    results = {}

    for index, corner in enumerate(corners):
        print(f"{corner}: block runs", flush=True)
        block_start = time.monotonic()
        if development:
            stats = development_statistics()
        else:
            nominal, sample_figures = block_runs(corner, samples, workers, output / "blocks" / corner)
            stats = statistics(nominal, sample_figures,
                               f"block runs of {BENCH} at the corner, {samples} mismatch samples")
        block_seconds += time.monotonic() - block_start

        print(f"{corner}: {draws_count} draws on {workers} workers", flush=True)
        corner_start = time.monotonic()
        records = trim_corner(draws(stats, draws_count, [SEED, index]), workers, osdi, output / "work")
        summary = summarise(records)
        results[corner] = {"statistics": asdict(stats),
                           "seed": [SEED, index],
                           "summary": summary,
                           "wall_seconds": time.monotonic() - corner_start,
                           "draws": [record for record in records if "error" not in record],
                           "failures": [record for record in records if "error" in record]}
        print(f"{corner}: yield {_percent(summary['yield'])} ({summary['passed']} of {summary['draws']}), "
              f"{summary['failures']} failures", flush=True)

    run = {"development": development, "full": full, "options": list(options),
           "source": "development values" if development else
                     f"block runs of {BENCH} at that corner with {samples} mismatch samples",
           "draws": draws_count, "samples": samples, "seed": SEED, "workers": workers, "vdd": 3.3,
           "limit_uv": LIMIT * 1e6, "block_seconds": block_seconds,
           "date": time.strftime("%Y-%m-%d"), "commit": commit(),
           "wall_seconds": time.monotonic() - started}
    (output / "yield.json").write_text(json.dumps({"run": run, "corners": results}, separators=(",", ":")) + "\n")
    Path(doc).write_text(document(run, results))
    print(f"wall time {run['wall_seconds']:.0f} s; wrote {output / 'yield.json'} and {doc}")

    simulation = sum(results[corner]["summary"]["simulation_failures"] for corner in results)
    if simulation:
        raise YieldError(f"{simulation} draws failed in simulation, not in the part; see {output / 'yield.json'}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="trimmed-offset yield of the KAKIA model")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--development", action="store_true",
                        help="development values in place of block runs")
    options = parser.parse_args(argv)

    # Only a full run on block runs writes the datasheet; any other goes to
    # a folder of its own in build/yield.
    output, doc = OUTPUT, DOCUMENT
    full = (not options.development and tuple(options.corners) == CORNERS
            and options.draws >= DRAWS and options.samples >= SAMPLES)
    if not full:
        output = OUTPUT / ("development" if options.development else "trial")
        doc = output / "yield.md"
    try:
        run_yield(options.corners, options.draws, options.samples, options.workers, options.development,
                  output, doc, options=sys.argv[1:] if argv is None else argv, full=full)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
