"""Run folders and parallel tool runs.

One folder per run, never shared; one thread per ngspice run; the cores are split
among parallel runs by count (``jobs``), never by time.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

REPO = Path(__file__).resolve().parent.parent
RUNS = Path(os.environ.get("DELTATANK_RUNS", REPO / "runs"))


def jobs() -> int:
    """Parallel runs: DELTATANK_JOBS, else every core (each run is single-threaded)."""
    n = os.environ.get("DELTATANK_JOBS")
    return max(1, int(n)) if n else max(1, os.cpu_count() or 1)


def fresh(path: Path) -> Path:
    """An empty run folder of its own (old contents of that one run are removed)."""
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def ngspice(deck: Path) -> subprocess.CompletedProcess:
    """Run one ngspice deck in batch mode in its own folder with the kit's .spiceinit."""
    deck = Path(deck)
    kit.write_spiceinit(deck.parent)
    with open(deck.parent / "ngspice.log", "w") as log:
        return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=kit.env(),
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def parallel(fn, items, n: int | None = None) -> list:
    """fn over items, n at a time (threads only wait on child processes)."""
    with ThreadPoolExecutor(max_workers=n or jobs()) as ex:
        return list(ex.map(fn, items))
