"""Planted faults (the brief's six): each is planted on a copy in its own run folder,
never on the real views, and the step that must catch it is run on that copy.

  layout (plant_layout):
  tm2_spacing   a TopMetal2 square closer than TM2.b to the VCC lead -> DRC must fail,
                with TM2.b and nothing else (``gap`` sets the distance; default: the
                hook's own 1 um)
  vtune_short   VTUNE shorted to GND in the layout                -> LVS must fail,
                naming both nets
  ring_deleted  the substrate ring around the tank removed        -> ringcheck must fail
                (DRC and LVS stay clean: the coil stays in its subcell)
  net_open      the VTUNE spine cut across just above its pin     -> LVS must fail, naming
                VTUNE (the brief's "a net opened in the layout")
  circuit (circuit(): size overrides for the bench):
  tail_quarter         tail device at a quarter of its width      -> start-up / amplitude
  varactor_half_width  varactor width halved                      -> the tuning row
  cbias_30f            Cbias cut to 30 fF                         -> start-up

The layout generator writes the geometry hooks (boxes, layers) into <gds>.json.
``clip`` and ``swap_texts`` edit copies the same way for the gate edge cases.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

LAYOUT_FAULTS = ("tm2_spacing", "vtune_short", "ring_deleted", "net_open")
CIRCUIT_FAULTS = ("tail_quarter", "varactor_half_width", "cbias_30f")
FAULTS = LAYOUT_FAULTS + CIRCUIT_FAULTS
GRID = 0.005            # um, the kit's manufacturing grid
# Cbias = 30 fF: cap_cmim is cap_carea 1.5 fF/um2 x area + 0.04 fF/um x perimeter
# (capacitors_mod.lib, cmim_core); a 4.42 um square gives 29.3 + 0.7 = 30.0 fF
CBIAS_30F_SIDE = 4.42


def circuit(fault: str, s: dict) -> dict:
    """The size overrides ({"section.key": value}) that plant a circuit fault on sizes ``s``."""
    if fault == "tail_quarter":
        return {"tail.mt_w": s["tail"]["mt_w"] / 4}
    if fault == "varactor_half_width":
        return {"varactor.w": s["varactor"]["w"] / 2}
    if fault == "cbias_30f":
        return {"bias.cb_w": CBIAS_30F_SIDE, "bias.cb_l": CBIAS_30F_SIDE}
    raise ValueError(f"unknown circuit fault {fault!r}; known: {', '.join(CIRCUIT_FAULTS)}")


def _load(gds: Path):
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    side = gds.with_suffix(".json")
    if not side.is_file():
        raise ValueError(f"no sidecar {side} (the layout generator writes it beside the GDS)")
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell(), json.loads(side.read_text())


def _save(ly: kdb.Layout, out: Path) -> Path:
    """Write to a temporary file, then rename: nothing half-written under ``out``."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


def _on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def _layer(ly: kdb.Layout, ld) -> int | None:
    return ly.find_layer(int(ld[0]), int(ld[1]))


def _clip_cell(ly: kdb.Layout, cell: kdb.Cell, li: int, cut: kdb.Region) -> int:
    """Remove ``cut`` from the shapes of layer ``li`` in ``cell`` only (no flattening:
    subcells and texts stay as they are).  Returns the number of shapes touched."""
    shapes = cell.shapes(li)
    hit = []
    for sh in shapes.each_overlapping(cut.bbox()):
        if sh.is_text() or not (sh.is_box() or sh.is_polygon() or sh.is_path()):
            continue
        if not (kdb.Region(sh.polygon) & cut).is_empty():
            hit.append(sh)
    for sh in hit:
        rest = kdb.Region(sh.polygon) - cut
        shapes.erase(sh)
        shapes.insert(rest)
    return len(hit)


def _tm2_square(hook: dict, gap: float | None) -> list[float]:
    """The hook's TopMetal2 square placed ``gap`` um from the lead edge it names."""
    box = [float(v) for v in hook["box"]]
    if gap is None:
        return box
    if isinstance(gap, bool) or not isinstance(gap, (int, float)) or not gap > 0:
        raise ValueError(f"tm2_spacing gap must be a positive number of um, not {gap!r}")
    if not _on_grid(gap):
        raise ValueError(f"tm2_spacing gap {gap} um is off the {GRID} um grid")
    if "edge" not in hook:
        raise ValueError("sidecar tm2_spacing_cut hook has no lead edge (regenerate the layout)")
    dx = float(hook["edge"]) + float(gap) - box[0]
    return [box[0] + dx, box[1], box[2] + dx, box[3]]


def plant_layout(fault: str, gds: Path, out: Path, gap: float | None = None) -> Path:
    """Write a copy of ``gds`` with ``fault`` planted to ``out``.  ``gap`` (um, on the
    grid) moves the tm2_spacing square to that distance from the VCC lead."""
    if fault not in LAYOUT_FAULTS:
        raise ValueError(f"unknown layout fault {fault!r}; known: {', '.join(LAYOUT_FAULTS)}")
    if gap is not None and fault != "tm2_spacing":
        raise ValueError(f"gap applies to tm2_spacing only, not to {fault}")
    ly, top, hooks = _load(Path(gds))
    if fault == "tm2_spacing":
        hook = hooks["tm2_spacing_cut"]
        top.shapes(ly.layer(*hook["layer"])).insert(kdb.DBox(*_tm2_square(hook, gap)))
    elif fault == "vtune_short":
        hook = hooks["vtune_short"]
        top.shapes(ly.layer(*hook["layer"])).insert(kdb.DBox(*hook["box"]))
    elif fault == "net_open":
        hook = hooks["net_open"]
        cut = kdb.Region(kdb.DBox(*hook["box"]).to_itype(ly.dbu))
        if not _clip_cell(ly, top, _layer(ly, hook["layer"]), cut):
            raise ValueError(f"net_open: nothing on {hook['layer_name']} under {hook['box']} to cut")
    else:   # ring_deleted: the ring is drawn in the top cell; the coil stays in its subcell
        ring = hooks["guard_ring"]
        m = float(ring.get("psd_margin", 0.0))
        outer, inner = kdb.DBox(*ring["outer"]), kdb.DBox(*ring["inner"])
        dbu = ly.dbu
        annulus = kdb.Region(outer.to_itype(dbu)) - kdb.Region(inner.to_itype(dbu))
        psd = kdb.Region(outer.enlarged(m, m).to_itype(dbu)) - \
            kdb.Region(inner.enlarged(-m, -m).to_itype(dbu))
        for name, ld in ring["layers"].items():
            li = _layer(ly, ld)
            if li is not None:
                _clip_cell(ly, top, li, psd if name == "pSD" else annulus)
    return _save(ly, Path(out))


def clip(gds: Path, out: Path, boxes, layers) -> Path:
    """Copy of ``gds`` with ``boxes`` (one (x1, y1, x2, y2) in um, or a list of them) cut
    out of ``layers`` (names from the sidecar's guard-ring layers, e.g. "Activ", or
    [layer, datatype]) in the top cell only."""
    ly, top, hooks = _load(Path(gds))
    names = hooks["guard_ring"]["layers"]
    if boxes and not isinstance(boxes[0], (list, tuple)):
        boxes = [boxes]
    cut = kdb.Region()
    for box in boxes:
        if len(box) != 4:
            raise ValueError(f"clip box {box!r} is not (x1, y1, x2, y2)")
        x1, y1, x2, y2 = (float(v) for v in box)
        if not (x2 > x1 and y2 > y1):
            raise ValueError(f"empty clip box {box!r}")
        cut += kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    if cut.is_empty():
        raise ValueError("no clip box given")
    lis = []
    for ld in layers:
        if isinstance(ld, str):
            if ld not in names:
                raise ValueError(f"unknown layer {ld!r}; known: {', '.join(names)}")
            ld = names[ld]
        lis.append(_layer(ly, ld))
    for li in lis:
        if li is not None:
            _clip_cell(ly, top, li, cut.merged())
    return _save(ly, Path(out))


def swap_texts(gds: Path, out: Path, a: str, b: str) -> Path:
    """Copy of ``gds`` with the top-cell label texts ``a`` and ``b`` swapped (each keeps
    its layer and position: the two pins trade net names)."""
    ly, top, _ = _load(Path(gds))
    if a == b:
        raise ValueError(f"nothing to swap: both labels are {a!r}")
    hits = [sh for li in ly.layer_indexes() for sh in top.shapes(li).each()
            if sh.is_text() and sh.text_string in (a, b)]
    found = {a: 0, b: 0}
    for sh in hits:
        old = sh.text_string
        found[old] += 1
        sh.text_string = b if old == a else a
    missing = [k for k, n in found.items() if n == 0]
    if missing:
        raise ValueError(f"no label {', '.join(missing)} in the top cell of {gds}")
    return _save(ly, Path(out))
