import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

RUN = 400e-9


def run_wrapper(folder):
    sources = [ROOT / "tests" / "cases" / "loop_logic_preset_tb.sv", ROOT / "benches" / "loop_logic.sv",
               *sorted((ROOT / "rtl").glob("*.sv"))]
    target = folder / "preset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], check=True,
                   capture_output=True)
    return subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout


def test_preset_starts_the_lock_count_at_zero_on_a_locked_loop(tmp_path):
    log = run_wrapper(tmp_path)
    counts = [int(line.split()[6]) for line in log.splitlines() if line.startswith("logic_cycle")]
    assert len(counts) == 39
    assert set(counts) == {0}
    report = loop.logic_report(log, RUN)
    assert report["lock_count"] == 0
    assert report["freq_alarm_high"] == 0
    assert report["logic_band_code"] == 7
    assert report["logic_release_ns"] == pytest.approx(12.841)
    assert report["logic_cp_en_ns"] == pytest.approx(22.841)
