import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import trim_table  # noqa: E402

F_TARGET = 3.2e9
BANDS = 16
CURVE_TIME = 17e-9
CURVE_RISES = (24, 44)   # tank cycles between which a point's frequency is taken, after start-up
TANK_ABOVE_VMID = 0.42   # the bias replica puts vmid this far under the tank common mode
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


def ngspice(corner, name, body):
    """Run one deck in the corner's folder, keep its log, and return its output."""
    deck, log = corner.folder / f"{name}.sp", corner.folder / f"{name}.log"
    deck.write_text(f"* amrpll {name}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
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


def tank(corner, band, vp, vi, extra="", tank_ic=True, tank_cm=None):
    """The oscillator in its IP surroundings, with vp and vi driven by sources.

    The bias cell feeds the tail and the divider, and the divider carries both output buffers with the
    IP's loads, so the tank sees the same load as in the top level. The tank, vp and vi are held through
    the operating point, because the kit varactor's log(cosh()) overflows while ngspice steps gmin, and
    the divider's master starts unbalanced, because an exactly symmetric latch stays balanced in ngspice.
    The tank is held 50 mV either side of its own common mode, vmid plus TANK_ABOVE_VMID unless `tank_cm`
    is given.
    """
    vdd = corner.vdd
    held = ""
    if tank_ic:
        if tank_cm is None:
            tank_cm = bias_levels(corner)[1] + TANK_ABOVE_VMID
        held = (f".ic v(tank_p)={tank_cm + 0.05:.4f} v(tank_n)={tank_cm - 0.05:.4f} "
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


def lock_band(corner, vcm, vmid, step=12.5e-12):
    """The band that the search would keep: the code whose frequency at vmid lies nearest the target.

    1/f^2 is close to linear in the bank code, so the ends of the bank predict the band, and the
    predicted band and its neighbours are measured.
    """
    held = vmid + TANK_ABOVE_VMID
    ends = tank_frequency(corner, "bank_ends", [(0, vcm, vmid), (BANDS - 1, vcm, vmid)], step, held)
    slope = (ends[1] ** -2 - ends[0] ** -2) / (BANDS - 1)
    guess = int(round((F_TARGET ** -2 - ends[0] ** -2) / slope))
    codes = sorted({min(max(code, 0), BANDS - 1) for code in (guess - 1, guess, guess + 1)})
    measured = dict(zip(codes, tank_frequency(corner, "bands", [(code, vcm, vmid) for code in codes], step, held)))
    measured.update({0: ends[0], BANDS - 1: ends[1]})
    band = min(codes, key=lambda code: abs(measured[code] - F_TARGET))
    return {"band": band, "f_vmid": measured[band], "f_bands": measured}
