"""Impulse-sensitivity phase noise (deltatank.pn), checked two ways as the brief asks, and
its command.

Validation 1, the static case (test_isf_against_noise_on_a_static_case): a capacitor node
C with a large resistor R to ground (templates/pn_static.spice.j2).  Why this case: a charge
packet q on it steps v by q/C and the step stays (R C = 1 ms), so the chain's sensitivity g
is constant and known (1/C), and above 1/(2 pi R C) the node integrates the resistor's noise
current exactly as the oscillator's phase integrates g i: S_v(df) = g^2 (4kT/R) / (2 pi df)^2.
The whole chain runs on it -- the same PWL packets and reference run, the steps read, the
node clamped at its bias and .noise through the g-weighted sense source, the combination to
"dBc/Hz" -- and must give ngspice's own .noise density of the unclamped circuit (as
10 log10(S_v/2)), and the closed form, within pn.STATIC_TOL_DB.  Its two-node form (a
resistor between two such nodes, the output their difference) holds the one piece the
one-node form cannot: a source entering two nodes with opposite signs, added with its signs
by the clamps' weighted sense source (as a transistor's noise enters collector and emitter).

Validation 2 (test_isf_against_trnoise_at_2ghz_within_3db): the ideal-tank oscillator at
2 GHz with two noise current sources of known density, one stationary, one cyclostationary
(on near the positive peak); the ISF prediction against the phase of fixed-seed noise
transients within 3 dB at each stated offset (CI: pn.VAL2G["short"]; `make pnval` the full).
The noise is trnoise's process -- Gaussian samples every NT, linearly interpolated -- with
numpy's samples from fixed seeds, read by XSPICE filesource: ngspice 45's own trnoise could
not be seeded here (pn.trnoise_2g says what was tried).
"""
import math
import subprocess
import sys
import time

import numpy as np
import pytest
from conftest import CI_RUN, PN_CORNERS, REPO, STAGES, background, load, waited

from deltatank import pn, runs

K_B = 1.380649e-23


# ------------------------------------------------------------------ the gates themselves
@pytest.mark.parametrize("tol", [pn.TRNOISE_TOL_DB, pn.STATIC_TOL_DB])
def test_the_agreement_gate_just_inside_passes_and_just_past_fails_each_side(tol):
    ref = -100.0
    assert pn.within(ref + 0.99 * tol, ref, tol)
    assert pn.within(ref - 0.99 * tol, ref, tol)
    assert not pn.within(ref + 1.01 * tol, ref, tol)
    assert not pn.within(ref - 1.01 * tol, ref, tol)


def test_the_linearity_gate_just_inside_passes_and_just_past_fails():
    # one-sided: |g(q) - g(q/2)| / max|g| of 0 is perfect linearity
    assert 0.99 * pn.LINEARITY_TOL <= pn.LINEARITY_TOL
    assert not 1.01 * pn.LINEARITY_TOL <= pn.LINEARITY_TOL
    g = np.array([1.0, -0.5, 0.2])
    for frac, ok in ((0.99, True), (1.01, False)):
        h = g.copy()
        h[0] -= frac * pn.LINEARITY_TOL            # the q/2 reading off by frac x the limit
        lin = float(np.max(abs(g - h)) / np.max(abs(g)))
        assert (lin <= pn.LINEARITY_TOL) is ok


def test_l_dbc_is_the_formula():
    # an independent evaluation of L = total / (2 (2 pi df)^2): 1e5 rad^2/s^2/Hz at 1 MHz
    total, df = 1e5, 1e6
    assert pn.l_dbc(total, df) == pytest.approx(10 * math.log10(1e5 / 2 / (2 * math.pi * 1e6) ** 2), abs=1e-9)
    # and 20 dB per decade
    assert pn.l_dbc(total, 10 * df) == pytest.approx(pn.l_dbc(total, df) - 20, abs=1e-9)


def test_the_phase_step_reader_on_a_synthetic_record():
    """A sine with a known phase jump at each packet: phase_steps returns the jumps (and
    their sign: a phase advance moves the crossings earlier)."""
    f, n = 1e9, 400
    t = np.linspace(0, n / f, n * 400 + 1)
    centres = (20 + np.arange(4) * 80 + np.array([0.0, 0.25, 0.5, 0.75])) / f
    jumps = np.array([1e-3, -2e-3, 0.5e-3, 3e-3])
    ph = sum(np.where(t >= c, j, 0.0) for c, j in zip(centres, jumps))
    ref, inj = np.sin(2 * math.pi * f * t), np.sin(2 * math.pi * f * t + ph)
    phi, d = pn.phase_steps(t, ref, t, inj, centres, 1 / f, 5, guard=0.02 / f)
    assert d == pytest.approx(jumps, abs=2e-6)
    assert phi == pytest.approx([0.0, math.pi / 2, math.pi, 3 * math.pi / 2], abs=1e-6)


# ------------------------------------------------------------------ validation 1
@pytest.fixture(scope="module")
def static(kit_root):
    return waited("static")


@background("static")
def _static_job():
    t0 = time.perf_counter()
    forms = {"one_node": {}, "two_nodes": {"two": True}, "series_rc": {"series": True}}
    r = dict(runs.parallel(lambda k: (k, pn.static_chain(CI_RUN / "pn" / f"static_{k}", [1e5, 1e6, 1e7],
                                                          **forms[k])), list(forms)))
    STAGES["pn: static chain, one node, two nodes, series RC (injection, step, .noise at the "
           "clamps, combination)"] = time.perf_counter() - t0
    return r


@pytest.mark.parametrize("form", ["one_node", "two_nodes", "series_rc"])
def test_isf_against_noise_on_a_static_case(static, form):
    """One node: g = 1/C, the resistor's 4kT/R.  Two nodes (the resistor between them
    enters one and leaves the other, output v(x) - v(y)): g_x = 1/C, g_y = -1/C, and the
    sense source must add that resistor's two currents with their signs: (2/C)^2 4kT/R;
    a sign lost in the clamps' weighting would give it 0.  Series RC (a branch Rs + Cs
    beside C): g = 1/(C + Cs), and Rs, which reaches the clamp only through Cs, must count
    its density near DC (nil), not the one at the carrier (pn.split_dc): the uncorrected
    whole-ISF figure is > 10 dB off."""
    st, p = static[form], pn.STATIC
    kt4r = 4 * K_B * 300.15 / p["r"]
    c = p["c"] + (p["cs"] if form == "series_rc" else 0.0)
    assert np.allclose(st["g"]["x"], 1 / c, rtol=1e-3), st["g"]
    if form == "two_nodes":
        assert np.allclose(st["g"]["y"], -1 / p["c"], rtol=1e-3), st["g"]
        assert st["contrib"]["rxy_thermal"] == pytest.approx(4 * kt4r / p["c"] ** 2, rel=1e-3)
        expected = (2 + 4) * kt4r / p["c"] ** 2
    else:
        expected = kt4r / c ** 2
    if form == "series_rc":
        # the branch's Norton current at f0 (closed form) is what the whole ISF would add
        w0 = 2 * math.pi * p["f0"]
        at_f0 = 4 * K_B * 300.15 * p["rs"] / (p["rs"] ** 2 + 1 / (w0 * p["cs"]) ** 2) / c ** 2
        assert st["parts"]["rs_thermal"]["full"] == pytest.approx(at_f0, rel=1e-3)
        assert st["contrib"]["rs_thermal"] < 1e-3 * expected
        assert 10 * math.log10(st["total_full"] / st["total"]) > 10
    # the clamps' .noise holds only the resistors' thermal currents, weighted by g^2
    assert st["total"] == pytest.approx(expected, rel=1e-3)
    for f, chain in st["chain"].items():
        noise = st["noise"][f]
        # the closed form, independent of both ngspice runs
        closed = 10 * math.log10(expected / (2 * math.pi * f) ** 2 / 2)
        assert pn.within(chain, noise, pn.STATIC_TOL_DB), (f, chain, noise)
        assert pn.within(noise, closed, pn.STATIC_TOL_DB), (f, noise, closed)
        # a chain with C doubled (g halved) or the one-sided factor 2 lost must fail
        assert not pn.within(chain - 20 * math.log10(2), noise, pn.STATIC_TOL_DB)
        assert not pn.within(chain + 10 * math.log10(2), noise, pn.STATIC_TOL_DB)


# ------------------------------------------------------------------ validation 2
@pytest.fixture(scope="module")
def val2g(kit_root):
    return waited("val2g")


@background("val2g")
def _val2g_job():
    t0 = time.perf_counter()
    r = pn.validate_2g(CI_RUN / "pn" / "trnoise_2g", "short")
    STAGES[f"pn: 2 GHz validation, short form ({r['runs']} trnoise runs of "
           f"{r['t_record'] * 1e6:g} us + ISF)"] = time.perf_counter() - t0
    return r


def test_isf_against_trnoise_at_2ghz_within_3db(val2g):
    print("\n  df        ISF      trnoise   diff")
    for r in val2g["rows"]:
        print(f"  {r['df']/1e6:4g} MHz  {r['isf']:7.2f}  {r['trnoise']:7.2f}  {r['diff']:+.2f} dB")
        assert pn.within(r["isf"], r["trnoise"], pn.TRNOISE_TOL_DB), r
    assert [r["df"] for r in val2g["rows"]] == pn.VAL2G["short"]["offsets"]
    assert val2g["ok"]


def test_the_noise_samples_are_fixed_by_the_seed_and_have_the_stated_density():
    """The brute force's noise: the same seed gives the same samples, another seed others,
    and their one-sided density (Welch, here, on the samples at rate 1/NT) is the 2 NA^2 NT
    the prediction uses, within 0.2 dB (the linear interpolation between samples takes
    sinc^4(f NT) off it: 0.003 dB at 2 GHz, NT 5 ps)."""
    from scipy.signal import welch
    p = pn.osc2g()
    a1, a2 = pn.noise_samples(1, 2 ** 18, p)
    b1, _ = pn.noise_samples(1, 2 ** 18, p)
    c1, _ = pn.noise_samples(2, 2 ** 18, p)
    assert np.array_equal(a1, b1) and not np.array_equal(a1, c1)
    for x, na in ((a1, p["na1"]), (a2, p["na2"])):
        f, s = welch(x, fs=1 / p["nt"], nperseg=4096)
        level = 10 * math.log10(float(np.mean(s[1:])) / (2 * na ** 2 * p["nt"]))
        assert abs(level) < 0.2, level


def test_the_isf_is_linear_in_the_charge(val2g):
    """Halving the charge halves the steps: |g(q) - g(q/2)| within LINEARITY_TOL of max|g|;
    the gate's just-past cases fail."""
    g, h = np.array(val2g["g"]), np.array(val2g["g_half"])
    lin = float(np.max(abs(g - h)) / np.max(abs(g)))
    assert lin == pytest.approx(val2g["linearity"])
    assert lin <= pn.LINEARITY_TOL
    # a reading that did not halve (the q/2 steps taken as q's) fails by a factor of 2
    assert float(np.max(abs(g - 2 * h)) / np.max(abs(g))) > pn.LINEARITY_TOL


def test_the_isf_of_the_ideal_tank_is_the_textbook_one(val2g):
    """An independent check of the injection: a near-sinusoidal LC oscillator's ISF is
    cos-shaped with rms Gamma = 1/sqrt 2 of 1/q_max (Hajimiri-Lee 1998), q_max = C V0 with
    V0 the reference's amplitude; largest at the zero crossings (phi 0, pi), nil at the peaks."""
    p = pn.osc2g()
    v0 = float(np.max(np.abs(val2g["v_phi"])))
    g, phi = np.array(val2g["g"]), np.array(val2g["phi"])
    rms = math.sqrt(float(np.mean(g ** 2))) * p["c"] * v0
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.03)
    c1 = 2 * float(np.mean(g * np.cos(phi)))       # the fundamental's cosine part
    assert abs(c1) == pytest.approx(math.sqrt(2) * math.sqrt(float(np.mean(g ** 2))), rel=0.03)


def test_the_prediction_holds_the_cyclostationary_weighting(val2g):
    """The prediction recomputed here from g, the reference's voltages and the densities
    as the deck states them; and leaving the modulation out (a stationary density of the
    same mean) moves it by more than 1.5 dB: the cyclostationary weighting is what the
    trnoise comparison tests."""
    p = pn.osc2g()
    g, v = np.array(val2g["g"]), np.array(val2g["v_phi"])
    alpha = 0.5 * (1 + np.tanh((v - p["va"]) / p["vw"]))
    s1, s2 = 2 * p["na1"] ** 2 * p["nt"], 2 * p["na2"] ** 2 * p["nt"]
    total = float(np.mean(g ** 2) * s1 + np.mean(g ** 2 * alpha ** 2) * s2)
    assert total == pytest.approx(val2g["total"], rel=1e-9)
    stat = float(np.mean(g ** 2) * (s1 + s2 * np.mean(alpha ** 2)))
    assert 10 * math.log10(stat / total) > 1.5


# ------------------------------------------------------------------ the command
def _cmd(*args):
    return subprocess.run([sys.executable, "-m", "deltatank.pn", *args], cwd=REPO,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def command(spine):
    """The brief's command as the spine's `make pnpost` ran it on the extracted netlist
    (CI: PN_FORM=short): its pn.json, its printed summary (pn.txt) and make's output."""
    out = spine / "pn_post"
    res = load(out / "pn.json")
    text = (out / "pn.txt").read_text().splitlines()
    return res, text, out, (CI_RUN / "make_spine.out").read_text()


def test_the_briefs_pn_command_runs_as_typed(command, tmp_path):
    res, lines, out, make_out = command
    # as the brief types it (CI: at PN_CORNERS), on the post-layout netlist
    assert f"-m deltatank.pn --variant x --corners {','.join(PN_CORNERS)} --form short" in make_out
    assert "PN_CORNERS ?= tt,ss,ff" in (REPO / "Makefile").read_text()       # make's default
    assert res["view"] == "post" and res["dut"].endswith("pex/vco_x_post.spice")
    assert sorted({pt["corner"] for pt in res["points"]}) == sorted(PN_CORNERS)
    for c in PN_CORNERS:
        assert sorted(pt["vtune"] for pt in res["points"] if pt["corner"] == c) == [0.0, 1.2]   # both ends
    for pt in res["points"]:
        assert not pt.get("error"), pt
        row = next(ln for ln in lines if f"{pt['corner']} VTUNE={pt['vtune']:.1f} V" in ln)
        l1, l10 = pt["L"][str(1e6)], pt["L"][str(10e6)]
        assert f"L(1 MHz)={l1:.1f} dBc/Hz" in row and f"L(10 MHz)={l10:.1f} dBc/Hz" in row
        assert l10 == pytest.approx(l1 - 20, abs=1e-9)  # the 1/f^2 region
        # the sources add up to the total, each its AC part (>= 0) and its DC part
        assert sum(pt["by_instance"].values()) == pytest.approx(pt["total"], rel=1e-9)
        assert sum(pt["contrib"].values()) == pytest.approx(pt["total"], rel=1e-9)
        for k, v in pt["parts"].items():
            assert v["total"] == pytest.approx(max(v["ac"], 0) + v["dc"], rel=1e-12, abs=1e-30), k
        # the mirror-image halves carry equal shares (the extracted devices by their nodes;
        # at tt within 10 %: the layout's own asymmetry; seen 14 % at ss, VTUNE 0)
        share = lambda tag: sum(v for k, v in pt["by_instance"].items() if tag in k)
        for a, b in (("(npn13g2 outp", "(npn13g2 outn"), ("(rppd 0 x1.vg1", "(rppd 0 x1.vg2")):
            assert share(a) > 0 and share(a) == pytest.approx(share(b), rel=0.1 if pt["corner"] == "tt" else 0.25), (a, b)
        # the oscillation frequency against an FFT of the reference run (another route
        # than the zero crossings the packets were placed by)
        ref = np.loadtxt(out / f"{pt['corner']}_vt{pt['vtune']:g}" / "isf" / "ref" / "wave.txt", skiprows=1)
        m = ref[:, 0] >= pn.VCO_ISF["t_settle"]
        tu = np.linspace(ref[m, 0][0], ref[m, 0][-1], 2 ** 18)
        vu = np.interp(tu, ref[m, 0], ref[m, 1]) * np.hanning(len(tu))
        sp = np.abs(np.fft.rfft(vu, 8 * len(tu)))
        f_fft = np.fft.rfftfreq(8 * len(tu), tu[1] - tu[0])[np.argmax(sp)]
        assert f_fft == pytest.approx(pt["freq"], rel=1e-3)
    # each corner's row is judged at its worst VTUNE; the thesis's figure printed for comparison only
    for c in PN_CORNERS:
        worst = max(pt["L"][str(1e6)] for pt in res["points"] if pt["corner"] == c)
        assert res["worst"][c][str(1e6)] == worst
        assert any(ln.strip().startswith(f"worst at {c}: L(1 MHz)={worst:.1f} dBc/Hz") for ln in lines)
    assert "thesis -137 dBc/Hz at 1 MHz, for comparison only" in lines[-1]
    # XDB does not exist yet: one line, exit 2, nothing written
    bad = tmp_path / "xdb"
    q = _cmd("--variant", "xdb", "--corners", "tt", "--out", str(bad))
    assert q.returncode == 2 and len(q.stderr.strip().splitlines()) == 1
    assert "xdb" in q.stderr and "does not exist yet" in q.stderr
    assert not bad.exists()


def test_the_pn_figures_reach_rows_2_7_and_10_at_their_worst_vtune(command, spine):
    """The report's measured.json carries rows 2 and 7 (L at 1 and 10 MHz) and row 10 (the
    FOM) of every point, each at its corner and VTUNE: spec.evaluate then judges row 2 at
    tt at its worst VTUNE.  The FOM recomputed here from eq. (3.16) (reference line 1529):
    FOM = L - 10 log10[(1 mW / P_DC) (f0 / f_off)^2]; P_DC = VCC x the core current of the
    noise command's own reference run, held against the post-layout bench's (another run,
    another deck) at the same corner and VTUNE within 2 %."""
    from deltatank import spec
    res = command[0]
    meas = load(spine / "measured.json")
    vcc = spec.limits()["supply"]["vcc"]
    benches = {"tt": "post", "ss": "post_ss", "ff": "post_ff"}
    for pt in res["points"]:
        key = dict(block="vco_x", corner=pt["corner"], temp=27, view="post", vtune=pt["vtune"])
        got = {m["row"]: m["value"] for m in meas
               if m["row"] in (2, 7, 10) and all(m.get(k) == v for k, v in key.items())}
        assert got[2] == pt["L"][str(1e6)] and got[7] == pt["L"][str(10e6)], got
        b = load(spine / benches[pt["corner"]] / "results.json")
        i_bench = next(q["i_core"] for q in b["points"] if q["vtune"] == pt["vtune"])
        assert pt["p_dc"] == pytest.approx(vcc * i_bench, rel=0.02)
        fom = pt["L"][str(1e6)] - 10 * math.log10((1e-3 / (vcc * i_bench)) * (pt["freq"] / 1e6) ** 2)
        assert got[10] == pytest.approx(fom, abs=0.1)
        # a factor of 2 in the power, or f0 and the offset swapped, would not pass
        assert abs(got[10] - (fom + 10 * math.log10(2))) > 0.1
    # row 2 judged at tt, at the worst of both VTUNE ends
    met, why = spec.evaluate(spec.row(2), meas)
    tt = [m for m in meas if m["row"] == 2 and m.get("corner") == "tt" and m.get("block") == "vco_x"]
    worst = max(m["value"] for m in tt)
    assert len(tt) == 2 and spec.fmt(spec.row(2), worst) in why
    assert (worst <= spec.limit(spec.row(2))) == ("FAILS" not in why)


@pytest.mark.parametrize("args", [["--variant", "x", "--corners", "tt,zz"],
                                  ["--variant", "x", "--corners", "tt,tt"],
                                  ["--variant", "y"],
                                  ["--variant", "x", "--form", "long"],
                                  ["--variant", "x", "--dut", "/nonexistent/netlist.spice"],
                                  ["--validate", "medium"]])
def test_bad_input_is_one_line_and_exit_2_with_nothing_written(args, tmp_path):
    out = tmp_path / "out"
    p = _cmd(*args, "--out", str(out))
    assert p.returncode == 2, p.stdout + p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and p.stderr.startswith("pn: ")
    assert not out.exists()


def test_the_benchmarks_record_length_gives_its_confidence():
    """make pnbench sizes the brute force's record by brute_force_record(): K periodogram
    bins for a 1-sigma error of BENCH_DB in L.  Drawn here independently: the mean of K
    chi-square(2)/2 bins (fixed seed), 4000 times; the spread of 10 log10 of it is BENCH_DB
    within 10 %, and a record half as long would spread it by ~sqrt(2) more."""
    rng = np.random.default_rng(7)
    t = pn.brute_force_record()
    k = round(t * 1e6 * (math.sqrt(2) - 1 / math.sqrt(2)))
    sd = float(np.std(10 * np.log10(rng.exponential(1.0, (4000, k)).mean(axis=1))))
    assert sd == pytest.approx(pn.BENCH_DB, rel=0.1)
    sd_half = float(np.std(10 * np.log10(rng.exponential(1.0, (4000, k // 2)).mean(axis=1))))
    assert sd_half > 1.3 * pn.BENCH_DB


def _pn(points):
    return {"view": "post", "points": [{"corner": c, "vtune": v, "L": {str(1e6): l}} for c, v, l in points]}


def test_the_margin_check_at_its_edges():
    """Issue 23's check (signoff.report.pn_margin): row 2's worst VTUNE end at tt at least
    [pn] margin_db below the limit.  Just inside passes, just past fails; the worst end
    decides (not the best), other corners do not, and a point without a figure fails."""
    from deltatank import spec
    from signoff.report import pn_margin
    need = spec.limit(spec.row(2)) - spec.limits()["pn"]["margin_db"]
    assert need == -103.0
    assert pn_margin(_pn([("tt", 0.0, need - 0.01), ("tt", 1.2, need - 5)]))["ok"]
    r = pn_margin(_pn([("tt", 0.0, need + 0.01), ("tt", 1.2, need - 5)]))
    assert not r["ok"] and r["vtune"] == 0.0 and "VTUNE 0 V" in r["why"]
    assert pn_margin(_pn([("tt", 0.0, need - 1), ("ff", 0.0, need + 5)]))["ok"]
    assert not pn_margin(_pn([("tt", 0.0, None), ("tt", 1.2, need - 5)]))["ok"]
    assert not pn_margin(None)["ok"]


def test_the_spines_margin_check_is_its_phase_noise(spine):
    """The spine's pn_margin.json against its pn.json, recomputed here."""
    from deltatank import spec
    res, r = load(spine / "pn_post" / "pn.json"), load(spine / "pn_margin.json")
    worst = max(p["L"][str(1e6)] for p in res["points"] if p["corner"] == "tt")
    assert r["worst"] == worst
    assert r["ok"] == (worst <= spec.limit(spec.row(2)) - 3.0)
