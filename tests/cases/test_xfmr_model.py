"""The transformer model (deltatank.coil + deltatank.peec) against independent computations.

  * PEEC kernels: the exact bar formula (Hoer-Love) against Grover's filament formula far
    apart, and a bar's self inductance against Ruehli's closed form;
  * a single square ring at DC against Grover's square-loop formula (a different method:
    closed form of the loop, no bars), and its DC resistance against the hand count;
  * two coaxial square rings: the PEEC mutual inductance at DC against the sum of
    Grover's parallel-filament mutuals of their centre lines;
  * the model's bars are the drawing: the union of their footprints is the drawn metal,
    exactly, layer by layer;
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
from conftest import CI_RUN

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
    """The PEEC's bars (coil.peec_geometry) lie inside the metal draw() puts down, layer
    by layer, and leave out only pieces at corners and junctions (the strands' outer
    corner quarters, the ends of stubs under their via arrays, the centre-tap bump): no
    uncovered piece is larger than a ring width squared, and on TopMetal2 (the coil) they
    add up to under 2 % of the metal.  The drawing itself is the segments' union, and
    every TopVia2 cut lies in a via array the PEEC holds."""
    xf = sizes.transformer(sizes.load("vco_x"))
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("X")
    coil.draw(ly, c, xf)
    segs, fills = coil.segments(xf)
    bars = coil.peec_geometry(xf)
    wmax = max(xf.w1, xf.w2, xf.w3)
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
        assert all(p.area() * ly.dbu ** 2 <= wmax ** 2 + 1e-6 for p in left.each()), layer
        if layer == "TopMetal2":
            assert left.area() <= 0.02 * drawn.area(), (left.area() / drawn.area())
    cuts = kdb.Region(c.begin_shapes_rec(ly.layer(*coil.LAYERS["TopVia2"])))
    vias = kdb.Region()
    for b in bars:
        if b.axis == "z":
            vias.insert(coil.bar_box(b).to_itype(ly.dbu))
    assert cuts.count() > 0 and (cuts - vias).is_empty()
    st = coil.kit_stack()
    assert sum(st["vias"]["TopVia2"] / b.r for b in bars if b.axis == "z") == pytest.approx(cuts.count())


def test_ring_bars_follow_the_drawn_guard_ring():
    """ring_bars (the PEEC's guard ring) covers the ring draw_guard_ring draws for
    vco_x, Metal1 and Activ, slit included."""
    xf = sizes.transformer(sizes.load("vco_x"))
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("X")
    rin = xf.od1 / 2 + xf.ring_gap
    coil.draw_guard_ring(ly, c, kdb.DBox(-rin, -rin, rin, rin), xf.ring_w, slit=xf.ring_slit)
    for layer in ("Metal1", "Activ"):
        drawn = kdb.Region(c.begin_shapes_rec(ly.layer(*coil.LAYERS[layer]))).merged()
        mine = kdb.Region()
        for b in coil.ring_bars(xf):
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


def test_the_briefs_coil_command_runs_as_typed(tmp_path):
    p = run_coil("--od", "90u", "--w", "8u", "--metal", "TopMetal2", "--out", str(tmp_path))
    assert p.returncode == 0, p.stderr
    for key in ("L1 =", "L2 =", "k =", "R1 =", "R2 =", "Q1 =", "Q2 ="):
        assert key in p.stdout, p.stdout
    assert (tmp_path / "xfmr.gds").is_file() and ".subckt xfmr" in (tmp_path / "xfmr.spice").read_text()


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
