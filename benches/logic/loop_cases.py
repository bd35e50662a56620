import json
import math
import os
import random
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

import plant
import trim_table

PERIOD_PS = 10_000
HALF_PS = 5_000
CMP_DELAY_PS = 1_000        # duty_cmp after the comparator's rising edge

# REGISTERS
CONTROL = 0x0
MANUAL_BAND = 0x1
STATUS = 0x2
MONITOR = 0x4
KEPT_BAND = 0x6
CAL_ERROR = 0x7
GAIN_LOW = 0x8
GAIN_HIGH = 0x9
TRIM = 0xA
TRIM_CONTROL = 0xB
DUTY_STATUS = 0xC
DUTY_CHECK = 0xD

RESEARCH_ENABLE = 0x01
MANUAL_ENABLE = 0x02
RESTART = 0x04
STICKY = 0x10
SKIP = 0x40
SATURATED_LOW = 0x40
SATURATED_HIGH = 0x80
DUTY_HIGH = 0x04
DUTY_ALARM = 0x08
DUTY_RUNNING = 0x10
DUTY_STICKY = 0x80

# Bench cycle of the release when the measurement is skipped. The measurement adds a cycle to start,
# two settling waits of 256 and two windows of 16,384, the table search (63) and two cycles to the
# release.
SKIPPED_RELEASE = 3313
MEASURE_CYCLES = 33346
SEQUENCE_LIMIT = 40000     # reset to the end of the measurement, cycles
LOCK_LIMIT = 1000          # 10 us from release

# The window closes on the falling-edge sample of this step after the release, and every 64
# steps after it. The sampler's three flops put the update itself three steps later.
WINDOW_SAMPLE = 60


@dataclass
class Sample:
    locked: int
    cal_done: int
    cal_fail: int
    freq_alarm: int
    band: int
    vco_en: int
    vi_hold: int
    cp_en: int
    cp_trim: int
    kv_step: int
    duty_sel: int = 0
    duty_alarm: int = 0


WATCHED = ("locked", "cal_done", "cal_fail", "freq_alarm", "band", "vco_en", "vi_hold", "cp_en", "cp_trim",
           "kv_step")


def record(name, passed, detail, **figures):
    # A case fails when duty_sel moved other than on a rising edge of the reference since its reset
    strays = int(cocotb.top.duty_sel_strays.value)
    if strays:
        passed = False
        detail += f"; duty_sel changed {strays} times off a rising edge of ref_clk"
    path = Path(os.environ["LOGIC_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else {}
    results[name] = {"passed": bool(passed), "detail": detail, **figures}
    path.write_text(json.dumps(results, indent=1))


def rises(trace, field):
    values = [getattr(sample, field) for sample in trace]
    return [i for i in range(1, len(values)) if values[i] and not values[i - 1]]


def falls(trace, field):
    values = [getattr(sample, field) for sample in trace]
    return [i for i in range(1, len(values)) if values[i - 1] and not values[i]]


def toggles_after_set(trace, field):
    """Changes of field after it is first seen high."""
    values = [getattr(sample, field) for sample in trace]
    first = next((i for i, value in enumerate(values) if value), len(values))
    return sum(values[i] != values[i - 1] for i in range(first + 1, len(values)))


class Bench:
    """The logic closed around the loop model, one reference period a step.

    While vi is held and the pumps are off, the clocks of logic_top run instead, at the frequency that
    the band and the calibration leg give, and Python wakes only when an output changes.
    """

    def __init__(self, dut, corner="tt", scale=1.0, phase=3.3e-9, seed=1, jitter=0.0):
        self.dut = dut
        self.oscillator = plant.BandOscillator(corner, scale)
        self.phase = phase
        self.random = random.Random(seed)
        self.jitter = jitter            # rms, s
        self.jitter_peak = 0.0          # uniform within +-jitter_peak instead, s
        self.now = None
        self.loop = None
        self.cycle = 0
        self.trace = []
        self.pending = []
        self.at_half = []
        self.pumps_broken = False
        self.vi_pinned = None
        self.edit = None
        self.free = True                # clocks of logic_top while vi is held
        self.pumps = (trim_table.NOMINAL_CODE, 0b00)
        self.leg_faults = 0             # cycles with kv_step 11
        self.seed = seed
        self.comparator = plant.DutyComparator()

    # DUT PINS

    def sample(self):
        d = self.dut
        return Sample(
            locked=int(d.locked.value), cal_done=int(d.cal_done.value), cal_fail=int(d.cal_fail.value),
            freq_alarm=int(d.freq_alarm.value), band=d.band.value.to_unsigned(), vco_en=int(d.vco_en.value),
            vi_hold=int(d.vi_hold.value), cp_en=int(d.cp_en.value), cp_trim=d.cp_trim.value.to_unsigned(),
            kv_step=d.kv_step.value.to_unsigned(), duty_sel=d.duty_sel.value.to_unsigned(),
            duty_alarm=int(d.duty_alarm.value),
        )

    def release_cycle(self):
        """Cycle of the last release of vi, or None."""
        released = falls(self.trace, "vi_hold")
        return released[-1] if released else None

    # ONE REFERENCE PERIOD

    async def step(self, reference=True):
        d = self.dut
        state = self.sample()
        self.trace.append(state)

        self.oscillator.band = state.band
        self.set_pumps(state)
        hold = bool(state.vi_hold)
        pumps = bool(state.cp_en) and not self.pumps_broken
        if self.vi_pinned is not None and not hold:
            self.loop.vi = self.vi_pinned
        edges = self.loop.cycle(hold=hold, pumps=pumps, reference=reference)
        if not state.vco_en:
            edges = []

        # The divider output is high for half a feedback period
        frequency = float(self.oscillator.frequency(self.loop.vp, self.loop.vi))
        high = 0.5 * plant.DIVIDE / frequency
        pulses = [(float(t), high) for t in edges]
        if self.edit is not None and pulses:
            pulses = self.edit(pulses)
            self.edit = None

        start = self.now
        stop = start + PERIOD_PS
        events = self.pending + [(start + HALF_PS, 2, "half", None)]
        # state holds the pins just before this edge, which is the selection set on the previous one
        if reference:
            events += [(start, 1, "ref", 1), (start + HALF_PS, 1, "ref", 0),
                       (start + CMP_DELAY_PS, 1, "cmp", self.comparator.sample(state.duty_sel))]
        for time, width in pulses:
            if self.jitter_peak:
                shift = self.random.uniform(-self.jitter_peak, self.jitter_peak) * 1e12
            else:
                shift = self.random.gauss(0.0, self.jitter * 1e12)
            rise = max(start, round(time * 1e12 + shift))
            events += [(rise, 3, "fb", 1), (rise + round(width * 1e12), 0, "fb", 0)]
        self.pending = [event for event in events if event[0] >= stop]
        events = [event for event in events if event[0] < stop]

        for time, _, kind, value in sorted(events):
            if time > self.now:
                await Timer(time - self.now, unit="ps")
                self.now = time
            if kind == "ref":
                d.ref_clk.value = value
            elif kind == "fb":
                d.fb_clk.value = value
            elif kind == "cmp":
                d.duty_cmp.value = value
            else:
                for signal, level in self.at_half:
                    signal.value = level
                self.at_half = []

        if stop > self.now:
            await Timer(stop - self.now, unit="ps")
        self.now = stop
        self.cycle += 1

    def place_edge(self, time):
        """Restart the tank phase so that the next feedback edge falls at time, s."""
        self.loop.phase = 0.0
        self.loop.forced = time

    async def run(self, cycles, reference=True):
        end = self.cycle + cycles
        while self.cycle < end:
            if reference and self.may_run_free(self.sample()):
                await self.run_free(lambda s: False, end)
            else:
                await self.step(reference)

    async def run_until(self, condition, limit):
        """Step until condition(sample) holds at a cycle start; True when it did."""
        end = self.cycle + limit
        while self.cycle < end:
            sample = self.sample()
            if condition(sample):
                return True
            if self.may_run_free(sample):
                await self.run_free(condition, end)
            else:
                await self.step()
        return condition(self.sample())

    # HELD SPANS ON THE TESTBENCH CLOCKS

    def set_pumps(self, state):
        """Pumps at the trim code and the calibration leg on vp, as the outputs set them."""
        kv_step = state.kv_step
        if kv_step == 0b11:
            self.leg_faults += 1
            kv_step = 0b00
        if (state.cp_trim, kv_step) != self.pumps:
            plant.set_pumps(self.loop.parameters, state.cp_trim, kv_step)
            self.pumps = (state.cp_trim, kv_step)
        return kv_step

    def may_run_free(self, state):
        return (self.free and self.edit is None and not self.at_half and bool(state.vco_en)
                and bool(state.vi_hold) and not state.cp_en)

    def held_frequency(self, state):
        self.oscillator.band = state.band
        kv_step = self.set_pumps(state)
        vp = plant.held_vp(self.oscillator, state.cp_trim, kv_step)
        return float(self.oscillator.frequency(vp, self.oscillator.vmid))

    def next_edge(self, state):
        """Time of the model's next feedback edge, s."""
        if self.loop.forced is not None:
            return self.loop.forced
        return self.loop.time + (plant.DIVIDE - self.loop.phase) / self.held_frequency(state)

    async def run_free(self, condition, end):
        """Run the testbench clocks until condition holds at a cycle start, the hold ends or cycle end."""
        d = self.dut
        first_cycle, first = self.cycle, self.now
        last = first + (end - first_cycle) * PERIOD_PS - HALF_PS
        state = self.sample()

        # A feedback rise carried over from the last step comes first. Its fall may come early,
        # because the logic counts rising edges alone.
        rises = [event[0] for event in self.pending if event[2] == "fb" and event[3] == 1]
        self.pending = []
        d.fb_clk.value = 0
        d.fb_next_fs.value = rises[0] * 1000 if rises else round(self.next_edge(state) * 1e15)
        d.fb_period_fs.value = round(plant.DIVIDE / self.held_frequency(state) * 1e15)
        d.fb_stop_ps.value = 2 ** 64 - 1
        d.jitter_ps.value = round(self.jitter * 1e12)
        d.epoch.value = (d.epoch.value.to_unsigned() + 1) % 2 ** 32
        d.free_run.value = 1

        # Outputs change just after a rising edge and are read at the next falling edge
        watched = [getattr(d, name) for name in WATCHED]
        while True:
            now = round(get_sim_time(unit="ps"))
            if now < last:
                await First(*(signal.value_change for signal in watched), Timer(last - now, unit="ps"))
                now = round(get_sim_time(unit="ps"))
            if now < last:
                await Timer(HALF_PS, unit="ps")
                now += HALF_PS
            edge = (now - HALF_PS - first) // PERIOD_PS
            self.trace.extend([state] * (first_cycle + edge + 1 - len(self.trace)))
            state = self.sample()
            if condition(state) or not self.may_run_free(state) or now >= last:
                break
            d.fb_period_fs.value = round(plant.DIVIDE / self.held_frequency(state) * 1e15)

        # The reference ends its cycle and the model takes over at the next rising edge
        d.free_run.value = 0
        d.fb_stop_ps.value = now + HALF_PS
        await Timer(HALF_PS, unit="ps")
        self.now = now + HALF_PS
        self.cycle = first_cycle + (self.now - first) // PERIOD_PS
        edge = d.fb_next_fs.value.to_unsigned() * 1e-15
        self.loop = plant.loop(self.oscillator, self.now * 1e-12, max(0.0, edge - self.now * 1e-12), state.cp_trim)
        self.pumps = (state.cp_trim, 0b00)
        self.set_pumps(state)

    # RESET AND REGISTERS

    async def reset(self):
        d = self.dut
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.ref_clk.value = 0
        d.fb_clk.value = 0
        d.duty_cmp.value = 0
        d.duty_sel_strays.value = 0

        # Outputs are unknown until the reset has acted, so the plant starts a period later
        await Timer(PERIOD_PS, unit="ps")
        self.now = round(get_sim_time(unit="ps"))
        self.loop = plant.loop(self.oscillator, self.now * 1e-12, self.phase)
        self.pumps = (trim_table.NOMINAL_CODE, 0b00)
        d.seed.value = self.seed
        await self.run(4)
        self.at_half = [(d.rst_n, 1)]
        await self.run(4)

    async def write(self, address, data):
        d = self.dut
        self.at_half = [(d.reg_addr, address), (d.reg_wdata, data), (d.reg_we, 1)]
        await self.step()
        self.at_half = [(d.reg_we, 0)]
        await self.step()

    async def read(self, address):
        self.at_half = [(self.dut.reg_addr, address)]
        await self.step()
        await self.step()
        return self.dut.reg_rdata.value.to_unsigned()

    async def read_difference(self):
        """The measured count difference, low byte first as the registers require."""
        low = await self.read(GAIN_LOW)
        high = await self.read(GAIN_HIGH)
        value = high << 8 | low
        return value - 0x10000 if value & 0x8000 else value

    async def read_trim(self):
        """Trim code and status as code_for names them."""
        trim = await self.read(TRIM)
        if self.sample().cal_fail:
            status = "fail"
        elif trim & SATURATED_LOW:
            status = "saturated_low"
        elif trim & SATURATED_HIGH:
            status = "saturated_high"
        else:
            status = "ok"
        return trim & 0x3F, status

    # COMMON SEQUENCES

    async def start(self, research=False):
        """Reset, run the search and wait for the release. Returns (searched, released)."""
        await self.reset()
        if research:
            await self.write(CONTROL, RESEARCH_ENABLE)
        searched = await self.run_until(lambda s: s.cal_done or s.cal_fail, SEQUENCE_LIMIT)
        released = searched and await self.run_until(lambda s: not s.vi_hold, 10)
        return searched, released

    async def start_locked(self, research=False):
        """Start and wait for locked. Returns the cycles from release to locked, or None."""
        searched, released = await self.start(research)
        if not released:
            return None
        release = self.cycle
        if not await self.run_until(lambda s: s.locked, 4 * LOCK_LIMIT):
            return None
        return self.cycle - release


def error_percent(oscillator, band):
    return 100.0 * (oscillator.bands[band] / plant.F_TARGET - 1.0)


# NORMAL START

async def normal_start(dut, corner):
    bench = Bench(dut, corner, phase=3.3e-9)
    expected = bench.oscillator.nearest_band()
    searched, released = await bench.start()
    band = bench.sample().band
    cal_fail = bench.sample().cal_fail
    kept = await bench.read(KEPT_BAND)
    error_counts = await bench.read(CAL_ERROR)
    release = bench.release_cycle()
    if not released or release is None:
        record(f"normal_start_{corner}", False, f"no release (cal_done or cal_fail not seen), band {band}")
        return None

    locked_seen = await bench.run_until(lambda s: s.locked, 4 * LOCK_LIMIT)
    lock_cycles = bench.cycle - release if locked_seen else None
    lock_at = bench.cycle
    await bench.run(3000)

    after = bench.trace[release:]
    alarms = sum(s.freq_alarm for s in after)
    dropped = locked_seen and any(not s.locked for s in bench.trace[lock_at:])
    measured = abs(error_percent(bench.oscillator, band)) / 100.0 * 1024
    passed = (band == expected and not cal_fail and locked_seen and lock_cycles <= LOCK_LIMIT
              and alarms == 0 and not dropped and (kept & 0xF) == band and abs(error_counts - measured) <= 1.5)
    record(f"normal_start_{corner}", passed,
           f"kept band {band} (nearest {expected}, {error_percent(bench.oscillator, band):+.2f}%), "
           f"CAL_ERROR {error_counts} counts, locked {lock_cycles} cycles after release, "
           f"alarm cycles {alarms}, dropped {int(dropped)}",
           lock_cycles=lock_cycles if lock_cycles is not None else math.inf)
    return lock_cycles


@cocotb.test()
async def normal_start_tt(dut):
    await normal_start(dut, "tt")


@cocotb.test()
async def normal_start_slow(dut):
    await normal_start(dut, "slow")


@cocotb.test()
async def normal_start_fast(dut):
    await normal_start(dut, "fast")


# MANUAL BAND AND RESTART

@cocotb.test()
async def manual_band(dut):
    bench = Bench(dut, "tt")
    await bench.reset()
    await bench.write(MANUAL_BAND, 6)
    await bench.write(CONTROL, MANUAL_ENABLE)
    released = await bench.run_until(lambda s: not s.vi_hold, 400)
    manual = bench.sample()
    release = bench.cycle
    locked = await bench.run_until(lambda s: s.locked, 4 * LOCK_LIMIT)
    lock_cycles = bench.cycle - release

    # Leaving manual mode takes a restart, which runs the search
    await bench.write(CONTROL, RESTART)
    searched = await bench.run_until(lambda s: s.cal_done, SEQUENCE_LIMIT)
    band = bench.sample().band
    passed = (released and manual.band == 6 and not manual.cal_done and locked
              and searched and band == bench.oscillator.nearest_band())
    record("manual_band", passed,
           f"manual band {manual.band} released at cycle {release} with cal_done {manual.cal_done}, locked "
           f"{lock_cycles} cycles later; after a restart the search kept band {band}")


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def cal_impossible(dut):
    outcomes = []
    for name, scale in (("fast", 1.15), ("slow", 0.85)):
        bench = Bench(dut, "tt", scale=scale)
        await bench.start()
        await bench.run(200)
        sample = bench.sample()
        error_counts = await bench.read(CAL_ERROR)
        held = all(s.vi_hold and not s.cp_en for s in bench.trace[-200:])
        raised = bool(sample.cal_fail and sample.cal_done)
        outcomes.append((name, raised, held, sample.band, error_counts))
    passed = all(raised and held for _, raised, held, _, _ in outcomes)
    detail = ", ".join(f"bank {name}: cal_fail {int(raised)}, vi held {int(held)}, band {band}, error {error} counts"
                       for name, raised, held, band, error in outcomes)
    record("cal_impossible", passed, detail, cal_fail_detected=int(all(raised for _, raised, _, _, _ in outcomes)))


# TARGET BETWEEN TWO BANDS

@cocotb.test()
async def target_between_bands(dut):
    base = plant.CORNERS["tt"]["bands"]
    middle = plant.F_TARGET / (1e9 * math.sqrt(base[7] * base[8]))
    misses = []
    seeds = 24
    for seed in range(seeds):
        draw = random.Random(1000 + seed)
        scale = middle * (1.0 + draw.uniform(-0.002, 0.002))
        bench = Bench(dut, "tt", scale=scale, phase=draw.uniform(0.0, 10e-9), seed=seed, jitter=10e-12)
        await bench.start()
        sample = bench.sample()
        errors = {band: abs(error_percent(bench.oscillator, band)) for band in (7, 8)}
        other = 8 if sample.band == 7 else 7
        nearer_ok = sample.band in errors and errors[sample.band] <= errors[other] + 0.2
        if sample.cal_fail or not sample.cal_done or not nearer_ok:
            misses.append(f"seed {seed}: band {sample.band}, cal_fail {sample.cal_fail}, "
                          f"errors 7 {errors[7]:.2f}% 8 {errors[8]:.2f}%")
    record("target_between_bands", not misses,
           f"{seeds} seeds, 10 ps rms edge jitter, random start phase; " + ("; ".join(misses) or "no false cal_fail"))


# LOOP FAULTS

@cocotb.test()
async def pumps_disabled(dut):
    details = []
    passed = True
    for corner in ("tt", "fast"):
        bench = Bench(dut, corner)
        bench.pumps_broken = True
        _, released = await bench.start()
        release = bench.cycle
        await bench.run(6000)
        after = bench.trace[release:]
        starts, ends = rises(after, "locked"), falls(after, "locked")
        if after and after[-1].locked:
            ends.append(len(after))
        longest = max((end - begin for begin, end in zip(starts, ends)), default=0)
        residual = error_percent(bench.oscillator, bench.sample().band)
        ok = released and longest < 1024
        passed &= ok
        details.append(f"{corner} residual {residual:+.2f}%: locked asserted {len(starts)} times, "
                       f"longest {longest} cycles")
    record("pumps_disabled", passed, "; ".join(details))


@cocotb.test()
async def vi_at_rail(dut):
    bench = Bench(dut, "tt")
    _, released = await bench.start()
    oscillator = bench.oscillator
    band = bench.sample().band

    # vi where the oscillator is still 1% fast with vp pulled to ground
    bench.vi_pinned = oscillator.vmid + (1.01 * plant.F_TARGET - oscillator.bands[band]
                                         + oscillator.kvp * oscillator.vcm) / oscillator.kvi
    release = bench.cycle
    await bench.run(6000)
    after = bench.trace[release:]
    locked = sum(s.locked for s in after)
    alarm = any(s.freq_alarm for s in after)
    record("vi_at_rail", released and locked == 0 and alarm,
           f"vi pinned at {bench.vi_pinned:.3f} V, locked cycles {locked}, freq_alarm seen {int(alarm)}")


@cocotb.test()
async def cycle_slip(dut):
    bench = Bench(dut, "tt")
    lock_cycles = await bench.start_locked()
    details = []
    passed = lock_cycles is not None
    for kind in ("removed", "extra"):
        await bench.run(500)
        if kind == "removed":
            bench.edit = lambda pulses: pulses[1:]
        else:
            bench.edit = lambda pulses: [(pulses[0][0] - 3.0e-9, 1.5e-9)] + pulses
        slip = bench.cycle
        dropped = await bench.run_until(lambda s: not s.locked, 300)
        drop = bench.cycle - slip
        back = dropped and await bench.run_until(lambda s: s.locked, 2 * LOCK_LIMIT)
        relock = bench.cycle - slip
        passed &= bool(dropped and back)
        details.append(f"edge {kind}: dropped {int(dropped)} after {drop} cycles, locked again {int(back)} "
                       f"{relock} cycles after the slip")
    record("cycle_slip", passed, "; ".join(details))


# MONITOR NEAR ITS THRESHOLD

@cocotb.test()
async def alarm_no_chatter(dut):
    bench = Bench(dut, "tt")
    lock_cycles = await bench.start_locked()
    onset = bench.cycle
    bench.pumps_broken = True
    bench.oscillator.forced = 1.0025 * plant.F_TARGET
    await bench.run(12000)
    after = bench.trace[onset:]
    sets, clears = len(rises(after, "freq_alarm")), len(falls(after, "freq_alarm"))
    excess = await bench.read(MONITOR)
    passed = lock_cycles is not None and sets <= 1 and clears == 0 and excess in (2, 3)
    record("alarm_no_chatter", passed, f"0.25% held for 12000 cycles: alarm set {sets} times, cleared {clears} "
           f"times, last window {1024 + excess}")


@cocotb.test()
async def alarm_two_counts(dut):
    bench = Bench(dut, "tt", seed=1)
    lock_cycles = await bench.start_locked()
    release = bench.release_cycle()
    onset = bench.cycle
    bench.pumps_broken = True
    bench.oscillator.forced = (1.0 + 2.0 / 1024) * plant.F_TARGET
    bench.jitter_peak = 20e-12

    # An edge is placed on the sample that closes a window. At exactly two counts the edges come
    # back to the same phase every 512 cycles, so every eighth update meets an edge that the
    # jitter moves to either side of its sample, and the window reads 1025, 1026 or 1027.
    closing = onset + (WINDOW_SAMPLE - (onset - release)) % 64
    sample_time = bench.loop.time + (closing - onset + 0.5) * plant.PERIOD
    feedback_period = plant.DIVIDE / bench.oscillator.forced
    bench.place_edge(bench.loop.time + (sample_time - bench.loop.time) % feedback_period)

    # MONITOR is read on every cycle once the window holds only the new frequency
    bench.at_half = [(dut.reg_addr, MONITOR)]
    excess = set()
    for cycle in range(10000):
        await bench.step()
        if cycle >= 1024 + 64:
            excess.add(dut.reg_rdata.value.to_signed())

    after = bench.trace[onset:]
    sets, clears = len(rises(after, "freq_alarm")), len(falls(after, "freq_alarm"))
    toggles = toggles_after_set(after, "freq_alarm")
    spread = {1, 3} <= excess
    passed = lock_cycles is not None and spread and toggles == 0
    windows = ", ".join(str(1024 + value) for value in sorted(excess))
    record("alarm_two_counts", passed,
           f"two counts (0.195%) held for 10000 cycles with +-20 ps of edge jitter: windows {windows}, alarm set "
           f"{sets} times, cleared {clears} times, {toggles} toggles after the first set", toggles=toggles)


@cocotb.test()
async def band_off_research(dut):
    # Slow bank moved so that the best band sits 0.6% under the target
    scale = plant.F_TARGET * 0.994 / (plant.CORNERS["slow"]["bands"][7] * 1e9)
    bench = Bench(dut, "slow", scale=scale)
    _, released = await bench.start(research=True)
    release = bench.cycle
    await bench.run(12000)
    after = bench.trace[release:]
    alarms = sum(s.freq_alarm for s in after)
    searches = len(rises(after, "vi_hold"))
    band = bench.sample().band
    passed = released and alarms == 0 and searches == 0 and after[-1].locked
    record("band_off_research", passed,
           f"kept band {band} ({error_percent(bench.oscillator, band):+.2f}%), re-search on: alarm cycles {alarms}, "
           f"new searches {searches}, locked at end {after[-1].locked}")


@cocotb.test()
async def reference_pause(dut):
    bench = Bench(dut, "tt")
    lock_cycles = await bench.start_locked()
    await bench.run(300)
    pause = bench.cycle
    await bench.run(100, reference=False)
    resume = bench.cycle
    dropped = await bench.run_until(lambda s: not s.locked, 50)
    back = dropped and await bench.run_until(lambda s: s.locked, 5000)
    relock = bench.cycle - resume
    searches = len(rises(bench.trace[pause:], "vi_hold"))
    passed = lock_cycles is not None and dropped and back and searches == 0
    record("reference_pause", passed,
           f"1 us pause, re-search off: dropped {int(dropped)}, locked again {int(back)} {relock} cycles "
           f"after the reference returned, new searches {searches}")


# MONITOR DELAY

@cocotb.test()
async def monitor_onsets(dut):
    bench = Bench(dut, "tt")
    lock_cycles = await bench.start_locked()
    release = bench.release_cycle()
    onsets = [(0, 0), (3, 16), (7, 32), (11, 48), (15, 63), (1, 8), (9, 40), (13, 56)]
    delays = []
    passed = lock_cycles is not None
    for bin_index, phase in onsets:
        ready = await bench.run_until(lambda s: s.locked and not s.freq_alarm, 6000)
        offset = bin_index * 64 + phase
        while (bench.cycle - release - offset) % 1024:
            await bench.step()
        onset = bench.cycle
        bench.pumps_broken = True
        bench.oscillator.forced = 1.005 * plant.F_TARGET
        flagged = await bench.run_until(lambda s: s.freq_alarm, 2048)
        delays.append(bench.cycle - onset if flagged else math.inf)
        passed &= bool(ready and flagged)
        bench.oscillator.forced = None
        bench.pumps_broken = False
    worst = max(delays)

    # The sticky bit outlives the alarm until it is written
    await bench.run_until(lambda s: s.locked and not s.freq_alarm, 6000)
    held = await bench.read(STATUS) & STICKY
    await bench.write(STATUS, STICKY)
    cleared = not (await bench.read(STATUS) & STICKY)
    record("monitor_onsets", passed and worst <= 1024 and held and cleared,
           "0.5% onsets at window cycle " + ", ".join(f"{b * 64 + p}: {d}" for (b, p), d in zip(onsets, delays))
           + f"; sticky bit held {int(bool(held))}, cleared by a write {int(cleared)}",
           monitor_flag_cycles=worst)



# LOOP-GAIN CALIBRATION

TABLE = trim_table.read()
SETTLE = 256        # settling wait of the gain measurement at each level, cycles


def window_counts(oscillator):
    """Exact feedback edges in one window at the source and the sink level of the leg, on the present band."""
    step = plant.leg_current(0b01, trim_table.MEASURE_CODE) * plant.RESISTANCE
    frequencies = [float(oscillator.frequency(oscillator.vcm + level, oscillator.vmid)) for level in (step, -step)]
    return [f / plant.DIVIDE * plant.PERIOD * trim_table.WINDOW for f in frequencies], frequencies


def expected_difference(oscillator):
    """The plant's count difference as code_for takes it, and every difference the windows' phase allows.

    A window reads its exact count rounded down or up, depending on where the first feedback edge
    falls, so each level may read one count off its nearest count.
    """
    (source, sink), (f_source, f_sink) = window_counts(oscillator)
    nearest = trim_table.difference(f_source, f_sink, plant.PERIOD, plant.DIVIDE)
    reach = range(math.floor(source) - math.ceil(sink), math.ceil(source) - math.floor(sink) + 1)
    return nearest, reach


def part_gain(difference, corner="tt"):
    """Kvp scale that gives a part the exact count difference asked for on its nearest band."""
    oscillator = plant.BandOscillator(corner)
    oscillator.band = oscillator.nearest_band()
    source, sink = window_counts(oscillator)[0]
    return difference / (source - sink)


def leg_spans(trace):
    """(kv_step, cycles) for each run of equal kv_step in the trace."""
    spans = []
    for sample in trace:
        if spans and spans[-1][0] == sample.kv_step:
            spans[-1][1] += 1
        else:
            spans.append([sample.kv_step, 1])
    return [tuple(span) for span in spans]


def measured_once(trace):
    """True when the leg sourced and then sank for one settling wait and one window each."""
    window = SETTLE + trim_table.WINDOW
    return [span for span in leg_spans(trace) if span[0] != 0b00] == [(0b01, window), (0b10, window)]


async def check_measurement(bench, trace, intended=None):
    """Read the difference and the trim, and judge them by the table for the plant's own difference.

    With intended given, every difference that the phase allows must give that code and status.
    """
    nearest, reach = expected_difference(bench.oscillator)
    difference = await bench.read_difference()
    code, status = await bench.read_trim()
    wanted = trim_table.code_for(nearest, TABLE)
    allowed = {trim_table.code_for(value, TABLE) for value in reach}
    agrees = (difference in reach and (code, status) == trim_table.code_for(difference, TABLE)
              and (code, status) in allowed and bench.sample().cp_trim == code and measured_once(trace)
              and bench.leg_faults == 0 and (intended is None or allowed == {intended}))
    detail = (f"difference {difference} (plant {nearest}, phase allows {reach.start} to {reach.stop - 1}), "
              f"code {code} {status} (table {wanted[0]} {wanted[1]})")
    return agrees, detail, difference


async def calibrated(dut, name, parts, release=True):
    """Parts of the given Kvp scales on tt, measured and checked against the table, then locked or held.

    Each part is (label, Kvp scale, intended code and status, or None for a code within one of nominal).
    """
    passed = True
    details = []
    for label, gain, intended in parts:
        bench = Bench(dut, "tt")
        bench.oscillator.kvp *= gain
        searched, released = await bench.start()
        agrees, detail, _ = await check_measurement(bench, bench.trace, intended)
        if intended is None:
            agrees &= abs(bench.sample().cp_trim - trim_table.NOMINAL_CODE) <= 1
        release_cycle = bench.release_cycle()
        passed &= searched and agrees
        if release:
            lock_cycles = None
            if released and await bench.run_until(lambda s: s.locked, 4 * LOCK_LIMIT):
                lock_cycles = bench.cycle - release_cycle
                await bench.run(2000)
            kept = lock_cycles is not None and all(s.locked for s in bench.trace[-2000:])
            on_time = release_cycle == SKIPPED_RELEASE + MEASURE_CYCLES
            passed &= released and on_time and kept and lock_cycles <= LOCK_LIMIT
            details.append(f"{label}: {detail}, released at cycle {release_cycle}, locked {lock_cycles} cycles "
                           f"later and held {int(kept)}")
        else:
            await bench.run(200)
            held = all(s.vi_hold and not s.cp_en for s in bench.trace[-200:])
            state = await bench.read(STATUS) >> 5
            sample = bench.sample()
            passed &= bool(not released and held and sample.cal_fail and sample.cal_done and state == 6)
            details.append(f"{label}: {detail}, cal_fail {sample.cal_fail}, vi held {int(held)}, state {state}")
    record(name, passed, "; ".join(details))


# The table gives code 0 for differences of 229 to 233 and code 0 with its saturation bit up to 280, and
# code 63 with its saturation bit from 54 to 64. The parts sit inside those spans or 20 counts past their
# ends, so that the windows' phase cannot move them across a bound.

@cocotb.test()
async def trim_nominal(dut):
    await calibrated(dut, "trim_nominal", [("nominal part", 1.0, None)])


@cocotb.test()
async def trim_code_0(dut):
    await calibrated(dut, "trim_code_0", [("part for 231", part_gain(231), (0, "ok")),
                                          ("part for 257", part_gain(257), (0, "saturated_low"))])


@cocotb.test()
async def trim_code_63(dut):
    await calibrated(dut, "trim_code_63", [("part for 59", part_gain(59), (63, "saturated_high"))])


@cocotb.test()
async def trim_beyond_0(dut):
    await calibrated(dut, "trim_beyond_0", [("part for 300", part_gain(300), (0, "fail"))], release=False)


@cocotb.test()
async def trim_beyond_63(dut):
    await calibrated(dut, "trim_beyond_63", [("part for 45", part_gain(45), (63, "fail"))], release=False)


@cocotb.test()
async def trim_manual(dut):
    bench = Bench(dut, "tt")
    await bench.reset()
    await bench.write(TRIM_CONTROL, SKIP | 45)
    searched = await bench.run_until(lambda s: s.cal_done or s.cal_fail, SEQUENCE_LIMIT)
    released = searched and await bench.run_until(lambda s: not s.vi_hold, 10)
    locked = released and await bench.run_until(lambda s: s.locked, 4 * LOCK_LIMIT)
    release = bench.release_cycle()
    searched_code = bench.sample().cp_trim
    trim = await bench.read(TRIM)
    difference = await bench.read_difference()
    stepped = any(s.kv_step for s in bench.trace)

    # With manual band the code is taken at the release
    await bench.write(TRIM_CONTROL, SKIP | 12)
    await bench.write(MANUAL_BAND, 7)
    await bench.write(CONTROL, MANUAL_ENABLE | RESTART)
    held = await bench.run_until(lambda s: s.vi_hold, 10)
    manual_release = held and await bench.run_until(lambda s: not s.vi_hold, 20)
    await bench.run(2)
    manual_code = bench.sample().cp_trim
    passed = (released and release == SKIPPED_RELEASE and locked and searched_code == 45
              and trim == 45 and difference == 0 and not stepped and manual_release and manual_code == 12)
    record("trim_manual", passed,
           f"skip with code 45: released at cycle {release}, locked {int(bool(locked))}, cp_trim {searched_code}, "
           f"TRIM {trim:#04x}, difference {difference}, leg stepped {int(stepped)}; manual band with code 12: "
           f"released {int(manual_release)}, cp_trim {manual_code}")


@cocotb.test()
async def trim_research(dut):
    bench = Bench(dut, "tt")
    lock_cycles = await bench.start_locked(research=True)
    first_ok, first_detail, first = await check_measurement(bench, bench.trace)

    # A slip drops lock and starts a search on a part whose Kvp has grown by 30%
    bench.oscillator.kvp *= 1.3
    await bench.run(200)
    bench.edit = lambda pulses: pulses[1:]
    slip = bench.cycle
    held = await bench.run_until(lambda s: s.vi_hold, 300)
    cleared = held and await bench.run_until(lambda s: not s.cal_done, 10)
    searched = cleared and await bench.run_until(lambda s: s.cal_done or s.cal_fail, SEQUENCE_LIMIT)
    released = searched and await bench.run_until(lambda s: not s.vi_hold, 10)
    second_ok, second_detail, second = await check_measurement(bench, bench.trace[slip:])
    relocked = released and await bench.run_until(lambda s: s.locked, 4 * LOCK_LIMIT)
    passed = (lock_cycles is not None and first_ok and second_ok and released and relocked and second != first)
    record("trim_research", passed, f"first search: {first_detail}; after the slip with Kvp 1.3 times: "
           f"{second_detail}, locked again {int(bool(relocked))}")


# DUTY-CYCLE MONITOR

OUTPUTS = ("out_i_p", "out_i_n", "out_q_p", "out_q_n")
SLOT_CYCLES = 72            # 8 to settle and 64 decisions
PASS_CYCLES = 8 * SLOT_CYCLES
DUTY_FLAG_LIMIT = 1024
DUTY_ERROR = 0.05

# Comparator samples 8 to 71 cycles after a slot's change are counted, so an error that starts with
# the sample 24 cycles in leaves 47 beyond on that visit, one short of a trip. The next visit flags it.
WORST_ONSET = 24


def duty_slot(output, high):
    """Slot of an output and threshold in the monitor's pass."""
    return 2 * output + (0 if high else 1)


def duty_selection(cycle):
    """duty_sel that the interface sets on a cycle of the pass, the swap bit taken as it reads on a decision."""
    slot, phase = divmod(cycle % PASS_CYCLES, SLOT_CYCLES)
    return (phase & 1) << 3 | (slot & 1) << 2 | slot >> 1


def duty_schedule_errors(trace, lock, start=0):
    """Cycles from lock on whose duty_sel breaks the slot order, or whose swap bit does not toggle while
    decisions are taken, and cycles from start to lock with duty_sel or duty_alarm set."""
    errors = [i for i in range(start, lock) if trace[i].duty_sel or trace[i].duty_alarm]
    for i in range(lock, len(trace)):
        if not trace[i].locked:
            break
        phase = (i - lock) % SLOT_CYCLES
        wanted = duty_selection(i - lock)
        taken = 7 <= phase <= 70
        if (trace[i].duty_sel & 0b111) != (wanted & 0b111):
            errors.append(i)
        elif taken and phase > 7 and (trace[i].duty_sel ^ trace[i - 1].duty_sel) & 0b1000 == 0:
            errors.append(i)
    return errors


# Phases of a slot whose selection the counted decisions were made with
COUNTED_PHASES = range(7, 71)


def slot_balance(comparator, slot, phases=COUNTED_PHASES):
    """Plain less swapped decisions beyond that the comparator gives on the given phases of a slot."""
    if not 0 <= slot < 8:
        raise ValueError(f"no slot {slot} in a pass")
    if not set(phases) <= set(COUNTED_PHASES):
        raise ValueError("a phase outside the counted decisions")
    balance = 0
    for phase in phases:
        selection = duty_selection(slot * SLOT_CYCLES + phase)
        beyond = comparator.decide(selection) ^ (selection >> 3 & 1) ^ (selection >> 2 & 1)
        balance += -beyond if selection & 0b1000 else beyond
    return balance


def signed_byte(value):
    if not 0 <= value <= 0xFF:
        raise ValueError(f"{value} is not a register byte")
    return value - 0x100 if value & 0x80 else value


def next_pass(lock, cycle):
    """First cycle at or after cycle where a pass starts."""
    return cycle + (lock - cycle) % PASS_CYCLES


def duty_fields(status):
    return {"output": status & 0b11, "high": int(bool(status & DUTY_HIGH)), "alarm": int(bool(status & DUTY_ALARM)),
            "running": int(bool(status & DUTY_RUNNING)), "zero": status & 0x60 == 0,
            "sticky": int(bool(status & DUTY_STICKY))}


async def duty_trip(dut, name, duties, onset_slot, expected, flag_expected, offset):
    """Lock, apply the duties from the worst cycle of onset_slot on, and check the flag, DUTY_STATUS with its
    sticky bit, and the fall of the alarm one whole pass after the duties return to 50%.

    expected is the (output, high) that DUTY_STATUS must report, and flag_expected the cycles from the
    onset to the end of the first slot that trips.
    """
    bench = Bench(dut, "tt")
    bench.comparator.offset = offset
    lock_cycles = await bench.start_locked()
    if lock_cycles is None:
        record(name, False, "no lock", duty_flag_cycles=math.inf)
        return
    lock = bench.cycle
    notes = []

    # ONSET AND FLAG
    await bench.run(onset_slot * SLOT_CYCLES + WORST_ONSET)
    onset = bench.cycle
    bench.comparator.duty = list(duties)
    flagged = await bench.run_until(lambda s: s.duty_alarm, 2 * PASS_CYCLES)
    flag_cycles = bench.cycle - onset if flagged else math.inf
    raised = duty_fields(await bench.read(DUTY_STATUS))

    # A clear while the alarm is high has no effect, on any cycle after it
    await bench.write(DUTY_STATUS, DUTY_STICKY)
    early_reads = []
    for _ in range(3):
        await bench.step()
        early_reads.append(dut.reg_rdata.value.to_unsigned())
    early_clear = duty_fields(min(early_reads, key=lambda status: status & DUTY_STICKY))

    # REMOVAL AT A PASS START
    # The error is held for one more whole pass, and the alarm must fall at the end of the first
    # clean pass after it.
    removal = next_pass(lock, bench.cycle + PASS_CYCLES)
    await bench.run(removal - bench.cycle)
    bench.comparator.duty = [0.5] * 4
    held = all(s.duty_alarm for s in bench.trace[onset + flag_cycles:]) if flagged else False
    fell = await bench.run_until(lambda s: not s.duty_alarm, 2 * PASS_CYCLES)
    fall_cycles = bench.cycle - removal
    after = duty_fields(await bench.read(DUTY_STATUS))
    await bench.write(DUTY_STATUS, DUTY_STICKY)
    cleared = duty_fields(await bench.read(DUTY_STATUS))
    await bench.run(PASS_CYCLES)

    schedule = duty_schedule_errors(bench.trace, lock)
    stayed_locked = all(s.locked for s in bench.trace[lock:])
    output, high = expected
    passed = (flagged and flag_cycles <= DUTY_FLAG_LIMIT and flag_cycles == flag_expected
              and raised["alarm"] and raised["output"] == output and raised["high"] == high
              and raised["running"] and raised["sticky"] and raised["zero"]
              and early_clear["sticky"] and held and fell and fall_cycles == PASS_CYCLES
              and not after["alarm"] and after["sticky"] and after["output"] == output and after["high"] == high
              and not cleared["sticky"] and not any(s.duty_alarm for s in bench.trace[removal + fall_cycles:])
              and not schedule and stayed_locked)
    notes.append(f"flagged {int(flagged)} {flag_cycles} cycles after the onset (slot end at {flag_expected})")
    notes.append(f"DUTY_STATUS output {OUTPUTS[raised['output']]} sign {'high' if raised['high'] else 'low'} "
                 f"alarm {raised['alarm']} running {raised['running']} sticky {raised['sticky']}")
    notes.append(f"sticky after a clear during the alarm {early_clear['sticky']}")
    notes.append(f"alarm held {int(held)}, fell {fall_cycles} cycles after the error ended")
    notes.append(f"sticky after the fall {after['sticky']}, after its clear {cleared['sticky']}")
    notes.append(f"duty_sel schedule errors {len(schedule)}, locked throughout {int(stayed_locked)}")
    record(name, passed, f"duties {', '.join(f'{d:.2f}' for d in duties)}, offset {offset * 1e3:+.0f} mV: "
           + "; ".join(notes), duty_flag_cycles=flag_cycles)


def one_output(output, high):
    duties = [0.5] * 4
    duties[output] += DUTY_ERROR if high else -DUTY_ERROR
    return duties


# The offsets sit within the 54 mV between a 5% error and its threshold, alternating in sign
DUTY_OFFSET = 0.02

# Past the 9 mV between 52.5% or 47.5% and its threshold, so the halves disagree there
CHECK_OFFSET = 0.02

# The worst onset misses its own visit and is flagged at the end of the next one, a pass later
WORST_FLAG = PASS_CYCLES + SLOT_CYCLES - WORST_ONSET


@cocotb.test()
async def duty_i_p_high(dut):
    await duty_trip(dut, "duty_i_p_high", one_output(0, True), duty_slot(0, True), (0, 1), WORST_FLAG, DUTY_OFFSET)


@cocotb.test()
async def duty_i_p_low(dut):
    await duty_trip(dut, "duty_i_p_low", one_output(0, False), duty_slot(0, False), (0, 0), WORST_FLAG, -DUTY_OFFSET)


@cocotb.test()
async def duty_i_n_high(dut):
    await duty_trip(dut, "duty_i_n_high", one_output(1, True), duty_slot(1, True), (1, 1), WORST_FLAG, DUTY_OFFSET)


@cocotb.test()
async def duty_i_n_low(dut):
    await duty_trip(dut, "duty_i_n_low", one_output(1, False), duty_slot(1, False), (1, 0), WORST_FLAG, -DUTY_OFFSET)


@cocotb.test()
async def duty_q_p_high(dut):
    await duty_trip(dut, "duty_q_p_high", one_output(2, True), duty_slot(2, True), (2, 1), WORST_FLAG, DUTY_OFFSET)


@cocotb.test()
async def duty_q_p_low(dut):
    await duty_trip(dut, "duty_q_p_low", one_output(2, False), duty_slot(2, False), (2, 0), WORST_FLAG, -DUTY_OFFSET)


@cocotb.test()
async def duty_q_n_high(dut):
    await duty_trip(dut, "duty_q_n_high", one_output(3, True), duty_slot(3, True), (3, 1), WORST_FLAG, DUTY_OFFSET)


@cocotb.test()
async def duty_q_n_low(dut):
    await duty_trip(dut, "duty_q_n_low", one_output(3, False), duty_slot(3, False), (3, 0), WORST_FLAG, -DUTY_OFFSET)


@cocotb.test()
async def duty_pair_same(dut):
    # Both Q rails at 45% trip slots 5 and 7. Slot 5 misses its first visit, so slot 7 flags the
    # error and out_q_n, the later slot of the pass, is reported.
    await duty_trip(dut, "duty_pair_same", [0.5, 0.5, 0.45, 0.45], duty_slot(2, False), (3, 0),
                    3 * SLOT_CYCLES - WORST_ONSET, DUTY_OFFSET)


@cocotb.test()
async def duty_offset_no_trip(dut):
    # 50 mV of offset exceeds the 36 mV from 50% to either threshold, so only the swap keeps it out
    # of the count
    bench = Bench(dut, "tt")
    bench.comparator.offset = 0.05
    bench.comparator.duty = [0.505, 0.495, 0.51, 0.49]
    lock_cycles = await bench.start_locked()
    if lock_cycles is None:
        record("duty_offset_no_trip", False, "no lock")
        return
    lock = bench.cycle
    await bench.run(3 * PASS_CYCLES)
    status = duty_fields(await bench.read(DUTY_STATUS))
    alarms = sum(s.duty_alarm for s in bench.trace[lock:])

    # Unswapped, out_q_p at the high threshold would say beyond on every decision
    unswapped = bench.comparator.decide(0b0010) == 1
    schedule = duty_schedule_errors(bench.trace, lock)
    passed = (alarms == 0 and not status["alarm"] and not status["sticky"] and status["running"]
              and status["zero"] and unswapped and not schedule)
    detail = (f"duties 0.505, 0.495, 0.51, 0.49 with +50 mV offset for {3 * PASS_CYCLES} cycles: alarm cycles "
              f"{alarms}, DUTY_STATUS alarm {status['alarm']} sticky {status['sticky']} running {status['running']}, "
              f"unswapped decisions beyond {int(unswapped)}, duty_sel schedule errors {len(schedule)}")
    record("duty_offset_no_trip", passed, detail)


@cocotb.test()
async def duty_check_halves(dut):
    # A residual offset of +20 mV against outputs 9 mV past their thresholds: out_i_p at 52.5% counts
    # only its plain half and out_q_n at 47.5% only its swapped half, so neither trips. The error
    # starts 24 cycles into slot 0, which leaves 24 plain decisions on that visit.
    duties = [0.525, 0.5, 0.5, 0.475]
    bench = Bench(dut, "tt")
    bench.comparator.offset = CHECK_OFFSET
    lock_cycles = await bench.start_locked()
    if lock_cycles is None:
        record("duty_check_halves", False, "no lock")
        return
    lock = bench.cycle
    await bench.run(WORST_ONSET)
    bench.comparator.duty = list(duties)

    # Each slot's balance is read in the middle of the slot after it
    before = plant.DutyComparator(CHECK_OFFSET)
    expected = [slot_balance(before, 0, range(7, WORST_ONSET)) + slot_balance(bench.comparator, 0,
                                                                              range(WORST_ONSET, 71))]
    expected += [slot_balance(bench.comparator, slot % 8) for slot in range(1, 9)]
    read = []
    for slot in range(9):
        await bench.run(lock + (slot + 1) * SLOT_CYCLES + SLOT_CYCLES // 2 - bench.cycle)
        read.append(signed_byte(await bench.read(DUTY_CHECK)))

    status = duty_fields(await bench.read(DUTY_STATUS))
    alarms = sum(s.duty_alarm for s in bench.trace[lock:])
    schedule = duty_schedule_errors(bench.trace, lock)
    passed = (read == expected and alarms == 0 and not status["sticky"] and status["running"] and not schedule
              and all(s.locked for s in bench.trace[lock:]))
    record("duty_check_halves", passed,
           f"duties {', '.join(f'{d:.3f}' for d in duties)}, offset {CHECK_OFFSET * 1e3:+.0f} mV from cycle "
           f"{WORST_ONSET} of slot 0: DUTY_CHECK of slots 0 to 7 and 0 again {read}, expected {expected}; "
           f"alarm cycles {alarms}, sticky {status['sticky']}, duty_sel schedule errors {len(schedule)}")


@cocotb.test()
async def duty_lock_loss(dut):
    # out_q_p at 55% from lock on trips slot 4 at the end of the first pass's fifth slot
    bench = Bench(dut, "tt")
    bench.comparator.duty = one_output(2, True)
    lock_cycles = await bench.start_locked()
    if lock_cycles is None:
        record("duty_lock_loss", False, "no lock")
        return
    lock = bench.cycle
    flagged = await bench.run_until(lambda s: s.duty_alarm, 2 * PASS_CYCLES)
    first_flag = bench.cycle - lock

    # A removed feedback edge drops lock, which must take the alarm and the selection with it
    bench.edit = lambda pulses: pulses[1:]
    dropped = await bench.run_until(lambda s: not s.locked, 300)
    drop = bench.cycle
    relocked = dropped and await bench.run_until(lambda s: s.locked, 2 * LOCK_LIMIT)
    relock = bench.cycle
    again = relocked and await bench.run_until(lambda s: s.duty_alarm, 2 * PASS_CYCLES)
    second_flag = bench.cycle - relock
    await bench.run(SLOT_CYCLES)

    unlocked = bench.trace[drop:relock]
    quiet = all(not s.duty_alarm and not s.duty_sel for s in unlocked)
    schedule = duty_schedule_errors(bench.trace, relock, drop)
    passed = (flagged and first_flag == 5 * SLOT_CYCLES and dropped and relocked and quiet and again
              and second_flag == 5 * SLOT_CYCLES and not schedule)
    record("duty_lock_loss", passed,
           f"out_q_p at 55%: flagged {first_flag} cycles after lock; lock dropped {int(dropped)}, alarm and duty_sel "
           f"low while unlocked {int(quiet)}; locked again {int(bool(relocked))} and flagged {second_flag} cycles "
           f"later, duty_sel schedule errors {len(schedule)}")
