#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import phase_error  # noqa: E402

REF_PERIOD = 10e-9
EDGE = 40e-12            # source rise and fall
SOURCE_OHMS = 50
FIRST_EDGE = 3e-9        # first reference edge at the source
COMPLIANCE = (0.3, 1.4)
REPORTED = (0.3, 0.9, 1.4)
TABLE_POINTS = 30
MATCH_STEP = 0.05
LEG_RATIO = 1 / 40       # calibration leg of the proportional pump
LEG_SWING = 0.1          # vp either side of vcm during the gain measurement

# PFD CHARGE RUNS
CHARGE_CYCLES = 3        # the last full cycle is integrated
SKEW_TAIL = 1e-9         # the skew run stops this long after the later source edge
CHARGE_STEP = 10e-12
QUIET_LEAD = 3e-9        # a cycle's window opens this long before its reference edge
RUN_TAIL = 0.1e-9        # a run stops this long after its last window closes
E0_TOLERANCE = 0.01e-15  # integral pump's net charge a cycle left at e0

# RIPPLE RUNS
RIPPLE_STEP = 12.5e-12   # the largest step of the tank curves, so Kv and the ripple see the same tank
SETTLE_CYCLES = 4
RIPPLE_CYCLES = 4
RIPPLE_TAIL = 0.5e-9     # the ripple window opens from the buffered reference edge, up to 0.15 ns late
HARMONICS = 8
KV_DELTA = 0.05          # vp either side of the lock point for Kvp
VI_SPREAD = 0.1          # vi either side of vmid for the lock vi
LOCK_CURVE_TIME = 14.5e-9  # the last crossing that tank_frequency reads comes by 13.8 ns near 3.2 GHz
TANK_PERIOD = 1 / 3.2e9  # boxcar that takes the tank's own harmonics off vp and vi
WELL_FREQUENCY = 6.4e9   # the tank's common mode on the varactor wells
BARE_WELL_RIPPLE = (35e-3, 12e-3)  # on vp and vi in the tt run with the wells straight on the filter
SUPPLY_OFFSET = "VDD_CP_OFFSET_MV"  # vdd_cp less vdd_bias, mV, for the split-supply case; unset in CI
TRIM_CODE = "PUMP_TRIM_CODE"  # cp_trim code of both pumps, for runs away from the nominal code; unset in CI

# Every operating point of these decks ends in gmin stepping, because Newton alone does not converge even
# from the previous point of a sweep. Going to it at once, in steps of 3 rather than 10, cuts the table
# runs by about a third and lands on the same point.
OP_OPTIONS = ".option noopiter gminfactor=3"

# Top-level wire estimates (circuits/pll.spice)
TOP_WIRES = """cw_vp vp 0 4f
cw_vi vi 0 4f
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_ref ref 0 5f
cw_fb fb 0 8f
cw_vcm vcm 0 6f"""


class OutputError(blocks.SimulationFailed):
    """An ngspice run left output that cannot be read."""


# READING NGSPICE OUTPUT

def read_points(log, tag, count, fields):
    """Rows `tag index value...` from a log, indexed 0 to count - 1, each with `fields` finite numbers."""
    rows = {}
    for line in log.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 2 or not parts[1].isdigit():
            raise OutputError(f"{tag}: cannot read the line '{line.strip()}'")
        try:
            values = [float(part) for part in parts[2:]]
        except ValueError:
            raise OutputError(f"{tag}: cannot read the line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise OutputError(f"{tag}: a value is not a number in '{line.strip()}'")
        rows[int(parts[1])] = values
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise OutputError(f"{tag}: no result for points {missing}")
    return [rows[index] for index in range(count)]


def read_table(path, columns):
    """Scale and `columns` vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise OutputError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise OutputError(f"{path}: fewer than two rows")
    try:
        table = np.array([[float(part) for part in line.split()] for line in lines[1:]])
    except ValueError:
        raise OutputError(f"{path}: a row cannot be read") from None
    if table.ndim != 2 or table.shape[1] != columns + 1:
        raise OutputError(f"{path}: expected {columns + 1} columns of scale and values")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise OutputError(f"{path}: a value is not a number or time does not increase")
    return table[:, 0], [table[:, index + 1] for index in range(columns)]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    sign = 1 if rising else -1
    return phase_error.rising_edges(time, sign * np.asarray(value, float), sign * level)


def first_after(edges, start, name):
    later = edges[edges >= start]
    if later.size == 0:
        raise OutputError(f"no {name} edge after {start * 1e9:.2f} ns")
    return float(later[0])


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise OutputError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


# SPUR ARITHMETIC

def harmonics(time, value, start, period, cycles, count):
    """Complex peak amplitude of value at n / period for n = 1 to count, over whole periods from start.

    A straight line is fitted with the harmonics, so a slow drift of the node does not show as ripple.
    """
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise OutputError(f"the ripple window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    grid = start + (np.arange(cycles * 400) + 0.5) * period / 400
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * np.outer((grid - start) / period, np.arange(1, count + 1))
    basis = np.hstack([np.ones((grid.size, 1)), ((grid - start) / period)[:, None], np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, sampled, rcond=None)[0]
    return fit[2:2 + count] - 1j * fit[2 + count:]


def sidebands_dbc(kvp, kvi, ripple_vp, ripple_vi, f_ref):
    """Sideband level of each harmonic, dBc, from the phasors of vp and vi (V peak) and the gains (Hz/V).

    A frequency ripple of peak F at n * f_ref gives sidebands of F / (2 n f_ref) each.
    """
    ripple_vp, ripple_vi = np.asarray(ripple_vp, complex), np.asarray(ripple_vi, complex)
    if ripple_vp.shape != ripple_vi.shape or ripple_vp.size == 0:
        raise ValueError("vp and vi need the same, non-zero number of harmonics")
    order = np.arange(1, ripple_vp.size + 1)
    deviation = np.abs(kvp * ripple_vp + kvi * ripple_vi)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(deviation / (2 * order * f_ref))


def at_outputs(level):
    """Sideband level at the 1.6 GHz outputs, where the divide by 2 halves the deviation."""
    return level - 20 * math.log10(2)


def worst(levels):
    """Highest level and its harmonic number (1 for the first)."""
    levels = np.asarray(levels, float)
    if levels.size == 0 or np.any(np.isnan(levels)):
        raise ValueError("no sideband levels to pick from")
    index = int(np.argmax(levels))
    return float(levels[index]), index + 1


def mismatch_pct(up, down):
    """Largest |up - down| as a share of their mean, percent."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0 or np.any(up + down <= 0):
        raise ValueError("up and down need the same, non-zero number of positive currents")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def switching_charge(net, offset, reset, up, down, leakage, period=REF_PERIOD):
    """What a cycle's net charge (C) holds beyond the pump currents over their on-times and the leakage.

    With the feedback late (offset > 0) UP is on for reset + offset and DN for reset, and the other way
    round with it early. The leakage flows for the rest of the period.
    """
    pumped = up * (reset + max(offset, 0)) - down * (reset + max(-offset, 0))
    return net - pumped - leakage * (period - reset - abs(offset))


def locked_offset(at_zero, up, down):
    """Phase offset e0 (s) at which a pump whose net charge a cycle is at_zero (C) at e = 0 nets nothing.

    With the feedback late (e > 0) the up current runs e longer, and with it early the down current does.
    """
    slope = up if at_zero < 0 else down
    if slope <= 0:
        raise ValueError("the pump has no current to cancel its offset charge")
    return -at_zero / slope


# DECK PIECES

def pump_supply(corner):
    """Node of the PFD, pumps and filter, and its own source when SUPPLY_OFFSET moves it off vdd.

    With the offset unset or zero every deck is the one the sign-off runs use.
    """
    text = os.environ.get(SUPPLY_OFFSET, "0")
    try:
        offset = float(text) * 1e-3
    except ValueError:
        raise ValueError(f"{SUPPLY_OFFSET} = '{text}' is not a number of millivolts") from None
    if not abs(offset) <= 0.1:
        raise ValueError(f"{SUPPLY_OFFSET} = '{text}' lies outside 100 mV")
    if offset == 0:
        return "vdd", ""
    return "vdd_cp", f"vdd_cp vdd_cp 0 {corner.vdd + offset:.6f}\n"


def trim_code_from_environment():
    """The trim code that TRIM_CODE names, or the nominal code when it is unset."""
    text = os.environ.get(TRIM_CODE, "").strip()
    if not text:
        return blocks.TRIM_NOMINAL
    try:
        code = int(text)
    except ValueError:
        raise ValueError(f"{TRIM_CODE} = '{text}' is not a whole number") from None
    blocks.trim_ratio(code)
    return code


def bias_with_loads(corner, code=None):
    """The bias cell at a trim code (the corner's own unless given), with the outputs that feed no pump held
    at their loads' levels."""
    vdd = corner.vdd
    return f"""* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
{blocks.trim_nodes(corner.trim if code is None else code, vdd)}
xbias bias_en bias_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {blocks.TRIM_PORTS} vdd 0 bias
vload_vco ib_vco 0 0.8
vload_div ib_div 0 0.8
vload_bufi ib_bufi 0 0.8
vload_bufq ib_bufq 0 0.8"""


def clocks(corner, offset):
    """Reference and feedback from pulse sources through 50 ohm into kit buffers, fb late by offset."""
    vdd, high = corner.vdd, REF_PERIOD / 2 - EDGE
    return f"""* REFERENCE AND FEEDBACK
vref_source ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE} {EDGE} {high:.6e} {REF_PERIOD})
rref_source ref_source ref_in {SOURCE_OHMS}
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vfb_source fb_source 0 pulse(0 {vdd} {FIRST_EDGE + offset:.6e} {EDGE} {EDGE} {high:.6e} {REF_PERIOD})
rfb_source fb_source fb_in {SOURCE_OHMS}
xfb_buffer fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2"""


def pumps(corner, out_p, out_i):
    vdd = corner.vdd
    supply, source = pump_supply(corner)
    return f"""* PFD AND PUMPS
{source}vcp_en cp_en_source 0 {vdd}
xcp_en_driver cp_en_source 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
xpfd ref fb up upb dn dnb cp_en {supply} 0 pfd
vkv_src kv_src 0 0
vkv_snk kv_snk 0 0
xcpp up upb dn dnb {out_p} bias_en ib_cpp kv_src kv_snk {supply} 0 cp
xcpi up upb dn dnb {out_i} bias_en ib_cpi 0 0 {supply} 0 cp ratio=0.1"""


def check_offset(offset):
    if not -REF_PERIOD / 4 < offset < REF_PERIOD / 4:
        raise ValueError(f"phase offset {offset * 1e12:.0f} ps is outside a quarter of the reference period")


# STATIC CURRENTS

def pump_tables(corner, vcm, vmid, voltages=None, name="pump_tables", code=None):
    """Up and down currents of both pumps against their output voltage, the output forced by a source.

    up and down are steered by static levels through kit buffers, and the pumps run from the bias cell.
    """
    vdd = corner.vdd
    supply, source = pump_supply(corner)
    if voltages is None:
        voltages = np.linspace(0.1, vdd - 0.1, TABLE_POINTS)
    voltages = np.asarray(sorted(set(float(v) for v in voltages)))
    if voltages.size == 0 or voltages[0] < 0 or voltages[-1] > vdd:
        raise ValueError("the table voltages must lie within the supply")

    states = {"up": (vdd, 0, 0, vdd), "down": (0, vdd, vdd, 0)}
    lines = []
    for state, levels in states.items():
        for pin, level in zip(("up", "upb", "dn", "dnb"), levels):
            lines.append(f"alter vs_{pin} dc = {level}")
        for index, voltage in enumerate(voltages):
            lines.append(f"""alter vforce_p dc = {voltage:.6f}
alter vforce_i dc = {voltage:.6f}
op
let current_p = i(vforce_p)
let current_i = i(vforce_i)
echo {state} {index} $&current_p $&current_i
destroy all""")
    steering = "\n".join(f"vs_{name} s_{name} 0 0\nxs_{name} s_{name} 0 0 {supply} {supply} {name} sky130_fd_sc_hd__buf_2"
                         for name in ("up", "upb", "dn", "dnb"))
    log = blocks.ngspice(corner, name, f"""{blocks.includes(corner)}
{OP_OPTIONS}
{bias_with_loads(corner, code)}
.nodeset v(vcm)={vcm} v(vmid)={vmid}

* STEERING
{steering}

* PUMPS WITH THEIR OUTPUTS FORCED
{source}xcpp up upb dn dnb out_p bias_en ib_cpp 0 0 {supply} 0 cp
xcpi up upb dn dnb out_i bias_en ib_cpi 0 0 {supply} 0 cp ratio=0.1
vforce_p out_p 0 0.9
vforce_i out_i 0 0.9

.control
{chr(10).join(lines)}
.endc""")

    # i(vforce) is the current the pump pushes into the forced node
    up = np.array(read_points(log, "up", voltages.size, 2))
    down = -np.array(read_points(log, "down", voltages.size, 2))
    return {"voltage": voltages,
            "proportional": {"up": up[:, 0], "down": down[:, 0]},
            "integral": {"up": up[:, 1], "down": down[:, 1]}}


# CALIBRATION LEG

def leg_error_pct(leg, pump):
    """Largest departure of leg / pump from LEG_RATIO, percent, with its sign."""
    leg, pump = np.asarray(leg, float), np.asarray(pump, float)
    if leg.shape != pump.shape or leg.size == 0 or np.any(pump <= 0) or not np.all(np.isfinite(leg)):
        raise ValueError("leg and pump need the same, non-zero number of currents, the pump's positive")
    errors = 100 * (leg / (pump * LEG_RATIO) - 1)
    return float(errors[np.argmax(np.abs(errors))])


def leg_tables(corner, vcm, vmid, code=None, name="leg_tables"):
    """Current of the proportional pump's calibration leg into out, forced at vcm - LEG_SWING and
    vcm + LEG_SWING, with both pump switches on the dummy branch as in the gain measurement.

    Each reading has the idle current at the same voltage (both kv pins low) taken off.
    """
    vdd = corner.vdd
    supply, source = pump_supply(corner)
    voltages = [vcm - LEG_SWING, vcm + LEG_SWING]
    lines = []
    for state, (source_level, sink_level) in (("idle", (0, 0)), ("source", (vdd, 0)), ("sink", (0, vdd))):
        lines.append(f"alter vkv_src dc = {source_level}\nalter vkv_snk dc = {sink_level}")
        for index, voltage in enumerate(voltages):
            lines.append(f"""alter vforce_p dc = {voltage:.6f}
op
let current_p = i(vforce_p)
echo {state} {index} $&current_p
destroy all""")
    levels = {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
    steering = "\n".join(f"vs_{pin} s_{pin} 0 {level}\nxs_{pin} s_{pin} 0 0 {supply} {supply} {pin} sky130_fd_sc_hd__buf_2"
                         for pin, level in levels.items())
    log = blocks.ngspice(corner, name, f"""{blocks.includes(corner)}
{OP_OPTIONS}
{bias_with_loads(corner, code)}
.nodeset v(vcm)={vcm} v(vmid)={vmid}

* STEERING, BOTH PUMP SWITCHES ON THE DUMMY BRANCH
{steering}
vkv_src kv_src 0 0
vkv_snk kv_snk 0 0

* PUMPS WITH THE PROPORTIONAL OUTPUT FORCED
{source}xcpp up upb dn dnb out_p bias_en ib_cpp kv_src kv_snk {supply} 0 cp
xcpi up upb dn dnb out_i bias_en ib_cpi 0 0 {supply} 0 cp ratio=0.1
vforce_p out_p 0 {vcm:.6f}
vforce_i out_i 0 {vmid:.6f}

.control
{chr(10).join(lines)}
.endc""")
    idle = np.array(read_points(log, "idle", 2, 1))[:, 0]
    sourced = np.array(read_points(log, "source", 2, 1))[:, 0] - idle
    sunk = idle - np.array(read_points(log, "sink", 2, 1))[:, 0]
    return {"voltage": np.array(voltages), "source": sourced, "sink": sunk, "idle": idle}


# PFD CHARGES

def charge_deck(corner, vcm, vmid, vi, offset, ripple=(0.0, 0.0), code=None):
    """PFD and pumps driven from the clocks, vp and vi forced, with the filter on them."""
    return f"""{blocks.includes(corner)}
{OP_OPTIONS}
{bias_with_loads(corner, code)}
.nodeset v(vcm)={vcm} v(vmid)={vmid}

{clocks(corner, offset)}

{pumps(corner, "vp", "vi")}
{TOP_WIRES}

* FILTER AND FORCED OUTPUTS
xfilter vp vi vp vmid hold {pump_supply(corner)[0]} 0 loop_filter
vhold hold 0 0
vforce_vp vp 0 dc {vcm:.6f} sin({vcm:.6f} {ripple[0]:.6e} {WELL_FREQUENCY:.6e})
vforce_vi vi 0 dc {vi:.6f} sin({vi:.6f} {ripple[1]:.6e} {WELL_FREQUENCY:.6e})"""


def feedback_source(corner, offset):
    check_offset(offset)
    high = REF_PERIOD / 2 - EDGE
    return f"alter @vfb_source[pulse] = [ 0 {corner.vdd} {FIRST_EDGE + offset:.6e} {EDGE} {EDGE} {high:.6e} {REF_PERIOD} ]"


def charge_run(corner, name, vcm, vmid, vi, offsets, ripple=(0.0, 0.0), code=None, cycles=CHARGE_CYCLES,
               idle=True):
    """One transient a phase offset with vp and vi forced, then the idle currents with the PFD in reset.

    vp is forced at vcm and the filter's resistor has both ends on it, so it carries nothing, while vi keeps
    the hold gate to vmid that it has in the IP. ripple (V peak on vp and vi) adds the tank's common mode
    at twice the oscillation frequency to the forced levels. Each run lasts `cycles` reference cycles, up
    to the end of the last one's window, which is read. Without `idle` the idle currents are left out and
    returned as None.
    """
    stop = FIRST_EDGE + cycles * REF_PERIOD - QUIET_LEAD + RUN_TAIL
    runs = [f"""{feedback_source(corner, offset)}
tran {CHARGE_STEP} {stop:.6e} 0 {CHARGE_STEP}
wrdata {name}_{index}.txt v(ref) v(fb) v(dn) i(vforce_vp) i(vforce_vi)
destroy all""" for index, offset in enumerate(offsets)]
    log = blocks.ngspice(corner, name, f"""{charge_deck(corner, vcm, vmid, vi, offsets[0], ripple, code)}

.control
set wr_singlescale
set wr_vecnames
save ref fb dn i(vforce_vp) i(vforce_vi)
{chr(10).join(runs)}
{IDLE_SCRIPT if idle else ""}
.endc""")
    currents = read_points(log, "idle", 1, 2)[0] if idle else None
    paths = [corner.folder / f"{name}_{index}.txt" for index in range(len(offsets))]
    return [read_run(path, corner.vdd, cycles) for path in paths], currents


def skew_run(corner, name, vcm, vmid, vi, offsets, ripple=(0.0, 0.0), code=None):
    """Phase offset at the PFD pins for each offset at the sources, from the first pair of edges.

    The deck is the charge runs' own, and each transient stops SKEW_TAIL after the later source edge.
    """
    runs = [f"""{feedback_source(corner, offset)}
tran {CHARGE_STEP} {FIRST_EDGE + max(offset, 0.0) + SKEW_TAIL:.6e} 0 {CHARGE_STEP}
wrdata {name}_{index}.txt v(ref) v(fb)
destroy all""" for index, offset in enumerate(offsets)]
    blocks.ngspice(corner, name, f"""{charge_deck(corner, vcm, vmid, vi, offsets[0], ripple, code)}

.control
set wr_singlescale
set wr_vecnames
save ref fb
{chr(10).join(runs)}
.endc""")
    return [read_offset(corner.folder / f"{name}_{index}.txt", corner.vdd) for index in range(len(offsets))]


IDLE_SCRIPT = """alter vcp_en dc = 0
op
let idle_p = i(vforce_vp)
let idle_i = i(vforce_vi)
echo idle 0 $&idle_p $&idle_i"""


def read_offset(path, vdd):
    """t(fb) - t(ref) at the first rising crossings of half supply."""
    time, (ref, fb) = read_table(path, 2)
    level = vdd / 2
    return (first_after(crossings(time, fb, level), time[0], "feedback")
            - first_after(crossings(time, ref, level), time[0], "reference"))


def read_run(path, vdd, cycles=CHARGE_CYCLES):
    """Phase offset at the PFD pins, reset pulse and net charge of both pumps over the last full cycle.

    The reset pulse is taken from the DN pulse alone, less the phase offset when the feedback leads, so it
    does not jump where e0 changes sign. The UP drivers cross low and the DN drivers high, so their pulse
    widths at half supply differ by about 0.2 ns while the pumps' charges match.
    """
    time, (ref, fb, dn, current_p, current_i) = read_table(path, 5)
    level = vdd / 2
    start = FIRST_EDGE + (cycles - 1) * REF_PERIOD - QUIET_LEAD
    t_ref = first_after(crossings(time, ref, level), start, "reference")
    t_fb = first_after(crossings(time, fb, level), start, "feedback")
    dn_rise = first_after(crossings(time, dn, level), start, "DN rising")
    dn_fall = first_after(crossings(time, dn, level, rising=False), dn_rise, "DN falling")
    offset = t_fb - t_ref
    return {"offset": offset, "reset_pulse": dn_fall - dn_rise - max(-offset, 0),
            "proportional": integral(time, current_p, start, start + REF_PERIOD),
            "integral": integral(time, current_i, start, start + REF_PERIOD)}


LEVEL_TABLES = {}   # static tables at vcm and vi, keyed by corner, levels and trim code
IDLE_CURRENTS = {}  # idle currents at vcm and vi, the same keys


def pfd_charges(corner, vcm, vmid, vi, phase_offsets, name="pfd_charges", skew=None, ripple=(0.0, 0.0),
                code=None, cycles=CHARGE_CYCLES):
    """Reset pulse, switching charge and idle leakage of both pumps, vp at vcm and vi at vi.

    phase_offsets are t(fb) - t(ref) at the PFD's clock pins. The buffers skew the sources by about 10 ps
    (skew, pins less sources). Where it is not given, a short run through the first pair of edges finds it
    first, because the buffers' delay is the same in the first cycle as in the last. A run that misses an
    offset by more than 1 ps is repeated with the sources moved by the skew it showed.
    switching_charge is what a cycle nets beyond up x (reset + e) - down x reset (e > 0, feedback late)
    or up x reset - down x (reset - e) (e < 0), and beyond the leakage over the idle rest of the period,
    with the currents of the static tables at the node's voltage. It is the mean over the phase offsets.
    The tables and the idle currents at vcm and vi are measured once for each set of levels and reused by
    later calls. The idle operating point does not see the ripple, which is a sine about the forced level.
    """
    offsets = [float(offset) for offset in phase_offsets]
    if not offsets:
        raise ValueError("no phase offsets")
    if skew is None:
        reached = skew_run(corner, f"{name}_skew", vcm, vmid, vi, offsets, ripple, code)
        skew = float(np.mean([pins - offset for pins, offset in zip(reached, offsets)]))
    key = (corner.name, str(corner.folder), vcm, vmid, vi, corner.trim if code is None else code,
           os.environ.get(SUPPLY_OFFSET, ""))
    known = key in IDLE_CURRENTS
    runs, idle = charge_run(corner, name, vcm, vmid, vi, [offset - skew for offset in offsets], ripple, code,
                            cycles, idle=not known)
    if max(abs(run["offset"] - offset) for run, offset in zip(runs, offsets)) > 1e-12:
        skew += float(np.mean([run["offset"] - offset for run, offset in zip(runs, offsets)]))
        runs, idle = charge_run(corner, f"{name}_aligned", vcm, vmid, vi, [offset - skew for offset in offsets],
                                ripple, code, cycles, idle=not known)
    if not known:
        IDLE_CURRENTS[key] = idle
    idle = IDLE_CURRENTS[key]
    if key not in LEVEL_TABLES:
        LEVEL_TABLES[key] = pump_tables(corner, vcm, vmid, voltages=[vcm, vi], name=f"{name}_tables", code=code)
    tables = LEVEL_TABLES[key]
    reset = min(runs, key=lambda run: abs(run["offset"]))["reset_pulse"]
    result = {"reset_pulse": reset, "phase_offsets": [run["offset"] for run in runs], "skew": skew}
    for pump_name, voltage, leakage in (("proportional", vcm, idle[0]), ("integral", vi, idle[1])):
        up = float(np.interp(voltage, tables["voltage"], tables[pump_name]["up"]))
        down = float(np.interp(voltage, tables["voltage"], tables[pump_name]["down"]))
        charges = [switching_charge(run[pump_name], run["offset"], reset, up, down, leakage) for run in runs]
        result[pump_name] = {"switching_charge": float(np.mean(charges)), "leakage": leakage, "up": up,
                             "down": down, "net_charge": [run[pump_name] for run in runs],
                             "switching_charges": charges}
    return result


def charge_at_zero(charge, offset, up, down):
    """Net charge a cycle (C) carried back from a run at a small phase offset to e = 0.

    With the feedback late the up current runs the offset longer, and with it early the down current does.
    """
    return charge - offset * (up if offset > 0 else down)


# LOCK POINT AND OSCILLATOR GAIN

def lock_point(corner, vcm, vmid):
    """Lock band, the vi that gives the target there with vp at vcm, and Kvp and Kvi at that point.

    Kvi is the slope at vi of the quadratic through the three vi levels that find vi.
    """
    lock = blocks.lock_band(corner, vcm, vmid, RIPPLE_STEP)
    band = lock["band"]
    held = vmid + blocks.TANK_ABOVE_VMID
    around = blocks.tank_frequency(corner, "lock_vi", [(band, vcm, vmid - VI_SPREAD), (band, vcm, vmid + VI_SPREAD)],
                                   RIPPLE_STEP, held, stop=LOCK_CURVE_TIME)
    levels = [vmid - VI_SPREAD, vmid, vmid + VI_SPREAD]
    frequencies = [around[0], lock["f_vmid"], around[1]]
    fit = np.polyfit(levels, frequencies, 2)
    roots = [root.real for root in np.roots(fit - [0, 0, blocks.F_TARGET])
             if abs(root.imag) < 1e-9 and levels[0] - 0.3 <= root.real <= levels[-1] + 0.3]
    if not roots:
        raise blocks.SimulationFailed(f"band {band} does not reach the target near vmid: "
                                      f"{[round(f / 1e9, 4) for f in frequencies]} GHz")
    vi = min(roots, key=lambda root: abs(root - vmid))
    gains = blocks.tank_frequency(corner, "gains", [(band, vcm - KV_DELTA, vi), (band, vcm + KV_DELTA, vi)],
                                  RIPPLE_STEP, held, stop=LOCK_CURVE_TIME)
    return {"band": band, "vi": vi, "f_vmid": lock["f_vmid"], "kvi": float(np.polyval(np.polyder(fit), vi)),
            "kvp": (gains[1] - gains[0]) / (2 * KV_DELTA)}


# RIPPLE WITH THE TANK

def tank_deck(corner, band, vcm, vmid, vi, offset, code=None):
    """PFD, pumps and filter at the lock point, the varactor ports loaded by the running oscillator."""
    vdd = corner.vdd
    code = corner.trim if code is None else code
    common = vmid + blocks.TANK_ABOVE_VMID
    return f"""{blocks.includes(corner, "klu")}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
{blocks.trim_nodes(code, vdd)}
xbias bias_en bias_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {blocks.TRIM_PORTS} vdd 0 bias

{clocks(corner, offset)}

{pumps(corner, "pump_p", "pump_i")}
vprobe_p pump_p vp 0
vprobe_i pump_i vi 0
xfilter vp vi vcm vmid hold {pump_supply(corner)[0]} 0 loop_filter
vhold hold 0 0
{TOP_WIRES}

{blocks.oscillator(corner, band)}

* START
* the kit varactor's log(cosh()) overflows while ngspice steps gmin, so the tank and the control nodes
* are held through the operating point, and the divider starts unbalanced
.ic v(tank_p)={common + 0.05:.4f} v(tank_n)={common - 0.05:.4f} v(vp)={vcm:.4f} v(vi)={vi:.4f} v(i_p)={vdd - 0.05:.3f} v(i_n)={vdd - 0.6:.3f}"""


def ripple_run(corner, name, band, vcm, vmid, vi, offset, code=None):
    """vp and vi phasors, net charge a cycle of each pump, and the tank's ripple left on vp and vi."""
    check_offset(offset)
    stop = FIRST_EDGE + (SETTLE_CYCLES + RIPPLE_CYCLES) * REF_PERIOD - QUIET_LEAD + RIPPLE_TAIL
    blocks.ngspice(corner, name, f"""{tank_deck(corner, band, vcm, vmid, vi, offset, code)}
.control
set wr_singlescale
set wr_vecnames
save ref vp vi i(vprobe_p) i(vprobe_i)
tran {RIPPLE_STEP} {stop:.6e} 0 {RIPPLE_STEP}
wrdata {name}.txt v(ref) v(vp) v(vi) i(vprobe_p) i(vprobe_i)
.endc""")
    time, (ref, vp, vi_wave, current_p, current_i) = read_table(corner.folder / f"{name}.txt", 5)
    edges = crossings(time, ref, corner.vdd / 2)
    start = first_after(edges, FIRST_EDGE + SETTLE_CYCLES * REF_PERIOD - REF_PERIOD / 2, "reference") - QUIET_LEAD
    windows = [start + cycle * REF_PERIOD for cycle in range(RIPPLE_CYCLES)]
    return {"vp": harmonics(time, vp, start, REF_PERIOD, RIPPLE_CYCLES, HARMONICS),
            "vi": harmonics(time, vi_wave, start, REF_PERIOD, RIPPLE_CYCLES, HARMONICS),
            "charge_p": float(np.mean([integral(time, current_p, w, w + REF_PERIOD) for w in windows])),
            "charge_i": float(np.mean([integral(time, current_i, w, w + REF_PERIOD) for w in windows])),
            "fast_vp": fast_ripple(time, vp, windows), "fast_vi": fast_ripple(time, vi_wave, windows)}


def fast_ripple(time, value, windows):
    """Peak of what a one-tank-period average takes off, between the pump pulses of each cycle."""
    peaks = []
    for start in windows:
        grid = np.arange(start + QUIET_LEAD + 2e-9, start + REF_PERIOD - 1e-9, 2.5e-12)
        sampled = np.interp(grid, time, value)
        width = int(round(TANK_PERIOD / 2.5e-12))
        smooth = np.convolve(sampled, np.ones(width) / width, mode="valid")
        rest = sampled[width // 2: width // 2 + smooth.size] - smooth
        peaks.append((rest.max() - rest.min()) / 2)
    return float(np.max(peaks))


# BENCH

def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", type=int, default=None, help=f"cp_trim code of both pumps (default {TRIM_CODE} "
                        f"or {blocks.TRIM_NOMINAL})")
    options = parser.parse_args(arguments)
    code = options.trim if options.trim is not None else trim_code_from_environment()
    corner = blocks.Corner.from_environment()
    figures = {"trim_code": code}
    vcm, vmid = blocks.bias_levels(corner)
    figures.update(vcm_v=vcm, vmid_v=vmid)

    # static currents
    grid = np.round(np.arange(COMPLIANCE[0], COMPLIANCE[1] + MATCH_STEP / 2, MATCH_STEP), 4)
    tables = pump_tables(corner, vcm, vmid, voltages=np.union1d(grid, REPORTED), code=code)
    inside = (tables["voltage"] >= COMPLIANCE[0] - 1e-9) & (tables["voltage"] <= COMPLIANCE[1] + 1e-9)
    for short, name in (("cpp", "proportional"), ("cpi", "integral")):
        for voltage in REPORTED:
            index = int(np.argmin(np.abs(tables["voltage"] - voltage)))
            tag = f"v{int(round(voltage * 10)):02d}"
            figures[f"{short}_up_ua_{tag}"] = tables[name]["up"][index] * 1e6
            figures[f"{short}_dn_ua_{tag}"] = tables[name]["down"][index] * 1e6
    figures["mismatch_pct"] = max(mismatch_pct(tables[name]["up"][inside], tables[name]["down"][inside])
                                  for name in ("proportional", "integral"))

    # calibration leg against the pump's own current at vp = vcm -+ LEG_SWING
    leg = leg_tables(corner, vcm, vmid, code)
    pump_at_leg = pump_tables(corner, vcm, vmid, voltages=leg["voltage"], name="leg_pump_tables", code=code)
    for index, tag in enumerate(("lo", "hi")):
        figures[f"leg_src_ua_{tag}"] = leg["source"][index] * 1e6
        figures[f"leg_snk_ua_{tag}"] = leg["sink"][index] * 1e6
        figures[f"leg_idle_na_{tag}"] = leg["idle"][index] * 1e9
    figures["leg_src_error_pct"] = leg_error_pct(leg["source"], pump_at_leg["proportional"]["up"])
    figures["leg_snk_error_pct"] = leg_error_pct(leg["sink"], pump_at_leg["proportional"]["down"])

    # lock point and oscillator gains
    lock = lock_point(corner, vcm, vmid)
    vi = lock["vi"]
    figures.update(band_code=lock["band"], vi_lock_v=vi, kvp_mhz_per_v=lock["kvp"] / 1e6,
                   kvi_mhz_per_v=lock["kvi"] / 1e6)

    # e0 from the integral pump's net charge at zero offset, then the charges at e0
    probe = pfd_charges(corner, vcm, vmid, vi, [0.0], code=code)
    skew = probe["skew"]
    integral_pump = probe["integral"]
    at_zero = charge_at_zero(integral_pump["net_charge"][0], probe["phase_offsets"][0], integral_pump["up"],
                             integral_pump["down"])
    e0 = locked_offset(at_zero, integral_pump["up"], integral_pump["down"])
    at_e0 = pfd_charges(corner, vcm, vmid, vi, [e0], name="pfd_charges_e0", skew=skew, code=code)

    # one secant step, because the slope through e = 0 changes from the down to the up current
    reached, left = at_e0["phase_offsets"][0], at_e0["integral"]["net_charge"][0]
    if abs(left) > E0_TOLERANCE and abs(reached) > 1e-12:
        e0 = reached - left * reached / (left - at_zero)
        at_e0 = pfd_charges(corner, vcm, vmid, vi, [e0], name="pfd_charges_e0_secant", skew=skew, code=code)
    e0 = at_e0["phase_offsets"][0]
    figures.update(e0_ps=e0 * 1e12, reset_pulse_ps=at_e0["reset_pulse"] * 1e12,
                   charge_p_fc=at_e0["proportional"]["switching_charge"] * 1e15,
                   charge_i_fc=at_e0["integral"]["switching_charge"] * 1e15,
                   cycle_charge_p_fc=at_e0["proportional"]["net_charge"][0] * 1e15,
                   cycle_charge_i_fc=at_e0["integral"]["net_charge"][0] * 1e15,
                   leakage_vi_na=at_e0["integral"]["leakage"] * 1e9,
                   leakage_vp_na=at_e0["proportional"]["leakage"] * 1e9)

    # reference spur from the ripple on the real filter with the tank running
    running = ripple_run(corner, "ripple_tank", lock["band"], vcm, vmid, vi, e0 - skew, code)
    levels = sidebands_dbc(lock["kvp"], lock["kvi"], running["vp"], running["vi"], 1 / REF_PERIOD)
    spur, order = worst(levels)
    figures.update(spur_dbc=spur, spur_output_dbc=at_outputs(spur), spur_harmonic=order)
    for n in range(1, 4):
        figures[f"ripple_vp_uv_h{n}"] = abs(running["vp"][n - 1]) * 1e6
        figures[f"ripple_vi_uv_h{n}"] = abs(running["vi"][n - 1]) * 1e6

    # C5: the charge a cycle at e0 with the tank's common mode of this run, and of wells without their
    # series poly, on the forced pump outputs, against the same without it
    figures.update(well_ripple_vp_mv=running["fast_vp"] * 1e3, well_ripple_vi_mv=running["fast_vi"] * 1e3)
    for label, ripple in (("tank", (running["fast_vp"], running["fast_vi"])), ("bare", BARE_WELL_RIPPLE)):
        shaken = pfd_charges(corner, vcm, vmid, vi, [e0], name=f"pfd_charges_{label}_ripple", skew=skew,
                             ripple=ripple, code=code)
        figures[f"cycle_charge_p_{label}_fc"] = shaken["proportional"]["net_charge"][0] * 1e15
        figures[f"cycle_charge_i_{label}_fc"] = shaken["integral"]["net_charge"][0] * 1e15

    figures["cpu_seconds"] = sum(os.times()[:4])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (blocks.SimulationFailed, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
