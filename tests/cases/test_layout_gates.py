"""Layout gates at their edges, each on a copy of the spine's views in its own run folder
(CI_RUN/gates/<case>): for every gate a case just past its limit that fails — with the
specific failure it must cause — and one just inside that passes.

  DRC        TopMetal2 square one grid step closer than TM2.b to the VCC lead -> TM2.b
             only; at TM2.b exactly -> clean.
  LVS        each device kind 1 % off (nmos W, rppd l, cmim l, npn Nx + 1) in the CDL,
             and nmos W and cmim l in the layout (regenerated with sizes_override)
             -> mismatch naming that device (CDL instance), parameter and both values;
             the nominal pair (the spine) -> match.  VB and EN labels swapped -> fails,
             naming both nets.
  ringcheck  the spine's ring (one slit through all its layers) -> passes, with no
             conductor loop (metal or p+) around the coil; the slit closed in all layers
             -> fails (slit: closed); closed in Metal1 only -> fails (metal_loop); a
             second cut one grid step wide (Activ or pSD alone) -> fails (slit: cut more
             than once); the slit widened to spec max_slit -> passes, one grid step
             wider -> fails (encloses); a notch leaving one grid step of ring -> passes
             the ring check (topology only; DRC fails the neck); all contacts removed, or
             all Metal1 over them -> fails (max_contact_gap); the gap across the slit
             widened to just past / just inside spec [layout.ringcheck] max_contact_gap.

DRC and LVS runs go two at a time (deltatank.runs.parallel).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import CI_RUN, background, pool, result, waited

from deltatank import kit, netlist, runs, sizes, spec, tools
from signoff import drc, faults, lvs, ringcheck

GATES = CI_RUN / "gates"
GRID = faults.GRID
TOP = "vco_x"
RING_LAYERS = ["Activ", "pSD", "Metal1", "Cont"]


# ---------------------------------------------------------------- helpers
def tm2_b() -> float:
    """TM2.b from the kit's own rule values (the deck reads the same file)."""
    f = kit.klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return float(json.loads(f.read_text())["drc_rules"]["TM2_b"])


def one_percent(v: float, grid: float = GRID) -> float:
    """v + 1 %, on the layout grid (a multi-finger nmos: its total width on ng x the grid)."""
    return round(round(v * 1.01 / grid) * grid, 6)


def device_diffs(r: dict) -> dict:
    """{CDL instance: [(parameter, schematic value, layout value), ...]} from the findings."""
    out = {}
    for f in r["findings"]:
        m = re.match(r"\S+: device (\S+) \([^)]*\): (.*)$", f)
        if m:
            out[m.group(1)] = [(p, float(a), float(b)) for p, a, b in re.findall(
                r"(\w+) ([-+\d.eE]+) in the schematic, ([-+\d.eE]+) in the layout", m.group(2))]
    return out


def ring_geometry(gds: Path) -> dict:
    """Guard ring from the sidecar (with its slit), and the x centres of the contacts in
    its top side."""
    ring = json.loads(gds.with_suffix(".json").read_text())["guard_ring"]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    o, i = ring["outer"], ring["inner"]
    side = kdb.DBox(o[0], i[3], o[2], o[3])
    xs = sorted({round(s.dbbox().center().x, 4)
                 for s in top.shapes(ly.find_layer(*ring["layers"]["Cont"])).each_overlapping(side)
                 if side.contains(s.dbbox().center())})
    assert len(xs) > 10, "no contact row in the ring's top side"
    pitch = min(b - a for a, b in zip(xs, xs[1:]))
    return {"outer": o, "inner": i, "m": float(ring["psd_margin"]), "xs": xs, "pitch": pitch,
            "slit": ring["slit"]}


def between(a: float, b: float) -> float:
    return round((a + b) / 2 / GRID) * GRID


# ---------------------------------------------------------------- the runs
LVS_CASES = {
    # name: (side, size key, device kind, CDL instances, compared parameter)
    "nmos_w_cdl": ("cdl", "tail.mt_w", "nmos W", {"MT"}, "W"),
    "rppd_l_cdl": ("cdl", "bias.rb_l", "rppd l", {"RB1", "RB2"}, "l"),
    "cmim_l_cdl": ("cdl", "tank.cf_l", "cmim l", {"CF1", "CF2"}, "A"),
    "npn_nx_cdl": ("cdl", "pair.nx_half", "npn Nx", {"Q1A", "Q1B", "Q2A", "Q2B", "QD1", "QD2"}, "Nx"),
    "cmim_l_layout": ("layout", "bias.cb_l", "cmim l", {"CB1", "CB2"}, "A"),
    "nmos_w_layout": ("layout", "tail.mt_w", "nmos W", {"MT"}, "W"),
}


def off_size(nominal: dict, key: str):
    """Nominal and off value of a size: +1 % on the grid, or +1 for an integer count."""
    nom = nominal[key]
    if key == "pair.nx_half":
        return nom, int(nom) + 1
    return nom, one_percent(nom, GRID * nominal["tail.mt_ng"] if key == "tail.mt_w" else GRID)


@pytest.fixture(scope="module")
def nominal(spine) -> dict:
    return _nominal(spine)


def _nominal(spine) -> dict:
    """Every size of the spine as {"section.key": value}: sizes.toml now, held to the
    spine's CDL (the nominal of these gates is the spine's).  The variants pass all of
    them as overrides, so an edit of sizes.toml during the runs cannot leak in."""
    s = sizes.load("vco_x")
    flat = {f"{sec}.{k}": v for sec, d in s.items() for k, v in d.items()}
    assert netlist.render("vco_x", "cdl", flat) == (spine / "vco_x.cdl").read_text(), \
        "blocks/vco_x/sizes.toml (or the netlister) changed after the spine run: run again"
    return flat


@pytest.fixture(scope="module")
def gates(spine, nominal):
    return waited("gates")


@background("gates")
def _gates_job():
    """The DRC/LVS runs at the gates' edges on the spine's layout, once it exists."""
    spine = waited("spine")
    nominal = _nominal(spine)
    gds, cdl = spine / "vco_x.gds", spine / "vco_x.cdl"
    jobs = {}
    b = tm2_b()
    for name, gap in (("tm2_past", b - GRID), ("tm2_inside", b)):
        def job(name=name, gap=gap):
            return drc.run(faults.plant_layout("tm2_spacing", gds, GATES / name / "vco_x.gds", gap=gap),
                           TOP, GATES / name / "drc")
        jobs[name] = job
    jobs["lvs_nominal"] = lambda: lvs.run(gds, cdl, TOP, GATES / "lvs_nominal" / "lvs")
    for name, (side, key, _, _, _) in LVS_CASES.items():
        def job(name=name, side=side, key=key):
            d = GATES / name
            ov = {**nominal, key: off_size(nominal, key)[1]}
            if side == "cdl":
                return lvs.run(gds, netlist.write("vco_x", "cdl", d / "vco_x.cdl", ov), TOP, d / "lvs")
            return lvs.run(runs.layout("vco_x", d / "vco_x.gds", ov), cdl, TOP, d / "lvs")
        jobs[name] = job
    jobs["pin_swap"] = lambda: lvs.run(faults.swap_texts(gds, GATES / "pin_swap" / "vco_x.gds", "VB", "EN"),
                                       cdl, TOP, GATES / "pin_swap" / "lvs")
    jobs["ring_notch_drc"] = lambda: drc.run(ring_notch(spine), TOP, GATES / "ring_notch" / "drc")
    return pool(jobs, f"layout gates at their edges: {len(jobs)} DRC/LVS runs")


def ring_notch(spine) -> Path:
    """A 1-um-long notch in the ring's top side from its inner edge (pSD margin included)
    up to one grid step below its outer edge, bounds between contact columns."""
    g = ring_geometry(spine / "vco_x.gds")
    xs, i, o = g["xs"], g["inner"], g["outer"]
    k0 = min(range(len(xs) - 1), key=lambda k: abs(xs[k] - 10.0))
    k1 = min(range(k0 + 1, len(xs) - 1), key=lambda k: abs(xs[k] - xs[k0] - 1.0))
    box = (between(xs[k0], xs[k0 + 1]), i[3] - g["m"], between(xs[k1], xs[k1 + 1]), o[3] - GRID)
    return faults.clip(spine / "vco_x.gds", GATES / "ring_notch" / "vco_x.gds", box, RING_LAYERS)


# ---------------------------------------------------------------- DRC edge
def test_tm2_one_grid_step_closer_than_TM2b_fails_with_TM2b_only(gates):
    r = result(gates, "tm2_past")
    assert set(r["categories"]) == {"TM2.b"}, r["categories"]
    assert r["exit"] == 1


def test_tm2_at_TM2b_exactly_is_drc_clean(gates):
    r = result(gates, "tm2_inside")
    assert r["errors"] == 0 and r["exit"] == 0, r["categories"]


# ---------------------------------------------------------------- LVS edges
def test_nominal_pair_matches(gates):
    """The just-inside case of every LVS size gate: the spine's exact layout and CDL."""
    r = result(gates, "lvs_nominal")
    assert r["match"] and r["deck"] is True, r["problems"]
    assert r["problems"] == []


@pytest.mark.parametrize("case", list(LVS_CASES))
def test_device_one_percent_off_fails_lvs_naming_the_device(gates, nominal, case):
    side, key, kind, instances, param = LVS_CASES[case]
    nom, off = off_size(nominal, key)
    if key != "pair.nx_half":
        grid = GRID * nominal["tail.mt_ng"] if key == "tail.mt_w" else GRID
        assert abs(off / nom - 1.01) <= grid / nom + 1e-12, (nom, off)   # 1 % (on the grid)
    r = result(gates, case)
    assert not r["match"]
    diffs = device_diffs(r)
    assert diffs, f"{kind} {nom} -> {off} on the {side} side: no device named in {r['problems']}"
    # every device the findings name is one of the changed ones, each with the changed parameter
    assert set(diffs) <= instances, (kind, diffs)
    sch, lay = (off, nom) if side == "cdl" else (nom, off)
    for inst, ds in diffs.items():
        p = {d[0]: d[1:] for d in ds}
        assert param in p, (inst, ds)
        if param == "A":
            # cmim: the deck compares area and perimeter, so l shows as A = w * l
            w = nominal[key[:-1] + "w"]
            sch, lay = (w * off, w * nom) if side == "cdl" else (w * nom, w * off)
        # W, l, Nx are compared as such (Nx per device; parallel twins combine into m)
        assert p[param] == (pytest.approx(sch), pytest.approx(lay)), (inst, ds)
    if key == "pair.nx_half":
        assert diffs.keys() & {"Q1A", "Q1B", "Q2A", "Q2B"}, diffs


def test_swapped_pin_labels_fail_lvs_naming_both_nets(gates):
    r = result(gates, "pin_swap")
    assert not r["match"]
    labels = [f for f in r["findings"] if ": label:" in f]
    assert labels and all("VB" in f and "EN" in f for f in labels), r["problems"]
    assert {re.search(r"labelled (\S+)", f).group(1) for f in labels} == {"VB", "EN"}


# ---------------------------------------------------------------- ring check edges
def ring_case(spine, name, boxes, layers) -> dict:
    out = faults.clip(spine / "vco_x.gds", GATES / name / "vco_x.gds", boxes, layers)
    r = ringcheck.check(out, TOP)
    tools.write_json(GATES / name / "ringcheck.json", r)
    return r


def test_spine_ring_passes_with_its_contact_gap_inside_the_limit(spine):
    """The largest gap is the one across the slit (no contacts there)."""
    r = ringcheck.check(spine / "vco_x.gds", TOP)
    lim = spec.limits()["layout"]["ringcheck"]["max_contact_gap"]
    assert r["ok"] and r["limit"]["max_contact_gap"] == lim, r
    slit = ring_geometry(spine / "vco_x.gds")["slit"]
    assert slit[2] - slit[0] < r["contact_gap"] <= lim


def test_spine_ring_leaves_no_conductor_loop_around_the_coil(spine):
    """The point of the slit: no loop of Metal1..TopMetal2 (through vias) around the
    coil, and none through the p+ tap (Cont, Activ & pSD) either."""
    gds = spine / "vco_x.gds"
    assert ringcheck.check(gds, TOP)["ok"]
    assert ringcheck.metal_loops(gds, TOP) == []
    assert ringcheck.metal_loops(gds, TOP, tap=True) == []


def fill_slit(spine, name, layers) -> dict:
    """The spine's ring with its slit drawn back in on ``layers`` -> ring check result."""
    g = ring_geometry(spine / "vco_x.gds")
    x0, _, x1, _ = g["slit"]
    i, o, m = g["inner"], g["outer"], g["m"]
    ly = kdb.Layout()
    ly.read(str(spine / "vco_x.gds"))
    lds = {"Activ": (1, 0), "pSD": (14, 0), "Metal1": (8, 0)}
    for layer in layers:
        grow = m if layer == "pSD" else 0.0
        ly.cell(TOP).shapes(ly.layer(*lds[layer])).insert(kdb.DBox(x0 - 0.1, i[3] - grow, x1 + 0.1, o[3] + grow))
    out = GATES / name / "vco_x.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    r = ringcheck.check(out, TOP)
    tools.write_json(GATES / name / "ringcheck.json", r)
    return r


def test_ring_slit_closed_fails_the_slit_limit(spine):
    r = fill_slit(spine, "ring_closed", ["Activ", "pSD", "Metal1"])
    assert not r["ok"] and r["failed"] == "slit" and "closed" in r["why"], r


def test_ring_slit_closed_in_metal1_only_is_a_metal_loop(spine):
    """The p+ stays open, the Metal1 over the slit closes the shorted turn."""
    r = fill_slit(spine, "ring_metal_closed", ["Metal1"])
    assert not r["ok"] and r["failed"] == "metal_loop" and "Metal1 " in r["why"], r


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_second_cut_one_grid_step_wide_fails_the_slit_limit(spine, layer):
    """Either p+ layer cut alone (Metal1 and contacts left), away from the slit: the ring
    is open twice."""
    g = ring_geometry(spine / "vco_x.gds")
    xs, i, o, m = g["xs"], g["inner"], g["outer"], g["m"]
    k = len(xs) // 4                        # away from the slit (top middle)
    x = between(xs[k], xs[k + 1])
    r = ring_case(spine, f"ring_cut_{layer}", (x, i[3] - m, x + GRID, o[3] + m), [layer])
    assert not r["ok"] and r["failed"] == "slit" and "more than once" in r["why"], r


@pytest.mark.parametrize("past", [False, True], ids=["at_max_slit", "one_grid_step_wider"])
def test_slit_width_at_its_limit(spine, past):
    """The slit widened (all ring layers, symmetrically) to spec max_slit passes; one
    grid step wider, the ring no longer encloses the tank within the limit."""
    lim = spec.limits()["layout"]["ringcheck"]["max_slit"]
    g = ring_geometry(spine / "vco_x.gds")
    i, o, m = g["inner"], g["outer"], g["m"]
    w = lim + (GRID if past else 0.0)
    xc = (g["slit"][0] + g["slit"][2]) / 2
    x0 = round((xc - w / 2) / GRID) * GRID
    r = ring_case(spine, f"ring_slit_{'past' if past else 'at'}",
                  (x0, i[3] - m - 1, round(x0 + w, 6), o[3] + m + 1), RING_LAYERS)
    if past:
        assert not r["ok"] and r["failed"] == "encloses" and "max_slit" in r["why"], r
    else:
        assert r["ok"], r


def test_ring_notch_leaving_one_grid_step_passes_the_ring_check_and_fails_drc(spine, gates):
    """The ring check judges topology and contact spacing, not width: a neck one grid
    step wide still holds the ring together, so the ring check PASSES this copy.  The neck is
    DRC's: Activ and Metal1 width (Act.a, M1.a) fail on the same copy."""
    notched = GATES / "ring_notch" / "vco_x.gds"
    d = result(gates, "ring_notch_drc")      # the pool wrote the notched copy first
    r = ringcheck.check(notched, TOP)
    assert r["ok"], r
    assert r["contacts"] < ringcheck.check(spine / "vco_x.gds", TOP)["contacts"]   # the notch took some
    assert {"Act.a", "M1.a"} <= set(d["categories"]), d["categories"]


def ring_sides(spine) -> list[tuple]:
    """The ring's four sides as boxes (the annulus)."""
    g = ring_geometry(spine / "vco_x.gds")
    o, i = g["outer"], g["inner"]
    return [(o[0], o[1], o[2], i[1]), (o[0], i[3], o[2], o[3]),
            (o[0], i[1], i[0], i[3]), (i[2], i[1], o[2], i[3])]


def test_ring_without_contacts_fails_the_contact_limit(spine):
    r = ring_case(spine, "ring_no_contacts", ring_sides(spine), ["Cont"])
    assert not r["ok"] and r["failed"] == "max_contact_gap" and r["contacts"] == 0, r
    assert "max_contact_gap" in r["why"] and "no contacts" in r["why"]


def test_ring_without_metal_over_its_contacts_fails_the_contact_limit(spine):
    """Contacts without Metal1 over them tie nothing down: they do not count."""
    r = ring_case(spine, "ring_no_metal", ring_sides(spine), ["Metal1"])
    assert not r["ok"] and r["failed"] == "max_contact_gap" and r["contacts"] == 0, r
    assert "no contacts under Metal1" in r["why"]


def _gap_case(spine, name, past: bool) -> tuple[dict, float, float, float]:
    """Widen the gap across the slit: remove the contacts of the ring's top side right
    of the slit (all rows) from the first column x0 left of it up to a column x1, so
    the largest gap is x1 - x0.  Contacts are discrete, so "just" means within one contact
    pitch of the limit: past = the first column pair above the limit
    (limit < gap <= limit + pitch), inside = the last at or below it
    (limit - pitch < gap <= limit)."""
    lim = spec.limits()["layout"]["ringcheck"]["max_contact_gap"]
    g = ring_geometry(spine / "vco_x.gds")
    xs, i, o, pitch, slit = g["xs"], g["inner"], g["outer"], g["pitch"], g["slit"]
    k0 = max(k for k in range(len(xs)) if xs[k] < slit[0])
    assert xs[k0 + 1] > slit[2], "a contact column inside the slit"
    inside = [k for k in range(k0 + 1, len(xs)) if xs[k] - xs[k0] <= lim + 1e-9]
    beyond = [k for k in range(k0 + 1, len(xs)) if xs[k] - xs[k0] > lim + 1e-9]
    assert inside and beyond, f"the ring's top side is too short for a {lim} um gap"
    k1 = beyond[0] if past else inside[-1]
    box = (between(xs[k0], xs[k0 + 1]), i[3], between(xs[k1 - 1], xs[k1]), o[3])
    r = ring_case(spine, name, box, ["Cont"])
    return r, xs[k1] - xs[k0], lim, pitch


def test_ring_contact_gap_just_past_the_limit_fails(spine):
    r, gap, lim, pitch = _gap_case(spine, "ring_gap_past", past=True)
    assert lim < gap <= lim + pitch + 1e-9
    assert not r["ok"] and r["failed"] == "max_contact_gap", r
    assert r["contact_gap"] == pytest.approx(gap, abs=1e-3)
    assert "max_contact_gap" in r["why"] and f"> {lim:g} um" in r["why"]


def test_ring_contact_gap_just_inside_the_limit_passes(spine):
    r, gap, lim, pitch = _gap_case(spine, "ring_gap_inside", past=False)
    assert lim - pitch - 1e-9 < gap <= lim
    assert r["ok"], r
    assert r["contact_gap"] == pytest.approx(gap, abs=1e-3)


# ---------------------------------------------------------------- the pair's common centroid
def row(*roles, pitch=15.05, shift=None):
    """Devices in a row of the given roles (D dummy, P on OUTP, N on OUTN), Nx 6, one part
    moved by ``shift`` = (index, dx)."""
    nets = {"D": ("GND", "GND", "GND"), "P": ("OUTP", "B2", "E"), "N": ("OUTN", "B1", "E")}
    out = [{"x": i * pitch, "y": -98.71, "nx": 6.0, "nets": dict(zip("CBE", nets[r]), S="GND")}
           for i, r in enumerate(roles)]
    if shift:
        out[shift[0]]["x"] += shift[1]
    return out


def test_pair_is_common_centroid_with_dummies(spine):
    """The spine's pair as LVS extracted it (make centroid): D P N N P D, centroids equal."""
    from signoff import centroid
    r = json.loads((spine / "centroid.json").read_text())
    assert r["ok"], r["why"]
    assert [x.split("@")[0] for x in r["row"]] == ["dummy", "OUTP", "OUTN", "OUTN", "OUTP", "dummy"]
    assert centroid.check(centroid.devices(spine / "lvs" / "vco_x.lvsdb", TOP)) == r


@pytest.mark.parametrize("roles, failed", [
    ("DPNNPD", None), ("DNPPND", None),
    ("DPPNND", "centroid"), ("DPNPND", "centroid"),      # A A B B, A B A B
    ("PNNPDD", "dummies"), ("DPNNP", "dummies"),         # a dummy at one end only
    ("DPNNDD", "sides"), ("DPNDNPD", "sides"),           # unequal sides, a dummy inside
])
def test_the_centroid_check_on_planted_rows(roles, failed):
    from signoff import centroid
    r = centroid.check(row(*roles))
    assert r["failed"] == failed and r["ok"] is (failed is None), r


@pytest.mark.parametrize("dx, ok", [(2 * GRID, True), (2 * GRID + 2 * GRID, False)])
def test_the_centroid_tolerance_is_one_grid_step(dx, ok):
    """One OUTP part moved by dx moves its side's centroid by dx/2: one grid step passes,
    two fail."""
    from signoff import centroid
    assert centroid.check(row(*"DPNNPD", shift=(1, dx)))["ok"] is ok


def test_a_second_row_or_a_mixed_nx_fails():
    from signoff import centroid
    devs = row(*"DPNNPD")
    devs[2]["y"] += 5.0
    assert centroid.check(devs)["failed"] == "row"
    devs = row(*"DPNNPD")
    devs[1]["nx"] = 8.0
    assert centroid.check(devs)["failed"] == "sides"
