"""Capacitances of a drawn coil: each half winding to the substrate, and between half windings.

Why this exists: the kit's IND marker (27/0) takes the coil metal out of every net, so kpex
extracts no capacitance for it; the project's transformer model has to hold it instead (or a
marker-less extraction has to supply it -- one of the two, never both).

Input: a ``klayout.db`` layout and cell holding the coil (TopMetal2 / TopMetal1 joined by
TopVia2, IND markers on 27/0).  Nothing about the coil's shape is assumed: the windings are
the connected clusters of TopMetal2 + TopMetal1 (through TopVia2), each split at x = split_x
into its left (L) and right (R) half; a half is named by the caller's terminal label whose
point (x, y) lies on that cluster and side (e.g. the lead ends ``deltatank.coil.draw``
returns).  ``inside_markers`` counts only metal inside the IND markers: that is what the
post-layout netlist misses (kpex extracts the leads outside the markers as ordinary nets).

The formula ("2-D field sum"):

    C_sub(half)  = sum_metal A_m * eps0 / sum_i(t_i / er_i)                 (area part)
                 + sum_edges  L_e * [c_g(X_e) - c_area(X_e)] / 2             (fringe part)
    C_c(h1, h2)  = A_overlap * eps0 / sum_i(t_i / er_i)  (metal over metal of the other net)
                 + sum_edges  L_e * [c_c(X_e) - c_overlap(X_e)] / 4

  * A_m: the half's footprint on metal m not covered by lower metal; the slab sum runs over the
    ITF dielectric layers below the metal (parallel plate through a layered dielectric).
  * The edges e are those of each cluster's footprint (all its metal layers merged), cut into
    pieces along which the cross-section X_e -- every metal interval on the line normal to e
    within ``halo`` of the conductor -- stays the same.  c_g (capacitance per unit length to
    the substrate of the conductor that e bounds) and c_c (to each conductor of another net)
    are the Maxwell capacitances of X_e per unit length, from Laplace's equation
    div(eps grad phi) = 0 on the kit's planar ITF stack (conductors at fixed potential, the
    substrate plane at z = 0 grounded), solved by box integration (finite volumes) on a
    graded grid [Selberherr, "Analysis and Simulation of Semiconductor Devices", Springer
    1984, sec. 6.1].  Each conductor has two edges in a cross-section, so each credits half of
    its own fringe; a coupling is seen from all four edges of the pair, so each credits a
    quarter.  The area parts are taken out of X_e's solution and added once from the drawn
    areas, so that corners, seen by the cross-sections of both directions, count once.
    This is the area + edge decomposition of 2.5-D layout extractors, with the edge
    coefficients from the field solution instead of a fitted table.  No constant is fitted.

Why not only a closed form: Sakurai & Tamaru, "Simple formulas for two- and three-dimensional
capacitances", IEEE Trans. Electron Devices 30(2), 183-185 (1983), give for a line over a
plane in one dielectric C/(eps L) = 1.15 w/h + 2.80 (t/h)^0.222 (stated within 6 % for
0.3 < w/h, t/h < 30), and Sakurai, "Closed-form expressions for interconnection delay,
coupling, and crosstalk in VLSIs", IEEE TED 40(1), 118-124 (1993), the coupling
C_c/(eps L) = [0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222] (s/h)^-1.34 (0.5 < s/h < 10).  For
TopMetal2 (h = 11.63, t = 3 um) with 1.9 um of passivation and air above it the coil lies
outside their range (t/h = 0.26, s/h = 0.2-0.3) and in a layered dielectric: against the
field solution the line formula is ~20 % high (air above) and the coupling ~40 % low
(see ``sakurai_tamaru``; tests/cases/test_coilcap.py holds the numbers).

The independent check (``kpex_capacitance``): the same coil without markers, each winding cut
at x = split_x into halves that carry text labels, extracted by kpex 2.5D.  FINDING: kpex
0.6.12's same-layer coupling is well below the field solution: for TopMetal2 at 3 um it
writes 227.323 / (s + 1.893) / 2 aF/um (tech-file coefficient over (s + offset), halved
since klayout-pex PR #208) = 23 aF/um, while the cross-section's field solution is 65-69 aF/um
(the parallel-plate part of the 3 um high sidewalls alone is ~36).  Its substrate terms (area
3.233 aF/um2 and fringe 31.175 aF/um for TopMetal2) agree with the field solution within a few
per cent.  So kpex checks the capacitance to the substrate, not the one between windings.

Limits: the substrate plate is the silicon surface under the STI (bottom of the ITF stack),
as for the ITF and kpex; so "to the substrate" is the oxide capacitance C_ox.  At 21 GHz the
PWell-blocked substrate (~50 ohm cm) is no good conductor: its own R and C in series with
C_ox (Yue & Wong, IEEE JSSC 33(5), 1998) are not in these numbers.  Only TopMetal1/TopMetal2
take part as the coil, and a guard ring (Metal1 over p+ Activ, ``guard``) as one more conductor
at the substrate's potential, by the same sum (``CoilCaps.guard``); other routing does not.  The
capacitance between the two halves of one winding (the same net in the drawn coil) is not
computed.  PWell.block
does not matter to either method (the markers' copy is dropped for kpex, see
``kpex_capacitance``).

Units: um for lengths, fF for capacitances (fF/um per unit length).
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spl
import klayout.db as kdb

from . import kit

EPS0 = 8.8541878128e-3          # vacuum permittivity [fF/um]
ITF_REL = kit.ITF_REL
# (layer, datatype), from the kit's layers_definitions.lvs (as deltatank/coil.py)
METAL_LD = {"TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIA_LD = (133, 0)               # TopVia2: joins TopMetal1 and TopMetal2
IND_LD = (27, 0)
# a guard ring (a substrate tap: Metal1 over p+ Activ, at the substrate's potential), as
# deltatank.coil.draw_guard_ring draws it
GUARD_LD = {"Metal1": (8, 0), "Activ": (1, 0)}
PWELL_BLOCK_LD = (46, 21)
TEXT_DT = 25                    # <metal>/25 text names a net for kpex
SUB = "sub"                     # name of the substrate in the tables


# ---------------------------------------------------------------------------------------
# Kit stack (ITF)
# ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Stack:
    """Planar dielectric slabs (z0, z1, er) bottom-up from the substrate plane z = 0, and the
    metals' (z0, z1) [um].  Above the top slab: air (er = 1)."""
    slabs: tuple
    metals: dict
    source: str

    def er(self, z):
        z = np.asarray(z, dtype=float)
        out = np.ones_like(z)
        for z0, z1, e in self.slabs:
            out = np.where((z >= z0) & (z < z1), e, out)
        return out

    def _c_between(self, za: float, zb: float) -> float:
        """eps0 / sum(t_i/er_i) of the slabs between za and zb [fF/um2]."""
        s = 0.0
        for z0, z1, e in self.slabs:
            s += max(0.0, min(z1, zb) - max(z0, za)) / e
        s += max(0.0, zb - max(za, self.slabs[-1][1])) if self.slabs else zb - za
        return EPS0 / s

    def c_area(self, metal: str) -> float:
        """Parallel-plate capacitance per area of ``metal`` to the substrate [fF/um2]."""
        return self._c_between(0.0, self.metals[metal][0])

    def c_overlap(self, upper: str, lower: str) -> float:
        """Parallel-plate capacitance per area between ``upper`` over ``lower`` [fF/um2]."""
        return self._c_between(self.metals[lower][1], self.metals[upper][0])


def itf_stack(path: Optional[str] = None, dielectric_scale: float = 1.0) -> Stack:
    """Read the kit ITF (``$PDK_ROOT/`` + ITF_REL).  The ITF lists layers top to bottom; a
    CONDUCTOR sits on the dielectrics listed below it (so TopMetal2 is embedded in the two
    1.5 um oxTopMetal2 layers above it).  The substrate plane is the bottom of the lowest
    layer (the STI ``Trench``).  ``dielectric_scale`` scales every dielectric thickness (only
    for showing that the check can fail)."""
    path = path or str(kit.itf())           # NoKit without $PDK_ROOT or its ITF
    items = []
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{(.*)\}", line)
            if m:
                kv = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", m.group(3)))
                items.append((m.group(1), m.group(2), float(kv["THICKNESS"]), float(kv.get("ER", 0))))
    if not items:
        raise ValueError(f"no DIELECTRIC/CONDUCTOR lines in {path}")
    z, slabs, metals = 0.0, [], {}
    for kind, name, t, er in reversed(items):
        if kind == "DIELECTRIC":
            t *= dielectric_scale
            slabs.append((z, z + t, er))
            z += t
        else:
            metals[name] = (z, z + t)
    return Stack(tuple(slabs), metals, path)


# ---------------------------------------------------------------------------------------
# 2-D field solution of one cross-section
# ---------------------------------------------------------------------------------------
def _axis(keys, lo: float, hi: float, hfine: float, hmax: float) -> np.ndarray:
    """Graded node positions on [lo, hi] holding every key: step hfine at a key, growing
    linearly with the distance to the nearest key up to hmax."""
    keys = np.unique(np.clip(np.asarray(list(keys) + [lo, hi], dtype=float), lo, hi))
    pts, x = [lo], lo
    while x < hi - 1e-9:
        d = np.min(np.abs(keys - x))
        x = min(hi, x + min(hmax, hfine + 0.3 * d))
        pts.append(x)
    pts = np.asarray(pts)
    far = np.min(np.abs(pts[:, None] - keys[None, :]), axis=1) > 0.3 * hfine
    return np.unique(np.round(np.concatenate([pts[far], keys]), 6))


def field2d(rects, stack: Stack, margin: float = 40.0, hfine: float = 0.2, hmax: float = 4.0):
    """Maxwell capacitance matrix per unit length of a 2-D cross-section.

    rects: [(k, x1, x2, metal)]: conductor k (0..n-1) has a rectangle from x1 to x2 [um] at
    the metal's height.  Returns (C, g) in fF/um: C[n, n] the Maxwell matrix (C[i, j] < 0
    for i != j: -C[i, j] is the coupling), g[n] each conductor's capacitance to the substrate
    (= the charge on the substrate plane with that conductor at 1 V)."""
    n = 1 + max(r[0] for r in rects)
    x_lo = min(r[1] for r in rects) - margin
    x_hi = max(r[2] for r in rects) + margin
    ztop = max(stack.metals[r[3]][1] for r in rects) + margin
    zkeys = [stack.metals[r[3]][i] for r in rects for i in (0, 1)]
    zkeys += [b for s in stack.slabs for b in s[:2] if b < ztop]
    xs = _axis([v for r in rects for v in r[1:3]], x_lo, x_hi, hfine, hmax)
    zs = _axis(zkeys, 0.0, ztop, hfine, hmax)
    nx, nz = len(xs), len(zs)
    dx, dz = np.diff(xs), np.diff(zs)
    eps = np.broadcast_to(stack.er(0.5 * (zs[1:] + zs[:-1]))[None, :], (nx - 1, nz - 1))
    idx = lambda i, k: i * nz + k
    # x-links (i,k)-(i+1,k): flux area = the half cells above and below
    gx = np.zeros((nx - 1, nz))
    gx[:, 1:] += eps * dz[None, :] / 2
    gx[:, :-1] += eps * dz[None, :] / 2
    gx /= dx[:, None]
    I, K = np.meshgrid(np.arange(nx - 1), np.arange(nz), indexing="ij")
    a1, b1 = idx(I, K).ravel(), idx(I + 1, K).ravel()
    gz = np.zeros((nx, nz - 1))
    gz[1:, :] += eps * dx[:, None] / 2
    gz[:-1, :] += eps * dx[:, None] / 2
    gz /= dz[None, :]
    I, K = np.meshgrid(np.arange(nx), np.arange(nz - 1), indexing="ij")
    a2, b2 = idx(I, K).ravel(), idx(I, K + 1).ravel()
    a, b = np.concatenate([a1, a2]), np.concatenate([b1, b2])
    g = np.concatenate([gx.ravel(), gz.ravel()])
    N = nx * nz
    L = sp.csr_matrix((np.concatenate([g, g, -g, -g]),
                       (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))), shape=(N, N))
    X, Z = np.meshgrid(xs, zs, indexing="ij")
    tag = np.full((nx, nz), -1)
    tag[:, 0] = n                                    # substrate plane
    for k, x1, x2, metal in rects:
        z1, z2 = stack.metals[metal]
        tag[(X >= x1 - 1e-9) & (X <= x2 + 1e-9) & (Z >= z1 - 1e-9) & (Z <= z2 + 1e-9)] = k
    tag = tag.ravel()
    free, fixed = np.where(tag < 0)[0], np.where(tag >= 0)[0]
    lu = spl.splu(L[free][:, free].tocsc())
    Lfx = L[free][:, fixed]
    C, gsub = np.zeros((n, n)), np.zeros(n)
    for k in range(n):
        phi = np.zeros(N)
        phi[tag == k] = 1.0
        phi[free] = lu.solve(-(Lfx @ phi[fixed]))
        q = L @ phi
        for m in range(n):
            C[m, k] = q[tag == m].sum() * EPS0
        gsub[k] = -q[tag == n].sum() * EPS0
    return C, gsub


def sakurai_tamaru(w: float, t: float, h: float, er: float, s: Optional[float] = None) -> float:
    """Closed form per unit length [fF/um], one dielectric er: with s=None the line's
    capacitance to the plane (Sakurai & Tamaru 1983), else the coupling to a neighbour at
    spacing s (Sakurai 1993).  References and ranges: module docstring."""
    e = EPS0 * er
    if s is None:
        return e * (1.15 * w / h + 2.80 * (t / h) ** 0.222)
    return e * (0.03 * w / h + 0.83 * t / h - 0.07 * (t / h) ** 0.222) * (s / h) ** -1.34


# ---------------------------------------------------------------------------------------
# Geometry: windings, halves, names
# ---------------------------------------------------------------------------------------
def _region(layout: kdb.Layout, cell: kdb.Cell, ld) -> kdb.Region:
    li = layout.find_layer(*ld)
    r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
    return r.merged()


def _clusters(metal: dict, via: kdb.Region) -> list[dict]:
    """Connected clusters of the metals (polygons of TopMetal1 and TopMetal2 that a
    TopVia2 overlaps both are joined) -> [{metal: Region}]."""
    polys = [(m, kdb.Region(p)) for m, r in metal.items() for p in r.each()]
    parent = list(range(len(polys)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    lo = [i for i, (m, _) in enumerate(polys) if m == "TopMetal1"]
    hi = [i for i, (m, _) in enumerate(polys) if m == "TopMetal2"]
    for i in lo:
        vias = via & polys[i][1]
        if vias.is_empty():
            continue
        for j in hi:
            if not polys[j][1].interacting(vias).is_empty():
                parent[find(i)] = find(j)
    groups: dict[int, dict] = {}
    for i, (m, r) in enumerate(polys):
        g = groups.setdefault(find(i), {k: kdb.Region() for k in metal})
        g[m] += r
    out = [{k: v.merged() for k, v in g.items()} for g in groups.values()]
    out.sort(key=lambda g: tuple(sorted((r.bbox().left, r.bbox().bottom) for r in g.values() if not r.is_empty())))
    return out


@dataclass
class Coil:
    """The coil as ``coil_capacitance`` sees it (all lengths in dbu of ``dbu``)."""
    dbu: float
    clusters: list              # [{metal: Region}] the whole metal of each winding
    clipped: list               # [{metal: Region}] the metal that counts (markers' or all)
    names: dict                 # (cluster, "L"|"R") -> half name
    split: int                  # x of the split [dbu]
    clip: Optional[kdb.Region]


def _side(x: float, split: float) -> str:
    return "L" if x < split else "R"


def analyse(layout: kdb.Layout, cell: kdb.Cell, labels: dict, inside_markers: bool = True,
            split_x: float = 0.0) -> Coil:
    """Windings, the metal that counts and the halves' names.  labels: {(x, y) um: name}; a
    point names the half of the cluster whose metal it touches on its side of split_x
    (points on split_x name nothing).  A half without a label is called <label>_L/_R after
    its cluster's first label, or W<i>_L/_R."""
    dbu = layout.dbu
    metal = {m: _region(layout, cell, ld) for m, ld in METAL_LD.items()}
    via = _region(layout, cell, VIA_LD)
    clusters = _clusters(metal, via)
    clip = _region(layout, cell, IND_LD) if inside_markers else None
    if inside_markers and clip.is_empty():
        raise ValueError("inside_markers: the cell holds no IND marker (27/0)")
    clipped = [{m: (r & clip if clip is not None else r.dup()) for m, r in c.items()} for c in clusters]
    split = int(round(split_x / dbu))
    found: dict = {}
    for (x, y), name in sorted(labels.items(), key=lambda kv: kv[1]):
        pt = kdb.Region(kdb.Box(int(round(x / dbu)) - 2, int(round(y / dbu)) - 2,
                                int(round(x / dbu)) + 2, int(round(y / dbu)) + 2))
        hit = [i for i, c in enumerate(clusters) if any(not r.interacting(pt).is_empty() for r in c.values())]
        if len(hit) != 1:
            raise ValueError(f"label {name} at ({x}, {y}) touches {len(hit)} windings, not one")
        side = None if abs(x - split_x) < 1e-6 else _side(x, split_x)
        found.setdefault(hit[0], []).append((name, side))
    names = {}
    for i, c in enumerate(clipped):
        if all(r.is_empty() for r in c.values()):
            continue
        labs = found.get(i, [])
        for s in ("L", "R"):
            own = [n for n, side in labs if side == s]
            names[(i, s)] = own[0] if own else (f"{labs[0][0]}_{s}" if labs else f"W{i}_{s}")
    return Coil(dbu, clusters, clipped, names, split, clip)


# ---------------------------------------------------------------------------------------
# The formula
# ---------------------------------------------------------------------------------------
@dataclass
class CoilCaps:
    """ground {half: fF to the substrate}, coupling {(half, half) sorted: fF}; ``parts``
    splits them into area and edge parts where known; ``method`` says where they came from."""
    ground: dict
    coupling: dict
    method: str
    parts: dict = field(default_factory=dict)
    guard: dict = field(default_factory=dict)   # {half: fF} to a guard ring (at the substrate)

    def table(self) -> str:
        rows = [f"  {n:<8s} - {SUB:<8s} {c:8.2f} fF" for n, c in sorted(self.ground.items())]
        rows += [f"  {n:<8s} - {'guard':<8s} {c:8.2f} fF" for n, c in sorted(self.guard.items())]
        rows += [f"  {a:<8s} - {b:<8s} {c:8.2f} fF" for (a, b), c in sorted(self.coupling.items())]
        return f"{self.method}\n" + "\n".join(rows)

    def model_caps(self, min_fF: float = 0.0) -> dict:
        """{(half, "sub"): F, (half, half): F} for deltatank.coil.spice_model(caps=...); a
        guard ring is tied to the substrate, so its capacitance adds to the substrate's."""
        tot = dict(self.ground)
        for n, c in self.guard.items():
            _add(tot, n, c)
        out = {(n, SUB): c * 1e-15 for n, c in tot.items() if c > min_fF}
        out.update({p: c * 1e-15 for p, c in self.coupling.items() if c > min_fF})
        return out


def _add(d: dict, k, v: float) -> None:
    d[k] = d.get(k, 0.0) + v


def _intervals(reg: kdb.Region, u: int, lo: int, hi: int) -> list:
    """Intervals [v1, v2] (dbu) of ``reg`` along the line x = u between y = lo and hi."""
    cut = reg & kdb.Region(kdb.Box(u - 1, lo, u + 1, hi))
    iv = sorted((p.bbox().bottom, p.bbox().top) for p in cut.each())
    out = []
    for v1, v2 in iv:
        if out and v1 <= out[-1][1]:
            out[-1][1] = max(out[-1][1], v2)
        else:
            out.append([v1, v2])
    return out


def _union(ivs: list) -> list:
    out = []
    for v1, v2 in sorted(ivs):
        if out and v1 <= out[-1][1]:
            out[-1][1] = max(out[-1][1], v2)
        else:
            out.append([v1, v2])
    return out


def _edge_frame(p1: kdb.Point, p2: kdb.Point, outward_left: bool) -> kdb.ICplxTrans:
    """Integer transformation taking p1 to the origin, the edge to +x and its outward
    normal to +y."""
    ang = math.degrees(math.atan2(p2.y - p1.y, p2.x - p1.x))
    t = kdb.ICplxTrans(1.0, -ang, False, 0, 0) * kdb.ICplxTrans(1.0, 0.0, False, -p1.x, -p1.y)
    if not outward_left:
        t = kdb.ICplxTrans(1.0, 0.0, True, 0, 0) * t       # mirror y -> -y
    return t


class _Solver:
    """field2d per cross-section, cached on the geometry rounded to 10 nm."""

    def __init__(self, stack: Stack, hfine: float):
        self.stack, self.hfine, self.cache, self.solves = stack, hfine, {}, 0

    def __call__(self, conds):
        """conds: [[(metal, v1, v2) um, ...] per conductor], conductor 0 is the own one.
        Returns (C, g) for that order."""
        key = tuple(tuple((m, round(a, 2), round(b, 2)) for m, a, b in c) for c in conds)
        if key not in self.cache:
            rects = [(k, a, b, m) for k, c in enumerate(key) for m, a, b in c]
            self.cache[key] = field2d(rects, self.stack, hfine=self.hfine)
            self.solves += 1
        return self.cache[key]


def _area_parts(conds, stack: Stack):
    """Parallel-plate parts of a cross-section per unit length: ag[k] to the substrate,
    ac[k][j] between conductors (fF/um).  Under each piece of metal the plate goes to the
    nearest metal below it (a guard ring's Metal1 over its Activ: to the Metal1 only)."""
    n = len(conds)
    order = sorted(stack.metals, key=lambda m: stack.metals[m][0])
    ag, ac = np.zeros(n), np.zeros((n, n))
    for k, c in enumerate(conds):
        for m, a, b in c:
            lower = sorted([(j, ml, aa, bb) for j, cc in enumerate(conds) for ml, aa, bb in cc
                            if order.index(ml) < order.index(m)], key=lambda t: -order.index(t[1]))
            free = [[a, b]]
            for j, ml, aa, bb in lower:           # top down: each takes what is still free
                ov = sum(max(0.0, min(v2, bb) - max(v1, aa)) for v1, v2 in free)
                if ov > 0 and j != k:
                    c_ov = ov * stack.c_overlap(m, ml)
                    ac[k, j] += c_ov
                    ac[j, k] += c_ov
                free = [[v1, v2] for f1, f2 in free
                        for v1, v2 in ((f1, min(f2, aa)), (max(f1, bb), f2)) if v2 > v1]
            ag[k] += sum(v2 - v1 for v1, v2 in free) * stack.c_area(m)
    return ag, ac


def coil_capacitance(layout: kdb.Layout, cell: kdb.Cell, labels: dict, inside_markers: bool = True,
                     stack: Optional[Stack] = None, halo: float = 30.0, split_x: float = 0.0,
                     hfine: float = 0.2, guard: bool = False) -> CoilCaps:
    """The formula of the module docstring on the coil in ``cell``.  labels {(x, y): name}
    name the halves (see ``analyse``).  halo [um]: how far a cross-section reaches beyond its
    conductor (fringe and coupling beyond it are left out; ~2.5 x the TopMetal2 height).
    Returns per half its capacitance to the substrate and per pair of halves their coupling,
    in fF; metal of one half in several pieces adds up.

    ``guard``: the cell's Metal1 and Activ (GUARD_LD: a guard ring, a substrate tap around
    the coil) are one more conductor, held at the substrate's potential, in every
    cross-section that reaches it and under the coil's metal; each half's capacitance to
    it goes to ``CoilCaps.guard`` by the same sum as the substrate's (area part once from
    the drawn overlap, each of the half's two edges in a cross-section credits half of
    the rest), and what the ring shields is no longer counted to the substrate.  The ring
    is never clipped to the markers."""
    stack = stack or itf_stack()
    coil = analyse(layout, cell, labels, inside_markers, split_x)
    dbu, split = coil.dbu, coil.split
    metals = sorted(METAL_LD, key=lambda m: stack.metals[m][0])
    gmetals = sorted(GUARD_LD, key=lambda m: -stack.metals[m][0]) if guard else []   # top first
    ring = {m: _region(layout, cell, GUARD_LD[m]) for m in gmetals}
    G = len(coil.clipped)               # the guard ring's conductor index
    gnd, cpl, grd = {}, {}, {}
    parts = {"area": {}, "edge": {}, "solves": 0, "edges": 0}
    far = 10 ** 9
    half_box = {"L": kdb.Region(kdb.Box(-far, -far, split, far)),
                "R": kdb.Region(kdb.Box(split, -far, far, far))}

    # area parts from the drawn metal
    for i, c in enumerate(coil.clipped):
        for mi, m in enumerate(metals):
            below = kdb.Region()
            for cc in coil.clipped:
                for ml in metals[:mi]:
                    below += cc[ml]
            for s, hb in half_box.items():
                if (i, s) not in coil.names:
                    continue
                free = (c[m] - below) & hb
                for gm in gmetals:              # over the guard ring: to the ring
                    ov = free & ring[gm]
                    if not ov.is_empty():
                        _add(grd, (i, s), ov.area() * dbu * dbu * stack.c_overlap(m, gm))
                        free -= ring[gm]
                a = free.area() * dbu * dbu
                if a:
                    _add(gnd, (i, s), a * stack.c_area(m))
                    _add(parts["area"], (i, s), a * stack.c_area(m))
                for j, cj in enumerate(coil.clipped):
                    if j == i:
                        continue
                    for ml in metals[:mi]:
                        ov = (c[m] & cj[ml] & hb).area() * dbu * dbu
                        if ov and (j, s) in coil.names:
                            _add(cpl, ((i, s), (j, s)), ov * stack.c_overlap(m, ml))

    # edge parts from the cross-sections
    solver = _Solver(stack, hfine)
    foot = [kdb.Region() for _ in coil.clipped]
    for i, c in enumerate(coil.clipped):
        for r in c.values():
            foot[i] += r
        foot[i] = foot[i].merged()
    full_foot = []
    for c in coil.clusters:
        r = kdb.Region()
        for v in c.values():
            r += v
        full_foot.append(r.merged())
    H = int(round(halo / dbu))
    BIG = 10 ** 8
    for i in range(len(coil.clipped)):
        for poly in foot[i].each():
            for e in poly.each_edge():
                length = e.length()
                if length < 2:
                    continue
                parts["edges"] += 1
                mid = kdb.DPoint((e.p1.x + e.p2.x) / 2, (e.p1.y + e.p2.y) / 2)
                tx, ty = (e.p2.x - e.p1.x) / length, (e.p2.y - e.p1.y) / length
                probe = kdb.Point(int(round(mid.x - ty * 3)), int(round(mid.y + tx * 3)))
                outward_left = not poly.inside(probe)
                T = _edge_frame(e.p1, e.p2, outward_left)
                Ti = T.inverted()
                regs = [(j, m, r.transformed(T)) for j, cc in enumerate(coil.clipped)
                        for m, r in cc.items() if not r.is_empty()]
                regs += [(G, m, r.transformed(T)) for m, r in ring.items() if not r.is_empty()]
                own_full = full_foot[i].transformed(T) if coil.clip is not None else None
                # breakpoints: vertices of every shape within reach, and the split line
                band = kdb.Region(kdb.Box(0, -BIG, length, H))
                us = {0, length}
                for _, _, r in regs:
                    for p in (r & band).each():
                        for pe in p.each_edge():          # hull and holes
                            if 0 < pe.p1.x < length:
                                us.add(pe.p1.x)
                x1, x2 = (Ti * kdb.Point(0, 0)).x, (Ti * kdb.Point(length, 0)).x
                if (x1 - split) * (x2 - split) < 0:
                    us.add(int(round((split - x1) / (x2 - x1) * length)))
                us = sorted(us)
                for ua, ub in zip(us[:-1], us[1:]):
                    if ub - ua < 2:
                        continue
                    u = (ua + ub) // 2
                    # a cut (the metal goes on beyond the markers) is no edge
                    if own_full is not None and own_full.interacting(
                            kdb.Region(kdb.Box(u - 1, 2, u + 1, 6))).count():
                        continue
                    ivs = {}
                    for j, m, r in regs:
                        for v1, v2 in _intervals(r, u, -BIG, BIG):
                            ivs.setdefault(j, []).append((m, v1, v2))
                    # conductors: per cluster the merged intervals over all its metals
                    conds = []
                    for j, lst in ivs.items():
                        for f1, f2 in _union([[a, b] for _, a, b in lst]):
                            conds.append((j, f1, f2, [(m, max(a, f1), min(b, f2)) for m, a, b in lst
                                                      if a < f2 and b > f1]))
                    own = [c for c in conds if c[0] == i and c[1] < -1 and c[2] >= -1]
                    if len(own) != 1:
                        continue
                    own = own[0]
                    lo, hi = own[1] - H, own[2] + H
                    sel = [own] + [c for c in conds if c is not own and c[2] > lo and c[1] < hi]
                    geo = [[(m, max(a, lo) * dbu, min(b, hi) * dbu) for m, a, b in c[3] if min(b, hi) > max(a, lo)]
                           for c in sel]
                    C, g = solver(geo)
                    ag, ac = _area_parts(geo, stack)
                    seg = (ub - ua) * dbu
                    pt_own = Ti * kdb.Point(u, -2)
                    s_own = _side(pt_own.x, split)
                    if (i, s_own) not in coil.names:
                        continue
                    fringe = (g[0] - ag[0]) / 2 * seg
                    _add(gnd, (i, s_own), fringe)
                    _add(parts["edge"], (i, s_own), fringe)
                    for k, c in enumerate(sel[1:], start=1):
                        if c[0] == i:
                            continue
                        if c[0] == G:           # the guard ring: seen from the half's two edges
                            _add(grd, (i, s_own), (-C[0, k] - ac[0, k]) / 2 * seg)
                            continue
                        v = c[1] + 2 if c[1] >= 0 else c[2] - 2
                        s_k = _side((Ti * kdb.Point(u, v)).x, split)
                        if (c[0], s_k) not in coil.names:
                            continue
                        _add(cpl, ((i, s_own), (c[0], s_k)), (-C[0, k] - ac[0, k]) / 4 * seg)
    parts["solves"] = solver.solves

    # by name: pieces of one half add up; couplings inside one half drop out
    ground, coupling = {}, {}
    for k, v in gnd.items():
        _add(ground, coil.names[k], v)
    for (a, b), v in cpl.items():
        na, nb = coil.names[a], coil.names[b]
        if na != nb:
            _add(coupling, tuple(sorted((na, nb))), v)
    guard_by_name = {}
    for k, v in grd.items():
        _add(guard_by_name, coil.names[k], v)
    parts["area"] = {coil.names[k]: v for k, v in parts["area"].items()}
    parts["edge"] = {coil.names[k]: v for k, v in parts["edge"].items()}
    where = "markers' metal only" if inside_markers else "all coil metal (leads included)"
    if guard:
        where += ", guard ring (Metal1 + Activ) at the substrate"
    return CoilCaps(ground, coupling, f"2-D field sum on {Path(stack.source).name}, {where}", parts,
                    guard_by_name)


# ---------------------------------------------------------------------------------------
# The independent check: marker-less kpex extraction of the halves
# ---------------------------------------------------------------------------------------
def _inside_point(poly: kdb.Polygon) -> kdb.Point:
    """A point inside ``poly`` (the centre of its largest trapezoid)."""
    best = max(poly.decompose_trapezoids(), key=lambda p: p.area())
    pts = list(best.each_point())
    return kdb.Point(sum(p.x for p in pts) // len(pts), sum(p.y for p in pts) // len(pts))


def markerless_gds(layout: kdb.Layout, cell: kdb.Cell, labels: dict, out: os.PathLike,
                   inside_markers: bool = True, cut: float = 2.0, split_x: float = 0.0,
                   keep_pwell_block: bool = False, top: str = "COILCAP") -> tuple[Path, dict, dict]:
    """Write a GDS (top cell ``top``) holding only the coil metal -- TopMetal2, TopMetal1,
    TopVia2; no IND, PWell.block, no-fill, TEXT or pin layers, so kpex sees ordinary nets --
    optionally only the metal inside the IND markers, with a ``cut`` um wide strip removed
    at x = split_x (each ring is cut at the top; its gap at the bottom makes the other cut),
    and every piece labelled on <metal>/25 with its half's name (``analyse`` names them;
    a half in several pieces gets NAME, NAME__2, ...).  keep_pwell_block copies the markers'
    PWell.block (46/21); kpex's substrate is the same either way (see module docstring of
    kpex_capacitance).  Returns (gds path, {piece label: half name}, {label point (x, y):
    half name}); the latter names the halves when the formula runs on the written GDS."""
    coil = analyse(layout, cell, labels, inside_markers, split_x)
    dbu = layout.dbu
    ly = kdb.Layout()
    ly.dbu = dbu
    tc = ly.create_cell(top)
    half = int(round(cut / 2 / dbu))
    far = 10 ** 9
    strip = kdb.Region(kdb.Box(coil.split - half, -far, coil.split + half, far))
    li = {m: ly.layer(*ld) for m, ld in METAL_LD.items()}
    via = _region(layout, cell, VIA_LD)
    if coil.clip is not None:
        via &= coil.clip
    pieces: dict = {}
    for i, c in enumerate(coil.clipped):
        for m, r in c.items():
            r = r - strip
            tc.shapes(li[m]).insert(r)
            for p in r.each():
                pieces.setdefault(i, []).append((m, p))
    tc.shapes(ly.layer(*VIA_LD)).insert(via - strip)
    if keep_pwell_block:
        pw = _region(layout, cell, PWELL_BLOCK_LD)
        tc.shapes(ly.layer(*PWELL_BLOCK_LD)).insert(pw if coil.clip is None else pw & coil.clip)
    # label each connected piece (pieces joined through TopVia2 share one label), at a
    # point of its own metal that no other piece's metal covers (kpex names the net of
    # the label's layer; analyse() must find one winding there too)
    metal = {m: kdb.Region(tc.begin_shapes_rec(li[m])).merged() for m in METAL_LD}
    via_c = kdb.Region(tc.begin_shapes_rec(ly.layer(*VIA_LD)))
    pcs = _clusters(metal, via_c)
    names, points, count = {}, {}, {}
    for n, cl in enumerate(pcs):
        others = kdb.Region()
        for k, o in enumerate(pcs):
            if k != n:
                for r in o.values():
                    others += r
        m = max(METAL_LD, key=lambda mm: (cl[mm] - others).area())
        p = max((cl[m] - others).each(), key=lambda q: q.area())
        pt = _inside_point(p)
        owner = [i for i, c in enumerate(coil.clipped) if not (c[m] & kdb.Region(p)).is_empty()]
        name = coil.names[(owner[0], _side(pt.x, coil.split))]
        count[name] = count.get(name, 0) + 1
        lab = name if count[name] == 1 else f"{name}__{count[name]}"
        names[lab] = name
        points[(pt.x * dbu, pt.y * dbu)] = name
        tc.shapes(ly.layer(METAL_LD[m][0], TEXT_DT)).insert(kdb.Text(lab, kdb.Trans(pt.x, pt.y)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, names, points


_CEXT = re.compile(r"^Cext_\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$", re.M)


def parse_cext(netlist_text: str, names: dict, method: str = "kpex") -> CoilCaps:
    """Cext lines of a kpex netlist -> CoilCaps by half name (names: {net label: half});
    ``sub!`` is the substrate; caps to nets that are no half are left out."""
    ground, coupling = {}, {}
    for a, b, v in _CEXT.findall(netlist_text):
        na = SUB if a == "sub!" else names.get(a)
        nb = SUB if b == "sub!" else names.get(b)
        if na is None or nb is None or na == nb:
            continue
        if SUB in (na, nb):
            _add(ground, nb if na == SUB else na, float(v))
        else:
            _add(coupling, tuple(sorted((na, nb))), float(v))
    return CoilCaps(ground, coupling, method)


def kpex_capacitance(layout: kdb.Layout, cell: kdb.Cell, labels: dict, run_dir: os.PathLike,
                     inside_markers: bool = True, cut: float = 2.0, split_x: float = 0.0,
                     keep_pwell_block: bool = False, threads: int = 1) -> tuple[CoilCaps, Path]:
    """The marker-less kpex extraction of the coil's halves (``markerless_gds`` then
    ``deltatank.pex.run_kpex``, 2.5D CC).  kpex's substrate plate is the layout's bounding
    box (+ 8 um halo) minus the wells, whatever PWell.block says (klayout_pex
    rcx25/extractor.py substrate_region), and its TopMetal2/TopMetal1 coefficients to the
    substrate are the same over PWell and over nothing; so the markers' PWell.block may be
    dropped.  Returns (CoilCaps, the gds written)."""
    from deltatank import pex          # deferred: pex is glue for the kpex venv
    run_dir = Path(run_dir)
    gds, names, _ = markerless_gds(layout, cell, labels, run_dir / "coil_markerless.gds", inside_markers,
                                cut, split_x, keep_pwell_block)
    net = pex.run_kpex(gds, "COILCAP", run_dir / "kpex", threads=threads)
    where = "markers' metal only" if inside_markers else "all coil metal (leads included)"
    caps = parse_cext(net.read_text(), names, f"kpex 2.5D, no markers, halves cut {cut:g} um apart, {where}")
    return caps, gds


def winding_only(layout: kdb.Layout, cell: kdb.Cell, labels: dict, name: str) -> tuple:
    """A copy of the coil holding only the winding the label ``name`` is on (its TopMetal2,
    TopMetal1, TopVia2) and all IND markers; returns (layout, cell, the labels on it).
    Alone, a winding's capacitance to the substrate is where kpex's tables are field fits
    without its lateral-shielding rule, so formula and kpex must agree closely there."""
    coil = analyse(layout, cell, labels, inside_markers=False)
    pt = [p for p, n in labels.items() if n == name]
    if len(pt) != 1:
        raise ValueError(f"no single label {name!r}")
    keep = [k for k, n in coil.names.items() if n == name][0][0]
    ly = kdb.Layout()
    ly.dbu = layout.dbu
    c = ly.create_cell(cell.name)
    for m, ld in METAL_LD.items():
        c.shapes(ly.layer(*ld)).insert(coil.clusters[keep][m])
    foot = kdb.Region()
    for r in coil.clusters[keep].values():
        foot += r
    c.shapes(ly.layer(*VIA_LD)).insert(_region(layout, cell, VIA_LD) & foot)
    c.shapes(ly.layer(*IND_LD)).insert(_region(layout, cell, IND_LD))
    own = {p: n for p, n in labels.items() if (next((k for k, v in coil.names.items() if v == n), (None,))[0] == keep)}
    return ly, c, own


@dataclass
class Check:
    """Formula and marker-less kpex on the same cut geometry, and the formula on the coil as
    drawn (the numbers the model should hold)."""
    formula: CoilCaps
    kpex: CoilCaps
    model: CoilCaps
    gds: Path                   # the marker-less, cut GDS kpex read
    points: dict                # its label points {(x, y): half name}

    def rows(self) -> list:
        keys = sorted(set(self.formula.ground) | set(self.kpex.ground))
        out = [((k, SUB), self.formula.ground.get(k, 0.0), self.kpex.ground.get(k, 0.0),
                self.model.ground.get(k, 0.0)) for k in keys]
        keys = sorted(set(self.formula.coupling) | set(self.kpex.coupling))
        out += [(k, self.formula.coupling.get(k, 0.0), self.kpex.coupling.get(k, 0.0),
                 self.model.coupling.get(k, 0.0)) for k in keys]
        return out

    def table(self) -> str:
        lines = [f"{'pair':<18s} {'formula':>8s} {'kpex':>8s} {'kpex/f':>7s} {'model':>8s}   (fF)"]
        for (a, b), f, k, m in self.rows():
            r = f"{k / f:7.2f}" if f > 1e-9 else "      -"
            lines.append(f"{a + ' - ' + b:<18s} {f:8.2f} {k:8.2f} {r} {m:8.2f}")
        return "\n".join(lines)


def check(layout: kdb.Layout, cell: kdb.Cell, labels: dict, run_dir: os.PathLike,
          inside_markers: bool = True, cut: float = 2.0, split_x: float = 0.0,
          stack: Optional[Stack] = None, threads: int = 1) -> Check:
    """The independent check: kpex on the marker-less, cut coil, and the formula on the very
    GDS kpex read (so the cut and the clipping are the same for both); plus the formula on
    the coil as drawn (``model``)."""
    stack = stack or itf_stack()
    kp, gds = kpex_capacitance(layout, cell, labels, run_dir, inside_markers, cut, split_x, threads=threads)
    _, _, points = markerless_gds(layout, cell, labels, gds, inside_markers, cut, split_x)
    cl = kdb.Layout()
    cl.read(str(gds))
    f = coil_capacitance(cl, cl.top_cell(), points, inside_markers=False, stack=stack, split_x=split_x)
    f.method += f" (the cut geometry kpex read: {gds.name})"
    m = coil_capacitance(layout, cell, labels, inside_markers=inside_markers, stack=stack, split_x=split_x)
    return Check(f, kp, m, gds, points)
