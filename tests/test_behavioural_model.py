import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "amrpll_behavioural.sv"
BENCH = ROOT / "benches" / "behavioural" / "behavioural_check.sv"
FAULT = ROOT / "tests" / "faults" / "behavioural_sticky_clear.patch"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^behavioural_(mismatches|failures) = (\d+)$", re.M)


class BenchFailed(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchFailed(f"{name} is not on the PATH")
    return path


def run_check(folder, model=MODEL, rtl=RTL):
    """Output of the testbench and the exit status of vvp."""
    image = folder / "behavioural_check.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-I", str(rtl), "-o", str(image),
                            "-s", "behavioural_check", str(BENCH), str(model), *map(str, sorted(rtl.glob("*.sv")))],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchFailed(f"iverilog exited with {build.returncode}:\n{build.stdout}{build.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr, done.returncode


def counts(text):
    """Mismatches against the RTL and failed checks, from the testbench's last lines."""
    found = dict(FIGURE.findall(text))
    if set(found) != {"mismatches", "failures"}:
        raise BenchFailed("the testbench printed no behavioural_mismatches and behavioural_failures lines")
    return int(found["mismatches"]), int(found["failures"])


# MODEL AGAINST THE RTL

def test_model_follows_the_rtl(tmp_path):
    output, status = run_check(tmp_path)
    print(output)
    assert counts(output) == (0, 0)
    assert status == 0


def test_a_planted_model_bug_is_caught(tmp_path):
    model = tmp_path / "model" / MODEL.name
    model.parent.mkdir()
    shutil.copy(MODEL, model)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    output, status = run_check(tmp_path, model=model)
    mismatches, _ = counts(output)
    assert mismatches > 0
    assert "MISMATCH" in output and "register 2" in output
    assert status != 0


# TOOLS AND OUTPUT

def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchFailed, match="iverilog"):
        run_check(tmp_path)


def test_counts_read_both_lines():
    assert counts("behavioural_mismatches = 3\nbehavioural_failures = 0\n") == (3, 0)


def test_a_truncated_output_fails():
    with pytest.raises(BenchFailed):
        counts((CASES / "behavioural_check_truncated.log").read_text())
