"""Small shared helpers: the Python that runs the kit's scripts, atomic writes."""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path


def python() -> str:
    """The Python the kit's run_drc.py / run_lvs.py need (klayout + docopt): $PYTHON_EXE."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise RuntimeError("no PYTHON_EXE and no python3 on PATH")
    return exe


def write_json(path: Path, data) -> Path:
    """Write JSON to a temporary file, then rename: a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, default=str))
    tmp.replace(path)
    return path
