"""Known-answer tests of the wire-load table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wire_load_table as table  # noqa: E402

VALUES = """\
row,where,value,unit,netlist
range_low,tt,1.586,GHz,schematic
range_low,ss,1.091,GHz,schematic
range_low,ff,2.377,GHz,schematic
power,tt,0.770,mW,schematic
jitter,ss,4.04,ps,schematic
jitter_stretch,ss,4.04,ps,schematic
offset_edge_error_cold,ss temp=0,2.2,ps,schematic
"""

SPECS = {"ring.fmin_ghz": [("range_low", "max", 2.5, False, None)],
         "offsets.offset_edge_error_ps": [("offset_edge_error_cold", "max", 2.5, False, ["ss"])],
         "ring.fmax_ghz": [("range_high", "min", 4.0, False, None)],
         "model.jitter_ps": [("jitter_stretch", "max", 4.0, True, None), ("jitter", "max", 5.0, False, None)],
         "power.power_mw": [("power", "max", 12.0, False, ["tt"])]}


def values(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_baseline_reads_every_corner_by_figure(tmp_path):
    found = table.baseline_figures(values(tmp_path), SPECS)
    assert found[("ring.fmin_ghz", "tt")] == 1.586
    assert found[("ring.fmin_ghz", "ss")] == 1.091
    assert found[("ring.fmin_ghz", "ff")] == 2.377
    assert found[("power.power_mw", "tt")] == 0.77
    assert ("power.power_mw", "ss") not in found
    assert found[("model.jitter_ps", "ss")] == 4.04
    assert not any(figure.startswith("offsets.") for figure, _ in found)


@pytest.mark.parametrize("text", [
    VALUES.replace("1.091", "not run"),
    VALUES.replace("jitter_stretch,ss,4.04", "jitter_stretch,ss,4.40"),
    VALUES.replace("power,tt", "power,corner9"),
    VALUES.replace("0.770", "nan"),
    VALUES + "no_such_row,tt,1.0,ps,schematic\n",
    "name,corner\nrange_low,tt\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_baseline_fails(tmp_path, text):
    with pytest.raises(table.TableError):
        table.baseline_figures(values(tmp_path, text), SPECS)


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.baseline_figures(tmp_path / "none.csv", SPECS)


def test_margin_direction():
    assert table.margin("max", 2.5, 2.3) == pytest.approx(0.2)
    assert table.margin("max", 2.5, 2.7) == pytest.approx(-0.2)
    assert table.margin("min", 4.0, 4.3) == pytest.approx(0.3)
    assert table.margin("min", 4.0, 3.7) == pytest.approx(-0.3)


def test_ordinary_limit_wins_over_stretch_in_either_order():
    assert table.limit_at(SPECS["model.jitter_ps"], "tt")[0] == "jitter"
    assert table.limit_at(list(reversed(SPECS["model.jitter_ps"])), "tt")[0] == "jitter"
    assert table.limit_at(SPECS["power.power_mw"], "ss") is None


def test_rows_give_margin_and_its_change():
    runs = [("ring", "ff", {"fmin_ghz": 2.45, "fmax_ghz": 5.5, "overlap_pct": 60, "kvco_f_min": 0.5,
                            "kvco_f_max": 0.8, "lock_offset_mv": 50})]
    rows, missing = table.table(runs, {("ring.fmin_ghz", "ff"): 2.377}, SPECS)
    rows = {row["row"]: row for row in rows}
    assert missing == []
    low = rows["ring.fmin_ghz"]
    assert low["margin"] == pytest.approx(0.05)
    assert low["change"] == pytest.approx(-0.073)
    assert low["met"] is True
    high = rows["ring.fmax_ghz"]
    assert high["margin"] == pytest.approx(1.5)
    assert high["change"] is None
    assert rows["ring.kvco_f_min"]["limit"] is None


def test_a_row_that_fails_at_factor_two():
    runs = [("ring", "ss", {"fmin_ghz": 1.0, "fmax_ghz": 3.9, "overlap_pct": 40, "kvco_f_min": 0.5,
                            "kvco_f_max": 0.8, "lock_offset_mv": 90})]
    rows = {row["row"]: row for row in table.table(runs, {("ring.fmax_ghz", "ss"): 4.084}, SPECS)[0]}
    assert rows["ring.fmax_ghz"]["met"] is False
    assert rows["ring.fmax_ghz"]["margin"] == pytest.approx(-0.1)
    assert rows["ring.fmax_ghz"]["change"] == pytest.approx(-0.184)


def test_missing_figure_is_listed():
    rows, missing = table.table([("power", "tt", {"ghz": 3.2})], {("power.power_mw", "tt"): 0.77}, SPECS)
    assert rows[0]["after"] is None and rows[0]["margin"] is None
    assert missing == ["power at tt: the bench printed no power_mw"]


def test_bench_output(tmp_path):
    good = tmp_path / "power-tt.txt"
    good.write_text("power: running\nghz = 3.1960\nN = 5, k = 1, ratio 21: code 30, sink\npower_mw = 0.8123\n")
    assert table.read_figures(good) == {"ghz": 3.196, "power_mw": 0.8123}

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("power_mw = 0.8x\n")
    with pytest.raises(table.TableError):
        table.read_figures(garbled)

    failed = tmp_path / "failed.txt"
    failed.write_text("power_mw = 0.8\npower: failed: ngspice timed out\n")
    with pytest.raises(table.TableError):
        table.read_figures(failed)

    with pytest.raises(table.TableError):
        table.read_figures(tmp_path / "missing.txt")


def test_main_fails_on_an_unfinished_run(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "power-tt.txt").write_text("power_mw = 0.81\n")
    (runs / "ring-ss.txt.part").write_text("ring: band 15 of 16 at ss\n")
    monkeypatch.setattr(sys, "argv", ["wire_load_table.py", str(runs), "--baseline", str(values(tmp_path))])
    assert table.main() == 1
    out = capsys.readouterr()
    assert "power.power_mw" in out.out and "0.77" in out.out
    assert "did not finish" in out.err


def test_main_passes_on_finished_runs(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "power-tt.txt").write_text("power_mw = 0.81\n")
    monkeypatch.setattr(sys, "argv", ["wire_load_table.py", str(runs), "--baseline", str(values(tmp_path))])
    assert table.main() == 0
    line = next(row for row in capsys.readouterr().out.splitlines() if row.startswith("power.power_mw"))
    assert line.split()[2:5] == ["0.77", "0.81", "max"]


def test_main_fails_on_a_garbled_baseline(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "power-tt.txt").write_text("power_mw = 0.81\n")
    baseline = values(tmp_path, VALUES.replace("0.770", "0.77x"))
    monkeypatch.setattr(sys, "argv", ["wire_load_table.py", str(runs), "--baseline", str(baseline)])
    assert table.main() == 1
    assert "not a number" in capsys.readouterr().err
