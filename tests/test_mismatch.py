"""Known-answer tests of the threshold mismatch"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

NETLIST = """.subckt bank node sel vdd vss
Ns1 x1 sel vdd vdd pmos_lvt l=20n nfin=2
C1 node x1 1f
.ends
.subckt core in out vdd vss
Nn1 out in vss vss nmos_lvt l=40n nfin=4
Np1 out in vdd vdd pmos_lvt l=40n nfin=4
Xb1 out sel vdd vss bank
Xb2 in sel vdd vss bank
.ends
.subckt other a vdd vss
Nn9 a a vss vss nmos_lvt l=20n nfin=1
.ends
"""


def shifts(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_sigma_follows_the_area_law():
    assert mismatch.sigma(1, 20e-9) == pytest.approx(0.030)
    assert mismatch.sigma(4, 40e-9) == pytest.approx(0.030 / np.sqrt(8))


def test_each_instance_draws_its_own_offsets():
    text, count = mismatch.apply(NETLIST, ["core", "bank"], seed=7)
    assert count == 4
    assert "bank__xb1" in text and "bank__xb2" in text
    values = shifts(text)
    assert len(set(values)) == 4
    assert "delvtrand" not in text.split(".subckt other")[1].split(".ends")[0]


def test_same_seed_same_draw_and_other_seed_differs():
    first, _ = mismatch.apply(NETLIST, ["core", "bank"], seed=3)
    again, _ = mismatch.apply(NETLIST, ["core", "bank"], seed=3)
    other, _ = mismatch.apply(NETLIST, ["core", "bank"], seed=4)
    assert shifts(first) == shifts(again)
    assert shifts(first) != shifts(other)


def test_spread_matches_sigma_over_many_seeds():
    draws = [shifts(mismatch.apply(NETLIST, ["other"], seed)[0])[0] for seed in range(400)]
    assert np.std(draws) == pytest.approx(0.030, rel=0.12)


def test_missing_cell_and_missing_size_raise():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, ["nokit_cell"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(".subckt bad a vss\nNn1 a a vss vss nmos_lvt l=20n\n.ends\n", ["bad"], seed=1)
