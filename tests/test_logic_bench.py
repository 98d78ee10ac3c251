"""Known-answer tests of the logic bench's loop model and reset test"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from loop_model import C1, C2, VPRESET, DriftRing, Loop, RingTable, frequency_excursion  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(rows):
    return RingTable([0.2, 0.3], {band: row for band, row in enumerate(rows)}, "test")


def test_ring_table_reads_the_ss_case():
    ring = RingTable.load(CASES / "ring_ss.txt")
    assert ring.frequency(15, 0.325) == pytest.approx(4.336e9)
    assert ring.frequency(0, 0.23125) == pytest.approx((1.064e9 + 1.115e9) / 2)
    assert ring.frequency(15, 0.45) == pytest.approx(4.644e9)


def test_ring_table_extrapolates_with_a_floor():
    ring = table([[1e9, 2e9]] * 16)
    assert ring.frequency(0, 0.4) == pytest.approx(3e9)
    assert ring.frequency(0, 0.15) == pytest.approx(0.5e9)
    assert ring.frequency(0, -1.0) == pytest.approx(0.3e9)


def test_nearest_band_in_both_orders():
    rows = [[1e9 + 0.1e9 * b, 1.2e9 + 0.1e9 * b] for b in range(16)]
    ring = table(rows)
    # At vpreset (0.325 V) band b runs at 1.25 + 0.1 b GHz.
    assert ring.nearest_band(1.66e9) == 4
    assert ring.nearest_band(1.54e9) == 3
    assert ring.nearest_band(9e9) == 15
    assert ring.nearest_band(0.1e9) == 0


@pytest.mark.parametrize("text", [
    "vctrl 0.2 0.3\nband0 1.0 1.1\n",
    "band0 1.0 1.1\n" + "".join(f"band{b} 1.0 1.1\n" for b in range(1, 16)),
    "vctrl 0.2 0.3\n" + "".join(f"band{b} 1.0 x\n" for b in range(16)),
    "vctrl 0.2 0.3\n" + "".join(f"band{b} 1.1 1.0\n" for b in range(16)),
    "vctrl 0.2 0.3\n" + "".join(f"band{b} 1.0\n" for b in range(16)),
])
def test_garbled_ring_table_fails(tmp_path, text):
    path = tmp_path / "ring.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        RingTable.load(path)


def test_supply_row_sets_vpreset_and_taps():
    ring = RingTable.load(CASES / "ring_ss.txt")
    assert ring.vdd == pytest.approx(0.665)
    assert ring.vpreset == pytest.approx(0.4643 * 0.665)
    assert ring.taps == pytest.approx((0.3214 * 0.665, 0.6071 * 0.665))
    assert table([[1e9, 2e9]] * 16).vpreset == pytest.approx(0.325, abs=1e-4)


@pytest.mark.parametrize("row", ["vdd x", "vdd 0.7 0.8", "vdd 7.0", "vdd"])
def test_garbled_supply_row_fails(tmp_path, row):
    path = tmp_path / "ring.txt"
    path.write_text(f"{row}\nvctrl 0.2 0.3\n" + "".join(f"band{b} 1.0 1.1\n" for b in range(16)))
    with pytest.raises(ValueError):
        RingTable.load(path)


def test_drift_ring_interpolates_in_both_directions():
    slow = RingTable([0.2, 0.3], {b: [1e9, 2e9] for b in range(16)}, "slow", 0.665)
    fast = RingTable([0.2, 0.3], {b: [2e9, 4e9] for b in range(16)}, "fast", 0.735)
    for start, end in ((slow, fast), (fast, slow)):
        ring = DriftRing(start, end)
        assert ring.frequency(5, 0.25) == pytest.approx(start.frequency(5, 0.25))
        ring.fraction = 0.25
        expected = 0.75 * start.frequency(5, 0.25) + 0.25 * end.frequency(5, 0.25)
        assert ring.frequency(5, 0.25) == pytest.approx(expected)
        assert ring.vdd == pytest.approx(0.75 * start.vdd + 0.25 * end.vdd)
        ring.fraction = 1.0
        assert ring.frequency(5, 0.3) == pytest.approx(end.frequency(5, 0.3))
        assert ring.vpreset == pytest.approx(0.4643 * end.vdd)
    with pytest.raises(ValueError):
        DriftRing(slow, RingTable([0.2, 0.4], {b: [2e9, 4e9] for b in range(16)}, "other"))


def test_lock_point_of_a_linear_band():
    ring = table([[1e9 + 0.1e9 * b, 1.2e9 + 0.1e9 * b] for b in range(16)])
    # Band 4 runs 1.4 GHz at 0.2 V and 1.6 GHz at 0.3 V.
    assert ring.lock_point(4, 1.45e9) == pytest.approx(0.225, abs=1e-6)
    assert ring.lock_point(4, 1.55e9) == pytest.approx(0.275, abs=1e-6)
    assert ring.lock_point(4, 9e9) is None


def test_comparators_against_the_taps():
    loop = Loop(RingTable([0.2, 0.3], {b: [1e9, 2e9] for b in range(16)}, "test", 0.665))
    low, high = 0.3214 * 0.665, 0.6071 * 0.665
    for v, answer in ((high + 0.001, (1, 0)), (high - 0.001, (0, 0)), (low - 0.001, (0, 1)),
                      (low + 0.001, (0, 0))):
        loop.v1 = v
        assert loop.compare() == answer
    loop.tap_shift = (0.0, -0.015)
    loop.v1 = high - 0.010
    assert loop.compare() == (1, 0)
    loop.tap_shift = (0.015, 0.0)
    loop.v1 = low + 0.010
    assert loop.compare() == (0, 1)


def test_frequency_excursion_of_a_frequency_step():
    # 3 GHz for 40 periods of 2 ns, then 3.3 GHz
    marks, phase = [], 0.0
    for n in range(80):
        marks.append((n * 2e-9, phase))
        phase += (3.0e9 if n < 40 else 3.3e9) * 2e-9
    assert frequency_excursion(marks, 0.0, 3.0e9, span=70e-9) == pytest.approx(0.0, abs=1e-9)
    assert frequency_excursion(marks, 0.0, 3.0e9, span=158e-9) == pytest.approx(10.0)
    assert frequency_excursion(marks, 0.0, 3.3e9, span=158e-9) == pytest.approx(100 * (1 - 3.0 / 3.3))
    # edges 35 to 41: the last average holds one 2 ns period at 3.3 GHz
    assert frequency_excursion(marks, 70e-9, 3.0e9, span=12e-9) == pytest.approx(2.5)


def test_frequency_excursion_needs_edges():
    marks = [(n * 2e-9, n * 6.0) for n in range(10)]
    with pytest.raises(ValueError):
        frequency_excursion(marks, 100e-9, 3.0e9)
    with pytest.raises(ValueError):
        frequency_excursion(marks[:4], 0.0, 3.0e9)


def test_filter_step_keeps_charge_and_settles():
    current, r, dt = 10e-6, 5.4e3, 3e-9
    v1, v2 = Loop.filter_step(0.3, 0.3, current, r, dt)
    assert C1 * v1 + C2 * v2 == pytest.approx((C1 + C2) * 0.3 + current * dt, rel=1e-12)
    tau = r * C1 * C2 / (C1 + C2)
    v1, v2 = Loop.filter_step(0.3, 0.3, current, r, 50 * tau)
    assert v1 - v2 == pytest.approx(current * tau / C1, rel=1e-6)
    v1, v2 = Loop.filter_step(0.35, 0.30, 0.0, r, tau)
    assert v1 - v2 == pytest.approx(0.05 / math.e, rel=1e-9)
    assert v1 > v2


def test_pump_sign_and_modes():
    loop = Loop(table([[1e9, 2e9]] * 16))
    loop.pfd_en = 1
    loop.up = True
    assert loop.current() == pytest.approx(80e-6)
    loop.int_mode = 1
    assert loop.current() == pytest.approx(20e-6)
    loop.up, loop.dn = False, True
    assert loop.current() == pytest.approx(-20e-6)
    loop.int_mode, loop.dn, loop.offset = 0, False, 0x20 | 30
    assert loop.current() == 0.0
    loop.offset_en = 1
    assert loop.current() == pytest.approx(-30 * 80e-6 / 419.0)
    loop.offset = 26
    assert loop.current() == pytest.approx(26 * 80e-6 / 1205.2)
    loop.pfd_en = 0
    assert loop.current() == 0.0


def test_offset_follows_its_enable_and_not_the_mode():
    loop = Loop(table([[1e9, 2e9]] * 16))
    loop.pfd_en, loop.offset = 1, 0x20 | 10
    loop.int_mode, loop.offset_en = 1, 1
    assert loop.current() == pytest.approx(-10 * 80e-6 / 419.0)
    loop.int_mode, loop.offset_en = 0, 0
    assert loop.current() == 0.0


def path_word(tap=16, track=16, offset_en=0, div_hold=0, preset_en=0):
    return (tap << 8) | (track << 3) | (offset_en << 2) | (div_hold << 1) | preset_en


def test_preset_path_word_fields():
    loop = Loop(table([[1e9, 2e9]] * 16))
    loop.set_controls(0, path_word(tap=24, track=8, offset_en=1, preset_en=0))
    assert (loop.tap, loop.track, loop.offset_en, loop.preset_en) == (24, 8, 1, 0)
    loop.set_controls(0, path_word(tap=8, track=24, offset_en=0, preset_en=1))
    assert (loop.tap, loop.track, loop.offset_en, loop.preset_en) == (8, 24, 0, 1)
    with pytest.raises(RuntimeError):
        loop.set_controls(0, path_word(div_hold=1))


def test_ladder_codes_meet_vpreset_and_the_taps():
    loop = Loop(RingTable([0.2, 0.3], {b: [1e9, 2e9] for b in range(16)}, "test", 0.665))
    assert loop.tap_voltage(16) == pytest.approx(0.4643 * 0.665, rel=1e-4)
    assert (loop.tap_voltage(8), loop.tap_voltage(24)) == pytest.approx(loop.ring.taps, rel=1e-4)
    assert loop.tap_voltage(17) - loop.tap_voltage(16) == pytest.approx(0.665 / 56)


def test_preset_goes_to_the_tap_only_with_the_buffer_on():
    loop = Loop(table([[1e9, 2e9]] * 16))
    loop.v1, loop.v2 = 0.40, 0.20
    shared = (C1 * 0.40 + C2 * 0.20) / (C1 + C2)
    preset = 1 << 6
    loop.set_controls(preset, path_word(tap=20, preset_en=0))
    assert (loop.v1, loop.v2) == pytest.approx((shared, shared))
    loop.set_controls(preset, path_word(tap=20, preset_en=1))
    assert (loop.v1, loop.v2) == pytest.approx((0.7 * 30 / 56, 0.7 * 30 / 56))
    loop.advance(5e-9)
    assert (loop.v1, loop.v2) == pytest.approx((0.375, 0.375))
    loop.set_controls(0, path_word(tap=8, preset_en=1))
    assert loop.v1 == pytest.approx(0.375)


def test_follow_against_the_tracking_tap():
    loop = Loop(table([[1e9, 2e9]] * 16))
    loop.track = 20
    loop.v1 = 0.7 * 30 / 56 + 0.001
    assert loop.follow() == 1
    loop.v1 = 0.7 * 30 / 56 - 0.001
    assert loop.follow() == 0
    loop.track = 12
    assert loop.follow() == 1


def test_divide_by_4_passes_every_fourth_edge():
    loop = Loop(table([[1e9, 2e9]] * 16))
    loop.int_mode, loop.start_n = 1, 1
    count, passed = 0, []
    for _ in range(9):
        edge, count = loop.divide_by_4(count)
        passed.append(edge)
    assert passed == [True, False, False, False, True, False, False, False, True]
    assert [Loop.divider_high(c) for c in range(1, 7)] == [True, True, False, False, True, True]
    loop.start_n = 0
    assert loop.divide_by_4(5) == (False, 0)
    loop.int_mode = 0
    assert loop.divide_by_4(3) == (True, 0)


def test_phase_of_a_held_oscillator():
    loop = Loop(table([[2e9, 4e9]] * 16))
    loop.preset = 1
    # The preset holds vctrl at 0.4643 of 0.70 V, 0.32501 V.
    f = loop.ring.frequency(0, VPRESET)
    assert f == pytest.approx(4.5e9)
    assert loop.time_at_phase(9.0) == pytest.approx(2e-9, rel=1e-4)
    loop.advance(1e-9)
    assert loop.phase == pytest.approx(4.5, rel=1e-4)


def run_reset_test(tmp_path, replace):
    source = (ROOT / "rtl" / "annex_tile_ctrl.sv").read_text()
    assert replace[0] in source
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text(source.replace(*replace))
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(rtl),
                    str(ROOT / "tb" / "reset_test.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    return int(re.search(r"^unknown_outputs = (\d+)$", out, re.M).group(1))


def test_reset_test_counts_unknown_and_floating_bits(tmp_path):
    assert run_reset_test(tmp_path, ("assign lor = lor_fb;", "assign lor = 1'bx;")) == 1
    assert run_reset_test(tmp_path, ("assign lor = lor_fb;", "assign lor = 1'bz;")) == 1
    # band reaches the output, the segment lines and the TABLE read path
    assert run_reset_test(tmp_path, ("band             <= 4'd0;\n      band_target", "band             <= 4'bx;\n      band_target")) > 4


def test_lock_timer_fault_applies_to_a_copy(tmp_path):
    fault = ROOT / "tests" / "faults" / "lock_timer_rising.patch"
    assert fault.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    source = (ROOT / "rtl" / "annex_tile_ctrl.sv").read_text()
    (tmp_path / "rtl" / "annex_tile_ctrl.sv").write_text(source)
    with open(fault) as patch:
        subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tmp_path)], stdin=patch, check=True,
                       capture_output=True)
    patched = (tmp_path / "rtl" / "annex_tile_ctrl.sv").read_text()
    falling = "always_ff @(negedge clk_ref or negedge rst_ref_n)"
    rising = "always_ff @(posedge clk_ref or negedge rst_ref_n)"
    assert patched.count(falling) == source.count(falling) - 1
    assert patched.count(rising) == source.count(rising) + 1
    # the block that raises int_mode is the one moved
    block = patched[patched.index("pump_enable   <= 1'b0;") - 200:patched.index("pump_enable   <= 1'b0;")]
    assert rising in block
