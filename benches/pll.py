"""Closed-loop benches: the transistor loop run"""

import argparse
import math
import os
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
# without a solution; the bias starts within 19 ns at every corner. The settling run keeps that start.
SETTLE = 28e-9
# The transistor decks start the bias, the pump and the window monitor at their rest point, from a
# run of those three blocks alone (Loop.rest_point), and the ring, the divider and the logic from
# zero. The ring runs and the divider counts within about 1 ns, and the reference is placed from
# a whole pattern of divider edges and one more (next_zero_edge), six edges by 12.8 ns at tt (the
# run goes on by whole reference periods until it has them), so the first reference edge can come
# about 13 ns in. The supply and the enable get an initial condition too:
# a supply that steps up at the first time point drags the bias's gates through their capacitors
# to vdd, and the beta multiplier then drops to its zero-current state and needs its start-up kick
# again.
REST_PLACE_STOP = 12.8e-9
REST_SPAN = 40e-9
REST_BLOCKS = {"Xbias": "constant_gm_bias", "Xpump": "charge_pump", "Xmon": "window_monitor"}
# The pump's bias_n in the deck, once the reference is placed, must lie this close to the rest point.
REST_TOLERANCE = 5e-3
TIMER = 32
INTEGER_CYCLES = 16

# band choice at vpreset, as the logic's search makes it
# Adjacent bands differ by 6 to 9 %, so a shorter span chooses the band as well as the 2.5 ns of the
# lock-point sweep, which sets vctrl and Kvco. It still holds three edges of the slowest band.
BAND_SETTLE = 1.0e-9
BAND_SPAN = 2.0e-9
CURVE_POINTS = [0.275, 0.325, 0.375]

# settling run
# The ring and divider stand-in leaves the analog solution quiet between the reference and divider
# edges, so the step limit is far above the ring's 3 ps. A stop in the settling run at one time
# point repeats at any longer step, so the second attempt is held to 5 ps.
SETTLING_STEPS = [20e-12, 5e-12]
RING_DIVIDER = BEHAVIOURAL / "ring_divider.sp"
STATE_FILE = "divider_states.txt"
TABLE_MARGIN = 0.1
TABLE_STEP = 0.005

# transistor run
# The timer ends the fractional phase after three comparisons, so that ten reference cycles hold
# the switch and two integer comparisons.
TRANSISTOR_TIMER = 3
TRANSISTOR_CYCLES = 10

# reference placement in the loop run
# The run stops before the earliest reference edge, to place the reference on the divider's
# predicted zero-accumulator edge, and again after the second reference edge, to move the third
# edge by what the first two showed of the reference path's delay. The detector compares from the
# third edge on, so the first two edges only set the logic's reference-side state.
PLACE_STOP = SETTLE - 2 * T_REF
REST_SETTLE = REST_PLACE_STOP + 2 * T_REF
CORRECT_AFTER = 1.3e-9
CORRECTION_RANGE = (-0.6e-9, 0.25e-9)
# The offset current starts about 1.1 ns after the second edge and delays the divider edge by 5 to
# 6 ps at tt before the first comparison, so the run stops once more just before that divider edge
# and times it from the ring edge that clocks it.
FINAL_LEAD = 20e-12

SEGMENTS = [f"seg{k}" for k in reversed(range(15))]
CONTROL_BITS = SEGMENTS + ["nsel1", "nsel0", "mc", "offset5", "offset4",
                "offset3", "offset2", "offset1", "offset0", "int_mode", "start_n", "preset",
                "pfd_en", "gate_en"]
PRESET_PATH = ([f"tap{k}" for k in reversed(range(5))] + [f"track{k}" for k in reversed(range(5))]
               + ["offset_en", "div_hold", "preset_en"])
LOGIC_OUTPUTS = CONTROL_BITS + ["sample"] + PRESET_PATH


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

    def __init__(self, corner, behavioural=(), stand_in=None):
        self.corner = corner
        self.behavioural = list(behavioural)
        self.stand_in = stand_in
        self.lead = None
        self.measured_lead = None
        self.work = corner.workdir
        self.tvco = 1 / (CHANNEL * F_REF / 4)
        self.steps = SETTLING_STEPS if stand_in else STEPS
        self.step_limit = self.steps[0]
        self.settle = SETTLE if stand_in else REST_SETTLE
        self.place_stop = self.settle - 2 * T_REF
        self.rest = {}
        self._compile()
        if stand_in:
            (self.work / STATE_FILE).write_text(divider_states())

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
        if self.stand_in:
            text += "\n" + ring_divider_subckt(self.stand_in)
        return text

    def run(self, name, body):
        return ngrun.run(body, self.corner, name, netlist=self.netlist())

    def with_finer_step(self, name, attempt):
        """Call attempt, and again with a finer step limit after each time-step failure"""
        while True:
            try:
                return attempt()
            except SimError as exc:
                finer = [step for step in self.steps if step < self.step_limit]
                if "Timestep too small" not in str(exc) or not finer:
                    raise
                self.step_limit = finer[0]
                say("loop", f"{name}: time step too small, again with the step held to "
                            f"{self.step_limit * 1e12:.0f} ps")

    def run_loop(self, name, *deck_args, **deck_options):
        """Run the loop deck, with a finer step limit after a time-step failure"""
        return self.with_finer_step(name, lambda: self.run(name, self.deck(*deck_args, **deck_options)))

    def run_placed(self, band, vlock, args, slice_ns=None, name="loop", cycles=None):
        """The closed loop in one session that places the reference as it goes, with a finer step
        limit after a time-step failure; the waveforms, the first reference edge and CPU seconds.
        With CYCLES the run ends that many reference periods after the first compared edge."""
        return self.with_finer_step(name, lambda: self._placed(band, vlock, args, slice_ns, name, cycles))

    def _placed(self, band, vlock, args, slice_ns, name, cycles):
        vdd = self.corner.vdd
        period = pattern_period(K_FRAC)
        bound = self.settle + 2 * period * T_REF + (args["timer"] + 6 + 4 * INTEGER_CYCLES) * T_REF
        saves = ("v(refsrc)", "v(xcore.xosc.q1_n)" if self.stand_in else "v(xcore.xdiv.q1_n)")
        text = self.deck(band, vlock, None, bound, args, extra_saves=saves)
        # A pulse source altered during the run appears to keep the next breakpoint of its former
        # timing, and the settling run's longer steps stopped at the moved edge with "timestep too
        # small". Its idle source therefore sets a breakpoint every 50 ps from the stop.
        if self.stand_in:
            idle = f"pulse(0 0 {self.place_stop:.6e} 30p 30p 20p 100p)"
        else:
            idle = reference_pulse(vdd, 2 * bound)
        text, count = re.subn(r"^Vrefsrc refsrc 0 0$", f"Vrefsrc refsrc 0 {idle}", text, flags=re.M)
        if count != 1:
            raise SimError("the loop deck has no idle reference source to place")
        session = Session(self.corner, name, text, self.netlist())
        try:
            # place the third reference edge on the predicted zero-accumulator edge
            wave = self.first_stop(session, f"{name}_place.txt")
            self.check_rest(wave, args)
            stopped = wave["time"][-1]
            div = measure.crossings(wave["time"], wave["v(div_out)"], vdd / 2)
            earliest = stopped + (0.25e-9 if self.stand_in else 25e-12) - START_ERROR + 2 * T_REF
            zero, count = next_zero_edge(div, period, max(self.settle, earliest))
            ref_first = zero + START_ERROR - 2 * T_REF
            if self.lead is not None:
                ref_first += self.lead
            session.command(f"alter @vrefsrc[pulse] = [ {pulse_vector(vdd, ref_first)} ]")
            say("loop", f"divider edge {count} predicted at {zero * 1e9:.3f} ns, first reference edge "
                        f"{ref_first * 1e9:.3f} ns")
            if self.lead is None:
                ref_first = self._correct(session, name, ref_first, zero, count)

            if slice_ns is not None:
                session.run_until(ref_first + slice_ns * 1e-9)
                return session.waveforms("loop.txt"), ref_first, session.close()
            if cycles is not None:
                session.run_until(ref_first + (2 + cycles) * T_REF)
                return session.waveforms("loop.txt"), ref_first, session.close()

            # end the settling run in one go, at the latest time that the sixteenth comparison can take
            # Its one attempt with stops in the run stopped 41 ps after one of them, so it makes none.
            if self.stand_in:
                session.run_until(ref_first + (2 + args["timer"] + period + 4 * INTEGER_CYCLES + 1) * T_REF)
                return session.waveforms("loop.txt"), ref_first, session.close()

            # end the run after the last integer comparison
            for extra in range(4):
                session.run_until(ref_first + (args["timer"] + 5 + 4 * extra) * T_REF)
                wave = session.waveforms("loop.txt")
                t = wave["time"]
                switch = measure.crossings(t, wave["v(int_mode)"], vdd / 2)
                integer = measure.crossings(t, wave["v(xcore.pfd_ref)"], vdd / 2)
                if switch.size and np.any(integer > switch[0]):
                    integer = integer[integer > switch[0]]
                    break
            else:
                raise SimError("no integer reference edge within 16 cycles of the timer's end")
            end = integer[0] + (INTEGER_CYCLES - 1) * 4 * T_REF + 1e-9
            session.run_until(end)
            wave = session.waveforms("loop.txt")
            if wave["time"][-1] < end:
                raise SimError(f"the run ended at {wave['time'][-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
            return wave, ref_first, session.close()
        except BaseException:
            session.close()
            raise

    def _correct(self, session, name, ref_first, zero, count):
        """Stops 2 and 3: move the third reference edge by the path delays and the divider edge's
        own move, and keep the sum as the lead of a later run; the first reference edge"""
        vdd = self.corner.vdd
        period = pattern_period(K_FRAC)
        placed = ref_first
        # move the third edge by the measured path delays
        session.run_until(ref_first + T_REF + CORRECT_AFTER)
        wave = session.waveforms(f"{name}_place.txt")
        t = wave["time"]
        source = measure.crossings(t, wave["v(refsrc)"], vdd / 2)
        pfd_ref = measure.crossings(t, wave["v(xcore.pfd_ref)"], vdd / 2)
        div = measure.crossings(t, wave["v(div_out)"], vdd / 2)
        fb = measure.crossings(t, wave["v(xcore.pfd_fb)"], vdd / 2)
        if source.size != 2:
            raise SimError(f"{source.size} reference edges before the correction, 2 expected")
        ref_delay = path_delay(source, pfd_ref)
        fb_delay = path_delay(div[div < fb[-1]], fb)
        zero, again = next_zero_edge(div, period, t[-1])
        if again != count:
            raise SimError(f"the zero-accumulator edge moved from divider edge {count} to {again}")
        shift = zero + fb_delay + START_ERROR - ref_delay - (ref_first + 2 * T_REF)
        say("loop", f"reference path {ref_delay * 1e12:.1f} ps, feedback path {fb_delay * 1e12:.1f} ps, "
                    f"divider edge {zero * 1e9:.4f} ns, third reference edge moved {shift * 1e12:+.1f} ps")
        if not CORRECTION_RANGE[0] < shift < CORRECTION_RANGE[1]:
            raise SimError(f"a move of {shift * 1e12:.1f} ps would reshape the reference pulse")
        ref_first += shift
        session.command(f"alter @vrefsrc[pulse] = [ {pulse_vector(vdd, ref_first)} ]")

        # follow the offset current's move up to the divider edge
        session.run_until(zero - FINAL_LEAD)
        wave = session.waveforms(f"{name}_place.txt")
        t = wave["time"]
        ring = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2)
        div = measure.crossings(t, wave["v(div_out)"], vdd / 2)
        clocked = divider_edge_from_ring(div, ring, zero)
        shift = clocked - zero
        ref_first += shift
        rise = ref_first + 2 * T_REF - 15e-12
        say("loop", f"divider edge {clocked * 1e9:.4f} ns from the ring, third reference edge moved "
                    f"{shift * 1e12:+.1f} ps more")
        if rise < t[-1] + 3e-12 or abs(shift) > 0.1e-9:
            raise SimError(f"the third reference edge cannot move {shift * 1e12:.1f} ps at "
                           f"{t[-1] * 1e9:.4f} ns")
        session.command(f"alter @vrefsrc[pulse] = [ {pulse_vector(vdd, ref_first)} ]")
        self.measured_lead = ref_first - placed
        return ref_first

    # rest point of the slow blocks
    def rest_point(self, vlock, int_mode):
        """Node voltages of the bias, the pump and the window monitor at rest, from a run of those
        three blocks alone, as {node: volts} with the core's instance names; cached by
        (vlock, int_mode)"""
        key = (round(vlock, 6), bool(int_mode))
        if key in self.rest:
            return self.rest[key]
        vdd = self.corner.vdd
        netlist = self.netlist()
        core = (ROOT / "circuits/pll_core.sp").read_text()
        # The pump and its offset legs take the mode that the logic holds before the reference
        # starts (offset_en is the inverse of int_mode), with every offset bit low and the detector
        # idle. The monitor holds the logic's reset code, 16, on its taps, with sample and preset_en
        # low. Its comparator outputs are left open, as the logic's inverters load them only lightly.
        frac = 0.0 if int_mode else vdd
        nets = {"en": "vdd", "vdd": "vdd", "vss": "0", "icp_ref": "icp_ref", "vctrl": "vctrl",
                "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "frac": "frac", "offset_en": "frac",
                "sample": "0", "preset_en": "0", "high": "open_high", "low": "open_low",
                "follow": "open_follow", "vtap": "vtap"}
        for bit in range(6):
            nets[f"offset{bit}"] = "0"
        for bit in range(5):
            nets[f"tap{bit}"] = nets[f"track{bit}"] = "vdd" if bit == 4 else "0"
        lines = ["Rest point of the bias, the pump and the window monitor",
                 "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vlock:.4f}", f"Vfrac frac 0 {frac:g}",
                 "Cw1 icp_ref 0 2f", "Cw2 vtap 0 2f"]
        for instance, cell in REST_BLOCKS.items():
            if not re.search(rf"^{instance}\b[^\n]*(\n\+[^\n]*)*\s{cell}\s*$", core, re.M):
                raise SimError(f"pll_core has no instance {instance} of {cell}")
            ports = subckt_ports(netlist, cell)
            unknown = [port for port in ports if port not in nets]
            if unknown:
                raise SimError(f"no rest level for the {cell} ports {', '.join(unknown)}")
            lines.append(f"{instance} {' '.join(nets[port] for port in ports)} {cell}")
        lines += [".options method=trap", ".save v(icp_ref)",
                  f".tran 10p {REST_SPAN + 1e-9:.4e} 0 50p uic",
                  ".control", "run", ".endc", ".end"]
        session = Session(self.corner, "rest", "\n".join(lines), netlist)
        try:
            session.run_until(REST_SPAN, first=True)
            session.command("wrnodev rest_nodes.txt")
        finally:
            session.close()
        values = {}
        for line in (self.work / "rest_nodes.txt").read_text().splitlines():
            match = re.match(r"\.ic v\((\S+)\) = (\S+)$", line)
            if match and match.group(1).startswith(tuple(f"{name.lower()}." for name in REST_BLOCKS)):
                values[match.group(1)] = float(match.group(2))
        if not values or not all(math.isfinite(value) for value in values.values()):
            raise SimError("the rest-point run gave no finite node voltages")
        if "xpump.bias_n" not in values:
            raise SimError("the rest-point run has no node xpump.bias_n")
        say("loop", f"rest point of the bias, pump and monitor: {len(values)} nodes, "
                    f"pump bias_n {values['xpump.bias_n']:.4f} V")
        self.rest[key] = values
        return values

    def first_stop(self, session, wave_name):
        """Run the session to the place stop, and on by whole reference periods until the divider
        has made the edges that next_zero_edge needs (at most eight periods more); the waveforms"""
        period = pattern_period(K_FRAC)
        session.run_until(self.place_stop, first=True)
        while True:
            wave = session.waveforms(wave_name)
            div = measure.crossings(wave["time"], wave["v(div_out)"], self.corner.vdd / 2)
            if div.size >= period + 2 or session.reached >= self.place_stop + 8 * T_REF:
                return wave
            session.run_until(session.reached + T_REF)

    def check_rest(self, wave, args):
        """Refuse a deck whose pump bias, where the reference is placed, has left the rest point"""
        if self.stand_in:
            return
        rest = self.rest_point(self.rest_vlock, self.rest_integer(args))["xpump.bias_n"]
        now = float(wave["v(xcore.xpump.bias_n)"][-1])
        say("loop", f"pump bias_n {now:.4f} V at {wave['time'][-1] * 1e9:.1f} ns, rest point {rest:.4f} V")
        if abs(now - rest) > REST_TOLERANCE:
            raise SimError(f"the pump's bias_n is {now:.4f} V when the reference is placed, "
                           f"{abs(now - rest) * 1e3:.1f} mV from its rest point")

    @staticmethod
    def rest_integer(args):
        """Whether the logic holds int_mode high before the reference starts: only integer-only mode"""
        return args.get("mode", 0) == 1

    # lock point of the ring
    def lock_point(self):
        """Band and vctrl that put the loaded ring on the channel, and Kvco there"""
        target = CHANNEL * F_REF / 4
        say("loop", f"ring frequency of every band at vctrl = 0.325 V, {self.corner.name}")
        f_mid = self._ring_sweep([(band, 0.325) for band in range(16)], settle=BAND_SETTLE,
                                 span=BAND_SPAN, slow=True)
        band = int(np.argmin([abs(math.log(f / target)) for f in f_mid]))
        if f_mid[band] <= 3 / BAND_SPAN:
            raise SimError(f"band {band} is nearest but too slow to count in {BAND_SPAN * 1e9:g} ns")
        say("loop", f"band {band} nearest, {f_mid[band] / 1e9:.3f} GHz at 0.325 V")
        f_band = self._ring_sweep([(band, v) for v in CURVE_POINTS])
        vlock, kvco = channel_point(band, CURVE_POINTS, f_band, 0.325)
        return band, vlock, kvco

    def search_lock_point(self):
        """Band that the logic's search keeps for the channel, the vctrl that puts the loaded ring
        on the channel, Kvco there, and the band's swept (vctrl, frequency) points"""
        preset = characterise.vpreset(self.corner.vdd)
        say("loop", f"ring frequency of every band at vpreset {preset} V, {self.corner.name}")
        f_preset = self._ring_sweep([(band, preset) for band in range(16)], settle=BAND_SETTLE,
                                    span=BAND_SPAN, slow=True, slow_value=math.nan)
        band = characterise.search_bands(f_preset)[CHANNEL]
        if math.isnan(f_preset[band]):
            raise SimError(f"the search keeps band {band}, too slow to count in {BAND_SPAN * 1e9:g} ns")
        say("loop", f"band {band} kept by the search, {f_preset[band] / 1e9:.3f} GHz at {preset} V")
        f_band = self._ring_sweep([(band, v) for v in CURVE_POINTS])
        points, freqs = list(CURVE_POINTS), list(f_band)
        if min(abs(preset - v) for v in CURVE_POINTS) > 5e-3:
            points.append(preset)
            freqs.append(float(f_preset[band]))
        vlock, kvco = channel_point(band, points, freqs, preset)
        return band, vlock, kvco, (points, freqs)

    def _ring_sweep(self, points, settle=1.5e-9, span=2.5e-9, lead=2e-9, slow=False, slow_value=None):
        """Frequency at each (band, vctrl) point, stepped in one transient run; with SLOW, a point
        with under three edges in the span gets SLOW_VALUE, or else 3 / SPAN, a bound that it lies below"""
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
                  "Xdiv outp nsel1 nsel0 mc 0 div_out watch vdd 0 tspc_divider",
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
            if inside.size < 3 and slow:
                say("loop", f"band {band} runs below {3 / span / 1e9:.2f} GHz at {vctrl} V")
                freqs.append(3 / span if slow_value is None else slow_value)
                continue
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
        core = ROOT / "circuits/pll_core.sp"
        lines = [f"Loop run, channel {CHANNEL}",
                 settling_core(core.read_text()) if self.stand_in else f".include {core}",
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
                  "Xfollowb 0 vdd follow follow_b INVx1_ASAP7_75t_R",
                  "Chighb high_b 0 0.15f", "Clowb low_b 0 0.15f", "Cfollowb follow_b 0 0.15f",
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
        lines += ["aclocks [follow_b rst load_clock clk_fb_b clk_ref_b high_b low_b] "
                  "[d_follow d_rst d_load d_fb d_ref d_high d_low] to_digital",
                  f"actrl [d_follow d_rst d_load d_fb d_ref d_high d_low] [{bits}] ctrl",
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
                  "follow watch vdd 0 pll_core",
                  "Cspine spine 0 200f",
                  f".ic v(vctrl)={vlock:.4f} v(xcore.xfilter.nz)={vlock:.4f} v(xcore.outp)=0 v(xcore.outn)={vdd}"]
        if not self.stand_in:
            self.rest_vlock = vlock
            rest = self.rest_point(vlock, self.rest_integer(plusargs))
            lines.append(f".ic v(vdd)={vdd} v(en)={vdd}")
            lines += [f".ic v(xcore.{node})={value:.6g}" for node, value in rest.items()]

        step = self.step_limit if self.stand_in else min(self.tvco / 50, self.step_limit)
        saves = ("v(ref) v(xcore.pfd_ref) v(xcore.pfd_fb) v(xcore.outp) v(spine) v(vctrl) v(int_mode) v(div_out)"
                 " v(xcore.xfilter.nz) v(xcore.frac) v(xcore.up) v(xcore.dn)")

        # save the switch nodes inside transistor blocks
        if "loop_filter" not in self.behavioural:
            saves += " v(xcore.xfilter.hold)"
        if "charge_pump" not in self.behavioural:
            saves += " v(xcore.xpump.bias_n)"
        saves += "".join(f" {name}" for name in extra_saves)

        # The stand-in leaves long quiet spans, so the truncation error sets the step at each edge,
        # and a charge tolerance near a small node's charge makes it do so. At 1e-15 C the mode
        # divider's counters stopped the run at their first edge after the switch.
        options = "method=trap chgtol=1e-16" if self.stand_in else "method=trap"
        lines += [f".options {options}",
                  f".save {saves}",
                  f".tran 1p {tstop:.6e} 0 {step:.4e} uic",
                  ".control", "set wr_singlescale", "set wr_vecnames", "run",
                  f"wrdata {wave} {saves}", ".endc", ".end"]
        return "\n".join(lines)

    def waveforms(self, wave="loop.txt"):
        return read_waveforms(self.work / wave)


class Session:
    """ngspice driven through a pipe, so that a run can stop, be read, have a source altered and go on"""

    # A stop that the session asked for prints these, so they are not failures.
    STOPPED = re.compile(r"simulation interrupted|pause requested|condition met", re.I)

    def __init__(self, corner, name, deck, netlist):
        self.work = corner.workdir
        self.name = name
        self.markers = 0
        self.log = []
        (self.work / ".spiceinit").write_text(f"set num_threads=1\nosdi {ngrun.OSDI}\n")
        (self.work / "cells.spice").write_text(netlist)
        title, _, body = deck.partition("\n")
        body, count = re.subn(r"^\.control\b.*?^\.endc[^\n]*\n", "", body, flags=re.M | re.S | re.I)
        if count != 1:
            raise SimError(f"{name}: expected one .control block in the deck, found {count}")
        save = re.search(r"^\.save\s+(.*)$", body, re.M)
        if not save:
            raise SimError(f"{name}: the deck has no .save line")
        self.saves = save.group(1).strip()
        (self.work / f"{name}.sp").write_text(
            f"{title}\n{corner.header}\n.param wire_load={ngrun.wire_load_factor():g}\n"
            f".include cells.spice\n{body}\n")
        self.cpu = 0.0
        self.reached = 0.0
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.work, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set noaskquit", f"source {name}.sp", "set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        """Send LINES and wait until ngspice has done them; a failure message raises"""
        self.markers += 1
        marker = f"done_{self.markers}"
        try:
            self.proc.stdin.write("\n".join(lines + (f"echo {marker}",)) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"{self.name}: ngspice has exited") from None
        chunk = []
        for line in self.proc.stdout:
            if line.strip() == marker:
                break
            chunk.append(line)
        else:
            self.log += chunk
            self.close()
            raise SimError(f"{self.name}: ngspice ended before it finished: {' '.join(lines)}")
        self.log += chunk
        bad = [line.strip() for line in chunk if ngrun.FATAL.search(line) and not self.STOPPED.search(line)]
        if bad:
            self.close()
            raise SimError(f"{self.name}: ngspice failed: " + "; ".join(bad[:5])
                           + f" (log {self.work / (self.name + '.log')})")

    def run_until(self, stop, first=False):
        """Run (or go on) until the first time point after STOP"""
        # ngspice ignores a stop in the past and then halts after one step, so refuse it here.
        if stop <= self.reached + 10e-12:
            raise SimError(f"{self.name}: stop at {stop * 1e9:.3f} ns is not after {self.reached * 1e9:.3f} ns")
        self.command("delete all", f"stop when time > {stop:.6e}", "run" if first else "resume")
        self.reached = stop

    def waveforms(self, wave):
        self.command(f"wrdata {wave} {self.saves}")
        return read_waveforms(self.work / wave)

    def close(self):
        """Quit ngspice; the CPU seconds of the process"""
        if self.proc.returncode is not None:
            return self.cpu
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.log += self.proc.stdout.readlines()
        _, status, usage = os.wait4(self.proc.pid, 0)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        (self.work / f"{self.name}.log").write_text("".join(self.log))
        return self.cpu


def read_waveforms(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise SimError(f"{path}: unreadable waveform table")
    return {name: data[:, i] for i, name in enumerate(names)}


def pattern_period(k_frac):
    """Divider edges from one zero-accumulator edge to the next"""
    return 4 // math.gcd(k_frac, 4) if k_frac else 1


def next_zero_edge(div_edges, period, after):
    """Time and count (from 1) of the first zero-accumulator divider edge after AFTER, predicted
    from the last whole pattern of DIV_EDGES when it lies beyond them; edges 1, 1 + PERIOD, ...
    are the zero-accumulator edges. The first edge comes while the ring is still starting, so the
    last whole pattern must lie after it: PERIOD + 2 edges at least."""
    edges = np.asarray(div_edges, dtype=float)
    if edges.size < period + 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{edges.size} divider edges, {period + 2} or more increasing ones needed")
    last = edges.size
    span = edges[-1] - edges[-1 - period]
    count = 1
    while True:
        if count <= last:
            at = edges[count - 1]
        else:
            # same place in the pattern, whole patterns later
            back = count - period * math.ceil((count - last) / period)
            at = edges[back - 1] + (count - back) // period * span
        if at > after:
            return at, count
        count += period


def divider_edge_from_ring(div_edges, ring_edges, predicted):
    """Divider edge near PREDICTED, timed from the rising ring edge that clocks it with the last
    divider edge's delay; a clock edge beyond the ring edges is one last period on per cycle"""
    div_edges = np.asarray(div_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if div_edges.size == 0 or ring_edges.size < 2:
        raise measure.MeasureError("no divider edge or too few ring edges")
    last = div_edges[-1]
    clocks = np.nonzero(ring_edges < last)[0]
    if clocks.size == 0 or predicted <= last:
        raise measure.MeasureError("no ring edge before the last divider edge, or nothing to predict")
    clock = clocks[-1]
    delay = last - ring_edges[clock]
    period = ring_edges[-1] - ring_edges[-2]
    target = clock + round((predicted - last) / period)
    if target < ring_edges.size:
        return float(ring_edges[target] + delay)
    return float(ring_edges[-1] + (target - ring_edges.size + 1) * period + delay)


def path_delay(inputs, outputs, after=-np.inf):
    """Delay from each input edge after AFTER to the first output edge that follows it, the last one"""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    inputs = inputs[inputs > after]
    if inputs.size == 0:
        raise measure.MeasureError("no input edge to time")
    later = outputs[outputs > inputs[-1]]
    if later.size == 0:
        raise measure.MeasureError(f"no output edge after the input edge at {inputs[-1]:.4e} s")
    return float(later[0] - inputs[-1])


def reference_pulse(vdd, first_edge):
    """Reference source whose rising edges are centred on FIRST_EDGE and every period after it"""
    return (f"pulse(0 {vdd:.6g} {first_edge - 15e-12:.6e} 30p 30p {T_REF / 2 - 30e-12:.6e} "
            f"{T_REF:.6e})")


def pulse_vector(vdd, first_edge):
    """Values of the reference pulse for an alter, edges centred on FIRST_EDGE"""
    return (f"0 {vdd:.6g} {first_edge - 15e-12:.6e} 30e-12 30e-12 {T_REF / 2 - 30e-12:.6e} "
            f"{T_REF:.6e}")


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


def subckt_ports(text, cell):
    """Port names of CELL's .subckt line in TEXT"""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", joined, re.M | re.I)
    if not match:
        raise SimError(f"no .subckt {cell} found")
    return [word for word in match.group(1).split() if "=" not in word]


def stand_in_ports():
    """Port names of the ring, the divider and their stand-in, from their own files"""
    return {"ring_vco": subckt_ports((ROOT / "circuits/ring_vco.sp").read_text(), "ring_vco"),
            "tspc_divider": subckt_ports((ROOT / "circuits/tspc_divider.sp").read_text(), "tspc_divider"),
            "ring_divider": subckt_ports(RING_DIVIDER.read_text(), "ring_divider")}


def settling_core(text, ports=None):
    """pll_core with the ring and the divider as one stand-in on the same nodes

    The stand-in's ports are matched by name to the ring's and the divider's, so PORTS (as
    stand_in_ports gives them) may list them in any order."""
    ports = ports or stand_in_ports()
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    ring = [i for i, line in enumerate(lines) if line.split()[-1:] == ["ring_vco"]]
    divider = [i for i, line in enumerate(lines) if line.split()[-1:] == ["tspc_divider"]]
    if len(ring) != 1 or len(divider) != 1:
        raise SimError(f"pll_core holds {len(ring)} rings and {len(divider)} dividers, one of each expected")

    # nodes of each block by port name
    nodes = {}
    for cell, index in (("ring_vco", ring[0]), ("tspc_divider", divider[0])):
        wired = lines[index].split()[1:-1]
        if len(wired) != len(ports[cell]):
            raise SimError(f"pll_core wires {len(wired)} nodes to {cell}, which has {len(ports[cell])} ports")
        nodes[cell] = dict(zip(ports[cell], wired))
    ring_nodes, divider_nodes = nodes["ring_vco"], nodes["tspc_divider"]
    clock = ports["tspc_divider"][0]
    if divider_nodes[clock] != ring_nodes.get("outp"):
        raise SimError("the divider's clock in pll_core is not the ring's outp")
    for name in set(ring_nodes) & set(divider_nodes):
        if ring_nodes[name] != divider_nodes[name]:
            raise SimError(f"the ring and the divider put {name} on different nodes")

    # the stand-in on the same nodes
    # The divider's clock stays inside the stand-in, and every other port of the two blocks must be
    # one of its ports, so that no node of pll_core is left undriven.
    stand_in = []
    for name in ports["ring_divider"]:
        if name in ring_nodes:
            stand_in.append(ring_nodes[name])
        elif name in divider_nodes and name != clock:
            stand_in.append(divider_nodes[name])
        else:
            raise SimError(f"the stand-in's port {name} is not a port of the ring or the divider")
    missing = (set(ring_nodes) | (set(divider_nodes) - {clock})) - set(ports["ring_divider"])
    if missing:
        raise SimError(f"the stand-in has no port for {', '.join(sorted(missing))}")
    lines[ring[0]] = "Xosc " + " ".join(stand_in) + " ring_divider"
    del lines[divider[0]]
    return "\n".join(lines)


def ring_divider_subckt(stand_in):
    """The ring and divider stand-in with its fitted curve and delay, and the real blocks' input gates"""
    ring = (ROOT / "circuits/ring_vco.sp").read_text()
    divider = (ROOT / "circuits/tspc_divider.sp").read_text()
    bank = re.search(r"^\.subckt ring_bank.*?^\.ends", ring, re.M | re.S)
    if not bank:
        raise SimError("the ring has no bank subcircuit")
    bank = [line.split(";")[0].split() for line in bank.group(0).splitlines() if line.startswith("N")]
    gates = []
    for copy in range(6):
        for name, _, gate, _, _, device, *size in bank:
            gates.append(f"{name}_{copy} vdd {gate} vdd vdd {device} {' '.join(size)}")
    controls = []
    for line in divider.splitlines():
        words = line.split(";")[0].split()
        if line.startswith("N") and words[2] in ("nsel1", "nsel0", "mc", "hold"):
            rail = "vdd" if words[5].startswith("pmos") else "vss"
            controls.append(f"{words[0]}_load {rail} {words[2]} {rail} {rail} {' '.join(words[5:])}")
    if len(gates) != 90 or not controls:
        raise SimError(f"{len(gates)} bank gates and {len(controls)} divider control gates found")
    volts, hertz = stand_in["table"]
    template = string.Template(RING_DIVIDER.read_text())
    return template.substitute(bank_gates="\n".join(gates), control_gates="\n".join(controls),
                               control=" ".join(f"{v:.4f}" for v in volts),
                               frequency=" ".join(f"{f:.6e}" for f in hertz),
                               delay=f"{stand_in['clock_delay_s']:.4e}", edge=f"{stand_in['edge_s']:.4e}",
                               state_file=STATE_FILE)


def divider_step(count, length, nsel, mc):
    """Next count and length of the divider after one clock"""
    new_length = 5 + nsel + mc if count == 2 else length
    return (0 if count + 1 >= length else count + 1), new_length


def divider_states():
    """State table of the stand-in's counter; state 0 is the reset state, and the output is q1_n,
    low in the first two clocks of each cycle"""
    def number(count, length):
        return 1 + count * 5 + length - 5

    lines = ["* divider stand-in: state, q1_n, nsel1 nsel0 mc, next state"]
    entries = [(0, 0, 5, "1s")] + [(number(c, n), c, n, "0s" if c <= 1 else "1s")
                                   for c in range(9) for n in range(5, 10)]
    for state, count, length, output in entries:
        for index in range(8):
            nsel1, nsel0, mc = index >> 2, (index >> 1) & 1, index & 1
            following = number(*divider_step(count, length, 2 * nsel1 + nsel0, mc))
            head = f"{state} {output}" if index == 0 else " "
            lines.append(f"{head} {nsel1} {nsel0} {mc} -> {following}")
    return "\n".join(lines) + "\n"


def fit_ring(points, freqs):
    """Quadratic through the band's swept (vctrl, frequency) points"""
    points = np.asarray(points, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if points.size != freqs.size or np.unique(np.round(points, 4)).size < 3:
        raise measure.MeasureError("three or more distinct vctrl points are needed for the ring fit")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise measure.MeasureError("a swept ring frequency is missing or not positive")
    return np.polyfit(points, freqs, 2)


def channel_point(band, points, freqs, near):
    """vctrl nearest NEAR at which the band's fitted curve reaches the channel, and Kvco there"""
    target = CHANNEL * F_REF / 4
    fit = fit_ring(points, freqs)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and -0.1 < r.real < 0.8]
    if not roots:
        raise SimError(f"band {band} does not reach {target / 1e9:.3f} GHz near the window")
    vlock = min(roots, key=lambda r: abs(r - near))
    return vlock, float(np.polyval(np.polyder(fit), vlock))


def ring_table(fit, points):
    """Control points and frequencies of the stand-in's oscillator, TABLE_MARGIN either side of POINTS"""
    low = round(min(points) - TABLE_MARGIN, 3)
    high = round(max(points) + TABLE_MARGIN, 3)
    volts = np.round(np.arange(low, high + TABLE_STEP / 2, TABLE_STEP), 4)
    hertz = np.polyval(fit, volts)
    if np.any(np.diff(hertz) <= 0):
        raise measure.MeasureError(f"the fitted ring curve is not rising from {low} to {high} V")
    return volts, hertz


def table_frequency(vctrl, table):
    """Frequency of the stand-in's oscillator, interpolated in TABLE and extended along its end
    segments, as d_osc does"""
    volts, hertz = (np.asarray(x, dtype=float) for x in table)
    vctrl = np.asarray(vctrl, dtype=float)
    inside = np.interp(vctrl, volts, hertz)
    below = hertz[0] + (vctrl - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    above = hertz[-1] + (vctrl - volts[-1]) * (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    return np.where(vctrl < volts[0], below, np.where(vctrl > volts[-1], above, inside))


def phase_cycles(t, vctrl, table):
    """Oscillator cycles from the first time point, the stand-in's frequency integrated over vctrl"""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise measure.MeasureError("too few or unordered time points")
    f = table_frequency(vctrl, table)
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (f[1:] + f[:-1]) / 2)])


def cycles_between(t, vctrl, table, boundaries):
    """Oscillator cycles of the stand-in in each interval of BOUNDARIES"""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2 or boundaries[0] < t[0] or boundaries[-1] > t[-1]:
        raise measure.MeasureError("the intervals to count do not lie inside the run")
    return np.diff(np.interp(boundaries, t, phase_cycles(t, vctrl, table)))


def first_correction(t, up, dn, level, edge, window):
    """Up pulse width less down pulse width of the pulses that rise within WINDOW of EDGE"""
    widths = []
    for wave in (up, dn):
        rises = measure.crossings(t, wave, level)
        falls = measure.crossings(t, wave, level, rising=False)
        rises = rises[np.abs(rises - edge) < window]
        if rises.size > 1:
            raise measure.MeasureError(f"{rises.size} detector pulses near {edge * 1e9:.3f} ns, one expected")
        later = falls[falls > rises[0]] if rises.size else falls[:0]
        if rises.size and later.size == 0:
            raise measure.MeasureError("a detector pulse does not end inside the run")
        widths.append(float(later[0] - rises[0]) if rises.size else 0.0)
    if widths == [0.0, 0.0]:
        raise measure.MeasureError(f"no detector pulse near {edge * 1e9:.3f} ns")
    return widths[0] - widths[1]


def divider_delays(wave, vdd, after):
    """Clock-to-output delay of the divider (ring edge to div_out), its driver's own delay (q1_n to
    div_out) and q1_n's full fall time from its 80 to 20 % time, medians of the edges after AFTER"""
    t = wave["time"]
    late = t > after
    t = t[late]
    ring = measure.crossings(t, wave["v(xcore.outp)"][late], vdd / 2)
    out = measure.crossings(t, wave["v(div_out)"][late], vdd / 2)
    q1_n = wave["v(xcore.xdiv.q1_n)"][late]
    falls = measure.crossings(t, q1_n, vdd / 2, rising=False)
    total = np.median(characterise.edge_delays(ring, out))
    driver = np.median(characterise.edge_delays(falls, out))
    fall = np.median(characterise.edge_delays(measure.crossings(t, q1_n, 0.8 * vdd, rising=False),
                                              measure.crossings(t, q1_n, 0.2 * vdd, rising=False)))
    return float(total), float(driver), float(fall / 0.6)


def plusargs(band, acc, timer=TIMER):
    return {"band": band, "nsel": N_DIV - 5, "k": K_FRAC, "acc": acc, "timer": timer, "gate": 1}


def start_twin(corner, band, vlock):
    """Pool and future of the model twin's block runs, which go on beside the loop runs"""
    pool = ThreadPoolExecutor(max_workers=1)
    return pool, pool.submit(twin_blocks, characterise._in_thread(corner, "twin"), band, vlock)


def whole_entry(corner, behavioural, plot, slice_ns=None):
    """The whole closed loop, every block as transistors unless BEHAVIOURAL names stand-ins"""
    loop = Loop(corner, behavioural)
    vdd = corner.vdd
    band, vlock, kvco, _ = loop.search_lock_point()
    say("loop", f"lock point band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_lock_v = {vlock:.4f}")

    # characterise the model twin's blocks while the loop runs
    twin = None
    pool = None
    if not behavioural and slice_ns is None:
        pool, twin = start_twin(corner, band, vlock)

    # The run starts with the reference-side copy of the accumulator at -k, so that it returns to
    # zero on the third reference edge, the first that the detector compares.
    acc = (-K_FRAC) % 4
    label = f"timing slice of {slice_ns} ns closed loop" if slice_ns is not None else "closed loop"
    say("loop", f"{label}, reference placed during the run, {corner.name}")
    try:
        wave, ref_first, cpu = loop.run_placed(band, vlock, plusargs(band, acc), slice_ns)
    finally:
        if pool is not None:
            pool.shutdown(wait=True, cancel_futures=True)
    if slice_ns is not None:
        print(f"slice_cpu_s = {cpu:.1f}")
        return {}
    say("loop", f"closed loop to {wave['time'][-1] * 1e9:.1f} ns took {cpu:.0f} CPU seconds")
    figures = loop_figures(wave, vdd, loop.tvco)
    figures["start_error_ps"] = start_error(wave, vdd, ref_first)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if plot:
        blocks = "stand-ins for " + ", ".join(behavioural) if behavioural else "every block as transistors"
        plot_lock(wave, vdd, plot, f"Loop run, channel {CHANNEL}, {corner.name}: {blocks}, co-simulated logic")

    # model against the transistors
    if twin is not None:
        figures["agreement_pct"] = agreement(corner, wave, band, vlock, kvco, ref_first + 2 * T_REF,
                                             twin.result())
        print(f"agreement_pct = {figures['agreement_pct']:.4g}")
    return figures


def start_error(wave, vdd, ref_first):
    """First compared error in ps, positive when the reference edge lags"""
    _, ref, fb = switch_and_edges(wave, vdd)
    first = ref[ref > ref_first + 2 * T_REF - T_REF / 4][:1]
    _, errors = measure.phase_errors(first, fb, T_REF / 2)
    return -errors[0] * 1e12


def loop_entry(corner, plot):
    """The two-run substitute for the whole loop: a transistor run of ten reference cycles through
    the switch, then the settling run with the ring and divider fitted to it"""
    vdd = corner.vdd
    acc = (-K_FRAC) % 4
    loop = Loop(corner)
    band, vlock, kvco, (points, freqs) = loop.search_lock_point()
    say("loop", f"lock point band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
    pool, twin = start_twin(corner, band, vlock)
    try:
        # transistor run
        say("loop", f"transistor run, every block as transistors, TIMER {TRANSISTOR_TIMER}, "
                    f"{TRANSISTOR_CYCLES} reference cycles, {corner.name}")
        wave, ref_first, cpu = loop.run_placed(band, vlock, plusargs(band, acc, TRANSISTOR_TIMER),
                                               name="transistor", cycles=TRANSISTOR_CYCLES)
        say("loop", f"transistor run to {wave['time'][-1] * 1e9:.1f} ns took {cpu:.0f} CPU seconds")
        transistor = transistor_figures(wave, vdd, loop.tvco, ref_first + 2 * T_REF)
        delay, driver, fall = divider_delays(wave, vdd, ref_first)
        say("loop", f"divider {delay * 1e12:.1f} ps from the ring edge, driver {driver * 1e12:.1f} ps, "
                    f"q1_n fall {fall * 1e12:.1f} ps")

        # settling run on the fitted stand-in
        table = ring_table(fit_ring(points, freqs), points)
        clock_delay = delay - fall / 2 - driver
        if clock_delay <= 0:
            raise SimError(f"the divider's {delay * 1e12:.1f} ps leave no clock delay for the stand-in")
        stand_in = {"table": table, "divider_s": delay, "clock_delay_s": clock_delay, "edge_s": fall}
        settling = Loop(corner, stand_in=stand_in)
        settling.lead = loop.measured_lead
        say("loop", f"settling run, ring and divider stand-in on band {band}'s fitted curve, "
                    f"{TIMER} fractional and {INTEGER_CYCLES} integer cycles, {corner.name}")
        wave, ref_first, cpu = settling.run_placed(band, vlock, plusargs(band, acc), name="settling")
        say("loop", f"settling run to {wave['time'][-1] * 1e9:.1f} ns took {cpu:.0f} CPU seconds")
        figures = settling_figures(wave, vdd, table)
        figures["start_error_ps"] = start_error(wave, vdd, ref_first)
        stand_in_driver = np.median(characterise.edge_delays(
            measure.crossings(wave["time"], wave["v(xcore.xosc.q1_n)"], vdd / 2, rising=False),
            measure.crossings(wave["time"], wave["v(div_out)"], vdd / 2)))
        say("loop", f"stand-in divider {(clock_delay + fall / 2 + stand_in_driver) * 1e12:.1f} ps from its "
                    f"clock, against {delay * 1e12:.1f} ps measured")
        figures["agreement_pct"] = agreement(corner, wave, band, vlock, kvco, ref_first + 2 * T_REF,
                                             twin.result())
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # figures and the run that made each
    # A wrong count or a wrong first correction has stopped the bench before this point, so no
    # figure is printed for a failed run.
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    for name, value in figures.items():
        say("loop", f"{name} from the settling run")
        print(f"{name} = {value:.4g}")
    for name, value in transistor.items():
        say("loop", f"{name} from the transistor run")
        print(f"{name} = {value:.4g}")
    if plot:
        plot_lock(wave, vdd, plot, f"Settling run, channel {CHANNEL}, {corner.name}: ring and divider stand-in")
    return {**figures, **transistor}


def transistor_figures(wave, vdd, tvco, first_compared):
    """Counts, first correction and spine pulses of the transistor run; a wrong count in an integer
    period or a first correction of the wrong sign raises"""
    t = wave["time"]
    switch, ref, fb = switch_and_edges(wave, vdd)
    compared = ref[ref > first_compared - T_REF / 4]
    _, first_error = measure.phase_errors(compared[:1], fb, T_REF / 2)
    correction = first_correction(t, wave["v(xcore.up)"], wave["v(xcore.dn)"], vdd / 2,
                                  compared[0], T_REF / 4)
    say("loop", f"first compared error {first_error[0] * 1e12:+.2f} ps (feedback minus reference), "
                f"up less down {correction * 1e12:+.2f} ps")
    if first_error[0] == 0 or correction * first_error[0] <= 0:
        raise SimError(f"the first correction ({correction * 1e12:+.2f} ps up less down) does not "
                       f"oppose the first error ({first_error[0] * 1e12:+.2f} ps)")
    # Count between feedback edges, which trail the ring edges that made them by the divider's own
    # delay. A ring edge can lie within a few ps of a reference edge, where the loop's phase moves
    # across it during the period and a count between reference edges is one off.
    integer = fb[fb > switch]
    if integer.size < 2:
        raise SimError(f"{integer.size} integer feedback edges in the transistor run, two or more expected")
    counts = measure.counts_between(measure.crossings(t, wave["v(xcore.outp)"], vdd / 2), integer)
    say("loop", "oscillator cycles in each integer period: " + " ".join(str(c) for c in counts))
    if np.any(counts != CHANNEL):
        raise SimError(f"integer periods of {counts.tolist()} oscillator cycles, {CHANNEL} expected in each")
    high, low = measure.pulse_widths(t, wave["v(spine)"], vdd / 2, compared[0], ref[-1])
    if high.size == 0 or low.size == 0:
        raise SimError("no spine pulse through the switch")
    return {"min_pulse_pct": 100 * min(high.min(), low.min()) / tvco,
            "first_correction_ps": correction * 1e12, "integer_periods": float(counts.size)}


def settling_figures(wave, vdd, table):
    """Lock, count and switch figures of the settling run, its oscillator cycles counted from the
    stand-in's curve"""
    t = wave["time"]
    switch, ref, fb = switch_and_edges(wave, vdd)
    frac_ref = ref[ref < switch]
    int_ref = ref[ref > switch][:INTEGER_CYCLES]
    period = pattern_period(K_FRAC)
    _, frac_err = measure.phase_errors(frac_ref[-period::-period][:16 // period], fb, T_REF / 2)
    _, int_err = measure.phase_errors(int_ref, fb, 2 * T_REF)
    if int_err.size < INTEGER_CYCLES:
        raise SimError(f"only {int_err.size} integer comparisons, {INTEGER_CYCLES} expected")
    cycles = cycles_between(t, wave["v(vctrl)"], table, int_ref[-9:])
    say("loop", "stand-in cycles in the last 8 integer periods: " + " ".join(f"{c:.3f}" for c in cycles))
    return {"lock_error_ps": measure.worst(int_err[-8:]) * 1e12,
            "switch_excess_ps": (measure.worst(int_err[:8]) - measure.worst(frac_err)) * 1e12,
            "count_error": float(np.sum(np.abs(np.round(cycles) - CHANNEL))),
            "pre_switch_peak_ps": measure.worst(frac_err) * 1e12}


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
    int_ref = ref[ref > switch][:INTEGER_CYCLES]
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


def twin_blocks(corner, band, vlock):
    """Pump, filter and delays at the lock point, for the model's twin run"""
    say("loop", f"pump, filter and delays for the model's twin run, {corner.name}")
    table = characterise.offset_codes()
    codes = {CHANNEL: table[CHANNEL]} if CHANNEL in table else {}
    curves, filter_values, _ = characterise.characterise_pump(corner, codes, None, name="twin_pump")
    pump, filt = characterise.pump_figures(curves, filter_values, {}, codes, {CHANNEL: vlock})
    delays, pump["on_time_s"] = characterise.characterise_delays(corner, vlock, band, CHANNEL, name="twin")
    say("loop", f"Icp {pump['icp_int_a'] * 1e6:.2f} and {pump['icp_frac_a'] * 1e6:.2f} uA, "
                f"divider {delays['divider_s'] * 1e12:.1f} ps, on-time {pump['on_time_s'] * 1e12:.1f} ps")
    return pump, filt, delays


def agreement(corner, wave, band, vlock, kvco, first_compared, blocks):
    """Largest difference of the model's twin run from the transistor run, in % of its largest error"""
    vdd = corner.vdd
    fractional, integer = transistor_errors(wave, vdd, first_compared)
    # vctrl is read half a reference period ahead, before the first comparison's pulse moves it.
    vctrl_start = float(np.interp(first_compared - T_REF / 2, wave["time"], wave["v(vctrl)"]))
    pump, filt, delays = blocks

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
    parser.add_argument("--slice", type=float, default=None, help="time only this many ns of the whole closed loop")
    parser.add_argument("--whole", action="store_true",
                        help="the whole closed loop on transistors in place of the two-run substitute")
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
            if args.whole or swap or args.slice is not None:
                whole_entry(corner, swap, plot, args.slice)
            else:
                loop_entry(corner, plot)
    except (SimError, measure.MeasureError, model.parameters.ParameterError, model.settle.ModelError,
            model.noise.NoiseError, OSError, ValueError) as exc:
        print(f"{args.entry}: failed: {exc}", file=sys.stderr)
        sys.exit(1)
    say(args.entry, f"CPU time of the simulations {characterise.cpu_seconds():.0f} s")


if __name__ == "__main__":
    main()
