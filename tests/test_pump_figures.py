"""Known-answer tests of the pump bench arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from ngrun import SimError  # noqa: E402

RTL_TEXT = pump.RTL.read_text()


def test_table_of_the_logic():
    table = pump.read_offset_table(RTL_TEXT)
    assert len(table) == 9
    # k = 1 and 2 sink, k = 3 pushes
    assert all(code > 0 for (n, k), code in table.items() if k in (1, 2))
    assert all(code < 0 for (n, k), code in table.items() if k == 3)


def test_table_follows_the_recorded_ratios():
    assert pump.read_offset_table(RTL_TEXT) == pump.codes_from_ratio(1 / 419.0, 1 / 1205.2)


def test_garbled_table_fails():
    missing = RTL_TEXT.replace("{2'd1, 2'd2}: offset_magnitude", "{2'd1, 2'd2}: offset_other")
    with pytest.raises(pump.TableError):
        pump.read_offset_table(missing)
    too_large = RTL_TEXT.replace("{2'd0, 2'd1}: offset_magnitude = 5'd", "{2'd0, 2'd1}: offset_magnitude = 5'd4")
    with pytest.raises(pump.TableError):
        pump.read_offset_table(too_large)
    with pytest.raises(pump.TableError):
        pump.read_offset_table(RTL_TEXT.replace("offset_sink =", "offset_drain ="))


def test_edge_error_of_known_currents():
    fractional = np.array([78.4e-6])
    exact = pump.target_fraction(5, 1) * fractional
    assert pump.edge_error_ps(exact, fractional, 5, 1)[0] == pytest.approx(0, abs=1e-9)
    # the first build's code 29: 4.5 % too much sink current leaves the edge 6.4 ps late
    late = pump.edge_error_ps(1.045 * exact, fractional, 5, 1)[0]
    assert late == pytest.approx(0.045 * 1.5 / 21 * 2000, rel=1e-6)
    assert late > 6
    # k = 3 pushes: an exact push is on time, too little push is late
    push = pump.target_fraction(5, 3) * fractional
    assert push[0] < 0
    assert pump.edge_error_ps(push, fractional, 5, 3)[0] == pytest.approx(0, abs=1e-9)
    assert pump.edge_error_ps(0.5 * push, fractional, 5, 3)[0] == pytest.approx(0.5 * 0.5 / 23 * 2000)


def test_edge_error_rejects_bad_input():
    with pytest.raises(ValueError):
        pump.edge_error_ps([1e-6], [0.0], 5, 1)
    with pytest.raises(ValueError):
        pump.edge_error_ps([1e-6, 2e-6], [80e-6], 5, 1)
    with pytest.raises(ValueError):
        pump.edge_error_ps([math.nan], [80e-6], 5, 1)


def test_codes_from_ratio():
    table = pump.codes_from_ratio(1 / 400, 1 / 400)
    assert table[(5, 1)] == 29
    assert table[(5, 2)] == 18
    assert table[(5, 3)] == -9
    assert table[(7, 3)] == -6
    with pytest.raises(ValueError):
        pump.codes_from_ratio(1 / 500, 1 / 400)
    with pytest.raises(ValueError):
        pump.codes_from_ratio(0.0, 1 / 400)


def test_offset_bits():
    assert pump.bits(30) == [1, 1, 1, 1, 1, 0]
    assert pump.bits(-27) == [0, 1, 1, 0, 1, 1]
    assert pump.bits(0) == [0, 0, 0, 0, 0, 0]


def test_signed_worst_in_both_orders():
    assert pump.signed_worst([1.0, -3.0, 2.0]) == -3.0
    assert pump.signed_worst([2.0, -3.0, 1.0]) == -3.0
    with pytest.raises(ValueError):
        pump.signed_worst([])


def test_period_charge_adds_idle_and_leakage():
    charges = pump.period_charges([1e-16, -2e-16], -1e-11, 2e-12, 5e-12)
    rest = 8e-9 - 2e-9
    assert charges[0] == pytest.approx(1e-16 - 1e-11 * rest - 3e-12 * 8e-9)
    assert charges[1] == pytest.approx(-2e-16 - 1e-11 * rest - 3e-12 * 8e-9)
    with pytest.raises(ValueError):
        pump.period_charges([1e-16], math.nan, 0.0, 0.0)


def test_zero_crossing_of_a_known_line():
    icp = 20e-6
    skews = [-8e-12, 8e-12]
    charges = [icp * (s - 3e-12) for s in skews]
    skew, slope = pump.zero_crossing(skews, charges)
    assert skew == pytest.approx(3e-12, rel=1e-6)
    assert slope == pytest.approx(icp, rel=1e-6)
    assert pump.zero_crossing(skews[::-1], charges[::-1])[0] == pytest.approx(3e-12, rel=1e-6)
    three = [-8e-12, 0.0, 8e-12]
    assert pump.zero_crossing(three, [icp * (s + 5e-12) for s in three])[0] == pytest.approx(-5e-12)


def test_zero_crossing_rejects_bad_input():
    with pytest.raises(ValueError):
        pump.zero_crossing([-8e-12, 8e-12], [1e-16, -1e-16])
    with pytest.raises(ValueError):
        pump.zero_crossing([-8e-12], [1e-16])
    with pytest.raises(ValueError):
        pump.zero_crossing([-8e-12, 8e-12], [1e-16, math.nan])


def test_worst_and_three_sigma_in_both_orders():
    values = [1.0, -4.0, 2.0, 0.5]
    expected_3sigma = abs(np.mean(values)) + 3 * np.std(values, ddof=1)
    for order in (values, values[::-1]):
        worst, spread = pump.worst_and_3sigma(order)
        assert worst == 4.0
        assert spread == pytest.approx(expected_3sigma)
    with pytest.raises(ValueError):
        pump.worst_and_3sigma([1.0])
    with pytest.raises(ValueError):
        pump.worst_and_3sigma([1.0, math.inf])


def test_fundamental_of_a_known_ripple():
    t = np.linspace(0, 8e-9, 801)
    ripple = 2e-3 * np.sin(2 * np.pi * 125e6 * t + 0.3)
    drift = 0.325 + 1e-4 * t / 8e-9
    assert pump.fundamental(t, ripple + drift, 8e-9) == pytest.approx(2e-3, rel=0.01)
    second = 2e-3 * np.sin(2 * np.pi * 250e6 * t)
    assert pump.fundamental(t, second + 0.325, 8e-9) < 2e-5


def test_fundamental_rejects_bad_input():
    t = np.linspace(0, 8e-9, 801)
    with pytest.raises(ValueError):
        pump.fundamental(t[:400], np.zeros(400), 8e-9)
    with pytest.raises(ValueError):
        pump.fundamental(t, np.full(801, math.nan), 8e-9)
    with pytest.raises(ValueError):
        pump.fundamental(t[:5], np.zeros(5), 8e-9)


def test_spur_of_a_known_ripple():
    # 3 GHz/V and 10 uV at 125 MHz: beta/2 = 3e9 * 1e-5 / 2.5e8 = 1.2e-4, or -78.4 dBc
    assert pump.spur_dbc(3e9, 1e-5) == pytest.approx(-78.416, abs=1e-3)
    assert pump.spur_dbc(3e9, 2e-5) - pump.spur_dbc(3e9, 1e-5) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        pump.spur_dbc(3e9, 0.0)


def test_lock_on_a_known_curve():
    points = list(pump.RING_POINTS)
    freqs = [4e9 * (1 + 0.6 * (v - 0.325)) for v in points]
    vlock, kvco = pump.lock_on_curve(points, freqs, 4e9 * (1 + 0.6 * 0.05))
    assert vlock == pytest.approx(0.375, abs=1e-9)
    assert kvco == pytest.approx(2.4e9, rel=1e-6)
    assert pump.lock_on_curve(points, freqs, 6e9) == (None, None)
    with pytest.raises(ValueError):
        pump.lock_on_curve(points, freqs[::-1], 4e9)


def test_ring_curve_of_a_known_clock():
    step = 1e-12
    segment = pump.RING_SETTLE + pump.RING_SPAN
    t = np.arange(0, len(pump.RING_POINTS) * segment, step)
    frequency = np.repeat([3.0e9, 3.2e9, 3.4e9, 3.6e9, 3.8e9], int(round(segment / step)))[:t.size]
    phase = np.cumsum(frequency) * step
    outp = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    current = np.full(t.size, 2e-9)
    freqs, currents = pump.ring_curve(t, outp, current, 0.7)
    assert freqs == pytest.approx([3.0e9, 3.2e9, 3.4e9, 3.6e9, 3.8e9], rel=2e-3)
    assert currents == pytest.approx(np.full(5, 2e-9), rel=1e-6)
    with pytest.raises(SimError):
        pump.ring_curve(t, np.zeros(t.size), current, 0.7)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SimError):
        pump.read_sweep(tmp_path / "offset_up.txt", 11)
    garbled = tmp_path / "offset_down.txt"
    garbled.write_text("0.2 1e-6\n0.225 1e-6\n")
    with pytest.raises(SimError):
        pump.read_sweep(garbled, 11)


def test_period_charge_of_a_fractional_period():
    charges = pump.period_charges([1e-16, -2e-16], -1e-11, 2e-12, 5e-12, period=2e-9)
    assert charges == pytest.approx([1e-16 - 3e-12 * 2e-9, -2e-16 - 3e-12 * 2e-9])
    with pytest.raises(ValueError):
        pump.period_charges([1e-16], 0.0, 0.0, 0.0, period=1e-9)


def test_edge_times_of_each_deck():
    edges, groups, compared = pump.edge_times(2)
    assert edges == pytest.approx([1e-9, 1.7e-9, 2.2e-9, 2.7e-9, 3.2e-9, 3.9e-9, 4.4e-9, 4.9e-9])
    assert groups == [0, 0, 0, 0, 1, 1, 1, 1]
    assert compared == pytest.approx([1e-9, 3.2e-9])
    edges, groups, compared = pump.edge_times(2, full_period=True)
    assert edges == pytest.approx([1e-9 + 2e-9 * index for index in range(8)])
    assert compared == pytest.approx(pump.comparison_times(2))
    edges, groups, compared = pump.edge_times(2, fractional=True)
    assert edges == pytest.approx([1e-9, 3e-9])
    assert groups == [0, 1]
    assert compared == pytest.approx([1e-9, 3e-9])


def test_clock_falls_halfway_to_a_close_edge():
    text = pump.clock_pwl([1e-9, 3e-9, 4e-9], 2e-9, ramp=0.0)
    points = text[len("pwl("):-1].split()
    times = [float(value) for value in points[0::2]]
    assert times[1:] == pytest.approx([1e-9, 1e-9, 2e-9, 2e-9, 3e-9, 3e-9, 3.5e-9, 3.5e-9,
                                       4e-9, 4e-9, 5e-9, 5e-9])


def test_fractional_deck_holds_the_counters():
    deck = pump.static_deck(pump.SKEWS, fractional=True)
    assert "Vstart start_in 0 {vdd}" in deck
    assert "Vint_mode_in int_mode_in 0 {vdd*(1-0)}" in deck
    integer = pump.static_deck(pump.SKEWS)
    assert "Vint_mode_in int_mode_in 0 {vdd*(1-1)}" in integer
    assert "Vstart start_in 0 pwl(" in integer


def test_pair_figures_in_both_orders():
    offsets = {"offset_r21_ua": -5.8, "edge_error_r21_ps": -1.0, "edge_error_r29_ps": 1.5}
    figures = pump.pair_figures(2.5e-12, 80e-6, offsets)
    assert figures["pair_edge_error_ps"] == pytest.approx(2.5)
    assert figures["icp_frac_ua"] == pytest.approx(80)
    assert figures["offset_pair_edge_error_ps"] == pytest.approx(4.0)
    swapped = {"edge_error_r29_ps": 1.5, "edge_error_r21_ps": -1.0}
    assert pump.pair_figures(-2.5e-12, 80e-6, swapped)["offset_pair_edge_error_ps"] == pytest.approx(3.5)


def test_pair_figures_reject_bad_input():
    with pytest.raises(ValueError):
        pump.pair_figures(2.5e-12, 80e-6, {"offset_r21_ua": -5.8})
    with pytest.raises(ValueError):
        pump.pair_figures(math.nan, 80e-6, {"edge_error_r21_ps": -1.0})
    with pytest.raises(ValueError):
        pump.pair_figures(2.5e-12, -80e-6, {"edge_error_r21_ps": -1.0})


def test_code_steps_of_known_currents():
    vctrl = np.linspace(0.2, 0.45, 11)
    flat = np.ones(11)
    fractional = 80e-6
    currents = {"up": fractional * flat, "down": -fractional * flat,
                "sink_full": -31 * fractional / 420 * flat, "push_full": 31 * fractional / 1200 * flat,
                "r21": -30 * 1.01 * fractional / 420 * flat, "r23": 27 * fractional / 1200 * flat}
    figures = pump.offset_figures(vctrl, currents, {(5, 1): 30, (5, 3): -27})
    assert figures["sink_ratio"] == pytest.approx(1 / 420)
    assert figures["sink_code_ratio"] == pytest.approx(1.01 / 420)
    assert figures["push_code_ratio"] == pytest.approx(1 / 1200)
    assert figures["edge_error_r21_ps"] == pytest.approx((30 * 1.01 / 420 - 1.5 / 21) * 2000)
    assert figures["edge_error_r23_ps"] == pytest.approx((0.5 / 23 - 27 / 1200) * 2000)
    with pytest.raises(ValueError):
        pump.offset_figures(vctrl, currents, {(5, 1): 30})


def test_seed_deck_windows():
    deck = pump.static_deck(pump.SKEWS)
    assert ".tran 1p 3.800000e-09 0 5p" in deck
    assert ".meas tran q0 integ i(vcharge) from=9.000000e-10 to=1.600000e-09" in deck
    assert ".meas tran q1 integ i(vcharge) from=3.100000e-09 to=3.800000e-09" in deck
    whole = pump.static_deck(pump.SKEWS, full_period=True)
    assert ".meas tran q1 integ i(vcharge) from=8.600000e-09 to=1.060000e-08" in whole


def test_period_charge_of_a_seed_window():
    charges = pump.period_charges([1e-16], -1e-11, 0.0, 0.0, window=pump.SEED_WINDOW)
    assert charges[0] == pytest.approx(1e-16 - 1e-11 * 7.3e-9)
    assert pump.charge_window() == pump.SEED_WINDOW
    assert pump.charge_window(full_period=True) == pump.CHARGE_WINDOW
    assert pump.charge_window(fractional=True) == pump.CHARGE_WINDOW


def test_filter_leakage_of_known_currents():
    found = {"i_leak_c1": 2e-12, "i_leak_c2": -5e-12, "i_leak_tap": 4e-9, "q0": 1e-16}
    assert pump.filter_leakage(found) == pytest.approx(4e-9 - 3e-12)
    # the leakage flows all period
    charges = pump.period_charges([-10e-9 * 8e-9, 0.0], 0.0, 10e-9, 0.0, window=(0.0, 8e-9))
    assert charges[0] == pytest.approx(0, abs=1e-24)
    assert charges[1] == pytest.approx(10e-9 * 8e-9)


def test_filter_leakage_rejects_a_missing_measure():
    with pytest.raises(ValueError):
        pump.filter_leakage({"i_leak_c1": 2e-12, "i_leak_c2": -5e-12})
    with pytest.raises(ValueError):
        pump.filter_leakage({"i_leak_c1": 2e-12, "i_leak_c2": math.nan, "i_leak_tap": 0.0})
    # one seed's operating point once gave -0.67 mA
    with pytest.raises(ValueError):
        pump.filter_leakage({"i_leak_c1": -6.7e-4, "i_leak_c2": -3.5e-10, "i_leak_tap": 0.0})


def test_static_deck_leaves_vtap_floating():
    deck = pump.static_deck(pump.SKEWS)
    assert "Xfilter vctrl frac low filter_vtap vdd 0 loop_filter" in deck
    assert "Vtap_in vtap filter_vtap 0" in deck
    # nothing but the ammeter and the wiring may hold vtap
    assert [line.split()[0] for line in deck.splitlines() if " vtap " in f" {line} "] == ["Vtap_in", "Cw_vtap"]
    assert ".ic v(vctrl)=0.325 v(xfilter.nz)=0.325 v(vtap)=0.325" in deck
    assert ".ic v(vctrl)=0.325 v(xfilter.nz)=0.325 v(vtap)=0.21" in pump.static_deck(pump.SKEWS, vtap_level=0.21)
    assert ".meas tran i_leak_tap avg i(vtap_in) from=0 to=3.800000e-09" in deck
    held = pump.leak_deck()
    assert "Xfilter vctrl frac low vtap vdd 0 loop_filter" in held
    assert "Vc1 vctrl 0 0.325" in held and "Vc2 xfilter.nz 0 0.325" in held
    assert "Vfrac_in frac_in 0 {vdd*(1-0)}" in held
    assert "Vfrac_in frac_in 0 {vdd*(1-1)}" in pump.leak_deck(fractional=True)


def test_every_deck_drives_offset_en_with_frac():
    cases = pump.offset_cases({(5, 1): 30, (5, 3): -26})
    decks = [pump.offset_deck(cases), pump.recovery_deck(), pump.static_deck(pump.SKEWS),
             pump.static_deck(pump.SKEWS, fractional=True)]
    for deck in decks:
        pumps = [line for line in deck.splitlines() if line.endswith(" charge_pump")]
        assert len(pumps) == 1
        assert pumps[0].split()[5:7] == ["frac", "frac"]
