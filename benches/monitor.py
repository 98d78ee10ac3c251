#!/usr/bin/env python3
"""Window monitor thresholds under mismatch"""

import argparse
import copy
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import ngrun  # noqa: E402
from ngrun import SimError, say  # noqa: E402

BENCH = "monitor"
CELL = "window_monitor"
FILTER = "loop_filter"
SEEDS = range(1, 31)
ENDS = [(0.665, 105.0), (0.735, 0.0)]

# ladder taps
# A tap code c sits at (10 + c)/56 of vdd. The window comparators read the fixed taps of codes 24
# and 8 (17/28 and 9/28 of vdd). The tracking comparator is searched on both sides of code 16, where
# it changes from its PMOS to its NMOS pair and each pair has the least headroom, at the corner's own
# point only: each of its decisions takes about 1 CPU second at ss, twice a window decision, since it
# is read 1 ns later, and the codes at the window taps would double the time. Its search
# stops two steps sooner, which leaves each trip point known within 0.63 mV against its 15 mV.
PRESET_CODE = 16
TRACK_CODES = (15, 16)
TRACK_STEPS = 6
WINDOW = ("high", "low")
TAPS = {"high": 34 / 56, "low": 18 / 56}
TAPS.update({f"track{code:02d}": (10 + code) / 56 for code in TRACK_CODES})
OUTPUTS = {"high": "high", "low": "low"}
OUTPUTS.update({f"track{code:02d}": "follow" for code in TRACK_CODES})
TRACK = {tap: int(tap[5:]) if tap.startswith("track") else PRESET_CODE for tap in TAPS}

# buffer
# vtap is read at the window taps and vpreset, settled into the filter's two capacitors.
VTAP_CODES = (8, 16, 24)
LOAD_FARADS = 8.76e-12
# preset from one tap code to another through the loop filter's own switches, with preset_en raised
# 2 ns before preset, read 16 ns after preset crosses half the supply
PRESETS = [(8, 24), (24, 8), (24, 16)]
ENABLE_AT = 0.2e-9
LEAD = 2e-9
SETTLE = 16e-9
# leakage of the parked buffer into vtap, at 105 C
LEAK_TEMP = 105.0
LEAK_LEVELS = (0.20, 0.325, 0.45)

# search
# Each step runs every seed at its own input level, and one rising edge of sample after the
# operating point, so every decision starts from settled nodes as at 125 MHz. Each seed runs in a
# deck of its own, since every monitor of a deck steps at the pace of the one that is resolving. A
# deck of one took 0.50 CPU seconds at tt where a deck of three took 1.74.
# The span of +-40 mV holds a trip point beyond the 15 mV limit, so that such a seed gives a figure
# that fails the row in place of stopping the bench, as one lower-tap seed at ss did at +-20 mV.
SPAN = 0.040
STEPS = 8
GROUP = 1
# At a range end the search starts from each seed's trip point at the corner's own point, moved with
# the tap's ratio of the supply, and spans an eighth as much in three steps fewer on the same grid, so
# each trip point is known as closely. A seed that ends at an edge of that span is searched again
# over the full span.
NEAR_SPAN = 0.005
NEAR_STEPS = 5
# The sample edge comes soon after the operating point, which is already settled. A seed within a
# fraction of a millivolt of its trip point at ss was still resolving 0.25 ns after the edge.
EDGE = 0.02e-9
DECISION = 0.3e-9
CONFIRM = 0.45e-9
# The tracking comparator's clock trails sample by up to 0.48 ns at ss, and its PMOS pair resolves
# slowly at code 15 there, so it is read 1 ns later.
TRACK_LAG = 1.0e-9
# solver and step limit, tried in turn
# KLU is three times faster on these decks, but twice stopped with a too-small time step at a kit
# inverter's internal node where the default sparse solver ran. The kit inverter's parasitic network
# can also stop a run as it switches, so the step limit is then held lower.
SETTINGS = [("klu", "5p"), ("sparse", "5p"), ("sparse", "3p"), ("sparse", "2p")]

# vctrl source: the filter's C1 on the input, fed through 1 kohm
SOURCE_OHMS = 1000
INPUT_FARADS = 0.26e-12


class MonitorError(ValueError):
    pass


def point_header(header, vdd, temp):
    """HEADER with its temperature and supply replaced"""
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text,
                             flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise MonitorError(f"corner header has {temps} .temp and {supplies} vdd lines, one of each expected")
    return text


def points(corner):
    """The corner's own supply and temperature, then both range ends unless the corner sits at one"""
    found = [(corner.vdd, corner.temp)]
    at_end = any(abs(vdd - corner.vdd) < 1e-6 and abs(temp - corner.temp) < 1e-6 for vdd, temp in ENDS)
    if at_end:
        # The slow and fast corners already sit at the two ends, so only the typical process runs
        # all three points, and the bench stays within the sign-off run's time.
        return found
    for vdd, temp in ENDS:
        if not (abs(vdd - corner.vdd) < 1e-6 and abs(temp - corner.temp) < 1e-6):
            found.append((vdd, temp))
    return found


def groups(keys, size=GROUP):
    """KEYS of one tap in lists of SIZE, in order of seed"""
    keys = sorted(keys, key=lambda key: key[1])
    return [keys[i:i + size] for i in range(0, len(keys), size)]


def seeded_copies(netlist, seeds):
    """One copy of the monitor for each seed, named window_monitor_s<seed>, with its own delvtrand"""
    blocks = [m.group(0) for m in mismatch.BLOCK.finditer(netlist)
              if m.group(1).lower() == CELL]
    if len(blocks) != 1:
        raise SimError(f"expected one .subckt {CELL} in the netlist, found {len(blocks)}")
    copies = []
    for seed in seeds:
        text, count = mismatch.apply(blocks[0], [CELL], seed)
        copies.append(re.sub(rf"^(\.subckt\s+){CELL}\b", rf"\g<1>{CELL}_s{seed}", text,
                             count=1, flags=re.I | re.M))
    return "\n".join(copies), count


def code_nodes(code):
    """Five nodes, tap4 first, that hold CODE"""
    # Static codes are tied to the rails, as tie cells would hold them. Kit inverters on shared
    # nodes stopped a search deck with a too-small time step as the comparators resolved.
    if not 0 <= code < 32:
        raise MonitorError(f"tap code {code} is not a five-bit code")
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def monitor_line(name, cell, track=PRESET_CODE, preset=PRESET_CODE, enable="0", vctrl=None,
                 sample=None, vtap=None):
    """One monitor instance with its own nets, named after NAME"""
    vctrl = vctrl or f"vctrl_{name}"
    sample = sample or f"sample_{name}"
    vtap = vtap or f"vtap_{name}"
    return (f"Xmon_{name} {vctrl} {sample} {code_nodes(preset)} {code_nodes(track)} {enable} "
            f"high_{name} low_{name} follow_{name} {vtap} vdd 0 {cell}")


def deck(levels, vdd, setting=SETTINGS[0], nodeset=None):
    """One sample edge for every (tap, seed) in LEVELS, each input held at its level, with the
    operating point started from NODESET (node name to volts) when it is given"""
    lines = ["Window monitor decisions",
             "Vdd vdd 0 {vdd}",
             f"Vsample_in sample_in 0 pwl(0 {{vdd}} {EDGE:.4e} {{vdd}} {EDGE + 20e-12:.4e} 0)"]

    # one monitor per seed and tap
    # Each instance has its own input node, clock inverter and result load, so that its kickback
    # and decision are its own.
    for (tap, seed), level in levels.items():
        name = f"{tap}{seed}"
        output = OUTPUTS[tap]
        lines += [f"Xclock_{name} 0 vdd sample_in sample_{name} INVx1_ASAP7_75t_R",
                  f"Cw_sample_{name} sample_{name} 0 2f",
                  f"Vin_{name} in_{name} 0 {level:.7f}",
                  f"Rsource_{name} in_{name} vctrl_{name} {SOURCE_OHMS}",
                  f"Cinput_{name} vctrl_{name} 0 {INPUT_FARADS:.3e}",
                  monitor_line(name, f"{CELL}_s{seed}", track=TRACK[tap]),
                  f"Cw_vtap_{name} vtap_{name} 0 2f",
                  f"Cw_high_{name} high_{name} 0 2f",
                  f"Cw_low_{name} low_{name} 0 2f",
                  f"Cw_follow_{name} follow_{name} 0 2f",
                  f"Xload_{name} 0 vdd {output}_{name} {output}_b_{name} INVx1_ASAP7_75t_R",
                  f"Cw_{output}_b_{name} {output}_b_{name} 0 2f"]
        lag = TRACK_LAG if output == "follow" else 0.0
        lines += [f".meas tran d_{name} find v({output}_{name}) at={EDGE + DECISION + lag:.4e}",
                  f".meas tran c_{name} find v({output}_{name}) at={EDGE + CONFIRM + lag:.4e}"]

    solver, tmax = setting
    if nodeset:
        lines += [f".nodeset v({node})={volts:.6g}" for node, volts in nodeset.items()]
    lag = TRACK_LAG if any(OUTPUTS[tap] == "follow" for tap, _ in levels) else 0.0
    lines += [".options method=trap" + (" klu" if solver == "klu" else ""),
              f".tran 1p {EDGE + CONFIRM + lag + 0.02e-9:.4e} 0 {tmax}",
              ".end"]
    return "\n".join(lines)


def operating_point_deck(levels, vdd, path):
    """The search deck for LEVELS with its transient and reads replaced by an operating point,
    whose node voltages ngspice writes to PATH"""
    text = deck(levels, vdd)
    text, reads = re.subn(r"^\.meas\b.*\n", "", text, flags=re.M)
    text, runs = re.subn(r"^\.tran\b.*$", f".control\nop\nwrnodev {path}\n.endc", text, flags=re.M)
    if runs != 1 or reads != 2 * len(levels):
        raise MonitorError("search deck without its one transient and two reads a monitor")
    return text


def node_voltages(text):
    """Node voltages from a file of ngspice's wrnodev, by node name"""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line.strip(), re.I)
        if not match:
            raise MonitorError(f"unreadable operating-point line: {line.strip()!r}")
        volts = float(match.group(2))
        if not np.isfinite(volts):
            raise MonitorError(f"node {match.group(1)} is not finite at the operating point")
        found[match.group(1)] = volts
    if not found:
        raise MonitorError("no node voltages in the operating-point file")
    return found


def operating_point(corner, tap, levels, vdd, netlist):
    """Node voltages of the tap's deck at the corner's own point"""
    name = f"monitor_op_{tap}"
    path = corner.workdir / f"{name}.txt"
    path.unlink(missing_ok=True)
    ngrun.run(operating_point_deck(levels, vdd, path.name), corner, name, netlist=netlist)
    if not path.exists():
        raise MonitorError(f"ngspice wrote no operating point for the {tap} tap")
    return node_voltages(path.read_text())


def logic(value, vdd):
    """1 or 0 for a full-swing level, or an error"""
    if not np.isfinite(value):
        raise MonitorError("level that is not finite")
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MonitorError(f"level {value:.4f} V is not a logic level at {vdd:.3f} V")


def decisions(log, levels, vdd):
    """Decision of every (tap, seed) in LEVELS from the run's log, as 1 or 0, read twice"""
    names = [f"{kind}_{tap}{seed}" for tap, seed in levels for kind in "dc"]
    found = ngrun.measures(log, names)
    result = {}
    for tap, seed in levels:
        first = logic(found[f"d_{tap}{seed}"], vdd)
        if logic(found[f"c_{tap}{seed}"], vdd) != first:
            raise MonitorError(f"{tap} tap, seed {seed}: the decision changed after it was read")
        result[(tap, seed)] = first
    return result


def narrow(bracket, level, beyond, tap):
    """Bracket around the trip point after a decision at LEVEL; BEYOND is 1 when the output asserted.

    The upper output and follow assert above their trip points and the lower output below its own."""
    low, high = bracket
    if not low < level < high:
        raise MonitorError(f"level {level:.6f} V is outside the bracket {low:.6f} to {high:.6f} V")
    if beyond not in (0, 1):
        raise MonitorError(f"decision {beyond!r} is not 0 or 1")
    if tap not in OUTPUTS:
        raise MonitorError(f"unknown tap {tap!r}")
    above_trip = 1 - beyond if OUTPUTS[tap] == "low" else beyond
    return (low, level) if above_trip else (level, high)


def trip_point(bracket, start):
    """Middle of the final BRACKET, refused when it still touches an end of the START bracket"""
    low, high = bracket
    if not start[0] <= low < high <= start[1]:
        raise MonitorError("final bracket is not inside the starting one")
    if low == start[0] or high == start[1]:
        raise MonitorError(f"trip point lies at or beyond {start[0]:.4f} to {start[1]:.4f} V")
    return (low + high) / 2


def worst(errors):
    """Key and value of the error with the largest magnitude"""
    if not errors:
        raise MonitorError("no threshold errors")
    values = list(errors.values())
    if not all(np.isfinite(values)):
        raise MonitorError("threshold error that is not finite")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def full_start(tap, vdd):
    """Search span around the tap's ratio of VDD"""
    ideal = TAPS[tap] * vdd
    return (ideal - SPAN, ideal + SPAN)


def near_start(tap, vdd, error_mv):
    """Search span around the trip point that an error of ERROR_MV at another supply predicts at
    VDD, with its ends on the full span's grid of final brackets, so that it ends in the bracket
    that the full search would"""
    if not np.isfinite(error_mv):
        raise MonitorError("threshold error that is not finite")
    low, high = full_start(tap, vdd)
    width = (high - low) / 2 ** STEPS
    bins = round(2 * NEAR_SPAN / width)
    first = round((TAPS[tap] * vdd + error_mv / 1e3 - NEAR_SPAN - low) / width)
    first = min(max(first, 0), 2 ** STEPS - bins)
    return (low + first * width, low + (first + bins) * width)


def instance_nodes(nodes, names):
    """The entries of NODES that belong to the instances NAMES (such as high3) or to none"""
    kept = {}
    for node, volts in nodes.items():
        match = re.search(r"_((?:high|low|track\d\d)\d+)(?:\.|$)", node)
        if match is None or match.group(1) in names:
            kept[node] = volts
    return kept


def seed_nodes(nodes, solved, names):
    """NODES of the instance SOLVED (such as high1) copied to every instance of NAMES, with the
    shared nodes kept once"""
    copied = {}
    for node, volts in nodes.items():
        match = re.search(r"_((?:high|low|track\d\d|vtap)\d+)(?:\.|$)", node)
        if match is None:
            copied[node] = volts
            continue
        if match.group(1) != solved:
            raise MonitorError(f"node {node} belongs to no solved instance")
        for name in names:
            copied[node[:match.start(1)] + name + node[match.end(1):]] = volts
    return copied


def at_edge(bracket, start):
    """True when the final BRACKET still touches an end of its START span"""
    return bracket[0] == start[0] or bracket[1] == start[1]


def run_step(corner, name, levels, vdd, netlist, first=0, nodeset=None):
    """One search deck, run again with the next setting after a time-step failure; the log, CPU
    seconds and the setting that ran"""
    seconds = 0.0
    tried = SETTINGS[first:]
    for index, (setting, after) in enumerate(zip(tried, tried[1:] + [None]), start=first):
        try:
            log = ngrun.run(deck(levels, vdd, setting, nodeset), corner, name, netlist=netlist)
            return log, seconds + ngrun.last_cpu_seconds, index
        except SimError as error:
            seconds += ngrun.last_cpu_seconds
            if "Timestep too small" not in str(error) or after is None:
                raise
            say(BENCH, f"{name}: time step too small, again with the {after[0]} solver and a "
                       f"{after[1]} step limit")


def vtap_deck(code, vdd, seeds, nodeset=None):
    """Operating point of one monitor a seed with its buffer on at CODE and vtap loaded by both
    filter capacitors, started from NODESET when it is given"""
    lines = ["Window monitor preset buffer", "Vdd vdd 0 {vdd}"]
    level = TAPS["low"] * vdd
    for seed in seeds:
        name = f"vtap{seed}"
        lines += [f"Vin_{name} in_{name} 0 {level:.6f}",
                  f"Rsource_{name} in_{name} vctrl_{name} {SOURCE_OHMS}",
                  f"Cinput_{name} vctrl_{name} 0 {INPUT_FARADS:.3e}",
                  monitor_line(name, f"{CELL}_s{seed}", preset=code, enable="vdd", sample="0"),
                  f"Cload_{name} vtap_{name} 0 {{{LOAD_FARADS:.3e}*cscale}}",
                  f"Cw_high_{name} high_{name} 0 2f",
                  f"Cw_low_{name} low_{name} 0 2f",
                  f"Cw_follow_{name} follow_{name} 0 2f"]
    if nodeset:
        lines += [f".nodeset v({node})={volts:.6g}" for node, volts in nodeset.items()]
    lines += [".control", "op"]
    lines += [f"print v(vtap_vtap{seed})" for seed in seeds]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def printed(log, names):
    """Values that ngspice printed as NAME = number, by name; a missing or unfinite one raises"""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if not match:
            raise MonitorError(f"{name} was not printed")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MonitorError(f"{name} = {match.group(1)} is not a number") from None
        if not np.isfinite(value):
            raise MonitorError(f"{name} is not finite")
        found[name] = value
    return found


def vtap_errors(log, seeds, ideal):
    """vtap less IDEAL in mV for every seed, from the log of vtap_deck"""
    values = printed(log, [f"v(vtap_vtap{seed})" for seed in seeds])
    return {seed: (values[f"v(vtap_vtap{seed})"] - ideal) * 1e3 for seed in seeds}


def preset_deck(vdd, step="5p"):
    """Both capacitors of one loop filter a case preset from one tap code to another through the
    nominal monitor's buffer, with preset_en raised LEAD before preset"""
    switch = ENABLE_AT + LEAD
    lines = ["Window monitor preset through the loop filter", "Vdd vdd 0 {vdd}"]
    lines += [f"Ven_in en_in 0 pwl(0 {{vdd}} {ENABLE_AT:.4e} {{vdd}} {ENABLE_AT + 20e-12:.4e} 0)",
              "Xen 0 vdd en_in preset_en INVx1_ASAP7_75t_R", "Cw_en preset_en 0 2f",
              f"Vpreset_in preset_in 0 pwl(0 {{vdd}} {switch:.4e} {{vdd}} {switch + 20e-12:.4e} 0)",
              "Xpreset 0 vdd preset_in preset INVx1_ASAP7_75t_R", "Cw_preset preset 0 2f",
              "Vfrac_in frac_in 0 0", "Xfrac 0 vdd frac_in frac INVx1_ASAP7_75t_R", "Cw_frac frac 0 2f"]
    starts = []
    for start, end in PRESETS:
        name = f"p{start}to{end}"
        lines += [monitor_line(name, CELL, preset=end, enable="preset_en", sample="0"),
                  f"Xfilter_{name} vctrl_{name} frac preset vtap_{name} vdd 0 {FILTER}",
                  f"Cw_vtap_{name} vtap_{name} 0 2f",
                  f"Cw_vctrl_{name} vctrl_{name} 0 2f",
                  f"Cw_high_{name} high_{name} 0 2f",
                  f"Cw_low_{name} low_{name} 0 2f",
                  f"Cw_follow_{name} follow_{name} 0 2f"]
        level = f"{{vdd*{10 + start}/56}}"
        starts.append(f"v(vctrl_{name})={level} v(xfilter_{name}.nz)={level}")
    lines += [".ic " + " ".join(starts)]
    lines += [".options method=trap", ".control",
              f"tran 1p {switch + SETTLE + 0.5e-9:.4e} 0 {step}",
              "let half = v(vdd)[0]/2",
              "meas tran closed when v(preset)=$&half rise=1",
              f"let read = closed + {SETTLE:.4e}"]
    for start, end in PRESETS:
        name = f"p{start}to{end}"
        lines += [f"meas tran c1_{name} find v(vctrl_{name}) at=$&read",
                  f"meas tran c2_{name} find v(xfilter_{name}.nz) at=$&read"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def preset_errors(log, vdd):
    """|v - tap| in mV on both capacitors of every case, from the log of preset_deck"""
    closed = printed(log, ["closed"])["closed"]
    if not ENABLE_AT + LEAD < closed < ENABLE_AT + LEAD + 0.1e-9:
        raise MonitorError(f"preset closed at {closed * 1e9:.3f} ns, not just after "
                           f"{(ENABLE_AT + LEAD) * 1e9:.1f} ns")
    errors = {}
    for start, end in PRESETS:
        name = f"p{start}to{end}"
        values = printed(log, [f"c1_{name}", f"c2_{name}"])
        for node in ("c1", "c2"):
            errors[(start, end, node)] = (values[f"{node}_{name}"] - vdd * (10 + end) / 56) * 1e3
    return errors


def leak_deck(vdd):
    """The nominal monitor with its buffer parked, vtap held at each of LEAK_LEVELS at every code"""
    lines = ["Window monitor parked buffer leakage", "Vdd vdd 0 {vdd}"]
    reads = []
    for code in VTAP_CODES:
        for index, level in enumerate(LEAK_LEVELS):
            name = f"leak{code}_{index}"
            lines += [f"Vin_{name} vctrl_{name} 0 {TAPS['low'] * vdd:.6f}",
                      monitor_line(name, CELL, preset=code, sample="0"),
                      f"Vhold_{name} vtap_{name} 0 {level}",
                      f"Cw_high_{name} high_{name} 0 2f",
                      f"Cw_low_{name} low_{name} 0 2f",
                      f"Cw_follow_{name} follow_{name} 0 2f"]
            reads.append(f"print i(vhold_{name})")
    return "\n".join(lines + [".control", "op"] + reads + [".endc", ".end"])


def leak_currents(log):
    """Current out of vtap in nA for every code and level, from the log of leak_deck"""
    names = {(code, level): f"i(vhold_leak{code}_{index})"
             for code in VTAP_CODES for index, level in enumerate(LEAK_LEVELS)}
    values = printed(log, list(names.values()))
    return {key: values[name] * 1e9 for key, name in names.items()}


def worker_corner(corner, index):
    """A copy of CORNER, with its present header, that runs in a folder of its own"""
    own = copy.copy(corner)
    own.workdir = corner.workdir / f"worker{index}"
    own.workdir.mkdir(parents=True, exist_ok=True)
    return own


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    # The search decks run on ANNEX_JOBS workers at once (1 when it is not set).
    jobs_text = os.environ.get("ANNEX_JOBS", "1")
    if not jobs_text.isdigit() or int(jobs_text) < 1:
        parser.error(f"ANNEX_JOBS must be a positive whole number, not {jobs_text!r}")
    jobs = int(jobs_text)
    corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()
    base = corner.netlist if corner.under_signoff else ngrun.own_netlist(f"{CELL} {FILTER}")
    copies = {}
    for seed in SEEDS:
        copies[seed], devices = seeded_copies(base, [seed])
    netlist = base + "\n" + "\n".join(copies.values())
    say(BENCH, f"{len(SEEDS)} seeds, {devices} transistors a monitor with delvtrand")

    errors = {}
    cpu = 0.0
    own_header = corner.header

    # solve each tap's operating point once, at the corner's own point, for the first seed
    # Every search deck starts its operating point from these voltages, scaled to its supply and
    # copied to each of its seeds. Without them every deck needed gmin stepping, most of its run time.
    solved = {}
    first_seed = SEEDS[0]
    for tap, ratio in TAPS.items():
        one = operating_point(corner, tap, {(tap, first_seed): ratio * corner.vdd}, corner.vdd,
                              base + "\n" + copies[first_seed])
        solved[tap] = seed_nodes(one, f"{tap}{first_seed}", {f"{tap}{seed}" for seed in SEEDS})
        cpu += ngrun.last_cpu_seconds
        say(BENCH, f"{tap} tap: operating point of {len(one)} nodes in "
                   f"{ngrun.last_cpu_seconds:.1f} CPU seconds")

    def search(vdd, temp, starts, steps, label):
        """Halve every bracket of STARTS once a step; the final brackets and the CPU seconds

        The decks of one step are independent, so they run on JOBS workers, each in a folder of its
        own (every run writes its cells.spice there); each deck is one ngspice thread."""
        brackets = dict(starts)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        workers = [worker_corner(corner, index) for index in range(jobs)]
        for step in range(steps):
            runs = []
            for tap in TAPS:
                if tap not in WINDOW and step >= TRACK_STEPS:
                    continue
                guess = {node: volts * vdd / corner.vdd for node, volts in solved[tap].items()}
                for index, group in enumerate(groups([key for key in brackets if key[0] == tap])):
                    levels = {key: sum(brackets[key]) / 2 for key in group}
                    seeds = [seed for _, seed in group]
                    name = f"monitor_{vdd:g}v_{temp:g}c_{label}{tap}{step}_{index}"
                    cells = base + "\n" + "\n".join(copies[seed] for seed in seeds)
                    start_nodes = instance_nodes(guess, {f"{tap}{seed}" for seed in seeds})
                    runs.append((tap, name, levels, cells, start_nodes))

            def one(slot):
                worker = workers[slot % jobs]
                results = []
                for tap, name, levels, cells, start_nodes in runs[slot::jobs]:
                    log, _, _ = run_step(worker, name, levels, vdd, cells, 0, start_nodes)
                    results.append((tap, levels, decisions(log, levels, vdd)))
                return results

            with ThreadPoolExecutor(max_workers=jobs) as pool:
                for results in pool.map(one, range(jobs)):
                    for tap, levels, found in results:
                        for key, beyond in found.items():
                            brackets[key] = narrow(brackets[key], levels[key], beyond, tap)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return brackets, seconds

    first = None
    for vdd, temp in points(corner):
        label = f"{vdd:g} V, {temp:g} C"
        keys = [(tap, seed) for tap in (TAPS if first is None else WINDOW) for seed in SEEDS]
        corner.header = point_header(own_header, vdd, temp)
        try:
            if first is None:
                say(BENCH, f"{STEPS} search steps at {label}, {corner.name} process")
                start = {key: full_start(key[0], vdd) for key in keys}
                brackets, seconds = search(vdd, temp, start, STEPS, "")
                cpu += seconds
            else:
                say(BENCH, f"{NEAR_STEPS} search steps at {label} around the trip points at {first[0]:g} V, "
                           f"{first[1]:g} C, {corner.name} process")
                start = {key: near_start(key[0], vdd, errors[key + first]) for key in keys}
                brackets, seconds = search(vdd, temp, start, NEAR_STEPS, "")
                cpu += seconds

                # search again over the full span where the near span missed
                wide = [key for key in keys if at_edge(brackets[key], start[key])]
                if wide:
                    say(BENCH, f"{len(wide)} trip points at an edge of the near span at {label}, "
                               f"{STEPS} search steps over the full span: "
                               + ", ".join(f"{tap} tap seed {seed}" for tap, seed in wide))
                    again = {key: full_start(key[0], vdd) for key in wide}
                    found, seconds = search(vdd, temp, again, STEPS, "wide_")
                    cpu += seconds
                    brackets.update(found)
                    start.update(again)
        finally:
            corner.header = own_header

        for (tap, seed), bracket in brackets.items():
            trip = trip_point(bracket, start[(tap, seed)])
            errors[(tap, seed, vdd, temp)] = (trip - TAPS[tap] * vdd) * 1e3
        for tap in TAPS:
            these = [value for key, value in errors.items() if key[0] == tap and key[2:] == (vdd, temp)]
            if not these:
                continue
            say(BENCH, f"{tap} tap at {label}: mean {np.mean(these):+.2f} mV, sigma "
                       f"{np.std(these, ddof=1):.2f} mV, worst {max(these, key=abs):+.2f} mV")
        if first is None:
            first = (vdd, temp)

    # buffer output at the window taps and vpreset, one deck of 30 seeds a code
    vtap = {}
    for code in VTAP_CODES:
        # Solve the first seed alone, and start every seed's operating point from its voltages.
        path = corner.workdir / f"monitor_vtap{code}_op.txt"
        path.unlink(missing_ok=True)
        text = vtap_deck(code, corner.vdd, [first_seed]).replace(
            "\nop\n", f"\nop\nwrnodev {path.name}\n", 1)
        ngrun.run(text, corner, f"monitor_vtap{code}_op", netlist=base + "\n" + copies[first_seed])
        cpu += ngrun.last_cpu_seconds
        if not path.exists():
            raise MonitorError(f"ngspice wrote no operating point for vtap at code {code}")
        nodes = seed_nodes(node_voltages(path.read_text()), f"vtap{first_seed}",
                           {f"vtap{seed}" for seed in SEEDS})
        # Decks of three seeds find their operating points far sooner than one of 30.
        found = {}
        for index, group in enumerate(groups([("vtap", seed) for seed in SEEDS])):
            seeds = [seed for _, seed in group]
            start_nodes = {node: volts for node, volts in nodes.items()
                           if not re.search(r"_vtap\d+(?:\.|$)", node)
                           or re.search(r"_vtap(\d+)(?:\.|$)", node).group(1) in map(str, seeds)}
            log = ngrun.run(vtap_deck(code, corner.vdd, seeds, start_nodes), corner,
                            f"monitor_vtap{code}_{index}",
                            netlist=base + "\n" + "\n".join(copies[seed] for seed in seeds))
            cpu += ngrun.last_cpu_seconds
            found.update(vtap_errors(log, seeds, corner.vdd * (10 + code) / 56))
        vtap.update({(code, seed): value for seed, value in found.items()})
        values = list(found.values())
        say(BENCH, f"vtap at code {code}: mean {np.mean(values):+.2f} mV, sigma {np.std(values, ddof=1):.2f} mV, "
                   f"worst {max(values, key=abs):+.2f} mV")

    # preset through the loop filter's switches, nominal devices
    # The enable's kit inverter can stop the run with a too-small time step, so the step limit is
    # then held lower.
    for step in ("5p", "3p", "2p"):
        try:
            log = ngrun.run(preset_deck(corner.vdd, step), corner, "monitor_preset", netlist=base)
            cpu += ngrun.last_cpu_seconds
            break
        except SimError as error:
            cpu += ngrun.last_cpu_seconds
            if "Timestep too small" not in str(error) or step == "2p":
                raise
            say(BENCH, f"preset deck: time step too small at a {step} step limit, again lower")
    settle = preset_errors(log, corner.vdd)
    for (start, end, node), value in settle.items():
        say(BENCH, f"preset from code {start} to {end}: {node} {value:+.3f} mV after {SETTLE * 1e9:.0f} ns")

    # parked buffer at 105 C
    corner.header = point_header(own_header, corner.vdd, LEAK_TEMP)
    try:
        log = ngrun.run(leak_deck(corner.vdd), corner, "monitor_leak", netlist=base)
    finally:
        corner.header = own_header
    cpu += ngrun.last_cpu_seconds
    leak = leak_currents(log)
    say(BENCH, "vtap leakage at 105 C, nA out of vtap: "
               + ", ".join(f"code {code} at {level:g} V {value:+.3f}" for (code, level), value in leak.items()))

    window = {key: value for key, value in errors.items() if key[0] in ("high", "low")}
    tracking = {key: value for key, value in errors.items() if OUTPUTS[key[0]] == "follow"}
    for tap in TAPS:
        print(f"{tap}_error_mv = {max((v for k, v in errors.items() if k[0] == tap), key=abs):.3f}")
    key, value = worst(window)
    print(f"threshold_error_mv = {abs(value):.3f}")
    say(BENCH, f"worst window tap: {key[0]}, seed {key[1]}, {key[2]:g} V, {key[3]:g} C")
    key, value = worst(tracking)
    print(f"track_error_mv = {abs(value):.3f}")
    say(BENCH, f"worst tracking tap: {key[0]}, seed {key[1]}, {key[2]:g} V, {key[3]:g} C")
    key, value = worst(vtap)
    print(f"vtap_error_mv = {abs(value):.3f}")
    say(BENCH, f"worst vtap: code {key[0]}, seed {key[1]}")
    key, value = worst(settle)
    print(f"preset_settle_mv = {abs(value):.3f}")
    say(BENCH, f"worst preset: code {key[0]} to {key[1]} on {key[2]}")
    key, value = worst(leak)
    print(f"buffer_off_leak_na = {abs(value):.3f}")
    resolution = 2 * SPAN / 2 ** STEPS / 2 * 1e3
    coarse = 2 * SPAN / 2 ** TRACK_STEPS / 2 * 1e3
    say(BENCH, f"each window threshold is known within {resolution:.2f} mV, each tracking threshold "
               f"within {coarse:.2f} mV")
    say(BENCH, f"{cpu:.0f} CPU seconds in ngspice at {corner.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MonitorError, mismatch.MismatchError) as error:
        say(BENCH, f"failed: {error}")
        sys.exit(1)
