import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402


def test_ratio_at_both_ends_and_nominal():
    assert blocks.trim_ratio(0) == pytest.approx(24 / 54)
    assert blocks.trim_ratio(63) == pytest.approx(87 / 54)
    assert blocks.trim_ratio(blocks.TRIM_NOMINAL) == 1.0
    assert blocks.trim_ratio(blocks.TRIM_MEASURE) == pytest.approx(56 / 54)


def test_every_step_within_a_24th_of_its_code():
    for code in range(63):
        step = blocks.trim_ratio(code + 1) - blocks.trim_ratio(code)
        assert 0 < step <= blocks.trim_ratio(code) / 24 + 1e-12


def test_bit_levels_lsb_first():
    assert blocks.trim_levels(0, 1.8) == [0.0] * 6
    assert blocks.trim_levels(63, 1.8) == [1.8] * 6
    assert blocks.trim_levels(30, 1.8) == [0.0, 1.8, 1.8, 1.8, 1.8, 0.0]
    assert blocks.trim_levels(37, 1.71) == [1.71, 0.0, 1.71, 0.0, 0.0, 1.71]


def test_nodes_name_each_bit_once():
    lines = blocks.trim_nodes(1, 1.8, prefix="x_").splitlines()
    assert lines[0].split() == ["vx_cp_trim0", "x_cp_trim0", "0", "1.8"]
    assert [line.split()[1] for line in lines] == [f"x_cp_trim{bit}" for bit in range(6)]
    assert all(line.split()[3] == "0.0" for line in lines[1:])


@pytest.mark.parametrize("code", [-1, 64, 30.0, "30", True, None])
def test_code_outside_the_trim_fails(code):
    with pytest.raises(ValueError):
        blocks.trim_ratio(code)
    with pytest.raises(ValueError):
        blocks.trim_nodes(code, 1.8)
