import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_cpu  # noqa: E402

STATS = {int(line.split()[0]): line for line in (ROOT / "tests" / "cases" / "ngspice_cpu_stat.txt").read_text().splitlines()}


def read_stat(process):
    if process not in STATS:
        raise ngspice_cpu.StatError(f"no process {process}")
    return STATS[process]


def test_user_and_system_ticks_of_the_ngspice_ancestor():
    # 8350 user and 1210 system ticks at 100 a second; the shell's and this process's own ticks are not counted
    assert ngspice_cpu.simulator_seconds(read_stat, 4301, 100) == pytest.approx(95.60)


def test_ticks_per_second_divide():
    assert ngspice_cpu.simulator_seconds(read_stat, 4301, 250) == pytest.approx(38.24)


def test_a_command_name_with_spaces_and_parentheses_is_read_whole():
    name, parent, ticks = ngspice_cpu.parse_stat(STATS[4400])
    assert (name, parent, ticks) == ("my ngspice", 1, 1000)


def test_no_ngspice_ancestor_fails():
    with pytest.raises(ngspice_cpu.StatError):
        ngspice_cpu.simulator_seconds(read_stat, 4401, 100)


def test_garbled_ticks_fail():
    with pytest.raises(ngspice_cpu.StatError):
        ngspice_cpu.simulator_seconds(read_stat, 4501, 100)


def test_missing_process_fails():
    with pytest.raises(ngspice_cpu.StatError):
        ngspice_cpu.simulator_seconds(read_stat, 9999, 100)


def test_outside_ngspice_the_script_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ngspice_cpu.py")], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
