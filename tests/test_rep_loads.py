# ==============================================================================
# test_rep_loads.py  predrv_rep's wire loads from an extracted netlist
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rep_loads as R  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "rep_loads_extracted.spice"


def test_net_caps_known_answer():
    caps = R.net_caps(CASE.read_text())
    assert caps["b"] == pytest.approx(42e-15)           # 40f to ground + 2f to x0
    assert caps["x0"] == pytest.approx(8e-15)           # 6f + the same 2f
    assert caps["in"] == pytest.approx(4e-15)           # 0.004p
    assert caps["in0b"] == pytest.approx(12e-15)


def test_units_and_garbled():
    assert R.value("3.5f") == pytest.approx(3.5e-15)
    assert R.value("2e-15") == pytest.approx(2e-15)
    assert R.value("0.1p") == pytest.approx(1e-13)
    for bad in ("3.5q", "f3", "", "1.2.3f"):
        with pytest.raises(ValueError):
            R.value(bad)
    with pytest.raises(ValueError):
        R.net_caps("C9 a b\n")                           # a capacitor line with no value
    with pytest.raises(ValueError):
        R.net_caps("* no capacitor at all\nX0 a b c d m\n")


def test_block_shares():
    caps = {n + str(k): 4e-15 for n in R.LEG_NETS[1:] for k in range(7)}
    caps.update({"in": 3e-15, "in0b": 10e-15, "b": 80e-15})
    lines = {ln.split()[0]: ln for ln in R.block(caps).splitlines() if ln.startswith("Cl_")}
    value = lambda name: float(lines[name].split()[3].rstrip("f"))
    assert value("Cl_b") == pytest.approx(20.0)          # a quarter of b, not half or all
    assert value("Cl_dmy") == pytest.approx(60.0)        # three quarters of b
    assert value("Cl_in") == pytest.approx(3.0)          # the input stage is full size
    assert value("Cl_x5") == pytest.approx(1.0)
    assert value("Cl_gn0") == pytest.approx(1.0)


def test_missing_net_fails():
    caps = {"in": 3e-15, "in0b": 10e-15, "b": 80e-15}
    with pytest.raises(KeyError):
        R.block(caps)


def test_splice_needs_one_block():
    with pytest.raises(ValueError):
        R.splice("no markers here\n", "x\n")
    text = f"a\n{R.BEGIN}\nold\n{R.END}\nb\n"
    assert R.splice(text, "new\n") == "a\nnew\nb\n"


def test_couplings_between_replica_nets_stay_couplings_at_the_smaller_share():
    text = CASE.read_text()
    nets = {n for n, _ in R.shares()}
    pairs = R.pair_caps(text, nets)
    assert pairs == {("b", "x0"): pytest.approx(2e-15)}                 # in0b-vss and in-vss are not pairs
    assert R.pair_caps(text, nets, c_min=3e-15) == {}                   # below the floor: to ground
    caps = {n: 4e-15 for n in nets}
    caps.update(R.net_caps(text))
    out = {ln.split()[0]: ln.split() for ln in R.block(caps, pairs).splitlines() if ln.startswith(("Cl_", "Ck_"))}
    fF = lambda name: float(out[name][3].rstrip("f"))
    assert fF("Ck_b_x0") == pytest.approx(0.5)                          # a quarter of 2 fF, between b and x0
    assert out["Ck_b_x0"][1:3] == ["b", "x0"]
    assert fF("Cl_b") == pytest.approx(42 / 4 - 0.5)                    # b's quarter less the coupling it carries
    assert fF("Cl_x0") == pytest.approx(8 / 4 - 0.5)
    assert fF("Cl_b") + fF("Ck_b_x0") == pytest.approx(42 / 4)          # each net keeps its share in all


def test_coupling_to_a_full_net_keeps_the_full_share_of_the_rest():
    caps = {n: 4e-15 for n, _ in R.shares()}
    caps.update({"in0b": 10e-15, "b": 80e-15})
    out = {ln.split()[0]: ln.split() for ln in R.block(caps, {("b", "in0b"): 4e-15}).splitlines()
           if ln.startswith(("Cl_", "Ck_"))}
    fF = lambda name: float(out[name][3].rstrip("f"))
    assert fF("Ck_b_in0b") == pytest.approx(1.0)                        # a quarter: b is one unit
    assert fF("Cl_in0b") == pytest.approx(10 - 1.0)                     # in0b is full size: the rest to ground
    assert fF("Cl_b") == pytest.approx(20 - 1.0)


def test_a_coupling_that_is_not_the_replicas_or_exceeds_a_share_fails():
    caps = {n: 4e-15 for n, _ in R.shares()}
    caps.update({"in": 3e-15, "in0b": 10e-15, "b": 80e-15})
    with pytest.raises(KeyError):
        R.block(caps, {("b", "pu0"): 1e-15})
    with pytest.raises(ValueError):
        R.block(caps, {("x0", "z0"): 20e-15})                           # 5 fF of a 1 fF share
