"""One description, two views: the simulation netlist and the CDL carry the same devices
with the same sizes, and a size change reaches both."""
import re

import pytest

from deltatank import netlist

SCALE = {"sim": 1e6, "cdl": 1.0}   # sim sizes in metres, CDL in um


def devices(text: str, mode: str) -> dict:
    """name -> (model, {size params in um}) from the vco_x subckt body."""
    body = text[text.index(".subckt vco_x "):]
    out = {}
    for line in body.splitlines()[1:]:
        if not line or line.startswith(("*", ".")):
            continue
        name, *rest = line.split()
        if mode == "sim":
            name = name[1:]            # XQ1A -> Q1A
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        model = [t for t in rest if "=" not in t][-1]
        size = {}
        for k in ("w", "l", "Nx", "ng"):
            if k in params:
                v = float(params[k].rstrip("u"))
                size[k] = round(v * SCALE[mode], 6) if k in ("w", "l") else int(v)
        out[name] = (model, size)
    return out


def test_sim_and_cdl_hold_the_same_devices_and_sizes():
    sim, cdl = devices(netlist.render("vco_x", "sim"), "sim"), devices(netlist.render("vco_x", "cdl"), "cdl")
    coils = {"L1", "L2", "L3"}
    assert set(sim) - {"L1"} == set(cdl) - coils
    for name in set(sim) - {"L1"}:
        assert sim[name] == cdl[name], name


def test_a_size_change_reaches_both_views():
    for mode in ("sim", "cdl"):
        d = devices(netlist.render("vco_x", mode, {"tail.mt_w": 20.0}), mode)
        assert d["MT"][1]["w"] == 20.0


def test_cdl_carries_the_three_coils():
    """P-S-P: the outer primary ring with the centre tap, the secondary, and the inner
    primary ring in parallel with the outer one (same end nets)."""
    cdl = netlist.render("vco_x", "cdl")
    assert re.search(r"^L1 OUTP VCC OUTN GND inductor3 ", cdl, re.M)
    assert re.search(r"^L2 VG1 VG2 GND inductor ", cdl, re.M)
    assert re.search(r"^L3 OUTP OUTN GND inductor ", cdl, re.M)
    assert len(re.findall(r"^L\d", cdl, re.M)) == 3


@pytest.mark.parametrize("block, mode, override", [("nope", "sim", None), ("vco_x", "spef", None),
                                                   ("vco_x", "sim", {"tail.nope": 1})])
def test_bad_input_is_refused(block, mode, override):
    with pytest.raises(ValueError):
        netlist.render(block, mode, override)
