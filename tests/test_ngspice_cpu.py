import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_cpu  # noqa: E402


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ngspice_cpu.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def test_batch_log_gives_analysis_not_elapsed_time():
    assert ngspice_cpu.analysis_seconds((CASES / "ngspice_cpu_batch.log").read_text()) == pytest.approx(69.6844)


def test_control_log_gives_the_last_running_total():
    # ngspice's total grows with each analysis, so the last line is the whole run, not the first or a sum
    assert ngspice_cpu.analysis_seconds((CASES / "ngspice_cpu_control.log").read_text()) == pytest.approx(25.75)


def test_printed_figure():
    done = run(str(CASES / "ngspice_cpu_control.log"))
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_seconds = 25.75"


@pytest.mark.parametrize("name", ["ngspice_cpu_garbled.log", "ngspice_cpu_none.log", "no_such_file.log"])
def test_bad_log_fails(name):
    done = run(str(CASES / name))
    assert done.returncode == 1
    assert done.stdout == ""


def test_no_log_named_fails():
    done = run(environment={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
