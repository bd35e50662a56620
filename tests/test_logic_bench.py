import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "logic"), str(ROOT / "model")]

import logic  # noqa: E402
import plant  # noqa: E402
import trim_table  # noqa: E402
from loop_cases import (PASS_CYCLES, SETTLE, Bench, Sample, duty_schedule_errors, duty_selection,  # noqa: E402
                        expected_difference, falls, leg_spans, measured_once, next_pass, part_gain, rises,
                        signed_byte, slot_balance, toggles_after_set, window_counts)

OFF_EDGE = ROOT / "tests" / "cases" / "duty_sel_falling_edge.patch"


def cases(**overrides):
    base = {name: {"passed": True, "detail": ""} for name in logic.CASE_NAMES}
    for corner, cycles in (("tt", 768), ("slow", 768), ("fast", 768)):
        base[f"normal_start_{corner}"]["lock_cycles"] = cycles
    base["monitor_onsets"]["monitor_flag_cycles"] = 560
    base["cal_impossible"]["cal_fail_detected"] = 1
    for name in logic.DUTY_TRIPS:
        base[name]["duty_flag_cycles"] = 192
    base["duty_q_n_low"]["duty_flag_cycles"] = 624
    for name, values in overrides.items():
        base[name].update(values)
    return base


def trace(values, field="locked"):
    base = {"locked": 0, "cal_done": 0, "cal_fail": 0, "freq_alarm": 0, "band": 0, "vco_en": 1, "vi_hold": 0,
            "cp_en": 1, "cp_trim": 30, "kv_step": 0}
    return [Sample(**{**base, field: v}) for v in values]


# FIGURES

def test_figures_of_a_clean_run():
    figures = logic.figures(cases(), 0)
    assert figures == {"failures": 0, "reset_unknown_outputs": 0, "monitor_flag_cycles": 560,
                       "cal_fail_detected": 1, "lock_detect_cycles": 768, "duty_flag_cycles": 624}


@pytest.mark.parametrize("first, last", [(700, 624), (624, 700)])
def test_duty_flag_takes_the_slowest_case(first, last):
    figures = logic.figures(cases(duty_i_p_high={"duty_flag_cycles": first},
                                  duty_pair_same={"duty_flag_cycles": last}), 0)
    assert figures["duty_flag_cycles"] == 700


def test_a_duty_flag_that_never_came_is_large():
    figures = logic.figures(cases(duty_q_p_low={"duty_flag_cycles": math.inf}), 0)
    assert figures["duty_flag_cycles"] == logic.NEVER


def test_the_no_trip_case_gives_no_flag_time():
    assert "duty_offset_no_trip" in logic.CASE_NAMES
    assert "duty_offset_no_trip" not in logic.DUTY_TRIPS
    assert len(logic.DUTY_TRIPS) == 9


def test_failures_count_every_failed_case():
    figures = logic.figures(cases(vi_at_rail={"passed": False}, cycle_slip={"passed": False}), 0)
    assert figures["failures"] == 2


@pytest.mark.parametrize("first, last", [(900, 768), (768, 900)])
def test_lock_cycles_take_the_slowest_corner(first, last):
    figures = logic.figures(cases(normal_start_tt={"lock_cycles": first},
                                  normal_start_fast={"lock_cycles": last}), 0)
    assert figures["lock_detect_cycles"] == 900


def test_a_lock_or_alarm_that_never_came_is_large():
    figures = logic.figures(cases(normal_start_slow={"lock_cycles": math.inf},
                                  monitor_onsets={"monitor_flag_cycles": math.inf}), 0)
    assert figures["lock_detect_cycles"] == logic.NEVER
    assert figures["monitor_flag_cycles"] == logic.NEVER


def test_a_missing_case_fails():
    partial = cases()
    del partial["reference_pause"]
    with pytest.raises(logic.BenchFailed):
        logic.figures(partial, 0)


# TRACE EVENTS

def test_rises_and_falls_find_each_edge():
    samples = trace([0, 1, 1, 0, 0, 1, 0])
    assert rises(samples, "locked") == [1, 5]
    assert falls(samples, "locked") == [3, 6]


def test_toggles_count_every_change_after_the_first_set():
    assert toggles_after_set(trace([0, 0, 1, 1, 0, 1, 1, 0], "freq_alarm"), "freq_alarm") == 3


def test_an_alarm_that_sets_and_holds_has_no_toggle():
    assert toggles_after_set(trace([0, 0, 0, 1, 1, 1], "freq_alarm"), "freq_alarm") == 0


@pytest.mark.parametrize("values", [[], [0], [0, 0, 0]])
def test_no_set_means_no_toggle(values):
    assert toggles_after_set(trace(values, "freq_alarm"), "freq_alarm") == 0


def test_an_alarm_high_from_the_start_counts_its_clear():
    assert toggles_after_set(trace([1, 1, 0, 0], "freq_alarm"), "freq_alarm") == 1


def test_toggles_read_only_their_own_field():
    samples = trace([0, 1, 0, 1, 0], "locked")
    assert toggles_after_set(samples, "freq_alarm") == 0
    assert toggles_after_set(samples, "locked") == 3


def test_toggles_of_an_unknown_field_fail():
    with pytest.raises(AttributeError):
        toggles_after_set(trace([0, 1]), "alarm")


# DUTY-CYCLE SCHEDULE

def duty_trace(lock, cycles, selection=duty_selection):
    base = {"cal_done": 1, "cal_fail": 0, "freq_alarm": 0, "band": 7, "vco_en": 1, "vi_hold": 0, "cp_en": 1,
            "cp_trim": 30, "kv_step": 0}
    samples = [Sample(locked=0, **base) for _ in range(lock)]
    return samples + [Sample(locked=1, duty_sel=selection(cycle), **base) for cycle in range(cycles)]


def test_duty_selection_visits_the_slots_in_order():
    # Output 0 high, output 0 low, output 1 high, ... output 3 low, with the swap on odd phases
    firsts = [duty_selection(slot * 72) for slot in range(8)]
    assert firsts == [0b0000, 0b0100, 0b0001, 0b0101, 0b0010, 0b0110, 0b0011, 0b0111]
    assert duty_selection(7) == 0b1000
    assert duty_selection(PASS_CYCLES) == 0


def test_the_interface_schedule_has_no_error():
    assert duty_schedule_errors(duty_trace(5, 2 * PASS_CYCLES), 5) == []


def test_thresholds_in_the_wrong_order_are_found():
    errors = duty_schedule_errors(duty_trace(5, PASS_CYCLES, lambda cycle: duty_selection(cycle) ^ 0b0100), 5)
    assert len(errors) == PASS_CYCLES


def test_a_swap_that_stops_toggling_is_found():
    errors = duty_schedule_errors(duty_trace(5, PASS_CYCLES, lambda cycle: duty_selection(cycle) & 0b0111), 5)
    assert len(errors) == 8 * 63


def test_a_selection_before_lock_is_found():
    samples = duty_trace(5, 10)
    samples[2].duty_sel = 0b0100
    assert duty_schedule_errors(samples, 5) == [2]


def test_an_alarm_before_lock_is_found_from_the_start_given():
    samples = duty_trace(5, 10)
    samples[1].duty_alarm = 1
    samples[3].duty_alarm = 1
    assert duty_schedule_errors(samples, 5) == [1, 3]
    assert duty_schedule_errors(samples, 5, start=2) == [3]


# DUTY_CHECK

def comparator(duty, offset):
    cell = plant.DutyComparator(offset)
    cell.duty = list(duty)
    return cell


def test_halves_agree_without_offset():
    cell = comparator([0.525, 0.5, 0.5, 0.475], 0.0)
    assert [slot_balance(cell, slot) for slot in range(8)] == [0] * 8


def test_an_offset_past_the_margin_splits_the_halves_by_threshold():
    # +20 mV against 9 mV: out_i_p at 52.5% counts its plain half, out_q_n at 47.5% its swapped half
    cell = comparator([0.525, 0.5, 0.5, 0.475], 0.02)
    assert [slot_balance(cell, slot) for slot in range(8)] == [32, 0, 0, 0, 0, 0, 0, -32]


def test_the_sign_of_the_offset_sets_the_sign_of_the_balance():
    cell = comparator([0.525, 0.5, 0.5, 0.475], -0.02)
    assert [slot_balance(cell, slot) for slot in range(8)] == [-32, 0, 0, 0, 0, 0, 0, 32]


def test_an_offset_inside_the_margin_leaves_the_halves_together():
    cell = comparator([0.55, 0.5, 0.5, 0.45], 0.02)
    assert [slot_balance(cell, slot) for slot in range(8)] == [0] * 8


def test_a_late_onset_counts_only_the_plain_decisions_after_it():
    cell = comparator([0.525, 0.5, 0.5, 0.5], 0.02)
    assert slot_balance(cell, 0, range(24, 71)) == 24
    assert slot_balance(cell, 0, range(25, 71)) == 23
    assert slot_balance(cell, 0, range(7, 24)) == 8


@pytest.mark.parametrize("slot, phases", [(8, range(7, 71)), (-1, range(7, 71)), (0, range(6, 71)),
                                          (0, range(7, 72))])
def test_a_slot_or_phase_outside_the_count_fails(slot, phases):
    with pytest.raises(ValueError):
        slot_balance(comparator([0.5] * 4, 0.0), slot, phases)


@pytest.mark.parametrize("value, signed", [(0x00, 0), (0x20, 32), (0xE0, -32), (0x18, 24), (0xFF, -1)])
def test_signed_byte(value, signed):
    assert signed_byte(value) == signed


@pytest.mark.parametrize("value", [-1, 0x100])
def test_signed_byte_refuses_a_value_past_a_byte(value):
    with pytest.raises(ValueError):
        signed_byte(value)


# DUTY_SEL OFF THE RISING EDGE

def test_a_duty_sel_that_moves_off_the_rising_edge_fails_its_case(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    subprocess.run(["patch", "-p1", "-s", "-i", str(OFF_EDGE)], cwd=tmp_path, check=True)
    result = logic.loop_cases(tmp_path, rtl, ["duty_lock_loss"])["duty_lock_loss"]
    assert not result["passed"]
    assert "off a rising edge of ref_clk" in result["detail"]


@pytest.mark.parametrize("cycle, start", [(100, 100), (101, 676), (675, 676), (676, 676)])
def test_next_pass_starts_on_the_grid_of_the_lock(cycle, start):
    assert next_pass(100, cycle) == start


# EDGE PLACEMENT

def two_count_loop():
    bench = Bench(None)
    bench.oscillator.forced = (1.0 + 2.0 / 1024) * plant.F_TARGET
    bench.loop = plant.loop(bench.oscillator, 0.0)
    bench.loop.cycle(pumps=False)
    return bench


@pytest.mark.parametrize("offset", [0.2e-9, 7.5e-9])
def test_placed_edge_falls_where_asked_and_keeps_the_period(offset):
    bench = two_count_loop()
    start = bench.loop.time
    bench.place_edge(start + offset)
    edges = []
    for _ in range(513):
        edges += bench.loop.cycle(pumps=False)
    assert edges[0] == pytest.approx(start + offset, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(plant.PERIOD / (1.0 + 2.0 / 1024), abs=1e-15)

    # Two counts in 1,024 cycles bring the edge back to its phase every 512 cycles
    assert edges[513] - edges[0] == pytest.approx(512 * plant.PERIOD, abs=1e-12)


# GAIN MEASUREMENT

def tt_band_7(gain=1.0):
    oscillator = plant.BandOscillator("tt")
    oscillator.band = 7
    oscillator.kvp *= gain
    return oscillator


def test_plant_difference_of_the_nominal_part():
    # +-0.1037 V on vp at 96.9 MHz/V from 3.21506 GHz, over 16,384 cycles of 10 ns at divide by 32
    (source, sink), _ = window_counts(tt_band_7())
    assert source == pytest.approx(16512.558, abs=1e-3)
    assert sink == pytest.approx(16409.657, abs=1e-3)
    nearest, reach = expected_difference(tt_band_7())
    assert nearest == 103
    assert list(reach) == [102, 103, 104]


def test_plant_difference_follows_the_gain():
    assert expected_difference(tt_band_7(2.0))[0] == 206
    assert expected_difference(tt_band_7(0.5)) == (52, range(50, 53))


@pytest.mark.parametrize("difference", [59, 231, 300])
def test_part_gain_gives_the_difference_asked_for(difference):
    (source, sink), _ = window_counts(tt_band_7(part_gain(difference)))
    assert source - sink == pytest.approx(difference, abs=1e-9)


def leg_trace(levels):
    return [sample for level, cycles in levels for sample in trace([level] * cycles, "kv_step")]


def test_leg_spans_run_lengths():
    assert leg_spans(leg_trace([(0, 3), (1, 2), (2, 4), (0, 1)])) == [(0, 3), (1, 2), (2, 4), (0, 1)]
    assert leg_spans([]) == []


def test_one_measurement_is_source_then_sink_for_a_wait_and_a_window_each():
    window = SETTLE + trim_table.WINDOW
    assert measured_once(leg_trace([(0, 5), (1, window), (2, window), (0, 5)]))
    assert not measured_once(leg_trace([(0, 5), (2, window), (1, window), (0, 5)]))
    assert not measured_once(leg_trace([(0, 5), (1, window - 1), (2, window), (0, 5)]))
    assert not measured_once(leg_trace([(0, 5), (1, window), (3, 1), (2, window), (0, 5)]))
    assert not measured_once(leg_trace([(0, 5), (1, window), (2, window), (0, 5), (1, window), (2, window)]))
    assert not measured_once(leg_trace([(0, 5)]))


# RESET TEST

def test_unknown_outputs_reads_one_line():
    assert logic.unknown_outputs("reset_unknown_bits = 0001\nreset_unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_unknown_outputs_refuses_garbled_text(text):
    with pytest.raises(logic.BenchFailed):
        logic.unknown_outputs(text)


def test_reset_test_passes_the_logic(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_an_output_left_unreset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "amrpll_sequencer.sv"
    text = sequencer.read_text()
    reset_line = "            cp_en        <= 1'b0;\n        end else begin"
    assert reset_line in text
    sequencer.write_text(text.replace(reset_line, "        end else begin"))
    assert logic.reset_test(tmp_path, rtl) == 1


def test_reset_test_without_rtl_fails(tmp_path):
    with pytest.raises(logic.BenchFailed):
        logic.reset_test(tmp_path, tmp_path / "nothing")
