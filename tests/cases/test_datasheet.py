"""The block datasheet (signoff/datasheet.py): its plots put each point where it belongs,
and it carries the run's own figures."""
import math
import re

import pytest
from conftest import load

from signoff import datasheet as ds


def polylines(svg: str) -> dict:
    """{label: [(px, py)]} of an SVG written by svg_plot."""
    out = {}
    for pts, label in re.findall(r'<polyline [^>]*points="([^"]*)"><title>([^<]*)</title>', svg):
        out[label] = [tuple(map(float, p.split(","))) for p in pts.split()]
    return out


def test_the_plot_maps_its_ends_and_a_log_axis_by_decades():
    svg = ds.svg_plot([("a", [1e5, 1e6, 1e7], [-80.0, -100.0, -120.0])], "x", "y", "t",
                      logx=True, xlim=(1e5, 1e7), ylim=(-120.0, -80.0))
    (p0, p1, p2), = polylines(svg).values()
    # x: the ends at the plot area's edges, 1e6 half way on a log axis (not at 1/10 of it)
    assert p0[0] == pytest.approx(ds.PAD) and p2[0] == pytest.approx(ds.W - ds.PAD / 2)
    assert p1[0] == pytest.approx((p0[0] + p2[0]) / 2)
    # y: the larger value higher up (SVG's y grows downwards)
    assert p0[1] == pytest.approx(ds.PAD / 2) and p2[1] == pytest.approx(ds.H - ds.PAD)
    assert p1[1] == pytest.approx((p0[1] + p2[1]) / 2)


def test_the_datasheet_carries_the_runs_figures(spine, tmp_path):
    block = tmp_path / "vco_x"
    block.mkdir()
    ds.write(spine, block)
    md = (block / "README.md").read_text()
    pn = load(spine / "pn_post" / "pn.json")
    for p in pn["points"]:
        assert f"| {p['corner']} | {p['vtune']:.1f} | {p['freq'] / 1e9:.3f} | {p['L'][str(1e6)]:.1f} |" in md
    # every specification row has its line
    assert all(f"| {i} " in md for i in range(1, 11))
    for p in (q for q in pn["points"] if q["corner"] == "tt"):
        svg = (block / "doc" / f"isf_tt_vt{p['vtune']:g}.svg").read_text()
        lines = polylines(svg)
        assert sorted(lines) == sorted(p["g"])
        # each node's curve read back through the axis map is its g(phi), in phase order
        gs = [v / 1e12 for g in p["g"].values() for v in g]
        my = ds.axis_map(min(gs), max(gs), ds.H - ds.PAD, ds.PAD / 2)
        for node, pts in lines.items():
            want = sorted(zip(p["phi"], p["g"][node]))
            assert [py for _, py in pts] == pytest.approx([my(g / 1e12) for _, g in want], abs=0.01)
            assert pts[0][0] < pts[-1][0]
    assert "![phase noise](doc/pn.svg)" in md and (block / "doc" / "pn.svg").is_file()


def test_the_contribution_table_adds_up_and_names_the_parts(spine):
    """Issue 23's table: every source lands in one row, the shares of a point add up to 1,
    and the parts are named from the extracted devices' models and nodes."""
    pn = load(spine / "pn_post" / "pn.json")
    for p in (q for q in pn["points"] if q["corner"] == "tt"):
        rows = ds.contributions_table(p)
        assert sum(v for _, _, v in rows) == pytest.approx(1.0, abs=1e-9)
        parts = {r for r, _, _ in rows}
        assert {"pair npn13G2", "varactor gates' DC returns RG", "transformer (winding and coupling losses)",
                "varactors", "tail mirror nmos"} <= parts, parts
    assert ds.mechanism("qnpn13g2_ic") == "collector shot" and ds.mechanism("nr1") == "thermal"
    assert ds.role("xpex.x$19 (rppd 0 x1.vg2 0)") == "varactor gates' DC returns RG"
    assert ds.role("xpex.x$16 (rppd vb x1.xpex.kpex_9 0)") == "base bias resistors Rb"
