"""The ledger of the brief: every row, cell, command, view, fault and CI item it asks for
(spec/deliverables.toml), each with the proof that it is built, and the unmet list.

An item is proven only by what this run did: each of its ``tests`` (pytest node ids under
tests/cases, a whole file or one test function) exists, ran in this run and passed, and
each of its ``results`` (a JSON file a check wrote into the spine run folder in this run)
says ``"ok": true``.  Nothing in the ledger can mark an item done by hand: an item holds
only what it asks and how it is proven.

The unmet list is one list: every binding row of spec/spec.toml not met, every stretch row
not measured at all, and every ledger item not proven -- with its measured value, or "not
built" when its proof does not exist yet.  It is empty only when all are met and proven.

  python -m deltatank.ledger [RUN_DIR]     # the list as far as it can be judged without
                                           # running the tests (make's report prints it)
"""
from __future__ import annotations

import json
import re
import sys
import tomllib
from pathlib import Path

from . import spec

REPO = Path(__file__).resolve().parent.parent
LEDGER = REPO / "spec" / "deliverables.toml"
TESTS = REPO / "tests" / "cases"
KINDS = ("cell", "command", "view", "layout", "fault", "ci", "check")
RELEASES = ("first", "next")
KEYS = {"id", "kind", "release", "text", "tests", "results"}
NOT_RUN = None          # outcomes=None: the tests were not run (make's report)


def load(path: Path = LEDGER) -> list[dict]:
    """The ledger's items, checked: known keys only (no status, no "done"), unique ids,
    a known kind and release, and at least one proof each."""
    with open(path, "rb") as fh:
        items = tomllib.load(fh).get("item", [])
    seen = set()
    for it in items:
        name = it.get("id", "?")
        extra = set(it) - KEYS
        if extra:
            raise ValueError(f"{path}: item {name}: unknown key(s) {sorted(extra)}; an item is "
                             "proven by its tests and results in the run, never marked by hand")
        if not {"id", "kind", "release", "text"} <= set(it):
            raise ValueError(f"{path}: item {name}: needs id, kind, release and text")
        if it["kind"] not in KINDS or it["release"] not in RELEASES:
            raise ValueError(f"{path}: item {name}: kind must be one of {KINDS}, release one of {RELEASES}")
        if not (it.get("tests") or it.get("results")):
            raise ValueError(f"{path}: item {name}: no proof (tests or results)")
        if name in seen:
            raise ValueError(f"{path}: item {name} twice")
        seen.add(name)
    return items


def test_exists(proof: str, tests_dir: Path = TESTS) -> str | None:
    """None when the proof's test file (and function) exists; else why not."""
    file, _, func = proof.partition("::")
    path = tests_dir / file
    if not path.is_file():
        return f"no {path.relative_to(REPO) if path.is_relative_to(REPO) else path}"
    if func and not re.search(rf"^\s*def {re.escape(func)}\(", path.read_text(), re.M):
        return f"no test {func} in {file}"
    return None


def _test_status(proof: str, outcomes: dict | None, tests_dir: Path) -> str | None:
    """None when the proof passed in this run; else what stands in the list."""
    missing = test_exists(proof, tests_dir)
    if missing:
        return f"not built ({missing})"
    if outcomes is NOT_RUN:
        return None         # make's report: judged by make test (unmet() counts these)
    # the proof's node ids: the function and every parametrisation of it, or the whole file
    file, _, func = proof.partition("::")
    mine = {k: v for k, v in outcomes.items()
            if (k.split("[")[0] == proof) or (not func and k.startswith(file + "::"))}
    if not mine:
        return f"not proven: {proof} did not run in this run"
    bad = sorted(k for k, v in mine.items() if v != "passed")
    if bad:
        return f"proof failed: {bad[0]} {mine[bad[0]]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    return None


def _result_status(rel: str, run_dir: Path | None) -> str | None:
    path = Path(run_dir) / rel if run_dir else None
    if path is None or not path.is_file():
        return f"not measured: {rel} was not written in this run"
    try:
        r = json.loads(path.read_text())
    except ValueError:
        return f"not measured: {rel} is not JSON"
    if r.get("ok") is True:
        return None
    # a check says why in one line; a bench lists its failed gates
    why = r.get("why") or "; ".join(f"[{e.get('gate')}] {e.get('msg')}" for e in r.get("errors") or []) or "not ok"
    return f"FAILS ({rel}): {why}"


def status(item: dict, outcomes: dict | None, run_dir: Path | None, tests_dir: Path = TESTS) -> str | None:
    """None when the item is proven in this run, else the reason it stands in the list
    (the first unmet proof, and how many more)."""
    why = [s for s in ([_test_status(t, outcomes, tests_dir) for t in item.get("tests", [])]
                       + [_result_status(r, run_dir) for r in item.get("results", [])]) if s]
    if not why:
        return None
    # "not built" first: it says the most about what is missing
    why.sort(key=lambda s: not s.startswith("not built"))
    return why[0] + (f" (+{len(why) - 1} more proofs unmet)" if len(why) > 1 else "")


def unmet(measured: list[dict], outcomes: dict | None, run_dir: Path | None,
          items: list[dict] | None = None, rows: list[dict] | None = None,
          tests_dir: Path = TESTS) -> list[dict]:
    """The unmet list: rows first (spec.report), then the ledger's items in its order.
    With outcomes NOT_RUN (make's report, where no test ran) an existing test counts as
    unjudged, not as proven: render() says how many items wait on make test."""
    _, out = spec.report(measured, rows)
    entries = [{"what": f"row {u['id']} {u['name']} [{u['kind']}]", "text": u["text"], "why": u["why"],
                "release": "first"} for u in out]
    for it in (load() if items is None else items):
        why = status(it, outcomes, run_dir, tests_dir)
        if why:
            entries.append({"what": f"{it['kind']} {it['id']}", "text": it["text"], "why": why,
                            "release": it["release"]})
    return entries


def unjudged(outcomes: dict | None, items: list[dict] | None = None, tests_dir: Path = TESTS) -> int:
    """Items that only make test can judge: with no outcomes, those whose tests exist."""
    if outcomes is not NOT_RUN:
        return 0
    return sum(1 for it in (load() if items is None else items)
               if it.get("tests") and not any(test_exists(t, tests_dir) for t in it["tests"]))


def render(entries: list[dict], waiting: int = 0) -> str:
    """The list as text; ``waiting`` items could not be judged without the tests."""
    first = [e for e in entries if e["release"] == "first"]
    later = [e for e in entries if e["release"] == "next"]
    lines = [f"UNMET LIST ({len(entries)}: {len(first)} for this release, {len(later)} for the next; "
             "binding rows not met, and what the brief asks that is not built or not proven in this run)"]
    for e in first:
        lines.append(f"  {e['what']}: {e['text']} | {e['why']}")
    for e in later:
        lines.append(f"  [next release] {e['what']}: {e['text']} | {e['why']}")
    if waiting:
        lines.append(f"  (+ {waiting} items whose proof is a test that exists: judged by make test, not here)")
    elif not entries:
        lines.append("  (empty: every row met, every deliverable proven in this run)")
    return "\n".join(lines)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and not Path(argv[0]).is_dir()):
        print("usage: python -m deltatank.ledger [RUN_DIR] (an existing run folder)", file=sys.stderr)
        return 2
    run = Path(argv[0]) if argv else None
    try:
        m = run / "measured.json" if run else None
        measured = json.loads(m.read_text()) if m and m.is_file() else []
        print(render(unmet(measured, NOT_RUN, run), unjudged(NOT_RUN)))
    except (OSError, ValueError, KeyError) as exc:
        print(f"ledger: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
