"""Closed-loop benches: the transistor loop run"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from ngrun import ROOT, SimError, say  # noqa: E402

sys.path.insert(0, str(ROOT))
import model  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
BEHAVIOURAL = ROOT / "benches" / "behavioural"
COSIM = ROOT / "benches" / "cosim"

# channel of the loop run, 21 unless --channel names another
CHANNEL = 21
N_DIV, K_FRAC = divmod(CHANNEL, 4)
START_ERROR = 50e-12

# step limits tried in turn when ngspice stops with a time-step failure
# A fast edge (the divider's clock, the detector inputs) can stop the deck at a 5 ps step at any
# corner, and at tt such a stop came 216 ns into the closed loop, so the deck starts at 3 ps.
STEPS = [3e-12, 2e-12]

# The decks start from zero (uic), because the latches and the ring's bank leave the operating point
# without a solution; the bias starts within 19 ns at every corner.
SETTLE = 28e-9
TIMER = 32
INTEGER_CYCLES = 16

SEGMENTS = [f"seg{k}" for k in reversed(range(15))]
CONTROL_BITS = SEGMENTS + ["nsel1", "nsel0", "mc", "offset5", "offset4",
                "offset3", "offset2", "offset1", "offset0", "int_mode", "start_n", "preset",
                "pfd_en", "gate_en"]
LOGIC_OUTPUTS = CONTROL_BITS + ["sample"]


def set_channel(channel):
    """Point the loop entry at CHANNEL, before any Loop is built"""
    global CHANNEL, N_DIV, K_FRAC
    n_div, k_frac = divmod(channel, 4)
    if not 5 <= n_div <= 8 or not 20 <= channel <= 32:
        raise SimError(f"channel {channel} is outside the divider's 20 to 32")
    CHANNEL, N_DIV, K_FRAC = channel, n_div, k_frac


def strip_subckt(netlist, cell):
    pattern = rf"^\.subckt\s+{cell}\b.*?^\.ends[^\n]*\n?"
    text, count = re.subn(pattern, "", netlist, flags=re.M | re.S | re.I)
    if count > 1:
        raise SimError(f"cell {cell} defined {count} times in the netlist")
    return text


class Loop:
    """The loop deck at one corner, with any blocks swapped for their stand-ins"""

    def __init__(self, corner, behavioural=()):
        self.corner = corner
        self.behavioural = list(behavioural)
        self.work = corner.workdir
        self.tvco = 1 / (CHANNEL * F_REF / 4)
        self.step_limit = STEPS[0]
        self._compile()

    def _compile(self):
        sources = [ROOT / "rtl/annex_tile_ctrl.sv", COSIM / "loop_ctrl.sv"]
        proc = subprocess.run(["iverilog", "-g2012", "-s", "loop_ctrl", "-o", str(self.work / "loop_ctrl.vvp")]
                              + [str(s) for s in sources], capture_output=True, text=True)
        if proc.returncode != 0:
            raise SimError(f"iverilog failed on the logic: {proc.stderr.strip()}")

        # Icarus runs once in a process and Verilator models share their state, so the divider is
        # the one Verilator stand-in and the others use XSPICE gates.
        if "tspc_divider" in self.behavioural:
            module = "divider_model"
            (self.work / f"{module}.v").write_text((BEHAVIOURAL / f"{module}.v").read_text())
            proc = subprocess.run(["ngspice", "vlnggen", f"{module}.v"], cwd=self.work,
                                  capture_output=True, text=True)
            if not (self.work / f"{module}.so").exists():
                raise SimError(f"vlnggen failed on {module}: {proc.stdout[-500:]}")

    def netlist(self):
        text = self.corner.netlist if self.corner.under_signoff else ngrun.own_netlist("pll_core")
        for cell in self.behavioural:
            text = strip_subckt(text, cell) + "\n" + (BEHAVIOURAL / f"{cell}.sp").read_text()
        return text

    def run(self, name, body):
        return ngrun.run(body, self.corner, name, netlist=self.netlist())

    def run_loop(self, name, *deck_args, **deck_options):
        """Run the loop deck, with a finer step limit after a time-step failure"""
        while True:
            try:
                return self.run(name, self.deck(*deck_args, **deck_options))
            except SimError as exc:
                finer = [step for step in STEPS if step < self.step_limit]
                if "Timestep too small" not in str(exc) or not finer:
                    raise
                self.step_limit = finer[0]
                say("loop", f"{name}: time step too small, again with the step held to "
                            f"{self.step_limit * 1e12:.0f} ps")

    # lock point of the ring
    def lock_point(self):
        """Band and vctrl that put the loaded ring on the channel, and Kvco there"""
        target = CHANNEL * F_REF / 4
        say("loop", f"ring frequency of every band at vctrl = 0.325 V, {self.corner.name}")
        f_mid = self._ring_sweep([(band, 0.325) for band in range(16)])
        band = int(np.argmin([abs(math.log(f / target)) for f in f_mid]))
        say("loop", f"band {band} nearest, {f_mid[band] / 1e9:.3f} GHz at 0.325 V")
        points = [0.275, 0.325, 0.375]
        f_band = self._ring_sweep([(band, v) for v in points])
        fit = np.polyfit(points, f_band, 2)
        roots = np.roots(fit - np.array([0, 0, target]))
        roots = [r.real for r in roots if abs(r.imag) < 1e-9 and -0.1 < r.real < 0.8]
        if not roots:
            raise SimError(f"band {band} does not reach {target / 1e9:.3f} GHz near the window")
        vlock = min(roots, key=lambda r: abs(r - 0.325))
        kvco = float(np.polyval(np.polyder(fit), vlock))
        return band, vlock, kvco

    def _ring_sweep(self, points, settle=1.5e-9, span=2.5e-9, lead=2e-9):
        """Frequency at each (band, vctrl) point, stepped in one transient run"""
        vdd = self.corner.vdd
        segment = settle + span
        edge = 10e-12

        # write times in whole picoseconds, so that no two breakpoints almost coincide
        def pwl(levels):
            text, previous = [f"0 {levels[0]}"], levels[0]
            for index, level in enumerate(levels[1:], start=1):
                if level != previous:
                    at = round((lead + index * segment) * 1e12)
                    text += [f"{at}p {previous}", f"{at + round(edge * 1e12)}p {level}"]
                previous = level
            return "pwl(" + " ".join(text) + ")"

        # drive vctrl through 100 ohm and the filter's C1, as the pump does
        # A source straight on the transconductor's gate carries only displacement current, and the
        # ring bench stopped with "Timestep too small" on that branch.
        lines = ["Ring lock point",
                 "Vdd vdd 0 {vdd}",
                 f"Vctrl vset 0 {pwl([v for _, v in points])}",
                 "Rctrl vset vctrl 100",
                 "Cctrl vctrl 0 {0.26p*cscale}",
                 "Cwc vctrl 0 2f"]
        for k in range(15):
            lines.append(f"Vs{k} seg{k} 0 {pwl([vdd if b > k else 0 for b, _ in points])}")
        lines += ["Vn1 nsel1 0 0", "Vn0 nsel0 0 0", "Vmc mc 0 0", "Vgate gate_en 0 {vdd}",
                  f"Xring vctrl {' '.join(SEGMENTS)} outp outn vdd 0 ring_vco",
                  "Xdiv outp nsel1 nsel0 mc div_out vdd 0 tspc_divider",
                  "Xspine outp outn gate_en spine vdd 0 spine_driver",
                  "Cspine spine 0 200f", "Cw1 outp 0 {2f*wire_load}", "Cw2 outn 0 {2f*wire_load}",
                  "Cw3 div_out 0 {2f*wire_load}",
                  ".ic v(outp)=0 v(outn)={vdd}",
                  ".options method=trap",
                  f".tran 1p {lead + len(points) * segment:.4e} 0 2p uic",
                  ".control", "set wr_singlescale", "run", "wrdata ring_sweep.txt v(outp)", ".endc",
                  ".end"]
        self.run("ring_lock", "\n".join(lines))
        data = np.loadtxt(self.work / "ring_sweep.txt")
        edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
        freqs = []
        for index, (band, vctrl) in enumerate(points):
            start = lead + index * segment + settle
            inside = edges[(edges > start) & (edges < start + span)]
            if inside.size < 3:
                raise SimError(f"ring did not oscillate at band {band}, vctrl {vctrl}")
            freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        return np.array(freqs)

    # loop deck
    def deck(self, band, vlock, ref_first, tstop, plusargs, ref_edges=None, forced_high=None,
             extra_saves=(), wave="loop.txt"):
        """The closed-loop deck; REF_EDGES lists every rising reference edge in place of a steady
        reference from REF_FIRST, and FORCED_HIGH is a PWL of the logic's vctrl_high input that
        stands in for the monitor's output"""
        vdd = self.corner.vdd
        lines = [f"Loop run, channel {CHANNEL}",
                 f".include {ROOT / 'circuits/pll_core.sp'}",
                 "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
        if ref_edges is not None:
            lines.append(f"Vrefsrc refsrc 0 {reference_pwl(ref_edges)}")
        elif ref_first is None:
            lines.append("Vrefsrc refsrc 0 0")
        else:
            lines.append(f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_first - 15e-12:.6e} 30p 30p "
                         f"{T_REF / 2 - 30e-12:.6e} {T_REF:.6e})")

        # reference through kit inverters
        lines += ["Xr1 0 vdd refsrc refb INVx1_ASAP7_75t_R",
                  "Xr2 0 vdd refb ref INVx1_ASAP7_75t_R",
                  "Cref1 refb 0 0.15f", "Cref2 ref 0 2f"]

        # logic, co-simulated, and its kit inverters
        bits = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
        args = " ".join(f'"+{key}={value}"' for key, value in plusargs.items())
        lines += ["Xclkb 0 vdd ref clk_ref_b INVx1_ASAP7_75t_R",
                  "Xfbb 0 vdd div_out clk_fb_b INVx1_ASAP7_75t_R",
                  "Xlowb 0 vdd vctrl_low low_b INVx1_ASAP7_75t_R",
                  "Chighb high_b 0 0.15f", "Clowb low_b 0 0.15f",
                  "Vrst rst 0 {vdd}",
                  f"Vload load_clock 0 {load_burst()}"]
        # A forced vctrl_high reaches the logic through a kit inverter of its own, and the
        # monitor's output keeps its inverter as a load.
        if forced_high is None:
            lines.append("Xhighb 0 vdd vctrl_high high_b INVx1_ASAP7_75t_R")
        else:
            lines += ["Xhighb 0 vdd vctrl_high monitor_high_b INVx1_ASAP7_75t_R",
                      "Cmonhighb monitor_high_b 0 0.15f",
                      f"Vforce forced_high 0 {forced_high}",
                      "Xforce 0 vdd forced_high high_b INVx1_ASAP7_75t_R"]
        lines += ["aclocks [rst load_clock clk_fb_b clk_ref_b high_b low_b] "
                  "[d_rst d_load d_fb d_ref d_high d_low] to_digital",
                  f"actrl [d_rst d_load d_fb d_ref d_high d_low] [{bits}] ctrl",
                  f"adrive [{' '.join(f'i_{n}' for n in LOGIC_OUTPUTS)}] "
                  f"[{' '.join(f'a_{n}' for n in LOGIC_OUTPUTS)}] to_analog"]
        # The logic's outputs are inverted before the bridge, so that each kit inverter restores
        # them and the operating point, taken before the logic runs, sees every output low.
        for name in LOGIC_OUTPUTS:
            lines += [f"ainv_{name} d_{name} i_{name} inverter",
                      f"Xdrv_{name} 0 vdd a_{name} {name} INVx1_ASAP7_75t_R", f"Cw_{name} {name} 0 2f"]
        lines.append(".model inverter d_inverter rise_delay=1p fall_delay=1p")
        lines += [f'.model ctrl d_cosim simulation="ivlng" delay=1e-12 sim_args=["loop_ctrl.vvp" {args}]',
                  ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
                  f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p"]

        # core and spine load
        lines += [f"Xcore ref en {' '.join(LOGIC_OUTPUTS)} div_out spine vctrl vctrl_high vctrl_low "
                  "vdd 0 pll_core",
                  "Cspine spine 0 200f",
                  f".ic v(vctrl)={vlock:.4f} v(xcore.xfilter.nz)={vlock:.4f} v(xcore.outp)=0 v(xcore.outn)={vdd}"]

        step = min(self.tvco / 50, self.step_limit)
        saves = ("v(ref) v(xcore.pfd_ref) v(xcore.pfd_fb) v(xcore.outp) v(spine) v(vctrl) v(int_mode) v(div_out)"
                 " v(xcore.xfilter.nz) v(xcore.frac) v(xcore.up) v(xcore.dn)")

        # save the switch nodes inside transistor blocks
        if "loop_filter" not in self.behavioural:
            saves += " v(xcore.xfilter.hold)"
        if "charge_pump" not in self.behavioural:
            saves += " v(xcore.xpump.bias_n)"
        saves += "".join(f" {name}" for name in extra_saves)

        lines += [".options method=trap",
                  f".save {saves}",
                  f".tran 1p {tstop:.6e} 0 {step:.4e} uic",
                  ".control", "set wr_singlescale", "set wr_vecnames", "run",
                  f"wrdata {wave} {saves}", ".endc", ".end"]
        return "\n".join(lines)

    def waveforms(self, wave="loop.txt"):
        path = self.work / wave
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
            raise SimError(f"{path}: unreadable waveform table")
        return {name: data[:, i] for i, name in enumerate(names)}


def reference_pwl(edges, edge=30e-12):
    """Reference source with a rising edge at each of EDGES (centred), high for half a period"""
    points = ["0 0"]
    for at in edges:
        rise = at - edge / 2
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}",
                   f"{fall + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def load_burst(pulses=12, period=4e-12):
    """Clock burst on which the logic writes its registers before the first reference edge"""
    points = ["0 0"]
    for index in range(pulses):
        start = 2e-12 + index * period
        points += [f"{start:.3e} 0", f"{start + 0.5e-12:.3e} {{vdd}}",
                   f"{start + period / 2:.3e} {{vdd}}", f"{start + period / 2 + 0.5e-12:.3e} 0"]
    return "pwl(" + " ".join(points) + ")"


def plusargs(band, acc):
    return {"band": band, "nsel": N_DIV - 5, "k": K_FRAC, "acc": acc, "timer": TIMER, "gate": 1}


def loop_entry(corner, behavioural, plot, slice_ns=None):
    loop = Loop(corner, behavioural)
    vdd = corner.vdd
    band, vlock, kvco = loop.lock_point()
    say("loop", f"lock point band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_lock_v = {vlock:.4f}")

    # The run starts with the reference-side copy of the accumulator at -k, so that it returns to
    # zero on the third reference edge, the first that the detector compares.
    acc = (-K_FRAC) % 4
    say("loop", "open-loop start to place the reference on the divider's pattern")
    loop.run_loop("loop_start", band, vlock, None, SETTLE + 10e-9, plusargs(band, acc))
    wave = loop.waveforms()
    div_edges = measure.crossings(wave["time"], wave["v(div_out)"], vdd / 2)
    period = 4 // math.gcd(K_FRAC, 4) if K_FRAC else 1
    candidates = [t for n, t in enumerate(div_edges, start=1)
                  if (n - 1) % period == 0 and t > SETTLE]
    if not candidates:
        raise SimError("the divider gave no usable edge in the open-loop start")
    ref_third = candidates[0] + START_ERROR
    ref_first = ref_third - 2 * T_REF
    say("loop", f"divider edge {candidates[0] * 1e9:.3f} ns, first reference edge {ref_first * 1e9:.3f} ns")

    tstop = ref_first + (TIMER + 6) * T_REF + INTEGER_CYCLES * 4 * T_REF + 1e-9
    if slice_ns is not None:
        tstop = ref_first + slice_ns * 1e-9
        say("loop", f"timing slice of {slice_ns} ns closed loop, {corner.name}")
        loop.run_loop("loop_slice", band, vlock, ref_first, tstop, plusargs(band, acc))
        print(f"slice_cpu_s = {ngrun.last_cpu_seconds:.1f}")
        return {}
    say("loop", f"closed loop for {tstop * 1e9:.0f} ns, {corner.name}")
    loop.run_loop("loop", band, vlock, ref_first, tstop, plusargs(band, acc))
    say("loop", f"closed loop took {ngrun.last_cpu_seconds:.0f} CPU seconds")
    wave = loop.waveforms()
    figures = loop_figures(wave, vdd, loop.tvco)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if plot:
        blocks = "stand-ins for " + ", ".join(behavioural) if behavioural else "every block as transistors"
        plot_lock(wave, vdd, plot, f"Loop run, channel {CHANNEL}, {corner.name}: {blocks}, co-simulated logic")

    # model against the transistors
    if not behavioural:
        figures["agreement_pct"] = agreement(corner, wave, band, vlock, kvco, ref_first + 2 * T_REF)
        print(f"agreement_pct = {figures['agreement_pct']:.4g}")
    return figures


def switch_and_edges(wave, vdd):
    """Time of the one mode switch, and the rising edges at both detector inputs"""
    t = wave["time"]
    switch_edges = measure.crossings(t, wave["v(int_mode)"], vdd / 2)
    if switch_edges.size != 1:
        raise SimError(f"int_mode rose {switch_edges.size} times, once expected")
    ref = measure.crossings(t, wave["v(xcore.pfd_ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(xcore.pfd_fb)"], vdd / 2)
    return switch_edges[0], ref, fb


def loop_figures(wave, vdd, tvco):
    """Lock, count, switch and pulse figures of one loop run"""
    t = wave["time"]
    switch, ref, fb = switch_and_edges(wave, vdd)
    frac_ref = ref[ref < switch]
    int_ref = ref[ref > switch]
    # The integer detector compares only the zero-accumulator edges, one every PERIOD fractional
    # cycles, so the pre-switch peak is taken on those edges in the last 16 fractional cycles.
    period = 4 // math.gcd(K_FRAC, 4) if K_FRAC else 1
    _, frac_err = measure.phase_errors(frac_ref[-period::-period][:16 // period], fb, T_REF / 2)
    _, int_err = measure.phase_errors(int_ref, fb, 2 * T_REF)
    if int_err.size < INTEGER_CYCLES:
        raise SimError(f"only {int_err.size} integer comparisons, {INTEGER_CYCLES} expected")
    figures = {}
    figures["lock_error_ps"] = measure.worst(int_err[-8:]) * 1e12
    figures["switch_excess_ps"] = (measure.worst(int_err[:8]) - measure.worst(frac_err)) * 1e12
    counts = measure.counts_between(measure.crossings(t, wave["v(xcore.outp)"], vdd / 2), int_ref[-9:])
    figures["count_error"] = float(np.sum(np.abs(counts - CHANNEL)))
    high, low = measure.pulse_widths(t, wave["v(spine)"], vdd / 2,
                                     frac_ref[-8], int_ref[min(8, int_ref.size - 1)])
    if high.size == 0 or low.size == 0:
        raise SimError("no spine pulse around the switch")
    figures["min_pulse_pct"] = 100 * min(high.min(), low.min()) / tvco
    figures["pre_switch_peak_ps"] = measure.worst(frac_err) * 1e12
    return figures


def plot_lock(wave, vdd, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xcore.pfd_ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(xcore.pfd_fb)"], vdd / 2)
    times, errors = [], []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) < T_REF:
            times.append(edge)
            errors.append(nearest - edge)
    switch = measure.crossings(t, wave["v(int_mode)"], vdd / 2)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(t * 1e9, wave["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(np.array(times) * 1e9, np.array(errors) * 1e12, ".-", ms=3, lw=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        for edge in switch:
            axis.axvline(edge * 1e9, color="gray", ls="--", lw=0.8)
        axis.grid(alpha=0.3)
    top.set_title(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def transistor_errors(wave, vdd, first_compared):
    """Phase errors at every compared reference edge of the loop run, fractional then integer"""
    switch, ref, fb = switch_and_edges(wave, vdd)
    fractional = ref[(ref > first_compared - T_REF / 4) & (ref < switch)]
    integer = ref[ref > switch][:INTEGER_CYCLES]
    if integer.size < INTEGER_CYCLES:
        raise SimError(f"only {integer.size} integer comparisons, {INTEGER_CYCLES} expected")
    _, fractional_errors = measure.phase_errors(fractional, fb, T_REF / 2)
    _, integer_errors = measure.phase_errors(integer, fb, 2 * T_REF)
    return fractional_errors, integer_errors


def agreement(corner, wave, band, vlock, kvco, first_compared):
    """Largest difference of the model's twin run from the transistor run, in % of its largest error"""
    vdd = corner.vdd
    fractional, integer = transistor_errors(wave, vdd, first_compared)
    # vctrl is read half a reference period ahead, before the first comparison's pulse moves it.
    vctrl_start = float(np.interp(first_compared - T_REF / 2, wave["time"], wave["v(vctrl)"]))

    # characterise what the twin uses
    say("loop", f"pump, filter and delays for the model's twin run, {corner.name}")
    table = characterise.offset_codes()
    codes = {CHANNEL: table[CHANNEL]} if CHANNEL in table else {}
    curves, filter_values, _ = characterise.characterise_pump(corner, codes, None, name="twin_pump")
    pump, filt = characterise.pump_figures(curves, filter_values, {}, codes, {CHANNEL: vlock})
    delays, pump["on_time_s"] = characterise.characterise_delays(corner, vlock, band, CHANNEL, name="twin")
    say("loop", f"Icp {pump['icp_int_a'] * 1e6:.2f} and {pump['icp_frac_a'] * 1e6:.2f} uA, "
                f"divider {delays['divider_s'] * 1e12:.1f} ps, on-time {pump['on_time_s'] * 1e12:.1f} ps")

    # The twin's tuning curve is the straight line through the lock point with the measured Kvco,
    # which is all that the loop run's few millivolts of travel use.
    target = CHANNEL * F_REF / 4
    span = np.array([-0.1, 0.0, 0.1])
    p = characterise.header(corner)
    p.update({"filter": filt, "pump": pump, "delays": delays,
              "ring": {"channels": {str(CHANNEL): {"band": band, "vctrl_v": vlock, "freq_hz": target,
                                                   "kvco_hz_v": kvco}},
                       "curves": {str(band): {"vctrl_v": list(vlock + span),
                                              "freq_hz": list(target + kvco * span)}}}})

    # run the twin from the transistor run's start
    start_error = -fractional[0]
    say("loop", f"model twin from vctrl {vctrl_start:.4f} V and a start error of {start_error * 1e12:.1f} ps")
    twin = model.settle.loop_run(p, CHANNEL, band, vctrl_start, start_error, TIMER, INTEGER_CYCLES)
    if twin["fractional_count"] != fractional.size:
        raise SimError(f"the model switched after {twin['fractional_count']} comparisons, "
                       f"the transistors after {fractional.size}")
    transistors = np.concatenate([fractional, integer])
    for index, (mine, theirs) in enumerate(zip(twin["errors_s"], transistors)):
        mode = "fractional" if index < fractional.size else "integer"
        say("loop", f"comparison {index:3d} {mode:>10}: model {mine * 1e12:8.2f} ps, "
                    f"transistors {theirs * 1e12:8.2f} ps")
    return model.settle.agreement_pct(twin["errors_s"], transistors, K_FRAC, fractional.size)


def margin_entry(corner):
    params = characterise.characterise(corner, "margin")
    margins = model.loop.phase_margins(params)
    say("margin", "phase margin of each channel, deg, and crossover, MHz")
    for ratio, channel in sorted(margins["channels"].items()):
        say("margin", f"ratio {ratio}: fractional {channel['fractional_deg']:.2f} at "
                      f"{channel['fractional_fc_hz'] / 1e6:.2f}, integer {channel['integer_deg']:.2f} at "
                      f"{channel['integer_fc_hz'] / 1e6:.2f}")
    print(f"pm_fractional_deg = {margins['fractional_deg']:.4g}")
    print(f"pm_integer_deg = {margins['integer_deg']:.4g}")
    return margins


def model_entry(corner, plot):
    params = characterise.characterise(corner, "model")
    path = corner.workdir / f"parameters_{corner.name}.json"
    characterise.write(params, path)
    say("model", f"parameters written to {path}")
    p = model.parameters.load(path)

    # jitter at the two channels either side of 3.2 GHz
    worst = 0.0
    for ratio in characterise.CARRIER_RATIOS:
        result = model.noise.jitter(p, characterise.channel_hz(ratio))
        shares = ", ".join(f"{name} {value * 1e12:.3f}" for name, value in result["by_source"].items())
        say("model", f"jitter at {characterise.channel_hz(ratio) / 1e9:.3f} GHz: "
                     f"{result['rms_s'] * 1e12:.3f} ps rms ({shares} ps)")
        worst = max(worst, result["rms_s"])
    if plot:
        import plot_phase_noise
        plot_phase_noise.plot(p, plot)

    # every one-channel step with the logic's timer
    timer = characterise.timer_default()
    results = {}
    for prestep in (False, True):
        label = "with" if prestep else "without"
        say("model", f"24 one-channel steps {label} the pre-step, TIMER {timer}")
        results[prestep] = model.settle.sweep(p, timer, prestep)
    print_steps(results[False]["steps"], results[True]["steps"])
    print(f"jitter_ps = {worst * 1e12:.4g}")
    print(f"settle_ns = {results[False]['settle_ns']:.4g}")
    print(f"settle_prestep_ns = {results[True]['settle_ns']:.4g}")
    return worst, results


def print_steps(steps, prestep_steps):
    say("model", "step, settling without and with the pre-step (ns), peak frequency (GHz), "
                 "first integer error (ps), integer tail (ns)")
    for plain, kicked in zip(steps, prestep_steps):
        error = plain["first_integer_error_ps"]
        tail = plain["integer_tail_ns"]
        say("model", f"{plain['from']:>2} to {plain['to']:>2}: {plain['settle_ns']:7.1f} {kicked['settle_ns']:7.1f} "
                     f"{plain['peak_hz'] / 1e9:7.3f} "
                     f"{'-' if error is None else f'{error:7.2f}'} {'-' if tail is None else f'{tail:6.1f}'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("entry", choices=["loop", "margin", "model"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--behavioural", default="", help="blocks to swap for stand-ins, or 'all'")
    parser.add_argument("--plot", default=None, help="PNG of the lock transient, or of the phase noise for model")
    parser.add_argument("--slice", type=float, default=None, help="time only this many ns of closed loop")
    parser.add_argument("--channel", type=int, default=CHANNEL, help="loop entry's channel, in quarters of 500 MHz")
    args = parser.parse_args()
    if args.channel != CHANNEL and args.entry != "loop":
        parser.error("--channel applies to the loop entry only")
    corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()
    swap = ngrun.CELLS if args.behavioural == "all" else [c for c in args.behavioural.split(",") if c]
    unknown = set(swap) - set(ngrun.CELLS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    try:
        set_channel(args.channel)
        if args.entry == "margin":
            margin_entry(corner)
        elif args.entry == "model":
            plot = args.plot or (str(corner.workdir / "phase_noise.png") if corner.under_signoff else None)
            model_entry(corner, plot)
        else:
            plot = args.plot or (str(corner.workdir / "lock_transient.png") if corner.under_signoff else None)
            loop_entry(corner, swap, plot, args.slice)
    except (SimError, measure.MeasureError, model.parameters.ParameterError, model.settle.ModelError,
            model.noise.NoiseError, OSError, ValueError) as exc:
        print(f"{args.entry}: failed: {exc}", file=sys.stderr)
        sys.exit(1)
    say(args.entry, f"CPU time of the simulations {characterise.cpu_seconds():.0f} s")


if __name__ == "__main__":
    main()
