"""The vco_x spine report: sign-off results, pre- and post-layout figures side by side,
the specification table and the unmet list.  Reads the run folder of `make`; writes
measured.json (for deltatank.spec) and report.md there.

  python -m signoff.report RUN_DIR
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from deltatank import ledger, spec, tools

BLOCK = "vco_x"


def _load(p: Path):
    return json.loads(p.read_text()) if p.is_file() else None


def bench_runs(run: Path) -> dict:
    """{folder name: results} of every bench run in the run folder: pre, post (tt) and
    post_<corner> (the extreme corners)."""
    out = {}
    for d in sorted(Path(run).iterdir()):
        r = _load(d / "results.json")
        if r and d.name.split("_")[0] in ("pre", "post"):
            out[d.name] = r
    return out


def measured(run: Path) -> list[dict]:
    """Spec entries from the run's results (only what was actually run).  A bench whose
    gates failed still gives its figures, with the failed gates as a note; one that did
    not oscillate gives no figure (None), which fails its rows instead of leaving them
    unmeasured."""
    out = []
    for name, r in bench_runs(run).items():
        base = {"block": BLOCK, "corner": r["corner"], "temp": r["temp"], "view": name.split("_")[0]}
        if not r["ok"]:
            base["note"] = "bench gates failed: " + ", ".join(sorted({e["gate"] for e in r["errors"]}))
        out.append({**base, "row": 1, "value": [r["f_min"], r["f_max"]] if r["f_min"] and r["f_max"] else None})
        out.append({**base, "row": 3, "value": r["i_core"]})
        if r.get("vce_peak") is not None:          # stretch row 8 (judged at ff)
            out.append({**base, "row": 8, "value": r["vce_peak"]})
        if r["startup"]:
            out.append({**base, "row": 4, "value": r["startup"]})
    # rows 2, 7 and 10 from the impulse-sensitivity phase noise of the extracted netlist
    # (make pnpost), one entry per corner and VTUNE end: a row is judged at its worst point
    pn = _load(run / "pn_post" / "pn.json")
    if pn and pn.get("view") == "post":
        for p in pn["points"]:
            base = {"block": BLOCK, "corner": p["corner"], "temp": p["temp"], "view": "post",
                    "vtune": p["vtune"]}
            out.append({**base, "row": 2, "value": p["L"][str(1e6)]})
            out.append({**base, "row": 7, "value": p["L"][str(10e6)]})
            out.append({**base, "row": 10, "value": p["fom"][str(1e6)]})
    lay = _load(run / f"{BLOCK}.json")
    if lay:
        (x1, y1, x2, y2) = lay["bbox"]
        out.append({"row": 6, "block": BLOCK, "view": "layout", "value": (x2 - x1) * (y2 - y1) * 1e-12})
    return out


def pn_margin(pn: dict | None, corner: str = "tt") -> dict:
    """Issue 23's check: row 2's worst point at ``corner`` (both VTUNE ends) at least
    [pn] margin_db below the row's limit.  No phase-noise run, or a point without a figure,
    fails."""
    row, margin = spec.row(2), spec.limits()["pn"]["margin_db"]
    need = spec.limit(row) - margin
    pts = [p for p in (pn or {}).get("points", []) if p["corner"] == corner]
    if not pts:
        return {"ok": False, "why": f"no phase-noise figure at {corner}"}
    vals = [(p["L"][str(1e6)], p["vtune"]) for p in pts]
    if any(v is None for v, _ in vals):
        return {"ok": False, "why": f"a point at {corner} has no figure (no oscillation)"}
    worst, vt = max(vals)
    return {"ok": worst <= need, "worst": worst, "vtune": vt, "need": need, "margin_db": margin,
            "why": f"worst {worst:.2f} dBc/Hz at {corner}, VTUNE {vt:g} V: {spec.limit(row) - worst:.2f} dB "
                   f"below row 2's {spec.limit(row):g}, {margin:g} dB asked (issue 23)"}


PN_HEADER = ["| corner | VTUNE [V] | f [GHz] | L(1 MHz) [dBc/Hz] | L(10 MHz) [dBc/Hz] | P_DC [mW] | "
             "FOM at 1 MHz, eq. (3.16) [dBc/Hz] | largest shares |", "|---|---|---|---|---|---|---|---|"]


def pn_rows(pn: dict, top: int = 3) -> list[str]:
    """The phase-noise table's rows, one per point (a point that did not oscillate says so),
    under PN_HEADER: the report's and the datasheet's."""
    out = []
    for p in pn["points"]:
        if p.get("error"):
            out.append(f"| {p['corner']} | {p['vtune']:.1f} | - | no figure: {p['error']} | | | | |")
            continue
        shares = ", ".join(f"{k} {100 * v / p['total']:.0f} %" for k, v in list(p["by_instance"].items())[:top])
        out.append(f"| {p['corner']} | {p['vtune']:.1f} | {p['freq'] / 1e9:.3f} | {p['L'][str(1e6)]:.1f} | "
                   f"{p['L'][str(10e6)]:.1f} | {p['p_dc'] * 1e3:.2f} | {p['fom'][str(1e6)]:.1f} | {shares} |")
    return out


def _f(v, scale, fmt="{:.3f}"):
    return "-" if v is None else fmt.format(v / scale)


def render(run: Path) -> tuple[str, list[dict]]:
    pre, post = _load(run / "pre" / "results.json"), _load(run / "post" / "results.json")
    drc, lvs = _load(run / "drc" / "drc.json"), _load(run / "lvs" / "lvs.json")
    ring, pex = _load(run / "ringcheck.json"), _load(run / "pex" / "pex.json")
    xfm = _load(run / "xfmr" / "xfmrcheck.json")
    hand = _load(run / "size" / "size.json")
    meas = measured(run)
    L = [f"# {BLOCK} spine report", "",
         "Produced by `make` (signoff/report.py) from the run folder; every figure below comes",
         "from that run.", "", "## Sign-off", "",
         "| step | result | run time |", "|---|---|---|"]
    if drc:
        L.append(f"| DRC (full deck + antenna, no density) | {drc['errors']} errors | {drc['seconds']:.1f} s |")
    if lvs:
        L.append(f"| LVS (deep) | {'match' if lvs['match'] else 'MISMATCH'} | {lvs['seconds']:.1f} s |")
    cen = _load(run / "centroid.json")
    if cen:
        L.append(f"| pair in common centroid with dummies | {'pass' if cen['ok'] else 'FAIL'}: {cen['why']} | - |")
    if ring:
        L.append(f"| substrate ring check | {'pass' if ring['ok'] else 'FAIL'}: {ring['why']} | - |")
    if xfm:
        L.append(f"| transformer model vs field solve ({xfm['freq'] / 1e9:g} GHz) | "
                 f"{'pass' if xfm['ok'] else 'FAIL'}: {xfm['why']} | - |")
    pm = _load(run / "pn_margin.json")
    if pm:
        L.append(f"| phase-noise margin, row 2 at tt (issue 23) | {'pass' if pm['ok'] else 'FAIL'}: {pm['why']} | - |")
    if pex:
        L.append(f"| PEX (kpex 2.5D CC) | {pex['caps']} caps, {pex['c_total_fF']:.0f} fF | {pex['seconds']:.1f} s |")
    area = next((m["value"] for m in meas if m["row"] == 6), None)
    if area:
        L.append(f"| core area (bounding box) | {area*1e6:.4f} mm2 | - |")
    L += ["", "## Bench (tt, 27 C, VCC 1.2 V): hand analysis, pre- and post-layout", "",
          "Hand: `python -m deltatank.size` (the milestone-1 equations, spec/milestone1.md) on the "
          "sizes as built.", "",
          "| figure | hand | pre-layout | post-layout |", "|---|---|---|---|"]
    # each row: name, its figure from a bench result, its hand figure from size.json's
    # "as_built" (None: the hand analysis has no such figure)
    ht = lambda a: {x["vtune"]: x for x in a["tanks"]}
    rows = [("f at VTUNE 0 V [GHz]", lambda r: _f(r["points_by"][0.0].get("freq"), 1e9),
             lambda a: _f(ht(a)[0.0]["low"]["f"], 1e9)),
            ("f at VTUNE 1.2 V [GHz]", lambda r: _f(r["points_by"][1.2].get("freq"), 1e9),
             lambda a: _f(ht(a)[1.2]["low"]["f"], 1e9)),
            ("diff. amplitude at VTUNE 0 V [mV pk]", lambda r: _f(r["points_by"][0.0]["amp"], 1e-3, "{:.0f}"),
             lambda a: _f(ht(a)[0.0]["v0"], 1e-3, "{:.0f}")),
            ("diff. amplitude at VTUNE 1.2 V [mV pk]", lambda r: _f(r["points_by"][1.2]["amp"], 1e-3, "{:.0f}"),
             lambda a: _f(ht(a)[1.2]["v0"], 1e-3, "{:.0f}")),
            ("core current I(VCC)+I(EN), worst [mA]", lambda r: _f(r["i_core"], 1e-3, "{:.2f}"),
             lambda a: _f(max(x["i_core"] for x in a["tanks"]), 1e-3, "{:.2f}")),
            ("Vbc peak of the pair, worst [V]", lambda r: _f(r.get("vbc_peak"), 1, "{:.3f}"),
             lambda a: _f(max(x["vbc_peak"] for x in a["tanks"]), 1, "{:.3f}")),
            ("swing ratio n at VTUNE 0 V / 1.2 V", lambda r: " / ".join(
                _f(r["points_by"][v].get("n"), 1) for v in (0.0, 1.2)),
             lambda a: f"{a['n_on']:.3f} (DC bias)"),
            ("start-up to 90 % amplitude, worst [ns]", lambda r: _f(r["startup"], 1e-9, "{:.2f}"),
             lambda a: _f(max(x["startup"]["t_start"] for x in a["tanks"]), 1e-9, "{:.2f}")),
            ("tmax/2 check: max |df| / |dA|", lambda r: " / ".join(
                f"{max(p['tmax_check'][k] for p in r['points_by'].values() if 'tmax_check' in p):.2%}"
                for k in ("df", "da")) if any('tmax_check' in p for p in r['points_by'].values()) else "-",
             None),
            ("settled: retries (tstop)", lambda r: ", ".join(
                f"{p['retries']} ({p['tstop']*1e9:g} ns)" for p in r["points_by"].values()), None),
            ("passive tank: low / high mode [GHz] (ratio) at VTUNE 0 V; 1.2 V", lambda r: "; ".join(
                f"{m['f_low'] / 1e9:.2f} / " + (f"{m['f_high'] / 1e9:.2f} ({m['ratio']:.2f}x)" if m["ratio"]
                                               else "none in the sweep")
                for m in r.get("modes", []) if m.get("f_low")) or "-",
             lambda a: "; ".join(f"{x['low']['f'] / 1e9:.2f} / {x['high']['f'] / 1e9:.2f} "
                                 f"({x['high']['f'] / x['low']['f']:.2f}x)" for x in a["tanks"] if x["high"])),
            ("bench verdict", lambda r: "pass" if r["ok"] else "FAIL: " + "; ".join(
                f"[{e['gate']}] {e['msg']}" for e in r["errors"]), None)]
    for r in (pre, post):
        if r:
            r["points_by"] = {p["vtune"]: p for p in r["points"] if p["tmax"] == max(q["tmax"] for q in r["points"])}
    for name, fn, hand_fn in rows:
        h = "not run" if not hand else hand_fn(hand["as_built"]) if hand_fn else "-"
        L.append(f"| {name} | {h} | {fn(pre) if pre else 'not run'} | {fn(post) if post else 'not run'} |")
    if pex and pex.get("deembedding"):
        L += ["", "## Post-layout netlist: what the extraction keeps and removes", "",
              "Coil capacitance: from the transformer model only (deltatank.coilcap, the metal inside "
              "the IND markers, which kpex does not see); the coil leads outside the markers are kpex's.",
              "De-embedding removes, per net pair, only capacitance the kit's device model holds:", "",
              "| net pair | terminal roles | in the devices [fF] | removed [fF] | held by (kit line), or why kept |",
              "|---|---|---|---|---|"]
        for d in pex["deembedding"]:
            L.append(f"| {d['pair']} | {d['roles']} | {d['in_devices_fF']:.2f} | {d['removed_fF']:.2f} | "
                     f"{d['held_by'] or 'kept: ' + d.get('why_kept', '')} |")
    text, _ = spec.report(meas)
    corner_runs = {k: v for k, v in bench_runs(run).items() if k.startswith("post_")}
    if corner_runs:
        L += ["", "## Post-layout at the extreme corners and temperatures", "",
              "| corner | temp [C] | f VTUNE 0 / 1.2 V [GHz] | amplitude min [mV] | current [mA] | Vbc peak [V] "
              "| Vce peak [V] | bench |", "|---|---|---|---|---|---|---|---|"]
        for k, r in corner_runs.items():
            pb = {p["vtune"]: p for p in r["points"] if p["tmax"] == max(q["tmax"] for q in r["points"])}
            L.append(f"| {r['corner']} | {r['temp']:g} | {' / '.join(_f(pb[v].get('freq'), 1e9) for v in sorted(pb))} | "
                     f"{_f(r['amp_min'], 1e-3, '{:.0f}')} | {_f(r['i_core'], 1e-3, '{:.2f}')} | "
                     f"{_f(r.get('vbc_peak'), 1, '{:.3f}')} | {_f(r.get('vce_peak'), 1, '{:.3f}')} | "
                     + ("pass" if r["ok"] else "FAIL: " + "; ".join(f"[{e['gate']}] {e['msg']}" for e in r["errors"]))
                     + " |")
    pn = _load(run / "pn_post" / "pn.json")
    if pn:
        L += ["", f"## Phase noise by impulse sensitivity ({pn['view']}-layout, {pn['form']} form; "
              "python -m deltatank.pn)", "", *PN_HEADER, *pn_rows(pn)]
        L += ["", f"The brief's figures: -100 dBc/Hz at 1 MHz (row 2), -120 dBc/Hz at 10 MHz (row 7); "
              f"the thesis's {pn['thesis_1M']:g} dBc/Hz at 1 MHz for comparison only."]
    L += ["", "## Specification", "", "```", text, "",
          "The unmet list as `make` can judge it (make test runs the tests that prove the rest):",
          ledger.render(ledger.unmet(meas, ledger.NOT_RUN, run), ledger.unjudged(ledger.NOT_RUN)), "```", ""]
    return "\n".join(L), meas


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("usage: python -m signoff.report RUN_DIR (an existing run folder)", file=sys.stderr)
        return 2
    run = Path(argv[0])
    # the margin check first: the unmet list in the report reads its result file
    pn = _load(run / "pn_post" / "pn.json")
    tools.write_json(run / "pn_margin.json", pn_margin(pn if pn and pn.get("view") == "post" else None))
    md, meas = render(run)
    tools.write_json(run / "measured.json", meas)
    tools.write_text(run / "report.md", md)
    print(md)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
