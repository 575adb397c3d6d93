"""The coil's capacitances (deltatank.coilcap): the formula against references and against a
marker-less kpex extraction of the same metal.

Tolerances, from what was measured (2026-12, kpex 0.6.12, ITF sg13g2_typ):

* field solver vs closed forms it must reproduce: 2 % (Hammerstad-Jensen microstrip, 0.2-1.3 %
  measured) and 3 % (coplanar strips by conformal mapping, 1.3-1.8 % measured).
* one ring alone, formula vs kpex, C to the substrate per half: 5 % (measured 2.7 %): with no
  other metal within kpex's 8 um halo, kpex's TopMetal2 area and fringe coefficients (field
  fits) are all it uses, and the formula must agree with them.
* coupled windings, C to the substrate per half, kpex/formula in [0.95, 1.45] (measured 1.15-1.20
  on the two-ring coil, 1.16-1.25 on the P-S-P coil, 1.24-1.39 on the three-ring test): kpex
  shields a substrate fringe only by an atan rule up to the nearest neighbour, which per unit
  length puts it 9-14 % above the field solution for a line with one neighbour at 2-3 um and
  21-36 % for a line between two (both computed with coilcap.field2d); never below.
* coupling between windings, kpex/formula in [0.25, 0.45] (measured 0.32-0.38): kpex writes
  227.323 / (s + 1.893) / 2 aF/um for TopMetal2 (``test_kpex_coupling_is_its_halved_rule``),
  a third of the field solution at 2.5-3 um.  So kpex cannot check the coupling; the field
  solver's coupling is checked against the conformal-mapping closed form instead.
"""
from __future__ import annotations

import glob
import json
import math
from pathlib import Path

import klayout.db as kdb
import pytest
from scipy.special import ellipk

from deltatank import coil, coilcap, pex, sizes

from conftest import CI_RUN

RUN = CI_RUN / "coilcap"
TOL_MICROSTRIP, TOL_CPS, TOL_ALONE = 0.02, 0.03, 0.05
SUB_BAND, CPL_BAND = (0.95, 1.45), (0.25, 0.45)


def _layout(name: str = "COIL"):
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(name)


def _box(ly, cell, ld, *b):
    cell.shapes(ly.layer(*ld)).insert(kdb.DBox(*b))


def _main_pairs(ch: coilcap.Check):
    """The pairs the model needs: each half to the substrate, and each half to the other
    winding's half on its side (halves of one winding across the cut, and the two sides'
    small cross terms, are left out)."""
    sub = [r for r in ch.rows() if r[0][1] == coilcap.SUB]
    side = lambda n: [k for k, v in ch.points.items() if v == n][0][0] < 0
    cpl = [r for r in ch.rows() if r[0][1] != coilcap.SUB and side(r[0][0]) == side(r[0][1])
           and r[1] > 1.0]
    return sub, cpl


# ---------------------------------------------------------------------------------------
# The field solver against closed forms
# ---------------------------------------------------------------------------------------
def test_field2d_reproduces_microstrip_closed_form():
    """Thin strip over a plane in air vs Hammerstad & Jensen, "Accurate models for microstrip
    computer-aided design", IEEE MTT-S Digest 1980, 407-409: Z0 = eta0/(2 pi) ln(f/u +
    sqrt(1 + 4/u^2)), f = 6 + (2 pi - 6) exp(-(30.666/u)^0.7528), C = 1/(c Z0)."""
    air = coilcap.Stack(((0.0, 400.0, 1.0),), {"M": (10.0, 10.05)}, "air")
    for u in (0.5, 1.0, 4.0):
        _, g = coilcap.field2d([(0, 0.0, 10.0 * u, "M")], air, margin=150.0, hfine=0.05)
        f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
        z0 = 376.730313668 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u ** 2))
        c_hj = 1 / (299792458.0 * z0) * 1e9          # F/m -> fF/um
        assert abs(g[0] / c_hj - 1) < TOL_MICROSTRIP, (u, g[0], c_hj)


def test_field2d_reproduces_coplanar_strips_closed_form():
    """The coupling: two thin coplanar strips far above the plane vs conformal mapping,
    C = eps0 K(k')/K(k), k = s/(s + 2w) (e.g. Gupta et al., "Microstrip Lines and
    Slotlines", 2nd ed., Artech 1996, ch. 7).  The field solution's differential capacitance
    is the coupling plus the series path through the (far) plane."""
    far = coilcap.Stack(((0.0, 400.0, 1.0),), {"M": (150.0, 150.02)}, "air")
    for w, s in ((8.0, 3.0), (10.0, 20.0)):
        C, g = coilcap.field2d([(0, -w - s / 2, -s / 2, "M"), (1, s / 2, s / 2 + w, "M")], far,
                               margin=150.0, hfine=0.05)
        k = s / (s + 2 * w)
        cps = coilcap.EPS0 * ellipk(1 - k * k) / ellipk(k * k)
        diff = -C[0, 1] + g[0] * g[1] / (g[0] + g[1])
        assert abs(diff / cps - 1) < TOL_CPS, (w, s, diff, cps)


def test_closed_form_is_out_of_its_range_here():
    """Why the formula is a field sum and not Sakurai-Tamaru: on TopMetal2 (t/h = 0.26, air
    above the passivation) the 1983 line formula is ~20 % high and the 1993 coupling formula
    ~40 % low against the field solution of the same cross-section."""
    st = coilcap.itf_stack()
    z0, z1 = st.metals["TopMetal2"]
    _, g = coilcap.field2d([(0, 0.0, 8.0, "TopMetal2")], st)
    C, _ = coilcap.field2d([(0, -11.0, -3.0, "TopMetal2"), (1, 0.0, 10.0, "TopMetal2")], st)
    st_line = coilcap.sakurai_tamaru(8.0, z1 - z0, z0, 4.1)
    st_cpl = coilcap.sakurai_tamaru(8.0, z1 - z0, z0, 4.1, s=3.0)
    assert 1.12 < st_line / g[0] < 1.30
    assert 0.5 < st_cpl / -C[0, 1] < 0.7


# ---------------------------------------------------------------------------------------
# Formula vs kpex
# ---------------------------------------------------------------------------------------
def test_ring_alone_agrees_with_kpex_and_the_check_can_fail(kit_root):
    """One TopMetal2 ring (od 82, w 8, 18 um gap at the bottom) with its marker: formula and
    kpex per half within 5 %; with the dielectric heights doubled the formula falls outside."""
    ly, c = _layout()
    A, Ai = 41.0, 33.0
    ring = (kdb.Region(kdb.DBox(-A, -A, A, A).to_itype(ly.dbu))
            - kdb.Region(kdb.DBox(-Ai, -Ai, Ai, Ai).to_itype(ly.dbu))
            - kdb.Region(kdb.DBox(-9, -A, 9, -Ai).to_itype(ly.dbu)))
    c.shapes(ly.layer(*coilcap.METAL_LD["TopMetal2"])).insert(ring)
    _box(ly, c, coilcap.IND_LD, -A, -A, A, A)
    ch = coilcap.check(ly, c, {(-37.0, 0.0): "A", (37.0, 0.0): "B"}, RUN / "ring_alone")
    print("\n" + ch.table())
    for n in ("A", "B"):
        assert abs(ch.kpex.ground[n] / ch.formula.ground[n] - 1) < TOL_ALONE, ch.table()
    cl = kdb.Layout()
    cl.read(str(ch.gds))
    high = coilcap.coil_capacitance(cl, cl.top_cell(), ch.points, inside_markers=False,
                                    stack=coilcap.itf_stack(dielectric_scale=2.0))
    for n in ("A", "B"):
        assert abs(ch.kpex.ground[n] / high.ground[n] - 1) > TOL_ALONE


def _kpex_tm2_sidewall():
    """(coefficient aF/um, offset um) of TopMetal2 in kpex's installed sg13g2 tech file."""
    venv = Path(pex.KPEX).parent.parent
    files = glob.glob(str(venv / "lib" / "python3*" / "site-packages" / "klayout_pex_protobuf"
                          / "ihp-sg13g2_tech.pb.json"))
    assert files, f"kpex tech file not found under {venv}"
    d = json.loads(Path(files[0]).read_text())
    sw = [x for x in d["process_parasitics"]["capacitance"]["sidewalls"] if x["layer_name"] == "TopMetal2"]
    return sw[0]["capacitance"], sw[0]["offset"]


def test_kpex_coupling_is_its_halved_rule(kit_root):
    """Two parallel TopMetal2 lines (w 8 and 10, 100 um long) 3 um apart: kpex's coupling is
    length * coefficient / (s + offset) / 2 (klayout-pex 0.6.12 halves the tech-file value,
    PR #208), while the field solution is ~3 times that."""
    ly, c = _layout("COILCAP")
    _box(ly, c, coilcap.METAL_LD["TopMetal2"], 0, 0, 100, 8)
    _box(ly, c, coilcap.METAL_LD["TopMetal2"], 0, 11, 100, 21)
    for x, y, n in ((50.0, 4.0, "A"), (50.0, 16.0, "B")):
        c.shapes(ly.layer(134, coilcap.TEXT_DT)).insert(kdb.DText(n, kdb.DTrans(kdb.DVector(x, y))))
    gds = RUN / "pair" / "pair.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    k = coilcap.parse_cext(pex.run_kpex(gds, "COILCAP", RUN / "pair" / "kpex").read_text(), {"A": "A", "B": "B"})
    coef, off = _kpex_tm2_sidewall()
    rule = 100.0 * coef / (3.0 + off) / 2 / 1000
    assert abs(k.coupling[("A", "B")] / rule - 1) < 0.03, (k.coupling, rule)
    f = coilcap.coil_capacitance(ly, c, {(50.0, 4.0): "A", (50.0, 16.0): "B"}, inside_markers=False,
                                 split_x=-1000.0)
    assert 2.5 < f.coupling[("A", "B")] / k.coupling[("A", "B")] < 3.5, (f.coupling, k.coupling)


def _check_bands(ch: coilcap.Check):
    sub, cpl = _main_pairs(ch)
    assert sub and cpl, ch.table()
    for pair, f, k, _ in sub:
        assert SUB_BAND[0] <= k / f <= SUB_BAND[1], (pair, f, k, ch.table())
    for pair, f, k, _ in cpl:
        assert CPL_BAND[0] <= k / f <= CPL_BAND[1], (pair, f, k, ch.table())


def test_current_coil_formula_vs_markerless_kpex(kit_root):
    """The block's coil as coil.draw draws it, only the markers' metal (what the post-layout
    netlist misses: kpex extracts the leads outside the markers as ordinary nets)."""
    ly, c = _layout()
    ends = coil.draw(ly, c, sizes.transformer(sizes.load("vco_x")))
    labels = {(v["x"], v["y"]): k for k, v in ends.items() if k != "bbox"}
    ch = coilcap.check(ly, c, labels, RUN / "coil")
    print("\n" + ch.table())
    _check_bands(ch)
    names = set(ch.model.ground)
    assert {"p1", "p2", "s1", "s2"} <= names, names
    # mirror symmetry, and the 2 um cut changes the halves by little
    assert abs(ch.model.ground["p1"] / ch.model.ground["p2"] - 1) < 0.01
    for n in names:
        assert abs(ch.model.ground[n] / ch.formula.ground[n] - 1) < 0.10
    # the check can fail: the formula with the heights doubled leaves the band
    cl = kdb.Layout()
    cl.read(str(ch.gds))
    high = coilcap.coil_capacitance(cl, cl.top_cell(), ch.points, inside_markers=False,
                                    stack=coilcap.itf_stack(dielectric_scale=2.0))
    assert any(ch.kpex.ground[n] / high.ground[n] > SUB_BAND[1] for n in high.ground), high.table()
    # the leads outside the markers add capacitance that the netlist already has
    with_leads = coilcap.coil_capacitance(ly, c, labels, inside_markers=False)
    assert with_leads.ground["p1"] > ch.model.ground["p1"]


def draw_three_rings(ly: kdb.Layout, cell: kdb.Cell, od1: float = 96.0, widths=(7.0, 8.0, 7.0),
                     s: float = 2.5, gap: float = 10.0, y_end: float = -60.0) -> dict:
    """Three concentric TopMetal2 rings, 10 um gaps at the bottom, ring spacing s: the outer
    and inner ring joined outside the markers (primary), the middle one the secondary; one IND
    marker per ring (edges halfway across the spacings); TopMetal1 leads from each ring's
    bottom arm down to y_end (the inner ones pass under the outer rings); the primary join is a
    TopMetal2 bar over the secondary's lead.  Returns the lead ends {(x, y): p1|p2|s1|s2}."""
    R = lambda x1, y1, x2, y2: kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    tm2, tm1 = ly.layer(*coilcap.METAL_LD["TopMetal2"]), ly.layer(*coilcap.METAL_LD["TopMetal1"])
    via, ind = ly.layer(*coilcap.VIA_LD), ly.layer(*coilcap.IND_LD)
    A, rings = od1 / 2, []
    for w in widths:
        rings.append((A, w))
        A = A - w - s
    lead_x = [(16.5, 19.5), (11.0, 14.0), (5.5, 8.5)]
    v = lambda x, y: cell.shapes(via).insert(kdb.DBox(x - 0.45, y - 0.45, x + 0.45, y + 0.45))
    ends = {}
    for k, ((A, w), (xa, xb)) in enumerate(zip(rings, lead_x)):
        cell.shapes(tm2).insert(R(-A, -A, A, A) - R(-A + w, -A + w, A - w, A - w) - R(-gap / 2, -A, gap / 2, -A + w))
        hole = A - w - s / 2
        cell.shapes(ind).insert(R(-A - (s / 2 if k else 0), -A - (s / 2 if k else 0), A + (s / 2 if k else 0),
                                  A + (s / 2 if k else 0)) - (R(-hole, -hole, hole, hole) if k < 2 else kdb.Region()))
        for sg in (-1, 1):
            x1, x2 = sorted((sg * xa, sg * xb))
            cell.shapes(tm1).insert(R(x1, y_end, x2, -A + w))
            v((x1 + x2) / 2, -A + w / 2)
            name = [("p1", "p2"), ("s1", "s2"), None][k]
            if name:
                ends[((x1 + x2) / 2, y_end)] = name[(sg + 1) // 2]
    for sg in (-1, 1):
        x1, x2 = sorted((sg * lead_x[2][0], sg * lead_x[0][1]))
        cell.shapes(tm2).insert(R(x1, y_end + 2, x2, y_end + 5))
        for xa, xb in (lead_x[0], lead_x[2]):
            v(sg * (xa + xb) / 2, y_end + 3.5)
    return ends


def test_three_rings_formula_vs_markerless_kpex(kit_root):
    """Robustness: a P-S-P geometry drawn here (rings od 96/77/56, w 7/8/7, spacing 2.5 um)."""
    ly, c = _layout("RINGS3")
    labels = draw_three_rings(ly, c)
    ch = coilcap.check(ly, c, labels, RUN / "rings3")
    print("\n" + ch.table())
    _check_bands(ch)
    # the two primary rings are one winding (joined outside the markers): one pair of halves
    assert set(ch.model.ground) == {"p1", "p2", "s1", "s2"}
    assert ch.model.coupling[("p1", "s1")] > ch.model.ground["p1"] > ch.model.ground["s1"]


def _coil_with_ring(gap: float):
    """The block's coil as coil.draw draws it, and its guard ring ``gap`` um outside the
    coil outline (draw_guard_ring, the block's width and slit)."""
    xf = sizes.transformer(sizes.load("vco_x"))
    ly, c = _layout()
    ends = coil.draw(ly, c, xf)
    rin = xf.od1 / 2 + gap
    coil.draw_guard_ring(ly, c, kdb.DBox(-rin, -rin, rin, rin), xf.ring_w, slit=xf.ring_slit)
    labels = {(v["x"], v["y"]): k for k, v in ends.items() if k != "bbox"}
    return ly, c, labels


def test_guard_ring_capacitance(kit_root):
    """The guard ring as one more conductor at the substrate's potential (issue 15), on the
    markers' metal (what the model holds): every half has capacitance to it, the ring adds
    to the capacitance to ground (substrate + ring above the substrate alone without the
    ring) by less than its own (it takes part of what went to the substrate), the
    couplings between windings move by < 1 %; a ring out of the cross-sections' reach
    (200 um out) gives none and leaves the substrate's as it was; without guard=True the
    drawn ring is not seen."""
    xf = sizes.transformer(sizes.load("vco_x"))
    ly, c, labels = _coil_with_ring(xf.ring_gap)
    base = coilcap.coil_capacitance(ly, c, labels, inside_markers=True)
    ring = coilcap.coil_capacitance(ly, c, labels, inside_markers=True, guard=True)
    print("\n" + base.table() + "\n" + ring.table())
    assert set(ring.guard) == {"p1", "p2", "s1", "s2"}
    for n, g in ring.guard.items():
        assert g > 0, (n, g)
        assert base.ground[n] < ring.ground[n] + g < base.ground[n] + g, n
    for p, v in base.coupling.items():
        assert abs(ring.coupling[p] / v - 1) < 0.01, p
    # the primary's outer ring faces the guard ring, the secondary sits behind it
    assert ring.guard["p1"] > 5 * ring.guard["s1"]
    # model_caps puts the ring's capacitance with the substrate's
    mc = ring.model_caps()
    assert mc[("p1", coilcap.SUB)] == pytest.approx((ring.ground["p1"] + ring.guard["p1"]) * 1e-15)
    ly, c, labels = _coil_with_ring(200.0)
    far = coilcap.coil_capacitance(ly, c, labels, inside_markers=True, guard=True)
    for n in base.ground:
        assert far.guard.get(n, 0.0) < 1e-9 and far.ground[n] == pytest.approx(base.ground[n], rel=1e-9)


def test_the_models_capacitance_holds_the_guard_ring(kit_root):
    """coil.model_caps of the block's transformer (which has a guard ring) holds the
    ring's capacitance with the substrate's: larger than the same transformer's without
    the ring, at the primary's ends and its tap."""
    import dataclasses
    xf = sizes.transformer(sizes.load("vco_x"))
    with_ring, without = coil.model_caps(xf), coil.model_caps(dataclasses.replace(xf, ring_gap=None))
    for key in (("p1", "sub"), ("p2", "sub"), ("pc", "sub")):
        assert with_ring[key] > without[key] * 1.005, (key, with_ring[key], without[key])
