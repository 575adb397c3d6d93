"""Project-own single-turn coplanar transformer for the delta-tank VCO.

Geometry (all um, origin at the coil centre, leads toward -y):

  * primary  = outer square single-turn loop on TopMetal2 (od1, w1), gap g1 at the
    bottom; its ends drop to TopMetal1 (TopVia2 array) and leave downward as the
    LVS ports LA (p1, x<0) and LB (p2, x>0).  The centre tap LC (pc) leaves the top
    arm upward on TopMetal2; its port sits in a shallow notch (TAP_NOTCH deep) cut into
    the marker's top edge, and the arm carries an equal bump inward under the notch so
    that the arm inside the marker keeps its width w1 there.  -> extracts as kit device
    ``inductor3``.
  * secondary = inner square single-turn loop on TopMetal2 (od2, w2), gap g2 at the
    bottom; its TopMetal2 leads (s1 x<0 = LA, s2 x>0 = LB) run down through the
    primary's gap.  -> extracts as kit device ``inductor`` (inductor2 recognition).
  * IND markers: inner box (text ``inductor2``) = secondary outline; outer ring
    (text ``inductor3``) = primary outline with a notch where the secondary leads
    pass and the centre-tap notch.  PWell:block + no-fill layers under both markers,
    as the kit PCell does.

Why the centre-tap notch: the kit deck's d is the summed length of the device core's
bbox edges that touch no port (and no bbox edge that touches such an edge), minus 2w
for one turn.  LA/LB at the bottom take out the bottom, left and right edges; with LC
on the top edge all four went and the primary came out d = 0 (LVS blind to its size).
With LC below the top edge, the top edge counts: d = od1 - 2*w1 (secondary: od2 - 2*w2),
so a 5 % change of either outer dimension moves d by more than the deck's 5 %.

Only ``klayout.db`` and the standard library are used (no numpy).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from typing import Optional

import klayout.db as kdb

MU0 = 4e-7 * math.pi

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
                        # bump of the top arm; needs coil spacing >= TM2.b + TAP_NOTCH)


# ----------------------------------------------------------------------------
# Kit process data: TopMetal2 sheet resistance and thickness
# ----------------------------------------------------------------------------
# Source: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf, line
#   CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0 SMIN=2.0 RPSQ=0.011 }
# (the LVS deck res_extraction.lvs has the same RSH_RES_TOPMETAL2 = 0.011).
# Read at run time; the constants below are the fallback when the kit is absent.
ITF_REL = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
FALLBACK = {"TopMetal2": (0.011, 3.0e-6), "TopMetal1": (0.018, 2.0e-6)}


def kit_metal(metal: str = "TopMetal2"):
    """Return (Rsheet [ohm/sq], thickness [m], source) for a metal from the kit ITF."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), ITF_REL)
    try:
        with open(path) as fh:
            for line in fh:
                m = re.match(r"\s*CONDUCTOR\s+(\S+)\s*\{(.*)\}", line)
                if m and m.group(1) == metal:
                    kv = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", m.group(2)))
                    return float(kv["RPSQ"]), float(kv["THICKNESS"]) * 1e-6, path
    except OSError:
        pass
    rs, t = FALLBACK[metal]
    return rs, t, "fallback constant (" + ITF_REL + ")"


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass
class Transformer:
    od1: float = 90.0        # primary outer dimension [um]
    w1: float = 8.0          # primary width [um]
    od2: Optional[float] = None  # secondary outer dimension [um]; None -> od1-2*w1-2*gap12
    w2: float = 10.0         # secondary width [um]
    gap12: float = 3.0       # edge-to-edge spacing primary/secondary [um] (TM2.b = 2.0)
    metal: str = "TopMetal2"
    lead: float = 10.0       # lead length beyond the coil outline [um]
    wl2: float = 4.0         # secondary lead width [um]
    g2: float = 4.0          # secondary gap = spacing of its two leads [um]
    clr: float = 3.0         # TM2 clearance secondary lead <-> primary end [um]
    freq: float = 21e9       # design frequency for the skin-effect factor [Hz]

    # derived ------------------------------------------------------------
    @property
    def d2(self) -> float:
        return self.od2 if self.od2 is not None else self.od1 - 2 * self.w1 - 2 * self.gap12

    @property
    def g1(self) -> float:
        """Primary gap: secondary leads + clearances pass through it."""
        return self.g2 + 2 * self.wl2 + 2 * self.clr

    @property
    def spacing(self) -> float:
        return (self.od1 / 2 - self.w1) - self.d2 / 2

    def check(self) -> None:
        if self.metal != "TopMetal2":
            raise ValueError("only TopMetal2 is supported (the kit's LVS measures inductors on TopMetal2)")
        for n in ("od1", "w1", "w2", "lead", "wl2", "g2", "clr", "freq"):
            if not getattr(self, n) > 0:
                raise ValueError(f"{n} must be > 0")
        if min(self.w1, self.w2, self.wl2) < TM2_MIN_WIDTH:
            raise ValueError(f"widths must be >= {TM2_MIN_WIDTH} um (TM2.a)")
        if min(self.g2, self.clr) < TM2_MIN_SPACE:
            raise ValueError(f"g2 and clr must be >= {TM2_MIN_SPACE} um (TM2.b)")
        if self.spacing < TM2_MIN_SPACE + TAP_NOTCH - 1e-9:
            raise ValueError(f"coil spacing {self.spacing:.3g} um below TM2.b + centre-tap bump "
                             f"(>= {TM2_MIN_SPACE + TAP_NOTCH:g} um)")
        if self.d2 - 2 * self.w2 < 2 * self.w2:
            raise ValueError("secondary too small for its width (inner hole < 2*w2)")
        if self.g1 / 2 + self.w1 + 2 * TV2_ENC > self.od1 / 2 - self.w1:
            raise ValueError("primary too small for the lead gap")
        if self.tap_notch_half + TM2_MIN_WIDTH > self.od1 / 2 - self.w1:
            raise ValueError("primary too small for the centre-tap notch")

    @property
    def tap_notch_half(self) -> float:
        """Half width of the centre-tap notch/bump: at least the tap lead (w1), and at
        least the primary gap g1 so that the deck's s (min space in the marker) stays g1."""
        return max(self.w1, self.g1) / 2


# ----------------------------------------------------------------------------
# Electrical model (closed form)
# ----------------------------------------------------------------------------
def mohan_L(dout_um: float, w_um: float, n: int = 1, shape: str = "square") -> float:
    """Self inductance [H].  Mohan, del Mar Hershenson, Boyd, Lee, "Simple accurate
    expressions for planar spiral inductances", IEEE JSSC 34(10), 1999, current-sheet
    expression:  L = mu0 n^2 d_avg c1/2 * (ln(c2/rho) + c3 rho + c4 rho^2),
    d_avg = (dout+din)/2, rho = (dout-din)/(dout+din), din = dout - 2 n w (s = 0 for
    one turn).  Coefficients (Table 1): square c1..c4 = 1.27, 2.07, 0.18, 0.13;
    octagonal 1.07, 2.29, 0.00, 0.19.  We draw squares."""
    c1, c2, c3, c4 = {"square": (1.27, 2.07, 0.18, 0.13),
                      "octagon": (1.07, 2.29, 0.00, 0.19)}[shape]
    dout = dout_um * 1e-6
    din = (dout_um - 2 * n * w_um) * 1e-6
    davg = (dout + din) / 2
    rho = (dout - din) / (dout + din)
    return MU0 * n * n * davg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho * rho)


def _m_parallel(a1: float, a2: float, b1: float, b2: float, d: float) -> float:
    """Mutual inductance [H] of two parallel straight filaments (metres) at distance d,
    spanning [a1,a2] and [b1,b2] along the common direction.  Grover, "Inductance
    Calculations" (1946), ch. 4, parallel filaments of unequal length with offset:
    M = mu0/(4 pi) * [F(a2-b1) + F(a1-b2) - F(a1-b1) - F(a2-b2)],
    F(u) = u asinh(u/d) - sqrt(u^2 + d^2).  (For equal aligned filaments this reduces
    to Grover's M = mu0 l/(2pi) [ln(l/d + sqrt(1+l^2/d^2)) - sqrt(1+d^2/l^2) + d/l].)"""
    def F(u):
        return u * math.asinh(u / d) - math.sqrt(u * u + d * d)
    return MU0 / (4 * math.pi) * (F(a2 - b1) + F(a1 - b2) - F(a1 - b1) - F(a2 - b2))


def mutual_M(xf: Transformer) -> float:
    """Mutual inductance [H] of the two concentric square loops: Grover's parallel
    filament formula summed over all side pairs at the conductors' centre lines
    (perpendicular sides contribute nothing; same-side pairs add, opposite-side
    pairs carry opposite current and subtract).  Gaps and leads neglected."""
    a = (xf.od1 - xf.w1) / 2 * 1e-6   # primary centre-line half side
    b = (xf.d2 - xf.w2) / 2 * 1e-6    # secondary centre-line half side
    near = _m_parallel(-a, a, -b, b, a - b)
    far = _m_parallel(-a, a, -b, b, a + b)
    return 4 * (near - far)


def skin_factor(freq: float, metal: str = "TopMetal2") -> float:
    """R_ac/R_dc = (t/delta) / (1 - exp(-t/delta)), delta = sqrt(rho/(pi f mu0)),
    rho = Rsheet * t (Rsheet, t from the kit ITF, see kit_metal)."""
    rs, t, _ = kit_metal(metal)
    delta = math.sqrt(rs * t / (math.pi * freq * MU0))
    x = t / delta
    return x / (1 - math.exp(-x))


def electrical(xf: Transformer) -> dict:
    """Return L1, L2 [H], M [H], k, R1, R2 [ohm at xf.freq], plus R_dc and sources."""
    xf.check()
    rs, t, src = kit_metal(xf.metal)
    L1 = mohan_L(xf.od1, xf.w1)
    L2 = mohan_L(xf.d2, xf.w2)
    M = mutual_M(xf)
    k = M / math.sqrt(L1 * L2)
    # DC: Rsheet * (centre-line length minus the gap) / width  (loop only; leads,
    # TopVia2 array and TopMetal1 stubs are routing and not included)
    len1 = 4 * (xf.od1 - xf.w1) - xf.g1
    len2 = 4 * (xf.d2 - xf.w2) - xf.g2
    r1dc, r2dc = rs * len1 / xf.w1, rs * len2 / xf.w2
    f = skin_factor(xf.freq, xf.metal)
    return {"L1": L1, "L2": L2, "M": M, "k": k, "R1": r1dc * f, "R2": r2dc * f,
            "R1dc": r1dc, "R2dc": r2dc, "skin": f, "Rsheet": rs, "t": t,
            "source": src, "freq": xf.freq}


def spice_model(xf: Transformer, name: str = "xfmr") -> str:
    """ngspice subckt  .subckt <name> p1 p2 pc s1 s2  (simulation only: K lines).
    Primary = two halves p1-pc and pc-p2, each L1/2 + R1/2; the mutual between the
    halves is neglected (so L(p1,p2) = L1).  Each half couples to the secondary
    (L2 + R2) with k_half = k/sqrt(2), which keeps the differential mutual
    M = 2 * k_half * sqrt(L1/2 * L2) = k sqrt(L1 L2).  Dots: p1, pc, s1 (same
    rotation sense in the layout)."""
    e = electrical(xf)
    kh = e["k"] / math.sqrt(2)
    return "\n".join([
        f"* delta-tank transformer: od1={xf.od1}u w1={xf.w1}u od2={xf.d2:g}u w2={xf.w2}u "
        f"gap={xf.spacing:g}u {xf.metal}",
        f"* L1={e['L1']*1e12:.2f}p L2={e['L2']*1e12:.2f}p k={e['k']:.4f} "
        f"R1={e['R1']:.4f} R2={e['R2']:.4f} ohm at {xf.freq/1e9:g} GHz "
        f"(Rsheet={e['Rsheet']} ohm/sq, t={e['t']*1e6:g}u, skin x{e['skin']:.3f})",
        f".subckt {name} p1 p2 pc s1 s2",
        f"Lpa p1 npa {e['L1']/2:.6e}",
        f"Rpa npa pc {e['R1']/2:.6e}",
        f"Lpb pc npb {e['L1']/2:.6e}",
        f"Rpb npb p2 {e['R1']/2:.6e}",
        f"Ls s1 ns {e['L2']:.6e}",
        f"Rs ns s2 {e['R2']:.6e}",
        f"Ka Lpa Ls {kh:.6f}",
        f"Kb Lpb Ls {kh:.6f}",
        f".ends {name}",
        ""])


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


def draw(layout: kdb.Layout, cell: kdb.Cell, xf: Transformer) -> dict:
    """Draw the transformer into ``cell`` (origin = coil centre, leads to -y, centre
    tap to +y).  Returns terminal ends {name: {x, y, layer, width, dir}} in um; the
    ends lie ``xf.lead`` beyond the coil outline (p1/p2 on TopMetal1, pc/s1/s2 on
    TopMetal2; dir is the outward direction of the lead)."""
    xf.check()
    A1 = xf.od1 / 2
    A1i = A1 - xf.w1
    A2 = xf.d2 / 2
    A2i = A2 - xf.w2
    g1h, g2h = xf.g1 / 2, xf.g2 / 2
    ins = lambda name, b: cell.shapes(_L(layout, name)).insert(b)

    # primary loop on TM2 with a gap of g1 centred at the bottom
    r1 = kdb.Region(_box(-A1, -A1, A1, A1).to_itype(layout.dbu)) - \
        kdb.Region(_box(-A1i, -A1i, A1i, A1i).to_itype(layout.dbu)) - \
        kdb.Region(_box(-g1h, -A1, g1h, -A1i).to_itype(layout.dbu))
    # centre tap stub (TM2) up from the top arm
    wc = xf.w1
    r1 += kdb.Region(_box(-wc / 2, A1 - 0.01, wc / 2, A1 + xf.lead).to_itype(layout.dbu))
    # bump inward under the centre-tap notch of the marker (see module docstring): the
    # arm inside the marker stays w1 wide there, so the deck's w stays w1
    tn, nch = TAP_NOTCH, xf.tap_notch_half
    r1 += kdb.Region(_box(-nch, A1i - tn, nch, A1i + 0.01).to_itype(layout.dbu))
    cell.shapes(_L(layout, "TopMetal2")).insert(r1.merged())
    # primary ends: TopVia2 arrays + TM1 stubs down to the lead end
    wl1 = xf.w1
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * g1h, sgn * (g1h + wl1)))
        ins("TopMetal1", _box(xa, -A1 - xf.lead, xb, -A1i))
        for v in _via_array(xa, -A1, xb, -A1i, TV2_SIZE, TV2_SPACE, TV2_ENC):
            ins("TopVia2", v)

    # secondary loop on TM2, gap g2 at the bottom, leads down through the primary gap
    r2 = kdb.Region(_box(-A2, -A2, A2, A2).to_itype(layout.dbu)) - \
        kdb.Region(_box(-A2i, -A2i, A2i, A2i).to_itype(layout.dbu)) - \
        kdb.Region(_box(-g2h, -A2, g2h, -A2i).to_itype(layout.dbu))
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * g2h, sgn * (g2h + xf.wl2)))
        r2 += kdb.Region(_box(xa, -A1 - xf.lead, xb, -A2i).to_itype(layout.dbu))
    cell.shapes(_L(layout, "TopMetal2")).insert(r2.merged())

    # IND markers: box = secondary outline; ring = primary outline, hole halfway in
    # the coil gap, notch where the secondary leads pass, shallow notch for the
    # centre tap (its port LC then lies below the core's bbox top edge)
    nh = g2h + xf.wl2 + xf.clr / 2
    hole = A2 + xf.spacing / 2
    box_mk = kdb.Region(_box(-A2, -A2, A2, A2).to_itype(layout.dbu))
    ring_mk = kdb.Region(_box(-A1, -A1, A1, A1).to_itype(layout.dbu)) - \
        kdb.Region(_box(-hole, -hole, hole, hole).to_itype(layout.dbu)) - \
        kdb.Region(_box(-nh, -A1, nh, -hole).to_itype(layout.dbu)) - \
        kdb.Region(_box(-nch, A1 - tn, nch, A1).to_itype(layout.dbu))
    mk = (box_mk + ring_mk).merged()
    cell.shapes(_L(layout, "IND")).insert(mk)
    cell.shapes(_L(layout, "PWell.block")).insert(mk)
    for ld in NOFILL:
        cell.shapes(layout.layer(*ld)).insert(mk)
    T = lambda name, s, x, y: cell.shapes(_L(layout, name)).insert(
        kdb.DText(s, kdb.DTrans(kdb.DVector(_snap(x), _snap(y)))))
    T("TEXT", "inductor2", 0, 0)
    T("TEXT", "inductor3", A1 - xf.w1 / 2, 0)

    # IND pins straddling the marker edge (+-1 um), texts LA/LB/LC
    pins = {
        "p1": (-(g1h + wl1 / 2), -A1, wl1, "LA"),
        "p2": (+(g1h + wl1 / 2), -A1, wl1, "LB"),
        "pc": (0.0, A1 - tn, wc, "LC"),
        "s1": (-(g2h + xf.wl2 / 2), -A2, xf.wl2, "LA"),
        "s2": (+(g2h + xf.wl2 / 2), -A2, xf.wl2, "LB"),
    }
    for x, y, w, lab in pins.values():
        ins("IND.pin", _box(x - w / 2, y - 1, x + w / 2, y + 1))
        T("IND.text", lab, x, y)

    yl = -A1 - xf.lead
    return {
        "p1": {"x": _snap(pins["p1"][0]), "y": yl, "layer": "TopMetal1", "width": wl1, "dir": "-y"},
        "p2": {"x": _snap(pins["p2"][0]), "y": yl, "layer": "TopMetal1", "width": wl1, "dir": "-y"},
        "pc": {"x": 0.0, "y": A1 + xf.lead, "layer": "TopMetal2", "width": wc, "dir": "+y"},
        "s1": {"x": _snap(pins["s1"][0]), "y": yl, "layer": "TopMetal2", "width": xf.wl2, "dir": "-y"},
        "s2": {"x": _snap(pins["s2"][0]), "y": yl, "layer": "TopMetal2", "width": xf.wl2, "dir": "-y"},
        "bbox": (-A1, -A1 - xf.lead, A1, A1 + xf.lead),
    }


def draw_guard_ring(layout: kdb.Layout, cell: kdb.Cell, box, width: float = 2.0) -> dict:
    """Closed p+ substrate-tap ring (Activ + pSD + Cont + Metal1, the layer set of the
    kit's ptap1 PCell) whose inner edge is ``box`` (kdb.DBox or (x1,y1,x2,y2), um).
    Returns {"outer": DBox, "inner": DBox, "ncont": n}."""
    if not isinstance(box, kdb.DBox):
        box = kdb.DBox(*box)
    if width < CNT_SIZE + 2 * CNT_ENC_ACT:
        raise ValueError("guard ring narrower than one contact + Activ enclosure")
    x1, y1, x2, y2 = _snap(box.left), _snap(box.bottom), _snap(box.right), _snap(box.top)
    X1, Y1, X2, Y2 = x1 - width, y1 - width, x2 + width, y2 + width
    d = layout.dbu
    ring = kdb.Region(_box(X1, Y1, X2, Y2).to_itype(d)) - kdb.Region(_box(x1, y1, x2, y2).to_itype(d))
    cell.shapes(_L(layout, "Activ")).insert(ring)
    cell.shapes(_L(layout, "Metal1")).insert(ring)
    psd = kdb.Region(_box(X1 - PSD_ENC_ACT, Y1 - PSD_ENC_ACT, X2 + PSD_ENC_ACT, Y2 + PSD_ENC_ACT).to_itype(d)) - \
        kdb.Region(_box(x1 + PSD_ENC_ACT, y1 + PSD_ENC_ACT, x2 - PSD_ENC_ACT, y2 - PSD_ENC_ACT).to_itype(d))
    cell.shapes(_L(layout, "pSD")).insert(psd)
    # contacts: bottom/top strips full length, left/right strips keep a joint gap
    e = CNT_ENC_ACT
    sp = CNT_SPACE_BIG  # conservative: legal whether or not the array is >= 4x4
    j = sp + e          # extra keep-out at the strip joints
    strips = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1 + j, x1, y2 - j), (x2, y1 + j, X2, y2 - j)]
    n = 0
    for sx1, sy1, sx2, sy2 in strips:
        for v in _via_array(sx1, sy1, sx2, sy2, CNT_SIZE, sp, e):
            cell.shapes(_L(layout, "Cont")).insert(v)
            n += 1
    return {"outer": kdb.DBox(X1, Y1, X2, Y2), "inner": kdb.DBox(x1, y1, x2, y2), "ncont": n}


# ----------------------------------------------------------------------------
# CDL parameters as the kit LVS measures them
# ----------------------------------------------------------------------------
def _deck_measure(layout, cell):
    """Re-run the kit's inductor measurement (ind_derivations.lvs + calc_ind_params in
    custom_extractor.lvs) on a flat copy of ``cell``.  Returns per device
    {"w","s","d" in um, "nr_r", "ports": [port polygons sorted as the deck sorts]}."""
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
    # inductor2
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
                                            "d": d * layout.dbu, "nr_r": nt, "ports": plist})
    return res


def cdl_params(xf: Transformer) -> dict:
    """w, s, d, nr_r (um) the kit LVS extracts for this drawing, and the node order.
    The deck (custom_extractor.lvs) measures: w = min projected width of the coil's
    TopMetal2 inside its marker; s = min projected space there (= the coil's end
    gap: g1 / g2); d = summed length of the bbox edges of the coil's core (its
    metal inside its marker) that touch no port and no port-touching bbox edge, minus
    2(n-1)s + 2nw with n = number of TopMetal2 pieces of that core.  With the centre
    tap's port in its marker notch only the top edge counts for either coil:
    d = od1 - 2*w1 (primary), od2 - 2*w2 (secondary), so LVS (w, s, d within 5 %)
    sees both outer dimensions; tests/cases/test_coil_lvs.py holds these numbers
    against what the kit deck extracts.  nr_r is not
    compared by LVS; the physical turn count 1 is written.  Terminal order is the
    deck's geometric sort (first polygon point, x then y): primary LA(p1) LC(pc)
    LB(p2) - the same order as the kit's xschem inductor3 symbol - and secondary
    LA(s1) LB(s2); the substrate comes last."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("M")
    draw(ly, c, xf)
    m = _deck_measure(ly, c)
    p, s = m["inductor3"][0], m["inductor"][0]
    return {"primary": {"model": "inductor3", "nodes": ["p1", "pc", "p2", "sub"],
                        "w": p["w"], "s": p["s"], "d": p["d"], "nr_r": 1, "nr_r_deck": p["nr_r"]},
            "secondary": {"model": "inductor", "nodes": ["s1", "s2", "sub"],
                          "w": s["w"], "s": s["s"], "d": s["d"], "nr_r": 1, "nr_r_deck": s["nr_r"]}}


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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m deltatank.coil",
                                 description="delta-tank transformer: lumped model (L1, L2, k, R1, R2)")
    ap.add_argument("--od", default="90u", help="primary outer dimension (e.g. 90u)")
    ap.add_argument("--w", default="8u", help="primary width")
    ap.add_argument("--od2", default=None, help="secondary outer dimension (default od-2w-2*gap)")
    ap.add_argument("--w2", default="10u", help="secondary width")
    ap.add_argument("--gap", default="3u", help="primary/secondary spacing (used when --od2 absent)")
    ap.add_argument("--metal", default="TopMetal2")
    ap.add_argument("--freq", default="21g", help="frequency for the skin factor")
    ap.add_argument("--out", default=None, help="directory for xfmr.spice")
    ap.add_argument("--name", default="xfmr", help="subckt name")
    a = ap.parse_args(argv)
    try:
        xf = Transformer(od1=_um(a.od), w1=_um(a.w), od2=_um(a.od2) if a.od2 else None,
                         w2=_um(a.w2), gap12=_um(a.gap), metal=a.metal, freq=_num(a.freq))
        e = electrical(xf)
        if a.out:
            os.makedirs(a.out, exist_ok=True)
            with open(os.path.join(a.out, "xfmr.spice"), "w") as fh:
                fh.write(spice_model(xf, a.name))
    except (ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"L1 = {e['L1']*1e12:.2f} pH  L2 = {e['L2']*1e12:.2f} pH  k = {e['k']:.4f}")
    print(f"R1 = {e['R1']:.4f} ohm  R2 = {e['R2']:.4f} ohm  at {e['freq']/1e9:g} GHz "
          f"(Rdc {e['R1dc']:.4f}/{e['R2dc']:.4f}, skin x{e['skin']:.3f})")
    print(f"od2 = {xf.d2:g} um, spacing = {xf.spacing:g} um, Rsheet = {e['Rsheet']} ohm/sq, "
          f"t = {e['t']*1e6:g} um from {e['source']}")
    if a.out:
        print(f"wrote {os.path.join(a.out, 'xfmr.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
