import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_wrapper(folder):
    sources = [ROOT / "tests" / "cases" / "loop_logic_preset_tb.sv", ROOT / "benches" / "loop_logic.sv",
               *sorted((ROOT / "rtl").glob("*.sv"))]
    target = folder / "preset.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(target), *map(str, sources)],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout


def cycles(log):
    """Fields of each logic_cycle line: time, state, vi_hold, cp_en, band, lock count, alarm, locked, cp_trim."""
    return [[int(field) for field in line.split()[1:]] for line in log.splitlines() if line.startswith("logic_cycle")]


def test_preset_starts_the_lock_count_at_zero_on_a_locked_loop(tmp_path):
    lines = cycles(run_wrapper(tmp_path))
    assert len(lines) == 39
    assert all(len(fields) == 9 for fields in lines)
    assert {fields[5] for fields in lines} == {0}
    assert {fields[6] for fields in lines} == {0}
    assert lines[-1][4] == 7
    assert next(fields[0] for fields in lines if fields[2] == 0) == 12841
    assert next(fields[0] for fields in lines if fields[3] == 1) == 22841


def test_preset_runs_the_pumps_at_the_trim_code_without_a_measurement(tmp_path):
    lines = cycles(run_wrapper(tmp_path))
    assert {fields[8] for fields in lines} == {41}
    assert {fields[1] for fields in lines} <= {3, 4, 5}
