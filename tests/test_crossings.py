import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUMMARY = (CASES / "crossings_summary.txt").read_text()
BENCH = "divider_chain"
ROW = {"name": "band_low", "figure": "vco_range.f_low_ghz", "max": 3.12}


# COIL Q
def test_coil_q_of_the_locked_corners():
    assert crossings.coil_q("high", 125) == 10
    assert crossings.coil_q("low", -40) == 12
    assert crossings.coil_q("typical", 27) == 11


def test_coil_q_of_the_mixed_crossings():
    found = {crossing.letter: crossing.coil_q for crossing in crossings.CROSSINGS}
    assert found == {"A": 11, "B": 11, "C": 11, "D": 11, "E": 10}
    assert crossings.coil_q("high", -40) == 11 and crossings.coil_q("low", 125) == 11


# LOGS
def test_log_figures_in_order_up_to_the_statistics():
    figures = crossings.read_log(CASES / "crossings_run.log")
    assert figures == [("fb_mhz", 100.0), ("period", 6.24989e-10), ("i_div", -1.365385e-03),
                       ("iq_error_deg", -0.365359), ("overlap_min_mhz", 63.6)]


def test_garbled_log_values_are_not_numbers():
    figures = dict(crossings.read_log(CASES / "crossings_run_garbled.log"))
    assert figures["period"] is None and figures["iq_error_deg"] is None
    assert figures["fb_mhz"] == 100.0


def test_missing_log_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(CASES / "no_such_run.log")


# SIGNOFF'S SUMMARY AGAINST THE LOG
def test_figures_left_off_the_summary_come_from_the_log():
    figures = crossings.figures_of(SUMMARY, [CASES / "crossings_run.log"], BENCH, "ss_cold")
    assert [name for name, _ in figures] == ["fb_mhz", "period", "i_div", "iq_error_deg", "overlap_min_mhz"]
    assert figures[-1] == ("overlap_min_mhz", 63.6)


def test_failed_run_fails_with_its_reason():
    with pytest.raises(crossings.CrossingError, match="exited with 1"):
        crossings.figures_of(SUMMARY, [CASES / "crossings_run.log"], BENCH, "ff_hot_low_supply")


def test_unread_values_stay_unread():
    figures = dict(crossings.figures_of(SUMMARY, [CASES / "crossings_run_garbled.log"], BENCH, "ss_low_passives"))
    assert figures["period"] is None and figures["iq_error_deg"] is None


def test_a_value_twice_what_signoff_printed_fails():
    with pytest.raises(crossings.CrossingError, match="period"):
        crossings.figures_of(SUMMARY, [CASES / "crossings_run.log"], BENCH, "ff_high_passives")


def test_a_count_unlike_signoff_s_fails():
    with pytest.raises(crossings.CrossingError, match="counted 6"):
        crossings.figures_of(SUMMARY, [CASES / "crossings_run.log"], BENCH, "ff_hot_low_supply_high_passives")


def test_a_run_with_no_summary_line_fails():
    with pytest.raises(crossings.CrossingError, match="0 result lines"):
        crossings.figures_of(SUMMARY, [CASES / "crossings_run.log"], "loop", "ss_cold")


def test_a_repeated_name_is_checked_by_its_range_and_a_post_log_follows():
    logs = [CASES / "crossings_repeated.log", CASES / "crossings_post.log"]
    figures = crossings.figures_of(SUMMARY, logs, "vco_range", "ss_cold")
    assert figures == [("ta", 6.330412e-09), ("f_low_ghz", 2.87935), ("ta", 6.010345e-09), ("error_deg", -0.272)]


def test_a_range_unlike_signoff_s_fails():
    logs = [CASES / "crossings_repeated.log", CASES / "crossings_post.log"]
    with pytest.raises(crossings.CrossingError, match="ta"):
        crossings.figures_of(SUMMARY, logs, "vco_range", "ff_high_passives")


def test_no_log_at_all_fails():
    with pytest.raises(crossings.CrossingError, match="no log"):
        crossings.figures_of(SUMMARY, [], BENCH, "ss_cold")


def test_a_cut_summary_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_summary("divider_chain ss_cold: fb_mhz=100, period=", BENCH, "ss_cold")


# ROWS
def test_a_value_over_a_max_is_missed_in_either_order():
    for values in ([3.0, 3.3], [3.3, 3.0]):
        figures = [("f_low_ghz", value) for value in values]
        assert crossings.missed_rows([ROW], figures) == {"f_low_ghz": ["band_low"]}


def test_values_inside_both_bounds_are_not_missed():
    row = {"name": "bandwidth", "figure": "loop.bandwidth_mhz", "min": 1.5, "max": 2.5}
    assert crossings.missed_rows([row], [("bandwidth_mhz", 1.5), ("bandwidth_mhz", 2.5)]) == {}
    assert crossings.missed_rows([row], [("bandwidth_mhz", 1.4)]) == {"bandwidth_mhz": ["bandwidth"]}
    assert crossings.missed_rows([row], [("bandwidth_mhz", 3.03)]) == {"bandwidth_mhz": ["bandwidth"]}


def test_a_row_without_its_figure_is_reported():
    assert crossings.absent_rows([ROW], [("f_high_ghz", 3.5)]) == ["band_low"]


def test_rows_named_for_other_corners_are_left_out():
    names = [row["name"] for row in crossings.rows_of("signoff/amrpll.toml", "loop")]
    assert "bandwidth" in names and "jitter" not in names and "jitter_stretch" not in names


# SCRATCH CONFIGURATION
def test_scratch_configuration_holds_the_crossings_and_no_rows():
    scratch = tomllib.loads(crossings.scratch_config("signoff/amrpll.toml", crossings.CROSSINGS))
    project = tomllib.loads((ROOT / "signoff/amrpll.toml").read_text())
    corners = {corner["name"]: corner for corner in scratch["corner"]}
    assert "spec" not in scratch and "include" not in scratch
    assert scratch["bench"] == project["bench"] and scratch["cell"] == project["cell"]
    hot = corners["ff_hot_low_supply_high_passives"]
    assert (hot["process"], hot["vdd"], hot["temp"], hot["res"], hot["cap"]) == ("ff", 1.71, 125, "high", "high")
    assert hot["params"] == {"coil_q": 10}
    assert corners["ss_cold"]["temp"] == -40 and corners["ss_cold"]["res"] == "high"
    assert [corner["name"] for corner in scratch["corner"]].count("ss_cold") == 1


def test_a_crossing_unlike_the_locked_corner_of_its_name_fails():
    warm = crossings.Crossing("A", "ss_cold", "ss", 1.71, 27, "high")
    with pytest.raises(crossings.CrossingError):
        crossings.scratch_config("signoff/amrpll.toml", [warm])


def test_scratch_configuration_of_the_divider_has_no_coil():
    scratch = tomllib.loads(crossings.scratch_config("signoff/cml_div2.toml", crossings.CROSSINGS))
    assert all("params" not in corner for corner in scratch["corner"])
    assert {corner["name"] for corner in scratch["corner"]} >= {"tt", "ss_cold", "ff_high_passives"}
