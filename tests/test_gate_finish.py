"""Known-answer tests of the gate decks' ends and the bench's own logic top"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gate  # noqa: E402
import pll  # noqa: E402
from ngrun import SimError  # noqa: E402

VDD = 0.7
T = pll.T_REF
FIRST = 30e-9


def line(t, rises=(), falls=(), start_high=False):
    """Logic line with 10 ps ramps centred on each listed edge"""
    v = np.full_like(t, VDD if start_high else 0.0)
    for at, rising in sorted([(x, True) for x in rises] + [(x, False) for x in falls]):
        ramp = np.clip((t - at) / 10e-12 + 0.5, 0, 1)
        after = t >= at - 5e-12
        v[after] = VDD * (ramp[after] if rising else 1 - ramp[after])
    return v


def reference_wave(gate_up=None, preset_up=None, int_down=None, preset_down=None, pfd_up=None):
    t = np.arange(0, FIRST + 60 * T, 2e-12)
    wave = {"time": t,
            "v(gate_en)": line(t, rises=[x for x in [gate_up] if x]),
            "v(preset)": line(t, rises=[x for x in [preset_up] if x], falls=[x for x in [preset_down] if x]),
            "v(int_mode)": line(t, falls=[x for x in [int_down] if x], start_high=True),
            "v(pfd_en)": line(t, rises=[x for x in [pfd_up] if x])}
    return wave


def integer_deck():
    return gate.Deck("integer", gate.MODE_INTEGER, look=20, end=30, gap=(6, 14))


def test_an_integer_stop_ends_after_the_last_of_its_return_events():
    restore = FIRST + 14 * T
    deck = integer_deck()
    for gate_up, int_down in [(restore + 8.2 * T, restore + 1.3 * T), (restore + 1.3 * T, restore + 8.2 * T)]:
        wave = reference_wave(gate_up=gate_up, preset_up=restore + 1.1 * T, int_down=int_down)
        finish = gate.deck_finish(wave, VDD, FIRST, deck)
        assert finish == pytest.approx(restore + 8.2 * T + gate.FINISH_MARGIN * T, abs=5e-12)


def test_an_integer_stop_without_every_return_event_goes_on():
    restore = FIRST + 14 * T
    deck = integer_deck()
    assert gate.deck_finish(reference_wave(preset_up=restore + T, int_down=restore + T), VDD, FIRST, deck) is None
    assert gate.deck_finish(reference_wave(gate_up=restore + 8 * T, preset_up=restore + T), VDD, FIRST, deck) is None


def test_events_before_the_return_do_not_end_a_deck():
    deck = integer_deck()
    early = FIRST + 3 * T
    wave = reference_wave(gate_up=early, preset_up=early, int_down=early)
    assert gate.deck_finish(wave, VDD, FIRST, deck) is None


def test_a_fractional_stop_ends_once_the_pump_runs_after_the_preset():
    deck = gate.Deck("fractional", gate.MODE_FRACTIONAL, look=46, end=58, gap=(5, 13))
    restore = FIRST + 13 * T
    preset_up, preset_down = restore + 1.5 * T, restore + 35.5 * T
    wave = reference_wave(gate_up=restore + 8 * T, preset_up=preset_up, preset_down=preset_down,
                          pfd_up=preset_down + 0.1 * T)
    finish = gate.deck_finish(wave, VDD, FIRST, deck)
    assert finish == pytest.approx(preset_down + 0.1 * T + gate.FINISH_MARGIN * T, abs=5e-12)

    # no pump yet, and then a preset that has not ended
    wave = reference_wave(gate_up=restore + 8 * T, preset_up=preset_up, preset_down=preset_down)
    assert gate.deck_finish(wave, VDD, FIRST, deck) is None
    wave = reference_wave(gate_up=restore + 8 * T, preset_up=preset_up)
    assert gate.deck_finish(wave, VDD, FIRST, deck) is None


def band_wave(steps, int_down):
    t = np.arange(0, FIRST + 30 * T, 2e-12)
    wave = {"time": t, "v(int_mode)": line(t, falls=[int_down] if int_down else [], start_high=True)}
    for k in range(15):
        wave[f"v(seg{k})"] = line(t, rises=steps.get(k, []), start_high=False)
    return wave


def test_the_first_band_step_is_the_earliest_of_any_segment():
    after = FIRST
    for early, late in [(3, 9), (9, 3)]:
        wave = band_wave({early: [FIRST + 12 * T], late: [FIRST + 15 * T]}, None)
        assert gate.first_band_step(wave, VDD, after) == pytest.approx(FIRST + 12 * T, abs=3e-12)
    assert gate.first_band_step(band_wave({}, None), VDD, after) is None


def test_a_band_deck_ends_four_cycles_after_the_step():
    deck = gate.Deck("band", gate.MODE_INTEGER, look=14, end=24, writes=[(6, gate.ADDR_CHANNEL, 2)])
    step = FIRST + 14 * T
    wave = band_wave({6: [step]}, FIRST + 7 * T)
    assert gate.deck_finish(wave, VDD, FIRST, deck) == pytest.approx(step + gate.STEP_MARGIN * T, abs=5e-12)

    # a step before the request, or no return to fractional mode, does not end it
    assert gate.deck_finish(band_wave({6: [FIRST + 5 * T]}, FIRST + 7 * T), VDD, FIRST, deck) is None
    assert gate.deck_finish(band_wave({6: [step]}, None), VDD, FIRST, deck) is None


def test_the_preload_is_passed_to_the_logic():
    deck = gate.decks(5, 6, 22)[3]
    args = gate.plusargs_of(deck, 5, 3)
    assert deck.name == "drift" and args["preload"] == 5 and args["release"] == 3 and args["table"] == 1
    assert "preload" not in gate.plusargs_of(gate.decks(5, 6, 22)[0], 5, 3)


def test_every_case_keeps_its_place():
    names = [case.name for deck in gate.decks(5, 6, 22) for case in deck.cases]
    assert sorted(names) == sorted(["integer_reference", "fractional_gate", "fractional_reference",
                                    "integer_gate", "band_change", "drift_step"])
    for deck in gate.decks(5, 6, 22):
        gate.reference_schedule(FIRST, deck)
        gate.plusargs_of(deck, 5, 3)
        for case in deck.cases:
            if case.checks == "gate":
                close, open_ = case.gate
                assert (close, gate.ADDR_CONTROL) in [(cycle, addr) for cycle, addr, _ in deck.writes]
                assert close < open_ < case.stop


def test_the_logic_top_compiles(tmp_path):
    loop = gate.GateLoop(SimpleNamespace(workdir=tmp_path, name="tt"))
    assert (tmp_path / "loop_ctrl.vvp").stat().st_size > 0
    assert loop.tvco == pytest.approx(1 / (pll.CHANNEL * pll.F_REF / 4))


def test_a_top_that_names_a_missing_register_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gate, "STAND_IN", gate.STAND_IN.replace("beyond_count", "missing_count"))
    with pytest.raises(SimError):
        gate.GateLoop(SimpleNamespace(workdir=tmp_path, name="tt"))



def test_the_last_whole_cycle_leaves_a_quarter_cycle():
    assert gate.last_whole_cycle(FIRST + 23.04 * T, FIRST) == 22
    assert gate.last_whole_cycle(FIRST + 23.3 * T, FIRST) == 23


def test_the_band_sweep_runs_in_two_halves_and_keeps_its_order(tmp_path, monkeypatch):
    calls = []

    def sweep(self, points, **options):
        calls.append((self.work, list(points)))
        return np.array([1e9 + band * 1e8 for band, _ in points])

    monkeypatch.setattr(pll.Loop, "_ring_sweep", sweep)
    loop = gate.GateLoop(SimpleNamespace(workdir=tmp_path, name="tt"), jobs=2)
    points = [(band, 0.325) for band in range(16)]
    assert list(loop._ring_sweep(points, settle=1e-9)) == [1e9 + band * 1e8 for band in range(16)]
    assert sorted(str(work) for work, _ in calls) == [str(tmp_path / "sweep0"), str(tmp_path / "sweep1")]
    assert sorted(len(chunk) for _, chunk in calls) == [8, 8]

    # a short sweep, or one deck at a time, stays in one run
    calls.clear()
    loop._ring_sweep(points[:3])
    gate.GateLoop(SimpleNamespace(workdir=tmp_path, name="tt"))._ring_sweep(points)
    assert len(calls) == 2 and all(work == tmp_path for work, _ in calls)
