"""Known-answer tests of the block characterisation"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
POINTS = characterise.CURVE_POINTS


def exponential(f_mid, gain=0.6):
    return [f_mid * math.exp(gain * (v - 0.325)) for v in POINTS]


# logic tables
def test_offset_codes_come_from_the_logic_with_their_sign():
    codes = characterise.offset_codes()
    assert codes[21] == -30
    assert codes[22] == -19
    assert codes[23] == 26
    assert codes[31] == 19
    assert all(ratio % 4 != 0 for ratio in codes)
    assert len(codes) == 12


def test_offset_sign_follows_the_sink_expression(tmp_path):
    text = (ROOT / "rtl/annex_tile_ctrl.sv").read_text()
    swapped = text.replace("(k_code == 2'd1) || (k_code == 2'd2)", "(k_code == 2'd3)")
    assert swapped != text
    path = tmp_path / "swapped.sv"
    path.write_text(swapped)
    codes = characterise.offset_codes(path)
    assert codes[21] == 30 and codes[23] == -26


def test_missing_or_garbled_logic_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.offset_codes(tmp_path / "absent.sv")
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module nothing; endmodule\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.offset_codes(garbled)
    with pytest.raises(characterise.CharacteriseError):
        characterise.timer_default(garbled)


def test_timer_default_is_read_from_the_logic(tmp_path):
    path = tmp_path / "timer.sv"
    path.write_text("localparam logic [15:0] TIMER_DEFAULT = 16'd125;\n")
    assert characterise.timer_default(path) == 125
    assert characterise.timer_default() > 0


# tuning curves
def test_kvco_of_an_exponential_curve():
    curve = exponential(3.0e9)
    for at in (0.20, 0.325, 0.45):
        expected = 0.6 * 3.0e9 * math.exp(0.6 * (at - 0.325))
        assert characterise.kvco(POINTS, curve, at) == pytest.approx(expected, rel=0.005)
    steep = exponential(3.0e9, gain=1.2)
    assert characterise.kvco(POINTS, steep, 0.325) == pytest.approx(1.2 * 3.0e9, rel=0.005)


def test_kvco_rejects_bad_curves():
    with pytest.raises(measure.MeasureError):
        characterise.kvco(POINTS[::-1], exponential(3.0e9), 0.3)
    with pytest.raises(measure.MeasureError):
        characterise.kvco(POINTS, exponential(3.0e9)[:-1], 0.3)
    bad = exponential(3.0e9)
    bad[2] = float("nan")
    with pytest.raises(measure.MeasureError):
        characterise.kvco(POINTS, bad, 0.3)
    with pytest.raises(measure.MeasureError):
        characterise.kvco(POINTS, exponential(3.0e9), 0.6)


def test_lock_point_of_a_straight_curve():
    curve = [3.0e9 + 2.0e9 * (v - 0.325) for v in POINTS]
    assert characterise.lock_vctrl(POINTS, curve, 3.1e9) == pytest.approx(0.375, abs=1e-9)
    assert characterise.lock_vctrl(POINTS, curve, 2.9e9) == pytest.approx(0.275, abs=1e-9)
    assert characterise.lock_vctrl(POINTS, curve, 4.0e9) is None


def preset_bank(slowest=2.3e9, step=1.075):
    return [slowest * step ** band for band in range(characterise.BANDS)]


def test_vpreset_follows_the_supply():
    assert characterise.vpreset(0.70) == pytest.approx(0.32501)
    assert characterise.vpreset(0.665) == pytest.approx(0.30876)


def test_search_keeps_the_nearer_neighbour_on_either_side():
    bands = characterise.search_bands(preset_bank(), [20, 21])
    # 2.500 GHz lies 27 MHz above band 1 and 158 MHz below band 2, 2.625 GHz 33 MHz below band 2
    assert bands == {20: 1, 21: 2}


def test_search_skips_bands_too_slow_to_count():
    bank = preset_bank()
    bank[0] = math.nan
    assert characterise.search_bands(bank, [21]) == {21: 2}


def test_search_fails_a_channel_out_of_reach_or_a_short_bank():
    with pytest.raises(characterise.CharacteriseError):
        characterise.search_bands(preset_bank(slowest=1.0e9, step=1.05), [32])
    with pytest.raises(characterise.CharacteriseError):
        characterise.search_bands(preset_bank()[:15], [21])


def test_channel_entry_gives_the_window_edges():
    curve = exponential(3.0e9)
    entry = characterise.channel_entry(POINTS, curve, 7, 0.30)
    assert entry["band"] == 7
    assert entry["f_low_hz"] == pytest.approx(3.0e9 * math.exp(0.6 * -0.125), rel=1e-4)
    assert entry["kvco_high_hz_v"] == pytest.approx(0.6 * 3.0e9 * math.exp(0.6 * 0.125), rel=0.005)
    assert entry["kvco_low_hz_v"] < entry["kvco_hz_v"] < entry["kvco_high_hz_v"]


# waveforms
def stepped_sine(freqs, lead, settle, span, step=1e-12):
    t = np.arange(0, lead + len(freqs) * (settle + span), step)
    index = np.clip(((t - lead) // (settle + span)).astype(int), 0, len(freqs) - 1)
    f = np.asarray(freqs)[index]
    phase = np.cumsum(f) * step
    return t, VDD / 2 * (1 + np.sin(2 * math.pi * phase))


def test_segment_frequencies_of_a_stepped_sine():
    freqs = [2.5e9, 3.3e9, 4.0e9]
    t, v = stepped_sine(freqs, 1e-9, 0.5e-9, 1.0e-9)
    found = characterise.segment_frequencies(t, v, VDD / 2, 3, 1e-9, 0.5e-9, 1.0e-9)
    assert found == pytest.approx(freqs, rel=2e-3)


def test_a_slow_segment_is_nan_only_when_allowed():
    t, v = stepped_sine([0.5e9, 3.0e9], 1e-9, 0.5e-9, 1.0e-9)
    found = characterise.segment_frequencies(t, v, VDD / 2, 2, 1e-9, 0.5e-9, 1.0e-9, slow=True)
    assert math.isnan(found[0]) and found[1] == pytest.approx(3.0e9, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        characterise.segment_frequencies(t, v, VDD / 2, 2, 1e-9, 0.5e-9, 1.0e-9)


def test_edge_delays_pair_each_output_with_the_clock_before_it():
    clock = np.arange(10) * 400e-12
    output = clock[::5] + 35e-12
    assert characterise.edge_delays(clock, output) == pytest.approx([35e-12, 35e-12])
    early = clock[1::5] - 35e-12
    assert characterise.edge_delays(clock, early) == pytest.approx([365e-12, 365e-12])
    with pytest.raises(measure.MeasureError):
        characterise.edge_delays(clock, [])


def test_overlap_of_up_and_down_pulses():
    up_rise = np.array([1e-9, 3e-9])
    dn_rise = up_rise + 5e-12
    up_fall = up_rise + 45e-12
    dn_fall = up_rise + 40e-12
    assert characterise.overlaps(up_rise, up_fall, dn_rise, dn_fall) == pytest.approx([35e-12, 35e-12])
    with pytest.raises(measure.MeasureError):
        characterise.overlaps(up_rise, up_fall, dn_rise + 1e-9, dn_fall + 1e-9)


# impulse sensitivity
def kicked_edges(sensitivity, charge, period=320e-12, kicks=30, spacing=3):
    """Edges of an oscillator whose phase jumps by SENSITIVITY(phase) * CHARGE at each kick"""
    kick_times = 2e-9 + (spacing + 1 / kicks) * period * np.arange(kicks) + 0.1 * period
    phase = 0.0
    edges = []
    t = 0.0
    pending = list(kick_times)
    while t < kick_times[-1] + 4 * period:
        edges.append(t)
        next_edge = t + period
        while pending and pending[0] < next_edge:
            kick = pending.pop(0)
            theta = ((kick - t) / period) % 1.0
            shift = sensitivity(theta) * charge
            phase += shift
            next_edge -= shift / (2 * math.pi) * period
        t = next_edge
    return np.array(edges), kick_times


def test_sensitivity_of_a_known_kick_response():
    def known(theta):
        return 2e14 * math.sin(2 * math.pi * theta) + 0.5e14

    edges, kicks = kicked_edges(known, 0.2e-15)
    phases, sensitivity, period = characterise.kick_responses(edges, kicks, 0.2e-15)
    assert period == pytest.approx(320e-12, rel=1e-9)
    expected = [known(theta) for theta in phases]
    assert sensitivity == pytest.approx(expected, rel=1e-6, abs=1e9)
    assert np.ptp(phases) > 0.9


def test_a_delaying_kick_has_negative_sensitivity():
    edges, kicks = kicked_edges(lambda theta: -1e14, 0.2e-15)
    _, sensitivity, _ = characterise.kick_responses(edges, kicks, 0.2e-15)
    assert np.all(sensitivity == pytest.approx(-1e14, rel=1e-6))


def test_kick_responses_need_clean_edges():
    edges, kicks = kicked_edges(lambda theta: 1e14, 0.2e-15)
    with pytest.raises(measure.MeasureError):
        characterise.kick_responses(edges[:5], kicks, 0.2e-15)
    with pytest.raises(measure.MeasureError):
        characterise.kick_responses(edges, kicks, 0.0)
    with pytest.raises(measure.MeasureError):
        characterise.kick_responses(edges[edges > kicks[0]], kicks, 0.2e-15)


# phase noise
OFFSETS = np.logspace(4, 8, 9)


def flat(value, points=16):
    return np.full((points, OFFSETS.size + 1), value)


def test_white_noise_through_a_constant_sensitivity():
    h = np.full(16, 1e14)
    dbc = characterise.phase_noise(OFFSETS, h, {"device": flat(1e-22)}, np.zeros(OFFSETS.size),
                                   1e9, 3e9, 6)
    expected = 10 * np.log10(6 * 1e28 * 1e-22 / (2 * math.pi * OFFSETS) ** 2 / 2)
    assert dbc == pytest.approx(expected, abs=1e-9)


def test_a_sensitivity_with_no_mean_upconverts_no_flicker():
    theta = np.arange(16) / 16
    h = 1e14 * np.sin(2 * math.pi * theta)
    psd = flat(1e-22)
    psd[:, :-1] *= 1e6 / OFFSETS
    dbc = characterise.phase_noise(OFFSETS, h, {"device": psd}, np.zeros(OFFSETS.size), 1e9, 3e9, 1)
    expected = 10 * np.log10(0.5 * 1e28 * 1e-22 / (2 * math.pi * OFFSETS) ** 2 / 2)
    assert dbc == pytest.approx(expected, abs=1e-6)


def test_control_path_noise_adds_as_frequency_modulation():
    h = np.zeros(16)
    dbc = characterise.phase_noise(OFFSETS, h, {"device": flat(1e-22)}, np.full(OFFSETS.size, 1e-16),
                                   2e9, 3e9, 6)
    assert dbc == pytest.approx(10 * np.log10(4e18 * 1e-16 / OFFSETS ** 2 / 2), abs=1e-9)


def test_phase_noise_rejects_a_wrong_shape():
    with pytest.raises(measure.MeasureError):
        characterise.phase_noise(OFFSETS, np.ones(16), {"device": flat(1e-22, 8)}, np.zeros(OFFSETS.size),
                                 1e9, 3e9, 6)
    with pytest.raises(measure.MeasureError):
        characterise.phase_noise(OFFSETS, np.ones(16), {"device": -flat(1e-22)}, np.zeros(OFFSETS.size),
                                 1e9, 3e9, 6)


# pump
def pump_curves():
    v = np.linspace(0.15, 0.55, 41)
    curves = {"up_int": (v, 20e-6 - 2e-6 * v), "dn_int": (v, -(20e-6 + 1e-6 * v)),
              "up_frac": (v, np.full(v.size, 80e-6)), "dn_frac": (v, np.full(v.size, -78e-6)),
              "idle_frac_0": (v, np.zeros(v.size)), "idle_int_0": (v, np.full(v.size, 1e-10)),
              "idle_frac_21": (v, np.full(v.size, -5.8e-6)), "idle_int_21": (v, np.full(v.size, -2e-10)),
              "idle_frac_23": (v, np.full(v.size, 1.8e-6)), "idle_int_23": (v, np.full(v.size, 3e-11))}
    filters = {mode: {"r_ohm": r, "c1_f": 0.26e-12, "c2_f": 8.5e-12}
               for mode, r in (("int", 21.6e3), ("frac", 5.4e3))}
    filters["hold_s"] = 4.7e-9
    return curves, filters


def test_pump_figures_at_the_lock_points():
    curves, filters = pump_curves()
    codes = {21: -29, 23: 9}
    pump, filt = characterise.pump_figures(curves, filters, {}, codes, {20: 0.25, 21: 0.35, 23: 0.30})
    assert pump["channels"]["21"]["icp_int_a"] == pytest.approx(20e-6 - 0.5e-6 * 0.35)
    assert pump["icp_frac_a"] == pytest.approx(79e-6)
    assert pump["offset_a"] == {"20": 0.0, "21": -5.8e-6, "23": 1.8e-6}
    assert pump["leak_int_a"] == pytest.approx(-2e-10)
    assert filt["r_frac_ohm"] == 5.4e3 and filt["c2_f"] == 8.5e-12
    assert filt["hold_s"] == 4.7e-9
    characterise.check_offset_signs(pump["offset_a"], codes)
    with pytest.raises(measure.MeasureError):
        characterise.check_offset_signs(pump["offset_a"], {21: 29, 23: 9})


def test_pump_figures_reject_a_reversed_pump():
    curves, filters = pump_curves()
    curves["up_int"], curves["dn_int"] = curves["dn_int"], curves["up_int"]
    with pytest.raises(measure.MeasureError):
        characterise.pump_figures(curves, filters, {}, {}, {21: 0.35})
    with pytest.raises(measure.MeasureError):
        characterise.pump_figures(pump_curves()[0], filters, {}, {}, {21: 0.60})


def test_filter_values_from_the_driven_currents():
    omega = 2 * math.pi * 1e6
    vctrl_side = [1e6, -1 / 21.6e3, -omega * 0.26e-12]
    c2_side = [1e6, -1 / 21.6e3, -omega * 8.5e-12]
    values = characterise.filter_from_currents(vctrl_side, c2_side)
    assert values["r_ohm"] == pytest.approx(21.6e3)
    assert values["c1_f"] == pytest.approx(0.26e-12)
    assert values["c2_f"] == pytest.approx(8.5e-12)
    swapped = characterise.filter_from_currents(c2_side, vctrl_side)
    assert swapped["c1_f"] == pytest.approx(8.5e-12)
    with pytest.raises(measure.MeasureError):
        characterise.filter_from_currents([1e6, 1 / 21.6e3, omega * 0.26e-12], c2_side)
    with pytest.raises(measure.MeasureError):
        characterise.filter_from_currents([1e6, float("nan"), 0.0], c2_side)


# filter switch hold
def hold_waves(frac_fall=4e-9, hold_fall=8.7e-9, hold_rise=1.2e-9, edge=40e-12):
    """frac high from 1 ns to FRAC_FALL, the switch gate high from HOLD_RISE to HOLD_FALL"""
    t = np.arange(0, 20e-9, 5e-12)

    def pulse(rise, fall):
        return VDD * np.clip(np.minimum((t - rise) / edge, (fall - t) / edge), 0, 1)

    return t, pulse(1e-9, frac_fall), pulse(hold_rise, hold_fall)


def test_hold_time_from_frac_falling_to_the_gate_falling():
    assert characterise.hold_time(*hold_waves(), VDD / 2) == pytest.approx(4.7e-9, abs=1e-13)
    assert characterise.hold_time(*hold_waves(hold_fall=7.06e-9), VDD / 2) == pytest.approx(3.06e-9, abs=1e-13)


def test_hold_time_does_not_take_the_rising_edges():
    # Pairing the rising edges instead would give 0.2 ns.
    t, frac, hold = hold_waves(hold_rise=1.2e-9, hold_fall=10.66e-9)
    assert characterise.hold_time(t, frac, hold, VDD / 2) == pytest.approx(6.66e-9, abs=1e-13)
    with pytest.raises(measure.MeasureError, match="open when frac fell"):
        characterise.hold_time(t, frac, VDD - hold, VDD / 2)


def test_hold_time_needs_one_frac_fall_and_a_gate_fall_after_it():
    t, frac, hold = hold_waves()
    with pytest.raises(measure.MeasureError, match="did not open"):
        characterise.hold_time(t, frac, np.where(t > 4e-9, VDD, hold), VDD / 2)
    with pytest.raises(measure.MeasureError, match="fell 0 times"):
        characterise.hold_time(t, np.zeros(t.size), hold, VDD / 2)
    with pytest.raises(measure.MeasureError, match="fell 2 times"):
        characterise.hold_time(t, np.maximum(frac, hold_waves(frac_fall=14e-9)[1] * (t > 10e-9)), hold, VDD / 2)
    with pytest.raises(measure.MeasureError):
        characterise.hold_time(t, frac[:-1], hold, VDD / 2)


def test_a_missing_hold_table_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise._table(tmp_path / "pump_hold.txt", 3)
    (tmp_path / "pump_hold.txt").write_text("0 0.0\n1e-12 0.1\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise._table(tmp_path / "pump_hold.txt", 3)


# netlist
def test_ring_devices_are_read_from_the_subcircuit():
    text = ("* ring\n.subckt other a b\nN1 a b a a nmos_lvt\n.ends\n"
            ".subckt ring_vco vctrl outp vdd vss\nNc1 mirror vctrl degen vss nmos_slvt l=20n\n"
            "Rc1 degen vss {6.8k*rscale}\nNnp1 p1 p3\n+ vss vss nmos_lvt l=80n\nCs vring vss 50f\n"
            "Xbank p1 vdd vss ring_bank\n.ends\n")
    devices = characterise.ring_devices(text)
    assert devices == [("nc1", "n", ["mirror", "vctrl", "degen", "vss"]), ("rc1", "r", ["degen", "vss"]),
                       ("nnp1", "n", ["p1", "p3", "vss", "vss"])]
    with pytest.raises(characterise.CharacteriseError):
        characterise.ring_devices(".subckt other a b\n.ends\n")


def test_speed_groups_split_the_bands_by_their_estimate():
    estimate = {5: 2.4e9, 6: 2.6e9, 7: 2.8e9, 8: 3.0e9, 9: 3.3e9, 10: 3.6e9, 11: 3.9e9}
    groups = characterise.speed_groups([11, 5, 9, 7, 6, 10, 8], estimate, 2)
    assert groups == [([5, 6, 7, 8], 3.0e9), ([9, 10, 11], 3.9e9)]
    assert characterise.speed_groups(list(estimate), estimate, 1) == [(list(estimate), 3.9e9)]
    # a band out of order in frequency goes with the bands of its speed
    estimate[5] = 4.0e9
    assert characterise.speed_groups(list(estimate), estimate, 2) == [([6, 7, 8, 9], 3.3e9),
                                                                     ([5, 10, 11], 4.0e9)]
    with pytest.raises(characterise.measure.MeasureError):
        characterise.speed_groups([], estimate, 2)


def test_sweep_steps_start_at_50_a_cycle_and_add_only_finer_limits():
    assert characterise.sweep_steps(5e9) == pytest.approx([4e-12, 3e-12, 2e-12])
    assert characterise.sweep_steps(7e9) == pytest.approx([2.8e-12, 2e-12])
    assert characterise.sweep_steps(2.5e9) == pytest.approx([8e-12, 3e-12, 2e-12])
    assert characterise.sweep_steps(12e9) == pytest.approx([1.6e-12])
