#------------------------------------------------------------------------------
# test_oplog.py  --  transient-fallback count of a bench log
#------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from trim.instrument import read_figure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(folder, log=None):
    """Exit code and output of the post script, run as sign-off runs it."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        if log is not None:
            (Path(folder) / "run.log").write_text(log)
    done = subprocess.run([sys.executable, "-m", "trim.oplog"], cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("log, count", [
    (case("trim_log_ok.txt"), 0),
    (case("trim_log_fallback.txt"), 1),
    (case("trim_log_fallback.txt") + case("trim_log_ok.txt") + case("trim_log_fallback.txt"), 2),
], ids=["clean", "one", "two_of_three"])
def test_counts_fallbacks(tmp_path, log, count):
    code, output = post(tmp_path, log)
    assert code == 0
    assert read_figure(output, "op_fallback") == count


def test_no_folder_fails():
    code, output = post(None)
    assert code != 0 and "op_fallback" not in output


def test_no_log_fails(tmp_path):
    code, output = post(tmp_path)
    assert code != 0 and "op_fallback" not in output


def test_log_without_analysis_fails(tmp_path):
    code, output = post(tmp_path, "ERROR: fatal error in ngspice, exit(1)\n")
    assert code != 0 and "op_fallback" not in output
