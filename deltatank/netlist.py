"""One description per block -> simulation netlist and LVS (CDL) netlist.

A block folder holds ``sizes.toml`` (every device size, in one place) and
``<block>.spice.j2``.  The template instantiates devices through the macros in
``templates/devices.j2``; each macro writes the ngspice form (X call to the kit
subckt) in mode ``sim`` and the CDL form (device letter, as the kit's LVS reads it)
in mode ``cdl``.  The two views therefore cannot drift apart.
"""
from __future__ import annotations

from pathlib import Path

import jinja2

from . import coil
from . import sizes, tools

MODES = ("sim", "cdl")


def render(block: str, mode: str, overrides: dict | None = None) -> str:
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    s = sizes.load(block, overrides)
    xf = sizes.transformer(s)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(sizes.block_dir(block)),
                                                             str(Path(__file__).parent / "templates")]),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    tmpl = env.get_template(f"{block}.spice.j2")
    model = coil.spice_model(xf, f"{block}_xfmr", caps=coil.model_caps(xf)) if mode == "sim" else None
    return tmpl.render(mode=mode, s=s, xfmr_model=model,
                       xfmr_cdl=coil.cdl_params(xf) if mode == "cdl" else None)


def write(block: str, mode: str, path: Path, overrides: dict | None = None) -> Path:
    """Render and write atomically (temporary file, then rename)."""
    return tools.write_text(path, render(block, mode, overrides))


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m deltatank.netlist",
                                 description="render a block's simulation or CDL netlist")
    ap.add_argument("block")
    ap.add_argument("mode", choices=MODES)
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        write(a.block, a.mode, Path(a.out))
    except (ValueError, OSError, jinja2.TemplateError) as exc:
        print(f"netlist: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


def kit_instances(dut: Path, top: str, ports: list[str], prefix: str = "x1") -> list[tuple]:
    """Every kit instance (an X line whose model no subckt of the file defines) under the
    subckt ``top`` of a netlist, flattened as a bench that instantiates ``top`` as
    ``prefix`` names them: [(instance path, model, nodes)], all lower case; the top's
    ports keep their names (gnd is node 0).  Pre-layout that is x1.b1, post-layout the
    extracted nets inside the parasitic subckt (x1.xpex.kpex_11)."""
    subs, cur = {}, None
    for raw in Path(dut).read_text().splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            subs[cur] = {"ports": [x.lower() for x in tok[2:] if "=" not in x], "lines": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur]["lines"].append(tok)
    if top not in subs:
        raise ValueError(f"{dut}: no .subckt {top}")
    found = []

    def walk(sub, path, netmap):
        for tok in subs[sub]["lines"]:
            if not tok[0].lower().startswith("x"):
                continue
            nodes = [x for x in tok[1:] if "=" not in x]
            model = nodes[-1].lower()
            nodes = [netmap.get(x.lower(), f"{path}.{x.lower()}") for x in nodes[:-1]]
            if model in subs:
                walk(model, f"{path}.{tok[0].lower()}", dict(zip(subs[model]["ports"], nodes)))
            else:
                found.append((f"{path}.{tok[0].lower()}", model, nodes))
    walk(top, prefix, {p.lower(): p.lower() for p in ports} | {"gnd": "0"})
    return found
