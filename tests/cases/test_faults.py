"""The brief's planted faults on the circuit (the layout faults are in
test_layout_faults.py), each on a copy in its own run folder: CI fails unless the bench or
the specification catches each with its own, named failure."""
import re
import time

import pytest
from conftest import CI_RUN, STAGES, background, load, waited

from blocks.vco_x import bench
from deltatank import runs, sizes, spec
from signoff import faults

FAULTS = CI_RUN / "faults"
S = sizes.load("vco_x")
PLANTS = {"nominal": {}, **{k: faults.circuit(k, S) for k in faults.CIRCUIT_FAULTS}}


@background("benches")
def _plant_benches():
    """The pre-layout bench on every plant at tt, all at once (each in its own folder)."""
    t0 = time.perf_counter()
    plants = [k for k in PLANTS if PLANTS[k]]
    out = dict(runs.parallel(lambda k: (k, bench.bench(FAULTS / k, overrides=PLANTS[k])), plants,
                             n=len(plants)))
    STAGES[f"planted circuit faults: pre-layout bench on {len(plants)} plants"] = time.perf_counter() - t0
    return out


@pytest.fixture(scope="module")
def benches(spine):
    """The plants' benches; the nominal design is the spine's own pre-layout bench: the
    same bench on the same sizes."""
    out = dict(waited("benches"))
    out["nominal"] = load(spine / "pre" / "results.json")
    assert out["nominal"]["corner"] == "tt" and out["nominal"]["dut"].endswith("pre/vco_x.spice")
    return out


def test_each_circuit_fault_plants_what_the_brief_says(kit_root):
    assert PLANTS["tail_quarter"] == {"tail.mt_w": S["tail"]["mt_w"] / 4}
    assert PLANTS["varactor_half_width"] == {"varactor.w": S["varactor"]["w"] / 2}
    # Cbias: the kit's own cmim card at typical, read here, at the planted size
    # (cmim_core takes l and w in um: CJ per um2, CJSW per um)
    models = kit_root / "libs.tech" / "ngspice" / "models"
    typ = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", (models / "cornerCAP.lib").read_text(), re.M | re.S)[1]
    carea = float(re.search(r"cap_carea\s*=\s*(\S+)", typ)[1])
    cjsw = float(re.search(r"cmim_core C \(.*CJSW=([0-9.eE+-]+)", (models / "capacitors_mod.lib").read_text())[1])
    a = PLANTS["cbias_30f"]["bias.cb_w"]
    assert PLANTS["cbias_30f"]["bias.cb_l"] == a
    assert carea * a * a + cjsw * 4 * a == pytest.approx(30e-15, abs=0.1e-15)
    assert S["bias"]["cb_w"] * S["bias"]["cb_l"] > 2 * a * a     # a real cut, not a trim
    with pytest.raises(ValueError):
        faults.circuit("nokit", S)


def test_the_nominal_design_passes_the_bench(benches):
    assert benches["nominal"]["ok"], benches["nominal"]["errors"]


def test_quarter_size_tail_fails_startup_or_amplitude_not_the_timestep_check(benches):
    """Every VTUNE end fails start-up or the amplitude floor.  A quarter tail leaves the
    core just above the oscillation threshold at VTUNE 0, where the small oscillation may
    still creep at the end of its last retry: 'settle' is allowed there, beside those; the
    timestep, convergence and mode checks are not."""
    r = benches["tail_quarter"]
    g = {e["gate"] for e in r["errors"]}
    assert not r["ok"] and g and g <= {"startup", "amplitude", "settle"}, r["errors"]
    for v in {p["vtune"] for p in r["points"]}:
        assert {e["gate"] for e in r["errors"] if e["vtune"] == v} & {"startup", "amplitude"}, (v, r["errors"])


def test_cbias_cut_to_30_fF_fails_startup(benches):
    r = benches["cbias_30f"]
    g = {e["gate"] for e in r["errors"]}
    assert not r["ok"] and g and g <= {"startup", "amplitude"}, r["errors"]


def test_halved_varactor_width_fails_the_tuning_row(benches):
    """Row 1 is not yet met by the nominal design either (it stands in the unmet list), so
    the fault must also show its own signature: the tuning span collapses."""
    nom, half = benches["nominal"], benches["varactor_half_width"]
    row = spec.row(1)
    assert not spec.passes(row, [half["f_min"], half["f_max"]])
    span = lambda r: r["f_max"] / r["f_min"] - 1
    assert span(half) < 0.6 * span(nom), (span(half), span(nom))
    assert half["f_min"] > nom["f_min"]


@background("tail_quarter_pn")
def _tail_quarter_pn():
    """The phase-noise command's short form at tt on the quarter-tail plant, pre-layout, at
    VTUNE 0 (the end where the swing is smallest; a row judged at its worst point fails
    when one end fails)."""
    from deltatank import pn
    t0 = time.perf_counter()
    res = pn.run_vco(FAULTS / "tail_quarter_pn", "x", ["tt"], None, "short",
                     overrides=PLANTS["tail_quarter"], vtunes=[0.0])
    STAGES["planted circuit faults: phase noise of the quarter tail (short form, tt, VTUNE 0)"] = \
        time.perf_counter() - t0
    return res


@pytest.fixture(scope="module")
def tail_quarter_pn(kit_root):
    return waited("tail_quarter_pn")


def test_quarter_size_tail_fails_phase_noise(tail_quarter_pn, spine):
    """Row 2 fails at its worst VTUNE end: the quarter tail gives no figure (it does not
    oscillate there) or one above the limit.  Its own signature, since the nominal design
    does not yet hold row 2 with margin either: every end that oscillates is at least 6 dB
    worse than the nominal design's post-layout figure at the same end (the tail current
    sets the swing, and L goes as 1/V0^2)."""
    row = spec.row(2)
    res = tail_quarter_pn
    worst = res["worst"]["tt"][str(1e6)]
    assert not spec.passes(row, worst), worst
    nominal = {p["vtune"]: p for p in load(spine / "pn_post" / "pn.json")["points"] if p["corner"] == "tt"}
    for p in res["points"]:
        if p["L"][str(1e6)] is not None:
            assert p["L"][str(1e6)] > nominal[p["vtune"]]["L"][str(1e6)] + 6, (p["vtune"], p["L"])
        else:
            assert "does not oscillate" in p["error"]
