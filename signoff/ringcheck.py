"""The project's own layout check: a substrate (ptap) ring encloses the tank, unbroken.

RC-only extraction cannot see the ring (it is substrate, not a device or a net the
schematic names), so its loss would pass DRC, LVS and PEX; this check catches it.
The ring is the Activ & pSD & Metal1 & Cont stack; it passes only if one merged
polygon of that stack has a hole that holds every inductor marker (IND 27/0) —
a ring with any cut has no hole.

  python -m signoff.ringcheck GDS TOPCELL [RESULT.json]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from deltatank import tools

ACTIV, CONT, METAL1, PSD, IND = (1, 0), (6, 0), (8, 0), (14, 0), (27, 0)


def region(ly: kdb.Layout, top: kdb.Cell, ld) -> kdb.Region:
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()


def check(gds: Path, topcell: str) -> dict:
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    if top is None:
        raise ValueError(f"no cell {topcell!r} in {gds}")
    ind = region(ly, top, IND)
    if ind.is_empty():
        return {"ok": False, "why": "no inductor marker (IND 27/0): no tank to guard"}
    stack = region(ly, top, ACTIV) & region(ly, top, PSD) & region(ly, top, METAL1)
    conts = region(ly, top, CONT)
    for poly in stack.each():
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
            if (ind - hole).is_empty():
                ring = kdb.Region(poly)
                n = (conts & ring).count()
                if n == 0:
                    return {"ok": False, "why": "ring around the tank has no contacts to Metal1"}
                bb = poly.bbox()
                return {"ok": True, "why": f"closed ring {bb.width()*ly.dbu:.1f} x "
                                           f"{bb.height()*ly.dbu:.1f} um around the tank, {n} contacts"}
    return {"ok": False, "why": "no closed Activ/pSD/Metal1 ring encloses the inductor markers"}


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
