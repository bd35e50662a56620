#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "amrpll_logic"
CORNERS = ("slow", "fast")

# The duty comparator decides on the reference edge with the selection of the cycle before, so every
# duty_sel port must be constrained to change no sooner than this after the edge
DUTY_SEL_PORTS = tuple(f"duty_sel[{bit}]" for bit in range(4))
DUTY_SEL_HOLD_NS = 1.0
OUTPUT_DELAY = re.compile(r"^set_output_delay (\S+) -clock \[get_clocks \{(\S+)\}\] -(min|max)( -add_delay)? "
                          r"\[get_ports \{(\S+)\}\]$")


class FlowFailed(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowFailed(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowFailed(f"{what} is not finite: {text!r}")
    return value


# REPORTS

def corner_slack(text):
    """Setup and hold slack in ns at each corner, from the table that corner_slack.tcl writes."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise FlowFailed("the corner slack report has no header")
    slack = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] in slack:
            raise FlowFailed(f"unreadable corner slack line: {' '.join(fields)}")
        slack[fields[0]] = {"setup": number(fields[1], f"setup slack at {fields[0]}"),
                            "hold": number(fields[2], f"hold slack at {fields[0]}")}
    if sorted(slack) != sorted(CORNERS):
        raise FlowFailed(f"the corner slack report holds {sorted(slack)}, not {list(CORNERS)}")
    return slack


def worst_slack(slack):
    return {check: min(slack[corner][check] for corner in CORNERS) for check in ("setup", "hold")}


def corner_power(text):
    """Total power in mW at each corner, from the report_power tables of the final report."""
    power = {}
    corner = None
    for line in text.splitlines():
        heading = re.match(r"^Corner: (\S+)$", line.strip())
        if heading:
            corner = heading.group(1)
            continue
        fields = line.split()
        if corner and fields and fields[0] == "Total":
            if len(fields) != 6 or not fields[5].endswith("%"):
                raise FlowFailed(f"unreadable power total at {corner}: {line.strip()}")
            power[corner] = number(fields[4], f"total power at {corner}") * 1e3
            corner = None
    if sorted(power) != sorted(CORNERS):
        raise FlowFailed(f"the final report gives power at {sorted(power)}, not {list(CORNERS)}")
    return power


def duty_sel_hold(text):
    """Time that the final constraints hold every duty_sel port past the edge of ref_clk, ns.

    That is the least of the ports' minimum output delays with the sign turned, and it must reach
    DUTY_SEL_HOLD_NS, or the hold slack would not cover the duty comparator.
    """
    delays = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_output_delay") or "duty_sel" not in line:
            continue
        found = OUTPUT_DELAY.match(line)
        if not found:
            raise FlowFailed(f"unreadable output delay: {line}")
        value, clock, side, _, port = found.groups()
        if side != "min":
            continue
        if clock != "ref_clk" or port not in DUTY_SEL_PORTS or port in delays:
            raise FlowFailed(f"unexpected minimum output delay: {line}")
        delays[port] = number(value, f"minimum output delay of {port}")
    missing = [port for port in DUTY_SEL_PORTS if port not in delays]
    if missing:
        raise FlowFailed(f"no minimum output delay on {', '.join(missing)}")
    held = 0.0 - max(delays.values())
    if held < DUTY_SEL_HOLD_NS - 1e-9:
        raise FlowFailed(f"the constraints hold duty_sel {held:g} ns past the reference edge, not {DUTY_SEL_HOLD_NS:g}")
    return held


def metric(metrics, key):
    if key not in metrics:
        raise FlowFailed(f"the flow's metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowFailed(f"the metric {key} is not a number: {value!r}")
    return value


def route_violations(metrics):
    count = metric(metrics, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise FlowFailed(f"the route violation count is not a count: {count!r}")
    return int(count)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowFailed(f"missing report {path}") from None
    except json.JSONDecodeError as error:
        raise FlowFailed(f"unreadable report {path}: {error}") from None


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowFailed(f"missing report {path}") from None


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    worst = worst_slack(slack)
    power = corner_power(read_text(reports / "6_finish.rpt"))
    route = read_json(logs / "5_2_route.json")
    final = read_json(logs / "6_report.json")

    # The flow's own worst slack covers both corners, so it must agree with the table
    for check in ("setup", "hold"):
        flow_worst = metric(final, f"finish__timing__{check}__ws")
        if abs(flow_worst - worst[check]) > 1e-3:
            raise FlowFailed(f"{check} slack {worst[check]} ns from the corner table, {flow_worst} ns from the metrics")

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    result["setup_slack_ns"] = worst["setup"]
    result["hold_slack_ns"] = worst["hold"]
    result["route_violations"] = route_violations(route)
    result["duty_sel_hold_ns"] = duty_sel_hold(read_text(results / "6_final.sdc"))

    # Well taps are left out, and the fill cells are not in the stdcell figures
    taps = "finish__design__instance__{}__class:tap_cell"
    result["cells"] = int(metric(final, "finish__design__instance__count__stdcell") - metric(final, taps.format("count")))
    result["area_um2"] = metric(final, "finish__design__instance__area__stdcell") - metric(final, taps.format("area"))
    result["die_area_um2"] = metric(final, "finish__design__die__area")
    for corner in CORNERS:
        result[f"power_{corner}_mw"] = power[corner]
    result["power_mw"] = max(power.values())
    return result


# FLOW

def work_folder(out):
    if out:
        base = Path(out)
    elif os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        base = ROOT / "build" / "flow"
    return base.resolve() / "orfs"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowFailed("FLOW_HOME does not point at the OpenROAD flow")

    # Nothing from an earlier run is reused
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowFailed(f"the flow exited with {done.returncode}, see {work / 'flow.log'}")
    return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="folder for the run (default: $SIGNOFF_DIR/flow or build/flow)")
    work = work_folder(parser.parse_args().out)

    seconds = run_flow(work)
    result = figures(work)
    result["run_seconds"] = round(seconds)
    result["cpu_seconds"] = round(sum(os.times()[:4]))
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowFailed, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
