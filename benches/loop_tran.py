#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import phase_error  # noqa: E402

F_TARGET = 3.2e9
REF_PERIOD = 10e-9
STEP = 1.1e-9            # reference edge ahead of the feedback edge it is paired with
MAX_STEP = 12.5e-12      # the same for the curves and the loop, so their trapezoidal error cancels
CURVE_TIME = 17e-9
CURVE_RISES = (24, 44)   # tank cycles between which a curve point's frequency is taken, after start-up
CURVE_SPREAD = 0.15      # vi on either side of vmid for the lock band's curve
FIRST_EDGE_WINDOW = 40e-9
DELAY_PROBE = 30e-9      # reference edge of the pre-run that gives the input buffer's delay
ENABLE_LEAD = 1e-9       # pumps and PFD released this long before the first reference edge
LOOP_TIME = 1.0e-6
BANDS = 16
BAND_SET = 200e-12       # band bits rise after the operating point, which is found at band 0
TANK_ABOVE_VMID = 0.15

# Kit Liberty input capacitance of the loads outside the IP (typical, 1.8 V)
CLKBUF_16_A = "7.4f"
DFRTP_1_CLK = "1.8f"

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open|Too (few|many) parameters|no such vector|could not find", re.M)


class SimulationFailed(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationFailed(f"{name} is not set; run this bench through signoff")
    return value


def ngspice(folder, name, body):
    """Run one deck in the corner's folder and return its log."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(f"* amrpll loop_tran {name}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = ERROR_LINE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise SimulationFailed(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}), see {log}")
    return done.stdout


def includes(corner):
    return f""".include "{corner['header']}"
.include "{corner['netlist']}"
.option method=trap"""


def top(corner, band, ref_source, cp_en, extra):
    """The IP with its output loads.

    The outputs carry their 100 fF of wire and the Liberty input capacitance of the kit cells that load
    them, in place of the cells, because 188 devices of loads would add half again to the run time. The
    power bench loads them with the cells themselves.
    """
    vdd = corner["vdd"]
    bits = [f"pwl(0 0 {BAND_SET} 0 {BAND_SET + 50e-12} {vdd})" if band >> bit & 1 else "0" for bit in range(4)]
    return f"""{includes(corner)}
.include "{ROOT}/circuits/pll.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vcp_en cp_en_source 0 {cp_en}
xcp_en_driver cp_en_source 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
vhold hold 0 0
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
vb3 b3 0 {bits[3]}

* REFERENCE THROUGH 50 OHM
vref ref_source 0 {ref_source}
rref ref_source ref_clk 50

xpll ref_clk out_i_p out_i_n out_q_p out_q_n fb_clk b0 b1 b2 b3 bias_en bias_en cp_en hold vdd 0 pll

* OUTPUT LOADS
cw_out_i_p out_i_p 0 {{100f+{CLKBUF_16_A}}}
cw_out_i_n out_i_n 0 {{100f+{CLKBUF_16_A}}}
cw_out_q_p out_q_p 0 {{100f+{CLKBUF_16_A}}}
cw_out_q_n out_q_n 0 {{100f+{CLKBUF_16_A}}}
cw_fb_clk fb_clk 0 {{10f+{DFRTP_1_CLK}}}
{extra}"""


def start(corner, vi, band):
    """Tank kick, filter preset and the band's switch nodes, held through the operating point.

    The bank pulls an open switch's drain and source to vdd through 37 kOhm, and they take tens of ns
    to fall once the bit is set, so the switches of the band's bits start at 0 V.
    The tank is held 50 mV either side of its own common mode, which the bias replica puts 0.15 V above
    vmid. Holding it at mid-supply failed at the fast corner, in runs that also had device bypass on.
    Holding vp and vi keeps the varactor model's cosh from overflowing while ngspice steps gmin.
    """
    common = corner["vmid"] + TANK_ABOVE_VMID
    switched = "".join(f" v(xpll.xbank.a{bit})=0 v(xpll.xbank.c{bit})=0" for bit in range(4) if band >> bit & 1)
    return (f".ic v(xpll.tank_p)={common + 0.05:.4f} v(xpll.tank_n)={common - 0.05:.4f} "
            f"v(xpll.vp)={corner['vcm']} v(xpll.vi)={vi}{switched}")


def bias_levels(folder, corner):
    """vcm and vmid from the bias block alone, with its current outputs held near their loads' levels."""
    vdd = corner["vdd"]
    log = ngspice(folder, "bias", f"""{includes(corner)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi vdd 0 bias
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
        raise SimulationFailed("bias: no operating point for vcm and vmid")
    return float(found["vcm"]), float(found["vmid"])


def curve_points(folder, corner, name, points):
    """Tank frequency at each (band, vi) with the pumps off and vi forced, at the loop's time step.

    Each point is a run of its own. A control loop that started each point's operating point from the
    end of the last transient failed at the fast corner, in runs that also had device bypass on.
    """
    frequencies = []
    for index, (band, vi) in enumerate(points):
        extra = f"""vforce xpll.vi 0 {vi}
{start(corner, vi, band)}
.tran {MAX_STEP} {CURVE_TIME} 0 {MAX_STEP}
.control
run
let tfirst = -1
let tlast = -1
let tank = v(xpll.tank_p) - v(xpll.tank_n)
meas tran tfirst when tank=0 rise={CURVE_RISES[0]}
meas tran tlast when tank=0 rise={CURVE_RISES[1]}
echo point $&tfirst $&tlast
.endc"""
        log = ngspice(folder, f"{name}_{index}", top(corner, band, "0", 0, extra))
        found = re.search(r"(?m)^point (\S+) (\S+)$", log)
        first, last = (float(found[1]), float(found[2])) if found else (-1, -1)
        if first <= 0 or last <= first:
            raise SimulationFailed(f"{name}: the tank did not oscillate at band {band}, vi {vi:.3f} V")
        frequencies.append((CURVE_RISES[1] - CURVE_RISES[0]) / (last - first))
    return frequencies


def lock_preset(folder, corner):
    """The band that the search would keep, and the vi that gives the target on it.

    1/f^2 is close to linear in the bank code, so the ends of the bank predict the band, and the
    predicted band and its neighbours are measured at vmid.
    """
    vmid = corner["vmid"]
    ends = curve_points(folder, corner, "bank_ends", [(0, vmid), (BANDS - 1, vmid)])
    slope = (ends[1] ** -2 - ends[0] ** -2) / (BANDS - 1)
    guess = int(round((F_TARGET ** -2 - ends[0] ** -2) / slope))
    candidates = sorted({min(max(code, 0), BANDS - 1) for code in (guess - 1, guess, guess + 1)})
    at_vmid = dict(zip(candidates, curve_points(folder, corner, "bands", [(code, vmid) for code in candidates])))
    band = min(candidates, key=lambda code: abs(at_vmid[code] - F_TARGET))
    levels = [vmid - CURVE_SPREAD, vmid + CURVE_SPREAD]
    around = curve_points(folder, corner, "lock_band", [(band, level) for level in levels])
    voltages, frequencies = [levels[0], vmid, levels[1]], [around[0], at_vmid[band], around[1]]
    fit = np.polyfit(voltages, frequencies, 2)
    roots = [root.real for root in np.roots(fit - [0, 0, F_TARGET]) if abs(root.imag) < 1e-9 and voltages[0] - 0.3 <= root.real <= voltages[-1] + 0.3]
    if not roots:
        raise SimulationFailed(f"band {band} does not reach {F_TARGET / 1e9} GHz near vmid: {[f / 1e9 for f in frequencies]} GHz")
    return {"band": band, "vi0": min(roots, key=lambda root: abs(root - vmid)),
            "kvi": (around[1] - around[0]) / (levels[1] - levels[0]), "f_vmid": at_vmid[band]}


def first_feedback_edge(folder, corner, preset):
    """Feedback edges and reference buffer delay of a pre-run with the pumps off and the PFD in reset.

    The closed loop repeats this run exactly until it releases the pumps, so a feedback edge found here
    can be given a reference edge at a chosen distance ahead of it.
    """
    vdd = corner["vdd"]
    extra = f"""{start(corner, preset['vi0'], preset['band'])}
.save v(xpll.fb) v(xpll.ref)
.tran {MAX_STEP} {FIRST_EDGE_WINDOW} 0 {MAX_STEP}
.control
run
wrdata first_edge.txt v(xpll.fb) v(xpll.ref)
.endc"""
    probe = f"pulse(0 {vdd} {DELAY_PROBE} 50p 50p {REF_PERIOD / 2 - 50e-12} {REF_PERIOD})"
    ngspice(folder, "first_edge", top(corner, preset["band"], probe, 0, extra))
    time, (feedback, reference) = phase_error.read_wrdata(folder / "first_edge.txt")
    edges = phase_error.rising_edges(time, feedback, vdd / 2)
    probes = phase_error.rising_edges(time, reference, vdd / 2)
    if len(probes) != 1:
        raise SimulationFailed(f"the pre-run saw {len(probes)} reference edges at the PFD, not one")
    delay = probes[0] - DELAY_PROBE
    for previous, edge in zip([0.0, *edges], edges):
        if edge - STEP - ENABLE_LEAD > max(previous, 0) + 0.5e-9 and edge < DELAY_PROBE:
            return edge, delay
    raise SimulationFailed(f"no feedback edge in the first {DELAY_PROBE * 1e9:.0f} ns leaves room for the step: {edges}")


def closed_loop(folder, corner, preset, edge, delay):
    vdd = corner["vdd"]
    first_reference = edge - STEP
    reference = f"pulse(0 {vdd} {first_reference - delay} 50p 50p {REF_PERIOD / 2 - 50e-12} {REF_PERIOD})"
    enable = f"pwl(0 0 {first_reference - ENABLE_LEAD} 0 {first_reference - ENABLE_LEAD + 100e-12} {vdd})"
    extra = f"""{start(corner, preset['vi0'], preset['band'])}
.save v(xpll.ref) v(xpll.fb) v(xpll.vp) v(xpll.vi)
.tran {MAX_STEP} {LOOP_TIME} 0 {MAX_STEP}
.control
run
wrdata loop.txt v(xpll.ref) v(xpll.fb) v(xpll.vp) v(xpll.vi)
.endc"""
    ngspice(folder, "loop", top(corner, preset["band"], reference, enable, extra))
    time, (reference_clock, feedback, vp, vi) = phase_error.read_wrdata(folder / "loop.txt", 4)
    result, errors = phase_error.figures(time, reference_clock, feedback, vdd, REF_PERIOD)
    np.savetxt(folder / "phase_error.txt", errors, header="e(k) = t(fb) - t(ref) in s, one line a reference cycle")
    result["vp_final_v"], result["vi_final_v"] = float(vp[-1]), float(vi[-1])
    return result


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        corner = {"header": setting("SIGNOFF_HEADER"), "netlist": setting("SIGNOFF_NETLIST"), "vdd": float(setting("SIGNOFF_VDD"))}
        corner["vcm"], corner["vmid"] = bias_levels(folder, corner)
        preset = lock_preset(folder, corner)
        edge, delay = first_feedback_edge(folder, corner, preset)
        result = closed_loop(folder, corner, preset, edge, delay)
    except (SimulationFailed, phase_error.WaveformError) as error:
        print(f"loop_tran failed: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"band_code": preset["band"], "vcm_v": corner["vcm"], "vmid_v": corner["vmid"], "vi_preset_v": preset["vi0"],
               "kvi_mhz_per_v": preset["kvi"] / 1e6, "f_vmid_ghz": preset["f_vmid"] / 1e9,
               **{name: value for name, value in result.items() if name != "cycles"},
               "cycles": result["cycles"], "cpu_seconds": cpu.ru_utime + cpu.ru_stime}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
