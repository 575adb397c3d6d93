"""Kit discovery: where IHP SG13G2 lives and how ngspice is set up for it.

Everything that needs the kit calls ``require()``; with no kit (``$PDK_ROOT`` unset, or
without ``ihp-sg13g2``) it raises ``NoKit``, which the tests report as ``nokit`` (never as
a pass) and the command-line tools print as one line with a non-zero exit.
"""
from __future__ import annotations

import os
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
