import cmath
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402

# TYPICAL LOOP
IP = 200e-6
II = 20e-6
R = 20e3
CR = 0.25e-12 + 0.35e-12
CI = 4e-12 + 0.7e-12
KVP = 100e6
KVI = 200e6
VCM = 0.69
VMID = 0.84
RESET = 0.58e-9
T = 10e-9
N = 32
F = 3.2e9


def pump(current, up=None, down=None, switching_charge=0.0, leakage=0.0, rails=False):
    voltage = np.linspace(0.0, 1.8, 73)
    up_current = np.full_like(voltage, current if up is None else up)
    down_current = np.full_like(voltage, current if down is None else down)
    if rails:
        up_current *= np.clip((1.75 - voltage) / 0.25, 0, 1)
        down_current *= np.clip((voltage - 0.05) / 0.25, 0, 1)
    return loop_model.Pump(voltage, up_current, down_current, switching_charge, leakage)


def oscillator(kvp=KVP, kvi=KVI):
    voltage = np.linspace(0.0, 1.8, 37)
    return loop_model.MeasuredOscillator(voltage, F + kvp * (voltage - VCM), voltage, F + kvi * (voltage - VMID),
                                         VCM, VMID)


def parameters(ip=IP, ii=II, resistance=R, cr=CR, ci=CI, kvp=KVP, kvi=KVI, rails=False, integral=None):
    return loop_model.Parameters(pump(ip, rails=rails), integral or pump(ii, rails=rails), oscillator(kvp, kvi),
                                 resistance, cr, ci, VCM, VMID, RESET)


def swapped(source):
    return loop_model.Pump(source.voltage, -source.up, -source.down, 0.0, 0.0)


def diverged(errors, count=50):
    tail = np.asarray(errors)[-count:]
    return bool(np.any(np.isnan(tail)) or np.max(np.abs(tail)) > 1e-9)


class ConstantOscillator:
    def __init__(self, frequency):
        self.value = frequency

    def frequency(self, vp, vi):
        return np.full(np.shape(vp), self.value)


# HAND ANSWER
def hand_figures(ip=IP, ii=II, resistance=R, cr=CR, ci=CI, kvp=KVP, kvi=KVI):
    """Continuous-time loop L(s) = wc/s * (1/(1 + s tau) + wz/s).

    wc = Ip R Kvp / N, wz = (Ii/Ip) Kvi / (Kvp R Ci), tau = R Cr. The charge
    lands on Cr as an impulse, so the sampled loop has no zero-order-hold delay
    of T/2. Its one sampling term, from the slope of the R-Cr response at t = 0,
    lags L(s) by w T^2 / (12 tau).
    """
    wc = ip * resistance * kvp / N
    wz = (ii / ip) * kvi / (kvp * resistance * ci)
    tau = resistance * cr

    def gain(w):
        s = 1j * w
        return wc / s * (1 / (1 + s * tau) + wz / s)

    low, high = wc / 10, wc * 10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    w = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(gain(w)) - w * T ** 2 / (12 * tau))
    return w / (2 * math.pi), margin


# LINEAR FORM
def test_crossover_and_margin_match_the_hand_formula():
    healthy = parameters()
    figures = loop_model.loop_figures(healthy)
    bandwidth, margin = hand_figures()
    gains = loop_model.gains(healthy)
    assert (gains["Ip"], gains["Ii"]) == pytest.approx((IP, II), rel=1e-9)
    assert (gains["kvp"], gains["kvi"], gains["vi_lock"]) == pytest.approx((KVP, KVI, VMID), rel=1e-6)
    assert bandwidth == pytest.approx(2.05e6, rel=0.01)
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["stable"]
    assert figures["bandwidth_hz"] < figures["closed_loop_3db_hz"] < 2 * figures["bandwidth_hz"]
    assert not diverged(loop_model.simulate(healthy, VCM, VMID, 50e-12, 300))


@pytest.mark.parametrize("name", ["ip", "ii", "resistance", "cr", "ci", "kvp", "kvi"])
def test_a_doubled_gain_misses_the_hand_answer(name):
    nominal = {"ip": IP, "ii": II, "resistance": R, "cr": CR, "ci": CI, "kvp": KVP, "kvi": KVI}
    figures = loop_model.loop_figures(parameters(**{name: 2 * nominal[name]}))
    bandwidth, margin = hand_figures()
    missed_bandwidth = abs(figures["bandwidth_hz"] / bandwidth - 1) > 0.005
    missed_margin = abs(figures["phase_margin_deg"] - margin) > 0.3
    assert missed_bandwidth or missed_margin
    assert figures["bandwidth_hz"] == pytest.approx(hand_figures(**{name: 2 * nominal[name]})[0], rel=0.01)


def test_swapped_proportional_pump_gives_a_negative_margin_and_diverges():
    healthy = parameters()
    broken = dataclasses.replace(healthy, proportional=swapped(healthy.proportional))
    figures = loop_model.loop_figures(broken)
    assert figures["phase_margin_deg"] < 0
    assert not figures["stable"]
    assert diverged(loop_model.simulate(broken, VCM, VMID, 50e-12, 300))


def test_swapped_integral_pump_is_unstable_and_diverges():
    healthy = parameters()
    broken = dataclasses.replace(healthy, integral=swapped(healthy.integral))
    assert not loop_model.loop_figures(broken)["stable"]
    assert diverged(loop_model.simulate(broken, VCM, VMID, 50e-12, 1500))


# LARGE SIGNAL AGAINST LINEAR
@pytest.mark.parametrize("step", [50e-12, -50e-12])
def test_small_step_follows_the_linear_form(step):
    p = parameters()
    large = loop_model.simulate(p, VCM, VMID, step, 300)
    linear = loop_model.linear_simulate(p, step, 300)
    assert large[0] == pytest.approx(step, abs=1e-15)
    assert np.max(np.abs(large - linear)) < 0.02 * abs(step)
    assert np.min(large / step) < -0.02          # the margin gives some overshoot
    assert abs(large[-1]) < 0.01 * abs(step)


def test_frequency_offset_follows_the_linear_form():
    p = parameters()
    offset = 1e-3 * F
    large = loop_model.simulate(p, VCM, VMID, 0.0, 300, frequency_offset=offset)
    linear = loop_model.linear_simulate(p, 0.0, 300, frequency_offset=offset)
    assert np.max(np.abs(large - linear)) < 0.02 * np.max(np.abs(linear))
    assert np.max(np.abs(linear)) > 50e-12


def test_integration_steps_do_not_move_the_edges():
    p = parameters(rails=True)
    runs = []
    for active, idle in [(0.1e-9, 2e-9), (0.01e-9, 0.2e-9)]:
        loop = loop_model.Loop(p, VCM, VMID + 0.144, -3e-9, active_step=active, idle_step=idle)
        for _ in range(200):
            loop.cycle()
        runs.append(np.array(loop.reference_errors))
    assert np.max(np.abs(runs[0] - runs[1])) < 0.5e-12


# PFD
@pytest.mark.parametrize("ratio, sign", [(1.25, -1), (0.8, +1)])
def test_far_off_frequency_pairs_as_a_pfd_does(ratio, sign):
    p = dataclasses.replace(parameters(), oscillator=ConstantOscillator(ratio * F))
    loop = loop_model.Loop(p, VCM, VMID, 1e-9)
    edges = []
    for _ in range(100):
        edges += loop.cycle(hold=True)
    assert len(edges) == pytest.approx(100 * ratio, abs=1)
    assert np.allclose(np.diff(edges), T / ratio, rtol=0, atol=1e-15)
    later = np.array(loop.errors[5:])
    assert np.all(sign * later >= 0)
    assert len(loop.errors) == pytest.approx(100 * min(ratio, 1), abs=1)
    assert np.max(np.abs(later)) > T / 4


def test_paused_reference_and_disabled_pumps():
    p = dataclasses.replace(parameters(), oscillator=ConstantOscillator(F))
    loop = loop_model.Loop(p, VCM + 0.2, VMID, 1e-9)
    assert loop.cycle(reference=False) == pytest.approx([1e-9])
    assert loop.cycle(reference=False) == pytest.approx([11e-9])
    assert loop.errors == [] and loop.down and not loop.up
    for _ in range(50):
        loop.cycle(pumps=False)
    assert loop.errors == [] and not loop.down
    assert loop.vp == pytest.approx(VCM, abs=1e-3)


# LOCKED OFFSET
@pytest.mark.parametrize("charge", [0.3e-15, -0.3e-15])
def test_locked_offset_of_a_switching_charge(charge):
    p = dataclasses.replace(parameters(), integral=pump(II, switching_charge=charge))
    assert loop_model.locked_offset(p) == pytest.approx(-charge / II, rel=1e-6)


@pytest.mark.parametrize("leakage", [20e-9, -20e-9])
def test_locked_offset_of_leakage(leakage):
    p = dataclasses.replace(parameters(), integral=pump(II, leakage=leakage))
    # Q(0) = leakage (T - reset), cancelled at a slope of Ii + leakage (e < 0) or Ii - leakage (e > 0)
    expected = -leakage * (T - RESET) / (II + abs(leakage))
    assert loop_model.locked_offset(p) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("up, down", [(21e-6, 19e-6), (19e-6, 21e-6)])
def test_locked_offset_of_mismatch(up, down):
    p = dataclasses.replace(parameters(), integral=pump(II, up=up, down=down))
    at_zero = (up - down) * RESET
    expected = -at_zero / (down if at_zero > 0 else up)
    assert loop_model.locked_offset(p) == pytest.approx(expected, rel=1e-6)
    assert abs(expected) > 50e-12


def test_large_signal_loop_settles_at_the_locked_offset():
    p = dataclasses.replace(parameters(), integral=pump(II, switching_charge=0.4e-15, leakage=10e-9))
    offset = loop_model.locked_offset(p)
    errors = loop_model.simulate(p, VCM, VMID, 0.0, 1500)
    assert offset == pytest.approx(-(0.4e-15 + 10e-9 * (T - RESET)) / (II + 10e-9), rel=1e-6)
    assert np.mean(errors[-20:]) == pytest.approx(offset, abs=0.5e-12)


def test_no_integral_action_has_no_locked_offset():
    p = dataclasses.replace(parameters(), integral=pump(0.0, leakage=1e-9))
    with pytest.raises(ValueError):
        loop_model.locked_offset(p)


# LOCK TIME
def test_healthy_loop_locks_within_10_us():
    result = loop_model.lock_time(parameters(rails=True), phases=4, limit_cycles=1200)
    assert result["settled"] and result["offset_found"]
    assert 0.5e-6 < result["lock_time_s"] < 10e-6
    assert result["worst_sign"] in (+1, -1)
    assert result["vp_min"] < VCM < result["vp_max"]


@pytest.mark.parametrize("up, down, worse", [(30e-6, 10e-6, -1), (10e-6, 30e-6, +1)])
def test_lock_time_takes_the_worse_sign_in_either_order(up, down, worse):
    # the weaker integral current sets the slower sign
    p = dataclasses.replace(parameters(), integral=pump(II, up=up, down=down))
    single = {sign: loop_model.lock_time(p, phases=2, limit_cycles=800, signs=(sign,)) for sign in (+1, -1)}
    assert single[worse]["lock_time_s"] > single[-worse]["lock_time_s"] + 0.5e-6
    for signs in [(+1, -1), (-1, +1)]:
        both = loop_model.lock_time(p, phases=2, limit_cycles=800, signs=signs)
        assert both["lock_time_s"] == single[worse]["lock_time_s"] and both["worst_sign"] == worse
        assert both["vp_max"] == max(single[+1]["vp_max"], single[-1]["vp_max"])


def test_loop_without_integral_action_does_not_lock():
    result = loop_model.lock_time(parameters(ii=0.0), phases=2, limit_cycles=1200)
    assert not result["settled"]
    assert result["lock_time_s"] == pytest.approx(1200 * T)
    assert not result["offset_found"]
    # the proportional path alone must hold vp 0.009 F / Kvp from vcm, so Ip |e| = T 0.009 F / (Kvp R)
    assert abs(result["final_error_s"]) == pytest.approx(T * 0.009 * F / (KVP * R * IP), rel=0.05)


def test_residual_out_of_reach_moves_the_oscillator():
    # 10 MHz/V cannot reach 0.9% within the supply, so the run offsets the oscillator instead
    result = loop_model.lock_time(parameters(kvi=10e6), phases=1, limit_cycles=300, signs=(+1,))
    assert result["oscillator_offset"]
    assert not result["settled"]
    assert result["final_error_s"] < -200e-12
    assert not loop_model.lock_time(parameters(), phases=1, limit_cycles=300, signs=(+1,))["oscillator_offset"]


# GARBLED INPUTS
@pytest.mark.parametrize("voltage, up", [
    ([], []),
    ([0.0, 1.0, 0.5], [1e-4, 1e-4, 1e-4]),
    ([0.0, 1.0, 1.0], [1e-4, 1e-4, 1e-4]),
    ([0.0, math.nan, 1.0], [1e-4, 1e-4, 1e-4]),
    ([0.0, 0.5, 1.0], [1e-4, math.nan, 1e-4]),
    ([0.0, 0.5, 1.0], [1e-4, 1e-4]),
    ([0.0], [1e-4]),
])
def test_garbled_pump_table_is_refused(voltage, up):
    with pytest.raises(ValueError):
        loop_model.Pump(voltage, up, np.full(len(voltage), 1e-4), 0.0, 0.0)


@pytest.mark.parametrize("field, value", [
    ("resistance", 0.0), ("c_proportional", -0.6e-12), ("c_integral", -4.7e-12), ("c_integral", math.nan),
    ("reset_pulse", -1e-10), ("reset_pulse", 20e-9), ("vcm", math.inf), ("divide", 0), ("divide", 31.5),
    ("oscillator", None), ("proportional", None),
])
def test_garbled_parameters_are_refused(field, value):
    with pytest.raises(ValueError):
        dataclasses.replace(parameters(), **{field: value})


def test_garbled_oscillator_is_refused():
    voltage = np.linspace(0, 1.8, 5)
    with pytest.raises(ValueError):
        loop_model.MeasuredOscillator(voltage, F + np.zeros(5), voltage[::-1], F + np.zeros(5), VCM, VMID)
    with pytest.raises(ValueError):
        loop_model.MeasuredOscillator(voltage, F + np.zeros(5), voltage, np.array([F, F, math.nan, F, F]), VCM, VMID)
    with pytest.raises(ValueError):
        loop_model.MeasuredOscillator([], [], voltage, F + np.zeros(5), VCM, VMID)


def test_oscillator_that_misses_the_target_is_refused():
    p = dataclasses.replace(parameters(), oscillator=ConstantOscillator(2.9e9))
    with pytest.raises(ValueError):
        loop_model.gains(p)
