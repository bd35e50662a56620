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
