import numpy as np

import trim_table
from loop_model import Loop, Parameters, Pump

F_TARGET = 3.2e9
PERIOD = 10e-9
DIVIDE = 32
VDD = 1.8

# Tank frequency (GHz) of each band at vi = vmid and vp = vcm, with each corner's vcm,
# vmid, Kvp and Kvi at the lock band. Schematic figures of the first transistor cut, from
# signoff sim signoff/amrpll.toml vco_range at tt, slow and fast (run of 2026-12-21, with
# the oscillator and divider fed from ideal 100 uA sources).
CORNERS = {
    "tt": {
        "bands": [3.49597, 3.45169, 3.40848, 3.36738, 3.32680, 3.28844, 3.25094, 3.21506,
                  3.18218, 3.14846, 3.11541, 3.08369, 3.05230, 3.02241, 2.99303, 2.96479],
        "vcm": 0.691, "vmid": 0.841, "kvp": 96.9e6, "kvi": 197.8e6,
    },
    "slow": {
        "bands": [3.50108, 3.45163, 3.40441, 3.35869, 3.31566, 3.27321, 3.23252, 3.19295,
                  3.15960, 3.12246, 3.08673, 3.05186, 3.01885, 2.98599, 2.95427, 2.92325],
        "vcm": 0.633, "vmid": 0.783, "kvp": 85.3e6, "kvi": 148.1e6,
    },
    "fast": {
        "bands": [3.48833, 3.44967, 3.41095, 3.37473, 3.33694, 3.30299, 3.26890, 3.23696,
                  3.20451, 3.17437, 3.14403, 3.11554, 3.08565, 3.05869, 3.03149, 3.00590],
        "vcm": 0.803, "vmid": 0.953, "kvp": 108.7e6, "kvi": 228.9e6,
    },
}

# PUMPS
PROPORTIONAL_CURRENT = 200e-6
INTEGRAL_CURRENT = 20e-6
SWITCHING_CHARGE = 0.2e-15
LEAKAGE = 5e-9
RESISTANCE = 20e3
C_PROPORTIONAL = 0.6e-12
C_INTEGRAL = 4.7e-12
RESET_PULSE = 0.58e-9
LEG_SHARE = 40                  # the calibration leg copies Ip / 40

# Flat from 0.3 to 1.4 V, falling to zero at either rail
PUMP_VOLTAGE = [0.0, 0.1, 0.2, 0.3, 1.4, 1.5, 1.6, 1.7, VDD]
PUMP_SHAPE = [0.0, 1 / 3, 2 / 3, 1.0, 1.0, 0.75, 0.5, 0.25, 0.0]


class BandOscillator:
    def __init__(self, corner, scale=1.0):
        settings = CORNERS[corner]
        self.bands = [f * 1e9 * scale for f in settings["bands"]]
        self.vcm = settings["vcm"]
        self.vmid = settings["vmid"]
        self.kvp = settings["kvp"]
        self.kvi = settings["kvi"]
        self.band = 0
        self.forced = None          # fixed frequency for the monitor cases

    def frequency(self, vp, vi):
        vp, vi = np.broadcast_arrays(np.asarray(vp, dtype=float), np.asarray(vi, dtype=float))
        if self.forced is not None:
            return np.full(vp.shape, self.forced)
        return self.bands[self.band] + self.kvi * (vi - self.vmid) + self.kvp * (vp - self.vcm)

    def nearest_band(self, target=F_TARGET):
        return int(np.argmin([abs(f - target) for f in self.bands]))


def pump(current, idle=LEAKAGE):
    table = [current * shape for shape in PUMP_SHAPE]
    return Pump(PUMP_VOLTAGE, table, table, SWITCHING_CHARGE, idle)


def leg_current(kv_step, code):
    """Current of the calibration leg into vp at a trim code, A."""
    current = PROPORTIONAL_CURRENT * float(trim_table.ratio(code)) / LEG_SHARE
    levels = {0b00: 0.0, 0b01: current, 0b10: -current}
    if kv_step not in levels:
        raise ValueError(f"kv_step {kv_step:02b} sources and sinks at once")
    return levels[kv_step]


def held_vp(oscillator, code, kv_step):
    """vp where the leg and the proportional pump's leakage settle it with the PFD in reset, V."""
    return oscillator.vcm + (LEAKAGE + leg_current(kv_step, code)) * RESISTANCE


def set_pumps(parameters, code, kv_step=0b00):
    """Both pumps at the current of a trim code, the leg entering as the proportional pump's idle current."""
    ratio = float(trim_table.ratio(code))
    parameters.proportional = pump(PROPORTIONAL_CURRENT * ratio, LEAKAGE + leg_current(kv_step, code))
    parameters.integral = pump(INTEGRAL_CURRENT * ratio)


def loop(oscillator, time, phase_error=0.0, code=trim_table.NOMINAL_CODE):
    ratio = float(trim_table.ratio(code))
    parameters = Parameters(
        proportional=pump(PROPORTIONAL_CURRENT * ratio),
        integral=pump(INTEGRAL_CURRENT * ratio),
        oscillator=oscillator,
        resistance=RESISTANCE,
        c_proportional=C_PROPORTIONAL,
        c_integral=C_INTEGRAL,
        vcm=oscillator.vcm,
        vmid=oscillator.vmid,
        reset_pulse=RESET_PULSE,
        period=PERIOD,
        divide=DIVIDE,
        f_target=F_TARGET,
    )
    return Loop(parameters, oscillator.vcm, oscillator.vmid, phase_error=phase_error, time=time)


# DUTY-CYCLE MONITOR
DUTY_HIGH = 0.52
DUTY_LOW = 0.48


class DutyComparator:
    """The duty_monitor cell as the logic sees it: each output low-passed to its duty times VDD."""

    SETTLE = 8          # samples after a change of output or threshold before a decision holds

    def __init__(self, offset=0.0):
        self.duty = [0.5, 0.5, 0.5, 0.5]       # out_i_p, out_i_n, out_q_p, out_q_n
        self.offset = offset                    # residual offset after the auto-zero, on the + input, V
        self.selected = 0                       # output and threshold of the last sample
        self.age = self.SETTLE

    def decide(self, duty_sel):
        """duty_cmp for duty_sel with the inputs settled."""
        level = VDD * self.duty[duty_sel & 0b11]
        threshold = VDD * (DUTY_LOW if duty_sel & 0b100 else DUTY_HIGH)
        plus, minus = (threshold, level) if duty_sel & 0b1000 else (level, threshold)
        return int(plus + self.offset > minus)

    def sample(self, duty_sel):
        """duty_cmp after a rising edge, for the duty_sel that the pins held through the cycle before it.

        The cell decides with the selection set on the previous rising edge, so the caller passes the
        pins as they stood just before this edge. A sample taken fewer than SETTLE edges after the output
        or threshold changed is returned as beyond, the worse answer for a false trip, so that a logic
        counting it can be caught.
        """
        if duty_sel & 0b111 != self.selected:
            self.selected = duty_sel & 0b111
            self.age = 0
        self.age = min(self.age + 1, self.SETTLE)
        if self.age < self.SETTLE:
            return 1 ^ (duty_sel >> 3 & 1) ^ (duty_sel >> 2 & 1)
        return self.decide(duty_sel)
