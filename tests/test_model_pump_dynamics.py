"""Known-answer tests of the pump's mode change as the model takes it"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402
from model import parameters, settle  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"
TAU = 0.2e-9


def exponential(before=20e-6, after=80e-6, edge=2e-9, stop=6e-9, tau=TAU):
    t = np.linspace(0, stop, 6001)
    current = np.where(t < edge, before, after + (before - after) * np.exp(-(t - edge) / tau))
    return t, current


def expected_share(a, b, tau=TAU):
    # mean of 1 - exp(-s/tau) over [a, b]
    return 1 - tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)


@pytest.mark.parametrize("before, after", [(20e-6, 80e-6), (80e-6, 20e-6)])
def test_recovery_shape_of_an_exponential(before, after):
    t, current = exponential(before, after)
    shares, found_before, found_after = characterise.recovery_shape(t, current, 2e-9, 6e-9)
    assert found_before == pytest.approx(before, rel=1e-6)
    assert found_after == pytest.approx(after, rel=1e-4)
    grid = characterise.RECOVERY_GRID
    expected = [expected_share(a, b) for a, b in zip(grid[:-1], grid[1:])]
    assert np.allclose(shares, expected, atol=2e-3)
    # a time constant twice as long is told apart in the first intervals
    slow = [expected_share(a, b, 2 * TAU) for a, b in zip(grid[:3], grid[1:4])]
    assert abs(shares[1] - slow[1]) > 0.1


def test_recovery_shape_refuses_a_missing_change_or_garbled_input():
    t, current = exponential(50e-6, 50e-6)
    with pytest.raises(measure.MeasureError):
        characterise.recovery_shape(t, current, 2e-9, 6e-9)
    t, current = exponential()
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        characterise.recovery_shape(t, current, 2e-9, 6e-9)
    with pytest.raises(measure.MeasureError):
        characterise.recovery_shape(t[:10], current[:10], 2e-9, 6e-9)
    # the window must fit before the next edge
    with pytest.raises(measure.MeasureError):
        characterise.recovery_shape(*exponential(), 2e-9, 4e-9)


def with_dynamics(p, up_fall=(0.5,), dn_fall=(0.25,), pulse=70e-6):
    q = copy.deepcopy(p)
    step = 0.1e-9
    flat = [1.0]
    q["pump"]["frac_pulse_a"] = pulse
    q["pump"]["recovery"] = {
        "rise": {"t_s": [0.0, step], "up": flat, "dn": flat},
        "fall": {"t_s": [0.0, step * len(up_fall)], "up": list(up_fall)[:1], "dn": list(dn_fall)[:1]},
    }
    return q


def test_parameter_file_takes_the_pump_dynamics(tmp_path):
    p = json.loads(NOMINAL.read_text())
    q = with_dynamics(p)
    path = tmp_path / "q.json"
    path.write_text(json.dumps(q))
    loaded = parameters.load(path)
    assert loaded["pump"]["frac_pulse_a"] == 70e-6
    assert loaded["pump"]["recovery"]["fall"]["up"] == [0.5]

    # one share for each interval, times from the edge, and both directions
    for broken in ({"fall": {"t_s": [0.0, 1e-10], "up": [0.5, 0.6], "dn": [0.2]}},
                   {"fall": {"t_s": [1e-11, 1e-10], "up": [0.5], "dn": [0.2]}},
                   {"rise": q["pump"]["recovery"]["rise"]}):
        bad = copy.deepcopy(q)
        bad["pump"]["recovery"] = dict(q["pump"]["recovery"], **broken)
        if "fall" not in broken:
            del bad["pump"]["recovery"]["fall"]
        path.write_text(json.dumps(bad))
        with pytest.raises(parameters.ParameterError):
            parameters.load(path)
    bad = copy.deepcopy(q)
    del bad["pump"]["frac_pulse_a"]
    path.write_text(json.dumps(bad))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_switch_takes_the_pump_along_its_recovery():
    p = parameters.load(NOMINAL)
    q = with_dynamics(p)
    loop = settle.Loop(q, "hybrid", 10, scheme={"pump_dynamics": True})
    loop.start_locked(22, integer=False)
    pump = q["pump"]
    frac = pump["icp_frac_a"]
    loop.t = 21e-9
    loop.switch_to_integer()
    # half of the up change and a quarter of the down change at once, the rest 0.1 ns later
    assert loop.icp_up == pytest.approx(frac + 0.5 * (pump["icp_int_a"] - frac))
    assert loop.icp_dn == pytest.approx(frac + 0.25 * (pump["icp_int_a"] - frac))
    pending = [t for t, change in loop.actions if abs(t - 21.1e-9) < 1e-15]
    assert len(pending) == 1
    for t, change in sorted(loop.actions, key=lambda a: a[0]):
        if t <= 21.1e-9 + 1e-15:
            change(True)
    assert loop.icp_up == pytest.approx(pump["icp_int_a"])
    assert loop.icp_dn == pytest.approx(pump["icp_int_a"])


def test_without_dynamics_the_pump_changes_at_once():
    p = parameters.load(NOMINAL)
    loop = settle.Loop(p, "hybrid", 10)
    loop.start_locked(22, integer=False)
    assert loop.icp_up == loop.icp_dn == p["pump"]["icp_frac_a"]
    loop.t = 21e-9
    loop.switch_to_integer()
    assert loop.icp_up == loop.icp_dn == p["pump"]["icp_int_a"]


@pytest.mark.parametrize("side, sign", [("up", 1), ("dn", -1)])
def test_short_fractional_pulse_carries_the_pulse_current_for_8_ps(side, sign):
    p = parameters.load(NOMINAL)
    q = with_dynamics(p, pulse=60e-6)
    loop = settle.Loop(q, "fractional", scheme={"pump_dynamics": True})
    loop.start_locked(22, integer=False)
    loop.steady = 0.0
    loop.detector_reset()
    loop.pending = []
    loop.cycles_left = 100.0
    loop.next_rise = loop.next_fall = 6
    start = loop.t = 10e-9 + 0.3e-9
    loop.detector(side)
    frac = p["pump"]["icp_frac_a"]
    assert loop.current()[0] == pytest.approx(sign * 60e-6)
    charge = loop.filter.charge
    loop.run(start + 20e-12)
    # 8 ps at the pulse current, then 12 ps at the DC current
    assert loop.filter.charge - charge == pytest.approx(sign * (60e-6 * 8e-12 + frac * 12e-12), rel=1e-6)
    loop.detector("dn" if side == "up" else "up")
    assert loop.current()[0] == pytest.approx(0.0)
