"""Test plumbing: kit detection (``nokit``), the one spine run the kit tests share, and the
unmet list printed at the end of every run."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import pytest

from deltatank import kit, ledger, runs, spec, tools

REPO = Path(__file__).resolve().parents[2]
# one run folder per test run (a nested run, as in test_nokit, gets its own)
CI_RUN = Path(os.environ.get("DELTATANK_CI_RUN", REPO / "runs" / "ci")).resolve()
SPINE = CI_RUN / "vco_x"
# the corners CI runs the phase-noise command at (make's default: tt,ss,ff)
PN_CORNERS = ["tt"]
# the time of each stage of this run, printed at its end (module set-ups that run flows add
# theirs; pytest's --durations lists the slowest tests)
STAGES: dict[str, float] = {}
_T0 = time.perf_counter()


@pytest.fixture(scope="session")
def kit_root():
    """The kit, or NoKit — reported as ``nokit``, never as a pass."""
    return kit.require()


# ---------------------------------------------------------------- the heavy set-ups, side by side
# A fixture whose set-up runs a flow for minutes registers its body with @background(name):
# once collection ends, every registered body whose fixture a collected test needs starts in
# a thread, all side by side (their ngspice and KLayout runs fill the cores that one flow at
# a time leaves idle); the fixture then waits for its own (waited(name)).  Without the kit
# nothing starts early, and the fixture's kit_root reports nokit as before.
BACKGROUND: dict[str, object] = {}
_STARTED: dict[str, Future] = {}
_EXECUTOR = ThreadPoolExecutor(max_workers=16)


def background(name: str):
    """Register the body of the fixture ``name`` to start as soon as collection ends."""
    def reg(fn):
        BACKGROUND[name] = fn
        return fn
    return reg


def _start(name: str) -> Future:
    if name not in _STARTED:
        _STARTED[name] = _EXECUTOR.submit(BACKGROUND[name])
    return _STARTED[name]


def waited(name: str):
    """The result of the registered body ``name`` (started now if it was not yet); its
    exception is raised in the fixture that waits for it."""
    return _start(name).result()


def _patches(item) -> bool:
    """A test that patches process-wide state (environment, module attributes) through
    monkeypatch: it must not run while the set-ups run in their threads of this process."""
    return "monkeypatch" in item.fixturenames


def pytest_collection_modifyitems(session, config, items):
    """The tests that do not wait for the spine run first, in their order, while the spine
    and the other heavy set-ups run in their threads; then the rest, in theirs; last the
    tests that patch process-wide state, once every set-up thread has ended."""
    items.sort(key=lambda it: (_patches(it), "spine" in it.fixturenames))


@pytest.fixture(autouse=True)
def _alone_when_patching(request):
    """Before a patching test (an autouse fixture is set up before the test's own): wait for
    every set-up thread, so that no thread reads a patched environment or function (their
    failures belong to the fixtures that wait for them)."""
    if "monkeypatch" in request.fixturenames:
        for fut in list(_STARTED.values()):
            fut.exception()
    yield


def pytest_collection_finish(session):
    try:
        kit.require()
    except kit.NoKit:
        return
    needed = set().union(*(set(item.fixturenames) for item in session.items))
    for name in BACKGROUND:
        if name in needed:
            _start(name)


@background("spine")
def _spine_job():
    t0 = time.perf_counter()
    # -j6: the independent steps (DRC, LVS, hand analysis, after PEX the five post-layout
    # benches and the phase-noise command) side by side; each caps its own ngspice runs.
    # The phase-noise command at PN_CORNERS only: rows 2, 7 and 10 are judged at tt, and ss
    # and ff (make's default, reported) would cost CI ~35 CPU-minutes more
    # The spine is the longest chain of the run (layout, DRC and LVS, PEX, then the benches
    # and the phase noise): it runs at a higher priority than the set-ups beside it where the
    # machine allows it (nice only warns where it does not)
    proc = subprocess.run(["nice", "-n", "-5", "make", "-k", "-j6", f"RUN={SPINE}",
                           f"PN_CORNERS={','.join(PN_CORNERS)}", "report"], cwd=REPO,
                          capture_output=True, text=True)
    STAGES["spine: make report (layout, DRC, LVS, ring check, PEX, benches, phase noise, report)"] = \
        time.perf_counter() - t0
    (CI_RUN).mkdir(parents=True, exist_ok=True)
    (CI_RUN / "make_spine.out").write_text(proc.stdout + proc.stderr)
    return SPINE


@pytest.fixture(scope="session")
def spine(kit_root):
    """`make` on vco_x into runs/ci/vco_x, once per session (-k: every step runs, each test
    then judges its own step's result)."""
    return waited("spine")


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
        terminalreporter.write_line("(the heavy set-ups start together when collection ends and run side by "
                                    "side: their times overlap)")
        for name, sec in STAGES.items():
            terminalreporter.write_line(f"{sec:8.1f} s  {name}")
        terminalreporter.write_line(f"{time.perf_counter() - _T0:8.1f} s  the test stage in all (wall)")
