#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import phase_error  # noqa: E402

OUTPUTS = ["out_i_p", "out_i_n", "out_q_p", "out_q_n"]
OUTPUT_PERIOD = 1 / 1.6e9
REF_PERIOD = 10e-9
CLK_EDGE = 100e-12
HIGH, LOW = 0.52, 0.48
TARGET_PCT = 2.0

# PINS RUN
# Two sets of duties, each held for SET_CYCLES output cycles and read over the last READ_CYCLES. In each set
# both rails of a pair have the same duty, and every output sees both duties.
SET_DUTIES = [(0.52, 0.52, 0.48, 0.48), (0.48, 0.48, 0.52, 0.52)]
SET_CYCLES = 10
READ_CYCLES = 7
DRIVER_EDGE = 40e-12
PINS_STEP = 5e-12
DRIVER = "sky130_fd_sc_hd__clkinv_16"

# STEPS RUN
# The filters' inputs step by STEP_FRACTION of vdd every STEP_CYCLES reference cycles, from INSIDE steps inside
# a threshold to OUTSIDE steps outside it and back. A step holds two plain and two swapped decisions. The
# window leans outward, because the residual offset moves every trip outward.
STEP_FRACTION = 0.001
INSIDE = 4
OUTSIDE = 7
STEP_CYCLES = 4
SETTLE_CYCLES = 2
SELECT_DELAY = 1.2e-9          # duty_sel changes this long after the rising edge of clk
LEVEL_DELAY = 2e-9
READ_DELAY = 5e-9              # duty_cmp is read this long after the edge that decided it
SWEEPS = [("high", HIGH, 0), ("low", LOW, 3)]   # threshold, ratio, output whose selection is used
MAX_STEP = 2e-9


class MeasurementError(ValueError):
    """The waveforms cannot give the figure."""


# MEASUREMENT

def crossings(time, value, level):
    """Rising and falling crossings of level, linearly interpolated."""
    rising = phase_error.rising_edges(time, value, level)
    falling = phase_error.rising_edges(time, -np.asarray(value, float), -level)
    return rising, falling


def pin_levels(time, value, vdd, start, stop):
    """Duty at vdd/2 and mean level over the whole cycles between start and stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (np.all(np.isfinite(value)) and len(time) == len(value)):
        raise MeasurementError("the pin's waveform is not a number")
    rising, falling = crossings(time, value, vdd / 2)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 3:
        raise MeasurementError(f"too few cycles at the pin between {start:.3e} and {stop:.3e} s")
    first, last = rising[0], rising[-1]
    lengths = np.diff(rising)
    if np.any(np.abs(lengths - np.median(lengths)) > 0.1 * np.median(lengths)):
        raise MeasurementError(f"the pin's cycles are unequal, from {lengths.min():.4e} to {lengths.max():.4e} s")
    high = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if len(fall) != 1:
            raise MeasurementError(f"{len(fall)} falling crossings in the cycle from {begin:.4e} s")
        high += fall[0] - begin
    inside = (time >= first) & (time <= last)
    span_time = np.concatenate([[first], time[inside], [last]])
    span_value = np.interp(span_time, time, value)
    mean = np.trapezoid(span_value, span_time) / (last - first)
    return high / (last - first), mean


def linear_map(duties, means):
    """mean = offset + slope * duty through two points, as (offset, slope)."""
    (d0, d1), (m0, m1) = duties, means
    if abs(d1 - d0) < 0.01:
        raise MeasurementError(f"the two duties {d0:.4f} and {d1:.4f} are too close to give a slope")
    slope = (m1 - m0) / (d1 - d0)
    if slope <= 0:
        raise MeasurementError(f"the mean falls as the duty rises ({slope:.4g} V)")
    return m0 - slope * d0, slope


def decisions(time, cmp, vdd, read_times):
    """duty_cmp at each read time as 0 or 1; a level between the rails cannot be read."""
    values = np.interp(read_times, time, cmp)
    between = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(between):
        raise MeasurementError(f"duty_cmp is between the rails at {read_times[between][0]:.4e} s")
    return (values >= 0.5 * vdd).astype(int)


def step_trips(levels, beyond, swapped, rising):
    """Trip levels of one sweep out and back, for every decision, the plain ones and the swapped ones.

    levels[j] is step j's level and beyond[j] its decisions (1 says beyond the threshold), swapped[j] marks
    the swapped ones. The sweep moves away from the threshold's safe side first: up for the high threshold
    (rising), down for the low one. A step trips when at least three quarters of its decisions say beyond,
    the 48-of-64 rule. Each crossing is taken halfway between the levels on either side of it, and the mean
    of the crossing on the way out and the one on the way back cancels the filter's lag.
    """
    levels = np.asarray(levels, float)
    turn = int(np.argmax(levels) if rising else np.argmin(levels))
    if turn == 0 or turn == len(levels) - 1:
        raise MeasurementError("the sweep does not go out and back")
    result = {}
    for name, chosen in (("all", None), ("plain", False), ("swapped", True)):
        trips = []
        for step in range(len(levels)):
            picked = [b for b, s in zip(beyond[step], swapped[step]) if chosen is None or s == chosen]
            if not picked:
                raise MeasurementError(f"step {step} has no {name} decision")
            trips.append(4 * sum(picked) >= 3 * len(picked))
        out = [j for j in range(turn + 1) if trips[j]]
        back = [j for j in range(turn, len(levels)) if not trips[j]]
        if not out or trips[0]:
            raise MeasurementError(f"the {name} decisions do not trip inside the sweep, or trip at its start")
        if not back or not trips[turn]:
            raise MeasurementError(f"the {name} decisions do not stop tripping on the way back")
        first_out, first_back = out[0], back[0]
        if any(not trips[j] for j in range(first_out, turn + 1)) or any(trips[j] for j in range(first_back, len(levels))):
            raise MeasurementError(f"the {name} decisions trip and clear more than once")
        # each crossing lies between the last level on one side and the first on the other
        crossing_out = (levels[first_out - 1] + levels[first_out]) / 2
        crossing_back = (levels[first_back - 1] + levels[first_back]) / 2
        result[name] = (crossing_out + crossing_back) / 2
    return result


def latest_edges(times, period, delay):
    """For each time, how long after the last rising edge of clk (at delay + n * period) it falls."""
    times = np.asarray(times, float)
    return (times - delay) - np.floor((times - delay) / period) * period


def decision_delays(time, cmp, vdd):
    """Least and largest delay of duty_cmp's changes after the rising edge of clk, as (least, largest)."""
    rising, falling = crossings(time, cmp, vdd / 2)
    changes = np.sort(np.concatenate([rising, falling]))
    changes = changes[changes > REF_PERIOD]
    if len(changes) < 2:
        raise MeasurementError("duty_cmp changes fewer than twice")
    delays = latest_edges(changes, REF_PERIOD, 0.0)
    return np.array([delays.min(), delays.max()])


def farthest(values, target):
    """The value farthest from target."""
    values = list(values)
    if not values:
        raise MeasurementError("no value to choose from")
    return max(values, key=lambda value: abs(value - target))


# DECKS

def header(corner):
    # abstol and vntol as in the closed loop, 4% less CPU here with the same decisions at fast
    return f"""{blocks.includes(corner)}
.option abstol=1e-10 vntol=1e-5
vdd vdd 0 {corner.vdd}"""


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def driver_source(name, duties, vdd):
    """Input of a kit inverter that gives its output the set duties, one set after the other."""
    points, time = [], 0.0
    for duty in duties:
        low_time = duty * OUTPUT_PERIOD          # the inverter's input is low while its output is high
        for _ in range(SET_CYCLES):
            points += [(time, vdd), (time + DRIVER_EDGE, 0.0), (time + low_time, 0.0),
                       (time + low_time + DRIVER_EDGE, vdd)]
            time += OUTPUT_PERIOD
    return f"v{name}_in {name}_in 0 pwl({pwl(points)})"


def pins_run(corner):
    """Each output's duty and mean at its pin, driven by a kit inverter into the monitor's own filter.

    The filter (duty_filter) is all that an output sees of the monitor, so the comparator behind it is left
    out of this run.
    """
    vdd = corner.vdd
    lines = []
    for index, name in enumerate(OUTPUTS):
        duties = [duty_set[index] for duty_set in SET_DUTIES]
        lines += [driver_source(name, duties, vdd),
                  f"x{name}_driver {name}_in 0 0 vdd vdd {name}_drive {DRIVER}",
                  f"v{name}_sense {name}_drive {name} 0",
                  f"c{name} {name} 0 {{100f+{blocks.CLKBUF_16_A}}}",
                  f"x{name}_filter {name} f_{index} 0 duty_filter"]
    starts = " ".join(f"v(x{name}_filter.mid)={vdd * SET_DUTIES[0][i]:.4f} v(f_{i})={vdd * SET_DUTIES[0][i]:.4f}"
                      for i, name in enumerate(OUTPUTS))
    stop = len(SET_DUTIES) * SET_CYCLES * OUTPUT_PERIOD
    saved = " ".join(f"v({name}) i(v{name}_sense) v(f_{i})" for i, name in enumerate(OUTPUTS))
    body = f"""{header(corner)}
{chr(10).join(lines)}
.ic {starts}
.tran {PINS_STEP} {stop:.6e} 0 {PINS_STEP}
.control
run
wrdata pins.txt {saved}
.endc"""
    blocks.ngspice(corner, "pins", body)
    time, columns = phase_error.read_wrdata(corner.folder / "pins.txt", 3 * len(OUTPUTS))
    figures, maps, power = {}, [], 0.0
    for index, name in enumerate(OUTPUTS):
        wave, current, filtered = columns[3 * index:3 * index + 3]
        duties, means = [], []
        for set_index in range(len(SET_DUTIES)):
            end = (set_index + 1) * SET_CYCLES * OUTPUT_PERIOD
            start = end - (READ_CYCLES + 0.5) * OUTPUT_PERIOD
            duty, mean = pin_levels(time, wave, vdd, start, end)
            duties.append(duty)
            means.append(mean)
            window = (time >= start) & (time <= end)
            # the filter has not settled to the pin's mean, so only the swing's own power is taken
            span = time[window][-1] - time[window][0]
            mean_current = np.trapezoid(current[window], time[window]) / span
            power += np.trapezoid((wave[window] - mean) * (current[window] - mean_current), time[window]) / span
            if set_index == 0:
                # the filter is still settling from its start, so its trend is taken out of the ripple
                trend = np.polyval(np.polyfit(time[window], filtered[window], 1), time[window])
                left = filtered[window] - trend
                figures[f"ripple_mv_{name}"] = (left.max() - left.min()) * 1e3
        maps.append(linear_map(duties, means))
        figures[f"pin_duty_pct_{name}"] = [100 * duty for duty in duties]
        figures[f"pin_mean_v_{name}"] = means
    return maps, power / len(SET_DUTIES), figures


def sweep_levels(ratio, vdd):
    """Levels of one sweep, out across the threshold and back."""
    sign = 1 if ratio > 0.5 else -1
    out = [vdd * (ratio + sign * STEP_FRACTION * step) for step in range(-INSIDE, OUTSIDE + 1)]
    return out + out[-2::-1]


def steps_run(corner):
    vdd = corner.vdd
    plan, cycle = [], SETTLE_CYCLES
    for name, ratio, output in SWEEPS:
        levels = sweep_levels(ratio, vdd)
        plan.append({"name": name, "ratio": ratio, "output": output, "levels": levels, "first": cycle})
        cycle += len(levels) * STEP_CYCLES + SETTLE_CYCLES
    total = cycle

    # level of the filters' inputs, held from the settling cycles of each sweep
    points = [(0.0, plan[0]["levels"][0])]
    for sweep in plan:
        for step, level in enumerate(sweep["levels"]):
            edge = (sweep["first"] + step * STEP_CYCLES) * REF_PERIOD + LEVEL_DELAY
            if step == 0:
                edge -= SETTLE_CYCLES * REF_PERIOD
            points += [(edge, points[-1][1]), (edge + 50e-12, level)]

    # selection: the sweep's output and threshold, and the swap on every other cycle
    select = {bit: [(0.0, 0.0)] for bit in range(4)}
    for cycle_index in range(total):
        sweep = [s for s in plan if s["first"] - SETTLE_CYCLES <= cycle_index][-1]
        bits = {0: sweep["output"] & 1, 1: sweep["output"] >> 1 & 1, 2: int(sweep["name"] == "low"), 3: cycle_index & 1}
        edge = cycle_index * REF_PERIOD + SELECT_DELAY
        for bit, level in bits.items():
            if select[bit][-1][1] != level * vdd:
                select[bit] += [(edge, select[bit][-1][1]), (edge + 50e-12, level * vdd)]
    sources = "\n".join(f"vsel{bit} sel{bit} 0 pwl({pwl(points_)})" for bit, points_ in select.items())
    start = plan[0]["levels"][0]
    ics = " ".join(f"v(xmonitor.xf{i}.mid)={start:.4f} v(xmonitor.f_{i})={start:.4f}" for i in range(4))
    stop = (total + 1) * REF_PERIOD
    body = f"""{header(corner)}
vpin pin 0 pwl({pwl(points)})
* clk starts high, in phi1, with its rising edges through half the supply at whole periods
vclk clk 0 pulse({vdd} 0 {REF_PERIOD / 2 - CLK_EDGE / 2} {CLK_EDGE} {CLK_EDGE} {REF_PERIOD / 2 - CLK_EDGE} {REF_PERIOD})
{sources}
xmonitor pin pin pin pin clk sel0 sel1 sel2 sel3 cmp vdd 0 duty_monitor
ccmp cmp 0 5f
.ic {ics}
.tran 20p {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata steps.txt v(cmp) i(vdd)
.endc"""
    blocks.ngspice(corner, "steps", body)
    time, (cmp, supply) = phase_error.read_wrdata(corner.folder / "steps.txt", 2)
    trips = {}
    for sweep in plan:
        first = sweep["first"]
        count = len(sweep["levels"]) * STEP_CYCLES
        # the decision of cycle n is made at the edge that ends it and read in the next cycle
        reads = (np.arange(first, first + count) + 1) * REF_PERIOD + READ_DELAY
        raw = decisions(time, cmp, vdd, reads)
        swap = np.arange(first, first + count) & 1
        low = int(sweep["name"] == "low")
        beyond = raw ^ swap ^ low
        steps = len(sweep["levels"])
        trips[sweep["name"]] = step_trips(sweep["levels"], beyond.reshape(steps, STEP_CYCLES),
                                          swap.reshape(steps, STEP_CYCLES).astype(bool), rising=sweep["name"] == "high")

    # supply power over the whole reference cycles after the first settling
    opening = SETTLE_CYCLES * REF_PERIOD
    closing = opening + np.floor((time[-1] - opening) / REF_PERIOD) * REF_PERIOD
    whole = (time >= opening) & (time <= closing)
    supply_power = -vdd * np.trapezoid(supply[whole], time[whole]) / (time[whole][-1] - time[whole][0])
    return trips, decision_delays(time, cmp, vdd), supply_power


def duty_pct(level, mapping):
    offset, slope = mapping
    return 100 * (level - offset) / slope


def main():
    corner = blocks.Corner.from_environment()
    started = blocks.children_cpu()
    maps, pin_power, pin_figures = pins_run(corner)
    trips, delays, supply_power = steps_run(corner)
    figures = {}
    high = [duty_pct(trips["high"]["all"], mapping) - 50 for mapping in maps]
    low = [50 - duty_pct(trips["low"]["all"], mapping) for mapping in maps]
    figures["trip_high_pct"] = farthest(high, TARGET_PCT)
    figures["trip_low_pct"] = farthest(low, TARGET_PCT)
    for name, ratio, output in SWEEPS:
        sign = 1 if name == "high" else -1
        for kind in ("plain", "swapped"):
            figures[f"trip_{name}_{kind}_pct"] = sign * (duty_pct(trips[name][kind], maps[output]) - 50)
        figures[f"offset_{name}_mv"] = (trips[name]["plain"] - trips[name]["swapped"]) / 2 * 1e3
        figures[f"trip_{name}_level_mv"] = (trips[name]["all"] - ratio * corner.vdd) * 1e3
    figures["offset_mv"] = farthest([figures["offset_high_mv"], figures["offset_low_mv"]], 0.0)
    figures["power_mw"] = (supply_power + pin_power) * 1e3
    figures["supply_power_mw"] = supply_power * 1e3
    figures["cmp_delay_min_ns"], figures["cmp_delay_max_ns"] = delays * 1e9
    for index, name in enumerate(OUTPUTS):
        figures[f"trip_high_pct_{name}"] = high[index]
        figures[f"trip_low_pct_{name}"] = low[index]
        figures[f"ripple_mv_{name}"] = pin_figures[f"ripple_mv_{name}"]
        for set_index, (duty, mean) in enumerate(zip(pin_figures[f"pin_duty_pct_{name}"], pin_figures[f"pin_mean_v_{name}"])):
            figures[f"pin_duty_pct_{name}_set{set_index + 1}"] = duty
            figures[f"pin_mean_v_{name}_set{set_index + 1}"] = mean
    figures["cpu_seconds"] = blocks.children_cpu() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationFailed, phase_error.WaveformError, MeasurementError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
