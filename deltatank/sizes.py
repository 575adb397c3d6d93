"""Block sizes: ``blocks/<block>/sizes.toml`` plus overrides ({"section.key": value}, used
by planted faults and sweeps).  Standard library and ``coil`` only, so KLayout's own
Python (which has no jinja2) reads sizes the same way the netlister does."""
from __future__ import annotations

import copy
import tomllib
from pathlib import Path

from . import coil

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"


def block_dir(block: str) -> Path:
    d = BLOCKS / block
    if not (d / "sizes.toml").is_file():
        raise ValueError(f"unknown block {block!r}: no {d}/sizes.toml")
    return d


def load(block: str, overrides: dict | None = None) -> dict:
    with open(block_dir(block) / "sizes.toml", "rb") as fh:
        s = copy.deepcopy(tomllib.load(fh))
    for dotted, value in (overrides or {}).items():
        sec, _, key = dotted.partition(".")
        if sec not in s or key not in s[sec]:
            raise ValueError(f"no size {dotted!r} in {block}/sizes.toml")
        s[sec][key] = value
    return s


def transformer(s: dict) -> coil.Transformer:
    t = s["tank"]
    return coil.Transformer(od1=t["od1"], w1=t["w1"], od2=t["od2"], w2=t["w2"], od3=t["od3"],
                            w3=t["w3"], metal=t["metal"], freq=t["freq"],
                            ring_gap=t["ring_gap"], ring_w=t["ring_w"], ring_slit=t["ring_slit"])
