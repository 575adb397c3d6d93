"""The milestone-1 hand analysis (python -m deltatank.size): each printed figure against an
independent computation or simulation, tight enough to catch a factor of 2, a swapped
root or sense, and min for max:
  Omega0, high mode  eq. (3.13)           vs  eigenvalues of the coupled-resonator matrix
  dOmega0/dxi        differentiated        vs  central finite difference
  sensitivity        eq. (3.14) bracket    vs  finite difference in C2 of an ngspice tank
  C1, C2 at fc       eq. (3.13) inverted   vs  eigenvalues (low mode back at fc, xi kept)
  R_T, Q, modes      numpy two-port        vs  ngspice AC of the coil's own SPICE model
  n (Miller form)    two-Cbias fit         vs  the kit's n at a third Cbias
  n_opt, eq. (3.5)   closed forms          vs  numeric minimum; eq. (3.1) with eq. (3.4)
  amplitude          Bessel describing fn  vs  numeric Fourier series of exp(x cos)
  the design         sizes.toml            vs  what the equations design at its [design] point
  hand vs sim        size.json as built    vs  the spine's pre-layout bench (milestone table)
Vbc peak, start-up and phase noise by hand against the bench and the simulated tank:
tests/cases/test_hand_vbc.py, test_hand_startup.py, test_hand_pn.py (spec [hand]).
"""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import CI_RUN, REPO, background, load, waited

from deltatank import runs, size, sizes, spec

HAND = spec.limits()["hand"]
BRIEF = ["--fc", "20e9", "--xi", "2", "--k", "0.63"]


def eig_modes(xi, k, l1=150e-12, ratio=1.4, c2=100e-15):
    """Low and high mode over w2, from the eigenvalues of (L C)^-1."""
    l2 = ratio * l1
    w2sq = 1 / (l2 * c2)
    c1 = 1 / (l1 * xi * w2sq)
    m = k * math.sqrt(l1 * l2)
    ev = np.linalg.eigvals(np.linalg.inv(np.array([[l1, m], [m, l2]]) @ np.diag([c1, c2])))
    return np.sqrt(np.sort(ev.real) / w2sq)


@pytest.mark.parametrize("xi, k", [(2, 0.63), (0.5, 0.3), (1, 0.663), (4, 0.8), (1.3, 0.5)])
def test_omega0_and_the_high_mode_are_the_eigenvalues(xi, k):
    lo, hi = eig_modes(xi, k)
    assert size.omega0(xi, k) == pytest.approx(lo, rel=1e-9)
    assert size.omega0(xi, k, high=True) == pytest.approx(hi, rel=1e-9)
    assert size.mode_ratio(xi, k) == pytest.approx(hi / lo, rel=1e-9)


@pytest.mark.parametrize("high", [False, True])
def test_domega0_dxi_against_a_finite_difference(high):
    for xi, k in ((2, 0.63), (0.7, 0.4)):
        h = 1e-6
        fd = (size.omega0(xi + h, k, high) - size.omega0(xi - h, k, high)) / (2 * h)
        assert size.domega0_dxi(xi, k, high) == pytest.approx(fd, rel=1e-6)


def test_the_thesis_point():
    """Omega0 ~ 0.89 at xi 2, k 0.63, as the thesis has it; its sensitivity factor is 0.66,
    not the 'almost unity' of the text (the program says so)."""
    assert abs(size.omega0(2, 0.63) - 0.89) <= HAND["omega0_tol"]
    assert size.sensitivity(2, 0.63) == pytest.approx(0.6632, abs=1e-4)


def ac_peak(run_dir, l1, l2, k, c1, c2, f_lo, f_hi):
    """Low-mode frequency of an ngspice tank: two coupled inductors with their caps (bench
    elements), 1 A into the primary, the |Z| peak refined by a parabola."""
    run_dir = runs.fresh(run_dir)
    (run_dir / "tank.spice").write_text(f"""* coupled tank
I1 0 p dc 0 ac 1
L1 p 0 {l1:.9e}
C1 p 0 {c1:.9e}
R1 p 0 1e6
L2 s 0 {l2:.9e}
C2 s 0 {c2:.9e}
K1 L1 L2 {k}
.ac lin 4001 {f_lo:.6e} {f_hi:.6e}
.control
run
set wr_singlescale
wrdata z.txt mag(v(p))
quit
.endc
.end
""")
    assert runs.ngspice(run_dir / "tank.spice").returncode == 0
    f, z = np.loadtxt(run_dir / "z.txt", unpack=True)
    i = int(np.argmax(z))
    a, b, _ = np.polyfit(f[i - 1:i + 2] - f[i], z[i - 1:i + 2], 2)
    return f[i] - b / (2 * a)


def test_sensitivity_against_a_finite_difference_of_a_simulated_tank(kit_root):
    """d w0/d C2 over d w2/d C2, both by +-1 % of C2 on an ngspice tank at xi 2, k 0.63."""
    l1, l2, k, xi = 150e-12, 210e-12, 0.63, 2.0
    c2 = 150e-15
    c1 = l2 * c2 / (l1 * xi)
    f0 = size.omega0(xi, k) / (2 * math.pi * math.sqrt(l2 * c2))
    fs = [ac_peak(CI_RUN / "size_tank" / f"c2_{i}", l1, l2, k, c1, c2 * (1 + d), 0.9 * f0, 1.1 * f0)
          for i, d in enumerate((-0.01, 0.01))]
    dw0 = (fs[1] - fs[0]) / (0.02 * c2)
    dw2 = (1 / math.sqrt(l2 * c2 * 1.01) - 1 / math.sqrt(l2 * c2 * 0.99)) / (2 * math.pi) / (0.02 * c2)
    assert dw0 / dw2 == pytest.approx(size.sensitivity(xi, k), rel=0.01)
    assert abs(dw0 / dw2 - 1) > 0.2             # not the thesis's "almost unity"


@pytest.mark.parametrize("fc, xi", [(20e9, 2), (22.2e9, 1), (21e9, 0.6)])
def test_tank_caps_put_the_low_mode_at_fc(fc, xi):
    l1, l2, k = 157e-12, 224e-12, 0.663
    c1, c2 = size.tank_caps(fc, xi, l1, l2, k)
    assert (l2 * c2) / (l1 * c1) == pytest.approx(xi, rel=1e-12)
    m = k * math.sqrt(l1 * l2)
    ev = np.linalg.eigvals(np.linalg.inv(np.array([[l1, m], [m, l2]]) @ np.diag([c1, c2])))
    assert math.sqrt(min(ev.real)) / (2 * math.pi) == pytest.approx(fc, rel=1e-9)
    lo, hi = size.modes_lossless(c1, c2, l1, l2, k)
    assert lo == pytest.approx(fc, rel=1e-9) and hi / lo == pytest.approx(size.mode_ratio(xi, k), rel=1e-9)


def test_n_opt_minimises_eq_3_5_and_eq_3_5_is_eq_3_1_at_v0_max():
    from scipy.optimize import minimize_scalar
    pn = lambda n: size.phase_noise(21e9, 1e6, 200.0, n, 0.6, 12.0)
    assert minimize_scalar(pn, bounds=(0.05, 2), method="bounded").x == pytest.approx(size.N_OPT, abs=1e-4)
    assert size.N_OPT == pytest.approx(0.39, abs=0.005)
    for n in (0.3, 0.4, 0.6):
        v0 = size.v0_max(0.6, n)
        assert v0 == pytest.approx(1.2 / (1 + n))
        assert size.vbc_peak(1.0, 1.2, v0, n) == pytest.approx(0.4)     # eq. (3.2) at V0,max
        assert pn(n) == pytest.approx(size.leeson(21e9, 1e6, 200.0, v0, 12.0, 1 + 1 / (2 * n)), abs=1e-9)
    # 20 log10 of the offset: -20 dB per decade
    assert size.phase_noise(21e9, 1e7, 200.0, 0.4, 0.6, 12.0) == pytest.approx(pn(0.4) - 20, abs=1e-9)


def test_describing_function_against_a_numeric_fourier_series():
    th = np.linspace(0, 2 * np.pi, 20001)[:-1]
    for gain in (1.2, 2.0, 3.0, 6.0):
        x = size.drive(gain)
        i = np.exp(x * np.cos(th) - x)
        ratio = 2 * np.mean(i * np.cos(th)) / np.mean(i)       # fundamental over mean
        assert ratio / x == pytest.approx(1 / gain, rel=1e-6)
    assert size.drive(1.0) == 0.0 and size.drive(0.5) == 0.0


def test_lossy_tank_against_ngspice_on_the_coil_model(kit_root):
    """The numpy two-port against ngspice solving the coil's own SPICE model (three coupled
    half windings, K lines) with the same C1, varactor (series R) and gate resistors:
    low-mode frequency, R_T, Q and high-mode frequency."""
    from deltatank import coil
    s = sizes.load("vco_x")
    xf = sizes.transformer(s)
    cf = size.coil_figures(xf)
    c1, cv, qv, g2 = 200e-15, 150e-15, 22.0, 1 / 4300
    tank = size.Tank(l1=cf["l1"], l2=cf["l2"], k=cf["k"], r1=cf["r1"], r2=cf["r2"],
                     r1dc=cf["r1"], r2dc=cf["r2"], f0=cf["f0"], c1=c1, cv=cv, qv=qv, g2=g2)
    pk = tank.resonances(8e9, 100e9)
    rsv = 1 / (2 * math.pi * cf["f0"] * cv * qv)
    d = runs.fresh(CI_RUN / "size_lossy")
    (d / "tank.spice").write_text(coil.spice_model(xf, "xf") + f"""
X1 p n 0 s1 s2 0 xf
Iac n p dc 0 ac 1
C1 p n {c1:.9e}
Rv s1 sv {rsv:.9e}
Cv sv s2 {cv:.9e}
Rg s1 s2 {1 / g2:.9e}
* DC paths for the floating nodes (1 Mohm: nothing at these frequencies)
Rd1 s1 0 1e6
Rd2 s2 0 1e6
Rd3 p 0 1e6
Rd4 n 0 1e6
.ac dec 2000 8e9 100e9
.control
run
set wr_singlescale
wrdata z.txt mag(v(p) - v(n)) ph(v(p) - v(n))
quit
.endc
.end
""")
    assert runs.ngspice(d / "tank.spice").returncode == 0
    f, z, ph = np.loadtxt(d / "z.txt", unpack=True)
    from deltatank import measure
    spk = measure.peaks(f, z)
    assert len(pk) == len(spk) == 2
    for mine, theirs in zip(pk, spk):
        assert mine["f"] == pytest.approx(theirs[0], rel=2e-3)
    # the model's R is R(f0) at every f, the two-port's grows as sqrt(f): compare at the low mode
    assert pk[0]["rt"] == pytest.approx(spk[0][1], rel=0.03)
    i = int(np.argmin(abs(f - pk[0]["f"])))
    q = f[i] / 2 * abs((ph[i + 1] - ph[i - 1]) / (f[i + 1] - f[i - 1]))
    assert pk[0]["q"] == pytest.approx(q, rel=0.05)


@pytest.fixture(scope="session")
def brief_run(kit_root):
    return waited("brief_run")


@background("brief_run")
def _brief_run_job():
    """The brief's command, as typed, into its own run folder."""
    out = CI_RUN / "size_brief"
    proc = subprocess.run([sys.executable, "-m", "deltatank.size", *BRIEF, "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, env=dict(os.environ))
    return proc, out


def test_the_briefs_command_runs_as_typed(brief_run):
    proc, out = brief_run
    assert proc.returncode == 0, proc.stderr
    text = proc.stdout
    assert "Omega0 (eq. 3.13)        0.8906  thesis ~0.89: agrees" in text
    assert "sensitivity (eq. 3.14)   0.6632  NOT the thesis's 'almost unity'" in text
    r = load(out / "size.json")
    assert r["thesis"]["omega0"] == pytest.approx(size.omega0(2, 0.63))
    d = r["design"]
    # the n the design reports, from the kit runs' Cbe and Cbc, lies in the brief's range
    assert HAND["n_range"][0] <= d["n_on"] <= HAND["n_range"][1]
    # the thesis's 320 fF is printed with the n it gives here (eq. 3.3)
    assert f"{r['thesis']['n_320f_10k']:.3f}" in text
    # the design at the brief's xi 2 starts the high mode on this transformer and says so
    assert "could START THE HIGH MODE" in text
    assert not d["feasible"]


def test_miller_n_predicts_the_kit_at_a_third_cbias(brief_run):
    """Cbe and Cbc come from the kit's n at two Cbias values; at a third the Miller form
    must give the kit's n (eq. 3.3 with Cin = Cbe + Cbc is the thesis's approximation)."""
    _, out = brief_run
    r = load(out / "size.json")
    s = sizes.load("vco_x")
    lim = spec.limits()
    side = 11.0
    ch = size.char_pair(CI_RUN / "size_third_cb", s, "tt", 27, lim["supply"]["vcc"],
                        lim["bench"]["vco_x"]["vb"], lim["supply"]["vcc"], side, 20e9, 20e9, 1)
    cb = size.cmim_c(side, side, r["char"]["passives"])
    p = r["pair"]["on"]
    n_kit = ch["n"][0]
    assert size.swing_ratio_miller(cb, p["cbe"], p["cbc"]) == pytest.approx(n_kit, rel=0.02)
    assert abs(size.swing_ratio(cb, p["cin"]) - n_kit) > 0.03       # Miller matters here


@pytest.mark.parametrize("args, what", [
    (["--fc", "20e9", "--xi", "0", "--k", "0.63"], "xi must be a positive number"),
    (["--fc", "20e9", "--xi", "-2", "--k", "0.63"], "xi must be a positive number"),
    (["--fc", "20e9", "--xi", "2", "--k", "0"], "k must lie in (0, 1)"),
    (["--fc", "20e9", "--xi", "2", "--k", "1"], "k must lie in (0, 1)"),
    (["--fc", "20e9", "--xi", "2", "--k", "1.2"], "k must lie in (0, 1)"),
    (["--fc", "twenty", "--xi", "2", "--k", "0.63"], "is not a frequency"),
    (["--fc", "20", "--xi", "2", "--k", "0.63"], "is not a frequency of this tank"),
    (["--fc=-20e9", "--xi", "2", "--k", "0.63"], "is not a frequency of this tank"),
    (["--fc", "20e9", "--xi", "two", "--k", "0.63"], "must be numbers"),
    (["--fc", "20e9", "--xi", "2"], "required: --k"),
])
def test_bad_input_is_one_line_and_writes_nothing(tmp_path, args, what):
    out = tmp_path / "size"
    proc = subprocess.run([sys.executable, "-m", "deltatank.size", *args, "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 2
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("size: ") and what in lines[0], proc.stderr
    assert proc.stdout == "" and not out.exists()


def test_no_kit_is_nokit(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "deltatank.size", *BRIEF, "--out", str(tmp_path / "s")],
                          cwd=REPO, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert proc.returncode == 2 and "nokit" in proc.stderr and not (tmp_path / "s" / "size.json").exists()


@pytest.fixture(scope="session")
def design_run(spine):
    """The hand analysis at the [design] point of sizes.toml, as `make size` ran it in the
    spine (the Makefile's FC and XI are that point: test_limits)."""
    r = load(spine / "size" / "size.json")
    pt = sizes.load("vco_x")["design"]
    assert (r["fc"], r["xi"]) == (pt["fc"], pt["xi"])
    return r


def test_the_sizes_are_what_the_equations_design(design_run):
    s = sizes.load("vco_x")
    z = design_run["design"]["sizes"]
    assert design_run["design"]["feasible"]
    assert z["count"] == s["varactor"]["count"] and z["nx"] == s["varactor"]["nx"]
    assert z["cf_side"] == s["tank"]["cf_w"] == s["tank"]["cf_l"]
    assert z["cb_side"] == s["bias"]["cb_w"] == s["bias"]["cb_l"]
    assert z["mt_w"] == pytest.approx(s["tail"]["mt_w"], abs=0.15)
    a = design_run["as_built"]
    assert size.feasible(a)
    assert HAND["n_range"][0] <= a["n_on"] <= HAND["n_range"][1]
    # the swing was sized for the hand's Vbc limit at the VTUNE end where R_T peaks
    assert max(t["vbc_peak"] for t in a["tanks"]) == pytest.approx(HAND["vbc_max"], abs=0.01)


# tolerances of the milestone table (spec/milestone1.md says why each differs)
HAND_VS_SIM = {"freq": 0.015, "i_core": 0.15, "amp": 0.25, "n": 0.15}


def test_hand_figures_agree_with_the_pre_layout_bench(design_run, spine):
    """The hand figures of the sizes as built against the spine's pre-layout transients at
    each VTUNE end (the milestone table's tolerances: a factor of 2, or the two VTUNE ends
    swapped, is far outside each)."""
    a = design_run["as_built"]
    pre = load(spine / "pre" / "results.json")
    lim = spec.limits()["bench"]["vco_x"]
    sim = {p["vtune"]: p for p in pre["points"] if p["tmax"] == lim["tmax"]}
    for t in a["tanks"]:
        p = sim[t["vtune"]]
        assert t["low"]["f"] == pytest.approx(p["freq"], rel=HAND_VS_SIM["freq"]), (t["vtune"], "f")
        assert t["i_core"] == pytest.approx(p["i_core"], rel=HAND_VS_SIM["i_core"]), (t["vtune"], "I")
        assert t["v0"] == pytest.approx(p["amp"], rel=HAND_VS_SIM["amp"]), (t["vtune"], "V0")
        assert a["n_on"] == pytest.approx(p["n"], rel=HAND_VS_SIM["n"]), (t["vtune"], "n")
    assert a["ratio"] == pytest.approx(pre["f_max"] / pre["f_min"], rel=0.01)


def test_the_hand_analysis_uses_the_specs_values(design_run):
    """One source: the supply, VB, the VTUNE ends, the Vbc limit and the gain rules the
    hand analysis used are spec/spec.toml's, read here on their own."""
    import re
    import tomllib
    with open(REPO / "spec" / "spec.toml", "rb") as fh:
        raw = tomllib.load(fh)
    h, b = raw["hand"], raw["bench"]["vco_x"]
    a = design_run["as_built"]
    assert a["vlim"] == pytest.approx(raw["supply"]["vcc"] - b["vb"] + h["vbc_max"], abs=1e-12)
    assert a["v0_max"] == pytest.approx(2 * a["vlim"] / (1 + a["n_on"]), rel=1e-12)
    assert [t["vtune"] for t in a["tanks"]] == b["vtune"]
    assert [v["vtune"] for v in design_run["char"]["varactor"]] == [b["vtune"][0], sum(b["vtune"]) / 2, b["vtune"][1]]
    for t in a["tanks"]:
        assert t["vbc_peak"] == pytest.approx(b["vb"] - raw["supply"]["vcc"] + t["v0"] / 2 * (1 + a["n_on"]))
    gl = min(t["gain_low"] for t in a["tanks"])
    gh = max(t["gain_high"] for t in a["tanks"])
    assert size.feasible(a) == (gl >= h["gain_low_min"] and gh <= h["gain_high_max"])
    # the kit runs carry the corner's library sections
    deck = (CI_RUN / "vco_x" / "size" / "pair_on" / "char_pair.spice").read_text()
    libs = dict(re.findall(r"^\.lib\s+(\S+)\s+(\S+)", deck, re.M))
    c = raw["corners"]["tt"]
    assert libs == {"cornerHBT.lib": c["hbt"], "cornerMOSlv.lib": c["mos_lv"], "cornerMOShv.lib": c["mos_hv"],
                    "cornerRES.lib": c["res"], "cornerCAP.lib": c["cap"]}
    assert re.search(rf"^Vb VB 0 {b['vb']}$", deck, re.M) and re.search(r"^\.option temp=27 tnom=27$", deck, re.M)


def test_the_report_carries_the_hand_figures(design_run, spine):
    text = (spine / "report.md").read_text()
    a = design_run["as_built"]
    t0 = next(t for t in a["tanks"] if t["vtune"] == 0.0)
    row = next(line for line in text.splitlines() if line.startswith("| f at VTUNE 0 V [GHz]"))
    assert row.split("|")[2].strip() == f"{t0['low']['f'] / 1e9:.3f}"
    row = next(line for line in text.splitlines() if line.startswith("| Vbc peak of the pair"))
    assert row.split("|")[2].strip() == f"{max(t['vbc_peak'] for t in a['tanks']):.3f}"


def test_the_start_up_rules_at_their_limits():
    """feasible(): the low mode's gain at least gain_low_min at every VTUNE end, the high
    mode's at most gain_high_max at every end; just inside passes, just past fails."""
    lo, hi, e = HAND["gain_low_min"], HAND["gain_high_max"], 1e-3

    def ev(gl, gh):
        return {"tanks": [{"gain_low": 5.0, "gain_high": 0.1}, {"gain_low": gl, "gain_high": gh}]}
    assert size.feasible(ev(lo, hi))
    assert size.feasible(ev(lo * (1 + e), hi * (1 - e)))
    assert not size.feasible(ev(lo * (1 - e), hi))
    assert not size.feasible(ev(lo, hi * (1 + e)))
