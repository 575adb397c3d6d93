"""make centroid: the cross-coupled pair is laid out in common centroid with dummies (the
brief's layout rule), read from the layout as LVS extracted it.

The kit's LVS (make lvs) writes the extracted layout netlist into the .lvsdb; each npn13G2
there carries its position (parallel devices combined into one keep the positions of all
their parts).  The check takes the npn13G2 of the top cell and asks:
  * they stand in one row (one y);
  * the two ends of the row are dummies (collector, base and emitter on one net);
  * between them every device belongs to one side of the pair, named by its collector
    net (OUTP, OUTN), both sides with the same count and the same Nx;
  * the centroid of each side's positions is the same within one grid step: any gradient
    across the row (oxide, temperature, stress) then moves both sides alike.  A B B A
    passes; A A B B or A B A B fails.

  python -m signoff.centroid LVSDB TOPCELL OUT.json
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from deltatank import tools

SIDES = ("OUTP", "OUTN")
GRID = 0.005        # um, the kit's manufacturing grid: the centroids' tolerance


def devices(lvsdb: Path, topcell: str) -> list[dict]:
    """Every npn13G2 part of ``topcell`` in the extracted layout netlist: position (um)
    and its terminals' nets; a combined device gives one entry per part."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    c = lvs.netlist().circuit_by_name(topcell)
    if c is None:
        raise ValueError(f"{lvsdb}: no circuit {topcell} in the extracted netlist")
    out = []
    for d in c.each_device():
        cls = d.device_class()
        if cls.name.lower() != "npn13g2":
            continue
        nets = {t.name: (d.net_for_terminal(t.id()).name if d.net_for_terminal(t.id()) else None)
                for t in cls.terminal_definitions()}
        nx = d.parameter("Nx") if cls.has_parameter("Nx") else None
        parts = [d.trans] + [d.trans * a.trans for a in d.each_combined_abstract()]
        for t in parts:
            out.append({"x": t.disp.x, "y": t.disp.y, "nets": nets, "nx": nx})
    return out


def check(devs: list[dict]) -> dict:
    """The common-centroid verdict of a list of devices ({x, y, nets, nx})."""
    res = {"ok": False, "devices": len(devs)}
    if len(devs) < 4:
        return {**res, "failed": "count", "why": f"{len(devs)} npn13G2 found, a pair with dummies needs 4 or more"}
    ys = {round(d["y"] / GRID) for d in devs}
    if len(ys) != 1:
        return {**res, "failed": "row", "why": f"the npn13G2 stand in {len(ys)} rows, not one"}
    row = sorted(devs, key=lambda d: d["x"])

    def role(d):
        n = d["nets"]
        if len({n.get("C"), n.get("B"), n.get("E")}) == 1:
            return "dummy"
        return n.get("C") if n.get("C") in SIDES else "?"

    roles = [role(d) for d in row]
    res["row"] = [f"{r}@{d['x']:.3f}" for r, d in zip(roles, row)]
    if roles[0] != "dummy" or roles[-1] != "dummy":
        return {**res, "failed": "dummies", "why": f"the row's ends are {roles[0]} and {roles[-1]}, not dummies"}
    inner = row[1:-1]
    if any(r not in SIDES for r in roles[1:-1]):
        return {**res, "failed": "sides", "why": f"inside the dummies stands a device of neither side: {roles[1:-1]}"}
    side = {s: [d for d, r in zip(inner, roles[1:-1]) if r == s] for s in SIDES}
    if len(side["OUTP"]) != len(side["OUTN"]) or not side["OUTP"]:
        return {**res, "failed": "sides", "why": f"OUTP has {len(side['OUTP'])} parts, OUTN {len(side['OUTN'])}"}
    if {d["nx"] for d in inner} != {inner[0]["nx"]}:
        return {**res, "failed": "sides", "why": "the pair's parts differ in Nx"}
    cen = {s: sum(d["x"] for d in v) / len(v) for s, v in side.items()}
    res["centroid"] = cen
    off = abs(cen["OUTP"] - cen["OUTN"])
    if off > GRID + 1e-9:
        return {**res, "failed": "centroid",
                "why": f"the sides' centroids differ by {off:.3f} um (OUTP {cen['OUTP']:.3f}, OUTN "
                       f"{cen['OUTN']:.3f}; at most {GRID} um): {' '.join(roles)}"}
    return {**res, "ok": True, "failed": None,
            "why": f"{' '.join(roles)}; centroids {cen['OUTP']:.3f} / {cen['OUTN']:.3f} um"}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or not Path(argv[0]).is_file():
        print("usage: python -m signoff.centroid LVSDB TOPCELL OUT.json (an existing .lvsdb)", file=sys.stderr)
        return 2
    try:
        r = check(devices(Path(argv[0]), argv[1]))
    except (ValueError, RuntimeError) as exc:
        print(f"centroid: {exc}", file=sys.stderr)
        return 2
    tools.write_json(Path(argv[2]), r)
    print(f"centroid {argv[1]}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
