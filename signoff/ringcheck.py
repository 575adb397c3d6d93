"""The project's own layout check: a substrate (ptap) ring encloses the tank, open at
exactly one short slit, tied down along its whole length, and no conductor loop around
the coil.

RC-only extraction cannot see the ring (it is substrate, not a device or a net the
schematic names), so its loss would pass DRC, LVS and PEX; this check catches it.  The
ring is a p+ tap (Activ & pSD) tied down by Cont under Metal1.  It has one slit through
all its layers: a ring closed in any conductor - metal or the p+ itself - is a shorted
turn around the coil (deltatank.coil.draw_guard_ring gives the numbers).  Four limits,
judged in this order:

  encloses         with gaps up to spec [layout.ringcheck] max_slit bridged, one p+ ring
                   has a hole that holds every inductor marker (IND 27/0).  Only the
                   topology is judged, not width: a neck one grid step wide still
                   closes the ring (its width is DRC's business).
  slit             that ring is open exactly once: its largest p+ piece has no such
                   hole of its own (a closed p+ loop), and bridged alone it closes (one
                   piece: a second cut anywhere fails).
  max_contact_gap  spec [layout.ringcheck] max_contact_gap (um): the largest distance
                   between neighbouring ties, centre to centre along the ring's centre
                   line, cyclic around the ring (the gap across the slit counts too).  A
                   tie is a Cont inside the p+ ring AND under Metal1: a contact without
                   metal over it ties nothing down.  A ring without ties fails it.
                   Contacts are projected onto the centre line; where a notch bends one
                   offset of the ring's edges, the other (straight through the neck) is
                   taken.
  metal_loop       no loop of Metal1..TopMetal2 (through their vias) winds around the
                   coil (``metal_loops``): a metal strap across the slit, or GND metal
                   routed around the coil, would be the shorted turn again.

  python -m signoff.ringcheck GDS TOPCELL [RESULT.json]
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as kdb

from deltatank import spec, tools

ACTIV, CONT, METAL1, PSD, IND = (1, 0), (6, 0), (8, 0), (14, 0), (27, 0)
# conductors bottom-up, each via between the two metals around it (layers_definitions.lvs)
METAL_STACK = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
               ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
               ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)),
               ("TopVia2", (133, 0)), ("TopMetal2", (134, 0))]
TAP = [("p+", ACTIV), ("Cont", CONT)]           # p+ (Activ & pSD) under Cont under Metal1


def _limit(key: str) -> float:
    try:
        v = spec.limits()["layout"]["ringcheck"][key]
    except (KeyError, TypeError):
        raise ValueError(f"spec/spec.toml has no [layout.ringcheck] {key}") from None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise ValueError(f"spec [layout.ringcheck] {key} must be a positive number (um), not {v!r}")
    return float(v)


def max_contact_gap() -> float:
    """The limit, from spec/spec.toml [layout.ringcheck] (um)."""
    return _limit("max_contact_gap")


def max_slit() -> float:
    """The widest slit the ring may have, from spec/spec.toml [layout.ringcheck] (um)."""
    return _limit("max_slit")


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


def _ring(ly, poly: kdb.Polygon, h: int, conts: kdb.Region, limit: float, limits: dict) -> dict:
    """max_contact_gap on the ring ``poly`` (its slit bridged; hole ``h`` holds the tank)."""
    dbu = ly.dbu
    bb = poly.bbox()
    size = f"{bb.width() * dbu:.1f} x {bb.height() * dbu:.1f} um"
    cs = [p.bbox().center() for p in conts.inside(kdb.Region(poly)).each()]
    base = {"contacts": len(cs), "limit": limits}
    if not cs:
        return {**base, "ok": False, "failed": "max_contact_gap", "contact_gap": None,
                "why": f"max_contact_gap: the ring ({size}) around the tank has no contacts "
                       f"under Metal1 (limit {limit:g} um between contacts along the ring)"}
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
            "why": f"p+ ring {size} around the tank, {len(cs)} contacts under Metal1, largest gap "
                   f"{gap:.3f} um <= max_contact_gap {limit:g} um"}


def _holding(region: kdb.Region, ind: kdb.Region):
    """(polygon, hole index) of every polygon of ``region`` with a hole holding ``ind``."""
    out = []
    for poly in region.each():
        for h in range(poly.holes()):
            if (ind - kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))).is_empty():
                out.append((poly, h))
    return out


def check(gds: Path, topcell: str) -> dict:
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    limit, slit = max_contact_gap(), max_slit()
    limits = {"max_contact_gap": limit, "max_slit": slit}
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise ValueError(f"cannot read {gds}: {str(exc).splitlines()[0]}") from None
    top = ly.cell(topcell)
    if top is None:
        raise ValueError(f"no cell {topcell!r} in {gds}")
    fail = lambda gate, why: {"ok": False, "failed": gate, "limit": limits, "why": f"{gate}: {why}"}
    ind = region(ly, top, IND)
    if ind.is_empty():
        return fail("encloses", "no inductor marker (IND 27/0): no tank to guard")
    tap = region(ly, top, ACTIV) & region(ly, top, PSD)
    half = int(round(slit / 2 / ly.dbu))
    rings = _holding(tap.sized(half).merged(), ind)
    if not rings:
        return fail("encloses", f"no p+ (Activ & pSD) ring encloses the inductor markers, even with "
                                f"gaps up to max_slit {slit:g} um bridged (spec [layout.ringcheck])")
    poly, h = rings[0]
    piece = max((tap & kdb.Region(poly)).each(), key=lambda p: p.area())
    if _holding(kdb.Region(piece), ind):
        return fail("slit", "the p+ ring around the tank is closed: a shorted turn around the coil "
                            "(it needs one slit through all its layers)")
    if not _holding(kdb.Region(piece).sized(half).merged(), ind):
        n = (tap & kdb.Region(poly)).count()
        return fail("slit", f"the p+ ring around the tank is cut more than once ({n} pieces): one slit "
                            f"of at most max_slit {slit:g} um")
    conts = region(ly, top, CONT).inside(region(ly, top, METAL1))      # ties: under Metal1
    r = _ring(ly, poly, h, conts, limit, limits)
    if not r["ok"]:
        return r
    loops = metal_loops(gds, topcell)
    if loops:
        return {**r, "ok": False, "failed": "metal_loop",
                "why": f"metal_loop: {loops[0]} (a shorted turn; {len(loops)} in all)"}
    return r


def metal_loops(gds: Path, topcell: str, tap: bool = False) -> list[str]:
    """Closed conductor loops around the coil centre (the IND markers' centre) in the
    metal stack Metal1..TopMetal2 (with ``tap``, also through Cont and the p+ Activ).
    Method: slit every conductor along a ray from the centre (+x), connect what is left,
    then glue each slit piece back: it joins the net just below the ray to the net just
    above.  With integer "winding" levels per net (above = below + 1 across each piece),
    a piece whose two sides contradict the levels closes a loop that winds around the
    centre; none -> no loop.  Returns one line per such piece.  (``tap`` takes p+ Activ
    only, so that the n+ and channel Activ of devices do not short their terminals.)"""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    ind = region(ly, top, IND)
    if ind.is_empty():
        raise ValueError(f"no inductor marker in {gds}")
    c = ind.bbox().center()
    slit = kdb.Region(kdb.Box(c.x, c.y - 1, top.bbox().right + 10, c.y + 1))
    layers = METAL_STACK + (TAP if tap else [])
    cut = kdb.Layout()
    cut.dbu = ly.dbu
    cc = cut.create_cell("T")
    pieces = {}
    for name, ld in layers:
        r = region(ly, top, ld) & region(ly, top, PSD) if name == "p+" else region(ly, top, ld)
        cc.shapes(cut.layer(*ld)).insert(r - slit)
        pieces[name] = list((r & slit).each())
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(cut, cc, []))
    L = {name: l2n.make_layer(cut.layer(*ld), name) for name, ld in layers}
    for (a, _), (v, _), (b, _) in zip(METAL_STACK[::2], METAL_STACK[1::2], METAL_STACK[2::2]):
        l2n.connect(L[a])
        l2n.connect(L[v])
        l2n.connect(L[a], L[v])
        l2n.connect(L[v], L[b])
    l2n.connect(L["TopMetal2"])
    if tap:
        l2n.connect(L["p+"])
        l2n.connect(L["p+"], L["Cont"])
        l2n.connect(L["Cont"], L["Metal1"])
    l2n.extract_netlist()
    level, nbr, loops = {}, {}, []
    # graph of nets, an edge per slit piece (below -> above: +1)
    for name, _ in layers:
        for p in pieces[name]:
            x = p.bbox().center().x
            lo = l2n.probe_net(L[name], kdb.Point(x, c.y - 2))
            hi = l2n.probe_net(L[name], kdb.Point(x, c.y + 2))
            if lo is None or hi is None:
                continue            # the shape ends at the ray: nothing crosses it
            a, b = lo.cluster_id, hi.cluster_id
            nbr.setdefault(a, []).append((b, 1, name, x))
            nbr.setdefault(b, []).append((a, -1, name, x))
    for start in nbr:
        if start in level:
            continue
        level[start] = 0
        todo = [start]
        while todo:
            n = todo.pop()
            for m, step, name, x in nbr[n]:
                if m not in level:
                    level[m] = level[n] + step
                    todo.append(m)
                elif level[m] != level[n] + step:
                    loops.append(f"{name} at ({x * ly.dbu:.3f}, {c.y * ly.dbu:.3f}) um closes a loop "
                                 f"around the coil centre")
    return sorted(set(loops))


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
