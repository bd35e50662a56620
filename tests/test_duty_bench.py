import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import duty  # noqa: E402

VDD = 1.8
PERIOD = 625e-12


def square(duty_cycle, cycles=12, rise=40e-12, fall=40e-12, step=1e-12):
    """A square wave with linear edges whose crossings of vdd/2 are duty_cycle of a period apart."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time, PERIOD)
    high = duty_cycle * PERIOD
    value = np.where(phase < rise / 2, VDD * (0.5 + phase / rise),
             np.where(phase < high - fall / 2, VDD,
             np.where(phase < high + fall / 2, VDD * (0.5 - (phase - high) / fall),
             np.where(phase < PERIOD - rise / 2, 0.0, VDD * (0.5 - (PERIOD - phase) / rise)))))
    return time, np.clip(value, 0, VDD)


# PIN LEVELS

@pytest.mark.parametrize("duty_cycle", [0.52, 0.48, 0.3])
def test_pin_levels_known_duty_and_mean(duty_cycle):
    time, value = square(duty_cycle)
    measured, mean = duty.pin_levels(time, value, VDD, 2 * PERIOD, 11 * PERIOD)
    assert measured == pytest.approx(duty_cycle, abs=2e-4)
    # with straight edges the mean is exactly the duty at half the supply
    assert mean == pytest.approx(VDD * duty_cycle, abs=5e-4)


def test_pin_levels_unequal_edges_keep_the_crossing_duty():
    time, value = square(0.52, rise=120e-12, fall=20e-12)
    measured, mean = duty.pin_levels(time, value, VDD, 2 * PERIOD, 11 * PERIOD)
    assert measured == pytest.approx(0.52, abs=2e-4)
    assert mean == pytest.approx(VDD * 0.52, abs=5e-4)


def test_pin_levels_fails_on_garbled_input():
    time, value = square(0.52)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(duty.MeasurementError):
        duty.pin_levels(time, broken, VDD, 2 * PERIOD, 11 * PERIOD)
    with pytest.raises(duty.MeasurementError):
        duty.pin_levels(time, value, VDD, 2 * PERIOD, 3 * PERIOD)
    glitched = value.copy()
    index = np.searchsorted(time, 4 * PERIOD + 0.1 * PERIOD)
    glitched[index:index + 5] = 0.0
    with pytest.raises(duty.MeasurementError):
        duty.pin_levels(time, glitched, VDD, 2 * PERIOD, 11 * PERIOD)


# MAP FROM DUTY TO MEAN

def test_linear_map_both_orders():
    offset, slope = duty.linear_map((0.48, 0.52), (0.864, 0.936))
    assert slope == pytest.approx(1.8)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert duty.linear_map((0.52, 0.48), (0.936, 0.864)) == pytest.approx((offset, slope))
    offset, slope = duty.linear_map((0.48, 0.52), (0.854, 0.926))
    assert offset == pytest.approx(-0.010)
    assert duty.duty_pct(0.936, (offset, slope)) == pytest.approx(52.5556, abs=1e-3)


def test_linear_map_fails_on_garbled_points():
    with pytest.raises(duty.MeasurementError):
        duty.linear_map((0.5, 0.505), (0.9, 0.909))
    with pytest.raises(duty.MeasurementError):
        duty.linear_map((0.48, 0.52), (0.936, 0.864))


# DECISIONS

def test_decisions_reads_levels_and_fails_between_rails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    cmp = np.array([0.0, VDD, VDD, 0.0])
    assert list(duty.decisions(time, cmp, VDD, np.array([0.0, 1.5, 3.0]))) == [0, 1, 0]
    with pytest.raises(duty.MeasurementError):
        duty.decisions(time, np.array([0.0, 0.9, VDD, 0.0]), VDD, np.array([1.0]))


def test_decision_delays_known_edges():
    time = np.arange(0, 40e-9, 10e-12)
    cmp = np.zeros_like(time)
    cmp[(time > 10.5e-9) & (time < 20.3e-9)] = VDD
    least, largest = duty.decision_delays(time, cmp, VDD)
    assert least == pytest.approx(0.3e-9, abs=2e-11)
    assert largest == pytest.approx(0.5e-9, abs=2e-11)


# SWEEPS

def sweep(threshold, offset, lag, rising, span=6, step=1e-3):
    """Levels out and back with two plain and two swapped decisions a step, from a comparator model.

    The filter lags the level by lag in the direction of travel. Plain decisions trip at the threshold plus
    offset and swapped ones at the threshold less offset.
    """
    sign = 1 if rising else -1
    out = [threshold + sign * step * index for index in range(-span, span + 1)]
    levels = out + out[-2::-1]
    beyond, swapped = [], []
    for index, level in enumerate(levels):
        going_out = index <= span * 2
        seen = level - sign * lag if going_out else level + sign * lag
        plain = int(sign * (seen - threshold - offset) > 0)
        swap = int(sign * (seen - threshold + offset) > 0)
        beyond.append([plain, swap, plain, swap])
        swapped.append([False, True, False, True])
    return levels, beyond, swapped


@pytest.mark.parametrize("rising", [True, False])
def test_step_trips_cancels_lag_and_splits_the_halves(rising):
    threshold, offset, lag = 0.936 if rising else 0.864, 0.0021, 0.0015
    levels, beyond, swapped = sweep(threshold, offset, lag, rising)
    trips = duty.step_trips(levels, beyond, swapped, rising)
    sign = 1 if rising else -1
    assert trips["plain"] == pytest.approx(threshold + offset, abs=5e-4)
    assert trips["swapped"] == pytest.approx(threshold - offset, abs=5e-4)
    # a step needs three of its four decisions, so both halves must agree and the trip moves outward
    assert trips["all"] == pytest.approx(threshold + sign * abs(offset), abs=5e-4)
    assert (trips["plain"] - trips["swapped"]) / 2 == pytest.approx(offset, abs=5e-4)


def test_step_trips_offset_of_either_sign_moves_outward():
    up = duty.step_trips(*sweep(0.936, +0.002, 0.0, True), True)["all"]
    down = duty.step_trips(*sweep(0.936, -0.002, 0.0, True), True)["all"]
    assert up == pytest.approx(down, abs=1e-9)
    assert up > 0.936


def test_step_trips_fails_when_it_cannot_decide():
    levels, beyond, swapped = sweep(0.936, 0.0, 0.0, True)
    with pytest.raises(duty.MeasurementError):
        duty.step_trips(levels, [[0, 0, 0, 0]] * len(levels), swapped, True)
    with pytest.raises(duty.MeasurementError):
        duty.step_trips(levels, [[1, 1, 1, 1]] * len(levels), swapped, True)
    twice = [list(step) for step in beyond]
    twice[len(levels) - 2] = [1, 1, 1, 1]
    with pytest.raises(duty.MeasurementError):
        duty.step_trips(levels, twice, swapped, True)
    with pytest.raises(duty.MeasurementError):
        duty.step_trips(levels, beyond, [[True] * 4] * len(levels), True)
    with pytest.raises(duty.MeasurementError):
        duty.step_trips(sorted(levels), beyond, swapped, True)


# WORST OUTPUT

def test_farthest_both_orders():
    assert duty.farthest([1.5, 2.9], 2.0) == 2.9
    assert duty.farthest([2.9, 1.5], 2.0) == 2.9
    assert duty.farthest([2.4, 1.5], 2.0) == 1.5
    assert duty.farthest([1.5, 2.4], 2.0) == 1.5
    with pytest.raises(duty.MeasurementError):
        duty.farthest([], 2.0)
