"""Wire-load factor of the runner"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402


def test_factor_when_set():
    assert ngrun.wire_load_factor({"ANNEX_WIRE_LOAD": "2"}) == 2.0
    assert ngrun.wire_load_factor({"ANNEX_WIRE_LOAD": "1.5"}) == 1.5
    assert ngrun.wire_load_factor({"ANNEX_WIRE_LOAD": " 0.5 "}) == 0.5


def test_factor_when_missing():
    assert ngrun.wire_load_factor({}) == 1.0
    assert ngrun.wire_load_factor({"OTHER": "2"}) == 1.0


@pytest.mark.parametrize("text", ["", "two", "2x", "0", "-2", "nan", "inf", "1,5"])
def test_garbled_factor_fails(text):
    with pytest.raises(ngrun.SimError):
        ngrun.wire_load_factor({"ANNEX_WIRE_LOAD": text})


class FakeNgspice:
    def __init__(self):
        self.decks = []

    def __call__(self, command, cwd, **kwargs):
        self.decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")


def write_deck(monkeypatch, tmp_path, factor):
    if factor is None:
        monkeypatch.delenv("ANNEX_WIRE_LOAD", raising=False)
    else:
        monkeypatch.setenv("ANNEX_WIRE_LOAD", factor)
    monkeypatch.setenv("ANNEX_RUN", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    fake = FakeNgspice()
    monkeypatch.setattr(ngrun.subprocess, "run", fake)
    ngrun.run("Title line\nR1 a 0 1k\n.end", ngrun.Corner("ss"), "deck", netlist="* cells")
    return fake.decks[0].splitlines()


def test_deck_carries_the_factor_after_the_corner_header(monkeypatch, tmp_path):
    lines = write_deck(monkeypatch, tmp_path, "2")
    assert lines[0] == "Title line"
    assert lines.count(".param wire_load=2") == 1
    where = lines.index(".param wire_load=2")
    assert where > lines.index(".param cscale=1.2")
    assert where < lines.index(".include cells.spice")


def test_deck_defaults_to_factor_one(monkeypatch, tmp_path):
    lines = write_deck(monkeypatch, tmp_path, None)
    assert ".param wire_load=1" in lines


def test_garbled_factor_stops_the_run(monkeypatch, tmp_path):
    with pytest.raises(ngrun.SimError):
        write_deck(monkeypatch, tmp_path, "double")
