import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import trim_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_ratio_ends_and_nominal():
    assert trim_table.ratio(0) == Fraction(24, 54)
    assert trim_table.ratio(63) == Fraction(87, 54)
    assert trim_table.ratio(trim_table.NOMINAL_CODE) == 1
    assert trim_table.ratio(0) <= Fraction(45, 100) and trim_table.ratio(63) >= Fraction(16, 10)


@pytest.mark.parametrize("code", [-1, 64, 3.0, None])
def test_ratio_outside_fails(code):
    with pytest.raises(ValueError):
        trim_table.ratio(code)


def test_steps_at_most_six_percent():
    steps = [trim_table.ratio(code + 1) / trim_table.ratio(code) - 1 for code in range(63)]
    assert max(steps) == Fraction(1, 24)


def test_bounds_of_target_100():
    table = trim_table.bounds(100)
    assert table["thresholds"][0] == 228 and table["thresholds"][62] == 64
    assert (table["saturate_above"], table["saturate_below"]) == (233, 65)
    assert (table["fail_above"], table["fail_below"]) == (280, 54)


def test_code_follows_the_gain():
    table = trim_table.bounds(100)
    assert trim_table.code_for(100, table) == (32, "ok")
    # twice the gain asks for half the current at the measuring code: 28 units, code 4
    assert trim_table.code_for(200, table) == (4, "ok")
    # half the gain asks for twice: 112 units is past code 63
    assert trim_table.code_for(50, table) == (63, "fail")
    assert trim_table.code_for(70, table)[0] > trim_table.code_for(130, table)[0]


def test_saturation_and_failure_at_both_ends():
    table = trim_table.bounds(100)
    assert trim_table.code_for(240, table) == (0, "saturated_low")
    assert trim_table.code_for(281, table) == (0, "fail")
    assert trim_table.code_for(60, table) == (63, "saturated_high")
    assert trim_table.code_for(53, table) == (63, "fail")
    assert trim_table.code_for(-100, table) == (63, "fail")


def test_window_counts_and_sign():
    assert trim_table.window_count(3.2e9, 10e-9, 32) == 16384
    assert trim_table.difference(3.21e9, 3.19e9, 10e-9, 32) == 102
    assert trim_table.difference(3.19e9, 3.21e9, 10e-9, 32) == -102
    with pytest.raises(ValueError):
        trim_table.window_count(float("nan"), 10e-9, 32)
    with pytest.raises(ValueError):
        trim_table.code_for(100.5, trim_table.bounds(100))


def test_committed_table_is_the_generators():
    table = trim_table.read()
    assert trim_table.render(trim_table.bounds(table["target"])) == trim_table.TABLE.read_text()
    assert table["target"] == trim_table.TARGET_DIFFERENCE


def test_round_trip_and_garbled_tables(tmp_path):
    written = tmp_path / "table.svh"
    written.write_text(trim_table.render(trim_table.bounds(90)))
    assert trim_table.read(written) == trim_table.bounds(90)
    with pytest.raises(trim_table.TableError):
        trim_table.read(CASES / "trim_table_missing_threshold.svh")
    with pytest.raises(trim_table.TableError):
        trim_table.read(tmp_path / "absent.svh")
