"""The specification table holds every row of the brief; each kind of check fails just past
its limit (each side) and passes just inside; the checker lists every binding row that is
not met or not measured."""
import copy

import pytest

from deltatank import spec

TT = {"block": "vco_x", "corner": "tt", "temp": 27, "view": "post"}
EPS = 1e-4
ROWS = {r["id"]: r for r in spec.table()}


def test_table_holds_the_briefs_six_binding_and_four_stretch_rows():
    rows = spec.table()
    assert [r["id"] for r in rows] == list(range(1, 11))
    assert sum(r["kind"] == "binding" for r in rows) == 6
    assert [r["limit"] for r in rows if r["kind"] == "binding"] == [[20e9, 22e9], -100.0, 10e-3, 20e-9, True, 0.2e-6]
    for r in rows:
        assert r["text"] and r["bench"] and "unit" in r and "limit" in r
        if "revised" in r:   # at most a factor of 2, with a written reason
            assert r["revised"]["reason"]
            assert 0.5 <= abs(r["revised"]["limit"] / r["limit"]) <= 2


@pytest.mark.parametrize("rid", [r["id"] for r in spec.table() if r["check"] == "max"])
def test_max_rows_pass_at_the_limit_and_fail_just_past(rid):
    r = ROWS[rid]
    lim = spec.limit(r)
    past = lim + EPS * abs(lim)
    assert spec.passes(r, lim)
    assert spec.passes(r, lim - EPS * abs(lim))
    assert not spec.passes(r, past)


def test_a_min_check_passes_at_the_limit_and_fails_just_below():
    r = dict(copy.deepcopy(ROWS[3]), check="min")
    assert spec.passes(r, 10e-3) and spec.passes(r, 10e-3 * (1 + EPS))
    assert not spec.passes(r, 10e-3 * (1 - EPS))


def test_phase_noise_more_negative_is_better():
    r = ROWS[2]
    assert spec.passes(r, -100.0) and spec.passes(r, -130.0)
    assert not spec.passes(r, -99.99)


@pytest.mark.parametrize("value", [-4.7e-3, 0.0, None])
def test_a_negative_zero_or_missing_current_fails(value):
    assert not spec.passes(ROWS[3], value)


@pytest.mark.parametrize("rid", [3, 4, 6])
def test_physical_magnitudes_reject_a_flipped_sign(rid):
    r = ROWS[rid]
    assert r.get("positive")
    assert spec.passes(r, 0.5 * spec.limit(r)) and not spec.passes(r, -0.5 * spec.limit(r))


def test_covers_low_edge():
    r = ROWS[1]
    assert spec.passes(r, [20e9, 22.5e9])
    assert not spec.passes(r, [20e9 * (1 + EPS), 22.5e9])


def test_covers_high_edge():
    r = ROWS[1]
    assert spec.passes(r, [19.5e9, 22e9])
    assert not spec.passes(r, [19.5e9, 22e9 * (1 - EPS)])


def test_covers_refuses_a_swapped_range():
    assert not spec.passes(ROWS[1], [22.5e9, 19.5e9])


@pytest.mark.parametrize("value, ok", [(True, True), (False, False), (1, False), (None, False)])
def test_a_true_check_passes_only_on_true(value, ok):
    assert spec.passes(ROWS[5], value) is ok


def test_a_revised_limit_is_used_and_printed_beside_the_briefs():
    r = copy.deepcopy(ROWS[3])
    r["revised"] = {"limit": 12e-3, "reason": "hand analysis"}
    assert spec.passes(r, 11e-3) and not spec.passes(r, 12e-3 * (1 + EPS))
    text, _ = spec.report([{**TT, "row": 3, "value": 11e-3}], [r if x["id"] == 3 else x for x in spec.table()])
    assert "12 mA (brief 10 mA: hand analysis)" in text


def test_nothing_measured_lists_all_six_binding_rows():
    _, unmet = spec.report([])
    assert [u["id"] for u in unmet] == [1, 2, 3, 4, 5, 6]


def test_a_met_row_leaves_the_list_and_a_miss_stays_with_its_value():
    meas = [{**TT, "row": 3, "value": 4e-3},
            {"row": 6, "block": "vco_x", "view": "layout", "value": 0.2e-6 * (1 + EPS)}]
    text, unmet = spec.report(meas)
    ids = [u["id"] for u in unmet]
    assert 3 not in ids and 6 in ids
    assert "0.2 mm2" in next(u["why"] for u in unmet if u["id"] == 6)
    assert "FAILS" in next(u["why"] for u in unmet if u["id"] == 6)
    assert "UNMET LIST" in text


def test_a_sign_flipped_current_stays_in_the_list():
    _, unmet = spec.report([{**TT, "row": 3, "value": -4.7e-3}])
    assert 3 in [u["id"] for u in unmet]


def test_tuning_needs_every_corner_and_post_layout():
    tt_only = [{**TT, "row": 1, "value": [19.5e9, 22.5e9]}]
    assert not spec.evaluate(ROWS[1], tt_only)[0]
    pre = [{**TT, "row": 1, "view": "pre", "corner": c, "value": [19.5e9, 22.5e9]} for c in ("tt", "ss", "ff")]
    assert not spec.evaluate(ROWS[1], pre)[0]
    post = [{**TT, "row": 1, "corner": c, "value": [19.5e9, 22.5e9]} for c in ("tt", "ss", "ff")]
    assert spec.evaluate(ROWS[1], post)[0]
    narrow = post[:2] + [{**TT, "row": 1, "corner": "ff", "value": [20.5e9, 22.5e9]}]
    assert not spec.evaluate(ROWS[1], narrow)[0]


def test_vco_x_startup_does_not_stand_in_for_xdb():
    assert not spec.evaluate(ROWS[4], [{**TT, "row": 4, "value": 2e-9}])[0]
