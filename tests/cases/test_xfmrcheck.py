"""The transformer model against the stored field solve (signoff/xfmrcheck.py), and the
gate's edges.

  * the stored field solve (tests/cases/em_vco_x_xfmr.json, from ``make em``) belongs to
    the geometry drawn today: its hash is the drawing's; a drawing 0.5 um larger has
    another hash and the check fails "geometry";
  * the model's L1, L2, k within spec [xfmr] l_tol / k_tol of the field solve, R1 and R2
    within r_tol (the stated uncertainty);
  * the comparison's edges: each figure 1e-4 inside its tolerance passes, 1e-4 past it
    fails, on both sides.
"""
from __future__ import annotations

import dataclasses
import json

import pytest
from conftest import CI_RUN

from deltatank import coil, spec
from signoff import xfmrcheck

BLOCK = "vco_x"
OUT = CI_RUN / "xfmrcheck"


@pytest.fixture(scope="module")
def result():
    r = xfmrcheck.check(BLOCK, OUT)
    (OUT / "xfmrcheck.json").write_text(json.dumps(r, indent=1, default=str))
    return r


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


def test_model_meets_the_field_solve(result):
    lim = xfmrcheck.limits()["tol"]
    assert result["ok"], result["why"]
    rows = {r["figure"]: r for r in result["rows"]}
    assert set(rows) == set(xfmrcheck.FIGURES)
    for f, r in rows.items():
        assert r["tol"] == lim[f] and abs(r["rel"]) <= lim[f], r


@pytest.mark.parametrize("figure", xfmrcheck.FIGURES)
@pytest.mark.parametrize("sign", [-1, 1], ids=["low", "high"])
def test_each_figure_at_the_edge_of_its_tolerance(figure, sign):
    tol = xfmrcheck.limits()["tol"]
    field = {"L1": 190e-12, "L2": 250e-12, "k": 0.65, "R1": 1.6, "R2": 2.3}
    for step, ok in ((-1e-4, True), (1e-4, False)):
        model = dict(field)
        model[figure] = field[figure] * (1 + sign * (tol[figure] + step))
        rows = {r["figure"]: r for r in xfmrcheck.compare(model, field, tol)}
        assert rows[figure]["ok"] is ok, (figure, sign, step, rows[figure])
        assert all(r["ok"] for f, r in rows.items() if f != figure)


def test_k_compares_by_magnitude_and_nonsense_fails():
    tol = xfmrcheck.limits()["tol"]
    field = {"L1": 190e-12, "L2": 250e-12, "k": 0.65, "R1": 1.6, "R2": 2.3}
    rows = {r["figure"]: r for r in xfmrcheck.compare({**field, "k": -0.65}, field, tol)}
    assert rows["k"]["ok"]
    rows = {r["figure"]: r for r in xfmrcheck.compare({**field, "L1": float("nan")}, field, tol)}
    assert not rows["L1"]["ok"]
    rows = {r["figure"]: r for r in xfmrcheck.compare(field, {**field, "R2": 0.0}, tol)}
    assert not rows["R2"]["ok"]


def test_a_field_file_without_the_frequency_is_refused(tmp_path):
    p = tmp_path / "f.json"
    p.write_text(json.dumps({"hash": "x", "results": [{"freq": 5e9, "L1": 1}]}))
    with pytest.raises(ValueError, match="no field solve at 21 GHz"):
        xfmrcheck.load_field(p, 21e9)
