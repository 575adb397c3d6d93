"""Kit discovery: where IHP SG13G2 lives and how ngspice is set up for it.

Everything that needs the kit calls ``require()``; with no kit it raises ``NoKit``,
which the tests report as ``nokit`` (never as a pass).
"""
from __future__ import annotations

import os
from pathlib import Path

PDK = "ihp-sg13g2"


class NoKit(RuntimeError):
    """No $PDK_ROOT/ihp-sg13g2 on this machine."""


def root() -> Path | None:
    base = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(base) / PDK
    return p if (p / "libs.tech").is_dir() else None


def require() -> Path:
    p = root()
    if p is None:
        raise NoKit(f"nokit: no {PDK} under PDK_ROOT={os.environ.get('PDK_ROOT', '(unset)')}")
    return p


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
