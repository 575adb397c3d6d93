"""The post-layout netlist holds no floating node: the transformer model's substrate pin
sits on the net the coils' substrate terminals extracted to (GND, tied by the guard ring),
not on a ``sub!`` that ngspice makes a local node of the parasitic subckt.  The check
(deltatank.pex.floating_nodes) catches a planted floating pin, and the pex step refuses a
netlist that has one."""
import pytest

from deltatank import netlist, pex
from signoff import pex as signoff_pex

COILS = [pex.Device("X$28", "inductor2", ("OUTP", "OUTN", "GND"), {}),
         pex.Device("X$29", "inductor2", ("VG1", "VG2", "GND"), {}),
         pex.Device("X$30", "inductor3", ("OUTP", "VCC", "OUTN", "GND"), {})]
MAP = pex.transformer_map("vco_x_xfmr", ("OUTP", "OUTN", "VCC"), ("VG1", "VG2"))


def post(spine) -> str:
    return (spine / "pex" / "vco_x_post.spice").read_text()


def test_the_post_layout_netlist_has_no_floating_node(spine):
    text = post(spine)
    assert pex.floating_nodes(text, "vco_x") == []
    xtr = [l for l in text.splitlines() if l.startswith("XTR1 ")]
    assert xtr == ["XTR1 OUTP OUTN VCC VG1 VG2 GND vco_x_xfmr"], xtr
    assert "sub!" not in text.split(".SUBCKT vco_x_pex")[1]


def test_the_pre_layout_netlist_has_no_floating_node(tmp_path):
    dut = netlist.write("vco_x", "sim", tmp_path / "vco_x.spice")
    assert pex.floating_nodes(dut.read_text(), "vco_x") == []


def test_the_model_substrate_left_on_sub_bang_is_caught(spine):
    """The netlist as it was before issue 14: the model's substrate on sub!, a node no
    other line of the parasitic subckt names."""
    text = post(spine).replace("XTR1 OUTP OUTN VCC VG1 VG2 GND vco_x_xfmr", "XTR1 OUTP OUTN VCC VG1 VG2 sub! vco_x_xfmr")
    assert pex.floating_nodes(text, "vco_x") == ["xpex.sub!"]


TOY = """.subckt m a b sub
R1 a b 1k
C1 a sub 1f
.ends m
.subckt top p q
X1 p n1 {sub} m
R2 n1 q 1k
Cext_1 lone p 1f
{extra}
.ends top
"""


@pytest.mark.parametrize("sub, extra, want", [
    ("0", "", []),                           # substrate on ground
    ("q", "", []),                           # on a pin
    ("s!", "", ["s!"]),                      # on a local node that only caps reach
    ("0", "R3 n1 dangle 1k\nC2 dangle 0 1f", []),       # a DC path to n1: anchored
    ("0", "C3 n2 p 1f\nXM1 n2 n2 n2 n2 sg13_lv_nmos w=1u l=0.13u", ["n2"]),   # a device only caps reach
    ("0", "X2 n3 0 cap_cmim w=1u l=1u", ["n3"]),         # a MIM cap's plate alone
])
def test_the_floating_node_check_at_its_edges(sub, extra, want):
    assert pex.floating_nodes(TOY.format(sub=sub, extra=extra), "top") == want


def test_the_transformer_takes_the_coils_substrate_net():
    lines = MAP(COILS)
    assert lines[-1] == "XTR1 OUTP OUTN VCC VG1 VG2 GND vco_x_xfmr"
    other = COILS[:2] + [pex.Device("X$30", "inductor3", ("OUTP", "VCC", "OUTN", "sub!"), {})]
    with pytest.raises(ValueError, match="different nets"):
        MAP(other)


def test_the_pex_step_refuses_a_floating_node(monkeypatch, spine):
    kpex_text = (spine / "pex" / "kpex" / "vco_x__vco_x" / "vco_x_k25d_pex_netlist.spice").read_text()
    ref_text = (spine / "pex" / "kpex_devices" / "vco_x_devices__vco_x" / "vco_x_k25d_pex_netlist.spice").read_text()
    text, _ = signoff_pex.post_netlist(kpex_text, ref_text)
    assert text == post(spine)
    bad = lambda *a, **k: lambda coils: ["XTR1 OUTP OUTN VCC VG1 VG2 sub! vco_x_xfmr"]
    monkeypatch.setattr(pex, "transformer_map", bad)
    with pytest.raises(ValueError, match=r"floating nodes .*xpex\.sub!"):
        signoff_pex.post_netlist(kpex_text, ref_text)
