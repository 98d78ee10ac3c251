"""Behavioural loop around the control logic"""

import math
import re
from pathlib import Path

F_REF = 500e6
T_REF = 1 / F_REF
VDD = 0.7
VPRESET = 0.325
WINDOW = (0.20, 0.45)
# The window monitor's ladder makes vpreset and both taps as fractions of the supply.
PRESET_RATIO = 0.4643
TAP_RATIOS = (0.3214, 0.6071)
# A ladder code c gives vdd * (10 + c) / 56; code 16 is vpreset.
LADDER_STEPS = 56
LADDER_BASE = 10
TAP_PRESET = 16
ICP = 20e-6
R_ZERO = 21.6e3
C1 = 0.26e-12
C2 = 8.5e-12
# The pump's offset steps are measured fractions of the fractional current (pump bench, every corner).
OFFSET_SINK_STEP = 4 * ICP / 419.0
OFFSET_PUSH_STEP = 4 * ICP / 1205.2
STEP = 100e-12


class RingTable:
    """Frequency of each band against vctrl, from a ring bench run"""

    def __init__(self, vctrl, bands, name, vdd=VDD):
        self.vctrl = list(vctrl)
        self.bands = {band: list(freqs) for band, freqs in bands.items()}
        self.name = name
        self.supply = vdd
        if not 0.5 < vdd < 1.0:
            raise ValueError(f"{name}: supply {vdd} V is not a supply of this ring")
        if sorted(self.bands) != list(range(16)):
            raise ValueError(f"{name}: bands 0 to 15 expected, got {sorted(self.bands)}")
        for band, freqs in self.bands.items():
            if len(freqs) != len(self.vctrl):
                raise ValueError(f"{name}: band {band} has {len(freqs)} points")
            if any(b <= a for a, b in zip(freqs, freqs[1:])):
                raise ValueError(f"{name}: band {band} does not rise with vctrl")

    @classmethod
    def load(cls, path):
        path = Path(path)
        vctrl, bands, vdd = None, {}, VDD
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            try:
                if fields[0] == "vctrl":
                    vctrl = [float(x) for x in fields[1:]]
                elif fields[0] == "vdd":
                    (vdd,) = [float(x) for x in fields[1:]]
                else:
                    match = re.fullmatch(r"band(\d+)", fields[0])
                    if not match:
                        raise ValueError
                    bands[int(match.group(1))] = [float(x) * 1e9 for x in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line: {line}") from None
        if vctrl is None:
            raise ValueError(f"{path}: no vctrl row")
        return cls(vctrl, bands, path.stem, vdd)

    def scaled(self, factor, name):
        return RingTable(self.vctrl, {b: [f * factor for f in fs] for b, fs in self.bands.items()}, name,
                         self.vdd)

    @property
    def vdd(self):
        return self.supply

    @property
    def vpreset(self):
        return PRESET_RATIO * self.vdd

    @property
    def taps(self):
        return TAP_RATIOS[0] * self.vdd, TAP_RATIOS[1] * self.vdd

    def frequency(self, band, v):
        xs, ys = self.vctrl, self.bands[band]
        if v <= xs[0]:
            i = 0
        elif v >= xs[-1]:
            i = len(xs) - 2
        else:
            i = max(j for j in range(len(xs) - 1) if xs[j] <= v)
        slope = (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])
        # The ring keeps running at every vctrl, so the extrapolation has a floor.
        return max(ys[i] + slope * (v - xs[i]), 0.3 * ys[0])

    def nearest_band(self, target):
        errors = [abs(self.frequency(b, self.vpreset) / target - 1) for b in range(16)]
        return min(range(16), key=lambda b: errors[b])

    def lock_point(self, band, target):
        """vctrl at which BAND runs at TARGET, by bisection over 0 to vdd"""
        low, high = 0.0, self.vdd
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            return None
        for _ in range(40):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class DriftRing(RingTable):
    """Ring moving in supply and temperature between two tables of the same vctrl points

    Points between the two tables are linear interpolations of frequency and supply, not runs.
    """

    def __init__(self, start, end):
        if start.vctrl != end.vctrl:
            raise ValueError(f"{start.name} and {end.name} have different vctrl points")
        super().__init__(start.vctrl, start.bands, f"{start.name} to {end.name}", start.vdd)
        self.start, self.end = start, end
        self.fraction = 0.0

    def frequency(self, band, v):
        a = self.fraction
        return (1 - a) * self.start.frequency(band, v) + a * self.end.frequency(band, v)

    @property
    def vdd(self):
        return (1 - self.fraction) * self.start.vdd + self.fraction * self.end.vdd


class Loop:
    """Ring, divider, mode divider, detector, pump and filter as events in time"""

    def __init__(self, ring):
        self.ring = ring
        self.t = 0.0
        self.v1 = ring.vpreset
        self.v2 = ring.vpreset
        self.tap_shift = (0.0, 0.0)
        self.phase = 0.0
        self.frequency_scale = 1.0
        self.pump_stuck = False

        # controls from the logic
        self.band = 0
        self.nsel = 0
        self.mc = 0
        self.offset = 0
        self.int_mode = 0
        self.start_n = 0
        self.preset = 0
        self.pfd_en = 0
        self.tap = TAP_PRESET
        self.track = TAP_PRESET
        self.offset_en = 0
        self.preset_en = 0

        # detector state
        self.up = False
        self.dn = False

        # divide-by-4 counters, edges since start_n rose
        self.ref_count = 0
        self.fb_count = 0

    # pump and filter
    def current(self):
        if self.pump_stuck or not self.pfd_en:
            return 0.0
        icp = ICP if self.int_mode else 4 * ICP
        current = icp * (int(self.up) - int(self.dn))
        if self.offset_en:
            sink = bool(self.offset & 0x20)
            magnitude = (self.offset & 0x1f) * (OFFSET_SINK_STEP if sink else OFFSET_PUSH_STEP)
            current += -magnitude if sink else magnitude
        return current

    def resistance(self):
        return R_ZERO if self.int_mode else R_ZERO / 4

    @staticmethod
    def filter_step(v1, v2, current, r, dt):
        total = C1 * v1 + C2 * v2 + current * dt
        tau = r * C1 * C2 / (C1 + C2)
        settled = current * tau / C1
        difference = settled + (v1 - v2 - settled) * math.exp(-dt / tau)
        v1 = (total + C2 * difference) / (C1 + C2)
        v2 = (total - C1 * difference) / (C1 + C2)
        return min(max(v1, 0.0), VDD), min(max(v2, 0.0), VDD)

    def tap_voltage(self, code):
        return self.ring.vdd * (LADDER_BASE + code) / LADDER_STEPS

    def preset_level(self):
        """Voltage that the preset holds on both capacitors, or None without a preset

        With the buffer off the switches only join the two capacitors.
        """
        if not self.preset:
            return None
        return self.tap_voltage(self.tap) if self.preset_en else self.settled_vctrl()

    def settled_vctrl(self):
        """Voltage that the two capacitors share once they have equalised"""
        return (C1 * self.v1 + C2 * self.v2) / (C1 + C2)

    def oscillator(self, v):
        return self.ring.frequency(self.band, v) * self.frequency_scale

    def _steps(self, dt):
        """Substeps of the filter and the phase, identical for advance and prediction"""
        v1, v2, current, r = self.v1, self.v2, self.current(), self.resistance()
        level = self.preset_level()
        if level is not None:
            v1 = v2 = level
            current = 0.0
        left = dt
        while left > 0:
            h = min(STEP, left)
            m1, _ = self.filter_step(v1, v2, current, r, h / 2) if current or v1 != v2 else (v1, v2)
            if current or v1 != v2:
                v1, v2 = self.filter_step(v1, v2, current, r, h)
            yield h, self.oscillator(m1), v1, v2
            left -= h

    def advance(self, t):
        dt = t - self.t
        if dt < 0:
            raise RuntimeError(f"loop model asked to go back from {self.t} to {t}")
        for h, f, v1, v2 in self._steps(dt):
            self.phase += f * h
            self.v1, self.v2 = v1, v2
        level = self.preset_level()
        if level is not None:
            self.v1 = self.v2 = level
        self.t = t

    def time_at_phase(self, target):
        """Time at which the oscillator phase reaches target, if the controls hold"""
        phase, t = self.phase, self.t
        if target <= phase:
            return t
        for h, f, _, _ in self._steps(1e-6):
            if phase + f * h >= target:
                return t + (target - phase) / f
            phase += f * h
            t += h
        raise RuntimeError("oscillator phase target not reached within 1 us")

    # detector
    def detector_ref(self):
        if not self.pfd_en:
            return
        if self.dn:
            self.dn = False
        else:
            self.up = True

    def detector_fb(self):
        if not self.pfd_en:
            return
        if self.up:
            self.up = False
        else:
            self.dn = True

    def set_controls(self, word, path):
        """Take the harness's control word and its preset path word"""
        self.tap = (path >> 8) & 0x1f
        self.track = (path >> 3) & 0x1f
        self.offset_en = (path >> 2) & 0x1
        self.preset_en = path & 0x1
        # The divider stand-in has no hold, so a hold must not pass unnoticed.
        if (path >> 1) & 0x1:
            raise RuntimeError("the logic holds the dividers, which the loop model does not")
        self.band = (word >> 18) & 0xf
        self.nsel = (word >> 16) & 0x3
        self.mc = (word >> 15) & 0x1
        self.offset = (word >> 9) & 0x3f
        self.int_mode = (word >> 8) & 0x1
        self.start_n = (word >> 7) & 0x1
        self.preset = (word >> 6) & 0x1
        self.pfd_en = (word >> 5) & 0x1
        if not self.pfd_en:
            self.up = self.dn = False
        level = self.preset_level()
        if level is not None:
            self.v1 = self.v2 = level

    def divide_by_4(self, count):
        """Pass this edge to the detector, and the next count of the counter"""
        passed = (not self.int_mode) or (self.start_n and count % 4 == 0)
        return passed, (count + 1 if self.start_n else 0)

    # window monitor
    def compare(self):
        """Comparator results (high, low) on vctrl, taps moved by tap_shift (low, high) in V"""
        low_tap, high_tap = self.ring.taps
        return int(self.v1 > high_tap + self.tap_shift[1]), int(self.v1 < low_tap + self.tap_shift[0])

    def follow(self):
        """Tracking comparator result, vctrl above the tracking tap"""
        return int(self.v1 > self.tap_voltage(self.track))

    @staticmethod
    def divider_high(count):
        """Divide-by-4 output level after COUNT edges, high for two input cycles in four"""
        return count > 0 and (count - 1) % 4 in (0, 1)


def frequency_excursion(marks, start, target, span=1e-6, edges=4):
    """Largest error in % of the mean frequency over EDGES reference edges, from START for SPAN

    MARKS are (time, oscillator phase in cycles) at each rising reference edge.
    """
    window = [m for m in marks if start <= m[0] <= start + span]
    if len(window) <= edges:
        raise ValueError(f"{len(window)} reference edges from {start * 1e9:.1f} ns, more than {edges} needed")
    errors = [abs((p1 - p0) / (t1 - t0) / target - 1) for (t0, p0), (t1, p1) in zip(window, window[edges:])]
    return 100 * max(errors)
