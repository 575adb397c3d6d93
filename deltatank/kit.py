"""Kit discovery: where IHP SG13G2 lives and how ngspice is set up for it.

Everything that needs the kit calls ``require()``; with no kit (``$PDK_ROOT`` unset, or
without ``ihp-sg13g2``) it raises ``NoKit``, which the tests report as ``nokit`` (never as
a pass) and the command-line tools print as one line with a non-zero exit.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

PDK = "ihp-sg13g2"
# the typical ITF, relative to $PDK_ROOT (so a stored result names it without a machine path)
ITF_REL = f"{PDK}/libs.tech/parasitics/itf/sg13g2_typ.itf"


class NoKit(RuntimeError):
    """No $PDK_ROOT/ihp-sg13g2 on this machine."""


def pdk_root() -> Path:
    """$PDK_ROOT, the directory that holds ``ihp-sg13g2``.  Required, with no default: a
    default would be a path of one machine, and on another one a kit found there (or none)
    would be a silent guess.  Made absolute, since every tool runs in its own run folder."""
    base = os.environ.get("PDK_ROOT", "").strip()
    if not base:
        raise NoKit(f"nokit: PDK_ROOT is not set (export PDK_ROOT=<the directory holding {PDK}>)")
    return Path(os.path.abspath(base))


def root() -> Path | None:
    """The kit, or None when there is none (PDK_ROOT unset or without the kit)."""
    try:
        return require()
    except NoKit:
        return None


def require() -> Path:
    p = pdk_root() / PDK
    if not (p / "libs.tech").is_dir():
        raise NoKit(f"nokit: no {PDK} under PDK_ROOT={p.parent}")
    return p


def itf() -> Path:
    """The kit's typical ITF (layer stack: heights, thicknesses, eps_r, sheet resistances),
    which the coil model, its capacitance and the field solve all read."""
    base = pdk_root()
    if not (base / ITF_REL).is_file():
        raise NoKit(f"nokit: no kit ITF {ITF_REL} under PDK_ROOT={base}")
    return base / ITF_REL


def klayout_path() -> Path:
    return require() / "libs.tech" / "klayout"


def drc_script() -> Path:
    return klayout_path() / "tech" / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return klayout_path() / "tech" / "lvs" / "run_lvs.py"


def env() -> dict:
    """Environment for every kit tool: one thread per run (ngspice and OpenMP)."""
    e = dict(os.environ)
    e.update(PDK_ROOT=str(require().parent), PDK=PDK, OMP_NUM_THREADS="1",
             KLAYOUT_PATH=str(klayout_path()))
    return e


def write_spiceinit(run_dir: Path) -> None:
    """The kit's .spiceinit (OSDI models, sourcepath) beside the deck, pinned to one thread."""
    src = require() / "libs.tech" / "ngspice" / ".spiceinit"
    (Path(run_dir) / ".spiceinit").write_text(src.read_text() + "\nset num_threads=1\n")


# The thick-oxide varactor at high temperature.  sg13_hv_svaricap's well-substrate diode
# (sg13g2_svaricaphv_mod.lib:82, `.model dsubw d ... vj = 0.1 ... php = 0.457`) has a
# bottom built-in potential of 0.1 V, which ngspice's temperature scaling drives through
# zero to NaN above ~85 C: with the well reverse-biased the transient stops at t = 0
# ("Timestep too small", notes/toolchain.md).  The fix is generated per run, never
# committed and never written into the kit: a copy of cornerMOShv.lib in the run folder
# (ngspice finds a library in the deck's folder before its sourcepath), its includes
# pointed back at the kit but for the varactor card, whose copy beside it carries the
# junction's own sidewall potential php = 0.457 V as vj.  The diode's area term is
# ~1e-25 F, so at 27 C the varactor is unchanged (tests/cases/test_hot_varactor.py).
HOT_VARACTOR_VJ = 0.457
HOT_VARACTOR_ABOVE = 27.0     # C: used above the kit's tnom only


HOT_CARDS = ("sg13g2_svaricaphv_mod.lib", "sg13g2_svaricaphv_mod_mismatch.lib")   # typical/corner, mismatch


def shadow_hot_varactor(run_dir: Path) -> Path:
    """Write the fixed cornerMOShv.lib (and its varactor cards) into ``run_dir``; returns
    the library's path.  The deck keeps `.lib cornerMOShv.lib <section>`."""
    models = require() / "libs.tech" / "ngspice" / "models"
    run_dir = Path(run_dir)
    fixed = {}
    for name in HOT_CARDS:
        card, n = re.subn(r"^(\.model dsubw d .*?\bvj\s*=\s*)0\.1\b", rf"\g<1>{HOT_VARACTOR_VJ}",
                          (models / name).read_text(), flags=re.M)
        if n != 1:
            raise RuntimeError(f"the kit's {name} has no `.model dsubw d ... vj = 0.1` line to fix "
                               "(another kit version?)")
        fixed[name] = card
    for name, card in fixed.items():
        (run_dir / name.replace(".lib", "_hot.lib")).write_text(card)

    def include(m):
        name = m.group(2)
        target = run_dir / name.replace(".lib", "_hot.lib") if name in HOT_CARDS else models / name
        return f"{m.group(1)}{target}"
    out = run_dir / "cornerMOShv.lib"
    out.write_text(re.sub(r"^(\s*\.include\s+)(\S+)", include, (models / "cornerMOShv.lib").read_text(),
                          flags=re.M | re.I))
    return out
