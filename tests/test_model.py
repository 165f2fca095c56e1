#------------------------------------------------------------------------------
# test_model.py  --  Verilog-A model, its instrument and the yield run
#------------------------------------------------------------------------------
import importlib
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.instrument import ModelInstrument, RailedOutput
from trim import procedure
from trim.instrument import FakeInstrument
from trim.procedure import InstrumentError, TrimError

yield_run = importlib.import_module("model.yield")

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = "model_kakia.sp"

VOID = re.compile(r"^\s*error\b|\bfailed!?\s*$|simulation\(s\) aborted|out of bounds", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


#------------------------------------------------------------------------------
# Model equation
#------------------------------------------------------------------------------
def bit(code, k):
    return code >> k & 1


def expected(params, gain, c1, c3, differential=0.0):
    """V(OUT) - V(VREF) of kakia_model, written from the offset equation."""
    g = params[f"g{gain}"]
    s1 = sum(params[f"w1_{k}"] * (bit(c1, k) - bit(32, k)) for k in range(6))
    s3 = sum(params[f"w3_{k}"] * (bit(c3, k) - bit(16, k)) for k in range(5))
    return g * differential - g * (params["vos12"] + s1) - (1 + params["r3r2"]) * (params["vos3"] + s3)


def binary(d, v3, s1, s3):
    """Parameters under which the model is FakeInstrument's part exactly."""
    params = {"g2": 2.0, "g4": 4.0, "g7": 7.0, "g10": 10.0, "r3r2": 1.0, "vos12": d, "vos3": v3}
    params |= {f"w1_{k}": 2 ** k * s1 for k in range(6)}
    params |= {f"w3_{k}": 2 ** k * s3 for k in range(5)}
    return params


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def card(path):
    """Parameters of the deck's .model line and its continuations."""
    text = re.sub(r"\n\+", " ", path.read_text())
    line = next(line for line in text.splitlines() if line.lower().startswith(".model"))
    return {name: number(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def printed(text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert values, f"the deck printed no {name}"
    return float(values[-1])


#------------------------------------------------------------------------------
# Compiled model and the known-answer deck
#------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed, so the model cannot be compiled")
    target = tmp_path_factory.mktemp("model") / "kakia.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "kakia.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


@pytest.fixture(scope="module")
def deck_log(osdi, tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    shutil.copy(CASES / DECK, folder)
    shutil.copy(osdi, folder / "kakia.osdi")
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not VOID.search(log), VOID.search(log)[0]
    return log


@pytest.fixture
def instrument(osdi, tmp_path):
    part = ModelInstrument({}, tmp_path / "model", osdi=osdi)
    yield part
    part.close()


PARAMS = card(CASES / DECK)


@pytest.mark.parametrize("gain, c1, c3", [(10, 32, 16), (2, 45, 7), (7, 0, 31), (4, 63, 0), (10, 17, 22)])
def test_deck_offset_matches_equation(deck_log, gain, c1, c3):
    assert printed(deck_log, f"dc_g{gain}_c{c1}_{c3}") == pytest.approx(expected(PARAMS, gain, c1, c3), abs=1e-9)


def test_deck_supply_current(deck_log):
    assert printed(deck_log, "iq_a") == pytest.approx(PARAMS["iq"] + 500e-9, rel=1e-6)


def test_deck_power_down(deck_log):
    assert printed(deck_log, "iq_pd_a") == pytest.approx(PARAMS["iq_pd"], rel=1e-6)
    assert printed(deck_log, "out_pd") == pytest.approx(-10e-9 * PARAMS["rpd"], rel=1e-4)


def test_deck_pole_at_gbw_over_gain(deck_log):
    assert printed(deck_log, "f3db_hz") == pytest.approx(PARAMS["gbw"] / PARAMS["g10"], rel=5e-3)


def test_deck_noise_white_and_flicker(deck_log):
    assert printed(deck_log, "frequency_10k") == pytest.approx(1e4)
    for name, frequency in (("noise_10_hz", 10.0), ("noise_10k_hz", 1e4)):
        density = PARAMS["en"] * math.sqrt(1 + PARAMS["fc"] / frequency)
        assert printed(deck_log, name) == pytest.approx(density, rel=1e-2)


def test_deck_step_into_load(deck_log):
    before, after = printed(deck_log, "v_before"), printed(deck_log, "v_tau")
    assert before == pytest.approx(expected(PARAMS, 10, 17, 22), abs=1e-9)
    assert (after - before) / (PARAMS["g10"] * 10e-3) == pytest.approx(1 - math.exp(-1), abs=5e-3)


#------------------------------------------------------------------------------
# Instrument
#------------------------------------------------------------------------------
@pytest.mark.parametrize("d, v3, s1, s3", [(620e-6, -410e-6, 156.25e-6, 312.5e-6),
                                           (-1.3e-3, 900e-6, 121e-6, 340e-6)])
def test_reading_equals_fake_part(instrument, d, v3, s1, s3):
    fake = FakeInstrument(d, v3, s1, s3)
    instrument.set_params(binary(d, v3, s1, s3))
    for gain, c1, c3 in [(2, 32, 16), (10, 32, 16), (4, 0, 31), (7, 63, 0), (10, 41, 9)]:
        assert instrument.reading(gain, c1, c3) == pytest.approx(fake.reading(gain, c1, c3), abs=1e-9)
    assert (instrument.reading(10, 32, 16, common=1.0, differential=-20e-3)
            == pytest.approx(fake.reading(10, 32, 16, common=1.0, differential=-20e-3), abs=1e-9))


def test_reading_with_unequal_weights(instrument):
    params = {name: value for name, value in PARAMS.items() if name not in ("gain", "c1", "c3")}
    instrument.set_params(params)
    for gain, c1, c3 in [(2, 45, 7), (7, 0, 31), (10, 17, 22)]:
        assert instrument.reading(gain, c1, c3) == pytest.approx(expected(params, gain, c1, c3), abs=1e-9)


def test_trim_on_model_equals_trim_on_fake_part(instrument):
    for d, v3, s1 in [(1.4e-3, -700e-6, 0.75 * 156.25e-6), (-2.1e-3, 450e-6, 1.25 * 156.25e-6)]:
        instrument.set_params(binary(d, v3, s1, 312.5e-6))
        on_model = procedure.run(instrument)
        on_fake = procedure.run(FakeInstrument(d, v3, s1))
        assert (on_model.c1, on_model.c3) == (on_fake.c1, on_fake.c3)
        assert on_model.trimmed == pytest.approx(on_fake.trimmed, abs=1e-10)
        assert abs(on_model.trimmed) < 200e-6 < abs(on_model.untrimmed)


def test_parameters_change_between_draws(instrument):
    instrument.set_params(binary(1e-3, 0.0, 156.25e-6, 312.5e-6))
    first = instrument.reading(10, 32, 16)
    instrument.set_params({"vos12": -1e-3})
    assert first == pytest.approx(-10e-3, abs=1e-9)
    assert instrument.reading(10, 32, 16) == pytest.approx(10e-3, abs=1e-9)


def test_bad_settings_and_parameters(instrument):
    with pytest.raises(ValueError):
        instrument.reading(5, 32, 16)
    with pytest.raises(ValueError):
        instrument.reading(10, 64, 16)
    with pytest.raises(ValueError):
        instrument.set_params({"gian": 10})
    with pytest.raises(ValueError):
        instrument.set_params({"vos12": float("nan")})
    instrument.set_params({"g10": -1.0})
    with pytest.raises(InstrumentError, match="out of bounds"):
        instrument.reading(10, 32, 16)


def test_railed_output_fails_the_trim(instrument):
    instrument.set_params(binary(0.2, 0.0, 156.25e-6, 312.5e-6))
    with pytest.raises(RailedOutput):
        instrument.reading(10, 32, 16)
    with pytest.raises(TrimError, match="railed"):
        procedure.run(instrument)


def test_missing_model_fails(tmp_path):
    with pytest.raises(InstrumentError, match="no compiled model"):
        ModelInstrument({}, tmp_path, osdi=tmp_path / "none.osdi")


#------------------------------------------------------------------------------
# Yield run
#------------------------------------------------------------------------------
def samples_of(nominal, scale, dnl_bit0, vos):
    """Block-run samples with the given spread, two of each sign."""
    samples = []
    for sign_scale, sign_dnl, sign_vos in [(1, 1, 1), (-1, -1, -1), (1, -1, 1), (-1, 1, -1)]:
        sample = dict(nominal, vos12=nominal["vos12"] + sign_vos * vos, vos3=nominal["vos3"] - sign_vos * vos / 2)
        for dac, bits in ((1, 6), (3, 5)):
            factor = [1 + sign_dnl * dnl_bit0] + [1.0] * (bits - 1)
            raw = [nominal[f"w{dac}_{k}"] * factor[k] for k in range(bits)]
            total = sum(nominal[f"w{dac}_{k}"] for k in range(bits)) * (1 + sign_scale * scale)
            sample |= {f"w{dac}_{k}": raw[k] * total / sum(raw) for k in range(bits)}
        samples.append(sample)
    return samples


def test_statistics_recover_known_spread():
    nominal = yield_run.development_statistics().nominal
    stats = yield_run.statistics(nominal, samples_of(nominal, 0.04, 0.02, 300e-6), "test")
    assert stats.sigma_vos12 == pytest.approx(300e-6, rel=1e-9)
    assert stats.sigma_vos3 == pytest.approx(150e-6, rel=1e-9)
    assert stats.sigma_scale1 == pytest.approx(0.04, rel=1e-9)
    assert stats.sigma_scale3 == pytest.approx(0.04, rel=1e-9)
    assert stats.sigma_dnl1[0] == pytest.approx(0.02, rel=2e-2)
    assert stats.sigma_dnl1[5] < stats.sigma_dnl1[0] / 10
    with pytest.raises(yield_run.YieldError):
        yield_run.statistics(nominal, samples_of(nominal, 0.04, 0.02, 300e-6)[:1], "test")


def test_figures_missing_or_garbled_fail():
    text = "".join(f"{name} = 1.5e-4\n" for name in yield_run.FIGURES)
    assert yield_run.figures(text, "log")["vos12"] == 1.5e-4
    with pytest.raises(yield_run.YieldError, match="no figure for gbw"):
        yield_run.figures(text.replace("gbw =", "gbw_hz ="), "log")
    with pytest.raises(yield_run.YieldError, match="not a number"):
        yield_run.figures(text.replace("vos3 = 1.5e-4", "vos3 = 1.5e-4x"), "log")
    with pytest.raises(yield_run.YieldError):
        yield_run.figures(text.replace("vos3 = 1.5e-4", "vos3 = nan"), "log")


def test_draws_are_seeded_and_spread():
    stats = yield_run.development_statistics()
    first, again = yield_run.draws(stats, 4000, [1, 0]), yield_run.draws(stats, 4000, [1, 0])
    assert first == again
    assert first != yield_run.draws(stats, 4000, [1, 1])
    vos12 = np.array([params["vos12"] for params in first])
    assert vos12.std() == pytest.approx(stats.sigma_vos12, rel=5e-2)
    scale = np.array([sum(params[f"w1_{k}"] for k in range(6)) for params in first]) / (63 * 156e-6)
    assert scale.std() == pytest.approx(stats.sigma_scale1, rel=5e-2)


def test_histogram_and_distribution():
    edges, counts = yield_run.histogram([-250.0, -200.0, -10.0, 0.0, 12.0, 199.0, 201.0, 900.0])
    assert edges[0] == -200 and edges[-1] == 200 and len(counts) == len(edges) + 1
    assert counts[0] == 1 and counts[-1] == 2 and sum(counts) == 8
    assert counts[1 + 7] == 1 and counts[1 + 8] == 2
    summary = yield_run.distribution([1.0, 2.0, 3.0, 4.0])
    assert summary["mean"] == 2.5 and summary["min"] == 1.0 and summary["max"] == 4.0
    assert summary["p50"] == 2.5


def test_summary_counts_failures_as_misses():
    records = [{"draw": 0, "trimmed_uv": 150.0, "untrimmed_uv": 900.0, "readings_mv": [0.0] * 5},
               {"draw": 1, "trimmed_uv": -250.0, "untrimmed_uv": -900.0, "readings_mv": [0.0] * 5},
               {"draw": 2, "error": "reading 1: output railed", "simulation": False}]
    summary = yield_run.summarise(records)
    assert (summary["draws"], summary["passed"], summary["failures"]) == (3, 1, 1)
    assert summary["yield"] == pytest.approx(1 / 3)
    assert summary["readings"]["max"] == 5


def test_draw_on_model_matches_fake_part(instrument):
    stats = yield_run.development_statistics()
    stats.sigma_scale1 = stats.sigma_scale3 = 0.0
    stats.sigma_dnl1, stats.sigma_dnl3 = [0.0] * 6, [0.0] * 5
    for draw, params in enumerate(yield_run.draws(stats, 5, [1, 0])):
        record = yield_run.trim_draw(instrument, draw, params)
        fake = procedure.run(FakeInstrument(params["vos12"], params["vos3"], params["w1_0"], params["w3_0"]))
        assert (record["c1"], record["c3"]) == (fake.c1, fake.c3)
        assert record["trimmed_uv"] == pytest.approx(fake.trimmed * 1e6, abs=1e-4)
        assert len(record["readings_mv"]) == procedure.READINGS


def test_draw_failure_is_recorded(instrument):
    record = yield_run.trim_draw(instrument, 7, binary(0.2, 0.0, 156.25e-6, 312.5e-6))
    assert record["draw"] == 7 and "railed" in record["error"] and record["simulation"] is False


def test_sigma_counts_a_shift_from_nominal():
    nominal = yield_run.development_statistics().nominal
    shifted = [dict(nominal, vos12=nominal["vos12"] + 200e-6) for _ in range(3)]
    assert yield_run.statistics(nominal, shifted, "test").sigma_vos12 == pytest.approx(200e-6, rel=1e-9)


def block_run_folder(tmp_path, logs):
    for name, text in logs.items():
        (tmp_path / "model_params" / name).mkdir(parents=True)
        (tmp_path / "model_params" / name / "command.log").write_text(text)


def fake_signoff(monkeypatch, code, output):
    def run(command, **options):
        return subprocess.CompletedProcess(command, code, output, "")
    monkeypatch.setattr(yield_run.subprocess, "run", run)


def test_block_runs_read_every_sample(monkeypatch, tmp_path):
    text = "".join(f"{name} = 1.5e-4\n" for name in yield_run.FIGURES)
    block_run_folder(tmp_path, {"tt": text, "tt_sample_1": text, "tt_sample_2": text.replace("vos3 = 1.5e-4",
                                                                                            "vos3 = 2.5e-4")})
    fake_signoff(monkeypatch, 0, f"Not a sign-off. Schematic; runs in {tmp_path}\n")
    nominal, samples = yield_run.block_runs("tt", 2, 2, tmp_path / "out")
    assert nominal["vos3"] == 1.5e-4 and [sample["vos3"] for sample in samples] == [1.5e-4, 2.5e-4]


def test_block_runs_missing_fail(monkeypatch, tmp_path):
    text = "".join(f"{name} = 1.5e-4\n" for name in yield_run.FIGURES)
    block_run_folder(tmp_path, {"tt": text, "tt_sample_1": text})
    fake_signoff(monkeypatch, 0, f"runs in {tmp_path}\n")
    with pytest.raises(yield_run.YieldError, match="tt_sample_2"):
        yield_run.block_runs("tt", 2, 2, tmp_path / "out")
    fake_signoff(monkeypatch, 0, "no folder named\n")
    with pytest.raises(yield_run.YieldError, match="no run folder"):
        yield_run.block_runs("tt", 1, 2, tmp_path / "out")
    fake_signoff(monkeypatch, 1, "signoff: no bench model_params\n")
    with pytest.raises(yield_run.YieldError, match="exited with 1"):
        yield_run.block_runs("tt", 1, 2, tmp_path / "out")
