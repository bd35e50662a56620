#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import noise  # noqa: E402
import phase_error  # noqa: E402

# ISF TRANSIENT
F_NOMINAL = 3.2e9
STEPS_PER_CYCLE = 100       # against 200, isf_rms 0.4857 to 0.4854 and 1 MHz phase noise 0.03 dB at tt (noise bench)
NOMINAL_STEP = 1 / (F_NOMINAL * STEPS_PER_CYCLE)
PERIOD_STEP = 1 / (F_NOMINAL * 50)   # of the run that places the kicks, whose frequency is moved to NOMINAL_STEP
KICKS = 20                 # 32, 24 and 20 kicks gave 0.653, 0.648 and 0.646 ps of jitter at tt
KICK_SPACING = 8           # tank cycles from one kick to the next
KICK_CHARGE = 5e-15        # C, halving it moved no ISF sample by more than 2% of the peak
KICK_WIDTH = 8e-12         # base of the triangular current pulse
FIRST_KICK = 6e-9          # the swing has settled by 3 ns from the held start
SETTLE_CYCLES = 8          # after the last kick
PERIOD_WINDOW = 16         # tank cycles over which the kicks' period is taken, centred on the kicks' span
WIDEST_GAP = 1.25 / KICKS   # cycle, widest gap between kick phases that an estimated period may leave

# BIAS-POINT NOISE
NOISE_PHASES = 16
FLICKER_FREQUENCIES = (1e5, 1e6)
PN_OFFSET = 1e6

# PUMP NOISE
PUMP_FREQUENCIES = (1e3, 1e8, 10)    # start, stop, points a decade

# VCM NOISE
VCM_FREQUENCIES = (1e3, 1e8, 10)
VCM_WIRE = 11e-15        # the top level's and the filter's wire estimates on vcm

NOMINAL_RESISTANCE = 20e3   # the filter resistor and vp's capacitance, for this bench alone; the loop
NOMINAL_C_VP = 0.7e-12      # bench uses the values it measures

# EDGE NOISE OF THE DIVIDER CHAIN AND PFD
EDGE_STEP = 5e-12        # about 60 steps a tank cycle, for the slopes alone
EDGE_TIME = 15e-9        # holds a whole feedback cycle after the divider's start
EDGE_SETTLED = 5e-9      # the last feedback edge must come after this
EDGE_FREQUENCIES = (1e4, 1e12, 4)
TANK_AMPLITUDE = 0.5     # V on each side, as the divider_chain bench drives the divider
REFERENCE_DELAY = 3e-9   # first reference edge
HOLD_ON = 1e-3           # ohm of a hold or servo branch that acts, and of one that is released
HOLD_OFF = 1e12
SERVO_GAIN = 10
LEVEL_TOLERANCE = 0.02   # V off the crossing level that the held operating point may sit

# Flicker of every device on the tail's path (the bias cell, the reference diode and the tail
# itself) reaches the tank through the tail current, whose sign flips each half cycle. A .noise
# magnitude loses that sign, and mean(h sqrt(S)) would cancel between the half cycles, so these
# groups are up-converted with the signed transfer of an AC probe. The other devices are bounded
# with mean(|h| sqrt(S)).
TAIL_GROUPS = {
    "reference": ("m.xbias.", "m.xvco.xdiode."),
    "tail": ("m.xvco.xtail.",),
}
PROBES = {"reference": "iprobe_reference ib_vco 0 dc 0 ac 0",
          "tail": "iprobe_tail xvco.tail 0 dc 0 ac 0"}


class NoiseDataError(ValueError):
    pass


class Edge(NamedTuple):
    """One switching node on the way to a PFD edge.

    output: the node, or a (plus, minus) pair for a differential one. level: "half" for vdd/2, "zero"
    for a differential crossing, or a node whose level the output crosses. servo: the input that is set
    to the level putting the output at its crossing (every servo here drives an inverting stage).
    held: inputs held at their levels at the crossing. pairs: differential inputs held at their mean.
    """
    name: str
    output: object
    rising: bool
    level: str = "half"
    servo: str = ""
    held: tuple = ()
    pairs: tuple = ()


def _tspc(stage, clock):
    return [Edge(f"tspc{stage}_b", f"xfbdiv.b{stage}", False, servo=clock, held=(f"xfbdiv.a{stage}",)),
            Edge(f"tspc{stage}_q", f"xfbdiv.q{stage}", True, servo=f"xfbdiv.b{stage}", held=(clock,))]


def _flop(name, clock, output):
    # A flop with its clock held at the threshold can rest set or reset. Its output is held at its level at
    # the crossing, because without the hold the two flops, the same cell under the same load, came out 5%
    # apart at slow (schematic, loop bench) and at fast.
    flop = f"xpfd.xflop_{name}"
    return [Edge(f"pfd_{name}_clock_n", f"{flop}.a_27_47#", False, servo=clock, held=(output,)),
            Edge(f"pfd_{name}_clock", f"{flop}.a_193_47#", True, servo=f"{flop}.a_27_47#", held=(output,))]


# Signal order. The master's outputs swing as the data pair steers while the clock is at its level at the
# crossing, with the data inputs held at their switching level, so the latch pair's regeneration is
# biased as it is then and the master is never held at the metastable point of a balanced latch.
FEEDBACK_EDGES = (
    [Edge("divider", ("i_p", "i_n"), True, "zero", held=("xdiv.gp", "xdiv.gn"), pairs=(("q_p", "q_n"),)),
     Edge("buffer_amplifier", ("xbufi.dn", "xbufi.dp"), False, "zero", pairs=(("i_p", "i_n"),)),
     Edge("buffer_coupling", "xbufi.ap", False, "xbufi.vbp", held=("xbufi.dn", "xbufi.dp")),
     Edge("buffer_inverter1", "xbufi.bp", True, servo="xbufi.ap"),
     Edge("buffer_inverter2", "xbufi.cp", False, servo="xbufi.bp", held=("xbufi.cn",)),
     Edge("buffer_inverter3", "out_i_p", True, servo="xbufi.cp")]
    + [edge for stage, clock in enumerate(("out_i_p", "xfbdiv.q1", "xfbdiv.q2", "xfbdiv.q3"), start=1)
       for edge in _tspc(stage, clock)]
    + [Edge("tspc_driver1", "xfbdiv.o1", False, servo="xfbdiv.q4"),
       Edge("tspc_driver2", "fb", True, servo="xfbdiv.o1")]
    + _flop("fb", "fb", "xpfd.dn_q"))
REFERENCE_EDGES = tuple(
    [Edge("reference_buffer_n", "xrefbuf.a_27_47#", False, servo="ref_clk"),
     Edge("reference_buffer", "ref", True, servo="xrefbuf.a_27_47#")]
    + _flop("ref", "ref", "xpfd.up_q"))


# RAW FILES

def read_raw(path):
    """The plots of an ngspice ASCII raw file, each a dict of name to real array."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseDataError(f"{path}: {error}") from None
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("No. Variables:"):
            index += 1
            continue
        try:
            count = int(lines[index].split(":")[1])
            points = int(lines[index + 1].split(":")[1])
            if not lines[index + 2].startswith("Variables:"):
                raise ValueError("no variable list")
            names = [lines[index + 3 + k].split()[1] for k in range(count)]
            index += 3 + count
            if not lines[index].startswith("Values:"):
                raise ValueError("no values")
            index += 1
            tokens = []
            while len(tokens) < points * (count + 1) and index < len(lines):
                tokens += lines[index].split()
                index += 1
            if len(tokens) != points * (count + 1):
                raise ValueError(f"{len(tokens)} values for {points} points of {count} variables")
            table = np.array([float(token) for position, token in enumerate(tokens) if position % (count + 1)],
                             dtype=float).reshape(points, count)
        except (ValueError, IndexError) as error:
            raise NoiseDataError(f"{path}: garbled raw file ({error})") from None
        if not np.all(np.isfinite(table)):
            raise NoiseDataError(f"{path}: a value is not a finite number (a negative noise density shows as NaN)")
        plots.append(dict(zip(names, table.T)))
    if not plots:
        raise NoiseDataError(f"{path}: no plot found")
    return plots


def noise_parts(plot):
    """Total and flicker output noise density of one .noise plot, V^2/Hz."""
    if "onoise_spectrum" not in plot or "frequency" not in plot:
        raise NoiseDataError("the noise plot has no onoise_spectrum; was it written with pts_per_summary?")
    flicker_names = [name for name in plot if name.endswith(".1overf")]
    if not flicker_names:
        raise NoiseDataError("the noise plot has no device contributions")
    total = plot["onoise_spectrum"] ** 2
    flicker = sum(plot[name] ** 2 for name in flicker_names)
    return plot["frequency"], total, flicker


def group_flicker(plot, prefixes):
    """Flicker output density of the devices whose instance names start with one of the prefixes."""
    total = np.zeros(len(plot["frequency"]))
    for name in plot:
        if name.endswith(".1overf") and name[len("onoise."):].startswith(prefixes):
            total += plot[name] ** 2
    return total


def nodesets(corner, name, body):
    """.nodeset lines that start every node of `body` at its operating point.

    The noise decks solve tens of operating points, and each one starts cold. In the loop bench on the
    schematic every one of the ISF's needed gmin stepping at tt and source stepping at fast. Started from
    the first one's solution, they converge directly.
    """
    deck = body + f"\n.control\nset num_threads=1\nset filetype=ascii\nop\nwrite {name}.raw\n.endc"
    blocks.ngspice(corner, name, deck)
    lines = []
    for vector, values in read_raw(corner.folder / f"{name}.raw")[0].items():
        if vector.startswith("v(") and not vector.endswith(("#body)", "#dbody)", "#sbody)")):
            lines.append(f".nodeset {vector}={values[0]:.6g}")
    if not lines:
        raise NoiseDataError(f"{name}: the operating point holds no node voltage")
    return "\n".join(lines)


# WAVEFORMS

def crossings(time, signal, rising=True):
    """Times at which signal crosses zero in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) * (1 if rising else -1)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise NoiseDataError("crossings: time and signal must be equal one-dimensional arrays")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise NoiseDataError("crossings: a value is not finite or time does not increase")
    return phase_error.rising_edges(time, signal, 0.0)


def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, first=FIRST_KICK):
    """Kicks `spacing` cycles apart plus 1/kicks of a cycle, so they walk once through the cycle."""
    return first + np.arange(kicks) * (spacing + 1 / kicks) * period


def period_window(kicks=KICKS, spacing=KICK_SPACING, first=FIRST_KICK, cycles=PERIOD_WINDOW):
    """Rising crossings to time the kicks' period between, and the run's length, at the kicks' mid-span.

    The tank still drifts while its bias settles (0.09% over the kicks at ff, -40 C, 1.89 V with high
    resistors), so a period taken just after start-up walks the later kicks off their phases and leaves
    gaps in the ISF. On that crossing's quiet run, kicks placed from cycles 24 to 44 leave a largest gap
    of 0.141 cycle, and from the middle of the span 0.038, against 1/32 for evenly spread kicks.
    """
    times = kick_times(1 / F_NOMINAL, kicks, spacing, first)
    middle = round((times[0] + times[-1]) / 2 * F_NOMINAL)
    rises = (middle - cycles // 2, middle + cycles // 2)
    return rises, (rises[1] + cycles // 2) / (0.95 * F_NOMINAL)


def window_frequency(time, signal, rises):
    """Frequency between two rising zero crossings of signal, counted from 1 as ngspice's meas counts them."""
    edges = crossings(time, signal)
    first, last = rises
    if not 1 <= first < last <= edges.size:
        raise NoiseDataError(f"window: {edges.size} rising crossings, not up to number {last}")
    return (last - first) / (edges[last - 1] - edges[first - 1])


def kick_phases(references, kicks):
    """Phase (rad) of each kick from the rising crossing before it, against the span to the next one."""
    phases = []
    for kick in kicks:
        index = np.searchsorted(references, kick) - 1
        if index < 0 or index + 1 >= references.size:
            raise NoiseDataError("isf: a kick lies outside the crossings of the quiet run")
        start, stop = references[index], references[index + 1]
        phases.append(2 * np.pi * (kick - start) / (stop - start))
    return np.asarray(phases)


def widest_gap(phases):
    """Largest gap between phases (rad) around the cycle, in cycles."""
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    return float(np.max(np.diff(np.concatenate([ordered, ordered[:1] + 2 * np.pi])))) / (2 * np.pi)


def trap_frequency(frequency, step, new_step):
    """Frequency that a tank running at `frequency` with a fixed trapezoidal step runs at with `new_step`.

    The rule turns a sine of angular frequency w into one of (2/h) atan(w h/2).
    """
    true = math.tan(math.pi * frequency * step) / (math.pi * step)
    return math.atan(math.pi * true * new_step) / (math.pi * new_step)


def isf_from_runs(time, quiet, kicked, kicks, charge, kicked_time=None):
    """ISF h(x) in rad/C at the phase of each kick, from a run with kicks and an equal run without.

    Phase 0 is a rising zero crossing of the quiet run's differential voltage. The phase shift of a
    kick is the settled shift of the crossings just before the next kick (or the end) less the
    settled shift just before it, taken on rising and falling crossings, positive when the kicked
    run is ahead.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 4 or np.any(np.diff(kicks) <= 0):
        raise NoiseDataError("isf: need at least four kicks in time order")
    if not math.isfinite(charge) or charge == 0:
        raise NoiseDataError("isf: the kick charge must be a non-zero number")
    kicked_time = time if kicked_time is None else kicked_time

    shifts, references = [], None
    for rising in (True, False):
        quiet_edges = crossings(time, quiet, rising)
        kicked_edges = crossings(kicked_time, kicked, rising)
        if quiet_edges.size != kicked_edges.size or quiet_edges.size < 3:
            raise NoiseDataError("isf: the two runs have different crossing counts, so the kicks are too large")
        shifts.append((quiet_edges, quiet_edges - kicked_edges))
        if rising:
            references = quiet_edges

    def settled(before):
        values = []
        for edges, shift in shifts:
            index = np.searchsorted(edges, before - KICK_WIDTH) - 1
            if index < 0:
                raise NoiseDataError("isf: a kick comes before the first crossing")
            values.append(shift[index])
        return float(np.mean(values))

    period = float(np.median(np.diff(references)))
    ends = list(kicks[1:]) + [references[-1] + period]
    if ends[-1] - kicks[-1] < 3 * period:
        raise NoiseDataError("isf: the run ends too soon after the last kick")
    phases = kick_phases(references, kicks)
    values = [2 * np.pi * (settled(end) - settled(kick)) / period / charge for kick, end in zip(kicks, ends)]
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(values)[order], period


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle, wrapping at 2 pi."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values)
    extended = np.concatenate([phases[-1:] - 2 * np.pi, phases, phases[:1] + 2 * np.pi])
    around = np.concatenate([values[-1:], values, values[:1]])
    if np.iscomplexobj(around):
        return np.interp(grid, extended, around.real) + 1j * np.interp(grid, extended, around.imag)
    return np.interp(grid, extended, around)


def up_conversion(isf_phases, isf, noise_phases, white, groups, rest, points=512):
    """Phase-rate densities (rad^2/s^2/Hz) of the white and flicker noise of the cycle.

    white: S_i at each noise phase, A^2/Hz. groups: (transfer at each noise phase, source density)
    for each signed flicker group. rest: unsigned flicker density at each noise phase, bounded by
    the mean of |h| sqrt(S).
    """
    grid = 2 * np.pi * np.arange(points) / points
    h = periodic(isf_phases, isf, grid)
    white_rate = float(np.mean(h ** 2 * periodic(noise_phases, white, grid)))
    flicker_rate = float(np.mean(np.abs(h) * np.sqrt(periodic(noise_phases, rest, grid)))) ** 2
    for transfer, density in groups:
        flicker_rate += abs(np.mean(h * periodic(noise_phases, transfer, grid))) ** 2 * density
    return white_rate, flicker_rate


# OSCILLATOR

def _isf_run(corner, band, vp, vi, kicks, charge, name, tank_cm=None):
    """Tank voltages of a run with a kick of `charge` at each of the times `kicks`.

    A quiet run is the same deck at zero charge, so that both runs share their breakpoints.
    """
    stop = kicks[-1] + SETTLE_CYCLES * (kicks[1] - kicks[0]) / (KICK_SPACING + 1 / KICKS)
    half = KICK_WIDTH / 2
    peak = charge / half
    points = " ".join(f"{t - half:.6e} 0 {t:.6e} {peak:.6e} {t + half:.6e} 0" for t in kicks)
    extra = f"""ikick tank_n tank_p pwl(0 0 {points})
.tran {NOMINAL_STEP:.6e} {stop:.6e} 0 {NOMINAL_STEP:.6e}
.control
set num_threads=1
save tank_p tank_n
run
wrdata {name}.txt v(tank_p) v(tank_n)
.endc"""
    blocks.ngspice(corner, name, blocks.tank(corner, band, vp, vi, extra, tank_cm=tank_cm))
    return read_wrdata(corner.folder / f"{name}.txt")


def read_wrdata(path):
    """Time, tank_p and tank_n from an ngspice wrdata file of two vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseDataError(f"{path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise NoiseDataError(f"{path}: expected four columns of a transient, got {data.shape}")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return data[keep, 0], data[keep, 1], data[keep, 3]


def _bias_point_noise(corner, band, vp, vi, levels, f0, name):
    """S_i of the differential current into the held tank at each phase, and the signed tail transfers."""
    f_low, f_high = FLICKER_FREQUENCIES
    # Each noise run leaves its integrated plot current, and the spectra are the plot before it
    script = ["set num_threads=1", "set filetype=ascii"]
    for index, (tank_p, tank_n) in enumerate(levels):
        script += [f"alter vhold_p dc = {tank_p:.5f}", f"alter vhold_n dc = {tank_n:.5f}",
                   f"noise v(sense) vnoise_in dec 1 {f_low:g} {f_high:g} 1",
                   "setplot previous", f"write {name}_flicker_{index}.raw",
                   f"noise v(sense) vnoise_in lin 2 {f0:.6e} {2 * f0:.6e} 1",
                   "setplot previous", f"write {name}_white_{index}.raw"]
        for group in TAIL_GROUPS:
            probe = PROBES[group].split()[0]
            script += [f"alter @{probe}[acmag] = 1", f"ac lin 1 {f_high:g} {f_high:g}",
                       "let part_re = real(v(sense))", "let part_im = imag(v(sense))",
                       f"echo transfer {group} {index} $&part_re $&part_im", f"alter @{probe}[acmag] = 0"]
    probes = "\n".join(PROBES.values())
    # Sparse, because KLU breaks .noise
    body = blocks.tank(corner, band, vp, vi, f""".option sparse
vhold_p tank_p 0 {levels[0][0]:.5f}
vhold_n tank_n 0 {levels[0][1]:.5f}
hsense_p sense_p 0 vhold_p 0.5
hsense sense sense_p vhold_n -0.5
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
{probes}""", tank_ic=False)
    start = nodesets(corner, f"{name}_start", body)
    log = blocks.ngspice(corner, name, body + "\n" + start + "\n.control\n" + "\n".join(script) + "\n.endc")

    transfers = {group: np.full(len(levels), np.nan, dtype=complex) for group in TAIL_GROUPS}
    for group, index, real, imaginary in re.findall(r"(?m)^transfer (\w+) (\d+) (\S+) (\S+)$", log):
        transfers[group][int(index)] = float(real) + 1j * float(imaginary)
    if any(np.any(np.isnan(values)) for values in transfers.values()):
        raise blocks.SimulationFailed(f"{name}: a probe transfer is missing from the log")

    white = np.zeros(len(levels))
    flicker = {group: np.zeros((len(levels), 2)) for group in list(TAIL_GROUPS) + ["rest"]}
    for index in range(len(levels)):
        plot = read_raw(corner.folder / f"{name}_flicker_{index}.raw")[0]
        frequency, _, total_flicker = noise_parts(plot)
        if not np.allclose(frequency, FLICKER_FREQUENCIES, rtol=1e-6):
            raise blocks.SimulationFailed(f"{name}: flicker run at {frequency} Hz")
        grouped = np.zeros(2)
        for group, prefixes in TAIL_GROUPS.items():
            flicker[group][index] = group_flicker(plot, prefixes)
            grouped += flicker[group][index]
        flicker["rest"][index] = np.maximum(total_flicker - grouped, 0)
        _, total, _ = noise_parts(read_raw(corner.folder / f"{name}_white_{index}.raw")[0])
        white[index] = total[0]
    return white, flicker, transfers


def oscillator_noise(corner, band, vp, vi, charge=KICK_CHARGE, name="isf"):
    """Free-running phase noise of the oscillator on its band, an estimate from the simulated ISF and
    the device noise at the cycle's bias points.

    The white part is mean(h^2 S_i) / (2 (2 pi f)^2), with S_i taken at the carrier, where the coil's
    series resistance shows its parallel equivalent. The flicker part is up-converted through the
    ISF's mean with each tail group's signed transfer, plus a bound for every other device.
    Only the differential part of each current is counted. At tt the ISF predicts 1.4 to 1.7 times
    the shift that a DC current drawn from ib_vco gives (see pushing), so the tail-path flicker is
    likely overstated by 3 to 5 dB.
    """
    # Kicks placed from a period run at half the ISF's steps a cycle. The trapezoidal rule's slowing at each
    # step carries its frequency to the ISF's step within 1e-4 of the quiet run's own at tt, slow and fast
    # (schematic, loop bench), and the quiet run checks the placement.
    rises, stop = period_window()
    tank_cm = blocks.bias_levels(corner)[1] + blocks.TANK_ABOVE_VMID
    coarse = blocks.tank_frequency(corner, f"{name}_period", [(band, vp, vi)], step=PERIOD_STEP,
                                   tank_cm=tank_cm, rises=rises, stop=stop)[0]
    kicks = kick_times(1 / trap_frequency(coarse, PERIOD_STEP, NOMINAL_STEP))
    time, quiet_p, quiet_n = _isf_run(corner, band, vp, vi, kicks, 0.0, f"{name}_quiet", tank_cm)
    f0 = window_frequency(time, quiet_p - quiet_n, rises)
    if widest_gap(kick_phases(crossings(time, quiet_p - quiet_n), kicks)) > WIDEST_GAP:
        # the estimate missed, so the kicks are placed again on the quiet run's own period
        kicks = kick_times(1 / f0)
        time, quiet_p, quiet_n = _isf_run(corner, band, vp, vi, kicks, 0.0, f"{name}_quiet", tank_cm)
        f0 = window_frequency(time, quiet_p - quiet_n, rises)
    kicked_time, kicked_p, kicked_n = _isf_run(corner, band, vp, vi, kicks, charge, f"{name}_kicked", tank_cm)
    isf_phases, isf, measured_period = isf_from_runs(time, quiet_p - quiet_n, kicked_p - kicked_n, kicks, charge,
                                                    kicked_time)
    gaps = np.diff(np.concatenate([isf_phases, isf_phases[:1] + 2 * np.pi]))
    if np.max(gaps) > 4 * 2 * np.pi / KICKS:
        raise blocks.SimulationFailed(f"{name}: the kicks left a gap of {np.max(gaps) / (2 * np.pi):.2f} cycle")

    # Tank voltages over the last quiet cycle
    rises = crossings(time, quiet_p - quiet_n)
    start, stop = rises[-2], rises[-1]
    noise_phases = 2 * np.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    at = start + (stop - start) * noise_phases / (2 * np.pi)
    levels = list(zip(np.interp(at, time, quiet_p), np.interp(at, time, quiet_n)))
    white, flicker, transfers = _bias_point_noise(corner, band, vp, vi, levels, f0, f"{name}_noise")

    rates = []
    for column in range(2):
        groups = []
        for group in TAIL_GROUPS:
            weight = np.abs(transfers[group]) ** 2
            density = float(np.sum(flicker[group][:, column]) / np.sum(weight))
            groups.append((transfers[group], density))
        rates.append(up_conversion(isf_phases, isf, noise_phases, white, groups, flicker["rest"][:, column]))
    white_rate = rates[1][0]
    low, high = rates[0][1], rates[1][1]
    if not (low > 0 and high > 0):
        raise blocks.SimulationFailed(f"{name}: no flicker found in the oscillator's devices")
    exponent = math.log(low / high) / math.log(FLICKER_FREQUENCIES[1] / FLICKER_FREQUENCIES[0])
    if not 0.3 < exponent < 2.5:
        raise blocks.SimulationFailed(f"{name}: the flicker falls as f^-{exponent:.2f}, outside any device model")
    grid = 2 * np.pi * np.arange(512) / 512
    result = {
        "f0": f0, "period": measured_period, "kick_charge": charge, "kick_times": kicks,
        "isf_phase": isf_phases, "isf": isf,
        "isf_rms": float(np.sqrt(np.mean(periodic(isf_phases, isf, grid) ** 2))),
        "isf_mean": float(np.mean(periodic(isf_phases, isf, grid))),
        "noise_phase": noise_phases, "tank_levels": levels, "s_white": white,
        "s_flicker": {group: values[:, 1] for group, values in flicker.items()}, "transfers": transfers,
        "white": white_rate, "flicker": high, "flicker_frequency": FLICKER_FREQUENCIES[1],
        "flicker_exponent": exponent,
    }
    result["phase_noise"] = lambda frequency: noise.free_running(result, frequency)
    return result


def pushing(corner, band, vp, vi, drawn=2e-6, name="pushing"):
    """Tank frequency shift (Hz) for a DC current drawn from ib_vco, and the ISF's prediction of it.

    A cross-check of the flicker up-conversion: the same tail-path transfer at DC, measured directly.
    """
    rises = (60, 110)
    script = ["set num_threads=1"]
    for index, current in enumerate((0.0, drawn)):
        script += [f"alter idrawn dc = {current}", f"tran {NOMINAL_STEP:.6e} 40e-9 0 {NOMINAL_STEP:.6e}",
                   "let tank = v(tank_p) - v(tank_n)", "let first = -1", "let last = -1",
                   f"meas tran first when tank=0 rise={rises[0]}", f"meas tran last when tank=0 rise={rises[1]}",
                   f"echo point {index} $&first $&last", "destroy all"]
    extra = "idrawn ib_vco 0 dc 0\n.control\nsave tank_p tank_n\n" + "\n".join(script) + "\n.endc"
    log = blocks.ngspice(corner, name, blocks.tank(corner, band, vp, vi, extra))
    found = {int(index): (float(first), float(last))
             for index, first, last in re.findall(r"(?m)^point (\d) (\S+) (\S+)$", log)}
    if set(found) != {0, 1} or any(first <= 0 or last <= first for first, last in found.values()):
        raise blocks.SimulationFailed(f"{name}: the tank did not oscillate through the run")
    frequency = [(rises[1] - rises[0]) / (last - first) for first, last in (found[0], found[1])]
    return frequency[1] - frequency[0]


# PUMPS

def pump_noise(corner, vcm, vmid, name="pump_noise"):
    """Output noise current density of both pumps, A^2/Hz, with the output held at its lock level.

    Each pump runs from the bias cell, the proportional one at ratio 1 held at vcm and the integral one
    at ratio 0.1 held at vmid. "white" and "flicker" are for UP and DN both steered to the output, as
    during the reset pulse, and "up_white" and "up_flicker" for UP alone.
    """
    start, stop, points = PUMP_FREQUENCIES
    vdd = corner.vdd
    states = {"both": (0, vdd), "up": (vdd, 0)}     # dnb, dn
    script = ["set num_threads=1", "set filetype=ascii"]
    for state, (dnb, dn) in states.items():
        script += [f"alter vdnb dc = {dnb}", f"alter vdn dc = {dn}"]
        for pump in ("proportional", "integral"):
            script += [f"noise v(sense_{pump}) vnoise_in dec {points} {start:g} {stop:g} 1",
                       "setplot previous", f"write {name}_{pump}_{state}.raw"]
    body = f"""{blocks.includes(corner)}
.option sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
{blocks.trim_nodes(corner.trim, vdd)}
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {blocks.TRIM_PORTS} vdd 0 bias
vload_vco ib_vco 0 0.8
vload_div ib_div 0 0.8
vload_bufi ib_bufi 0 0.8
vload_bufq ib_bufq 0 0.8

* STEERING
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* PUMPS WITH HELD OUTPUTS
xcpp up upb dn dnb out_proportional en ib_cpp 0 0 vdd 0 cp
xcpi up upb dn dnb out_integral en ib_cpi 0 0 vdd 0 cp ratio=0.1
vhold_proportional out_proportional 0 {vcm:.5f}
vhold_integral out_integral 0 {vmid:.5f}
hsense_proportional sense_proportional 0 vhold_proportional 1
hsense_integral sense_integral 0 vhold_integral 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

.control
""" + "\n".join(script) + "\n.endc"
    blocks.ngspice(corner, name, body)

    result = {}
    for pump in ("proportional", "integral"):
        entry = {}
        for state in states:
            frequency, total, flicker = noise_parts(read_raw(corner.folder / f"{name}_{pump}_{state}.raw")[0])
            prefix = "" if state == "both" else "up_"
            entry[f"{prefix}white"] = np.maximum(total - flicker, 0)
            entry[f"{prefix}flicker"] = flicker
            entry["frequency"] = frequency
        result[pump] = entry
    return result


def flicker_corner(frequency, white, flicker):
    """Lowest frequency at which flicker falls to the white density, Hz (NaN if it never does)."""
    below = np.nonzero(flicker <= white)[0]
    if below.size == 0:
        return math.nan
    index = below[0]
    if index == 0:
        return float(frequency[0])
    ratio = np.log(flicker / np.maximum(white, 1e-300))
    share = ratio[index - 1] / (ratio[index - 1] - ratio[index])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


# VCM

def vcm_noise(corner, resistance, c_vp, wire=VCM_WIRE, name="vcm_noise"):
    """Noise voltage density of vcm (V^2/Hz) from .noise on the bias cell, loaded as in the IP.

    vcm carries the filter resistor to vp with vp's capacitance, and its wire. The resistor is noiseless
    here because its own noise is the model's resistor term.
    """
    start, stop, points = VCM_FREQUENCIES
    vdd = corner.vdd
    body = f"""{blocks.includes(corner)}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
{blocks.trim_nodes(corner.trim, vdd)}
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {blocks.TRIM_PORTS} vdd 0 bias
vload_vco ib_vco 0 0.8
vload_div ib_div 0 0.8
vload_bufi ib_bufi 0 0.8
vload_bufq ib_bufq 0 0.8
vload_cpp ib_cpp 0 0.75
vload_cpi ib_cpi 0 0.6

* FILTER RESISTOR TO VP
rfilter vcm vp {resistance:.6g} noisy=0
cvp vp 0 {c_vp:.6g}
cw_vcm vcm 0 {wire:.6g}

vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
.control
set num_threads=1
set filetype=ascii
noise v(vcm) vnoise_in dec {points} {start:g} {stop:g}
setplot previous
write {name}.raw
.endc"""
    blocks.ngspice(corner, name, body)
    return vcm_table(read_raw(corner.folder / f"{name}.raw")[0])


def vcm_table(plot):
    """Frequency and V^2/Hz of vcm from its .noise plot."""
    if "onoise_spectrum" not in plot or "frequency" not in plot:
        raise NoiseDataError("the vcm noise plot has no onoise_spectrum")
    frequency, density = np.asarray(plot["frequency"]), np.asarray(plot["onoise_spectrum"]) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise NoiseDataError("the vcm noise plot has no increasing frequencies or a density that is not positive")
    return {"frequency": frequency, "density": density}


# DIVIDER CHAIN AND PFD

def edge_crossing(time, signal, level, rising, before=math.inf):
    """Time and slope (V/s) of the last crossing of level in one direction before `before`."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise NoiseDataError("edge: time and signal must be equal one-dimensional arrays")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise NoiseDataError("edge: a value is not finite or time does not increase")
    sign = 1 if rising else -1
    below = sign * (signal[:-1] - level) < 0
    above = sign * (signal[1:] - level) >= 0
    index = np.nonzero(below & above)[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    moments = time[index] + share * (time[index + 1] - time[index])
    keep = moments < before
    if not np.any(keep):
        raise NoiseDataError(f"edge: no {'rising' if rising else 'falling'} crossing of {level:.4g} before "
                             f"{before:.4g} s")
    last = index[keep][-1]
    slope = (signal[last + 1] - signal[last]) / (time[last + 1] - time[last])
    return float(moments[keep][-1]), float(slope)


def edge_jitter(sigma_v, slope):
    """rms timing noise of an edge, s, from the rms noise voltage at its crossing and its slope (V/s)."""
    for label, value in (("sigma_v", sigma_v), ("slope", slope)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseDataError(f"edge jitter: {label} is not a number ({value!r})")
    if sigma_v <= 0 or slope == 0:
        raise NoiseDataError(f"edge jitter: sigma_v {sigma_v} must be positive and the slope {slope} non-zero")
    return sigma_v / abs(slope)


def path_jitter(sigmas):
    """Quadrature sum of the timing noise of the edges along one path, s."""
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NoiseDataError(f"path jitter: expected positive timing noise for every edge, got {values}")
    return float(np.sqrt(np.sum(values ** 2)))


def _level_value(edge, values, vdd):
    if edge.level == "half":
        return vdd / 2
    if edge.level == "zero":
        return 0.0
    return float(np.median(values[edge.level]))


def _signal(edge, values):
    if isinstance(edge.output, tuple):
        return values[edge.output[0]] - values[edge.output[1]]
    return values[edge.output]


def _vector(node):
    return f"v({node[0]},{node[1]})" if isinstance(node, tuple) else f"v({node})"


def _edge_nodes(edges):
    nodes = []
    for edge in edges:
        parts = list(edge.output) if isinstance(edge.output, tuple) else [edge.output]
        parts += list(edge.held) + [node for pair in edge.pairs for node in pair]
        if edge.level not in ("half", "zero"):
            parts.append(edge.level)
        nodes += [node for node in parts if node not in nodes]
    return nodes


def bias_currents(corner, name="edge_bias"):
    """DC currents of the bias cell into the divider and the buffers, A, at their loads' levels."""
    outputs = ("div", "bufi", "bufq")
    log = blocks.ngspice(corner, name, f"""{blocks.includes(corner)}
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{blocks.trim_nodes(corner.trim, corner.vdd)}
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {blocks.TRIM_PORTS} vdd 0 bias
vload_vco ib_vco 0 0.8
vload_div ib_div 0 0.8
vload_bufi ib_bufi 0 0.8
vload_bufq ib_bufq 0 0.8
vload_cpp ib_cpp 0 0.75
vload_cpi ib_cpi 0 0.6
.control
op
""" + "\n".join(f"print i(vload_{output})" for output in outputs) + "\n.endc")
    found = dict(re.findall(r"(?m)^i\(vload_(\w+)\) = (\S+)$", log))
    if set(found) != set(outputs):
        raise blocks.SimulationFailed(f"{name}: no operating point for the bias currents")
    currents = {output: float(found[output]) for output in outputs}
    if not all(10e-6 < value < 1e-3 for value in currents.values()):
        raise blocks.SimulationFailed(f"{name}: bias currents out of any plausible range: {currents}")
    return currents


def _chain(corner, tank_cm, currents, enable="vdd"):
    """The divider, both buffers, the feedback divider and the PFD with the IP's loads, fed by the bias
    cell's currents and by a tank of the oscillator's swing through its source impedance, and the
    reference through the kit buffer."""
    vdd = corner.vdd
    return f"""{blocks.includes(corner)}

* SUPPLY AND BIAS CURRENTS
* Ideal, so the bias cell's noise on the tails (common mode to each pair) is left out
vdd vdd 0 {vdd}
iib_div vdd ib_div {currents["div"]:.5e}
iib_bufi vdd ib_bufi {currents["bufi"]:.5e}
iib_bufq vdd ib_bufq {currents["bufq"]:.5e}

* TANK
* Each side of the tank is about 400 ohm at Q 10, so 400 ohm in series stands for its source impedance
vtank_p tank_source_p 0 sin({tank_cm:.4f} {TANK_AMPLITUDE} {F_NOMINAL:g})
vtank_n tank_source_n 0 sin({tank_cm:.4f} {-TANK_AMPLITUDE} {F_NOMINAL:g})
rtank_p tank_source_p tank_p 400
rtank_n tank_source_n tank_n 400

* DIVIDER AND BUFFERS
xdiv tank_p tank_n i_p i_n q_p q_n ib_div vdd 0 cml_div2
xbufi i_p i_n out_i_p out_i_n ib_bufi vdd 0 cml2cmos
xbufq q_p q_n out_q_p out_q_n ib_bufq vdd 0 cml2cmos
cw_i_p i_p 0 5f
cw_i_n i_n 0 5f
cw_q_p q_p 0 5f
cw_q_n q_n 0 5f
cw_out_i_p out_i_p 0 {{100f+{blocks.CLKBUF_16_A}}}
cw_out_i_n out_i_n 0 {{100f+{blocks.CLKBUF_16_A}}}
cw_out_q_p out_q_p 0 {{100f+{blocks.CLKBUF_16_A}+{blocks.TSPC_INPUT}}}
cw_out_q_n out_q_n 0 {{100f+{blocks.CLKBUF_16_A}}}

* FEEDBACK DIVIDER AND PFD
xfbdiv out_i_p fb vdd 0 tspc_div16
xfbbuf fb 0 0 vdd vdd fb_clk sky130_fd_sc_hd__clkbuf_2
cw_fb fb 0 8f
xpfd ref fb up upb dn dnb {enable} vdd 0 pfd

* REFERENCE
vref ref_source 0 pulse(0 {vdd} {REFERENCE_DELAY:g} 50p 50p 4.95n 10n)
rref ref_source ref_clk 50
xrefbuf ref_clk 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
cw_ref ref 0 5f
"""


def trace_edges(time, values, edges, vdd, end=math.inf):
    """Crossing time, slope and held levels of each edge, walking back from the path's last edge.

    values: node name to waveform. Each edge is the last crossing in its direction before the crossing
    of the edge that follows it.
    """
    found = []
    before = end
    for edge in reversed(edges):
        moment, slope = edge_crossing(time, _signal(edge, values), _level_value(edge, values, vdd), edge.rising,
                                      before)
        at = {node: float(np.interp(moment, time, values[node])) for node in edge.held}
        for plus, minus in edge.pairs:
            middle = float(np.interp(moment, time, (values[plus] + values[minus]) / 2))
            at[plus] = at[minus] = middle
        found.append({"edge": edge, "time": moment, "slope": slope, "held": at})
        before = moment
    return found[::-1]


def _noise_script(corner, tank_cm, currents, traced, enable="vdd"):
    vdd = corner.vdd
    start, stop, points = EDGE_FREQUENCIES
    held = []
    for item in traced:
        held += [node for node in item["held"] if node not in held]
    branches = ["* HOLDS AND SERVOS, RELEASED UNTIL AN EDGE USES THEM"]
    for index, node in enumerate(held):
        branches += [f"vhold{index} hold{index} 0 dc 0", f"rhold{index} hold{index} {node} {HOLD_OFF:g}"]
    # A servo sets its input through an inductor that opens in .noise, where the capacitor grounds it
    for index, item in enumerate(traced):
        edge = item["edge"]
        if edge.servo:
            branches += [f"bservo{index} servo{index} 0 v = {vdd / 2:.4f} + {SERVO_GAIN}*({_vector(edge.output)} - "
                         f"{_level_value(edge, {}, vdd):.4f})",
                         f"lservo{index} servo{index} servo_ac{index} 1e6",
                         f"cservo{index} servo_ac{index} 0 1",
                         f"rservo{index} servo_ac{index} {edge.servo} {HOLD_OFF:g}"]
    script = ["set num_threads=1"]
    for index, item in enumerate(traced):
        edge = item["edge"]
        acting = [f"rhold{held.index(node)}" for node in item["held"]]
        script += [f"alter vhold{held.index(node)} dc = {level:.5f}" for node, level in item["held"].items()]
        script += [f"alter {resistor} = {HOLD_ON:g}" for resistor in acting]
        if edge.servo:
            acting.append(f"rservo{index}")
            script.append(f"alter rservo{index} = {HOLD_ON:g}")
        script += ["op", f"let level = {_vector(edge.output)}", f"echo edge_level {index} $&level",
                   f"noise {_vector(edge.output)} vnoise_in dec {points} {start:g} {stop:g}",
                   f"echo edge_noise {index} $&onoise_total", "destroy all"]
        script += [f"alter {resistor} = {HOLD_OFF:g}" for resistor in acting]
    # Without a shunt on every node, the operating point of the first feedback stage failed at slow (gmin
    # and source stepping both ran out). With 1 TOhm the buffer's second inverter (xbufi.bp) found another
    # operating point at the same output level, with 2.29 mV of noise in place of 0.46 mV at slow; the
    # shunt is kept, since the larger figure errs high. Every other edge moved by at most 0.2%.
    return (_chain(corner, tank_cm, currents, enable) + "\n".join(branches) + "\n\n.option rshunt=1e12\n"
            "vnoise_in noise_in 0 dc 0 ac 1\nrnoise_in noise_in 0 1k\n"), script


def divider_noise(corner, tank_cm, name="edge_noise"):
    """rms timing noise of the PFD's edges (s), of the feedback path and of the reference path, and of
    each edge on them, an estimate from .noise at the bias points of the switching edges.

    A transient of the chain gives each edge's slope and its inputs' levels at the crossing. An operating
    point with those inputs held, and the switching input set where the output sits at its crossing level,
    gives the output noise voltage integrated over the stage's own bandwidth, and sigma_t = sigma_v / slope.
    Every edge's noise counts once a reference cycle.
    """
    vdd = corner.vdd
    edges = list(FEEDBACK_EDGES) + list(REFERENCE_EDGES)
    nodes = _edge_nodes(edges)
    saved = " ".join(f"v({node})" for node in nodes)
    currents = bias_currents(corner, f"{name}_bias")
    transient = _chain(corner, tank_cm, currents) + f""".ic v(i_p)={vdd - 0.05:.3f} v(i_n)={vdd - 0.6:.3f}
.tran {EDGE_STEP:.6e} {EDGE_TIME:.6e} 0 {EDGE_STEP:.6e}
.control
set num_threads=1
save {saved}
run
wrdata {name}_tran.txt {saved}
.endc"""
    blocks.ngspice(corner, f"{name}_tran", transient)
    try:
        time, columns = phase_error.read_wrdata(corner.folder / f"{name}_tran.txt", len(nodes))
    except phase_error.WaveformError as error:
        raise NoiseDataError(str(error)) from None
    values = dict(zip(nodes, columns))

    traced = trace_edges(time, values, FEEDBACK_EDGES, vdd)
    if traced[-1]["time"] < EDGE_SETTLED:
        raise NoiseDataError(f"{name}: the last feedback edge at {traced[-1]['time']:.3g} s comes before the chain "
                             f"has settled")
    traced += trace_edges(time, values, REFERENCE_EDGES, vdd)

    body, script = _noise_script(corner, tank_cm, currents, traced)
    # The start has every hold and servo released and the PFD held in reset, as both flops are ahead of their
    # clock edges. From a start with the flops set, the ops at the PFD's clock edges kept a flop set, and those
    # edges came out 5% quieter at tt.
    start = nodesets(corner, f"{name}_start", _noise_script(corner, tank_cm, currents, traced, "0")[0])
    log = blocks.ngspice(corner, f"{name}_op", body + start + "\n.control\n" + "\n".join(script) + "\n.endc")
    levels = {int(index): float(value) for index, value in re.findall(r"(?m)^edge_level (\d+) (\S+)$", log)}
    totals = {int(index): float(value) for index, value in re.findall(r"(?m)^edge_noise (\d+) (\S+)$", log)}
    stages = []
    for index, item in enumerate(traced):
        edge = item["edge"]
        if index not in levels or index not in totals:
            raise NoiseDataError(f"{name}: no operating point or noise for {edge.name} in the log")
        if edge.level in ("half", "zero"):
            target = _level_value(edge, {}, vdd)
            if abs(levels[index] - target) > LEVEL_TOLERANCE:
                raise NoiseDataError(f"{name}: {edge.name} sits at {levels[index]:.4f} V, not at its crossing "
                                     f"level {target:.4f} V")
        sigma_t = edge_jitter(totals[index], item["slope"])
        stages.append({"name": edge.name, "path": "feedback" if index < len(FEEDBACK_EDGES) else "reference",
                       "sigma_v": totals[index], "slope": item["slope"], "sigma_t": sigma_t})
    feedback = path_jitter(stage["sigma_t"] for stage in stages if stage["path"] == "feedback")
    reference = path_jitter(stage["sigma_t"] for stage in stages if stage["path"] == "reference")
    return {"stages": stages, "feedback": feedback, "reference": reference,
            "sigma_t": math.hypot(feedback, reference)}


# BENCH

def main():
    """Print the oscillator and pump noise figures of the corner. The ISF is in rad/pC."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--linearity", action="store_true", help="repeat the ISF at half the kick charge")
    parser.add_argument("--pushing", action="store_true", help="check the tail-path up-conversion against a DC shift")
    options = parser.parse_args()
    started = sum(os.times()[:4])
    corner = blocks.Corner.from_environment()
    vcm, vmid = blocks.bias_levels(corner)
    band = blocks.lock_band(corner, vcm, vmid)["band"]

    oscillator = oscillator_noise(corner, band, vcm, vmid)
    pumps = pump_noise(corner, vcm, vmid)
    vcm_density_table = vcm_noise(corner, NOMINAL_RESISTANCE, NOMINAL_C_VP)
    edges = divider_noise(corner, vmid + blocks.TANK_ABOVE_VMID)

    print("noise_sources: every figure is an estimate from the simulated ISF and .noise of the schematic, "
          "never the jitter of a transient", file=sys.stderr)
    print(f"band = {band}")
    print(f"f0_isf_ghz = {oscillator['f0'] / 1e9:.5f}")
    print(f"kick_charge_fc = {oscillator['kick_charge'] * 1e15:.3f}")
    print(f"isf_rms = {oscillator['isf_rms'] * 1e-12:.4f}")
    print(f"isf_mean = {oscillator['isf_mean'] * 1e-12:.5f}")
    pn = float(oscillator["phase_noise"](np.array([PN_OFFSET]))[0])
    print(f"pn_1mhz_dbc_hz = {10 * math.log10(pn):.2f}")
    white_only = oscillator["white"] / (2 * (2 * np.pi * PN_OFFSET) ** 2)
    print(f"pn_1mhz_white_dbc_hz = {10 * math.log10(white_only):.2f}")
    print(f"oscillator_flicker_exponent = {oscillator['flicker_exponent']:.3f}")
    for pump, entry in pumps.items():
        frequency = entry["frequency"]
        at = np.argmin(np.abs(np.log(frequency / PN_OFFSET)))
        density = entry["white"][at] + entry["flicker"][at]
        print(f"{pump}_pump_noise_1mhz_pa_rthz = {math.sqrt(density) * 1e12:.3f}")
        white = float(np.interp(np.log(1e7), np.log(frequency), entry["white"]))
        print(f"{pump}_pump_white_10mhz_pa_rthz = {math.sqrt(white) * 1e12:.3f}")
        print(f"{pump}_pump_flicker_corner_mhz = {flicker_corner(frequency, entry['white'], entry['flicker']) / 1e6:.3f}")

    for frequency in (1e5, 1e6, 1e7):
        density = float(noise.vcm_density(vcm_density_table, np.array([frequency]))[0])
        print(f"vcm_noise_{frequency / 1e6:g}mhz_nv_rthz = {math.sqrt(density) * 1e9:.2f}")
    for stage in edges["stages"]:
        print(f"edge_{stage['name']}_fs = {stage['sigma_t'] * 1e15:.1f}")
    print(f"edge_noise_feedback_fs = {edges['feedback'] * 1e15:.1f}")
    print(f"edge_noise_reference_fs = {edges['reference'] * 1e15:.1f}")

    if options.pushing:
        grid = 2 * np.pi * np.arange(512) / 512
        h = periodic(oscillator["isf_phase"], oscillator["isf"], grid)
        transfer = periodic(oscillator["noise_phase"], oscillator["transfers"]["reference"], grid)
        predicted = abs(np.mean(h * transfer)) * np.sign(np.mean(h * transfer).real) * 2e-6 / (2 * np.pi)
        print(f"pushing_2ua_khz = {pushing(corner, band, vcm, vmid) / 1e3:.1f}")
        print(f"pushing_2ua_isf_khz = {predicted / 1e3:.1f}")

    if options.linearity:
        half = oscillator_noise(corner, band, vcm, vmid, charge=KICK_CHARGE / 2, name="isf_half")
        grid = 2 * np.pi * np.arange(64) / 64
        full = periodic(oscillator["isf_phase"], oscillator["isf"], grid)
        other = periodic(half["isf_phase"], half["isf"], grid)
        print(f"isf_half_charge_change_pct = {100 * np.max(np.abs(other - full)) / np.max(np.abs(full)):.2f}")
    print(f"cpu_seconds = {sum(os.times()[:4]) - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationFailed, NoiseDataError, noise.NoiseError) as error:
        print(f"noise_sources: {error}", file=sys.stderr)
        sys.exit(1)
