#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "benches" / "logic"

# The simulator's Python takes its path from this process
sys.path[:0] = [str(CASES), str(ROOT / "model")]
sys.dont_write_bytecode = True

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

TOP = "logic_top"
CASE_NAMES = [
    "normal_start_tt", "normal_start_slow", "normal_start_fast", "cal_impossible", "target_between_bands",
    "pumps_disabled", "vi_at_rail", "cycle_slip", "alarm_no_chatter", "alarm_two_counts", "band_off_research",
    "reference_pause", "monitor_onsets", "manual_band", "trim_nominal", "trim_code_0", "trim_code_63",
    "trim_beyond_0", "trim_beyond_63", "trim_manual", "trim_research", "duty_i_p_high", "duty_i_p_low",
    "duty_i_n_high", "duty_i_n_low", "duty_q_p_high", "duty_q_p_low", "duty_q_n_high", "duty_q_n_low",
    "duty_pair_same", "duty_offset_no_trip", "duty_check_halves", "duty_lock_loss",
]
DUTY_TRIPS = ["duty_i_p_high", "duty_i_p_low", "duty_i_n_high", "duty_i_n_low", "duty_q_p_high", "duty_q_p_low",
              "duty_q_n_high", "duty_q_n_low", "duty_pair_same"]
NEVER = 99999
FIGURE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.M)


class BenchFailed(RuntimeError):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder) / "logic"
        path.mkdir(parents=True, exist_ok=True)
        return path
    return Path(tempfile.mkdtemp(prefix="amrpll_logic_"))


def run(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchFailed(f"{command[0]} exited with {done.returncode}, see {folder / log_name}")
    return done.stdout


# RESET TEST

def sources(rtl):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise BenchFailed(f"no RTL found in {rtl}")
    return files


def reset_test(folder, rtl=ROOT / "rtl"):
    image = folder / "reset_test.vvp"
    files = [str(CASES / "reset_test.sv")] + [str(path) for path in sources(rtl)]
    run(["iverilog", "-g2012", "-I", str(rtl), "-o", str(image), "-s", "reset_test"] + files, folder,
        "reset_build.log")
    output = run(["vvp", "-n", str(image)], folder, "reset_test.log")
    return unknown_outputs(output)


def unknown_outputs(text):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise BenchFailed("the reset test printed no single reset_unknown_outputs line")
    return int(found[0])


# LOOP CASES

def loop_cases(folder, rtl=ROOT / "rtl", names=CASE_NAMES):
    results = folder / "cases.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=[CASES / "logic_top.sv", *sources(rtl)], includes=[rtl], hdl_toplevel=TOP,
                 build_dir=build, timescale=("1ns", "1ps"), always=True, log_file=folder / "cocotb_build.log")
    xml = runner.test(test_module="loop_cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                      extra_env={"LOGIC_RESULTS": str(results), "PYTHONDONTWRITEBYTECODE": "1"}, timescale=("1ns", "1ps"),
                      testcase=list(names), log_file=folder / "cocotb.log")
    tests, crashed = get_results(Path(xml))
    if tests != len(names) or crashed:
        raise BenchFailed(f"cocotb ran {tests} cases with {crashed} crashed, see {folder / 'cocotb.log'}")
    if not results.exists():
        raise BenchFailed("the cocotb cases wrote no results")
    cases = json.loads(results.read_text())
    missing = [name for name in names if name not in cases]
    if missing:
        raise BenchFailed(f"no result for {', '.join(missing)}")
    return cases


def figures(cases, unknown):
    """The bench's figures from the case results. A lock or alarm that never came counts as 99999 cycles."""
    missing = [name for name in CASE_NAMES if name not in cases]
    if missing:
        raise BenchFailed(f"no result for {', '.join(missing)}")
    lock_cycles = [cases[f"normal_start_{corner}"]["lock_cycles"] for corner in ("tt", "slow", "fast")]
    return {
        "failures": sum(not case["passed"] for case in cases.values()),
        "reset_unknown_outputs": unknown,
        "monitor_flag_cycles": min(cases["monitor_onsets"]["monitor_flag_cycles"], NEVER),
        "cal_fail_detected": cases["cal_impossible"]["cal_fail_detected"],
        "lock_detect_cycles": min(max(lock_cycles), NEVER),
        "duty_flag_cycles": min(max(cases[name]["duty_flag_cycles"] for name in DUTY_TRIPS), NEVER),
    }


def main():
    folder = work_folder()
    unknown = reset_test(folder)
    cases = loop_cases(folder)

    for name in CASE_NAMES:
        case = cases[name]
        print(f"{'PASS' if case['passed'] else 'FAIL'} {name}: {case['detail']}")
    for name, value in figures(cases, unknown).items():
        print(f"{name} = {value:g}")
    print(f"cpu_seconds = {sum(os.times()[:4]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailed, OSError, ValueError, KeyError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
