import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT / "model")]

import plant  # noqa: E402


def test_band_table_sets_the_frequency_at_vmid_and_vcm():
    oscillator = plant.BandOscillator("tt")
    oscillator.band = 7
    assert float(oscillator.frequency(oscillator.vcm, oscillator.vmid)) == pytest.approx(3.21506e9)


def test_tuning_slopes_have_the_right_sign_and_size():
    oscillator = plant.BandOscillator("tt")
    oscillator.band = 7
    base = float(oscillator.frequency(oscillator.vcm, oscillator.vmid))
    assert float(oscillator.frequency(oscillator.vcm, oscillator.vmid + 0.1)) - base == pytest.approx(19.78e6)
    assert float(oscillator.frequency(oscillator.vcm - 0.1, oscillator.vmid)) - base == pytest.approx(-9.69e6)


def test_a_higher_code_runs_slower():
    for corner in plant.CORNERS:
        assert np.all(np.diff(plant.BandOscillator(corner).bands) < 0)


@pytest.mark.parametrize("corner, band", [("tt", 7), ("slow", 7), ("fast", 8)])
def test_nearest_band(corner, band):
    assert plant.BandOscillator(corner).nearest_band() == band


def test_frequency_takes_the_node_arrays_of_the_model():
    oscillator = plant.BandOscillator("slow")
    assert oscillator.frequency(np.zeros(5), 0.8).shape == (5,)
    oscillator.forced = 3.2e9 * 1.005
    assert np.all(oscillator.frequency(np.zeros(3), np.ones(3)) == pytest.approx(3.216e9))


def test_pump_is_flat_inside_its_compliance_and_dies_at_the_rails():
    pump = plant.pump(plant.PROPORTIONAL_CURRENT)
    assert pump.up_current(0.3) == pytest.approx(200e-6)
    assert pump.down_current(1.4) == pytest.approx(200e-6)
    assert pump.up_current(0.15) == pytest.approx(100e-6)
    assert pump.up_current(0.0) == 0.0
    assert pump.down_current(plant.VDD) == 0.0


def test_closed_loop_settles_on_the_reference():
    oscillator = plant.BandOscillator("tt")
    oscillator.band = 7
    loop = plant.loop(oscillator, 0.0, 3.0e-9)
    edges = []
    for _ in range(1500):
        edges += loop.cycle()
    spacing = np.diff(edges[-20:])
    assert np.all(np.abs(spacing - plant.PERIOD) < 1e-12)
    assert abs(loop.vi - (oscillator.vmid - (3.21506e9 - plant.F_TARGET) / oscillator.kvi)) < 0.01


# CALIBRATION LEG AND TRIM

def test_leg_is_a_fortieth_of_the_proportional_pump_and_follows_the_trim():
    assert plant.leg_current(0b01, 30) == pytest.approx(5e-6)
    assert plant.leg_current(0b10, 30) == pytest.approx(-5e-6)
    assert plant.leg_current(0b00, 30) == 0.0
    assert plant.leg_current(0b01, 63) == pytest.approx(5e-6 * 87 / 54)
    assert plant.leg_current(0b01, 0) == pytest.approx(5e-6 * 24 / 54)


@pytest.mark.parametrize("kv_step, code", [(0b11, 30), (0b01, 64), (0b01, -1)])
def test_leg_refuses_both_directions_and_codes_outside_the_trim(kv_step, code):
    with pytest.raises(ValueError):
        plant.leg_current(kv_step, code)


def test_held_vp_sits_a_leg_current_times_r_from_vcm():
    oscillator = plant.BandOscillator("tt")
    assert plant.held_vp(oscillator, 30, 0b01) == pytest.approx(oscillator.vcm + 0.1001)
    assert plant.held_vp(oscillator, 30, 0b10) == pytest.approx(oscillator.vcm - 0.0999)


def test_set_pumps_scales_both_pumps_and_the_leg():
    oscillator = plant.BandOscillator("tt")
    loop = plant.loop(oscillator, 0.0, code=0)
    assert loop.parameters.proportional.up_current(0.6) == pytest.approx(200e-6 * 24 / 54)
    assert loop.parameters.integral.down_current(0.6) == pytest.approx(20e-6 * 24 / 54)
    plant.set_pumps(loop.parameters, 63, 0b10)
    assert loop.parameters.proportional.up_current(0.6) == pytest.approx(200e-6 * 87 / 54)
    assert loop.parameters.integral.up_current(0.6) == pytest.approx(20e-6 * 87 / 54)
    assert loop.parameters.proportional.current(0.6, False, False) == pytest.approx(5e-9 - 5e-6 * 87 / 54)


def test_held_loop_with_the_leg_settles_vp_where_held_vp_says():
    oscillator = plant.BandOscillator("tt")
    oscillator.band = 7
    loop = plant.loop(oscillator, 0.0)
    plant.set_pumps(loop.parameters, 32, 0b01)
    for _ in range(20):
        loop.cycle(hold=True, pumps=False)
    assert loop.vp == pytest.approx(plant.held_vp(oscillator, 32, 0b01), abs=1e-6)
    assert loop.vi == oscillator.vmid


# DUTY COMPARATOR

def settled(duty, offset=0.0):
    comparator = plant.DutyComparator()
    comparator.duty = list(duty)
    comparator.offset = offset
    return comparator


def beyond(comparator, duty_sel):
    return comparator.decide(duty_sel) ^ (duty_sel >> 3 & 1) ^ (duty_sel >> 2 & 1)


@pytest.mark.parametrize("output", range(4))
def test_each_output_selects_its_own_duty(output):
    duty = [0.5] * 4
    duty[output] = 0.55
    comparator = settled(duty)
    for selected in range(4):
        assert beyond(comparator, selected) == int(selected == output)


@pytest.mark.parametrize("duty, high, low", [(0.53, 1, 0), (0.515, 0, 0), (0.485, 0, 0), (0.47, 0, 1)])
def test_thresholds_sit_at_52_and_48_percent(duty, high, low):
    comparator = settled([duty] * 4)
    assert beyond(comparator, 0b0000) == high
    assert beyond(comparator, 0b0100) == low


def test_swap_inverts_the_comparator_and_keeps_the_verdict():
    comparator = settled([0.55] * 4)
    assert comparator.decide(0b0000) == 1
    assert comparator.decide(0b1000) == 0
    assert beyond(comparator, 0b0000) == beyond(comparator, 0b1000) == 1


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_an_offset_past_the_margin_is_split_by_the_swap(offset):
    comparator = settled([0.5] * 4, offset)
    verdicts = [beyond(comparator, swap | threshold) for swap in (0, 0b1000) for threshold in (0, 0b100)]
    assert sorted(verdicts) == [0, 0, 1, 1]


def test_an_offset_inside_the_margin_leaves_the_verdict():
    for offset in (0.02, -0.02):
        comparator = settled([0.45] * 4, offset)
        assert [beyond(comparator, 0b0100 | swap) for swap in (0, 0b1000)] == [1, 1]


def test_residual_offset_is_a_parameter_on_the_plus_input():
    # An output at 50% (0.9 V) sits 36 mV under the high threshold in either order of the inputs
    assert plant.DutyComparator().offset == 0.0
    assert plant.DutyComparator(0.037).decide(0b0000) == 1
    assert plant.DutyComparator(0.035).decide(0b0000) == 0
    assert plant.DutyComparator(-0.035).decide(0b1000) == 1
    assert plant.DutyComparator(-0.037).decide(0b1000) == 0


def test_unsettled_samples_say_beyond_for_eight_edges():
    comparator = settled([0.5] * 4)
    answers = [comparator.sample(0b0001 | (edge & 1) << 3) ^ (edge & 1) for edge in range(10)]
    assert answers == [1] * 7 + [0] * 3


def test_the_swap_alone_does_not_restart_the_settling():
    comparator = settled([0.5] * 4)
    assert [comparator.sample(swap) for swap in (0, 0b1000, 0, 0b1000)] == [0, 1, 0, 1]
