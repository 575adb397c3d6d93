"""One source for every limit: what the code uses (the rendered deck, the bench's values,
the corner sections) is what spec/spec.toml says, and the corner sections exist in the
kit's library files.  The rendered decks and the code are held to the spec's values
written out here as literals, not to the dict they were read from, so a changed spec value
or a deck that drops one fails here (a limit never changes)."""
import re
import tomllib

import pytest

from blocks.vco_x import bench
from deltatank import corners, kit, spec
from conftest import REPO

with open(REPO / "spec" / "spec.toml", "rb") as fh:
    RAW = tomllib.load(fh)        # read here on its own, not through deltatank.spec
B = RAW["bench"]["vco_x"]

# spec/spec.toml's values, written out: [supply], [temps], [bench.vco_x], [xfmr], rows
VCC, T_NOM, T_ALL = 1.2, 27, [-40, 27, 125]
BENCH = {"vb": 1.0, "vtune": [0.0, 1.2], "t_en": 0.2e-9, "tmax": 0.1e-12, "tstop": 12e-9, "window": 2e-9,
         "tmax_tol_f": 0.003, "tmax_tol_a": 0.03, "settle_tol_f": 0.001, "settle_tol_a": 0.01,
         "settle_extend": 2, "settle_retries": 3, "amp_min": 0.4, "mode_band": [15e9, 27e9],
         "mode_ratio_min": 2.0, "mode_sweep": [5e9, 100e9, 200], "vbc_max": 0.5, "startup_row": 4,
         "startup_frac": 0.9}
XFMR = {"freq": 21e9, "l_tol": 0.03, "k_tol": 0.03, "r_tol": 0.35, "q_tol": 0.35}
T_START = 20e-9             # row 4
RING = {"max_contact_gap": 10.0, "max_slit": 2.0}
PN = {"margin_db": 3.0}     # issue 23


def test_the_spec_holds_the_values_written_here():
    assert RAW["supply"]["vcc"] == VCC
    assert RAW["temps"] == {"nominal": T_NOM, "all": T_ALL}
    assert B == BENCH
    assert RAW["xfmr"] == XFMR
    assert RAW["layout"]["ringcheck"] == RING
    assert RAW["pn"] == PN
    assert next(r for r in RAW["row"] if r["id"] == 4)["limit"] == T_START


def deck(corner="tt", vtune=0.0, tmax=None, temp=None, tstop=None):
    return bench.deck_text(REPO / "dut.spice", corner, vtune, tmax or B["tmax"],
                           RAW["temps"]["nominal"] if temp is None else temp, tstop or B["tstop"],
                           base={"OUTP": "x1.b1", "OUTN": "x1.b2", "E": "x1.e"})


def test_brief_conditions():
    assert RAW["supply"]["vcc"] == 1.2                 # "Supply is 1.2 V"
    assert RAW["temps"]["all"] == [-40, 27, 125]       # row 4: "from -40 to 125 C"
    assert set(RAW["corners"]) >= {"tt", "ss", "ff"}


def test_the_bench_uses_the_specs_values():
    assert bench.LIM == BENCH
    assert bench.VCC == VCC
    assert bench.TEMP == T_NOM
    assert bench.T_START_MAX == T_START


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_rendered_deck_carries_the_specs_conditions(corner):
    text = deck(corner, temp=125)
    libs = dict(re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M))
    want = RAW["corners"][corner]
    assert libs == {"cornerHBT.lib": want["hbt"], "cornerMOSlv.lib": want["mos_lv"],
                    "cornerMOShv.lib": want["mos_hv"], "cornerRES.lib": want["res"],
                    "cornerCAP.lib": want["cap"]}
    assert re.search(r"^Vcc VCC 0 1\.2$", text, re.M)
    assert re.search(r"^Vb VB 0 1\.0$", text, re.M)
    assert re.search(r"^\.option temp=125 tnom=27$", text, re.M)
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert [float(x) for x in tran.groups()] == [0.1e-12, 12e-9, 0.1e-12]
    ven = re.search(r"^Ven EN 0 pwl\(0 0 (\S+) 0 (\S+) (\S+)\)", text, re.M)
    assert float(ven[1]) == 0.2e-9 and float(ven[3]) == 1.2
    frm = [float(x) for x in re.findall(r"from=(\S+)", text)]
    assert len(frm) == 8 and frm == pytest.approx([10e-9] * 8)


@pytest.mark.parametrize("vtune, text", [(0.0, "0.0"), (1.2, "1.2")])
def test_vtune_ends_reach_the_deck(vtune, text):
    assert B["vtune"] == [0.0, 1.2]
    assert re.search(rf"^Vt VTUNE 0 {re.escape(text)}$", deck(vtune=vtune), re.M)


def test_corner_sections_are_the_specs_and_pair_slow_with_slow():
    for name in ("tt", "ss", "ff"):
        c = corners.get(name)
        assert {k: v for k, v in c.items() if k != "name"} == RAW["corners"][name]
    # tt typical everywhere; ss the worst-case HBT with slow MOS, high R and C; ff the reverse
    assert RAW["corners"]["tt"] == {"hbt": "hbt_typ", "mos_lv": "mos_tt", "mos_hv": "mos_tt",
                                    "res": "res_typ", "cap": "cap_typ"}
    assert RAW["corners"]["ss"] == {"hbt": "hbt_wcs", "mos_lv": "mos_ss", "mos_hv": "mos_ss",
                                    "res": "res_wcs", "cap": "cap_wcs"}
    assert RAW["corners"]["ff"] == {"hbt": "hbt_bcs", "mos_lv": "mos_ff", "mos_hv": "mos_ff",
                                    "res": "res_bcs", "cap": "cap_bcs"}
    with pytest.raises(ValueError):
        corners.get("nokit")


def test_every_corner_section_exists_in_the_kits_library(kit_root):
    models = kit_root / "libs.tech" / "ngspice" / "models"
    for name, sec in RAW["corners"].items():
        for key, lib in corners.LIBS.items():
            text = (models / lib).read_text(errors="replace")
            have = set(re.findall(r"^\.lib\s+(\S+)", text, re.M | re.I))
            assert sec[key] in have, f"{name}: {sec[key]} not a section of {lib} ({sorted(have)})"


def test_the_ring_check_reads_its_limit_from_spec():
    from signoff import ringcheck
    assert ringcheck.max_contact_gap() == 10.0
    assert ringcheck.max_slit() == 2.0


def test_the_transformer_check_reads_its_tolerances_from_spec():
    from signoff import xfmrcheck
    lim = xfmrcheck.limits()
    assert lim["freq"] == 21e9
    assert lim["tol"] == {"L1": 0.03, "L2": 0.03, "k": 0.03, "R1": 0.35, "R2": 0.35, "Q1": 0.35, "Q2": 0.35}


def test_the_mode_bench_reads_its_sweep_and_supply_from_spec(tmp_path):
    from blocks.vco_x import bench
    text = bench.modes_deck_text(tmp_path / "dut.spice", "tt", 0.6, 27)
    ac = re.search(r"^\.ac dec (\S+) (\S+) (\S+)$", text, re.M)
    assert [float(x) for x in ac.groups()] == [200, 5e9, 100e9]
    assert re.search(r"^Vcc VCC 0 1\.2$", text, re.M)
    assert ".option temp=27 tnom=27" in text
    assert bench.LIM["mode_ratio_min"] == 2.0


def test_the_makefiles_design_point_is_the_sizes():
    from deltatank import sizes
    mk = (REPO / "Makefile").read_text()
    d = sizes.load("vco_x")["design"]
    assert float(re.search(r"^FC := (\S+)$", mk, re.M)[1]) == d["fc"]
    assert float(re.search(r"^XI := (\S+)$", mk, re.M)[1]) == d["xi"]
