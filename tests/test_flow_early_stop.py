"""Known-answer tests of the flow's synthesis timing and its early stop"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def synth_case():
    return (CASES / "flow_sta_synth.log").read_text()


def reversed_paths(text):
    head, *paths = re.split(r"(?=^Startpoint: )", text, flags=re.M)
    return head + "".join(reversed(paths))


def with_slack(text, old, new):
    status = "VIOLATED" if new.startswith("-") else "MET"
    changed = text.replace(f"{old}   slack (MET)", f"{new}   slack ({status})")
    assert changed != text
    return changed


# reading the synthesis report

def test_worst_slack_of_each_clock():
    worst, periods = run.synthesis_setup(synth_case())
    assert worst == pytest.approx({"clk_ref": 398.19, "clk_fb": 42.54})
    assert periods == pytest.approx({"clk_ref": 2000.0, "clk_fb": 760.0})


def test_worst_slack_in_both_orders():
    # The case lists each clock's worst path first, and the reversed copy lists it last.
    text = reversed_paths(synth_case())
    assert text.index("401.05") < text.index("398.19")
    assert text.index("61.58") < text.index("42.54")
    worst, _ = run.synthesis_setup(text)
    assert worst == pytest.approx({"clk_ref": 398.19, "clk_fb": 42.54})


def test_synthesis_report_in_ns_is_scaled_to_ps():
    text = synth_case().replace(" time 1ps", " time 1ns")
    text = text.replace("2000.00        0.00   1000.00", "2.00        0.00   1.00")
    text = text.replace("760.00        0.00    380.00", "0.76        0.00    0.38")
    text = with_slack(text, "398.19", "0.39819")
    text = with_slack(text, "401.05", "0.40105")
    text = with_slack(text, "42.54", "0.04254")
    text = with_slack(text, "61.58", "0.06158")
    worst, periods = run.synthesis_setup(text)
    assert worst == pytest.approx({"clk_ref": 398.19, "clk_fb": 42.54})
    assert periods == pytest.approx({"clk_ref": 2000.0, "clk_fb": 760.0})


@pytest.mark.parametrize("change", [
    lambda text: text.replace(" time 1ps\n", ""),
    lambda text: text.replace("Clock                   Period", "Clock"),
    lambda text: text.replace("clk_fb                  760.00        0.00    380.00\n", ""),
    lambda text: text.replace("760.00        0.00    380.00", "0.00        0.00    380.00"),
    lambda text: text.replace("clk_fb                  760.00", "clk_ref                 760.00"),
    lambda text: text.replace("Path Type: max", "Path Type: min", 1),
    lambda text: text.replace("Path Group: clk_fb\n", "", 1),
    lambda text: text.replace("Path Group: clk_ref", "Path Group: asynchronous", 1),
    lambda text: text.replace("42.54   slack (MET)", "42.54   slack (VIOLATED)"),
    lambda text: text[:text.index("Startpoint")],
    lambda text: text[:text.index("42.54")],
    lambda text: "",
])
def test_garbled_synthesis_report_fails(change):
    with pytest.raises(ValueError):
        run.synthesis_setup(change(synth_case()))


# the early-stop decision

@pytest.mark.parametrize("clock, slack, stops", [
    ("398.19", "-499.9", None),
    ("398.19", "-500.1", "clk_ref"),
    ("42.54", "-189.9", None),
    ("42.54", "-190.1", "clk_fb"),
    ("398.19", "499.9", None),
])
def test_quarter_period_decision(clock, slack, stops):
    worst, periods = run.synthesis_setup(with_slack(synth_case(), clock, slack))
    assert run.early_stop(worst, periods) == stops


def test_decision_takes_the_share_of_the_period():
    # clk_ref misses by more picoseconds and clk_fb by the larger share of its period.
    text = with_slack(synth_case(), "398.19", "-450.0")
    text = with_slack(text, "42.54", "-200.0")
    worst, periods = run.synthesis_setup(text)
    assert run.early_stop(worst, periods) == "clk_fb"
    assert run.early_stop({"clk_ref": -450.0, "clk_fb": -150.0}, periods) is None


def test_period_in_ns_written_into_a_ps_constraint_stops():
    text = synth_case().replace("2000.00        0.00   1000.00", "2.00        0.00   1.00")
    text = with_slack(text, "398.19", "-1598.0")
    worst, periods = run.synthesis_setup(text)
    assert periods["clk_ref"] == pytest.approx(2.0)
    assert run.early_stop(worst, periods) == "clk_ref"


def test_missing_synthesis_database_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.time_synthesis(tmp_path, [])


# what the bench prints

def fake_flow(monkeypatch, tmp_path, synthesis):
    stages = []
    monkeypatch.setattr(sys, "argv", ["run.py", "--cores", "1"])
    monkeypatch.setenv("ANNEX_RUN", str(tmp_path))
    monkeypatch.setattr(run, "flow_home", lambda: tmp_path)
    monkeypatch.setattr(run, "library_files", lambda home, work, variable: [variable])
    monkeypatch.setattr(run, "run_stage", lambda home, work, cores, stage: stages.append(stage) or 1.0)
    monkeypatch.setattr(run, "time_synthesis", lambda work, libraries: synthesis)
    monkeypatch.setattr(run, "routing_violations", lambda work: 0)
    monkeypatch.setattr(run, "time_corner", lambda work, corner, libraries: (12.5, 3.5))
    return stages


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


def test_early_stop_prints_only_the_synthesis_slack(monkeypatch, tmp_path, capsys):
    stages = fake_flow(monkeypatch, tmp_path, ({"clk_ref": -1598.0, "clk_fb": 42.5},
                                               {"clk_ref": 2.0, "clk_fb": 760.0}))
    assert run.main() == 0
    assert stages == ["synth"]
    out = capsys.readouterr().out
    assert figures(out) == {"setup_slack_ps": "-1598.0"}
    assert "stopped after synthesis" in out


def test_flow_that_meets_its_clocks_runs_through(monkeypatch, tmp_path, capsys):
    stages = fake_flow(monkeypatch, tmp_path, ({"clk_ref": -480.0, "clk_fb": 42.5},
                                               {"clk_ref": 2000.0, "clk_fb": 760.0}))
    assert run.main() == 0
    assert stages == run.STAGES
    found = figures(capsys.readouterr().out)
    assert found["setup_slack_ps"] == "12.5"
    assert found["hold_slack_ps"] == "3.5"
    assert found["violations"] == "0"
