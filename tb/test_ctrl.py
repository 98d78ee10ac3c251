"""Self-checking cases of the control logic around the behavioural loop"""

import json
import os
from bisect import bisect_left
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from loop_model import F_REF, T_REF, WINDOW, DriftRing, Loop, RingTable, frequency_excursion

CASES = Path(os.environ["LOGIC_CASES"])
CHECKS = Path(os.environ["LOGIC_CHECKS"])

ADDR_CONTROL = 0
ADDR_CHANNEL = 1
ADDR_TIMER = 2
ADDR_DIRECT = 3
ADDR_OVERRIDE = 4
ADDR_TABLE_SELECT = 5
ADDR_TABLE = 6
ADDR_DRIFT = 7
ADDR_STATUS = 8

POLL = 0.5e-9

STATUS_CAL_FAIL = 1 << 1
STATUS_REFUSED = 1 << 7
STATUS_DRIFT_LIMIT = 1 << 10
STATUS_DRIFT_REFUSED = 1 << 11

SEQ_SEARCH_COUNT, SEQ_ACQUIRE, SEQ_LOCKING = 4, 6, 8

# Reference cycles that each case may simulate, about 1.5 times its clean run, so a case that
# misses its locks ends on a bound rather than on each lock's time-out.
BUDGETS = {"ss_channels": 45000, "ff_events": 50000, "cal_fail": 22000, "direct_start": 1000,
           "drift_hot": 128000, "drift_cold": 128000, "ss_near_tap": 28000, "search_stop": 24000,
           "held_request": 24000, "divider_stop": 26000, "channel_write": 25000, "preset_path": 24000,
           "reference_return": 26000}

# control word of the harness
BIT_LOL, BIT_LOR, BIT_CAL_FAIL, BIT_LOCKED, BIT_GATE = 0, 1, 2, 3, 4
BIT_PFD_EN, BIT_PRESET, BIT_INT_MODE = 5, 6, 8

# preset path word of the harness: tap[12:8], track[7:3], offset_en, div_hold, preset_en
TAP_PRESET = 16


def channel_frequency(channel):
    return (20 + channel) * F_REF / 4


def now():
    return get_sim_time("ps") * 1e-12


def signed(value, bits):
    value = int(value)
    return value - (1 << bits) if value >> (bits - 1) else value


class CaseStop(Exception):
    """Ends a case early, after a lock that later steps need has failed or its cycles are spent"""


class Checks:
    """Named checks of one case, written as they happen, within a budget of reference cycles"""

    def __init__(self, case, budget_cycles):
        self.case = case
        self.misses = []
        self.started = now()
        self.budget_cycles = budget_cycles

    def spent(self):
        return (now() - self.started) / T_REF

    def within_budget(self):
        if self.spent() > self.budget_cycles:
            raise CaseStop(f"ran past its budget of {self.budget_cycles} reference cycles")

    def stopped(self, stop):
        self.check(f"case ended early, {stop}", False, f"after {self.spent():.0f} reference cycles")

    def check(self, name, ok, detail=""):
        with open(CHECKS, "a") as handle:
            handle.write(json.dumps({"case": self.case, "check": name, "ok": bool(ok), "detail": detail}) + "\n")
        print(f"logic: {'pass' if ok else 'MISS'} {self.case}: {name}" + (f" ({detail})" if detail else ""),
              flush=True)
        if not ok:
            self.misses.append(name)
        return ok

    def finish(self):
        print(f"logic: {self.case}: {self.spent():.0f} reference cycles simulated", flush=True)
        assert not self.misses, f"{len(self.misses)} checks missed: {', '.join(self.misses)}"


class Bench:
    """Clocks and loop around the logic, with records of its edges"""

    def __init__(self, dut, ring, checks):
        self.dut = dut
        self.loop = Loop(ring)
        self.checks = checks
        self.word = 0

        # Cases share one simulation, so each starts its loop at the current time.
        self.loop.t = now()

        # reference
        self.ref_level = 0
        self.ref_next = now() + 20e-9
        self.ref_stopping = False
        self.last_ref_fall_ps = None
        self.ref_rises = []
        self.settled_at_ref = 0.0

        # divider
        self.fb_level = 0
        self.cycle_start = 0.0
        self.fb_target = 5.0
        self.fb_next = None
        self.fb_rises = []
        self.fb_acc = []
        self.fb_stopping = False
        self.fb_stopped = False
        self.fb_restart = False

        # records of the logic
        self.switches = []
        self.returns = []
        self.pump_stops = []
        self.band_steps = []
        self.phase_marks = []
        self.trips = []
        self.lor_rises = []
        self.acquisitions = []
        self.searched = []
        self.most_restarts = 0

    # drive
    def read_word(self):
        self.word = int(self.dut.controls.value)
        self.loop.set_controls(self.word, int(self.dut.preset_path.value))

    def bit(self, position):
        return (int(self.dut.controls.value) >> position) & 1

    def predict_fb(self):
        # A restarted divider rises one oscillator cycle after the edge that follows the restart.
        if self.fb_restart:
            self.fb_restart = False
            self.fb_stopped = False
            self.fb_target = self.loop.phase + 1
        self.fb_next = float("inf") if self.fb_stopped else self.loop.time_at_phase(self.fb_target)

    async def drive(self):
        self.dut.clk_ref.value = 0
        self.dut.clk_fb.value = 0
        self.predict_fb()
        while True:
            ref_time = self.ref_next if self.ref_next is not None else float("inf")
            t = min(ref_time, self.fb_next)

            # Wake at least every 0.5 ns while the reference is stopped, to see it restart.
            wake = t if self.ref_next is not None else min(t, now() + POLL)
            step = round(wake * 1e12) - get_sim_time("ps")
            if step > 0:
                await Timer(step, "ps")
            if wake < t:
                continue
            self.loop.advance(t)
            if ref_time <= self.fb_next:
                self.ref_edge(t)
            else:
                self.fb_edge(t)
            self.predict_fb()

    def ref_edge(self, t):
        self.read_word()
        loop = self.loop
        if not self.ref_level:
            self.dut.clk_ref.value = 1
            self.ref_level = 1
            self.ref_rises.append(t)
            self.phase_marks.append((t, loop.phase))
            self.settled_at_ref = loop.settled_vctrl()
            passed, loop.ref_count = loop.divide_by_4(loop.ref_count)
            if passed:
                loop.detector_ref()
        else:
            self.dut.clk_ref.value = 0
            self.ref_level = 0
            self.last_ref_fall_ps = round(t * 1e12)
        self.ref_next = t + T_REF / 2
        if self.ref_stopping and not self.ref_level:
            self.ref_next = None

    def fb_edge(self, t):
        self.read_word()
        loop = self.loop
        loop.phase = self.fb_target
        if not self.fb_level:
            self.dut.clk_fb.value = 1
            self.fb_level = 1
            self.fb_rises.append(t)
            self.cycle_start = self.fb_target
            self.fb_target = self.cycle_start + 2
            passed, loop.fb_count = loop.divide_by_4(loop.fb_count)
            if passed:
                loop.detector_fb()
        else:
            # The divider takes N or N+1 on the third oscillator edge of the cycle.
            self.dut.clk_fb.value = 0
            self.fb_level = 0
            self.fb_acc.append((self.word >> 22) & 3)
            self.fb_target = self.cycle_start + 5 + loop.nsel + loop.mc
            self.fb_stopped = self.fb_stopping

    # records
    async def watch(self):
        ctrl = self.dut.ctrl
        previous = 0
        while True:
            await ctrl.int_mode.value_change
            await ReadOnly()
            if str(ctrl.int_mode.value) not in ("0", "1") or int(ctrl.int_mode.value) == previous:
                continue
            previous = int(ctrl.int_mode.value)
            t_ps = get_sim_time("ps")
            on_fall = t_ps == self.last_ref_fall_ps
            record = dict(time=t_ps * 1e-12, on_fall=on_fall, k=int(ctrl.k_code.value),
                          hybrid=int(ctrl.mode.value) == 0)
            if int(ctrl.int_mode.value):
                self.switches.append(record)
            else:
                loop = self.loop
                record["ref_high"] = bool(loop.start_n) and loop.divider_high(loop.ref_count)
                record["fb_high"] = bool(loop.start_n) and loop.divider_high(loop.fb_count)
                record["pump"] = int(ctrl.pfd_en.value)
                self.returns.append(record)

    async def watch_band(self):
        ctrl = self.dut.ctrl
        previous = None
        while True:
            await ctrl.band.value_change
            await ReadOnly()
            if not ctrl.band.value.is_resolvable:
                continue
            band = int(ctrl.band.value)
            if previous is not None:
                self.band_steps.append(dict(time=now(), step=band - previous, gate=int(ctrl.gate_en.value)))
            previous = band

    async def watch_pump(self):
        ctrl = self.dut.ctrl
        while True:
            await FallingEdge(ctrl.pfd_en)
            t = get_sim_time("ps") * 1e-12
            last_ref = self.ref_rises[-1] if self.ref_rises else 0.0
            edges = len(self.fb_rises) - bisect_left(self.fb_rises, last_ref)
            self.pump_stops.append(dict(time=t, fb_edges=edges, since_ref=t - last_ref,
                                        settled=self.loop.settled_vctrl(), settled_ref=self.settled_at_ref))

    async def watch_sample(self):
        """Window monitor stand-in: the three comparators decide 100 ps after each rising sample edge"""
        dut = self.dut
        while True:
            await RisingEdge(dut.sample)
            high, low = self.loop.compare()
            follow = self.loop.follow()
            await Timer(100, "ps")
            dut.vctrl_high.value = high
            dut.vctrl_low.value = low
            dut.follow.value = follow

    async def watch_acquire(self):
        ctrl = self.dut.ctrl
        while True:
            await RisingEdge(ctrl.seq_start)
            self.acquisitions.append(now())

    async def watch_search(self):
        ctrl = self.dut.ctrl
        while True:
            await ctrl.search_channel.value_change
            await ReadOnly()
            self.searched.append(int(ctrl.search_channel.value))

    async def watch_restarts(self):
        ctrl = self.dut.ctrl
        while True:
            await ctrl.lock_restarts.value_change
            await ReadOnly()
            self.most_restarts = max(self.most_restarts, int(ctrl.lock_restarts.value))

    async def watch_lor(self):
        while True:
            await RisingEdge(self.dut.ctrl.lor)
            self.lor_rises.append(now())

    def check_lor(self, label, expected):
        self.checks.check(f"{label}: lor rises only where the reference stops", len(self.lor_rises) == expected,
                          f"{len(self.lor_rises)} rises, {expected} stops" +
                          "".join(f", {t * 1e6:.2f} us" for t in self.lor_rises[:3]))

    async def watch_drift(self):
        ctrl = self.dut.ctrl
        while True:
            await RisingEdge(ctrl.drift_trip)
            await ReadOnly()
            self.trips.append(dict(time=now(), channel=int(ctrl.channel.value), high=int(ctrl.beyond_high.value),
                                   step=0, agrees=int(ctrl.drift_agrees.value),
                                   estimate=signed(ctrl.drift_estimate.value, 10), band=int(ctrl.band.value)))

    async def watch_drift_step(self):
        # The running channel steps two reference cycles after its trip.
        ctrl = self.dut.ctrl
        while True:
            await RisingEdge(ctrl.step_due)
            await ReadOnly()
            if int(ctrl.drift_step.value) and self.trips:
                self.trips[-1]["step"] = 1

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.chan_req.value = 0
        dut.chan.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.vctrl_high.value = 0
        dut.vctrl_low.value = 0
        dut.follow.value = 0
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch())
        cocotb.start_soon(self.watch_pump())
        cocotb.start_soon(self.watch_band())
        cocotb.start_soon(self.watch_sample())
        cocotb.start_soon(self.watch_drift())
        cocotb.start_soon(self.watch_drift_step())
        cocotb.start_soon(self.watch_lor())
        cocotb.start_soon(self.watch_acquire())
        cocotb.start_soon(self.watch_search())
        cocotb.start_soon(self.watch_restarts())
        await Timer(10, "ns")
        dut.rst_n.value = 1

        # wait for the reset synchronisers
        await self.cycles(8)

    # register access on the reference clock
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await Timer(100, "ps")
        return int(dut.reg_rdata.value)

    async def request(self, channel):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.chan.value = channel
        dut.chan_req.value = 1
        await FallingEdge(dut.clk_ref)
        dut.chan_req.value = 0

    async def cycles(self, count):
        await Timer(round(count * T_REF * 1e12), "ps")
        self.checks.within_budget()

    async def wait_for(self, position, level, limit_cycles):
        """Wait for a control bit, polling every 8 reference cycles; False on time-out"""
        for _ in range(0, limit_cycles, 8):
            if self.bit(position) == level:
                return True
            await self.cycles(8)
        return self.bit(position) == level

    def frequency(self, span):
        """Mean oscillator frequency over the last SPAN reference edges"""
        (t0, p0), (t1, p1) = self.phase_marks[-1 - span], self.phase_marks[-1]
        return (p1 - p0) / (t1 - t0)

    def stop_reference(self):
        self.ref_stopping = True

    def stop_divider(self):
        self.fb_stopping = True

    def restart_divider(self):
        self.fb_stopping = False
        self.fb_restart = self.fb_stopped

    def restart_reference(self, delay):
        if delay <= POLL:
            raise ValueError("a restart must lie beyond the driver's next wake")
        self.ref_stopping = False
        self.ref_next = now() + delay

    def finish(self):
        print(f"logic: {self.checks.case}: at most {self.most_restarts} restarts in one lock detection",
              flush=True)
        self.checks.finish()

    # checks on the recorded edges
    def check_switch_edges(self, label):
        checks = self.checks
        on_fall = [s for s in self.switches if not s["on_fall"]]
        checks.check(f"{label}: int_mode rises only on a falling reference edge", not on_fall and self.switches,
                     f"{len(self.switches)} switches, {len(on_fall)} off the falling edge")
        misses = 0
        hybrid = [s for s in self.switches if s["hybrid"]]
        for s in hybrid:
            edge = s["time"] + T_REF / 2
            index = min(range(max(0, bisect_left(self.fb_rises, edge) - 1),
                              min(len(self.fb_acc), bisect_left(self.fb_rises, edge) + 1)),
                        key=lambda i: abs(self.fb_rises[i] - edge), default=None)
            if index is None or self.fb_acc[index] != 0 or abs(self.fb_rises[index] - edge) > T_REF / 4:
                misses += 1
        checks.check(f"{label}: the next reference edge meets the zero-accumulator divider edge",
                     hybrid and misses == 0, f"{misses} of {len(hybrid)} hybrid switches off it")

        # band steps with the gate open
        open_steps = [b for b in self.band_steps if b["gate"]]
        jumps = [b for b in open_steps if abs(b["step"]) != 1]
        times = [b["time"] for b in open_steps]
        close = sum(1 for a, b in zip(times, times[1:]) if b - a < T_REF * 0.99)
        checks.check(f"{label}: with the gate open the band moves one segment a reference cycle",
                     open_steps and not jumps and not close,
                     f"{len(open_steps)} steps, {len(jumps)} larger than one, {close} closer than a cycle")
        # With the pump off the detector ignores its inputs, and after a slip or a stopped
        # reference the divider's divide-by-4 phase is not known to the logic.
        running = [r for r in self.returns if r["pump"]]
        bad = [r for r in running if not (r["on_fall"] and r["ref_high"] and r["fb_high"])]
        stopped = [r for r in self.returns if not r["pump"]]
        bad_stopped = [r for r in stopped if not (r["on_fall"] and r["ref_high"])]
        if self.returns:
            checks.check(f"{label}: int_mode falls with the pump on only on a falling reference edge with "
                         "both divide-by-4 outputs high", not bad,
                         f"{len(running)} returns, {len(bad)} outside" +
                         "".join(f", {r['time'] * 1e9:.1f} ns" for r in bad[:3]))
        if stopped:
            checks.check(f"{label}: int_mode falls with the pump off only on a falling reference edge with "
                         "the reference divide-by-4 output high", not bad_stopped,
                         f"{len(stopped)} returns, {len(bad_stopped)} outside")


def ring(name):
    return RingTable.load(CASES / f"ring_{name}.txt")


async def lock_channel(bench, channel, label, timeout_cycles=3000, settle_cycles=256):
    """Request CHANNEL, wait for lock, and check frequency, gate and lock point"""
    checks = bench.checks
    if channel is not None:
        bench.channel = channel
        await bench.request(channel)
        await bench.cycles(4)
    ok = await bench.wait_for(BIT_LOCKED, 1, timeout_cycles)
    if not checks.check(f"{label}: locked", ok, f"within {timeout_cycles} reference cycles"):
        raise CaseStop(f"{label} did not lock")
    await bench.cycles(settle_cycles)
    target = channel_frequency(bench.channel)
    error_ppm = (bench.frequency(128) / target - 1) * 1e6
    vctrl = bench.loop.v1
    checks.check(f"{label}: frequency within 100 ppm", abs(error_ppm) <= 100, f"{error_ppm:+.1f} ppm")
    checks.check(f"{label}: lock point inside the window", WINDOW[0] <= vctrl <= WINDOW[1],
                 f"vctrl {vctrl:.3f} V")
    checks.check(f"{label}: gate open", bench.bit(BIT_GATE) == 1)
    return True


async def cold_start(bench, label, channel=0):
    bench.channel = channel
    await bench.start()
    print(f"logic: {label}: cold start, searching the bands of 13 channels", flush=True)
    start = now()
    ok = await bench.wait_for(BIT_LOCKED, 1, 25000)
    print(f"logic: {label}: first lock {(now() - start) * 1e6:.1f} us after reset", flush=True)
    if not bench.checks.check(f"{label}: first lock after the band search", ok, "within 25000 reference cycles"):
        raise CaseStop(f"{label} found no first lock")
    return await lock_channel(bench, None, f"{label} cold start on channel {channel}")


async def check_table(bench, label):
    """Band table against the nearest band of the ring at vpreset"""
    table = bench.loop.ring
    misses = []
    entries = []
    for channel in range(13):
        await bench.write(ADDR_TABLE_SELECT, channel)
        word = await bench.read(ADDR_TABLE)
        band, fail = word & 0xf, (word >> 4) & 1
        residue = ((word >> 8) ^ 0x80) - 0x80
        entries.append(f"{channel}:{band}/{residue:+d}")
        target = channel_frequency(channel)
        expected = table.nearest_band(target)
        count = 256 * table.frequency(band, table.vpreset) / target - 256
        best = 256 * table.frequency(expected, table.vpreset) / target - 256
        # Each count is an edge count and can read one high or low, so a band whose error is
        # within two counts of the nearest one is an equal choice.
        if fail or (band != expected and abs(count) > abs(best) + 2) or abs(residue - count) > 1.5:
            misses.append(f"channel {channel} band {band} residue {residue} (nearest {expected}, "
                          f"{count:+.1f} counts)")
    print(f"logic: {label} band table, channel:band/residue: {' '.join(entries)}", flush=True)
    bench.checks.check(f"{label}: band table holds the nearest band and its residue for every channel",
                       not misses, "; ".join(misses))


async def sweep(bench, label):
    """One-channel steps up from 0 to 12 and down again, each locked with the gate open"""
    gate_closed = 0
    crossings = []
    channels = list(range(1, 13)) + list(range(11, -1, -1))
    for channel in channels:
        before = bench.bit(BIT_GATE)
        previous = bench.channel
        bench.channel = channel
        print(f"logic: {label}: step to channel {channel}", flush=True)
        band_before = (bench.word >> 18) & 0xf
        await bench.request(channel)
        closed = False
        for _ in range(40):
            await bench.cycles(8)
            closed |= bench.bit(BIT_GATE) == 0
            if bench.bit(BIT_LOCKED):
                break
        await lock_channel(bench, None, f"{label} step {previous} to {channel}")
        if before and closed:
            gate_closed += 1
        band_after = (bench.word >> 18) & 0xf
        if band_after != band_before:
            crossings.append(f"{previous} to {channel} (band {band_before} to {band_after})")
    bench.checks.check(f"{label}: gate stays open through every step", gate_closed == 0,
                       f"closed in {gate_closed} steps")
    bench.checks.check(f"{label}: steps across a band boundary lock", bool(crossings),
                       f"{len(crossings)} crossings, first {crossings[0] if crossings else 'none'}")
    bench.checks.check(f"{label}: no loss of lock in the steps", bench.bit(BIT_LOL) == 0)


async def read_table(bench):
    """Band and residue of every table entry"""
    entries = []
    for channel in range(13):
        await bench.write(ADDR_TABLE_SELECT, channel)
        word = await bench.read(ADDR_TABLE)
        entries.append((word & 0xf, ((word >> 8) ^ 0x80) - 0x80))
    return entries


def entries_outside(ring, entries):
    """Entries whose band locks its channel outside the taps of RING"""
    low, high = ring.taps
    outside = []
    for channel, (band, _) in enumerate(entries):
        point = ring.lock_point(band, channel_frequency(channel))
        if point is None or not low <= point <= high:
            outside.append(f"{channel}:{band} at " + ("no lock point" if point is None else f"{point:.3f} V"))
    return outside


def table_text(ring, entries):
    return " ".join(f"{c}:{b}/{r:+d}/{ring.lock_point(b, channel_frequency(c)) or 0:.3f}"
                    for c, (b, r) in enumerate(entries))


async def drift_to(bench, fraction, label, ramp_cycles=800, hold_cycles=800):
    """Move the ring to FRACTION of its drift in a slow ramp, with the running channel locked"""
    ring = bench.loop.ring
    start, steps = ring.fraction, 16
    trips = len(bench.trips)
    for step in range(1, steps + 1):
        ring.fraction = start + (fraction - start) * step / steps
        await bench.cycles(ramp_cycles // steps)
    await bench.cycles(hold_cycles)
    for trip in bench.trips[trips:]:
        print(f"logic: {label}: trip on channel {trip['channel']} {'above' if trip['high'] else 'below'} the "
              f"window, estimate {trip['estimate']:+d} counts, " + ("band stepped" if trip["step"] else
              "table moved" if trip["agrees"] else "refused"), flush=True)
        if trip["step"]:
            worst = frequency_excursion(bench.phase_marks, trip["time"], channel_frequency(trip["channel"]))
            print(f"logic: {label}: output frequency within {worst:.2f} % of the channel for 1 us from the "
                  "trip, in 8 ns averages", flush=True)
    if not bench.bit(BIT_LOCKED):
        await bench.wait_for(BIT_LOCKED, 1, 3000)
    await bench.cycles(256)


async def drift_sweep(bench, label):
    """All 24 one-channel steps on the drifted ring, checked together"""
    checks = bench.checks
    ring = bench.loop.ring
    unlocked, off, stepped, closed, lost, points = [], [], [], [], [], []
    channels = list(range(1, 13)) + list(range(11, -1, -1))
    for channel in channels:
        previous = bench.channel
        bench.channel = channel
        trips = len(bench.trips)
        await bench.request(channel)
        await bench.cycles(4)
        if not await bench.wait_for(BIT_LOCKED, 1, 3000):
            unlocked.append(f"{previous} to {channel}")
            checks.check(f"{label}: all 24 steps lock within 100 ppm", False, "; ".join(unlocked + off))
            raise CaseStop(f"{label}, step {previous} to {channel} did not lock")
        await bench.cycles(256)
        error_ppm = (bench.frequency(128) / channel_frequency(channel) - 1) * 1e6
        if abs(error_ppm) > 100:
            off.append(f"{previous} to {channel} {error_ppm:+.0f} ppm")
        points.append(bench.loop.settled_vctrl())
        low, high = ring.taps
        if bench.bit(BIT_GATE) == 0:
            closed.append(f"{previous} to {channel}")
        if bench.bit(BIT_LOL):
            lost.append(f"{previous} to {channel}")
        for trip in bench.trips[trips:]:
            if trip["step"]:
                stepped.append(f"{previous} to {channel} (from band {trip['band']}, estimate {trip['estimate']:+d}, "
                               f"relocked at {bench.loop.v1:.3f} V, taps {low:.3f} and {high:.3f} V)")
    low, high = ring.taps
    checks.check(f"{label}: all 24 steps lock within 100 ppm", not unlocked and not off,
                 "; ".join(unlocked + off + [f"lock points {min(points):.3f} to {max(points):.3f} V, taps "
                                             f"{low:.3f} and {high:.3f} V" if points else "no lock point"]))
    checks.check(f"{label}: gate open after every step", not closed, "; ".join(closed))
    checks.check(f"{label}: no loss of lock in the steps", not lost, "; ".join(lost))
    checks.check(f"{label}: no drift step right after a request", not stepped, "; ".join(stepped))


async def drift_case(dut, name, end):
    """Calibrate at 0.70 V and 25 C, then drift in five points to END, running all steps at each"""
    checks = Checks(name, BUDGETS[name])
    ring_drift = DriftRing(ring("tt_0v700_25c"), ring(end))
    bench = Bench(dut, ring_drift, checks)
    try:
        if await cold_start(bench, name):
            await check_table(bench, name)
            for point in range(1, 6):
                fraction = point / 5
                label = f"{name} point {point} of 5 ({ring_drift.vdd:.3f} V)"
                print(f"logic: {name}: drift to point {point} of 5", flush=True)
                await drift_to(bench, fraction, label)
                label = f"{name} point {point} of 5 ({ring_drift.vdd:.3f} V)"
                entries = await read_table(bench)
                print(f"logic: {label} table, channel:band/residue/lock point: {table_text(ring_drift, entries)}",
                      flush=True)
                outside = entries_outside(ring_drift, entries)
                checks.check(f"{label}: every table entry locks between the taps", not outside, "; ".join(outside))
                await drift_sweep(bench, label)
            drift = await bench.read(ADDR_DRIFT)
            print(f"logic: {name}: DRIFT reads {drift:#06x}, {(drift >> 8) & 0xf} band steps", flush=True)
        bench.check_switch_edges(name)
        bench.check_lor(name, 0)
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def ss_channels(dut):
    """Cold start at ss, both end channels, every one-channel step, and requests"""
    checks = Checks("ss_channels", BUDGETS["ss_channels"])
    bench = Bench(dut, ring("ss"), checks)
    try:
        if await cold_start(bench, "ss"):
            await check_table(bench, "ss")
            await sweep(bench, "ss")
            await lock_channel(bench, 12, "ss channel 12 (DR5)")
            await lock_channel(bench, 0, "ss channel 0 (DR5)", timeout_cycles=6000)

            # three bands in one request
            print("logic: ss: a request three bands away", flush=True)
            first = len(bench.band_steps)
            await lock_channel(bench, 8, "ss request from channel 0 to 8")
            moves = [b["step"] for b in bench.band_steps[first:]]
            checks.check("ss request from channel 0 to 8: band stepped one segment at a time",
                         moves and all(m == 1 for m in moves) and len(moves) >= 2, f"steps {moves}")

            # band override
            print("logic: ss: band override", flush=True)
            # The search puts channel 10 in band 13, and band 14 also reaches it inside the window.
            await bench.write(ADDR_OVERRIDE, 14 | 1 << 4)
            override = await bench.read(ADDR_OVERRIDE)
            await lock_channel(bench, 10, "ss channel 10 on the override band 14")
            checks.check("ss override: band 14 used for channel 10",
                         override == 0x1e and (bench.word >> 18) & 0xf == 14, f"OVERRIDE reads {override:#x}")
            await bench.write(ADDR_OVERRIDE, 0)
            await lock_channel(bench, 8, "ss channel 8 with the override cleared")

            # request during acquisition
            print("logic: ss: a request during acquisition", flush=True)
            await bench.request(5)
            await bench.cycles(40)
            checks.check("ss request during acquisition: still in fractional mode", bench.bit(BIT_INT_MODE) == 0)
            bench.channel = 6
            await lock_channel(bench, 6, "ss request during acquisition, 5 then 6")

            # refused channel
            print("logic: ss: a request for channel 13", flush=True)
            band_before = (bench.word >> 16) & 0x3f
            await bench.request(13)
            lost = 0
            for _ in range(32):
                await bench.cycles(4)
                lost += bench.bit(BIT_LOCKED) == 0 or bench.bit(BIT_GATE) == 0
            status = await bench.read(ADDR_STATUS)
            channel_word = await bench.read(ADDR_CHANNEL)
            checks.check("ss channel 13: refused and flagged", status & STATUS_REFUSED, f"status {status:#06x}")
            checks.check("ss channel 13: lock, gate and channel kept",
                         lost == 0 and channel_word == 6 and (bench.word >> 16) & 0x3f == band_before,
                         f"{lost} samples without lock or gate, channel {channel_word}")
            error_ppm = (bench.frequency(128) / channel_frequency(6) - 1) * 1e6
            checks.check("ss channel 13: frequency kept within 100 ppm", abs(error_ppm) <= 100, f"{error_ppm:+.1f} ppm")

            # request through the CHANNEL register
            print("logic: ss: a request through the CHANNEL register", flush=True)
            bench.channel = 7
            await bench.write(ADDR_CHANNEL, 7)
            await bench.cycles(4)
            await lock_channel(bench, None, "ss CHANNEL register write, channel 7")
            status = await bench.read(ADDR_STATUS)
            checks.check("ss CHANNEL register write: refused flag cleared", not status & STATUS_REFUSED,
                         f"status {status:#06x}")
        bench.check_switch_edges("ss")
        bench.check_lor("ss", 0)
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


async def stop_and_restore(bench, label):
    checks = bench.checks
    dut = bench.dut
    int_mode = bench.bit(BIT_INT_MODE)
    codes_before = int(dut.controls.value) & 0x3f0000
    stops_before = len(bench.pump_stops)
    bench.stop_reference()
    await Timer(40, "ns")
    stop = bench.pump_stops[stops_before] if len(bench.pump_stops) > stops_before else None
    codes_stopped = int(dut.controls.value) & 0x3f8000
    checks.check(f"{label}: lor set", bench.bit(BIT_LOR) == 1)
    # The reference count is taken on both divider edges, and four equal samples drop pfd_en on a
    # falling edge, two or three rising edges after the last reference edge.
    checks.check(f"{label}: pfd_en dropped on the fourth equal sample of the reference count",
                 stop is not None and 2 <= stop["fb_edges"] <= 3,
                 f"{stop['fb_edges']} divider edges, {stop['since_ref'] * 1e9:.1f} ns, settled vctrl moved "
                 f"{(stop['settled'] - stop['settled_ref']) * 1e3:+.1f} mV" if stop else "never")
    checks.check(f"{label}: gate closed", bench.bit(BIT_GATE) == 0)
    charge = bench.loop.settled_vctrl()
    await Timer(200, "ns")
    codes_after = int(dut.controls.value) & 0x3f8000
    frozen = codes_after == codes_stopped and codes_stopped & 0x3f0000 == codes_before
    checks.check(f"{label}: band, divider setting and mc frozen", frozen,
                 f"{codes_before:#08x} before, {codes_stopped:#08x} and {codes_after:#08x} while stopped")
    checks.check(f"{label}: filter charge held with the pump off", abs(bench.loop.settled_vctrl() - charge) < 1e-6,
                 f"{(bench.loop.settled_vctrl() - charge) * 1e3:+.3f} mV over 200 ns")
    print(f"logic: {label}: reference restored", flush=True)
    bench.restart_reference(0.77e-9)
    preset = await bench.wait_for(BIT_PRESET, 1, 64)
    checks.check(f"{label}: preset on the returning reference", preset)
    await lock_channel(bench, None, f"{label} reacquired", timeout_cycles=4000)
    checks.check(f"{label}: lor cleared", bench.bit(BIT_LOR) == 0)
    return int_mode


async def divider_edges_to_fall(bench, signal):
    """Rising divider edges from the last rising reference edge to the next fall of SIGNAL"""
    await FallingEdge(signal)
    last_ref = bench.ref_rises[-1] if bench.ref_rises else 0.0
    return len(bench.fb_rises) - bisect_left(bench.fb_rises, last_ref)


async def stop_on_phase(bench, phase, label, stop=20e-9, relock_cycles=10000):
    """Stop the reference for STOP after the divider edge that leaves the accumulator at PHASE

    Returns the accumulator value that the stop held. lor must clear, the gate open and the loop lock
    within RELOCK_CYCLES reference cycles of the return.
    """
    checks = bench.checks
    dut = bench.dut
    ctrl = dut.ctrl
    stops_before = len(bench.pump_stops)

    # stop after the chosen divider edge, which a channel's k reaches within four edges
    for _ in range(16):
        await RisingEdge(dut.clk_fb)
        await ReadOnly()
        if int(ctrl.accumulator.value) == phase:
            break
    else:
        checks.check(f"{label}: accumulator reached", False, "not within 16 divider edges")
        raise CaseStop(f"{label}: the accumulator never held {phase}")
    bench.stop_reference()
    gate_fall = cocotb.start_soon(divider_edges_to_fall(bench, ctrl.gate_en))
    await FallingEdge(dut.clk_ref)
    await Timer(round((stop - T_REF / 2) * 1e12), "ps")
    held = (int(ctrl.accumulator.value), int(ctrl.mc.value))
    stop_record = bench.pump_stops[stops_before] if len(bench.pump_stops) > stops_before else None
    gate_edges = gate_fall.result() if gate_fall.done() else None
    gate_fall.cancel()
    checks.check(f"{label}: lor set", bench.bit(BIT_LOR) == 1, f"accumulator {held[0]} and mc {held[1]} held")
    checks.check(f"{label}: pfd_en and the gate dropped within three divider edges of the last reference edge",
                 stop_record is not None and stop_record["fb_edges"] <= 3 and gate_edges is not None
                 and gate_edges <= 3,
                 f"pfd_en after {stop_record['fb_edges'] if stop_record else 'no'} divider edges, gate_en after "
                 f"{'no' if gate_edges is None else gate_edges}")

    # return, then wait for lock with lor cleared and the gate open
    bench.restart_reference(T_REF / 2)
    returned = now()
    preset = await bench.wait_for(BIT_PRESET, 1, 64)
    checks.check(f"{label}: preset on the returning reference", preset)
    # The sequencer locks only with the pump running, so lor has cleared by then.
    locked = await bench.wait_for(BIT_LOCKED, 1, relock_cycles - round((now() - returned) / T_REF))
    back = locked and bench.bit(BIT_GATE) == 1 and bench.bit(BIT_LOR) == 0
    status = await bench.read(ADDR_STATUS)
    if not checks.check(f"{label}: lor cleared, gate open and locked within {relock_cycles * T_REF * 1e6:.0f} us "
                        "of the return", back,
                        f"after {(now() - returned) * 1e6:.2f} us, status {status:#06x}"):
        raise CaseStop(f"{label}: no relock")
    await lock_channel(bench, None, f"{label}, relocked")
    return held[0]


@cocotb.test()
async def ff_events(dut):
    """Cold start at ff, every step, a stopped reference in both modes and a steady 1 % error"""
    checks = Checks("ff_events", BUDGETS["ff_events"])
    bench = Bench(dut, ring("ff"), checks)
    try:
        if await cold_start(bench, "ff"):
            await check_table(bench, "ff")
            await sweep(bench, "ff")
            await lock_channel(bench, 12, "ff channel 12 (DR5)")
            await lock_channel(bench, 0, "ff channel 0 (DR5)", timeout_cycles=6000)

            # reference stopped in integer mode
            print("logic: ff: reference stopped in integer mode", flush=True)
            bench.channel = 5
            await lock_channel(bench, 5, "ff channel 5")
            mode = await stop_and_restore(bench, "ff reference stopped in integer mode")
            checks.check("ff reference stopped in integer mode: stopped in integer mode", mode == 1)

            # reference stopped in fractional mode
            print("logic: ff: reference stopped in fractional mode", flush=True)
            bench.channel = 6
            await bench.request(6)
            await bench.cycles(40)
            mode = await stop_and_restore(bench, "ff reference stopped in fractional mode")
            checks.check("ff reference stopped in fractional mode: stopped in fractional mode", mode == 0)

            # steady 1 % error
            print("logic: ff: a steady 1 % frequency error after lock", flush=True)
            start = now()
            bench.loop.pump_stuck = True
            bench.loop.frequency_scale = 1.01
            seen = await bench.wait_for(BIT_LOL, 1, 800)
            cycles = (now() - start) / T_REF
            checks.check("ff 1 % error: lol within 100 integer cycles", seen and cycles <= 400,
                         f"after {cycles:.0f} reference cycles")
            await bench.cycles(4)
            checks.check("ff 1 % error: gate closed", bench.bit(BIT_GATE) == 0)
            bench.loop.pump_stuck = False
            preset = await bench.wait_for(BIT_PRESET, 1, 64)
            checks.check("ff 1 % error: band searched again with the filter preset", preset)
            await lock_channel(bench, None, "ff 1 % error: relocked", timeout_cycles=4000)
            checks.check("ff 1 % error: lol cleared after relock", bench.bit(BIT_LOL) == 0)

            # fractional only and integer only
            print("logic: ff: fractional-only and integer-only modes", flush=True)
            await bench.write(ADDR_CONTROL, 2)
            switches = len(bench.switches)
            await lock_channel(bench, 7, "ff fractional only, channel 7")
            checks.check("ff fractional only: no switch to integer mode",
                         len(bench.switches) == switches and bench.bit(BIT_INT_MODE) == 0)
            await bench.write(ADDR_CONTROL, 1)
            await bench.request(8)
            await bench.cycles(24)
            checks.check("ff integer only: integer mode within 24 cycles of the request", bench.bit(BIT_INT_MODE) == 1)
            bench.channel = 8
            await lock_channel(bench, None, "ff integer only, channel 8", timeout_cycles=6000)
            await bench.write(ADDR_CONTROL, 0)
            await lock_channel(bench, 9, "ff hybrid again, channel 9")
        bench.check_switch_edges("ff")
        bench.check_lor("ff", 2)
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def cal_fail(dut):
    """A ring that tops out at 3.95 GHz cannot reach channel 12"""
    checks = Checks("cal_fail", BUDGETS["cal_fail"])
    slow = ring("ss")
    slow = slow.scaled(3.95e9 / slow.frequency(15, WINDOW[1]), "ring_top_3g95")
    bench = Bench(dut, slow, checks)
    try:
        bench.channel = 0
        await bench.start()
        print("logic: cal_fail: cold start on a ring that tops out at 3.95 GHz", flush=True)
        seen = await bench.wait_for(BIT_CAL_FAIL, 1, 25000)
        checks.check("cal_fail set", seen)
        gate_open = 0
        for _ in range(64):
            await bench.cycles(16)
            gate_open += bench.bit(BIT_GATE)
        checks.check("gate stays closed for 1000 cycles", gate_open == 0, f"open in {gate_open} of 64 samples")
        await bench.write(ADDR_TABLE_SELECT, 12)
        word = await bench.read(ADDR_TABLE)
        checks.check("channel 12 marked failed on band 15", (word >> 4) & 1 and word & 0xf == 15, f"table {word:#06x}")
        await bench.write(ADDR_TABLE_SELECT, 0)
        word = await bench.read(ADDR_TABLE)
        checks.check("channel 0 searched and accepted", not (word >> 4) & 1, f"table {word:#06x}")
        timer = await bench.read(ADDR_TIMER)
        await bench.write(ADDR_TIMER, 77)
        written = await bench.read(ADDR_TIMER)
        status = await bench.read(ADDR_STATUS)
        checks.check("registers still answer", timer == 110 and written == 77 and status & STATUS_CAL_FAIL,
                     f"TIMER {timer} then {written}, status {status:#06x}")
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def direct_start(dut):
    """Direct start as the transistor loop run uses it, with the lock timer at 32"""
    checks = Checks("direct_start", BUDGETS["direct_start"])
    table = ring("ss")
    bench = Bench(dut, table, checks)
    try:
        channel = 1
        bench.channel = channel
        band = table.nearest_band(channel_frequency(channel))
        await bench.start()
        await bench.write(ADDR_TIMER, 32)
        await bench.write(ADDR_DIRECT, band | (0 << 4) | (1 << 6))
        await bench.cycles(8)
        await bench.write(ADDR_CONTROL, (1 << 4) | (1 << 6))
        start = now()
        pump = await bench.wait_for(BIT_PFD_EN, 1, 8)
        checks.check("pfd_en rises after the start", pump)
        dut_int = await bench.wait_for(BIT_INT_MODE, 1, 64)
        waited = (bench.switches[0]["time"] - start) / T_REF if bench.switches else 0
        checks.check("int_mode rises after the 32-cycle timer", dut_int and 32 <= waited <= 40,
                     f"{waited:.1f} cycles after the start")
        checks.check("int_mode rises on a falling reference edge", bench.switches and bench.switches[0]["on_fall"])
        await lock_channel(bench, None, "direct start", timeout_cycles=2000)
        segment = int(dut.ctrl.segment.value)
        checks.check("segment lines are the thermometer code of the band",
                     segment == (1 << band) - 1, f"band {band}, segment {segment:#06x}")
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def drift_hot(dut):
    """Drift from 0.70 V and 25 C to 0.665 V and 105 C after calibration"""
    await drift_case(dut, "drift_hot", "tt_0v665_105c")


@cocotb.test()
async def drift_cold(dut):
    """Drift from 0.70 V and 25 C to 0.735 V and 0 C after calibration"""
    await drift_case(dut, "drift_cold", "tt_0v735_0c")


@cocotb.test()
async def ss_near_tap(dut):
    """Channel 12 locks at 0.395 V at ss, inside the upper tap, and holds with no drift"""
    checks = Checks("ss_near_tap", BUDGETS["ss_near_tap"])
    base = ring("ss")
    table = base.scaled(4.0e9 / base.frequency(15, 0.395), "ring_ss_0v395")
    bench = Bench(dut, table, checks)
    try:
        if await cold_start(bench, "ss near tap") and await lock_channel(bench, 12, "ss near tap channel 12"):
            low, high = table.taps
            vctrl = bench.loop.settled_vctrl()
            checks.check("ss near tap: channel 12 locks 0.395 V", abs(vctrl - 0.395) < 0.003,
                         f"{vctrl:.4f} V, upper tap {high:.4f} V")
            for shift, label in ((0.0, "exact taps"), (-0.015, "upper tap 15 mV low")):
                bench.loop.tap_shift = (0.0, shift)
                print(f"logic: ss near tap: hold channel 12 with {label}", flush=True)
                trips, steps, band = len(bench.trips), len(bench.band_steps), (bench.word >> 18) & 0xf
                lost = 0
                for _ in range(64):
                    await bench.cycles(32)
                    lost += bench.bit(BIT_LOCKED) == 0 or bench.bit(BIT_PRESET) == 1
                status = await bench.read(ADDR_STATUS)
                trip_count = len(bench.trips) - trips
                checks.check(f"ss near tap, {label}: no band step, preset or loss of lock in 2048 cycles",
                             len(bench.band_steps) == steps and lost == 0 and (bench.word >> 18) & 0xf == band,
                             f"{len(bench.band_steps) - steps} band steps, {lost} samples unlocked or preset, "
                             f"{trip_count} trips, status {status:#06x}")
                if shift == 0.0:
                    checks.check("ss near tap, exact taps: no trip", trip_count == 0, f"{trip_count} trips")
                else:
                    checks.check("ss near tap, upper tap 15 mV low: the trips are refused by the residue",
                                 trip_count > 0 and all(not t["agrees"] for t in bench.trips[trips:])
                                 and status & STATUS_DRIFT_REFUSED,
                                 f"{trip_count} trips, estimates " +
                                 " ".join(f"{t['estimate']:+d}" for t in bench.trips[trips:][:3]))
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def search_stop(dut):
    """The reference stops for 2 us in the middle of channel 5's band search (DR24)"""
    checks = Checks("search_stop", BUDGETS["search_stop"])
    bench = Bench(dut, ring("ss"), checks)
    ctrl = dut.ctrl
    try:
        bench.channel = 0
        await bench.start()
        print("logic: search_stop: cold start, stopping the reference in channel 5's count", flush=True)
        for _ in range(2500):
            if (int(ctrl.search_channel.value) == 5 and int(ctrl.state.value) == SEQ_SEARCH_COUNT
                    and int(ctrl.wait_count.value) >= 100):
                break
            await bench.cycles(8)
        checks.check("reached the middle of channel 5's count", int(ctrl.search_channel.value) == 5,
                     f"search at channel {int(ctrl.search_channel.value)}")
        bench.stop_reference()
        await Timer(2, "us")
        checks.check("lor set while the reference is stopped", bench.bit(BIT_LOR) == 1)
        checks.check("gate closed while the reference is stopped", bench.bit(BIT_GATE) == 0)
        print("logic: search_stop: reference restored", flush=True)
        searched = len(bench.searched)
        bench.restart_reference(0.77e-9)
        cleared = await bench.wait_for(BIT_LOR, 0, 64)
        checks.check("lor cleared within 64 cycles of the returning reference", cleared)
        await bench.cycles(16)
        state, channel = int(ctrl.state.value), int(ctrl.search_channel.value)
        checks.check("the search counts channel 5 again",
                     channel == 5 and len(bench.searched) == searched and state in range(2, 6),
                     f"state {state}, channel {channel}")
        ok = await bench.wait_for(BIT_LOCKED, 1, 25000)
        # The first value is the one that reset left.
        order = bench.searched[1:]
        checks.check("finished entries kept, no channel searched again after channel 5",
                     order == list(range(1, 13)), f"search channels in turn {order}")
        checks.check("first lock after the search", ok and bench.bit(BIT_CAL_FAIL) == 0)
        await check_table(bench, "after the stop")
        await lock_channel(bench, None, "channel 0 after the stop")
        await lock_channel(bench, 5, "channel 5 after the stop")
        bench.check_lor("after the stop", 1)
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


async def hold_request(bench, channel, cycles):
    dut = bench.dut
    await FallingEdge(dut.clk_ref)
    dut.chan.value = channel
    dut.chan_req.value = 1
    await bench.cycles(cycles)
    await FallingEdge(dut.clk_ref)
    dut.chan_req.value = 0


@cocotb.test()
async def held_request(dut):
    """chan_req held high for 200 ns makes one request (DR25)"""
    checks = Checks("held_request", BUDGETS["held_request"])
    bench = Bench(dut, ring("ff"), checks)
    try:
        await cold_start(bench, "held_request")
        for channel in (3, 4):
            label = f"line held 100 cycles for channel {channel}"
            print(f"logic: held_request: {label}", flush=True)
            before = len(bench.acquisitions)
            bench.channel = channel
            await hold_request(bench, channel, 100)
            await lock_channel(bench, None, label)
            count = len(bench.acquisitions) - before
            checks.check(f"{label}: one acquisition", count == 1, f"{count} acquisitions")
        bench.check_switch_edges("held lines")
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def divider_stop(dut):
    """The divider stops in lock detection just after a request (DR26)"""
    checks = Checks("divider_stop", BUDGETS["divider_stop"])
    bench = Bench(dut, ring("ff"), checks)
    ctrl = dut.ctrl
    try:
        await cold_start(bench, "divider_stop")
        bench.channel = 2
        await bench.request(2)
        for _ in range(200):
            if int(ctrl.state.value) == SEQ_LOCKING:
                break
            await bench.cycles(2)
        checks.check("lock detection reached after the request",
                     int(ctrl.state.value) == SEQ_LOCKING, f"state {int(ctrl.state.value)}")
        print("logic: divider_stop: divider stopped in lock detection", flush=True)
        bench.stop_divider()
        start = now()
        seen = await bench.wait_for(BIT_LOL, 1, 64)
        cycles = (now() - start) / T_REF
        checks.check("lol within 64 cycles of the stop", seen, f"after {cycles:.0f} reference cycles")
        gate = bench.bit(BIT_GATE)
        await bench.cycles(8)
        checks.check("gate closed and lock not declared",
                     gate == 0 and bench.bit(BIT_GATE) == 0 and bench.bit(BIT_LOCKED) == 0)
        print("logic: divider_stop: divider restarted", flush=True)
        bench.restart_divider()
        preset = await bench.wait_for(BIT_PRESET, 1, 64)
        checks.check("filter preset for the band search", preset)
        await lock_channel(bench, None, "relocked on channel 2", timeout_cycles=4000)
        checks.check("lol cleared after relock", bench.bit(BIT_LOL) == 0)
        bench.check_lor("after the stop", 0)
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


@cocotb.test()
async def channel_write(dut):
    """CHANNEL writes above 12 in any bit are refused (DR27)"""
    checks = Checks("channel_write", BUDGETS["channel_write"])
    bench = Bench(dut, ring("ss"), checks)
    try:
        await cold_start(bench, "channel_write")
        await lock_channel(bench, 6, "channel 6")
        for value in (16, 13, 0x106, 0x8000):
            print(f"logic: channel_write: CHANNEL written with {value:#06x}", flush=True)
            await bench.write(ADDR_CHANNEL, 6)
            await lock_channel(bench, None, f"channel 6 again before {value:#06x}")
            before = len(bench.acquisitions)
            await bench.write(ADDR_CHANNEL, value)
            lost = 0
            for _ in range(32):
                await bench.cycles(4)
                lost += bench.bit(BIT_LOCKED) == 0 or bench.bit(BIT_GATE) == 0
            status = await bench.read(ADDR_STATUS)
            channel_word = await bench.read(ADDR_CHANNEL)
            count = len(bench.acquisitions) - before
            checks.check(f"CHANNEL {value:#06x}: refused and flagged", status & STATUS_REFUSED,
                         f"status {status:#06x}")
            checks.check(f"CHANNEL {value:#06x}: lock, gate and channel kept",
                         lost == 0 and channel_word == 6 and count == 0,
                         f"{lost} samples without lock or gate, channel {channel_word}, {count} acquisitions")
        bench.channel = 12
        await bench.write(ADDR_CHANNEL, 12)
        await lock_channel(bench, None, "channel 12 after the refusals")
        status = await bench.read(ADDR_STATUS)
        checks.check("CHANNEL 12: accepted and the refused flag cleared", not status & STATUS_REFUSED,
                     f"status {status:#06x}")
    except CaseStop as stop:
        checks.stopped(stop)
    bench.finish()


class PresetPathWatch:
    """Records of the preset path outputs, taken after every reference edge settles"""

    def __init__(self, dut):
        self.dut = dut
        self.edges = 0
        self.code_misses = []
        self.hold_edges = 0
        self.offset_misses = 0
        self.preset_misses = 0
        self.preset_rises = 0
        self.offset_rises = 0
        self.offset_falls = 0

    async def run(self):
        dut = self.dut
        previous = None
        while True:
            await dut.clk_ref.value_change
            await ReadOnly()
            path = int(dut.preset_path.value)
            word = int(dut.controls.value)
            tap, track = (path >> 8) & 0x1f, (path >> 3) & 0x1f
            offset_en, div_hold, preset_en = (path >> 2) & 1, (path >> 1) & 1, path & 1
            self.edges += 1
            if (tap, track) != (TAP_PRESET, TAP_PRESET) and len(self.code_misses) < 3:
                self.code_misses.append((tap, track))
            self.hold_edges += div_hold
            self.offset_misses += offset_en != 1 - ((word >> BIT_INT_MODE) & 1)

            # preset only moves on rising edges, so a falling edge must find preset_en equal to it
            if not int(dut.clk_ref.value):
                self.preset_misses += preset_en != (word >> BIT_PRESET) & 1
            if previous is not None:
                self.preset_rises += preset_en and not previous[1]
                self.offset_rises += offset_en and not previous[0]
                self.offset_falls += previous[0] and not offset_en
            previous = (offset_en, preset_en)


@cocotb.test()
async def preset_path(dut):
    """Preset tap, tracking tap, divider hold and the two enables through a cold start, a request and its lock"""
    checks = Checks("preset_path", BUDGETS["preset_path"])
    bench = Bench(dut, ring("ss"), checks)
    watch = PresetPathWatch(dut)
    cocotb.start_soon(watch.run())
    try:
        await cold_start(bench, "preset_path")
        print("logic: preset_path: request for channel 5", flush=True)
        await lock_channel(bench, 5, "channel 5")
    except CaseStop as stop:
        checks.stopped(stop)
    checks.check("tap and track held at code 16", watch.edges > 0 and not watch.code_misses,
                 f"{watch.edges} edges, codes {watch.code_misses}")
    checks.check("dividers never held", watch.edges > 0 and watch.hold_edges == 0,
                 f"{watch.hold_edges} edges with div_hold high")
    checks.check("offset_en is the inverse of int_mode after every edge, through two switches and a return",
                 watch.offset_misses == 0 and watch.offset_falls >= 2 and watch.offset_rises >= 1,
                 f"{watch.offset_misses} edges off, {watch.offset_falls} falls, {watch.offset_rises} rises")
    checks.check("preset_en takes preset on every falling edge, through the start-up preset",
                 watch.preset_misses == 0 and watch.preset_rises >= 1,
                 f"{watch.preset_misses} falling edges off, {watch.preset_rises} rises")
    bench.finish()


@cocotb.test()
async def reference_return(dut):
    """Channel 3 at tt, the reference stopped for 20 ns on each of the four accumulator phases"""
    checks = Checks("reference_return", BUDGETS["reference_return"])
    bench = Bench(dut, ring("tt_0v700_25c"), checks)
    held = []
    try:
        if await cold_start(bench, "reference_return"):
            # Ratio 23's band at vpreset runs a divider held at N 1.18 times faster than the reference.
            await lock_channel(bench, 3, "channel 3")
            for phase in range(4):
                print(f"logic: reference_return: stop after the divider edge to accumulator {phase}", flush=True)
                held.append(await stop_on_phase(bench, phase, f"stop at accumulator {phase}"))
        bench.check_lor("reference_return", 4)
        bench.check_switch_edges("reference_return")
    except CaseStop as stop:
        checks.stopped(stop)
    checks.check("the stops held every accumulator phase", sorted(held) == [0, 1, 2, 3], f"held {held}")
    bench.finish()
