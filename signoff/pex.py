"""make pex: parasitic capacitances by kpex 2.5D (CC mode, devices as black boxes), and the
post-layout netlist: the extracted devices and capacitances with the project's transformer
model put where the coils are (RC extraction gives no inductance; the model is the same
one the pre-layout netlist uses, so pre/post differ only by what the layout adds).

  python -m signoff.pex GDS RUN_DIR      -> RUN_DIR/vco_x_post.spice
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

import klayout.db as kdb

from deltatank import coil, kit, pex, runs, sizes, tools

BLOCK = "vco_x"
PINS = ["VCC", "GND", "OUTP", "OUTN", "VTUNE", "VB", "EN"]   # the schematic's pin order
# coil terminals by net label: primary OUTP/OUTN with VCC at the centre tap, secondary VG1/VG2
PRIMARY, SECONDARY = ("OUTP", "OUTN", "VCC"), ("VG1", "VG2")
RSHUNT = 1e12   # a net reached only through caps gets a DC path; 1 Tohm loads nothing
# devices whose own metal/poly kpex extracts although the kit model holds part of it: each
# entry says which terminal pairs its model holds, with the kit line (deltatank.pex.HeldCaps);
# only those pairs are de-embedded (the varactor's gate-to-substrate caps stay)
DEEMBED = (pex.SVARICAP,)


def reference_gds(gds: Path, out: Path) -> Path:
    """The layout's DEEMBED device instances alone, in place, with no routing."""
    src = kdb.Layout()
    src.read(str(gds))
    top = src.cell(BLOCK)
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ref = ly.create_cell(BLOCK)
    cells = {}
    for inst in top.each_inst():
        c = src.cell(inst.cell_index)
        if c.name.split("$")[0] in {h.pcell for h in DEEMBED}:
            if c.cell_index() not in cells:
                tc = ly.create_cell(c.name)
                tc.copy_tree(c)
                cells[c.cell_index()] = tc.cell_index()
            ref.insert(kdb.CellInstArray(cells[c.cell_index()], inst.cplx_trans))
    ly.write(str(out))
    return out


def post_netlist(kpex_text: str, ref_text: str) -> tuple[str, list]:
    """kpex netlist (and the devices-only reference extraction) -> ngspice subckt `vco_x`
    with the schematic's pin order; also returns the de-embedding report (per net pair: the
    caps inside the devices, what was removed and the kit line that holds it)."""
    model = f"{BLOCK}_xfmr"
    kpex_text, deembedding = pex.deembed(kpex_text, ref_text, DEEMBED)
    body = pex.to_ngspice(kpex_text, pex.transformer_map(model, PRIMARY, SECONDARY), rshunt=RSHUNT)
    m = re.search(rf"^\.SUBCKT\s+{BLOCK}\s+(.*)$", body, re.M | re.I)
    if not m:
        raise ValueError(f"kpex netlist has no .SUBCKT {BLOCK}")
    ext_pins = m.group(1).split()
    missing = [p for p in PINS if p not in ext_pins]
    if missing:
        raise ValueError(f"extracted {BLOCK} lacks pin label(s) {missing}; pins found: {ext_pins}")
    body = body[:m.start()] + f".SUBCKT {BLOCK}_pex {' '.join(ext_pins)}" + body[m.end():]
    body = re.sub(rf"^\.ENDS\s+{BLOCK}\s*$", f".ENDS {BLOCK}_pex", body, flags=re.M | re.I)
    # the substrate is GND (ptap ring and taps); other labelled nets stay internal
    conn = ["GND" if p == "sub!" else p for p in ext_pins]
    xf = sizes.transformer(sizes.load(BLOCK))
    text = "\n".join([
        f"* {BLOCK} post-layout: kpex 2.5D CC extraction + project transformer model",
        "* de-embedded device-internal caps that the kit models hold (fF): "
        + (", ".join(f"{r['pair']} {r['removed_fF']:.1f} ({r['roles']})" for r in deembedding if r["removed_fF"] > 0)
           or "none"),
        "* kept (no kit model holds them): "
        + (", ".join(f"{r['pair']} {r['in_devices_fF']:.1f} ({r['roles']})" for r in deembedding if not r["held_by"])
           or "none"),
        coil.spice_model(xf, model, caps=coil.model_caps(xf)),
        body,
        f".subckt {BLOCK} {' '.join(PINS)}",
        f"Xpex {' '.join(conn)} {BLOCK}_pex",
        f".ends {BLOCK}", ""])
    floating = pex.floating_nodes(text, BLOCK)
    if floating:
        raise ValueError(f"post-layout {BLOCK} has floating nodes (no DC path to a pin or ground): "
                         f"{', '.join(floating)}")
    return text, deembedding


def run(gds: Path, run_dir: Path, threads: int = 1) -> dict:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    kit.require()
    run_dir = runs.fresh(Path(run_dir).resolve())
    t0 = time.perf_counter()
    net = pex.run_kpex(gds, BLOCK, run_dir / "kpex", threads=threads)
    ref = pex.run_kpex(reference_gds(gds, run_dir / f"{BLOCK}_devices.gds"), BLOCK,
                       run_dir / "kpex_devices", threads=threads)
    seconds = time.perf_counter() - t0
    text, deembedding = post_netlist(net.read_text(), ref.read_text())
    out = tools.write_text(run_dir / f"{BLOCK}_post.spice", text)
    caps = re.findall(r"^Cext_\S+\s+\S+\s+\S+\s+(\S+)f$", text, re.M)
    return {"netlist": str(out), "seconds": seconds, "caps": len(caps),
            "c_total_fF": sum(float(c) for c in caps),
            "deembedded_fF": {r["pair"]: r["removed_fF"] for r in deembedding if r["removed_fF"] > 0},
            "deembedding": deembedding}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m signoff.pex GDS RUN_DIR", file=sys.stderr)
        return 2
    try:
        r = run(Path(argv[0]), Path(argv[1]))
    except (ValueError, RuntimeError, kit.NoKit) as exc:
        print(f"pex: {exc}", file=sys.stderr)
        return 2
    tools.write_json(Path(argv[1]) / "pex.json", r)
    print(f"pex {BLOCK}: de-embedding of device-internal caps (only what the kit models hold):")
    print("  " + pex.deembed_table(r["deembedding"]).replace("\n", "\n  "))
    print(f"pex {BLOCK}: {r['caps']} parasitic caps, {r['c_total_fF']:.1f} fF in all "
          f"({r['seconds']:.1f} s) -> {r['netlist']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
