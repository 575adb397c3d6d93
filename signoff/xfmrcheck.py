"""make xfmr: the transformer model against the field solve.

The project's transformer model (deltatank.coil: PEEC of the drawn bars, coil
capacitances) serves both the pre- and the post-layout netlist, so every VCO figure rests
on it.  The field solve (signoff/em.py, ``make em``: 3-D FEM of the same drawing on the
kit's ITF stack, guard ring and port bridges included) is its independent check.  Its
result is committed (tests/cases/em_<block>_xfmr.json) with the hash of the geometry it
was solved for; this check

  * rebuilds the field-solve geometry from blocks/<block>/sizes.toml and fails if its hash
    is not the stored one (the drawing changed since the solve: run ``make em``);
  * builds the model of that geometry (ports at the bridge gaps, as the solve has them),
    simulates it in ngspice as a two-port at the solve's frequency, and holds its L1, L2,
    k (with its sign: a secondary wound the other way round fails), R1, R2, Q1 and Q2
    against the field's, with the tolerances of spec/spec.toml [xfmr].

A miss is a measured figure, not a broken flow: the result (with every difference) goes
to RUN_DIR/xfmrcheck.json and into the unmet list (spec/deliverables.toml, xfmr_model);
the command exits 1 on a miss, 2 on bad input.

  python -m signoff.xfmrcheck BLOCK RUN_DIR [FIELD.json]   -> RUN_DIR/xfmrcheck.json
  python -m signoff.xfmrcheck --geometries BLOCK DIR        (make em: the solves' inputs)
  python -m signoff.xfmrcheck --store BLOCK DIR             (make em: -> the fixture)
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

from deltatank import coil, kit, runs, sizes, spec, tools

REPO = Path(__file__).resolve().parent.parent
FIGURES = ("L1", "L2", "k", "R1", "R2", "Q1", "Q2")


def field_path(block: str) -> Path:
    return REPO / "tests" / "cases" / f"em_{block}_xfmr.json"


def limits() -> dict:
    """{figure: relative tolerance} and the frequency, from spec/spec.toml [xfmr]."""
    try:
        x = spec.limits()["xfmr"]
        tol = {"L1": x["l_tol"], "L2": x["l_tol"], "k": x["k_tol"], "R1": x["r_tol"], "R2": x["r_tol"],
               "Q1": x["q_tol"], "Q2": x["q_tol"]}
        freq = x["freq"]
    except (KeyError, TypeError) as exc:
        raise ValueError(f"spec/spec.toml [xfmr] lacks {exc}") from None
    for k, v in {**tol, "freq": freq}.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise ValueError(f"spec [xfmr] {k} must be a positive number, not {v!r}")
    return {"tol": tol, "freq": float(freq)}


def em_transformer(block: str):
    """The block's transformer as the field solve sees it (ports at the bridges)."""
    return sizes.transformer(sizes.load(block))


def geometry_hash(xf) -> str:
    ly, cell = coil.em_layout(xf)
    return coil.geometry_hash(ly, cell)


def twoport(model_text: str, name: str, freq: float, run_dir: Path) -> dict:
    """Z of the subckt ``name`` (p1 p2 pc s1 s2 sub) as a two-port, P = p1-p2 and
    S = s1-s2, pc open, sub grounded: an ngspice .ac at ``freq`` per driven port."""
    run_dir = runs.fresh(run_dir)
    z = {}
    for drive in ("P", "S"):
        src = "p1 p2" if drive == "P" else "s1 s2"
        deck = run_dir / f"z_{drive}.spice"
        deck.write_text("\n".join([
            f"* {name} two-port, port {drive} driven with 1 A",
            model_text,
            f"X1 p1 p2 pc s1 s2 0 {name}",
            f"I1 {src.split()[1]} {src.split()[0]} dc 0 ac 1",
            # DC paths for the operating point only (1 Tohm loads nothing at 21 GHz)
            *[f"Rdc{n} {n} 0 1e12" for n in ("p1", "p2", "pc", "s1", "s2")],
            f".ac lin 1 {freq:g} {freq:g}",
            ".control", "set num_threads=1", "set numdgt=12", "run",
            "let vp = v(p1) - v(p2)", "let vs = v(s1) - v(s2)",
            "print real(vp) imag(vp) real(vs) imag(vs)", ".endc", ".end", ""]))
        proc = runs.ngspice(deck)
        log = (run_dir / "ngspice.log").read_text(errors="replace")
        vals = {f"{a}_{b}": float(c) for a, b, c in
                re.findall(r"^(real|imag)\((vp|vs)\)\s*=\s*([-+.\deE]+)", log, re.M)}
        if proc.returncode != 0 or len(vals) != 4:
            raise RuntimeError(f"ngspice two-port ({drive}) failed: see {run_dir / 'ngspice.log'}")
        z[drive] = (complex(vals["real_vp"], vals["imag_vp"]), complex(vals["real_vs"], vals["imag_vs"]))
    w = 2 * math.pi * freq
    z11, z21 = z["P"]
    z12, z22 = z["S"]
    zm = (z12 + z21) / 2
    return {"L1": z11.imag / w, "L2": z22.imag / w, "k": (zm.imag / w) / math.sqrt(z11.imag * z22.imag / w / w),
            "R1": z11.real, "R2": z22.real, "Q1": z11.imag / z11.real, "Q2": z22.imag / z22.real}


def compare(model: dict, field: dict, tol: dict) -> list[dict]:
    """Per figure: model, field, relative difference (model/field - 1), tolerance, ok.
    Every figure compares with its sign: both sides put the ports the same way round
    (p1-p2, s1-s2), so a k of the other sign is a secondary wound the other way."""
    out = []
    for f in FIGURES:
        m, e = float(model[f]), float(field[f])
        if not (math.isfinite(m) and math.isfinite(e)) or e <= 0:
            out.append({"figure": f, "model": m, "field": e, "rel": None, "tol": tol[f], "ok": False})
            continue
        rel = m / e - 1
        out.append({"figure": f, "model": m, "field": e, "rel": rel, "tol": tol[f],
                    "ok": abs(rel) <= tol[f] + 1e-12})
    return out


def load_field(path: Path, freq: float) -> dict:
    """The stored field solve: its geometry hash and its figures at ``freq``."""
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise ValueError(f"no field solve at {path} ({exc.__class__.__name__}): run make em") from None
    pts = [p for p in d.get("results", []) if abs(p.get("freq", 0) - freq) <= 1e-6 * freq]
    if not pts or "hash" not in d:
        raise ValueError(f"{path} holds no field solve at {freq / 1e9:g} GHz with a geometry hash")
    return {"hash": d["hash"], **pts[0]}


def check(block: str, run_dir: Path, field: Path | None = None) -> dict:
    kit.require()
    lim = limits()
    field = Path(field) if field else field_path(block)
    fd = load_field(field, lim["freq"])
    xf = em_transformer(block)
    if abs(xf.freq - lim["freq"]) > 1e-6 * lim["freq"]:
        raise ValueError(f"blocks/{block}/sizes.toml [tank] freq {xf.freq:g} is not spec [xfmr] freq "
                         f"{lim['freq']:g}")
    h = geometry_hash(xf)
    res = {"block": block, "field": str(field), "freq": lim["freq"], "hash": h, "field_hash": fd["hash"]}
    if h != fd["hash"]:
        return {**res, "ok": False, "failed": "geometry",
                "why": f"geometry: the drawn transformer (hash {h[:12]}) is not the one the field "
                       f"solve was run on ({fd['hash'][:12]}): run make em"}
    name = f"{block}_xfmr_em"
    text = coil.spice_model(xf, name, caps=coil.model_caps(xf, bridges=True), bridges=True)
    model = twoport(text, name, lim["freq"], Path(run_dir) / "twoport")
    rows = compare(model, fd, lim["tol"])
    bad = [r for r in rows if not r["ok"]]
    why = "; ".join(f"{r['figure']}: model {r['model']:.4g} vs field {r['field']:.4g} "
                    f"({(r['rel'] if r['rel'] is not None else float('nan')) * 100:+.2f} %, "
                    f"limit +-{r['tol'] * 100:g} %{'' if r['ok'] else ' FAILS'})" for r in rows)
    return {**res, "ok": not bad, "failed": bad[0]["figure"] if bad else None, "rows": rows,
            "model": model, "why": why}


# the field solves of make em: the block's transformer as drawn (its guard ring slit), and
# the ring study - its slit closed in Metal1 (the shorted turn), no ring at all
VARIANTS = {"drawn": {}, "ring_closed_metal1": {"ring_closed": "Metal1"}, "no_ring": {"ring_gap": None}}


def write_geometries(block: str, out: Path) -> dict:
    """make em, step 1: the field-solve geometry of every variant, out/<variant>/geom.json."""
    import dataclasses
    xf = em_transformer(block)
    return {v: coil.em_geometry(dataclasses.replace(xf, **ov), str(Path(out) / v / "geom.json"))["hash"]
            for v, ov in VARIANTS.items()}


def store(block: str, out: Path) -> Path:
    """make em, last step: the variants' field results -> the committed fixture (the drawn
    one's figures and hash at the top, the ring study beside them), written atomically."""
    res = {}
    for v in VARIANTS:
        p = Path(out) / v / "result.json"
        try:
            res[v] = json.loads(p.read_text())
        except (OSError, ValueError):
            raise ValueError(f"no field result {p}: the solve of {v} did not finish") from None
    d = res["drawn"]
    keep = ("freq", "L1", "L2", "M", "k", "R1", "R2", "Q1", "Q2", "Z")
    fixture = {"block": block, "hash": d["hash"], "tool": d.get("tool"), "emerge_version": d.get("emerge_version"),
               "mesh": d.get("mesh"), "solver": d.get("solver"), "model": d.get("model"),
               "results": [{k: r[k] for k in keep if k in r} for r in d["results"]],
               "study": {v: {"hash": res[v]["hash"], "transformer": VARIANTS[v],
                             "results": [{k: r[k] for k in keep if k in r} for r in res[v]["results"]]}
                         for v in VARIANTS if v != "drawn"}}
    return tools.write_text(field_path(block), json.dumps(fixture, indent=1) + "\n")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] in ("--geometries", "--store"):
        try:
            if argv[0] == "--geometries":
                for v, h in write_geometries(argv[1], Path(argv[2])).items():
                    print(f"xfmrcheck: {v}: {Path(argv[2]) / v / 'geom.json'} (hash {h[:12]})")
            else:
                print(f"xfmrcheck: stored {store(argv[1], Path(argv[2]))}")
        except (ValueError, OSError) as exc:
            print(f"xfmrcheck: {exc}", file=sys.stderr)
            return 2
        return 0
    if len(argv) not in (2, 3):
        print("usage: python -m signoff.xfmrcheck BLOCK RUN_DIR [FIELD.json] | "
              "--geometries BLOCK DIR | --store BLOCK DIR", file=sys.stderr)
        return 2
    try:
        r = check(argv[0], Path(argv[1]), Path(argv[2]) if len(argv) == 3 else None)
    except (ValueError, RuntimeError, kit.NoKit) as exc:
        print(f"xfmrcheck: {exc}", file=sys.stderr)
        return 2
    tools.write_json(Path(argv[1]) / "xfmrcheck.json", r)
    print(f"xfmrcheck {argv[0]}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
