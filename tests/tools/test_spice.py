"""The one SPICE reader (tools/spice.py): cards, subcircuits, pins, X calls, flattening, values."""

import pytest

from olswapdac.tools import spice


def test_flatten_expands_calls():
    text = (".subckt inv a y vdd vss\nMP y a vdd vdd sg13_hv_pmos W=2u L=0.4u ng=1 m=1\n"
            "MN y a vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1\n.ends inv\n"
            ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends buf\n")
    flat = spice.flatten(text, "buf")
    s = spice.subckts(flat)["buf"]
    assert s.pins == ["a", "y", "vdd", "vss"] and len(s.body) == 4
    nets = {n for c in s.body for n in c[1:5]}
    assert nets == {"a", "m", "y", "vdd", "vss"}     # the internal net keeps one name across calls


def test_continuation_comments_and_parameters():
    text = ("* a comment\n.subckt top a b\n+ c w=1\nXU1 a\n+ b sub m=2\n* inside\nR1 a b 1k\n.ends top\n"
            ".SUBCKT sub x y\nC1 x y 1f\n.ENDS\n")
    subs = spice.subckts(text)
    assert list(subs) == ["top", "sub"]
    assert subs["top"].pins == ["a", "b", "c"] and subs["sub"].pins == ["x", "y"]
    assert subs["top"].body == [["XU1", "a", "b", "sub", "m=2"], ["R1", "a", "b", "1k"]]
    assert spice.xcall(subs["top"].body[0]) == (["a", "b"], "sub")
    assert spice.params(subs["top"].body[0]) == {"m": "2"}
    assert spice.subckt_pins(text, "sub") == ["x", "y"]
    with pytest.raises(ValueError, match="no .subckt nope"):
        spice.subckt_pins(text, "nope")


def test_flatten_keeps_pins_and_drops_kept_calls():
    text = (".subckt leaf p q\nC1 p q 1f\nR1 p q vss rppd w=1u l=2u\n.ends leaf\n"
            ".subckt top a b\nXa a n leaf\nXb n b leaf\nXq a b quad\n.ends top\n.subckt quad a b\n.ends quad\n")
    flat = spice.flatten(text, "top", keep=("quad",))
    # a leaf's inner net (vss: not a pin of leaf) takes the call's path; top's own net n stays n
    assert flat.splitlines() == [".subckt top a b", "CXa_1 a n 1f", "RXa_1 a n Xa_vss rppd w=1u l=2u",
                                 "CXb_1 n b 1f", "RXb_1 n b Xb_vss rppd w=1u l=2u", ".ends top"]


@pytest.mark.parametrize("tok,v", [("0.7281f", 0.7281e-15), ("269.341", 269.341), ("2MEG", 2e6), ("1.5u", 1.5e-6),
                                   ("-3n", -3e-9), ("4k", 4e3)])
def test_values(tok, v):
    assert spice.value(tok) == pytest.approx(v, rel=1e-12)


def test_bad_value_and_microns():
    with pytest.raises(ValueError):
        spice.value("1x")
    assert spice.microns("603.77u") == 603.77 and spice.microns("40U") == 40.0
    assert spice.microns("2e-6") == pytest.approx(2.0)
    assert spice.net_of("n1a.n12") == "n1a" and spice.net_of("n1a") == "n1a"
