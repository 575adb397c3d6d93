"""The vco_x spine, end to end on the real views: netlist -> simulation -> layout -> DRC ->
LVS -> substrate-ring check -> PEX -> post-layout simulation -> report."""
from pathlib import Path

from conftest import load

from deltatank import spec

TMAX = spec.limits()["bench"]["vco_x"]["tmax"]


def test_drc_full_deck_has_zero_errors(spine):
    r = load(spine / "drc" / "drc.json")
    assert r["errors"] == 0, r["categories"]


def test_lvs_matches_pins_nets_and_device_sizes(spine):
    r = load(spine / "lvs" / "lvs.json")
    assert r["match"], r["problems"]


def test_substrate_ring_encloses_the_tank(spine):
    r = load(spine / "ringcheck.json")
    assert r["ok"], r["why"]


def test_pre_layout_bench_oscillates_settles_and_converges_in_tmax(spine):
    r = load(spine / "pre" / "results.json")
    assert r["ok"], r["errors"]
    assert all("tmax_check" in p for p in r["points"] if p["tmax"] == TMAX)
    assert all(p["settle"] is not None for p in r["points"])


def test_post_layout_bench_oscillates_near_the_pre_layout_figures(spine):
    pre, post = load(spine / "pre" / "results.json"), load(spine / "post" / "results.json")
    assert post["ok"], post["errors"]
    # extraction only adds capacitance: the frequency drops, but by parasitics, not by a mode change
    assert 0.85 * pre["f_min"] < post["f_min"] <= pre["f_min"] * 1.001
    assert 0.85 * pre["f_max"] < post["f_max"] <= pre["f_max"] * 1.001


def test_report_shows_pre_and_post_and_the_unmet_list(spine):
    md = (spine / "report.md").read_text()
    assert "| hand | pre-layout | post-layout |" in md and "not run" not in md
    assert "UNMET LIST" in md and "## Post-layout at the extreme corners and temperatures" in md
    measured = load(spine / "measured.json")
    _, unmet = spec.report(measured)
    ids = {u["id"] for u in unmet}
    # not built yet, so they must stand in the list: XDB start-up, divider, and tuning,
    # phase noise, current and area, which need the XDB variant too
    assert {1, 2, 3, 4, 5, 6} <= ids
    assert {m["row"] for m in measured} >= {1, 2, 3, 4, 6, 7, 10}
    assert "## Phase noise by impulse sensitivity (post-layout, short form" in md


def test_rows_are_measured_at_typical_and_two_extreme_corners(spine):
    """The post-layout bench runs at tt and at the extreme corners ss and ff (make's
    corners step), and tt at -40 and 125 C (its temps step); rows 1 and 3 carry an entry
    from each, with the bench's own figures, and a run whose gates failed says so in its
    entry."""
    measured = load(spine / "measured.json")
    runs_ = (("tt", 27, "post"), ("ss", 27, "post_ss"), ("ff", 27, "post_ff"),
             ("tt", -40, "post_tt_-40"), ("tt", 125, "post_tt_125"))
    for corner, temp, folder in runs_:
        r = load(spine / folder / "results.json")
        assert r["corner"] == corner and r["temp"] == temp
        for row, value in ((1, [r["f_min"], r["f_max"]] if r["f_min"] else None), (3, r["i_core"])):
            hits = [m for m in measured if m["row"] == row and m["view"] == "post" and m["corner"] == corner
                    and m["temp"] == temp]
            assert len(hits) == 1 and hits[0]["value"] == value, (row, corner, temp, hits)
            assert ("note" in hits[0]) == (not r["ok"]), hits[0]
    # each run really ran its own kit sections and temperature (not tt/27's again)
    for corner, temp, folder in runs_[1:]:
        r = load(spine / folder / "results.json")
        deck = (Path(r["points"][0]["dir"]) / "tb_startup.spice").read_text()
        assert f".lib cornerHBT.lib {spec.limits()['corners'][corner]['hbt']}" in deck
        assert f".option temp={temp:g} tnom=27" in deck
