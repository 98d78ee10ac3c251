#!/usr/bin/env python3
"""Divider start from every counter state, and its hold and release"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402
from ngrun import SimError, read_waves, say  # noqa: E402

BENCH = "divider_states"
CLOCK_HZ = 4.0e9
FLOPS = 6
STATES = range(2 ** FLOPS)
SETTINGS = [(nsel, mc) for nsel in range(4) for mc in (0, 1)]

# A start state may give at most ALLOWED wrong output periods, and the run then checks CHECKED
# periods of exactly N clock cycles. Each divider costs about 1.8 CPU seconds a nanosecond at tt, so
# the run holds only ALLOWED + CHECKED + 1 periods and one clock cycle.
ALLOWED = 1
CHECKED = 2

# The clock at the divider pins stays low for the first 100 ps so that every static node settles
# around the held state before the first edge.
FIRST_EDGE = 100e-12

# dividers on each select and hold driver of the start-state deck
SELECT_GROUP = 8

# The release deck ramps its supply from zero and starts its clock after the ramp. It counts clock
# cycles and times no edge finely, so its step limit is 3 ps; at 4 ps the ff run stopped with a
# time step too small in the first clock cycles.
SUPPLY_RAMP = 200e-12
RELEASE_FIRST_EDGE = 400e-12
RELEASE_STEP = 3e-12


def ratio(nsel, mc):
    return 5 + nsel + mc


def state_bits(state):
    """Tap values 1 to 6 of STATE, tap 1 in the lowest bit"""
    if not 0 <= state < 2 ** FLOPS:
        raise SimError(f"state {state} is outside 0 to {2 ** FLOPS - 1}")
    return [(state >> k) & 1 for k in range(FLOPS)]


def next_state(state, nsel, mc):
    """Counter state after one clock edge, from the divider's tap logic"""
    tap = state_bits(state)
    nsel1, nsel0 = nsel >> 1, nsel & 1
    taps = [
        int((not tap[1] or nsel1) and not any(tap[2:])),
        tap[0],
        tap[1],
        int(tap[2] and (nsel1 or nsel0 or mc)),
        int(tap[3] and nsel1 + nsel0 + mc >= 2),
        int(tap[4] and nsel1 and nsel0 and mc),
    ]
    return sum(bit << k for k, bit in enumerate(taps))


def first_rise(state, nsel, mc, limit=32):
    """Clock edge (1 for the first) at which tap 1 first rises from STATE, or None within LIMIT"""
    for edge in range(1, limit + 1):
        after = next_state(state, nsel, mc)
        if after & 1 and not state & 1:
            return edge
        state = after
    return None


def initial_conditions(instance, state, vdd, nsel1=0):
    """.ic terms that put divider INSTANCE in STATE with its clock low and its hold released.

    Each flop holds its tap on the dynamic output of its third stage. That node floats while the
    clock is low only if the precharged middle stage sits high, so every y node starts at vdd."""
    tap = state_bits(state)

    def level(bit):
        return f"{vdd * bit:.6g}"

    terms = {
        "q1_n": 1 - tap[0], "div_out": tap[0],
        "q2_n": 1 - tap[1],
        "q3": tap[2], "q3_n": 1 - tap[2],
        "q4_n": 1 - tap[3], "q4": tap[3],
        "q5_n": 1 - tap[4], "q5": tap[4],
        "q6_n": 1 - tap[5],
    }
    for flop in range(1, FLOPS + 1):
        terms[f"y{flop}"] = 1

    # hold path released
    terms.update({"h1_n": 1, "h1": 0, "h2": 0, "hsel_n": 1, "hold_force": 0, "hold_force_n": 1,
                  "nsel1_n": 1 - nsel1, "yh1": 1, "yh2": 1, "yh3": 1, "yhf": 1, "clk_aux": 0})
    terms["clk_n"] = 1
    terms["clk_buf"] = 0
    return [f"v({instance}.{node})={level(bit)}" for node, bit in terms.items()]


def deck(nsel, mc, vdd, tstop, waves_file, states=STATES):
    """One divider for every state at one setting, each with its own clock inverter and loads"""
    period = 1 / CLOCK_HZ
    select = {"nsel1": nsel >> 1, "nsel0": nsel & 1, "mc": mc, "hold": 0}
    lines = [f"Divider start states, nsel {nsel}, mc {mc}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             f"Vclk clk_src 0 pulse({{vdd}} 0 {FIRST_EDGE:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})"]

    # select levels through kit inverters, one set for each group of dividers
    # One inverter for all 64 dividers let nsel1 and nsel0 start near 0.3 V at ss, as the gates
    # they drive charged at uic, and flop 5 then took a one on the first clock edge.
    ics = []
    groups = sorted({index // SELECT_GROUP for index in range(len(states))})
    for name, bit in select.items():
        lines.append(f"V{name}_in {name}_in 0 {vdd * (1 - bit):.6g}")
        for group in groups:
            lines += [f"X{name}_drive{group} 0 vdd {name}_in {name}{group} INVx1_ASAP7_75t_R",
                      f"C{name}{group} {name}{group} 0 2f"]
            ics.append(f"v({name}{group})={vdd * bit:.6g}")

    # one divider per start state
    outputs = []
    for index, state in enumerate(states):
        group = index // SELECT_GROUP
        pins = " ".join(f"{name}{group}" for name in select)
        lines += [f"Xck{state} 0 vdd clk_src clk{state} INVx1_ASAP7_75t_R",
                  f"Cck{state} clk{state} 0 2f",
                  f"Xdiv{state} clk{state} {pins} div{state} watch{state} vdd 0 tspc_divider",
                  f"Cwatch{state} watch{state} 0 3f",
                  f"Cdiv{state} div{state} 0 {{2f*wire_load}}",
                  f"Xload{state}a 0 vdd div{state} load{state}a INVx1_ASAP7_75t_R",
                  f"Xload{state}b 0 vdd div{state} load{state}b INVx1_ASAP7_75t_R"]
        ics.append(f"v(clk{state})=0")
        ics += initial_conditions(f"xdiv{state}", state, vdd, nsel >> 1)
        outputs.append(f"v(div{state})")

    # held states need uic, since an operating point would overwrite them
    lines += [".ic " + term for term in ics]
    lines += [f".tran 2p {tstop:.4e} uic",
              ".control", f"save v(clk{states[0]}) {' '.join(outputs)}",
              "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {waves_file} v(clk{states[0]}) {' '.join(outputs)}", ".endc", ".end"]
    return "\n".join(lines)


def output_ratios(t, clock, out, level):
    """Length of every whole output period in clock periods, rounded; NaN where it is not whole.

    Output edges before the first clock edge are dropped, because a held high output can dip and
    recover in the first picoseconds while the loads settle."""
    clock_edges = measure.crossings(t, clock, level)
    if clock_edges.size < 3:
        raise measure.MeasureError(f"the clock gave {clock_edges.size} rising edges")
    period = float(np.median(np.diff(clock_edges)))
    edges = measure.crossings(t, out, level)
    edges = edges[edges > clock_edges[0]]
    lengths = np.diff(edges) / period
    whole = np.round(lengths)
    return np.where(np.abs(lengths - whole) < 0.25, whole, np.nan)


def first_edge_count(t, clock, out, level):
    """Clock edge (1 for the first) that launched the first output rising edge after the first clock edge"""
    clock_edges = measure.crossings(t, clock, level)
    if clock_edges.size < 2:
        raise measure.MeasureError(f"the clock gave {clock_edges.size} rising edges")
    edges = measure.crossings(t, out, level)
    edges = edges[edges > clock_edges[0]]
    if edges.size == 0:
        return None
    return int(np.count_nonzero(clock_edges < edges[0]))


def settling(ratios, expected):
    """Number of output periods before the last wrong one ends; every later period is EXPECTED"""
    ratios = np.asarray(ratios, dtype=float)
    wrong = np.nonzero(~(ratios == expected))[0]
    return int(wrong[-1] + 1) if wrong.size else 0


def judge(ratios, expected, allowed=ALLOWED, checked=CHECKED):
    """(wrong periods, pass) for one start state"""
    wrong = settling(ratios, expected)
    right = len(ratios) - wrong
    return wrong, wrong <= allowed and right >= checked


def run_setting(corner, nsel, mc):
    """(wrong periods, pass, ratios) of every state at one setting"""
    expected = ratio(nsel, mc)
    tstop = FIRST_EDGE + ((ALLOWED + CHECKED + 1) * expected + 1) / CLOCK_HZ
    name = f"divider_states_n{nsel}_m{mc}"
    ngrun.run(deck(nsel, mc, corner.vdd, tstop, f"{name}.txt"), corner, name)
    columns = ["v(clk0)"] + [f"v(div{state})" for state in STATES]
    t, waves = read_waves(corner.workdir / f"{name}.txt", columns)
    level = corner.vdd / 2
    results = {}
    for state in STATES:
        ratios = output_ratios(t, waves["v(clk0)"], waves[f"v(div{state})"], level)
        wrong, passed = judge(ratios, expected)
        held = first_edge_count(t, waves["v(clk0)"], waves[f"v(div{state})"], level) == \
            first_rise(state, nsel, mc)
        results[state] = (wrong, passed, ratios, held)
    return results


# Release bench
# Each divider is held for 20 ns, then released and held again three times more, each release at
# its own phase of the clock. The three settings take phases a third of a quarter period apart, so
# the twelve releases spread evenly over one clock period.
RELEASE_BENCH = "divider_release"
RELEASE_SETTINGS = [(0, 0), (3, 0), (0, 1)]
RELEASE_PHASES = [0.05, 0.3, 0.55, 0.8]
RELEASE_PHASE_STEP = 1 / 12
FIRST_HOLD_CYCLES = 80
RUN_IN_CYCLES = 6
FOLLOWING = 2
WATCH_RATIO = 8

# The force engages within the retiming latency and one divider period of the hold's rise, so a
# hold of N + 6 cycles reaches the held state; edges later than that before the release are errors.
ENGAGE_CYCLES = 6

# Output edges take about 20 ps, so the glitch check skips 40 ps either side of each.
GLITCH_GUARD = 40e-12


def first_counted_tap(nsel):
    """a, the first tap in the entry gate, which sets how long div_out stays high"""
    return 3 if nsel >> 1 else 2


def release_plan(nsel, mc, offset):
    """Hold rise and fall times in clock periods from the first source edge, one pair a release"""
    length = ratio(nsel, mc)
    plan = []
    rise = RUN_IN_CYCLES + 0.5
    hold = FIRST_HOLD_CYCLES
    for phase in RELEASE_PHASES:
        fall = math.floor(rise + hold) + phase + offset
        plan.append((rise, fall))
        rise = math.ceil(fall + (FOLLOWING + 1) * length + 2) + 0.5
        hold = length + ENGAGE_CYCLES + 1
    return plan, math.ceil(plan[-1][1] + (FOLLOWING + 1) * length + 3)


def hold_source(plan, period, edge=20e-12):
    """Source at the hold driver's input, the inverse of the hold wanted at the pin, rising with
    the supply"""
    points = ["0 0", f"{SUPPLY_RAMP:.4e} {{vdd}}"]
    for rise, fall in plan:
        for at, level in ((rise, "0"), (fall, "{vdd}")):
            start = RELEASE_FIRST_EDGE + at * period - edge / 2
            points += [f"{start:.6e} {'{vdd}' if level == '0' else '0'}", f"{start + edge:.6e} {level}"]
    return "pwl(" + " ".join(points) + ")"


def release_deck(vdd, period, waves_file, nsel, mc, offset):
    """The deck of one divider with its own clock and hold driver and loads, and its columns"""
    plan, cycles = release_plan(nsel, mc, offset)
    select = " ".join("high" if bit else "low" for bit in (nsel >> 1, nsel & 1, mc))

    # supply, clock and select levels all start at zero and ramp together
    lines = [f"Divider hold and release, nsel {nsel}, mc {mc}",
             ".options method=trap",
             f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})",
             f"Vclk clk_src 0 pulse(0 {{vdd}} {RELEASE_FIRST_EDGE - period / 2:.4e} 15p 15p "
             f"{period / 2 - 15e-12:.4e} {period:.4e})",
             "Xhigh 0 vdd 0 high INVx1_ASAP7_75t_R",
             "Xlow 0 vdd vdd low INVx1_ASAP7_75t_R",
             "Chigh high 0 2f",
             "Clow low 0 2f",
             f"Vhold_in hold_in 0 {hold_source(plan, period)}",
             "Xhold_drive 0 vdd hold_in hold INVx1_ASAP7_75t_R",
             "Chold hold 0 2f",
             "Xck 0 vdd clk_src clk INVx1_ASAP7_75t_R",
             "Cck clk 0 2f",
             f"Xdiv clk {select} hold div watch vdd 0 tspc_divider",
             "Cdiv div 0 {2f*wire_load}",
             "Xloada 0 vdd div loada INVx1_ASAP7_75t_R",
             "Xloadb 0 vdd div loadb INVx1_ASAP7_75t_R",
             "Cwatch watch 0 {3f*wire_load}"]
    columns = ["v(clk)", "v(hold)", "v(xdiv.h1_n)", "v(div)", "v(watch)"]

    # start from zero with uic, since dynamic nodes give no operating point
    tstop = RELEASE_FIRST_EDGE + cycles * period
    lines += [f".tran {RELEASE_STEP:.4g} {tstop:.4e} uic",
              ".control", f"save {' '.join(columns)}",
              "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {waves_file} {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines), columns


def edge_count(clock_edges, at):
    """Index of the last clock edge before AT, -1 if none"""
    return int(np.searchsorted(clock_edges, at)) - 1


def check_releases(clock_edges, hold_rises, hold_falls, taken_rises, out_rises, nsel, mc,
                   following=FOLLOWING):
    """One record a release and the count of wrong first edges and divisions.

    A release is taken on the clock edge before the retiming flop's output rises; its first
    output edge must be launched N clock edges later (N + 1 with mc high), and the FOLLOWING
    periods must be N. Output edges launched after the hold has had time to engage and before
    the release count as divisions the hold did not stop. A missing edge counts as an error."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    hold_rises = np.asarray(hold_rises, dtype=float)
    hold_falls = np.asarray(hold_falls, dtype=float)
    taken_rises = np.asarray(taken_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    for name, edges in (("clock", clock_edges), ("hold rise", hold_rises), ("hold fall", hold_falls),
                        ("release take", taken_rises), ("output rise", out_rises)):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"the {name} edges are not finite and rising")
    if clock_edges.size < 3:
        raise measure.MeasureError(f"the clock gave {clock_edges.size} rising edges")
    if hold_falls.size == 0 or hold_rises.size != hold_falls.size or np.any(hold_rises >= hold_falls):
        raise measure.MeasureError(f"{hold_rises.size} hold rises and {hold_falls.size} falls do not pair")
    if np.any(hold_falls[:-1] >= hold_rises[1:]):
        raise measure.MeasureError("a hold rises before the previous one falls")

    length = ratio(nsel, mc)
    period = float(np.median(np.diff(clock_edges)))
    records = []
    errors = 0
    for index, (rise, fall) in enumerate(zip(hold_rises, hold_falls)):
        end = hold_rises[index + 1] if index + 1 < hold_rises.size else np.inf
        takes = taken_rises[(taken_rises > fall) & (taken_rises < end)]
        if takes.size == 0:
            raise measure.MeasureError(f"the release at {fall:.4e} s was not taken")
        # The retiming flop's clock trails the clock pin, so a hold that falls just after a
        # clock edge at the pin can still be taken on that edge.
        taken = edge_count(clock_edges, takes[0])
        before = edge_count(clock_edges, fall)
        if before < 0:
            raise measure.MeasureError(f"the release at {fall:.4e} s comes before the first clock edge")
        record = {"fall": float(fall), "taken": taken, "latency": taken - before,
                  "phase": float((fall - clock_edges[before]) / period)}

        # edges the hold should have stopped
        engaged = edge_count(clock_edges, rise) + length + ENGAGE_CYCLES
        launches = [edge_count(clock_edges, edge) for edge in out_rises if rise < edge < end]
        record["held_edges"] = sum(1 for edge in launches if engaged < edge <= taken)

        # first edge and the following divisions
        after = [edge for edge in launches if edge > taken][:following + 1]
        record["first"] = after[0] - taken if after else None
        record["divisions"] = [b - a for a, b in zip(after, after[1:])]
        wrong = int(record["first"] != length)
        wrong += sum(1 for d in record["divisions"] if d != length)
        wrong += following - len(record["divisions"]) if after else following
        wrong += record["held_edges"]
        wrong += int(record["latency"] not in (0, 1))
        record["errors"] = wrong
        errors += wrong
        records.append(record)
    return records, errors


def pulse_errors(clock_edges, out_rises, out_falls, nsel, mc):
    """Output pulses that are not a whole high window of a cycles or whose low time is short"""
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 3:
        raise measure.MeasureError(f"the clock gave {clock_edges.size} rising edges")
    period = float(np.median(np.diff(clock_edges)))
    high = first_counted_tap(nsel)
    low = ratio(nsel, mc) - high
    edges = sorted([(t, 1) for t in out_rises] + [(t, 0) for t in out_falls])
    errors = 0
    for (t0, kind0), (t1, kind1) in zip(edges, edges[1:]):
        if kind0 == kind1:
            errors += 1
        elif kind0 == 1 and abs((t1 - t0) / period - high) > 0.25:
            errors += 1
        elif kind0 == 0 and (t1 - t0) / period < low - 0.25:
            errors += 1
    return errors


def glitch_errors(t, v, vdd, rises, falls, guard=GLITCH_GUARD):
    """(stretches, highest low level, lowest high level): the stretches between output edges, and
    after the last, in which the output leaves its rail's quarter of the supply, with GUARD either
    side of each edge skipped"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise measure.MeasureError("the output waveform is empty or not finite")
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls]) + [(t[-1] + guard, None)]
    errors = 0
    low_max, high_min = -np.inf, np.inf
    for (t0, kind), (t1, _) in zip(edges, edges[1:]):
        inside = v[(t > t0 + guard) & (t < t1 - guard)]
        if inside.size == 0:
            continue
        if kind == 0:
            low_max = max(low_max, float(inside.max()))
            errors += int(inside.max() > vdd / 4)
        elif kind == 1:
            high_min = min(high_min, float(inside.min()))
            errors += int(inside.min() < 3 * vdd / 4)
    return errors, low_max, high_min


def watch_errors(clock_edges, watch_rises, ratio_=WATCH_RATIO):
    """Watch periods that are not RATIO_ clock periods; fewer than three edges raise"""
    clock_edges = np.asarray(clock_edges, dtype=float)
    watch_rises = np.asarray(watch_rises, dtype=float)
    if clock_edges.size < 3:
        raise measure.MeasureError(f"the clock gave {clock_edges.size} rising edges")
    if watch_rises.size < 3:
        raise measure.MeasureError(f"the watch output gave {watch_rises.size} rising edges")
    period = float(np.median(np.diff(clock_edges)))
    lengths = np.diff(watch_rises) / period
    return int(np.count_nonzero(np.abs(lengths - ratio_) > 0.25))


def run_release(corner):
    """Figures of the release decks at one corner, one deck a setting"""
    period = 1 / CLOCK_HZ
    level = corner.vdd / 2
    totals = {"first_edge_errors": 0, "division_errors": 0, "held_errors": 0, "take_errors": 0,
              "pulse_errors": 0, "glitch_errors": 0, "watch_errors": 0}
    latencies = []
    levels = [-np.inf, np.inf]
    cpu = 0.0
    for index, (nsel, mc) in enumerate(RELEASE_SETTINGS):
        name = f"{RELEASE_BENCH}_n{nsel}_m{mc}"
        text, columns = release_deck(corner.vdd, period, f"{name}.txt", nsel, mc,
                                     index * RELEASE_PHASE_STEP)
        say(RELEASE_BENCH, f"nsel {nsel}, mc {mc}: divide by {ratio(nsel, mc)}")
        ngrun.run(text, corner, name)
        cpu += ngrun.last_cpu_seconds
        t, waves = read_waves(corner.workdir / f"{name}.txt", columns)

        # clock edges from the first source edge on
        clock = measure.crossings(t, waves["v(clk)"], level)
        clock = clock[clock > RELEASE_FIRST_EDGE - period / 4]
        rises = measure.crossings(t, waves["v(hold)"], level)
        falls = measure.crossings(t, waves["v(hold)"], level, rising=False)
        falls = falls[falls > rises[0]] if rises.size else falls
        taken = measure.crossings(t, waves["v(xdiv.h1_n)"], level)
        out_rises = measure.crossings(t, waves["v(div)"], level)
        out_falls = measure.crossings(t, waves["v(div)"], level, rising=False)
        if clock.size < 3:
            raise measure.MeasureError(f"the clock gave {clock.size} rising edges")
        out_rises, out_falls = out_rises[out_rises > clock[0]], out_falls[out_falls > clock[0]]
        watch = measure.crossings(t, waves["v(watch)"], level)
        watch = watch[watch > clock[0] + 2 * WATCH_RATIO * period]

        records, _ = check_releases(clock, rises, falls, taken, out_rises, nsel, mc)
        length = ratio(nsel, mc)
        for record in records:
            first = record["first"]
            divisions = " ".join(str(d) for d in record["divisions"]) or "none"
            say(RELEASE_BENCH, f"nsel {nsel}, mc {mc}: release at phase {record['phase']:.3f} taken "
                               f"on clock edge {record['latency']} after it, first edge after "
                               f"{first if first is not None else 'none'} clock cycles, then {divisions}; "
                               f"{record['held_edges']} edges while held")
            latencies.append(record["latency"])
            late = int(record["latency"] not in (0, 1))
            totals["first_edge_errors"] += int(first != length)
            totals["held_errors"] += record["held_edges"]
            totals["take_errors"] += late
            totals["division_errors"] += (record["errors"] - int(first != length) - record["held_edges"]
                                          - late)
        pulses = pulse_errors(clock, out_rises, out_falls, nsel, mc)
        late = t > clock[0]
        glitches, low_max, high_min = glitch_errors(t[late], waves["v(div)"][late], corner.vdd,
                                                    out_rises, out_falls)
        levels[0] = max(levels[0], low_max)
        levels[1] = min(levels[1], high_min)
        watches = watch_errors(clock, watch)
        totals["pulse_errors"] += pulses
        totals["glitch_errors"] += glitches
        totals["watch_errors"] += watches
        say(RELEASE_BENCH, f"nsel {nsel}, mc {mc}: {pulses} wrong output pulses, {glitches} glitches, "
                           f"{watches} wrong watch periods in {watch.size - 1}, "
                           f"{ngrun.last_cpu_seconds:.0f} CPU seconds")
    return totals, latencies, levels, cpu


def release_main(corner):
    say(RELEASE_BENCH, f"at {corner.point()}")
    say(RELEASE_BENCH, f"{len(RELEASE_SETTINGS)} settings at {CLOCK_HZ / 1e9:.1f} GHz, each held "
                       f"{FIRST_HOLD_CYCLES / CLOCK_HZ * 1e9:.0f} ns and released at "
                       f"{len(RELEASE_PHASES)} phases")
    totals, latencies, levels, cpu = run_release(corner)
    for name, value in totals.items():
        print(f"{name} = {value}")
    print(f"release_errors = {sum(totals.values())}")
    print(f"release_latency_max = {max(latencies)}")
    print(f"div_low_max_mv = {levels[0] * 1e3:.1f}")
    print(f"div_high_min_mv = {levels[1] * 1e3:.1f}")
    say(RELEASE_BENCH, f"{cpu:.0f} CPU seconds in ngspice at {corner.name}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None,
                        help="corner when run by hand; under signoff the corner comes from its environment")
    parser.add_argument("--settings", default=None,
                        help="nsel:mc pairs to run, such as 0:0,3:1; every setting when left out")
    parser.add_argument("--release", action="store_true",
                        help="run the hold and release deck in place of the start states")
    args = parser.parse_args()
    corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()
    if args.release:
        return release_main(corner)
    settings = SETTINGS
    if args.settings:
        try:
            settings = [tuple(int(part) for part in pair.split(":")) for pair in args.settings.split(",")]
        except ValueError:
            parser.error(f"--settings {args.settings!r} is not a list of nsel:mc pairs")
        if any(pair not in SETTINGS for pair in settings):
            parser.error(f"--settings {args.settings!r} names a setting outside nsel 0 to 3, mc 0 or 1")
    say(BENCH, f"at {corner.point()}")

    failures = 0
    unheld = 0
    worst = 0
    cpu = 0.0
    for nsel, mc in settings:
        expected = ratio(nsel, mc)
        say(BENCH, f"nsel {nsel}, mc {mc}: {len(STATES)} start states, divide by {expected}")
        results = run_setting(corner, nsel, mc)
        cpu += ngrun.last_cpu_seconds
        bad = [state for state, (_, passed, _, _) in results.items() if not passed]
        most = max(wrong for wrong, _, _, _ in results.values())
        worst = max(worst, most)
        failures += len(bad)
        for state in bad:
            ratios = " ".join("?" if np.isnan(r) else f"{r:.0f}" for r in results[state][2])
            say(BENCH, f"state {state:06b} (tap 6 to tap 1) fails: periods {ratios}")

        # check that each divider started from its own state
        # A state that did not take would make the run pass without testing it, so the first
        # output edge must come at the clock edge that the tap logic predicts.
        moved = [state for state, (_, _, _, held) in results.items() if not held]
        unheld += len(moved)
        for state in moved:
            say(BENCH, f"state {state:06b} did not start where the tap logic predicts "
                       f"(clock edge {first_rise(state, nsel, mc)})")
        say(BENCH, f"nsel {nsel}, mc {mc}: {len(bad)} states fail, {len(moved)} not held, at most "
                   f"{most} wrong periods, {ngrun.last_cpu_seconds:.0f} CPU seconds")

    print(f"settings_run = {len(settings)}")
    print(f"states_run = {len(STATES) * len(settings)}")
    print(f"failing_states = {failures}")
    print(f"unheld_states = {unheld}")
    print(f"worst_wrong_periods = {worst}")
    say(BENCH, f"{cpu:.0f} CPU seconds in ngspice at {corner.name}")
    return 1 if failures or unheld else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError) as error:
        say(BENCH, f"failed: {error}")
        sys.exit(1)
