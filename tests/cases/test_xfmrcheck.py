"""The transformer model against the stored field solve (signoff/xfmrcheck.py), and the
gate's edges.

  * the stored field solve (tests/cases/em_vco_x_xfmr.json, from ``make em``) belongs to
    the geometry drawn today: its hash is the drawing's; a drawing 0.5 um larger has
    another hash and the check fails "geometry";
  * the check measures every figure (L1, L2, k, R1, R2, Q1, Q2) against the field solve
    with the tolerances of spec [xfmr]; whether the model meets them is the check's
    verdict, which stands in the unmet list when it misses (spec/deliverables.toml
    xfmr_model) -- this file proves the check can pass and fail, not that it passes;
  * the comparison's edges: each figure 1e-4 inside its tolerance passes, 1e-4 past it
    fails, on both sides; R at 0.5x and 2x the field fails; k with its sign (a secondary
    wound the other way round, simulated, fails).
"""
from __future__ import annotations

import dataclasses
import json

import pytest
from conftest import CI_RUN, background, waited

from deltatank import coil, spec
from signoff import xfmrcheck

BLOCK = "vco_x"
OUT = CI_RUN / "xfmrcheck"
# made-up field figures for the comparison's edge cases (near the vco_x transformer's)
FIELD = {"L1": 190e-12, "L2": 250e-12, "k": 0.65, "R1": 1.6, "R2": 2.3, "Q1": 15.7, "Q2": 14.3}


@background("result")
def _check_job():
    r = xfmrcheck.check(BLOCK, OUT)
    (OUT / "xfmrcheck.json").write_text(json.dumps(r, indent=1, default=str))
    return r


@pytest.fixture(scope="module")
def result():
    return waited("result")


def test_stored_field_solve_is_of_the_drawn_geometry(result):
    stored = json.loads(xfmrcheck.field_path(BLOCK).read_text())
    assert result["hash"] == stored["hash"], "the transformer changed since make em: run it again"


def test_a_changed_drawing_fails_the_geometry_gate(monkeypatch):
    xf = xfmrcheck.em_transformer(BLOCK)
    bigger = dataclasses.replace(xf, od1=xf.od1 + 0.5)
    assert xfmrcheck.geometry_hash(bigger) != xfmrcheck.geometry_hash(xf)
    monkeypatch.setattr(xfmrcheck, "em_transformer", lambda block: bigger)
    r = xfmrcheck.check(BLOCK, OUT / "changed")
    assert not r["ok"] and r["failed"] == "geometry" and "make em" in r["why"], r


def test_the_check_measures_every_figure(result):
    lim = xfmrcheck.limits()["tol"]
    rows = {r["figure"]: r for r in result["rows"]}
    assert set(rows) == set(xfmrcheck.FIGURES) == {"L1", "L2", "k", "R1", "R2", "Q1", "Q2"}
    stored = xfmrcheck.load_field(xfmrcheck.field_path(BLOCK), xfmrcheck.limits()["freq"])
    for f, r in rows.items():
        assert r["tol"] == lim[f] and r["field"] == stored[f], r
        assert r["rel"] == pytest.approx(r["model"] / r["field"] - 1) and r["ok"] == (abs(r["rel"]) <= lim[f]), r
        assert f"{f}: model" in result["why"]
    # Q is w L / R of the same two-port, not a figure of its own making
    w = 2 * 3.141592653589793 * result["freq"]
    assert rows["Q1"]["model"] == pytest.approx(w * rows["L1"]["model"] / rows["R1"]["model"], rel=1e-9)
    assert result["ok"] == all(r["ok"] for r in rows.values())
    assert (OUT / "xfmrcheck.json").is_file()


def test_the_limits_are_what_was_asked():
    """Issue 6 asked 3 % on L and k; R and Q carry the field solve's stated 35 %."""
    lim = xfmrcheck.limits()["tol"]
    assert lim == {"L1": 0.03, "L2": 0.03, "k": 0.03, "R1": 0.35, "R2": 0.35, "Q1": 0.35, "Q2": 0.35}


@pytest.mark.parametrize("figure", xfmrcheck.FIGURES)
@pytest.mark.parametrize("sign", [-1, 1], ids=["low", "high"])
def test_each_figure_at_the_edge_of_its_tolerance(figure, sign):
    tol = xfmrcheck.limits()["tol"]
    field = FIELD
    for step, ok in ((-1e-4, True), (1e-4, False)):
        model = dict(field)
        model[figure] = field[figure] * (1 + sign * (tol[figure] + step))
        rows = {r["figure"]: r for r in xfmrcheck.compare(model, field, tol)}
        assert rows[figure]["ok"] is ok, (figure, sign, step, rows[figure])
        assert all(r["ok"] for f, r in rows.items() if f != figure)


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("figure", ["R1", "R2"])
def test_r_at_half_or_twice_the_field_fails(figure, factor):
    rows = {r["figure"]: r for r in xfmrcheck.compare({**FIELD, figure: FIELD[figure] * factor}, FIELD,
                                                      xfmrcheck.limits()["tol"])}
    assert not rows[figure]["ok"]


def test_k_compares_with_its_sign_and_nonsense_fails():
    tol = xfmrcheck.limits()["tol"]
    rows = {r["figure"]: r for r in xfmrcheck.compare({**FIELD, "k": -0.65}, FIELD, tol)}
    assert not rows["k"]["ok"]
    rows = {r["figure"]: r for r in xfmrcheck.compare({**FIELD, "L1": float("nan")}, FIELD, tol)}
    assert not rows["L1"]["ok"]
    rows = {r["figure"]: r for r in xfmrcheck.compare(FIELD, {**FIELD, "R2": 0.0}, tol)}
    assert not rows["R2"]["ok"]


def test_a_secondary_wound_the_other_way_fails_k(kit_root, result):
    """The model with s1 and s2 swapped, simulated as the check simulates it: its k turns
    negative and the k row fails, while L1 and L2 are unchanged."""
    xf = xfmrcheck.em_transformer(BLOCK)
    name = f"{BLOCK}_xfmr_em"
    text = coil.spice_model(xf, name, caps=coil.model_caps(xf, bridges=True), bridges=True)
    text += f"\n.subckt reversed p1 p2 pc s1 s2 sub\nX1 p1 p2 pc s2 s1 sub {name}\n.ends reversed\n"
    rev = xfmrcheck.twoport(text, "reversed", result["freq"], OUT / "reversed")
    fwd = {r["figure"]: r["model"] for r in result["rows"]}
    assert rev["k"] == pytest.approx(-fwd["k"], rel=1e-6) and rev["L1"] == pytest.approx(fwd["L1"], rel=1e-6)
    field = {r["figure"]: r["field"] for r in result["rows"]}
    rows = {r["figure"]: r for r in xfmrcheck.compare(rev, field, xfmrcheck.limits()["tol"])}
    assert not rows["k"]["ok"] and rows["k"]["rel"] < -1


def test_a_field_file_without_the_frequency_is_refused(tmp_path):
    p = tmp_path / "f.json"
    p.write_text(json.dumps({"hash": "x", "results": [{"freq": 5e9, "L1": 1}]}))
    with pytest.raises(ValueError, match="no field solve at 21 GHz"):
        xfmrcheck.load_field(p, 21e9)
