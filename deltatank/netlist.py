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
from . import sizes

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
    text = render(block, mode, overrides)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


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
