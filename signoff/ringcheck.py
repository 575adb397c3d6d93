"""The project's own layout check: a substrate (ptap) ring encloses the tank, unbroken
and tied down along its whole length.

RC-only extraction cannot see the ring (it is substrate, not a device or a net the
schematic names), so its loss would pass DRC, LVS and PEX; this check catches it.
The ring is the Activ & pSD & Metal1 & Cont stack.  Two limits:

  closed           one merged polygon of Activ & pSD & Metal1 has a hole that holds
                   every inductor marker (IND 27/0) — a ring with any cut has no hole.
                   Only closedness is judged here, not width: a neck one grid step wide
                   still closes the ring (its width is DRC's business).
  max_contact_gap  spec/spec.toml [layout.ringcheck] max_contact_gap (um): the largest
                   distance between neighbouring contacts (Cont inside the ring), centre
                   to centre along the ring's centre line, cyclic around the ring.  A ring
                   without contacts fails it.  Contacts are projected onto the centre
                   line; where a notch bends one offset of the ring's edges, the other
                   (straight through the neck) is taken.

  python -m signoff.ringcheck GDS TOPCELL [RESULT.json]
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as kdb

from deltatank import spec, tools

ACTIV, CONT, METAL1, PSD, IND = (1, 0), (6, 0), (8, 0), (14, 0), (27, 0)


def max_contact_gap() -> float:
    """The limit, from spec/spec.toml [layout.ringcheck] (um)."""
    try:
        v = spec.limits()["layout"]["ringcheck"]["max_contact_gap"]
    except (KeyError, TypeError):
        raise ValueError("spec/spec.toml has no [layout.ringcheck] max_contact_gap") from None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise ValueError(f"spec [layout.ringcheck] max_contact_gap must be a positive number (um), not {v!r}")
    return float(v)


def region(ly: kdb.Layout, top: kdb.Cell, ld) -> kdb.Region:
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()


def centre_lines(poly: kdb.Polygon, h: int) -> list[list[kdb.Point]]:
    """The ring's centre line, twice: its outer edge moved in and its inner edge (hole
    ``h``) moved out by half the ring's mean width (2 * area / perimeter).  On an even
    ring the two coincide; at a notch one of them bends around the notch while the other
    runs straight past it through the neck that is left."""
    half = round(poly.area() / poly.perimeter()) if poly.perimeter() else 0
    out = []
    for edge, d in ((kdb.Polygon(list(poly.each_point_hull())), -half),
                    (kdb.Polygon(list(poly.each_point_hole(h))), half)):
        parts = list(kdb.Region(edge).sized(d).each())
        if parts:
            out.append(list(max(parts, key=lambda p: p.area()).each_point_hull()))
    return out


def positions(contour: list[kdb.Point], points: list[kdb.Point]) -> tuple[list[float], float]:
    """Arc-length position (dbu) of each point projected onto the closed ``contour``,
    and the contour's length."""
    edges, s = [], 0.0
    for i, a in enumerate(contour):
        b = contour[(i + 1) % len(contour)]
        ln = math.hypot(b.x - a.x, b.y - a.y)
        if ln > 0:
            edges.append((a.x, a.y, b.x - a.x, b.y - a.y, ln, s))
            s += ln
    out = []
    for p in points:
        best = None
        for ax, ay, dx, dy, ln, s0 in edges:
            t = max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / (ln * ln)))
            d2 = (ax + t * dx - p.x) ** 2 + (ay + t * dy - p.y) ** 2
            if best is None or d2 < best[0]:
                best = (d2, s0 + t * ln)
        out.append(best[1])
    return out, s


def largest_gap(pos: list[float], length: float) -> tuple[float, int, int]:
    """Largest cyclic gap between sorted positions: (gap, index before, index after)
    into the sorted order."""
    order = sorted(range(len(pos)), key=lambda i: pos[i])
    best = (-1.0, 0, 0)
    for k, i in enumerate(order):
        j = order[(k + 1) % len(order)]
        g = pos[j] - pos[i] if k + 1 < len(order) else length - pos[i] + pos[j]
        if g > best[0]:
            best = (g, i, j)
    return best


def _ring(ly, poly: kdb.Polygon, h: int, conts: kdb.Region, limit: float) -> dict:
    dbu = ly.dbu
    bb = poly.bbox()
    size = f"{bb.width() * dbu:.1f} x {bb.height() * dbu:.1f} um"
    cs = [p.bbox().center() for p in (conts & kdb.Region(poly)).each()]
    base = {"contacts": len(cs), "limit": {"max_contact_gap": limit}}
    if not cs:
        return {**base, "ok": False, "failed": "max_contact_gap", "contact_gap": None,
                "why": f"max_contact_gap: the closed ring ({size}) around the tank has no contacts "
                       f"to Metal1 (limit {limit:g} um between contacts along the ring)"}
    # the smaller of the two largest gaps: the centre line that runs straight past a notch
    best = None
    for line in centre_lines(poly, h):
        pos, length = positions(line, cs)
        g, i, j = largest_gap(pos, length)
        if best is None or g < best[0]:
            best = (g, i, j, length)
    g, i, j, length = best
    gap = g * dbu
    at = f"between the contacts at ({cs[i].x * dbu:.3f}, {cs[i].y * dbu:.3f}) and " \
         f"({cs[j].x * dbu:.3f}, {cs[j].y * dbu:.3f}) um"
    base.update(contact_gap=round(gap, 6), ring_length=round(length * dbu, 6))
    if gap > limit + 1e-9:
        return {**base, "ok": False, "failed": "max_contact_gap",
                "why": f"max_contact_gap: {gap:.3f} um along the ring {at} > {limit:g} um "
                       f"(spec [layout.ringcheck])"}
    return {**base, "ok": True, "failed": None,
            "why": f"closed ring {size} around the tank, {len(cs)} contacts, largest contact gap "
                   f"{gap:.3f} um <= max_contact_gap {limit:g} um"}


def check(gds: Path, topcell: str) -> dict:
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    limit = max_contact_gap()
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise ValueError(f"cannot read {gds}: {str(exc).splitlines()[0]}") from None
    top = ly.cell(topcell)
    if top is None:
        raise ValueError(f"no cell {topcell!r} in {gds}")
    ind = region(ly, top, IND)
    if ind.is_empty():
        return {"ok": False, "failed": "closed", "limit": {"max_contact_gap": limit},
                "why": "closed: no inductor marker (IND 27/0): no tank to guard"}
    stack = region(ly, top, ACTIV) & region(ly, top, PSD) & region(ly, top, METAL1)
    conts = region(ly, top, CONT)
    results = []
    for poly in stack.each():
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
            if (ind - hole).is_empty():
                results.append(_ring(ly, poly, h, conts, limit))
    for r in results:
        if r["ok"]:
            return r
    if results:
        return results[0]
    return {"ok": False, "failed": "closed", "limit": {"max_contact_gap": limit},
            "why": "closed: no closed Activ/pSD/Metal1 ring encloses the inductor markers "
                   "(a cut ring has no hole)"}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python -m signoff.ringcheck GDS TOPCELL [RESULT.json]", file=sys.stderr)
        return 2
    try:
        r = check(Path(argv[0]), argv[1])
    except ValueError as exc:
        print(f"ringcheck: {exc}", file=sys.stderr)
        return 2
    if len(argv) == 3:
        tools.write_json(Path(argv[2]), r)
    print(f"ringcheck {argv[1]}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
