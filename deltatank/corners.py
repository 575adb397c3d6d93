"""Process corners: the kit library section of each named corner, from spec/spec.toml
([corners.<name>]: hbt, mos_lv, mos_hv, res, cap -> cornerHBT/MOSlv/MOShv/RES/CAP.lib)."""
from __future__ import annotations

from . import spec

LIBS = {"hbt": "cornerHBT.lib", "mos_lv": "cornerMOSlv.lib", "mos_hv": "cornerMOShv.lib",
        "res": "cornerRES.lib", "cap": "cornerCAP.lib"}


def get(name: str) -> dict:
    table = spec.limits()["corners"]
    if name not in table:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return {"name": name, **table[name]}
