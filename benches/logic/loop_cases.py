import json
import math
import os
import random
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

import plant

PERIOD_PS = 10_000
HALF_PS = 5_000

# REGISTERS
CONTROL = 0x0
MANUAL_BAND = 0x1
STATUS = 0x2
MONITOR = 0x4
KEPT_BAND = 0x6
CAL_ERROR = 0x7

RESEARCH_ENABLE = 0x01
MANUAL_ENABLE = 0x02
RESTART = 0x04
STICKY = 0x10

SEQUENCE_LIMIT = 6000      # reset to the end of the band search, cycles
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


def record(name, passed, detail, **figures):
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
    """The logic closed around the loop model, one reference period a step."""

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

    # DUT PINS

    def sample(self):
        d = self.dut
        return Sample(
            locked=int(d.locked.value), cal_done=int(d.cal_done.value), cal_fail=int(d.cal_fail.value),
            freq_alarm=int(d.freq_alarm.value), band=d.band.value.to_unsigned(), vco_en=int(d.vco_en.value),
            vi_hold=int(d.vi_hold.value), cp_en=int(d.cp_en.value),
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
        if reference:
            events += [(start, 1, "ref", 1), (start + HALF_PS, 1, "ref", 0)]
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
        for _ in range(cycles):
            await self.step(reference)

    async def run_until(self, condition, limit):
        """Step until condition(sample) holds at a cycle start; True when it did."""
        for _ in range(limit):
            if condition(self.sample()):
                return True
            await self.step()
        return condition(self.sample())

    # RESET AND REGISTERS

    async def reset(self):
        d = self.dut
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.ref_clk.value = 0
        d.fb_clk.value = 0

        # Outputs are unknown until the reset has acted, so the plant starts a period later
        await Timer(PERIOD_PS, unit="ps")
        self.now = round(get_sim_time(unit="ps"))
        self.loop = plant.loop(self.oscillator, self.now * 1e-12, self.phase)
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
