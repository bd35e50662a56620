import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_sources  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 200
CHARGE = 5e-15


def known_isf(phase):
    """rad/C, with a mean so that a lost offset shows."""
    return 1.2e12 * np.cos(phase) + 0.3e12 * np.sin(2 * phase) + 0.1e12


def synthetic_runs(settling=1.5 * PERIOD, sign=1):
    """A quiet sine and the same sine shifted by h(x) q after each kick, with a decaying AM-PM tail."""
    kicks = noise_sources.kick_times(PERIOD)
    time = np.arange(0, kicks[-1] + noise_sources.SETTLE_CYCLES * PERIOD, STEP)
    phase_at_kick = np.mod(2 * np.pi * FREQUENCY * kicks, 2 * np.pi)
    shifts = sign * known_isf(phase_at_kick) * CHARGE
    extra = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        after = time > kick
        extra[after] += shift * (1 - 0.5 * np.exp(-(time[after] - kick) / settling))
    quiet = np.sin(2 * np.pi * FREQUENCY * time)
    kicked = np.sin(2 * np.pi * FREQUENCY * time + extra)
    return time, quiet, kicked, kicks, phase_at_kick


# ISF FROM A KNOWN PHASE SHIFT
def test_isf_matches_the_known_shift_at_each_phase():
    time, quiet, kicked, kicks, phase_at_kick = synthetic_runs()
    phases, isf, period = noise_sources.isf_from_runs(time, quiet, kicked, kicks, CHARGE)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    # circular distance, because a kick that lands on the cycle's start can read as 0 or 2 pi
    distance = np.abs(np.angle(np.exp(1j * (phases[:, None] - phase_at_kick[None, :]))))
    assert len(phases) == len(phase_at_kick)
    assert np.all(distance.min(axis=1) < 2e-3) and np.all(distance.min(axis=0) < 2e-3)
    assert np.allclose(isf, known_isf(phases), rtol=0, atol=0.01 * 1.2e12)


def test_a_lagging_kick_gives_a_negative_isf():
    time, quiet, kicked, kicks, _ = synthetic_runs(sign=-1)
    phases, isf, _ = noise_sources.isf_from_runs(time, quiet, kicked, kicks, CHARGE)
    assert np.allclose(isf, -known_isf(phases), rtol=0, atol=0.01 * 1.2e12)


def test_isf_fails_when_the_kicks_slip_a_cycle():
    time, quiet, kicked, kicks, _ = synthetic_runs()
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.isf_from_runs(time, quiet, kicked[: time.size // 2], kicks, CHARGE, time[: time.size // 2])


def test_isf_fails_without_a_charge():
    time, quiet, kicked, kicks, _ = synthetic_runs()
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.isf_from_runs(time, quiet, kicked, kicks, 0.0)


def test_crossings_of_a_sine():
    time = np.arange(0, 20 * PERIOD, STEP)
    rising = noise_sources.crossings(time, np.sin(2 * np.pi * FREQUENCY * time + 0.3))
    falling = noise_sources.crossings(time, np.sin(2 * np.pi * FREQUENCY * time + 0.3), rising=False)
    expected = (np.arange(1, 21) - 0.3 / (2 * np.pi)) * PERIOD
    assert np.allclose(rising, expected[: rising.size], atol=1e-15)
    assert np.allclose(rising - falling[: rising.size], PERIOD / 2, atol=1e-15)


# UP-CONVERSION, KNOWN MEANS
def test_white_rate_is_the_mean_of_h_squared_s():
    phases = 2 * np.pi * np.arange(32) / 32
    noise_phases = 2 * np.pi * np.arange(16) / 16
    white = 1e-22 * (1 + np.cos(noise_phases) ** 2)
    rate, flicker = noise_sources.up_conversion(phases, 1e12 * np.cos(phases), noise_phases, white, [],
                                                np.zeros(16))
    # mean of cos^2 (1 + cos^2) is 1/2 + 3/8
    assert rate == pytest.approx(1e24 * 1e-22 * 0.875, rel=0.02)
    assert flicker == 0


def test_signed_flicker_keeps_the_sign_of_its_transfer():
    phases = 2 * np.pi * (np.arange(64) + 0.5) / 64
    noise_phases = 2 * np.pi * (np.arange(64) + 0.5) / 64
    isf = 1e12 * np.cos(phases)
    transfer = np.sign(np.cos(noise_phases))
    _, signed = noise_sources.up_conversion(phases, isf, noise_phases, np.zeros(64), [(transfer, 1e-20)], np.zeros(64))
    assert signed == pytest.approx((1e12 * 2 / np.pi) ** 2 * 1e-20, rel=0.01)
    # the same transfer with one half reversed cancels
    _, cancelled = noise_sources.up_conversion(phases, isf, noise_phases, np.zeros(64),
                                               [(np.abs(transfer), 1e-20)], np.zeros(64))
    assert cancelled < 1e-3 * signed


def test_unsigned_rest_is_bounded_with_the_magnitude_of_h():
    phases = 2 * np.pi * (np.arange(64) + 0.5) / 64
    _, bound = noise_sources.up_conversion(phases, 1e12 * np.cos(phases), phases, np.zeros(64), [], np.full(64, 1e-20))
    assert bound == pytest.approx((1e12 * 2 / np.pi) ** 2 * 1e-20, rel=0.01)


def test_flicker_corner_of_a_one_over_f_table():
    frequency = np.logspace(3, 8, 51)
    corner = noise_sources.flicker_corner(frequency, np.full(51, 1e-24), 1e-24 * 2.5e5 / frequency)
    assert corner == pytest.approx(2.5e5, rel=1e-6)


# RAW FILES
def test_raw_file_is_read():
    plot = noise_sources.read_raw(ROOT / "tests" / "cases" / "noise_raw_small.txt")[0]
    frequency, total, flicker = noise_sources.noise_parts(plot)
    assert np.allclose(frequency, [1e3, 1e4])
    assert total[1] == pytest.approx(3.7e-11 ** 2)
    assert flicker[0] == pytest.approx(1.17e-10 ** 2)


@pytest.mark.parametrize("name", ["noise_raw_truncated.txt", "noise_raw_nan.txt", "absent.raw"])
def test_garbled_raw_file_fails(name):
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.read_raw(ROOT / "tests" / "cases" / name)


def test_plot_without_device_contributions_fails():
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.noise_parts({"frequency": np.array([1e3]), "onoise_spectrum": np.array([1e-10])})


def test_wrdata_with_wrong_columns_fails():
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.read_wrdata(ROOT / "tests" / "cases" / "wrdata_three_columns.txt")


# PERIOD WINDOW OF THE KICKS
def test_period_window_is_centred_on_the_kicks_span():
    rises, stop = noise_sources.period_window(kicks=32)
    kicks = noise_sources.kick_times(PERIOD, kicks=32)
    middle = (kicks[0] + kicks[-1]) / 2 * FREQUENCY
    assert rises == (136, 152)
    assert abs((rises[0] + rises[1]) / 2 - middle) < 1
    assert rises[1] / FREQUENCY < stop < 1.2 * (rises[1] + 8) / FREQUENCY


def test_period_window_follows_the_kick_count():
    rises, _ = noise_sources.period_window(kicks=24)
    assert rises == (104, 120)


def test_period_window_follows_the_first_kick():
    early, _ = noise_sources.period_window(first=6e-9)
    late, _ = noise_sources.period_window(first=16e-9)
    assert late[0] - early[0] == 32
    assert late[1] - late[0] == noise_sources.PERIOD_WINDOW


# EDGES OF THE DIVIDER CHAIN
def ramp(start, slope, low=0.0, high=1.8, stop=2e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.clip(low + slope * (time - start), min(low, high), max(low, high))


def test_edge_crossing_gives_time_and_slope_of_a_ramp():
    time, signal = ramp(0.5e-9, 20e9)
    moment, slope = noise_sources.edge_crossing(time, signal, 0.9, rising=True)
    assert moment == pytest.approx(0.5e-9 + 0.9 / 20e9, abs=1e-15)
    assert slope == pytest.approx(20e9, rel=1e-9)


def test_edge_crossing_takes_the_last_crossing_before_a_time_in_its_direction():
    time = np.arange(0, 4e-9, 1e-12)
    signal = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    falling, slope = noise_sources.edge_crossing(time, signal, 0.9, rising=False, before=2.9e-9)
    assert falling == pytest.approx(2.5e-9, abs=1e-14)
    assert slope == pytest.approx(-0.9 * 2 * np.pi * 1e9, rel=1e-3)
    rising, _ = noise_sources.edge_crossing(time, signal, 0.9, rising=True, before=2.9e-9)
    assert rising == pytest.approx(2e-9, abs=1e-14)


@pytest.mark.parametrize("case", ["none_before", "wrong_direction", "nan", "unequal"])
def test_edge_crossing_fails_without_a_clean_edge(case):
    time, signal = ramp(0.5e-9, 20e9)
    arguments = {"rising": True, "before": np.inf}
    if case == "none_before":
        arguments["before"] = 0.4e-9
    elif case == "wrong_direction":
        arguments["rising"] = False
    elif case == "nan":
        signal = np.where(time > 1e-9, np.nan, signal)
    elif case == "unequal":
        signal = signal[:-1]
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.edge_crossing(time, signal, 0.9, **arguments)


def test_edge_jitter_is_the_noise_voltage_over_the_slope():
    assert noise_sources.edge_jitter(1e-3, 10e9) == pytest.approx(100e-15, rel=1e-12)
    assert noise_sources.edge_jitter(1e-3, -20e9) == pytest.approx(50e-15, rel=1e-12)


@pytest.mark.parametrize("sigma_v, slope", [(0.0, 1e10), (-1e-3, 1e10), (1e-3, 0.0), (math.nan, 1e10), ("1e-3", 1e10)])
def test_edge_jitter_of_garbled_input_fails(sigma_v, slope):
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.edge_jitter(sigma_v, slope)


def test_path_jitter_adds_in_quadrature():
    assert noise_sources.path_jitter([300e-15, 400e-15]) == pytest.approx(500e-15, rel=1e-12)


@pytest.mark.parametrize("values", [[], [100e-15, math.nan], [100e-15, 0.0]])
def test_path_jitter_of_a_missing_edge_fails(values):
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.path_jitter(values)


def test_edges_are_traced_back_from_the_last_one_with_their_held_levels():
    # an inverter chain: a falls at 1.0 and 2.0 ns, b rises 50 ps after each, c falls 40 ps after b
    time = np.arange(0, 2.5e-9, 1e-12)
    a = np.full(time.size, 1.8)
    for edge in (1.0e-9, 2.0e-9):
        a = np.minimum(a, np.clip(1.8 - 18e9 * (time - edge), 0, 1.8))
        a = np.where(time > edge + 0.5e-9, 1.8, a)
    b = 1.8 - np.interp(time - 50e-12, time, a)
    c = 1.8 - np.interp(time - 40e-12, time, b)
    hold = 0.3 + 0.1 * time / 2.5e-9
    edges = [noise_sources.Edge("first", "b", True, servo="a", held=("hold",)),
             noise_sources.Edge("second", "c", False, servo="b")]
    traced = noise_sources.trace_edges(time, {"a": a, "b": b, "c": c, "hold": hold}, edges, 1.8)
    assert [item["edge"].name for item in traced] == ["first", "second"]
    assert traced[0]["time"] == pytest.approx(2.0e-9 + 0.05e-9 + 0.05e-9, abs=2e-12)
    assert traced[1]["time"] == pytest.approx(traced[0]["time"] + 40e-12, abs=2e-12)
    assert traced[0]["slope"] == pytest.approx(18e9, rel=1e-6)
    assert traced[1]["slope"] == pytest.approx(-18e9, rel=1e-6)
    assert traced[0]["held"]["hold"] == pytest.approx(0.3 + 0.1 * traced[0]["time"] / 2.5e-9, abs=1e-6)


# VCM NOISE TABLE
def test_vcm_table_is_the_square_of_the_spectrum():
    plot = noise_sources.read_raw(ROOT / "tests" / "cases" / "noise_raw_small.txt")[0]
    table = noise_sources.vcm_table(plot)
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert table["density"][1] == pytest.approx(3.7e-11 ** 2)


@pytest.mark.parametrize("case", ["no_spectrum", "zero", "unsorted"])
def test_garbled_vcm_table_fails(case):
    plot = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": np.array([2e-8, 1e-8])}
    if case == "no_spectrum":
        del plot["onoise_spectrum"]
    elif case == "zero":
        plot["onoise_spectrum"] = np.array([2e-8, 0.0])
    elif case == "unsorted":
        plot["frequency"] = plot["frequency"][::-1]
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.vcm_table(plot)


# KICK PLACEMENT FROM THE QUIET RUN
def test_window_frequency_counts_rises_from_one():
    time = np.arange(0, 40 * PERIOD, STEP)
    signal = np.sin(2 * np.pi * FREQUENCY * time - 0.3)
    assert noise_sources.window_frequency(time, signal, (2, 30)) == pytest.approx(FREQUENCY, rel=1e-6)
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.window_frequency(time, signal, (2, 60))


def test_kicks_on_the_right_period_walk_evenly_through_the_cycle():
    references = np.arange(400) * PERIOD
    kicks = noise_sources.kick_times(PERIOD)
    phases = noise_sources.kick_phases(references, kicks)
    assert noise_sources.widest_gap(phases) == pytest.approx(1 / noise_sources.KICKS, rel=1e-6)


def test_kicks_on_a_short_period_leave_a_gap():
    references = np.arange(400) * PERIOD
    short = noise_sources.kick_phases(references, noise_sources.kick_times(PERIOD * (1 - 1e-3)))
    long = noise_sources.kick_phases(references, noise_sources.kick_times(PERIOD * (1 + 5e-4)))
    # 19 steps of 1/20 - 8.05e-3 cycle leave 1 - 19 * 0.04195 of the cycle unsampled
    assert noise_sources.widest_gap(short) == pytest.approx(1 - 19 * (0.05 - 8.05e-3), rel=1e-3)
    assert noise_sources.widest_gap(long) < noise_sources.WIDEST_GAP < noise_sources.widest_gap(short)


def test_widest_gap_wraps_round_the_cycle():
    assert noise_sources.widest_gap(np.array([0.1, 0.2, 0.9]) * 2 * np.pi) == pytest.approx(0.7)
    assert noise_sources.widest_gap(np.array([0.5, 0.05, 0.95]) * 2 * np.pi) == pytest.approx(0.45)


# START OF THE OPERATING POINTS
def fake_ngspice(case):
    def run(corner, name, body):
        (corner.folder / f"{name}.raw").write_text((ROOT / "tests" / "cases" / case).read_text())
        return ""
    return run


def test_nodesets_cover_circuit_nodes_and_skip_body_nodes(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_sources.blocks, "ngspice", fake_ngspice("noise_raw_op_start.txt"))
    corner = type("Corner", (), {"folder": tmp_path})()
    lines = noise_sources.nodesets(corner, "start", "").splitlines()
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xdiv.a_27_47#)=0.725"]


@pytest.mark.parametrize("case", ["noise_raw_op_currents_only.txt", "noise_raw_truncated.txt"])
def test_nodesets_without_node_voltages_fail(tmp_path, monkeypatch, case):
    monkeypatch.setattr(noise_sources.blocks, "ngspice", fake_ngspice(case))
    corner = type("Corner", (), {"folder": tmp_path})()
    with pytest.raises(noise_sources.NoiseDataError):
        noise_sources.nodesets(corner, "start", "")


def test_trap_frequency_undoes_the_rules_slowing():
    step, fine = 1 / (FREQUENCY * 50), 1 / (FREQUENCY * 100)
    slowed = math.atan(math.pi * FREQUENCY * step) / (math.pi * step)
    assert slowed < FREQUENCY * (1 - 1e-3)
    assert noise_sources.trap_frequency(slowed, step, step) == pytest.approx(slowed, rel=1e-12)
    assert noise_sources.trap_frequency(slowed, step, 1e-18) == pytest.approx(FREQUENCY, rel=1e-9)
    moved = noise_sources.trap_frequency(slowed, step, fine)
    # the slowing goes as the square of the step, so three quarters of it is undone from 50 to 100 steps a cycle
    assert (moved - slowed) / (FREQUENCY - slowed) == pytest.approx(0.75, rel=2e-3)
