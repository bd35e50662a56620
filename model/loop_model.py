import dataclasses
import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np


# INPUT CHECKS

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty one-dimensional table")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: a value is not a finite number")
    return array


def _grid(name, values):
    array = _vector(name, values)
    if array.size < 2 or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: the grid must have at least two points and strictly increase")
    return array


def _number(name, value, positive=False, allow_zero=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not a finite number")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise ValueError(f"{name}: must be {'at least zero' if allow_zero else 'positive'}, got {value}")
    return value


def _interpolate(grid, values, x):
    """Linear interpolation with linear extrapolation from the end slopes."""
    x = np.asarray(x, dtype=float)
    result = np.interp(x, grid, values)
    low = (values[1] - values[0]) / (grid[1] - grid[0])
    high = (values[-1] - values[-2]) / (grid[-1] - grid[-2])
    return result + low * np.minimum(x - grid[0], 0.0) + high * np.maximum(x - grid[-1], 0.0)


# MEASURED BLOCKS

@dataclass
class Pump:
    voltage: np.ndarray        # output voltage grid, V, increasing
    up: np.ndarray             # sourced into the node with UP on, A
    down: np.ndarray           # sunk from the node with DN on, A
    switching_charge: float    # net charge into the node per PFD cycle, C
    leakage: float             # into the node while idle, A

    def __post_init__(self):
        self.voltage = _grid("pump voltage", self.voltage)
        self.up = _vector("pump up current", self.up)
        self.down = _vector("pump down current", self.down)
        if not (self.up.size == self.down.size == self.voltage.size):
            raise ValueError("pump: the voltage, up and down tables differ in length")
        self.switching_charge = _number("pump switching charge", self.switching_charge)
        self.leakage = _number("pump leakage", self.leakage)
        self._grid = self.voltage.tolist()
        self._up = self.up.tolist()
        self._down = self.down.tolist()

    # The currents hold their end values outside the measured grid, because the
    # tables already run into the rails where the pump collapses.
    def up_current(self, v):
        return np.interp(v, self.voltage, self.up)

    def down_current(self, v):
        return np.interp(v, self.voltage, self.down)

    def _lookup(self, table, v):
        grid = self._grid
        index = bisect_right(grid, v)
        if index == 0:
            return table[0]
        if index == len(grid):
            return table[-1]
        low = grid[index - 1]
        share = (v - low) / (grid[index] - low)
        return table[index - 1] + share * (table[index] - table[index - 1])

    def current(self, v, up, down):
        """Net current into the node for a given PFD state, scalar and fast."""
        if up and down:
            return self._lookup(self._up, v) - self._lookup(self._down, v)
        if up:
            return self._lookup(self._up, v)
        if down:
            return -self._lookup(self._down, v)
        return self.leakage


@dataclass
class MeasuredOscillator:
    vp: np.ndarray             # vp grid, V
    f_vp: np.ndarray           # f against vp at vi = vi_preset, Hz
    vi: np.ndarray             # vi grid, V
    f_vi: np.ndarray           # f against vi at vp = vcm, Hz
    vcm: float
    vi_preset: float

    def __post_init__(self):
        self.vp = _grid("oscillator vp", self.vp)
        self.f_vp = _vector("oscillator f_vp", self.f_vp)
        self.vi = _grid("oscillator vi", self.vi)
        self.f_vi = _vector("oscillator f_vi", self.f_vi)
        if self.vp.size != self.f_vp.size or self.vi.size != self.f_vi.size:
            raise ValueError("oscillator: a voltage grid and its frequency table differ in length")
        if np.any(self.f_vp <= 0) or np.any(self.f_vi <= 0):
            raise ValueError("oscillator: a measured frequency is not positive")
        self.vcm = _number("oscillator vcm", self.vcm)
        self.vi_preset = _number("oscillator vi_preset", self.vi_preset)
        self._f_vcm = float(_interpolate(self.vp, self.f_vp, self.vcm))

    def frequency(self, vp, vi):
        return _interpolate(self.vi, self.f_vi, vi) + _interpolate(self.vp, self.f_vp, vp) - self._f_vcm


class OffsetOscillator:
    """An oscillator moved by a fixed frequency offset, Hz."""

    def __init__(self, oscillator, offset):
        self.oscillator = oscillator
        self.offset = float(offset)

    def frequency(self, vp, vi):
        return self.oscillator.frequency(vp, vi) + self.offset


@dataclass
class Parameters:
    proportional: Pump
    integral: Pump
    oscillator: object         # anything with frequency(vp, vi)
    resistance: float          # R, ohm
    c_proportional: float      # Cr plus the vp port and wires, F
    c_integral: float          # Ci plus the vi port and wires, F
    vcm: float                 # V
    vmid: float                # V
    reset_pulse: float         # s
    period: float = 10e-9
    divide: int = 32
    f_target: float = 3.2e9

    def __post_init__(self):
        for name in ("proportional", "integral"):
            if not isinstance(getattr(self, name), Pump):
                raise ValueError(f"{name}: expected a Pump")
        if not callable(getattr(self.oscillator, "frequency", None)):
            raise ValueError("oscillator: expected an object with frequency(vp, vi)")
        self.resistance = _number("resistance", self.resistance, positive=True, allow_zero=False)
        self.c_proportional = _number("c_proportional", self.c_proportional, positive=True, allow_zero=False)
        self.c_integral = _number("c_integral", self.c_integral, positive=True, allow_zero=False)
        self.vcm = _number("vcm", self.vcm)
        self.vmid = _number("vmid", self.vmid)
        self.period = _number("period", self.period, positive=True, allow_zero=False)
        self.reset_pulse = _number("reset_pulse", self.reset_pulse, positive=True)
        if self.reset_pulse >= self.period:
            raise ValueError("reset_pulse: must be shorter than the reference period")
        self.f_target = _number("f_target", self.f_target, positive=True, allow_zero=False)
        if int(self.divide) != self.divide or self.divide < 1:
            raise ValueError(f"divide: expected a positive integer, got {self.divide!r}")
        self.divide = int(self.divide)

    @property
    def tau(self):
        return self.resistance * self.c_proportional


# LARGE-SIGNAL LOOP

class Loop:
    """Sampled loop, one call of cycle() a reference period.

    The loop starts at a reference edge at `time`, with the next feedback edge
    `phase_error` seconds later (positive: feedback late). With a negative
    phase_error that feedback edge lies before `time`, so vp and vi are taken at
    that edge and the down pumps run from it up to `time` in the constructor.

    Pump currents are held over sub-steps of at most `active_step` while a pump
    is on (taken at the sub-step midpoint) and `idle_step` while both are off.
    Within a sub-step vp follows its exact exponential, and the tank phase is
    integrated by Simpson's rule on the sub-step ends and midpoint.
    """

    def __init__(self, parameters, vp, vi, phase_error=0.0, time=0.0, active_step=0.1e-9, idle_step=2e-9):
        self.parameters = parameters
        self.vp = _number("vp", vp)
        self.vi = _number("vi", vi)
        phase_error = _number("phase_error", phase_error)
        self.start = _number("time", time)
        self.active_step = _number("active_step", active_step, positive=True, allow_zero=False)
        self.idle_step = _number("idle_step", idle_step, positive=True, allow_zero=False)
        self.count = 0                 # reference periods run
        self.phase = 0.0               # tank cycles since the last feedback edge
        self.forced = None             # time of a feedback edge set by the start
        self.up = self.down = False
        self.up_time = self.down_time = None
        self.reset_time = None
        self.enabled = True
        self.errors = []               # per PFD cycle
        self.reference_errors = []     # per reference edge, NaN until paired
        self._pending = []             # reference edges waiting for a feedback edge
        self.vp_min = self.vp_max = self.vp

        if phase_error >= 0:
            self.forced = self.start + phase_error
        else:
            edge = self.start + phase_error
            self._feedback_edge(edge)
            self._run_until(edge, self.start, hold=False, edges=[])

    @property
    def time(self):
        return self.start + self.count * self.parameters.period

    # PFD

    def _reference_edge(self, t):
        index = len(self.reference_errors)
        self.reference_errors.append(math.nan)
        if self.up and self.down:
            self.reference_errors[index] = self.down_time - t
        elif self.up:
            self._pending.append((index, t))
        elif self.down:
            self.up, self.up_time = True, t
            self.reference_errors[index] = self.down_time - t
            self._both_set(t)
        else:
            self.up, self.up_time = True, t
            self._pending = [(index, t)]

    def _feedback_edge(self, t):
        if not self.enabled or self.down:
            return
        self.down, self.down_time = True, t
        if self.up:
            for index, reference in self._pending:
                self.reference_errors[index] = t - reference
            self._pending = []
            self._both_set(t)

    def _both_set(self, t):
        self.errors.append(self.down_time - self.up_time)
        self.reset_time = t + self.parameters.reset_pulse

    def _reset(self, hold):
        p = self.parameters
        self.up = self.down = False
        self.reset_time = None
        self.vp += p.proportional.switching_charge / p.c_proportional
        if not hold:
            self.vi += p.integral.switching_charge / p.c_integral

    def _disable(self):
        self.enabled = False
        self.up = self.down = False
        self.reset_time = None
        self._pending = []

    # STEPPING

    def cycle(self, hold=False, pumps=True, reference=True):
        """Advance one reference period and return the feedback edges in it, s."""
        p = self.parameters
        start = self.time
        stop = start + p.period
        edges = []

        if pumps:
            self.enabled = True
        else:
            self._disable()
        if hold:
            self.vi = p.vmid
        if self.reset_time is not None and self.reset_time <= start:
            self._reset(hold)
        if reference and pumps:
            self._reference_edge(start)

        self._run_until(start, stop, hold, edges)
        self.count += 1
        return edges

    def _run_until(self, t, stop, hold, edges):
        while t < stop:
            event = stop
            if self.reset_time is not None and self.reset_time < event:
                event = self.reset_time
            if self.forced is not None and self.forced < event:
                event = self.forced
            edge = self._advance(t, event, hold)
            if edge is not None:
                t = edge
                self.phase = 0.0
                edges.append(edge)
                self._feedback_edge(edge)
                continue
            t = event
            if self.forced is not None and t >= self.forced:
                self.forced = None
                self.phase = 0.0
                edges.append(t)
                self._feedback_edge(t)
            if self.reset_time is not None and t >= self.reset_time:
                self._reset(hold)

    def _advance(self, start, stop, hold):
        """Integrate from start to stop with the PFD held. Returns a feedback edge time before stop, or None."""
        duration = stop - start
        if duration <= 0:
            return None
        p = self.parameters
        up, down = self.up, self.down
        active = up or down
        count = max(1, math.ceil(duration / (self.active_step if active else self.idle_step) - 1e-9))
        step = duration / count
        tau = p.tau
        half = math.exp(-0.5 * step / tau)
        full = half * half
        vcm, resistance = p.vcm, p.resistance
        proportional, integral = p.proportional, p.integral

        vp, vi = self.vp, self.vi
        if hold:
            vi = p.vmid
        vp_nodes = [vp]
        vi_nodes = [vi]
        targets = []
        slopes = []
        for _ in range(count):
            current = proportional.current(vp, up, down)
            if active:
                target = vcm + current * resistance
                current = proportional.current(target + (vp - target) * half, up, down)
            target = vcm + current * resistance
            slope = 0.0 if hold else integral.current(vi, up, down) / p.c_integral
            vp_nodes.append(target + (vp - target) * half)
            vp = target + (vp - target) * full
            vp_nodes.append(vp)
            vi_nodes.append(vi + 0.5 * slope * step)
            vi += slope * step
            vi_nodes.append(vi)
            targets.append(target)
            slopes.append(slope)
        self.vp_min = min(self.vp_min, min(vp_nodes))
        self.vp_max = max(self.vp_max, max(vp_nodes))

        if self.forced is None:
            frequency = np.asarray(p.oscillator.frequency(np.array(vp_nodes), np.array(vi_nodes)), dtype=float)
            if frequency.shape != (2 * count + 1,) or not np.all(np.isfinite(frequency)):
                raise ValueError("oscillator: frequency() returned a wrong shape or a value that is not finite")
            first, middle, last = frequency[0:-1:2], frequency[1::2], frequency[2::2]
            cumulative = np.cumsum(step / 6.0 * (first + 4.0 * middle + last))
            need = p.divide - self.phase
            index = int(np.searchsorted(cumulative, need))
            if index < count:
                local = need - (cumulative[index - 1] if index else 0.0)
                share = _crossing(first[index], middle[index], last[index], step, local)
                vp_start = vp_nodes[2 * index]
                target = targets[index]
                self.vp = target + (vp_start - target) * math.exp(-share * step / tau)
                self.vi = vi_nodes[2 * index] + slopes[index] * share * step
                return start + (index + share) * step
            self.phase += float(cumulative[-1])

        self.vp, self.vi = vp, vi
        return None


def _crossing(first, middle, last, step, need):
    """Share of a sub-step at which the phase, with f quadratic through three nodes, reaches need."""
    b = -3.0 * first + 4.0 * middle - last
    c = 2.0 * first - 4.0 * middle + 2.0 * last
    share = min(max(need / (step * first), 0.0), 1.0) if first > 0 else 0.5
    low, high = 0.0, 1.0
    for _ in range(20):
        value = step * share * (first + share * (b / 2.0 + share * c / 3.0)) - need
        slope = step * (first + share * (b + share * c))
        if value > 0:
            high = share
        else:
            low = share
        if abs(value) < 1e-12:
            break
        guess = share - value / slope if slope > 0 else math.nan
        share = guess if low < guess < high else 0.5 * (low + high)
    return share


def simulate(parameters, vp, vi, phase_error, cycles, frequency_offset=0.0):
    """e(k) = t(fb) - t(ref) for each reference edge of a run with the pumps on, s.

    An entry is NaN where a reference edge found no feedback edge to pair with
    before the run ended.
    """
    if frequency_offset:
        parameters = dataclasses.replace(parameters, oscillator=OffsetOscillator(parameters.oscillator, frequency_offset))
    loop = Loop(parameters, vp, vi, phase_error)
    for _ in range(int(cycles)):
        loop.cycle()
    for _ in range(2):
        if not math.isnan(loop.reference_errors[-1]):
            break
        loop.cycle()
    return np.array(loop.reference_errors[:int(cycles)])


# GAINS AT LOCK

def _frequency(parameters, vp, vi):
    return float(np.asarray(parameters.oscillator.frequency(np.array([vp], dtype=float), vi), dtype=float).reshape(-1)[0])


def solve_vi(parameters, target, low=-0.2, high=2.0, points=441):
    """vi at which f(vcm, vi) equals target, the root nearest vmid. Raises ValueError if the curve misses it."""
    grid = np.linspace(low, high, points)
    frequency = np.asarray(parameters.oscillator.frequency(np.full(points, parameters.vcm), grid), dtype=float)
    if frequency.shape != grid.shape or not np.all(np.isfinite(frequency)):
        raise ValueError("oscillator: frequency() returned a wrong shape or a value that is not finite")
    difference = frequency - target
    exact = [(grid[i], None) for i in np.nonzero(difference == 0)[0]]
    changes = [(0.5 * (grid[i] + grid[i + 1]), i) for i in np.nonzero(difference[:-1] * difference[1:] < 0)[0]]
    if not exact + changes:
        raise ValueError(f"the oscillator does not reach {target / 1e9:.4f} GHz at vp = vcm for vi in {low} to {high} V")
    middle, index = min(exact + changes, key=lambda candidate: abs(candidate[0] - parameters.vmid))
    if index is None:
        return float(middle)
    a, b = grid[index], grid[index + 1]
    fa = difference[index]
    for _ in range(60):
        c = 0.5 * (a + b)
        fc = _frequency(parameters, parameters.vcm, c) - target
        if fc == 0:
            return float(c)
        if (fc < 0) == (fa < 0):
            a, fa = c, fc
        else:
            b = c
    return float(0.5 * (a + b))


def gains(parameters, vi=None, delta=5e-3):
    """Small-signal gains at lock, from slopes over +/- delta volts."""
    p = parameters
    vi_lock = solve_vi(p, p.f_target) if vi is None else _number("vi", vi)
    ip = 0.5 * float(p.proportional.up_current(p.vcm) + p.proportional.down_current(p.vcm))
    ii = 0.5 * float(p.integral.up_current(vi_lock) + p.integral.down_current(vi_lock))
    kvp = (_frequency(p, p.vcm + delta, vi_lock) - _frequency(p, p.vcm - delta, vi_lock)) / (2 * delta)
    kvi = (_frequency(p, p.vcm, vi_lock + delta) - _frequency(p, p.vcm, vi_lock - delta)) / (2 * delta)
    return {"Ip": ip, "Ii": ii, "kvp": kvp, "kvi": kvi, "vi_lock": vi_lock, "lock_vi": vi_lock,
            "f_lock": _frequency(p, p.vcm, vi_lock)}


# LINEAR Z-DOMAIN FORM

def _coefficients(parameters, vi=None):
    p = parameters
    g = gains(p, vi)
    proportional = g["kvp"] * g["Ip"] * p.resistance / p.f_target
    integral = g["kvi"] * g["Ii"] * p.period / (p.c_integral * p.f_target)
    ratio = math.exp(-p.period / p.tau)
    return proportional, integral, ratio


def _open_loop(coefficients, period, frequency):
    a, b, r = coefficients
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    return a * z * (1 - r) / ((z - 1) * (z - r)) + b * z / (z - 1) ** 2


def open_loop(parameters, frequency, vi=None):
    """L(z) at z = exp(j 2 pi f T).

    A phase error e at a reference edge advances the feedback edge n periods
    later by e g(n), with g(n) = a (1 - r^n) + b n, where a = Kvp Ip R / f,
    r = exp(-T / (R Cr)) and b = Kvi Ii T / (Ci f). Summed over n >= 1 this is
    L(z) = a z (1 - r) / ((z - 1)(z - r)) + b z / (z - 1)^2.

    Because the charge lands on Cr as an impulse and g(0) = 0, this form has
    none of the half-period delay of a zero-order-hold PFD model. Near the
    crossover it lags the continuous-time loop by only w T^2 / (12 R Cr).
    """
    result = _open_loop(_coefficients(parameters, vi), parameters.period, frequency)
    return complex(result) if np.ndim(result) == 0 else result


def impulse_response(parameters, cycles, vi=None):
    """g(n) for n = 0 .. cycles - 1, g(0) = 0."""
    a, b, r = _coefficients(parameters, vi)
    n = np.arange(int(cycles), dtype=float)
    return a * (1 - r ** n) + b * n


def linear_simulate(parameters, phase_error, cycles, frequency_offset=0.0, vi=None):
    """e(k) of the linear loop after a phase step and a frequency offset (Hz) at k = 0."""
    g = impulse_response(parameters, cycles, vi)
    k = np.arange(int(cycles))
    drive = phase_error - k * parameters.period * frequency_offset / parameters.f_target
    errors = np.zeros(int(cycles))
    for index in range(int(cycles)):
        errors[index] = drive[index] - np.dot(g[index:0:-1], errors[:index])
    return errors


def loop_figures(parameters, vi=None, points=4000):
    """Unity-gain frequency of |L|, phase margin there, and closed-loop -3 dB frequency."""
    p = parameters
    coefficients = _coefficients(p, vi)

    def gain(f):
        return _open_loop(coefficients, p.period, f)

    nyquist = 0.5 / p.period
    frequency = np.logspace(2, math.log10(nyquist * 0.999), points)
    response = gain(frequency)
    magnitude = np.abs(response)
    # Unwrap from the low end, where the two integrators hold the angle at -180 degrees.
    angle = np.unwrap(np.angle(response))
    angle -= 2 * np.pi * np.round((angle[0] + np.pi) / (2 * np.pi))

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 100 Hz and the Nyquist frequency")
    i = below[0]
    bandwidth = _refine(lambda f: abs(gain(f)) - 1, frequency[i - 1], frequency[i])
    margin = 180 + math.degrees(angle[i - 1] + (angle[i] - angle[i - 1])
                                * math.log(bandwidth / frequency[i - 1]) / math.log(frequency[i] / frequency[i - 1]))

    closed = np.abs(response / (1 + response))
    above = np.nonzero(closed >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == points - 1:
        closed_3db = math.nan
    else:
        j = above[-1]
        closed_3db = _refine(lambda f: abs(gain(f) / (1 + gain(f))) - 1 / math.sqrt(2), frequency[j], frequency[j + 1])
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "closed_loop_3db_hz": closed_3db,
            "peaking_db": 20 * math.log10(float(np.max(closed))), "stable": _stable(coefficients)}


def closed_loop_stable(parameters, vi=None):
    """True when every root of 1 + L(z) lies inside the unit circle.

    The phase margin alone misses an integral path of the wrong sign, which
    leaves a real root above z = 1 while the crossover still looks healthy.
    """
    return _stable(_coefficients(parameters, vi))


def _stable(coefficients):
    a, b, r = coefficients
    # (z - 1)^2 (z - r) + a (1 - r) z (z - 1) + b z (z - r)
    cubic = np.polyadd(np.polymul(np.polymul([1, -1], [1, -1]), [1, -r]),
                       np.polyadd(np.polymul([a * (1 - r), 0], [1, -1]), np.polymul([b, 0], [1, -r])))
    return bool(np.all(np.abs(np.roots(cubic)) < 1))


def _refine(function, low, high):
    """Bisection in log frequency between a positive and a negative value."""
    for _ in range(60):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# LOCKED OFFSET AND LOCK TIME

def locked_offset(parameters, vi=None):
    """Phase error e0 (s) at which the integral pump nets no charge in a period.

    The up pump is on for e + reset pulse and the down pump for the reset pulse
    (the other way round for e < 0), the switching charge comes once, and the
    leakage flows for the rest of the period.
    """
    p = parameters
    vi_lock = solve_vi(p, p.f_target) if vi is None else _number("vi", vi)
    up = float(p.integral.up_current(vi_lock))
    down = float(p.integral.down_current(vi_lock))
    leakage = p.integral.leakage
    at_zero = (up - down) * p.reset_pulse + p.integral.switching_charge + leakage * (p.period - p.reset_pulse)
    if at_zero == 0:
        if up - leakage <= 0 and down + leakage <= 0:
            raise ValueError("the integral pump has no gain, so no locked offset exists")
        return 0.0
    slope = down + leakage if at_zero > 0 else up - leakage
    if slope <= 0:
        raise ValueError("the integral pump cannot cancel its own offset charge, so no locked offset exists")
    offset = -at_zero / slope
    if abs(offset) + p.reset_pulse >= p.period:
        raise ValueError(f"the locked offset {offset * 1e12:.0f} ps does not fit in a reference period")
    return offset


def lock_time(parameters, residual=0.009, phases=16, limit_cycles=3000, window=50e-12, signs=(+1, -1),
              quiet_cycles=100):
    """Worst lock time over both signs of the band residual and `phases` starting phases.

    Each run starts as the sequencer releases it: vp at vcm, the pumps on, and
    vi at the value where f(vcm, vi) = f_target (1 +/- residual). Where the
    curve cannot reach that frequency, vi starts where it gives f_target and
    the oscillator is offset by +/- residual f_target instead, and
    `oscillator_offset` is set. The starting phase errors are
    T ((j + 1/2) / phases - 1/2) for j = 0 .. phases - 1.

    The lock time is the time of the last reference edge with |e(k) - e0|
    above `window`, plus one period. A run counts as settled only when its
    last `quiet_cycles` cycles are inside the window, and otherwise returns
    limit_cycles periods with `settled` false. Without a locked offset (no
    integral action) the window is taken around zero and `offset_found` is
    false.
    """
    p = parameters
    phases = int(phases)
    limit_cycles = int(limit_cycles)
    if phases < 1 or limit_cycles <= quiet_cycles:
        raise ValueError("phases must be positive and limit_cycles longer than quiet_cycles")
    worst = None
    extremes = [math.inf, -math.inf]
    any_offset_oscillator = False
    all_offsets_found = True
    for sign in signs:
        run_parameters = p
        try:
            vi_start = solve_vi(p, p.f_target * (1 + sign * residual))
            offset_oscillator = False
        except ValueError:
            run_parameters = dataclasses.replace(p, oscillator=OffsetOscillator(p.oscillator, sign * residual * p.f_target))
            vi_start = solve_vi(p, p.f_target)
            offset_oscillator = True
        any_offset_oscillator |= offset_oscillator
        try:
            offset = locked_offset(run_parameters)
        except ValueError:
            offset = 0.0
            all_offsets_found = False
        for index in range(phases):
            phase = p.period * (-0.5 + (index + 0.5) / phases)
            loop = Loop(run_parameters, p.vcm, vi_start, phase)
            for _ in range(limit_cycles):
                loop.cycle()
            errors = np.array(loop.reference_errors[:limit_cycles])
            outside = np.nonzero(~(np.abs(errors - offset) <= window))[0]
            last = int(outside[-1]) if outside.size else -1
            settled = last < limit_cycles - quiet_cycles
            time = (last + 1) * p.period if settled else limit_cycles * p.period
            extremes = [min(extremes[0], loop.vp_min), max(extremes[1], loop.vp_max)]
            if worst is None or time > worst["lock_time_s"]:
                worst = {"lock_time_s": time, "worst_sign": sign, "worst_phase_s": phase, "settled": settled,
                         "offset_s": offset, "final_error_s": float(errors[-1])}
    worst.update({"vp_min": extremes[0], "vp_max": extremes[1], "oscillator_offset": any_offset_oscillator,
                  "offset_found": all_offsets_found, "cycles": limit_cycles})
    return worst
