"""The transformer model (deltatank.coil + deltatank.peec) against independent computations.

  * PEEC kernels: the exact bar formula (Hoer-Love) against Grover's filament formula far
    apart, and a bar's self inductance against Ruehli's closed form;
  * a single square ring at DC against Grover's square-loop formula (a different method:
    closed form of the loop, no bars), and its DC resistance against the hand count;
  * two coaxial square rings: the PEEC mutual inductance at DC against the sum of
    Grover's parallel-filament mutuals of their centre lines;
  * the model's bars are the drawing: the union of their footprints is the drawn metal,
    layer by layer, less the outer quarters of boundary cells;
  * the half-structure solver (peec.MirrorSolver) is the whole-structure one (peec.Solver);
  * each winding's DC resistance meets a square count of the drawn metal (the layout's own
    regions on a raster, vias at the ITF RPV per cut; tests/cases/independent.py) within
    2 %, in the drawing and in the field solve's geometry, and the comparison fails just
    past 2 %;
  * the SPICE subckt reproduces the PEEC's two-port (L1, L2, k, R1, R2) in ngspice;
  * the brief's command runs as typed; bad input gives a one-line error.

Every tolerance here is tight enough to catch a factor of 2, and the far-apart case would
catch a swapped sign.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from conftest import CI_RUN, background, waited

import independent
from deltatank import coil, peec, sizes

REPO = Path(__file__).resolve().parents[2]
U = 1e-6
MU0 = 4e-7 * math.pi


def grover_square(a: float, w: float, t: float) -> float:
    """Grover (1946), square loop of side a (centre line) and rectangular section w x t:
    L = 0.008 a [ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726] uH with a in cm, i.e.
    L = (2 mu0 / pi) a [...] in SI."""
    return 2 * MU0 / math.pi * a * (math.log(a / (w + t)) + 0.2235 * (w + t) / a + 0.726)


def grover_parallel(l1a, l1b, l2a, l2b, d):
    def F(u):
        return u * math.asinh(u / d) - math.sqrt(u * u + d * d)
    return MU0 / (4 * math.pi) * (F(l1b - l2a) + F(l1a - l2b) - F(l1a - l2a) - F(l1b - l2b))


def ring_bars(A, w, t, tag, nw=8, nt=4, gap=0.01 * U):
    """A square ring (outer half side A, width w, thickness t) as coil.py draws rings."""
    c = A - w / 2
    g = gap / 2
    B = peec.Bar
    return [B("x", (-c, A - w, 0), (c, A, t), tag + "TL", tag + "TR", 0.011, nw=nw, nt=nt),
            B("y", (A - w, -c, 0), (A, c, t), tag + "BR", tag + "TR", 0.011, nw=nw, nt=nt),
            B("y", (-A, -c, 0), (-A + w, c, t), tag + "BL", tag + "TL", 0.011, nw=nw, nt=nt),
            B("x", (-c, -A, 0), (-g, -A + w, t), tag + "BL", tag + "E1", 0.011, nw=nw, nt=nt),
            B("x", (g, -A, 0), (c, -A + w, t), tag + "E2", tag + "BR", 0.011, nw=nw, nt=nt)]


# ------------------------------------------------------------------------ kernels
def test_exact_bar_formula_meets_the_filament_formula_far_apart():
    lo1, hi1 = np.array([[0, 0, 0]]), np.array([[50 * U, 2 * U, 1 * U]])
    lo2, hi2 = np.array([[10 * U, 40 * U, 0]]), np.array([[70 * U, 42 * U, 1 * U]])
    hl = peec.hoer_love(lo1, hi1, lo2, hi2, 0)[0]
    gf = grover_parallel(0, 50 * U, 10 * U, 70 * U, 40 * U)
    assert hl > 0 and gf > 0
    assert hl == pytest.approx(gf, rel=1e-3)


@pytest.mark.parametrize("l, w, t", [(100, 8, 3), (80, 0.1, 0.3), (20, 10, 3)])
def test_bar_self_inductance_meets_ruehlis_closed_form(l, w, t):
    """Ruehli (1972): L = mu0 l / 2 pi [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l], good to
    ~0.1 % for l >> w + t."""
    l, w, t = l * U, w * U, t * U
    ref = MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)
    got = peec.hoer_love(np.array([[0, 0, 0]]), np.array([[l, w, t]]),
                         np.array([[0, 0, 0]]), np.array([[l, w, t]]), 0)[0]
    assert got == pytest.approx(ref, rel=2e-3 if l > 10 * (w + t) else 1e-2)


# ------------------------------------------------------------------------ rings
def test_square_ring_at_dc_meets_grovers_loop_formula_and_the_hand_resistance():
    A, w, t = 41 * U, 8 * U, 3 * U
    S = peec.Solver(ring_bars(A, w, t, "r"))
    z = S.zports(1e3, [("rE2", "rE1")])[0, 0]
    L = z.imag / (2 * math.pi * 1e3)
    a = 2 * (A - w / 2)
    assert L == pytest.approx(grover_square(a, w, t), rel=5e-3)
    # DC resistance: centre-line length over width (the corner squares count once each way)
    assert z.real == pytest.approx(0.011 * 4 * a / w, rel=1e-2)


def test_two_coaxial_rings_mutual_inductance_meets_grovers_filament_sum():
    """Grover's way: each ring as n concentric square filament loops across its width
    (uniform current at DC), the mutual of two loops as the sum of their sides'
    parallel-filament mutuals (same side adds, opposite side subtracts, perpendicular
    sides nothing), averaged over the loop pairs."""
    t = 3 * U
    bars = ring_bars(41 * U, 8 * U, t, "p") + ring_bars(31 * U, 6 * U, t, "s")
    S = peec.Solver(bars)
    Z = S.zports(1e3, [("pE2", "pE1"), ("sE2", "sE1")])
    M = Z[0, 1].imag / (2 * math.pi * 1e3)
    n = 16
    loops = lambda A, w: [A - w * (i + 0.5) / n for i in range(n)]   # filament half sides
    ref = np.mean([4 * (grover_parallel(-a, a, -b, b, a - b) - grover_parallel(-a, a, -b, b, a + b))
                   for a in loops(41 * U, 8 * U) for b in loops(31 * U, 6 * U)])
    assert M > 0
    assert M == pytest.approx(ref, rel=1e-2)


# ------------------------------------------------------------------------ the drawing
def test_the_models_bars_are_the_drawn_metal():
    """The PEEC's bars (coil.peec_geometry: the half the model solves and its mirror image)
    lie inside the metal draw() puts down, layer by layer, and leave out only the outer
    quarters of cells on the metal's boundary (a cell's x current runs between cell
    centres): no uncovered piece is larger than half the longest in-plane cell edge
    squared, and they add up to under 0.5 % of the metal.  The drawing itself is the
    segments' union, and every TopVia2 cut lies in a via branch the PEEC holds, with
    the ITF RPV per cut."""
    xf = sizes.transformer(sizes.load("vco_x"))
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("X")
    coil.draw(ly, c, xf)
    segs, fills = coil.segments(xf)
    bars = [b for b in coil.peec_geometry(xf) if b.tag not in ("Metal1", "Activ")]
    cell = max(coil.MESH.plane_h, coil.MESH.plane_w, max(xf.w1, xf.w2, xf.w3) / coil.MESH.rows)
    for layer in ("TopMetal2", "TopMetal1"):
        drawn = kdb.Region(c.begin_shapes_rec(ly.layer(*coil.LAYERS[layer]))).merged()
        union = kdb.Region()
        for s in segs:
            if s.layer == layer:
                union.insert(kdb.DBox(*s.box).to_itype(ly.dbu))
        for lay, b in fills:
            if lay == layer:
                union.insert(kdb.DBox(*b).to_itype(ly.dbu))
        assert (drawn ^ union.merged()).is_empty(), layer
        mine = kdb.Region()
        for b in bars:
            if b.tag == layer and b.axis != "z":
                mine.insert(coil.bar_box(b).to_itype(ly.dbu))
        mine = mine.merged()
        assert (mine - drawn).is_empty(), layer
        left = drawn - mine
        assert all(p.area() * ly.dbu ** 2 <= (cell / 2) ** 2 + 1e-6 for p in left.each()), layer
        assert left.area() <= 0.005 * drawn.area(), (layer, left.area() / drawn.area())
    cuts = kdb.Region(c.begin_shapes_rec(ly.layer(*coil.LAYERS["TopVia2"])))
    vias = kdb.Region()
    for b in bars:
        if b.axis == "z":
            vias.insert(coil.bar_box(b).to_itype(ly.dbu))
    assert cuts.count() > 0 and (cuts - vias).is_empty()
    st = coil.kit_stack()
    assert sum(st["vias"]["TopVia2"] / b.r for b in bars if b.axis == "z") == pytest.approx(cuts.count())


def test_the_half_solver_is_the_whole_structure_solver():
    """peec.MirrorSolver (the half x <= 0, odd and even modes) against peec.Solver on the
    half and its mirror image, on a coarse mesh of the drawn transformer with its guard
    ring: the differential two-port and the half windings through the centre tap, at
    21 GHz and at DC, to 1e-9."""
    xf = sizes.transformer(sizes.load("vco_x"))
    mesh = coil.Mesh(strands=4, strand_nt=2, rows=2, plane_w=4.0, plane_h=8.0, plane_nt=1)
    half, ports = coil.peec_half(xf, mesh=mesh)
    full = half + [coil.mirror_bar(b) for b in half]
    pp = [(ports["p1"], ports["p2"]), (ports["s1"], ports["s2"]), (ports["p1"], ports["pc"]),
          (ports["pc"], ports["p2"])]
    zm = peec.MirrorSolver(half, coil._mirror_name).zports(21e9, pp)
    S = peec.Solver(full)
    zf = S.zports(21e9, pp)
    assert np.abs(zm - zf).max() <= 1e-9 * np.abs(zf).max()
    rdc, ldc = peec.MirrorSolver(half, coil._mirror_name).dc(pp[:2])
    z1 = S.zports(1.0, pp[:2])
    assert np.abs(rdc - z1.real).max() <= 1e-9 * np.abs(z1.real).max()
    assert np.abs(ldc - z1.imag / (2 * math.pi)).max() <= 1e-6 * np.abs(ldc).max()
    # a filament reaching into x > 0 is refused
    with pytest.raises(ValueError, match="x > 0"):
        peec.MirrorSolver(full, coil._mirror_name)


# ------------------------------------------------------------------------ DC resistance
DC_TOL = 0.02           # issue 15: each winding's DC resistance within 2 % of a square count


def dc_ok(model: float, squares: float) -> bool:
    return abs(model / squares - 1) <= DC_TOL + 1e-12


def _square_counts(bridges: bool) -> dict:
    """Square counts (independent.square_count, 0.25-um raster) of each winding: in the
    drawing (draw(): ports at the lead ends) or in the field solve's geometry
    (em_layout(): ports at the bridges' 1-um gaps at x = 0)."""
    xf = sizes.transformer(sizes.load("vco_x"))
    st = coil.kit_stack()
    sheets = {m: (coil.LAYERS[m], st[m]["rpsq"]) for m in ("TopMetal1", "TopMetal2")}
    via = (coil.LAYERS["TopVia2"], "TopMetal1", "TopMetal2", st["vias"]["TopVia2"])
    h = 0.25
    if bridges:
        ly, c = coil.em_layout(xf)
        (pa, pb), (sa, sb) = coil.bridge_gaps(xf)
        edges = {"R1": [("TopMetal1", (-0.5 - h, pa, -0.5, pb)), ("TopMetal1", (0.5, pa, 0.5 + h, pb))],
                 "R2": [("TopMetal2", (-0.5 - h, sa, -0.5, sb)), ("TopMetal2", (0.5, sa, 0.5 + h, sb))]}
    else:
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("X")
        term = coil.draw(ly, c, xf)
        end = lambda k: (term[k]["layer"], (term[k]["x"] - term[k]["width"] / 2, term[k]["y"],
                                            term[k]["x"] + term[k]["width"] / 2, term[k]["y"] + h))
        edges = {"R1": [end("p1"), end("p2")], "R2": [end("s1"), end("s2")]}
    return {k: independent.square_count(ly, c, sheets, e, via, h) for k, e in edges.items()}


@pytest.fixture(scope="module")
def squares():
    return {"drawn": _square_counts(False), "field": _square_counts(True)}


@pytest.mark.parametrize("geometry", ["drawn", "field"])
def test_dc_resistance_of_each_winding_meets_a_square_count(squares, geometry):
    """R at DC of the PEEC (coil.electrical, the model as built) against the square count
    of the same metal: within 2 % for the primary (two rings in parallel, TopVia2 arrays,
    TopMetal1 stubs and join) and the secondary.  The centre-line junctions the model had
    until issue 15 put the primary 10 % above it in the field solve's geometry."""
    xf = sizes.transformer(sizes.load("vco_x"))
    e = coil.electrical(xf, bridges=(geometry == "field"))
    for f, model in (("R1", e["R1dc"]), ("R2", e["R2dc"])):
        ref = squares[geometry][f]
        print(f"{geometry} {f}: PEEC {model:.5f} ohm, squares {ref:.5f} ohm ({(model / ref - 1) * 100:+.2f} %)")
        assert dc_ok(model, ref), (geometry, f, model, ref)


@pytest.mark.parametrize("factor, ok", [(0.981, True), (1.019, True), (0.979, False), (1.021, False),
                                        (0.975, False), (1.025, False)])
def test_the_dc_comparison_fails_just_past_2_percent(squares, factor, ok):
    for f in ("R1", "R2"):
        ref = squares["drawn"][f]
        assert dc_ok(ref * factor, ref) is ok


def test_the_square_count_sees_the_vias_and_a_corner():
    """The square count itself: an L of two 20 x 4 um arms and a 4 x 4 corner is 10.559
    squares (the corner square counts 0.559, conformal mapping); the primary's count
    moves by more than 2 % when the TopVia2 RPV is doubled (its 26 + 26 cuts are ~10 % of
    it), so the 2 % comparison sees the via arrays."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("L")
    c.shapes(ly.layer(134, 0)).insert(kdb.DBox(0, 0, 24, 4))
    c.shapes(ly.layer(134, 0)).insert(kdb.DBox(20, 0, 24, 24))
    sq = independent.square_count(ly, c, {"M": ((134, 0), 1.0)}, [("M", (0, 0, 0.25, 4)), ("M", (20, 23.75, 24, 24))])
    assert sq == pytest.approx(10.5587, rel=2e-3)
    xf = sizes.transformer(sizes.load("vco_x"))
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("X")
    term = coil.draw(ly, c, xf)
    st = coil.kit_stack()
    sheets = {m: (coil.LAYERS[m], st[m]["rpsq"]) for m in ("TopMetal1", "TopMetal2")}
    ends = [(term[k]["layer"], (term[k]["x"] - 4, term[k]["y"], term[k]["x"] + 4, term[k]["y"] + 0.5))
            for k in ("p1", "p2")]
    r = [independent.square_count(ly, c, sheets, ends, (coil.LAYERS["TopVia2"], "TopMetal1", "TopMetal2",
                                                         k * st["vias"]["TopVia2"]), 0.5) for k in (1, 2)]
    assert r[1] / r[0] - 1 > 0.05, r


def test_ring_bars_follow_the_drawn_guard_ring():
    """The PEEC's guard ring (its half, coil._ring_half, and the mirror image) covers the
    ring draw_guard_ring draws for vco_x, Metal1 and Activ, slit included; so does the
    field solve's (ring_bars)."""
    xf = sizes.transformer(sizes.load("vco_x"))
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("X")
    rin = xf.od1 / 2 + xf.ring_gap
    coil.draw_guard_ring(ly, c, kdb.DBox(-rin, -rin, rin, rin), xf.ring_w, slit=xf.ring_slit)
    model = [b for b in coil.peec_geometry(xf) if b.tag in ("Metal1", "Activ")]
    for bars in (model, coil.ring_bars(xf)):
        for layer in ("Metal1", "Activ"):
            drawn = kdb.Region(c.begin_shapes_rec(ly.layer(*coil.LAYERS[layer]))).merged()
            mine = kdb.Region()
            for b in bars:
                if b.tag == layer:
                    mine.insert(coil.bar_box(b).to_itype(ly.dbu))
            # the bars run to the corner centres: the drawn ring minus the bars is the four
            # outer corner quarters, nothing along the sides or at the slit
            rest = drawn - mine.merged()
            assert rest.count() == 4 and all(p.area() * ly.dbu ** 2 <= (xf.ring_w / 2) ** 2 + 1e-6
                                             for p in rest.each()), (layer, rest.count())
            assert (mine.merged() - drawn).is_empty(), layer


# ------------------------------------------------------------------------ SPICE model
def test_spice_model_reproduces_the_peec_two_port():
    from signoff import xfmrcheck
    xf = sizes.transformer(sizes.load("vco_x"))
    e = coil.electrical(xf)
    text = coil.spice_model(xf, "xm")
    m = xfmrcheck.twoport(text, "xm", xf.freq, CI_RUN / "xfmr_model" / "twoport")
    for f in ("L1", "L2", "R1", "R2"):
        assert m[f] == pytest.approx(e[f], rel=1e-3), f
    assert abs(m["k"]) == pytest.approx(abs(e["k"]), rel=1e-3)
    # the design's targets (issue 6): k >= 0.6, L1 130-200 pH
    assert abs(e["k"]) >= 0.6 and 130e-12 <= e["L1"] <= 200e-12


# ------------------------------------------------------------------------ the command
def run_coil(*args, cwd=None):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "deltatank.coil", *args], cwd=cwd or REPO,
                          capture_output=True, text=True, env=env)


@background("coil_command")
def _coil_command_job():
    out = CI_RUN / "coil_brief"
    return run_coil("--od", "90u", "--w", "8u", "--metal", "TopMetal2", "--out", str(out)), out


@pytest.fixture(scope="module")
def coil_command():
    return waited("coil_command")


def test_the_briefs_coil_command_runs_as_typed(coil_command):
    p, out = coil_command
    assert p.returncode == 0, p.stderr
    for key in ("L1 =", "L2 =", "k =", "R1 =", "R2 =", "Q1 =", "Q2 ="):
        assert key in p.stdout, p.stdout
    assert (out / "xfmr.gds").is_file() and ".subckt xfmr" in (out / "xfmr.spice").read_text()


@pytest.mark.parametrize("args, msg", [
    (["--od", "ninety"], "not a number"),
    (["--metal", "TopMetal1"], "only TopMetal2"),
    (["--w", "1u"], "TM2.a"),
    (["--od", "30u"], "too small"),
    (["--freq=-21g"], "freq"),
    (["--freq", "-21g"], "--freq"),
])
def test_bad_input_gives_a_one_line_error(tmp_path, args, msg):
    p = run_coil(*args, "--out", str(tmp_path / "out"))
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("coil:") and msg in lines[0], p.stderr
    assert not (tmp_path / "out").exists()
