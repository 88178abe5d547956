import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import mismatch  # noqa: E402

CELLS = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4 $ pull-up
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Cm m vss 1f
.ends pair
.subckt passive a b
R1 a b 1k
.ends passive
"""


def draws(line):
    return float(line.split("delvtrand={")[1].split("*")[0])


def test_every_finfet_gets_its_own_draw():
    cells = mismatch.subcircuits(CELLS)
    draw = mismatch.Mismatch(cells, seed=7)
    top = draw.top(["Xa in out vdd vss pair", "Xb in out2 vdd vss pair", "Rload out 0 1k"])
    assert draw.devices == 8
    assert top[0].endswith("pair__xa") and top[1].endswith("pair__xb")
    assert top[2] == "Rload out 0 1k"
    devices = [line for copy in draw.copies for line in copy.splitlines() if line.startswith("N")]
    assert len(devices) == 8
    assert len({draws(line) for line in devices}) == 8
    assert all(f"*{mismatch.SIGMA}/sqrt(4)" in line for line in devices if "pmos" in line)
    assert all(f"*{mismatch.SIGMA}/sqrt(1)" in line for line in devices if "nmos" in line)
    assert not any("$" in line for line in devices)


def test_same_seed_same_draws_and_passives_untouched():
    cells = mismatch.subcircuits(CELLS)
    first = mismatch.Mismatch(cells, seed=3)
    second = mismatch.Mismatch(cells, seed=3)
    assert first.top(["Xa in out vdd vss pair"]) == second.top(["Xa in out vdd vss pair"])
    assert first.copies == second.copies
    third = mismatch.Mismatch(cells, seed=3)
    assert third.top(["Xr a b passive"]) == ["Xr a b passive"]
    assert third.devices == 0


def test_finfet_without_fins_fails():
    cells = mismatch.subcircuits(".subckt bad a y vdd vss\nNp y a vdd vdd pmos_lvt l=20n\n.ends bad\n")
    with pytest.raises(mismatch.NetlistError):
        mismatch.Mismatch(cells, seed=1).top(["Xb a y vdd vss bad"])


def test_instance_with_missing_port_fails():
    cells = mismatch.subcircuits(CELLS)
    with pytest.raises(mismatch.NetlistError):
        mismatch.instance(cells, "Xa", "inv", {"a": "in", "y": "out", "vdd": "vdd"})


def test_kit_layout_coordinates_do_not_swallow_the_draw():
    cells = mismatch.subcircuits(".subckt kit a y vdd vss\nMM1 y a vss vss nmos_lvt l=20n nfin=2 $X=0.1 $Y=0.2\n"
                                 ".ends kit\n")
    cells["kit"][1] = cells["kit"][1].replace("MM1", "NM1")
    draw = mismatch.Mismatch(cells, seed=5)
    draw.top(["Xk a y vdd vss kit"])
    line = [row for row in draw.copies[0].splitlines() if row.startswith("NM1")][0]
    assert "$" not in line
    assert line.endswith(f"*{mismatch.SIGMA}/sqrt(2)}}")
