"""Planted faults, each on a copy in its own run folder: CI fails unless the step that
must catch it does."""

import pytest
from conftest import CI_RUN

from blocks.vco_x import bench
from deltatank import sizes
from signoff import drc, faults, lvs, ringcheck

FAULTS = CI_RUN / "faults"


def planted(spine, fault):
    return faults.plant_layout(fault, spine / "vco_x.gds", FAULTS / fault / "vco_x.gds")


def test_tm2_spacing_cut_is_caught_by_drc(spine):
    r = drc.run(planted(spine, "tm2_spacing"), "vco_x", FAULTS / "tm2_spacing" / "drc")
    assert r["errors"] > 0 and any(k.startswith("TM2") for k in r["categories"]), r["categories"]


def test_vtune_shorted_to_ground_is_caught_by_lvs(spine):
    r = lvs.run(planted(spine, "vtune_short"), spine / "vco_x.cdl", "vco_x", FAULTS / "vtune_short" / "lvs")
    assert not r["match"]


def test_deleted_guard_ring_is_caught_by_the_ring_check(spine):
    assert not ringcheck.check(planted(spine, "ring_deleted"), "vco_x")["ok"]


def test_quarter_size_tail_is_caught_by_the_startup_check(kit_root):
    t = sizes.load("vco_x")["tail"]
    r = bench.bench(FAULTS / "tail_quarter", overrides={"tail.mt_w": t["mt_w"] / 4})
    assert not r["ok"]
    assert any("no oscillation" in e or "amplitude" in e for e in r["errors"]), r["errors"]


def test_an_unknown_fault_is_refused(spine):
    with pytest.raises(ValueError):
        faults.plant_layout("nope", spine / "vco_x.gds", FAULTS / "nope" / "vco_x.gds")
