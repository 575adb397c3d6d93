"""The ledger (spec/deliverables.toml) and the one unmet list: every item of the brief
stands in the list until this run proves it; a proof that fails, did not run or does not
exist puts its item back; no item can be marked done by hand; and a real pytest run
prints the list with what it proved taken out."""
import json
import subprocess
import sys

import pytest
from conftest import REPO

from deltatank import ledger, spec

ITEMS = ledger.load()
BY_ID = {it["id"]: it for it in ITEMS}


def plant(tmp_path, files: dict):
    """A tests folder of its own with the given files."""
    d = tmp_path / "cases"
    d.mkdir(parents=True)
    for name, text in files.items():
        (d / name).write_text(text)
    return d


ONE = {"id": "x", "kind": "cell", "release": "first", "text": "a cell", "tests": ["test_x.py::test_a"]}
SRC = "def test_a():\n    pass\n\n\ndef test_b():\n    pass\n"


# ---------------------------------------------------------------- what the brief asks is in it
def test_the_ledger_holds_what_the_brief_asks():
    brief = (REPO.parent / "shared" / "brief.md")
    ids = set(BY_ID)
    # cells, the next release's marked as such
    assert {"vco_x", "vco_xdb", "trim", "scan_chain", "freq_counter", "divider", "ring_monitors",
            "io_pads", "gsg_pad", "tile", "measurement_plan"} <= ids
    assert {i for i, it in BY_ID.items() if it["release"] == "next"} == {
        "relaxation_oscillator", "sc_bank_8bit", "vga_tile"}
    # commands, with pn's two validations
    assert {"size", "coil", "pn", "pn_validation_noise", "pn_validation_trnoise", "cosim", "make_tile",
            "make_drc", "make_lvs", "make_pex", "make_mc", "make_plan"} <= ids
    # the brief's six faults (the tail's two halves) and its generic layout faults
    assert {"fault_tail_quarter_startup", "fault_tail_quarter_phase_noise", "fault_varactor_half_width",
            "fault_cbias_30f", "fault_vtune_short", "fault_tm2_spacing", "fault_ring_deleted",
            "fault_net_opened", "fault_device_missized"} <= ids
    # layout rules and CI items
    assert {"pair_common_centroid", "coil_recognition", "ring_check", "ci_monte_carlo",
            "ci_typical_and_two_extreme_corners", "ci_unmet_list", "ci_nokit"} <= ids
    if brief.is_file():           # the commands as the brief types them
        text = brief.read_text()
        for cmd in ("python -m deltatank.size --fc 20e9 --xi 2 --k 0.63",
                    "python -m deltatank.coil --od 90u --w 8u --metal TopMetal2",
                    "python -m deltatank.pn --variant xdb --corners tt,ss,ff"):
            assert cmd in text and any(cmd in it["text"] for it in ITEMS), cmd


def test_every_named_test_of_an_existing_file_exists():
    """A proof that names a test in a file that exists must name a real test (a typo would
    keep its item in the list for ever); a missing file is a planned, unbuilt proof."""
    for it in ITEMS:
        for t in it.get("tests", []):
            file, _, func = t.partition("::")
            if (ledger.TESTS / file).is_file() and func:
                # the one test function this issue has not built stays declared as unbuilt
                assert ledger.test_exists(t) is None or func in PLANNED, (it["id"], t)


# tests named in the ledger that their (existing) files do not hold yet: each is "not built"
PLANNED: set[str] = set()


def test_the_planned_tests_are_still_unbuilt():
    """Once a planned test is written it leaves PLANNED: the exemption above cannot hide a
    typo in a test that exists."""
    named = {t.partition("::")[2]: t for it in ITEMS for t in it.get("tests", [])}
    for func in PLANNED:
        assert func in named and ledger.test_exists(named[func]) is not None, func


# ---------------------------------------------------------------- proofs
def test_a_passed_proof_takes_its_item_out(tmp_path):
    d = plant(tmp_path, {"test_x.py": SRC})
    assert ledger.status(ONE, {"test_x.py::test_a": "passed"}, None, d) is None


@pytest.mark.parametrize("outcome", ["failed", "skipped", "nokit"])
def test_a_planted_failing_proof_puts_its_item_back(tmp_path, outcome):
    d = plant(tmp_path, {"test_x.py": SRC})
    why = ledger.status(ONE, {"test_x.py::test_a": outcome}, None, d)
    assert why and why.startswith("proof failed: test_x.py::test_a") and outcome in why
    e = ledger.unmet([], {"test_x.py::test_a": outcome}, None, [ONE], spec.table(), d)
    assert [x["what"] for x in e if not x["what"].startswith("row")] == ["cell x"]


def test_a_proof_that_did_not_run_is_not_proven(tmp_path):
    d = plant(tmp_path, {"test_x.py": SRC})
    assert "did not run" in ledger.status(ONE, {"test_x.py::test_b": "passed"}, None, d)


def test_an_unbuilt_proof_is_printed_as_not_built(tmp_path):
    d = plant(tmp_path, {})
    assert ledger.status(ONE, {}, None, d).startswith("not built (no ")
    d2 = plant(tmp_path / "2", {"test_x.py": "def test_b():\n    pass\n"})
    assert ledger.status(ONE, {"test_x.py::test_a": "passed"}, None, d2) == "not built (no test test_a in test_x.py)"


def test_every_parametrisation_must_pass(tmp_path):
    d = plant(tmp_path, {"test_x.py": SRC})
    ok = {"test_x.py::test_a[1]": "passed", "test_x.py::test_a[2]": "passed"}
    assert ledger.status(ONE, ok, None, d) is None
    assert "test_x.py::test_a[2] failed" in ledger.status(ONE, {**ok, "test_x.py::test_a[2]": "failed"}, None, d)
    # a test whose name only starts like the proof's is not the proof
    assert "did not run" in ledger.status(ONE, {"test_x.py::test_ab": "passed"}, None, d)


def test_a_whole_file_proof_needs_every_test_of_the_file(tmp_path):
    d = plant(tmp_path, {"test_x.py": SRC})
    it = {**ONE, "tests": ["test_x.py"]}
    both = {"test_x.py::test_a": "passed", "test_x.py::test_b": "passed"}
    assert ledger.status(it, both, None, d) is None
    assert ledger.status(it, {**both, "test_x.py::test_b": "failed"}, None, d).startswith("proof failed")
    assert "did not run" in ledger.status(it, {}, None, d)


def test_a_result_proof_needs_ok_true_written_in_this_run(tmp_path):
    it = {"id": "c", "kind": "check", "release": "first", "text": "a check", "results": ["c/r.json"]}
    assert "was not written" in ledger.status(it, {}, tmp_path)
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "r.json").write_text(json.dumps({"ok": False, "why": "L1: +3.4 %"}))
    assert ledger.status(it, {}, tmp_path) == "FAILS (c/r.json): L1: +3.4 %"
    (tmp_path / "c" / "r.json").write_text(json.dumps({"ok": "true"}))   # not the boolean
    assert ledger.status(it, {}, tmp_path).startswith("FAILS")
    (tmp_path / "c" / "r.json").write_text(json.dumps({"ok": False, "errors": [
        {"gate": "amplitude", "msg": "VTUNE=0: amplitude 364.8 mV below the 400 mV floor"}]}))
    assert ledger.status(it, {}, tmp_path) == \
        "FAILS (c/r.json): [amplitude] VTUNE=0: amplitude 364.8 mV below the 400 mV floor"
    (tmp_path / "c" / "r.json").write_text(json.dumps({"ok": True}))
    assert ledger.status(it, {}, tmp_path) is None


def test_make_without_tests_judges_no_test_proof_as_passed(tmp_path):
    """make's report runs no test: an existing test proof is counted as waiting on make
    test, never taken as proven, and an unbuilt one still stands."""
    d = plant(tmp_path, {"test_x.py": SRC})
    assert ledger.status(ONE, ledger.NOT_RUN, None, d) is None
    assert ledger.unjudged(ledger.NOT_RUN, [ONE], d) == 1 and ledger.unjudged({}, [ONE], d) == 0
    assert "1 items whose proof is a test" in ledger.render([], ledger.unjudged(ledger.NOT_RUN, [ONE], d))
    assert ledger.status(ONE, ledger.NOT_RUN, None, plant(tmp_path / "e", {})).startswith("not built")


# ---------------------------------------------------------------- no item marked by hand
@pytest.mark.parametrize("key", ["done", "status", "met", "waived"])
def test_no_item_can_be_marked_done_by_hand(tmp_path, key):
    p = tmp_path / "d.toml"
    p.write_text(f'[[item]]\nid = "x"\nkind = "cell"\nrelease = "first"\ntext = "t"\n'
                 f'tests = ["test_x.py"]\n{key} = true\n')
    with pytest.raises(ValueError, match="unknown key"):
        ledger.load(p)


@pytest.mark.parametrize("body, msg", [
    ('id = "x"\nkind = "cell"\nrelease = "first"\ntext = "t"\n', "no proof"),
    ('id = "x"\nkind = "wish"\nrelease = "first"\ntext = "t"\ntests = ["a.py"]\n', "kind must be"),
    ('id = "x"\nkind = "cell"\nrelease = "later"\ntext = "t"\ntests = ["a.py"]\n', "kind must be"),
    ('id = "x"\nkind = "cell"\nrelease = "first"\ntests = ["a.py"]\n', "needs id"),
])
def test_a_malformed_item_is_refused(tmp_path, body, msg):
    p = tmp_path / "d.toml"
    p.write_text("[[item]]\n" + body)
    with pytest.raises(ValueError, match=msg):
        ledger.load(p)


# ---------------------------------------------------------------- the list
def test_nothing_run_lists_every_item_and_every_binding_row(tmp_path):
    e = ledger.unmet([], {}, tmp_path)
    whats = [x["what"] for x in e]
    assert [w for w in whats if w.startswith("row")] == [
        f"row {r['id']} {r['name']} [{r['kind']}]" for r in spec.table()]   # stretch: not measured
    assert {w.split()[1] for w in whats if not w.startswith("row")} == set(BY_ID)
    text = ledger.render(e)
    assert text.startswith(f"UNMET LIST ({len(e)}:") and "[next release] cell vga_tile" in text


def test_a_measured_failing_row_is_printed_failing_with_its_worst_point():
    meas = [{"row": 1, "block": "vco_x", "corner": c, "temp": 27, "view": "post", "value": v}
            for c, v in (("tt", [19.9e9, 22.1e9]), ("ss", [20.9e9, 21.6e9]), ("ff", [21.3e9, 22.4e9]))]
    e = {x["what"]: x for x in ledger.unmet(meas, {}, None, [], spec.table())}
    why = e["row 1 tuning [binding]"]["why"]
    assert why.startswith("FAILS at 2 of 3 measured points; worst 21.3-22.4 GHz at vco_x/ff/27 C/post (6.5% past")
    assert "not yet measured at tt/-40 C" in why and "vco_xdb: not measured" in why


def test_the_list_is_empty_only_when_all_is_met_and_proven(tmp_path):
    d = plant(tmp_path, {"test_x.py": SRC})
    assert ledger.unmet([], {"test_x.py::test_a": "passed"}, None, [ONE], [], d) == []
    assert "(empty" in ledger.render([])
    assert ledger.unmet([], {"test_x.py::test_a": "failed"}, None, [ONE], [], d)


def test_a_real_run_prints_the_list_with_its_proven_items_taken_out(tmp_path):
    """pytest on two proofs of item ci_rows_stay (and not its third): the list it prints
    keeps ci_rows_stay (not proven in that run) and every unbuilt item; run again with all
    three, the item leaves the list."""
    proofs = BY_ID["ci_rows_stay"]["tests"]
    env_run = lambda sel, sub: subprocess.run(
        [sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", *[f"tests/cases/{t}" for t in sel]],
        cwd=REPO, capture_output=True, text=True,
        env={**__import__("os").environ, "DELTATANK_CI_RUN": str(tmp_path / sub)})
    part = env_run(proofs[:2], "a")
    assert part.returncode == 0, part.stdout[-2000:]
    out = part.stdout
    assert "UNMET LIST (" in out and "ci ci_rows_stay:" in out and "cell vco_xdb:" in out
    assert "did not run in this run" in out.split("ci ci_rows_stay:")[1].splitlines()[0]
    unmet = json.loads((tmp_path / "a" / "unmet.json").read_text())
    assert any(u["what"] == "ci ci_rows_stay" for u in unmet)
    full = env_run(proofs, "b")
    assert full.returncode == 0, full.stdout[-2000:]
    unmet = json.loads((tmp_path / "b" / "unmet.json").read_text())
    assert not any(u["what"] == "ci ci_rows_stay" for u in unmet)
    assert any(u["what"] == "cell vco_xdb" for u in unmet)
