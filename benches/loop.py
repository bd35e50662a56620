#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop_model  # noqa: E402
import noise  # noqa: E402
import noise_sources  # noqa: E402
import phase_error  # noqa: E402
import pump  # noqa: E402
import trim_table  # noqa: E402

F_TARGET = 3.2e9
REF_PERIOD = 10e-9
DIVIDE = 32
MAX_STEP = 12.5e-12      # largest time step of the curves and of the closed loop alike
RESIDUAL = 0.009         # band search residual for the lock-time run
NOISE_BAND = (10e3, 50e6)
CHARGE_OFFSETS = (-50e-12, 50e-12)   # phase offsets of the charge runs, either side of lock

# CURVE POINTS
# vcm and vmid are grid points with close neighbours, so the model's slope at lock is local. The
# lock-time run starts at every phase of the reference period and drives vp into both rails, so the
# vp curve and the pump tables reach them too. vmid sits low on the main varactor's curve and the drift
# run can lock well above it, so the vi curve reaches further up than down.
VP_OFFSETS = (-0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.3, 0.5)
VP_RAIL_MARGIN = 0.05
CURVE_START = 40e-9      # the first level also waits out the tail mirror's gate and, at slow, the buffers' servo
VI_OFFSETS = (-0.45, -0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.3, 0.45, 0.6, 0.75)
VI_LOWEST = 0.1
VI_HEADROOM = 0.35       # top of the vi curve below vdd
PUMP_POINTS = 37

# PORT CAPACITANCE
PORT_DELTA = 0.05        # vcm and vmid have curve levels this far either side

# CLOSED LOOP
STEP = 1.1e-9            # reference edge ahead of the feedback edge it is paired with
EARLIEST_RELEASE = 10e-9
FIRST_EDGE_WINDOW = 45e-9
DELAY_PROBE = 42e-9      # reference edge of the pre-run that gives the input buffer's delay
LOOP_TIME = 1.5e-6
BAND_SET = 200e-12       # band bits rise after the operating point, which is found at band 0
THIN_STEP = 50e-12       # sample spacing of the loop.txt kept for the plots

# The logic raises cp_en on the reference edge after the one that releases vi, and the PFD then counts
# whichever edge comes first. The feedback edge before the paired one lies about STEP after the previous
# reference edge, so the edge that raises cp_en is placed this long after that feedback edge instead,
# and the loop's first reference cycle is shorter than the others.
ENABLE_CLEARANCE = 0.5e-9

# RELEASE RESIDUAL
# A dead integral path holds 700 to 900 ps of static offset for each 1% of residual at release (model).
# The run never releases with less than LEAST_RESIDUAL, and a band whose own residual at vmid is under
# MOVED_RESIDUAL is run on a reference moved off 100 MHz until the residual reaches MOVED_RESIDUAL.
LEAST_RESIDUAL = 0.002
MOVED_RESIDUAL = 0.0025
REFERENCE_STEP = 1e3
FARTHEST_RESIDUAL = 0.05  # no band the search keeps lies this far off

# CALIBRATION
CAL_STATUS = {"ok": 0, "saturated_low": -1, "saturated_high": 1}   # printed as cal_saturated
ROOM_TEMPERATURE = 27.0
TEMPERATURE_ENDS = (-40.0, 125.0)

# LOGIC BRIDGES
LOGIC_DELAY = 100e-12    # clock edge to logic output
ADC_DELAY = 20e-12
DAC_EDGE = 50e-12
# With an XSPICE device in the deck ngspice lowers trtol to 1 for the whole circuit. The default is kept,
# as in every other deck, because the largest time step already bounds the error.
TRTOL = "set xtrtol=7"
# Newton tolerances of the pre-run and the closed loop. Looser than the defaults, which spent a few
# per cent of the iterations on currents and levels far below anything the loop reads. The charge
# tolerance and trtol stay, because they set the steps and so the tank's trapezoidal pull.
LOOP_OPTIONS = ".option abstol=1e-10 vntol=1e-5"
LOGIC_LINE = re.compile(r"^logic_cycle (\d+) (\d) ([01]) ([01]) (\d+) (-?\d+) ([01]) ([01]) (\d+)$")

# Kit Liberty input capacitance of the flop that loads fb_clk outside the IP (typical, 1.8 V)
DFRTP_1_CLK = "1.8f"


def top_wire(node):
    """Wire estimate of a node in the top level, F."""
    found = re.search(rf"(?m)^cw_{node} {node} vss (\S+)f\b", (ROOT / "circuits" / "pll.spice").read_text())
    if not found:
        raise blocks.SimulationFailed(f"no wire estimate for {node} in the top level")
    return float(found[1]) * 1e-15


# BLOCK MEASUREMENTS

def curve_levels(corner, vcm, vmid, vp_extra=()):
    """The vi sweep at vcm, rising from its lowest level, then the vp sweep at vmid from the low rail with
    the extra levels in place.

    At slow the buffers' duty servo settles 30 to 60 ns into the sweep and moves the tank by about
    0.7 MHz, so the levels that set Kvp, Kvi and the gain measurement come after it."""
    ends = (VP_RAIL_MARGIN, corner.vdd - VP_RAIL_MARGIN)
    vp = sorted({round(min(max(vcm + offset, ends[0]), ends[1]), 4) for offset in VP_OFFSETS} | set(ends))
    vi = sorted({round(min(max(vmid + offset, VI_LOWEST), corner.vdd - VI_HEADROOM), 4) for offset in VI_OFFSETS})
    return vp, vi, [(vcm, level) for level in vi] + [(level, vmid) for level in sorted(set(vp) | set(vp_extra))]


def curves(corner, vcm, vmid, band, step, vp_extra=(), running=None):
    """f(vp) at vi = vmid and f(vi) at vp = vcm on the lock band, f at each vp_extra level at vmid, and the
    large-signal capacitance of vp and vi with the tank running, all from one sweep of the controls."""
    vp, vi, levels = curve_levels(corner, vcm, vmid, vp_extra)
    sweep = blocks.tank_sweeps(corner, "curves", [(band, levels)], step, vmid + blocks.TANK_ABOVE_VMID,
                               CURVE_START, running)[0]
    measured = dict(zip(levels, zip(sweep["frequencies"], sweep["charges"])))
    return {"vp": np.array(vp), "f_vp": np.array([measured[(level, vmid)][0] for level in vp]),
            "vi": np.array(vi), "f_vi": np.array([measured[(vcm, level)][0] for level in vi]),
            "f_extra": [measured[(level, vmid)][0] for level in vp_extra],
            "ports": port_capacitance(measured, vcm, vmid)}


def port_capacitance(measured, vcm, vmid):
    """Large-signal capacitance of vp and vi over +/- PORT_DELTA around vcm and vmid, F.

    `measured` maps each swept (vp, vi) level to its frequency and the mean charge (vp, vi) that the
    sources had delivered in its window. The wells have settled in both windows, so the charge a port
    took between them, over the step between them, is its capacitance with the tank running.
    """
    capacitance = {}
    for index, (port, levels) in enumerate((("vp", [(vcm - PORT_DELTA, vmid), (vcm + PORT_DELTA, vmid)]),
                                            ("vi", [(vcm, vmid - PORT_DELTA), (vcm, vmid + PORT_DELTA)]))):
        found = []
        for level in levels:
            near = [swept for swept in measured if swept[1 - index] == level[1 - index]]
            nearest = min(near, key=lambda swept: abs(swept[index] - level[index]), default=None)
            if nearest is None or abs(nearest[index] - level[index]) > 1e-3:
                raise blocks.SimulationFailed(f"ports: the sweep has no level {level[index]:.4f} V on {port}")
            found.append(nearest)
        low, high = found
        capacitance[port] = (measured[high][1][index] - measured[low][1][index]) / (high[index] - low[index])
    return capacitance


# LOOP-GAIN CALIBRATION

def leg_levels(corner, vcm, vmid, code):
    """vp with the calibration leg sourcing, then sinking, at trim `code`, as the logic measures it.

    The bias cell, both pumps and the filter run as in the IP, with the PFD in reset and vi held at
    vmid, so vp sits at vcm plus or minus the leg's current times R.
    """
    vdd = corner.vdd
    log = blocks.ngspice(corner, "leg_levels", f"""{blocks.includes(corner)}
{pump.bias_with_loads(corner, code)}
vhold hold 0 {vdd}
vkv_src kv_src 0 {vdd}
vkv_snk kv_snk 0 0

* PUMPS AND FILTER
xpfd 0 0 up upb dn dnb 0 vdd 0 pfd
xcpp up upb dn dnb vp bias_en ib_cpp kv_src kv_snk vdd 0 cp
xcpi up upb dn dnb vi bias_en ib_cpi 0 0 vdd 0 cp ratio=0.1
xfilter vp vi vcm vmid hold vdd 0 loop_filter
.nodeset v(vcm)={vcm} v(vmid)={vmid} v(vp)={vcm} v(vi)={vmid}

.control
op
let lift = v(vp) - v(vcm)
echo leg source $&v(vp) $&lift
alter vkv_src dc = 0
alter vkv_snk dc = {vdd}
op
let lift = v(vp) - v(vcm)
echo leg sink $&v(vp) $&lift
.endc""")
    found = dict((side, (float(level), float(lift)))
                 for side, level, lift in re.findall(r"(?m)^leg (source|sink) (\S+) (\S+)$", log))
    if set(found) != {"source", "sink"}:
        raise blocks.SimulationFailed("leg_levels: no operating point with the leg on either side")
    if not found["source"][1] > 0 > found["sink"][1]:
        raise blocks.SimulationFailed(f"leg_levels: the leg moves vp by {found['source'][1]:+.4f} V sourcing "
                                      f"and {found['sink'][1]:+.4f} V sinking")
    return {"source": found["source"][0], "sink": found["sink"][0],
            "lift_source": found["source"][1], "lift_sink": found["sink"][1]}


def trim_code(difference):
    """Code and status of the shared table for a count difference; a difference past its reach fails."""
    code, status = trim_table.code_for(difference, trim_table.read())
    if status == "fail":
        raise blocks.SimulationFailed(f"a count difference of {difference} is past the trim's reach, "
                                      "so the logic raises cal_fail and never releases the loop")
    return code, status


def filter_and_pumps(corner, vcm, vmid):
    """R, Cr and Ci of the filter, and the output capacitance of the idle pumps.

    The filter is driven at vp and vi with vcm and vmid forced and the hold gate off. The pumps sit
    on their own nodes behind a PFD held in reset, fed by the bias cell, so they idle as in the loop.
    """
    vdd = corner.vdd
    frequency = 1e6
    log = blocks.ngspice(corner, "filter", f"""{blocks.includes(corner)}
vdd vdd 0 {vdd}
ven en 0 {vdd}

* FILTER
vforce_vcm vcm 0 {vcm}
vforce_vmid vmid 0 {vmid}
vhold hold 0 0
vforce_vp vp 0 dc {vcm} ac 1
vforce_vi vi 0 dc {vmid} ac 1
xfilter vp vi vcm vmid hold vdd 0 loop_filter

* IDLE PUMPS
{blocks.trim_nodes(corner.trim, vdd)}
xbias en en bias_vcm bias_vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi {blocks.TRIM_PORTS} vdd 0 bias
vload_vco ib_vco 0 0.8
vload_div ib_div 0 0.8
vload_bufi ib_bufi 0 0.8
vload_bufq ib_bufq 0 0.8
xpfd 0 0 up upb dn dnb 0 vdd 0 pfd
xcpp up upb dn dnb pump_p en ib_cpp 0 0 vdd 0 cp
xcpi up upb dn dnb pump_i en ib_cpi 0 0 vdd 0 cp ratio=0.1
vforce_pump_p pump_p 0 dc {vcm} ac 1
vforce_pump_i pump_i 0 dc {vmid} ac 1

.control
dc vforce_vp {vcm - 0.2} {vcm + 0.2} 0.4
let resistance = 0.4 / (i(vforce_vp)[0] - i(vforce_vp)[1])
echo resistance $&resistance
ac lin 1 {frequency} {frequency}
let omega = {2 * math.pi * frequency}
let c_vp = imag(i(vforce_vp)) / omega
let c_vi = imag(i(vforce_vi)) / omega
let c_pump_p = imag(i(vforce_pump_p)) / omega
let c_pump_i = imag(i(vforce_pump_i)) / omega
echo capacitance $&c_vp $&c_vi $&c_pump_p $&c_pump_i
.endc""")
    resistance = re.search(r"(?m)^resistance (\S+)$", log)
    capacitance = re.search(r"(?m)^capacitance (\S+) (\S+) (\S+) (\S+)$", log)
    if not resistance or not capacitance:
        raise blocks.SimulationFailed("filter: no resistance or capacitance in the log")
    values = {"resistance": float(resistance[1])}
    values.update(zip(("c_r", "c_i", "c_pump_p", "c_pump_i"), (-float(value) for value in capacitance.groups())))
    if not 5e3 < values["resistance"] < 1e5 or min(values.values()) <= 0:
        raise blocks.SimulationFailed(f"filter: values out of any plausible range: {values}")
    return values


def measure(corner, step, band=None, code=None):
    """Every block measurement the model needs at this corner, and the model's parameters.

    The band is the one the search would keep unless `band` is given, and the trim code the one the
    gain measurement gives on that band unless `code` is given.
    """
    vcm, vmid = blocks.bias_levels(corner)
    if band is None:
        lock = blocks.lock_band(corner, vcm, vmid, step)
        band, running = lock["band"], lock["running"]
    else:
        running = None

    # the gain measurement at the middle code, then the pumps at the code it gives
    leg = None
    if code is None:
        leg = leg_levels(corner, vcm, vmid, trim_table.MEASURE_CODE)
        tuning = curves(corner, vcm, vmid, band, step, (leg["source"], leg["sink"]), running)
        difference = trim_table.difference(*tuning["f_extra"], REF_PERIOD, DIVIDE)
        code, status = trim_code(difference)
    else:
        tuning = curves(corner, vcm, vmid, band, step, running=running)
    corner.trim = code
    ports = tuning["ports"]
    f_vmid = float(np.interp(vcm, tuning["vp"], tuning["f_vp"]))
    passive = filter_and_pumps(corner, vcm, vmid)

    oscillator = loop_model.MeasuredOscillator(tuning["vp"], tuning["f_vp"], tuning["vi"], tuning["f_vi"], vcm, vmid)
    c_proportional = passive["c_r"] + ports["vp"] + passive["c_pump_p"] + top_wire("vp")
    c_integral = passive["c_i"] + ports["vi"] + passive["c_pump_i"] + top_wire("vi")

    tables = pump.pump_tables(corner, vcm, vmid, np.linspace(0, corner.vdd, PUMP_POINTS))
    draft = loop_model.Parameters(
        loop_model.Pump(tables["voltage"], tables["proportional"]["up"], tables["proportional"]["down"], 0.0, 0.0),
        loop_model.Pump(tables["voltage"], tables["integral"]["up"], tables["integral"]["down"], 0.0, 0.0),
        oscillator, passive["resistance"], c_proportional, c_integral, vcm, vmid, 0.5e-9)
    vi_lock = loop_model.solve_vi(draft, F_TARGET)
    charges = pump.pfd_charges(corner, vcm, vmid, vi_lock, CHARGE_OFFSETS)

    def fitted(name):
        return loop_model.Pump(tables["voltage"], tables[name]["up"], tables[name]["down"],
                               charges[name]["switching_charge"], charges[name]["leakage"])

    parameters = loop_model.Parameters(fitted("proportional"), fitted("integral"), oscillator, passive["resistance"],
                                       c_proportional, c_integral, vcm, vmid, charges["reset_pulse"],
                                       REF_PERIOD, DIVIDE, F_TARGET)
    figures = {"band_code": band, "vcm_v": vcm, "vmid_v": vmid, "f_vmid_ghz": f_vmid / 1e9,
               "vi_lock_v": vi_lock, "resistance_kohm": passive["resistance"] / 1e3,
               "c_r_ff": passive["c_r"] * 1e15, "c_i_pf": passive["c_i"] * 1e12,
               "c_vp_port_ff": ports["vp"] * 1e15, "c_vi_port_ff": ports["vi"] * 1e15,
               "c_pump_p_ff": passive["c_pump_p"] * 1e15, "c_pump_i_ff": passive["c_pump_i"] * 1e15,
               "c_proportional_ff": c_proportional * 1e15, "c_integral_ff": c_integral * 1e15,
               "reset_pulse_ps": charges["reset_pulse"] * 1e12,
               "switching_charge_p_fc": charges["proportional"]["switching_charge"] * 1e15,
               "switching_charge_i_fc": charges["integral"]["switching_charge"] * 1e15,
               "leakage_i_na": charges["integral"]["leakage"] * 1e9,
               "trim_code": code, "trim_ratio": float(trim_table.ratio(code)),
               "pump_mismatch_pct": max(pump.mismatch_pct(*pump_currents(tables, name))
                                        for name in ("proportional", "integral"))}
    if leg is not None:
        figures.update({"cal_difference": difference, "cal_saturated": CAL_STATUS[status],
                        "cal_vp_source_v": leg["source"], "cal_vp_sink_v": leg["sink"],
                        "cal_f_source_ghz": tuning["f_extra"][0] / 1e9, "cal_f_sink_ghz": tuning["f_extra"][1] / 1e9})
    return parameters, figures


def pump_currents(tables, name):
    """Up and down currents of one pump inside its compliance."""
    voltage = tables["voltage"]
    inside = (voltage >= pump.COMPLIANCE[0] - 1e-9) & (voltage <= pump.COMPLIANCE[1] + 1e-9)
    return tables[name]["up"][inside], tables[name]["down"][inside]


# MODEL FIGURES

def at_trim(parameters, code, to_code):
    """The loop with both pumps' currents scaled from trim `code` to `to_code` by the trim law."""
    factor = float(trim_table.ratio(to_code) / trim_table.ratio(code))

    def scaled(pump_tables):
        return dataclasses.replace(pump_tables, up=pump_tables.up * factor, down=pump_tables.down * factor)

    return dataclasses.replace(parameters, proportional=scaled(parameters.proportional),
                               integral=scaled(parameters.integral))


def uncalibrated_bandwidth(parameters, code):
    """Bandwidth of the loop at the nominal code, scaled from the pumps measured at `code`, Hz."""
    return loop_model.loop_figures(at_trim(parameters, code, trim_table.NOMINAL_CODE))["bandwidth_hz"]


def model_figures(parameters, code):
    gains = loop_model.gains(parameters)
    response = loop_model.loop_figures(parameters)
    lock = loop_model.lock_time(parameters, residual=RESIDUAL)
    proportional = parameters.proportional
    figures = {"bandwidth_mhz": response["bandwidth_hz"] / 1e6, "phase_margin_deg": response["phase_margin_deg"],
               "bandwidth_uncalibrated_mhz": uncalibrated_bandwidth(parameters, code) / 1e6,
               "closed_loop_3db_mhz": response["closed_loop_3db_hz"] / 1e6,
               "lock_time_us": lock["lock_time_s"] * 1e6,
               "kvp_mhz_per_v": gains["kvp"] / 1e6, "kvi_mhz_per_v": gains["kvi"] / 1e6,
               "ip_ua": gains["Ip"] * 1e6, "ii_ua": gains["Ii"] * 1e6,
               "e0_ps": loop_model.locked_offset(parameters) * 1e12,
               "lock_vp_min_v": lock["vp_min"], "lock_vp_max_v": lock["vp_max"]}
    for name, level in (("vp_min", lock["vp_min"]), ("vp_max", lock["vp_max"])):
        figures[f"ip_up_at_{name}_ua"] = float(proportional.up_current(level)) * 1e6
        figures[f"ip_down_at_{name}_ua"] = float(proportional.down_current(level)) * 1e6
    return figures


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    return sum(part.ru_utime + part.ru_stime for part in usage)


def jitter_figures(corner, parameters, band, vi_lock):
    """Integrated jitter of every source, an estimate from the simulated ISF and device noise."""
    began = started = cpu_seconds()
    oscillator = noise_sources.oscillator_noise(corner, band, parameters.vcm, vi_lock)
    oscillator_cpu = cpu_seconds() - started
    pumps = noise_sources.pump_noise(corner, parameters.vcm, parameters.vmid)

    started = cpu_seconds()
    vcm = noise_sources.vcm_noise(corner, parameters.resistance, parameters.c_proportional)
    vcm_cpu = cpu_seconds() - started
    started = cpu_seconds()
    edges = noise_sources.divider_noise(corner, parameters.vmid + blocks.TANK_ABOVE_VMID)
    edges_cpu = cpu_seconds() - started

    on_time = noise.pump_on_time(parameters, vi_lock)
    single_on_time = noise.pump_single_on_time(parameters, vi_lock)
    frequencies = np.logspace(3, math.log10(0.5 / parameters.period), 301)
    table = noise.phase_noise(parameters, oscillator, pumps, on_time, frequencies, vcm, edges["sigma_t"],
                              temperature=corner.temp, single_on_time=single_on_time)
    noise.write_table(table, corner.folder / "phase_noise.csv")
    jitter = noise.jitter(table, *NOISE_BAND, parameters.f_target)
    figures = {"jitter_ps": jitter["total"] * 1e12,
               "phase_noise_1mhz_dbc": noise.table_value(corner.folder / "phase_noise.csv", noise_sources.PN_OFFSET)}
    figures.update({f"jitter_{name}_ps": jitter[name] * 1e12 for name in noise.SOURCES})
    figures.update({"vcm_noise_1mhz_nv_rthz": math.sqrt(float(noise.vcm_density(vcm, np.array([1e6]))[0])) * 1e9,
                    "edge_noise_feedback_fs": edges["feedback"] * 1e15,
                    "edge_noise_reference_fs": edges["reference"] * 1e15,
                    "edge_noise_fs": edges["sigma_t"] * 1e15,
                    "oscillator_noise_cpu_seconds": oscillator_cpu,
                    "vcm_noise_cpu_seconds": vcm_cpu, "edge_noise_cpu_seconds": edges_cpu})
    figures.update({f"edge_{stage['name']}_fs": stage["sigma_t"] * 1e15 for stage in edges["stages"]})
    figures["jitter_cpu_seconds"] = cpu_seconds() - began
    return figures


def at_temperature(corner, temperature):
    """The corner at another temperature, with its own header and folder."""
    folder = corner.folder / f"temp_{temperature:g}"
    folder.mkdir(exist_ok=True)
    header, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temperature:g}", Path(corner.header).read_text())
    if count != 1:
        raise blocks.SimulationFailed(f"the corner's header has {count} .temp lines, not one")
    (folder / "header.spice").write_text(header)
    return dataclasses.replace(corner, name=f"{corner.name}_{temperature:g}C", header=str(folder / "header.spice"),
                               temp=temperature, folder=folder)


def drift_figures(corner, step, band, code):
    """The loop at the other end of the temperature range, on the same band with the same trim code.

    vi absorbs the oscillator's drift and nothing reruns the trim while the loop tracks, so the bandwidth
    there is the one the part runs at.
    """
    far = TEMPERATURE_ENDS[1] if corner.temp <= ROOM_TEMPERATURE else TEMPERATURE_ENDS[0]
    parameters, figures = measure(at_temperature(corner, far), step, band, code)
    response = loop_model.loop_figures(parameters)
    gains = loop_model.gains(parameters)
    return {"drift_temperature_c": far, "bandwidth_drift_mhz": response["bandwidth_hz"] / 1e6,
            "phase_margin_drift_deg": response["phase_margin_deg"], "kvp_drift_mhz_per_v": gains["kvp"] / 1e6,
            "ip_drift_ua": gains["Ip"] * 1e6, "resistance_drift_kohm": figures["resistance_kohm"],
            "vi_lock_drift_v": figures["vi_lock_v"]}


# CLOSED LOOP ON TRANSISTORS

def compile_logic(corner, name, band, first_edge, period=REF_PERIOD):
    """The logic and its bench wrapper built by Icarus for one deck, in the corner's folder."""
    target = corner.folder / f"{name}_logic.vvp"
    target.unlink(missing_ok=True)
    sources = [ROOT / "benches" / "loop_logic.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    parameters = {"BAND": band, "TRIM": corner.trim, "PRESET_PS": round((BAND_SET - LOGIC_DELAY) * 1e12),
                  "FIRST_EDGE_PS": round(first_edge * 1e12), "PERIOD_PS": round(period * 1e12)}
    command = (["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", target.name]
               + [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
               + [str(source) for source in sources])
    try:
        done = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    except OSError as error:
        raise blocks.SimulationFailed(f"{name}: iverilog did not start ({error})") from None
    log = corner.folder / f"{name}_logic.log"
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise blocks.SimulationFailed(f"{name}: the logic did not compile, see {log}")
    return target.name


def logic_report(log, run_time, period=REF_PERIOD):
    """What the logic did in the closed loop, from the lines its wrapper prints each reference cycle."""
    cycles = []
    for line in log.splitlines():
        if "logic_cycle" not in line:
            continue
        found = LOGIC_LINE.match(line.strip())
        if not found:
            raise blocks.SimulationFailed(f"unreadable logic line: {line.strip()!r}")
        cycles.append([int(value) for value in found.groups()])
    if not cycles:
        raise blocks.SimulationFailed("the log has no logic line")
    times = [cycle[0] * 1e-12 for cycle in cycles]
    if times[-1] < run_time - 1.5 * period:
        raise blocks.SimulationFailed(f"the logic's last line is at {times[-1] * 1e9:.1f} ns, "
                                      f"short of the run's end at {run_time * 1e9:.1f} ns")
    released = [time for time, cycle in zip(times, cycles) if cycle[2] == 0]
    enabled = [time for time, cycle in zip(times, cycles) if cycle[3] == 1]
    if not released or not enabled:
        raise blocks.SimulationFailed("the logic never released vi_hold or never raised cp_en")
    return {"lock_count": cycles[-1][5], "freq_alarm_high": max(cycle[6] for cycle in cycles),
            "logic_band_code": cycles[-1][4], "logic_trim_code": cycles[-1][8], "logic_release_ns": released[0] * 1e9,
            "logic_cp_en_ns": enabled[0] * 1e9}


def solver_counts(log):
    """Newton iterations and accepted and rejected time points of a transient, from ngspice's rusage."""
    counts = {}
    for name, label in (("loop_iterations", "Transient iterations"), ("loop_timepoints", "Accepted timepoints"),
                        ("loop_rejected", "Rejected timepoints")):
        found = re.findall(rf"(?m)^{label} = (\d+)\s*$", log)
        if len(found) != 1:
            raise blocks.SimulationFailed(f"the log has {len(found)} lines of {label.lower()}, not one")
        counts[name] = int(found[0])
    if counts["loop_iterations"] < counts["loop_timepoints"]:
        raise blocks.SimulationFailed(f"fewer Newton iterations than time points in the log: {counts}")
    return counts


def top_level_with_filters(corner):
    """The analog top level with the duty-cycle monitor cut down to its filters, written in the corner's folder.

    The monitor's comparator, ladder and switches are 84 transistors, about a sixth of the closed loop's,
    and its filters' 59 kOhm inputs isolate them from the outputs at 1.6 GHz.
    """
    text = (ROOT / "circuits" / "pll.spice").read_text()
    monitor = re.compile(r"^xduty (out_i_p) (out_i_n) (out_q_p) (out_q_n) .* duty_monitor$", re.M)
    found = monitor.search(text)
    if not found:
        raise blocks.SimulationFailed("the top level has no duty_monitor instance on the four outputs")
    filters = "\n".join(f"xduty_{index} {output} duty_{index} vss duty_filter"
                        for index, output in enumerate(found.groups()))
    path = corner.folder / "pll_with_duty_filters.spice"
    path.write_text(text[:found.start()] + filters + text[found.end():])
    return path


def top(corner, band, reference, logic, extra, early="0"):
    """The IP with its output loads, its controls from the logic through kit buffers.

    `early` is a source in series with the reference's own, for edges ahead of the steady clock.

    The outputs carry their 100 fF of wire and the Liberty input capacitance of the kit cells that load
    them, in place of the cells, to keep the run time within its budget. The power bench loads them with
    the cells themselves. For the same reason the duty-cycle monitor is replaced by its four filters, which
    are all of it that the outputs see (top_level_with_filters).
    """
    vdd = corner.vdd
    controls = ["vi_hold", "cp_en"] + [f"band{bit}" for bit in range(4)]
    outputs = " ".join(f"{'~' if name == 'vi_hold' else ''}{name}_logic" for name in controls)
    drivers = "\n".join(f"x{name}_driver {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in controls)
    return f"""{blocks.includes(corner, "klu")}
{LOOP_OPTIONS}
.include "{top_level_with_filters(corner)}"

* SUPPLY
vdd vdd 0 {vdd}
{blocks.trim_nodes(corner.trim, vdd)}

* LOGIC
* adc_bridge sees an edge at the first time point past its threshold, so the logic samples ref_clk and
* fb_clk up to one time step late. That jitter moves the logic's outputs alone, never the loop's own edges.
alogic_in [ref_clk fb_clk] [ref_logic fb_logic] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}
* vi_hold leaves the logic inverted and is inverted back here, so that it is high at the operating point
alogic [ref_logic fb_logic] [{outputs}] logic_block
.model logic_block d_cosim simulation="ivlng" sim_args=["{logic}"] delay={LOGIC_DELAY}
alogic_out [{' '.join(f'{name}_logic' for name in controls)}] [{' '.join(f'{name}_source' for name in controls)}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={DAC_EDGE} t_fall={DAC_EDGE}

* CONTROLS
{drivers}

* REFERENCE THROUGH 50 OHM
vref ref_steady 0 {reference}
vref_early ref_source ref_steady {early}
rref ref_source ref_clk 50

xpll ref_clk out_i_p out_i_n out_q_p out_q_n fb_clk band0 band1 band2 band3 vdd vdd cp_en vi_hold
+ 0 0 {blocks.TRIM_PORTS} 0 0 0 0 duty_cmp vdd vdd vdd vdd vdd 0 pll

* OUTPUT LOADS
cw_out_i_p out_i_p 0 {{100f+{blocks.CLKBUF_16_A}}}
cw_out_i_n out_i_n 0 {{100f+{blocks.CLKBUF_16_A}}}
cw_out_q_p out_q_p 0 {{100f+{blocks.CLKBUF_16_A}}}
cw_out_q_n out_q_n 0 {{100f+{blocks.CLKBUF_16_A}}}
cw_fb_clk fb_clk 0 {{10f+{DFRTP_1_CLK}}}

{start(corner, band)}
{extra}"""


def start(corner, band):
    """Tank, controls, divider and the band's switch nodes, held through the operating point.

    The bank pulls an open switch's drain and source up through 37 kOhm, and they take tens of ns to fall
    once the bit is set, so the switches of the band's bits start at 0 V. The divider is exactly
    symmetric, so its master starts unbalanced.
    """
    common = corner.vmid + blocks.TANK_ABOVE_VMID
    switched = "".join(f" v(xpll.xbank.a{bit})=0 v(xpll.xbank.c{bit})=0"
                       for bit, level in enumerate(blocks.band_bits(band)) if level)
    return (f".ic v(xpll.tank_p)={common + 0.05:.4f} v(xpll.tank_n)={common - 0.05:.4f} "
            f"v(xpll.vp)={corner.vcm:.4f} v(xpll.vi)={corner.vmid:.4f}\n"
            f"+ v(xpll.i_p)={corner.vdd - 0.05:.3f} v(xpll.i_n)={corner.vdd - 0.6:.3f}{switched}")


def first_feedback_edge(corner, band, step):
    """Feedback edge to step on and its forerunner, the reference buffer's delay and the open-loop frequency.

    The pre-run holds the logic with the closed loop's preset on a reference that has one edge, the
    probe, so vi stays held and the PFD in reset up to it. The closed loop repeats the run exactly until
    its own first reference edge, so a feedback edge found here can be given a reference edge at a chosen
    distance ahead of it.
    """
    vdd = corner.vdd
    logic = compile_logic(corner, "first_edge", band, DELAY_PROBE)
    extra = f""".save v(xpll.fb) v(xpll.ref)
.tran {step} {FIRST_EDGE_WINDOW} 0 {step}
.control
{TRTOL}
run
wrdata first_edge.txt v(xpll.fb) v(xpll.ref)
.endc"""
    probe = f"pulse(0 {vdd} {DELAY_PROBE} 50p 50p {REF_PERIOD / 2 - 50e-12} {REF_PERIOD})"
    blocks.ngspice(corner, "first_edge", top(corner, band, probe, logic, extra))
    time, (feedback, reference) = phase_error.read_wrdata(corner.folder / "first_edge.txt")
    edges = phase_error.rising_edges(time, feedback, vdd / 2)
    probes = phase_error.rising_edges(time, reference, vdd / 2)
    if len(probes) != 1:
        raise blocks.SimulationFailed(f"the pre-run saw {len(probes)} reference edges at the PFD, not one")
    delay = probes[0] - DELAY_PROBE
    steady = edges[edges >= EARLIEST_RELEASE]
    if len(steady) < 2:
        raise blocks.SimulationFailed(f"the pre-run has too few feedback edges to give a frequency: {edges}")
    frequency = DIVIDE * (len(steady) - 1) / (steady[-1] - steady[0])
    for previous, edge in zip(edges[:-1], edges[1:]):
        if previous + ENABLE_CLEARANCE - REF_PERIOD >= EARLIEST_RELEASE and edge < DELAY_PROBE:
            if edge - STEP - previous - ENABLE_CLEARANCE < REF_PERIOD / 2:
                raise blocks.SimulationFailed(f"feedback edges at {previous:.4e} and {edge:.4e} s leave less than "
                                              f"half a period for the loop's first reference cycle")
            return previous, edge, delay, frequency
    raise blocks.SimulationFailed(f"no feedback edge between {EARLIEST_RELEASE * 1e9:.0f} and "
                                  f"{DELAY_PROBE * 1e9:.0f} ns leaves room for the release: {edges}")


def closed_loop(corner, band, previous, edge, delay, step, run_time, period=REF_PERIOD):
    vdd = corner.vdd
    first_reference = edge - STEP
    enable = previous + ENABLE_CLEARANCE
    release = enable - period
    high = period / 2 - 50e-12

    # The release and enable edges come from a second source in series, low once the steady clock starts
    points = ["0 0"]
    for moment in (release - delay, enable - delay):
        points += [f"{moment} 0", f"{moment + 50e-12} {vdd}", f"{moment + 50e-12 + high} {vdd}",
                   f"{moment + 100e-12 + high} 0"]
    reference = f"pulse(0 {vdd} {first_reference - delay} 50p 50p {high} {period})"
    early = f"pwl({' '.join(points)})"
    logic = compile_logic(corner, "loop", band, release - delay, period)
    extra = f""".save v(xpll.ref) v(xpll.fb) v(xpll.vp) v(xpll.vi) v(xpll.xpfd.reset_n)
.tran {step} {run_time} 0 {step}
.control
{TRTOL}
run
rusage all
wrdata loop.txt v(xpll.ref) v(xpll.fb) v(xpll.vp) v(xpll.vi) v(xpll.xpfd.reset_n)
.endc"""
    log = blocks.ngspice(corner, "loop", top(corner, band, reference, logic, extra, early))
    logic_figures = logic_report(log, run_time, period)

    # CPU seconds grow by up to a third on a loaded machine, the iteration count does not
    logic_figures.update(solver_counts(log))
    if logic_figures["logic_band_code"] != band:
        raise blocks.SimulationFailed(f"the logic drove band {logic_figures['logic_band_code']}, not the preset {band}")
    if logic_figures["logic_trim_code"] != corner.trim:
        raise blocks.SimulationFailed(f"the logic holds trim code {logic_figures['logic_trim_code']}, "
                                      f"not the deck's {corner.trim}")
    time, (reference_clock, feedback, vp, vi, reset) = phase_error.read_wrdata(corner.folder / "loop.txt", 5)

    # PFD released between the enable edge and its forerunner feedback edge
    references = phase_error.rising_edges(time, reference_clock, vdd / 2)
    feedbacks = phase_error.rising_edges(time, feedback, vdd / 2)
    if len(references) < 3 or np.sum(references < first_reference - period / 4) != 2:
        raise blocks.SimulationFailed("the loop's reference does not have exactly two edges before the first counted one")
    releases = phase_error.rising_edges(time, reset, vdd / 2)
    ahead = feedbacks[feedbacks < references[2]]
    if len(releases) == 0 or len(ahead) == 0:
        raise blocks.SimulationFailed("the PFD's reset was never released, or no feedback edge came before it")
    margins = {"cp_en_margin_ps": (releases[0] - references[1]) * 1e12,
               "cp_en_feedback_margin_ps": (releases[0] - ahead[-1]) * 1e12}
    if min(margins.values()) <= 0 or releases[0] >= references[2]:
        raise blocks.SimulationFailed(f"the PFD's reset is released at {releases[0]:.4e} s, outside the window "
                                      f"that leaves the reference edge at {references[2]:.4e} s the first counted one")

    errors = phase_error.phase_errors(references[2:], feedbacks, period)
    deviation, mean = phase_error.settled(errors)
    result = {"step_ps": errors[0] * 1e12, "settled_error_ps": deviation * 1e12, "static_offset_ps": mean * 1e12}

    # vp and vi at release, averaged over the tank ripple before the first reference edge
    window = (time >= first_reference - 0.5e-9) & (time <= first_reference)
    state = {"vp": float(np.mean(vp[window])), "vi": float(np.mean(vi[window]))}

    thin = np.arange(time[0], time[-1], THIN_STEP)
    columns = [np.interp(thin, time, values) for values in (reference_clock, feedback, vp, vi)]
    np.savetxt(corner.folder / "loop.txt", np.column_stack([part for values in columns for part in (thin, values)]),
               fmt="%.6e")
    return result, errors, state, {**logic_figures, **margins}


def reference_period(frequency):
    """Reference period of the closed loop for an open-loop frequency of `frequency` at release, s.

    10 ns while the band's own residual is at least MOVED_RESIDUAL. Otherwise the reference moves in
    REFERENCE_STEP steps, rounded away from 100 MHz, until the residual is at least MOVED_RESIDUAL with
    the band's own sign (positive for an exact hit).
    """
    if not math.isfinite(frequency) or frequency <= 0:
        raise blocks.SimulationFailed(f"the open-loop frequency at release is {frequency!r}")
    natural = frequency / F_TARGET - 1
    if abs(natural) > FARTHEST_RESIDUAL:
        raise blocks.SimulationFailed(f"the open-loop frequency at release is {natural * 100:+.2f}% off "
                                      f"{F_TARGET / 1e9:g} GHz, further than any band the search keeps")
    if abs(natural) >= MOVED_RESIDUAL:
        return REF_PERIOD
    sign = 1 if natural >= 0 else -1
    exact = frequency / (DIVIDE * (1 + sign * MOVED_RESIDUAL)) / REFERENCE_STEP
    steps = math.floor(exact) if sign > 0 else math.ceil(exact)
    return 1 / (steps * REFERENCE_STEP)


def release_residual(frequency, period):
    """Relative error of the open-loop frequency at release against DIVIDE / period.

    The run fails here if it is smaller than LEAST_RESIDUAL, since a dead integral path could then
    pass the static offset's row.
    """
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(period) and period > 0):
        raise blocks.SimulationFailed(f"no release residual from {frequency!r} Hz and a period of {period!r} s")
    residual = frequency * period / DIVIDE - 1
    if abs(residual) < LEAST_RESIDUAL:
        raise blocks.SimulationFailed(f"the run would release vi with a residual of {residual * 100:+.3f}%, "
                                      f"under the {LEAST_RESIDUAL * 100:g}% that exposes a dead integral path")
    return residual


def compare(parameters, errors, state, folder, anchor=0.0):
    """The model's phase-step response against the transistors', with the model's oscillator moved by `anchor`, Hz."""
    model = loop_model.simulate(parameters, state["vp"], state["vi"], errors[0], len(errors), anchor)
    np.savetxt(folder / "phase_error.txt", np.column_stack([errors, model]),
               header="e(k) = t(fb) - t(ref) in s, one line a reference cycle: transistors, model")
    transistors, model = phase_error.read_sequences(folder / "phase_error.txt")
    _, model_offset = phase_error.settled(model)
    return {"model_error_pct": phase_error.largest_gap(transistors, model, transistors[0]),
            "model_static_offset_ps": model_offset * 1e12}


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", action="store_true", help="go on to the closed loop on transistors")
    parser.add_argument("--step", type=float, default=MAX_STEP, help="largest time step of curves and loop, s")
    parser.add_argument("--band", type=int, choices=range(blocks.BANDS), help="this band, not the search's")
    parser.add_argument("--no-jitter-at", default="", metavar="CORNERS",
                        help="comma-separated corners whose rows need no jitter estimate, skipped there")
    parser.add_argument("--drift-at", default="", metavar="CORNERS",
                        help="comma-separated corners that also run the loop at the other end of the temperature "
                             "range with the code found at their own")
    options = parser.parse_args(arguments)
    if not 1e-12 <= options.step <= 25e-12:
        parser.error("--step must lie between 1 and 25 ps")

    try:
        corner = blocks.Corner.from_environment()
        parameters, figures = measure(corner, options.step, options.band)
        corner.vcm, corner.vmid = parameters.vcm, parameters.vmid
        if options.transistors:
            gains = loop_model.gains(parameters)
            figures.update({"kvp_mhz_per_v": gains["kvp"] / 1e6, "kvi_mhz_per_v": gains["kvi"] / 1e6})
            previous, edge, delay, frequency = first_feedback_edge(corner, figures["band_code"], options.step)

            # reference of the run, and the model on the same period and target
            period = reference_period(frequency)
            residual = release_residual(frequency, period)
            run_parameters = dataclasses.replace(parameters, period=period, f_target=DIVIDE / period)

            result, errors, state, logic = closed_loop(corner, figures["band_code"], previous, edge, delay,
                                                       options.step, LOOP_TIME, period)
            # The fitted curves miss the deck's own frequency at release by a few hundredths of a percent,
            # which the step response magnifies, so the model starts from the pre-run's frequency.
            fitted = float(parameters.oscillator.frequency(np.array([state["vp"]]), state["vi"])[0])
            deviation = fitted / run_parameters.f_target - 1
            anchor = frequency - fitted
            # compare() writes phase_error.txt, so the anchored call, whose table is kept, comes second
            unanchored = compare(run_parameters, errors, state, corner.folder)["model_error_pct"]
            figures.update({
                "step_ps": result["step_ps"], "settled_error_ps": result["settled_error_ps"],
                "static_offset_ps": result["static_offset_ps"],
                **compare(run_parameters, errors, state, corner.folder, anchor),
                "model_anchor_pct": anchor / run_parameters.f_target * 100, "model_error_unanchored_pct": unanchored,
                "vp_release_v": state["vp"], "vi_release_v": state["vi"],
                "reference_mhz": 1e-6 / period, "reference_offset_khz": (1 / period - 1 / REF_PERIOD) / 1e3,
                "f_error_natural_pct": (frequency / F_TARGET - 1) * 100,
                "f_error_release_pct": residual * 100,
                "model_f_error_release_pct": deviation * 100,
                "run_us": len(errors) * period * 1e6, "cycles": len(errors),
                "error_sum_ns": float(np.sum(errors)) * 1e9,
                "drift_ps_per_cycle": phase_error.drift(errors) * 1e12,
                "time_step_ps": options.step * 1e12,
                **logic})
        else:
            figures.update(model_figures(parameters, figures["trim_code"]))
            if corner.name in options.drift_at.split(","):
                figures.update(drift_figures(corner, options.step, figures["band_code"], figures["trim_code"]))
            if corner.name not in options.no_jitter_at.split(","):
                figures.update(jitter_figures(corner, parameters, figures["band_code"], figures["vi_lock_v"]))
    except (blocks.SimulationFailed, phase_error.WaveformError, ValueError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_seconds"] = cpu_seconds()
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"loop failed: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
