#!/usr/bin/env python3
"""Spine gate and lost reference with the co-simulated logic"""

import argparse
import copy
import math
import os
import re
import resource
import subprocess
import sys
import time
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402
import pll  # noqa: E402
from ngrun import ROOT, SimError, say  # noqa: E402

BENCH = "gate"
T_REF = pll.T_REF

ADDR_CONTROL = 0
ADDR_CHANNEL = 1
ADDR_OVERRIDE = 4
MODE_HYBRID = 0
MODE_INTEGER = 1
MODE_FRACTIONAL = 2
GATE_BIT = 0x40
OVERRIDE_ENABLE = 0x10

# The reference is placed on the divider's zero-accumulator edge, so each deck starts near lock.
START_ERROR = 0.0

# A deck's end is looked for every LOOK_STEP reference cycles from its LOOK cycle on, and it ends
# FINISH_MARGIN cycles after the last event that its checks read. A band step gets four cycles,
# so that a second step would still be seen.
LOOK_STEP = 2
FINISH_MARGIN = 1.5
STEP_MARGIN = 4

# An excursion that passes a quarter of the supply from a rail but turns back before the middle is
# counted as a pulse of zero width.
RUNT_FRACTION = 0.25

# acquisition from vpreset, the ladder's code 16
PRESET_TOLERANCE = 10e-3
PRESET_CYCLES = 32
PRESET_RATIO = 26 / 56
# The deck's table entry keeps the search's default band step of 17 counts, for which the logic
# steps the band 2 * 17 - 22 cycles into the preset.
DRIFT_BAND_DELAY = 12

# The gate bench's own top around the co-simulation wrapper. Its +preload=N leaves the window
# monitor's filter on reference edge N one sample short of a trip beyond the high tap, as 28
# reference cycles of a held vctrl_high would, so that the drift deck trips on its next sample.
STAND_IN = """// Gate bench top around the loop wrapper

`timescale 1ps / 1ps

module gate_ctrl (
    input  logic [{inputs}:0]  in,
    output logic [{outputs}:0] out,
    output logic [{path}:0] path
);

  loop_ctrl wrapped (.in, .out, .path);

  // preload the window monitor filter
  integer preload_cycle;
  initial if (!$value$plusargs("preload=%d", preload_cycle)) preload_cycle = -1;

  always @(negedge wrapped.clk_ref_pin)
    if (!wrapped.loading && wrapped.ref_cycle == preload_cycle) begin
      force wrapped.ctrl.beyond_high = 1'b1;
      force wrapped.ctrl.beyond_count = wrapped.ctrl.DRIFT_SAMPLES - 4'd1;
      #1;
      release wrapped.ctrl.beyond_high;
      release wrapped.ctrl.beyond_count;
    end

endmodule
"""
# follow and the six inputs of before
LOGIC_INPUTS = 7

SAVES = (["v(pfd_en)", "v(gate_en)", "v(preset)", "v(preset_en)", "v(start_n)", "v(sample)", "v(nsel1)",
          "v(nsel0)", "v(vctrl_high)", "v(vctrl_low)", "v(xcore.vtap)"]
         + [f"v(seg{k})" for k in range(15)])


# spine measurements
def spine_pulses(t, v, vdd, start, stop):
    """Pulses of the spine that lie wholly inside [START, STOP], as (begin, width, high) rows.

    Widths are taken between crossings of the middle of the supply. An excursion that passes
    RUNT_FRACTION of the supply from a rail and returns without reaching the middle is a runt, and
    is given zero width at the middle of the excursion."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    middle = vdd / 2
    up = measure.crossings(t, v, middle, rising=True)
    down = measure.crossings(t, v, middle, rising=False)
    edges = sorted([(x, True) for x in up] + [(x, False) for x in down])
    rows = []
    for (t0, rising0), (t1, rising1) in zip(edges, edges[1:]):
        if t0 >= start and t1 <= stop and rising0 != rising1:
            rows.append((t0, t1 - t0, rising0))

    # runts from either rail
    for high, level in ((True, RUNT_FRACTION * vdd), (False, (1 - RUNT_FRACTION) * vdd)):
        enter = measure.crossings(t, v, level, rising=high)
        leave = measure.crossings(t, v, level, rising=not high)
        for a in enter:
            later = leave[leave > a]
            if later.size == 0:
                continue
            b = later[0]
            if a < start or b > stop:
                continue
            inside = (t >= a) & (t <= b)
            if not np.any(inside):
                continue
            peak = v[inside].max() if high else v[inside].min()
            if (high and peak < middle) or (not high and peak > middle):
                rows.append(((a + b) / 2, 0.0, high))
    rows.sort()
    return np.array(rows, dtype=float).reshape(-1, 3)


def ring_periods(times, ring_edges):
    """Ring period around each of TIMES, from the rising edges on either side of it"""
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.size < 2:
        raise measure.MeasureError("fewer than two ring edges")
    periods = []
    for at in np.atleast_1d(times):
        index = np.searchsorted(ring_edges, at, side="right")
        if index == 0 or index == ring_edges.size:
            raise measure.MeasureError(f"no ring cycle around {at:.4e} s")
        periods.append(ring_edges[index] - ring_edges[index - 1])
    return np.array(periods)


def pulse_shares(t, spine, outp, vdd, start, stop):
    """Each spine pulse inside [START, STOP] as a share of the ring period at its middle, in %"""
    rows = spine_pulses(t, spine, vdd, start, stop)
    if rows.shape[0] == 0:
        raise measure.MeasureError(f"no spine pulse from {start:.4e} to {stop:.4e} s")
    middles = rows[:, 0] + rows[:, 1] / 2
    periods = ring_periods(middles, measure.crossings(t, outp, vdd / 2))
    return rows, 100 * rows[:, 1] / periods


def close_time(t, spine, vdd, last_ref, restore, ring_period):
    """Time from the last reference edge to the spine's last edge before the reference returns.

    The gate counts as closed only if the spine then stays still for four ring periods or more."""
    edges = np.sort(np.concatenate([measure.crossings(t, spine, vdd / 2, rising=True),
                                    measure.crossings(t, spine, vdd / 2, rising=False)]))
    inside = edges[(edges > last_ref) & (edges < restore)]
    if inside.size == 0:
        raise measure.MeasureError("the spine gave no edge after the last reference edge")
    if restore - inside[-1] < 4 * ring_period:
        raise measure.MeasureError("the spine was still running when the reference returned")
    return inside[-1] - last_ref


def largest_move(t, v, start, stop):
    """Largest distance of V from its value at START over [START, STOP], and the value at STOP minus that at START"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError("span outside the waveform")
    origin = float(np.interp(start, t, v))
    inside = (t >= start) & (t <= stop)
    moves = np.concatenate([[0.0], v[inside] - origin, [float(np.interp(stop, t, v)) - origin]])
    return float(np.max(np.abs(moves))), float(np.interp(stop, t, v)) - origin


def logic_edges(t, v, vdd, start=-np.inf, stop=np.inf):
    """Rising and falling edges of a logic line inside [START, STOP]"""
    up = measure.crossings(t, v, vdd / 2, rising=True)
    down = measure.crossings(t, v, vdd / 2, rising=False)
    return up[(up >= start) & (up <= stop)], down[(down >= start) & (down <= stop)]


def enable_follows(t, wave, vdd, start, stop):
    """Whether preset_en makes exactly the edges of preset inside [START, STOP], each 0 to 3/4 of a
    reference cycle later, and preset has at least one edge there"""
    preset = logic_edges(t, wave["v(preset)"], vdd, start, stop)
    enable = logic_edges(t, wave["v(preset_en)"], vdd, start, stop + 0.75 * T_REF)
    for leading, following in zip(preset, enable):
        if leading.size != following.size:
            return False
        lag = following - leading
        if np.any(lag <= 0) or np.any(lag >= 0.75 * T_REF):
            return False
    return preset[0].size + preset[1].size > 0


def band_at(wave, vdd, at):
    """Band that the segment lines give at time AT"""
    t = wave["time"]
    return sum(int(np.interp(at, t, wave[f"v(seg{k})"]) > vdd / 2) for k in range(15))


def level_at(wave, name, vdd, at):
    return float(np.interp(at, wave["time"], wave[name])) > vdd / 2


# decks and cases
@dataclass
class Case:
    name: str
    start: int
    stop: int
    checks: str
    gate: tuple = None


@dataclass
class Deck:
    name: str
    mode: int
    look: int
    end: int
    writes: list = field(default_factory=list)
    gap: tuple = None
    release: int = None
    preload: int = None
    forced_high: bool = False
    table: bool = False
    cases: list = field(default_factory=list)


def decks(band, new_band, new_channel):
    """The runs; reference edges are numbered from the first, 0, and a case whose stop is None
    runs to the deck's last whole cycle"""
    control = lambda mode, gate: mode | (GATE_BIT if gate else 0)  # noqa: E731

    # Each stop leaves out four edges, so the reference is away for 10 ns, enough to time a close up
    # to 8 ns and see the spine still for four ring periods after it. The stops keep the older decks'
    # place in the four-edge pattern (last edge 9 and 8, return on edge 22 and 21).
    integer = Deck("integer", MODE_INTEGER, look=16, end=26, gap=(6, 10),
                   cases=[Case("integer_reference", 0, None, "reference")])
    fractional = Deck("fractional", MODE_FRACTIONAL, look=42, end=54,
                      writes=[(1, ADDR_CONTROL, control(MODE_FRACTIONAL, False)),
                              (3, ADDR_CONTROL, control(MODE_FRACTIONAL, True))],
                      gap=(5, 9),
                      cases=[Case("fractional_gate", 0, 4, "gate", gate=(1, 3)),
                             Case("fractional_reference", 4, None, "reference_preset")])

    # The integer-mode gate case runs ahead of the request, while the override is written.
    band_change = Deck("band", MODE_INTEGER, look=14, end=24,
                       writes=[(2, ADDR_CONTROL, control(MODE_INTEGER, False)),
                               (3, ADDR_OVERRIDE, OVERRIDE_ENABLE | new_band),
                               (4, ADDR_CONTROL, control(MODE_HYBRID, True)),
                               (6, ADDR_CHANNEL, new_channel - 20)],
                       release=5,
                       cases=[Case("integer_gate", 0, 6, "gate", gate=(2, 4)),
                              Case("band_change", 5, None, "band")])

    # The drift deck holds vctrl_high at the logic from the start and preloads the filter on edge
    # 5, so the trip comes within about six cycles. The band steps 12 cycles into the preset.
    drift = Deck("drift", MODE_INTEGER, look=22, end=34, forced_high=True, table=True, release=3,
                 preload=5, writes=[(2, ADDR_CONTROL, control(MODE_HYBRID, True))],
                 cases=[Case("drift_step", 0, None, "drift")])
    return [integer, fractional, band_change, drift]


def reference_schedule(ref_first, deck):
    """Stops of a deck's reference, as (time of the alter, first rising edge after it); the first
    places the reference, and a gap stops it after its last edge and brings it back on the grid"""
    schedule = [(pll.REST_PLACE_STOP, ref_first)]
    if deck.gap:
        stop, restore = deck.gap
        if not 0 < stop < restore <= deck.end:
            raise SimError(f"{deck.name}: reference gap {deck.gap} does not fit a deck of {deck.end} cycles")
        schedule.append((ref_first + (stop - 0.25) * T_REF, ref_first + restore * T_REF))
    return schedule


def plusargs_of(deck, band, acc):
    args = pll.plusargs(band, acc)
    args["mode"] = deck.mode
    for index, (cycle, addr, data) in enumerate(deck.writes):
        if deck.gap and cycle >= deck.gap[0]:
            raise SimError(f"{deck.name}: register write {index} falls after the reference stops")
        args[f"w{index}"] = cycle
        args[f"a{index}"] = addr
        args[f"d{index}"] = data
    if deck.release is not None:
        args["release"] = deck.release
    if deck.preload is not None:
        args["preload"] = deck.preload
    if deck.table:
        args["table"] = 1
        args["channel"] = pll.CHANNEL - 20
    return args


def first_band_step(wave, vdd, after):
    """First edge of any segment line after AFTER, or None"""
    edges = np.concatenate([np.concatenate(logic_edges(wave["time"], wave[f"v(seg{k})"], vdd, after))
                            for k in range(15)])
    return float(edges.min()) if edges.size else None


def last_whole_cycle(end, ref_first):
    """Last reference cycle of a run that ends at END, leaving a quarter cycle of ring edges for the
    pulses at its end"""
    return math.floor((end - ref_first) / T_REF - 0.25)


def deck_finish(wave, vdd, ref_first, deck):
    """Time at which DECK can end, a few cycles after the last event that its checks read, or
    None while one of those events has not come"""
    t = wave["time"]

    def first(name, rising, after):
        if after is None:
            return None
        up, down = logic_edges(t, wave[name], vdd, after)
        edges = up if rising else down
        return float(edges[0]) if edges.size else None

    if deck.gap:
        after = ref_first + (deck.gap[1] - 0.25) * T_REF
        events = [first("v(gate_en)", True, after), first("v(preset)", True, after)]
        if deck.mode == MODE_INTEGER:
            events.append(first("v(int_mode)", False, after))
        else:
            preset_down = first("v(preset)", False, after)
            pfd_after = preset_down - T_REF / 4 if preset_down is not None else None
            events += [preset_down, first("v(pfd_en)", True, pfd_after)]
        margin = FINISH_MARGIN
    else:
        after = ref_first + deck.writes[-1][0] * T_REF
        events = [first("v(int_mode)", False, after), first_band_step(wave, vdd, after)]
        margin = STEP_MARGIN
    if any(event is None for event in events):
        return None
    return max(events) + margin * T_REF


# checks of the logic's events
class Checks:
    def __init__(self, case):
        self.case = case
        self.misses = []
        self.passed = []

    def expect(self, condition, text):
        (self.passed if condition else self.misses).append(text)
        say(BENCH, f"{self.case}: {'ok' if condition else 'MISS'} {text}")


def check_gate(wave, vdd, ref_first, deck, case, tvco):
    t = wave["time"]
    checks = Checks(case.name)
    close_at, open_at = case.gate
    close_edge = ref_first + close_at * T_REF
    open_edge = ref_first + open_at * T_REF
    stop = ref_first + case.stop * T_REF
    gate_up, gate_down = logic_edges(t, wave["v(gate_en)"], vdd, close_edge, stop)
    checks.expect(gate_down.size == 1 and gate_down[0] < close_edge + T_REF,
                  "gate_en falls within a reference cycle of the write that closes the gate")
    checks.expect(gate_up.size == 1 and open_edge <= gate_up[0] < open_edge + T_REF,
                  "gate_en rises within a reference cycle of the write that opens it")
    spine = np.sort(np.concatenate(logic_edges(t, wave["v(spine)"], vdd, close_edge, stop)))
    gaps = np.diff(spine) if spine.size > 1 else np.array([0.0])
    checks.expect(gaps.max() > 4 * tvco, "the spine stops while the gate is closed")
    checks.expect(spine.size > 0 and spine[-1] > open_edge + T_REF / 2, "the spine runs again once it opens")
    wanted = deck.mode == MODE_INTEGER
    int_mode = [level_at(wave, "v(int_mode)", vdd, ref_first + n * T_REF) for n in range(2, case.stop)]
    checks.expect(all(level == wanted for level in int_mode),
                  f"int_mode stays {'high' if wanted else 'low'} through the case")
    return checks


def check_reference(wave, vdd, ref_first, deck, case, tvco, figures):
    t = wave["time"]
    checks = Checks(case.name)
    ref_edges = measure.crossings(t, wave["v(ref)"], vdd / 2)
    planned_last = ref_first + (deck.gap[0] - 1) * T_REF
    planned_restore = ref_first + deck.gap[1] * T_REF
    last_ref = ref_edges[ref_edges < planned_last + T_REF / 2]
    restore = ref_edges[ref_edges > planned_last + T_REF / 2]
    if last_ref.size == 0 or restore.size == 0 or abs(restore[0] - planned_restore) > T_REF / 4:
        raise SimError(f"{case.name}: the reference at the core does not stop and return as planned")
    last_ref, restore = last_ref[-1], restore[0]

    # stop
    _, pfd_down = logic_edges(t, wave["v(pfd_en)"], vdd, last_ref, restore)
    checks.expect(pfd_down.size == 1, "pfd_en falls while the reference is stopped")
    _, gate_down = logic_edges(t, wave["v(gate_en)"], vdd, last_ref, restore)
    checks.expect(gate_down.size == 1, "gate_en falls while the reference is stopped")
    frozen = ["v(int_mode)", "v(nsel1)", "v(nsel0)", "v(start_n)"] + [f"v(seg{k})" for k in range(15)]
    moved = [name for name in frozen
             if sum(edges.size for edges in logic_edges(t, wave[name], vdd, last_ref, restore)) > 0]
    checks.expect(not moved, "the codes hold while the reference is stopped"
                  + (f" (moved: {', '.join(moved)})" if moved else ""))
    if pfd_down.size:
        divider = measure.crossings(t, wave["v(div_out)"], vdd / 2)
        count = np.count_nonzero((divider > last_ref) & (divider < pfd_down[0]))
        say(BENCH, f"{case.name}: pfd_en falls {(pfd_down[0] - last_ref) * 1e9:.2f} ns after the last "
                   f"reference edge, after {count} divider edges")
        figures["pfd_off_edges"] = max(figures.get("pfd_off_edges", 0), count)
    try:
        closed = close_time(t, wave["v(spine)"], vdd, last_ref, restore, tvco)
        figures.setdefault("close_time", []).append(closed)
        ring = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2)
        ring = ring[(ring > last_ref) & (ring < last_ref + closed)]
        slowest = 1 / np.diff(ring).max() if ring.size > 2 else float("nan")
        say(BENCH, f"{case.name}: close_time_ns = {closed * 1e9:.3f}, the spine down to "
                   f"{slowest / 1e9:.3f} GHz before it stops")
    except measure.MeasureError as exc:
        checks.expect(False, f"the gate closes while the reference is stopped ({exc})")
    largest, settled = largest_move(t, wave["v(vctrl)"], last_ref, restore)
    _, nz_settled = largest_move(t, wave["v(xcore.xfilter.nz)"], last_ref, restore)
    figures.setdefault("drift", []).append(largest)
    say(BENCH, f"{case.name}: vctrl_drift_mv = {largest * 1e3:.2f}, vctrl {settled * 1e3:+.2f} mV and "
               f"nz {nz_settled * 1e3:+.2f} mV when the reference returns")

    # return
    end = ref_first + case.stop * T_REF
    gate_up, _ = logic_edges(t, wave["v(gate_en)"], vdd, restore, end)
    checks.expect(gate_up.size == 1, "gate_en rises again after the reference returns")
    preset_up, preset_down = logic_edges(t, wave["v(preset)"], vdd, restore, end)
    checks.expect(preset_up.size == 1, "the filter preset starts after the reference returns")
    if deck.mode == MODE_INTEGER:
        _, int_down = logic_edges(t, wave["v(int_mode)"], vdd, restore, end)
        checks.expect(int_down.size == 1, "int_mode falls after the reference returns")
    if case.checks == "reference_preset":
        # The preset line rises in the return, a cycle or two before the sequencer's count starts.
        held = (preset_down[0] - preset_up[0]) / T_REF if preset_down.size == 1 and preset_up.size == 1 else 0
        say(BENCH, f"{case.name}: the preset is held for {held:.2f} reference cycles")
        checks.expect(PRESET_CYCLES - 0.5 < held < PRESET_CYCLES + 3.5,
                      f"the preset lasts {PRESET_CYCLES} to {PRESET_CYCLES + 3} reference cycles")
        pfd_up, _ = logic_edges(t, wave["v(pfd_en)"], vdd, restore, end)
        checks.expect(pfd_up.size == 1 and preset_down.size == 1 and pfd_up[0] > preset_down[0] - T_REF / 4,
                      "pfd_en rises once the preset ends")
        if preset_down.size == 1:
            at = preset_down[0]
            vctrl = float(np.interp(at, t, wave["v(vctrl)"]))
            error = vctrl - PRESET_RATIO * vdd
            buffer_error = vctrl - float(np.interp(at, t, wave["v(xcore.vtap)"]))
            say(BENCH, f"{case.name}: vctrl is {error * 1e3:+.2f} mV from vpreset and {buffer_error * 1e3:+.2f} mV "
                       f"from the buffer's output when the preset ends")
            checks.expect(abs(error) < PRESET_TOLERANCE,
                          f"acquisition starts within {PRESET_TOLERANCE * 1e3:.0f} mV of vpreset")
        checks.expect(enable_follows(t, wave, vdd, restore, end),
                      "preset_en rises and falls half a reference cycle after preset")
    return checks


def check_band(wave, vdd, ref_first, deck, case, band, new_band):
    t = wave["time"]
    checks = Checks(case.name)
    request = ref_first + deck.writes[-1][0] * T_REF
    end = ref_first + case.stop * T_REF
    _, int_down = logic_edges(t, wave["v(int_mode)"], vdd, request, end)
    checks.expect(int_down.size == 1, "int_mode falls once for the request")
    if int_down.size == 1:
        # The first divider-side edge after the return must have a reference partner.
        ref = measure.crossings(t, wave["v(xcore.pfd_ref)"], vdd / 2)
        fb = measure.crossings(t, wave["v(xcore.pfd_fb)"], vdd / 2)
        first_fb = fb[fb > int_down[0]]
        partner = first_fb.size > 0 and np.min(np.abs(ref - first_fb[0])) < T_REF / 4
        checks.expect(bool(partner), "the first detector edge after the return has a reference partner")
    steps = sorted(np.concatenate([np.concatenate(logic_edges(t, wave[f"v(seg{k})"], vdd, request, end))
                                   for k in range(15)]))
    checks.expect(len(steps) == 1, f"one segment line toggles ({len(steps)} did)")
    checks.expect(band_at(wave, vdd, request) == band and band_at(wave, vdd, end) == new_band,
                  f"the band moves from {band} to {new_band}")
    for name in ("v(gate_en)", "v(pfd_en)"):
        flips = sum(edges.size for edges in logic_edges(t, wave[name], vdd, request, end))
        checks.expect(flips == 0 and level_at(wave, name, vdd, end), f"{name[2:-1]} stays high")
    return checks


def check_drift(wave, vdd, ref_first, deck, case, band):
    t = wave["time"]
    checks = Checks(case.name)
    start = ref_first + 2 * T_REF
    end = ref_first + case.stop * T_REF
    _, int_down = logic_edges(t, wave["v(int_mode)"], vdd, start, end)
    checks.expect(int_down.size == 1, "int_mode falls for the drift step")
    checks.expect(band_at(wave, vdd, end) == band + 1, f"the band steps from {band} to {band + 1}")
    preset_up, _ = logic_edges(t, wave["v(preset)"], vdd, start, end)
    checks.expect(preset_up.size == 1, "the filter preset starts")
    checks.expect(enable_follows(t, wave, vdd, start, end), "preset_en follows preset half a reference cycle later")
    steps = [edges for k in range(15) for edges in logic_edges(t, wave[f"v(seg{k})"], vdd, start, end)
             if edges.size]
    if preset_up.size == 1 and steps:
        first_step = min(edges.min() for edges in steps)
        checks.expect(abs(first_step - preset_up[0] - DRIFT_BAND_DELAY * T_REF) < T_REF,
                      f"the band steps {DRIFT_BAND_DELAY} cycles after the preset starts")
    _, pfd_down = logic_edges(t, wave["v(pfd_en)"], vdd, start, end)
    checks.expect(pfd_down.size == 1, "pfd_en falls for the preset")
    flips = sum(edges.size for edges in logic_edges(t, wave["v(gate_en)"], vdd, ref_first + T_REF, end))
    checks.expect(flips == 0, "gate_en stays high")
    return checks


# runs
class GateLoop(pll.Loop):
    """The loop deck with the gate bench's own top around the co-simulation wrapper"""

    def __init__(self, corner, jobs=1):
        self.jobs = jobs
        super().__init__(corner)

    def _ring_sweep(self, points, **options):
        # split the band sweep in two halves that run side by side
        if self.jobs < 2 or len(points) < 8:
            return super()._ring_sweep(points, **options)
        half = len(points) // 2
        parts = [GateLoop(deck_corner(self.corner, f"sweep{index}", 2)) for index in range(2)]
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(pll.Loop._ring_sweep, part, chunk, **options)
                       for part, chunk in zip(parts, (points[:half], points[half:]))]
            return np.concatenate([future.result() for future in futures])

    def _compile(self):
        top = self.work / "gate_ctrl.sv"
        top.write_text(STAND_IN.format(inputs=LOGIC_INPUTS - 1, outputs=len(pll.CONTROL_BITS),
                                       path=len(pll.PRESET_PATH) - 1))
        sources = [ROOT / "rtl/annex_tile_ctrl.sv", pll.COSIM / "loop_ctrl.sv", top]
        proc = subprocess.run(["iverilog", "-g2012", "-s", "gate_ctrl", "-o", str(self.work / "loop_ctrl.vvp")]
                              + [str(source) for source in sources], capture_output=True, text=True)
        if proc.returncode != 0:
            raise SimError(f"iverilog failed on the logic: {proc.stderr.strip()}")


def deck_corner(corner, name, jobs):
    """The corner, with its own work folder when decks run side by side"""
    if jobs == 1:
        return corner
    own = copy.copy(corner)
    own.workdir = corner.workdir / name
    own.workdir.mkdir(parents=True, exist_ok=True)
    return own


def run_deck(corner, deck, band, vlock, acc, jobs):
    """Waveforms of one deck and its first reference edge"""
    loop = GateLoop(deck_corner(corner, deck.name, jobs))
    say(BENCH, f"{deck.name}: from the direct start, {corner.name}")
    wave, ref_first, cpu = loop.with_finer_step(deck.name,
                                                lambda: deck_session(loop, deck, band, vlock, acc))
    say(BENCH, f"{deck.name}: {(wave['time'][-1] - ref_first) * 1e9:.0f} ns from the first reference edge, "
               f"{cpu:.0f} CPU seconds")
    return wave, ref_first


def deck_session(loop, deck, band, vlock, acc):
    vdd = loop.corner.vdd
    name = f"gate_{deck.name}"
    wave_name = f"{name}.txt"

    # The reference starts once its place is known, so the deck is run in one session that stops
    # to alter it. The transient's own end lies past any first edge, also one that the first stop
    # moved by its eight extra periods at most.
    bound = loop.settle + (deck.end + 3 + 8) * T_REF
    forced = "pwl(0 {vdd} 1 {vdd})" if deck.forced_high else None
    args = plusargs_of(deck, band, acc)
    text = loop.deck(band, vlock, None, bound, args, forced_high=forced, extra_saves=SAVES)
    text, count = re.subn(r"^Vrefsrc refsrc 0 0$", f"Vrefsrc refsrc 0 {pll.reference_pulse(vdd, 2 * bound)}",
                          text, flags=re.M)
    if count != 1:
        raise SimError("the loop deck has no idle reference source to place")
    session = pll.Session(loop.corner, name, text, loop.netlist())
    try:
        # place the first reference edge two cycles ahead of the divider's zero-accumulator edge
        wave = loop.first_stop(session, wave_name)
        loop.check_rest(wave, args)
        div = measure.crossings(wave["time"], wave["v(div_out)"], vdd / 2)
        earliest = session.reached + 25e-12 + 2 * T_REF
        zero, count = pll.next_zero_edge(div, pll.pattern_period(pll.K_FRAC), max(loop.settle, earliest))
        ref_first = zero + START_ERROR - 2 * T_REF
        say(BENCH, f"{deck.name}: divider edge {count} predicted at {zero * 1e9:.3f} ns, first reference "
                   f"edge {ref_first * 1e9:.3f} ns")

        # stop and restore the reference
        for index, (at, edge) in enumerate(reference_schedule(ref_first, deck)):
            if index:
                session.run_until(at)
            session.command(f"alter @vrefsrc[pulse] = [ {pll.pulse_vector(vdd, edge)} ]")

        # end a few cycles after the last checked event
        hard_end = ref_first + deck.end * T_REF + T_REF / 4
        at = ref_first + deck.look * T_REF
        while True:
            session.run_until(min(at, hard_end))
            wave = session.waveforms(wave_name)
            finish = deck_finish(wave, vdd, ref_first, deck)
            if finish is None and session.reached < hard_end:
                at = session.reached + LOOK_STEP * T_REF
                continue
            if finish is None:
                say(BENCH, f"{deck.name}: not every checked event came by edge {deck.end}")
            elif finish > session.reached + 10e-12:
                session.run_until(min(finish, hard_end))
                wave = session.waveforms(wave_name)
            return wave, ref_first, session.close()
    except BaseException:
        session.close()
        raise


def band_request(band, vlock):
    """Neighbouring channel and band for the request, chosen to keep vctrl inside the window"""
    up = (vlock > 0.325 and band < 15) or band == 0
    return (band + 1, pll.CHANNEL + 1) if up else (band - 1, pll.CHANNEL - 1)


def gate_entry(corner, names, jobs):
    wall_before = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop = GateLoop(corner, jobs)
    vdd = corner.vdd
    band, vlock, kvco = loop.lock_point()
    say(BENCH, f"lock point band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
    acc = (-pll.K_FRAC) % 4
    new_band, new_channel = band_request(band, vlock)
    chosen = [deck for deck in decks(band, new_band, new_channel) if deck.name in names]

    # Each deck runs in a process of its own, so that its CPU time counts only its own ngspice.
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        # Start the longest decks first, so that two processes finish close together.
        futures = {deck.name: pool.submit(run_deck, corner, deck, band, vlock, acc, jobs)
                   for deck in sorted(chosen, key=lambda deck: -deck.end)}
        runs = [futures[deck.name].result() for deck in chosen]

    judge(chosen, runs, vdd, loop.tvco, band, new_band)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    say(BENCH, f"CPU time of the simulations {cpu:.0f} s, wall time {time.monotonic() - wall_before:.0f} s")


def judge(chosen, runs, vdd, tvco, band, new_band):
    """Print the figures of every case from each deck's waveforms and first reference edge"""
    figures, shares, misses = {}, [], []
    for deck, (wave, ref_first) in zip(chosen, runs):
        t = wave["time"]
        last_cycle = last_whole_cycle(t[-1], ref_first)
        for case in deck.cases:
            if case.stop is None:
                case = replace(case, stop=last_cycle)
            # A case's pulses run from half a cycle before its first edge to its last.
            start = ref_first + (case.start - 0.5) * T_REF
            stop = min(ref_first + case.stop * T_REF, t[-1])
            rows, pct = pulse_shares(t, wave["v(spine)"], wave["v(xcore.outp)"], vdd, start, stop)
            shortest = int(np.argmin(pct))
            kind = "high" if rows[shortest, 2] else "low"
            say(BENCH, f"{case.name}: {rows.shape[0]} spine pulses, shortest {pct[shortest]:.2f} % "
                       f"({kind}, {rows[shortest, 1] * 1e12:.1f} ps at {rows[shortest, 0] * 1e9:.2f} ns)")
            print(f"{case.name}_min_pulse_pct = {pct[shortest]:.4g}")
            shares.append(pct[shortest])
            if case.checks == "gate":
                checks = check_gate(wave, vdd, ref_first, deck, case, tvco)
            elif case.checks.startswith("reference"):
                checks = check_reference(wave, vdd, ref_first, deck, case, tvco, figures)
            elif case.checks == "band":
                checks = check_band(wave, vdd, ref_first, deck, case, band, new_band)
            else:
                checks = check_drift(wave, vdd, ref_first, deck, case, band)
            say(BENCH, f"{case.name}: {len(checks.passed)} of {len(checks.passed) + len(checks.misses)} "
                       f"logic events as expected")
            misses += [f"{case.name}: {text}" for text in checks.misses]

    for text in misses:
        say(BENCH, f"missed: {text}")
    print(f"min_pulse_pct = {min(shares):.4g}")
    if "drift" in figures:
        print(f"vctrl_drift_mv = {max(figures['drift']) * 1e3:.4g}")
    if "close_time" in figures:
        print(f"close_time_ns = {max(figures['close_time']) * 1e9:.4g}")
    print(f"missed_events = {len(misses)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--decks", default="integer,fractional,band,drift",
                        help="comma-separated decks to run, for work on one case")
    args = parser.parse_args()
    names = [name for name in args.decks.split(",") if name]
    unknown = set(names) - {"integer", "fractional", "band", "drift"}
    if unknown or not names:
        parser.error(f"unknown decks {sorted(unknown)}")
    jobs_text = os.environ.get("ANNEX_JOBS", "1")
    if not jobs_text.isdigit() or int(jobs_text) < 1:
        parser.error(f"ANNEX_JOBS must be a positive whole number, not {jobs_text!r}")
    try:
        corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()
        # Decks run at most two at a time, whatever ANNEX_JOBS asks for.
        gate_entry(corner, names, min(int(jobs_text), 2))
    except (SimError, measure.MeasureError, OSError, ValueError) as exc:
        print(f"{BENCH}: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
