import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import quadrature_error  # noqa: E402

F_OUT = 1.6e9
PERIOD = 1 / F_OUT
STEP = 1e-12
SPAN = quadrature_error.START_UP + 18 * PERIOD


def sines(lag_deg, clock_hz=2 * F_OUT, span=SPAN):
    """Differential I, Q and clock as sampled sines, Q lagging I by lag_deg."""
    time = np.arange(0, span, STEP)
    in_phase = 0.6 * np.sin(2 * np.pi * F_OUT * time)
    quadrature = 0.6 * np.sin(2 * np.pi * F_OUT * time - np.radians(lag_deg))
    clock = 0.875 * np.sin(2 * np.pi * clock_hz * time)
    return time, in_phase, quadrature, clock


def pulses(delay, high, edge=20e-12):
    """A +-0.5 V square wave of the output period with trapezoidal edges, rising at delay + k T."""
    time = np.arange(0, SPAN, STEP)
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * PERIOD) / edge, 0, 1)
    return rise - fall - 0.5


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.10e")
    return path


def run(arguments, capsys):
    code = quadrature_error.main(["quadrature_error.py", *map(str, arguments)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


# KNOWN ANSWERS
@pytest.mark.parametrize("lag, expected", [(92, 2.0), (88, -2.0), (90, 0.0)])
def test_known_lag(lag, expected):
    result = quadrature_error.quadrature(*sines(lag))
    assert result["error_deg"] == pytest.approx(expected, abs=0.05)
    assert result["period_ps"] == pytest.approx(625, abs=0.01)
    assert result["divide_ratio"] == pytest.approx(2, abs=1e-4)
    assert result["clock_swing_v"] == pytest.approx(0.875, abs=1e-3)


def test_swapped_phases_fold_to_the_far_side():
    time, in_phase, quadrature, clock = sines(92)
    result = quadrature_error.quadrature(time, quadrature, in_phase, clock)
    assert result["error_deg"] == pytest.approx(178.0, abs=0.05)


def test_a_q_edge_lost_at_start_up_does_not_move_the_result():
    time, in_phase, quadrature, clock = sines(92)
    start = quadrature_error.START_UP
    # Q is low at both ends of the held span, so the first Q edge after start-up is lost and none is added.
    quadrature = np.where((time > start) & (time < start + 1.1 * PERIOD), -0.6, quadrature)
    result = quadrature_error.quadrature(time, in_phase, quadrature, clock)
    assert result["error_deg"] == pytest.approx(2.0, abs=0.05)


def test_falling_crossings_are_not_taken():
    time = np.arange(0, SPAN, STEP)
    in_phase = pulses(0.1 * PERIOD, high=0.3)
    quadrature = pulses(0.35 * PERIOD, high=0.7)
    clock = 0.875 * np.sin(2 * np.pi * 2 * F_OUT * time)
    result = quadrature_error.quadrature(time, in_phase, quadrature, clock)
    assert result["error_deg"] == pytest.approx(0.0, abs=0.05)


def test_command_line_prints_the_figures(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *sines(92))
    code, figures, _ = run([path], capsys)
    assert code == 0
    assert figures["error_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["divide_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert figures["period_ps"] == pytest.approx(625, abs=0.01)


def test_post_script_reads_the_run_folder(tmp_path):
    write(tmp_path / quadrature_error.WAVEFORMS, *sines(88))
    done = subprocess.run([sys.executable, "benches/quadrature_error.py"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "error_deg = -2.0" in done.stdout


# FAILURES
def test_wrong_divide_ratio_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *sines(90, clock_hz=3.3e9))
    code, figures, err = run([path], capsys)
    assert code == 1
    assert figures["divide_ratio"] == pytest.approx(3.3 / 1.6, abs=1e-3)
    assert "error_deg" not in figures
    assert "input periods" in err


def test_missing_file_fails(tmp_path, capsys):
    code, figures, err = run([tmp_path / "absent.txt"], capsys)
    assert code == 1
    assert not figures
    assert err.count("\n") == 1


def test_no_file_and_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert quadrature_error.main(["quadrature_error.py"]) == 2


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *sines(90))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run([path], capsys)
    assert code == 1
    assert not figures


def test_file_cut_inside_a_line_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *sines(90))
    text = path.read_text()
    path.write_text(text[:int(len(text) * 0.8)])
    code, figures, _ = run([path], capsys)
    assert code == 1
    assert not figures


def test_fewer_than_sixteen_cycles_after_start_up_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *sines(90, span=quadrature_error.START_UP + 15.5 * PERIOD))
    code, figures, err = run([path], capsys)
    assert code == 1
    assert not figures
    assert "fewer than" in err
