import math
import sys

import numpy as np


class WaveformError(ValueError):
    """The waveform cannot give a phase error."""


def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...])."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise WaveformError(f"{path}: expected {2 * columns} columns of time and value, found {table.shape[1]} in {table.shape[0]} rows")
    time = table[:, 0]
    for index in range(1, columns):
        if not np.array_equal(table[:, 2 * index], time):
            raise WaveformError(f"{path}: the time columns differ")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not a number")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError(f"{path}: time does not increase")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def rising_edges(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(reference, feedback, period):
    """e(k) = t(fb) - t(ref) for each reference edge, pairing the feedback edge nearest to it.

    Feedback edges earlier than half a period before the first reference edge are start-up edges
    and are not paired. A reference edge with no feedback edge within half a period is a slip.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if len(reference) == 0 or len(feedback) == 0:
        raise WaveformError("no reference or no feedback edges")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            if edge > feedback[-1]:
                break
            raise WaveformError(f"no feedback edge within half a period of the reference edge at {edge:.4e} s")
        errors.append(nearest - edge)
    if not errors:
        raise WaveformError("no reference edge has a feedback edge near it")
    return np.array(errors)


def settled(errors, count=20):
    """Largest deviation from the mean over the last `count` errors, and that mean."""
    errors = np.asarray(errors, float)
    if len(errors) < count:
        raise WaveformError(f"{len(errors)} reference cycles, fewer than the {count} that the settled error needs")
    tail = errors[-count:]
    mean = float(np.mean(tail))
    return float(np.max(np.abs(tail - mean))), mean


def figures(time, reference, feedback, vdd, period, count=20):
    """step_ps, settled_error_ps and static_offset_ps of a closed-loop run."""
    errors = phase_errors(rising_edges(time, reference, vdd / 2), rising_edges(time, feedback, vdd / 2), period)
    deviation, mean = settled(errors, count)
    return {"step_ps": errors[0] * 1e12, "settled_error_ps": deviation * 1e12, "static_offset_ps": mean * 1e12,
            "cycles": len(errors)}, errors



def read_sequences(path):
    """Transistor and model e(k) from a two-column phase_error.txt."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.shape[0] < 1 or table.shape[1] != 2:
        raise WaveformError(f"{path}: expected two columns of e(k), found {table.shape[1]} in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not a number")
    return table[:, 0], table[:, 1]


def largest_gap(transistors, model, step):
    """Largest cycle-by-cycle gap between two e(k) sequences, in percent of the step."""
    transistors, model = np.asarray(transistors, float), np.asarray(model, float)
    if transistors.ndim != 1 or transistors.shape != model.shape or len(transistors) == 0:
        raise WaveformError(f"the sequences differ in length ({transistors.shape} and {model.shape}) or are empty")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise WaveformError("a phase error of the comparison is not a number")
    if not math.isfinite(step) or step == 0:
        raise WaveformError(f"the step {step} cannot scale the gap")
    return float(np.max(np.abs(transistors - model)) / abs(step) * 100)


def drift(errors, count=20):
    """Slope of a straight line fitted to the last `count` errors, per reference cycle."""
    errors = np.asarray(errors, float)
    if len(errors) < count or count < 2:
        raise WaveformError(f"{len(errors)} reference cycles, fewer than the {count} that the drift needs")
    tail = errors[-count:]
    if not np.all(np.isfinite(tail)):
        raise WaveformError("a phase error of the drift is not a number")
    return float(np.polyfit(np.arange(count), tail, 1)[0])

def main(arguments):
    if len(arguments) != 4:
        print("usage: phase_error.py WRDATA_FILE VDD PERIOD_S", file=sys.stderr)
        return 2
    try:
        time, (reference, feedback) = read_wrdata(arguments[1])
        result, _ = figures(time, reference, feedback, float(arguments[2]), float(arguments[3]))
    except (WaveformError, ValueError) as error:
        print(f"phase_error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if not isinstance(value, int) else f"{name} = {value}")
    return 0 if all(math.isfinite(value) for value in result.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
