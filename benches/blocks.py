import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import phase_error  # noqa: E402
import trim_table  # noqa: E402

F_TARGET = 3.2e9
BANDS = 16
CURVE_TIME = 17e-9
CURVE_RISES = (24, 44)   # tank cycles between which a point's frequency is taken, after start-up
TANK_ABOVE_VMID = 0.42   # the bias replica puts vmid this far under the tank common mode
TAIL_BELOW_TANK = 0.645  # the running pair's tail averages this far under the tank common mode

# CONTROL SWEEPS
# A level is held until both varactor wells have come within WELL_TOLERANCE of it through their feed
# resistors. Their time constants span 0.4 to 0.8 ns on vp and 1.0 to 1.9 ns on vi over the curves and
# corners, and WELL_TIME sits near the top of each span.
SWEEP_CYCLES = 6         # tank cycles a level's frequency and charges are averaged over
SWEEP_EDGE = 20e-12
WELL_TIME = {"vp": 0.8e-9, "vi": 1.6e-9}
WELL_TOLERANCE = 2.5e-3
LEAST_SETTLE = 2e-9
SLOWEST_TANK = 3.0e9     # a level is held for SWEEP_CYCLES + 1 cycles at this frequency after it settles
SLOWEST_BAND = 2.6e9     # the same for the last band, far under the target
START_SETTLE = 8e-9      # the wells rise about 0.1 V while the tank builds up
ENDS_SETTLE = 2e-9
ENDS_CYCLES = 4
PREDICTION_ERROR = 0.3   # codes, the bank ends' prediction of the lock band against the measured codes
# A short run first reads the running tank's common mode and tail, which set the next run's start
RUNNING_FROM = 0.8e-9
RUNNING_CYCLES = 3
RUNNING_TIME = 2.2e-9
TRIM_BITS = 6
TRIM_NOMINAL = trim_table.NOMINAL_CODE
TRIM_MEASURE = trim_table.MEASURE_CODE
TRIM_PORTS = " ".join(f"cp_trim{bit}" for bit in range(TRIM_BITS))

# Kit Liberty input capacitance of the loads outside the IP (typical, 1.8 V)
CLKBUF_16_A = "7.4f"
TSPC_INPUT = "3f"

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open|Too (few|many) parameters|no such vector|could not find|"
                        r"mismatched XSPICE|failed to load|Cannot open", re.M)


class SimulationFailed(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: str
    netlist: str
    vdd: float
    temp: float
    coil_q: float
    folder: Path
    trim: int = TRIM_NOMINAL     # cp_trim code of the pumps in every deck that holds them

    @classmethod
    def from_environment(cls):
        def setting(name):
            value = os.environ.get(name)
            if not value:
                raise SimulationFailed(f"{name} is not set; run this bench through signoff")
            return value

        return cls(setting("SIGNOFF_CORNER"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                   float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_TEMP")), float(setting("SIGNOFF_COIL_Q")),
                   Path(setting("SIGNOFF_DIR")))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(corner, name, body):
    """Run one deck in the corner's folder, keep its log, and return its output."""
    deck, log = corner.folder / f"{name}.sp", corner.folder / f"{name}.log"
    deck.write_text(f"* amrpll {name}\n{body}\n.end\n")
    started = children_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr + f"\ncpu_seconds {children_cpu() - started:.2f}\n")
    found = ERROR_LINE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {done.returncode}"
        raise SimulationFailed(f"{name}: ngspice failed ({reason}), see {log}")
    return done.stdout


def includes(corner, solver="sparse"):
    """Kit header, netlist and matrix solver.

    KLU cuts a transient of the tank by about a quarter with the same figures, and serves the tank decks.
    A 300 ns cut of the tt closed loop took about a third less on it, with the feedback edges within
    0.07 ps of Sparse, so the closed loop runs on it too. It stays out of .noise, which it breaks.
    """
    return f""".include "{corner.header}"
.include "{corner.netlist}"
.option method=trap {solver}"""


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [band >> bit & 1 for bit in range(4)]


def trim_ratio(code):
    """Pump current at a trim code as a share of the nominal current."""
    if isinstance(code, bool):
        raise ValueError(f"trim code {code!r} is not a number")
    return float(trim_table.ratio(code))


def trim_levels(code, vdd):
    """Levels of cp_trim0 (LSB) to cp_trim5 for a code."""
    trim_ratio(code)
    return [vdd if code >> bit & 1 else 0.0 for bit in range(TRIM_BITS)]


def trim_nodes(code, vdd, prefix=""):
    """Six DC sources that set the trim bits, on nodes named prefix + cp_trim0 to cp_trim5."""
    return "\n".join(f"v{prefix}cp_trim{bit} {prefix}cp_trim{bit} 0 {level}"
                     for bit, level in enumerate(trim_levels(code, vdd)))


def bias_levels(corner):
    """vcm and vmid from the bias cell alone, with its current outputs held near their loads' levels."""
    log = ngspice(corner, "bias_levels", f"""{includes(corner)}
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{trim_nodes(TRIM_NOMINAL, corner.vdd)}
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {TRIM_PORTS} vdd 0 bias
vload_vco ib_vco 0 0.8
vload_div ib_div 0 0.8
vload_bufi ib_bufi 0 0.8
vload_bufq ib_bufq 0 0.8
vload_cpp ib_cpp 0 0.75
vload_cpi ib_cpi 0 0.6
.control
op
print v(vcm) v(vmid)
.endc""")
    found = dict(re.findall(r"(?m)^v\((vcm|vmid)\) = (\S+)$", log))
    if set(found) != {"vcm", "vmid"}:
        raise SimulationFailed("bias_levels: no operating point for vcm and vmid")
    return float(found["vcm"]), float(found["vmid"])


def oscillator(corner, band):
    """Band bits, the oscillator with its bank and coil, and the divider with both buffers and the IP's loads.

    The caller supplies vdd, the bias cell's ib_vco, ib_div, ib_bufi and ib_bufq, and the control nodes
    vp and vi.
    """
    bits = [corner.vdd if bit else 0 for bit in band_bits(band)]
    return f"""* BAND
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
vb3 b3 0 {bits[3]}

* TANK
xvco tank_p tank_n vp vi ib_vco vdd 0 vco
xbank tank_p tank_n b0 b1 b2 b3 vdd 0 capbank
xcoil tank_p tank_n 0 coil
cw_tank_p tank_p 0 12f
cw_tank_n tank_n 0 12f

* DIVIDER AND BUFFERS
xdiv tank_p tank_n i_p i_n q_p q_n ib_div vdd 0 cml_div2
xbufi i_p i_n out_i_p out_i_n ib_bufi vdd 0 cml2cmos
xbufq q_p q_n out_q_p out_q_n ib_bufq vdd 0 cml2cmos
cw_i_p i_p 0 5f
cw_i_n i_n 0 5f
cw_q_p q_p 0 5f
cw_q_n q_n 0 5f

* OUTPUT LOADS
cw_out_i_p out_i_p 0 {{100f+{CLKBUF_16_A}+{TSPC_INPUT}}}
cw_out_i_n out_i_n 0 {{100f+{CLKBUF_16_A}}}
cw_out_q_p out_q_p 0 {{100f+{CLKBUF_16_A}+{TSPC_INPUT}}}
cw_out_q_n out_q_n 0 {{100f+{CLKBUF_16_A}}}"""


def tank(corner, band, vp, vi, extra="", tank_ic=True, tank_cm=None, tail_ic=False):
    """The oscillator in its IP surroundings, with vp and vi driven by sources.

    The bias cell feeds the tail and the divider, and the divider carries both output buffers with the
    IP's loads, so the tank sees the same load as in the top level. The tank, vp and vi are held through
    the operating point, because the kit varactor's log(cosh()) overflows while ngspice steps gmin, and
    the divider's master starts unbalanced, because an exactly symmetric latch stays balanced in ngspice.
    The tank is held 50 mV either side of its own common mode, vmid plus TANK_ABOVE_VMID unless `tank_cm`
    is given. With `tail_ic` the pair's tail is held too, at that level or, if it is True, TAIL_BELOW_TANK
    under the tank, and both levels are the parameters tank_start and tail_start, which a control section
    can move with alterparam.
    """
    vdd = corner.vdd
    held = ""
    if tank_ic:
        if tank_cm is None:
            tank_cm = bias_levels(corner)[1] + TANK_ABOVE_VMID
        held = (f".ic v(tank_p)={tank_cm + 0.05:.4f} v(tank_n)={tank_cm - 0.05:.4f} "
                f"v(i_p)={vdd - 0.05:.3f} v(i_n)={vdd - 0.6:.3f}")
        if tail_ic:
            tail = tank_cm - TAIL_BELOW_TANK if tail_ic is True else tail_ic
            held = (f".param tank_start={tank_cm:.5f} tail_start={tail:.5f}\n"
                    f".ic v(tank_p)={{tank_start + 0.05}} v(tank_n)={{tank_start - 0.05}} v(xvco.tail)={{tail_start}} "
                    f"v(i_p)={vdd - 0.05:.3f} v(i_n)={vdd - 0.6:.3f}")
    return f"""{includes(corner, "klu")}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
{trim_nodes(TRIM_NOMINAL, vdd)}
xbias bias_en bias_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {TRIM_PORTS} vdd 0 bias
vload_cpp ib_cpp 0 0.75
vload_cpi ib_cpi 0 0.6

* CONTROLS
vforce_vp vp 0 {vp}
vforce_vi vi 0 {vi}

{oscillator(corner, band)}

{held}
{extra}"""


def tank_frequency(corner, name, points, step=12.5e-12, tank_cm=None, rises=CURVE_RISES, stop=CURVE_TIME):
    """Tank frequency at each (band, vp, vi), from one short transient each, all in one ngspice run.

    `tank_cm` is the level the tank is held at through the operating point, as in `tank`. The frequency
    is taken between the rising crossings `rises` of a run that lasts `stop`.
    """
    if not points:
        raise ValueError("no points to measure")
    vdd = corner.vdd
    lines = []
    for index, (band, vp, vi) in enumerate(points):
        levels = [vdd if bit else 0 for bit in band_bits(band)]
        lines.append(f"""alter vforce_vp dc = {vp}
alter vforce_vi dc = {vi}
alter vb0 dc = {levels[0]}
alter vb1 dc = {levels[1]}
alter vb2 dc = {levels[2]}
alter vb3 dc = {levels[3]}
tran {step} {stop} 0 {step}
let tank = v(tank_p) - v(tank_n)
let tfirst = -1
let tlast = -1
meas tran tfirst when tank=0 rise={rises[0]}
meas tran tlast when tank=0 rise={rises[1]}
echo point {index} $&tfirst $&tlast
destroy all""")
    extra = ".control\nsave tank_p tank_n\n" + "\n".join(lines) + "\n.endc"
    log = ngspice(corner, name, tank(corner, *points[0], extra, tank_cm=tank_cm))
    found = {int(index): (float(first), float(last))
             for index, first, last in re.findall(r"(?m)^point (\d+) (\S+) (\S+)$", log)}
    frequencies = []
    for index, (band, vp, vi) in enumerate(points):
        first, last = found.get(index, (-1, -1))
        if first <= 0 or last <= first:
            raise SimulationFailed(f"{name}: the tank did not oscillate at band {band}, vp {vp:.3f} V, vi {vi:.3f} V")
        frequencies.append((rises[1] - rises[0]) / (last - first))
    return frequencies


def settle_times(levels, first):
    """Time each (vp, vi) level of a sweep is held before its window opens, the first one `first`."""
    times = [first]
    for before, after in zip(levels[:-1], levels[1:]):
        slowest = max((WELL_TIME[port] * math.log(abs(new - old) / WELL_TOLERANCE)
                       for port, old, new in zip(("vp", "vi"), before, after) if abs(new - old) > WELL_TOLERANCE),
                      default=0.0)
        times.append(max(LEAST_SETTLE, slowest))
    return times


def sweep_points(values, starts):
    """PWL points of a control that takes values[k] from starts[k] on."""
    points = [f"0 {values[0]}"]
    for before, after, start in zip(values[:-1], values[1:], starts[1:]):
        if after != before:
            points += [f"{start:.6e} {before}", f"{start + SWEEP_EDGE:.6e} {after}"]
    return " ".join(points)


def sweep_windows(time, tank, charges, windows, cycles=SWEEP_CYCLES):
    """Frequency and the mean of each charge over `cycles` tank cycles in each (opening, closing) window.

    `tank` is the differential tank voltage, and a window's cycles start at its first rising zero
    crossing after the opening. A window that does not hold its cycles before its closing fails.
    """
    time = np.asarray(time, float)
    crossings = phase_error.rising_edges(time, tank, 0.0)
    frequencies, means = [], []
    for index, (opening, closing) in enumerate(windows):
        inside = crossings[(crossings >= opening) & (crossings <= closing)]
        if len(inside) < cycles + 1:
            raise SimulationFailed(f"level {index} of the sweep has {max(len(inside) - 1, 0)} tank cycles "
                                   f"in its window, not {cycles}")
        first, last = inside[0], inside[cycles]
        frequencies.append(cycles / (last - first))
        grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
        means.append([float(np.trapezoid(np.interp(grid, time, charge), grid) / (last - first)) for charge in charges])
    return frequencies, means


def tank_sweeps(corner, name, sweeps, step=12.5e-12, tank_cm=None, first=START_SETTLE, running=None,
                slowest=SLOWEST_TANK, cycles=SWEEP_CYCLES):
    """Tank frequency at each level of each sweep, and the charge that vp's and vi's sources delivered.

    A sweep is a band and a list of (vp, vi) levels, run as one transient from one operating point.
    Every sweep starts the tank and its tail at their running levels, so that the tail mirror's gate is
    not kicked. They are read by a short run at the first level unless `running` gives them. The controls
    step from level to level, and each level is read over `cycles` once both wells have settled
    (`first` for the first level). Each sweep returns the frequency of each level, the mean charge
    (vp, vi) delivered since the start by each level's window, and the tank's common mode and tail over
    the first level's window.
    """
    if not sweeps or not all(levels for _, levels in sweeps):
        raise ValueError("no levels to measure")
    vdd = corner.vdd
    hold = (cycles + 1) / slowest
    plans, lines = [], []
    for index, (band, levels) in enumerate(sweeps):
        windows, starts, start = [], [], 0.0
        for settle in settle_times(levels, first):
            starts.append(start)
            start += settle + hold
            windows.append((start - hold, start))
        controls = [sweep_points([level[port] for level in levels], starts) for port in (0, 1)]
        plans.append((windows, controls))
        bits = [vdd if bit else 0 for bit in band_bits(band)]
        lines.append(f"""alter @vforce_vp[pwl] = [ {controls[0]} ]
alter @vforce_vi[pwl] = [ {controls[1]} ]
alter vb0 dc = {bits[0]}
alter vb1 dc = {bits[1]}
alter vb2 dc = {bits[2]}
alter vb3 dc = {bits[3]}
tran {step} {start:.6e} 0 {step}
let tank = v(tank_p) - v(tank_n)
let common = (v(tank_p) + v(tank_n)) / 2
wrdata {name}_{index}.txt tank i(vforce_vp) i(vforce_vi) common v(xvco.tail)
destroy all""")
    if running is None:
        short = f"""tran {step} {RUNNING_TIME} 0 {step}
let tank = v(tank_p) - v(tank_n)
let common = (v(tank_p) + v(tank_n)) / 2
let tfirst = -1
let tlast = -1
let common_mean = -1
let tail_mean = -1
meas tran tfirst when tank=0 rise=1 td={RUNNING_FROM}
meas tran tlast when tank=0 rise={RUNNING_CYCLES + 1} td={RUNNING_FROM}
meas tran common_mean avg common from=$&tfirst to=$&tlast
meas tran tail_mean avg v(xvco.tail) from=$&tfirst to=$&tlast
echo running $&common_mean $&tail_mean
alterparam tank_start = $&common_mean
alterparam tail_start = $&tail_mean
reset
destroy all
"""
    else:
        short = f"echo running {running[0]:.5f} {running[1]:.5f}\n"
        tank_cm = running[0]
    extra = (".option noopiter\n.control\nsave tank_p tank_n xvco.tail vforce_vp#branch vforce_vi#branch\n"
             + short + "\n".join(lines) + "\n.endc")
    controls = plans[0][1]
    log = ngspice(corner, name, tank(corner, sweeps[0][0], f"pwl({controls[0]})", f"pwl({controls[1]})", extra,
                                     tank_cm=tank_cm, tail_ic=True if running is None else running[1]))
    found = re.search(r"(?m)^running (\S+) (\S+)$", log)
    if not found or not 0.3 < float(found[1]) < vdd or not 0 < float(found[2]) < float(found[1]):
        raise SimulationFailed(f"{name}: no running common mode and tail from the first run")
    results = []
    for index, ((band, levels), (windows, _)) in enumerate(zip(sweeps, plans)):
        time, (tank_voltage, current_vp, current_vi, common, tail) = read_wrdata(corner.folder / f"{name}_{index}.txt", 5)
        charges = [-cumulative(time, current) for current in (current_vp, current_vi)]
        try:
            frequencies, means = sweep_windows(time, tank_voltage, charges + [common, tail], windows, cycles)
        except SimulationFailed as error:
            raise SimulationFailed(f"{name}: band {band}: {error}") from None
        results.append({"frequencies": frequencies, "charges": [mean[:2] for mean in means],
                        "running": tuple(means[0][2:])})
    return results


def cumulative(time, value):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))


def read_wrdata(path, columns):
    """Time and `columns` vectors of an ngspice wrdata file, with a bad file reported as a failed run."""
    try:
        return phase_error.read_wrdata(path, columns)
    except phase_error.WaveformError as error:
        raise SimulationFailed(str(error)) from None


def lock_band(corner, vcm, vmid, step=12.5e-12):
    """The band that the search would keep: the code whose frequency at vmid lies nearest the target.

    1/f^2 is close to linear in the bank code, so the ends of the bank predict where the target lies
    within PREDICTION_ERROR of a code. The two codes either side of the prediction are measured, or the
    nearest code and both its neighbours when the prediction lies close to it. The frequency falls as
    the code rises, so the nearer of two neighbours that bracket the target is the nearest of all, and
    codes further out are measured only while the target is not bracketed. The ends serve the
    prediction alone and are read before the wells have fully settled. Their running common mode and
    tail, taken between them at the first code measured, start the codes measured, and those read on
    the first code start the curves.
    """
    held = vmid + TANK_ABOVE_VMID
    sweeps = tank_sweeps(corner, "bank_ends", [(0, [(vcm, vmid)]), (BANDS - 1, [(vcm, vmid)])], step,
                         first=ENDS_SETTLE, running=(held, held - TAIL_BELOW_TANK), slowest=SLOWEST_BAND,
                         cycles=ENDS_CYCLES)
    ends = [sweep["frequencies"][0] for sweep in sweeps]
    ends_running = [sweep["running"] for sweep in sweeps]
    slope = (ends[1] ** -2 - ends[0] ** -2) / (BANDS - 1)
    position = min(max((F_TARGET ** -2 - ends[0] ** -2) / slope, 0.0), BANDS - 1.0)
    nearest = int(round(position))
    if abs(position - nearest) < PREDICTION_ERROR:
        codes = [nearest] + [code for code in (nearest - 1, nearest + 1) if 0 <= code < BANDS]
    else:
        codes = [int(position), int(position) + 1]
    share = codes[0] / (BANDS - 1)
    start = tuple(low + share * (high - low) for low, high in zip(ends_running[0], ends_running[1]))
    sweeps = tank_sweeps(corner, "bands", [(code, [(vcm, vmid)]) for code in codes], step, running=start)
    running = sweeps[0]["running"]
    measured = {code: sweep["frequencies"][0] for code, sweep in zip(codes, sweeps)}
    while True:
        low, high = min(measured), max(measured)
        if measured[low] < F_TARGET and low > 0:
            code = low - 1
        elif measured[high] > F_TARGET and high < BANDS - 1:
            code = high + 1
        else:
            break
        measured[code] = tank_sweeps(corner, f"band_{code}", [(code, [(vcm, vmid)])], step, running=running)[0]["frequencies"][0]
    band = min(measured, key=lambda code: abs(measured[code] - F_TARGET))
    return {"band": band, "f_vmid": measured[band], "f_bands": {0: ends[0], BANDS - 1: ends[1], **measured},
            "running": running}
