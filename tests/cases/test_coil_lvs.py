"""LVS sees the size of each coil of the P-S-P transformer (deltatank.coil).

The kit deck extracts every inductor's w, s and d (custom_extractor.lvs, calc_ind_params)
and compares them with the CDL within 5 % (custom_devices.lvs).  d counts only the core's
bbox edges that touch no port; with the outer primary's centre tap in a notch of its
marker, the top edge counts for every ring: d = od - 2w.  Checked here on the real deck:

  * the CDL's w/s/d (written by coil.cdl_params) are what the deck extracts, d > 0, for
    all three rings (outer primary inductor3, secondary and inner primary inductor);
  * a layout with one ring's outer dimension 5 % off fails LVS on that ring, and the
    problem list names it; 1 % off still matches.

Geometry limit: the rings are concentric and only TM2.b (+ the centre-tap bump,
coil.TAP_NOTCH, between the outer two) apart, so a ring cannot grow or shrink by 5 %
alone.  There its neighbours move just enough to stay legal (``variant``); each ring's
expected LVS outcome is then worked out from its own d, and asserted.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import CI_RUN, background, waited

from deltatank import coil, runs, sizes, tools
from signoff import lvs

BLOCK = "vco_x"
OUT = CI_RUN / "coil_lvs"
REL_TOL = 0.05     # custom_devices.lvs: w, s, d equal within 5 % (of the mean of both values)
EPS = 1e-3         # um: the same drawing measured by the deck and by coil.cdl_params
# coil -> (deck device class, CDL instance, its outer dimension and width in [tank])
COILS = {"primary": ("inductor3", "L1", "od1", "w1"), "secondary": ("inductor", "L2", "od2", "w2"),
         "primary_inner": ("inductor", "L3", "od3", "w3")}
ORDER = ["od1", "od2", "od3"]                          # outside in
MIN_SPACE = [coil.TM2_MIN_SPACE + coil.TAP_NOTCH, coil.TM2_MIN_SPACE]   # outer pair, inner pair


# ----------------------------------------------------------------------------- helpers
def cdl_inductors(cdl: Path) -> dict:
    """{CDL instance: {"w", "s", "d"} in um} of the inductor lines of a CDL."""
    lines = []
    for raw in Path(cdl).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out = {}
    for line in lines:
        tok = line.split()
        if not tok or tok[0][0].upper() != "L":
            continue
        kv = dict(t.split("=", 1) for t in tok if "=" in t)
        um = {}
        for k in ("w", "s", "d"):
            m = re.fullmatch(r"([-+.\deE]+)u", kv[k])
            assert m, f"{cdl}: {k}={kv[k]} is not in um ({line})"
            um[k] = float(m.group(1))
        out[tok[0]] = um
    return out


def lvsdb_of(run_dir: Path) -> Path:
    dbs = sorted(Path(run_dir).glob("*.lvsdb"))
    assert dbs, f"no .lvsdb in {run_dir}"
    return dbs[0]


def inductors(lvsdb: Path) -> dict:
    """Per inductor class, from the LVS database: the extracted (layout) and CDL
    (schematic) devices' parameters, the cross-reference statuses of the pairs they are
    in, and the names a problem list may give them (layout $n, CDL Ln)."""
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    xref = db.xref()
    assert xref is not None, f"{lvsdb} holds no cross-reference"
    out = {cls: {"layout": [], "schematic": [], "pairs": []} for cls in ("inductor", "inductor3")}
    for cp in xref.each_circuit_pair():
        for pair in xref.each_device_pair(cp):
            rec, cls = {"status": str(pair.status()).split(".")[-1]}, None
            for side, dev in (("layout", pair.first()), ("schematic", pair.second())):
                if dev is None or dev.device_class().name.lower() not in out:
                    continue
                cls = dev.device_class().name.lower()
                p = {q.name.lower(): dev.parameter(q.name) for q in dev.device_class().parameter_definitions()}
                n = dev.expanded_name()
                p["name"] = n if side == "layout" else "L" + n
                out[cls][side].append(p)
                rec[side] = p
            if cls:
                out[cls]["pairs"].append(rec)
    return out


def extracted(ind: dict, cls: str, w: float) -> dict:
    """The one layout device of ``cls`` whose width is ``w`` (the rings' widths differ)."""
    hit = [x for x in ind[cls]["layout"] if abs(x["w"] - w) <= EPS]
    assert len(hit) == 1, (cls, w, ind[cls]["layout"])
    return hit[0]


def status_of(ind: dict, cls: str, layout_name: str) -> set:
    return {p["status"] for p in ind[cls]["pairs"] if p.get("layout", {}).get("name") == layout_name}


def differs(a: float, b: float) -> bool:
    """The deck's verdict on one inductor parameter (KLayout EqualDeviceParameters)."""
    return abs(a - b) > REL_TOL * 0.5 * (abs(a) + abs(b))


def variant(target: str, factor: float) -> dict:
    """Size overrides: ``target`` ring's outer dimension times ``factor``; its neighbours
    only move (outward or inward, one after the other) if rings would come closer than
    their minimum spacing."""
    t = sizes.load(BLOCK)["tank"]
    od = {k: float(t[k]) for k in ORDER}
    w = {"od1": t["w1"], "od2": t["w2"], "od3": t["w3"]}
    key = COILS[target][2]
    od[key] = round(od[key] * factor, 2)
    i0 = ORDER.index(key)
    for i in range(i0 - 1, -1, -1):          # rings outside the target
        a, b = ORDER[i], ORDER[i + 1]
        need = od[b] + 2 * w[a] + 2 * MIN_SPACE[i]
        if od[a] < need - 1e-9:
            od[a] = math.ceil(need * 100 - 1e-6) / 100
    for i in range(i0, len(ORDER) - 1):      # rings inside the target
        a, b = ORDER[i], ORDER[i + 1]
        room = od[a] - 2 * w[a] - 2 * MIN_SPACE[i]
        if od[b] > room + 1e-9:
            od[b] = math.floor(room * 100 + 1e-6) / 100
    return {f"tank.{k}": v for k, v in od.items() if abs(v - t[k]) > 1e-9}


CASES = [(c, f) for c in COILS for f in (1.05, 0.95, 1.01)]


def case_id(case) -> str:
    target, f = case
    pct = round((f - 1) * 100)
    return f"{COILS[target][2]}_{'plus' if pct > 0 else 'minus'}{abs(pct)}"


@pytest.fixture(scope="module")
def variants(spine):
    return waited("variants")


@background("variants")
def _variants_job():
    """Every case: layout regenerated with the variant sizes, LVS against the spine's
    (nominal) CDL; each in its own folder under runs/<ci>/coil_lvs, DELTATANK_JOBS at a time."""
    cdl = waited("spine") / f"{BLOCK}.cdl"

    def one(case):
        d = OUT / case_id(case)
        ov = variant(*case)
        try:
            gds = runs.layout(BLOCK, d / f"{BLOCK}.gds", ov)
            r = lvs.run(gds, cdl, BLOCK, d / "lvs")
            r["inductors"] = inductors(lvsdb_of(d / "lvs"))
        except (RuntimeError, ValueError, AssertionError) as exc:
            r = {"overrides": ov, "error": str(exc)}
        r["overrides"] = ov
        tools.write_json(d / "result.json", r)
        return r

    return dict(zip(CASES, runs.parallel(one, CASES)))


# rings on the same nets: the two primary rings are in parallel (OUTP, OUTN), so when one
# of them mismatches, the deck cannot pair the nets and reports the other as a mismatch too
SHARES_NETS = {"primary": {"primary_inner"}, "primary_inner": {"primary"}, "secondary": set()}


def param_problem(r: dict, inst: str, layout_name: str) -> list[str]:
    """Problem-list lines that name this ring with a parameter difference."""
    rx = re.compile(r"(?<![\w$])(" + re.escape(layout_name) + "|" + inst + r")(?!\w)", re.I)
    return [p for p in r["problems"] if "in the schematic" in p and rx.search(p)]


def check_case(r: dict, nominal_cdl: dict):
    """Per ring: the layout's extracted w, s, d are the drawing's (coil.cdl_params of the
    variant sizes, d = od - 2w); the ring fails LVS - and is named in the problem list
    with its parameter - exactly when its d is outside the deck's tolerance.  A ring whose
    own d is inside matches, unless it shares its nets with a failing ring (the parallel
    primary rings), and then the problem list names no parameter of it.  Returns the
    rings that fail."""
    assert "error" not in r, r
    s = sizes.load(BLOCK, r["overrides"])
    drawn = coil.cdl_params(sizes.transformer(s))
    failing, quiet = set(), {}
    for name, (cls, inst, od, w) in COILS.items():
        x, nom = extracted(r["inductors"], cls, s["tank"][w]), nominal_cdl[inst]
        for k in ("w", "s", "d"):
            assert abs(x[k] - drawn[name][k]) <= EPS, (name, k, x[k], drawn[name][k])
        assert abs(x["d"] - (s["tank"][od] - 2 * s["tank"][w])) <= EPS, (name, x)
        # w and s stay the nominal's: only d can make this ring fail
        assert abs(x["w"] - nom["w"]) <= EPS and abs(x["s"] - nom["s"]) <= EPS, (name, x, nom)
        st = status_of(r["inductors"], cls, x["name"])
        named = param_problem(r, inst, x["name"])
        if differs(x["d"], nom["d"]):
            failing.add(name)
            assert "Match" not in st, (name, st, x, nom)
            assert any(" d " in p for p in named), (
                f"{name} (d {x['d']:g} in the layout, {nom['d']:g} in the CDL) is not named with "
                f"its d in the problem list", r["problems"])
        else:
            assert not named, (name, named)
            quiet[name] = st
    for name, st in quiet.items():
        if st != {"Match"}:
            assert SHARES_NETS[name] & failing, (name, st, r["problems"])
    return failing


# ------------------------------------------------------------------------------- tests
def test_cdl_coil_sizes_are_what_the_deck_extracts_and_d_is_not_zero(spine):
    cdl = cdl_inductors(spine / f"{BLOCK}.cdl")
    ind = inductors(lvsdb_of(spine / "lvs"))
    t = sizes.load(BLOCK)["tank"]
    assert len(ind["inductor3"]["layout"]) == 1 and len(ind["inductor"]["layout"]) == 2, ind
    for name, (cls, inst, od, w) in COILS.items():
        c = cdl[inst]
        assert c["d"] > 0, (name, c)
        x = extracted(ind, cls, t[w])
        for k in ("w", "s", "d"):
            assert abs(c[k] - x[k]) <= EPS, (name, k, c[k], x[k])
        assert status_of(ind, cls, x["name"]) == {"Match"}, (name, ind[cls])
        # the deck counts one bbox edge: d follows the outer dimension one to one
        assert abs(c["d"] - (t[od] - 2 * t[w])) <= EPS, (name, c, t[od], t[w])
        assert abs(c["w"] - t[w]) <= EPS, (name, c)


@pytest.mark.parametrize("case", [c for c in CASES if c[1] != 1.01], ids=case_id)
def test_five_percent_outer_dimension_change_fails_lvs_on_that_coil(variants, spine, case):
    target = case[0]
    r = variants[case]
    failing = check_case(r, cdl_inductors(spine / f"{BLOCK}.cdl"))
    assert target in failing, (r["overrides"], r["inductors"])
    assert not r["match"], r
    if len(r["overrides"]) == 1:
        # only the target moved: the other rings must still match
        assert failing == {target}, (failing, r["problems"])


@pytest.mark.parametrize("case", [c for c in CASES if c[1] == 1.01], ids=case_id)
def test_one_percent_outer_dimension_change_still_matches(variants, spine, case):
    r = variants[case]
    assert check_case(r, cdl_inductors(spine / f"{BLOCK}.cdl")) == set(), r["inductors"]
    assert r["match"] and not r["problems"], r["problems"]
