"""Time-domain loop and settling"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

F_REF = 500e6
T_REF = 1 / F_REF
LOGIC_LATENCY = 4e-9
TOLERANCE = 100e-6
MODES = ("hybrid", "integer", "fractional")

# The planned kick leg drives vctrl, so its current crosses R/4. A what-if leg drives C2's node, and
# another uses the pump's offset DACs at full scale, which also feed vctrl and need no new circuit.
KICK_NODES = ("vctrl", "c2", "offset")

# offset DAC steps as shares of the fractional current, from the pump bench, and the largest code
OFFSET_SINK_STEP = 1 / 420.8
OFFSET_PUSH_STEP = 1 / 1234
OFFSET_FULL_CODE = 31

# Kick length: the logic's whole half-cycles from nominal values, the same code on a one-shot
# timed by an RC that carries rscale and cscale, or the charge between the file's lock points.
KICK_RULES = ("nominal", "tracking", "exact")

# pre-step code, from nominal values as the logic holds them
KICK_NOMINAL_A = 80e-6
FILTER_NOMINAL_F = 0.26e-12 + 8.5e-12
KVCO_OVER_F = 0.6
BAND_STEP = 1.075

# Switch as the logic, the pump and the filter make it. The pump current and the offset change on
# int_mode, and the filter holds R/4 for its own hold time, filter.hold_s, before R returns. A
# what-if setting moves either change to another time after int_mode. The offset follows the pump
# unless it has its own delay, which may also be a mapping from k to seconds.
SWITCH_SETTINGS = ("pump_delay", "offset_delay", "resistor_delay")


# what-if: the offset held after int_mode by k, the best of 0 to 3 ns at tt and ff with TIMER 110
OFFSET_HELD_S = {1: 0.5e-9, 2: 1.0e-9, 3: 2.0e-9}


def as_built(p):
    return {"pump_delay": 0.0, "offset_delay": None, "resistor_delay": p["filter"]["hold_s"]}


# Request with a preset, as the logic will run it. The preset buffer is enabled on the return edge
# and drives both capacitor nodes one reference cycle later for PRESET_S. The dividers are released
# on the first rising reference edge after the preset, and the lock timer counts from there.
PRESET_SOURCE_OHM = 450.0
PRESET_S = 20e-9
PRESET_LEAD_S = T_REF

# Window monitor ladder: tap voltage vdd (10 + code) / 56 for codes 0 to 31
TAP_BASE = 10
TAP_DIVISIONS = 56
TAP_CODES = range(32)
SEARCH_CYCLES = 1024

# Offset hold by k on reference edges after int_mode (on a falling edge). k = 2 drops the current on
# the rising edge 1 ns later and k = 3 on the falling edge after that. k = 1 keeps half its code
# until the rising edge, the charge of the whole code for 0.5 ns.
OFFSET_HOLD_RULES = (None, "edges")

SCHEME = {
    "preset": False,
    "tap": "search",
    "source_ohm": PRESET_SOURCE_OHM,
    "preset_s": PRESET_S,
    "release_phase": 0.0,
    "offset_hold": None,
    "drift_v": 0.0,
    "pump_dynamics": False,
    "switch_charge": None,
    "switch_charge_node": "vctrl",
    "two_step": None,
}


def scheme_options(scheme):
    """SCHEME filled in with the defaults, checked"""
    unknown = set(scheme or {}) - set(SCHEME)
    if unknown:
        raise ValueError(f"unknown scheme options {sorted(unknown)}")
    options = dict(SCHEME, **(scheme or {}))
    if options["switch_charge_node"] not in ("vctrl", "c2"):
        raise ValueError(f"unknown switch charge node {options['switch_charge_node']!r}")
    if options["offset_hold"] not in OFFSET_HOLD_RULES:
        raise ValueError(f"unknown offset hold {options['offset_hold']!r}")
    if not 0.0 <= options["release_phase"] < 1.0:
        raise ValueError("the release phase is a share of one oscillator period, from 0 up to 1")
    if options["tap"] != "search" and not isinstance(options["tap"], (int, float)):
        raise ValueError("the tap is 'search' or an error in volts from the lock point")
    if options["source_ohm"] <= 0 or options["preset_s"] <= 0:
        raise ValueError("the preset needs a positive source resistance and length")
    return options


def tap_voltage(p, code):
    return p["vdd"] * (TAP_BASE + code) / TAP_DIVISIONS


def tap_step(p):
    return p["vdd"] / TAP_DIVISIONS


def search_tap(p, ratio, curve=None, cycles=SEARCH_CYCLES):
    """Tap code that the logic's search keeps, and the counts of clk_fb at every code.

    The search counts divider edges over CYCLES reference cycles in fractional mode with the filter
    preset to each tap and keeps the count nearest CYCLES, the lower code on a tie. A count is the
    nearest whole number of edges, so one count is 1/CYCLES of the frequency."""
    if curve is None:
        curve = curves(p)[channel_band(p, ratio)]
    counts = [round(float(curve(tap_voltage(p, code))) * cycles * T_REF * 4 / ratio) for code in TAP_CODES]
    best = min(TAP_CODES, key=lambda code: (abs(counts[code] - cycles), code))
    return best, counts

# The pump bench measures the fractional pulse current over pair skews of +-8 ps, where the current is
# still building up. The model takes it for that long at the start of an unmatched pulse and the DC
# current after it, because the DC sweeps hold for long pulses.
SHORT_PULSE_S = 8e-12

# spans either side of the switch for its frequency error
SWITCH_BEFORE_S = 20e-9
SWITCH_AFTER_S = 300e-9

# Gauss-Legendre nodes for the oscillator's phase, on panels of at most PANEL seconds
NODES, WEIGHTS = np.polynomial.legendre.leggauss(4)
PANEL = 0.25e-9


class ModelError(RuntimeError):
    pass


class TuningCurve:
    """Oscillator frequency against vctrl for one band, smooth between the measured points"""

    def __init__(self, vctrl, freq, step=0.5e-3):
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        self.grid = np.arange(vctrl[0], vctrl[-1] + step / 2, step)
        self.table = PchipInterpolator(vctrl, freq)(self.grid)
        self.low_slope = (freq[1] - freq[0]) / (vctrl[1] - vctrl[0])
        self.high_slope = (freq[-1] - freq[-2]) / (vctrl[-1] - vctrl[-2])

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        f = np.interp(v, self.grid, self.table)
        if self.grid[0] <= v.min() and v.max() <= self.grid[-1]:
            return f
        f = np.where(v < self.grid[0], self.table[0] + (v - self.grid[0]) * self.low_slope, f)
        f = np.where(v > self.grid[-1], self.table[-1] + (v - self.grid[-1]) * self.high_slope, f)
        # The ring keeps oscillating at every vctrl, so the extension is floored at a tenth of the curve.
        return np.maximum(f, 0.1 * self.table[0])

    def vctrl_at(self, f):
        """vctrl that gives F, inside the measured span"""
        above = self.table >= f
        crossings = np.nonzero(above[1:] != above[:-1])[0]
        if crossings.size != 1:
            raise ModelError(f"the band's curve crosses {f / 1e9:.4f} GHz {crossings.size} times, once expected")
        i = crossings[0]
        share = (f - self.table[i]) / (self.table[i + 1] - self.table[i])
        return float(self.grid[i] + share * (self.grid[i + 1] - self.grid[i]))


class Filter:
    """C1 on vctrl, R in series with C2, as total charge and the voltage across R"""

    def __init__(self, c1, c2, r, vctrl):
        self.c1, self.c2, self.r = c1, c2, r
        self.total = c1 + c2
        self.charge = self.total * vctrl
        self.across = 0.0
        # tap voltage and source resistance on each capacitor node while the preset drives them
        self.drive = None

    @property
    def tau(self):
        return self.r * self.c1 * self.c2 / self.total

    def vctrl(self):
        return (self.charge + self.c2 * self.across) / self.total

    def settled_across(self, current, into_c2):
        # d_inf = tau (I1 / C1 - I2 / C2), I1 into vctrl and I2 into C2's node
        return self.tau * (current / self.c1 - into_c2 / self.c2)

    def nodes(self):
        v1 = self.vctrl()
        return np.array([v1, v1 - self.across])

    def driven(self, current, into_c2):
        """Modes of the preset network: both nodes tied to the tap through the source resistance"""
        vtap, rs = self.drive
        g, gs = 1 / self.r, 1 / rs
        a = np.array([[-(g + gs) / self.c1, g / self.c1], [g / self.c2, -(g + gs) / self.c2]])
        b = np.array([(current + gs * vtap) / self.c1, (into_c2 + gs * vtap) / self.c2])
        final = -np.linalg.solve(a, b)
        rates, vectors = np.linalg.eig(a)
        rates, vectors = rates.real, vectors.real
        weights = np.linalg.solve(vectors, self.nodes() - final)
        return final, rates, vectors * weights

    def vctrl_at(self, current, s, into_c2=0.0):
        if self.drive is not None:
            final, rates, modes = self.driven(current, into_c2)
            s = np.asarray(s, dtype=float)
            return final[0] + modes[0] @ np.exp(np.multiply.outer(rates, s))

        # d(s) = d_inf + (d0 - d_inf) exp(-s/tau), v1 = (Q + (I1 + I2) s + C2 d) / (C1 + C2)
        d_inf = self.settled_across(current, into_c2)
        across = d_inf + (self.across - d_inf) * np.exp(-np.asarray(s) / self.tau)
        return (self.charge + (current + into_c2) * np.asarray(s) + self.c2 * across) / self.total

    def advance(self, current, h, into_c2=0.0):
        if self.drive is not None:
            final, rates, modes = self.driven(current, into_c2)
            v1, v2 = final + modes @ np.exp(rates * h)
            self.charge = self.c1 * v1 + self.c2 * v2
            self.across = v1 - v2
            return
        d_inf = self.settled_across(current, into_c2)
        self.across = d_inf + (self.across - d_inf) * math.exp(-h / self.tau)
        self.charge += (current + into_c2) * h


def channel_band(p, ratio):
    return p["ring"]["channels"][str(ratio)]["band"]


def curves(p, drift_v=0.0):
    """Each band's tuning curve, moved by DRIFT_V along vctrl (a drift after calibration)"""
    return {int(band): TuningCurve(np.asarray(c["vctrl_v"]) + drift_v, c["freq_hz"])
            for band, c in p["ring"]["curves"].items()}


def accumulator_period(k):
    """Divider cycles in one accumulator period"""
    return 4 // math.gcd(k, 4) if k else 1


def kick_code(ratio_from, ratio_to, band_from, band_to):
    """Signed number of reference half-cycles of the pre-step kick"""
    # dv = (ln(r_to / r_from) - (band change) ln(1.075)) / (Kvco/f)
    dv = (math.log(ratio_to / ratio_from) - (band_to - band_from) * math.log(BAND_STEP)) / KVCO_OVER_F
    half_cycles = round(abs(dv) * FILTER_NOMINAL_F / (KICK_NOMINAL_A * T_REF / 2))
    return int(math.copysign(half_cycles, dv))


def kick_half_cycles(p, ratio_from, ratio_to, rule="nominal"):
    """Signed kick length in reference half-cycles at the file's fractional current"""
    if rule not in KICK_RULES:
        raise ValueError(f"unknown kick rule {rule!r}")
    if rule == "exact":
        channels = p["ring"]["channels"]
        dv = channels[str(ratio_to)]["vctrl_v"] - channels[str(ratio_from)]["vctrl_v"]
        charge = (p["filter"]["c1_f"] + p["filter"]["c2_f"]) * dv
        return charge / (p["pump"]["icp_frac_a"] * T_REF / 2)
    code = kick_code(ratio_from, ratio_to, channel_band(p, ratio_from), channel_band(p, ratio_to))
    if rule == "tracking":
        return code * p["rscale"] * p["cscale"]
    return code


def offset_full_scale(p, sign):
    """Signed current of the offset DACs at full scale, pushing for a positive SIGN"""
    share = OFFSET_PUSH_STEP if sign > 0 else OFFSET_SINK_STEP
    return math.copysign(OFFSET_FULL_CODE * share * p["pump"]["icp_frac_a"], sign)


def offset_kick_half_cycles(p, ratio_from, ratio_to):
    """Signed length of a full-scale offset kick that carries the charge between the file's lock points"""
    half_cycles = kick_half_cycles(p, ratio_from, ratio_to, "exact")
    if half_cycles == 0:
        return 0.0
    return half_cycles * p["pump"]["icp_frac_a"] / abs(offset_full_scale(p, half_cycles))


class Loop:
    """Event-driven loop: pump pulses, whole filter state, oscillator, divider and the logic's switch"""

    def __init__(self, p, mode="hybrid", timer=125, switch=None, kick_node="vctrl", scheme=None):
        if mode not in MODES:
            raise ValueError(f"unknown mode {mode!r}")
        if kick_node not in KICK_NODES:
            raise ValueError(f"unknown kick node {kick_node!r}")
        if isinstance(timer, dict) and set(timer) != {0, 1, 2, 3}:
            raise ValueError(f"a TIMER table needs k = 0 to 3, not {sorted(timer)}")
        unknown = set(switch or {}) - set(SWITCH_SETTINGS)
        if unknown:
            raise ValueError(f"unknown switch settings {sorted(unknown)}")
        switch = dict(as_built(p), **(switch or {}))
        self.p = p
        self.mode = mode
        self.timer = timer
        self.scheme = scheme_options(scheme)
        self.curves = curves(p, self.scheme["drift_v"])
        self.calibration = curves(p) if self.scheme["drift_v"] else self.curves
        self.divider_delay = p["delays"]["divider_s"]
        self.on_time = p["pump"]["on_time_s"]
        self.pump_delay = switch["pump_delay"]
        self.offset_delay = switch["offset_delay"]
        self.resistor_delay = switch["resistor_delay"]
        self.actions = []

        # time and reference
        self.t = 0.0
        self.next_rise = self.next_fall = 0

        # pump and detector
        self.up = self.dn = False
        self.reset_at = math.inf
        self.icp = 0.0
        self.steady = 0.0
        self.kick = 0.0
        self.kick_until = -math.inf
        self.kick_node = kick_node
        self.icp_up = self.icp_dn = 0.0
        self.pump_fractional = False
        self.short_until = -math.inf
        self.pump_token = 0
        self.pulse_share = 1.0
        self.recovery = None
        if self.scheme["pump_dynamics"]:
            pump = p["pump"]
            if "recovery" not in pump or "frac_pulse_a" not in pump:
                raise ModelError("the parameter file holds no pump recovery or fractional pulse current")
            self.pulse_share = pump["frac_pulse_a"] / pump["icp_frac_a"]
            self.recovery = pump["recovery"]
        self.detector_enabled = True

        # divider
        self.ratio = None
        self.n = self.k = 0
        self.accumulator = 0
        self.cycles_left = 0.0
        self.cycles_total = 0.0
        self.count_length = None
        self.pending = []
        self.band = self.band_target = 0

        # logic
        self.int_mode = False
        self.timer_count = 0
        self.timer_done = False
        self.reference_acc = 0
        self.last_edge_acc = 0
        self.ref_quarter = self.fb_quarter = 0
        self.request = None
        self.request_ready = math.inf
        self.timer_running = True
        self.started = False

        # preset and divider hold
        self.held = False
        self.hold_from = self.hold_cycles = 0.0
        self.release_after = None
        self.presets = []
        self.releases = []

        # records
        self.div_edges = []
        self.compared = {"ref": [], "fb": []}
        self.switches = []
        self.switch_states = []
        self.returns = []
        self.watch_from = math.inf
        self.peak_hz = 0.0
        self.vctrl_range = [math.inf, -math.inf]
        self.filter = None

    # set-up
    def load_channel(self, ratio):
        self.ratio = ratio
        self.n, self.k = divmod(ratio, 4)
        self.band_target = channel_band(self.p, ratio)
        if self.band_target not in self.curves:
            raise ModelError(f"no tuning curve for band {self.band_target}")

    def set_mode(self, integer):
        # Drop a resistor change still pending from the last switch, because a rising frac closes
        # the filter's switch at once and restarts its hold.
        self.actions = []
        self.int_mode = integer
        self.set_pump(integer)
        self.set_offset(integer)
        self.set_resistor(integer)

    def set_pump(self, integer, current=None):
        """Pump current of the mode, or CURRENT, reached along the measured recovery when it is modelled"""
        pump = self.p["pump"]
        if current is None:
            current = pump["icp_int_a"] if integer else pump["icp_frac_a"]
        self.pump_fractional = current >= pump["icp_frac_a"]
        self.icp = current
        self.pump_token += 1
        if self.recovery is None or not self.started:
            self.icp_up = self.icp_dn = current
            return
        shape = self.recovery["fall" if integer else "rise"]
        old_up, old_dn, token = self.icp_up, self.icp_dn, self.pump_token

        def share(up_share, dn_share):
            def change(_):
                if self.pump_token == token:
                    self.icp_up = old_up + up_share * (current - old_up)
                    self.icp_dn = old_dn + dn_share * (current - old_dn)
            return change

        points = list(zip(shape["t_s"], shape["up"], shape["dn"])) + [(shape["t_s"][-1], 1.0, 1.0)]
        for index, (delay, up_share, dn_share) in enumerate(points):
            if index == 0:
                share(up_share, dn_share)(True)
            else:
                self.actions.append((self.t + delay, share(up_share, dn_share)))

    def set_offset(self, integer):
        pump = self.p["pump"]
        self.steady = pump["leak_int_a"] if integer else pump["offset_a"][str(self.ratio)]

    def set_resistor(self, integer):
        lf = self.p["filter"]
        self.filter.r = lf["r_int_ohm"] if integer else lf["r_frac_ohm"]

    def switch_to_integer(self):
        lf = self.filter
        equalised = float(self.curves[self.band](lf.charge / lf.total)) / (self.ratio * F_REF / 4) - 1
        self.switch_states.append({"c1_minus_c2_v": lf.across, "equalised_ppm": equalised * 1e6})

        # change the pump, the offset and the resistor after their delays
        self.int_mode = True
        offset_delay = self.pump_delay if self.offset_delay is None else self.offset_delay
        if isinstance(offset_delay, dict):
            offset_delay = offset_delay.get(self.k, 0.0)
        changes = [(self.pump_delay, self.set_pump), (self.resistor_delay, self.set_resistor)]
        if self.scheme["offset_hold"] == "edges":
            self.hold_offset()
        else:
            changes.append((offset_delay, self.set_offset))
        two_step = self.scheme["two_step"]
        if two_step:
            changes = self.bandwidth_steps(two_step, changes)
        for delay, change in changes:
            if delay > 0:
                self.actions.append((self.t + delay, change))
            else:
                change(True)
        # A charge into vctrl lifts C1 alone at first, and one into C2's node (a what-if) lifts C2.
        charge = (self.scheme["switch_charge"] or {}).get(self.k, 0.0)
        if charge:
            self.filter.charge += charge
            if self.scheme["switch_charge_node"] == "c2":
                self.filter.across -= charge / self.filter.c2
            else:
                self.filter.across += charge / self.filter.c1
        self.ref_quarter = self.fb_quarter = 0
        self.switches.append(self.t)

    def hold_offset(self):
        """Drop the offset current on reference edges by k, from int_mode on a falling edge"""
        leak = self.p["pump"]["leak_int_a"]

        def drop(_):
            self.steady = leak

        if self.k == 1:
            self.steady /= 2
        if self.k in (1, 2):
            self.actions.append((self.t + T_REF / 2, drop))
        elif self.k == 3:
            self.actions.append((self.t + T_REF, drop))
        else:
            drop(True)

    def bandwidth_steps(self, two_step, changes):
        """Pump and resistor to a middle setting at the switch and to integer mode LENGTH_S later"""
        lf, pump = self.p["filter"], self.p["pump"]
        middle_pump = two_step["pump_share"] * pump["icp_frac_a"]
        middle_r = two_step["r_share"] * lf["r_int_ohm"]

        def pump_middle(_):
            self.set_pump(True, middle_pump)

        def resistor_middle(_):
            self.filter.r = middle_r

        kept = [(delay, change) for delay, change in changes if change not in (self.set_pump, self.set_resistor)]
        return kept + [(self.pump_delay, pump_middle), (self.resistor_delay, resistor_middle),
                       (two_step["length_s"], self.set_pump),
                       (max(two_step["length_s"], self.resistor_delay), self.set_resistor)]

    @staticmethod
    def ref_rise(index):
        return index * T_REF

    @staticmethod
    def ref_fall(index):
        return (index + 0.5) * T_REF

    def timer_length(self):
        """TIMER, or the running channel's entry where TIMER is a table by k"""
        if isinstance(self.timer, dict):
            return self.timer[self.k]
        return self.timer

    def start_locked(self, ratio, integer, start_error=0.0, vctrl=None, band=None):
        """Reference edge 0 at t = 0 and the zero-accumulator divider edge START_ERROR before it"""
        self.load_channel(ratio)
        self.band = self.band_target if band is None else band
        self.band_target = self.band
        curve = self.curves[self.band]
        if vctrl is None:
            vctrl = curve.vctrl_at(ratio * F_REF / 4)
        lf = self.p["filter"]
        self.filter = Filter(lf["c1_f"], lf["c2_f"], lf["r_int_ohm"], vctrl)
        self.set_mode(integer)
        self.timer_done = integer

        # The detector runs from the falling edge before reference edge 0.
        self.t = -T_REF / 2
        self.next_rise, self.next_fall = 0, 0
        self.reference_acc = (-self.k) % 4
        self.accumulator = (-self.k) % 4

        # Place the count's end so that the zero-accumulator edge leaves the divider on time.
        complete = -start_error - self.divider_delay
        if complete <= self.t:
            raise ModelError("the start error leaves no time before the first divider edge")
        self.cycles_left = self.phase(self.current(), complete - self.t)[0]
        self.started = True

    # pump current and oscillator phase
    def current(self):
        """Currents into vctrl and into C2's node, constant until the next event"""
        pump = (self.icp_up if self.up else 0.0) - (self.icp_dn if self.dn else 0.0)
        if self.pump_fractional and self.up != self.dn and self.t < self.short_until:
            pump *= self.pulse_share
        kick = self.kick if self.t < self.kick_until else 0.0
        if self.kick_node == "c2":
            return pump + self.steady, kick
        return pump + self.steady + kick, 0.0

    def phase(self, current, h):
        """Oscillator cycles over the next H seconds at constant currents into vctrl and C2"""
        if h <= 0:
            v = np.array([self.filter.vctrl()])
            return 0.0, v, self.curves[self.band](v)
        panels = max(1, math.ceil(h / PANEL))
        width = h / panels
        s = (np.arange(panels)[:, None] * width + (NODES[None, :] + 1) * width / 2).ravel()
        v = self.filter.vctrl_at(current[0], s, current[1])
        f = self.curves[self.band](v)
        return float(np.dot(f.reshape(panels, -1).sum(axis=0), WEIGHTS)) * width / 2, v, f

    def watch(self, v, f):
        if self.t >= self.watch_from:
            self.peak_hz = max(self.peak_hz, float(f.max()))
            self.vctrl_range[0] = min(self.vctrl_range[0], float(v.min()))
            self.vctrl_range[1] = max(self.vctrl_range[1], float(v.max()))

    def advance(self, t_next):
        """Carry the filter and phase to T_NEXT, or stop early at the end of a divider count"""
        current = self.current()
        h = t_next - self.t
        cycles, v, f = self.phase(current, h)
        if cycles < self.cycles_left:
            self.watch(v, f)
            self.filter.advance(current[0], h, current[1])
            self.cycles_left -= cycles
            if self.held:
                self.hold_cycles += cycles
            self.t = t_next
            return False

        # Newton on the phase, which grows at the oscillator frequency
        target = self.cycles_left
        x = h * target / cycles
        for _ in range(30):
            value, _, f = self.phase(current, x)
            step = (value - target) / f[-1]
            x = min(max(x - step, 0.0), h)
            if abs(step) < 1e-17:
                break
        else:
            raise ModelError(f"divider edge search did not converge at {self.t * 1e9:.3f} ns")
        _, v, f = self.phase(current, x)
        self.watch(v, f)
        self.filter.advance(current[0], x, current[1])
        self.t += x
        self.count_complete()
        return True

    # divider
    def count_complete(self):
        if self.count_length is not None:
            self.cycles_total += self.count_length

        # The carry at this edge makes the divider cycle that starts here N+1 long.
        total = self.accumulator + self.k
        self.accumulator = total % 4
        self.count_length = self.n + (1 if total >= 4 else 0)
        self.cycles_left = float(self.count_length)
        self.pending.append((self.t + self.divider_delay, self.accumulator, self.cycles_total))

    def divider_edge(self):
        time, accumulator, cycles = self.pending.pop(0)
        self.div_edges.append((time, cycles))
        self.last_edge_acc = accumulator
        if not self.detector_enabled:
            return
        if self.int_mode:
            self.fb_quarter += 1
            if (self.fb_quarter - 1) % 4 != 0:
                return
        self.compared["fb"].append((time, self.int_mode))
        self.detector("dn")

    # detector
    def detector(self, side):
        if not (self.up or self.dn):
            self.short_until = self.t + SHORT_PULSE_S
        if side == "up":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn and self.reset_at == math.inf:
            self.reset_at = self.t + self.on_time

    def detector_reset(self):
        self.up = self.dn = False
        self.reset_at = math.inf

    # reference edges and the logic
    def reference_rise(self):
        self.next_rise += 1
        if self.release_after is not None and self.t >= self.release_after - 1e-15:
            self.release()
            return
        self.reference_acc = (self.reference_acc + self.k) % 4
        if not self.detector_enabled:
            return
        if self.timer_running:
            self.timer_count += 1
        if not self.timer_done and self.timer_count >= self.timer_length() and self.mode != "fractional":
            self.timer_done = True
        if self.int_mode:
            self.ref_quarter += 1
            if (self.ref_quarter - 1) % 4 != 0:
                return
        self.compared["ref"].append((self.t, self.int_mode))
        self.detector("up")

    def quarters_high(self):
        # A divide-by-4 output is high from its counted edge until the second edge after it.
        return all(count >= 1 and (count - 1) % 4 in (0, 1) for count in (self.ref_quarter, self.fb_quarter))

    def reference_fall(self):
        self.next_fall += 1
        if self.band != self.band_target:
            self.band += 1 if self.band_target > self.band else -1
        if self.request is not None and self.t >= self.request_ready:
            if not self.int_mode or self.quarters_high():
                self.load_request()
                return
        zero_next = self.k == 0 or (self.reference_acc + self.k) % 4 == 0
        if self.timer_done and zero_next and not self.int_mode:
            self.switch_to_integer()

    def load_request(self):
        ratio, kick = self.request
        self.request = None
        self.load_channel(ratio)
        self.band += 1 if self.band_target > self.band else -1 if self.band_target < self.band else 0
        self.set_mode(False)
        self.reference_acc = self.last_edge_acc
        self.timer_count = 0
        self.timer_done = self.mode == "integer"
        self.returns.append(self.t)
        if self.scheme["preset"]:
            self.begin_preset()
        if kick:
            # The offset kick replaces the channel's code, so only the difference is added.
            if self.kick_node == "offset":
                self.kick = offset_full_scale(self.p, kick) - self.steady
            else:
                self.kick = math.copysign(self.p["pump"]["icp_frac_a"], kick)
            self.kick_until = self.t + abs(kick) * T_REF / 2

    # preset and release
    def preset_voltage(self):
        """Tap voltage of the requested channel: the search's tap plus the tracked drift, or a set error"""
        band = self.band_target
        lock = self.curves[band].vctrl_at(self.ratio * F_REF / 4)
        tap = self.scheme["tap"]
        if tap != "search":
            return lock + tap, lock
        code, _ = search_tap(self.p, self.ratio, self.calibration[band])
        tracked = round(self.scheme["drift_v"] / tap_step(self.p))
        return tap_voltage(self.p, code + tracked), lock

    def begin_preset(self):
        """Hold the dividers and the detector, then drive both capacitors to the tap"""
        self.detector_reset()
        self.detector_enabled = False
        self.steady = 0.0
        self.hold_from = self.cycles_total + (self.count_length or 0) - self.cycles_left
        self.hold_cycles = 0.0
        self.held = True
        self.cycles_left = math.inf
        self.timer_running = False
        vtap, lock = self.preset_voltage()
        drive = (vtap, self.scheme["source_ohm"])
        start = self.t + PRESET_LEAD_S
        end = start + self.scheme["preset_s"]

        def connect(_):
            self.filter.drive = drive

        def disconnect(_):
            self.filter.drive = None

        self.actions += [(start, connect), (end, disconnect)]
        self.release_after = end
        self.presets.append({"vtap_v": vtap, "lock_v": lock, "start_s": start, "end_s": end})

    def release(self):
        """Start a full count on this reference edge, the ring's phase RELEASE_PHASE into its period"""
        self.release_after = None
        self.held = False
        phase = self.scheme["release_phase"]
        self.cycles_total = self.hold_from + self.hold_cycles - phase
        self.accumulator = self.reference_acc = 0
        self.count_length = self.n
        self.cycles_left = self.n - phase
        self.detector_enabled = True
        self.steady = self.p["pump"]["offset_a"][str(self.ratio)]
        self.timer_running = True
        self.timer_count = 0
        self.releases.append(self.t)

    # run
    def run(self, stop):
        while True:
            events = [(self.pending[0][0] if self.pending else math.inf, 0),
                      (self.reset_at, 1),
                      (self.kick_until if self.kick_until > self.t else math.inf, 2),
                      (self.short_until if self.short_until > self.t and self.pulse_share != 1.0 else math.inf, 2),
                      (self.ref_rise(self.next_rise), 3),
                      (self.ref_fall(self.next_fall), 4),
                      (min(a[0] for a in self.actions) if self.actions else math.inf, 5)]
            t_next, kind = min(events)
            if t_next > stop:
                if not self.advance(stop):
                    return
                continue
            if self.advance(t_next):
                continue
            if kind == 0:
                self.divider_edge()
            elif kind == 1:
                self.detector_reset()
            elif kind == 3:
                self.reference_rise()
            elif kind == 4:
                self.reference_fall()
            elif kind == 5:
                action = min(self.actions, key=lambda a: a[0])
                self.actions.remove(action)
                action[1](True)

    # records
    def phase_errors(self, integer):
        """Feedback minus reference at each compared reference edge of one mode"""
        window = (2 if integer else 0.5) * T_REF
        fb = np.array([t for t, mode in self.compared["fb"] if mode == integer])
        refs = np.array([t for t, mode in self.compared["ref"] if mode == integer])
        errors = np.full(refs.size, np.nan)
        for i, edge in enumerate(refs):
            if fb.size:
                nearest = fb[np.argmin(np.abs(fb - edge))]
                if abs(nearest - edge) <= window:
                    errors[i] = nearest - edge
        return refs, errors

    def settling(self, request, target_hz, period):
        """Time from REQUEST after which every accumulator-period average stays within 100 ppm"""
        times = np.array([t for t, _ in self.div_edges])
        cycles = np.array([c for _, c in self.div_edges])
        first = np.searchsorted(times, request - period * 4 * T_REF)
        times, cycles = times[first:], cycles[first:]
        if times.size <= period + 1:
            raise ModelError("too few divider edges to measure settling")
        average = (cycles[period:] - cycles[:-period]) / (times[period:] - times[:-period])
        ends = times[period:]
        bad = np.abs(average / target_hz - 1) > TOLERANCE
        bad &= ends > request
        if bad[-1]:
            return math.inf, ends, average
        if not bad.any():
            return 0.0, ends, average
        return float(ends[np.nonzero(bad)[0][-1]] - request), ends, average


def step(p, ratio_from, ratio_to, timer, prestep=False, mode="hybrid", switch=None, kick_node="vctrl",
         kick_rule="nominal", scheme=None):
    """One channel request from a locked loop, settling measured from the request"""
    loop = Loop(p, mode, timer, switch, kick_node, scheme)
    loop.start_locked(ratio_from, integer=mode != "fractional")

    # Place the request so that the logic is ready just after a return edge has passed, the longest wait.
    warm = 48e-9 if mode != "fractional" else 200e-9
    request = warm + 1.5 * T_REF + 10e-12 - LOGIC_LATENCY
    loop.run(request)
    kick = 0
    if prestep and kick_node == "offset":
        if kick_rule != "exact":
            raise ValueError("the offset kick has only the exact rule")
        kick = offset_kick_half_cycles(p, ratio_from, ratio_to)
    elif prestep:
        kick = kick_half_cycles(p, ratio_from, ratio_to, kick_rule)
    loop.request = (ratio_to, kick)
    loop.request_ready = request + LOGIC_LATENCY
    loop.watch_from = request

    longest = max(timer.values()) if isinstance(timer, dict) else timer
    tail = {"hybrid": longest * T_REF + 1.2e-6, "integer": 4e-6, "fractional": 1e-6}[mode]
    loop.run(request + tail)
    target = ratio_to * F_REF / 4
    settle, ends, average = loop.settling(request, target, accumulator_period(ratio_to % 4))

    result = {"from": ratio_from, "to": ratio_to, "settle_ns": settle * 1e9, "peak_hz": loop.peak_hz,
              "peak_average_hz": float(np.max(average[ends > request])),
              "first_integer_error_ps": None, "integer_tail_ns": None, "switch_ns": None,
              "switch_c1_minus_c2_mv": None, "switch_equalised_ppm": None,
              "kick_half_cycles": kick, "vctrl_min_v": loop.vctrl_range[0], "vctrl_max_v": loop.vctrl_range[1],
              "release_ns": None, "preset_error_mv": None, "switch_error_ppm": None, "pre_switch_ppm": None,
              "switch_signed_ppm": None}
    if loop.presets:
        preset = loop.presets[-1]
        result["preset_error_mv"] = (preset["vtap_v"] - preset["lock_v"]) * 1e3
    if loop.releases:
        result["release_ns"] = (loop.releases[-1] - request) * 1e9
    switches = [(t, state) for t, state in zip(loop.switches, loop.switch_states) if t > request]
    if switches:
        switch, state = switches[0]
        refs, errors = loop.phase_errors(True)
        after = errors[refs > switch]
        result["switch_ns"] = (switch - request) * 1e9
        result["switch_c1_minus_c2_mv"] = state["c1_minus_c2_v"] * 1e3
        result["switch_equalised_ppm"] = state["equalised_ppm"]
        result["first_integer_error_ps"] = float(after[0]) * 1e12 if after.size else None
        result["integer_tail_ns"] = max(0.0, settle - (switch - request)) * 1e9
        result["pre_switch_ppm"], result["switch_error_ppm"], result["switch_signed_ppm"] = switch_errors(
            ends, average, target, switch, accumulator_period(ratio_to % 4))
    return result


def switch_errors(ends, average, target_hz, switch, period, before=SWITCH_BEFORE_S, after=SWITCH_AFTER_S):
    """Largest period-averaged error in ppm over BEFORE ahead of the switch, and after it.

    The windows after the switch start after its first integer comparison, one reference cycle on,
    and end within AFTER. A window across the switch holds an incomplete fractional pattern."""
    signed = (np.asarray(average) / target_hz - 1) * 1e6
    ends = np.asarray(ends)
    ahead = np.abs(signed[(ends > switch - before) & (ends <= switch)])
    first = switch + (period + 1) * T_REF
    behind = signed[(ends > first) & (ends <= switch + after)]
    if ahead.size == 0 or behind.size == 0:
        raise ModelError("no averaging window on one side of the switch")
    largest = behind[np.argmax(np.abs(behind))]
    return float(ahead.max()), float(abs(largest)), float(largest)


def best_switch(p, ratio_from, ratio_to, timers, **options):
    """The step with whichever of TIMERS settles it soonest, the smaller TIMER on a tie"""
    timers = list(timers)
    if not timers:
        raise ValueError("no TIMER values to try")
    results = [step(p, ratio_from, ratio_to, timer, **options) for timer in timers]
    best = min(range(len(timers)), key=lambda i: (results[i]["settle_ns"], timers[i]))
    return dict(results[best], timer=timers[best])


def zero_edge_error(p, ratio, offset_a=None, length=400e-9):
    """Fractional steady state: feedback minus reference at the zero-accumulator edge"""
    if offset_a is not None:
        p = dict(p, pump=dict(p["pump"], offset_a=dict(p["pump"]["offset_a"], **{str(ratio): offset_a})))
    loop = Loop(p, "fractional")
    loop.start_locked(ratio, integer=False)
    loop.run(length)
    _, errors = loop.phase_errors(False)
    period = accumulator_period(ratio % 4)
    last = (errors.size - 1) // period * period
    if np.isnan(errors[last]):
        raise ModelError(f"channel {ratio} has no divider edge near its last zero-accumulator edge")
    return float(errors[last])


def null_offset(p, ratio):
    """Offset current into vctrl that puts the zero-accumulator edge on time, by the secant rule"""
    x0 = p["pump"]["offset_a"][str(ratio)]
    e0 = zero_edge_error(p, ratio, x0)
    x1 = x0 + 0.01 * p["pump"]["icp_int_a"]
    e1 = zero_edge_error(p, ratio, x1)
    for _ in range(8):
        if abs(e1) < 0.01e-12:
            return x1
        if e1 == e0:
            raise ModelError(f"the offset current does not move channel {ratio}'s zero-accumulator edge")
        x0, e0, x1 = x1, e1, x1 - e1 * (x1 - x0) / (e1 - e0)
        e1 = zero_edge_error(p, ratio, x1)
    raise ModelError(f"no offset current puts channel {ratio}'s zero-accumulator edge on time")


def one_channel_steps():
    return [(r, r + 1) for r in range(20, 32)] + [(r + 1, r) for r in range(20, 32)]


def sweep(p, timer, prestep=False, mode="hybrid", progress=None, steps=None, switch=None, kick_node="vctrl",
          kick_rule="nominal", scheme=None):
    """Every one-channel step up and down (or the given STEPS), and the worst settling time"""
    results = []
    for ratio_from, ratio_to in steps or one_channel_steps():
        results.append(step(p, ratio_from, ratio_to, timer, prestep, mode, switch, kick_node, kick_rule, scheme))
        if progress:
            progress(results[-1])
    return {"settle_ns": max(result["settle_ns"] for result in results), "steps": results}


def loop_run(p, ratio, band, vctrl_v, start_error_s, timer, integer_cycles, switch=None):
    """Twin of the transistor loop run: direct start, switch after TIMER cycles, INTEGER_CYCLES after it.

    Reference edge 0, the first that the detector compares, is at t = 0 and sits START_ERROR_S
    after the divider edge at which the accumulator returns to zero. Errors are feedback minus
    reference at every compared reference edge.
    """
    loop = Loop(p, "hybrid", timer, switch)
    loop.start_locked(ratio, integer=False, start_error=start_error_s, vctrl=vctrl_v, band=band)
    loop.run((timer + 8 + 4 * integer_cycles) * T_REF)
    if not loop.switches:
        raise ModelError("the loop run did not switch to integer mode")
    fractional_refs, fractional_errors = loop.phase_errors(False)
    integer_refs, integer_errors = loop.phase_errors(True)
    if integer_refs.size < integer_cycles:
        raise ModelError(f"only {integer_refs.size} integer comparisons, {integer_cycles} asked")
    refs = np.concatenate([fractional_refs, integer_refs[:integer_cycles]])
    errors = np.concatenate([fractional_errors, integer_errors[:integer_cycles]])
    if np.isnan(errors).any():
        raise ModelError("a compared reference edge has no divider edge near it")
    return {"ref_edges_s": refs, "errors_s": errors, "switch_s": loop.switches[0],
            "switch_state": loop.switch_states[0], "fractional_count": int(fractional_refs.size)}


def agreement_pct(model_errors_s, transistor_errors_s, k, fractional_count=32):
    """Largest difference of the period-averaged phase errors, as a share of the largest transistor error.

    The first FRACTIONAL_COUNT errors are fractional comparisons, averaged over each accumulator
    period. Each integer comparison already spans one accumulator period.
    """
    model_errors = np.asarray(model_errors_s, dtype=float)
    transistor_errors = np.asarray(transistor_errors_s, dtype=float)
    if model_errors.shape != transistor_errors.shape or model_errors.ndim != 1:
        raise ValueError(f"error lists differ in shape: {model_errors.shape} and {transistor_errors.shape}")
    if not (np.isfinite(model_errors).all() and np.isfinite(transistor_errors).all()):
        raise ValueError("an error list holds a value that is not finite")
    period = accumulator_period(k)
    if fractional_count % period or fractional_count > model_errors.size:
        raise ValueError(f"{fractional_count} fractional comparisons do not fill whole accumulator periods")

    def averaged(errors):
        fractional = errors[:fractional_count].reshape(-1, period).mean(axis=1)
        return np.concatenate([fractional, errors[fractional_count:]])

    model_average, transistor_average = averaged(model_errors), averaged(transistor_errors)
    largest = np.max(np.abs(transistor_average))
    if largest == 0:
        raise ValueError("the transistor errors are all zero")
    return float(100 * np.max(np.abs(model_average - transistor_average)) / largest)
