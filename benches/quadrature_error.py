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

WAVEFORMS = "quadrature.txt"   # written by the deck: I, Q and the clock, each differential
START_UP = 8e-9                # the clock gates' offset from the operating point has decayed
CYCLES = 16
RATIO = 2
RATIO_TOLERANCE = 1e-3


def edges_after(time, value, start):
    edges = phase_error.rising_edges(time, value, 0.0)
    return edges[edges >= start]


def quadrature(time, in_phase, quadrature_phase, clock, start=START_UP, cycles=CYCLES):
    """error_deg, period_ps, divide_ratio and clock_swing_v over the first `cycles` output cycles after `start`."""
    i_edges = edges_after(time, in_phase, start)
    q_edges = edges_after(time, quadrature_phase, start)
    if len(i_edges) < cycles + 1 or len(q_edges) < cycles:
        raise WaveformError(f"{len(i_edges)} I and {len(q_edges)} Q rising edges after {start * 1e9:g} ns, "
                            f"fewer than the {cycles + 1} and {cycles} that {cycles} output cycles need")
    i_edges, q_edges = i_edges[:cycles + 1], q_edges[:cycles]

    # The output period is measured, not taken from the nominal 1.6 GHz.
    period = (i_edges[-1] - i_edges[0]) / cycles

    clock_edges = edges_after(time, clock, i_edges[0])
    clock_edges = clock_edges[clock_edges <= i_edges[-1]]
    if len(clock_edges) < 2:
        raise WaveformError(f"{len(clock_edges)} clock rising edges within the {cycles} output cycles")
    input_period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)

    # Fold the mean delay into one period, so a Q edge miscounted at start-up cannot move it a cycle.
    delay = np.mean(q_edges) - np.mean(i_edges[:cycles])
    folded = delay - period * math.floor(delay / period)
    window = (time >= i_edges[0]) & (time <= i_edges[-1])
    swing = (np.max(clock[window]) - np.min(clock[window])) / 2
    return {"error_deg": folded / period * 360 - 90, "period_ps": period * 1e12,
            "divide_ratio": period / input_period, "clock_swing_v": swing}


def main(arguments):
    if len(arguments) > 2:
        print("usage: quadrature_error.py [WRDATA_FILE]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVEFORMS
    else:
        print("quadrature_error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        time, (in_phase, quadrature_phase, clock) = phase_error.read_wrdata(path, 3)
        result = quadrature(time, in_phase, quadrature_phase, clock)
    except WaveformError as error:
        print(f"quadrature_error: {error}", file=sys.stderr)
        return 1

    print(f"period_ps = {result['period_ps']:.4f}")
    print(f"divide_ratio = {result['divide_ratio']:.5f}")
    print(f"clock_swing_v = {result['clock_swing_v']:.4f}")
    if not abs(result["divide_ratio"] - RATIO) <= RATIO_TOLERANCE:
        print(f"quadrature_error: the output period is {result['divide_ratio']:.5f} input periods, not {RATIO}",
              file=sys.stderr)
        return 1
    print(f"error_deg = {result['error_deg']:.4f}")
    return 0 if math.isfinite(result["error_deg"]) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
