"""The run-time fix of the kit's varactor card at high temperature
(deltatank.kit.shadow_hot_varactor): the kit's card stops a transient at 125 C with the
well reverse-biased ("Timestep too small" in its well diode dsubw); the fixed copy in the
run folder runs, and ngspice takes it in place of the kit's; at 27 C the varactor's C and
Q are the kit's to 1e-9; the kit itself is never written; a kit without the line to fix
is refused in one line."""
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import CI_RUN

from deltatank import kit, runs

OUT = CI_RUN / "hot_varactor"

# one bank unit as vco_x has it, its gates swung +-0.4 V at 21 GHz, its well at VTUNE
TRAN = """* sg13_hv_svaricap alone at {temp} C, well at 1.2 V (reverse-biased)
.lib cornerMOShv.lib mos_tt
.option temp={temp} tnom=27
Vg1 G1 0 sin(0 0.4 21e9)
Vg2 G2 0 sin(0 -0.4 21e9)
Vw W 0 1.2
XV G1 W G2 0 sg13_hv_svaricap w=9.74e-6 l=0.3e-6 Nx=8
.tran 0.2p 0.3n
.control
run
meas tran iavg avg i(Vg1) from=0.1n to=0.3n
print iavg > out.txt
quit
.endc
.end
"""
AC = """* sg13_hv_svaricap alone at 27 C: differential C and Q at 21 GHz over VTUNE
.lib cornerMOShv.lib mos_tt
.option temp=27 tnom=27
Vg1 G1 0 dc 0 ac 0.5
Vg2 G2 0 dc 0 ac 0.5 180
Vw W 0 0
XV G1 W G2 0 sg13_hv_svaricap w=9.74e-6 l=0.3e-6 Nx=8
.control
set numdgt=15
echo "vtune c q" > cv.txt
foreach vt 0 0.6 1.2
alter Vw dc = $vt
ac lin 1 21e9 21e9
let yd = -(i(Vg1) - i(Vg2)) / 2
let cap = imag(yd) / (2 * 3.141592653589793 * real(frequency))
let q = imag(yd) / real(yd)
print cap q >> cv.txt
end
quit
.endc
.end
"""


def run(name: str, text: str, fixed: bool) -> tuple[int, str, Path]:
    d = runs.fresh(OUT / name)
    if fixed:
        kit.shadow_hot_varactor(d)
    (d / "t.spice").write_text(text)
    p = runs.ngspice(d / "t.spice")
    return p.returncode, (d / "ngspice.log").read_text(errors="replace"), d


def test_the_kit_card_stops_at_125_C_and_the_fixed_copy_runs(kit_root):
    _, log, d = run("kit_125", TRAN.format(temp=125), fixed=False)
    assert re.search(r"Timestep too small.*dsubw", log, re.S), log[-800:]
    rc, log, d = run("fixed_125", TRAN.format(temp=125), fixed=True)
    assert "Timestep too small" not in log and rc == 0, log[-800:]
    iavg = float(re.search(r"iavg\s*=\s*(\S+)", (d / "out.txt").read_text())[1])
    assert np.isfinite(iavg)
    # ngspice took the run folder's library, which takes the fixed card
    lib = (d / "cornerMOShv.lib").read_text()
    assert str(d / "sg13g2_svaricaphv_mod_hot.lib") in lib
    for card in kit.HOT_CARDS:      # the typical/corner card and the mismatch one
        hot = (d / card.replace(".lib", "_hot.lib")).read_text()
        assert re.search(r"^\.model dsubw d .*\bvj = 0\.457\b", hot, re.M), card
        assert str(d / card.replace(".lib", "_hot.lib")) in lib


def test_at_27_C_the_fixed_varactor_is_the_kits(kit_root):
    vals = {}
    for fixed in (False, True):
        rc, log, d = run(f"ac27_{int(fixed)}", AC, fixed)
        assert rc == 0, log[-800:]
        vals[fixed] = [float(x) for x in re.findall(r"=\s*([-+\d.eE]+)", (d / "cv.txt").read_text())]
    assert len(vals[False]) == 6 and all(np.isfinite(vals[False]))
    assert np.allclose(vals[True], vals[False], rtol=1e-9, atol=0), vals
    # and the C-V is the tuning one (C falls as VTUNE rises), so the comparison saw the card
    c = vals[False][0::2]
    assert c[0] > c[1] > c[2] > 0


def test_the_kit_is_not_written_and_a_kit_without_the_line_is_refused(kit_root, tmp_path, monkeypatch):
    models = kit_root / "libs.tech" / "ngspice" / "models"
    before = (models / "sg13g2_svaricaphv_mod.lib").read_text()
    kit.shadow_hot_varactor(tmp_path)
    assert (models / "sg13g2_svaricaphv_mod.lib").read_text() == before
    fake = tmp_path / "fakekit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    fake.mkdir(parents=True)
    (fake / "sg13g2_svaricaphv_mod.lib").write_text(before.replace("vj = 0.1 ", "vj = 0.6 "))
    (fake / "sg13g2_svaricaphv_mod_mismatch.lib").write_text((models / "sg13g2_svaricaphv_mod_mismatch.lib").read_text())
    (fake / "cornerMOShv.lib").write_text((models / "cornerMOShv.lib").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "fakekit"))
    with pytest.raises(RuntimeError, match="sg13g2_svaricaphv_mod.lib has no `.model dsubw d ... vj = 0.1` line"):
        kit.shadow_hot_varactor(tmp_path / "out")
    assert not (tmp_path / "out").exists()
