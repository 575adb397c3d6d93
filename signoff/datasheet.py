"""The block's datasheet (blocks/vco_x/README.md): the specification table with each row's
worst point and margin, the phase noise by impulse sensitivity with its ISF plots and its
spectrum, from one `make` run folder.  The plots are small SVG files beside it (doc/).

  python -m signoff.datasheet RUN_DIR BLOCK_DIR      (make datasheet)
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from deltatank import pn as pnoise, spec, tools

from .report import PN_HEADER, pn_rows

W, H, PAD = 560, 300, 50          # the plot area's canvas and margin (px); the legend adds LEGEND
LEGEND = 170
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf"]


def axis_map(lo: float, hi: float, a: float, b: float, log: bool = False):
    """The linear (or log10) map of [lo, hi] onto the pixel range [a, b]."""
    f = math.log10 if log else (lambda v: v)
    l, h = f(lo), f(hi)
    return lambda v: a + (f(v) - l) / (h - l) * (b - a)


def svg_plot(series: list[tuple[str, list, list]], xlabel: str, ylabel: str, title: str,
             logx: bool = False, xlim=None, ylim=None, marks: list[tuple[str, float, float]] = ()) -> str:
    """A line plot as SVG text: one polyline per series (label, x, y), ``marks`` as labelled
    points (a limit), axes with their end values, and a legend to the right of the plot."""
    xs = [v for _, x, _ in series for v in x] + [m[1] for m in marks]
    ys = [v for _, _, y in series for v in y] + [m[2] for m in marks]
    x0, x1 = xlim or (min(xs), max(xs))
    y0, y1 = ylim or (min(ys), max(ys))
    if y1 == y0:
        y0, y1 = y0 - 1, y1 + 1
    mx = axis_map(x0, x1, PAD, W - PAD / 2, logx)
    my = axis_map(y0, y1, H - PAD, PAD / 2)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W + LEGEND}" height="{H}" font-family="sans-serif" '
           f'font-size="11">', f'<rect width="{W + LEGEND}" height="{H}" fill="white"/>',
           f'<text x="{W / 2}" y="14" text-anchor="middle" font-size="12">{title}</text>',
           f'<rect x="{PAD}" y="{PAD / 2}" width="{W - 1.5 * PAD}" height="{H - 1.5 * PAD}" fill="none" stroke="black"/>',
           f'<text x="{PAD}" y="{H - PAD + 14}" text-anchor="middle">{x0:.4g}</text>',
           f'<text x="{W - PAD / 2}" y="{H - PAD + 14}" text-anchor="middle">{x1:.4g}</text>',
           f'<text x="{W / 2}" y="{H - 12}" text-anchor="middle">{xlabel}</text>',
           f'<text x="{PAD - 4}" y="{H - PAD}" text-anchor="end">{y0:.4g}</text>',
           f'<text x="{PAD - 4}" y="{PAD / 2 + 10}" text-anchor="end">{y1:.4g}</text>',
           f'<text x="12" y="{H / 2}" transform="rotate(-90 12 {H / 2})" text-anchor="middle">{ylabel}</text>']
    if y0 < 0 < y1:
        out.append(f'<line x1="{PAD}" y1="{my(0):.2f}" x2="{W - PAD / 2}" y2="{my(0):.2f}" stroke="#bbb"/>')
    for i, (label, x, y) in enumerate(series):
        c = COLOURS[i % len(COLOURS)]
        pts = " ".join(f"{mx(a):.2f},{my(b):.2f}" for a, b in zip(x, y))
        out.append(f'<polyline fill="none" stroke="{c}" stroke-width="1.5" points="{pts}"><title>{label}</title></polyline>')
        out.append(f'<text x="{W - PAD / 2 + 6}" y="{PAD / 2 + 10 + 13 * i}" fill="{c}">{label}</text>')
    for label, x, y in marks:
        out.append(f'<circle cx="{mx(x):.2f}" cy="{my(y):.2f}" r="4" fill="none" stroke="black"/>')
        out.append(f'<text x="{mx(x) + 6:.2f}" y="{my(y) - 6:.2f}">{label}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def isf_svg(point: dict) -> str:
    """g(phi) of every node of one phase-noise point, phi in degrees."""
    phi = [math.degrees(p) for p in point["phi"]]
    order = sorted(range(len(phi)), key=phi.__getitem__)
    series = [(k, [phi[i] for i in order], [g[i] / 1e12 for i in order]) for k, g in point["g"].items()]
    return svg_plot(series, "phase of the period [deg] (0: rising zero crossing of v(OUTP) - v(OUTN))",
                    "g = dphi/dq [rad/pC]",
                    f"ISF of vco_x by charge injection, {point['corner']}, VTUNE {point['vtune']:g} V",
                    xlim=(0, 360))


def pn_svg(points: list[dict], offsets=(1e5, 1e6, 1e7)) -> str:
    """L(df) of each point over the 1/f^2 region the method covers, with row 2's and row 7's
    limits as points."""
    series = []
    for p in points:
        if p.get("total"):
            series.append((f"{p['corner']} VTUNE {p['vtune']:g} V", list(offsets),
                           [float(pnoise.l_dbc(p["total"], f)) for f in offsets]))
    r2, r7 = spec.row(2), spec.row(7)
    marks = [(f"row 2: {spec.limit(r2):g}", 1e6, spec.limit(r2)), (f"row 7: {spec.limit(r7):g}", 1e7, spec.limit(r7))]
    return svg_plot(series, "offset [Hz]", "L [dBc/Hz]", "Phase noise by impulse sensitivity (1/f^2 region)",
                    logx=True, xlim=(offsets[0], offsets[-1]), marks=marks)


def role(label: str) -> str:
    """The part of the circuit an extracted device plays, from its model and nodes (the
    phase-noise command's labels: 'xpex.x$22 (npn13g2 outp x1.xpex.kpex_11 ...)')."""
    if "xtr" in label.split(" ")[0]:
        return "transformer (winding and coupling losses)"
    inner = label.partition("(")[2].rstrip(")").split()
    model, nodes = (inner[0], inner[1:]) if inner else (label, [])
    if model == "npn13g2":
        return "pair npn13G2"
    if model == "rppd":
        if any("vg" in n for n in nodes):
            return "varactor gates' DC returns RG"
        if "vb" in nodes:
            return "base bias resistors Rb"
        return "mirror reference resistor"
    if model == "sg13_hv_svaricap":
        return "varactors"
    if model == "sg13_lv_nmos":
        return "tail mirror nmos"
    return model


MECHANISMS = {"ic": "collector shot", "ib": "base shot", "rbi": "internal base resistance",
              "rbp": "base resistance (link)", "rb": "base resistance", "re": "emitter resistance",
              "rac": "channel resistance", "rend": "end resistance", "nr1": "thermal",
              "thermal": "thermal", "flicker": "flicker (at 1 MHz)", "id": "drain (channel)"}


def mechanism(source: str) -> str:
    """A noise source's mechanism from ngspice's name of it (qnpn13g2_ic, nr1, rs_thermal,
    nsg13_lv_nmos_flicker)."""
    last = source.rsplit("_", 1)[-1]
    return MECHANISMS.get(last, MECHANISMS.get(source, source))


def contributions_table(point: dict) -> list[tuple[str, str, float]]:
    """(role, mechanism, share of L) of a phase-noise point, largest first: each source
    (q.x1.xpex.x$22.qnpn13g2_ic) by its device's role and its own name (ic: collector shot
    noise, rbi: internal base resistance, ...)."""
    labels = {k.split(" (")[0]: k for k in point["by_instance"]}
    out: dict = {}
    for k, v in point["contrib"].items():
        parts = k.split(".")
        path = ".".join(parts[1:-1]).removeprefix("x1.")
        mech = mechanism(parts[-1])
        key = (role(labels.get(path, path)), mech)
        out[key] = out.get(key, 0.0) + v / point["total"]
    return sorted(((r, m, v) for (r, m), v in out.items()), key=lambda t: -t[2])


def render(run: Path, block: str = "vco_x") -> tuple[str, dict]:
    """(README text, {doc file name: SVG text})."""
    meas = json.loads((run / "measured.json").read_text())
    pn = json.loads((run / "pn_post" / "pn.json").read_text())
    docs = {}
    L = [f"# {block}: datasheet", "",
         "Generated by `make datasheet` (signoff/datasheet.py) from one `make` run; every figure below is that "
         "run's.  The flow and the methods: the repository's README.", "",
         "## Specification (post-layout unless stated)", "",
         "| row | kind | limit (brief) | status | worst point and margin |", "|---|---|---|---|---|"]
    for r in spec.table():
        met, why = spec.evaluate(r, meas)
        lim = "(reported)" if r["check"] == "report" else spec.fmt(r, spec.limit(r))
        status = "met" if met else ("unmet" if r["kind"] == "binding" else "-")
        L.append(f"| {r['id']} {r['name']} | {r['kind']} | {lim} | {status} | {why} |")
    L += ["", f"## Phase noise by impulse sensitivity ({pn['view']}-layout, {pn['form']} form)", "",
          "`python -m deltatank.pn --variant x --corners tt,ss,ff --dut <post-layout netlist>`: 32 injection "
          "phases, densities from .noise at frozen bias points, the ISF's DC part weighted with each "
          "source's density at 1 MHz (README, Phase noise).", "", *PN_HEADER, *pn_rows(pn, top=4)]
    L += ["", f"The thesis's {pn['thesis_1M']:g} dBc/Hz at 1 MHz is printed for comparison only.", ""]
    tt = [p for p in pn["points"] if p["corner"] == "tt" and not p.get("error")]
    if tt:
        rows = {}
        for p in tt:
            for r, m, v in contributions_table(p):
                rows.setdefault((r, m), {})[p["vtune"]] = v
        keep = [k for k, d in rows.items() if max(d.values()) >= 0.01]
        keep.sort(key=lambda k: -max(rows[k].values()))
        L += ["### Contributions at tt (post-layout), share of L", "",
              "| part | noise | " + " | ".join(f"VTUNE {p['vtune']:g} V" for p in tt) + " |",
              "|---|---|" + "---|" * len(tt)]
        for k in keep:
            L.append(f"| {k[0]} | {k[1]} | " + " | ".join(f"{100 * rows[k].get(p['vtune'], 0):.1f} %" for p in tt) + " |")
        rest = [sum(v for k, d in rows.items() if k not in keep for vt, v in d.items() if vt == p["vtune"]) for p in tt]
        L += ["| the rest (each below 1 %) | | " + " | ".join(f"{100 * x:.1f} %" for x in rest) + " |", ""]
    docs["pn.svg"] = pn_svg(pn["points"])
    L += ["![phase noise](doc/pn.svg)", ""]
    for p in pn["points"]:
        if p["corner"] == "tt" and not p.get("error"):
            name = f"isf_tt_vt{p['vtune']:g}.svg"
            docs[name] = isf_svg(p)
            L += [f"![ISF at tt, VTUNE {p['vtune']:g} V](doc/{name})", ""]
    return "\n".join(L), docs


def write(run: Path, block_dir: Path) -> None:
    text, docs = render(run, block_dir.name)
    for name, svg in docs.items():
        tools.write_text(block_dir / "doc" / name, svg)
    tools.write_text(block_dir / "README.md", text)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or not Path(argv[0]).is_dir() or not Path(argv[1]).is_dir():
        print("usage: python -m signoff.datasheet RUN_DIR BLOCK_DIR (both existing folders)", file=sys.stderr)
        return 2
    run = Path(argv[0])
    for need in (run / "measured.json", run / "pn_post" / "pn.json"):
        if not need.is_file():
            print(f"datasheet: {need} is missing (run make first)", file=sys.stderr)
            return 2
    write(run, Path(argv[1]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
