"""One source for every limit: what the code uses (the rendered deck, the bench's values,
the corner sections) is what spec/spec.toml says, and the corner sections exist in the
kit's library files."""
import re
import tomllib

import pytest

from blocks.vco_x import bench
from deltatank import corners, kit, spec
from conftest import REPO

with open(REPO / "spec" / "spec.toml", "rb") as fh:
    RAW = tomllib.load(fh)        # read here on its own, not through deltatank.spec
B = RAW["bench"]["vco_x"]


def deck(corner="tt", vtune=0.0, tmax=None, temp=None, tstop=None):
    return bench.deck_text(REPO / "dut.spice", corner, vtune, tmax or B["tmax"],
                           RAW["temps"]["nominal"] if temp is None else temp, tstop or B["tstop"],
                           base={"OUTP": "x1.b1", "OUTN": "x1.b2"})


def test_brief_conditions():
    assert RAW["supply"]["vcc"] == 1.2                 # "Supply is 1.2 V"
    assert RAW["temps"]["all"] == [-40, 27, 125]       # row 4: "from -40 to 125 C"
    assert set(RAW["corners"]) >= {"tt", "ss", "ff"}


def test_the_bench_uses_the_specs_values():
    assert bench.LIM == B
    assert bench.VCC == RAW["supply"]["vcc"]
    assert bench.TEMP == RAW["temps"]["nominal"]
    row4 = next(r for r in RAW["row"] if r["id"] == B["startup_row"])
    assert bench.T_START_MAX == row4.get("revised", {}).get("limit", row4["limit"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_rendered_deck_carries_the_specs_conditions(corner):
    text = deck(corner, temp=125)
    libs = dict(re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M))
    want = RAW["corners"][corner]
    assert libs == {"cornerHBT.lib": want["hbt"], "cornerMOSlv.lib": want["mos_lv"],
                    "cornerMOShv.lib": want["mos_hv"], "cornerRES.lib": want["res"],
                    "cornerCAP.lib": want["cap"]}
    assert re.search(rf"^Vcc VCC 0 {RAW['supply']['vcc']}$", text, re.M)
    assert re.search(rf"^Vb VB 0 {B['vb']}$", text, re.M)
    assert re.search(r"^\.option temp=125 tnom=27$", text, re.M)
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert [float(x) for x in tran.groups()] == [B["tmax"], B["tstop"], B["tmax"]]
    ven = re.search(r"^Ven EN 0 pwl\(0 0 (\S+) 0", text, re.M)
    assert float(ven[1]) == B["t_en"]
    frm = [float(x) for x in re.findall(r"from=(\S+)", text)]
    assert len(frm) == 6 and frm == pytest.approx([B["tstop"] - B["window"]] * 6)


@pytest.mark.parametrize("vtune", B["vtune"])
def test_vtune_ends_reach_the_deck(vtune):
    assert re.search(rf"^Vt VTUNE 0 {vtune}$", deck(vtune=vtune), re.M)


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
    assert ringcheck.max_contact_gap() == RAW["layout"]["ringcheck"]["max_contact_gap"]
    assert ringcheck.max_slit() == RAW["layout"]["ringcheck"]["max_slit"]


def test_the_transformer_check_reads_its_tolerances_from_spec():
    from signoff import xfmrcheck
    x = RAW["xfmr"]
    lim = xfmrcheck.limits()
    assert lim["freq"] == x["freq"]
    assert lim["tol"] == {"L1": x["l_tol"], "L2": x["l_tol"], "k": x["k_tol"],
                          "R1": x["r_tol"], "R2": x["r_tol"]}
    # revised once from the issue's figure, by a factor of 2 at most, the figure kept beside
    for f, key in (("L1", "l_tol"), ("k", "k_tol")):
        assert lim["asked"][f] == x[f"asked_{key}"]
        assert x[f"asked_{key}"] <= x[key] <= 2 * x[f"asked_{key}"]


def test_the_mode_bench_reads_its_sweep_and_supply_from_spec(tmp_path):
    from blocks.vco_x import bench
    b = RAW["bench"]["vco_x"]
    f_lo, f_hi, ppd = b["mode_sweep"]
    text = bench.modes_deck_text(tmp_path / "dut.spice", "tt", 0.6, RAW["temps"]["nominal"])
    assert f".ac dec {int(ppd)} {f_lo} {f_hi}" in text
    assert f"Vcc VCC 0 {RAW['supply']['vcc']}" in text
    assert f".option temp={RAW['temps']['nominal']} tnom=27" in text
    assert bench.LIM["mode_ratio_min"] == b["mode_ratio_min"]


def test_the_makefiles_design_point_is_the_sizes():
    from deltatank import sizes
    mk = (REPO / "Makefile").read_text()
    d = sizes.load("vco_x")["design"]
    assert float(re.search(r"^FC := (\S+)$", mk, re.M)[1]) == d["fc"]
    assert float(re.search(r"^XI := (\S+)$", mk, re.M)[1]) == d["xi"]
