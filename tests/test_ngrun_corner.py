"""Corner settings of the deck runner at the crossings"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402
from ngrun import SimError  # noqa: E402


def header_values(corner):
    found = dict(re.findall(r"^\.param (\w+)=(\S+)$", corner.header, re.M))
    found["temp"] = re.search(r"^\.temp (\S+)$", corner.header, re.M).group(1)
    found["model"] = re.search(r"7nm_(\w+)\.pm", corner.header).group(1)
    return {name: (value if name == "model" else float(value)) for name, value in found.items()}


@pytest.fixture(autouse=True)
def own_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("ANNEX_RUN", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def test_corner_alone_keeps_its_table_values():
    print("ngrun: ss corner without overrides")
    values = header_values(ngrun.Corner("ss"))
    assert values == {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "temp": 105.0, "model": "SS"}


def test_cold_slow_crossing():
    print("ngrun: ss devices at 0 C")
    values = header_values(ngrun.Corner("ss", temp=0))
    assert values == {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "temp": 0.0, "model": "SS"}


def test_passives_against_fast_devices():
    print("ngrun: ff devices with passives at 1.2")
    corner = ngrun.Corner("ff", rscale=1.2, cscale=0.9)
    values = header_values(corner)
    assert values == {"vdd": 0.735, "rscale": 1.2, "cscale": 0.9, "temp": 0.0, "model": "FF"}
    assert corner.point() == "ff: ff devices, 0.735 V, 0 C, rscale 1.2, cscale 0.9"


def test_hot_fast_at_low_supply():
    print("ngrun: ff devices at 0.665 V and 105 C")
    values = header_values(ngrun.Corner("ff", vdd=0.665, temp=105))
    assert values["vdd"] == 0.665 and values["temp"] == 105.0 and values["rscale"] == 0.8


def test_unknown_corner_fails():
    print("ngrun: a corner that does not exist")
    with pytest.raises(SimError):
        ngrun.Corner("nokit")
