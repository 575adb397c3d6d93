"""Run folders and parallel tool runs.

One folder per run, never shared; one thread per ngspice run; the cores are split
among parallel runs by count (``jobs``), never by time.  ``jobs`` caps the ngspice
processes alive at once in this Python process as a whole, pools within pools included.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
import threading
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


# The cap on ngspice processes alive at once, taken at the leaf (``ngspice``): pools nest
# (test_faults runs plants in parallel, each plant's bench runs its points in parallel), and
# a cap per pool would multiply (4 plants x jobs() points).  Outer pools only wait.  Sized
# from jobs() once, at the first run; ``reset_slots`` makes the next run read it again.
_slots: threading.BoundedSemaphore | None = None
_slots_lock = threading.Lock()


def _ngspice_slots() -> threading.BoundedSemaphore:
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(jobs())
        return _slots


def reset_slots() -> None:
    """Forget the cap; the next ngspice run sizes it from DELTATANK_JOBS again.  Runs alive
    now keep their slots in the old one, so call it only between runs (tests)."""
    global _slots
    with _slots_lock:
        _slots = None


def ngspice(deck: Path) -> subprocess.CompletedProcess:
    """Run one ngspice deck in batch mode in its own folder with the kit's .spiceinit,
    waiting for a free slot first: at most jobs() ngspice processes of this Python process
    are alive at once, however the callers' pools nest."""
    deck = Path(deck)
    kit.write_spiceinit(deck.parent)
    env = kit.env()
    with _ngspice_slots(), open(deck.parent / "ngspice.log", "w") as log:
        return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def layout(block: str, out_gds: Path, overrides: dict | None = None) -> Path:
    """The block's layout generator (blocks/<block>/layout.py, a KLayout batch run, as the
    Makefile's layout step) with size overrides {"section.key": value} into ``out_gds``
    and its sidecar JSON.  Each run gets a TMPDIR of its own: the kit's PCell library
    writes and deletes a fixed-name file there ($TMPDIR/via_stack_code_pre.py) while it
    loads, so two runs started together in one TMPDIR can lose their PCells."""
    out_gds = Path(out_gds).resolve()
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    side = out_gds.with_suffix(".json")
    for old in (out_gds, side):                    # never judge a stale copy
        old.unlink(missing_ok=True)
    ov = overrides or {}
    arg = ",".join(f"{k}={json.dumps(v)}" for k, v in ov.items())
    with tempfile.TemporaryDirectory(dir=out_gds.parent) as tmp:
        p = subprocess.run(["klayout", "-zz", "-rd", f"out={out_gds}", "-rd", f"sizes_override={arg}",
                            "-r", str(REPO / "blocks" / block / "layout.py")],
                           cwd=REPO, env=dict(kit.env(), TMPDIR=tmp), capture_output=True, text=True)
    (out_gds.parent / "layout.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out_gds.is_file() or not side.is_file():
        msg = (p.stderr or p.stdout).strip().splitlines()
        raise RuntimeError(f"layout of {block} with {arg or 'no overrides'} failed: "
                           f"{msg[-1] if msg else 'exit ' + str(p.returncode)}")
    got = json.loads(side.read_text())["overrides"]
    if got != ov:
        raise RuntimeError(f"the layout generator took {got}, not {ov}")
    return out_gds


def parallel(fn, items, n: int | None = None) -> list:
    """fn over items, n at a time (threads only wait on child processes)."""
    with ThreadPoolExecutor(max_workers=n or jobs()) as ex:
        return list(ex.map(fn, items))
