#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import phase_error  # noqa: E402
from phase_error import WaveformError  # noqa: E402

WAVEFORMS = "quadrature.txt"
# out_i_p and out_q_p single-ended, the divider's I and Q differential, the clock differential, the supply,
# then out_i_n and out_q_n
COLUMNS = 8
START_UP = 7e-9                 # after the clock gates have settled; the IP's deck passes its own with --start-ns
RAILS = ("i_p", "q_p", "i_n", "q_n")
CYCLES = 6
RATIO = 2
RATIO_TOLERANCE = 1e-3


def falling_edges(time, value, level):
    return phase_error.rising_edges(time, -np.asarray(value, float), -level)


def spacings(time, in_phase, quadrature_phase, level, start=START_UP, cycles=CYCLES):
    """The four quarter-period spacings in degrees less 90, and the period, over `cycles` output cycles.

    The spacings run from rising I to rising Q, to falling I, to falling Q and back to rising I.
    """
    i_rise = phase_error.rising_edges(time, in_phase, level)
    i_rise = i_rise[i_rise >= start]
    if len(i_rise) < cycles + 1:
        raise WaveformError(f"{len(i_rise)} rising I edges after {start * 1e9:g} ns, "
                            f"fewer than the {cycles + 1} that {cycles} output cycles need")
    i_rise = i_rise[:cycles + 1]

    # The output period is measured, not taken from the nominal 1.6 GHz.
    period = (i_rise[-1] - i_rise[0]) / cycles

    # Each edge's mean delay from rising I, folded into one period, so that an edge lost at
    # start-up cannot move it a cycle.
    positions = [0.0]
    for name, edges in (("rising Q", phase_error.rising_edges(time, quadrature_phase, level)),
                        ("falling I", falling_edges(time, in_phase, level)),
                        ("falling Q", falling_edges(time, quadrature_phase, level))):
        edges = edges[edges >= i_rise[0]]
        if len(edges) < cycles:
            raise WaveformError(f"{len(edges)} {name} edges after {i_rise[0] * 1e9:g} ns, "
                                f"fewer than the {cycles} that {cycles} output cycles need")
        delay = np.mean(edges[:cycles]) - np.mean(i_rise[:cycles])
        positions.append(delay - period * math.floor(delay / period))
    positions.append(period)
    errors = [(later - earlier) / period * 360 - 90 for earlier, later in zip(positions, positions[1:])]
    return errors, period, (i_rise[0], i_rise[-1])


def duty(time, value, level, start, period, cycles=CYCLES):
    """Share of the period, in percent, for which a rail stays above `level`, over `cycles` cycles."""
    rises = phase_error.rising_edges(time, value, level)
    rises = rises[rises >= start][:cycles]
    falls = falling_edges(time, value, level)
    if len(rises) < cycles:
        raise WaveformError(f"{len(rises)} rising edges of a rail after {start * 1e9:g} ns, fewer than {cycles}")
    falls = falls[falls > rises[0]][:cycles]
    if len(falls) < cycles:
        raise WaveformError(f"{len(falls)} falling edges of a rail after {rises[0] * 1e9:g} ns, fewer than {cycles}")
    return 100 * float(np.mean(falls - rises)) / period


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors, key=abs)


def quadrature(time, out_i_p, out_q_p, divider_i, divider_q, clock, supply, out_i_n=None, out_q_n=None,
               start=START_UP, cycles=CYCLES):
    """Figures of one run: the outputs' rails at half the supply, the divider's outputs at zero."""
    level = float(np.mean(supply)) / 2
    errors, period, (first, last) = spacings(time, out_i_p, out_q_p, level, start, cycles)
    rails = dict(zip(RAILS, (out_i_p, out_q_p, out_i_n, out_q_n)))
    duties = {name: duty(time, rail, level, start, period, cycles) for name, rail in rails.items() if rail is not None}
    divider_errors, divider_period, _ = spacings(time, divider_i, divider_q, 0.0, start, cycles)

    window = (time >= first) & (time <= last)
    clock_edges = phase_error.rising_edges(time[window], clock[window], 0.0)
    if len(clock_edges) < 2:
        raise WaveformError(f"{len(clock_edges)} clock rising edges within the {cycles} output cycles")
    input_period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)
    swing = (np.max(clock[window]) - np.min(clock[window])) / 2
    return {"error_deg": worst(errors), "spacings_deg": errors,
            "divider_error_deg": worst(divider_errors), "divider_spacings_deg": divider_errors,
            "period_ps": period * 1e12, "divide_ratio": period / input_period, "clock_swing_v": swing,
            "divider_period_ps": divider_period * 1e12, "divider_ratio": divider_period / input_period,
            "duty_pct": duties}


def main(arguments):
    # The divider's own configuration judges the divider at its own outputs, loaded by the buffers
    usage = "usage: quadrature_error.py [--divider] [--start-ns NS] [WRDATA_FILE]"
    at_divider = "--divider" in arguments[1:]
    arguments = [arguments[0]] + [argument for argument in arguments[1:] if argument != "--divider"]
    start = START_UP
    if "--start-ns" in arguments:
        index = arguments.index("--start-ns")
        try:
            start = float(arguments[index + 1]) * 1e-9
        except (IndexError, ValueError):
            print(usage, file=sys.stderr)
            return 2
        del arguments[index:index + 2]
    if len(arguments) > 2:
        print(usage, file=sys.stderr)
        return 2
    if len(arguments) == 2:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVEFORMS
    else:
        print("quadrature_error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        time, columns = phase_error.read_wrdata(path, COLUMNS)
        result = quadrature(time, *columns, start=start)
    except WaveformError as error:
        print(f"quadrature_error: {error}", file=sys.stderr)
        return 1

    # The divider's own deck judges the divider's own period, because its buffers have not settled
    period, ratio = (result["divider_period_ps"], result["divider_ratio"]) if at_divider else \
        (result["period_ps"], result["divide_ratio"])
    print(f"period_ps = {period:.4f}")
    print(f"divide_ratio = {ratio:.5f}")
    print(f"clock_swing_v = {result['clock_swing_v']:.4f}")
    if not abs(ratio - RATIO) <= RATIO_TOLERANCE:
        print(f"quadrature_error: the output period is {ratio:.5f} input periods, not {RATIO}", file=sys.stderr)
        return 1
    if not at_divider:
        for number, value in enumerate(result["spacings_deg"], 1):
            print(f"spacing_{number}_deg = {value:.4f}")
    for number, value in enumerate(result["divider_spacings_deg"], 1):
        print(f"divider_spacing_{number}_deg = {value:.4f}")
    print(f"divider_error_deg = {result['divider_error_deg']:.4f}")
    duty_errors = [value - 50 for value in result["duty_pct"].values()]
    if at_divider:
        print(f"error_deg = {result['divider_error_deg']:.4f}")
    else:
        for name, value in result["duty_pct"].items():
            print(f"duty_{name}_pct = {value:.4f}")
        print(f"duty_error_pct = {worst(duty_errors):.4f}")
        print(f"error_deg = {result['error_deg']:.4f}")
    figures = [result["divider_error_deg"]] if at_divider else \
        [result["error_deg"], result["divider_error_deg"], *result["spacings_deg"], *duty_errors]
    return 0 if all(math.isfinite(value) for value in figures) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
