"""The brief's planted faults on the circuit (the layout faults are in
test_layout_faults.py), each on a copy in its own run folder: CI fails unless the bench or
the specification catches each with its own, named failure."""
import pytest
from conftest import CI_RUN

from blocks.vco_x import bench
from deltatank import runs, sizes, spec

FAULTS = CI_RUN / "faults"
S = sizes.load("vco_x")
# Cbias = 30 fF: cap_cmim is cap_carea 1.5 fF/um2 x area + 0.04 fF/um x perimeter
# (capacitors_mod.lib, cmim_core); a 4.42 um square gives 29.3 + 0.7 = 30.0 fF
CB30 = 4.42
PLANTS = {
    "nominal": {},
    "tail_quarter": {"tail.mt_w": S["tail"]["mt_w"] / 4},
    "varactor_half_width": {"varactor.w": S["varactor"]["w"] / 2},
    "cbias_30f": {"bias.cb_w": CB30, "bias.cb_l": CB30},
}


@pytest.fixture(scope="module")
def benches(kit_root):
    """The pre-layout bench on every plant at tt, all at once (each in its own folder)."""
    out = runs.parallel(lambda k: (k, bench.bench(FAULTS / k, overrides=PLANTS[k])), list(PLANTS),
                        n=len(PLANTS))
    return dict(out)


def test_cbias_30_fF_is_what_the_fault_plants():
    c = 1.5 * CB30 ** 2 + 0.04 * 4 * CB30
    assert c == pytest.approx(30.0, abs=0.1)
    assert S["bias"]["cb_w"] * S["bias"]["cb_l"] > 2 * CB30 ** 2     # a real cut, not a trim


def test_the_nominal_design_passes_the_bench(benches):
    assert benches["nominal"]["ok"], benches["nominal"]["errors"]


def test_quarter_size_tail_fails_startup_or_amplitude_not_the_timestep_check(benches):
    r = benches["tail_quarter"]
    g = {e["gate"] for e in r["errors"]}
    assert not r["ok"] and g and g <= {"startup", "amplitude"}, r["errors"]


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
