import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import phase_error  # noqa: E402

CASES = ROOT / "tests" / "cases"


def response(cycles=150, step=1.1e-9):
    k = np.arange(cycles)
    return step * np.exp(-k / 12.0) * np.cos(k / 9.0)


# LARGEST GAP, KNOWN ANSWER
def test_gap_is_the_largest_difference_as_a_share_of_the_step():
    transistors = response()
    model = transistors.copy()
    model[40] += 55e-12
    assert phase_error.largest_gap(transistors, model, 1.1e-9) == pytest.approx(5.0)


def test_gap_scales_with_the_step_and_the_difference():
    transistors = response()
    model = transistors + 22e-12
    assert phase_error.largest_gap(transistors, model, 1.1e-9) == pytest.approx(2.0)
    assert phase_error.largest_gap(transistors, model, 2.2e-9) == pytest.approx(1.0)
    assert phase_error.largest_gap(transistors, transistors + 44e-12, 1.1e-9) == pytest.approx(4.0)


def test_gap_uses_the_size_of_a_negative_step():
    transistors = -response()
    assert phase_error.largest_gap(transistors, transistors - 11e-12, transistors[0]) == pytest.approx(1.0)


# UNEQUAL VALUES IN BOTH ORDERS
@pytest.mark.parametrize("order", [1, -1])
def test_gap_takes_the_larger_side_in_both_orders(order):
    transistors = response()
    model = transistors.copy()
    model[10] += 30e-12 * order
    model[90] -= 80e-12 * order
    assert phase_error.largest_gap(transistors, model, 1e-9) == pytest.approx(8.0)
    assert phase_error.largest_gap(model, transistors, 1e-9) == pytest.approx(8.0)


@pytest.mark.parametrize("cut", [(slice(None, -1), slice(None)), (slice(None), slice(None, -1))])
def test_sequences_of_unequal_length_fail(cut):
    transistors = response()
    with pytest.raises(phase_error.WaveformError):
        phase_error.largest_gap(transistors[cut[0]], transistors[cut[1]], 1e-9)


def test_a_lost_model_edge_fails():
    transistors = response()
    model = transistors.copy()
    model[-1] = np.nan
    with pytest.raises(phase_error.WaveformError):
        phase_error.largest_gap(transistors, model, 1e-9)


def test_a_zero_step_fails():
    with pytest.raises(phase_error.WaveformError):
        phase_error.largest_gap(response(), response(), 0.0)


# SEQUENCE FILE
def test_sequences_come_back_from_their_file(tmp_path):
    transistors, model = response(), response() * 0.9
    path = tmp_path / "phase_error.txt"
    np.savetxt(path, np.column_stack([transistors, model]), header="transistors, model")
    read_transistors, read_model = phase_error.read_sequences(path)
    assert np.allclose(read_transistors, transistors, rtol=1e-12, atol=0)
    assert np.allclose(read_model, model, rtol=1e-12, atol=0)


def test_missing_sequence_file_fails(tmp_path):
    with pytest.raises(phase_error.WaveformError):
        phase_error.read_sequences(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["loop_bench_garbled.txt", "loop_bench_three_columns.txt", "wrdata_garbled.txt"])
def test_garbled_sequence_file_fails(name):
    with pytest.raises(phase_error.WaveformError):
        phase_error.read_sequences(CASES / name)


# DRIFT OF THE LAST CYCLES
@pytest.mark.parametrize("slope", [0.5e-12, -0.8e-12])
def test_drift_gives_slope_and_sign_of_the_last_cycles(slope):
    errors = response(cycles=100)
    errors[-20:] = -40e-12 + slope * np.arange(20)
    assert phase_error.drift(errors) == pytest.approx(slope, rel=1e-9)


def test_drift_ignores_cycles_before_the_last_twenty():
    errors = np.concatenate([np.linspace(1e-9, 0, 50), np.full(20, 12e-12)])
    assert phase_error.drift(errors) == pytest.approx(0.0, abs=1e-18)


def test_drift_of_too_short_a_run_fails():
    with pytest.raises(phase_error.WaveformError):
        phase_error.drift(response(cycles=19))


# LOGIC LINES OF THE CLOSED LOOP
LOGIC_RUN = 150e-9


def logic_log(name="loop_logic_log.txt"):
    with open(CASES / name, newline="") as file:
        return file.read()


def test_logic_report_known_answer():
    report = loop.logic_report(logic_log(), LOGIC_RUN)
    assert report["lock_count"] == -1
    assert report["freq_alarm_high"] == 1
    assert report["logic_band_code"] == 7
    assert report["logic_trim_code"] == 31
    assert report["logic_release_ns"] == pytest.approx(20.051, abs=1e-9)
    assert report["logic_cp_en_ns"] == pytest.approx(30.051, abs=1e-9)


@pytest.mark.parametrize("alarmed, expected", [((2,), 1), ((13,), 1), ((), 0)])
def test_logic_alarm_is_any_cycle_wherever_it_falls(alarmed, expected):
    lines = logic_log().splitlines()
    cycles = [index for index, line in enumerate(lines) if "logic_cycle" in line]
    for number, index in enumerate(cycles):
        fields = lines[index].split(" ")
        fields[-3] = "1" if number in alarmed else "0"
        lines[index] = " ".join(fields)
    assert loop.logic_report("\n".join(lines), LOGIC_RUN)["freq_alarm_high"] == expected


@pytest.mark.parametrize("name", ["loop_logic_log_garbled.txt", "loop_logic_log_no_lines.txt",
                                  "loop_logic_log_truncated.txt"])
def test_bad_logic_log_fails(name):
    with pytest.raises(blocks.SimulationFailed):
        loop.logic_report(logic_log(name), LOGIC_RUN)


def test_logic_that_never_releases_fails():
    held = logic_log().replace(" 0 1 7 ", " 1 0 7 ").replace(" 4 0 0 7 ", " 4 1 0 7 ")
    with pytest.raises(blocks.SimulationFailed):
        loop.logic_report(held, LOGIC_RUN)


# REFERENCE AND RELEASE RESIDUAL
def test_small_fast_residual_moves_the_reference_down():
    period = loop.reference_period(3.2032e9)
    assert 1 / period == pytest.approx(99.850e6, abs=1e-3)
    assert loop.release_residual(3.2032e9, period) == pytest.approx(0.0025038, abs=1e-7)


def test_small_slow_residual_moves_the_reference_up():
    period = loop.reference_period(3.1968e9)
    assert 1 / period == pytest.approx(100.151e6, abs=1e-3)
    assert loop.release_residual(3.1968e9, period) == pytest.approx(-0.0025062, abs=1e-7)


def test_exact_hit_takes_the_fast_sign():
    period = loop.reference_period(3.2e9)
    assert 1 / period == pytest.approx(99.750e6, abs=1e-3)
    assert loop.release_residual(3.2e9, period) > 0


@pytest.mark.parametrize("natural", [0.0042, -0.0042, 0.0025, -0.0025, 0.009, -0.009])
def test_large_residual_keeps_100_mhz(natural):
    frequency = 3.2e9 * (1 + natural)
    assert loop.reference_period(frequency) == loop.REF_PERIOD
    assert loop.release_residual(frequency, loop.REF_PERIOD) == pytest.approx(natural, rel=1e-9)


@pytest.mark.parametrize("natural", [0.0024, 0.0019, 0.0011, 1e-6, -1e-6, -0.0009, -0.0019, -0.0024])
def test_moved_residual_keeps_its_sign_and_reaches_a_quarter_percent(natural):
    frequency = 3.2e9 * (1 + natural)
    residual = loop.release_residual(frequency, loop.reference_period(frequency))
    assert np.sign(residual) == np.sign(natural)
    assert 0.0025 <= abs(residual) < 0.00251


@pytest.mark.parametrize("natural", [0.0019, -0.0019, 0.0, 0.0005, -0.0005])
def test_release_under_a_fifth_of_a_percent_fails(natural):
    with pytest.raises(blocks.SimulationFailed):
        loop.release_residual(3.2e9 * (1 + natural), loop.REF_PERIOD)


@pytest.mark.parametrize("frequency", [float("nan"), float("inf"), 0.0, -3.2e9, 3.2e6, 3.2e12, 3.4e9, 3.0e9])
def test_garbled_open_loop_frequency_fails(frequency):
    with pytest.raises(blocks.SimulationFailed):
        loop.reference_period(frequency)


@pytest.mark.parametrize("period", [float("nan"), 0.0, -10e-9, float("inf")])
def test_garbled_period_fails(period):
    with pytest.raises(blocks.SimulationFailed):
        loop.release_residual(3.2134e9, period)


# CALIBRATION
def calibrated_parameters(ip=200e-6, ii=20e-6, kvp=100e6):
    voltage = np.linspace(0.0, 1.8, 37)

    def flat(current):
        return loop.loop_model.Pump(voltage, np.full_like(voltage, current), np.full_like(voltage, current), 0.0, 0.0)

    oscillator = loop.loop_model.MeasuredOscillator(voltage, 3.2e9 + kvp * (voltage - 0.69), voltage,
                                                    3.2e9 + 200e6 * (voltage - 0.84), 0.69, 0.84)
    return loop.loop_model.Parameters(flat(ip), flat(ii), oscillator, 20e3, 0.6e-12, 4.7e-12, 0.69, 0.84, 0.58e-9)


def test_at_trim_scales_both_pumps_by_the_law():
    scaled = loop.at_trim(calibrated_parameters(), 30, 6)
    assert scaled.proportional.up[5] == pytest.approx(200e-6 * 30 / 54)
    assert scaled.integral.down[5] == pytest.approx(20e-6 * 30 / 54)
    back = loop.at_trim(scaled, 6, 30)
    assert back.proportional.down[9] == pytest.approx(200e-6)


def test_uncalibrated_bandwidth_follows_the_pump_current():
    # a part trimmed to code 6 (30/54 of nominal) runs at about 1.8 times the bandwidth at nominal
    parameters = calibrated_parameters(ip=200e-6 * 30 / 54, ii=20e-6 * 30 / 54)
    trimmed = loop.loop_model.loop_figures(parameters)["bandwidth_hz"]
    assert loop.uncalibrated_bandwidth(parameters, 6) / trimmed == pytest.approx(54 / 30, rel=0.12)
    assert loop.uncalibrated_bandwidth(parameters, 30) == pytest.approx(trimmed)


def test_trim_code_fails_past_the_reach():
    table = loop.trim_table.read()
    assert loop.trim_code(table["target"]) == (loop.trim_table.MEASURE_CODE, "ok")
    with pytest.raises(blocks.SimulationFailed):
        loop.trim_code(table["fail_above"] + 1)
    with pytest.raises(blocks.SimulationFailed):
        loop.trim_code(table["fail_below"] - 1)


def temperature_corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return blocks.Corner("ss_cold", str(header), str(tmp_path / "cells.spice"), 1.71, -40.0, 11.0, tmp_path)


def test_at_temperature_rewrites_the_one_temp_line(tmp_path):
    corner = temperature_corner(tmp_path, ".option seed=1\n.temp -40\n.param vdd=1.71\n")
    far = loop.at_temperature(corner, 125.0)
    assert far.temp == 125.0 and far.folder == tmp_path / "temp_125"
    assert Path(far.header).read_text() == ".option seed=1\n.temp 125\n.param vdd=1.71\n"
    assert Path(corner.header).read_text().count(".temp -40") == 1


@pytest.mark.parametrize("text", [".option seed=1\n", ".temp 27\n.temp 125\n"])
def test_at_temperature_needs_exactly_one_temp_line(tmp_path, text):
    with pytest.raises(blocks.SimulationFailed):
        loop.at_temperature(temperature_corner(tmp_path, text), 125.0)


def test_pump_currents_inside_the_compliance():
    voltage = np.array([0.1, 0.3, 0.8, 1.4, 1.7])
    tables = {"voltage": voltage, "proportional": {"up": voltage * 10, "down": voltage * 20}}
    up, down = loop.pump_currents(tables, "proportional")
    assert list(up) == pytest.approx([3, 8, 14]) and list(down) == pytest.approx([6, 16, 28])


# CLOSED-LOOP DECK
def closed_loop_corner(tmp_path):
    corner = blocks.Corner("tt", str(tmp_path / "header.spice"), str(tmp_path / "netlist.spice"), 1.8, 27.0, 11.0,
                           tmp_path, trim=25)
    corner.vcm, corner.vmid = 0.6974, 0.5657
    return corner


def deck_options(deck):
    options = {}
    for line in deck.splitlines():
        if line.lower().startswith(".option"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                options[name.lower()] = value
    return options


def test_loop_deck_holds_its_solver_options_before_the_ip(tmp_path):
    deck = loop.top(closed_loop_corner(tmp_path), 5, "pulse(0 1.8 30n 50p 50p 4.95n 10n)", "loop_logic.vvp", "")
    options = deck_options(deck)
    assert "chgtol" not in options and "trtol" not in options
    assert float(options["abstol"]) == pytest.approx(1e-10)
    assert float(options["vntol"]) == pytest.approx(1e-5)
    assert "reltol" not in options and "bypass" not in options
    assert "klu" in options and options["method"] == "trap"
    lines = deck.splitlines()
    option_line = lines.index(loop.LOOP_OPTIONS)
    assert option_line < next(index for index, line in enumerate(lines) if "pll_with_duty_filters.spice" in line)


def test_closed_loop_top_level_has_the_monitors_filters_in_its_place(tmp_path):
    path = loop.top_level_with_filters(closed_loop_corner(tmp_path))
    text = path.read_text()
    assert "duty_monitor" not in text
    filters = [line.split() for line in text.splitlines() if line.endswith(" duty_filter")]
    assert [words[1] for words in filters] == ["out_i_p", "out_i_n", "out_q_p", "out_q_n"]
    assert len({words[2] for words in filters}) == 4
    original = (loop.ROOT / "circuits" / "pll.spice").read_text().splitlines()
    assert len(text.splitlines()) == len(original) + 3


def test_closed_loop_top_level_fails_without_the_monitor(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    text = (loop.ROOT / "circuits" / "pll.spice").read_text()
    (tmp_path / "circuits" / "pll.spice").write_text(text.replace(" duty_monitor\n", " other_monitor\n"))
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(blocks.SimulationFailed):
        loop.top_level_with_filters(closed_loop_corner(tmp_path))


def test_prerun_and_loop_decks_differ_in_their_reference_and_logic_alone(tmp_path):
    corner = closed_loop_corner(tmp_path)
    prerun = loop.top(corner, 5, "pulse(0 1.8 42n 50p 50p 4.95n 10n)", "first_edge_logic.vvp", "")
    closed = loop.top(corner, 5, "pulse(0 1.8 32.5n 50p 50p 4.95n 10n)", "loop_logic.vvp", "",
                      "pwl(0 0 14n 0 14.05n 1.8)")
    changed = [(before, after) for before, after in zip(prerun.splitlines(), closed.splitlines()) if before != after]
    assert len(prerun.splitlines()) == len(closed.splitlines())
    assert sorted(before.split()[0] for before, _ in changed) == [".model", "vref", "vref_early"]


# SOLVER COUNTS OF THE CLOSED LOOP
def rusage_log():
    return (CASES / "loop_rusage.txt").read_text()


def test_solver_counts_known_answer():
    assert loop.solver_counts(rusage_log()) == {"loop_iterations": 113253, "loop_timepoints": 22900,
                                                "loop_rejected": 4394}


def test_solver_counts_skip_the_last_point_line():
    log = rusage_log().replace("Transient iterations = 113253\n", "")
    assert "Transient iterations for the last time point" in log
    with pytest.raises(blocks.SimulationFailed):
        loop.solver_counts(log)


@pytest.mark.parametrize("line", ["Accepted timepoints = 22900", "Rejected timepoints = 4394"])
def test_solver_counts_missing_or_garbled_line_fails(line):
    with pytest.raises(blocks.SimulationFailed):
        loop.solver_counts(rusage_log().replace(line + "\n", ""))
    with pytest.raises(blocks.SimulationFailed):
        loop.solver_counts(rusage_log().replace(line, line.replace(" = ", " = x")))


def test_solver_counts_of_two_runs_fail():
    with pytest.raises(blocks.SimulationFailed):
        loop.solver_counts(rusage_log() + rusage_log())


def test_solver_counts_with_iterations_and_points_swapped_fail():
    log = rusage_log().replace("Transient iterations = 113253", "Transient iterations = 22900")
    log = log.replace("Accepted timepoints = 22900", "Accepted timepoints = 113253")
    with pytest.raises(blocks.SimulationFailed):
        loop.solver_counts(log)
