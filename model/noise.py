import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_model  # noqa: E402

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# REFERENCE PROFILE
# A 100 MHz crystal at -140 dBc/Hz at 10 kHz and a -155 dBc/Hz floor. The slope between the two is
# taken as 1/f, which is the flatter and so the noisier of the usual crystal profiles above 10 kHz.
REFERENCE_AT_10KHZ_DBC = -140.0
REFERENCE_FLOOR_DBC = -155.0
REFERENCE_SLOPE = 1.0

SOURCES = ("oscillator", "proportional_pump", "integral_pump", "resistor", "vcm", "reference", "divider")
FREQUENCIES = np.logspace(4, math.log10(50e6), 121)


class NoiseError(ValueError):
    pass


# INPUT CHECKS

def _frequencies(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise NoiseError(f"{name}: expected a one-dimensional grid of at least two frequencies")
    if not np.all(np.isfinite(array)) or np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise NoiseError(f"{name}: frequencies must be finite, positive and strictly increasing")
    return array


def _density(name, values, size):
    array = np.asarray(values, dtype=float)
    if array.shape != (size,):
        raise NoiseError(f"{name}: expected {size} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise NoiseError(f"{name}: a density is negative or not a finite number")
    return array


def _number(name, value, low=None, high=None):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value) or (low is not None and value <= low) or (high is not None and value > high):
        raise NoiseError(f"{name}: {value} is outside ({low}, {high}]")
    return value


def _field(container, key, owner):
    try:
        return container[key]
    except (KeyError, TypeError, IndexError):
        raise NoiseError(f"{owner}: missing '{key}'") from None


def _log_interpolate(grid, values, x):
    """Power-law interpolation of a density table, which must cover x."""
    if np.min(x) < grid[0] * (1 - 1e-9) or np.max(x) > grid[-1] * (1 + 1e-9):
        raise NoiseError(f"the table covers {grid[0]:.3g} to {grid[-1]:.3g} Hz, not {np.min(x):.3g} to {np.max(x):.3g} Hz")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(x), np.log(grid), np.log(floor)))


# SOURCE PROFILES

def reference_profile(frequency):
    """L(f) of the 100 MHz reference, dBc/Hz converted to a ratio per Hz."""
    frequency = np.asarray(frequency, dtype=float)
    slope = 10 ** (REFERENCE_AT_10KHZ_DBC / 10) * (1e4 / frequency) ** REFERENCE_SLOPE
    return slope + 10 ** (REFERENCE_FLOOR_DBC / 10)


def free_running(oscillator, frequency):
    """L(f) of the oscillator alone, an estimate from its simulated ISF and device noise.

    `white` and `flicker` are one-sided densities of the phase rate (rad^2/s^2/Hz), flicker given at
    `flicker_frequency` and falling as f^-flicker_exponent.
    """
    frequency = np.asarray(frequency, dtype=float)
    white = _number("oscillator white", _field(oscillator, "white", "oscillator"), low=0)
    flicker = _number("oscillator flicker", _field(oscillator, "flicker", "oscillator"), low=-1e-300)
    corner = _number("oscillator flicker_frequency", _field(oscillator, "flicker_frequency", "oscillator"), low=0)
    exponent = _number("oscillator flicker_exponent", _field(oscillator, "flicker_exponent", "oscillator"), low=0, high=3)
    rate = white + flicker * (corner / frequency) ** exponent
    return rate / (2 * (2 * np.pi * frequency) ** 2)


# LOOP TRANSFERS

def transfers(parameters, frequency, vi=None):
    """Open loop of the sampled loop, split into its proportional and integral paths.

    The split uses the same coefficients as loop_model.open_loop, and the sum is checked against it.
    """
    p = parameters
    gains = loop_model.gains(p, vi)
    a = gains["kvp"] * gains["Ip"] * p.resistance / p.f_target
    b = gains["kvi"] * gains["Ii"] * p.period / (p.c_integral * p.f_target)
    r = math.exp(-p.period / (p.resistance * p.c_proportional))
    z = np.exp(2j * np.pi * frequency * p.period)
    proportional = a * z * (1 - r) / ((z - 1) * (z - r))
    integral = b * z / (z - 1) ** 2
    total = np.asarray(loop_model.open_loop(p, frequency, vi))
    if not np.allclose(total, proportional + integral, rtol=1e-6, atol=0):
        raise NoiseError("the proportional and integral paths do not add up to loop_model.open_loop")
    return {"open_loop": total, "proportional": proportional, "integral": integral, "gains": gains}


def pump_on_time(parameters, vi=None):
    """Share of a reference period that the pumps are on at lock, (reset pulse + |e0|) / T."""
    offset = loop_model.locked_offset(parameters, vi)
    return (parameters.reset_pulse + abs(offset)) / parameters.period


def pump_single_on_time(parameters, vi=None):
    """Share of a reference period that one pump direction is on alone at lock, |e0| / T."""
    return abs(loop_model.locked_offset(parameters, vi)) / parameters.period


def _pump_density(pump, name, frequency, on_time, single_on_time=None):
    """Output noise current of a pump as the loop sees it, A^2/Hz.

    The pump reaches the filter only while it is on, so its white noise is weighted by the on-time
    fraction and its flicker, which is slow against the reference period, by the square of it.
    Where the table also holds UP alone ("up_white", "up_flicker") and `single_on_time` (|e0| / T) is
    given, the reset pulse is weighted with both directions on and |e0| with one alone. Noise shared by
    UP and DN, such as the reference's, cancels while both conduct. Without `single_on_time` the larger
    of the two states is taken over the whole on-time, which is pessimistic.
    """
    grid = _frequencies(f"{name} frequency", _field(pump, "frequency", name))
    white = _log_interpolate(grid, _density(f"{name} white", _field(pump, "white", name), grid.size), frequency)
    flicker = _log_interpolate(grid, _density(f"{name} flicker", _field(pump, "flicker", name), grid.size), frequency)
    if "up_white" in pump or "up_flicker" in pump:
        up_white = _log_interpolate(grid, _density(f"{name} up_white", _field(pump, "up_white", name), grid.size),
                                    frequency)
        up_flicker = _log_interpolate(grid, _density(f"{name} up_flicker", _field(pump, "up_flicker", name),
                                                     grid.size), frequency)
        if single_on_time is None:
            return on_time * np.maximum(white, up_white) + on_time ** 2 * np.maximum(flicker, up_flicker)
        single = _number("single_on_time", single_on_time, low=0, high=on_time)
        both = on_time - single
        return (both * white + single * up_white
                + (both * np.sqrt(flicker) + single * np.sqrt(up_flicker)) ** 2)
    return on_time * white + on_time ** 2 * flicker


def vcm_density(vcm, frequency):
    """Noise voltage density of vcm, V^2/Hz, from the table of noise_sources.vcm_noise."""
    grid = _frequencies("vcm frequency", _field(vcm, "frequency", "vcm"))
    return _log_interpolate(grid, _density("vcm density", _field(vcm, "density", "vcm"), grid.size), frequency)


def divider_profile(sigma_t, reference_period):
    """L(f) at the PFD, referred to the reference, of an rms timing noise sigma_t on the PFD's edges.

    The edges are sampled once a reference period, so their noise is white phase noise up to half the
    reference frequency, with L = (2 pi f_ref sigma_t)^2 / f_ref.
    """
    sigma_t = _number("divider sigma_t", sigma_t, low=0, high=1e-9)
    period = _number("reference period", reference_period, low=0)
    return (2 * np.pi * sigma_t / period) ** 2 * period


def phase_noise(parameters, oscillator, pumps, on_time, frequencies, vcm, divider, temperature=27.0, vi=None,
                single_on_time=None):
    """L(f) at the 3.2 GHz tank for each source and in total, an estimate from simulated sensitivities
    and device noise.

    oscillator: free-running profile from noise_sources.oscillator_noise (see free_running).
    pumps: noise_sources.pump_noise, with "proportional" and "integral" tables of white and flicker
    output noise current, A^2/Hz.
    on_time: (reset pulse + |e0|) / T, the share of a reference period that the pumps are on.
    vcm: noise_sources.vcm_noise, the noise voltage density of vcm ("frequency", "density" in V^2/Hz). It
    reaches vp as a voltage in series with the filter resistor, so it takes the resistor's transfer.
    divider: rms timing noise of the PFD's edges, feedback and reference paths together, s
    (noise_sources.divider_noise).
    single_on_time: |e0| / T, the share with one direction on alone (see _pump_density).
    temperature: of the filter resistor, degrees C.
    Returns a table of ratios per Hz keyed by "frequency", each name of SOURCES and "total".
    """
    p = parameters
    frequency = _frequencies("frequencies", frequencies)
    if frequency[-1] > 0.5 / p.period * (1 + 1e-9):
        raise NoiseError(f"frequencies: the sampled loop holds up to {0.5 / p.period:.3g} Hz")
    on_time = _number("on_time", on_time, low=0, high=1)
    kelvin = _number("temperature", temperature, low=-CELSIUS) + CELSIUS
    if not isinstance(pumps, dict):
        raise NoiseError("pumps: expected a dict with 'proportional' and 'integral' tables")

    loop = transfers(p, frequency, vi)
    gains = loop["gains"]
    closed = 1 + loop["open_loop"]
    tracking = np.abs(loop["open_loop"] / closed) ** 2
    divide = p.divide

    # Output phase per unit of PFD timing error is 2 pi f_target, and a noise current i in a pump's
    # path is the timing error i T / I of that pump.
    scale = 2 * np.pi * p.f_target * p.period
    through_proportional = (scale / gains["Ip"]) ** 2 * np.abs(loop["proportional"] / closed) ** 2
    through_integral = (scale / gains["Ii"]) ** 2 * np.abs(loop["integral"] / closed) ** 2

    proportional = _pump_density(_field(pumps, "proportional", "pumps"), "proportional pump", frequency, on_time,
                                 single_on_time)
    integral = _pump_density(_field(pumps, "integral", "pumps"), "integral pump", frequency, on_time,
                             single_on_time)
    resistor = 4 * BOLTZMANN * kelvin / p.resistance
    if not isinstance(vcm, dict):
        raise NoiseError("vcm: expected a dict with 'frequency' and 'density'")
    vcm_current = vcm_density(vcm, frequency) / p.resistance ** 2
    edges = divider_profile(divider, p.period)

    # One-sided S_phi is twice L, so each current density is halved
    table = {
        "frequency": frequency,
        "oscillator": free_running(oscillator, frequency) / np.abs(closed) ** 2,
        "proportional_pump": 0.5 * through_proportional * proportional,
        "integral_pump": 0.5 * through_integral * integral,
        "resistor": 0.5 * through_proportional * resistor,
        "vcm": 0.5 * through_proportional * vcm_current,
        "reference": divide ** 2 * tracking * reference_profile(frequency),
        "divider": divide ** 2 * tracking * edges,
    }
    table["total"] = sum(table[name] for name in SOURCES)
    return table


# JITTER

def _power_law_integral(frequency, density):
    """Integral of a density that is a power law between each pair of points."""
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if min(s1, s2) < 1e-250:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return total


def jitter(table, f_low=10e3, f_high=50e6, f_carrier=3.2e9):
    """Integrated rms jitter in seconds, of the total and of each source, from f_low to f_high.

    sigma_t = sqrt(2 * integral of L(f) df) / (2 pi f_carrier). The band edges are interpolated as power
    laws, and the table must cover them. An estimate from simulated sensitivities and device noise.
    """
    f_low = _number("f_low", f_low, low=0)
    f_high = _number("f_high", f_high, low=f_low)
    f_carrier = _number("f_carrier", f_carrier, low=0)
    frequency = _frequencies("table frequency", _field(table, "frequency", "table"))
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the table covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not the band {f_low:.3g} to {f_high:.3g} Hz")
    names = [name for name in table if name != "frequency"]
    if not names:
        raise NoiseError("table: no source to integrate")

    inside = frequency[(frequency > f_low) & (frequency < f_high)]
    band = np.concatenate([[f_low], inside, [f_high]])
    result = {}
    for name in names:
        density = _density(f"table {name}", table[name], frequency.size)
        values = _log_interpolate(frequency, density, band)
        result[name] = math.sqrt(2 * _power_law_integral(band, values)) / (2 * np.pi * f_carrier)
    return result


def write_table(table, path):
    """CSV of L(f) in dBc/Hz, one column a source, for the phase-noise plot."""
    frequency = _frequencies("table frequency", _field(table, "frequency", "table"))
    names = [name for name in table if name != "frequency"]
    columns = [10 * np.log10(np.maximum(_density(name, table[name], frequency.size), 1e-300)) for name in names]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc_hz" for name in names])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}"] + [f"{column[index]:.3f}" for column in columns])


def table_value(path, frequency=1e6, column="total"):
    """L(f) in dBc/Hz of one column of a table from write_table, interpolated in log frequency."""
    frequency = _number("frequency", frequency, low=0)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    name = f"{column}_dbc_hz"
    if not rows or rows[0][:1] != ["frequency_hz"] or name not in rows[0]:
        raise NoiseError(f"{path}: no frequency_hz and {name} columns")
    index = rows[0].index(name)
    try:
        values = np.array([[float(row[0]), float(row[index])] for row in rows[1:]], dtype=float)
    except (ValueError, IndexError):
        raise NoiseError(f"{path}: a row is garbled or short") from None
    if values.shape[0] < 2:
        raise NoiseError(f"{path}: fewer than two rows")
    grid = _frequencies(f"{path} frequency", values[:, 0])
    if not np.all(np.isfinite(values[:, 1])):
        raise NoiseError(f"{path}: {name} holds a value that is not a number")
    if not grid[0] * (1 - 1e-9) <= frequency <= grid[-1] * (1 + 1e-9):
        raise NoiseError(f"{path}: the table covers {grid[0]:.3g} to {grid[-1]:.3g} Hz, not {frequency:.3g} Hz")
    return float(np.interp(math.log(frequency), np.log(grid), values[:, 1]))
