"""Project-own transformer of the delta-tank VCO: three concentric single turns on
TopMetal2, primary - secondary - primary (P-S-P), drawn with klayout.db, and its lumped
model from a PEEC of the drawn bars (deltatank.peec).

Geometry (um, origin at the coil centre, leads toward -y):

  * outer primary ring (od1, w1), gap g1 at the bottom.  Its ends drop to TopMetal1
    (TopVia2 arrays) and leave downward as the primary ports p1 (x<0) and p2 (x>0).  The
    centre tap pc leaves the top arm upward on TopMetal2; its LVS port sits in a shallow
    notch (TAP_NOTCH) of the marker's top edge, and the arm carries an equal bump inward
    under the notch, so the arm keeps its width w1 inside the marker.  -> kit ``inductor3``.
  * secondary ring (od2, w2), gap g2: TopMetal2 leads s1/s2 straight down through the
    outer ring's gap.  -> kit ``inductor`` (inductor2 recognition).
  * inner primary ring (od3, w3), gap g3: TopMetal2 leads down through both outer gaps to
    just below the outer ring, then TopVia2 onto a TopMetal1 bar that runs outward under
    the secondary lead into the outer ring's TopMetal1 lead: the two primary rings are in
    parallel, joined outside every marker.  -> a second kit ``inductor``.
  * IND markers: inner box (inner ring outline), a ring for the secondary and a ring for
    the outer primary, each notched where the inner leads pass (every crossover lies in
    the lead channel, outside all markers), texts ``inductor2``/``inductor3``, IND pins
    LA/LB (LC) across the marker edges; PWell:block + no-fill under the markers.

Why P-S-P in parallel (issue 6): LVS must see every coil (stacked TM2/TM1 coils never
extract as two devices; concentric single rings, each its own marker, do), and two
concentric rings alone stop near k = 0.57.  A secondary between two primary rings
couples to both: k 0.66 at L1 157 pH (PEEC at the lead ends, 21 GHz; the field solve of
the drawing gives k 0.67).  The price is L2/L1 ~ 1.4 (the parallel
primaries have less inductance than the ring between them): the varactor sees ~0.8 of
the primary swing, which the thick-oxide MOS varactor tolerates; its C-V flattening at
that swing is weighed in the milestone-1 analysis.

Why the centre-tap notch: the kit deck's d is the summed length of the device core's
bbox edges that touch no port (and no bbox edge that touches such an edge), minus 2w
for one turn.  LA/LB at the bottom take out the bottom, left and right edges; with LC
on the top edge all four went and the primary came out d = 0 (LVS blind to its size).
With LC below the top edge, the top edge counts: d = od - 2w for every ring.

The electrical model (``electrical``/``spice_model``) is a PEEC of the metal that ``draw``
draws (``segments``), meshed for current by ``peec_half`` (issue 15): the ring arms as
straight strands graded across the width; every corner, ring end with its lead, the
centre-tap arm, the TopMetal1 stubs, join and bridges as in-plane cell meshes of the drawn
rectangles, so current turns and spreads where the metal does and junctions lie where
the metal meets (until issue 15 they were bars joined at centre lines, which put the
primary's DC resistance 10 % above a square count and L1 several % high); each TopVia2 cut
a vertical branch of the ITF RPV; filaments across the thickness, kit sheet resistance and
thicknesses from the ITF.  The drawing is symmetric about x = 0, and the PEEC solves the
half x <= 0 in its odd and even modes (deltatank.peec.MirrorSolver).  Skin and
proximity effect follow from the filaments (the "stated formula" is the filament PEEC
itself: R and L from Zb = R + jwLp, Ruehli 1972); the one-sided skin formula
t/delta / (1 - exp(-t/delta)) doubled R of an 8 x 3 um strip against it.  The mesh
(``Mesh``) is converged: one refinement step of any of its parameters moves L1, L2 and k
by < 0.2 % (``mesh_study``).  The optional guard ring (a shorted turn when its metal is
closed) is a further conductor of the same PEEC, and its capacitance to the coil is in
the model's capacitances (``coil_caps``).

Only ``klayout.db`` and the standard library at import (KLayout's own Python reads this
module); numpy (deltatank.peec) is imported where the model is computed.
"""
from __future__ import annotations

import argparse
import functools
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import dataclass, asdict
from typing import Optional

import klayout.db as kdb

from . import kit         # stdlib only: layout.py runs this module inside KLayout

# --- sg13g2 layer numbers (layer, datatype), read from
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "pSD": (14, 0), "IND": (27, 0), "IND.pin": (27, 2),
    "IND.text": (27, 25), "PWell.block": (46, 21), "TEXT": (63, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25),
}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23),
          (126, 23), (134, 23)]

# --- design rules used by the drawing (values from
# libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)
TM2_MIN_SPACE = 2.0     # TM2.b
TM2_MIN_WIDTH = 2.0     # TM2.a
TV2_SIZE, TV2_SPACE, TV2_ENC = 0.90, 1.06, 0.50   # TV2.a/b/c/d
CNT_SIZE, CNT_SPACE, CNT_ENC_ACT = 0.16, 0.18, 0.07  # Cnt.a/b/c
CNT_SPACE_BIG = 0.20    # Cnt.b1 (arrays >= 4x4)
PSD_ENC_ACT = 0.03      # pSD.c1 (as the kit's ptap1 PCell: pSD_c1)
GRID = 0.005            # manufacturing grid
TAP_NOTCH = 0.5         # depth of the centre-tap notch in the primary's marker (= inward
                        # bump of the top arm; needs ring spacing >= TM2.b + TAP_NOTCH)
MARGIN = 1.0            # the TopMetal1 join stays this far below the outer marker
JOIN_H = 10.0           # height of the join bar: 2 x 5 TopVia2 on a 4-um lead (~0.11 ohm)
BRIDGE_H = 2.0          # field-solve port bridges (em_geometry only)
SLIT_MIN = 0.5          # guard-ring slit: Act.b 0.21, M1.e 0.22, pSD cut 0.06 narrower


# ----------------------------------------------------------------------------
# Kit process data from the ITF: conductor heights, thicknesses, sheet resistances
# ----------------------------------------------------------------------------
# Source: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf, e.g.
#   CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0 SMIN=2.0 RPSQ=0.011 }
#   VIA TopVia2 { FROM=TopMetal1 TO=TopMetal2  AREA=0.81   RPV=1.1 }
# (the LVS deck res_extraction.lvs has the same RSH_RES_TOPMETAL2 = 0.011).
ITF_REL = kit.ITF_REL


class NoITF(ValueError, kit.NoKit):
    """No kit ITF: a ValueError for the command line (one line, exit 2), a NoKit for the
    tests (``nokit``, never a pass)."""


@functools.lru_cache(maxsize=None)
def kit_stack(pdk_root: Optional[str] = None) -> dict:
    """{conductor: {"z": bottom [um], "t": thickness [um], "rpsq": ohm/sq},
    "vias": {name: rpv}}.  The ITF lists layers top-down; dielectric thicknesses stack
    from the substrate up, and each conductor sits on the dielectric listed just below
    it (the ITF convention; its thickness does not add to the stack)."""
    try:
        path = os.path.join(pdk_root, ITF_REL) if pdk_root else str(kit.itf())
    except kit.NoKit as exc:
        raise NoITF(str(exc)) from None
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise NoITF(f"kit ITF not found: {path}") from exc
    items, vias = [], {}
    for line in lines:
        m = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}", line)
        if not m:
            continue
        kv = dict(re.findall(r"(\w+)\s*=\s*([-+.\w]+)", m.group(3)))
        if m.group(1) == "VIA":
            vias[m.group(2)] = float(kv["RPV"])
        else:
            items.append((m.group(1), m.group(2), kv))
    z, out = 0.0, {}
    for kind, name, kv in reversed(items):
        if kind == "DIELECTRIC":
            z += float(kv["THICKNESS"])
        else:
            out[name] = {"z": round(z, 6), "t": float(kv["THICKNESS"]), "rpsq": float(kv["RPSQ"])}
    # a conductor sits on the dielectric below it: z above counted that dielectric
    out["vias"] = vias
    out["source"] = path
    return out


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Transformer:
    od1: float = 90.0            # outer primary ring: outer dimension [um]
    w1: float = 8.0              # outer primary ring: width
    od2: Optional[float] = None  # secondary ring; None -> od1 - 2 w1 - 2 s12
    w2: float = 10.0
    od3: Optional[float] = None  # inner primary ring; None -> od2 - 2 w2 - 2 s23
    w3: float = 8.0
    s12: float = 2.5             # default ring spacings (TM2.b = 2.0; outer pair also
    s23: float = 2.5             # holds the centre-tap bump TAP_NOTCH)
    metal: str = "TopMetal2"
    lead: float = 16.0           # lead length below the outer ring / tap above it
    wl: float = 4.0              # width of the leads in the channel (inner primary, secondary)
    g3: float = 2.5              # inner ring's gap = spacing of its two leads
    clr: float = 2.5             # spacing between neighbouring leads in the channel
    freq: float = 21e9           # frequency of the lumped model [Hz]
    # guard ring around the coil, as blocks/vco_x/layout.py draws it (None: no ring)
    ring_gap: Optional[float] = None   # coil outline -> ring inner edge
    ring_w: float = 2.0
    ring_slit: float = 0.0       # slit through the ring at its top middle (0: closed)
    ring_closed: str = ""        # field-solve study only: "Metal1" closes the slit in Metal1

    # derived ------------------------------------------------------------
    @property
    def d2(self) -> float:
        return self.od2 if self.od2 is not None else self.od1 - 2 * self.w1 - 2 * self.s12

    @property
    def d3(self) -> float:
        return self.od3 if self.od3 is not None else self.d2 - 2 * self.w2 - 2 * self.s23

    @property
    def g2(self) -> float:
        """Secondary gap: the inner leads and their clearances pass through it."""
        return self.g3 + 2 * self.wl + 2 * self.clr

    @property
    def g1(self) -> float:
        """Outer gap: inner and secondary leads pass through it."""
        return self.g2 + 2 * self.wl + 2 * self.clr

    @property
    def spacing12(self) -> float:
        return (self.od1 / 2 - self.w1) - self.d2 / 2

    @property
    def spacing23(self) -> float:
        return (self.d2 / 2 - self.w2) - self.d3 / 2

    @property
    def tap_notch_half(self) -> float:
        """Half width of the centre-tap notch/bump: at least the tap lead (w1), and at
        least the outer gap g1 so that the deck's s (min space in the marker) stays g1."""
        return max(self.w1, self.g1) / 2

    def rings(self):
        """(tag, half outer dimension, width, gap) from the outside in."""
        return [("o", self.od1 / 2, self.w1, self.g1), ("s", self.d2 / 2, self.w2, self.g2),
                ("i", self.d3 / 2, self.w3, self.g3)]

    def check(self) -> None:
        if self.metal != "TopMetal2":
            raise ValueError(f"metal {self.metal!r}: only TopMetal2 is supported "
                             "(the kit's LVS measures inductors on TopMetal2)")
        for n in ("od1", "w1", "w2", "w3", "lead", "wl", "g3", "clr", "freq"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0 or math.isinf(v):
                raise ValueError(f"{n} must be a positive number, not {v!r}")
        if min(self.w1, self.w2, self.w3, self.wl) < TM2_MIN_WIDTH:
            raise ValueError(f"widths must be >= {TM2_MIN_WIDTH} um (TM2.a)")
        if min(self.g3, self.clr) < TM2_MIN_SPACE:
            raise ValueError(f"g3 and clr must be >= {TM2_MIN_SPACE} um (TM2.b)")
        if self.spacing12 < TM2_MIN_SPACE + TAP_NOTCH - 1e-9:
            raise ValueError(f"outer/secondary spacing {self.spacing12:.3g} um below TM2.b + "
                             f"centre-tap bump (>= {TM2_MIN_SPACE + TAP_NOTCH:g} um)")
        if self.spacing23 < TM2_MIN_SPACE - 1e-9:
            raise ValueError(f"secondary/inner spacing {self.spacing23:.3g} um below TM2.b")
        for tag, A, w, g in self.rings():
            if 2 * A - 2 * w < 2 * w:
                raise ValueError(f"ring {tag} too small for its width (inner hole < 2 w)")
            if g / 2 + w + 2 * TV2_ENC > A - w:
                raise ValueError(f"ring {tag} too small for its lead gap ({g:g} um)")
        if self.tap_notch_half + TM2_MIN_WIDTH > self.od1 / 2 - self.w1:
            raise ValueError("outer ring too small for the centre-tap notch")
        if self.lead < MARGIN + JOIN_H + 2.0:
            raise ValueError(f"lead must be >= {MARGIN + JOIN_H + 2.0:g} um (room for the primary join)")
        if self.ring_gap is not None and not self.ring_gap > 0:
            raise ValueError("ring_gap must be > 0")
        if self.ring_closed not in ("", "Metal1"):
            raise ValueError(f"ring_closed must be '' or 'Metal1', not {self.ring_closed!r}")


# ----------------------------------------------------------------------------
# Geometry: one list of bars that both the drawing and the PEEC use
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Seg:
    """A drawn rectangle (box in um) on ``layer``; on TopVia2 it is a via array of
    ``cuts`` cuts (the PEEC meshes the same metal in ``peec_geometry``)."""
    layer: str
    box: tuple
    cuts: int = 0


def _s(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


def _ring_segments(A, w, g, layer, tap=None):
    """Square single-turn ring, gap g centred at the bottom, as rectangles: arms between
    corner centres, the corners' outer quarters as fills.  tap = (half width of the bump,
    bump depth) widens the top arm inward around x = 0."""
    c = A - w / 2
    segs, fills = [], []
    if tap:
        nch, tn = tap
        segs += [Seg(layer, (-c, A - w, -nch, A)), Seg(layer, (-nch, A - w - tn, nch, A)),
                 Seg(layer, (nch, A - w, c, A))]
    else:
        segs.append(Seg(layer, (-c, A - w, c, A)))
    segs += [Seg(layer, (A - w, -c, A, c)), Seg(layer, (-A, -c, -A + w, c)),
             Seg(layer, (-c, -A, -g / 2, -A + w)), Seg(layer, (g / 2, -A, c, -A + w))]
    for sx in (-1, 1):
        for sy in (-1, 1):
            xa, xb = sorted((sx * c, sx * A))
            ya, yb = sorted((sy * c, sy * A))
            fills.append((layer, (xa, ya, xb, yb)))
    return segs, fills


def segments(xf: Transformer, bridges: bool = False):
    """(segs, fills) of the transformer: every TopMetal2/TopMetal1 rectangle and TopVia2
    array that ``draw`` draws (the PEEC meshes the same metal in ``peec_geometry``).  With
    ``bridges`` (field-solve geometry): the lead ends are joined by bars with a 1-um gap
    at x = 0, where the ports sit (``bridge_gaps``)."""
    xf.check()
    T1, T2 = "TopMetal1", xf.metal
    segs, fills = [], []
    (_, A1, w1, g1), (_, A2, w2, g2), (_, A3, w3, g3) = xf.rings()
    for tag, A, w, g in xf.rings():
        tap = (xf.tap_notch_half, TAP_NOTCH) if tag == "o" else None
        s_, f_ = _ring_segments(A, w, g, T2, tap)
        segs += s_
        fills += f_
    wl, yl = xf.wl, -A1 - xf.lead
    yj = (-A1 - MARGIN - JOIN_H, -A1 - MARGIN)         # TopMetal1 join bar (y range)
    ym = (yj[0] + yj[1]) / 2
    segs.append(Seg(T2, (-w1 / 2, A1, w1 / 2, A1 + xf.lead)))              # centre tap
    for sgn in (-1, 1):
        def xs(a, b):
            return tuple(sorted((sgn * a, sgn * b)))
        # outer ring end: TopVia2 array under the arm's last w1, TopMetal1 lead down
        x0, x1 = xs(g1 / 2, g1 / 2 + w1)
        nv = len(_via_array(x0, -A1, x1, -A1 + w1, TV2_SIZE, TV2_SPACE, TV2_ENC))
        segs += [Seg("TopVia2", (x0, -A1, x1, -A1 + w1), nv),
                 Seg(T1, (x0, ym, x1, -A1 + w1)), Seg(T1, (x0, yl, x1, ym))]
        # secondary lead (TopMetal2) from the ring straight down to the lead end
        x0, x1 = xs(g2 / 2, g2 / 2 + wl)
        segs.append(Seg(T2, (x0, yl, x1, -A2)))
        # inner primary lead down to the join, TopVia2 array, TopMetal1 join outward
        x0, x1 = xs(g3 / 2, g3 / 2 + wl)
        nv = len(_via_array(x0, yj[0], x1, yj[1], TV2_SIZE, TV2_SPACE, TV2_ENC))
        segs += [Seg(T2, (x0, yj[0], x1, -A3)), Seg("TopVia2", (x0, yj[0], x1, yj[1]), nv),
                 Seg(T1, xs(g3 / 2, g1 / 2)[:1] + (yj[0],) + xs(g3 / 2, g1 / 2)[1:] + (yj[1],))]
        if bridges:
            # primary: TopMetal1 bar under the lead ends; secondary: leads extended by
            # 2 BRIDGE_H, TopMetal2 bar below the primary's
            (pa, pb), (sa, sb) = bridge_gaps(xf)
            xa, xb = xs(0.5, g1 / 2 + w1)
            segs.append(Seg(T1, (xa, pa, xb, pb)))
            x0, x1 = xs(g2 / 2, g2 / 2 + wl)
            segs.append(Seg(T2, (x0, yl - 2 * BRIDGE_H, x1, yl)))
            xa, xb = xs(0.5, g2 / 2 + wl)
            segs.append(Seg(T2, (xa, sa, xb, sb)))
    return [Seg(s.layer, tuple(_s(v) for v in s.box), s.cuts) for s in segs], \
        [(l, tuple(_s(v) for v in b)) for l, b in fills]


def bridge_gaps(xf: Transformer):
    """y ranges (um) of the field solve's port bridges, primary (TopMetal1, right under
    the lead ends) and secondary (TopMetal2, below it); their 1-um gaps at x = 0 are the
    ports."""
    yl = -xf.od1 / 2 - xf.lead
    return (yl - BRIDGE_H, yl), (yl - 3 * BRIDGE_H, yl - 2 * BRIDGE_H)


def ring_bars(xf: Transformer) -> list:
    """The guard ring as PEEC bars, as ``draw_guard_ring`` draws it for blocks/vco_x:
    inner edge ring_gap outside the coil outline, width ring_w, Metal1 and the p+ Activ
    as parallel conductors joined at the corners and at the slit's ends (the contacts
    join them), the slit (ring_slit) through both at the middle of the top side.  An open
    ring carries no current in this quasi-static PEEC; with ring_closed = "Metal1" (the
    field-solve study of the shorted turn) the Metal1 bridges the slit."""
    if xf.ring_gap is None:
        return []
    rin = xf.od1 / 2 + xf.ring_gap
    w, h = xf.ring_w, xf.ring_slit / 2
    c = rin + w / 2
    out = []
    for layer in ("Metal1", "Activ"):
        items = [("x", (-c, -rin - w, c, -rin), "gBL", "gBR"),
                 ("y", (-rin - w, -c, -rin, c), "gBL", "gTL"),
                 ("y", (rin, -c, rin + w, c), "gBR", "gTR")]
        if h > 0 and not (layer == "Metal1" and xf.ring_closed == "Metal1"):
            items += [("x", (-c, rin, -h, rin + w), "gTL", "gSL"), ("x", (h, rin, c, rin + w), "gSR", "gTR")]
        else:
            items.append(("x", (-c, rin, c, rin + w), "gTL", "gTR"))
        out += [_bar(ax, tuple(_s(v) for v in box), lo, hi, layer, 2, 1) for ax, box, lo, hi in items]
    return out


# ----------------------------------------------------------------------------
# Electrical model: PEEC of the drawn bars
# ----------------------------------------------------------------------------
def bar_box(bar) -> kdb.DBox:
    """A PEEC bar's footprint (um)."""
    return kdb.DBox(bar.lo[0] * 1e6, bar.lo[1] * 1e6, bar.hi[0] * 1e6, bar.hi[1] * 1e6)


def _bar(axis, box, lo, hi, layer, nw, nt):
    """One PEEC bar (deltatank.peec.Bar, metres) on ``layer`` over ``box`` (um), at the
    layer's ITF height and thickness with its sheet resistance."""
    from . import peec
    m = kit_stack()[layer]
    x0, y0, x1, y1 = (v * 1e-6 for v in box)
    return peec.Bar(axis, (x0, y0, m["z"] * 1e-6), (x1, y1, (m["z"] + m["t"]) * 1e-6), lo, hi,
                    rsheet=m["rpsq"], nw=nw, nt=nt, tag=layer)


@dataclass(frozen=True)
class Mesh:
    """How the PEEC meshes the drawn metal (um).  The defaults are the converged mesh:
    one refinement step of each parameter (REFINE) moves L1, L2 and k by < 0.2 %
    (``mesh_study``, ``python -m deltatank.coil --block vco_x --mesh-study``; README
    "Transformer model and field solve" has the table)."""
    strands: int = 12         # ring arms: strands across the width (graded to the edges)
    strand_nt: int = 4        # ring arms: filaments across the thickness
    rows: int = 4             # in-plane cells across a ring (corners, ring ends, tap arm)
    cext: float = 0.5         # a corner plane reaches cext x the ring width into both arms
    plane_w: float = 1.0      # in-plane cells across a lead / join / bridge (longest)
    plane_h: float = 4.0      # in-plane cells along a lead, arm end or join (longest)
    plane_nt: int = 3         # in-plane cells: filaments across the thickness
    ext: float = 1.0          # a junction plane reaches ext x the ring width beyond its lead

    def refined(self, **k) -> "Mesh":
        import dataclasses
        return dataclasses.replace(self, **k)


MESH = Mesh()


def _graded_um(a: float, b: float, n: int) -> list:
    """n cells on [a, b], cosine-graded (finer at both ends), as n + 1 cut positions."""
    from . import peec
    return [float(v) for v in peec.graded(max(1, int(n)), a, b)]


def _n(length: float, h: float) -> int:
    return max(1, int(math.ceil(length / h - 1e-9)))


class _Plane:
    """In-plane mesh of one conductor piece on one layer (um): the rectangles ``rects``
    cut by the grid lines xs, ys into cells; a node at each cell centre; between two
    neighbouring cells a bar from centre to centre, as wide as the cells' common edge and
    as thick as the metal (``nt`` filaments across the thickness, graded), the usual
    2-D PEEC cell mesh (each cell's metal carries x current in the two x bars that meet
    at its centre and y current in the two y bars).  Current turns where the metal does,
    and junctions lie where the rectangles meet.  With ``x0`` the plane ends on the
    symmetry plane x = 0, where each row's last cell joins a node of the plane (its
    mirror image's too).  A port is a node on an edge, joined to each cell along it by
    half a cell (``port``)."""

    def __init__(self, name, layer, rects, xs, ys, nt, x0=False):
        import numpy as np
        self.name, self.layer, self.nt, self.x0 = name, layer, nt, x0
        self.xs = np.unique(np.round(np.asarray(xs, float), 6))
        self.ys = np.unique(np.round(np.asarray(ys, float), 6))
        self.xc = (self.xs[1:] + self.xs[:-1]) / 2
        self.yc = (self.ys[1:] + self.ys[:-1]) / 2
        self.inside = np.zeros((len(self.xc), len(self.yc)), bool)
        for x0_, y0_, x1_, y1_ in rects:
            self.inside |= ((self.xc[:, None] > x0_) & (self.xc[:, None] < x1_)
                            & (self.yc[None, :] > y0_) & (self.yc[None, :] < y1_))
        self.edges = []             # port edges: (cells, side, node)

    def node(self, i, j) -> str:
        return f"{self.name}.{i}.{j}"

    def at(self, x, y):
        """(i, j) of the cell holding the point (x, y)."""
        import numpy as np
        i = int(np.searchsorted(self.xs, x)) - 1
        j = int(np.searchsorted(self.ys, y)) - 1
        if not (0 <= i < len(self.xc) and 0 <= j < len(self.yc) and self.inside[i, j]):
            raise ValueError(f"plane {self.name}: no cell at ({x:g}, {y:g})")
        return i, j

    def cells(self, x0, y0, x1, y1):
        """Cells (i, j) overlapping the box (x0, y0, x1, y1)."""
        return [(i, j) for i in range(len(self.xc)) for j in range(len(self.yc))
                if self.inside[i, j] and self.xs[i] < x1 and self.xs[i + 1] > x0
                and self.ys[j] < y1 and self.ys[j + 1] > y0]

    def port(self, cells, side: str, name: str) -> None:
        """A port edge: the node ``name`` lies on the cells' edge ``side`` (xlo, xhi, ylo,
        yhi); each cell joins it by a bar from its centre to the edge (half a cell)."""
        if not cells:
            raise ValueError(f"plane {self.name}: no cells for port {name}")
        self.edges.append((cells, side, name))

    def bars(self) -> list:
        out, xs, ys, xc, yc, ins = [], self.xs, self.ys, self.xc, self.yc, self.inside
        for i in range(len(xc)):
            for j in range(len(yc)):
                if not ins[i, j]:
                    continue
                a = self.node(i, j)
                if i + 1 < len(xc) and ins[i + 1, j]:
                    out.append(("x", (xc[i], ys[j], xc[i + 1], ys[j + 1]), a, self.node(i + 1, j)))
                if j + 1 < len(yc) and ins[i, j + 1]:
                    out.append(("y", (xs[i], yc[j], xs[i + 1], yc[j + 1]), a, self.node(i, j + 1)))
                if self.x0 and i == len(xc) - 1 and abs(xs[-1]) < 1e-9:
                    out.append(("x", (xc[i], ys[j], 0.0, ys[j + 1]), a, f"0.{self.name}.x0.{j}"))
        for cells, side, name in self.edges:
            for i, j in cells:
                a = self.node(i, j)
                out.append({"xlo": ("x", (xs[i], ys[j], xc[i], ys[j + 1]), name, a),
                            "xhi": ("x", (xc[i], ys[j], xs[i + 1], ys[j + 1]), a, name),
                            "ylo": ("y", (xs[i], ys[j], xs[i + 1], yc[j]), name, a),
                            "yhi": ("y", (xs[i], yc[j], xs[i + 1], ys[j + 1]), a, name)}[side])
        return [(ax, tuple(float(v) for v in box), n1, n2, self.layer, 1, self.nt)
                for ax, box, n1, n2 in out]


def _mirror_name(n: str) -> str:
    """Node names of the PEEC's half x <= 0 start with "L.", their mirror images' with
    "R."; a node on the symmetry plane ("0.") is its own image."""
    return {"L": "R", "R": "L"}.get(n[:1], n[:1]) + n[1:] if n[:2] in ("L.", "R.") else n


def _ring_half(xf: Transformer) -> list:
    """The guard ring's half x <= 0 as PEEC bar arguments (see ``ring_bars``)."""
    if xf.ring_gap is None:
        return []
    rin = xf.od1 / 2 + xf.ring_gap
    w, h = xf.ring_w, xf.ring_slit / 2
    c = rin + w / 2
    out = []
    for layer in ("Metal1", "Activ"):
        items = [("x", (-c, -rin - w, 0.0, -rin), "L.gBL", "0.gB"),
                 ("y", (-rin - w, -c, -rin, c), "L.gBL", "L.gTL")]
        if h > 0 and not (layer == "Metal1" and xf.ring_closed == "Metal1"):
            items.append(("x", (-c, rin, -h, rin + w), "L.gTL", "L.gSL"))
        else:
            items.append(("x", (-c, rin, 0.0, rin + w), "L.gTL", "0.gT"))
        out += [(ax, tuple(_s(v) for v in box), lo, hi, layer, 2, 1) for ax, box, lo, hi in items]
    return out


def peec_half(xf: Transformer, bridges: bool = False, mesh: Mesh = MESH):
    """The PEEC of the drawn transformer, its half x <= 0 (the drawing is symmetric about
    x = 0; peec.MirrorSolver adds the other half): (bars, ports), ports {p1, p2, pc, s1,
    s2: node} at the lead ends (with ``bridges``: at the field solve's bridge gaps).

    Meshed from the drawn rectangles (``segments``):
      * each ring arm between its corners and its lead junction as ``mesh.strands``
        straight strands, graded across the width (the current crowds to the edges at
        21 GHz), ``mesh.strand_nt`` filaments across the thickness;
      * each ring corner with mesh.cext ring widths of both arms, and every region where
        current turns or spreads - the ring ends with their leads (a junction plane
        reaching mesh.ext ring widths along the arm beyond the lead), the outer ring's
        centre-tap arm with its notch bump and tap, the TopMetal1 stubs, join and
        bridges - as in-plane cell meshes (``_Plane``) of the drawn rectangles, mesh.rows
        cells across a ring; each strand ends at the centre of the cell it meets;
      * each TopVia2 cut of the drawn arrays (``_via_array``) as a vertical branch of the
        ITF RPV between the TopMetal1 and TopMetal2 cells above and below it (cuts in one
        cell pair in parallel);
      * a port is a node on the edge where the lead ends (``_Plane.port``).
    Junctions are where the metal meets, not at centre lines; the DC resistance of each
    winding then meets a square count of the drawn metal (tests/cases/test_xfmr_model.py).
    Node names: "L.*" in this half, "0.*" on the symmetry plane (``_mirror_name``)."""
    from . import peec
    xf.check()
    T1, T2 = "TopMetal1", xf.metal
    (_, A1, w1, g1), (_, A2, w2, g2), (_, A3, w3, g3) = xf.rings()
    wl, yl = xf.wl, -A1 - xf.lead
    yj0, yj1 = -A1 - MARGIN - JOIN_H, -A1 - MARGIN
    m = mesh
    nt = m.plane_nt
    items = []                      # _bar argument tuples
    (pa, pb), (sa, sb) = bridge_gaps(xf)

    def across(a, b):               # cells across a width
        return _graded_um(a, b, _n(b - a, m.plane_w))

    def along(a, b):                # cells along a length
        return _graded_um(a, b, _n(b - a, m.plane_h))

    planes = {}
    lead_w = {"o": w1, "s": wl, "i": wl}
    nch = xf.tap_notch_half
    # how far the junction planes (ext) and the corner planes (cext) reach along an arm;
    # on a small ring both shrink in proportion so that >= 1 um of strands stays between
    reach = {}
    for tag, A, w, g in xf.rings():
        starts = [g / 2 + lead_w[tag]] + ([nch] if tag == "o" else [])
        f = min(1.0, min((A - w) - x - 1.0 for x in starts) / ((m.ext + m.cext) * w))
        if f <= 0:
            raise ValueError(f"ring {tag}: no room for the PEEC's strands between its corners and its lead")
        reach[tag] = (m.ext * w * f, m.cext * w * f)
    xe = {tag: g / 2 + lead_w[tag] + reach[tag][0] for tag, A, w, g in xf.rings()}
    xt = nch + reach["o"][0]
    def rows(w):                    # in-plane cells across a ring (graded as the strands)
        return _graded_um(0.0, w, m.rows)

    # --- junction planes (ring end + its lead), the tap plane, the TopMetal1 plane.  Cells
    # across a lead, stub or bridge (where the current crowds to the edges) are
    # m.plane_w long at most, along them m.plane_h; a ring end has its ring's rows.
    # secondary: ring end, lead down (with bridges: to the bridge), bridge to the gap
    u_s = rows(w2)
    ys_end = sb if bridges else yl
    rects = [(-xe["s"], -A2, -g2 / 2, -A2 + w2), (-(g2 / 2 + wl), ys_end, -g2 / 2, -A2)]
    xs = along(-xe["s"], -(g2 / 2 + wl)) + across(-(g2 / 2 + wl), -g2 / 2)
    ys = [-A2 + v for v in u_s] + along(ys_end, -A2)
    if bridges:
        rects.append((-(g2 / 2 + wl), sa, -0.5, sb))
        xs += along(-g2 / 2, -0.5)
        ys += across(sa, sb)
    ps = planes["s"] = _Plane("L.sJ", T2, rects, xs, ys, nt)
    if bridges:
        ps.port(ps.cells(-0.5 - 1e-6, sa, -0.5, sb), "xhi", "L.SG")
    else:
        ps.port(ps.cells(-(g2 / 2 + wl), ys_end, -g2 / 2, ys_end + 1e-6), "ylo", "L.S")
    # inner primary: ring end, lead down through the gaps to the join's via array
    u_i = rows(w3)
    rects = [(-xe["i"], -A3, -g3 / 2, -A3 + w3), (-(g3 / 2 + wl), yj0, -g3 / 2, -A3)]
    xs = along(-xe["i"], -(g3 / 2 + wl)) + across(-(g3 / 2 + wl), -g3 / 2)
    ys = [-A3 + v for v in u_i] + along(yj0, yj1) + along(yj1, -A3)
    pi = planes["i"] = _Plane("L.iJ", T2, rects, xs, ys, nt)
    # outer primary: ring end over its via array
    u_o = rows(w1)
    rects = [(-xe["o"], -A1, -g1 / 2, -A1 + w1)]
    xs = along(-xe["o"], -(g1 / 2 + w1)) + across(-(g1 / 2 + w1), -g1 / 2)
    ys = [-A1 + v for v in u_o]
    po = planes["o"] = _Plane("L.oJ", T2, rects, xs, ys, nt)
    # TopMetal1: the stub under the outer ring end, the join to the inner lead's vias,
    # the primary bridge below the stub
    yp_end = pb if bridges else yl
    rects = [(-(g1 / 2 + w1), yp_end, -g1 / 2, -A1 + w1), (-g1 / 2, yj0, -g3 / 2, yj1)]
    xs = across(-(g1 / 2 + w1), -g1 / 2) + along(-g1 / 2, -(g3 / 2 + wl)) + across(-(g3 / 2 + wl), -g3 / 2)
    ys = along(yp_end, yj0) + across(yj0, yj1) + along(yj1, -A1) + along(-A1, -A1 + w1)
    if bridges:
        rects.append((-(g1 / 2 + w1), pa, -0.5, pb))
        xs += along(-g3 / 2, -0.5)
        ys += across(pa, pb)
    p1 = planes["t1"] = _Plane("L.T1", T1, rects, xs, ys, nt)
    if bridges:
        p1.port(p1.cells(-0.5 - 1e-6, pa, -0.5, pb), "xhi", "L.PG")
    else:
        p1.port(p1.cells(-(g1 / 2 + w1), yp_end, -g1 / 2, yp_end + 1e-6), "ylo", "L.P")
    # centre tap: the outer ring's top arm around x = 0, the notch bump under it, the tap
    rects = [(-xt, A1 - w1, 0.0, A1), (-nch, A1 - w1 - TAP_NOTCH, 0.0, A1 - w1),
             (-w1 / 2, A1, 0.0, A1 + xf.lead)]
    xs = along(-xt, -nch) + along(-nch, -w1 / 2) + across(-w1 / 2, 0.0)
    ys = [A1 - v for v in u_o] + [A1 - w1 - TAP_NOTCH, A1 - w1] + along(A1, A1 + xf.lead)
    pt = planes["tap"] = _Plane("L.tap", T2, rects, xs, ys, nt, x0=True)
    pt.port(pt.cells(-w1 / 2, A1 + xf.lead - 1e-6, 0.0, A1 + xf.lead), "yhi", "0.PC")

    # --- rings: corner planes and strands
    def strand(axis, lo_end, hi_end, c0, c1):
        """A strand along ``axis`` across [c0, c1], from the cell/node at lo_end to the one
        at hi_end; an end is (plane, x, y) - the strand runs to that cell's centre - or
        (node name, coordinate)."""
        ends = []
        for e in (lo_end, hi_end):
            if isinstance(e[0], _Plane):
                pl, x, y = e
                i, j = pl.at(x, y)
                ends.append((pl.node(i, j), pl.xc[i] if axis == "x" else pl.yc[j]))
            else:
                ends.append(e)
        (na, a), (nb, b) = ends
        box = (a, c0, b, c1) if axis == "x" else (c0, a, c1, b)
        items.append((axis, box, na, nb, T2, 1, m.strand_nt))

    eps = 1e-4
    for tag, A, w, g in xf.rings():
        u = _graded_um(0.0, w, m.strands)
        uc = rows(w)
        e = reach[tag][1]               # the corner plane reaches e into both arms
        cx = [-A + v for v in uc] + (along(-A + w, -A + w + e) if e else [])
        bl = _Plane(f"L.{tag}BL", T2, [(-A, -A, -A + w, -A + w), (-A + w, -A, -A + w + e, -A + w),
                                       (-A, -A + w, -A + w, -A + w + e)],
                    cx, [-A + v for v in uc] + (along(-A + w, -A + w + e) if e else []), nt)
        tl = _Plane(f"L.{tag}TL", T2, [(-A, A - w, -A + w, A), (-A + w, A - w, -A + w + e, A),
                                       (-A, A - w - e, -A + w, A - w)],
                    cx, [A - v for v in uc] + (along(A - w - e, A - w) if e else []), nt)
        planes[tag + "BL"], planes[tag + "TL"] = bl, tl
        jp = planes[tag]
        for k in range(m.strands):
            c0, c1 = u[k], u[k + 1]
            mid = (c0 + c1) / 2
            # left arm: bottom-left corner plane up to the top-left one
            strand("y", (bl, -A + mid, -A + w + e - eps), (tl, -A + mid, A - w - e + eps), -A + c0, -A + c1)
            # bottom arm: bottom-left corner plane to the junction plane
            strand("x", (bl, -A + w + e - eps, -A + mid), (jp, -xe[tag] + eps, -A + mid), -A + c0, -A + c1)
            # top arm: top-left corner plane to the tap plane (outer ring) or to x = 0
            hi = (planes["tap"], -xt + eps, A - mid) if tag == "o" else (f"0.{tag}T{k}", 0.0)
            strand("x", (tl, -A + w + e - eps, A - mid), hi, A - c1, A - c0)
    for pl in planes.values():
        items += pl.bars()
    out = [_bar(*it) for it in items]
    # --- TopVia2: each cut of the drawn arrays between the cells above and below it
    st = kit_stack()
    za, zb = (st[T1]["z"] + st[T1]["t"]) * 1e-6, st[T2]["z"] * 1e-6
    groups: dict = {}
    for box, top in (((-(g1 / 2 + w1), -A1, -g1 / 2, -A1 + w1), po), ((-(g3 / 2 + wl), yj0, -g3 / 2, yj1), pi)):
        for v in _via_array(*box, TV2_SIZE, TV2_SPACE, TV2_ENC):
            cx, cy = v.center().x, v.center().y
            key = (p1.node(*p1.at(cx, cy)), top.node(*top.at(cx, cy)))
            g = groups.setdefault(key, [kdb.DBox(), 0])
            g[0] = g[0] + v
            g[1] += 1
    for (n1, n2), (b, nv) in groups.items():
        out.append(peec.Bar("z", (b.left * 1e-6, b.bottom * 1e-6, za), (b.right * 1e-6, b.top * 1e-6, zb),
                            n1, n2, r=st["vias"]["TopVia2"] / nv, tag="TopVia2"))
    out += [_bar(*it) for it in _ring_half(xf)]
    ports = ({"p1": "L.PG", "p2": "R.PG", "s1": "L.SG", "s2": "R.SG"} if bridges else
             {"p1": "L.P", "p2": "R.P", "s1": "L.S", "s2": "R.S"})
    ports["pc"] = "0.PC"
    return out, ports


def mirror_bar(b):
    """A PEEC bar's mirror image in the plane x = 0 (its nodes ``_mirror_name``'d; the
    first node stays at the bar's low end)."""
    from . import peec
    lo, hi = (-b.hi[0], b.lo[1], b.lo[2]), (-b.lo[0], b.hi[1], b.hi[2])
    n1, n2 = _mirror_name(b.n1), _mirror_name(b.n2)
    if b.axis == "x":
        n1, n2 = n2, n1
    return peec.Bar(b.axis, lo, hi, n1, n2, b.rsheet, b.r, b.nw, b.nt, b.tag)


def peec_geometry(xf: Transformer, bridges: bool = False, mesh: Mesh = MESH) -> list:
    """All the PEEC bars of the drawn transformer (``peec_half`` and its mirror image),
    guard ring included; for peec.Solver and for the tests that hold the bars to the
    drawing."""
    half, _ = peec_half(xf, bridges, mesh)
    return half + [mirror_bar(b) for b in half]


# one refinement step of each mesh parameter (mesh_study; README has the table)
REFINE = {"plane_w": 0.5, "plane_h": 2.0, "plane_nt": 4, "rows": 6, "strands": 16, "strand_nt": 6,
          "ext": 1.5, "cext": 1.0}


def mesh_study(xf: Transformer, bridges: bool = True, mesh: Mesh = MESH, steps: dict = REFINE) -> list:
    """The PEEC's L1, L2 and k at xf.freq (differential two-port; with ``bridges`` at the
    field solve's ports) on ``mesh`` and with each parameter refined one step (``steps``),
    the filament count and the seconds each took.  Rows: {"mesh": {param: value} or {},
    "filaments", "L1", "L2", "k", "seconds"}."""
    import time
    from . import peec
    rows = []
    for change in [{}] + [{k: v} for k, v in steps.items()]:
        t0 = time.time()
        half, ports = peec_half(xf, bridges, mesh.refined(**change))
        sol = peec.MirrorSolver(half, _mirror_name)
        Z = sol.zports(xf.freq, [(ports["p1"], ports["p2"]), (ports["s1"], ports["s2"])], modes=("odd",))
        f = _figures(Z, 2 * math.pi * xf.freq)
        rows.append({"mesh": change, "filaments": 2 * len(sol.f.r), "L1": f["L1"], "L2": f["L2"],
                     "k": f["k"], "seconds": time.time() - t0})
    return rows


def _figures(Z, w):
    """L1, L2, M, k, R1, R2, Q1, Q2 of a 2x2 port impedance matrix (ports P, S)."""
    L = Z.imag / w
    return {"L1": L[0, 0], "L2": L[1, 1], "M": L[0, 1], "k": L[0, 1] / math.sqrt(L[0, 0] * L[1, 1]),
            "R1": Z[0, 0].real, "R2": Z[1, 1].real, "Q1": Z[0, 0].imag / Z[0, 0].real,
            "Q2": Z[1, 1].imag / Z[1, 1].real, "Rm": Z[0, 1].real}


@functools.lru_cache(maxsize=16)
def electrical(xf: Transformer, bridges: bool = False, mesh: Mesh = MESH) -> dict:
    """PEEC of the drawn transformer (and of its guard ring, when xf has one) at xf.freq
    and at DC.  Returns the two-port figures at the lead ends (P = p1-p2, S = s1-s2; with
    ``bridges``, at the field solve's bridge gaps), the three-port (p1-pc, pc-p2, s1-s2)
    L matrix and resistances for the SPICE model, and R (and L) at DC."""
    from . import peec
    import numpy as np
    half, ports = peec_half(xf, bridges, mesh)
    solver = peec.MirrorSolver(half, _mirror_name)
    p1, p2, s1, s2, pc = (ports[k] for k in ("p1", "p2", "s1", "s2", "pc"))
    P, S = (p1, p2), (s1, s2)
    w = 2 * math.pi * xf.freq
    out = {"freq": xf.freq, "filaments": 2 * int(len(solver.f.r))}
    # one solve per mode: the two-port (P, S) and the half windings through the centre tap
    Z = solver.zports(xf.freq, [P, S, (p1, pc), (pc, p2)])
    out.update(_figures(Z[:2, :2], w))
    rdc, ldc = solver.dc([P, S])
    out["R1dc"], out["R2dc"] = float(rdc[0, 0]), float(rdc[1, 1])
    out["L1dc"], out["L2dc"] = float(ldc[0, 0]), float(ldc[1, 1])
    # three-port for the model: p1-pc, pc-p2, s1-s2
    Z3 = Z[np.ix_([2, 3, 1], [2, 3, 1])]
    out["L3"] = (Z3.imag / w).tolist()
    out["R3"] = np.diag(Z3.real).tolist()
    out["Rm3"] = (Z3.real - np.diag(np.diag(Z3.real))).tolist()
    return {k: (float(v) if isinstance(v, (float, np.floating)) else v) for k, v in out.items()}


def _caps_layout(xf: Transformer, bridges: bool):
    """The drawn transformer (markers included), its guard ring when xf has one (as
    blocks/vco_x/layout.py draws it: inner edge ring_gap outside the coil outline) and,
    with ``bridges``, the field solve's port bridges; labels naming each winding's halves
    by their lead ends."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("C")
    term = draw(ly, c, xf)
    if xf.ring_gap is not None:
        rin = xf.od1 / 2 + xf.ring_gap
        draw_guard_ring(ly, c, kdb.DBox(-rin, -rin, rin, rin), xf.ring_w, slit=xf.ring_slit)
    if bridges:
        segs, fills = segments(xf, bridges=True)
        for layer, reg in metal_regions(ly, segs, fills).items():
            c.shapes(_L(ly, layer)).insert(reg)
    labels = {(term[k]["x"], term[k]["y"] + 0.5): k for k in ("p1", "p2", "s1", "s2")}
    return ly, c, labels


@functools.lru_cache(maxsize=16)
def coil_caps(xf: Transformer, bridges: bool = False) -> dict:
    """The coil's capacitances (deltatank.coilcap: 2-D field sum on the kit's ITF stack),
    fF: {"ring": table of the metal inside the IND markers (what kpex cannot see),
    "all": table of all the drawn metal (leads, and bridges with ``bridges``)}; a table is
    {"ground": {half: fF}, "coupling": {(half, half): fF}, "guard": {half: fF}}, halves
    p1 p2 s1 s2; "guard" is the capacitance to the guard ring (when xf has one; the ring
    is a substrate tap, so it adds to "ground" in the model)."""
    from . import coilcap
    ly, c, labels = _caps_layout(xf, bridges)
    out = {}
    for key, inside in (("ring", True), ("all", False)):
        cc = coilcap.coil_capacitance(ly, c, labels, inside_markers=inside, guard=xf.ring_gap is not None)
        out[key] = {"ground": dict(cc.ground), "coupling": dict(cc.coupling), "guard": dict(cc.guard)}
    return out


def model_caps(xf: Transformer, bridges: bool = False) -> dict:
    """Lumped capacitances for spice_model, {(node, node): F} on p1 p2 pc s1 s2 sub.

    A half winding's capacitance is spread along it, and in the differential mode its
    voltage falls linearly from the end (p1, s1 ...) to zero at the middle (the centre
    tap; the secondary's midpoint by symmetry): the energy-equivalent lump at the end is
    C/3 (integral of u^2 over the half).  The primary's other 2C/3 to the substrate go to
    the centre tap pc, so that its common mode (all of it at one voltage) sees the whole
    C; the secondary has no midpoint node (its common mode is the varactor bank's ~1.5 pF
    business), nor do the couplings.  The capacitance to the guard ring (a substrate tap)
    is capacitance to the substrate.  Metal outside the markers (leads; the field solve's
    bridges) sits at the ends: it is lumped there whole.  In the post-layout netlist kpex
    extracts the leads itself (and their capacitance to the guard ring), so the block's
    model holds the ring metal only (``bridges`` False)."""
    t = coil_caps(xf, bridges)
    out: dict = {}

    def add(a, b, c_fF):
        if c_fF > 0:
            key = tuple(sorted((a, b)))
            out[key] = out.get(key, 0.0) + c_fF * 1e-15

    def to_sub(table):
        tot = dict(table["ground"])
        for n, c in table.get("guard", {}).items():
            tot[n] = tot.get(n, 0.0) + c
        return tot
    ring, every = t["ring"], t["all"]
    for n, c in to_sub(ring).items():
        add(n, "sub", c / 3)
        if n in ("p1", "p2"):
            add("pc", "sub", 2 * c / 3)
    for (a, b), c in ring["coupling"].items():
        add(a, b, c / 3)
    if bridges:
        rs = to_sub(ring)
        for n, c in to_sub(every).items():
            add(n, "sub", c - rs.get(n, 0.0))
        for p, c in every["coupling"].items():
            add(*p, c - ring["coupling"].get(p, 0.0))
    return out


def spice_model(xf: Transformer, name: str = "xfmr", caps: Optional[dict] = None,
                bridges: bool = False) -> str:
    """ngspice subckt  .subckt <name> p1 p2 pc s1 s2 sub.

    The primary is two half windings p1-pc and pc-p2 (the P-S-P rings in parallel, as
    the PEEC solved them through the centre tap), the secondary one winding; the 3x3
    inductance matrix at xf.freq becomes three L and three K lines.  The halves' K is
    negative: the centre tap sits on the outer ring only, so a half winding's current
    also returns through the inner ring and the other half (L(p1,pc) > L1/2).
    Resistance: the halves share much of their loss (mutual resistance), which K lines
    cannot hold, so each half gets R1/2 and the secondary R2: the differential figures
    (L1, L2, k, R1, R2) are the PEEC's exactly; the common-mode R (centre tap to both
    ends) is then lower than the PEEC's (header).  The secondary's sense only sets the
    sign of M, on which the tank's mode frequencies do not depend; it is written so that
    K(pa, s) > 0.  ``caps``: the coil's
    capacitances {("p1","sub"): F, ("p1","s1"): F, ...} as lumped C lines.  ``bridges``:
    the model of the field-solve geometry, ports at its bridge gaps (signoff/xfmrcheck)."""
    e = electrical(xf, bridges)
    L, R3, Rm = e["L3"], e["R3"], e["Rm3"]
    R = [e["R1"] / 2, e["R1"] / 2, e["R2"]]
    rcm_peec = (R3[0] - Rm[0][1]) / 2
    flip = L[0][2] < 0                    # secondary sense opposite: write it s2 -> s1
    sa, sb = ("s2", "s1") if flip else ("s1", "s2")
    sign = -1.0 if flip else 1.0
    las, lbs = sign * L[0][2], sign * L[1][2]
    k = lambda m, a, b: m / math.sqrt(L[a][a] * L[b][b])
    lines = [
        f"* delta-tank transformer (P-S-P): od {xf.od1:g}/{xf.d2:g}/{xf.d3:g} u, "
        f"w {xf.w1:g}/{xf.w2:g}/{xf.w3:g} u, {xf.metal}"
        + (f", guard ring {xf.ring_gap:g} u out, slit {xf.ring_slit:g} u" if xf.ring_gap else ""),
        f"* PEEC at {xf.freq / 1e9:g} GHz: L1={e['L1'] * 1e12:.2f}p L2={e['L2'] * 1e12:.2f}p "
        f"k={e['k']:.4f} R1={e['R1']:.4f} R2={e['R2']:.4f} Q1={e['Q1']:.1f} Q2={e['Q2']:.1f} "
        f"(Rdc {e['R1dc']:.4f}/{e['R2dc']:.4f}; P-S mutual R {e['Rm']:.4f} left out; "
        f"common-mode R {R[0] / 2:.4f} here, {rcm_peec:.4f} in the PEEC)",
        f".subckt {name} p1 p2 pc s1 s2 sub",
        f"Lpa p1 npa {L[0][0]:.6e}",
        f"Rpa npa pc {R[0]:.6e}",
        f"Lpb pc npb {L[1][1]:.6e}",
        f"Rpb npb p2 {R[1]:.6e}",
        f"Ls {sa} ns {L[2][2]:.6e}",
        f"Rs ns {sb} {R[2]:.6e}",
        f"Kab Lpa Lpb {k(L[0][1], 0, 1):.6f}",
        f"Kas Lpa Ls {k(las, 0, 2):.6f}",
        f"Kbs Lpb Ls {k(lbs, 1, 2):.6f}",
    ]
    for i, ((a, b), c) in enumerate(sorted((caps or {}).items())):
        lines.append(f"Cc{i} {a} {b} {c:.6e}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def _snap(v: float) -> float:
    return round(v / GRID) * GRID


def _box(x1, y1, x2, y2) -> kdb.DBox:
    return kdb.DBox(_snap(x1), _snap(y1), _snap(x2), _snap(y2))


def _via_array(x1, y1, x2, y2, size, space, enc):
    """Centred legal array of square cuts inside (x1,y1,x2,y2) with enclosure enc."""
    out = []
    nx = int((x2 - x1 - 2 * enc + space) / (size + space) + 1e-9)
    ny = int((y2 - y1 - 2 * enc + space) / (size + space) + 1e-9)
    if nx < 1 or ny < 1:
        return out
    ox = _snap(x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2)
    oy = _snap(y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x = ox + i * (size + space)
            y = oy + j * (size + space)
            out.append(_box(x, y, x + size, y + size))
    return out


def _L(layout: kdb.Layout, name_or_ld) -> int:
    ld = LAYERS[name_or_ld] if isinstance(name_or_ld, str) else name_or_ld
    return layout.layer(*ld)


def metal_regions(layout: kdb.Layout, segs, fills) -> dict:
    """{layer: merged Region} of the segments and fills (TopVia2: the cut arrays)."""
    out = {}
    for s in segs:
        if s.cuts:
            r = out.setdefault(s.layer, kdb.Region())
            for v in _via_array(*s.box, TV2_SIZE, TV2_SPACE, TV2_ENC):
                r.insert(v.to_itype(layout.dbu))
        else:
            out.setdefault(s.layer, kdb.Region()).insert(_box(*s.box).to_itype(layout.dbu))
    for layer, b in fills:
        out.setdefault(layer, kdb.Region()).insert(_box(*b).to_itype(layout.dbu))
    return {k: v.merged() for k, v in out.items()}


def draw(layout: kdb.Layout, cell: kdb.Cell, xf: Transformer) -> dict:
    """Draw the transformer into ``cell`` (origin = coil centre, leads to -y, centre
    tap to +y): the metal of ``segments`` (so the model's bars are the drawing), the IND
    markers, their texts and pins.  Returns terminal ends {name: {x, y, layer, width,
    dir}} in um: p1/p2 on TopMetal1, pc/s1/s2 on TopMetal2, ``xf.lead`` beyond the outer
    ring; dir is the outward direction of the lead."""
    segs, fills = segments(xf)
    for layer, reg in metal_regions(layout, segs, fills).items():
        cell.shapes(_L(layout, layer)).insert(reg)
    (_, A1, w1, g1), (_, A2, w2, g2), (_, A3, w3, g3) = xf.rings()
    wl, tn, nch = xf.wl, TAP_NOTCH, xf.tap_notch_half
    ins = lambda name, b: cell.shapes(_L(layout, name)).insert(b)
    R = lambda *b: kdb.Region(_box(*b).to_itype(layout.dbu))

    # IND markers: inner box = inner ring outline; secondary ring marker from its
    # outline in to halfway across the inner spacing; outer ring marker from its outline
    # in to halfway across the outer spacing.  Notches where the inner leads pass, and
    # the centre tap's shallow notch (its port LC then lies below the core's top edge).
    nh2 = g3 / 2 + wl + xf.clr / 2            # secondary marker notch (inner leads)
    nh1 = g2 / 2 + wl + xf.clr / 2            # outer marker notch (inner + secondary leads)
    hole2 = A3 + xf.spacing23 / 2
    hole1 = A2 + xf.spacing12 / 2
    mk_i = R(-A3, -A3, A3, A3)
    mk_s = R(-A2, -A2, A2, A2) - R(-hole2, -hole2, hole2, hole2) - R(-nh2, -A2, nh2, -hole2)
    mk_o = R(-A1, -A1, A1, A1) - R(-hole1, -hole1, hole1, hole1) - R(-nh1, -A1, nh1, -hole1) \
        - R(-nch, A1 - tn, nch, A1)
    mk = (mk_i + mk_s + mk_o).merged()
    cell.shapes(_L(layout, "IND")).insert(mk)
    cell.shapes(_L(layout, "PWell.block")).insert(mk)
    for ld in NOFILL:
        cell.shapes(layout.layer(*ld)).insert(mk)
    T = lambda name, s, x, y: cell.shapes(_L(layout, name)).insert(
        kdb.DText(s, kdb.DTrans(kdb.DVector(_snap(x), _snap(y)))))
    T("TEXT", "inductor2", 0, 0)
    T("TEXT", "inductor2", -(A2 - w2 / 2), 0)
    T("TEXT", "inductor3", -(A1 - w1 / 2), 0)

    # IND pins straddling the marker edges (+-1 um), texts LA/LB/LC
    pins = {
        "p1": (-(g1 / 2 + w1 / 2), -A1, w1, "LA"), "p2": (g1 / 2 + w1 / 2, -A1, w1, "LB"),
        "pc": (0.0, A1 - tn, w1, "LC"),
        "s1": (-(g2 / 2 + wl / 2), -A2, wl, "LA"), "s2": (g2 / 2 + wl / 2, -A2, wl, "LB"),
        "i1": (-(g3 / 2 + wl / 2), -A3, wl, "LA"), "i2": (g3 / 2 + wl / 2, -A3, wl, "LB"),
    }
    for x, y, w, lab in pins.values():
        ins("IND.pin", _box(x - w / 2, y - 1, x + w / 2, y + 1))
        T("IND.text", lab, x, y)

    yl = -A1 - xf.lead
    end = lambda k, layer, y, d: {"x": _snap(pins[k][0]), "y": y, "layer": layer,
                                  "width": pins[k][2], "dir": d}
    return {"p1": end("p1", "TopMetal1", yl, "-y"), "p2": end("p2", "TopMetal1", yl, "-y"),
            "pc": end("pc", "TopMetal2", A1 + xf.lead, "+y"),
            "s1": end("s1", "TopMetal2", yl, "-y"), "s2": end("s2", "TopMetal2", yl, "-y"),
            "bbox": (-A1, yl, A1, A1 + xf.lead)}


def draw_guard_ring(layout: kdb.Layout, cell: kdb.Cell, box, width: float = 2.0,
                    slit: float = 0.0) -> dict:
    """p+ substrate-tap ring (Activ + pSD + Cont + Metal1, the layer set of the kit's
    ptap1 PCell) whose inner edge is ``box`` (kdb.DBox or (x1,y1,x2,y2), um), with one
    ``slit`` (um) through all of it at the middle of its top side.  Returns {"outer",
    "inner": DBox, "ncont": n, "slit": DBox or None}.

    Why the slit, and through the p+ too: a ring closed in any conductor is a shorted
    turn around the coil.  PEEC of vco_x's transformer at 21 GHz with the ring 6 um out
    (blocks/vco_x/README.md has the table): Metal1 closed (~20 ohm around) takes 7.5 %
    off L1 and 42 % off Q1; the Metal1 cut alone changes nothing, since the p+ bridges the
    cut (~1 ohm); a metal-free p+ ring (kit ITF Activ 1 ohm/sq, ~330 ohm around) still
    takes 27 % off Q1 (5 % at 7 ohm/sq).  Only an open ring leaves the coil alone.  The
    ring still surrounds the tank, tied down every few um: the ring check
    (signoff/ringcheck.py) holds it to one slit of at most spec max_slit."""
    if not isinstance(box, kdb.DBox):
        box = kdb.DBox(*box)
    if width < CNT_SIZE + 2 * CNT_ENC_ACT:
        raise ValueError("guard ring narrower than one contact + Activ enclosure")
    if slit and slit < SLIT_MIN - 1e-9:
        raise ValueError(f"guard ring slit {slit} um below {SLIT_MIN} um (Act.b, M1.e, pSD with margin)")
    x1, y1, x2, y2 = _snap(box.left), _snap(box.bottom), _snap(box.right), _snap(box.top)
    X1, Y1, X2, Y2 = x1 - width, y1 - width, x2 + width, y2 + width
    d = layout.dbu
    R = lambda *b: kdb.Region(_box(*b).to_itype(d))
    ring = R(X1, Y1, X2, Y2) - R(x1, y1, x2, y2)
    psd = R(X1 - PSD_ENC_ACT, Y1 - PSD_ENC_ACT, X2 + PSD_ENC_ACT, Y2 + PSD_ENC_ACT) - \
        R(x1 + PSD_ENC_ACT, y1 + PSD_ENC_ACT, x2 - PSD_ENC_ACT, y2 - PSD_ENC_ACT)
    cut = None
    if slit:
        xc = _snap((x1 + x2) / 2 - slit / 2)
        cut = _box(xc, y2, xc + slit, Y2)
        ring -= R(cut.left, y2 - 1, cut.right, Y2 + 1)
        # pSD keeps its 0.03 um enclosure of the Activ ends
        psd -= R(cut.left + PSD_ENC_ACT, y2 - 1, cut.right - PSD_ENC_ACT, Y2 + 1)
    cell.shapes(_L(layout, "Activ")).insert(ring)
    cell.shapes(_L(layout, "Metal1")).insert(ring)
    cell.shapes(_L(layout, "pSD")).insert(psd)
    # contacts: bottom/top strips full length (the top one stops at the slit), left/right
    # strips keep a joint gap
    e = CNT_ENC_ACT
    sp = CNT_SPACE_BIG  # conservative: legal whether or not the array is >= 4x4
    j = sp + e          # extra keep-out at the strip joints
    tops = [(X1, y2, cut.left, Y2), (cut.right, y2, X2, Y2)] if cut else [(X1, y2, X2, Y2)]
    strips = [(X1, Y1, X2, y1), *tops, (X1, y1 + j, x1, y2 - j), (x2, y1 + j, X2, y2 - j)]
    n = 0
    for sx1, sy1, sx2, sy2 in strips:
        for v in _via_array(sx1, sy1, sx2, sy2, CNT_SIZE, sp, e):
            cell.shapes(_L(layout, "Cont")).insert(v)
            n += 1
    return {"outer": kdb.DBox(X1, Y1, X2, Y2), "inner": kdb.DBox(x1, y1, x2, y2), "ncont": n,
            "slit": cut}


# ----------------------------------------------------------------------------
# CDL parameters as the kit LVS measures them
# ----------------------------------------------------------------------------
def _deck_measure(layout, cell):
    """Re-run the kit's inductor measurement (ind_derivations.lvs + calc_ind_params in
    custom_extractor.lvs) on a flat copy of ``cell``.  Returns per device class a list of
    {"w","s","d" in um, "nr_r", "od" (marker bbox width, um), "ports": [...]}."""
    def R(name):
        return kdb.Region(cell.begin_shapes_rec(_L(layout, name)))

    def texts(name, pat):
        out = []
        it = cell.begin_shapes_rec(_L(layout, name))
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string.lower().startswith(pat):
                out.append(s.text.transformed(it.trans()))
            it.next()
        return out

    def near(reg, tx):
        pts = kdb.Region()
        for t in tx:
            pts.insert(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
        return reg.interacting(pts)
    ind, pin, tm1, tm2 = R("IND"), R("IND.pin"), R("TopMetal1"), R("TopMetal2")
    core = (tm2 + tm1).merged() & ind
    ports = (pin & core).interacting(ind.edges())
    pla = near(ports, texts("IND.text", "la"))
    plb = near(ports, texts("IND.text", "lb"))
    plc = near(ports, texts("IND.text", "lc"))
    la1, lb1, lc2 = pla & tm1, plb & tm1, plc & tm2
    res = {}
    ind2_ports = pla + plb
    ind2_core = core.interacting(pla).interacting(plb)
    ind2_mk = near(ind, texts("TEXT", "inductor2")).interacting(ind2_core) \
        .interacting(ind2_ports).not_interacting(plc)
    ind3_ports = la1 + lb1 + lc2
    ind3_core = core.interacting(lb1).interacting(lc2)
    ind3_mk = near(ind, texts("TEXT", "inductor3")).interacting(ind3_core).interacting(ind3_ports)
    for dev, devcore, dports, dmk in (("inductor", ind2_core, ind2_ports, ind2_mk),
                                      ("inductor3", ind3_core, ind3_ports, ind3_mk)):
        meas = tm2 & devcore
        for poly in dmk.merged().each():
            region = kdb.Region(poly)
            rports = dports.interacting(region)
            mklen = max(e.length() for e in dmk.edges().each())
            sel = meas.merged() & region
            wv = [ep.distance() for ep in sel.width_check(mklen, False, kdb.Metrics.Projection,
                                                         None, 10).each() if ep.distance() > 0]
            sv = [ep.distance() for ep in sel.space_check(mklen, False, kdb.Metrics.Projection).each()]
            w, s = min(wv), min(sv)
            # the extractor sees one connectivity cluster: this marker's core only
            dev_c = devcore.interacting(region)
            nt = (tm2 & dev_c).merged().count()
            ext = dev_c.extents().edges()
            # edges touching a port are dropped, and then (edge-edge interaction,
            # which includes shared end points) every bbox edge touching those
            exc = ext.interacting(rports)
            dlen = sum(e.length() for e in ext.not_interacting(exc).each())
            d = max(0, dlen - 2 * (nt - 1) * s - 2 * nt * w)
            plist = list(rports.merged().each())
            plist.sort(key=lambda p: (p.to_simple_polygon().point(0).x, p.to_simple_polygon().point(0).y))
            res.setdefault(dev, []).append({"w": w * layout.dbu, "s": s * layout.dbu,
                                            "d": d * layout.dbu, "nr_r": nt, "ports": plist,
                                            "od": poly.bbox().width() * layout.dbu})
    return res


# coil -> (deck device class, its ring's outer dimension attribute, width attribute)
COILS = {"primary": ("inductor3", "od1", "w1"), "secondary": ("inductor", "d2", "w2"),
         "primary_inner": ("inductor", "d3", "w3")}


@functools.lru_cache(maxsize=64)
def cdl_params(xf: Transformer) -> dict:
    """w, s, d, nr_r (um) the kit LVS extracts for each coil of this drawing, and its
    nodes.  The deck (custom_extractor.lvs) measures: w = min projected width of the
    coil's TopMetal2 inside its marker; s = min projected space there (= the ring's end
    gap); d = summed length of the bbox edges of the coil's core (its metal inside its
    marker) that touch no port and no port-touching bbox edge, minus 2(n-1)s + 2nw with
    n = number of TopMetal2 pieces of that core.  With the centre tap's port in its
    marker notch only the top edge counts for every ring: d = od - 2w, so LVS (w, s, d
    within 5 %) sees each ring's outer dimension; tests/cases/test_coil_lvs.py holds
    these numbers against what the kit deck extracts.  nr_r is not compared by LVS; the
    physical turn count 1 is written.  Terminal order is the deck's geometric sort
    (first polygon point, x then y): outer primary LA(p1) LC(pc) LB(p2) - the order of
    the kit's xschem inductor3 symbol - and each inductor LA (x<0) LB; sub last."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("M")
    draw(ly, c, xf)
    m = _deck_measure(ly, c)
    nodes = {"primary": ["p1", "pc", "p2", "sub"], "secondary": ["s1", "s2", "sub"],
             "primary_inner": ["p1", "p2", "sub"]}
    out = {}
    for name, (cls, od_attr, _) in COILS.items():
        od = getattr(xf, od_attr)
        hit = [x for x in m.get(cls, []) if abs(x["od"] - od) < 1e-3]
        if len(hit) != 1:
            raise ValueError(f"{name}: the drawing's deck measure found {len(hit)} {cls} of od {od:g} um")
        x = hit[0]
        out[name] = {"model": cls, "nodes": nodes[name], "w": x["w"], "s": x["s"], "d": x["d"],
                     "nr_r": 1, "nr_r_deck": x["nr_r"]}
    return out


# ----------------------------------------------------------------------------
# Field-solve geometry (make em): metal only, port bridges, guard ring
# ----------------------------------------------------------------------------
EM_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2", "Metal1", "Activ")


def em_layout(xf: Transformer):
    """(Layout, cell) holding the metal the field solve sees: the transformer with its
    port bridges and, when xf has one, the guard ring (Metal1 and p+ Activ)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("xfmr_em")
    segs, fills = segments(xf, bridges=True)
    regs = metal_regions(ly, segs, fills)
    for b in ring_bars(xf):
        regs.setdefault(b.tag, kdb.Region()).insert(bar_box(b).to_itype(ly.dbu))
    for layer in EM_LAYERS:
        if layer in regs:
            c.shapes(_L(ly, layer)).insert(regs[layer])
    return ly, c


def geometry_hash(ly: kdb.Layout, cell: kdb.Cell) -> str:
    """sha256 of the field-solve metal, polygon by polygon (dbu integers), layer by
    layer: the drawn geometry the stored field results belong to."""
    h = hashlib.sha256()
    for layer in EM_LAYERS:
        li = ly.find_layer(*LAYERS[layer])
        if li is None:
            continue
        polys = sorted(str(p) for p in kdb.Region(cell.begin_shapes_rec(li)).merged().each())
        h.update(f"{layer}:{len(polys)}\n".encode())
        for p in polys:
            h.update(p.encode() + b"\n")
    return h.hexdigest()


def em_geometry(xf: Transformer, json_path: str) -> dict:
    """Write <json>.gds and the JSON that signoff/em.py reads (ports at the bridges'
    1-um gaps at x = 0, the geometry hash); both atomically."""
    ly, c = em_layout(xf)
    pb, sb = bridge_gaps(xf)
    gds = os.path.splitext(json_path)[0] + ".gds"
    os.makedirs(os.path.dirname(os.path.abspath(json_path)), exist_ok=True)
    tmp = gds + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, gds)
    st = kit_stack()
    g = {"gds": os.path.abspath(gds), "cell": c.name, "hash": geometry_hash(ly, c),
         "layers": {k: list(LAYERS[k]) for k in EM_LAYERS},
         "sheet": {"Activ": st["Activ"]["rpsq"]},
         "symmetry_x0": True,
         "ports": [{"name": "P", "layer": "TopMetal1", "box": [-0.5, pb[0], 0.5, pb[1]]},
                   {"name": "S", "layer": xf.metal, "box": [-0.5, sb[0], 0.5, sb[1]]}],
         "transformer": asdict(xf)}
    tmp = json_path + ".tmp"
    with open(tmp, "w") as fh:
        json.dump(g, fh, indent=1)
    os.replace(tmp, json_path)
    return g


# ----------------------------------------------------------------------------
# CLI
# ----------------------------------------------------------------------------
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _num(s: str) -> float:
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", s, re.I)
    if not m:
        raise ValueError(f"not a number: {s!r}")
    return float(m.group(1)) * (_SI[m.group(2).lower()] if m.group(2) else 1.0)


def _um(s: str) -> float:
    """Length option: '90u' -> 90 um; a bare number is taken as um."""
    v = _num(s)
    return round(v * 1e6, 6) if re.search(r"[a-zA-Z]\s*$", s) else v


def _write_atomic(path: str, text: str) -> None:
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m deltatank.coil",
                                 description="delta-tank P-S-P transformer: draw it (klayout.db) "
                                             "and write its lumped model (PEEC of the drawn bars)")
    ap.add_argument("--od", default="90u", help="outer primary ring's outer dimension (e.g. 90u)")
    ap.add_argument("--w", default="8u", help="outer primary ring's width")
    ap.add_argument("--w2", default="10u", help="secondary ring's width")
    ap.add_argument("--w3", default="8u", help="inner primary ring's width")
    ap.add_argument("--od2", default=None, help="secondary's outer dimension (default: 2.5 um inside)")
    ap.add_argument("--od3", default=None, help="inner ring's outer dimension (default: 2.5 um inside)")
    ap.add_argument("--metal", default="TopMetal2")
    ap.add_argument("--freq", default="21g", help="frequency of the lumped model")
    ap.add_argument("--out", default="runs/coil", help="folder for xfmr.gds and xfmr.spice")
    ap.add_argument("--name", default="xfmr", help="subckt name")
    ap.add_argument("--block", default=None,
                    help="take every size (and the guard ring) from blocks/<block>/sizes.toml")
    ap.add_argument("--em-geometry", default=None, metavar="JSON",
                    help="also write the field-solve geometry (JSON + GDS) for signoff/em.py")
    ap.add_argument("--mesh-study", action="store_true",
                    help="print L1, L2, k with each mesh parameter refined one step (field-solve "
                         "geometry; a few minutes) and stop")
    def one_line_error(msg):            # argparse's usage + error, as one line
        print(f"coil: {msg}", file=sys.stderr)
        sys.exit(2)
    ap.error = one_line_error
    a = ap.parse_args(argv)
    try:
        if a.block:
            from . import sizes
            xf = sizes.transformer(sizes.load(a.block))
        else:
            xf = Transformer(od1=_um(a.od), w1=_um(a.w), w2=_um(a.w2), w3=_um(a.w3),
                             od2=_um(a.od2) if a.od2 else None, od3=_um(a.od3) if a.od3 else None,
                             metal=a.metal, freq=_num(a.freq))
        if not 1e6 <= xf.freq <= 1e12:
            raise ValueError(f"frequency {xf.freq:g} Hz is not a frequency of this coil (1 MHz-1 THz)")
        xf.check()
        if a.mesh_study:
            rows = mesh_study(xf)
            b = rows[0]
            print(f"{'mesh':<22s} {'filaments':>9s} {'L1 [pH]':>9s} {'L2 [pH]':>9s} {'k':>8s}   "
                  f"{'dL1':>7s} {'dL2':>7s} {'dk':>7s} {'s':>6s}")
            for r in rows:
                name = ", ".join(f"{k} {v:g}" for k, v in r["mesh"].items()) or "default"
                d = lambda f: (r[f] / b[f] - 1) * 100
                print(f"{name:<22s} {r['filaments']:9d} {r['L1'] * 1e12:9.3f} {r['L2'] * 1e12:9.3f} "
                      f"{r['k']:8.5f}   {d('L1'):+6.2f}% {d('L2'):+6.2f}% {d('k'):+6.2f}% {r['seconds']:6.1f}")
            return 0
        e = electrical(xf)
        os.makedirs(a.out, exist_ok=True)
        ly = kdb.Layout()
        ly.dbu = 0.001
        draw(ly, ly.create_cell(a.name), xf)
        gds = os.path.join(a.out, f"{a.name}.gds")
        ly.write(gds + ".tmp.gds")
        os.replace(gds + ".tmp.gds", gds)
        _write_atomic(os.path.join(a.out, f"{a.name}.spice"), spice_model(xf, a.name))
        if a.em_geometry:
            em_geometry(xf, a.em_geometry)
    except (ValueError, OSError) as exc:
        print(f"coil: {exc}", file=sys.stderr)
        return 2
    print(f"P-S-P rings od {xf.od1:g}/{xf.d2:g}/{xf.d3:g} um, w {xf.w1:g}/{xf.w2:g}/{xf.w3:g} um, "
          f"{xf.metal}; PEEC at {e['freq'] / 1e9:g} GHz ({e['filaments']} filaments):")
    print(f"L1 = {e['L1'] * 1e12:.2f} pH  L2 = {e['L2'] * 1e12:.2f} pH  k = {e['k']:.4f}")
    print(f"R1 = {e['R1']:.4f} ohm  R2 = {e['R2']:.4f} ohm  Q1 = {e['Q1']:.1f}  Q2 = {e['Q2']:.1f}  "
          f"(R at DC {e['R1dc']:.4f} / {e['R2dc']:.4f} ohm)")
    print(f"wrote {gds} and {os.path.join(a.out, a.name + '.spice')}"
          + (f" and {a.em_geometry}" if a.em_geometry else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
