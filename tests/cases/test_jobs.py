"""DELTATANK_JOBS caps the ngspice processes alive at once in one Python process, however
the pools nest (test_faults runs plants in parallel, and each plant's bench runs its points
in parallel: a cap per pool would give plants x jobs() at once).

Counted, not assumed: a fake ngspice first on PATH logs its start and its end, under a lock,
into one file, and holds between them; the log's running count is the concurrency.
"""
from __future__ import annotations

import os
import stat

import pytest

from deltatank import kit, runs

HOLD_S = 0.4        # long beside the thread start-up, so the runs a cap lets through overlap

FAKE_NGSPICE = """#!/bin/sh
# fake ngspice for test_jobs: refuses to run without the deck's .spiceinit, as the real
# runs need it; logs start and end under a lock so the log's order is the true order
[ -f .spiceinit ] || { echo "no .spiceinit in $PWD" >&2; exit 3; }
log="$FAKE_NGSPICE_LOG"
( flock 9; echo "start $PWD" >> "$log" ) 9> "$log.lock"
sleep {hold}
( flock 9; echo "end $PWD" >> "$log" ) 9> "$log.lock"
echo "fake ngspice done"
"""


def max_alive(log_lines) -> int:
    alive = peak = 0
    for line in log_lines:
        alive += 1 if line.startswith("start ") else -1
        assert alive >= 0, "an end logged before its start"
        peak = max(peak, alive)
    assert alive == 0, "a run started and never ended"
    return peak


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """PATH with the fake ngspice first, a kit root holding only the .spiceinit, the log."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(FAKE_NGSPICE.replace("{hold}", str(HOLD_S)))
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    spiceinit = tmp_path / "pdk" / kit.PDK / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* fake kit spiceinit\n")
    log = tmp_path / "ngspice_runs.log"
    log.touch()
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))
    yield log
    runs.reset_slots()               # the next ngspice user sizes the cap from its own setting


def nested_runs(root, outer: int = 4, inner: int = 4) -> list:
    """outer pools of inner ngspice runs each, every run in its own folder (as test_faults:
    plants in parallel, each plant's bench points in parallel)."""
    def plant(i):
        def point(j):
            d = runs.fresh(root / f"plant{i}" / f"point{j}")
            (d / "deck.spice").write_text("* deck\n.end\n")
            return d, runs.ngspice(d / "deck.spice")
        return runs.parallel(point, range(inner), inner)
    return [r for rs in runs.parallel(plant, range(outer), outer) for r in rs]


@pytest.mark.parametrize("jobs, cap", [(3, 3), (16, None)], ids=["jobs3", "jobs16_control"])
def test_jobs_caps_all_ngspice_processes_of_nested_pools(fake_ngspice, tmp_path, monkeypatch, jobs, cap):
    monkeypatch.setenv("DELTATANK_JOBS", str(jobs))
    runs.reset_slots()
    done = nested_runs(tmp_path / "runs")
    assert len(done) == 16
    for d, proc in done:             # every run had the kit's .spiceinit and its own log
        assert proc.returncode == 0, (d / "ngspice.log").read_text()
        assert (d / "ngspice.log").read_text().strip() == "fake ngspice done"
        assert (d / ".spiceinit").read_text().endswith("set num_threads=1\n")
    lines = fake_ngspice.read_text().splitlines()
    assert len(lines) == 32
    peak = max_alive(lines)
    if cap is not None:
        # never above the cap, and reached: the cap is what limits, not a serial run
        assert peak == cap, f"{peak} ngspice runs alive at once under DELTATANK_JOBS={jobs}"
    else:
        # the control: with room for all 16 the same pools run more than 3 at once, so the
        # count above would see a cap that does not hold
        assert peak > 3, f"only {peak} alive at once with DELTATANK_JOBS={jobs}"


def test_the_cap_is_read_again_after_reset(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("DELTATANK_JOBS", "1")
    runs.reset_slots()
    nested_runs(tmp_path / "runs", outer=2, inner=2)
    assert max_alive(fake_ngspice.read_text().splitlines()) == 1
