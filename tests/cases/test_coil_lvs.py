"""LVS sees the size of each coil of the transformer (deltatank.coil).

The kit deck extracts every inductor's w, s and d (custom_extractor.lvs, calc_ind_params)
and compares them with the CDL within 5 % (custom_devices.lvs).  d counts only the core's
bbox edges that touch no port; with the primary's centre tap in a notch of its marker,
the top edge counts for both coils: d = od - 2w.  Checked here on the real deck:

  * the CDL's w/s/d (written by coil.cdl_params) are what the deck extracts, d > 0;
  * a layout with one coil's outer dimension 5 % off fails LVS on that coil, and the
    problem list names it; 1 % off still matches.

Geometry limit: the coils are concentric and only TM2.b + the centre-tap bump
(coil.TAP_NOTCH) apart at their closest, so the primary cannot shrink (nor the secondary
grow) by 5 % alone.  There the other coil moves just enough to stay legal (``variant``);
each coil's expected LVS outcome is then worked out from its own d, and asserted.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import CI_RUN

from deltatank import coil, runs, sizes, tools
from signoff import lvs

BLOCK = "vco_x"
OUT = CI_RUN / "coil_lvs"
REL_TOL = 0.05     # custom_devices.lvs: w, s, d equal within 5 % (of the mean of both values)
EPS = 1e-3         # um: the same drawing measured by the deck and by coil.cdl_params
# coil -> (deck device class, its outer dimension and width in [tank] of sizes.toml)
COILS = {"primary": ("inductor3", "od1", "w1"), "secondary": ("inductor", "od2", "w2")}


# ----------------------------------------------------------------------------- helpers
def cdl_inductors(cdl: Path) -> dict:
    """{model: {"w", "s", "d"} in um} of the inductor lines of a CDL."""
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
        models = [t.lower() for t in tok[1:] if "=" not in t and t.lower() in ("inductor", "inductor3")]
        if not models:
            continue
        kv = dict(t.split("=", 1) for t in tok if "=" in t)
        um = {}
        for k in ("w", "s", "d"):
            m = re.fullmatch(r"([-+.\deE]+)u", kv[k])
            assert m, f"{cdl}: {k}={kv[k]} is not in um ({line})"
            um[k] = float(m.group(1))
        out[models[0]] = um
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
    out = {cls: {"layout": [], "schematic": [], "status": set(), "names": set()}
           for cls, _, _ in COILS.values()}
    for cp in xref.each_circuit_pair():
        for pair in xref.each_device_pair(cp):
            st = str(pair.status()).split(".")[-1]
            for side, dev in (("layout", pair.first()), ("schematic", pair.second())):
                if dev is None or dev.device_class().name.lower() not in out:
                    continue
                o = out[dev.device_class().name.lower()]
                o[side].append({p.name.lower(): dev.parameter(p.name)
                                for p in dev.device_class().parameter_definitions()})
                o["status"].add(st)
                n = dev.expanded_name()
                o["names"].add(n if side == "layout" else "L" + n)
    return out


def differs(a: float, b: float) -> bool:
    """The deck's verdict on one inductor parameter (KLayout EqualDeviceParameters)."""
    return abs(a - b) > REL_TOL * 0.5 * (abs(a) + abs(b))


def variant(target: str, factor: float) -> dict:
    """Size overrides: ``target`` coil's outer dimension times ``factor``; the other coil
    only moves if the coils would come closer than TM2.b + the centre-tap bump."""
    t = sizes.load(BLOCK)["tank"]
    od = {"od1": float(t["od1"]), "od2": float(t["od2"])}
    key = COILS[target][1]
    od[key] = round(od[key] * factor, 2)
    room = 2 * t["w1"] + 2 * (coil.TM2_MIN_SPACE + coil.TAP_NOTCH)   # od1 - od2, closest legal
    if od["od1"] - od["od2"] < room - 1e-9:
        if target == "primary":
            od["od2"] = math.floor((od["od1"] - room) * 100 + 1e-6) / 100
        else:
            od["od1"] = math.ceil((od["od2"] + room) * 100 - 1e-6) / 100
    return {f"tank.{k}": v for k, v in od.items() if abs(v - t[k]) > 1e-9}


CASES = [(c, f) for c in COILS for f in (1.05, 0.95, 1.01)]


def case_id(case) -> str:
    target, f = case
    pct = round((f - 1) * 100)
    return f"{COILS[target][1]}_{'plus' if pct > 0 else 'minus'}{abs(pct)}"


@pytest.fixture(scope="module")
def variants(spine):
    """Every case: layout regenerated with the variant sizes, LVS against the spine's
    (nominal) CDL; each in its own folder under runs/<ci>/coil_lvs, DELTATANK_JOBS at a time."""
    cdl = spine / f"{BLOCK}.cdl"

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


def check_case(r: dict, nominal_cdl: dict):
    """Per coil: the layout's extracted w, s, d are the drawing's (coil.cdl_params of
    the variant sizes, d = od - 2w); the coil fails LVS - and is named in the problem
    list - exactly when its d is outside the deck's tolerance.  Returns the coils that
    fail."""
    assert "error" not in r, r
    s = sizes.load(BLOCK, r["overrides"])
    drawn = coil.cdl_params(sizes.transformer(s))
    failing = set()
    for name, (cls, od, w) in COILS.items():
        ext = r["inductors"][cls]
        assert len(ext["layout"]) == 1, (cls, ext)
        x, nom = ext["layout"][0], nominal_cdl[cls]
        for k in ("w", "s", "d"):
            assert abs(x[k] - drawn[name][k]) <= EPS, (cls, k, x[k], drawn[name][k])
        assert abs(x["d"] - (s["tank"][od] - 2 * s["tank"][w])) <= EPS, (cls, x)
        # w and s stay the nominal's: only d can make this coil fail
        assert abs(x["w"] - nom["w"]) <= EPS and abs(x["s"] - nom["s"]) <= EPS, (cls, x, nom)
        if differs(x["d"], nom["d"]):
            failing.add(name)
            assert "Match" not in ext["status"], (cls, ext["status"], x, nom)
            rx = re.compile(r"(?<![\w$])(" + "|".join(re.escape(n) for n in sorted(ext["names"]) + [cls])
                            + r")(?!\w)", re.I)
            named = [p for p in r["problems"] if "device" in p and rx.search(p)]
            assert named, (f"{cls} (d {x['d']:g} in the layout, {nom['d']:g} in the CDL) is not "
                           f"named in the problem list", ext["names"], r["problems"])
        else:
            assert ext["status"] == {"Match"}, (cls, ext["status"], x, nom, r["problems"])
    return failing


# ------------------------------------------------------------------------------- tests
def test_cdl_coil_sizes_are_what_the_deck_extracts_and_d_is_not_zero(spine):
    cdl = cdl_inductors(spine / f"{BLOCK}.cdl")
    ext = inductors(lvsdb_of(spine / "lvs"))
    t = sizes.load(BLOCK)["tank"]
    for name, (cls, od, w) in COILS.items():
        c = cdl[cls]
        assert c["d"] > 0, (cls, c)
        assert len(ext[cls]["layout"]) == 1 and len(ext[cls]["schematic"]) == 1, (cls, ext[cls])
        x = ext[cls]["layout"][0]
        for k in ("w", "s", "d"):
            assert abs(c[k] - x[k]) <= EPS, (cls, k, c[k], x[k])
        assert ext[cls]["status"] == {"Match"}, (cls, ext[cls])
        # the deck counts one bbox edge: d follows the outer dimension one to one
        assert abs(c["d"] - (t[od] - 2 * t[w])) <= EPS, (cls, c, t[od], t[w])
        assert abs(c["w"] - t[w]) <= EPS, (cls, c)


@pytest.mark.parametrize("case", [c for c in CASES if c[1] != 1.01], ids=case_id)
def test_five_percent_outer_dimension_change_fails_lvs_on_that_coil(variants, spine, case):
    target = case[0]
    r = variants[case]
    failing = check_case(r, cdl_inductors(spine / f"{BLOCK}.cdl"))
    assert target in failing, (r["overrides"], r["inductors"])
    assert not r["match"], r
    if len(r["overrides"]) == 1:
        # only the target moved: the other coil must still match
        assert failing == {target}, (failing, r["problems"])


@pytest.mark.parametrize("case", [c for c in CASES if c[1] == 1.01], ids=case_id)
def test_one_percent_outer_dimension_change_still_matches(variants, spine, case):
    r = variants[case]
    assert check_case(r, cdl_inductors(spine / f"{BLOCK}.cdl")) == set(), r["inductors"]
    assert r["match"] and not r["problems"], r["problems"]
