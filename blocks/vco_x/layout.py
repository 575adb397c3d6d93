"""vco_x core layout generator (IHP SG13G2), run inside KLayout:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
        klayout -zz -rd out=PATH.gds [-rd sizes_override=a.b=1,c.d=2] -r blocks/vco_x/layout.py

Writes PATH.gds (top cell ``vco_x``) and the sidecar PATH.json (bbox, guard ring,
planted-fault hooks).  Every device size comes from ``blocks/vco_x/sizes.toml`` (plus
the optional overrides, {"section.key": value} as in ``deltatank.sizes.load``).
Kit devices are PCell instances of library SG13_dev; the transformer is drawn by
``deltatank.coil.draw`` into its own subcell.

Floorplan (coil centre = origin, coil leads toward -y):

    +y   VCC pin on the centre-tap lead (TopMetal2)
         transformer inside the p+ guard ring (Activ/pSD/Cont/Metal1 = GND), one
         slit through it at the top middle (no shorted turn around the coil)
         ---- ring ----
         CF1 | OUTP lead  (secondary leads VG1 VG2)  OUTN lead | CF2     TopMetal1 leads
              OUTN bus (M3)  /  OUTP bus (M3)
         CB2 |  D  Q1A Q2A Q2B Q1B  D   | CB1        npn13G2 row, emitters on M3/M4
              B1 bus (M3)  /  B2 bus (M3)
         MT MR RR  RB2 | RG1 [svaricap column] RG2 | RB1  CT (if it fits)
              VB bus (M4) below the column
              CT below the column (right) when the coil is too small for it beside
    -y   GND frame (Metal1), VTUNE pin (Metal2)

Tank-net routing (kpex 2.5D shows the fixed capacitance it adds on VG1/VG2):
VG1/VG2 = Metal2 strap on the G bars (outward only) -> one stack per side above the
column -> TopMetal2 lead, the two leads ~9 um apart; VTUNE = Metal1 bars in the gaps
between varactors -> Metal2 spines outside the straps (one per side); nothing of
VTUNE/GND/VB runs over the combs or along the straps on an adjacent layer.

Electrical pins are texts on <metal>/25 with a pin shape on <metal>/2.  The guard ring
is a p+ annulus with one slit through all its layers (top middle: no shorted turn
around the coil) and touches no other Metal1: GND Metal1 (frame, pair row) stops 0.3 um
short of it and is tied to it through Metal2 bridges, so deleting the ring
(Activ/pSD/Cont/Metal1 and the bridges' Via1 inside the annulus) leaves DRC and LVS
clean and only the ring check can see it.  The GND pin sits on the frame, not on the ring.
sizes_override: "section.key=value,..." (e.g. "tank.od1=82,tank.od2=60").
"""
from __future__ import annotations

import json
import os
import sys

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
if REPO not in sys.path:
    sys.path.insert(0, REPO)

from deltatank import coil, sizes  # noqa: E402  (klayout.db + stdlib only)

BLOCK = "vco_x"
GRID = 0.005

# sizes: deltatank.sizes (tomllib + coil only, so KLayout's own Python reads them too)
# ----------------------------------------------------------------------------


def _parse_overrides(spec):
    """-rd sizes_override="tank.od1=82,tank.od2=60" -> {"tank.od1": 82.0, "tank.od2": 60.0}."""
    out = {}
    for item in filter(None, (spec or "").split(",")):
        key, eq, value = item.partition("=")
        if not eq:
            raise ValueError(f"bad sizes_override item {item!r} (want section.key=value)")
        try:
            out[key.strip()] = json.loads(value)
        except json.JSONDecodeError:
            out[key.strip()] = value.strip()
    return out


# ----------------------------------------------------------------------------
# layers and rules (sg13g2_tech_default.json)
# ----------------------------------------------------------------------------
LY = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "M1": (8, 0), "M1pin": (8, 2), "NWell": (31, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
    "TM1": (126, 0), "TM2": (134, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via between METALS[i] and METALS[i+1]: (layer, size, space, enclosure by lower, by upper)
VIAS = [("V1", 0.19, 0.29, 0.05, 0.05), ("V2", 0.19, 0.29, 0.05, 0.05),
        ("V3", 0.19, 0.29, 0.05, 0.05), ("V4", 0.19, 0.29, 0.05, 0.05),
        ("TV1", 0.42, 0.42, 0.10, 0.42), ("TV2", 0.90, 1.06, 0.50, 0.50)]
CNT, CNT_SP, CNT_ENC = 0.16, 0.20, 0.07


def snap(v):
    return round(v / GRID) * GRID


def B(x1, y1, x2, y2):
    return kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Drawer:
    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell

    def li(self, name):
        return self.ly.layer(*LY[name])

    def rect(self, name, x1, y1, x2, y2):
        b = B(x1, y1, x2, y2)
        self.cell.shapes(self.li(name)).insert(b)
        return b

    def box(self, name, b):
        return self.rect(name, b.left, b.bottom, b.right, b.top)

    def cuts(self, name, b, size, space, enc):
        n = 0
        for v in coil._via_array(b.left, b.bottom, b.right, b.top, size, space, enc):
            self.cell.shapes(self.li(name)).insert(v)
            n += 1
        if n == 0:
            raise RuntimeError(f"no room for {name} in {b}")
        return n

    def stack(self, b, lo, hi, boxes=None):
        """Metal boxes lo..hi (names from METALS) with full via arrays between them.
        ``boxes`` may give a different box per metal."""
        boxes = boxes or {}
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            self.box(METALS[i], boxes.get(METALS[i], b))
        for i in range(i0, i1):
            v, size, space, e1, e2 = VIAS[i]
            b1, b2 = boxes.get(METALS[i], b), boxes.get(METALS[i + 1], b)
            x1, y1 = max(b1.left + e1, b2.left + e2), max(b1.bottom + e1, b2.bottom + e2)
            x2, y2 = min(b1.right - e1, b2.right - e2), min(b1.top - e1, b2.top - e2)
            self.cuts(v, kdb.DBox(x1, y1, x2, y2), size, space, 0.0)

    def tap(self, b, psd_enc=0.03):
        """Plain p+ substrate tap strip (Activ + pSD + Cont + Metal1), no ptap1 marker."""
        self.box("Activ", b)
        self.box("M1", b)
        self.rect("pSD", b.left - psd_enc, b.bottom - psd_enc, b.right + psd_enc, b.top + psd_enc)
        self.cuts("Cont", b, CNT, CNT_SP, CNT_ENC)

    def pin(self, metal, name, b):
        """Pin shape on <metal>/2 and net text on <metal>/25 at its centre."""
        l, _ = LY[metal]
        bb = B(b.left, b.bottom, b.right, b.top)
        self.cell.shapes(self.ly.layer(l, 2)).insert(bb)
        c = bb.center()
        self.cell.shapes(self.ly.layer(l, 25)).insert(
            kdb.DText(name, kdb.DTrans(kdb.DVector(snap(c.x), snap(c.y)))))


# ----------------------------------------------------------------------------
# PCell helpers
# ----------------------------------------------------------------------------
def pcell(layout, name, params):
    c = layout.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev (KLAYOUT_PATH set to the kit?)")
    return c


def shapes_of(layout, cell, lname):
    """Merged polygons (um) of one layer of a (flat) PCell variant."""
    r = kdb.Region(cell.begin_shapes_rec(layout.layer(*LY[lname]))).merged()
    return [p.to_dtype(layout.dbu) for p in r.each()]


def boxes_of(layout, cell, lname):
    return [p.bbox() for p in shapes_of(layout, cell, lname)]


def um(v):
    return f"{v:g}u"


# ----------------------------------------------------------------------------
# generator
# ----------------------------------------------------------------------------
def build(s):
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(BLOCK)
    d = Drawer(ly, top)

    def place(cell, x, y, rot=0, mirror=False):
        t = kdb.DCplxTrans(1.0, rot, mirror, kdb.DVector(snap(x), snap(y)))
        top.insert(kdb.DCellInstArray(cell.cell_index(), t))
        return t

    hooks = {}

    # ------------------------------------------------------------------ coil
    xf = sizes.transformer(s)
    xcell = ly.create_cell(BLOCK + "_xfmr")
    term = coil.draw(ly, xcell, xf)
    place(xcell, 0, 0)
    A1 = xf.od1 / 2
    p1, p2, pc, s1, s2 = (term[k] for k in ("p1", "p2", "pc", "s1", "s2"))
    lead_y = p1["y"]                       # lead ends (-y side)
    # guard ring around the coil, with one slit through it at the middle of its top side:
    # nothing attaches there (the GND ties are at the bottom; the VCC lead passes over on
    # TopMetal2) and on the axis x = 0 the ring stays mirror-symmetric for OUTP / OUTN.
    # Why the slit (a closed ring is a shorted turn): coil.draw_guard_ring.
    tk = s["tank"]
    ring_w = float(tk["ring_w"])
    rin = A1 + float(tk["ring_gap"])        # coil outline -> ring inner edge
    ring = coil.draw_guard_ring(ly, top, kdb.DBox(-rin, -rin, rin, rin), ring_w,
                                slit=float(tk["ring_slit"]))
    rout = rin + ring_w
    ring_bot = -rout                        # lowest y of the ring
    if lead_y > ring_bot - 1.0:
        raise RuntimeError("coil leads end inside the guard ring")

    # --------------------------------------------------------------- sizes
    pr, tk, va, bi, tl = s["pair"], s["tank"], s["varactor"], s["bias"], s["tail"]

    # PCell variants
    npn = pcell(ly, "npn13G2", {"Nx": int(pr["nx_half"])})
    cf = pcell(ly, "cmim", {"w": um(tk["cf_w"]), "l": um(tk["cf_l"])})
    cb = pcell(ly, "cmim", {"w": um(bi["cb_w"]), "l": um(bi["cb_l"])})
    ct = pcell(ly, "cmim", {"w": um(tl["ct_w"]), "l": um(tl["ct_l"])})
    rb = pcell(ly, "rppd", {"w": um(bi["rb_w"]), "l": um(bi["rb_l"])})
    rg = pcell(ly, "rppd", {"w": um(va["rg_w"]), "l": um(va["rg_l"])})
    rr = pcell(ly, "rppd", {"w": um(tl["rr_w"]), "l": um(tl["rr_l"])})
    var = pcell(ly, "SVaricap", {"w": um(va["w"]), "l": um(va["l"]), "Nx": int(va["nx"])})
    mt = pcell(ly, "nmos", {"w": um(tl["mt_w"]), "l": um(tl["mt_l"]), "ng": int(tl["mt_ng"])})
    mr = pcell(ly, "nmos", {"w": um(tl["mr_w"]), "l": um(tl["mr_l"]), "ng": int(tl["mr_ng"])})

    def cap_geo(c):
        m5 = boxes_of(ly, c, "M5")[0]
        tm1 = boxes_of(ly, c, "TM1")[0]
        return m5, tm1

    # ================================================================ pair row
    # npn13G2 local geometry: outer p+ ring (Activ, pSD), C strip (M1, top), B strip
    # (M1, bottom), E (M2, middle) with M1 pads under it.
    act = max(shapes_of(ly, npn, "Activ"), key=lambda p: p.bbox().area())
    rbox = act.bbox()                                   # ring outer box
    if act.holes() < 1:
        raise RuntimeError("npn13G2 PCell without its p+ ring?")
    rin_box = kdb.DPolygon(list(act.each_point_hole(0))).bbox()
    rwid = rin_box.left - rbox.left                     # ring width
    m1 = sorted(boxes_of(ly, npn, "M1"), key=lambda b: b.center().y)
    bstrip, cstrip = m1[0], m1[-1]
    epads = m1[1:-1]
    e_m2 = boxes_of(ly, npn, "M2")[0]
    pitch = rbox.width() - rwid                        # neighbouring rings overlap
    xc_loc = rbox.center().x
    nrow = 6
    hr = nrow * pitch / 2 + rwid / 2                    # half width of the row (ring outer)
    names = ["QD1", "Q1A", "Q2A", "Q2B", "Q1B", "QD2"]
    xcen = [(i - (nrow - 1) / 2) * pitch for i in range(nrow)]

    # vertical budget above the row: CF caps, then OUTN bus, OUTP bus
    cf_m5, cf_tm1 = cap_geo(cf)
    cb_m5, cb_tm1 = cap_geo(cb)
    y_cf_top = ring_bot - 0.6
    cf_oy = y_cf_top - cf_m5.top                        # cap origin y
    y_cf_bot = cf_oy + cf_m5.bottom
    busw = 1.0
    yN = (y_cf_bot - 1.0 - busw, y_cf_bot - 1.0)        # OUTN bus (M3)
    yP = (yN[0] - 1.6 - busw, yN[0] - 1.6)              # OUTP bus (M3), 1.6 from OUTN
    row_top = yP[0] - 1.2
    y0 = row_top - rbox.top                             # device origin y
    row_bot = y0 + rbox.bottom

    for xc in xcen:             # order: names (QD1 Q1A Q2A Q2B Q1B QD2)
        place(npn, xc - xc_loc, y0)

    def loc(xc, b):   # device-local box -> absolute box for the device centred at xc
        return B(xc - xc_loc + b.left, y0 + b.bottom, xc - xc_loc + b.right, y0 + b.top)

    # contacted ring segments (top and bottom) = GND, Metal1 strips over them
    xl, xr = -hr, hr
    for yb, yt in ((rbox.top - rwid, rbox.top), (rbox.bottom, rbox.bottom + rwid)):
        strip = B(xl + rwid, y0 + yb, xr - rwid, y0 + yt)
        d.box("M1", B(xl, y0 + yb, xr, y0 + yt))
        d.cuts("Cont", strip, CNT, CNT_SP, 0.17)
    ring_top_m1 = B(xl, y0 + rbox.top - rwid, xr, y0 + rbox.top)
    ring_bot_m1 = B(xl, y0 + rbox.bottom, xr, y0 + rbox.bottom + rwid)

    # dummies: C, B, E tied together and to the ring (GND)
    for xc in (xcen[0], xcen[-1]):
        c, b = loc(xc, cstrip), loc(xc, bstrip)
        for ep in epads:
            e = loc(xc, ep)
            d.rect("M1", e.left, b.top - 0.01, e.right, c.bottom + 0.01)
        cx = c.center().x
        d.rect("M1", cx - 0.3, c.top - 0.01, cx + 0.3, ring_top_m1.bottom + 0.01)
        d.rect("M1", cx - 0.3, ring_bot_m1.top - 0.01, cx + 0.3, b.bottom + 0.01)

    def ring_tie(xa, xb):
        """GND Metal1 stub ending 0.3 um below the guard ring, bridged to the ring
        on Metal2: the ring stays a clean Metal1 annulus of its own."""
        xa, xb = min(xa, xb), max(xa, xb)
        d.rect("M2", xa, ring_bot - 1.6, xb, ring_bot + 1.6)
        d.cuts("V1", B(xa, ring_bot - 1.6, xb, ring_bot - 0.3), 0.19, 0.29, 0.05)
        d.cuts("V1", B(xa, ring_bot + 0.3, xb, ring_bot + 1.6), 0.19, 0.29, 0.05)

    # row GND -> guard ring (Metal1 at both row ends) and -> GND frame (Metal1)
    frame_x = rout - ring_w        # inner x of the GND frame strips (= ring inner edge)
    for sgn in (-1, 1):
        xa = sgn * hr
        d.rect("M1", xa, ring_top_m1.bottom, xa - sgn * 1.0, ring_bot - 0.3)
        ring_tie(xa, xa - sgn * 1.0)
        d.rect("M1", xa, ring_top_m1.bottom, sgn * (frame_x + 0.01), ring_top_m1.top)

    def strip_cuts(b):
        """Via1 row in a thin Metal1 strip: >= 0.05 enclosure along the strip,
        what is left (>= 0.01, V1.c) across it (V1.c1 needs one pair of 0.05)."""
        ey = min(0.05, snap((b.height() - 0.19) / 2 - 0.0025))
        if ey < 0.01:
            raise RuntimeError(f"strip {b} too thin for Via1")
        d.cuts("V1", B(b.left + 0.05 - ey, b.bottom, b.right - 0.05 + ey, b.top), 0.19, 0.29, ey)

    # collectors: M2 pads + drops to the OUTP/OUTN buses
    dropw = 1.0
    xcol = {}
    for nm, xc in zip(names[1:-1], xcen[1:-1]):
        c = loc(xc, cstrip)
        # M2 pad grows away from the emitter M2 (Mn.e), cuts centred in the strip
        d.rect("M2", c.left, c.bottom + 0.02, c.right, c.top + 0.1)
        strip_cuts(c)
        cx = c.center().x
        xcol[nm] = cx
        ytop = yP[1] if nm.startswith("Q1") else yN[1]
        d.rect("M2", cx - dropw / 2, c.bottom, cx + dropw / 2, ytop)
        ybus = yP if nm.startswith("Q1") else yN
        d.cuts("V2", B(cx - dropw / 2, ybus[0], cx + dropw / 2, ybus[1]), 0.19, 0.29, 0.05)

    # bases: M2 pads + drops to the B1/B2 buses below the row
    bw = 0.6
    yB1 = (row_bot - 1.0 - bw, row_bot - 1.0)
    yB2 = (yB1[0] - 0.6 - bw, yB1[0] - 0.6)
    bdrop = {}
    for nm, xc in zip(names[1:-1], xcen[1:-1]):
        b = loc(xc, bstrip)
        # M2 pad kept >= 0.24 below the emitter M2 (Mn.e)
        d.rect("M2", b.left, b.bottom - 0.1, b.right, b.top - 0.02)
        strip_cuts(b)
        cx = b.center().x
        bdrop[nm] = cx
        ybus = yB1 if nm.startswith("Q1") else yB2
        d.rect("M2", cx - 0.4, ybus[0], cx + 0.4, b.top)
        d.cuts("V2", B(cx - 0.4, ybus[0], cx + 0.4, ybus[1]), 0.19, 0.29, 0.05)

    # emitters: M2 strip Q1A..Q1B, M3 + M4 strip over the whole row, drops at the dummies
    ea = loc(xcen[1], e_m2)
    eb = loc(xcen[-2], e_m2)
    d.rect("M2", ea.left, ea.bottom, eb.right, ea.top)
    for xc in xcen[1:-1]:
        e = loc(xc, e_m2)
        d.cuts("V2", e, 0.19, 0.29, 0.05)
    xe = xcen[-1]                       # E drops at the dummy centres (+-)
    edw = 1.6
    e3 = B(-xe - edw / 2, ea.bottom, xe + edw / 2, ea.top)
    d.box("M3", e3)
    d.box("M4", e3)
    d.cuts("V3", e3, 0.19, 0.29, 0.05)

    # ------------------------------------------------------ CF (primary caps)
    # CF1 left (top = OUTP = p1 lead), CF2 right (top = OUTN = p2 lead)
    lead_half = p1["width"] / 2
    x_lead = abs(p1["x"])
    x_lead_out = x_lead + lead_half                     # outer edge of the TM1 leads
    # inner edge of CF M5: clear of the leads, and with its outer edge level with the
    # CB's outer edge, so the CF-CB top-plate strap has the full plate overlap
    cf_x_in = max(x_lead_out + 2.0, hr + 1.0 + cb_m5.width() - cf_m5.width())
    cf_pos = {}
    for sgn, nm in ((-1, "CF1"), (1, "CF2")):
        if sgn < 0:
            ox = -cf_x_in - cf_m5.right
        else:
            ox = cf_x_in - cf_m5.left
        place(cf, ox, cf_oy)
        cf_pos[nm] = (ox, cf_oy)
    cf1_m5 = B(cf_pos["CF1"][0] + cf_m5.left, cf_oy + cf_m5.bottom, cf_pos["CF1"][0] + cf_m5.right, cf_oy + cf_m5.top)
    cf2_m5 = B(cf_pos["CF2"][0] + cf_m5.left, cf_oy + cf_m5.bottom, cf_pos["CF2"][0] + cf_m5.right, cf_oy + cf_m5.top)
    cf1_tm = B(cf_pos["CF1"][0] + cf_tm1.left, cf_oy + cf_tm1.bottom, cf_pos["CF1"][0] + cf_tm1.right, cf_oy + cf_tm1.top)
    cf2_tm = B(cf_pos["CF2"][0] + cf_tm1.left, cf_oy + cf_tm1.bottom, cf_pos["CF2"][0] + cf_tm1.right, cf_oy + cf_tm1.top)

    # TM1 leads: p1 (OUTP) down to the OUTP bus, p2 (OUTN) down to the OUTN bus
    for t, ybus, cap_tm in ((p1, yP, cf1_tm), (p2, yN, cf2_tm)):
        xa, xb = t["x"] - lead_half, t["x"] + lead_half
        ylo = ybus[0] - 0.5
        d.rect("TM1", xa, ylo, xb, t["y"] + 0.5)
        # stack M3 bus -> TM1
        sb = B(xa + 1.0, ybus[0], xb - 1.0, ybus[1])
        m5 = B(sb.left, ybus[0] - 0.15, sb.right, ybus[1] + 0.15)
        d.stack(sb, "M3", "TM1", boxes={"M5": m5, "TM1": B(xa, ylo, xb, t["y"])})
        # bridge lead <-> CF top plate
        if t is p1:
            d.rect("TM1", cap_tm.right - 1.0, cap_tm.center().y - 1.0, xa + 0.5, cap_tm.center().y + 1.0)
        else:
            d.rect("TM1", xb - 0.5, cap_tm.center().y - 1.0, cap_tm.left + 1.0, cap_tm.center().y + 1.0)
    # buses: OUTP spans p1 stack .. CF2 stub, OUTN spans CF1 stub .. p2 stack
    stub_w = 3.0
    cf1_stub_x = (cf1_m5.right - stub_w, cf1_m5.right)
    cf2_stub_x = (cf2_m5.left, cf2_m5.left + stub_w)
    xP = (min(p1["x"] - lead_half + 1.0, xcol["Q1A"] - dropw / 2), cf2_stub_x[1])
    xN = (cf1_stub_x[0], max(p2["x"] + lead_half - 1.0, xcol["Q2B"] + dropw / 2))
    d.rect("M3", xP[0], yP[0], xP[1], yP[1])
    d.rect("M3", xN[0], yN[0], xN[1], yN[1])
    # CF bottom plates -> opposite bus (M5 stub, stack M5 -> M3)
    for sx, ybus in ((cf1_stub_x, yN), (cf2_stub_x, yP)):
        d.rect("M5", sx[0], ybus[0], sx[1], y_cf_bot + 0.01)
        d.stack(B(sx[0], ybus[0], sx[1], ybus[1]), "M3", "M5")

    # ------------------------------------------------------ CB (base caps)
    # CB2 left (top OUTP from CF1 plate, bottom B2), CB1 right (top OUTN, bottom B1)
    cb_x_in = hr + 1.0
    cb_oy = row_top - 0.6 - cb_m5.top
    cbb = {}
    for sgn, nm in ((-1, "CB2"), (1, "CB1")):
        ox = -cb_x_in - cb_m5.right if sgn < 0 else cb_x_in - cb_m5.left
        place(cb, ox, cb_oy)
        m5b = B(ox + cb_m5.left, cb_oy + cb_m5.bottom, ox + cb_m5.right, cb_oy + cb_m5.top)
        tmb = B(ox + cb_tm1.left, cb_oy + cb_tm1.bottom, ox + cb_tm1.right, cb_oy + cb_tm1.top)
        cbb[nm] = (m5b, tmb)
        cap_tm = cf1_tm if sgn < 0 else cf2_tm
        # TM1 strap straight down from the CF top plate to the CB top plate, over the
        # x range the two plates share (edges flush with a plate edge or >= TM1.b inside),
        # so it crosses the CF bottom-plate margin (the other output) only where it must
        xs0, xs1 = max(cap_tm.left, tmb.left), min(cap_tm.right, tmb.right)
        if xs1 - xs0 < 1.64:
            raise RuntimeError("CF and CB top plates do not overlap enough in x")
        d.rect("TM1", xs0, tmb.top - 0.5, xs1, cap_tm.bottom + 0.5)
        # bottom plate -> base bus (B2 for CB2, B1 for CB1)
        ybus = yB2 if sgn < 0 else yB1
        sx = (m5b.left, m5b.left + stub_w) if sgn < 0 else (m5b.right - stub_w, m5b.right)
        d.rect("M5", sx[0], ybus[0], sx[1], m5b.bottom + 0.01)
        d.stack(B(sx[0], ybus[0], sx[1], ybus[1]), "M3", "M5")
        cbb[nm + "_x"] = sx
    xB1 = (xcol["Q1A"] - 0.4, cbb["CB1_x"][1])
    xB2 = (cbb["CB2_x"][0], xcol["Q2B"] + 0.4)
    d.rect("M3", xB1[0], yB1[0], xB1[1], yB1[1])
    d.rect("M3", xB2[0], yB2[0], xB2[1], yB2[1])

    # emitter drops (M4) at the dummy x, below the base buses
    y_e_h = (yB2[0] - 2.6, yB2[0] - 1.0)                 # E horizontal band (M4)
    for sgn in (-1, 1):
        x = sgn * xe
        d.rect("M4", x - edw / 2, y_e_h[0], x + edw / 2, ea.top)

    # ================================================== varactor column (centre)
    # SVaricap rotated by 270 deg: G1 comb bar on the left (VG1), G2 on the right
    # (VG2), well contact W on top; the devices are stacked downwards.
    # Routing kept light on the tank nets (the comb metal inside the PCells is fixed):
    #  * VG1 / VG2: one Metal2 strap per side on top of the G bars, grown outward only
    #    (never over the other gate's fingers), Via1 row on the bar; no Metal1 widening
    #    (Metal1 has the largest area cap).  One via stack per side, just above the
    #    column, takes it to the TopMetal2 secondary lead, which is moved apart from the
    #    other lead right at the coil.  No per-device stacks (each costs ~2.7 fF).
    #  * VTUNE: each W pin gets a Metal1 bar in the gap above its device (crossing under
    #    the gate straps), out to two Metal2 spines outside the straps, one per side, so
    #    both gates see the same; joined below the column.  Nothing runs over the combs.
    vm1 = boxes_of(ly, var, "M1pin")
    nwb = boxes_of(ly, var, "NWell")[0]
    g1 = min(vm1, key=lambda b: b.center().y)          # bottom bar (local)
    g2 = max(vm1, key=lambda b: b.center().y)
    wpin = min(vm1, key=lambda b: b.width())
    # local (x,y) -> R270 -> (y, -x)
    rot = kdb.DCplxTrans(1.0, 270, False, kdb.DVector(0, 0))
    g1r, g2r, wr, nwr = (rot * g1, rot * g2, rot * wpin, rot * nwb)
    comb_top = min(g1r.top, g2r.top)                    # the G bars span the combs
    comb_bot = max(g1r.bottom, g2r.bottom)
    vx = -wr.center().x                                 # W pin centred on x = 0
    vpitch = nwr.height() + 1.2                         # nBuLay space (NBL.b 1.5)
    nvar = int(va["count"])
    y_var_top = y_e_h[0] - 4.0                          # top of the first NWell
    bar = {-1: (vx + g1r.left, vx + g1r.right), 1: (vx + g2r.left, vx + g2r.right)}
    strap_w = 1.6                                       # gate strap (M2) width, bar included
    gx = {-1: (snap(bar[-1][1] - strap_w), bar[-1][1]), 1: (bar[1][0], snap(bar[1][0] + strap_w))}
    spine = (snap(gx[1][1] + 1.0), snap(gx[1][1] + 1.6))   # |x| of the VTUNE spines (M2)
    vy = []
    vbar = []                                           # VTUNE Metal1 bars (one per gap)
    for i in range(nvar):
        oy = y_var_top - nwr.top - i * vpitch
        vy.append(oy)
        top.insert(kdb.DCellInstArray(var.cell_index(),
                                      kdb.DCplxTrans(1.0, 270, False, kdb.DVector(snap(vx), snap(oy)))))
        ct_, cb_ = oy + comb_top, oy + comb_bot
        # Via1 row on each G bar (0.26 wide: >= 0.01 across, 0.05 at the ends)
        for sgn in (-1, 1):
            xa, xb = bar[sgn]
            ex = snap((xb - xa - 0.19) / 2 - 0.0025)
            d.cuts("V1", B(xa + ex - 0.05, cb_, xb - ex + 0.05, ct_), 0.19, 0.29, 0.05)
        # W stub up into the gap, Metal1 bar across to both spines
        ymid = ct_ + (vpitch - (comb_top - comb_bot)) / 2   # centre of the gap above
        yb = (snap(ymid - 0.15), snap(ymid + 0.15))
        d.rect("M1", vx + wr.left, oy + wr.bottom, vx + wr.right, yb[1])
        vbar.append(d.rect("M1", -spine[1], yb[0], spine[1], yb[1]))
        for sgn in (-1, 1):
            xa, xb = sorted((sgn * spine[0], sgn * spine[1]))
            pad = d.rect("M1", xa, ymid - 0.3, xb, ymid + 0.3)
            d.cuts("V1", pad, 0.19, 0.29, 0.05)
    y_var_bot = vy[-1] + nwr.bottom
    y_comb_bot = vy[-1] + comb_bot
    # VTUNE spines (M2, both sides) from the top bar to a join bar below the column,
    # then one spine down the centre to the pin
    yj = (snap(y_var_bot - 1.5), snap(y_var_bot - 0.9))
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * spine[0], sgn * spine[1]))
        d.rect("M2", xa, yj[0], xb, vbar[0].top)
    d.rect("M2", -spine[1], yj[0], spine[1], yj[1])
    spw = 0.5                                           # half width of the VTUNE centre spine
    sp = B(-spw, yj[0] - 1.0, spw, yj[1])
    d.box("M2", sp)
    # gate straps (M2) over the whole column and up to the via stack above it
    y_stk = (snap(vbar[0].top + 0.6), snap(vbar[0].top + 0.6 + 5.0))
    stk_w = 2.0                                         # stack M2 -> TM2 (TV2 needs 1.9)
    for sgn in (-1, 1):
        d.rect("M2", gx[sgn][0], y_comb_bot, gx[sgn][1], y_stk[1])
    # secondary leads (TM2): from the coil end, 2.4 um wide, straight down to the stack;
    # the two leads are ~9 um apart (beyond the 8 um coupling halo of the extraction)
    lead_w = 2.4
    for sgn, t in ((-1, s1), (1, s2)):
        xa, xb = t["x"] - t["width"] / 2, t["x"] + t["width"] / 2
        xin = bar[sgn][1] if sgn < 0 else bar[sgn][0]   # inner edge of the G bar
        sb = B(xin, y_stk[0], xin + sgn * stk_w, y_stk[1])
        lc = snap(sb.center().x - sgn * 0.2)
        if abs(lc) - lead_w / 2 > abs(t["x"]) + t["width"] / 2 - 0.5:
            raise RuntimeError("secondary lead does not meet its strap lead")
        # a bar under the lead end that spans both the coil lead and the strap lead, so
        # the jog leaves no notch narrower than TM2.b
        d.rect("TM2", min(xa, lc - lead_w / 2), t["y"] - 3.0, max(xb, lc + lead_w / 2), t["y"] + 0.5)
        d.rect("TM2", lc - lead_w / 2, y_stk[0], lc + lead_w / 2, t["y"] - 2.5)
        d.stack(sb, "M2", "TM2", boxes={"TM2": B(min(sb.left, lc - lead_w / 2), y_stk[0],
                                                 max(sb.right, lc + lead_w / 2), y_stk[1])})

    # RG1 / RG2 outside the VTUNE spines: top terminal level with the first device,
    # joined to its G bar by a short Metal1 link; bottom -> GND frame
    rg_m1 = sorted(boxes_of(ly, rg, "M1"), key=lambda b: b.center().y)
    rg_psd = boxes_of(ly, rg, "pSD")[0]
    y_link = snap(vy[0] + (comb_top + comb_bot) / 2)
    rgy = y_link + 0.2 - rg_m1[-1].top
    rg_bot = {}
    for sgn in (-1, 1):
        if sgn < 0:
            ox = -spine[1] - 0.8 - rg_psd.right
        else:
            ox = spine[1] + 0.8 - rg_psd.left
        place(rg, ox, rgy)
        tt = B(ox + rg_m1[-1].left, rgy + rg_m1[-1].bottom, ox + rg_m1[-1].right, rgy + rg_m1[-1].top)
        bb = B(ox + rg_m1[0].left, rgy + rg_m1[0].bottom, ox + rg_m1[0].right, rgy + rg_m1[0].top)
        if sgn < 0:
            d.rect("M1", tt.left, tt.bottom, bar[-1][0] + 0.1, tt.top)
        else:
            d.rect("M1", bar[1][1] - 0.1, tt.bottom, tt.right, tt.top)
        rg_bot[sgn] = bb
    rg_x = (min(b.left for b in rg_bot.values()) - 0.5, max(b.right for b in rg_bot.values()) + 0.5)
    # ======================================================= RB1 / RB2 (bias)
    rb_m1 = sorted(boxes_of(ly, rb, "M1"), key=lambda b: b.center().y)
    rb_psd = boxes_of(ly, rb, "pSD")[0]
    rb_top_y = y_e_h[1]
    rby = rb_top_y - rb_m1[-1].top
    rb_x_in = rg_x[1] + 0.6
    rb_vb = {}
    for sgn, nm, ybus in ((-1, "RB2", yB2), (1, "RB1", yB1)):
        ox = -rb_x_in - rb_psd.right if sgn < 0 else rb_x_in - rb_psd.left
        place(rb, ox, rby)
        tt = B(ox + rb_m1[-1].left, rby + rb_m1[-1].bottom, ox + rb_m1[-1].right, rby + rb_m1[-1].top)
        bb = B(ox + rb_m1[0].left, rby + rb_m1[0].bottom, ox + rb_m1[0].right, rby + rb_m1[0].top)
        cx = tt.center().x
        # riser M2 from the top terminal to the base bus; merge with a base drop of
        # the same net when it is close, stay clear of the other net's drops
        own = "Q2" if nm == "RB2" else "Q1"
        rx = cx
        for q, x in bdrop.items():
            if q.startswith(own) and abs(x - cx) < 1.5:
                rx = x
        for q, x in bdrop.items():
            if not q.startswith(own) and nm == "RB1" and abs(x - rx) < 1.1:
                raise RuntimeError("RB1 riser collides with a B2 base drop")
        d.rect("M1", min(cx, rx) - 0.4, tt.bottom, max(cx, rx) + 0.4, tt.top)
        d.cuts("V1", B(rx - 0.25, tt.bottom, rx + 0.25, tt.top), 0.19, 0.29, 0.05)
        d.rect("M2", rx - 0.4, tt.bottom - 0.0, rx + 0.4, ybus[1])
        d.cuts("V2", B(rx - 0.4, ybus[0], rx + 0.4, ybus[1]), 0.19, 0.29, 0.05)
        rb_vb[sgn] = bb
    rb_right = rb_vb[1].right + (rb_psd.right - rb_m1[0].right)
    # VB bus (M4) joining the bottom terminals, crossing below the varactor column
    # (clear of the gate straps)
    yvb = (snap(yj[0] - 1.4), snap(yj[0] - 0.8))
    for sgn, bb in rb_vb.items():
        cx = bb.center().x
        d.rect("M1", cx - 0.4, min(yvb[0], bb.bottom), cx + 0.4, max(yvb[1], bb.top))
        d.stack(B(cx - 0.4, yvb[0], cx + 0.4, yvb[1]), "M1", "M4")
    d.rect("M4", rb_vb[-1].center().x - 0.4, yvb[0], rb_vb[1].center().x + 0.4, yvb[1])
    d.pin("M4", "VB", B(rb_vb[-1].center().x - 0.4, yvb[0], rb_vb[-1].center().x + 0.4, yvb[1]))

    # ============================================================ tail (left)
    def nmos_geo(c):
        fingers = sorted(boxes_of(ly, c, "M1"), key=lambda b: b.left)
        gates = sorted(boxes_of(ly, c, "GatPoly"), key=lambda b: b.left)
        actb = boxes_of(ly, c, "Activ")[0]
        return fingers, gates, actb

    def draw_nmos(c, ox, oy, diode=False):
        """Strap an nmos PCell placed at (ox, oy): sources (even fingers) to a Metal1
        bar below, drains (odd fingers) on Metal2 to a bar above, gates on a poly bar
        with contacts and a Metal1 bar above the active area."""
        fingers, gates, actb = nmos_geo(c)
        place(c, ox, oy)
        wf = actb.height()
        F = [B(ox + f.left, oy + f.bottom, ox + f.right, oy + f.top) for f in fingers]
        G = [B(ox + g.left, oy + g.bottom, ox + g.right, oy + g.top) for g in gates]
        ya0, ya1 = oy + actb.bottom, oy + actb.top
        # sources
        sbar = B(F[0].left, ya0 - 1.0, F[-1].right, ya0 - 0.6)
        d.box("M1", sbar)
        for k in range(0, len(F), 2):
            d.rect("M1", F[k].left, sbar.bottom, F[k].right, F[k].top)
        # gates: poly bar
        pb = B(G[0].left - 0.1, ya1 + 0.4, G[-1].right + 0.1, ya1 + 0.76)
        d.box("GatPoly", pb)
        for g in G:
            d.rect("GatPoly", g.left, g.top - 0.01, g.right, pb.top)
        gm1 = B(pb.left, pb.bottom, pb.right, pb.top)
        d.box("M1", gm1)
        d.cuts("Cont", B(pb.left, pb.bottom, pb.right, pb.top), CNT, 0.18, 0.10)
        # drains: widen M1, via1 column, M2 strip up to a bar
        dbar = B(F[1].center().x - 0.145, ya1 + 1.05, F[-1 if len(F) % 2 == 0 else -2].center().x + 0.145,
                 ya1 + 1.55)
        for k in range(1, len(F), 2):
            cx = F[k].center().x
            m = B(cx - 0.145, ya0, cx + 0.145, ya1)
            d.box("M1", m)
            d.cuts("V1", B(m.left, ya0 + 0.1, m.right, ya1 - 0.1), 0.19, 0.29, 0.05)
            d.rect("M2", cx - 0.145, ya0, cx + 0.145, dbar.top)
        d.box("M2", dbar)
        return {"sbar": sbar, "gate": gm1, "dbar": dbar, "act": B(ox + actb.left, ya0, ox + actb.right, ya1)}

    mt_f, mt_g, mt_a = nmos_geo(mt)
    mr_f, mr_g, mr_a = nmos_geo(mr)
    # MT top (drain bar) just below the E band
    mt_oy = y_e_h[0] - 0.4 - 1.55 - mt_a.top
    mt_ox = -frame_x + 3.0 - mt_a.left
    MT = draw_nmos(mt, mt_ox, mt_oy)
    # MR right of MT, tops aligned
    mr_ox = MT["act"].right + 1.5 - mr_a.left
    mr_oy = MT["act"].top - mr_a.top
    MR = draw_nmos(mr, mr_ox, mr_oy)
    # G: MT gate bar -> MR gate bar (same y) ; MR drain -> its gate
    d.rect("M1", MT["gate"].left, MT["gate"].bottom, MR["gate"].right, MT["gate"].top)
    dx = MR["dbar"].right + 0.4
    d.rect("M2", MR["dbar"].left, MR["dbar"].bottom, dx + 0.5, MR["dbar"].top)
    d.rect("M1", MR["gate"].right - 0.1, MR["gate"].bottom, dx + 0.5, MR["dbar"].top)
    d.cuts("V1", B(dx, MR["dbar"].bottom, dx + 0.5, MR["dbar"].top), 0.19, 0.29, 0.05)
    # MT drain bar -> E (M2 -> M4) ; E band M4 from the left drop to MT
    ebar = MT["dbar"]
    d.rect("M2", ebar.left, ebar.bottom, ebar.right, y_e_h[1])
    d.stack(B(ebar.left, y_e_h[0], ebar.right, y_e_h[1]), "M2", "M4")
    d.rect("M4", ebar.left, y_e_h[0], -xe + edw / 2, y_e_h[1])
    # RR (EN -> G), right of MR, top terminal level with the gate bar
    rr_m1 = sorted(boxes_of(ly, rr, "M1"), key=lambda b: b.center().y)
    rr_psd = boxes_of(ly, rr, "pSD")[0]
    rr_ox = dx + 0.5 + 1.0 - rr_psd.left
    rr_oy = MR["gate"].top - rr_m1[-1].top
    place(rr, rr_ox, rr_oy)
    rr_t = B(rr_ox + rr_m1[-1].left, rr_oy + rr_m1[-1].bottom, rr_ox + rr_m1[-1].right, rr_oy + rr_m1[-1].top)
    rr_b = B(rr_ox + rr_m1[0].left, rr_oy + rr_m1[0].bottom, rr_ox + rr_m1[0].right, rr_oy + rr_m1[0].top)
    d.rect("M1", dx, rr_t.bottom, rr_t.right, rr_t.top)
    d.rect("M1", dx, rr_t.bottom, dx + 0.5, MR["dbar"].top)
    # EN pin below RR
    en = B(rr_b.left, rr_b.bottom - 1.5, rr_b.right, rr_b.top)
    d.box("M1", en)
    d.pin("M1", "EN", B(en.left, en.bottom, en.right, en.bottom + 0.5))
    # substrate tap under MT and MR (LU.b), tied to the source bars and the frame
    ysb = min(MT["sbar"].bottom, MR["sbar"].bottom)
    tapb = B(MT["act"].left, ysb - 1.2, MR["act"].right, ysb - 0.4)
    d.tap(tapb)
    d.rect("M1", MT["sbar"].left, tapb.top - 0.01, MT["sbar"].right, MT["sbar"].bottom + 0.01)
    d.rect("M1", MR["sbar"].left, tapb.top - 0.01, MR["sbar"].right, MR["sbar"].bottom + 0.01)
    d.rect("M1", -frame_x - 0.01, tapb.bottom, tapb.left + 0.01, tapb.top)

    # ============================================================ CT (right)
    ct_m5, ct_tm1 = cap_geo(ct)
    est = B(xe - 1.0, y_e_h[0] - 0.4, xe + 1.0, y_e_h[1])     # E stack M4 -> TM1
    d.stack(est, "M4", "TM1", boxes={"TM1": B(est.left, est.bottom - 2.0, est.left + 2.0, est.top)})
    ct_ox = frame_x - 1.0 - ct_m5.right
    ct_oy = est.bottom - 1.0 - ct_m5.top
    if ct_ox + ct_m5.left < rb_right + 1.0:
        # no room beside the column (small coil): below the column and the resistors
        ct_oy = min(yvb[0], rg_bot[-1].bottom, rg_bot[1].bottom) - 2.0 - ct_m5.top
        if ct_ox + ct_m5.left < spw + 1.0:
            raise RuntimeError("Ctail too wide for the frame")
    place(ct, ct_ox, ct_oy)
    ctm5 = B(ct_ox + ct_m5.left, ct_oy + ct_m5.bottom, ct_ox + ct_m5.right, ct_oy + ct_m5.top)
    cttm = B(ct_ox + ct_tm1.left, ct_oy + ct_tm1.bottom, ct_ox + ct_tm1.right, ct_oy + ct_tm1.top)
    # TM1: emitter stack -> (horizontal) -> down into the CT top plate
    # (the vertical strip is either flush with a plate edge or >= TM1.b inside it)
    if est.left < cttm.left + 1.7:
        xv = cttm.left
    elif est.left + 2.0 > cttm.right - 1.7:
        xv = cttm.right - 2.0
    else:
        xv = est.left
    xa, xb = min(est.left, xv), max(est.left + 2.0, xv + 2.0)
    d.rect("TM1", xa, est.bottom - 1.0, xb, est.top)
    # one straight column (no step facing the stack's own TM1 box closer than TM1.b)
    d.rect("TM1", xa, cttm.top - 1.0, xb, est.bottom - 0.9)
    # CT bottom plate (GND) -> frame: M5 stub, stack M5 -> M1 on the frame
    gy = (ctm5.bottom + 2.0, ctm5.bottom + 6.0)
    d.rect("M5", ctm5.right - 0.5, gy[0], frame_x + ring_w, gy[1])
    d.stack(B(frame_x, gy[0], frame_x + ring_w, gy[1]), "M1", "M5")

    # ======================================================= GND frame + pins
    y_bot = min(yvb[0] - 1.0, ctm5.bottom, tapb.bottom, rg_bot[-1].bottom, rg_bot[1].bottom, en.bottom) - 3.0
    fb = (y_bot - ring_w, y_bot)
    for sgn in (-1, 1):
        xa, xb = sorted((sgn * frame_x, sgn * (frame_x + ring_w)))
        d.rect("M1", xa, fb[0], xb, ring_bot - 0.3)
        ring_tie(xa, xb)
    d.rect("M1", -frame_x - ring_w, fb[0], frame_x + ring_w, fb[1])
    for bb in rg_bot.values():
        d.rect("M1", bb.left, fb[1] - 0.01, bb.right, bb.top)
    # VTUNE spine down over the frame to the VTUNE pin
    y_pin = fb[0] - 1.5
    d.rect("M2", -spw, y_pin, spw, sp.bottom)
    d.pin("M2", "VTUNE", B(-spw, y_pin, spw, y_pin + 0.6))
    # fault hook: a cut across the VTUNE spine just above its pin opens the net (the pin
    # keeps its label, the varactor wells lose it)
    hooks["net_open"] = {"layer": list(LY["M2"]), "layer_name": "Metal2",
                         "box": [-spw - 0.1, y_pin + 1.0, spw + 0.1, y_pin + 1.5], "net": "VTUNE"}
    # GND M2 pad on the frame 0.3 um beside the VTUNE spine (fault hook: bridge them)
    gpad = B(spw + 0.3, fb[0], spw + 1.9, fb[1])
    d.stack(gpad, "M1", "M2")
    hooks["vtune_short"] = {"layer": list(LY["M2"]), "layer_name": "Metal2",
                            "box": [spw - 0.05, fb[0] + 0.5, spw + 0.35, fb[1] - 0.5],
                            "nets": ["VTUNE", "GND"]}
    # GND pin on the frame (not on the guard ring: deleting the ring must not
    # disturb the pins)
    gpin = B(-frame_x - ring_w, fb[0], -frame_x, fb[1])
    d.pin("M1", "GND", gpin)
    # VCC on the centre tap lead (TopMetal2)
    vb_ = B(pc["x"] - pc["width"] / 2, pc["y"] - 1.0, pc["x"] + pc["width"] / 2, pc["y"])
    d.pin("TM2", "VCC", vb_)
    # OUTP / OUTN on the TM1 leads, VG1 / VG2 on the TM2 secondary leads
    for t, nm in ((p1, "OUTP"), (p2, "OUTN")):
        d.pin("TM1", nm, B(t["x"] - 1.0, t["y"] - 1.0, t["x"] + 1.0, t["y"] + 1.0))
    for t, nm in ((s1, "VG1"), (s2, "VG2")):
        d.pin("TM2", nm, B(t["x"] - 1.0, t["y"] - 2.0, t["x"] + 1.0, t["y"]))
    # fault hook: a TM2 square 1 um beside the VCC lead (TM2.b = 2 um); "edge" is the
    # lead's right edge (x) and "gap" the square's distance from it, so a fault planter
    # can move the square to any gap along +x (signoff.faults, tm2_spacing)
    hedge = pc["x"] + pc["width"] / 2
    hgap = 1.0
    hx = hedge + hgap
    hooks["tm2_spacing_cut"] = {"layer": list(LY["TM2"]), "layer_name": "TopMetal2",
                                "box": [hx, pc["y"] - 5.0, hx + 2.0, pc["y"] - 3.0],
                                "edge": hedge, "gap": hgap, "dir": "+x"}
    # ring stack; Via1 only as the cuts of the Metal2 ties that land on the ring
    c = ring["slit"]
    hooks["guard_ring"] = {"layers": {"Activ": [1, 0], "pSD": [14, 0], "Cont": [6, 0], "Metal1": [8, 0],
                                      "Via1": [19, 0]},
                           "slit": [c.left, c.bottom, c.right, c.top]}
    return ly, top, ring, hooks


def fail(msg):
    """One line and a non-zero exit (KLayout exits 0 on SystemExit with a message)."""
    print(f"layout: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    g = globals()
    out = g.get("out") or os.environ.get("OUT")
    if not out:
        fail("usage: klayout -zz -rd out=PATH.gds [-rd sizes_override=...] -r layout.py")
    try:
        ov = _parse_overrides(g.get("sizes_override"))
        s = sizes.load(BLOCK, ov)
        ly, top, ring, hooks = build(s)
    except (ValueError, RuntimeError) as exc:
        fail(str(exc))
    bb = top.dbbox()
    o, i = ring["outer"], ring["inner"]
    gr = hooks["guard_ring"]
    gr["outer"] = [o.left, o.bottom, o.right, o.top]
    gr["inner"] = [i.left, i.bottom, i.right, i.top]
    side = {
        "top": BLOCK,
        "gds": os.path.abspath(out),
        "bbox": [bb.left, bb.bottom, bb.right, bb.top],
        "area_um2": bb.width() * bb.height(),
        "overrides": ov,
        "guard_ring": {"layers": gr["layers"], "ring_layers": ["Activ", "pSD", "Cont", "Metal1"],
                       "outer": gr["outer"], "inner": gr["inner"], "psd_margin": 0.03,
                       "slit": gr["slit"],
                       "width": o.right - i.right, "net": "GND",
                       "encloses": "IND (27/0) markers of the transformer"},
        "vtune_short": hooks["vtune_short"],
        "net_open": hooks["net_open"],
        "tm2_spacing_cut": hooks["tm2_spacing_cut"],
        "pins": {"VCC": "TopMetal2", "GND": "Metal1", "OUTP": "TopMetal1", "OUTN": "TopMetal1",
                 "VTUNE": "Metal2", "VB": "Metal4", "EN": "Metal1", "VG1": "TopMetal2", "VG2": "TopMetal2"},
    }
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, out)
    jpath = os.path.splitext(out)[0] + ".json"
    with open(jpath + ".tmp", "w") as fh:
        json.dump(side, fh, indent=1)
    os.replace(jpath + ".tmp", jpath)
    print(f"wrote {out} and {jpath}: bbox {bb}, area {bb.width() * bb.height() / 1e6:.4f} mm2")


main()
