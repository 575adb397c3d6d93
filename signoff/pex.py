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

from deltatank import coil, kit, netlist, pex, runs, tools

BLOCK = "vco_x"
PINS = ["VCC", "GND", "OUTP", "OUTN", "VTUNE", "VB", "EN"]   # the schematic's pin order
# coil terminals by net label: primary OUTP/OUTN with VCC at the centre tap, secondary VG1/VG2
PRIMARY, SECONDARY = ("OUTP", "OUTN", "VCC"), ("VG1", "VG2")
RSHUNT = 1e12   # a net reached only through caps gets a DC path; 1 Tohm loads nothing


def post_netlist(kpex_text: str) -> str:
    """kpex netlist -> ngspice subckt `vco_x` with the schematic's pin order."""
    model = f"{BLOCK}_xfmr"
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
    xf = netlist.transformer(netlist.sizes(BLOCK))
    return "\n".join([
        f"* {BLOCK} post-layout: kpex 2.5D CC extraction + project transformer model",
        coil.spice_model(xf, model),
        body,
        f".subckt {BLOCK} {' '.join(PINS)}",
        f"Xpex {' '.join(conn)} {BLOCK}_pex",
        f".ends {BLOCK}", ""])


def run(gds: Path, run_dir: Path, threads: int = 1) -> dict:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    kit.require()
    run_dir = runs.fresh(Path(run_dir).resolve())
    t0 = time.perf_counter()
    net = pex.run_kpex(gds, BLOCK, run_dir / "kpex", threads=threads)
    seconds = time.perf_counter() - t0
    text = post_netlist(net.read_text())
    out = run_dir / f"{BLOCK}_post.spice"
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    caps = re.findall(r"^Cext_\S+\s+\S+\s+\S+\s+(\S+)f$", text, re.M)
    return {"netlist": str(out), "seconds": seconds, "caps": len(caps),
            "c_total_fF": sum(float(c) for c in caps)}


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
    print(f"pex {BLOCK}: {r['caps']} parasitic caps, {r['c_total_fF']:.1f} fF in all "
          f"({r['seconds']:.1f} s) -> {r['netlist']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
