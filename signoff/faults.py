"""Planted faults: each is planted on a copy in its own run folder, never on the real
views, and the sign-off step that must catch it is run on that copy.

  tm2_spacing   a TopMetal2 shape closer than TM2.b to another    -> DRC must fail
  vtune_short   VTUNE shorted to GND in the layout                -> LVS must fail
  ring_deleted  the substrate ring around the tank removed        -> ringcheck must fail
  tail_quarter  tail device at a quarter of its width             -> start-up check must fail

The layout generator writes the geometry hooks (boxes, layers) into <gds>.json.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

FAULTS = ("tm2_spacing", "vtune_short", "ring_deleted", "tail_quarter")


def _load(gds: Path):
    ly = kdb.Layout()
    ly.read(str(gds))
    hooks = json.loads(Path(str(gds)[:-4] + ".json").read_text())
    return ly, ly.top_cell(), hooks


def _save(ly: kdb.Layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


def _add(ly, top, hook) -> None:
    """Add the hook's rectangle (layer [l, d], box [x1, y1, x2, y2] in um) to the top cell."""
    li = ly.layer(*hook["layer"])
    top.shapes(li).insert(kdb.DBox(*hook["box"]))


def plant_layout(fault: str, gds: Path, out: Path) -> Path:
    """Write a copy of ``gds`` with ``fault`` planted to ``out``."""
    ly, top, hooks = _load(Path(gds))
    if fault in ("tm2_spacing", "vtune_short"):
        _add(ly, top, hooks[{"tm2_spacing": "tm2_spacing_cut", "vtune_short": "vtune_short"}[fault]])
    elif fault == "ring_deleted":
        ring = hooks["guard_ring"]
        cut = kdb.Region(kdb.DBox(*ring["outer"]).to_itype(ly.dbu)) - \
            kdb.Region(kdb.DBox(*ring["inner"]).to_itype(ly.dbu))
        top.flatten(True)   # the ring may sit in a subcell; the copy is only ring-checked
        for ld in ring["layers"].values():
            li = ly.find_layer(*ld)
            if li is None:
                continue
            keep = kdb.Region(top.shapes(li)) - cut
            top.shapes(li).clear()
            top.shapes(li).insert(keep)
    else:
        raise ValueError(f"unknown layout fault {fault!r}; known: {', '.join(FAULTS[:3])}")
    return _save(ly, Path(out))
