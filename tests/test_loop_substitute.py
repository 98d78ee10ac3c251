"""Known-answer tests of the loop bench's two-run substitute"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pll  # noqa: E402
from ngrun import ROOT, SimError  # noqa: E402
from test_loop_figures import STEP, TVCO, VDD, pulses  # noqa: E402

F_LOCK = 2.625e9
KVCO = 2.1e9
VLOCK = 0.34


def curve(v):
    return F_LOCK + KVCO * (np.asarray(v) - VLOCK) + 1.5e9 * (np.asarray(v) - VLOCK) ** 2


def table():
    points = [0.275, 0.325, 0.375]
    return pll.ring_table(pll.fit_ring(points, curve(points)), points)


# divider stand-in's counter
def parse_states(text):
    """State table as {(state, nsel1, nsel0, mc): next} and {state: q1_n}"""
    moves, outputs, state = {}, {}, None
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        head, following = line.split("->")
        words = head.split()
        if len(words) == 5:
            state = int(words[0])
            outputs[state] = words[1]
            words = words[2:]
        moves[(state, *map(int, words))] = int(following)
    return moves, outputs


def clock(nsel, mc_of_clock, clocks):
    """div_out (not q1_n) after each of CLOCKS clocks, mc given per clock"""
    moves, outputs = parse_states(pll.divider_states())
    state, out = 0, []
    for index in range(clocks):
        state = moves[(state, nsel >> 1, nsel & 1, mc_of_clock(index))]
        out.append(outputs[state] == "0s")
    return np.array(out)


def cycle_lengths(out):
    rises = np.nonzero(out[1:] & ~out[:-1])[0] + 1
    return np.diff(rises)


def test_the_counter_divides_by_five_plus_nsel():
    for nsel in range(4):
        lengths = cycle_lengths(clock(nsel, lambda i: 0, 60))
        assert set(lengths.tolist()) == {5 + nsel}


def test_a_high_mc_adds_one_clock_to_each_cycle():
    assert set(cycle_lengths(clock(0, lambda i: 1, 60)).tolist()) == {6}
    assert set(cycle_lengths(clock(3, lambda i: 1, 60)).tolist()) == {9}


def test_div_out_is_high_for_two_clocks():
    out = clock(0, lambda i: 0, 40)
    rises = np.nonzero(out[1:] & ~out[:-1])[0] + 1
    for rise in rises[:-1]:
        assert out[rise:rise + 3].tolist() == [True, True, False]


def test_mc_counts_only_on_the_third_clock_of_a_cycle():
    # mc high on one clock: only the third clock after the one that raised div_out lengthens its cycle
    out = clock(0, lambda i: 0, 12)
    first = np.nonzero(out[1:] & ~out[:-1])[0][0] + 1
    for offset, longer in [(3, True), (2, False), (4, False)]:
        at = first + offset
        lengths = cycle_lengths(clock(0, lambda i, at=at: int(i == at), 40))
        assert (6 in lengths.tolist()) == longer
        assert sorted(set(lengths.tolist())) == ([5, 6] if longer else [5])


def test_the_state_table_follows_the_step_rule():
    assert pll.divider_step(2, 5, 0, 1) == (3, 6)
    assert pll.divider_step(4, 5, 0, 1) == (0, 5)
    assert pll.divider_step(4, 6, 0, 0) == (5, 6)
    assert pll.divider_step(5, 6, 3, 1) == (0, 6)


# fit of the behavioural ring
def test_the_fit_returns_the_swept_curve():
    volts, hertz = table()
    assert hertz == pytest.approx(curve(volts), rel=1e-9)
    assert volts[0] == pytest.approx(0.175) and volts[-1] == pytest.approx(0.475)


def test_the_fit_does_not_depend_on_the_order_of_the_points():
    points = [0.375, 0.275, 0.325, 0.30]
    assert pll.fit_ring(points, curve(points)) == pytest.approx(pll.fit_ring(points[::-1], curve(points[::-1])))


def test_a_fit_with_a_factor_two_gain_is_told_apart():
    points = [0.275, 0.325, 0.375]
    steep = F_LOCK + 2 * KVCO * (np.array(points) - VLOCK)
    fit = pll.fit_ring(points, steep)
    assert np.polyval(np.polyder(fit), VLOCK) == pytest.approx(2 * KVCO, rel=1e-6)


@pytest.mark.parametrize("freqs", [[2.5e9, np.nan, 2.7e9], [2.5e9, 2.6e9], [2.5e9, -1.0, 2.7e9]])
def test_a_missing_or_bad_sweep_point_fails(freqs):
    with pytest.raises(measure.MeasureError):
        pll.fit_ring([0.275, 0.325, 0.375][:len(freqs)], freqs)


def test_two_points_at_one_vctrl_do_not_make_a_fit():
    with pytest.raises(measure.MeasureError):
        pll.fit_ring([0.3, 0.3, 0.35], [2.5e9, 2.5e9, 2.6e9])


def test_a_falling_fit_fails():
    points = [0.275, 0.325, 0.375]
    with pytest.raises(measure.MeasureError):
        pll.ring_table(pll.fit_ring(points, [2.7e9, 2.6e9, 2.5e9]), points)


def test_the_table_extends_along_its_end_segments():
    volts, hertz = table()
    slope = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    assert pll.table_frequency(volts[-1] + 0.1, (volts, hertz)) == pytest.approx(hertz[-1] + 0.1 * slope)
    slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    assert pll.table_frequency(volts[0] - 0.05, (volts, hertz)) == pytest.approx(hertz[0] - 0.05 * slope)


# cycles counted on the stand-in's curve
def test_cycles_at_the_lock_point_are_the_channel():
    t = np.linspace(0, 40e-9, 4001)
    vctrl = np.full_like(t, VLOCK)
    cycles = pll.cycles_between(t, vctrl, table(), [2e-9, 10e-9, 18e-9, 26e-9])
    assert cycles == pytest.approx([21, 21, 21], abs=1e-6)


def test_a_vctrl_step_inside_a_period_counts_its_share():
    t = np.linspace(0, 20e-9, 20001)
    vctrl = np.where(t < 6e-9, VLOCK, VLOCK + 0.05)
    cycles = pll.cycles_between(t, vctrl, table(), [2e-9, 10e-9])
    expected = 4e-9 * F_LOCK + 4e-9 * float(pll.table_frequency(VLOCK + 0.05, table()))
    assert cycles[0] == pytest.approx(expected, abs=0.01)
    assert cycles[0] > 21.4


def test_counts_outside_the_run_fail():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        pll.cycles_between(t, np.full_like(t, VLOCK), table(), [2e-9, 25e-9])


# first correction of the transistor run
def detector(early_ps, edge=10e-9, reset=40e-12):
    """up and dn of one comparison, the feedback edge EARLY_PS before the reference edge"""
    t = np.arange(0, 20e-9, STEP)
    fb = edge - early_ps * 1e-12
    end = max(edge, fb) + reset
    return t, pulses(t, [edge], end - edge), pulses(t, [fb], end - fb)


def test_an_early_feedback_edge_gives_more_down():
    t, up, dn = detector(50)
    assert pll.first_correction(t, up, dn, VDD / 2, 10e-9, 0.5e-9) == pytest.approx(-50e-12, abs=0.5e-12)


def test_a_late_feedback_edge_gives_more_up():
    t, up, dn = detector(-25)
    assert pll.first_correction(t, up, dn, VDD / 2, 10e-9, 0.5e-9) == pytest.approx(25e-12, abs=0.5e-12)


def test_no_pulse_near_the_edge_fails():
    t, up, dn = detector(50)
    with pytest.raises(measure.MeasureError):
        pll.first_correction(t, up, dn, VDD / 2, 15e-9, 0.5e-9)


# transistor run on made-up waveforms
def transistor_wave(first_error=-50e-12, correction=-50e-12, extra_cycle=False):
    """Ten reference cycles from 10 ns: three fractional comparisons, the switch at 16.5 ns, integer
    comparisons at 18, 26 and 34 ns"""
    t = np.arange(0, 36e-9, STEP)
    ref = np.array([10e-9, 12e-9, 14e-9, 18e-9, 26e-9, 34e-9])
    fb = ref + np.array([first_error, 2e-12, 1e-12, 1e-12, 0.5e-12, 0.3e-12])
    ring = np.arange(0.1e-9, 36e-9, TVCO)
    if extra_cycle:
        ring = np.concatenate([ring[ring < 18e-9], 18.005e-9 + np.arange(22) * 8e-9 / 22, ring[ring >= 26e-9]])
    up_width = 40e-12 + max(correction, 0)
    dn_width = 40e-12 + max(-correction, 0)
    return {"time": t,
            "v(xcore.pfd_ref)": pulses(t, ref, 0.5e-9),
            "v(xcore.pfd_fb)": pulses(t, fb, 0.5e-9),
            "v(int_mode)": VDD * (t > 16.5e-9),
            "v(xcore.up)": pulses(t, [10e-9 + 40e-12 - up_width + 1e-12], up_width),
            "v(xcore.dn)": pulses(t, [10e-9 + 40e-12 - dn_width + 1e-12], dn_width),
            "v(xcore.outp)": pulses(t, ring, TVCO / 2),
            "v(spine)": pulses(t, np.arange(0.1e-9, 36e-9, TVCO) + 50e-12, 0.45 * TVCO)}


def test_a_transistor_run_in_lock_gives_its_figures():
    figures = pll.transistor_figures(transistor_wave(), VDD, TVCO, 10e-9)
    assert figures["first_correction_ps"] == pytest.approx(-50, abs=1)
    assert figures["integer_periods"] == 2
    assert figures["min_pulse_pct"] == pytest.approx(45, abs=1)


def test_a_wrong_count_in_one_integer_period_fails():
    with pytest.raises(SimError, match="oscillator cycles"):
        pll.transistor_figures(transistor_wave(extra_cycle=True), VDD, TVCO, 10e-9)


def test_a_ring_edge_crossing_a_reference_edge_still_counts_the_ratio():
    """21 ring cycles in 8.024 ns: the ring edge 7 ps before the reference edge at 18 ns lies 17 ps after
    the one at 26 ns, so the reference edges hold 20 cycles while the feedback edges, 40 ps after
    their own ring edges, hold 21"""
    wave = transistor_wave()
    t = wave["time"]
    period = 8.024e-9 / 21
    ring = np.concatenate([np.arange(0.1e-9, 18e-9 - 7e-12 - period / 2, TVCO),
                           18e-9 - 7e-12 + np.arange(43) * period])
    ref = np.array([10e-9, 12e-9, 14e-9, 18e-9, 26e-9, 34e-9])
    triggers = [ring[np.argmin(abs(ring - edge))] for edge in ref[3:]]
    fb = np.concatenate([ref[:3] + np.array([-50e-12, 2e-12, 1e-12]), np.array(triggers) + 40e-12])
    wave["v(xcore.outp)"] = pulses(t, ring, period / 2)
    wave["v(xcore.pfd_fb)"] = pulses(t, fb, 0.5e-9)
    assert measure.counts_between(measure.crossings(t, wave["v(xcore.outp)"], VDD / 2), ref[3:5])[0] == 20
    figures = pll.transistor_figures(wave, VDD, TVCO, 10e-9)
    assert figures["integer_periods"] == 2


@pytest.mark.parametrize("error, correction", [(-50e-12, 50e-12), (50e-12, -50e-12)])
def test_a_first_correction_of_the_wrong_sign_fails(error, correction):
    with pytest.raises(SimError, match="first correction"):
        pll.transistor_figures(transistor_wave(error, correction), VDD, TVCO, 10e-9)


def test_a_late_feedback_edge_with_more_up_passes():
    figures = pll.transistor_figures(transistor_wave(50e-12, 50e-12), VDD, TVCO, 10e-9)
    assert figures["first_correction_ps"] == pytest.approx(50, abs=1)


# divider delays read from the transistor run
def test_divider_delays_are_read_from_their_edges():
    t = np.arange(0, 20e-9, STEP)
    ring = np.arange(1e-9, 19e-9, TVCO)
    clocked = ring[::5]
    q1_n = VDD - pulses(t, clocked + 20e-12, 2 * TVCO)
    wave = {"time": t, "v(xcore.outp)": pulses(t, ring, TVCO / 2),
            "v(div_out)": pulses(t, clocked + 32e-12, 2 * TVCO), "v(xcore.xdiv.q1_n)": q1_n}
    total, driver, fall = pll.divider_delays(wave, VDD, 0)
    assert total == pytest.approx(32e-12, abs=0.5e-12)
    assert driver == pytest.approx(12e-12, abs=0.5e-12)
    assert fall == pytest.approx(2e-12, abs=0.2e-12)


# settling deck
SEGMENT_PORTS = [f"seg{k}" for k in range(14, -1, -1)]
PORTS = {"ring_vco": ["vctrl", *SEGMENT_PORTS, "outp", "outn", "vdd", "vss"],
         "tspc_divider": ["clk", "nsel1", "nsel0", "mc", "hold", "div_out", "watch", "vdd", "vss"],
         "ring_divider": ["vctrl", *SEGMENT_PORTS, "nsel1", "nsel0", "mc", "hold", "outp", "outn", "div_out",
                          "watch", "vdd", "vss"]}
CORE = ("* core\n.subckt core a b\n"
        "Xring v " + " ".join(f"s{k}" for k in range(14, -1, -1)) + "\n+ op on vdd vss ring_vco\n"
        "Xdiv op n1 n0 m hld dout wch vdd vss tspc_divider\n"
        "Xspine op on g sp vdd vss spine_driver\n.ends\n")


def stand_in_line(core):
    return next(line for line in core.splitlines() if line.startswith("Xosc"))


def test_the_settling_core_puts_the_stand_in_on_the_ring_and_divider_nodes():
    core = pll.settling_core(CORE, PORTS)
    assert "ring_vco" not in core and "tspc_divider" not in core
    segments = " ".join(f"s{k}" for k in range(14, -1, -1))
    assert stand_in_line(core) == f"Xosc v {segments} n1 n0 m hld op on dout wch vdd vss ring_divider"
    assert "Xspine op on g sp vdd vss spine_driver" in core


def test_the_stand_in_ports_are_matched_by_name_in_any_order():
    ports = dict(PORTS, ring_divider=["watch", "hold", *PORTS["ring_divider"][:16], "nsel1", "nsel0", "mc",
                                      "outp", "outn", "div_out", "vdd", "vss"])
    segments = " ".join(f"s{k}" for k in range(14, -1, -1))
    line = stand_in_line(pll.settling_core(CORE, ports))
    assert line == f"Xosc wch hld v {segments} n1 n0 m op on dout vdd vss ring_divider"


@pytest.mark.parametrize("change", [
    # a stand-in without the divider's hold leaves div_hold undriven
    lambda ports: dict(ports, ring_divider=[p for p in ports["ring_divider"] if p != "hold"]),
    # a stand-in port that neither block has
    lambda ports: dict(ports, ring_divider=ports["ring_divider"] + ["spare"]),
    # the divider's clock is not a stand-in port
    lambda ports: dict(ports, ring_divider=ports["ring_divider"] + ["clk"]),
    # the divider's port list is one short of the instance
    lambda ports: dict(ports, tspc_divider=[p for p in ports["tspc_divider"] if p != "watch"]),
])
def test_a_stand_in_that_does_not_fit_the_core_fails(change):
    with pytest.raises(SimError):
        pll.settling_core(CORE, change(PORTS))


def test_a_divider_off_the_ring_output_fails():
    with pytest.raises(SimError):
        pll.settling_core(CORE.replace("Xdiv op", "Xdiv on"), PORTS)


def test_a_core_with_two_rings_fails():
    text = (ROOT / "circuits/pll_core.sp").read_text()
    extra = "Xring2 vctrl " + " ".join(f"seg{k}" for k in range(14, -1, -1)) + " outp outn vdd vss ring_vco\n"
    with pytest.raises(SimError):
        pll.settling_core(text.replace(".ends", extra + ".ends"))


def test_the_port_list_is_read_across_continuation_lines():
    text = ".subckt cell a b\n+ c d w=1\nM1 a b c d n\n.ends\n"
    assert pll.subckt_ports(text, "cell") == ["a", "b", "c", "d"]
    with pytest.raises(SimError):
        pll.subckt_ports(text, "other")


def test_the_project_core_fits_its_stand_in():
    core = pll.settling_core((ROOT / "circuits/pll_core.sp").read_text())
    line = stand_in_line(core).split()
    assert "div_hold" in line and "watch" in line and "div_out" in line


def test_the_stand_in_carries_the_real_input_gates_and_the_fit():
    stand_in = {"table": table(), "clock_delay_s": 12e-12, "edge_s": 18e-12}
    text = pll.ring_divider_subckt(stand_in)
    assert "$" not in text
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert sum(1 for line in devices if " seg0 " in line) == 6
    assert sum(1 for line in devices if " mc " in line) == 6
    assert "clk_delay=1.2000e-11" in text
    assert f"{table()[1][0]:.6e}" in text
