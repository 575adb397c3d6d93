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


def write_text(path: Path, text: str) -> Path:
    """Write text to a temporary file, then rename: a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def write_json(path: Path, data) -> Path:
    """JSON, written as write_text writes."""
    return write_text(path, json.dumps(data, indent=1, default=str))
