#------------------------------------------------------------------------------
# test_crossings.py  --  crossing report paths and earlier results
#------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def test_paths_relative_to_the_project():
    text = f"see {run.ROOT}/build/crossings/trim/ngspice.log; see build/crossings/trim/command.log"
    assert run.relative(text) == "see build/crossings/trim/ngspice.log; see build/crossings/trim/command.log"


def test_report_holds_no_absolute_path():
    assert not re.search(r"(^|\s)/\w+/", (ROOT / run.OUTPUT).read_text(), re.MULTILINE)


def test_report_rebuilt_from_its_own_results(monkeypatch):
    # a pass with --only on a fresh clone keeps every other bench as printed
    monkeypatch.chdir(ROOT)
    results = run.earlier_results()
    assert set(results) == {bench for bench, _, _ in run.BENCHES}
    assert run.report(run.crossing_corners(), results) == (ROOT / run.OUTPUT).read_text()


def test_rerun_settles_only_its_own_misses():
    # a verdict that only lacked the corners now rerun gives way to the rerun's
    missing = ("not measured: 1 of 5 runs gave no value: at fast_cold, ngspice had not finished after "
               "30 minutes; see build/crossings/pm/spec/pm/fast_cold/run.log")
    assert run.settled(missing, ["fast_cold", "slow_bcs"])
    assert not run.settled(missing, ["slow_bcs"])
    assert not run.settled("missed on the schematic: 280.25 us (at most 200) at slow_hot", ["slow_hot"])
