"""Block characterisation for the phase-domain model"""

import argparse
import copy
import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402
from ngrun import ROOT, SimError, say  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import drift  # noqa: E402
from model.settle import ModelError  # noqa: E402

BENCH = "characterise"
RTL = ROOT / "rtl" / "annex_tile_ctrl.sv"

F_REF = 500e6
RATIOS = list(range(20, 33))
BANDS = 16
SEGMENTS = [f"seg{k}" for k in reversed(range(BANDS - 1))]
WINDOW_LOW, WINDOW_MIDDLE, WINDOW_HIGH = 0.20, 0.325, 0.45
CURVE_POINTS = [0.15, 0.20, 0.275, 0.325, 0.375, 0.45, 0.55]
CARRIER_RATIOS = [25, 26]
CHANNEL_OF_LOOP = 21

# Bands whose frequency at vpreset lies within these ratios of a channel are swept in full. With
# Kvco/f of 0.5 to 0.9 per volt their lock points lie within about 0.2 V of the middle, and the
# nearest band, half a band step away at most, lies within about 0.06 V.
REACH = (0.90, 1.11)

# ring sweep timing
# A span of 1 ns holds two edges of anything at 2 GHz or above, which covers every band in reach
# of 2.5 GHz. Slower bands give nan in the first sweep.
SWEEP_LEAD = 1.5e-9
SWEEP_SETTLE = 0.5e-9
SWEEP_SPAN = 1.0e-9

# sweep step limit
# A curve sweep's step limit gives 50 steps to a cycle of its fastest point, 1.3 times the fastest
# of its bands at vpreset, which covers 0.55 V. A sweep that runs faster is run again at its own limit.
STEPS_A_CYCLE = 50
FASTEST_HZ = 7e9
# The first sweep keeps its 2 ps step and its two decks, because the band search's choice can turn
# on a count: at ss a 2.8 ps step moved channel 23 from band 10 to band 11.
MIDDLE_STEP = 2e-12
MIDDLE_PARTS = 2
# A sweep that stops on a too-small time step at a control step is run again with these limits,
# as the drift bench's sweep at 0.735 V, 0 C did at 5.6 ps.
FINER_SWEEP_STEPS = [3e-12, 2e-12]
CURVE_HEADROOM = 1.3
# The curves are split by speed into two decks, each with its own step limit. A band too slow to
# count at vpreset is taken as 2 GHz there.
SPEED_GROUPS = 2
SLOW_HZ = 2e9

# Internal nodes of ring_vco, which the phase-noise decks kick and hold.
RING_NODES = ["p1", "n1", "p2", "n2", "p3", "n3"]
RING_SUPPLY = "vring"
KICKED_NODE = "p1"

# impulse-sensitivity run
KICKS = 30
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 3
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1e3 1e11 1"
# The kick run's step limit gives 200 steps to a cycle of the carrier.
KICK_STEPS_A_CYCLE = 200

# The kit inverters of the detector deck stop with a 5 ps step at ff, as in the loop deck.
DETECTOR_STEPS = [5e-12, 2e-12, 1e-12]

# Filter switch hold: frac rises at HOLD_RISE and falls at HOLD_FALL, and the run stops at
# HOLD_STOP, 1.8 times the slowest hold (6.7 ns at ss) after the fall.
HOLD_RISE = 1e-9
HOLD_FALL = 4e-9
HOLD_STOP = 16e-9
HOLD_STEP = 10e-12

# Decks run one at a time. signoff gives each bench one core, so a second ngspice process in a
# bench only takes time from the benches on the other cores.
PARALLEL = 1


class CharacteriseError(SimError):
    pass


def channel_hz(ratio):
    return ratio * F_REF / 4


def divider_setting(ratio):
    """nsel and k of a channel ratio 4N+k"""
    n, k = divmod(ratio, 4)
    return n - 5, k


# logic tables
def offset_codes(path=RTL):
    """Signed offset code of every entry of the logic's table, keyed by ratio 4N+k.

    A negative code draws current out of vctrl (offset[5] high)."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CharacteriseError(f"cannot read the logic: {exc}") from exc
    sink = re.search(r"offset_sink\s*=\s*([^;]+);", text)
    entries = re.findall(r"\{\s*2'd(\d)\s*,\s*2'd(\d)\s*\}\s*:\s*offset_magnitude\s*=\s*5'd(\d+)\s*;", text)
    if not sink or not entries:
        raise CharacteriseError(f"{path}: no offset table found")
    sink_k = {int(k) for k in re.findall(r"k_code\s*==\s*2'd(\d)", sink.group(1))}
    if not sink_k:
        raise CharacteriseError(f"{path}: unreadable offset sign: {sink.group(1).strip()}")
    codes = {}
    for nsel, k, magnitude in entries:
        nsel, k, magnitude = int(nsel), int(k), int(magnitude)
        if magnitude > 31:
            raise CharacteriseError(f"{path}: offset magnitude {magnitude} does not fit five bits")
        ratio = 4 * (5 + nsel) + k
        if ratio in codes:
            raise CharacteriseError(f"{path}: ratio {ratio} appears twice in the offset table")
        codes[ratio] = -magnitude if k in sink_k else magnitude
    return codes


def timer_default(path=RTL):
    """The lock timer's reset value in the logic"""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CharacteriseError(f"cannot read the logic: {exc}") from exc
    match = re.search(r"TIMER_DEFAULT\s*=\s*\d*'d(\d+)\s*;", text)
    if not match:
        raise CharacteriseError(f"{path}: TIMER_DEFAULT not found")
    return int(match.group(1))


# tuning-curve arithmetic
def _curve(v, f):
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 3:
        raise measure.MeasureError("a tuning curve needs three or more points of equal count")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.any(f <= 0):
        raise measure.MeasureError("a tuning curve holds a value that is not finite and positive")
    if np.any(np.diff(v) <= 0):
        raise measure.MeasureError("tuning-curve vctrl does not increase")
    return CubicSpline(v, f, bc_type="not-a-knot")


def kvco(v, f, at):
    """Slope of the tuning curve at AT, in Hz/V, from a cubic spline through the points"""
    spline = _curve(v, f)
    if not v[0] <= at <= v[-1]:
        raise measure.MeasureError(f"vctrl {at} lies outside the curve")
    return float(spline(at, 1))


def frequency_at(v, f, at):
    spline = _curve(v, f)
    if not v[0] <= at <= v[-1]:
        raise measure.MeasureError(f"vctrl {at} lies outside the curve")
    return float(spline(at))


def lock_vctrl(v, f, target):
    """vctrl at which the curve reaches TARGET, nearest the window's middle, or None"""
    spline = _curve(v, f)
    roots = [r for r in spline.solve(target, extrapolate=False) if v[0] <= r <= v[-1]]
    if not roots:
        return None
    return float(min(roots, key=lambda r: abs(r - WINDOW_MIDDLE)))


def vpreset(vdd):
    return round(drift.VPRESET_FRACTION * vdd, 5)


def search_bands(preset_hz, ratios=RATIOS):
    """Band of each channel as the logic's search keeps it from every band's frequency at vpreset"""
    try:
        table = drift.calibrate(list(preset_hz), ratios)
    except ModelError as exc:
        raise CharacteriseError(f"band search: {exc}") from exc
    failed = [ratio for ratio, entry in table.items() if entry["fail"]]
    if failed:
        raise CharacteriseError(f"the band search fails ratios {failed}")
    return {ratio: entry["band"] for ratio, entry in table.items()}


def channel_entry(v, f, band, point):
    return {"band": band, "vctrl_v": point, "freq_hz": frequency_at(v, f, point),
            "kvco_hz_v": kvco(v, f, point),
            "kvco_low_hz_v": kvco(v, f, WINDOW_LOW), "kvco_high_hz_v": kvco(v, f, WINDOW_HIGH),
            "f_low_hz": frequency_at(v, f, WINDOW_LOW), "f_high_hz": frequency_at(v, f, WINDOW_HIGH)}


# waveform measurements
def segment_frequencies(t, v, level, count, lead, settle, span, slow=False):
    """Mean frequency in each stepped segment, from the rising crossings inside its span.

    With SLOW set, a segment with fewer than two edges gives nan (slower than one cycle a span)
    in place of an error."""
    edges = measure.crossings(t, v, level)
    freqs = []
    for index in range(count):
        start = lead + index * (settle + span) + settle
        inside = edges[(edges > start) & (edges < start + span)]
        if inside.size < 2:
            if not slow:
                raise measure.MeasureError(f"segment {index}: fewer than two edges")
            freqs.append(math.nan)
            continue
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(freqs)


def edge_delays(clock_edges, output_edges):
    """Delay from the latest clock edge before each output edge to that output edge"""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if clock_edges.size == 0 or output_edges.size == 0:
        raise measure.MeasureError("no edges to pair")
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise measure.MeasureError("no output edge follows a clock edge")
    return np.array(delays)


def overlaps(up_rises, up_falls, dn_rises, dn_falls):
    """Time that both pulses are high, one value for each up pulse that meets a down pulse"""
    result = []
    for rise in up_rises:
        up_end = up_falls[up_falls > rise]
        partner = dn_rises[np.abs(dn_rises - rise) < 200e-12]
        if up_end.size == 0 or partner.size == 0:
            continue
        dn_end = dn_falls[dn_falls > partner[0]]
        if dn_end.size == 0:
            continue
        result.append(min(up_end[0], dn_end[0]) - max(rise, partner[0]))
    if not result:
        raise measure.MeasureError("no up pulse meets a down pulse")
    return np.array(result)


def hold_time(t, frac, hold, level):
    """Time from frac's falling crossing of LEVEL to the switch gate's next falling crossing.

    FRAC must fall exactly once, and HOLD must be high when it does."""
    frac_falls = measure.crossings(t, frac, level, rising=False)
    if frac_falls.size != 1:
        raise measure.MeasureError(f"frac fell {frac_falls.size} times, once expected")
    fall = frac_falls[0]
    if np.interp(fall, t, hold) < level:
        raise measure.MeasureError("the filter's switch was open when frac fell")
    hold_falls = measure.crossings(t, hold, level, rising=False)
    hold_falls = hold_falls[hold_falls > fall]
    if hold_falls.size == 0:
        raise measure.MeasureError("the filter's switch did not open after frac fell")
    return float(hold_falls[0] - fall)


def kick_responses(edges, kick_times, kick_charge, skip=1.0):
    """Phase sensitivity to each kick, rad per coulomb, and the kick's phase in the cycle.

    EDGES are the rising output edges of a free-running oscillator; the kicks must be at least
    three periods apart. A positive sensitivity means that the kick advanced the phase."""
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 8 or kick_times.size < 3 or kick_charge == 0:
        raise measure.MeasureError("need eight or more edges, three or more kicks and a charge")
    first = edges[edges < kick_times[0]]
    if first.size < 3:
        raise measure.MeasureError("fewer than three edges before the first kick")
    period = float(np.mean(np.diff(first)))
    index = np.round((edges - edges[0]) / period)
    residue = edges - edges[0] - index * period
    bounds = np.concatenate([kick_times, [np.inf]])
    sensitivities, phases = [], []
    for i, kick in enumerate(kick_times):
        earlier = bounds[i - 1] if i else -np.inf
        before = residue[(edges > earlier + skip * period) & (edges < kick)]
        after = residue[(edges > kick + skip * period) & (edges < bounds[i + 1])]
        if before.size == 0 or after.size == 0:
            raise measure.MeasureError(f"kick {i}: no clean edge before or after it")
        last = edges[edges < kick][-1]
        shift = after.mean() - before.mean()
        sensitivities.append(-2 * math.pi * shift / period / kick_charge)
        phases.append(((kick - last) / period) % 1.0)
    return np.array(phases), np.array(sensitivities), period


def periodic_interp(phases, values, at):
    order = np.argsort(phases)
    return np.interp(np.asarray(at) % 1.0, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def phase_noise(offsets, sensitivity, device_psd, fm_psd, kvco_hz_v, carrier_hz, nodes):
    """Free-running phase noise in dBc/Hz at OFFSETS.

    SENSITIVITY is the phase sensitivity of the kicked node (rad/C) at each bias point, and
    DEVICE_PSD maps each device that injects into that node to its current noise (A^2/Hz) at
    each bias point and offset, shape (bias points, offsets), with one more column at the carrier.
    The ring's NODES are alike and shifted in time, so each carries the same noise.

    The phase noise follows the impulse-sensitivity model with cyclostationary sources,
    S_phi(df) = nodes * sum_d ( <h sqrt(S_d(df))>^2 + <h^2 S_d(f0)> - <h sqrt(S_d(f0))>^2 ) / (2 pi df)^2
    + Kvco^2 S_v(df) / df^2, where <> is the mean over the cycle, h the sensitivity, the first term
    the low-frequency noise upconverted through the sensitivity's mean, the second the white noise
    near every harmonic of the carrier, and S_v the control path's noise referred to vctrl.
    L(df) is S_phi / 2."""
    offsets = np.asarray(offsets, dtype=float)
    h = np.asarray(sensitivity, dtype=float)[:, None]
    if h.shape[0] < 4 or carrier_hz <= 0 or nodes < 1:
        raise measure.MeasureError("need four or more bias points, a carrier and a node count")
    rate = np.zeros_like(offsets)
    for name, psd in device_psd.items():
        psd = np.asarray(psd, dtype=float)
        if psd.shape != (h.shape[0], offsets.size + 1) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise measure.MeasureError(f"noise of {name} has the wrong shape or a bad value")
        low = np.mean(h * np.sqrt(psd[:, :-1]), axis=0) ** 2
        white = np.mean(h[:, 0] ** 2 * psd[:, -1]) - np.mean(h[:, 0] * np.sqrt(psd[:, -1])) ** 2
        rate += low + white
    fm_psd = np.asarray(fm_psd, dtype=float)
    if fm_psd.shape != offsets.shape or np.any(fm_psd < 0):
        raise measure.MeasureError("control-path noise has the wrong shape or a bad value")
    s_phi = nodes * rate / (2 * math.pi * offsets) ** 2 + kvco_hz_v ** 2 * fm_psd / offsets ** 2
    return 10 * np.log10(s_phi / 2)


# decks
def _in_thread(corner, name):
    """A copy of the corner that runs in its own folder, so that two decks can run at once"""
    twin = copy.copy(corner)
    twin.workdir = corner.workdir / name
    twin.workdir.mkdir(parents=True, exist_ok=True)
    return twin


def run_parallel(jobs):
    """Run (function, arguments) pairs, PARALLEL at a time, and return their results in order"""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def _pwl(levels, lead, segment, edge=10e-12):
    points, previous = [f"0 {levels[0]}"], levels[0]
    for index, level in enumerate(levels[1:], start=1):
        if level != previous:
            at = lead + index * segment
            points += [f"{at * 1e12:.0f}p {previous}", f"{(at + edge) * 1e12:.0f}p {level}"]
        previous = level
    return "pwl(" + " ".join(points) + ")"


def _loaded_ring(corner, controls, nsel=0):
    """Ring, TSPC divider, spine driver and their loads, as the core wires them"""
    nsel1, nsel0 = (nsel >> 1) & 1, nsel & 1
    vdd = corner.vdd
    lines = [f"Vn1 nsel1 0 {vdd * nsel1}", f"Vn0 nsel0 0 {vdd * nsel0}", "Vmc mc 0 0",
             "Vgate gate_en 0 {vdd}",
             f"Xring vctrl {' '.join(SEGMENTS)} outp outn vdd 0 ring_vco",
             "Xdiv outp nsel1 nsel0 mc 0 div_out watch vdd 0 tspc_divider",
             "Xspine outp outn gate_en spine vdd 0 spine_driver",
             "Cspine spine 0 200f", "Cw1 outp 0 {2f*wire_load}", "Cw2 outn 0 {2f*wire_load}",
             "Cw3 div_out 0 {2f*wire_load}",
             ".ic v(outp)=0 v(outn)={vdd}"]
    return controls + lines


def sweep_steps(fastest_hz):
    """Step limits for a sweep whose fastest point is FASTEST_HZ, then the finer ones to try"""
    step = measure.step_limit(fastest_hz, STEPS_A_CYCLE)
    return [step] + [finer for finer in FINER_SWEEP_STEPS if finer < step]


def ring_points(corner, points, name, slow=False, fastest_hz=FASTEST_HZ, step=None):
    """Frequency at each (band, vctrl) point of the loaded ring, stepped in one transient, with a
    step limit for FASTEST_HZ or the given STEP; a point found faster is run again at its own limit"""
    vdd = corner.vdd
    segment = SWEEP_SETTLE + SWEEP_SPAN
    controls = ["Vdd vdd 0 {vdd}",
                f"Vctrl vctrl 0 {_pwl([v for _, v in points], SWEEP_LEAD, segment)}"]
    for k in range(BANDS - 1):
        controls.append(f"Vs{k} seg{k} 0 {_pwl([vdd if b > k else 0 for b, _ in points], SWEEP_LEAD, segment)}")
    stop = SWEEP_LEAD + len(points) * segment
    fixed = step
    for attempt in range(2):
        steps = sweep_steps(fastest_hz) if fixed is None else [fixed]
        step = steps[0]
        lines = [f"Loaded ring sweep, {len(points)} points"] + _loaded_ring(corner, controls) + [
            ".options method=trap",
            f".tran 1p {stop * 1e12:.0f}p 0 {{step}} uic",
            ".control", "set wr_singlescale", "run", f"wrdata {name}.txt v(outp)", ".endc", ".end"]
        run_stepped("\n".join(lines), corner, name, steps)
        data = _table(corner.workdir / f"{name}.txt", 2)
        freqs = segment_frequencies(data[:, 0], data[:, 1], vdd / 2, len(points), SWEEP_LEAD,
                                    SWEEP_SETTLE, SWEEP_SPAN, slow)
        fastest = np.nanmax(freqs) if np.any(np.isfinite(freqs)) else 0.0
        if fixed is not None or fastest <= fastest_hz:
            return freqs
        say(BENCH, f"{name}: {fastest / 1e9:.3f} GHz is faster than the {step * 1e12:.1f} ps step "
                   f"limit allows, run again")
        fastest_hz = fastest
    raise CharacteriseError(f"{name}: the sweep ran faster than its step limit twice")


def speed_groups(bands, estimate_hz, parts=SPEED_GROUPS):
    """BANDS split into PARTS runs of about equal size by ESTIMATE_HZ, slowest first, each with the
    highest estimate in it"""
    if not bands or parts < 1:
        raise measure.MeasureError("no bands or no groups to split them into")
    order = sorted(bands, key=lambda band: estimate_hz[band])
    size = math.ceil(len(order) / parts)
    return [(sorted(order[i:i + size]), max(estimate_hz[band] for band in order[i:i + size]))
            for i in range(0, len(order), size)]


def _table(path, columns, rows=2):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise CharacteriseError(f"{path}: unreadable table: {exc}") from exc
    if data.shape[0] < rows or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def characterise_ring(corner, ratios=RATIOS, neighbours=True):
    """Each channel's band, lock point and gains, and the curves of the bands in use, and with
    NEIGHBOURS of the bands next to them and of every band in reach"""
    preset = vpreset(corner.vdd)
    say(BENCH, f"ring: every band at vpreset {preset} V, {corner.name}")
    points = [(band, preset) for band in range(BANDS)]
    size = math.ceil(len(points) / MIDDLE_PARTS)
    middle = np.concatenate([ring_points(_in_thread(corner, f"ring_middle{index}"), points[i:i + size],
                                         f"ring_middle{index}", slow=True, step=MIDDLE_STEP)
                             for index, i in enumerate(range(0, len(points), size))])
    say(BENCH, "ring: " + " ".join("slow" if math.isnan(f) else f"{f / 1e9:.3f}" for f in middle) + " GHz")

    # pick bands as the logic's search does
    chosen = search_bands(middle, ratios)

    # sweep the chosen bands, and for the model their neighbours and every band in reach
    wanted = set(chosen.values())
    if neighbours:
        wanted |= {b + d for b in chosen.values() for d in (-1, 1)} & set(range(BANDS))
        for ratio in ratios:
            wanted |= {b for b in range(BANDS)
                       if not math.isnan(middle[b]) and REACH[0] <= channel_hz(ratio) / middle[b] <= REACH[1]}
    bands = sorted(wanted)
    say(BENCH, f"ring: curves of bands {bands}, {corner.name}")
    estimate = {band: (middle[band] if math.isfinite(middle[band]) else SLOW_HZ) * CURVE_HEADROOM
                for band in bands}
    found = {}
    for group_index, (group, fastest) in enumerate(speed_groups(bands, estimate)):
        points = []
        for index, band in enumerate(group):
            # Alternate the direction of the vctrl steps so that no step jumps across the range.
            order = [v for v in CURVE_POINTS if v != WINDOW_MIDDLE]
            points += [(band, v) for v in (order if index % 2 == 0 else order[::-1])]
        freqs = ring_points(corner, points, f"ring_curves{group_index}", fastest_hz=fastest)
        found.update(zip(points, freqs))
    curves = {}
    for band in bands:
        middle_point = [] if math.isnan(middle[band]) else [(preset, middle[band])]
        pairs = sorted([(v, f) for (b, v), f in found.items() if b == band] + middle_point)
        curves[band] = ([v for v, _ in pairs], [f for _, f in pairs])

    table = {}
    for ratio, band in chosen.items():
        v, f = curves[band]
        point = lock_vctrl(v, f, channel_hz(ratio))
        if point is None:
            raise CharacteriseError(f"band {band} does not lock {channel_hz(ratio) / 1e9:.3f} GHz on 0.15 to 0.55 V")
        table[str(ratio)] = channel_entry(v, f, band, point)
        entry = table[str(ratio)]
        say(BENCH, f"ring: ratio {ratio} band {band}, vctrl {point:.4f} V, "
                   f"Kvco {entry['kvco_hz_v'] / 1e9:.3f} GHz/V")
    return {"channels": table,
            "curves": {str(b): {"vctrl_v": list(map(float, curves[b][0])),
                                "freq_hz": list(map(float, curves[b][1]))} for b in sorted(curves)}}


PUMP_INPUTS = ["up", "upb", "dn", "dnb", "frac", "o5", "o4", "o3", "o2", "o1", "o0"]


def _pump_levels(up=0, dn=0, frac=0, code=0):
    magnitude = abs(code)
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "frac": frac,
              "o5": 1 if code < 0 else 0}
    for bit in range(5):
        levels[f"o{bit}"] = (magnitude >> bit) & 1
    return levels


def _alter(corner, levels):
    return [f"alter v{name}_in dc = {corner.vdd * (1 - level)}" for name, level in levels.items()]


def characterise_pump(corner, codes, noise_vctrl=None, name="pump"):
    """Pump currents over 0.15 to 0.55 V in both modes, every offset code, leakage and noise,
    and the filter's resistors and capacitors, in one run with the bias block"""
    vdd = corner.vdd
    lines = ["Pump and filter", "Vdd vdd 0 {vdd}"]
    lines += ngrun.driven_inputs({"en": 1, "preset": 0}, corner.vdd)
    lines += ngrun.driven_inputs(_pump_levels(), corner.vdd)
    # The filter's frac source holds its DC level for the sweeps and pulses only in the transient.
    frac_pulse = (f"pwl(0 {vdd} {HOLD_RISE:.4e} {vdd} {HOLD_RISE + 20e-12:.4e} 0 "
                  f"{HOLD_FALL:.4e} 0 {HOLD_FALL + 20e-12:.4e} {vdd})")
    lines += [f"Vffrac_in ffrac_in 0 dc {vdd} {frac_pulse}",
              "Xffrac_drive 0 vdd ffrac_in ffrac INVx1_ASAP7_75t_R", "Cffrac_wire ffrac 0 2f"]
    # The monitor's buffer feeds the filter's preset switches, enabled by the deck's own preset, with
    # its sample held low and both codes at 16. Its input sits on a source of its own, so that the
    # pump and filter currents measured here do not include it.
    lines += ngrun.driven_inputs({"sample": 0}, corner.vdd)
    lines += ["Xbias en icp_ref vdd 0 constant_gm_bias",
              f"Vmonitor_in monitor_in 0 {WINDOW_MIDDLE}",
              "Xmon monitor_in sample vdd 0 0 0 0 vdd 0 0 0 0 preset vctrl_high vctrl_low follow vtap "
              "vdd 0 window_monitor",
              "Cw_icp icp_ref 0 2f", "Cw_vtap vtap 0 2f",
              "Cw_vctrl_high vctrl_high 0 2f", "Cw_vctrl_low vctrl_low 0 2f", "Cw_follow follow 0 2f",
              "Xpump up upb dn dnb frac frac o5 o4 o3 o2 o1 o0 icp_ref vctrl vdd 0 charge_pump",
              f"Vctrl vctrl 0 dc {WINDOW_MIDDLE} ac 1",
              "Hsense sense 0 Vctrl 1",
              "Xfilter fvctrl ffrac preset vtap vdd 0 loop_filter",
              f"Vfilter fvctrl 0 dc {WINDOW_MIDDLE} ac 1",
              f"Vzero xfilter.nz 0 dc {WINDOW_MIDDLE} ac 0"]

    control = [".control", "set wr_singlescale"]
    sweeps = []

    def dc(label, levels):
        control.extend(_alter(corner, levels))
        control.extend(["dc Vctrl 0.15 0.55 0.01", f"wrdata {name}_{label}.txt i(Vctrl)"])
        sweeps.append(label)

    dc("up_int", _pump_levels(up=1))
    dc("dn_int", _pump_levels(dn=1))
    dc("up_frac", _pump_levels(up=1, frac=1))
    dc("dn_frac", _pump_levels(dn=1, frac=1))
    if codes:
        dc("idle_frac_0", _pump_levels(frac=1))
        dc("idle_int_0", _pump_levels())
    for ratio, code in sorted(codes.items()):
        dc(f"idle_frac_{ratio}", _pump_levels(frac=1, code=code))
        dc(f"idle_int_{ratio}", _pump_levels(code=code))

    # filter admittances at 1 MHz
    for mode, level in (("int", 0), ("frac", 1)):
        control += [f"alter vffrac_in dc = {vdd * (1 - level)}",
                    "alter vfilter ac = 1", "alter vzero ac = 0", "ac lin 1 1e6 1e6",
                    f"wrdata {name}_filter_{mode}_c1.txt real(i(Vfilter)) imag(i(Vfilter))",
                    "alter vfilter ac = 0", "alter vzero ac = 1", "ac lin 1 1e6 1e6",
                    f"wrdata {name}_filter_{mode}_c2.txt real(i(Vzero)) imag(i(Vzero))"]

    # pump noise with both sources on
    if noise_vctrl is not None:
        for mode, level in (("int", 0), ("frac", 1)):
            control += _alter(corner, _pump_levels(up=1, dn=1, frac=level))
            control += [f"alter vctrl dc = {noise_vctrl}", "noise v(sense) Vctrl dec 10 1e3 1e9",
                        "setplot previous", f"wrdata {name}_noise_{mode}.txt onoise_spectrum"]

    # switch hold after frac falls
    # The DC level is set to the pulse's starting level, because ngspice takes the operating point
    # from the DC level of a source that has one. With the window monitor in the deck, the run
    # stopped on a too-small time step at the preset driver's kit inverter at the 10 ps step, so the
    # step is held to 5 ps.
    control += [f"alter vffrac_in dc = {vdd}", f"tran {HOLD_STEP * 1e12:.0f}p {HOLD_STOP * 1e12:.0f}p 0 5p",
                f"wrdata {name}_hold.txt v(ffrac) v(xfilter.hold)"]
    control += [".endc", ".end"]
    say(BENCH, f"pump: {len(sweeps)} sweeps, filter, switch hold and noise at {corner.name}")
    (corner.workdir / f"{name}_hold.txt").unlink(missing_ok=True)
    ngrun.run("\n".join(lines + control), corner, name)

    work = corner.workdir
    curves = {}
    for label in sweeps:
        data = _table(work / f"{name}_{label}.txt", 2)
        if data.shape[0] != 41:
            raise CharacteriseError(f"pump sweep {label} has {data.shape[0]} points, 41 expected")
        curves[label] = (data[:, 0], data[:, 1])
    filter_values = {}
    for mode in ("int", "frac"):
        c1 = _table(work / f"{name}_filter_{mode}_c1.txt", 3, rows=1)[0]
        c2 = _table(work / f"{name}_filter_{mode}_c2.txt", 3, rows=1)[0]
        filter_values[mode] = filter_from_currents(c1, c2)
    data = _table(work / f"{name}_hold.txt", 3)
    filter_values["hold_s"] = hold_time(data[:, 0], data[:, 1], data[:, 2], vdd / 2)
    noise = {}
    if noise_vctrl is not None:
        for mode in ("int", "frac"):
            data = _table(work / f"{name}_noise_{mode}.txt", 2)
            noise[mode] = (data[:, 0], data[:, 1] ** 2)
    return curves, filter_values, noise


def filter_from_currents(vctrl_side, c2_side):
    """R, C1 and C2 from the AC current rows (frequency, real, imaginary) of the two driven sources.

    The current in each driving source flows out into the filter, so both parts are negative."""
    rows = [np.asarray(row, dtype=float) for row in (vctrl_side, c2_side)]
    if any(row.shape != (3,) or not np.all(np.isfinite(row)) or row[0] <= 0 for row in rows):
        raise measure.MeasureError("filter current rows must be finite (frequency, real, imaginary)")
    omega = 2 * math.pi * rows[0][0]
    g1, b1 = -rows[0][1], -rows[0][2]
    g2, b2 = -rows[1][1], -rows[1][2]
    if min(g1, b1, g2, b2) <= 0:
        raise measure.MeasureError("filter admittance has the wrong sign")
    return {"r_ohm": 2 / (g1 + g2), "c1_f": b1 / omega, "c2_f": b2 / omega}


def pump_figures(curves, filter_values, noise, codes, lock):
    """Icp, offsets and leakage at each channel's lock point, as the parameter file holds them"""
    def at(label, v):
        x, i = curves[label]
        if not x[0] <= v <= x[-1]:
            raise measure.MeasureError(f"vctrl {v} outside the pump sweep")
        return float(np.interp(v, x, i))

    per_channel = {}
    offsets = {}
    leaks = {}
    for ratio, v in sorted(lock.items()):
        icp_int = (at("up_int", v) - at("dn_int", v)) / 2
        icp_frac = (at("up_frac", v) - at("dn_frac", v)) / 2
        if icp_int <= 0 or icp_frac <= 0:
            raise measure.MeasureError(f"ratio {ratio}: pump current has the wrong sign")
        per_channel[str(ratio)] = {"icp_int_a": icp_int, "icp_frac_a": icp_frac}
        if codes:
            key = ratio if ratio in codes else 0
            offsets[str(ratio)] = 0.0 if key == 0 else at(f"idle_frac_{ratio}", v)
            leaks[str(ratio)] = at(f"idle_int_{key}", v)
    pump = {
        "icp_int_a": float(np.mean([c["icp_int_a"] for c in per_channel.values()])),
        "icp_frac_a": float(np.mean([c["icp_frac_a"] for c in per_channel.values()])),
        "channels": per_channel,
    }
    if codes:
        pump.update({"offset_a": offsets, "leak_int_a": max(leaks.values(), key=abs),
                     "leak_int_by_ratio_a": leaks})
    if noise:
        pump["noise"] = {"freq_hz": list(map(float, noise["int"][0])),
                         "int_a2_hz": list(map(float, noise["int"][1])),
                         "frac_a2_hz": list(map(float, noise["frac"][1]))}
    filt = {"r_int_ohm": filter_values["int"]["r_ohm"], "r_frac_ohm": filter_values["frac"]["r_ohm"],
            "c1_f": filter_values["int"]["c1_f"], "c2_f": filter_values["int"]["c2_f"],
            "hold_s": filter_values["hold_s"]}
    return pump, filt


# pump through the mode change, for the model's request and switch

# Each share is the mean over one interval after frac's edge of (I - before) / (after - before).
RECOVERY_GRID = np.arange(0.0, 2.0e-9 + 1e-15, 50e-12)
# the pump bench's middle recovery point, 0.325 V
RECOVERY_POINT = 1


def recovery_shape(t, current, edge, end, grid=RECOVERY_GRID, span=1e-9, guard=0.1e-9):
    """Share of the change that CURRENT has made over each interval of GRID after EDGE.

    The current before the edge is its mean over SPAN ahead of it, and after it the mean over the
    last SPAN before END, less GUARD, which belongs to the next edge."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 16 or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("a recovery needs rising times and one current for each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("a recovery current that is not finite")
    grid = np.asarray(grid, dtype=float)
    end -= guard
    if not (t[0] + span <= edge and edge + grid[-1] <= end - span and end <= t[-1] + 1e-15):
        raise measure.MeasureError("the recovery window does not fit between the edges and inside the run")

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError("too few points to average a recovery interval")
        return float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    before = mean(edge - span, edge)
    after = mean(end - span, end)
    if abs(after - before) < 0.1 * max(abs(after), abs(before)):
        raise measure.MeasureError("the current does not change at the edge")
    shares = [(mean(edge + a, edge + b) - before) / (after - before) for a, b in zip(grid[:-1], grid[1:])]
    return shares, before, after


def pump_dynamics(corner, name="model_pump"):
    """The pump's recovery after frac rises and falls, and the charge slope of short fractional pulses"""
    import pump as pump_bench

    say(BENCH, f"pump: recovery through the mode change and fractional pulse pairs at {corner.name}")
    ngrun.run(pump_bench.recovery_deck(), corner, f"{name}_recovery")
    t, frac, up, down = pump_bench.read_recovery(corner.workdir / f"recovery{RECOVERY_POINT}.txt")
    rises = measure.crossings(t, frac, corner.vdd / 2)
    falls = measure.crossings(t, frac, corner.vdd / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise measure.MeasureError("frac does not rise once and then fall once in the recovery run")
    recovery = {"t_s": list(map(float, RECOVERY_GRID))}
    for direction, edge, end in (("rise", rises[0], falls[0]), ("fall", falls[0], t[-1])):
        shape = dict(recovery)
        for side, current in (("up", up), ("dn", down)):
            shape[side] = recovery_shape(t, current, edge, end)[0]
            shape[f"{side}_1pct_s"] = pump_bench.recovery_time(t, current, edge, end)[0]
        recovery[direction] = shape
    del recovery["t_s"]

    netlist = corner.netlist if corner.under_signoff else ngrun.own_netlist(pump_bench.static_deck(pump_bench.SKEWS))
    _, slope, _ = pump_bench.run_static(corner, f"{name}_pair", netlist, 0.0, fractional=True)
    return recovery, slope


def check_offset_signs(offsets, codes):
    """Raise when a measured offset current does not have the sign that its code asks for"""
    for ratio, code in codes.items():
        current = offsets.get(str(ratio))
        if current is None or code == 0:
            continue
        if (code < 0) != (current < 0):
            raise measure.MeasureError(f"ratio {ratio}: code {code} gave {current:.3e} A into vctrl")


def run_stepped(deck, corner, name, steps):
    """Run DECK with the first step limit of STEPS, and the finer ones after a time-step failure"""
    for index, step in enumerate(steps):
        try:
            return ngrun.run(deck.replace("{step}", f"{step * 1e12:.1f}p"), corner, name)
        except SimError as exc:
            if "timestep too small" not in str(exc).lower() or index == len(steps) - 1:
                raise
            say(BENCH, f"{name}: time step too small, again with the step held to {steps[index + 1] * 1e12:.1f} ps")


def characterise_delays(corner, vctrl, band, ratio, name="delays"):
    """Divider clock-to-output at the lock point, then the mode divider's paths and the detector"""
    vdd = corner.vdd
    nsel, _ = divider_setting(ratio)

    # divider in the loaded ring, with the mode divider and the logic's clock buffer as its load
    controls = ["Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl}"]
    controls += [f"Vs{k} seg{k} 0 {vdd if band > k else 0}" for k in range(BANDS - 1)]
    lines = ["Divider delay in the loaded ring"] + _loaded_ring(corner, controls, nsel)
    lines += ngrun.driven_inputs({"mref": 0, "mint": 0, "mstart": 0}, corner.vdd)
    lines += ["Xmode mref div_out mint mstart mpfd_ref mpfd_fb vdd 0 mode_divider",
              "Cw4 mpfd_ref 0 2f", "Cw5 mpfd_fb 0 2f",
              "Xlogic_clock 0 vdd div_out clk_fb_b INVx1_ASAP7_75t_R", "Cw6 clk_fb_b 0 2f",
              ".options method=trap", ".tran 1p 6n 0 2p uic",
              ".control", "set wr_singlescale", "run", f"wrdata {name}_divider.txt v(outp) v(div_out)",
              ".endc", ".end"]
    ngrun.run("\n".join(lines), corner, f"{name}_divider")
    data = _table(corner.workdir / f"{name}_divider.txt", 3)
    late = data[:, 0] > 2e-9
    t = data[late, 0]
    clock = measure.crossings(t, data[late, 1], vdd / 2)
    out = measure.crossings(t, data[late, 2], vdd / 2)
    divider = edge_delays(clock, out)

    # mode divider and detector, reference on both inputs, switched to integer mode at 6 ns
    period = 1 / F_REF
    switch = 6e-9 + 60e-12
    lines = ["Mode divider and detector delays", "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
             "Xr1 0 vdd src refb INVx1_ASAP7_75t_R", "Xr2 0 vdd refb ref INVx1_ASAP7_75t_R",
             "Xf1 0 vdd src fbb INVx1_ASAP7_75t_R", "Xf2 0 vdd fbb fb INVx1_ASAP7_75t_R",
             "Cr1 refb 0 0.15f", "Cr2 ref 0 2f", "Cf1 fbb 0 0.15f", "Cf2 fb 0 2f",
             f"Vmode_in mode_in 0 pwl(0 {{vdd}} {switch:.4e} {{vdd}} {switch + 20e-12:.4e} 0)",
             "Xmode_drive 0 vdd mode_in int_mode INVx1_ASAP7_75t_R",
             "Xstart_drive 0 vdd mode_in start_n INVx1_ASAP7_75t_R",
             "Cw_mode int_mode 0 2f", "Cw_start start_n 0 2f"]
    lines += ngrun.driven_inputs({"enable": 1, "en": 1, "frac": 0, "o5": 0, "o4": 0, "o3": 0, "o2": 0,
                              "o1": 0, "o0": 0}, corner.vdd)
    lines += ["Xmode ref fb int_mode start_n pfd_ref pfd_fb vdd 0 mode_divider",
              "Xpfd pfd_ref pfd_fb enable up upb dn dnb vdd 0 pfd",
              "Xbias en icp_ref vdd 0 constant_gm_bias",
              "Xpump up upb dn dnb frac frac o5 o4 o3 o2 o1 o0 icp_ref vctrl vdd 0 charge_pump",
              f"Vctrl vctrl 0 {vctrl}",
              "Cw1 pfd_ref 0 2f", "Cw2 pfd_fb 0 2f", "Cw3 up 0 2f", "Cw4 upb 0 2f", "Cw5 dn 0 2f",
              "Cw6 dnb 0 2f", "Cw7 icp_ref 0 2f",
              ".options method=trap", ".tran 1p 16n 0 {step}",
              ".control", "set wr_singlescale", "run",
              f"wrdata {name}_detector.txt v(ref) v(fb) v(pfd_ref) v(pfd_fb) v(up) v(dn)", ".endc", ".end"]
    run_stepped("\n".join(lines), corner, f"{name}_detector", DETECTOR_STEPS)
    data = _table(corner.workdir / f"{name}_detector.txt", 7)
    t = data[:, 0]
    rise = {label: measure.crossings(t, data[:, i + 1], vdd / 2)
            for i, label in enumerate(["ref", "fb", "pfd_ref", "pfd_fb", "up", "dn"])}
    fall = {label: measure.crossings(t, data[:, i + 5], vdd / 2, rising=False)
            for i, label in enumerate(["up", "dn"])}
    direct = {label: edges[edges < switch] for label, edges in rise.items()}
    integer = {label: edges[edges > switch + 0.5e-9] for label, edges in rise.items()}
    mode_direct = edge_delays(direct["fb"], direct["pfd_fb"])
    mode_ref = edge_delays(direct["ref"], direct["pfd_ref"])
    mode_integer = edge_delays(integer["fb"], integer["pfd_fb"])
    detector = edge_delays(rise["pfd_ref"], rise["up"])
    on_time = overlaps(rise["up"], fall["up"], rise["dn"], fall["dn"])
    if integer["pfd_fb"].size < 2:
        raise measure.MeasureError("fewer than two divide-by-4 edges after the switch")
    return {"divider_s": float(np.median(divider)), "mode_divider_s": float(np.median(mode_direct)),
            "mode_divider_ref_s": float(np.median(mode_ref)),
            "mode_divider_integer_s": float(np.median(mode_integer)),
            "detector_s": float(np.median(detector))}, float(np.median(on_time))


# phase noise
def ring_devices(netlist, cell="ring_vco"):
    """(name, kind, nodes) of every device line of CELL in NETLIST"""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError(f"{cell} not found in the netlist")
    text = re.sub(r"\n\+", " ", match.group(0))
    devices = []
    for line in text.splitlines()[1:]:
        fields = line.split(";")[0].split()
        if not fields or fields[0][0].upper() not in "NR":
            continue
        count = 4 if fields[0][0].upper() == "N" else 2
        devices.append((fields[0].lower(), fields[0][0].lower(), [f.lower() for f in fields[1:1 + count]]))
    if not devices:
        raise CharacteriseError(f"{cell} holds no device")
    return devices


def isf_run(corner, band, vctrl, ratio, name):
    """Kicks at the ring node in one transient; node voltages over one clean cycle"""
    vdd = corner.vdd
    nsel, _ = divider_setting(ratio)
    period = 1 / channel_hz(ratio)
    start = 2.5e-9
    first_kick = start + 6 * period
    spacing = (KICK_SPACING + 1 / KICKS) * period
    kicks = first_kick + spacing * np.arange(KICKS)
    amplitude = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{(kick - 1e-12) * 1e12:.2f}p 0", f"{kick * 1e12:.2f}p {amplitude:.4e}",
                   f"{(kick + KICK_WIDTH) * 1e12:.2f}p {amplitude:.4e}",
                   f"{(kick + KICK_WIDTH + 1e-12) * 1e12:.2f}p 0"]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    controls = ["Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl}"]
    controls += [f"Vs{k} seg{k} 0 {vdd if band > k else 0}" for k in range(BANDS - 1)]
    nodes = [f"v(xring.{n})" for n in RING_NODES + [RING_SUPPLY]]
    lines = [f"Ring impulse sensitivity, ratio {ratio}"] + _loaded_ring(corner, controls, nsel) + [
        f"Ikick 0 xring.{KICKED_NODE} pwl({' '.join(points)})",
        ".options method=trap",
        f".tran 0.5p {stop * 1e12:.0f}p 0 {measure.step_limit(1 / period, KICK_STEPS_A_CYCLE) * 1e12:.1f}p uic",
        ".control", "set wr_singlescale", "run",
        f"wrdata {name}.txt v(outp) {' '.join(nodes)}", ".endc", ".end"]
    ngrun.run("\n".join(lines), corner, name)
    data = _table(corner.workdir / f"{name}.txt", 2 + len(nodes))
    t = data[:, 0]
    edges = measure.crossings(t, data[:, 1], vdd / 2)
    edges = edges[edges > start]
    phases, sensitivity, measured = kick_responses(edges, kicks, KICK_CHARGE)

    # node voltages at the bias points of one clean cycle
    clean = edges[(edges > start) & (edges < first_kick - period)]
    if clean.size < 2:
        raise measure.MeasureError("no clean cycle before the first kick")
    times = clean[0] + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {node: np.interp(times, t, data[:, 2 + i]) for i, node in enumerate(RING_NODES + [RING_SUPPLY])}
    return phases, sensitivity, measured, bias


def noise_run(corner, band, vctrl, bias, name):
    """Device current noise into the kicked node and the control path's noise at each bias point"""
    vdd = corner.vdd
    netlist = corner.netlist if corner.under_signoff else ngrun.own_netlist("ring_vco")
    devices = ring_devices(netlist)
    stage = set(RING_NODES) | {"outp", "outn"}
    injecting = [d for d in devices if d[1] == "n" and (d[2][0] == KICKED_NODE or d[2][2] == KICKED_NODE)]
    control_path = [d for d in devices if not set(d[2]) & stage]
    if not injecting or not control_path:
        raise CharacteriseError("ring_vco has no device on the kicked node or no control path")
    vector = {d[0]: f"onoise_{d[1]}.xring.{d[0]}" for d in devices}

    lines = [f"Ring noise at the bias points, band {band}", "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 dc {vctrl} ac 1"]
    lines += [f"Vs{k} seg{k} 0 {vdd if band > k else 0}" for k in range(BANDS - 1)]
    lines += [f"Xring vctrl {' '.join(SEGMENTS)} outp outn vdd 0 ring_vco",
              "Xloadp 0 vdd outp yp INVx1_ASAP7_75t_R", "Xloadn 0 vdd outn yn INVx1_ASAP7_75t_R",
              "Cwp outp 0 {2f*wire_load}", "Cwn outn 0 {2f*wire_load}"]
    for node in RING_NODES + [RING_SUPPLY]:
        lines.append(f"Vhold_{node} xring.{node} 0 {bias[node][0]:.5f}")
    lines += [f"Hnode sense_node 0 Vhold_{KICKED_NODE} 1", f"Hsupply sense_supply 0 Vhold_{RING_SUPPLY} 1"]
    control = [".control", "set wr_singlescale"]
    for j in range(BIAS_POINTS):
        control += [f"alter vhold_{node} dc = {bias[node][j]:.5f}" for node in RING_NODES + [RING_SUPPLY]]
        control += [f"noise v(sense_node) Vctrl {NOISE_SWEEP}", "setplot previous",
                    f"wrdata {name}_node{j}.txt onoise_spectrum "
                    + " ".join(vector[d[0]] for d in injecting)]
        control += [f"noise v(sense_supply) Vctrl {NOISE_SWEEP}", "setplot previous",
                    f"wrdata {name}_supply{j}.txt onoise_spectrum inoise_spectrum "
                    + " ".join(vector[d[0]] for d in control_path)]
    control += [".endc", ".end"]
    ngrun.run("\n".join(lines + control), corner, name)

    device_psd = {d[0]: [] for d in injecting}
    device_psd["other"] = []
    control_psd = []
    freq = None
    for j in range(BIAS_POINTS):
        data = _table(corner.workdir / f"{name}_node{j}.txt", 2 + len(injecting))
        freq = data[:, 0] if freq is None else freq
        total = data[:, 1] ** 2
        named = 0
        for i, d in enumerate(injecting):
            psd = data[:, 2 + i] ** 2
            device_psd[d[0]].append(psd)
            named = named + psd
        device_psd["other"].append(np.clip(total - named, 0, None))
        data = _table(corner.workdir / f"{name}_supply{j}.txt", 3 + len(control_path))
        gain = data[:, 1] / data[:, 2]
        current = sum(data[:, 3 + i] ** 2 for i in range(len(control_path)))
        control_psd.append(current / gain ** 2)
    return freq, {k: np.array(v) for k, v in device_psd.items()}, np.mean(control_psd, axis=0)


def characterise_phase_noise(corner, channels):
    """Free-running phase noise at the carriers from the kick runs and .noise at the bias points"""
    runs = []
    for ratio in CARRIER_RATIOS:
        entry = channels[str(ratio)]
        runs.append((isf_run, (_in_thread(corner, f"isf{ratio}"), entry["band"], entry["vctrl_v"],
                               ratio, f"isf{ratio}")))
    say(BENCH, f"ring: impulse sensitivity at {', '.join(str(r) for r in CARRIER_RATIOS)} "
               f"({KICKS} kicks each), {corner.name}")
    kicked = run_parallel(runs)
    jobs = []
    for ratio, (phases, sensitivity, period, bias) in zip(CARRIER_RATIOS, kicked):
        entry = channels[str(ratio)]
        say(BENCH, f"ring: ratio {ratio}, period {period * 1e12:.2f} ps, sensitivity "
                   f"{sensitivity.min():.3g} to {sensitivity.max():.3g} rad/C")
        jobs.append((noise_run, (_in_thread(corner, f"noise{ratio}"), entry["band"], entry["vctrl_v"],
                                 bias, f"noise{ratio}")))
    say(BENCH, f"ring: .noise at {BIAS_POINTS} bias points a carrier, {corner.name}")
    spectra = run_parallel(jobs)
    results = []
    for ratio, (phases, sensitivity, period, _), (freq, device_psd, control_psd) in zip(
            CARRIER_RATIOS, kicked, spectra):
        entry = channels[str(ratio)]
        carrier = 1 / period
        keep = freq <= 1e9
        offsets = freq[keep]
        h = periodic_interp(phases, sensitivity, np.arange(BIAS_POINTS) / BIAS_POINTS)
        psd = {}
        for device, values in device_psd.items():
            at_carrier = np.array([np.exp(np.interp(np.log(carrier), np.log(freq), np.log(row + 1e-60)))
                                   for row in values])
            psd[device] = np.column_stack([values[:, keep], at_carrier])
        dbc = phase_noise(offsets, h, psd, control_psd[keep], entry["kvco_hz_v"], carrier, len(RING_NODES))
        say(BENCH, f"ring: ratio {ratio}, {dbc[np.argmin(np.abs(offsets - 1e6))]:.1f} dBc/Hz at 1 MHz")
        results.append({"carrier_hz": channel_hz(ratio), "offset_hz": list(map(float, offsets)),
                        "dbc_hz": list(map(float, dbc)), "measured_carrier_hz": float(carrier)})
    return results


def header(corner):
    return {"corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "rscale": corner.rscale, "cscale": corner.cscale,
            "source": "schematic"}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(corner, scope="model"):
    """Parameter file contents at one corner; scope 'margin' measures only ring channels and Icp"""
    codes = offset_codes() if scope == "model" else {}
    # The margin entry reads only the chosen bands.
    ring = characterise_ring(corner, neighbours=scope == "model")
    lock = {int(r): entry["vctrl_v"] for r, entry in ring["channels"].items()}
    noise_vctrl = None
    if scope == "model":
        noise_vctrl = float(np.mean([lock[r] for r in CARRIER_RATIOS]))
    curves, filter_values, noise = characterise_pump(corner, codes, noise_vctrl)
    pump, filt = pump_figures(curves, filter_values, noise, codes, lock)
    if codes:
        check_offset_signs(pump["offset_a"], codes)
    say(BENCH, f"pump: Icp {pump['icp_int_a'] * 1e6:.2f} and {pump['icp_frac_a'] * 1e6:.2f} uA, "
               f"R {filt['r_int_ohm']:.0f} and {filt['r_frac_ohm']:.0f} ohm, "
               f"switch hold {filt['hold_s'] * 1e9:.2f} ns")
    params = header(corner)
    params.update({"filter": filt, "pump": pump, "ring": ring})
    if scope == "model":
        entry = ring["channels"][str(CHANNEL_OF_LOOP)]
        say(BENCH, f"delays: divider, mode divider and detector at ratio {CHANNEL_OF_LOOP}")
        delays, on_time = characterise_delays(corner, entry["vctrl_v"], entry["band"], CHANNEL_OF_LOOP)
        pump["on_time_s"] = on_time
        params["delays"] = delays
        pump["recovery"], pump["frac_pulse_a"] = pump_dynamics(corner)
        say(BENCH, f"pump: fractional pair current {pump['frac_pulse_a'] * 1e6:.2f} uA, "
                   f"recovery to 1 % in {max(pump['recovery']['fall']['up_1pct_s'], pump['recovery']['fall']['dn_1pct_s']) * 1e9:.2f} ns after frac falls")
        ring["phase_noise"] = characterise_phase_noise(corner, ring["channels"])
    return params


def write(params, path):
    text = json.dumps(params, indent=1, allow_nan=False)
    Path(path).write_text(text + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--scope", choices=["margin", "model"], default="model")
    args = parser.parse_args()
    corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()
    try:
        params = characterise(corner, args.scope)
    except (SimError, measure.MeasureError, OSError, ValueError) as exc:
        say(BENCH, f"failed: {exc}")
        return 1
    path = corner.workdir / f"parameters_{corner.name}.json"
    write(params, path)
    say(BENCH, f"parameters written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
