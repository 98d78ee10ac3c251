"""Known-answer tests of the settling comparison's inputs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import compare, parameters  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"


def test_slow_corner_keeps_icp_r_within_the_supply():
    p = parameters.load(NOMINAL)
    q = compare.ss_like(p)
    assert q["filter"]["r_int_ohm"] == pytest.approx(1.2 * 21600)
    assert q["filter"]["c2_f"] == pytest.approx(1.2 * 8.5e-12)
    assert q["pump"]["icp_int_a"] * q["filter"]["r_int_ohm"] == pytest.approx(0.95 * 20e-6 * 21600)
    assert q["pump"]["offset_a"]["21"] / p["pump"]["offset_a"]["21"] == pytest.approx(0.95 / 1.2)
    assert p["filter"]["r_int_ohm"] == 21600


def test_timer_from_the_logic(tmp_path, monkeypatch):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("localparam logic [15:0] TIMER_DEFAULT = 16'd123;\n")
    monkeypatch.setattr(compare, "RTL", rtl)
    assert compare.logic_timer() == 123
    rtl.write_text("localparam logic [15:0] TIMER = 16'd123;\n")
    with pytest.raises(ValueError):
        compare.logic_timer()
    monkeypatch.setattr(compare, "RTL", tmp_path / "absent.sv")
    with pytest.raises(OSError):
        compare.logic_timer()
