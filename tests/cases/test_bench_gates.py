"""Every gate of the vco_x bench, on crafted results: just past its limit it fails (each
side, each kind) and names its gate; just inside it passes.  The limits are the spec's."""
import numpy as np
import pytest

from blocks.vco_x import bench
from deltatank import measure, spec

LIM = spec.limits()["bench"]["vco_x"]
TMAX = LIM["tmax"]
EPS = 1e-3          # "just": a thousandth of the limit


def point(vtune=0.0, tmax=TMAX, **kw):
    p = {"vtune": vtune, "tmax": tmax, "corner": "tt", "temp": 27, "tstop": LIM["tstop"],
         "t_end": LIM["tstop"], "reached": True, "retries": 0, "freq": 21e9, "amp": 0.8,
         "startup": 2e-9, "i_core": 4.7e-3, "settle": {"df": 0.0, "da": 0.0}, "vbc_peak": 0.2}
    p.update(kw)
    return p


def pair(**kw):
    """A VTUNE point at tmax and its tmax/2 twin; kw applies to the tmax point,
    kw with a 'half_' prefix to the twin."""
    a = point(**{k: v for k, v in kw.items() if not k.startswith("half_")})
    b = point(tmax=TMAX / 2, **{k[5:]: v for k, v in kw.items() if k.startswith("half_")})
    return [a, b]


def gates(points):
    return {e["gate"] for e in bench.judge(points)}


def test_a_clean_point_passes_every_gate():
    assert bench.judge(pair()) == []


@pytest.mark.parametrize("side, inside, past", [
    ("low", LIM["mode_band"][0] * (1 + EPS), LIM["mode_band"][0] * (1 - EPS)),
    ("high", LIM["mode_band"][1] * (1 - EPS), LIM["mode_band"][1] * (1 + EPS))])
def test_mode_band_each_side(side, inside, past):
    assert gates(pair(freq=inside, half_freq=inside)) == set()
    assert gates(pair(freq=past, half_freq=past)) == {"mode_band"}


def test_amplitude_floor():
    a = LIM["amp_min"]
    assert gates(pair(amp=a, half_amp=a)) == set()
    assert gates(pair(amp=a * (1 - EPS), half_amp=a * (1 - EPS))) == {"amplitude"}


def test_vbc_limit():
    v = LIM["vbc_max"]
    assert gates(pair(vbc_peak=v)) == set()
    errs = bench.judge(pair(vbc_peak=v * (1 + EPS)))
    assert {e["gate"] for e in errs} == {"vbc"} and "saturates" in errs[0]["msg"]
    assert gates(pair(vbc_peak=None)) == {"vbc"}          # unmeasured is not a pass


def test_vbc_peak_is_the_larger_side_over_the_last_window():
    tstop = LIM["tstop"]
    t = np.arange(0, tstop + 1e-15, TMAX)
    v = 0.8 * np.sin(2 * np.pi * 21e9 * t)
    i = np.full_like(t, 4.7e-3)
    early = np.where(t < tstop - LIM["window"], 0.9, 0.0)        # a spike before the window
    p = bench.measure_point(t, v, i, 0 * i, tstop, vbc=(0.1 + 0.2 * np.sin(2 * np.pi * 21e9 * t) + early,
                                                      0.05 + 0.3 * np.sin(2 * np.pi * 21e9 * t)),
                            vbd=-0.4 * v)
    assert p["vbc_peak"] == pytest.approx(0.35, abs=1e-3) and p["vbc_side"] == "OUTN"
    assert p["n"] == pytest.approx(0.4, rel=1e-3)
    q = bench.measure_point(t, v, i, 0 * i, tstop, vbc=(0.05 + 0.3 * np.sin(2 * np.pi * 21e9 * t),
                                                      0.1 + 0.2 * np.sin(2 * np.pi * 21e9 * t)), vbd=-0.4 * v)
    assert q["vbc_peak"] == pytest.approx(0.35, abs=1e-3) and q["vbc_side"] == "OUTP"
    # Vce: the larger side's peak over the last window, not before it
    r = bench.measure_point(t, v, i, 0 * i, tstop, vce=(1.2 + 0.3 * np.sin(2 * np.pi * 21e9 * t) + early,
                                                      1.2 + 0.4 * np.sin(2 * np.pi * 21e9 * t)))
    assert r["vce_peak"] == pytest.approx(1.6, abs=1e-3)


def test_startup_limit_is_the_briefs_row_4():
    t = spec.limit(spec.row(4))
    assert bench.T_START_MAX == t == 20e-9
    assert gates(pair(startup=t)) == set()
    assert gates(pair(startup=t * (1 + EPS))) == {"startup"}


def test_no_oscillation_and_never_reaching_90_percent_are_startup_failures():
    errs = bench.judge(pair(freq=None, amp=1e-6, startup=None, settle=None))
    assert {e["gate"] for e in errs} == {"startup"} and "no oscillation" in errs[0]["msg"]
    assert gates(pair(startup=None)) == {"startup"}


@pytest.mark.parametrize("key, tol", [("freq", LIM["tmax_tol_f"]), ("amp", LIM["tmax_tol_a"])])
@pytest.mark.parametrize("sign", [1, -1])
def test_tmax_half_tolerance_each_sense(key, tol, sign):
    base = point()[key]
    inside = base * (1 + sign * tol * (1 - EPS))
    past = base * (1 + sign * tol * (1 + EPS))
    assert gates(pair(**{f"half_{key}": inside})) == set()
    errs = bench.judge(pair(**{f"half_{key}": past}))
    assert {e["gate"] for e in errs} == {"tmax"}
    assert "tmax/2" in errs[0]["msg"]


@pytest.mark.parametrize("key, tol", [("df", LIM["settle_tol_f"]), ("da", LIM["settle_tol_a"])])
def test_settling_tolerance(key, tol):
    ok = {"df": 0.0, "da": 0.0, key: tol}
    bad = {"df": 0.0, "da": 0.0, key: tol * (1 + EPS)}
    assert gates(pair(settle=ok)) == set()
    assert gates(pair(settle=bad)) == {"settle"}
    assert gates(pair(half_settle=bad)) == {"settle"}     # the tmax/2 twin must settle too


def test_convergence_a_run_that_stops_short_fails():
    tstop = LIM["tstop"]
    t = np.arange(0, tstop + TMAX / 2, TMAX)
    v = 0.8 * np.sin(2 * np.pi * 21e9 * t)
    i = np.full_like(t, 4.7e-3)
    assert bench.measure_point(t, v, i, 0 * i, tstop)["reached"]
    short = t <= tstop - TMAX
    p = bench.measure_point(t[short], v[short], i[short], 0 * i[short], tstop)
    assert not p["reached"]
    errs = bench.judge([point(**p), point(tmax=TMAX / 2)])
    assert {e["gate"] for e in errs} == {"convergence"}


def wave(tstop, tau_a=None, f_drift=0.0):
    """21 GHz, 0.8 V, 0.1 ps steps; optional slow amplitude creep and linear f drift."""
    t = np.arange(0, tstop + 1e-15, 0.1e-12)
    amp = 0.8 * (1 - 0.2 * np.exp(-t / tau_a)) if tau_a else 0.8 + 0 * t
    phase = 2 * np.pi * 21e9 * (t + 0.5 * f_drift * t * t / tstop)
    return t, amp * np.sin(phase)


def test_settling_measures_the_last_two_windows():
    w = LIM["window"]
    t, v = wave(12e-9)
    s = measure.settling(t, v, w)
    assert s["df"] < 1e-4 and s["da"] < 1e-3
    # amplitude still creeping with tau = 7 ns: a window's amplitude is its peak, at the
    # window's end, so the last two windows differ by
    # 0.2 (exp(-10/7) - exp(-12/7)) / (1 - 0.2 exp(-12/7)) ~ 1.24 %, past the 1 % limit
    t, v = wave(12e-9, tau_a=7e-9)
    s = measure.settling(t, v, w)
    assert s["da"] == pytest.approx(0.2 * (np.exp(-10 / 7) - np.exp(-12 / 7)) / (1 - 0.2 * np.exp(-12 / 7)),
                                    rel=0.02)
    assert s["da"] > LIM["settle_tol_a"]


def test_an_unsettled_point_is_run_longer_by_a_count_then_fails(monkeypatch, tmp_path):
    calls = []

    def fake_sim(run_dir, dut, corner, vtune, tmax, temp, tstop):
        calls.append(tstop)
        # settles only once tstop reaches 16 ns
        s = {"df": 0.0, "da": 0.0 if tstop >= 16e-9 else 0.02}
        return point(vtune=vtune, tmax=tmax, tstop=tstop, t_end=tstop, settle=s)

    monkeypatch.setattr(bench, "simulate", fake_sim)
    step = LIM["settle_extend"] * LIM["window"]
    p = bench.run_point(tmp_path, tmp_path / "dut", "tt", 0.0, TMAX)
    assert calls == pytest.approx([LIM["tstop"] + k * step for k in range(len(calls))])
    assert p["tstop"] == pytest.approx(16e-9) and p["retries"] == len(calls) - 1
    assert bench.settled(p)

    calls.clear()
    monkeypatch.setattr(bench, "simulate", lambda *a: point(tstop=a[-1], settle={"df": 0.0, "da": 0.02}))
    p = bench.run_point(tmp_path, tmp_path / "dut", "tt", 0.0, TMAX)
    assert p["retries"] == LIM["settle_retries"]
    assert gates([p, point(tmax=TMAX / 2)]) == {"settle"}


def test_worst_case_aggregation_on_a_crafted_set():
    pts = [point(vtune=0.0, freq=20.5e9, amp=0.9, i_core=4.0e-3, startup=3e-9, vbc_peak=0.1, vce_peak=1.5),
           point(vtune=0.6, freq=21.5e9, amp=0.5, i_core=6.0e-3, startup=2e-9, vbc_peak=0.3, vce_peak=1.3),
           point(vtune=1.2, freq=22.5e9, amp=1.2, i_core=5.0e-3, startup=5e-9, vbc_peak=0.2, vce_peak=1.4),
           # the tmax/2 twins are checks, never figures: extremes here must not leak out
           point(vtune=0.0, tmax=TMAX / 2, freq=10e9, amp=0.1, i_core=9e-3, startup=9e-9, vbc_peak=0.9,
                 vce_peak=1.9)]
    a = bench.aggregate(pts)
    assert a == {"f_min": 20.5e9, "f_max": 22.5e9, "amp_min": 0.5, "i_core": 6.0e-3, "startup": 5e-9,
                 "vbc_peak": 0.3, "vce_peak": 1.5}
    pts[1]["startup"] = None
    assert bench.aggregate(pts)["startup"] is None


def test_the_current_is_reported_as_drawn_positive():
    tstop = LIM["tstop"]
    t = np.arange(0, tstop + 1e-15, TMAX)
    v = 0.8 * np.sin(2 * np.pi * 21e9 * t)
    p = bench.measure_point(t, v, np.full_like(t, 4.5e-3), np.full_like(t, 0.2e-3), tstop)
    assert p["i_core"] == pytest.approx(4.7e-3)


# ------------------------------------------------------------------ mode ratio (passive tank)
def two_modes(f1, f2, q=12.0):
    """|Z| of two parallel resonances in series (a coupled tank's primary, roughly)."""
    f = np.logspace(np.log10(LIM["mode_sweep"][0]), np.log10(LIM["mode_sweep"][1]), 600)
    z = sum(abs(1.0 / (1 / 200 + 1j * q / 200 * (f / fr - fr / f))) for fr in (f1, f2))
    return f, z


def test_peaks_finds_both_resonances_where_they_are():
    f, z = two_modes(21e9, 47e9)
    pk = measure.peaks(f, z)
    assert len(pk) == 2
    assert pk[0][0] == pytest.approx(21e9, rel=2e-3) and pk[1][0] == pytest.approx(47e9, rel=2e-3)
    assert measure.peaks(f, np.ones_like(f)) == []


def modes_at(ratio, vtune=0.0):
    return {"vtune": vtune, "f_low": 21e9, "f_high": 21e9 * ratio, "ratio": ratio, "peaks": []}


def test_mode_ratio_gate_at_its_limit():
    lim = LIM["mode_ratio_min"]
    assert bench.judge_modes([modes_at(lim * (1 + EPS)), modes_at(lim, 1.2)]) == []
    e = bench.judge_modes([modes_at(lim * (1 - EPS), 1.2)])
    assert [x["gate"] for x in e] == ["mode_ratio"] and "VTUNE=1.2" in e[0]["msg"]


def test_mode_ratio_without_a_second_peak_passes_only_if_the_sweep_proves_it():
    f_end = LIM["mode_sweep"][1]
    lim = LIM["mode_ratio_min"]
    ok = {"vtune": 0.0, "f_low": f_end / lim * (1 - EPS), "f_high": None, "ratio": None, "peaks": []}
    bad = {**ok, "f_low": f_end / lim * (1 + EPS)}
    assert bench.judge_modes([ok]) == []
    assert [x["gate"] for x in bench.judge_modes([bad])] == ["mode_ratio"]
    none = {**ok, "f_low": None}
    assert [x["gate"] for x in bench.judge_modes([none])] == ["mode_ratio"]
