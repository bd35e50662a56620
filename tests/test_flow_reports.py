import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))
sys.dont_write_bytecode = True

import run  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# CORNER SLACK

def test_corner_slack_known_answer():
    slack = run.corner_slack(case("flow_corner_slack.rpt"))
    assert slack == {"slow": {"setup": 1.2345, "hold": 0.15}, "fast": {"setup": 6.5, "hold": -0.03}}


def test_worst_slack_keeps_the_sign():
    worst = run.worst_slack(run.corner_slack(case("flow_corner_slack.rpt")))
    assert worst == {"setup": 1.2345, "hold": -0.03}


def test_worst_slack_in_the_other_order():
    worst = run.worst_slack(run.corner_slack(case("flow_corner_slack_fast_first.rpt")))
    assert worst == {"setup": 0.8, "hold": 0.22}


@pytest.mark.parametrize("name", ["flow_corner_slack_garbled.rpt", "flow_corner_slack_one_corner.rpt"])
def test_a_bad_corner_slack_report_fails(name):
    with pytest.raises(run.FlowFailed):
        run.corner_slack(case(name))


def test_an_empty_corner_slack_report_fails():
    with pytest.raises(run.FlowFailed):
        run.corner_slack("")


# POWER

def test_power_known_answer():
    power = run.corner_power(case("flow_finish_power.rpt"))
    assert power == pytest.approx({"slow": 6.35, "fast": 9.23})


def test_a_garbled_power_total_fails():
    with pytest.raises(run.FlowFailed):
        run.corner_power(case("flow_finish_power_garbled.rpt"))


def test_a_report_without_power_fails():
    with pytest.raises(run.FlowFailed):
        run.corner_power(case("flow_corner_slack.rpt"))


# ROUTE

def test_route_violations_are_read():
    assert run.route_violations({"detailedroute__route__drc_errors": 3}) == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "N/A"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": 2.5}])
def test_a_missing_or_odd_route_count_fails(metrics):
    with pytest.raises(run.FlowFailed):
        run.route_violations(metrics)


# DUTY_SEL HOLD

def with_duty_sel_delays(delays, name="flow_final_duty_sel.sdc"):
    lines = []
    for line in case(name).splitlines():
        for port, delay in delays.items():
            if line.startswith("set_output_delay") and "-min" in line and f"{{{port}}}" in line:
                line = f"set_output_delay {delay:.4f} -clock [get_clocks {{ref_clk}}] -min -add_delay [get_ports {{{port}}}]"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_duty_sel_hold_known_answer():
    assert run.duty_sel_hold(case("flow_final_duty_sel.sdc")) == pytest.approx(1.0)


@pytest.mark.parametrize("first, last", [(-1.5, -1.2), (-1.2, -1.5)])
def test_duty_sel_hold_takes_the_least_port(first, last):
    text = with_duty_sel_delays({"duty_sel[0]": first, "duty_sel[1]": -2.0, "duty_sel[2]": -2.0, "duty_sel[3]": last})
    assert run.duty_sel_hold(text) == pytest.approx(1.2)


def test_constraints_without_the_duty_sel_hold_fail():
    with pytest.raises(run.FlowFailed, match="0 ns past"):
        run.duty_sel_hold(case("flow_final_no_duty_sel_hold.sdc"))


@pytest.mark.parametrize("delay", [-0.5, 1.0])
def test_one_port_held_short_fails(delay):
    with pytest.raises(run.FlowFailed):
        run.duty_sel_hold(with_duty_sel_delays({"duty_sel[2]": delay}))


def test_a_port_without_a_minimum_output_delay_fails():
    text = "".join(line + "\n" for line in case("flow_final_duty_sel.sdc").splitlines()
                   if not ("-min" in line and "{duty_sel[3]}" in line))
    with pytest.raises(run.FlowFailed, match="duty_sel\\[3\\]"):
        run.duty_sel_hold(text)


@pytest.mark.parametrize("text", ["", "set_output_delay -1.0 -min [get_ports {duty_sel[0]}]\n"])
def test_garbled_or_empty_constraints_fail(text):
    with pytest.raises(run.FlowFailed):
        run.duty_sel_hold(text)


# WHOLE RUN FOLDER

def run_folder(tmp_path, setup_ws=1.2345, hold_ws=-0.03, power="flow_finish_power.rpt"):
    logs = tmp_path / "logs" / run.PLATFORM / run.DESIGN / "base"
    reports = tmp_path / "reports" / run.PLATFORM / run.DESIGN / "base"
    results = tmp_path / "results" / run.PLATFORM / run.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    shutil.copy(CASES / "flow_final_duty_sel.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / power, reports / "6_finish.rpt")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws,
        "finish__design__instance__count__stdcell": 2500, "finish__design__instance__area__stdcell": 25000.5,
        "finish__design__instance__count__class:tap_cell": 600, "finish__design__instance__area__class:tap_cell": 750.5,
        "finish__design__die__area": 51000.0,
    }))
    return tmp_path


def test_figures_of_a_run_folder(tmp_path):
    result = run.figures(run_folder(tmp_path))
    assert result["setup_slack_ns"] == 1.2345
    assert result["hold_slack_ns"] == -0.03
    assert result["setup_slack_fast_ns"] == 6.5
    assert result["route_violations"] == 0
    assert result["cells"] == 1900
    assert result["area_um2"] == 24250
    assert result["power_mw"] == pytest.approx(9.23)
    assert result["duty_sel_hold_ns"] == pytest.approx(1.0)


def test_a_corner_table_that_disagrees_with_the_metrics_fails(tmp_path):
    with pytest.raises(run.FlowFailed):
        run.figures(run_folder(tmp_path, setup_ws=0.5))


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_finish.rpt"])
def test_a_missing_report_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / "reports" / run.PLATFORM / run.DESIGN / "base" / name).unlink()
    with pytest.raises(run.FlowFailed):
        run.figures(folder)


def test_missing_final_constraints_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "results" / run.PLATFORM / run.DESIGN / "base" / "6_final.sdc").unlink()
    with pytest.raises(run.FlowFailed, match="6_final.sdc"):
        run.figures(folder)


def test_garbled_metrics_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "logs" / run.PLATFORM / run.DESIGN / "base" / "6_report.json").write_text('{"finish__timing')
    with pytest.raises(run.FlowFailed):
        run.figures(folder)
