"""Known-answer tests of the model's parameter file"""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"


def raw():
    return json.loads(NOMINAL.read_text())


def write(tmp_path, data, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def test_nominal_file_loads():
    p = parameters.load(NOMINAL)
    assert p["filter"]["r_int_ohm"] == 21600.0
    assert p["filter"]["hold_s"] == 4.7e-9
    assert p["pump"]["offset_a"]["21"] == pytest.approx(-4 * 20e-6 * 1.5 / 21)
    assert p["pump"]["offset_a"]["23"] == pytest.approx(4 * 20e-6 * 0.5 / 23)
    assert set(p["ring"]["channels"]) == {str(r) for r in range(20, 33)}


def test_round_trip(tmp_path):
    p = parameters.load(NOMINAL)
    path = tmp_path / "again.json"
    parameters.dump(p, path)
    assert parameters.load(path) == p


def test_missing_file_raises(tmp_path):
    with pytest.raises(parameters.ParameterError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(NOMINAL.read_text()[:-200])
    with pytest.raises(parameters.ParameterError, match="not JSON"):
        parameters.load(path)


@pytest.mark.parametrize("section, key", [("filter", "c2_f"), ("filter", "hold_s"), ("pump", "leak_int_a"),
                                          ("delays", "divider_s")])
def test_missing_key_raises(tmp_path, section, key):
    data = raw()
    del data[section][key]
    with pytest.raises(parameters.ParameterError, match=f"missing key {section}.{key}"):
        parameters.load(write(tmp_path, data))


def test_missing_channel_raises(tmp_path):
    data = raw()
    del data["ring"]["channels"]["27"]
    with pytest.raises(parameters.ParameterError, match="ring.channels.27"):
        parameters.load(write(tmp_path, data))


def test_missing_curve_of_a_used_band_raises(tmp_path):
    data = raw()
    del data["ring"]["curves"][str(data["ring"]["channels"]["20"]["band"])]
    with pytest.raises(parameters.ParameterError, match="no curve for band"):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("value", ["21600", True, None, [1.0]])
def test_wrong_type_raises(tmp_path, value):
    data = raw()
    data["filter"]["r_int_ohm"] = value
    with pytest.raises(parameters.ParameterError, match="filter.r_int_ohm is not a number"):
        parameters.load(write(tmp_path, data))


def test_non_finite_number_raises(tmp_path):
    data = raw()
    data["pump"]["icp_int_a"] = math.nan
    with pytest.raises(parameters.ParameterError, match="not finite"):
        parameters.load(write(tmp_path, data))
    data = raw()
    data["ring"]["curves"]["5"]["freq_hz"][3] = math.inf
    with pytest.raises(parameters.ParameterError, match="not a finite number"):
        parameters.load(write(tmp_path, data))


def test_unordered_curve_raises(tmp_path):
    data = raw()
    curve = data["ring"]["curves"]["5"]
    curve["vctrl_v"][4], curve["vctrl_v"][5] = curve["vctrl_v"][5], curve["vctrl_v"][4]
    with pytest.raises(parameters.ParameterError, match="not strictly increasing"):
        parameters.load(write(tmp_path, data))


def test_band_out_of_range_raises(tmp_path):
    data = raw()
    data["ring"]["channels"]["22"]["band"] = 16
    with pytest.raises(parameters.ParameterError, match="band number"):
        parameters.load(write(tmp_path, data))


@pytest.mark.parametrize("value, message", [(0.0, "not positive"), (-4.7e-9, "not positive"),
                                            (math.inf, "not finite"), ("4.7n", "not a number")])
def test_bad_hold_raises(tmp_path, value, message):
    data = raw()
    data["filter"]["hold_s"] = value
    with pytest.raises(parameters.ParameterError, match=f"filter.hold_s (is )?{message}"):
        parameters.load(write(tmp_path, data))
