import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SETTLING

def test_settle_follows_the_slower_well_and_the_size_of_the_step():
    times = blocks.settle_times([(0.7, 0.2), (0.7, 0.5), (1.0, 0.5), (1.0, 0.5005), (0.4, 0.8005)], 9e-9)
    assert times[0] == 9e-9
    assert times[1] == pytest.approx(blocks.WELL_TIME["vi"] * math.log(0.3 / blocks.WELL_TOLERANCE))
    assert times[2] == pytest.approx(blocks.WELL_TIME["vp"] * math.log(0.3 / blocks.WELL_TOLERANCE))
    assert times[3] == blocks.LEAST_SETTLE
    assert times[4] == pytest.approx(blocks.WELL_TIME["vi"] * math.log(0.3 / blocks.WELL_TOLERANCE))


def test_settle_does_not_depend_on_the_direction_of_the_step():
    up = blocks.settle_times([(0.7, 0.2), (0.7, 0.6)], 1e-9)
    down = blocks.settle_times([(0.7, 0.6), (0.7, 0.2)], 1e-9)
    assert up == down


def test_control_steps_only_where_its_level_changes():
    assert blocks.sweep_points([0.5, 0.5, 0.7], [0.0, 4e-9, 9e-9]) == "0 0.5 9.000000e-09 0.5 9.020000e-09 0.7"


# WINDOWS

def two_tones(first=3.1e9, second=3.3e9, change=10e-9, end=20e-9, step=2e-12):
    time = np.arange(0.0, end, step)
    phase = np.where(time < change, first * time, first * change + second * (time - change))
    return time, np.sin(2 * math.pi * phase + 0.3)


def test_window_frequencies_of_two_tones():
    time, tank = two_tones()
    frequencies, _ = blocks.sweep_windows(time, tank, [], [(2e-9, 10e-9), (12e-9, 20e-9)], 6)
    assert frequencies[0] == pytest.approx(3.1e9, rel=1e-5)
    assert frequencies[1] == pytest.approx(3.3e9, rel=1e-5)


def test_window_charge_is_the_mean_over_whole_cycles():
    time, tank = two_tones()
    ramp = 2e-6 * time                                   # 2 uA into the port
    _, means = blocks.sweep_windows(time, tank, [ramp, -ramp], [(2e-9, 10e-9)], 6)
    crossings = time[1:][(tank[:-1] < 0) & (tank[1:] >= 0)]
    start = crossings[crossings >= 2e-9][0]
    middle = start + 3 / 3.1e9
    assert means[0][0] == pytest.approx(2e-6 * middle, rel=1e-3)
    assert means[0][1] == pytest.approx(-2e-6 * middle, rel=1e-3)


def test_a_window_short_of_cycles_fails():
    time, tank = two_tones()
    with pytest.raises(blocks.SimulationFailed):
        blocks.sweep_windows(time, tank, [], [(2e-9, 3.5e-9)], 6)


def test_a_tank_that_stops_fails():
    time, tank = two_tones()
    tank[time > 11e-9] = 0.2
    with pytest.raises(blocks.SimulationFailed):
        blocks.sweep_windows(time, tank, [], [(2e-9, 10e-9), (12e-9, 20e-9)], 6)


@pytest.mark.parametrize("name", ["tank_sweep_garbled.txt", "tank_sweep_three_columns.txt", "no_such_file.txt"])
def test_bad_sweep_file_fails(name):
    with pytest.raises(blocks.SimulationFailed):
        blocks.read_wrdata(CASES / name, 2)


# CURVES AND PORTS

def test_vi_sweep_rises_at_vcm_then_vp_with_the_extra_levels():
    corner = blocks.Corner("tt", "", "", 1.8, 27.0, 11.0, Path("."))
    vp, vi, levels = loop.curve_levels(corner, 0.7, 0.56, (0.81, 0.59))
    assert levels[:len(vi)] == [(0.7, level) for level in vi]
    assert levels[len(vi):] == [(level, 0.56) for level in sorted(vp + [0.81, 0.59])]
    assert vp[0] == loop.VP_RAIL_MARGIN and vp[-1] == pytest.approx(1.8 - loop.VP_RAIL_MARGIN)


def swept(c_vp=400e-15, c_vi=800e-15, vcm=0.7, vmid=0.56):
    charge = {}
    for level in (0.6, 0.65, 0.7, 0.75, 0.8):
        charge[(level, vmid)] = (3.2e9, (c_vp * level, 5e-15))
    for level in (0.51, 0.56, 0.61):
        charge[(vcm, level)] = (3.2e9, (2e-15, c_vi * level))
    return charge


def test_port_capacitance_is_charge_over_the_step():
    found = loop.port_capacitance(swept(), 0.7, 0.56)
    assert found["vp"] == pytest.approx(400e-15)
    assert found["vi"] == pytest.approx(800e-15)


def test_ports_are_not_swapped():
    found = loop.port_capacitance(swept(c_vp=300e-15, c_vi=900e-15), 0.7, 0.56)
    assert (found["vp"], found["vi"]) == (pytest.approx(300e-15), pytest.approx(900e-15))


def test_missing_port_level_fails():
    measured = swept()
    del measured[(0.7, 0.61)]
    with pytest.raises(blocks.SimulationFailed):
        loop.port_capacitance(measured, 0.7, 0.56)


# BAND SEARCH

def fake_sweeps(frequency, ends=None):
    calls = []

    def sweeps(corner, name, wanted, *arguments, **options):
        calls.append([band for band, _ in wanted])
        return [{"frequencies": [ends[band] if name == "bank_ends" and ends else frequency(band)],
                 "running": (1.0, 0.35)} for band, _ in wanted]
    return sweeps, calls


def square_law(hit, code=7, step=30e6):
    """Band frequencies with 1/f^2 linear in the code, `hit` at `code` and `step` below it at code + 1."""
    slope = (hit - step) ** -2 - hit ** -2
    return lambda band: (hit ** -2 + slope * (band - code)) ** -0.5


@pytest.mark.parametrize("hit, expected", [(3.2e9 + 14e6, 7), (3.2e9 + 16e6, 8)])
def test_band_nearest_the_target_from_two_codes(monkeypatch, hit, expected):
    frequency = square_law(hit)
    sweeps, calls = fake_sweeps(frequency)
    monkeypatch.setattr(blocks, "tank_sweeps", sweeps)
    found = blocks.lock_band(None, 0.7, 0.56)
    assert found["band"] == expected
    assert calls[1:] == [[7, 8]]
    assert found["f_vmid"] == pytest.approx(frequency(expected))


def test_band_search_walks_out_when_the_ends_read_high(monkeypatch):
    # ends read 150 MHz high put the target beyond code 11, but it lies 5 MHz over code 10
    frequency = square_law(3.2e9 + 5e6, code=10)
    sweeps, calls = fake_sweeps(frequency, ends={0: frequency(0) + 150e6, 15: frequency(15) + 150e6})
    monkeypatch.setattr(blocks, "tank_sweeps", sweeps)
    found = blocks.lock_band(None, 0.7, 0.56)
    assert found["band"] == 10
    assert len(calls) > 2 and all(len(call) == 1 for call in calls[2:])


def test_band_search_walks_out_when_the_ends_read_low(monkeypatch):
    frequency = square_law(3.2e9 - 5e6, code=3)
    sweeps, calls = fake_sweeps(frequency, ends={0: frequency(0) - 150e6, 15: frequency(15) - 150e6})
    monkeypatch.setattr(blocks, "tank_sweeps", sweeps)
    assert blocks.lock_band(None, 0.7, 0.56)["band"] == 3


def test_band_search_stops_at_the_last_band(monkeypatch):
    sweeps, calls = fake_sweeps(lambda band: 3.3e9 - 1e6 * band, ends={0: 3.3e9, 15: 3.285e9})
    monkeypatch.setattr(blocks, "tank_sweeps", sweeps)
    assert blocks.lock_band(None, 0.7, 0.56)["band"] == blocks.BANDS - 1


def test_a_prediction_close_to_a_code_measures_it_and_both_neighbours(monkeypatch):
    frequency = square_law(3.2e9 + 1e6)
    sweeps, calls = fake_sweeps(frequency)
    monkeypatch.setattr(blocks, "tank_sweeps", sweeps)
    assert blocks.lock_band(None, 0.7, 0.56)["band"] == 7
    assert calls[1:] == [[7, 6, 8]]
