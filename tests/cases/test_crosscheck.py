"""Every reported figure against an independent computation, tight enough to catch a factor
of 2, a swapped edge or sense, and min reported for max:
  frequency   zero crossings (bench)      vs  Hann-windowed FFT peak          0.1 %
  amplitude   numpy peak-to-peak / 2      vs  ngspice meas max/min in the deck 1 %
  current     numpy trapezoid, negated    vs  ngspice meas avg in the deck     1 %, sign included
  start-up    cycle-peak envelope         vs  analytic-signal (Hilbert) envelope
  Vbc peak    numpy max of both sides     vs  ngspice meas max of the side it  1 %, and that side
              and the side it names           names, and of the other side          the larger
  n           projection on the fundamental vs ratio of FFT lines              2 %
  area        layout generator's bbox     vs  gdstk's extent of the written GDS  1e-6
              (KLayout, as drawn)             (another library, all shapes flattened)
The independent methods are checked first on synthetic waveforms whose answer is known."""
import numpy as np
import pytest
from conftest import load

import independent as ind
from blocks.vco_x import bench
from deltatank import measure, spec

LIM = spec.limits()["bench"]["vco_x"]
W = LIM["window"]


def startup_tol(f, t):
    """Two periods or 5 %: the two envelopes differ by their ripple and by where the final
    level is taken (cycle peaks vs the mean analytic envelope), ~1 period at 1-3 ns.  A wrong
    edge (from t=0 instead of EN: 0.2 ns) or a factor of 2 is well outside."""
    return max(2 / f, 0.05 * t)


def freq_agrees(reported, independent):
    return abs(reported / independent - 1) <= 1e-3


def startup_agrees(reported, independent, f):
    return abs(reported - independent) <= startup_tol(f, independent)


def meas_agrees(reported, independent):
    """1 %, sign included."""
    return abs(reported - independent) <= 0.01 * abs(independent)


# ---------------------------------------------------------------- the methods themselves
def synth(f=21.3e9, a=0.75, tau=0.3e-9, t_en=0.2e-9, tstop=12e-9):
    t = np.cumsum(np.r_[0, np.random.default_rng(7).uniform(0.05e-12, 0.1e-12, int(tstop / 0.075e-12))])
    t = t[t <= tstop]
    env = a / (1 + 1e3 * np.exp(-np.clip(t - t_en, 0, None) / tau))
    return t, env * np.sin(2 * np.pi * f * t)


def test_fft_frequency_on_a_known_tone():
    t, v = synth()
    assert ind.fft_freq(t, v, t[-1] - W, t[-1]) == pytest.approx(21.3e9, rel=1e-4)
    assert measure.steady(t, v, W)["freq"] == pytest.approx(21.3e9, rel=1e-4)


def test_envelope_startup_on_a_known_envelope():
    t, v = synth()
    expect = 0.3e-9 * np.log(9e3)       # 1e3 exp(-x/tau) = 1/9
    assert ind.envelope_startup(t, v, 0.2e-9, 0.9, W) == pytest.approx(expect, abs=2 / 21.3e9)
    su = measure.startup_time(t, v, 0.2e-9, measure.steady(t, v, W)["amp"])
    assert abs(su - expect) < startup_tol(21.3e9, expect)


def test_each_comparison_fails_on_a_factor_of_two_a_wrong_edge_and_a_sign():
    t, v = synth()
    f = ind.fft_freq(t, v, t[-1] - W, t[-1])
    fz = measure.steady(t, v, W)["freq"]
    assert freq_agrees(fz, f)
    assert not freq_agrees(2 * fz, f) and not freq_agrees(0.5 * fz, f)
    assert not freq_agrees(fz * (1 + 2e-3), f)
    su_env = ind.envelope_startup(t, v, 0.2e-9, 0.9, W)
    su = measure.startup_time(t, v, 0.2e-9, measure.steady(t, v, W)["amp"])
    assert startup_agrees(su, su_env, f)
    assert not startup_agrees(su + 0.2e-9, su_env, f)        # timed from t=0, not from EN
    assert not startup_agrees(2 * su, su_env, f)
    assert not startup_agrees(measure.startup_time(t, v, 0.2e-9, measure.steady(t, v, W)["amp"], 0.5),
                              su_env, f)                    # 50 % taken for 90 %
    assert meas_agrees(4.7e-3, 4.7e-3) and not meas_agrees(-4.7e-3, 4.7e-3)
    assert not meas_agrees(4.7e-3 * 1.011, 4.7e-3)


# ---------------------------------------------------------------- the spine's figures
def points(spine):
    out = []
    for view in ("pre", "post"):
        r = load(spine / view / "results.json")
        out += [(view, p) for p in r["points"]]
    return out


def test_frequency_zero_crossings_agree_with_the_fft(spine):
    for view, p in points(spine):
        t, vd, _, _ = ind.read_wave(p["dir"])
        f = ind.fft_freq(t, vd, t[-1] - W, t[-1])
        assert freq_agrees(p["freq"], f), (view, p["vtune"], p["tmax"], p["freq"], f)


def test_amplitude_and_current_agree_with_ngspice_meas(spine):
    for view, p in points(spine):
        m = ind.read_meas(f"{p['dir']}/meas.txt")
        assert meas_agrees(p["amp"], 0.5 * (m["vd_max"] - m["vd_min"])), (view, p["vtune"], p["amp"], m)
        # ngspice gives the current into the source's + node: the core draws the negative
        assert meas_agrees(p["i_core"], -(m["icc_avg"] + m["ien_avg"])), (view, p["vtune"], p["i_core"], m)
        assert p["i_core"] > 0


def vbc_agrees(p: dict, m: dict) -> bool:
    """The reported Vbc peak is ngspice's max of the side the bench names, within 1 %, and
    that side is the larger (by more than 1 mV if the bench named the smaller one)."""
    mine, other = ((m["vbcp_max"], m["vbcn_max"]) if p["vbc_side"] == "OUTP" else (m["vbcn_max"], m["vbcp_max"]))
    return meas_agrees(p["vbc_peak"], mine) and mine >= other - 1e-3


def test_vbc_cross_check_fails_min_reported_for_max():
    m = {"vbcp_max": 0.40, "vbcn_max": 0.30}
    assert vbc_agrees({"vbc_peak": 0.40, "vbc_side": "OUTP"}, m)
    assert not vbc_agrees({"vbc_peak": 0.30, "vbc_side": "OUTN"}, m)       # min for max
    assert not vbc_agrees({"vbc_peak": 0.30, "vbc_side": "OUTP"}, m)       # the smaller value, side right
    assert not vbc_agrees({"vbc_peak": 0.40, "vbc_side": "OUTN"}, m)       # the side wrong
    assert not vbc_agrees({"vbc_peak": -0.40, "vbc_side": "OUTP"}, m)      # sign
    assert not vbc_agrees({"vbc_peak": 0.40 * 1.011, "vbc_side": "OUTP"}, m)


def test_vbc_peak_agrees_with_ngspice_meas(spine):
    for view, p in points(spine):
        m = ind.read_meas(f"{p['dir']}/meas.txt")
        assert vbc_agrees(p, m), (view, p["vtune"], p["vbc_peak"], p["vbc_side"], m)


def test_vce_peak_agrees_with_ngspice_meas(spine):
    """Stretch row 8's figure: the bench's Vce peak (numpy, both sides) against ngspice's
    meas max of each side, the larger of the two; and the run's worst is its largest."""
    for view, p in points(spine):
        m = ind.read_meas(f"{p['dir']}/meas.txt")
        assert meas_agrees(p["vce_peak"], max(m["vcep_max"], m["vcen_max"])), (view, p["vtune"], p["vce_peak"], m)
        assert p["vce_peak"] > 1.0          # VCC plus half the swing less VE: a sign or a node slip is far off
    for view in ("pre", "post"):
        r = load(spine / view / "results.json")
        assert r["vce_peak"] == max(p["vce_peak"] for p in r["points"] if p["tmax"] == LIM["tmax"])


def test_swing_ratio_agrees_with_the_fft(spine):
    for view, p in points(spine):
        t, vd, vbd = ind.read_base(p["dir"])
        n = ind.fft_ratio(t, vbd, vd, t[-1] - W, t[-1])
        assert abs(p["n"] / n - 1) <= 0.02, (view, p["vtune"], p["n"], n)
        assert 0.1 < n < 1


def test_fundamental_on_a_known_tone():
    t, v = synth()
    m = t >= t[-1] - W
    assert measure.fundamental(t[m], 0.3 * v[m] + 0.1 * v[m] ** 2, 21.3e9) == pytest.approx(0.3 * 0.75, rel=2e-3)
    assert ind.fft_ratio(t, 0.3 * v, v, t[-1] - W, t[-1]) == pytest.approx(0.3, rel=1e-6)


def test_startup_agrees_with_the_analytic_signal_envelope(spine):
    for view, p in points(spine):
        t, vd, _, _ = ind.read_wave(p["dir"])
        su = ind.envelope_startup(t, vd, LIM["t_en"], LIM["startup_frac"], W)
        assert startup_agrees(p["startup"], su, p["freq"]), (view, p["vtune"], p["startup"], su)


def test_reported_worst_cases_are_the_extremes_of_the_points(spine):
    for view in ("pre", "post"):
        r = load(spine / view / "results.json")
        pts = [p for p in r["points"] if p["tmax"] == LIM["tmax"]]
        assert r["f_min"] == min(p["freq"] for p in pts) < r["f_max"] == max(p["freq"] for p in pts)
        assert r["i_core"] == max(p["i_core"] for p in pts)
        assert r["amp_min"] == min(p["amp"] for p in pts)
        assert r["startup"] == max(p["startup"] for p in pts)


def test_area_agrees_with_an_independent_reader_of_the_gds(spine):
    """The reported area (the generator's KLayout bounding box) against gdstk's: another
    library reads the written GDS, flattens every polygon, path and reference of the top
    cell, and takes their extent.  Half a micron on a side (a shape forgotten at the edge)
    is far outside 1e-6."""
    import gdstk
    lib = gdstk.read_gds(str(spine / "vco_x.gds"))
    top = next(c for c in lib.cells if c.name == "vco_x")
    (x1, y1), (x2, y2) = top.bounding_box()
    unit = lib.unit / 1e-6                                      # user units -> um
    area = (x2 - x1) * (y2 - y1) * unit ** 2 * 1e-12
    meas = load(spine / "measured.json")
    reported = next(m["value"] for m in meas if m["row"] == 6)
    assert reported == pytest.approx(area, rel=1e-6)
    side = (x2 - x1) * unit
    assert reported != pytest.approx(area * (1 + 0.5 / side), rel=1e-6)


def test_report_rows_carry_the_bench_figures(spine):
    meas = load(spine / "measured.json")
    post = load(spine / "post" / "results.json")
    by = {m["row"]: m for m in meas if m.get("view") == "post" and m.get("corner") == "tt" and m.get("temp") == 27}
    assert by[1]["value"] == [post["f_min"], post["f_max"]]
    assert by[3]["value"] == post["i_core"]
    assert by[4]["value"] == post["startup"]


def test_passive_tank_modes_agree_with_the_raw_sweep_and_the_oscillation(spine):
    """The mode finder's low and high mode against (a) the largest |Z| sample below and
    above the geometric middle of the two, read straight from the sweep's file (one
    sample is 1.2 % at 200 points per decade), and (b) the low mode against the
    oscillation frequency of the transient at the same VTUNE (large-signal bias moves the
    capacitances: 5 %).  A factor of 2, or the two modes swapped, is far outside both."""
    for view in ("pre", "post"):
        r = load(spine / view / "results.json")
        osc = {p["vtune"]: p["freq"] for p in r["points"] if p["tmax"] == LIM["tmax"]}
        assert {m["vtune"] for m in r["modes"]} == set(osc)
        for m in r["modes"]:
            f, z = np.loadtxt(f"{m['dir']}/zdiff.txt", skiprows=1, unpack=True)
            mid = np.sqrt(m["f_low"] * m["f_high"])
            lo, hi = f < mid, f >= mid
            f_lo, f_hi = f[lo][np.argmax(z[lo])], f[hi][np.argmax(z[hi])]
            assert abs(m["f_low"] / f_lo - 1) <= 0.012 and abs(m["f_high"] / f_hi - 1) <= 0.012, (view, m)
            assert m["ratio"] == pytest.approx(m["f_high"] / m["f_low"])
            assert abs(m["f_low"] / osc[m["vtune"]] - 1) <= 0.05, (view, m["vtune"], m["f_low"], osc)
