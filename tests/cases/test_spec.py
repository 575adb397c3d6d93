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


ALL = [(b, c, t) for b in ("vco_x", "vco_xdb") for c in ("tt", "ss", "ff") for t in (-40, 27, 125)]


def everywhere(row, value, view="post"):
    return [{"row": row, "block": b, "corner": c, "temp": t, "view": view, "value": value} for b, c, t in ALL]


def test_nothing_measured_lists_every_binding_row_and_every_stretch_row():
    """Binding rows stand until met; a stretch row gates nothing but stands as not built
    until it is measured at all."""
    _, unmet = spec.report([])
    assert [u["id"] for u in unmet] == list(range(1, 11))
    _, unmet = spec.report([{**TT, "row": 7, "value": -90.0}])     # measured (and missing): out
    assert 7 not in [u["id"] for u in unmet]


def test_a_met_row_leaves_the_list_and_a_miss_stays_with_its_value():
    meas = everywhere(3, 4e-3) + [{"row": 6, "block": b, "view": "layout", "value": 0.2e-6 * (1 + EPS)}
                                  for b in ("vco_x", "vco_xdb")]
    text, unmet = spec.report(meas)
    ids = [u["id"] for u in unmet]
    assert 3 not in ids and 6 in ids
    why = next(u["why"] for u in unmet if u["id"] == 6)
    assert "0.2 mm2" in why and why.startswith("FAILS at 2 of 2")


def test_a_sign_flipped_current_stays_in_the_list():
    meas = everywhere(3, 4e-3)
    meas[0]["value"] = -4.7e-3
    _, unmet = spec.report(meas)
    why = next(u["why"] for u in unmet if u["id"] == 3)
    assert why.startswith("FAILS at 1 of 18") and "not a valid figure" in why


def test_tuning_needs_every_corner_temperature_variant_and_post_layout():
    r = ROWS[1]
    assert r["need"] == {"blocks": ["vco_x", "vco_xdb"], "corners": ["tt", "ss", "ff"],
                         "temps": [-40, 27, 125], "view": "post"}
    good = [19.5e9, 22.5e9]
    assert spec.evaluate(r, everywhere(1, good))[0]
    assert not spec.evaluate(r, everywhere(1, good, view="pre"))[0]
    assert not spec.evaluate(r, everywhere(1, good)[1:])[0]                  # one condition missing
    assert not spec.evaluate(r, [m for m in everywhere(1, good) if m["block"] == "vco_x"])[0]
    narrow = everywhere(1, good)
    narrow[5]["value"] = [20.5e9, 22.5e9]
    met, why = spec.evaluate(r, narrow)
    assert not met and "FAILS at 1 of 18" in why and "worst 20.5-22.5 GHz at vco_x/ss/125 C/post" in why


def test_current_needs_every_corner_and_temperature_and_area_every_variant():
    assert ROWS[3]["need"] == ROWS[1]["need"]
    assert ROWS[2]["need"]["blocks"] == ROWS[6]["need"]["blocks"] == ["vco_x", "vco_xdb"]


def test_a_measured_failing_row_is_never_reported_as_only_unmeasured():
    met, why = spec.evaluate(ROWS[1], [{**TT, "row": 1, "corner": "ff", "value": [21.3e9, 22.4e9]}])
    assert not met and why.startswith("FAILS at 1 of 1 measured points; worst 21.3-22.4 GHz at vco_x/ff/27 C/post")
    assert "not yet measured at tt/-40 C" in why


def test_a_passing_row_reports_its_worst_margin():
    met, why = spec.evaluate(ROWS[3], everywhere(3, 4e-3)[:-1] + [everywhere(3, 9e-3)[-1]])
    assert met and "worst 9 mA at vco_xdb/ff/125 C/post (10.0% inside)" in why


def test_vco_x_startup_does_not_stand_in_for_xdb():
    assert not spec.evaluate(ROWS[4], [{**TT, "row": 4, "value": 2e-9}])[0]
