#!/usr/bin/env python3
"""Pump bench"""

import argparse
import copy
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import ngrun  # noqa: E402
from ngrun import ROOT, SimError, say  # noqa: E402

BENCH = "pump"
RTL = ROOT / "rtl" / "annex_tile_ctrl.sv"

T_REF_FRACTIONAL = 2e-9
T_REF_INTEGER = 8e-9
F_REF_INTEGER = 1 / T_REF_INTEGER

# lock window and the points of the offset sweep
LOCK_WINDOW = (0.20, 0.45)
SWEEP_STEP = 0.025
LOCK_POINT = 0.325

# zero-accumulator edge factor c for k = 1, 2 and 3
EDGE_FACTOR = {1: 1.5, 2: 1.0, 3: -0.5}
N_RANGE = (5, 6, 7)
FULL_SCALE = 31


class TableError(ValueError):
    pass


# offset table

def read_offset_table(text):
    """Offset codes of the RTL case table as {(N, k): signed code}, a positive code drawing current out of vctrl"""
    sink = re.search(r"offset_sink\s*=\s*\(k_code\s*==\s*2'd(\d)\)\s*\|\|\s*\(k_code\s*==\s*2'd(\d)\)", text)
    if not sink:
        raise TableError("no offset_sink assignment of the expected form")
    sink_k = {int(sink.group(1)), int(sink.group(2))}
    table = {}
    for match in re.finditer(r"\{2'd(\d),\s*2'd(\d)\}:\s*offset_magnitude\s*=\s*5'd(\d+);", text):
        n = 5 + int(match.group(1))
        k = int(match.group(2))
        code = int(match.group(3))
        if code > FULL_SCALE or (n, k) in table:
            raise TableError(f"bad or repeated entry for N = {n}, k = {k}")
        table[(n, k)] = code if k in sink_k else -code
    wanted = {(n, k) for n in N_RANGE for k in EDGE_FACTOR}
    missing = wanted - set(table)
    if missing:
        raise TableError(f"no code for {sorted(missing)}")
    return {key: table[key] for key in sorted(wanted)}


def target_fraction(n, k):
    """Offset current over fractional current that puts the zero-accumulator edge on time, positive out of vctrl"""
    return EDGE_FACTOR[k] / (4 * n + k)


def edge_error_ps(offset_out, fractional, n, k):
    """Zero-accumulator edge error in ps, positive late, from the current drawn out of vctrl and the fractional current"""
    offset_out = np.asarray(offset_out, dtype=float)
    fractional = np.asarray(fractional, dtype=float)
    if offset_out.shape != fractional.shape or offset_out.size == 0:
        raise ValueError("offset and fractional currents must be equal, non-empty arrays")
    if not np.all(np.isfinite(offset_out)) or not np.all(np.isfinite(fractional)):
        raise ValueError("current that is not finite")
    if np.any(fractional <= 0):
        raise ValueError("fractional current must be positive")
    return (offset_out / fractional - target_fraction(n, k)) * T_REF_FRACTIONAL * 1e12


def signed_worst(values):
    """Value of largest magnitude, with its sign"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no values, or a value that is not finite")
    return float(values[np.argmax(np.abs(values))])


def codes_from_ratio(sink_ratio, push_ratio):
    """Nearest code of every table entry for measured ratios of the offset LSB to the fractional current"""
    if not (0 < sink_ratio < 0.01 and 0 < push_ratio < 0.01):
        raise ValueError("ratio outside 0 to 0.01")
    table = {}
    for n in N_RANGE:
        for k in EDGE_FACTOR:
            target = target_fraction(n, k)
            ratio = sink_ratio if target > 0 else push_ratio
            code = round(abs(target) / ratio)
            if code > FULL_SCALE:
                raise ValueError(f"N = {n}, k = {k} needs code {code}, beyond full scale")
            table[(n, k)] = int(math.copysign(code, target))
    return table


# offset deck

def bits(code):
    """Levels of offset5 to offset0 for a signed code, offset5 high for a positive (sinking) code"""
    magnitude = abs(code)
    return [1 if code > 0 else 0] + [(magnitude >> bit) & 1 for bit in reversed(range(5))]


def offset_cases(table):
    """Named DC cases: the fractional up and down currents, full scale both ways and every table code"""
    cases = [("up", 1, 0, 0), ("down", 0, 1, 0),
             ("sink_full", 0, 0, FULL_SCALE), ("push_full", 0, 0, -FULL_SCALE)]
    for (n, k), code in table.items():
        cases.append((f"r{4 * n + k}", 0, 0, code))
    return cases


def offset_deck(cases, window=LOCK_WINDOW, step=SWEEP_STEP):
    levels = {"up": "up_on", "upb": "(1-up_on)", "dn": "dn_on", "dnb": "(1-dn_on)", "frac": "1"}
    levels.update({f"offset{bit}": f"b{bit}" for bit in range(6)})
    lines = ["Pump offset currents",
             ".options method=trap",
             ".param up_on=0 dn_on=0 " + " ".join(f"b{bit}=0" for bit in range(6)),
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Xbias en icp_ref vdd 0 constant_gm_bias",
             "Cw_icp_ref icp_ref 0 2f",
             f"Vctrl vctrl 0 {LOCK_POINT}"]
    lines += ngrun.driven_inputs(levels)
    lines += ["Xpump up upb dn dnb frac frac offset5 offset4 offset3 offset2 offset1 offset0 icp_ref vctrl vdd 0 charge_pump",
              ".control", "set wr_singlescale"]

    # sweep vctrl once for each case
    for name, up_on, dn_on, code in cases:
        lines.append(f"echo pump: offset case {name}")
        lines += [f"alterparam up_on={up_on}", f"alterparam dn_on={dn_on}"]
        lines += [f"alterparam b{5 - index}={level}" for index, level in enumerate(bits(code))]
        lines += ["reset", f"dc Vctrl {window[0]} {window[1] + step / 2:.4f} {step}",
                  f"wrdata offset_{name}.txt i(vctrl)"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_sweep(path, points):
    """vctrl and current into vctrl of one DC sweep written by wrdata"""
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 2) or not np.all(np.isfinite(data)):
        raise SimError(f"{path.name}: expected {points} rows of two numbers, got {data.shape}")
    return data[:, 0], data[:, 1]


def measure_offsets(corner, table):
    """Fractional current, LSB ratios and every table code's current over the window"""
    cases = offset_cases(table)
    ngrun.run(offset_deck(cases), corner, "pump_offset")
    points = int(round((LOCK_WINDOW[1] - LOCK_WINDOW[0]) / SWEEP_STEP)) + 1
    currents = {}
    for name, *_ in cases:
        vctrl, current = read_sweep(corner.workdir / f"offset_{name}.txt", points)
        currents[name] = current
    if not np.allclose(vctrl, np.linspace(LOCK_WINDOW[0], LOCK_WINDOW[1], points), atol=1e-6):
        raise SimError("offset sweep points are not the expected vctrl values")
    return vctrl, currents



# mode change recovery

RECOVERY_POINTS = (0.20, LOCK_POINT, 0.45)
RECOVERY_HOLD = 12e-9
RECOVERY_TOLERANCE = 0.01
RECOVERY_FINAL_SPAN = 1e-9
# The next frac edge couples into the currents before frac itself crosses half supply, so the
# last 0.1 ns before it are left out.
RECOVERY_GUARD = 0.1e-9
FRAC_RISE = 2e-9
RECOVERY_PROBES = ("@n.xpump.nsw_up[ids]", "@n.xpump.nsw_down[ids]")


def recovery_deck(hold=RECOVERY_HOLD):
    """Up and down currents into a held vctrl, both switches on, while frac rises and falls again"""
    fall = FRAC_RISE + hold
    stop = fall + hold
    ramp = 20e-12
    frac_in = (f"pwl(0 {{vdd}} {FRAC_RISE - ramp / 2:.4e} {{vdd}} {FRAC_RISE + ramp / 2:.4e} 0 "
               f"{fall - ramp / 2:.4e} 0 {fall + ramp / 2:.4e} {{vdd}})")
    lines = ["Pump current through the mode change",
             ".options method=trap",
             ".param vc=0.325",
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Xbias en icp_ref vdd 0 constant_gm_bias",
             "Cw_icp_ref icp_ref 0 2f",
             "Vctrl vctrl 0 {vc}",
             f"Vfrac_in frac_in 0 {frac_in}",
             "Xfrac_drive 0 vdd frac_in frac INVx1_ASAP7_75t_R",
             "Cw_frac frac 0 2f"]
    lines += ngrun.driven_inputs({"up": "1", "upb": "0", "dn": "1", "dnb": "0", "low": "0"})
    lines += ["Xpump up upb dn dnb frac frac low low low low low low icp_ref vctrl vdd 0 charge_pump",
              ".control", "set wr_singlescale"]

    # The output switches' own channel currents split the up and down currents, which share vctrl.
    # A save made before reset is dropped, and the currents then stay at their operating point.
    probes = f"v(frac) {RECOVERY_PROBES[0]} {RECOVERY_PROBES[1]}"
    for index, point in enumerate(RECOVERY_POINTS):
        lines += [f"echo pump: recovery at {point} V", f"alterparam vc={point}", "reset",
                  f"save {probes}", f"tran 1p {stop:.4e} 0 5p",
                  f"wrdata recovery{index}.txt {probes}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def waveform(t, values, name):
    """T and VALUES as float arrays, checked: equal, 16 or more points, rising time, finite"""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 16:
        raise ValueError(f"need equal time and {name} arrays of 16 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))) or np.any(np.diff(t) <= 0):
        raise ValueError(f"time must rise and every {name} must be finite")
    return t, values


def recovery_time(t, current, edge, end, tolerance=RECOVERY_TOLERANCE, span=RECOVERY_FINAL_SPAN,
                  guard=RECOVERY_GUARD):
    """Time from EDGE until CURRENT stays within TOLERANCE of its value over the last SPAN before END.

    The last GUARD before END belongs to the next edge and is left out.

    Returns the recovery time and the final and initial currents (means over SPAN after and before)."""
    t, current = waveform(t, current, "current")
    if not (t[0] + span <= edge < end - span - guard and end <= t[-1] + 1e-15 and guard >= 0):
        raise ValueError("the edge and the end must leave a span on both sides inside the waveform")
    end -= guard

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 4:
            raise ValueError("too few points to average")
        return float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    final = mean(end - span, end)
    initial = mean(edge - span, edge)
    if final <= 0 or initial <= 0:
        raise ValueError("current must flow the same way before and after the edge")
    if abs(final - initial) < 10 * tolerance * final:
        raise ValueError("the current does not change at the edge")
    if edge > end - 2 * span or abs(mean(end - 2 * span, end - span) - final) > tolerance / 2 * final:
        raise ValueError("the current is still moving at the end of the window")

    # last point outside the band, and where the current enters it
    after = (t > edge) & (t <= end)
    times, values = t[after], current[after]
    outside = np.abs(values - final) > tolerance * final
    if np.any(outside[times >= end - span]):
        raise ValueError("the current has not settled by the end of the window")
    if not np.any(outside):
        return 0.0, final, initial
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= times.size:
        raise ValueError("the current has not settled by the end of the window")
    error = np.abs(values[last:last + 2] - final) - tolerance * final
    entry = times[last] + (times[last + 1] - times[last]) * error[0] / (error[0] - error[1])
    return float(entry - edge), final, initial


def read_recovery(path):
    """Time, frac, and the up and down currents into vctrl of one recovery run"""
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise SimError(f"{path.name}: expected rows of time, frac and two currents, got {data.shape}")
    # The up switch is a PMOS, whose channel current is negative from drain to source.
    return data[:, 0], data[:, 1], -data[:, 2], data[:, 3]


def recovery_figures(runs, vdd, hold=RECOVERY_HOLD):
    """Recovery of each direction, the worse one, and the ratio of the two modes' currents.

    RUNS maps each vctrl point to time, frac and the up and down currents into vctrl."""
    if not runs:
        raise ValueError("no recovery runs")
    worst = {"rise": [], "fall": []}
    ratios = []
    for point, (t, frac, up, down) in sorted(runs.items()):
        rises = measure.crossings(t, frac, vdd / 2)
        falls = measure.crossings(t, frac, vdd / 2, rising=False)
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            raise ValueError(f"at {point} V frac does not rise once and then fall once")
        for current in (up, down):
            rise_time, fractional, _ = recovery_time(t, current, rises[0], falls[0])
            fall_time, integer, _ = recovery_time(t, current, falls[0], min(t[-1], falls[0] + hold))
            worst["rise"].append(rise_time)
            worst["fall"].append(fall_time)
            ratios.append(fractional / integer)
    figures = {"recovery_rise_ns": max(worst["rise"]) * 1e9, "recovery_fall_ns": max(worst["fall"]) * 1e9}
    figures["recovery_ns"] = max(figures.values())
    figures["mode_ratio_min"] = min(ratios)
    figures["mode_ratio_max"] = max(ratios)
    return figures


def measure_recovery(corner, hold=RECOVERY_HOLD):
    ngrun.run(recovery_deck(hold), corner, "pump_recovery")
    runs = {point: read_recovery(corner.workdir / f"recovery{index}.txt")
            for index, point in enumerate(RECOVERY_POINTS)}
    return recovery_figures(runs, corner.vdd, hold)


# static phase error deck

FIRST_EDGE = 1e-9
RELEASE = 0.6e-9
ENABLE = 0.3e-9
LEAK_SAMPLE = 0.2e-9
SKEWS = (-8e-12, 8e-12)
CHARGE_WINDOW = (-0.4e-9, 1.6e-9)
# A seed's run holds each compared edge's pulses in a window of 0.7 ns and clocks the divide-by-4
# counters on uncompared edges 0.5 ns apart just after it, so each run is 3.8 ns long where it was
# 7.6. The full-period run keeps the reference's own spacing for the ripple.
SEED_WINDOW = (-0.1e-9, 0.6e-9)
COUNT_GAP = 0.1e-9
COUNT_SPACING = 0.5e-9
SEEDS = range(1, 31)
MISMATCH_CELLS = ["mode_divider", "pfd", "charge_pump", "loop_filter"]
# reltol and node shunt, tried in turn until the operating point converges
SETTINGS = (("1e-4", "1e12"), ("1e-4", "1e11"), ("1e-4", "1e10"), ("1e-3", "1e12"), ("1e-3", "1e10"))
# A failed operating point costs about 20 CPU s, and most seeds failed 1 Tohm and 100 Gohm, so the
# seeds start at 10 Gohm.
SEED_SETTINGS = SETTINGS[2:]


def clock_pwl(edges, period, ramp=20e-12):
    """PWL text of a clock from rising-edge times, high for half the period or half the gap to the next edge"""
    points = ["0 0"]
    for index, edge in enumerate(edges):
        gap = edges[index + 1] - edge if index + 1 < len(edges) else period
        fall = edge + min(period, gap) / 2
        points += [f"{edge - ramp / 2:.6e} 0", f"{edge + ramp / 2:.6e} {{vdd}}",
                   f"{fall - ramp / 2:.6e} {{vdd}}", f"{fall + ramp / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def comparison_times(count):
    """Reference edges that the divide-by-4 passes, one an integer period"""
    return [FIRST_EDGE + index * T_REF_INTEGER for index in range(count)]


def edge_times(count, fractional=False, full_period=False):
    """Reference edges of a static deck, with the group of each, and the edges that the detector compares.

    In integer mode the three uncompared edges of a group follow just after the compared edge's
    window, 0.5 ns apart, unless the run must hold whole reference periods."""
    edges, groups, compared = [], [], []
    at = FIRST_EDGE
    for group in range(count):
        compared.append(at)
        if fractional:
            offsets = [0.0]
        elif full_period:
            offsets = [index * T_REF_FRACTIONAL for index in range(4)]
        else:
            offsets = [0.0] + [SEED_WINDOW[1] + COUNT_GAP + index * COUNT_SPACING for index in range(3)]
        edges += [at + offset for offset in offsets]
        groups += [group] * len(offsets)
        at += T_REF_FRACTIONAL if fractional else offsets[-1] + (T_REF_FRACTIONAL if full_period else COUNT_SPACING)
    return edges, groups, compared


def charge_window(fractional=False, full_period=False):
    return CHARGE_WINDOW if fractional or full_period else SEED_WINDOW


def static_deck(skews, lock_point=LOCK_POINT, full_period=False, setting=SETTINGS[0], fractional=False,
                vtap_level=None):
    # fb follows ref by one skew through each group
    ref, groups, compared = edge_times(len(skews), fractional, full_period)
    fb = [edge + skews[group] for edge, group in zip(ref, groups)]
    window = charge_window(fractional, full_period)
    stop = compared[-1] + (T_REF_INTEGER + window[0] if full_period else window[1])

    # Every node has a shunt to ground, 1 Tohm unless the operating point needs less.
    lines = ["Pump static phase error",
             f".options method=trap reltol={setting[0]} chgtol=1e-16 rshunt={setting[1]}",
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Xbias en icp_ref vdd 0 constant_gm_bias",
             "Cw_icp_ref icp_ref 0 2f",
             "Cw_monitor_vtap monitor_vtap 0 2f"]

    # window monitor with its sample held low, both codes at 16 and its preset buffer parked
    lines += ["Vsample_in sample_in 0 {vdd}",
              "Xsample 0 vdd sample_in sample INVx1_ASAP7_75t_R", "Cw_sample sample 0 2f",
              "Xmon vctrl sample vdd 0 0 0 0 vdd 0 0 0 0 low vctrl_high vctrl_low follow monitor_vtap vdd 0 "
              "window_monitor",
              "Cw_vctrl_high vctrl_high 0 2f", "Cw_vctrl_low vctrl_low 0 2f", "Cw_follow follow 0 2f"]

    # clocks, start and enable through kit inverters
    lines += [f"Vrefsrc refsrc 0 {clock_pwl(ref, T_REF_FRACTIONAL)}",
              f"Vfbsrc fbsrc 0 {clock_pwl(fb, T_REF_FRACTIONAL)}",
              f"Vstart start_in 0 {{vdd}}" if fractional else
              f"Vstart start_in 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 20e-12:.4e} 0)",
              f"Venable enable_in 0 pwl(0 {{vdd}} {ENABLE:.4e} {{vdd}} {ENABLE + 20e-12:.4e} 0)"]
    for name in ("ref", "fb"):
        lines += [f"X{name}1 0 vdd {name}src {name}b INVx1_ASAP7_75t_R",
                  f"X{name}2 0 vdd {name}b {name} INVx1_ASAP7_75t_R",
                  f"Cw_{name}b {name}b 0 0.15f", f"Cw_{name} {name} 0 2f"]
    lines += ["Xstart 0 vdd start_in start_n INVx1_ASAP7_75t_R", "Cw_start_n start_n 0 2f",
              "Xenable 0 vdd enable_in pfd_en INVx1_ASAP7_75t_R", "Cw_pfd_en pfd_en 0 2f"]
    lines += ngrun.driven_inputs({"int_mode": "0" if fractional else "1", "low": "0"})

    # detector path, pump and filter
    # Vcharge is an ammeter for the pump's charge. With preset low the buffer is off and vtap floats on
    # its wiring, and Vtap_in takes any current that reaches the filter through vtap.
    lines += ["Xmode ref fb int_mode start_n pfd_ref pfd_fb vdd 0 mode_divider",
              "Xpfd pfd_ref pfd_fb pfd_en up upb dn dnb vdd 0 pfd",
              "Xfrac 0 vdd int_mode frac INVx1_ASAP7_75t_R",
              "Xpump up upb dn dnb frac frac low low low low low low icp_ref vpump vdd 0 charge_pump",
              "Vcharge vpump vctrl 0",
              "Vtap_in vtap filter_vtap 0",
              "Xfilter vctrl frac low filter_vtap vdd 0 loop_filter"]
    for net in ("pfd_ref", "pfd_fb", "up", "upb", "dn", "dnb", "frac", "vctrl", "vtap"):
        lines.append(f"Cw_{net} {net} 0 2f")
    # vtap starts where the filter alone leaves it, because at ff the fractional deck found no
    # operating point with vtap floating. It floats from then on.
    vtap_level = lock_point if vtap_level is None else vtap_level
    lines.append(f".ic v(vctrl)={lock_point} v(xfilter.nz)={lock_point} v(vtap)={vtap_level:.6g}")

    # The 5 ps step limit and chgtol of 0.1 aC hold each comparison's charge to about 0.1 ps of skew.
    lines.append(f".tran 1p {stop:.6e} 0 5p")
    lines.append(f".meas tran i_charge find i(vcharge) at={LEAK_SAMPLE:.4e}")
    lines.append(f".meas tran i_leak_tap avg i(vtap_in) from=0 to={stop:.6e}")
    for index, edge in enumerate(compared):
        start, end = edge + window[0], edge + window[1]
        lines.append(f".meas tran q{index} integ i(vcharge) from={start:.6e} to={end:.6e}")
    if full_period:
        lines += [".control", "set wr_singlescale", "run",
                  "wrdata static_wave.txt v(vctrl)", ".endc"]
    lines.append(".end")
    return "\n".join(lines)


LEAK_MEASURES = ("i_leak_c1", "i_leak_c2", "i_leak_tap")
LEAK_LIMIT = 1e-6


def leak_deck(lock_point=LOCK_POINT, setting=SETTINGS[0], fractional=False):
    """The filter alone with preset low, vtap floating and both capacitor nodes held at the lock point"""
    lines = ["Filter leakage with preset low",
             f".options reltol={setting[0]} rshunt={setting[1]}",
             "Vdd vdd 0 {vdd}"]
    lines += ngrun.driven_inputs({"frac": "1" if fractional else "0", "low": "0"})
    lines += ["Xfilter vctrl frac low vtap vdd 0 loop_filter",
              "Cw_vtap vtap 0 2f",
              f"Vc1 vctrl 0 {lock_point}",
              f"Vc2 xfilter.nz 0 {lock_point}",
              ".control",
              # Read the currents 20 ps into a transient. With 10 Gohm on every node the operating
              # point of one seed at ss gave vc1 -0.67 mA, while its first transient steps gave -0.21 nA.
              "tran 1p 20p",
              "let last = length(time) - 1",
              "let leak_c1 = i(vc1)[last]", "let leak_c2 = i(vc2)[last]", "let rest = v(vtap)[last]",
              "echo i_leak_c1 = $&leak_c1", "echo i_leak_c2 = $&leak_c2", "echo vtap_rest = $&rest",
              ".endc", ".end"]
    return "\n".join(lines)


def filter_leakage(found):
    """Current into the filter's capacitor nodes with preset low: the filter's own leakage into
    both nodes and whatever reaches the filter through vtap"""
    values = [found.get(name) for name in LEAK_MEASURES]
    if any(value is None or not math.isfinite(value) for value in values):
        raise ValueError("a leakage measure is missing or not finite")
    # Microamperes would be a failed solution, not a leakage.
    if any(abs(value) > LEAK_LIMIT for value in values):
        raise ValueError(f"a leakage measure of {max(map(abs, values)):.3e} A is beyond {LEAK_LIMIT:g} A")
    return float(sum(values))


def period_charges(window_charges, charge_current, leak_current, ring_current, period=T_REF_INTEGER,
                   window=CHARGE_WINDOW):
    """Net charge into the filter over a whole comparison period for each window charge.

    The window holds the pulses; for the rest of the period the pump's idle current at the operating
    point stands in, and the preset leakage less the ring's input current flows all period."""
    window_charges = np.asarray(window_charges, dtype=float)
    rest = period - (window[1] - window[0])
    values = [charge_current, leak_current, ring_current]
    if window_charges.size == 0 or not all(math.isfinite(v) for v in values) or rest < -1e-15:
        raise ValueError("missing charge or current, or a period shorter than the charge window")
    return window_charges + charge_current * rest + (leak_current - ring_current) * period


def zero_crossing(skews, charges):
    """Skew at which the net charge is zero, by a straight line through the points, and the slope"""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.shape != charges.shape:
        raise ValueError("need two or more skews, each with a charge")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("skew or charge that is not finite")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise ValueError(f"charge does not rise with skew (slope {slope:.3e})")
    return -intercept / slope, slope


def worst_and_3sigma(values):
    """Largest magnitude, and |mean| + 3 sigma (sample deviation), of per-seed values"""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    return float(np.max(np.abs(values))), float(abs(values.mean()) + 3 * values.std(ddof=1))


def run_static(corner, name, netlist, ring_current, skews=SKEWS, full_period=False, fractional=False,
               settings=SETTINGS):
    """Static phase error of one netlist: skew of zero net charge, the slope, and the measures"""
    # Seven seeds at tt find no operating point with 1 Tohm on every node, and 100 or 10 Gohm
    # finds one (10 Gohm moves the nominal static error by 0.04 ps at tt). The nominal deck and
    # most seeds at ff need reltol 1e-3, which moves the nominal error at tt by 0.002 ps but
    # gives a charge slope 14 % low.
    # The filter's own leakage and vtap's resting level come from an operating point of the same
    # netlist, so a seed's filter carries its own mismatch, at the setting of the transient. A second
    # filter in the transient deck stopped the nominal operating point at ff.
    for setting in settings:
        try:
            log = ngrun.run(leak_deck(setting=setting, fractional=fractional), corner, f"{name}_leak",
                            netlist=netlist)
            leak = ngrun.measures(log, ["i_leak_c1", "i_leak_c2", "vtap_rest"])
            deck = static_deck(skews, full_period=full_period, setting=setting, fractional=fractional,
                               vtap_level=leak["vtap_rest"])
            log = ngrun.run(deck, corner, name, netlist=netlist)
            break
        except SimError as error:
            if "operating point" not in str(error) or setting == settings[-1]:
                raise
            say(BENCH, f"{name}: no operating point with reltol {setting[0]} and {setting[1]} ohm "
                       "on every node, trying the next setting")
    found = ngrun.measures(log, ["i_charge", "i_leak_tap"] + [f"q{index}" for index in range(len(skews))])
    found.update(leak)
    found["i_leak"] = filter_leakage(found)
    window = [found[f"q{index}"] for index in range(len(skews))]
    period = T_REF_FRACTIONAL if fractional else T_REF_INTEGER
    charges = period_charges(window, found["i_charge"], found["i_leak"], ring_current, period,
                             charge_window(fractional, full_period))
    skew, slope = zero_crossing(skews, charges)
    return skew, slope, found


# reference spur

def fundamental(t, v, period):
    """Amplitude of the component at 1/PERIOD over one period of V, after removing the straight line from end to end"""
    t, v = waveform(t, v, "value")
    if abs((t[-1] - t[0]) - period) > 1e-3 * period:
        raise ValueError("the waveform must span exactly one period")
    v = v - (v[0] + (v[-1] - v[0]) * (t - t[0]) / (t[-1] - t[0]))
    phase = np.exp(-2j * np.pi * (t - t[0]) / period)
    return float(abs(2 * np.trapezoid(v * phase, t) / period))


def spur_dbc(kvco_hz_per_v, ripple_v, f_ref=F_REF_INTEGER):
    """Sideband of a narrow-band FM by a sine of RIPPLE_V on vctrl, 20 log10(Kvco V1 / (2 f_ref))"""
    if kvco_hz_per_v <= 0 or ripple_v <= 0 or f_ref <= 0:
        raise ValueError("gain, ripple and reference frequency must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * f_ref))


def ripple_at_lock(skews, charges, work):
    """Ripple at the reference frequency on vctrl, from the two full-period runs weighted to zero net charge"""
    weight = charges[1] / (charges[1] - charges[0])
    data = np.loadtxt(work / "static_wave.txt", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 100:
        raise SimError("static_wave.txt is not a table of time and vctrl")
    t, v = data[:, 0], data[:, 1]
    grid = np.linspace(0, T_REF_INTEGER, 801)
    waves = []
    for edge in comparison_times(len(skews)):
        start = edge + CHARGE_WINDOW[0]
        if t[-1] < start + T_REF_INTEGER - 1e-12:
            raise SimError("the full-period run stopped before the last period ended")
        waves.append(np.interp(start + grid, t, v))
    locked = weight * waves[0] + (1 - weight) * waves[1]
    return fundamental(grid, locked, T_REF_INTEGER)


# ring gain at the lock point

SPUR_RATIO = 32
RING_POINTS = (0.20, 0.2625, 0.325, 0.3875, 0.45)
RING_SETTLE = 0.5e-9
RING_SPAN = 2.4e-9


def ring_deck(band):
    segment = RING_SETTLE + RING_SPAN
    steps = [f"0 {RING_POINTS[0]}"]
    for index, (before, after) in enumerate(zip(RING_POINTS, RING_POINTS[1:]), start=1):
        at = index * segment
        steps.append(f"{at:.4e} {before} {at + 20e-12:.4e} {after}")
    lines_high = ["vdd" if band > line else "0" for line in reversed(range(15))]
    return "\n".join([
        f"Ring gain, band {band}",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 pwl({' '.join(steps)})",
        f"Xring vctrl {' '.join(lines_high)} outp outn vdd 0 ring_vco",
        "Xloadp 0 vdd outp yp INVx1_ASAP7_75t_R",
        "Xloadn 0 vdd outn yn INVx1_ASAP7_75t_R",
        "Cwp outp 0 {2f*wire_load}", "Cwn outn 0 {2f*wire_load}", "Cwc vctrl 0 2f",
        "Cyp yp 0 0.5f", "Cyn yn 0 0.5f",
        ".ic v(xring.p1)=0 v(xring.n1)={vdd}",
        f".tran 1p {len(RING_POINTS) * segment:.4e} 0 2p uic",
        ".control", "set wr_singlescale", "run", "wrdata ring_gain.txt v(outp) i(vctrl)", ".endc",
        ".end"])


def ring_curve(t, outp, current, vdd):
    """Frequency and mean current into vctrl on each plateau, over whole cycles"""
    edges = measure.crossings(t, outp, vdd / 2)
    segment = RING_SETTLE + RING_SPAN
    freqs, currents = [], []
    for index in range(len(RING_POINTS)):
        start = index * segment + RING_SETTLE
        inside = edges[(edges > start) & (edges < start + RING_SPAN)]
        if inside.size < 3:
            raise SimError(f"ring did not oscillate at vctrl = {RING_POINTS[index]} V")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        span = (t >= inside[0]) & (t <= inside[-1])
        currents.append(np.trapezoid(current[span], t[span]) / (t[span][-1] - t[span][0]))
    return np.array(freqs), np.array(currents)


def lock_on_curve(points, freqs, target):
    """vctrl that reaches TARGET on a rising curve, and the slope there from a quadratic through the nearest three points"""
    points = np.asarray(points, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequency does not rise with vctrl")
    if not freqs[0] <= target <= freqs[-1]:
        return None, None
    vlock = float(np.interp(target, freqs, points))
    centre = int(np.clip(np.argmin(np.abs(points - vlock)), 1, len(points) - 2))
    fit = np.polyfit(points[centre - 1:centre + 2], freqs[centre - 1:centre + 2], 2)
    return vlock, float(np.polyval(np.polyder(fit), vlock))


def ring_gain(corner, target):
    """Band, lock point, Kvco and the ring's mean input current for a channel, stepping the band toward it"""
    band = 12
    tried = set()
    while band not in tried:
        tried.add(band)
        say(BENCH, f"ring band {band} over the window, {corner.name}")
        ngrun.run(ring_deck(band), corner, f"ring_band{band}")
        data = np.loadtxt(corner.workdir / "ring_gain.txt", ndmin=2)
        if data.ndim != 2 or data.shape[1] != 3:
            raise SimError("ring_gain.txt is not a table of time, outp and the vctrl current")
        freqs, currents = ring_curve(data[:, 0], data[:, 1], -data[:, 2], corner.vdd)
        say(BENCH, f"band {band}: " + " ".join(f"{f / 1e9:.3f}" for f in freqs) + " GHz")
        vlock, kvco = lock_on_curve(RING_POINTS, freqs, target)
        if vlock is not None:
            ring_current = float(np.interp(vlock, RING_POINTS, currents))
            return band, vlock, kvco, ring_current
        # Adjacent bands are about 7.5 % apart, so step by the estimate and by one band at least.
        estimate = round(math.log(target / freqs[len(freqs) // 2]) / math.log(1.075))
        band = min(15, max(0, band + (estimate if estimate != 0 else (1 if target > freqs[-1] else -1))))
    raise SimError(f"no band reaches {target / 1e9:.3f} GHz inside the window")


# bench

def offset_figures(vctrl, currents, table):
    """Printed figures of the offset sweep, and the worst zero-accumulator edge error"""
    fractional = (currents["up"] - currents["down"]) / 2
    centre = int(np.argmin(np.abs(vctrl - LOCK_POINT)))
    sink = -currents["sink_full"] / FULL_SCALE / fractional
    push = currents["push_full"] / FULL_SCALE / fractional
    figures = {"fractional_ua": fractional[centre] * 1e6,
               "sink_ratio": float(sink.mean()),
               "sink_ratio_spread_pct": float(100 * (sink.max() - sink.min()) / sink.mean()),
               "push_ratio": float(push.mean()),
               "push_ratio_spread_pct": float(100 * (push.max() - push.min()) / push.mean())}
    # step of the table's own codes, which the code rule uses
    steps = {1: [], -1: []}
    for (n, k), code in table.items():
        if code != 0:
            steps[int(math.copysign(1, code))].append(float((-currents[f"r{4 * n + k}"] / code / fractional).mean()))
    if not steps[1] or not steps[-1]:
        raise ValueError("the table needs a sinking and a pushing code")
    figures["sink_code_ratio"] = float(np.mean(steps[1]))
    figures["push_code_ratio"] = float(np.mean(steps[-1]))
    errors = []
    for (n, k), code in table.items():
        name = f"r{4 * n + k}"
        error = signed_worst(edge_error_ps(-currents[name], fractional, n, k))
        figures[f"offset_{name}_ua"] = currents[name][centre] * 1e6
        figures[f"edge_error_{name}_ps"] = error
        errors.append(error)
    figures["offset_edge_error_ps"] = max(abs(e) for e in errors)
    return figures


def seed_corner(corner, seed):
    clone = copy.copy(corner)
    clone.workdir = corner.workdir / f"seed{seed}"
    clone.workdir.mkdir(parents=True, exist_ok=True)
    return clone


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pair_figures(pair_skew, pair_slope, offsets):
    """Edge shift of an equal pulse pair in fractional mode, and the worst code's edge error with it added"""
    errors = [value for name, value in offsets.items() if name.startswith("edge_error_")]
    if not errors or not all(math.isfinite(e) for e in errors) or not math.isfinite(pair_skew):
        raise ValueError("no edge errors of the codes, or a value that is not finite")
    if pair_slope <= 0:
        raise ValueError("fractional charge slope is not positive")
    shift = pair_skew * 1e12
    return {"pair_edge_error_ps": shift, "icp_frac_ua": pair_slope * 1e6,
            "offset_pair_edge_error_ps": max(abs(error + shift) for error in errors)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    for name in ("vdd", "temp", "rscale", "cscale"):
        parser.add_argument(f"--{name}", type=float, default=None, help="move one setting off the corner")
    parser.add_argument("--jobs", type=int, default=1, help="seeds simulated at once")
    parser.add_argument("--codes", nargs=2, type=float, metavar=("SINK", "PUSH"),
                        help="print the case table for these LSB ratios and stop")
    parser.add_argument("--offsets-only", action="store_true", help="measure the offset codes alone")
    parser.add_argument("--mismatch", default=",".join(MISMATCH_CELLS),
                        help="cells that carry mismatch, to split the static error by block")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, to split by block")
    args = parser.parse_args()
    if args.codes:
        for (n, k), code in codes_from_ratio(*args.codes).items():
            print(f"N = {n}, k = {k}, ratio {4 * n + k}: code {abs(code)}, {'sink' if code > 0 else 'push'}")
        return 0
    if args.corner:
        corner = ngrun.Corner(args.corner, args.vdd, args.temp, args.rscale, args.cscale)
    else:
        corner = ngrun.Corner()
    say(BENCH, f"at {corner.point()}")
    start = mark = cpu_seconds()

    def stage_done(text):
        nonlocal mark
        now = cpu_seconds()
        say(BENCH, f"{text} took {now - mark:.1f} CPU s")
        mark = now

    # offset codes of the table
    table = read_offset_table(RTL.read_text())
    say(BENCH, f"offset currents of {len(table)} table codes over {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]} V, {corner.name}")
    vctrl, currents = measure_offsets(corner, table)
    offsets = offset_figures(vctrl, currents, table)
    print_figures(offsets)
    stage_done("offset sweeps")
    if args.offsets_only:
        return 0

    # current through the mode change
    say(BENCH, f"up and down currents as frac rises and falls, at {', '.join(map(str, RECOVERY_POINTS))} V, {corner.name}")
    print_figures(measure_recovery(corner))
    stage_done("mode change runs")

    # ring gain at the top channel
    target = SPUR_RATIO * F_REF_INTEGER
    band, vlock, kvco, ring_current = ring_gain(corner, target)
    print_figures({"spur_band": band, "spur_vctrl_v": vlock, "kvco_ghz_per_v": kvco / 1e9,
                   "ring_input_na": ring_current * 1e9})
    stage_done("ring gain")

    # nominal static error and ripple
    netlist = corner.netlist if corner.under_signoff else ngrun.own_netlist(static_deck(SKEWS))
    say(BENCH, f"static error without mismatch, two full periods, {corner.name}")
    skew, slope, found = run_static(corner, "static_nominal", netlist, ring_current, full_period=True)
    charges = period_charges([found["q0"], found["q1"]], found["i_charge"], found["i_leak"], ring_current)
    idle = found["i_charge"] + found["i_leak"] - ring_current
    ripple = ripple_at_lock(SKEWS, charges, corner.workdir)
    print_figures({"preset_leak_na": found["i_leak"] * 1e9, "static_error_nominal_ps": skew * 1e12,
                   "icp_int_ua": slope * 1e6,
                   "leakage_error_ps": -idle * T_REF_INTEGER / slope * 1e12,
                   "ripple_uv": ripple * 1e6, "spur_dbc": spur_dbc(kvco, ripple)})
    stage_done("nominal run")

    # equal pulse pairs in fractional mode
    say(BENCH, f"equal pulse pairs in fractional mode, code 0, {corner.name}")
    pair_skew, pair_slope, _ = run_static(corner, "pair_fractional", netlist, ring_current, fractional=True)
    print_figures(pair_figures(pair_skew, pair_slope, offsets))
    stage_done("fractional pair run")

    # seeds
    cells = [cell for cell in args.mismatch.split(",") if cell]
    seeds = list(SEEDS)[:args.seeds]

    def one_seed(seed):
        text, count = mismatch.apply(netlist, cells, seed)
        result = run_static(seed_corner(corner, seed), "static_seed", text, ring_current,
                            settings=SEED_SETTINGS)
        say(BENCH, f"seed {seed}: {count} devices, static error {result[0] * 1e12:.3f} ps")
        return result[0]

    say(BENCH, f"static error over seeds {seeds[0]} to {seeds[-1]}, mismatch in {', '.join(cells)}, {corner.name}")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        errors = np.array(list(pool.map(one_seed, seeds)))
    worst, spread = worst_and_3sigma(errors * 1e12)

    # name a split run apart from the figures that sign-off judges
    prefix = "" if cells == MISMATCH_CELLS and len(seeds) == len(SEEDS) else "split_"
    print_figures({f"{prefix}static_error_mean_ps": errors.mean() * 1e12,
                   f"{prefix}static_error_sigma_ps": errors.std(ddof=1) * 1e12,
                   f"{prefix}static_error_ps": worst, f"{prefix}static_error_3sigma_ps": spread})

    stage_done(f"{len(seeds)} seeds")
    print_figures({"cpu_minutes": (cpu_seconds() - start) / 60})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, TableError, ValueError, mismatch.MismatchError, OSError) as error:
        say(BENCH, f"failed: {error}")
        sys.exit(1)
