"""Known-answer tests of the wire-load table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wire_load_table as table  # noqa: E402

DATASHEET = """\
Ring
----

.. list-table:: Ring oscillator
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 over 0.20 to 0.45 V (fmin_ghz)
     - 1.586 GHz
     - 1.091 GHz
     - 2.377 GHz
     - at most 2.5 GHz
   * - Kvco/f, least and largest over every band
     - 0.63 to 0.86 /V
     - 0.54 to 0.79 /V
     - 0.58 to 0.79 /V
     - plan 0.6 /V
   * - Reference spur, from the ripple
       with the ring's gain (spur_dbc)
     - -93.5 dBc
     - -89.2 dBc
     - -89.4 dBc
     - at most -35 dBc

.. list-table:: Power
   :header-rows: 1

   * - Figure
     - tt
     - Limit
   * - Supply power at 3.196 GHz, band 9, vctrl 0.347 V (power_mw)
     - 0.770 mW
     - at most 12 mW

.. list-table:: Loop
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band and vctrl at the lock point
     - band 6, 0.342 V
     - band 10, 0.380 V
     - band 0, 0.331 V
     -
"""

SPECS = {"ring.fmin_ghz": [("range_low", "max", 2.5, False, None)],
         "ring.fmax_ghz": [("range_high", "min", 4.0, False, None)],
         "model.jitter_ps": [("jitter_stretch", "max", 4.0, True, None), ("jitter", "max", 5.0, False, None)],
         "power.power_mw": [("power", "max", 12.0, False, ["tt"])]}


def test_baseline_reads_every_corner_and_the_unnamed_rows():
    found = table.baseline_figures(DATASHEET)
    assert found[("fmin_ghz", "tt")] == 1.586
    assert found[("fmin_ghz", "ff")] == 2.377
    assert found[("kvco_f_min", "ss")] == 0.54
    assert found[("kvco_f_max", "ss")] == 0.79
    assert found[("spur_dbc", "ss")] == -89.2
    assert found[("power_mw", "tt")] == 0.77
    assert ("power_mw", "ss") not in found
    assert found[("vctrl_lock_v", "ss")] == 0.380


def test_baseline_cell_without_a_number_fails():
    with pytest.raises(table.TableError):
        table.baseline_figures(DATASHEET.replace("1.091 GHz", "not run"))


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
    rows, missing = table.table(runs, {("fmin_ghz", "ff"): 2.377}, SPECS)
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
    rows = {row["row"]: row for row in table.table(runs, {("fmax_ghz", "ss"): 4.084}, SPECS)[0]}
    assert rows["ring.fmax_ghz"]["met"] is False
    assert rows["ring.fmax_ghz"]["margin"] == pytest.approx(-0.1)
    assert rows["ring.fmax_ghz"]["change"] == pytest.approx(-0.184)


def test_missing_figure_is_listed():
    rows, missing = table.table([("power", "tt", {"ghz": 3.2})], {("power_mw", "tt"): 0.77}, SPECS)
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
    (tmp_path / "power-tt.txt").write_text("power_mw = 0.81\n")
    (tmp_path / "ring-ss.txt.part").write_text("ring: band 15 of 16 at ss\n")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(DATASHEET)
    monkeypatch.setattr(sys, "argv", ["wire_load_table.py", str(tmp_path), "--baseline", str(sheet)])
    assert table.main() == 1
    out = capsys.readouterr()
    assert "power.power_mw" in out.out and "0.77" in out.out
    assert "did not finish" in out.err


def test_main_passes_on_finished_runs(tmp_path, monkeypatch, capsys):
    (tmp_path / "power-tt.txt").write_text("power_mw = 0.81\n")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(DATASHEET)
    monkeypatch.setattr(sys, "argv", ["wire_load_table.py", str(tmp_path), "--baseline", str(sheet)])
    assert table.main() == 0
    line = next(row for row in capsys.readouterr().out.splitlines() if row.startswith("power.power_mw"))
    assert line.split()[2:5] == ["0.77", "0.81", "max"]
