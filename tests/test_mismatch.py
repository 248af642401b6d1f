# ============================================================================
# test_mismatch.py  Seeded threshold mismatch on the FinFETs of a hierarchy
# ============================================================================

import re

import numpy as np
import pytest

from cedrin import mismatch

NETLIST = """\
.subckt inv VDD VSS A Y
NMn Y A VSS VSS nmos_lvt nfin=1 l=20n $ a comment
NMp Y A VDD VDD pmos_lvt
+ nfin=2 l=20n
Cw Y VSS {cwire}
.ends inv
.subckt pair VDD VSS A Y
X1 VDD VSS A mid inv
X2 VDD VSS mid Y inv
.ends pair
.subckt other VDD VSS A
NMx A A VSS VSS nmos_lvt nfin=1 l=20n
.ends other
"""


def values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_instance_gets_its_own_draws():
    text, top, count = mismatch.apply(NETLIST, "pair", 3, sigma=0.015)
    assert count == 4
    drawn = values(text)
    assert drawn == pytest.approx(np.random.default_rng(3).normal(0.0, 0.015, 4).tolist(), rel=1e-6)
    assert len(set(drawn)) == 4
    assert re.search(rf"^\.subckt {top} VDD VSS A Y$", text, re.M)
    # both inverters are copies of their own, each named in the copy of the pair
    children = re.findall(r"^X\d .* (inv__mm3_\d+)$", text, re.M)
    assert len(set(children)) == 2
    assert "a comment" not in text.split("mismatch copies")[1]
    assert "other__mm" not in text


def test_seed_and_sigma():
    first, _, _ = mismatch.apply(NETLIST, "pair", 1)
    again, _, _ = mismatch.apply(NETLIST, "pair", 1)
    other, _, _ = mismatch.apply(NETLIST, "pair", 2)
    wide, _, _ = mismatch.apply(NETLIST, "pair", 1, sigma=0.030)
    assert first == again and values(first) != values(other)
    assert values(wide) == pytest.approx([2 * value for value in values(first)])


def test_spread_is_the_stated_sigma():
    line = "NM{0} d g s b nmos_lvt nfin=1\n"
    many = ".subckt big d g s b\n" + "".join(line.format(k) for k in range(4000)) + ".ends big\n"
    drawn = np.array(values(mismatch.apply(many, "big", 5)[0]))
    assert drawn.std() == pytest.approx(0.015, rel=0.05)
    assert abs(drawn.mean()) < 0.002


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, "nosuch", 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("X2 VDD VSS mid Y inv", "X2 VDD VSS mid Y absent"), "pair", 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("l=20n $", "l=20n delvtrand=0.01 $"), "pair", 1)


def test_seed_list(monkeypatch):
    monkeypatch.delenv("CEDRIN_SEEDS", raising=False)
    assert mismatch.seeds() == tuple(range(1, 11))
    monkeypatch.setenv("CEDRIN_SEEDS", "100")
    assert mismatch.seeds()[-1] == 100 and len(mismatch.seeds()) == 100
    monkeypatch.setenv("CEDRIN_SEEDS", "41-60")
    assert mismatch.seeds() == tuple(range(41, 61))
    for bad in ("0", "ten", "-3", "5000", "60-41", "1-2-3", "5-"):
        monkeypatch.setenv("CEDRIN_SEEDS", bad)
        with pytest.raises(mismatch.MismatchError):
            mismatch.seeds()
