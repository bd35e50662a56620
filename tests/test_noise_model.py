import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402
import noise  # noqa: E402

CARRIER = 3.2e9
GRID = np.logspace(3, np.log10(5e7), 60)


def sigma(integral):
    return math.sqrt(2 * integral) / (2 * math.pi * CARRIER)


# LOOP FOR THE TRANSFERS
def flat_pump(current):
    return loop_model.Pump(voltage=[0.0, 1.8], up=[current] * 2, down=[current] * 2, switching_charge=0.0, leakage=0.0)


def parameters():
    vcm, vmid = 0.67, 0.83
    oscillator = loop_model.MeasuredOscillator(
        vp=[0.0, 1.8], f_vp=[3.2e9 - 100e6 * vcm, 3.2e9 + 100e6 * (1.8 - vcm)],
        vi=[0.0, 1.8], f_vi=[3.2e9 - 200e6 * vmid, 3.2e9 + 200e6 * (1.8 - vmid)], vcm=vcm, vi_preset=vmid)
    return loop_model.Parameters(flat_pump(200e-6), flat_pump(20e-6), oscillator, 20e3, 0.9e-12, 4e-12,
                                 vcm, vmid, 0.3e-9)


def oscillator(white=1e-4 * (2 * math.pi * 1e6) ** 2 * 2 * 1e-11, flicker=0.0):
    return {"white": white, "flicker": flicker, "flicker_frequency": 1e6, "flicker_exponent": 1.0}


def pumps(white=1e-23, flicker=0.0, frequency=(1e3, 1e8)):
    table = {"frequency": np.array(frequency), "white": np.full(len(frequency), white),
             "flicker": np.full(len(frequency), flicker)}
    return {"proportional": dict(table), "integral": dict(table)}


def vcm(density=1e-17, frequency=(1e3, 1e8)):
    return {"frequency": np.array(frequency), "density": np.full(len(frequency), density)}


EDGES = 100e-15


def phase_noise(p, oscillator_table, pump_table, on_time, frequency, **options):
    options.setdefault("vcm", vcm())
    options.setdefault("divider", EDGES)
    return noise.phase_noise(p, oscillator_table, pump_table, on_time, frequency, **options)


# JITTER INTEGRAL, KNOWN SPECTRA
def test_flat_spectrum_gives_its_width():
    table = {"frequency": GRID, "flat": np.full(GRID.size, 1e-12)}
    result = noise.jitter(table)
    assert result["flat"] == pytest.approx(sigma(1e-12 * (50e6 - 10e3)), rel=1e-9)


def test_inverse_square_spectrum_is_set_by_the_low_edge():
    # L(1 MHz) = -140 dBc/Hz falling at 20 dB a decade
    table = {"frequency": GRID, "slope": 1e-2 / GRID ** 2}
    result = noise.jitter(table)
    assert result["slope"] == pytest.approx(sigma(1e-2 * (1 / 10e3 - 1 / 50e6)), rel=1e-6)
    assert noise.jitter(table, f_low=20e3)["slope"] == pytest.approx(sigma(1e-2 * (1 / 20e3 - 1 / 50e6)), rel=1e-6)


def test_each_source_and_the_total_are_returned():
    table = {"frequency": GRID, "a": np.full(GRID.size, 1e-12), "b": np.full(GRID.size, 3e-12)}
    table["total"] = table["a"] + table["b"]
    result = noise.jitter(table)
    assert result["total"] == pytest.approx(math.hypot(result["a"], result["b"]), rel=1e-9)
    assert result["b"] == pytest.approx(math.sqrt(3) * result["a"], rel=1e-9)


def test_band_outside_the_table_fails():
    table = {"frequency": np.logspace(4.5, 8, 20), "flat": np.full(20, 1e-12)}
    with pytest.raises(noise.NoiseError):
        noise.jitter(table)


@pytest.mark.parametrize("case", ["missing", "negative", "nan", "short", "unsorted", "empty"])
def test_garbled_table_fails(case):
    density = np.full(GRID.size, 1e-12)
    table = {"frequency": GRID, "flat": density}
    if case == "missing":
        del table["frequency"]
    elif case == "negative":
        table["flat"] = -density
    elif case == "nan":
        table["flat"] = np.where(GRID > 1e6, np.nan, density)
    elif case == "short":
        table["flat"] = density[:-1]
    elif case == "unsorted":
        table["frequency"] = GRID[::-1]
    elif case == "empty":
        del table["flat"]
    with pytest.raises(noise.NoiseError):
        noise.jitter(table)


# TRANSFER LIMITS
def test_paths_add_up_to_the_open_loop():
    p = parameters()
    frequency = np.logspace(3, 7.6, 30)
    paths = noise.transfers(p, frequency)
    assert np.allclose(paths["proportional"] + paths["integral"], loop_model.open_loop(p, frequency))


def test_oscillator_passes_above_the_bandwidth_and_is_suppressed_below():
    p = parameters()
    frequency = np.array([1e4, 1e5, 4e7])
    table = phase_noise(p, oscillator(), pumps(), 0.05, frequency)
    ratio = table["oscillator"] / noise.free_running(oscillator(), frequency)
    assert ratio[0] < 1e-3
    assert ratio[1] < ratio[-1]
    assert 0.8 < ratio[-1] < 1.25


def test_reference_is_multiplied_by_n_squared_in_band():
    p = parameters()
    frequency = np.array([1e4, 4e7])
    table = phase_noise(p, oscillator(), pumps(), 0.05, frequency)
    in_band = table["reference"][0] / noise.reference_profile(1e4)
    assert in_band == pytest.approx(32 ** 2, rel=0.01)
    assert table["reference"][1] < 0.2 * 32 ** 2 * noise.reference_profile(4e7)


def test_integral_pump_reaches_the_output_with_gain_n_over_ii_in_band():
    p = parameters()
    on_time, white = 0.05, 1e-23
    table = phase_noise(p, oscillator(), pumps(white=white), on_time, np.array([1e4, 1e5]))
    expected = 0.5 * (2 * math.pi * 32 / 20e-6) ** 2 * on_time * white
    assert table["integral_pump"][0] == pytest.approx(expected, rel=0.02)
    assert table["proportional_pump"][0] < 0.01 * table["integral_pump"][0]


def test_pump_flicker_is_weighted_by_the_square_of_the_on_time():
    p = parameters()
    frequency = np.array([1e4, 1e5])
    white = phase_noise(p, oscillator(), pumps(white=1e-23), 0.1, frequency)["integral_pump"]
    flicker = phase_noise(p, oscillator(), pumps(white=0.0, flicker=1e-23), 0.1, frequency)["integral_pump"]
    assert flicker == pytest.approx(0.1 * white, rel=1e-9)


def test_total_is_the_sum_of_the_sources():
    table = phase_noise(parameters(), oscillator(), pumps(), 0.05, np.logspace(4, 7, 10))
    assert np.allclose(table["total"], sum(table[name] for name in noise.SOURCES))


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("case", ["no_integral", "short_table", "uncovered", "on_time", "nyquist", "oscillator"])
def test_garbled_phase_noise_input_fails(case):
    p = parameters()
    frequency = np.logspace(4, 7, 10)
    arguments = {"oscillator": oscillator(), "pumps": pumps(), "on_time": 0.05}
    if case == "no_integral":
        del arguments["pumps"]["integral"]
    elif case == "short_table":
        arguments["pumps"]["integral"]["white"] = np.array([1e-23])
    elif case == "uncovered":
        arguments["pumps"] = pumps(frequency=(1e5, 1e8))
    elif case == "on_time":
        arguments["on_time"] = 1.5
    elif case == "nyquist":
        frequency = np.logspace(4, 7.9, 10)
    elif case == "oscillator":
        del arguments["oscillator"]["white"]
    with pytest.raises(noise.NoiseError):
        phase_noise(p, arguments["oscillator"], arguments["pumps"], arguments["on_time"], frequency)


def test_table_is_written_in_dbc(tmp_path):
    table = {"frequency": np.array([1e4, 1e5]), "total": np.array([1e-10, 1e-12])}
    noise.write_table(table, tmp_path / "phase_noise.csv")
    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,total_dbc_hz"
    assert lines[2] == "100000,-120.000"


# READING THE TABLE BACK
CASES = ROOT / "tests" / "cases"


def test_table_value_is_interpolated_in_log_frequency():
    # 1 MHz is the geometric mean of 0.5 and 2 MHz, so the value lies midway; in linear frequency it would
    # be a third of the way
    assert noise.table_value(CASES / "noise_table_known.csv", 1e6) == pytest.approx(-104.0, abs=1e-9)
    assert noise.table_value(CASES / "noise_table_known.csv", 1e6, "oscillator") == pytest.approx(-105.0, abs=1e-9)
    assert noise.table_value(CASES / "noise_table_known.csv", 2e6) == pytest.approx(-110.0, abs=1e-9)


def test_table_value_round_trips_write_table(tmp_path):
    frequency = np.logspace(4, 8, 41)
    table = {"frequency": frequency, "total": 1e-10 * (1e6 / frequency) ** 2}
    noise.write_table(table, tmp_path / "phase_noise.csv")
    assert noise.table_value(tmp_path / "phase_noise.csv", 1e6) == pytest.approx(-100.0, abs=1e-3)
    assert noise.table_value(tmp_path / "phase_noise.csv", 1.5e6) == pytest.approx(-100 - 20 * math.log10(1.5),
                                                                                    abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "short_row", "nan", "no_total", "below_1mhz"])
def test_missing_or_garbled_table_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.table_value(CASES / f"noise_table_{case}.csv", 1e6)


def test_the_noisier_steering_state_is_taken():
    p = parameters()
    frequency = np.array([1e4, 1e5])
    both = pumps(white=1e-23)
    with_up = pumps(white=1e-23)
    for entry in with_up.values():
        entry["up_white"] = 4 * entry["white"]
        entry["up_flicker"] = entry["flicker"]
    base = phase_noise(p, oscillator(), both, 0.05, frequency)["integral_pump"]
    larger = phase_noise(p, oscillator(), with_up, 0.05, frequency)["integral_pump"]
    assert larger == pytest.approx(4 * base, rel=1e-9)


def test_on_time_of_matched_pumps_is_the_reset_pulse():
    assert noise.pump_on_time(parameters()) == pytest.approx(0.3e-9 / 10e-9, rel=1e-9)


@pytest.mark.parametrize("up_factor", [4.0, 0.25])
def test_reset_pulse_and_offset_are_weighted_by_their_own_states(up_factor):
    p = parameters()
    frequency = np.array([1e4, 1e5])
    white = 1e-23
    with_up = pumps(white=white)
    for entry in with_up.values():
        entry["flicker"] = np.zeros_like(entry["white"])
        entry["up_white"] = up_factor * entry["white"]
        entry["up_flicker"] = np.zeros_like(entry["white"])
    only_both = pumps(white=white)
    for entry in only_both.values():
        entry["flicker"] = np.zeros_like(entry["white"])
    weighted = phase_noise(p, oscillator(), with_up, 0.05, frequency, single_on_time=0.01)["integral_pump"]
    base = phase_noise(p, oscillator(), only_both, 0.05, frequency)["integral_pump"]
    # 0.04 of the period with both on, 0.01 with UP alone
    assert weighted == pytest.approx(base * (0.04 + 0.01 * up_factor) / 0.05, rel=1e-9)


def test_single_on_time_longer_than_the_on_time_fails():
    with_up = pumps()
    for entry in with_up.values():
        entry["up_white"] = entry["white"]
        entry["up_flicker"] = entry["flicker"]
    with pytest.raises(ValueError):
        phase_noise(parameters(), oscillator(), with_up, 0.05, np.array([1e4, 1e5]), single_on_time=0.06)


# VCM, THE RESISTOR'S TRANSFER
def test_vcm_at_the_resistor_density_gives_the_resistor_jitter():
    p = parameters()
    frequency = np.logspace(4, np.log10(5e7), 40)
    thermal = 4 * noise.BOLTZMANN * (27 + noise.CELSIUS) * p.resistance
    table = phase_noise(p, oscillator(), pumps(), 0.05, frequency, vcm=vcm(thermal))
    assert np.allclose(table["vcm"], table["resistor"], rtol=1e-9)
    result = noise.jitter(table)
    assert result["vcm"] == pytest.approx(result["resistor"], rel=1e-9)


def test_vcm_jitter_follows_its_noise_voltage():
    p = parameters()
    frequency = np.logspace(4, np.log10(5e7), 40)
    low = noise.jitter(phase_noise(p, oscillator(), pumps(), 0.05, frequency, vcm=vcm(1e-17)))["vcm"]
    high = noise.jitter(phase_noise(p, oscillator(), pumps(), 0.05, frequency, vcm=vcm(4e-17)))["vcm"]
    assert high == pytest.approx(2 * low, rel=1e-9)
    assert low > 0


# DIVIDER AND PFD EDGES
def test_edge_noise_is_white_at_the_pfd_and_n_squared_in_band():
    p = parameters()
    table = phase_noise(p, oscillator(), pumps(), 0.05, np.array([1e4, 4e7]), divider=200e-15)
    # 200 fs once a 10 ns period: (2 pi 100 MHz 200 fs)^2 / 100 MHz at the PFD, times 32^2 in band
    expected = (2 * math.pi * 1e8 * 200e-15) ** 2 / 1e8
    assert noise.divider_profile(200e-15, 10e-9) == pytest.approx(expected, rel=1e-12)
    assert table["divider"][0] == pytest.approx(32 ** 2 * expected, rel=0.01)
    assert table["divider"][1] < 0.2 * 32 ** 2 * expected


def test_edge_noise_jitter_follows_sigma_t():
    p = parameters()
    frequency = np.logspace(4, np.log10(5e7), 40)
    single = noise.jitter(phase_noise(p, oscillator(), pumps(), 0.05, frequency, divider=100e-15))["divider"]
    double = noise.jitter(phase_noise(p, oscillator(), pumps(), 0.05, frequency, divider=200e-15))["divider"]
    assert double == pytest.approx(2 * single, rel=1e-9)
    # 100 fs a reference cycle is white up to 50 MHz, and the loop passes it up to about 2.5 MHz with
    # some peaking, so about 0.29 of it reaches the output
    assert 20e-15 < single < 40e-15


@pytest.mark.parametrize("case", ["vcm_missing", "vcm_short", "vcm_negative", "vcm_uncovered", "divider_missing",
                                  "divider_nan", "divider_zero"])
def test_missing_or_garbled_vcm_or_divider_fails(case):
    arguments = {"vcm": vcm(), "divider": EDGES}
    if case == "vcm_missing":
        arguments["vcm"] = None
    elif case == "vcm_short":
        arguments["vcm"]["density"] = np.array([1e-17])
    elif case == "vcm_negative":
        arguments["vcm"]["density"] = -arguments["vcm"]["density"]
    elif case == "vcm_uncovered":
        arguments["vcm"] = vcm(frequency=(1e5, 1e8))
    elif case == "divider_missing":
        arguments["divider"] = None
    elif case == "divider_nan":
        arguments["divider"] = math.nan
    elif case == "divider_zero":
        arguments["divider"] = 0.0
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(parameters(), oscillator(), pumps(), 0.05, np.logspace(4, 7, 10), **arguments)
