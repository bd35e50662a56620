import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 100e6
PERIOD = 1 / F_REF


def waveform(components, drift=0.0, tank=0.0, cycles=14, step=12.5e-12):
    """A node voltage with ripple at reference harmonics {n: (peak, phase)}, a slow drift (V/s)
    and a 6.4 GHz tone like the tank's common mode."""
    time = np.arange(0, cycles * PERIOD, step)
    value = 0.7 + drift * time + tank * np.cos(2 * np.pi * 6.4e9 * time + 0.3)
    for order, (peak, phase) in components.items():
        value += peak * np.cos(2 * np.pi * order * F_REF * time + phase)
    return time, value


def spur_of(kvp, vp_components, kvi=0.0, vi_components=None, **options):
    time, vp = waveform(vp_components, **options)
    _, vi = waveform(vi_components or {}, **options)
    ripple_vp = pump.harmonics(time, vp, 3 * PERIOD, PERIOD, 10, 8)
    ripple_vi = pump.harmonics(time, vi, 3 * PERIOD, PERIOD, 10, 8)
    return pump.worst(pump.sidebands_dbc(kvp, kvi, ripple_vp, ripple_vi, F_REF))


# KNOWN ANSWERS
def test_harmonic_phasor_of_a_known_ripple():
    time, value = waveform({1: (2e-3, 0.4), 3: (0.5e-3, -1.0)}, drift=2e4, tank=35e-3)
    found = pump.harmonics(time, value, 3 * PERIOD, PERIOD, 10, 5)
    assert abs(found[0]) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(found[0]) == pytest.approx(0.4, abs=2e-3)
    assert abs(found[2]) == pytest.approx(0.5e-3, rel=1e-3)
    assert abs(found[1]) < 1e-6 and abs(found[3]) < 1e-6


def test_spur_of_one_millivolt_at_the_reference():
    # 100 MHz/V times 1 mV is 100 kHz of deviation, so each sideband is 1e5 / 2e8
    level, order = spur_of(100e6, {1: (1e-3, 0.0)}, drift=5e4, tank=35e-3)
    assert order == 1
    assert level == pytest.approx(20 * math.log10(1e5 / 2e8), abs=0.02)


def test_twice_the_gain_is_six_decibels_more():
    single, _ = spur_of(100e6, {1: (1e-3, 0.0)})
    double, _ = spur_of(200e6, {1: (1e-3, 0.0)})
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.02)


def test_the_same_ripple_at_the_second_harmonic_is_six_decibels_less():
    first, order_first = spur_of(100e6, {1: (1e-3, 0.0)})
    second, order_second = spur_of(100e6, {2: (1e-3, 0.0)})
    assert (order_first, order_second) == (1, 2)
    assert first - second == pytest.approx(20 * math.log10(2), abs=0.02)


def test_vp_and_vi_add_as_phasors():
    added, _ = spur_of(100e6, {1: (1e-3, 0.0)}, kvi=200e6, vi_components={1: (0.5e-3, 0.0)})
    cancelled, _ = spur_of(100e6, {1: (1e-3, 0.0)}, kvi=-200e6, vi_components={1: (0.5e-3, 0.0)})
    assert added == pytest.approx(20 * math.log10(2e5 / 2e8), abs=0.02)
    assert cancelled < added - 40


def test_output_spur_is_six_decibels_below_the_tank():
    assert pump.at_outputs(-50.0) == pytest.approx(-56.02, abs=0.01)


# WORST PICKS
def test_worst_harmonic_in_both_orders():
    assert pump.worst([-70.0, -52.0, -65.0]) == (-52.0, 2)
    assert pump.worst([-65.0, -52.0, -70.0]) == (-52.0, 2)
    assert pump.worst([-52.0, -70.0]) == (-52.0, 1)
    assert pump.worst([-70.0, -52.0]) == (-52.0, 2)


def test_larger_ripple_at_a_higher_harmonic_wins():
    level, order = spur_of(100e6, {1: (1e-3, 0.0), 4: (8e-3, 1.0)})
    assert order == 4
    assert level == pytest.approx(20 * math.log10(100e6 * 8e-3 / (2 * 4 * F_REF)), abs=0.02)


def test_mismatch_takes_the_worst_point_in_both_orders():
    up = [200e-6, 200e-6, 190e-6]
    down = [200e-6, 202e-6, 200e-6]
    expected = 200 * 10 / 390
    assert pump.mismatch_pct(up, down) == pytest.approx(expected)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(expected)
    assert pump.mismatch_pct(down, up) == pytest.approx(expected)


# LOCKED OFFSET
def test_a_pump_that_loses_charge_locks_with_the_feedback_late():
    assert pump.locked_offset(-0.4e-15, 20e-6, 19e-6) == pytest.approx(20e-12)
    assert pump.locked_offset(+0.4e-15, 20e-6, 16e-6) == pytest.approx(-25e-12)


def test_charge_at_zero_takes_the_current_on_the_late_side():
    # feedback late by 0.5 ps: the up current ran 0.5 ps longer
    assert pump.charge_at_zero(1.0e-17, 0.5e-12, 20e-6, 10e-6) == pytest.approx(0.0, abs=1e-22)
    # feedback early by 0.5 ps: the down current ran 0.5 ps longer
    assert pump.charge_at_zero(-0.5e-17, -0.5e-12, 20e-6, 10e-6) == pytest.approx(0.0, abs=1e-22)
    assert pump.charge_at_zero(1.0e-17, 0.0, 20e-6, 10e-6) == pytest.approx(1.0e-17)


def test_integral_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.5e-9), 200e-6, 0.0)
    assert pump.integral(time, current, 1e-9, 9e-9) == pytest.approx(100e-15, rel=1e-3)
    with pytest.raises(pump.OutputError):
        pump.integral(time, current, 5e-9, 11e-9)


# BROKEN OUTPUT
def test_missing_point_in_a_log_fails():
    with pytest.raises(pump.OutputError, match="no result for points \\[2\\]"):
        pump.read_points((CASES / "pump_log_missing_point.txt").read_text(), "up", 4, 2)


def test_not_a_number_in_a_log_fails():
    with pytest.raises(pump.OutputError, match="not a number"):
        pump.read_points((CASES / "pump_log_garbled.txt").read_text(), "up", 3, 2)


def test_short_line_in_a_log_fails():
    with pytest.raises(pump.OutputError, match="cannot read"):
        pump.read_points("up 0 1e-4\n", "up", 1, 2)


def test_empty_log_fails():
    with pytest.raises(pump.OutputError):
        pump.read_points("", "idle", 1, 2)


def test_garbled_table_fails():
    with pytest.raises(pump.OutputError, match="cannot be read"):
        pump.read_table(CASES / "pump_wrdata_garbled.txt", 5)


def test_table_with_too_few_columns_fails():
    with pytest.raises(pump.OutputError, match="expected 6 columns"):
        pump.read_table(CASES / "pump_wrdata_four_columns.txt", 5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pump.OutputError):
        pump.read_table(tmp_path / "absent.txt", 5)


def test_ripple_window_outside_the_run_fails():
    time, value = waveform({1: (1e-3, 0.0)}, cycles=5)
    with pytest.raises(pump.OutputError):
        pump.harmonics(time, value, 3 * PERIOD, PERIOD, 10, 5)


def test_edge_missing_from_a_run_fails():
    with pytest.raises(pump.OutputError, match="no reference edge"):
        pump.first_after(np.array([1e-9, 2e-9]), 5e-9, "reference")


# CHARGE RUNS
def charge_table(path, offsets, cycles, vdd=1.8, step=5e-12):
    """A charge run's wrdata table: reference and feedback edges `offsets[k]` apart in cycle k, a DN pulse
    of 300 ps from the later edge, and constant pump currents."""
    time = np.arange(0, pump.FIRST_EDGE + cycles * PERIOD, step)

    def pulse(start, width, ramp=20e-12):
        rise = np.clip((time - start) / ramp + 0.5, 0, 1)
        fall = np.clip((time - start - width) / ramp + 0.5, 0, 1)
        return vdd * (rise - fall)

    ref, fb, dn = (np.zeros_like(time) for _ in range(3))
    for cycle in range(cycles):
        edge = pump.FIRST_EDGE + cycle * PERIOD
        ref += pulse(edge, PERIOD / 2)
        fb += pulse(edge + offsets[cycle], PERIOD / 2)
        dn += pulse(edge + max(offsets[cycle], 0.0), 300e-12)
    current_p, current_i = np.full_like(time, 2e-6), np.full_like(time, -1e-6)
    lines = ["time v(ref) v(fb) v(dn) i(vforce_vp) i(vforce_vi)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, ref, fb, dn, current_p, current_i)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_charge_run_reads_its_last_cycle(tmp_path):
    # a 12 ps offset in the first cycle and 40 ps in the last: the full run reads 40, its first cycle 12
    table = charge_table(tmp_path / "run.txt", [12e-12, 0, 0, 0, 40e-12], cycles=5)
    full = pump.read_run(table, 1.8, cycles=5)
    assert full["offset"] == pytest.approx(40e-12, abs=1e-13)
    assert full["reset_pulse"] == pytest.approx(300e-12, abs=1e-12)
    assert full["proportional"] == pytest.approx(2e-6 * PERIOD, rel=1e-3)
    assert full["integral"] == pytest.approx(-1e-6 * PERIOD, rel=1e-3)
    assert pump.read_run(table, 1.8, cycles=1)["offset"] == pytest.approx(12e-12, abs=1e-13)


def edges_table(path, offset, stop, vdd=1.8, step=5e-12):
    """A skew run's wrdata table: reference and feedback rising `offset` apart, cut at `stop`."""
    time = np.arange(0, stop, step)
    ref = vdd * np.clip((time - pump.FIRST_EDGE) / 40e-12 + 0.5, 0, 1)
    fb = vdd * np.clip((time - pump.FIRST_EDGE - offset) / 40e-12 + 0.5, 0, 1)
    lines = ["time v(ref) v(fb)"] + [f"{t:.9e} {r:.9e} {f:.9e}" for t, r, f in zip(time, ref, fb)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("offset", [13e-12, -27e-12])
def test_skew_run_reads_the_first_edges_with_their_sign(tmp_path, offset):
    table = edges_table(tmp_path / "skew.txt", offset, pump.FIRST_EDGE + max(offset, 0) + pump.SKEW_TAIL)
    assert pump.read_offset(table, 1.8) == pytest.approx(offset, abs=1e-13)


def test_skew_run_without_the_feedback_edge_fails(tmp_path):
    table = edges_table(tmp_path / "skew.txt", 50e-12, pump.FIRST_EDGE + 20e-12)
    with pytest.raises(pump.OutputError, match="no feedback edge"):
        pump.read_offset(table, 1.8)


def test_skew_run_with_a_charge_table_fails(tmp_path):
    table = charge_table(tmp_path / "run.txt", [12e-12], cycles=1)
    with pytest.raises(pump.OutputError, match="columns"):
        pump.read_offset(table, 1.8)


def test_charge_run_shorter_than_its_cycles_fails(tmp_path):
    table = charge_table(tmp_path / "run.txt", [12e-12], cycles=1)
    with pytest.raises(pump.OutputError):
        pump.read_run(table, 1.8, cycles=5)


# SWITCHING CHARGE AND WELL RIPPLE
def test_switching_charge_with_the_feedback_late_and_early():
    # UP on for 0.6 ns + e, DN for 0.6 ns, 1 nA of leakage for the rest of 10 ns, 0.3 fC left over
    late = 20e-6 * 0.62e-9 - 19e-6 * 0.6e-9 + 1e-9 * (10e-9 - 0.62e-9) + 0.3e-15
    assert pump.switching_charge(late, 20e-12, 0.6e-9, 20e-6, 19e-6, 1e-9) == pytest.approx(0.3e-15, abs=1e-20)
    early = 20e-6 * 0.6e-9 - 19e-6 * 0.62e-9 + 1e-9 * (10e-9 - 0.62e-9) + 0.3e-15
    assert pump.switching_charge(early, -20e-12, 0.6e-9, 20e-6, 19e-6, 1e-9) == pytest.approx(0.3e-15, abs=1e-20)
    # the same net charge read with the wrong sign of e is off by both currents times 20 ps
    wrong = pump.switching_charge(late, -20e-12, 0.6e-9, 20e-6, 19e-6, 1e-9)
    assert wrong - 0.3e-15 == pytest.approx(39e-6 * 20e-12, rel=1e-6)


def test_well_ripple_of_a_known_tone():
    time, value = waveform({1: (2e-3, 0.0)}, tank=3e-3, step=2.5e-12)
    windows = [3 * PERIOD + cycle * PERIOD for cycle in range(5)]
    assert pump.fast_ripple(time, value, windows) == pytest.approx(3e-3, rel=0.05)
    quiet = pump.fast_ripple(*waveform({1: (2e-3, 0.0)}, step=2.5e-12), windows)
    assert quiet < 0.05e-3


def test_leg_error_takes_the_larger_departure_with_its_sign():
    pump_current = np.array([200e-6, 200e-6])
    assert pump.leg_error_pct([5e-6, 5e-6], pump_current) == pytest.approx(0.0, abs=1e-9)
    assert pump.leg_error_pct([4.95e-6, 5.02e-6], pump_current) == pytest.approx(-1.0)
    assert pump.leg_error_pct([5.02e-6, 4.95e-6], pump_current) == pytest.approx(-1.0)
    assert pump.leg_error_pct([10e-6, 10e-6], pump_current) == pytest.approx(100.0)


@pytest.mark.parametrize("leg, pump_current", [([], []), ([5e-6], [200e-6, 200e-6]), ([5e-6], [0.0]),
                                               ([float("nan")], [200e-6])])
def test_leg_error_refuses_bad_input(leg, pump_current):
    with pytest.raises(ValueError):
        pump.leg_error_pct(leg, pump_current)


def test_trim_code_from_the_environment(monkeypatch):
    monkeypatch.delenv(pump.TRIM_CODE, raising=False)
    assert pump.trim_code_from_environment() == 30
    monkeypatch.setenv(pump.TRIM_CODE, "63")
    assert pump.trim_code_from_environment() == 63
    for text in ("64", "-1", "3.5", "thirty"):
        monkeypatch.setenv(pump.TRIM_CODE, text)
        with pytest.raises(ValueError):
            pump.trim_code_from_environment()


# SKEW AND IDLE CURRENTS OF THE CHARGE RUNS
def test_charge_runs_take_the_skew_and_measure_the_idle_currents_once(monkeypatch, tmp_path):
    corner = pump.blocks.Corner("tt", "h", "n", 1.8, 27.0, 11.0, tmp_path)
    asked = []

    def skew_run(corner, name, vcm, vmid, vi, offsets, ripple, code):
        return [offset + 12e-12 for offset in offsets]

    def charge_run(corner, name, vcm, vmid, vi, offsets, ripple, code, cycles, idle=True):
        asked.append((list(offsets), idle))
        runs = [{"offset": offset + 12e-12, "reset_pulse": 500e-12, "proportional": 1e-15, "integral": 2e-16}
                for offset in offsets]
        return runs, ((3e-12, -4e-12) if idle else None)

    def tables(corner, vcm, vmid, voltages, name, code):
        return {"voltage": np.array([0.6, 0.7]), "proportional": {"up": np.full(2, 2e-4), "down": np.full(2, 2e-4)},
                "integral": {"up": np.full(2, 2e-5), "down": np.full(2, 2e-5)}}

    monkeypatch.setattr(pump, "skew_run", skew_run)
    monkeypatch.setattr(pump, "charge_run", charge_run)
    monkeypatch.setattr(pump, "pump_tables", tables)
    monkeypatch.setattr(pump, "IDLE_CURRENTS", {})
    monkeypatch.setattr(pump, "LEVEL_TABLES", {})
    first = pump.pfd_charges(corner, 0.7, 0.6, 0.6, [-50e-12, 50e-12])
    second = pump.pfd_charges(corner, 0.7, 0.6, 0.6, [0.0], skew=first["skew"], ripple=(1e-3, 1e-4))
    assert first["skew"] == pytest.approx(12e-12)
    assert asked[0][0] == pytest.approx([-62e-12, 38e-12])
    assert first["phase_offsets"] == pytest.approx([-50e-12, 50e-12])
    assert [idle for _, idle in asked] == [True, False]
    assert second["proportional"]["leakage"] == 3e-12
    assert second["integral"]["leakage"] == -4e-12
