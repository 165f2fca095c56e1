#------------------------------------------------------------------------------
# test_trim.py  --  trim procedure, its instruments and benches
#------------------------------------------------------------------------------
import csv
import math
import re
from pathlib import Path

import pytest

from trim import bench, procedure
from trim.instrument import FakeInstrument, NgspiceInstrument, interpret, read_figure
from trim.procedure import S1_NOMINAL, S3_NOMINAL, InstrumentError, TrimError, step_at_input

CASES = Path(__file__).parent / "cases"


def rows(name):
    with open(CASES / name) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def part_of(case):
    return FakeInstrument(float(case["d_uv"]) * 1e-6, float(case["v3_uv"]) * 1e-6,
                          S1_NOMINAL * float(case["s1_factor"]), S3_NOMINAL * float(case.get("s3_factor", 1)),
                          noise=float(case.get("noise_uv", 0)) * 1e-6, seed=7)


def truth(part, gain, c1, c3):
    return -gain * (part.d + part.s1 * (c1 - 32)) - 2 * (part.v3 + part.s3 * (c3 - 16))


OFFSETS = rows("trim_offsets.csv")
QUIET = [case for case in OFFSETS if float(case["noise_uv"]) == 0]


#------------------------------------------------------------------------------
# Known offsets
#------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(2, 10), (10, 2)])
@pytest.mark.parametrize("case", OFFSETS, ids=[case["name"] for case in OFFSETS])
def test_recovers_known_offsets(case, order):
    part = part_of(case)
    result = procedure.run(part, order)
    slack = 4 * part.noise + 1e-12

    # offsets from the mid-code pair
    assert abs(result.d - part.d) <= slack
    assert abs(result.v3 - part.v3) <= slack
    assert result.untrimmed == pytest.approx(truth(part, 10, 32, 16) / 10, abs=slack / 10)

    # A3 from its nominal step
    assert abs(result.c3 - (16 - part.v3 / S3_NOMINAL)) <= 0.5 + slack / S3_NOMINAL

    # A1's step and code, within one code
    assert result.s1 == pytest.approx(part.s1, rel=0.01 if part.noise else 1e-9)
    ideal_c1 = 32 - (part.d + 2 * (part.v3 + part.s3 * (result.c3 - 16)) / 10) / part.s1
    assert abs(result.c1 - ideal_c1) <= (1.0 if part.noise else 0.5 + 1e-9)

    # verified offset
    assert result.trimmed == pytest.approx(truth(part, 10, result.c1, result.c3) / 10, abs=slack / 10)
    assert abs(result.trimmed) <= part.s1 / 2 + slack / 10

    # five readings, the last at the codes set
    assert len(part.log) == len(result.readings) == 5
    assert part.log[-1][:3] == (10, result.c1, result.c3)


@pytest.mark.parametrize("case", QUIET, ids=[case["name"] for case in QUIET])
def test_gain_order_gives_same_codes(case):
    # Noise-free only: with noise the order changes which sample each reading gets.
    first = procedure.run(part_of(case), (2, 10))
    second = procedure.run(part_of(case), (10, 2))
    assert (first.c1, first.c3, first.s1, first.trimmed) == (second.c1, second.c3, second.s1, second.trimmed)
    assert [reading.gain for reading in first.readings[:2]] == [2, 10]
    assert [reading.gain for reading in second.readings[:2]] == [10, 2]


def test_small_offset_still_measures_step():
    # |d| under half a step leaves c1 at mid after step 2; the fixed probe still moves it
    part = FakeInstrument(50e-6, 0.0, s1=S1_NOMINAL * 0.75)
    result = procedure.run(part)
    assert result.readings[2].c1 == 32
    assert result.readings[3].c1 == 24
    assert result.s1 == pytest.approx(part.s1, rel=1e-9)
    assert result.c1 == 32


@pytest.mark.parametrize("sign", [1, -1])
def test_offsets_beyond_span_clamp_codes(sign):
    part = FakeInstrument(sign * 7e-3, sign * 6e-3)
    result = procedure.run(part)
    assert (result.c1, result.c3) == ((0, 0) if sign > 0 else (63, 31))
    assert result.trimmed == pytest.approx(truth(part, 10, result.c1, result.c3) / 10)


def test_order_must_be_gains_2_and_10():
    with pytest.raises(ValueError):
        procedure.run(FakeInstrument(0.0, 0.0), (2, 4))


#------------------------------------------------------------------------------
# Step at the input
#------------------------------------------------------------------------------
def test_step_at_input_hand_worked():
    # A3 at gain 10: (1 + R3/R2) s3 / G = 2 x 312.5 uV / 10 = 62.5 uV
    assert step_at_input("A3", 312.5e-6, 10) == pytest.approx(62.5e-6, rel=1e-12)

    # A3 at gain 2: 2 x 312.5 uV / 2 = 312.5 uV; at gain 7: 625 / 7 = 89.29 uV
    assert step_at_input("A3", 312.5e-6, 2) == pytest.approx(312.5e-6, rel=1e-12)
    assert step_at_input("A3", 312.5e-6, 7) == pytest.approx(89.2857e-6, rel=1e-5)

    # A1 at any gain: its own step
    assert step_at_input("A1", 130e-6, 10) == 130e-6
    assert step_at_input("A1", 130e-6, 2) == 130e-6

    with pytest.raises(ValueError):
        step_at_input("A2", 1e-4, 10)


#------------------------------------------------------------------------------
# Readings that stop the procedure
#------------------------------------------------------------------------------
class Replaced:
    """A fake part whose n-th reading is replaced."""

    def __init__(self, part, index, value):
        self.part, self.index, self.value = part, index, value

    def reading(self, gain, c1, c3, common=None, differential=0.0):
        r = self.part.reading(gain, c1, c3, common, differential)
        if len(self.part.log) != self.index:
            return r
        if isinstance(self.value, Exception):
            raise self.value
        return self.value


def as_given(text):
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        return text


BAD = rows("trim_bad_readings.csv")


@pytest.mark.parametrize("bad", BAD, ids=[f"{bad['reading']}:{bad['value'] or 'none'}" for bad in BAD])
def test_bad_reading_stops_with_no_codes(bad):
    index = int(bad["reading"])
    part = FakeInstrument(1.5e-3, -0.8e-3)
    with pytest.raises(TrimError) as stopped:
        procedure.run(Replaced(part, index, as_given(bad["value"])))
    assert f"reading {index} of 5" in str(stopped.value)
    assert bad["message"] in str(stopped.value)
    assert len(part.log) == index


def test_instrument_error_names_the_reading():
    part = FakeInstrument(1.5e-3, -0.8e-3)
    railed = InstrumentError("output railed: v(OUT) spans 0.050 to 0.052 V on AVDD 3.300 V")
    with pytest.raises(TrimError, match=r"reading 3 of 5 \(r_a, gain 10, c1 22, c3 .*railed"):
        procedure.run(Replaced(part, 3, railed))
    assert len(part.log) == 3


STEPS = rows("trim_bad_steps.csv")


@pytest.mark.parametrize("case", STEPS, ids=[case["name"] for case in STEPS])
def test_bad_a1_step_stops(case):
    part = part_of(case)
    with pytest.raises(TrimError, match=case["message"]):
        procedure.run(part)
    assert len(part.log) == 4


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------
class DriftingPart(FakeInstrument):
    """A fake part whose pair offset moves by a given shift at each temperature."""

    def __init__(self, d, v3, shifts):
        super().__init__(d, v3)
        self.base, self.shifts = d, shifts
        self.temperature = None
        self.temperatures = []

    def reading(self, gain, c1, c3, common=None, differential=0.0):
        self.temperatures.append(self.temperature)
        self.d = self.base + self.shifts.get(self.temperature, 0.0)
        return super().reading(gain, c1, c3, common, differential)


@pytest.mark.parametrize("offsets, worst", [((-250, 120), -250), ((120, -250), -250),
                                            ((250, -120), 250), ((-120, 250), 250)])
def test_worst_offset_keeps_sign(offsets, worst):
    assert bench.worst_offset(offsets) == worst


def test_offset_bench_figures():
    part = FakeInstrument(1.2e-3, -0.5e-3)
    figures, comments = bench.offset(part)
    names = [name for name, _ in figures]
    assert names == ["offset_untrimmed_uv", "offset_trimmed_uv"]
    assert figures[0][1] == pytest.approx(truth(part, 10, 32, 16) / 10 * 1e6)
    assert figures[1][1] == pytest.approx(part.log[-1][3] / 10 * 1e6)
    assert not any("=" in line for line in comments)


def test_offset_bench_keeps_the_instrument_notes():
    part = FakeInstrument(1.2e-3, -0.5e-3)
    part.notes = ["reading 1 (gain 2, c1 32, c3 16): from a power-up transient"]
    _, comments = bench.offset(part)
    assert comments[-1] == part.notes[0]


@pytest.mark.parametrize("shifts, end", [({-40: -300e-6, 85: 40e-6}, -40),
                                         ({-40: 50e-6, 85: 320e-6}, 85)])
def test_drift_bench_trims_at_27_and_keeps_worst(shifts, end):
    part = DriftingPart(1.2e-3, -0.5e-3, shifts)
    figures, _ = bench.drift(part)
    assert part.temperatures == [27] * 5 + [-40, 85]

    # offsets at both ends, at the codes set at 27 C
    c1, c3 = part.log[-1][1:3]
    offsets = {}
    for temperature, shift in shifts.items():
        part.d = part.base + shift
        offsets[temperature] = truth(part, 10, c1, c3) / 10
    assert abs(offsets[end]) > abs(offsets[-40 if end == 85 else 85]) + 100e-6
    trimmed = part.log[4][3] / 10
    slopes = {temperature: (value - trimmed) / (temperature - 27) for temperature, value in offsets.items()}
    steeper = max(slopes.values(), key=abs)
    assert figures == [("offset_worst_uv", pytest.approx(offsets[end] * 1e6)),
                       ("drift_uv_per_c", pytest.approx(steeper * 1e6))]


@pytest.mark.parametrize("trimmed, offsets, slope", [(10e-6, (-124e-6, 68e-6), 2e-6),
                                                     (0.0, (67e-6, -116e-6), -2e-6)])
def test_worst_drift_is_the_steeper_end(trimmed, offsets, slope):
    assert bench.worst_drift(trimmed, offsets) == pytest.approx(slope)


#------------------------------------------------------------------------------
# CMRR and gain error on trimmed codes
#------------------------------------------------------------------------------
def test_cmrr_hand_worked():
    # 1 V of common mode moving the output 5 mV at gain 10: 20 log10(10 / 0.005) = 66.02 dB
    assert bench.cmrr_db(10, 1.0, 5e-3) == pytest.approx(66.0206, abs=1e-4)
    assert bench.cmrr_db(10, 1.0, -5e-3) == pytest.approx(66.0206, abs=1e-4)
    assert bench.cmrr_db(10, 1.0, 10e-3) == pytest.approx(60.0, abs=1e-4)
    with pytest.raises(TrimError):
        bench.cmrr_db(10, 1.0, 0.0)


@pytest.mark.parametrize("cm_gain", [5e-3, -5e-3, 2e-4])
def test_cmrr_bench_on_trimmed_codes(cm_gain):
    part = FakeInstrument(1.2e-3, -0.5e-3, cm_gain=cm_gain)
    figures, _ = bench.cmrr(part)
    expected = 20 * math.log10(10 / abs(cm_gain))
    assert dict(figures) == {"cmrr_db": pytest.approx(expected), "cmrr_mid_db": pytest.approx(expected)}

    # the first CMRR readings sit on the codes the procedure set, then on mid codes
    trimmed = part.log[4][1:3]
    assert [entry[1:3] for entry in part.log[5:7]] == [trimmed, trimmed]
    assert [entry[1:3] for entry in part.log[7:9]] == [(32, 16), (32, 16)]


def test_gain_error_hand_worked():
    # outputs +1.004 V and -0.996 V for +-0.1 V at gain 10: 2.000 / 2 - 1 = 0 %
    assert bench.gain_error_pct(10, 1.004, -0.996, 0.2) == pytest.approx(0.0, abs=1e-9)
    # 1.99 V of swing for 2 V expected: -0.5 %
    assert bench.gain_error_pct(10, 0.995, -0.995, 0.2) == pytest.approx(-0.5)
    # outputs swapped: the sign of the gain flips, which is -200 %
    assert bench.gain_error_pct(10, -1.0, 1.0, 0.2) == pytest.approx(-200.0)


@pytest.mark.parametrize("error", [0.004, -0.003])
def test_gain_error_bench_on_trimmed_codes(error):
    part = FakeInstrument(-0.8e-3, 0.3e-3, gain_error=error, cm_gain=1e-3)
    figures, _ = bench.gain_error(part)
    names = [name for name, _ in figures]
    assert names == ["gain_error_pct", "gain_error_cm_low_pct", "gain_error_cm_high_pct"]
    for _, value in figures:
        assert value == pytest.approx(100 * error)
    trimmed = part.log[4][1:3]
    assert all(entry[1:3] == trimmed for entry in part.log[5:])


def test_gain_error_bench_fails_on_a_missing_reading():
    part = FakeInstrument(1e-3, 0.0)
    with pytest.raises(TrimError, match="gain_error_pct reading"):
        bench.gain_error(Replaced(part, 6, None))


FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def signoff_environment(monkeypatch, tmp_path):
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": str(tmp_path),
                        "CORNER": "tt", "VDD": "3.3", "DVDD": "1.2", "TEMP": "27", "SEED": "3"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_main_prints_only_figures(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "NgspiceInstrument", lambda *paths: DriftingPart(-1.9e-3, 0.7e-3, {-40: 1e-4}))
    assert bench.main(["drift"]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = [line for line in printed if FIGURE_LINE.match(line)]
    assert len(figures) == 2 and figures[0].startswith("offset_worst_uv = ")
    assert figures[1].startswith("drift_uv_per_c = ")
    for line in figures:
        float(line.split("=")[1])
    assert all(line.startswith("# ") for line in printed if line not in figures)


def test_main_fails_with_no_figure(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    part = FakeInstrument(1e-3, 0.0)
    monkeypatch.setattr(bench, "NgspiceInstrument", lambda *paths: Replaced(part, 2, "garbled"))
    assert bench.main(["offset"]) == 1
    captured = capsys.readouterr()
    assert not any(FIGURE_LINE.match(line) for line in captured.out.splitlines())
    assert "reading 2 of 5" in captured.err


def test_main_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["offset"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


#------------------------------------------------------------------------------
# ngspice deck and log
#------------------------------------------------------------------------------
XDUT = ("XDUT AVDD AVSS DVDD INP INN VREF OUT IBIAS G2 G4 G7 G10 T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 "
        "T3_4 T3_3 T3_2 T3_1 T3_0 PD kakia")


def pin_levels(deck):
    return dict(re.findall(r"(?m)^X(\w+)\s+\S+ dpin start=(\d) end=\2$", deck))


def test_deck_includes_and_instance(tmp_path):
    instrument = NgspiceInstrument("/signoff/header.spice", "/signoff/cells.spice", tmp_path)
    deck = instrument.deck(10, 37, 5).splitlines()
    includes = [line for line in deck if line.startswith(".include")]
    assert includes == ['.include "/signoff/header.spice"', '.include "/signoff/cells.spice"',
                        f'.include "{Path.cwd() / "cells/kakia.sp"}"', f'.include "{Path.cwd() / "benches/rig.sp"}"',
                        f'.include "{Path.cwd() / "benches/nodeset.inc"}"']
    assert XDUT in deck
    assert not any(line.startswith(".temp") for line in deck)
    assert "set num_threads=1" in deck


def test_deck_pin_levels(tmp_path):
    # c1 37 = 100101, c3 5 = 00101, gain 10
    deck = NgspiceInstrument("h", "n", tmp_path).deck(10, 37, 5)
    high = {pin for pin, level in pin_levels(deck).items() if level == "1"}
    assert len(pin_levels(deck)) == 16
    assert high == {"G10", "T1_5", "T1_2", "T1_0", "T3_2", "T3_0"}
    # each latch is checked against its own pin's level
    assert "(v(xdut.xcore.T1H5)[last] lt avdd_v - 0.3)" in deck
    assert "(v(xdut.xcore.T1H4)[last] gt 0.3)" in deck
    assert "(v(xdut.xcore.G10H)[last] lt avdd_v - 0.3)" in deck
    with pytest.raises(ValueError):
        NgspiceInstrument("h", "n", tmp_path).deck(10, 64, 5)


def test_deck_temperature_follows_header(tmp_path):
    deck = NgspiceInstrument("/h.spice", "/n.spice", tmp_path, temperature=85).deck(2, 32, 16).splitlines()
    assert deck.index(".temp 85") == deck.index('.include "/h.spice"') + 1


def test_read_figure():
    assert read_figure("r_v = -0.00284\n", "r_v") == -2.84e-3
    with pytest.raises(InstrumentError, match="no 'r_v = number'"):
        read_figure("avdd_v = 3.3\n", "r_v")
    with pytest.raises(InstrumentError, match="not a number"):
        read_figure("r_v = -2.8x0e-03\n", "r_v")
    with pytest.raises(InstrumentError):
        read_figure("r_v = nan\n", "r_v")


@pytest.mark.parametrize("log, message", [("missing", "no 'r_v = number'"), ("garbled", "not a number"),
                                          ("railed", "railed"), ("railed_high", "railed"),
                                          ("fallback", "transient fallback"), ("latch", "2 level shifter"),
                                          ("error", "could not be simulated")])
def test_interpret_refuses_bad_logs(log, message):
    with pytest.raises(InstrumentError, match=message):
        interpret((CASES / f"trim_log_{log}.txt").read_text())


def test_interpret_reads_good_log():
    text = (CASES / "trim_log_ok.txt").read_text()
    assert interpret(text) == -2.84e-3
    with pytest.raises(InstrumentError, match="exited with 1"):
        interpret(text, 1)


#------------------------------------------------------------------------------
# Starting point, repeated solution and power-up
#------------------------------------------------------------------------------
def test_deck_starts_from_the_rough_point(tmp_path):
    # c1 37, c3 5 at gain 10 with 0.1 V across the inputs: OUT about VREF + 1 V
    deck = NgspiceInstrument("h", "n", tmp_path, temperature=85).deck(10, 37, 5, 0.8, 0.1)
    assert ".param gain=10 code1=37 code3=5 common=0.8 reference={vdd/2} swing=1 temperature=85\n" in deck
    assert deck.index(".param gain=") < deck.index('benches/nodeset.inc"') < deck.index(".control")
    assert "VSOLVE solve 0 0\n" in deck and "option reltol=1e-6 vntol=1e-9\ndc vsolve 0 2 1\n" in deck
    assert "let moved_v = v(OUT)[2] - v(OUT)[1]\n" in deck
    assert "let r_v = v(OUT)[last] - v(VREF)[last]\n" in deck


def test_deck_temperature_of_the_start_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_cold\n.option seed=1\n.temp -40\n.param vdd=3.0\n")
    deck = NgspiceInstrument(header, "n", tmp_path).deck(2, 32, 16)
    assert "swing=0 temperature=-40\n" in deck
    assert "temperature=27\n" in NgspiceInstrument(tmp_path / "none.spice", "n", tmp_path).deck(2, 32, 16)


def test_cold_deck_has_no_start(tmp_path):
    deck = NgspiceInstrument("h", "n", tmp_path).deck(10, 32, 16, start=False)
    assert "nodeset" not in deck and ".param gain" not in deck
    assert "dc vsolve 0 2 1\n" in deck


def test_power_up_deck_ramps_the_supply_with_pins_held(tmp_path):
    deck = NgspiceInstrument("h", "n", tmp_path).deck(2, 32, 16, power_up=True)
    assert "\nXDUT RAMP AVSS DVDD INP" in deck and "VRAMP  RAMP 0 pwl(0 0 1e-05 {vdd})\n" in deck
    assert "nodeset" not in deck and "VSOLVE" not in deck
    assert "tran 1e-06 0.004\n" in deck and "let avdd_v = v(RAMP)[last]\n" in deck
    assert "meas tran r_early find r at=0.003\n" in deck
    assert len(pin_levels(deck)) == 16 and pin_levels(deck)["G2"] == "1" and pin_levels(deck)["PD"] == "0"


class _ScriptedInstrument(NgspiceInstrument):
    """ngspice stood in for by logs from tests/cases, one a run."""

    def __init__(self, folder, logs):
        super().__init__("h", "n", folder)
        self.logs, self.decks, self.folders = list(logs), [], []

    def run(self, folder, deck):
        self.decks.append(deck)
        self.folders.append(folder)
        return (CASES / self.logs.pop(0)).read_text(), 0


def test_reading_whose_two_solutions_agree(tmp_path):
    instrument = _ScriptedInstrument(tmp_path, ["trim_log_ok.txt"])
    assert instrument.reading(10, 24, 19) == pytest.approx(-0.00284)
    assert len(instrument.decks) == 1 and "nodeset.inc" in instrument.decks[0]
    assert instrument.notes == []


def test_reading_solved_from_zero_when_its_solutions_differ(tmp_path):
    instrument = _ScriptedInstrument(tmp_path, ["trim_log_moved.txt", "trim_log_ok.txt"])
    assert instrument.reading(10, 24, 19) == pytest.approx(-0.00284)
    assert "nodeset.inc" in instrument.decks[0] and "nodeset" not in instrument.decks[1]
    assert instrument.folders[1] == instrument.folders[0] / "cold"


def test_reading_that_does_not_repeat_stops(tmp_path):
    instrument = _ScriptedInstrument(tmp_path, ["trim_log_moved.txt", "trim_log_moved.txt"])
    with pytest.raises(InstrumentError, match=r"does not repeat: .* moved \+2\.40 uV at OUT from the rough start "
                                              r"and \+2\.40 uV from zero"):
        instrument.reading(10, 24, 19)
    assert len(instrument.decks) == 2


def test_fallback_is_read_from_a_power_up(tmp_path):
    instrument = _ScriptedInstrument(tmp_path, ["trim_log_fallback.txt", "trim_log_power_up.txt"])
    assert instrument.reading(2, 32, 16) == pytest.approx(-0.00331)
    assert "tran " in instrument.decks[1] and instrument.folders[1].name == "power_up"
    assert len(instrument.notes) == 1 and "power-up transient" in instrument.notes[0]
    assert "reading 1 (gain 2, c1 32, c3 16)" in instrument.notes[0]


def test_power_up_that_has_not_settled_stops(tmp_path):
    instrument = _ScriptedInstrument(tmp_path, ["trim_log_fallback.txt", "trim_log_power_up_moving.txt"])
    with pytest.raises(InstrumentError, match=r"had not settled: OUT - VREF moved -3\.10 uV"):
        instrument.reading(2, 32, 16)
    assert instrument.notes == []


def test_power_up_with_a_latch_wrong_stops(tmp_path):
    instrument = _ScriptedInstrument(tmp_path, ["trim_log_fallback.txt", "trim_log_power_up_latch.txt"])
    with pytest.raises(InstrumentError, match="1 level shifter outputs are not at the level"):
        instrument.reading(2, 32, 16)
