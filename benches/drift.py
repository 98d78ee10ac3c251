#!/usr/bin/env python3
"""Drift of supply and temperature after calibration"""

import argparse
import copy
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from ngrun import ROOT, SimError, say  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import drift  # noqa: E402
from model.settle import ModelError  # noqa: E402

BENCH = "drift"
RATIOS = list(range(20, 33))
BANDS = drift.BANDS

# far ends of the specification's supply and temperature ranges
ENDS = [(0.665, 105.0), (0.735, 0.0)]

# Each band's curve is measured at the lower tap, vpreset and the upper tap of the supply in use.
# The loop runs between the taps, and the monitor trips just past one.
CURVE_FRACTIONS = [drift.LOW_FRACTION, drift.VPRESET_FRACTION, drift.HIGH_FRACTION]

# ring sweep timing: a step of vctrl or of the bank, a settling time, then a span that is timed
LEAD = 1.5e-9
# The count at vpreset keeps its 3 ps step, because the band search's choice can turn on a count.
VPRESET_STEP = 3e-12
SETTLE = 0.5e-9
SPAN = 1.0e-9

# Trips can step a channel this many bands from its calibrated band. The ff run from 0.735 V, 0 C
# to 0.665 V, 105 C stepped three.
REACH_BANDS = 3

# supply and temperature move over RAMP and then hold for HOLD
# A real drift is far slower. A 10 us ramp is still slow against the 5 MHz loop, which follows it,
# and keeps the model's runs short.
RAMP = 10e-6
HOLD = 1e-6

# preset through the buffer
# The buffer's enable rises half a reference cycle after the filter's switches close, so the
# deck starts both capacitors at a window tap and raises preset_en at BUFFER_ENABLE. At a 10 ps
# step limit the deck stopped with a too-small step 53 ps in, at a kit inverter's inner node.
BUFFER_ENABLE = 1e-9
BUFFER_RUN = 60e-9
BUFFER_STEP = 5e-12
BUFFER_SETTLED = 0.5e-3
PRESET_CODE = 16
C1_F = 0.26e-12
C2_F = 8.5e-12

# what-if fixed delays of the band step after the preset closes, in reference cycles, against the
# logic's delay from the band step
BAND_DELAYS = [0, 20]

# Loop values of the design, scaled by the corner's passives and supply. Icp follows vdd across
# the replica of R, so Icp R moves with vdd alone.
ICP_NOMINAL = 20e-6
C_BY_K = {0: 0.0, 1: 1.5, 2: 1.0, 3: -0.5}


class DriftError(SimError):
    pass


def at_condition(corner, vdd, temp, name):
    """A copy of the corner at another supply and temperature, working in its own folder"""
    header, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", corner.header, flags=re.M | re.I)
    header, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header, flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise DriftError(f"the corner's header holds {temps} .temp and {supplies} vdd lines, one of each expected")
    twin = copy.copy(corner)
    twin.header, twin.vdd, twin.temp = header, vdd, temp
    twin.workdir = corner.workdir / name
    twin.workdir.mkdir(parents=True, exist_ok=True)
    return twin


def condition_name(vdd, temp):
    return f"{vdd * 1000:.0f}mv_{temp:.0f}c"


def ring_deck(corner, points, title):
    vdd = corner.vdd
    segment = SETTLE + SPAN
    stop = LEAD + len(points) * segment

    # step vctrl through 100 ohm and C1, as the pump's output would drive it
    controls = ["Vdd vdd 0 {vdd}",
                f"Vset vset 0 {characterise._pwl([v for _, v in points], LEAD, segment)}",
                "Rset vset vctrl 100", "Cset vctrl 0 {0.26p*cscale}", "Cwset vctrl 0 2f"]
    for k in range(BANDS - 1):
        controls.append(f"Vs{k} seg{k} 0 "
                        f"{characterise._pwl([vdd if b > k else 0 for b, _ in points], LEAD, segment)}")
    lines = [title] + characterise._loaded_ring(corner, controls) + [
        ".options method=trap",
        f".tran 1p {stop * 1e12:.0f}p 0 {{step}} uic",
        ".control", "set wr_singlescale", "run", "wrdata ring_drift.txt v(outp)", ".endc", ".end"]
    return "\n".join(lines)


def ring_points(corner, points, name, slow=False, fastest_hz=characterise.FASTEST_HZ, step=None):
    """Frequency at each (band, vctrl) point of the loaded ring, and the CPU seconds.

    The step limit is STEP when it is given, or else gives the characteriser's steps a cycle at
    FASTEST_HZ, and a sweep that then runs faster is run again at its own limit."""
    seconds = 0.0
    fixed = step
    for attempt in range(2):
        # A fixed limit gets one finer retry, because at ff the vpreset sweep once stopped at 3 ps
        # with a too-small step at the ring's mirror node.
        steps = characterise.sweep_steps(fastest_hz) if fixed is None else [fixed, fixed * 2 / 3]
        step = steps[0]
        before = characterise.cpu_seconds()
        try:
            characterise.run_stepped(ring_deck(corner, points, f"Ring under drift, {len(points)} points"),
                                     corner, name, steps)
        finally:
            seconds += characterise.cpu_seconds() - before
        data = characterise._table(corner.workdir / "ring_drift.txt", 2)
        freqs = characterise.segment_frequencies(data[:, 0], data[:, 1], corner.vdd / 2, len(points),
                                                 LEAD, SETTLE, SPAN, slow)
        fastest = np.nanmax(freqs) if np.any(np.isfinite(freqs)) else 0.0
        if fixed is not None or fastest <= fastest_hz:
            return freqs, seconds
        say(BENCH, f"{name}: {fastest / 1e9:.3f} GHz is faster than the {step * 1e12:.1f} ps step "
                   f"limit allows, run again")
        fastest_hz = fastest
    raise DriftError(f"{name}: the sweep ran faster than its step limit twice")


def curve_points(vdd):
    return [round(fraction * vdd, 5) for fraction in CURVE_FRACTIONS]


def sweep_curves(corner, bands, known, name, estimate_hz=None):
    """Each band's curve at the supply's taps and vpreset; KNOWN holds points measured already.

    With ESTIMATE_HZ, a bound on each band's fastest point, the bands are split by speed into the
    characteriser's groups, one deck each with its own step limit."""
    vdd = corner.vdd
    if estimate_hz is None:
        groups = [(sorted(bands), characterise.FASTEST_HZ)]
    else:
        groups = characterise.speed_groups(sorted(bands), estimate_hz)
    found = dict(known)
    seconds = 0.0
    for group_index, (group, fastest) in enumerate(groups):
        points = []
        for index, band in enumerate(group):
            # Alternate the direction of the steps so that no step jumps across the range.
            levels = [v for v in curve_points(vdd) if (band, v) not in known]
            points += [(band, v) for v in (levels if index % 2 == 0 else levels[::-1])]
        if not points:
            continue
        freqs, spent = ring_points(corner, points, f"{name}{group_index}", slow=True, fastest_hz=fastest)
        seconds += spent
        found.update(zip(points, freqs))
    curves = {}
    for band in bands:
        v = curve_points(vdd)
        f = [found[(band, level)] for level in v]

        # Leave out a band too slow to time in one span. The model fails later if a trip needs it.
        if any(math.isnan(x) for x in f):
            say(BENCH, f"band {band} at {vdd} V is slower than one cycle a span, left out")
            continue
        if not all(x > 0 for x in f) or np.any(np.diff(f) <= 0):
            raise DriftError(f"band {band} at {corner.name}, {vdd} V: curve {f} does not rise with vctrl")
        curves[band] = (v, f)
    return curves, seconds


def switch_resistance(corner, name):
    """On-resistance of the filter's preset switches on C1 and on C2, each the larger from either
    tap to vpreset"""
    vdd = corner.vdd
    vp = drift.VPRESET_FRACTION * vdd
    taps = [drift.HIGH_FRACTION * vdd, drift.LOW_FRACTION * vdd]

    # C2's node is held at vctrl's level, so that no current flows through R
    lines = ["Filter preset switch", "Vdd vdd 0 {vdd}"]
    lines += ngrun.driven_inputs({"preset": 1, "frac": 0})
    lines += [f"Vladder vpreset 0 {vp:.5f}", f"Vtap vctrl 0 {taps[0]:.5f}",
              f"Vzero xfilter.nz 0 {taps[0]:.5f}",
              "Xfilter vctrl frac preset vpreset vdd 0 loop_filter",
              ".control"]
    for index, tap in enumerate(taps):
        lines += [f"alter vtap dc = {tap:.5f}", f"alter vzero dc = {tap:.5f}", "op",
                  f"let current{index} = i(vtap)", f"echo switch_current{index} = $&current{index}",
                  f"let second{index} = i(vzero)", f"echo second_current{index} = $&second{index}"]
    lines += [".endc", ".end"]
    log = ngrun.run("\n".join(lines), corner, name)
    names = [f"{kind}_current{index}" for kind in ("switch", "second") for index in range(2)]
    found = ngrun.measures(log, names)
    resistances = {}
    for kind in ("switch", "second"):
        for index, tap in enumerate(taps):
            current = found[f"{kind}_current{index}"]
            # i(vtap) is the current into the source's positive node, so vctrl above vpreset draws it negative
            if current * (tap - vp) >= 0:
                raise DriftError(f"preset switch current {current:.3e} A has the wrong sign at {tap:.3f} V")
            resistances[kind] = max(resistances.get(kind, 0.0), abs((tap - vp) / current))
    return resistances["switch"], resistances["second"]


def effective_resistance(t, v, capacitance, start=0.0):
    """Resistance that would take CAPACITANCE from V's first value to within 1/e of its step toward
    V's final value in the time V takes from START"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not np.all(np.isfinite(v)):
        raise DriftError("the buffer's waveform is garbled")
    final = v[-1]
    tail = v[t >= t[-1] - 5e-9]
    if np.ptp(tail) > BUFFER_SETTLED:
        raise DriftError(f"the buffer's output still moves {np.ptp(tail) * 1e3:.2f} mV in the run's last 5 ns")
    step = v[0] - final
    if abs(step) < 20e-3:
        raise DriftError(f"the buffer's output starts only {step * 1e3:.1f} mV from where it settles")
    inside = np.nonzero((t >= start) & (np.abs(v - final) <= abs(step) / math.e))[0]
    if inside.size == 0:
        raise DriftError("the buffer's output never comes within 1/e of its step")
    return (t[inside[0]] - start) / capacitance


def source_resistance(path_ohm, switch_ohm, c1, c2):
    """Buffer's share of a preset path whose C2 node reaches 1/e of its step in PATH_OHM (C1 + C2).

    The C1 switch is scaled to the C2 switch by C2/C1, so the two switches act as one of
    SWITCH_OHM C2/(C1 + C2) into C1 + C2."""
    share = path_ohm - switch_ohm * c2 / (c1 + c2)
    if not share > 0:
        raise DriftError(f"a preset path of {path_ohm:.0f} ohm leaves nothing for the buffer beside a "
                         f"{switch_ohm:.0f} ohm switch")
    return share


def buffer_resistance(corner, name, switch_ohm):
    """Effective source resistance of the window monitor's preset buffer at code 16, from the
    slower of two presets through the filter's own switches that start at the window taps"""
    vdd = corner.vdd
    vp = drift.VPRESET_FRACTION * vdd
    taps = [drift.HIGH_FRACTION * vdd, drift.LOW_FRACTION * vdd]
    codes = {f"tap{k}": (PRESET_CODE >> k) & 1 for k in range(5)}
    codes.update({f"track{k}": (PRESET_CODE >> k) & 1 for k in range(5)})
    codes.update(sample=0, preset=1, frac=1)
    tap_ports = " ".join(f"tap{k}" for k in reversed(range(5)))
    track_ports = " ".join(f"track{k}" for k in reversed(range(5)))
    lines = ["Preset buffer", "Vdd vdd 0 {vdd}", f"Vsense sense 0 {vp:.5f}"]
    lines += ngrun.driven_inputs(codes)
    lines += [f"Venable_in enable_in 0 pwl(0 {{vdd}} {BUFFER_ENABLE:.3e} {{vdd}} {BUFFER_ENABLE + 20e-12:.3e} 0)",
              "Xenable_drive 0 vdd enable_in preset_en INVx1_ASAP7_75t_R", "Cw_preset_en preset_en 0 2f"]

    # one monitor and filter for each starting tap
    for index in range(2):
        lines += [f"Xmon{index} sense sample {tap_ports} {track_ports} preset_en high{index} low{index} "
                  f"follow{index} vtap{index} vdd 0 window_monitor",
                  f"Xfilter{index} vctrl{index} frac preset vtap{index} vdd 0 loop_filter",
                  f"Cw_vtap{index} vtap{index} 0 2f", f"Cw_vctrl{index} vctrl{index} 0 2f"]
    lines += [".ic " + " ".join(f"v(vctrl{index})={tap:.5f} v(xfilter{index}.nz)={tap:.5f}"
                                for index, tap in enumerate(taps)),
              ".options method=trap",
              f".tran 1p {BUFFER_RUN:.3e} 0 {BUFFER_STEP:.0e}",
              ".control", "set wr_singlescale", "run",
              "wrdata buffer.txt v(xfilter0.nz) v(xfilter1.nz)", ".endc", ".end"]
    ngrun.run("\n".join(lines), corner, name)
    data = np.loadtxt(corner.workdir / "buffer.txt")
    if data.ndim != 2 or data.shape[1] != 3:
        raise DriftError(f"the buffer run wrote {data.shape} values, three columns expected")
    c1, c2 = C1_F * corner.cscale, C2_F * corner.cscale
    paths = [effective_resistance(data[:, 0], data[:, 1 + index], c1 + c2) for index in range(2)]
    return source_resistance(max(paths), switch_ohm, c1, c2), paths


def loop_parameters(corner):
    """Pump, filter and delay values for the model's loop: the design's, scaled to the corner"""
    icp = ICP_NOMINAL * corner.vdd / 0.70 / corner.rscale
    return {"filter": {"r_int_ohm": 21.6e3 * corner.rscale, "r_frac_ohm": 5.4e3 * corner.rscale,
                       "c1_f": 0.26e-12 * corner.cscale, "c2_f": 8.5e-12 * corner.cscale,
                       "hold_s": 4.7e-9 * corner.rscale * corner.cscale},
            "pump": {"icp_int_a": icp, "icp_frac_a": 4 * icp, "leak_int_a": 0.0, "on_time_s": 30e-12,
                     "offset_a": {str(r): -4 * icp * C_BY_K[r % 4] / r + 0.0 for r in RATIOS}},
            "delays": {"divider_s": 35e-12},
            "ring": {"channels": {}, "curves": {}}}


def bands_for_end(table, direction):
    """The table's bands and the three above or below them that trips can reach"""
    used = {entry["band"] for entry in table.values()}
    return sorted({b + step * direction for b in used for step in range(REACH_BANDS + 1)} & set(range(BANDS)))


def table_text(table):
    return " ".join(f"{r}:{e['band']}({e['residue']:+d})" for r, e in sorted(table.items()))


def trip_text(trip):
    side = "upper" if trip["side"] > 0 else "lower"
    text = f"{side} tap at {trip['t_s'] * 1e6:.2f} us ({trip['vctrl_v']:.3f} V)"
    if not trip.get("accepted", True):
        return text + ", refused"
    if "preset_end_v" in trip:
        text += f", band {trip['band_from']} to {trip['band_to']}, preset to {trip['preset_end_v']:.3f} V"
    elif "table" in trip:
        text += ", table moved, no band step"
    return text


def trips_text(trips):
    """Every trip that changed something, and a count of the refused ones"""
    shown = [trip_text(t) for t in trips if t.get("accepted", True)]
    refused = [t for t in trips if not t.get("accepted", True)]
    if refused:
        shown.append(f"{len(refused)} refused from {refused[0]['t_s'] * 1e6:.2f} us")
    return "; ".join(shown)


def run_end(p, table, start_curves, end_curves, cal_vdd, end, timer, preset):
    """Every channel through one ramp; worst excursion, lock, trips and the moved tables' lock points"""
    vdd, temp = end
    ramp = drift.Ramp(cal_vdd, vdd, RAMP)
    ring = drift.drifting_ring(start_curves, end_curves, ramp)
    results = []
    for ratio in RATIOS:
        result = drift.run_channel(p, ratio, table, ring, ramp, timer, preset, HOLD)
        results.append(result)
        worst = int(np.argmax(np.abs(result["cycle_hz"] / drift.channel_hz(ratio) - 1)))
        trips = trips_text(result["trips"])
        say(BENCH, f"{vdd} V {temp:g} C ratio {ratio}: excursion {result['excursion_pct']:+.2f} % "
                   f"({result['phases'][worst]}), vctrl {result['vctrl_range_v'][0]:.3f} to "
                   f"{result['vctrl_range_v'][1]:.3f} V, {'held' if result['held'] else 'LOST'}; "
                   f"trips: {trips or 'none'}" + ("; " + "; ".join(result["notes"]) if result["notes"] else ""))

    # lock points that each moved table predicts when it is moved
    outside = []
    for result in results:
        for trip in result["trips"]:
            if "table" not in trip:
                continue
            ramp.set(trip["t_s"])
            supply = ramp.vdd(trip["t_s"])
            missed = []
            for ratio, entry in trip["table"].items():
                curve = ring.get(entry["band"])
                point = None if curve is None else drift.predicted_lock(curve, ratio, supply)
                if point is None or not drift.LOW_FRACTION * supply <= point <= drift.HIGH_FRACTION * supply:
                    missed.append(f"{ratio} in band {entry['band']} " + ("unreached" if point is None else f"at {point:.3f} V"))
            if missed:
                outside.append((result["ratio"], missed))
                say(BENCH, f"{vdd} V {temp:g} C: table moved by ratio {result['ratio']} at {trip['t_s'] * 1e6:.2f} us "
                           f"puts {', '.join(missed)}, outside the taps")
    return results, outside


def what_if(p, table, start_curves, end_curves, cal_vdd, end, timer, preset, ratio):
    """Excursion of one channel with the band step at fixed delays into the preset"""
    vdd, temp = end
    ramp = drift.Ramp(cal_vdd, vdd, RAMP)
    ring = drift.drifting_ring(start_curves, end_curves, ramp)
    for delay in BAND_DELAYS:
        result = drift.run_channel(p, ratio, table, ring, ramp, timer, preset, HOLD, band_delay=delay)
        say(BENCH, f"{vdd} V {temp:g} C ratio {ratio}, what-if band step {delay} cycles into the preset: "
                   f"excursion {result['excursion_pct']:+.2f} %, {'held' if result['held'] else 'LOST'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()
    timer = characterise.timer_default()
    cpu = 0.0

    # count every band at vpreset, as the search does
    cal = at_condition(corner, corner.vdd, corner.temp, "calibration")
    vpreset = round(drift.VPRESET_FRACTION * corner.vdd, 5)
    say(BENCH, f"every band at vpreset {vpreset} V, {corner.name} ({corner.vdd} V, {corner.temp:g} C)")
    middle, seconds = ring_points(cal, [(band, vpreset) for band in range(BANDS)], "ring_vpreset", slow=True,
                                  step=VPRESET_STEP)
    cpu += seconds
    say(BENCH, "band frequencies " + " ".join("slow" if math.isnan(f) else f"{f / 1e9:.3f}" for f in middle)
        + " GHz")
    table = drift.calibrate(list(middle), RATIOS)
    say(BENCH, f"band table and residues {table_text(table)}")
    failed = [r for r, e in table.items() if e["fail"]]
    if failed:
        say(BENCH, f"the search fails ratios {failed} at {corner.name}")

    # pick the ends and the bands that each can reach
    ends = [end for end in ENDS if not (math.isclose(end[0], corner.vdd) and math.isclose(end[1], corner.temp))]
    plans = []
    for vdd, temp in ends:
        # A lower supply and a hotter die both slow the unregulated ring, so vctrl rises and the
        # band steps up; the bench fails below if a trip needs a band outside this set.
        direction = 1 if vdd < corner.vdd else -1
        plans.append(((vdd, temp), bands_for_end(table, direction)))
    all_bands = sorted({b for _, bands in plans for b in bands})

    # curves at the calibration point
    known = {(band, vpreset): f for band, f in enumerate(middle) if math.isfinite(f)}
    say(BENCH, f"curves of bands {all_bands} at {corner.vdd} V, {corner.temp:g} C")
    # Each band's step limit covers its upper tap and the faster end, from its speed at vpreset.
    estimate = {band: (f if math.isfinite(f) else characterise.SLOW_HZ) * characterise.CURVE_HEADROOM
                for band, f in enumerate(middle)}
    start_curves, seconds = sweep_curves(cal, all_bands, known, "ring_calibration", estimate)
    cpu += seconds

    p = loop_parameters(corner)
    say(BENCH, f"loop: Icp {p['pump']['icp_int_a'] * 1e6:.2f} uA, R {p['filter']['r_int_ohm'] / 1e3:.2f} kohm, "
               f"C1 {p['filter']['c1_f'] * 1e12:.3f} pF, C2 {p['filter']['c2_f'] * 1e12:.2f} pF, TIMER {timer}")

    worst, held = 0.0, True
    for (vdd, temp), bands in plans:
        name = condition_name(vdd, temp)
        end = at_condition(corner, vdd, temp, name)
        say(BENCH, f"curves of bands {bands} at {vdd} V, {temp:g} C")
        end_curves, seconds = sweep_curves(end, bands, {}, "ring_end", estimate)
        cpu += seconds
        # The model takes one switch resistance for both capacitors. The C2 switch carries nearly all
        # of the preset's charge, and the C1 switch is scaled to keep the same time constant.
        r_first, r_switch = switch_resistance(end, "preset_switch")
        cpu += ngrun.last_cpu_seconds
        r_source, paths = buffer_resistance(end, "preset_buffer", r_switch)
        cpu += ngrun.last_cpu_seconds
        preset = {"r_switch_ohm": r_switch, "r_source_ohm": r_source}
        say(BENCH, f"preset switches {r_first:.0f} ohm on C1 and {r_switch:.0f} ohm on C2; the preset through the "
                   f"buffer takes C2 to 1/e of its step as {paths[0]:.0f} ohm would from the upper tap and "
                   f"{paths[1]:.0f} ohm from the lower, which leaves {r_source:.0f} ohm to the buffer, at {vdd} V, "
                   f"{temp:g} C")

        say(BENCH, f"ramp to {vdd} V, {temp:g} C over {RAMP * 1e6:.0f} us, then {HOLD * 1e6:.0f} us held, "
                   f"{len(RATIOS)} channels")
        starts = {b: start_curves[b] for b in bands if b in start_curves}
        results, outside = run_end(p, table, starts, end_curves, corner.vdd, (vdd, temp), timer, preset)
        end_worst = max(results, key=lambda r: abs(r["excursion_pct"]))
        lost = [r["ratio"] for r in results if not r["held"]]
        trips = sum(1 for r in results for t in r["trips"] if "preset_end_v" in t)
        say(BENCH, f"end {vdd} V {temp:g} C: worst excursion {abs(end_worst['excursion_pct']):.2f} % on ratio "
                   f"{end_worst['ratio']}, {len(RATIOS) - len(lost)} of {len(RATIOS)} channels held lock, {trips} band steps, "
                   f"{sum(len(m) for _, m in outside)} moved table entries outside the taps")
        if lost:
            say(BENCH, f"end {vdd} V {temp:g} C: lock lost on ratios {lost}")
        print(f"excursion_{name}_pct = {abs(end_worst['excursion_pct']):.3f}")
        print(f"lock_held_{name} = {0 if lost else 1}")
        worst = max(worst, abs(end_worst["excursion_pct"]))
        held = held and not lost and not failed
        if any("preset_end_v" in t for t in end_worst["trips"]):
            what_if(p, table, starts, end_curves, corner.vdd, (vdd, temp), timer, preset, end_worst["ratio"])

    own = resource.getrusage(resource.RUSAGE_SELF)
    say(BENCH, f"ring and switch runs took {cpu:.0f} CPU seconds and the model {own.ru_utime + own.ru_stime:.0f} "
               f"at {corner.name}")
    print(f"ring_cpu_s = {cpu:.0f}")
    print(f"model_cpu_s = {own.ru_utime + own.ru_stime:.0f}")
    print(f"excursion_pct = {worst:.3f}")
    print(f"lock_held = {1 if held else 0}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, ModelError, OSError, ValueError) as error:
        say(BENCH, f"failed: {error}")
        sys.exit(1)
