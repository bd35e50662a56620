import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import quadrature_error  # noqa: E402

F_OUT = 1.6e9
PERIOD = 1 / F_OUT
STEP = 1e-12
VDD = 1.8
SPAN = quadrature_error.START_UP + (quadrature_error.CYCLES + 2.5) * PERIOD
IDEAL_I, IDEAL_Q = (0.0, 180.0), (90.0, 270.0)


def square(time, rise_deg, fall_deg, low, high, edge=20e-12):
    """A square wave of the output period whose mid-level crossings fall at the given phases, linear edges."""
    def distance(deg):
        return np.mod(time - np.radians(deg) / (2 * np.pi * F_OUT) + PERIOD / 2, PERIOD) - PERIOD / 2

    after_rise, after_fall = distance(rise_deg), distance(fall_deg)
    level = np.where(np.abs(after_rise) < np.abs(after_fall), 0.5 + after_rise / edge, 0.5 - after_fall / edge)
    return low + (high - low) * np.clip(level, 0, 1)


def waveforms(out_i=IDEAL_I, out_q=IDEAL_Q, divider_i=IDEAL_I, divider_q=IDEAL_Q, clock_hz=2 * F_OUT, span=SPAN,
              out_i_n=None, out_q_n=None):
    """The eight columns of the decks: out_i_p and out_q_p, the divider's differential I and Q, clock, supply,
    then out_i_n and out_q_n, which are the complements of the p rails unless their edges are given."""
    time = np.arange(0, span, STEP)
    out_i_n = out_i_n or (out_i[1], out_i[0] + 360)
    out_q_n = out_q_n or (out_q[1], out_q[0] + 360)
    return (time, square(time, *out_i, 0.0, VDD), square(time, *out_q, 0.0, VDD),
            square(time, *divider_i, -0.3, 0.3), square(time, *divider_q, -0.3, 0.3),
            0.875 * np.sin(2 * np.pi * clock_hz * time), np.full_like(time, VDD),
            square(time, *out_i_n, 0.0, VDD), square(time, *out_q_n, 0.0, VDD))


def edges(errors):
    """Rising and falling phases of I and Q whose four spacings are 90 deg plus `errors`."""
    rise_q = 90 + errors[0]
    fall_i = rise_q + 90 + errors[1]
    fall_q = fall_i + 90 + errors[2]
    return (0.0, fall_i), (rise_q, fall_q)


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.10e")
    return path


def run(arguments, capsys):
    code = quadrature_error.main(["quadrature_error.py", *map(str, arguments)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


# KNOWN ANSWERS
def test_ideal_quadrature():
    result = quadrature_error.quadrature(*waveforms())
    assert result["duty_pct"] == pytest.approx({"i_p": 50, "q_p": 50, "i_n": 50, "q_n": 50}, abs=0.01)
    assert result["spacings_deg"] == pytest.approx([0, 0, 0, 0], abs=0.01)
    assert result["error_deg"] == pytest.approx(0, abs=0.01)
    assert result["divider_error_deg"] == pytest.approx(0, abs=0.01)
    assert result["period_ps"] == pytest.approx(625, abs=0.01)
    assert result["divide_ratio"] == pytest.approx(2, abs=1e-4)
    assert result["clock_swing_v"] == pytest.approx(0.875, abs=1e-3)


def test_duty_error_on_one_rail_shows_on_the_falling_spacings():
    # out_i_p high for 51% of the period: its falling edge is 3.6 deg late
    result = quadrature_error.quadrature(*waveforms(out_i=(0.0, 183.6)))
    assert result["spacings_deg"] == pytest.approx([0, 3.6, -3.6, 0], abs=0.01)
    assert result["duty_pct"]["i_p"] == pytest.approx(51.0, abs=0.01)
    assert result["duty_pct"]["i_n"] == pytest.approx(49.0, abs=0.01)
    assert abs(result["error_deg"]) == pytest.approx(3.6, abs=0.01)
    assert result["divider_error_deg"] == pytest.approx(0, abs=0.01)


def test_duty_errors_on_both_rails_give_a_known_worst():
    # I falls 4 deg late and Q 1 deg late: spacings 0, +4, -3, -1
    result = quadrature_error.quadrature(*waveforms(out_i=(0.0, 184.0), out_q=(90.0, 271.0)))
    assert result["spacings_deg"] == pytest.approx([0, 4, -3, -1], abs=0.01)
    assert result["error_deg"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("errors, expected", [((3, -2, 1, -2), 3), ((-2, 1, -2, 3), 3),
                                              ((-3, 2, -1, 2), -3), ((2, -1, 2, -3), -3)])
def test_worst_spacing_is_picked_in_either_order(errors, expected):
    out_i, out_q = edges(errors)
    result = quadrature_error.quadrature(*waveforms(out_i=out_i, out_q=out_q))
    assert result["spacings_deg"] == pytest.approx(errors, abs=0.01)
    assert result["error_deg"] == pytest.approx(expected, abs=0.01)
    assert result["divider_error_deg"] == pytest.approx(0, abs=0.01)


def test_divider_error_comes_from_the_divider_outputs():
    divider_i, divider_q = edges((2.5, -1.5, 0, -1))
    result = quadrature_error.quadrature(*waveforms(divider_i=divider_i, divider_q=divider_q))
    assert result["divider_spacings_deg"] == pytest.approx([2.5, -1.5, 0, -1], abs=0.01)
    assert result["divider_error_deg"] == pytest.approx(2.5, abs=0.01)
    assert result["error_deg"] == pytest.approx(0, abs=0.01)


def test_rails_are_read_at_half_the_supply():
    # A slow rising edge on I: read at any other level than half the 1.6 V supply, its crossing moves.
    time, out_i, out_q, divider_i, divider_q, clock, _, out_i_n, out_q_n = waveforms(out_q=(91.0, 271.0))
    out_i = square(time, 0.0, 180.0, 0.0, 1.6, edge=150e-12)
    out_q = square(time, 91.0, 271.0, 0.0, 1.6)
    result = quadrature_error.quadrature(time, out_i, out_q, divider_i, divider_q, clock, np.full_like(time, 1.6))
    assert result["spacings_deg"] == pytest.approx([1, -1, 1, -1], abs=0.01)


def test_swapped_outputs_fold_to_the_far_side():
    time, out_i, out_q, *rest = waveforms()
    result = quadrature_error.quadrature(time, out_q, out_i, *rest)
    assert abs(result["error_deg"]) == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("duties, expected", [((51.0, 50.0, 50.0, 48.5), -1.5), ((48.5, 50.0, 50.0, 51.0), -1.5),
                                              ((50.5, 52.0, 49.0, 50.0), 2.0), ((50.0, 49.0, 52.0, 50.5), 2.0)])
def test_largest_duty_error_is_picked_in_either_order(tmp_path, capsys, duties, expected):
    i_p, q_p, i_n, q_n = (3.6 * duty for duty in duties)
    path = write(tmp_path / "quadrature.txt", *waveforms(out_i=(0.0, i_p), out_q=(90.0, 90.0 + q_p),
                                                         out_i_n=(180.0, 180.0 + i_n), out_q_n=(270.0, 270.0 + q_n)))
    code, figures, _ = run([path], capsys)
    assert code == 0
    assert [figures[f"duty_{name}_pct"] for name in ("i_p", "q_p", "i_n", "q_n")] == pytest.approx(duties, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(expected, abs=0.01)


def test_start_option_moves_the_measured_cycles(tmp_path, capsys):
    # The first two output periods after 1 ns carry a 2 deg skew of Q; a start after them does not see it.
    time, out_i, out_q, *rest = waveforms(span=1e-9 + (quadrature_error.CYCLES + 6) * PERIOD)
    late = square(time, 92.0, 272.0, 0.0, VDD)
    out_q = np.where(time < 1e-9 + 2.2 * PERIOD, late, out_q)
    path = write(tmp_path / "quadrature.txt", time, out_i, out_q, *rest)
    code, figures, _ = run(["--start-ns", 1 + 3 * PERIOD * 1e9, path], capsys)
    assert code == 0
    assert figures["spacing_1_deg"] == pytest.approx(0, abs=0.01)
    code, figures, _ = run(["--start-ns", 1, path], capsys)
    assert figures["spacing_1_deg"] > 0.3


def test_an_edge_lost_at_start_up_does_not_move_the_result():
    out_i, out_q = edges((2, -1, 0.5, -1.5))
    time, out_i, out_q, *rest = waveforms(out_i=out_i, out_q=out_q, span=SPAN + 2 * PERIOD)
    start = quadrature_error.START_UP
    # Q is held low for 1.2 periods from the end of its first fall after start-up, so one rise and one fall
    # are lost and no edge is added.
    fallen = (out_q[1:] == 0) & (out_q[:-1] > 0)
    low = time[1:][fallen & (time[1:] > start)][0]
    held = (time >= low) & (time < low + 1.2 * PERIOD)
    assert out_q[held][-1] == 0
    out_q = np.where(held, 0.0, out_q)
    result = quadrature_error.quadrature(time, out_i, out_q, *rest)
    assert result["spacings_deg"] == pytest.approx([2, -1, 0.5, -1.5], abs=0.01)


def test_command_line_prints_the_figures(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *waveforms(out_i=(0.0, 184.0), out_q=(90.0, 271.0)))
    code, figures, _ = run([path], capsys)
    assert code == 0
    assert figures["error_deg"] == pytest.approx(4.0, abs=0.01)
    assert [figures[f"spacing_{n}_deg"] for n in range(1, 5)] == pytest.approx([0, 4, -3, -1], abs=0.01)
    assert figures["divider_error_deg"] == pytest.approx(0, abs=0.01)
    assert figures["divide_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert figures["period_ps"] == pytest.approx(625, abs=0.01)


def test_divider_option_judges_the_divider_outputs(tmp_path, capsys):
    divider_i, divider_q = edges((-2.5, 1.5, 0, 1))
    path = write(tmp_path / "quadrature.txt", *waveforms(out_i=(0.0, 184.0), out_q=(90.0, 271.0),
                                                         divider_i=divider_i, divider_q=divider_q))
    code, figures, _ = run(["--divider", path], capsys)
    assert code == 0
    assert figures["error_deg"] == pytest.approx(-2.5, abs=0.01)
    assert "spacing_1_deg" not in figures and "duty_i_p_pct" not in figures


def test_post_script_reads_the_run_folder(tmp_path):
    out_i, out_q = edges((-2.5, 1, 0.5, 1))
    write(tmp_path / quadrature_error.WAVEFORMS, *waveforms(out_i=out_i, out_q=out_q))
    done = subprocess.run([sys.executable, "benches/quadrature_error.py"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "\nerror_deg = -2.5000\n" in done.stdout


# FAILURES
def test_wrong_divide_ratio_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *waveforms(clock_hz=3.3e9))
    code, figures, err = run([path], capsys)
    assert code == 1
    assert figures["divide_ratio"] == pytest.approx(3.3 / 1.6, abs=1e-3)
    assert "error_deg" not in figures
    assert "input periods" in err


def test_stuck_rail_fails(tmp_path, capsys):
    time, out_i, out_q, *rest = waveforms()
    path = write(tmp_path / "quadrature.txt", time, out_i, np.full_like(time, VDD), *rest)
    code, figures, err = run([path], capsys)
    assert code == 1
    assert not figures
    assert "rising Q" in err


def test_missing_file_fails(tmp_path, capsys):
    code, figures, err = run([tmp_path / "absent.txt"], capsys)
    assert code == 1
    assert not figures
    assert err.count("\n") == 1


def test_no_file_and_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert quadrature_error.main(["quadrature_error.py"]) == 2


def test_three_column_file_of_the_former_decks_fails(capsys):
    code, figures, err = run([CASES / "quadrature_three_columns.txt"], capsys)
    assert code == 1
    assert not figures
    assert "expected 16 columns" in err


def test_six_column_file_without_the_n_rails_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *waveforms()[:7])
    code, figures, err = run([path], capsys)
    assert code == 1
    assert not figures
    assert "expected 16 columns" in err


def test_garbled_start_option_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *waveforms())
    assert quadrature_error.main(["quadrature_error.py", "--start-ns", "x1", str(path)]) == 2
    assert quadrature_error.main(["quadrature_error.py", str(path), "--start-ns"]) == 2


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *waveforms())
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run([path], capsys)
    assert code == 1
    assert not figures


def test_file_cut_inside_a_line_fails(tmp_path, capsys):
    path = write(tmp_path / "quadrature.txt", *waveforms())
    text = path.read_text()
    path.write_text(text[:int(len(text) * 0.8)])
    code, figures, _ = run([path], capsys)
    assert code == 1
    assert not figures


def test_too_few_cycles_after_start_up_fails(tmp_path, capsys):
    span = quadrature_error.START_UP + (quadrature_error.CYCLES - 0.5) * PERIOD
    path = write(tmp_path / "quadrature.txt", *waveforms(span=span))
    code, figures, err = run([path], capsys)
    assert code == 1
    assert not figures
    assert "fewer than" in err


def test_stuck_complement_rail_fails(tmp_path, capsys):
    *columns, out_q_n = waveforms()
    path = write(tmp_path / "quadrature.txt", *columns, np.zeros_like(columns[0]))
    code, figures, err = run([path], capsys)
    assert code == 1
    assert "error_deg" not in figures
    assert "rising edges of a rail" in err


def test_divider_option_judges_the_divider_period(tmp_path, capsys):
    # The outputs run at 3.3 GHz over 2 while the divider and clock are right: only the divider is judged.
    time, out_i, out_q, *rest = waveforms()
    out_i = square(time * 1.6 / 1.65, 0.0, 180.0, 0.0, VDD)
    out_q = square(time * 1.6 / 1.65, 90.0, 270.0, 0.0, VDD)
    path = write(tmp_path / "quadrature.txt", time, out_i, out_q, *rest)
    code, figures, _ = run(["--divider", path], capsys)
    assert code == 0
    assert figures["divide_ratio"] == pytest.approx(2.0, abs=1e-4)
    code, figures, err = run([path], capsys)
    assert code == 1
    assert "input periods" in err
