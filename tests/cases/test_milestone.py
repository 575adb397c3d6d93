"""Milestone 1 fixed the specification table (spec/milestone1.md): spec/spec.toml must hold
every row as the milestone left it.  A limit changed, a revision added or a row dropped
fails here, with the row named."""
import re

import pytest
from conftest import REPO

from deltatank import spec

DOC = REPO / "spec" / "milestone1.md"


def milestone_rows() -> dict:
    rows = {}
    for line in DOC.read_text().splitlines():
        m = re.match(r"\|\s*(\d+)\s*\|(.*)\|\s*$", line)
        if m:
            cells = [c.strip() for c in m[2].split("|")]
            rows[int(m[1])] = dict(zip(("name", "kind", "brief", "decision", "in_force", "hand", "reason"), cells))
    return rows


def figure(text: str, unit: str):
    """A table cell's figure in the spec's SI unit: '20-22 GHz', '-100 dBc/Hz', '10 mA',
    '20 ns', '0.2 mm2', '1.6 V', 'true', 'reported'."""
    if text in ("true", "reported"):
        return {"true": True, "reported": 0.0}[text]
    scale = {"GHz": 1e9, "mA": 1e-3, "ns": 1e-9, "mm2": 1e-6, "V": 1.0, "dBc/Hz": 1.0}
    m = re.fullmatch(r"(-?[\d.]+)(?:-([\d.]+))? (\S+)", text)
    assert m, f"cannot read the figure {text!r}"
    k = scale[m[3]]
    return [float(m[1]) * k, float(m[2]) * k] if m[2] else float(m[1]) * k


def test_every_row_is_in_the_milestone_table():
    ms = milestone_rows()
    assert sorted(ms) == sorted(r["id"] for r in spec.table()) == list(range(1, 11))
    for r in spec.table():
        assert ms[r["id"]]["name"] == r["name"] and ms[r["id"]]["kind"] == r["kind"], r["id"]
        assert ms[r["id"]]["decision"] in ("kept", "revised"), r["id"]
        assert ms[r["id"]]["reason"] and ms[r["id"]]["hand"], r["id"]


@pytest.mark.parametrize("rid", range(1, 11))
def test_spec_holds_the_milestone(rid):
    r, m = spec.row(rid), milestone_rows()[rid]
    assert ("revised" in r) == (m["decision"] == "revised"), f"row {rid}: revision differs from the milestone"
    want = figure(m["in_force"], r["unit"])
    got = spec.limit(r)
    assert (got is want) if isinstance(want, bool) else (got == pytest.approx(want)), f"row {rid}: limit in force"
    if m["decision"] == "revised":           # once, by a factor of 2 at most, beside the brief's figure
        lim, new = r["limit"], r["revised"]["limit"]
        assert r["revised"].get("reason")
        assert 0.5 <= (new / lim if r["unit"] != "dBc/Hz" else 10 ** ((new - lim) / 10)) <= 2


def test_a_changed_limit_fails(monkeypatch):
    rows = spec.table()
    bad = [dict(r) for r in rows]
    bad[2]["limit"] = 12e-3                                     # row 3 loosened from 10 mA
    monkeypatch.setattr(spec, "table", lambda *a: bad)
    with pytest.raises(AssertionError, match="row 3: limit in force"):
        test_spec_holds_the_milestone(3)
    bad[2]["limit"] = 10e-3
    bad[0]["revised"] = {"limit": [20.5e9, 22e9], "reason": "x"}  # a revision the milestone lacks
    with pytest.raises(AssertionError, match="row 1: revision differs"):
        test_spec_holds_the_milestone(1)
