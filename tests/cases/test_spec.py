"""The specification table holds every row of the brief, and the checker lists every
binding row that is not met or not measured."""
from deltatank import spec

TT = {"block": "vco_x", "corner": "tt", "temp": 27, "view": "post"}


def test_table_holds_the_briefs_six_binding_and_four_stretch_rows():
    rows = spec.table()
    assert [r["id"] for r in rows] == list(range(1, 11))
    assert sum(r["kind"] == "binding" for r in rows) == 6
    for r in rows:
        assert r["text"] and r["bench"] and "unit" in r and "limit" in r
        if "revised" in r:   # at most a factor of 2, with a written reason
            assert r["revised"]["reason"]
            assert 0.5 <= abs(r["revised"]["limit"] / r["limit"]) <= 2


def test_nothing_measured_lists_all_six_binding_rows():
    _, unmet = spec.report([])
    assert [u["id"] for u in unmet] == [1, 2, 3, 4, 5, 6]


def test_a_met_row_leaves_the_list_and_a_miss_stays_with_its_value():
    meas = [{**TT, "row": 3, "value": 4e-3}, {"row": 6, "block": "vco_x", "view": "layout", "value": 0.3e-6}]
    text, unmet = spec.report(meas)
    ids = [u["id"] for u in unmet]
    assert 3 not in ids and 6 in ids
    assert "0.3 mm2" in next(u["why"] for u in unmet if u["id"] == 6)
    assert "UNMET LIST" in text


def test_tuning_needs_every_corner_and_post_layout():
    rows = {r["id"]: r for r in spec.table()}
    tt_only = [{**TT, "row": 1, "value": [19.5e9, 22.5e9]}]
    assert not spec.evaluate(rows[1], tt_only)[0]
    pre = [{**TT, "row": 1, "view": "pre", "corner": c, "value": [19.5e9, 22.5e9]} for c in ("tt", "ss", "ff")]
    assert not spec.evaluate(rows[1], pre)[0]
    post = [{**TT, "row": 1, "corner": c, "value": [19.5e9, 22.5e9]} for c in ("tt", "ss", "ff")]
    assert spec.evaluate(rows[1], post)[0]
    narrow = post[:2] + [{**TT, "row": 1, "corner": "ff", "value": [20.5e9, 22.5e9]}]
    assert not spec.evaluate(rows[1], narrow)[0]


def test_vco_x_startup_does_not_stand_in_for_xdb():
    rows = {r["id"]: r for r in spec.table()}
    assert not spec.evaluate(rows[4], [{**TT, "row": 4, "value": 2e-9}])[0]
