"""Known-answer tests of the window monitor bench's threshold search"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import monitor  # noqa: E402
import ngrun  # noqa: E402

VDD = 0.7
HEADER = "* tt\n.include models.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n"


class FakeCorner:
    def __init__(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp


def search(tap, trip, rule=None):
    """Bisection against an ideal comparator with its trip point at TRIP"""
    ideal = monitor.TAPS[tap] * VDD
    start = (ideal - monitor.SPAN, ideal + monitor.SPAN)
    bracket = start
    for _ in range(monitor.STEPS):
        level = sum(bracket) / 2
        asserted = (rule or tap) == "high" and level > trip or (rule or tap) == "low" and level < trip
        bracket = monitor.narrow(bracket, level, int(asserted), tap)
    return monitor.trip_point(bracket, start)


def test_upper_tap_search_finds_a_trip_point_7_mv_high():
    trip = monitor.TAPS["high"] * VDD + 0.007
    assert search("high", trip) == pytest.approx(trip, abs=0.2e-3)


def test_lower_tap_search_finds_a_trip_point_11_mv_low():
    trip = monitor.TAPS["low"] * VDD - 0.011
    assert search("low", trip) == pytest.approx(trip, abs=0.2e-3)


def test_search_resolution_is_under_0_2_mv():
    assert 2 * monitor.SPAN / 2 ** monitor.STEPS / 2 < 0.2e-3


def test_swapped_output_sense_is_refused():
    # An upper comparator read with the lower tap's sense drives the bracket to one end.
    trip = monitor.TAPS["low"] * VDD + 0.003
    with pytest.raises(monitor.MonitorError):
        search("low", trip, rule="high")


def test_trip_point_beyond_the_span_is_refused():
    trip = monitor.TAPS["high"] * VDD + 0.045
    with pytest.raises(monitor.MonitorError):
        search("high", trip)


def test_level_outside_the_bracket_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.narrow((0.40, 0.45), 0.46, 1, "high")


def test_decision_other_than_0_or_1_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.narrow((0.40, 0.45), 0.42, 2, "high")


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert monitor.worst({"a": 3.0, "b": -7.5}) == ("b", -7.5)
    assert monitor.worst({"b": -7.5, "a": 3.0}) == ("b", -7.5)
    assert monitor.worst({"a": 9.0, "b": -7.5}) == ("a", 9.0)
    assert monitor.worst({"b": -7.5, "a": 9.0}) == ("a", 9.0)


def test_worst_of_nothing_or_nan_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.worst({})
    with pytest.raises(monitor.MonitorError):
        monitor.worst({"a": float("nan"), "b": 1.0})


def test_logic_levels():
    assert monitor.logic(0.69, VDD) == 1
    assert monitor.logic(0.01, VDD) == 0
    with pytest.raises(monitor.MonitorError):
        monitor.logic(0.35, VDD)
    with pytest.raises(monitor.MonitorError):
        monitor.logic(float("nan"), VDD)


LEVELS = {("high", 3): 0.43, ("low", 3): 0.22}


def log_of(high, low, high_later=None, low_later=None):
    later = [high if high_later is None else high_later, low if low_later is None else low_later]
    return (f"d_high3             =  {high}\nc_high3 = {later[0]}\n"
            f"d_low3              =  {low}\nc_low3 = {later[1]}\n")


def test_decisions_are_read_from_the_log():
    assert monitor.decisions(log_of("6.999e-01", "1.2e-06"), LEVELS, VDD) == {("high", 3): 1, ("low", 3): 0}
    assert monitor.decisions(log_of("1.2e-06", "6.999e-01"), LEVELS, VDD) == {("high", 3): 0, ("low", 3): 1}


def test_a_missing_or_undecided_measure_is_refused():
    with pytest.raises(ngrun.SimError):
        monitor.decisions("d_high3 = 6.999e-01\nc_high3 = 6.999e-01\n", LEVELS, VDD)
    with pytest.raises(ngrun.SimError):
        monitor.decisions(log_of("6.999e-01", "failed"), LEVELS, VDD)
    with pytest.raises(monitor.MonitorError):
        monitor.decisions(log_of("6.999e-01", "0.33"), LEVELS, VDD)


def test_a_decision_that_changes_after_it_was_read_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.decisions(log_of("6.999e-01", "1.2e-06", low_later="6.999e-01"), LEVELS, VDD)


def test_point_header_replaces_supply_and_temperature():
    text = monitor.point_header(HEADER, 0.665, 105)
    assert ".temp 105\n" in text and ".param vdd=0.665\n" in text
    assert ".temp 25" not in text and "vdd=0.7\n" not in text
    assert ".param rscale=1.0" in text


def test_point_header_without_a_temperature_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.point_header(HEADER.replace(".temp 25\n", ""), 0.665, 105)


def test_points_add_both_ends_only_away_from_them():
    assert monitor.points(FakeCorner(0.70, 25.0)) == [(0.70, 25.0), (0.665, 105.0), (0.735, 0.0)]
    assert monitor.points(FakeCorner(0.665, 105.0)) == [(0.665, 105.0)]
    assert monitor.points(FakeCorner(0.735, 0.0)) == [(0.735, 0.0)]
    assert monitor.points(FakeCorner(0.665, 0.0)) == [(0.665, 0.0), (0.665, 105.0), (0.735, 0.0)]


NETLIST = """.subckt window_monitor vctrl sample vpreset high low vdd vss
Rladder1 vdd tap_high {4.84k*rscale}
Nhn1 hx1 vctrl htail vss nmos_lvt l=200n nfin=10
Nhn2 hx2 tap_high htail vss nmos_lvt l=200n nfin=10
.ends
"""


def test_every_seed_gets_its_own_named_copy_and_offsets():
    copies, count = monitor.seeded_copies(NETLIST, [1, 2])
    assert count == 2
    assert ".subckt window_monitor_s1 " in copies and ".subckt window_monitor_s2 " in copies
    offsets = [line.split("delvtrand=")[1] for line in copies.splitlines() if "delvtrand=" in line]
    assert len(offsets) == 4 and len(set(offsets)) == 4


def test_a_netlist_without_the_monitor_is_refused():
    with pytest.raises(ngrun.SimError):
        monitor.seeded_copies(NETLIST.replace("window_monitor", "nokit_monitor"), [1])


def test_deck_measures_each_instance_at_its_level():
    text = monitor.deck({("high", 4): 0.4321, ("low", 4): 0.2222}, VDD)
    assert "Vin_high4 in_high4 0 0.4321000" in text and "Vin_low4 in_low4 0 0.2222000" in text
    assert ".meas tran d_high4 find v(high_high4)" in text
    assert ".meas tran d_low4 find v(low_low4)" in text
    assert ".meas tran c_high4 find v(high_high4)" in text


def test_operating_point_file_is_read_by_node():
    text = ("* Intermediate Transient Solution\n* Circuit: probe\n"
            ".ic v(xmon_high1.htail) = 0.125\n.ic v(vdd) = 0.7\n")
    assert monitor.node_voltages(text) == {"xmon_high1.htail": 0.125, "vdd": 0.7}


def test_garbled_empty_or_unfinite_operating_point_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.node_voltages(".ic v(a) = 0.1\n.ic v(b) 0.2\n")
    with pytest.raises(monitor.MonitorError):
        monitor.node_voltages("* nothing\n")
    with pytest.raises(monitor.MonitorError):
        monitor.node_voltages(".ic v(a) = nan\n")


def test_operating_point_deck_keeps_the_circuit_and_drops_the_run():
    levels = {("high", 1): 0.42, ("high", 2): 0.43}
    text = monitor.operating_point_deck(levels, 0.7, "op.txt")
    assert ".tran" not in text and ".meas" not in text
    assert "\nop\nwrnodev op.txt\n" in text
    assert "Vin_high2 in_high2 0 0.4300000" in text


def test_nodeset_lines_go_into_the_search_deck():
    text = monitor.deck({("low", 3): 0.22}, 0.7, nodeset={"xmon_low3.ltail": 0.05, "vctrl_low3": 0.22})
    assert ".nodeset v(xmon_low3.ltail)=0.05" in text
    assert ".nodeset v(vctrl_low3)=0.22" in text
    assert ".nodeset" not in monitor.deck({("low", 3): 0.22}, 0.7)


def near_search(tap, trip, error_mv):
    """Bisection from the near span that an error of ERROR_MV predicts, against an ideal comparator"""
    start = monitor.near_start(tap, VDD, error_mv)
    bracket = start
    for _ in range(monitor.NEAR_STEPS):
        level = sum(bracket) / 2
        asserted = tap == "high" and level > trip or tap == "low" and level < trip
        bracket = monitor.narrow(bracket, level, int(asserted), tap)
    return bracket, start


def test_near_span_is_known_as_closely_as_the_full_span():
    assert 2 * monitor.NEAR_SPAN / 2 ** monitor.NEAR_STEPS == pytest.approx(2 * monitor.SPAN / 2 ** monitor.STEPS)


def test_near_span_is_centred_on_the_predicted_trip_point_on_the_full_grid():
    width = 2 * monitor.SPAN / 2 ** monitor.STEPS
    for tap, vdd, error in (("high", VDD, -10.0), ("low", 0.665, 4.0), ("low", 0.735, -0.1)):
        low, high = monitor.near_start(tap, vdd, error)
        assert (low + high) / 2 == pytest.approx(monitor.TAPS[tap] * vdd + error / 1e3, abs=width / 2)
        assert high - low == pytest.approx(2 * monitor.NEAR_SPAN)
        steps = (low - monitor.full_start(tap, vdd)[0]) / width
        assert steps == pytest.approx(round(steps), abs=1e-6)
    with pytest.raises(monitor.MonitorError):
        monitor.near_start("low", VDD, float("nan"))


def test_near_span_stays_inside_the_full_span():
    assert monitor.near_start("high", VDD, 39.0)[1] == pytest.approx(monitor.full_start("high", VDD)[1])
    assert monitor.near_start("low", VDD, -50.0)[0] == pytest.approx(monitor.full_start("low", VDD)[0])


def test_near_search_ends_in_the_full_search_bracket():
    for tap in ("high", "low"):
        for offset in (-0.0093, -0.0021, 0.0004, 0.0117):
            trip = monitor.TAPS[tap] * VDD + offset
            bracket, start = near_search(tap, trip, offset * 1e3 + 1.7)
            assert monitor.trip_point(bracket, start) == pytest.approx(search(tap, trip), abs=1e-9)


def test_near_search_finds_a_trip_point_moved_2_mv_either_way():
    for tap, sign in (("high", 1), ("low", -1), ("high", -1), ("low", 1)):
        trip = monitor.TAPS[tap] * VDD - 0.008 + sign * 0.002
        bracket, start = near_search(tap, trip, -8.0)
        assert not monitor.at_edge(bracket, start)
        assert monitor.trip_point(bracket, start) == pytest.approx(trip, abs=0.2e-3)


def test_a_trip_point_beyond_the_near_span_is_sent_to_the_full_span():
    for tap, sign in (("high", 1), ("low", -1), ("high", -1), ("low", 1)):
        trip = monitor.TAPS[tap] * VDD - 0.008 + sign * 0.006
        bracket, start = near_search(tap, trip, -8.0)
        assert monitor.at_edge(bracket, start)
        with pytest.raises(monitor.MonitorError):
            monitor.trip_point(bracket, start)


def test_full_span_is_centred_on_the_tap():
    assert sum(monitor.full_start("low", 0.735)) / 2 == pytest.approx(9 / 28 * 0.735)
    assert sum(monitor.full_start("high", 0.665)) / 2 == pytest.approx(17 / 28 * 0.665)


def test_instance_nodes_keep_the_named_instances_and_the_shared_nodes():
    nodes = {"vdd": 0.7, "sample_in": 0.7, "xmon_high1.hx1": 0.1, "xmon_high10.hx1": 0.2,
             "in_high1": 0.4, "high_b_high10": 0.0, "xclock_high3.x_pm_invx1_asap7_75t_r%a.1": 0.3}
    kept = monitor.instance_nodes(nodes, {"high1"})
    assert kept == {"vdd": 0.7, "sample_in": 0.7, "xmon_high1.hx1": 0.1, "in_high1": 0.4}
    kept = monitor.instance_nodes(nodes, {"high10", "high3"})
    assert set(kept) == {"vdd", "sample_in", "xmon_high10.hx1", "high_b_high10",
                         "xclock_high3.x_pm_invx1_asap7_75t_r%a.1"}


def test_groups_split_a_tap_by_seed_in_either_order():
    keys = [("low", seed) for seed in (7, 1, 3, 2, 30, 5, 4)]
    assert monitor.groups(keys, 3) == [[("low", 1), ("low", 2), ("low", 3)],
                                       [("low", 4), ("low", 5), ("low", 7)], [("low", 30)]]
    assert monitor.groups(list(reversed(keys)), 3) == monitor.groups(keys, 3)
    assert monitor.groups([], 3) == []


def test_tracking_taps_read_follow_at_their_codes():
    assert monitor.TAPS["track15"] == pytest.approx(25 / 56)
    assert monitor.TAPS["track16"] == pytest.approx(26 / 56)
    assert monitor.TAPS["high"] == pytest.approx(17 / 28) and monitor.TAPS["low"] == pytest.approx(9 / 28)
    text = monitor.deck({("track15", 2): 0.3125}, VDD)
    assert ".meas tran d_track152 find v(follow_track152)" in text
    assert "vdd 0 0 0 0 0 vdd vdd vdd vdd 0 high_track152" in text


def test_tracking_search_asserts_above_like_the_upper_tap():
    trip = monitor.TAPS["track15"] * VDD - 0.006
    assert search("track15", trip, rule="high") == pytest.approx(trip, abs=0.2e-3)
    with pytest.raises(monitor.MonitorError):
        search("track16", monitor.TAPS["track16"] * VDD + 0.004, rule="low")


def test_unknown_tap_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.narrow((0.40, 0.45), 0.42, 1, "track09")


def test_code_nodes_put_tap4_first():
    assert monitor.code_nodes(16) == "vdd 0 0 0 0"
    assert monitor.code_nodes(9) == "0 vdd 0 0 vdd"
    assert monitor.code_nodes(24) == "vdd vdd 0 0 0"
    with pytest.raises(monitor.MonitorError):
        monitor.code_nodes(32)


def test_seed_nodes_copy_one_instance_to_every_seed():
    nodes = {"vdd": 0.7, "xmon_track151.tlx1": 0.1, "vctrl_track151": 0.3}
    copied = monitor.seed_nodes(nodes, "track151", {"track151", "track1512"})
    assert copied == {"vdd": 0.7, "xmon_track151.tlx1": 0.1, "xmon_track1512.tlx1": 0.1,
                      "vctrl_track151": 0.3, "vctrl_track1512": 0.3}
    copied = monitor.seed_nodes({"vtap_vtap1": 0.42}, "vtap1", {"vtap1", "vtap30"})
    assert copied == {"vtap_vtap1": 0.42, "vtap_vtap30": 0.42}
    with pytest.raises(monitor.MonitorError):
        monitor.seed_nodes({"xmon_high2.hx1": 0.1}, "high1", {"high1"})


def test_vtap_errors_are_read_against_the_tap():
    log = "v(vtap_vtap1) = 4.27500e-01\nv(vtap_vtap2) = 4.22000e-01\n"
    errors = monitor.vtap_errors(log, [1, 2], 0.425)
    assert errors[1] == pytest.approx(2.5) and errors[2] == pytest.approx(-3.0)
    assert monitor.worst(errors) == (2, pytest.approx(-3.0))


def test_missing_or_garbled_vtap_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.vtap_errors("v(vtap_vtap1) = 4.27500e-01\n", [1, 2], 0.425)
    with pytest.raises(monitor.MonitorError):
        monitor.vtap_errors("v(vtap_vtap1) = nan\n", [1], 0.425)
    with pytest.raises(monitor.MonitorError):
        monitor.vtap_errors("v(vtap_vtap1) = 0.4x\n", [1], 0.425)


def preset_log(closed=2.21e-9, shift=0.0):
    lines = [f"closed              =  {closed:.6e}"]
    for start, end in monitor.PRESETS:
        ideal = VDD * (10 + end) / 56
        lines += [f"c1_p{start}to{end} = {ideal + 0.0004 + shift:.7e}",
                  f"c2_p{start}to{end} = {ideal - 0.0009 - shift:.7e}"]
    return "\n".join(lines) + "\n"


def test_preset_errors_are_read_on_both_capacitors_against_the_new_tap():
    errors = monitor.preset_errors(preset_log(), VDD)
    assert errors[(8, 24, "c1")] == pytest.approx(0.4, abs=1e-4)
    assert errors[(24, 8, "c2")] == pytest.approx(-0.9, abs=1e-4)
    assert monitor.worst(errors)[1] == pytest.approx(-0.9, abs=1e-4)
    errors = monitor.preset_errors(preset_log(shift=0.0011), VDD)
    assert monitor.worst(errors)[1] == pytest.approx(-2.0, abs=1e-4)


def test_preset_read_at_the_wrong_time_or_missing_is_refused():
    with pytest.raises(monitor.MonitorError):
        monitor.preset_errors(preset_log(closed=0.21e-9), VDD)
    with pytest.raises(monitor.MonitorError):
        monitor.preset_errors(preset_log().replace("c2_p24to8", "c3_p24to8"), VDD)


def test_leak_currents_are_read_in_na_and_the_worst_is_by_magnitude():
    lines = []
    for code in monitor.VTAP_CODES:
        for index, _ in enumerate(monitor.LEAK_LEVELS):
            lines.append(f"i(vhold_leak{code}_{index}) = {1e-10 * (index - 1.2) * code / 8:.6e}")
    leak = monitor.leak_currents("\n".join(lines))
    assert leak[(24, 0.45)] == pytest.approx(0.24) and leak[(8, 0.2)] == pytest.approx(-0.12)
    assert monitor.worst(leak) == ((24, 0.2), pytest.approx(-0.36))
    with pytest.raises(monitor.MonitorError):
        monitor.leak_currents("\n".join(lines[1:]))


def test_buffer_decks_name_their_reads():
    text = monitor.vtap_deck(24, VDD, [3], {"vtap_vtap3": 0.42})
    assert "vdd vdd 0 0 0 vdd 0 0 0 0 vdd high_vtap3" in text
    assert "print v(vtap_vtap3)" in text and ".nodeset v(vtap_vtap3)=0.42" in text
    text = monitor.preset_deck(VDD)
    assert "Xfilter_p8to24 vctrl_p8to24 frac preset vtap_p8to24 vdd 0 loop_filter" in text
    assert "meas tran c2_p24to16 find v(xfilter_p24to16.nz) at=$&read" in text
    assert "v(vctrl_p24to8)={vdd*34/56}" in text
    text = monitor.leak_deck(VDD)
    assert "Vhold_leak16_2 vtap_leak16_2 0 0.45" in text


def test_a_trip_point_19_mv_beyond_the_tap_gives_a_figure():
    trip = monitor.TAPS["low"] * VDD + 0.0195
    assert search("low", trip) == pytest.approx(trip, abs=0.2e-3)
