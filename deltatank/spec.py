"""Specification checking: measured figures held against spec/spec.toml.

Measured figures are a JSON list of entries
  {"row": 3, "block": "vco_x", "corner": "tt", "temp": 27, "view": "post", "value": 4.7e-3}
A binding row counts as met only when every condition its ``need`` names has an
entry and every entry passes.  The unmet list — every binding row not met or not yet
measured, with what was measured — is printed on every CI run; stretch rows are
measured and printed, and gate nothing.

  python -m deltatank.spec MEASURED.json
"""
from __future__ import annotations

import itertools
import json
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TABLE = REPO / "spec" / "spec.toml"
UNITS = {"Hz": (1e9, "GHz"), "A": (1e-3, "mA"), "s": (1e-9, "ns"), "m2": (1e-6, "mm2"),
         "V": (1, "V"), "dBc/Hz": (1, "dBc/Hz"), "": (1, "")}


def table(path: Path = TABLE) -> list[dict]:
    with open(path, "rb") as fh:
        rows = tomllib.load(fh)["row"]
    kinds = [r["kind"] for r in rows]
    if kinds.count("binding") != 6 or kinds.count("stretch") != 4:
        raise ValueError(f"{path}: the brief has 6 binding and 4 stretch rows, found "
                         f"{kinds.count('binding')} and {kinds.count('stretch')}")
    return rows


def limits(path: Path = TABLE) -> dict:
    """Everything in spec/spec.toml except the rows: supply, temperatures, corner
    sections, bench and layout-check limits.  The one source every bench and check reads."""
    with open(path, "rb") as fh:
        d = tomllib.load(fh)
    d.pop("row", None)
    return d


def row(rid: int, path: Path = TABLE) -> dict:
    for r in table(path):
        if r["id"] == rid:
            return r
    raise ValueError(f"no row {rid} in {path}")


def limit(row: dict):
    """The limit in force: the revised one if the row was revised, else the brief's."""
    return row.get("revised", {}).get("limit", row["limit"])


def fmt(row: dict, v) -> str:
    scale, unit = UNITS[row["unit"]]
    if isinstance(v, bool) or v is None:
        return str(v)
    if isinstance(v, (list, tuple)):
        return "-".join(f"{x/scale:.4g}" for x in v) + f" {unit}"
    return f"{v/scale:.4g} {unit}".strip()


def passes(row: dict, v) -> bool:
    """Measured value ``v`` against the row's limit in force.  A row marked ``positive``
    holds a physical magnitude (a current drawn, a time, an area, a frequency): a value
    at or below zero is a sign or measurement error and fails, whatever the limit."""
    lim, chk = limit(row), row["check"]
    if chk == "true":
        return v is True
    if chk == "report":
        return True
    if v is None or isinstance(v, bool):
        return False
    if chk == "covers":
        lo, hi = v
        if lo > hi or (row.get("positive") and lo <= 0):
            return False
        return lo <= lim[0] and hi >= lim[1]
    if row.get("positive") and v <= 0:
        return False
    if chk == "max":
        return v <= lim
    if chk == "min":
        return v >= lim
    raise ValueError(f"row {row['id']}: unknown check {chk!r}")


def margin(row: dict, v) -> float | None:
    """How far ``v`` lies inside the row's limit, as a fraction of the limit (negative:
    past it); None for a value that cannot be judged (missing, sign-flipped, swapped
    range) or a row that only reports.  The worst point of a row is its lowest margin."""
    lim, chk = limit(row), row["check"]
    if chk in ("report", "true") or v is None or isinstance(v, bool):
        return None
    if chk == "covers":
        lo, hi = v
        if lo > hi or (row.get("positive") and lo <= 0):
            return None
        return min((lim[0] - lo) / lim[0], (hi - lim[1]) / lim[1])
    if row.get("positive") and v <= 0:
        return None
    if chk == "max":
        return (lim - v) / abs(lim)
    if chk == "min":
        return (v - lim) / abs(lim)
    raise ValueError(f"row {row['id']}: unknown check {chk!r}")


def _label(m: dict) -> str:
    parts = [m.get("block"), m.get("corner"), f"{m['temp']:g} C" if m.get("temp") is not None else None,
             m.get("view"), f"VTUNE {m['vtune']:g} V" if m.get("vtune") is not None else None]
    return "/".join(str(x) for x in parts if x is not None)


def conditions(row: dict) -> list[tuple]:
    """Every (block, corner, temperature) the row's ``need`` names (None: any)."""
    need = row.get("need", {})
    return list(itertools.product(need.get("blocks", [None]), need.get("corners", [None]),
                                  need.get("temps", [None])))


def evaluate(row: dict, measured: list[dict]) -> tuple[bool, str]:
    """(met, why) for one row.  Met only when every condition its ``need`` names has an
    entry in the needed view and every such entry passes.  ``why`` says first what fails,
    with the worst point, then what is not yet measured, block by block; a row measured
    and failing is never reported as merely "not measured"."""
    need = row.get("need", {})
    view = need.get("view")
    mine = [m for m in measured if m["row"] == row["id"] and (view is None or m.get("view") == view)]
    missing: dict = {}
    judged = []
    for blk, cor, tmp in conditions(row):
        hits = [m for m in mine if (blk is None or m.get("block") == blk)
                and (cor is None or m.get("corner") == cor)
                and (tmp is None or m.get("temp") == tmp)]
        if not hits:
            missing.setdefault(blk, []).append("/".join(
                str(x) for x in (cor, f"{tmp:g} C" if tmp is not None else None) if x is not None))
        judged += [m for m in hits if m not in judged]
    failing = [m for m in judged if not passes(row, m["value"])]
    parts = []
    if failing:
        # worst first: unjudgeable values (sign, swapped range, missing) before the rest
        key = lambda m: (margin(row, m["value"]) is not None, margin(row, m["value"]) or 0.0)
        worst = sorted(failing, key=key)[0]
        mg = margin(row, worst["value"])
        parts.append(f"FAILS at {len(failing)} of {len(judged)} measured points; worst "
                     f"{fmt(row, worst['value'])} at {_label(worst)}"
                     + (f" ({-mg:.1%} past the limit)" if mg is not None else " (not a valid figure)")
                     + (f" [{worst['note']}]" if worst.get("note") else ""))
    elif judged and row["check"] != "report":
        ms = [(margin(row, m["value"]), m) for m in judged]
        mg, worst = min(((x, m) for x, m in ms if x is not None), key=lambda t: t[0], default=(None, judged[0]))
        parts.append(f"passes at {len(judged)} measured points; worst {fmt(row, worst['value'])} at "
                     f"{_label(worst)}" + (f" ({mg:.1%} inside)" if mg is not None else ""))
    elif judged:
        parts.append("; ".join(f"{fmt(row, m['value'])} at {_label(m)}" for m in judged))
    for blk, conds in missing.items():
        whole = blk is not None and not any(m.get("block") == blk for m in mine)
        if whole:
            parts.append(f"{blk}: not measured")
        else:
            parts.append((f"{blk}: " if blk else "") + "not yet measured at " + ", ".join(conds[:4])
                         + (f" and {len(conds) - 4} more" if len(conds) > 4 else ""))
    return (not failing and not missing), "; ".join(parts) or "not measured"


def report(measured: list[dict], rows: list[dict] | None = None) -> tuple[str, list[dict]]:
    """The specification table as text, and the rows that stand in the unmet list: every
    binding row not met, and every stretch row not measured at all (not built)."""
    rows = table() if rows is None else rows
    lines, unmet = [], []
    lines.append(f"{'row':>3}  {'kind':8} {'limit (brief)':>22}  status  measured")
    for r in rows:
        met, why = evaluate(r, measured)
        lim = "(reported)" if r["check"] == "report" else fmt(r, limit(r))
        if "revised" in r:
            lim += f" (brief {fmt(r, r['limit'])}: {r['revised']['reason']})"
        measured_any = any(m["row"] == r["id"] for m in measured)
        status = "met" if met else ("unmet" if r["kind"] == "binding" else "-")
        lines.append(f"{r['id']:>3}  {r['kind']:8} {lim:>22}  {status:6}  {r['name']}: {why}")
        if (r["kind"] == "binding" and not met) or (r["kind"] == "stretch" and not measured_any):
            unmet.append({"id": r["id"], "name": r["name"], "kind": r["kind"], "text": r["text"], "why": why})
    return "\n".join(lines), unmet


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m deltatank.spec MEASURED.json", file=sys.stderr)
        return 2
    try:
        measured = json.loads(Path(argv[0]).read_text())
        text, _ = report(measured)
    except (OSError, ValueError, KeyError) as exc:
        print(f"spec: {exc}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
