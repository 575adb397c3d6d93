"""De-embedding (deltatank.pex.deembed): only capacitance the kit model holds is removed."""
from __future__ import annotations

import pytest

from deltatank import pex

# A kpex-like layout extraction: one varactor G1=A W=W G2=B, routing caps around it.
FULL = """\
.SUBCKT top A B W OTHER sub!
X$1 A W B sub! sg13_hv_svaricap w=9.74e-06 l=3e-07 Nx=10
Cext_1 A B 20f
Cext_2 A W 6f
Cext_3 A sub! 3f
Cext_4 B W 5f
Cext_5 W sub! 1f
Cext_6 A OTHER 2f
Cext_7 B sub! 0.5f
.ENDS top
"""
# The same device alone (kpex names its nets \\$n): G1-G2 16, G1-W 5, G2-W 4, G1-sub 1, W-sub 0.5,
# G2-sub 2 (more than the full extraction holds between B and sub!).
REF = """\
.SUBCKT top sub!
X$1 \\$1 \\$2 \\$3 sub! sg13_hv_svaricap w=9.74e-06 l=3e-07 Nx=10
Cext_1 \\$1 \\$3 16f
Cext_2 \\$1 \\$2 5f
Cext_3 \\$1 sub! 1f
Cext_4 \\$3 \\$2 4f
Cext_5 \\$2 sub! 0.5f
Cext_6 \\$3 sub! 2f
.ENDS top
"""


def _caps(text):
    out = {}
    for _, a, b, c in pex._caps(text):
        k = tuple(sorted((a, b)))
        out[k] = out.get(k, 0.0) + c
    return out


def test_only_held_pairs_are_removed():
    text, report = pex.deembed(FULL, REF, [pex.SVARICAP])
    c = _caps(text)
    assert c[("A", "B")] == pytest.approx(4.0)          # G1-G2: ck_g12 holds it
    assert c[("A", "W")] == pytest.approx(1.0)          # G1-W: mosvar holds it
    assert c[("B", "W")] == pytest.approx(1.0)
    assert c[("A", "sub!")] == pytest.approx(3.0)       # G1-bn: not held, stays
    assert c[("B", "sub!")] == pytest.approx(0.5)
    assert c[("W", "sub!")] == pytest.approx(1.0)       # W-bn: the junction is not kpex's W-sub!
    assert c[("A", "OTHER")] == pytest.approx(2.0)      # not between the device's terminals


def test_report_says_what_was_removed_and_where_the_model_holds_it():
    _, report = pex.deembed(FULL, REF, [pex.SVARICAP])
    rows = {r["pair"]: r for r in report}
    assert set(rows) == {"A-B", "A-W", "B-W", "A-sub!", "W-sub!", "B-sub!"}
    ab = rows["A-B"]
    assert (ab["roles"], ab["in_devices_fF"], ab["removed_fF"]) == ("G1-G2", 16.0, 16.0)
    assert "sg13g2_svaricaphv_mod.lib:85" in ab["held_by"] and "ck_g12" in ab["held_by"]
    assert rows["A-W"]["roles"] == "G1-W" and ":73" in rows["A-W"]["held_by"]
    assert rows["B-W"]["roles"] == "G2-W" and ":76" in rows["B-W"]["held_by"]
    for pair, roles in (("A-sub!", "G1-bn"), ("B-sub!", "G2-bn"), ("W-sub!", "W-bn")):
        r = rows[pair]
        assert r["roles"] == roles and r["removed_fF"] == 0.0 and r["held_by"] is None
        assert r["why_kept"]
    assert rows["B-sub!"]["in_devices_fF"] == pytest.approx(2.0)
    table = pex.deembed_table(report)
    assert "ck_g12" in table and "kept" in table


def test_the_pair_list_decides():
    """A model that held gate-to-substrate would have it removed (never below zero)."""
    held = pex.HeldCaps(model="sg13_hv_svaricap", pcell="SVaricap", roles=("G1", "W", "G2", "bn"),
                        held={("G2", "bn"): "test"})
    text, report = pex.deembed(FULL, REF, [held])
    c = _caps(text)
    assert c[("B", "sub!")] == pytest.approx(0.0)       # 2 fF held, 0.5 fF there: clipped at 0
    assert c[("A", "B")] == pytest.approx(20.0)
    assert {r["pair"]: r["removed_fF"] for r in report}["B-sub!"] == pytest.approx(0.5)


def test_device_count_mismatch_is_refused():
    with pytest.raises(ValueError, match="other devices"):
        pex.deembed(FULL, REF.replace("Nx=10", "Nx=8"), [pex.SVARICAP])


def test_kit_lines_quoted_are_the_kit_lines(kit_root):
    """The file:line each held pair cites holds that element in the installed kit."""
    lib = kit_root / "libs.tech" / "ngspice" / "models" / "sg13g2_svaricaphv_mod.lib"
    lines = lib.read_text().splitlines()
    assert lines[27 - 1].split()[:6] == [".subckt", "sg13_hv_svaricap", "G1", "W", "G2", "bn"]
    assert lines[73 - 1].split()[:4] == ["nmvcap1", "G1", "bi1", "W0"]
    assert lines[76 - 1].split()[:4] == ["nmvcap2", "G2", "bi2", "W0"]
    assert lines[79 - 1].split()[:3] == ["rww", "W", "W0"]
    assert lines[80 - 1].split()[:3] == ["dsubw", "W1", "W"]
    assert lines[85 - 1].split()[:3] == ["ck_g12", "G1", "G2a"]
    assert lines[86 - 1].split()[:3] == ["rk", "G2a", "G2"]
    assert "cfrl" in lines[118 - 1] and "cfrw" in lines[119 - 1]
    # nothing in the subckt joins a gate to bn
    body = lines[27:lines.index(".ends sg13_hv_svaricap")]
    for l in body:
        t = l.split()
        if t and t[0][0].lower() in "crdn" and not t[0].startswith("."):
            assert not ({"G1", "G2"} & set(t[1:3]) and "bn" in t[1:3]), l
