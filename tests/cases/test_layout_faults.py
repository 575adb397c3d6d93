"""Planted layout faults, each on a copy of the spine layout in its own run folder
(CI_RUN/faults/<fault>): each must cause the SPECIFIC failure of the step that is there
to catch it, and nothing else.

  tm2_spacing   TopMetal2 square 1 um beside the VCC lead   -> DRC: TM2.b and only TM2.b
  vtune_short   Metal2 bridge VTUNE - GND                   -> LVS fails, naming VTUNE and GND
  net_open      the VTUNE spine cut above its pin           -> LVS fails, naming VTUNE
  ring_deleted  guard ring removed (p+, contacts, Metal1;   -> ring check fails (encloses), while
                the coil left in its cell)                     the same copy is DRC-clean and
                                                               LVS-matched to the spine's CDL
"""
from __future__ import annotations

import klayout.db as kdb
import pytest
from conftest import CI_RUN, background, pool, result, waited

from deltatank import tools
from signoff import drc, faults, lvs, ringcheck

FAULTS = CI_RUN / "faults"
TOP = "vco_x"


def planted(spine, fault, **kw):
    return faults.plant_layout(fault, spine / "vco_x.gds", FAULTS / fault / "vco_x.gds", **kw)


@background("caught")
def _caught_job():
    """Plant the faults on the spine's layout once it exists, then their DRC / LVS runs
    (side by side with the other set-ups that follow the spine)."""
    spine = waited("spine")
    tm2, vt, ring, op = (planted(spine, f) for f in ("tm2_spacing", "vtune_short", "ring_deleted", "net_open"))
    cdl = spine / "vco_x.cdl"
    jobs = {
        "tm2_drc": lambda: drc.run(tm2, TOP, FAULTS / "tm2_spacing" / "drc"),
        "ring_drc": lambda: drc.run(ring, TOP, FAULTS / "ring_deleted" / "drc"),
        "vtune_lvs": lambda: lvs.run(vt, cdl, TOP, FAULTS / "vtune_short" / "lvs"),
        "ring_lvs": lambda: lvs.run(ring, cdl, TOP, FAULTS / "ring_deleted" / "lvs"),
        "open_lvs": lambda: lvs.run(op, cdl, TOP, FAULTS / "net_open" / "lvs"),
    }
    return pool(jobs, "planted layout faults: DRC and LVS of their copies")


@pytest.fixture(scope="module")
def caught(spine):
    return waited("caught")


def test_tm2_spacing_cut_is_caught_by_drc_as_TM2b_only(caught):
    r = result(caught, "tm2_drc")
    assert set(r["categories"]) == {"TM2.b"}, r["categories"]
    assert r["exit"] == 1


def test_vtune_shorted_to_ground_fails_lvs_naming_VTUNE_and_GND(caught):
    r = result(caught, "vtune_lvs")
    assert not r["match"]
    shorts = [p for p in r["problems"] if ": short:" in p]
    assert any("VTUNE" in p and "GND" in p for p in shorts), r["problems"]


def test_opened_net_fails_lvs_naming_the_net(caught):
    r = result(caught, "open_lvs")
    assert not r["match"], r
    assert r["problems"] and ": open: schematic pin net VTUNE " in r["problems"][0], r["problems"]
    assert not any(": short:" in p for p in r["problems"]), r["problems"]


def test_deleted_guard_ring_fails_the_ring_check_but_stays_drc_clean_and_lvs_matched(spine, caught):
    gds = FAULTS / "ring_deleted" / "vco_x.gds"
    rc = ringcheck.check(gds, TOP)
    tools.write_json(FAULTS / "ring_deleted" / "ringcheck.json", rc)
    assert not rc["ok"] and rc["failed"] == "encloses" and "p+" in rc["why"], rc
    d = result(caught, "ring_drc")
    assert d["errors"] == 0 and d["exit"] == 0, d["categories"]
    v = result(caught, "ring_lvs")
    assert v["match"] and v["deck"] is True, v["problems"]
    # the ring is gone from the top cell, and the coil is still its own subcell
    ly = kdb.Layout()
    ly.read(str(gds))
    assert ly.cell("vco_x_xfmr") is not None and ly.cell(TOP).child_cells() > 0
    assert ringcheck.check(spine / "vco_x.gds", TOP)["ok"]       # the spine's own ring passes


def test_an_unknown_fault_is_refused(spine):
    with pytest.raises(ValueError):
        faults.plant_layout("nope", spine / "vco_x.gds", FAULTS / "nope" / "vco_x.gds")
    assert not (FAULTS / "nope" / "vco_x.gds").exists()


@pytest.mark.parametrize("gap", [0.0, -1.0, 1.0025, "1"])
def test_a_bad_tm2_gap_is_refused_before_anything_is_written(spine, gap):
    out = FAULTS / "tm2_bad_gap" / "vco_x.gds"
    with pytest.raises(ValueError):
        faults.plant_layout("tm2_spacing", spine / "vco_x.gds", out, gap=gap)
    assert not out.exists()


def test_a_gap_for_another_fault_is_refused(spine):
    with pytest.raises(ValueError):
        faults.plant_layout("vtune_short", spine / "vco_x.gds", FAULTS / "gap_misuse" / "vco_x.gds", gap=1.0)
