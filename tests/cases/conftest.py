"""Test plumbing: kit detection (``nokit``), the one spine run the kit tests share, and the
unmet list printed at the end of every run."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from deltatank import kit, ledger, runs, spec, tools

REPO = Path(__file__).resolve().parents[2]
# one run folder per test run (a nested run, as in test_nokit, gets its own)
CI_RUN = Path(os.environ.get("DELTATANK_CI_RUN", REPO / "runs" / "ci")).resolve()
SPINE = CI_RUN / "vco_x"
# the time of each stage of this run, printed at its end (module set-ups that run flows add
# theirs; pytest's --durations lists the slowest tests)
STAGES: dict[str, float] = {}


@pytest.fixture(scope="session")
def kit_root():
    """The kit, or NoKit — reported as ``nokit``, never as a pass."""
    return kit.require()


@pytest.fixture(scope="session")
def spine(kit_root):
    """`make` on vco_x into runs/ci/vco_x, once per session (-k: every step runs, each test
    then judges its own step's result)."""
    t0 = time.perf_counter()
    # -j4: the independent steps (DRC, LVS, hand analysis, the benches at each corner) side
    # by side; each bench caps its own ngspice runs
    proc = subprocess.run(["make", "-k", "-j4", f"RUN={SPINE}", "report"], cwd=REPO,
                          capture_output=True, text=True)
    STAGES["spine: make report (layout, DRC, LVS, ring check, PEX, benches, report)"] = time.perf_counter() - t0
    (CI_RUN).mkdir(parents=True, exist_ok=True)
    (CI_RUN / "make_spine.out").write_text(proc.stdout + proc.stderr)
    return SPINE


@pytest.fixture(scope="module")
def hand_and_bench(spine):
    """The spine's hand figures as built (size.json), and its pre-layout bench points and
    passive-tank modes by VTUNE, for the tests that hold the one against the other."""
    a = load(spine / "size" / "size.json")["as_built"]
    pre = load(spine / "pre" / "results.json")
    tmax = spec.limits()["bench"]["vco_x"]["tmax"]
    pts = {p["vtune"]: p for p in pre["points"] if p["tmax"] == tmax}
    modes = {m["vtune"]: m for m in pre["modes"]}
    assert sorted(pts) == sorted(modes) == sorted(t["vtune"] for t in a["tanks"])
    return a, pts, modes


def pool(jobs: dict, stage: str) -> dict:
    """Run {name: callable} (DRC / LVS / layout runs) at most four at a time (each is one
    single-threaded KLayout run in its own folder and TMPDIR, ~0.5 GB); each result,
    or the exception it raised, which ``result`` re-raises in the test that owns the job.
    The pool's time is the stage time of ``stage``."""
    def one(item):
        name, fn = item
        try:
            return name, fn()
        except Exception as exc:    # noqa: BLE001 - handed to the test that owns the job
            return name, exc
    t0 = time.perf_counter()
    out = dict(runs.parallel(one, list(jobs.items()), min(4, runs.jobs())))
    STAGES[stage] = time.perf_counter() - t0
    return out


def result(results: dict, name: str):
    r = results[name]
    if isinstance(r, BaseException):
        raise r
    return r


def load(path: Path):
    assert path.is_file(), f"{path} was not produced (see runs/ci/make_spine.out)"
    return json.loads(path.read_text())


def pytest_sessionstart(session):
    # the CI run folder starts empty: no results.json, measured.json or view of an earlier
    # run can reach this run's checks or its unmet list
    if CI_RUN.exists():
        shutil.rmtree(CI_RUN)
    CI_RUN.mkdir(parents=True)


# every test's outcome in this run, by node id under tests/cases: the ledger's proofs
OUTCOMES: dict[str, str] = {}


def pytest_runtest_logreport(report):
    nid = report.nodeid.removeprefix("tests/cases/")
    if report.when == "call" or report.outcome != "passed":
        # a failed or skipped set-up or tear-down decides; a pass needs the call's pass
        if OUTCOMES.get(nid) in (None, "passed"):
            OUTCOMES[nid] = "nokit" if getattr(report, "nokit", False) else report.outcome


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if call.excinfo is not None and call.excinfo.errisinstance(kit.NoKit):
        rep.outcome = "skipped"          # carried as its own category below, never "passed"
        rep.nokit = True
        rep.longrepr = (str(item.path), item.location[1] or 0, str(call.excinfo.value))


def pytest_report_teststatus(report, config):
    if getattr(report, "nokit", False):
        return "nokit", "K", "NOKIT"


def pytest_sessionfinish(session, exitstatus):
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr is None:
        return
    if tr.stats.get("nokit") and session.exitstatus == 0:
        session.exitstatus = 1           # a run that found no kit has not passed
    # nothing may be skipped or xfailed: unmet figures live in the unmet list instead
    if any(tr.stats.get(k) for k in ("skipped", "xfailed", "xpassed")) and session.exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    """The specification table and the one unmet list: binding rows not met, stretch rows
    not measured, and every ledger item not proven by this run's tests and checks."""
    m = SPINE / "measured.json"
    measured = json.loads(m.read_text()) if m.is_file() else []
    text, _ = spec.report(measured)
    entries = ledger.unmet(measured, OUTCOMES, SPINE)
    tools.write_json(CI_RUN / "unmet.json", entries)
    terminalreporter.section(f"specification and unmet list (spine run: {SPINE})")
    terminalreporter.write_line(text)
    terminalreporter.write_line("")
    terminalreporter.write_line(ledger.render(entries))
    if STAGES:
        terminalreporter.section("stage times")
        for name, sec in STAGES.items():
            terminalreporter.write_line(f"{sec:8.1f} s  {name}")
