"""Process corners: kit library sections for each named corner.

ss is the slow corner (worst-case HBT, slow MOS, high-R resistors, high-C caps);
ff the fast one.  Sections from the kit's cornerHBT/MOSlv/MOShv/RES/CAP.lib.
"""
CORNERS = {
    "tt": {"name": "tt", "hbt": "hbt_typ", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"},
    "ss": {"name": "ss", "hbt": "hbt_wcs", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"},
    "ff": {"name": "ff", "hbt": "hbt_bcs", "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"},
}


def get(name: str) -> dict:
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]
