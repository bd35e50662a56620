import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import phase_error  # noqa: E402

PERIOD = 10e-9
VDD = 1.8
STEP = 1e-12


def clock(time, edges, high_time=PERIOD / 2, slew=40e-12):
    """A clock with rising ramps centred on the given edge times."""
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - (edge - slew / 2)) / slew, 0, 1)
        fall = np.clip((time - (edge + high_time - slew / 2)) / slew, 0, 1)
        value += VDD * (rise - fall)
    return value


def loop_run(errors, high_time=PERIOD / 2):
    time = np.arange(0, (len(errors) + 1) * PERIOD, STEP)
    reference = 5e-9 + PERIOD * np.arange(len(errors))
    return time, clock(time, reference), clock(time, reference + np.asarray(errors), high_time)


def decaying(step=-1e-9, cycles=60, tail=0.0):
    k = np.arange(cycles)
    return step * np.exp(-k / 8.0) * np.cos(k / 5.0) + tail


# KNOWN ANSWER
def test_step_and_settling_of_a_known_run():
    errors = decaying(tail=12e-12)
    time, reference, feedback = loop_run(errors)
    result, measured = phase_error.figures(time, reference, feedback, VDD, PERIOD)
    assert result["step_ps"] == pytest.approx(-988, abs=1)
    assert result["static_offset_ps"] == pytest.approx(np.mean(errors[-20:]) * 1e12, abs=0.5)
    assert result["settled_error_ps"] == pytest.approx(np.max(np.abs(errors[-20:] - np.mean(errors[-20:]))) * 1e12, abs=0.5)
    assert np.allclose(measured, errors, atol=1e-12)


def test_sign_follows_feedback_minus_reference():
    time, reference, feedback = loop_run(decaying(step=+1.5e-9))
    result, _ = phase_error.figures(time, reference, feedback, VDD, PERIOD)
    assert result["step_ps"] == pytest.approx(1500, abs=1)
    result, _ = phase_error.figures(time, feedback, reference, VDD, PERIOD)
    assert result["step_ps"] == pytest.approx(-1500, abs=1)


def test_falling_edges_are_not_taken():
    errors = decaying()
    time, reference, feedback = loop_run(errors, high_time=3e-9)
    result, _ = phase_error.figures(time, reference, feedback, VDD, PERIOD)
    assert result["step_ps"] == pytest.approx(-1000, abs=1)


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("order", [1, -1])
def test_settled_error_takes_the_larger_side_in_both_orders(order):
    tail = np.zeros(20)
    tail[5], tail[12] = 30e-12 * order, -10e-12 * order
    deviation, mean = phase_error.settled(np.concatenate([decaying(cycles=30), tail]))
    assert mean == pytest.approx(1e-12 * order)
    assert deviation == pytest.approx(29e-12)


# MISSING OR GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(phase_error.WaveformError):
        phase_error.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_three_columns.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(phase_error.WaveformError):
        phase_error.read_wrdata(ROOT / "tests" / "cases" / name)


def test_a_slip_fails():
    errors = decaying()
    errors[30] = 6e-9
    time, reference, feedback = loop_run(errors)
    with pytest.raises(phase_error.WaveformError):
        phase_error.figures(time, reference, feedback, VDD, PERIOD)


def test_too_short_a_run_fails():
    time, reference, feedback = loop_run(decaying(cycles=15))
    with pytest.raises(phase_error.WaveformError):
        phase_error.figures(time, reference, feedback, VDD, PERIOD)


def test_a_flat_feedback_fails():
    time, reference, _ = loop_run(decaying())
    with pytest.raises(phase_error.WaveformError):
        phase_error.figures(time, reference, np.zeros_like(time), VDD, PERIOD)


def test_command_line_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "phase_error.py"), str(ROOT / "tests" / "cases" / "wrdata_garbled.txt"), "1.8", "10e-9"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "step_ps" not in done.stdout
