"""Start-up by hand (deltatank.size startup(), size.json as built, per VTUNE end) against
something other than itself:
  - its model's pieces: the bias delay's arithmetic, and the envelope's growth integral
    against an ODE solver on the same envelope equation (a flat tail: gain constant);
  - its inputs: the kick and EN's ramp of spec [hand] are the bench deck's;
  - its figure: the pre-layout bench's start-up at the same VTUNE, within spec [hand]
    startup_window (hand minus bench), where a factor of 2, timing from t=0 instead of EN,
    or the bias left out fails;
  - the milestone's start-up line is the computed figure."""
import math
import re

import pytest
from conftest import REPO, load

from blocks.vco_x import bench
from deltatank import size, spec

LIM = spec.limits()
HAND = LIM["hand"]
B = LIM["bench"]["vco_x"]
VCC = LIM["supply"]["vcc"]


def startup_agrees(hand: float, bench_t: float) -> bool:
    lo, hi = HAND["startup_window"]
    return lo <= hand - bench_t <= hi


def test_the_values_are_the_specs():
    assert HAND["kick_charge"] == 0.08e-15
    assert HAND["en_rise"] == 20e-12
    assert HAND["startup_window"] == [-0.1e-9, 0.3e-9]
    assert B["startup_frac"] == 0.9 and B["t_en"] == 0.2e-9


def spice_num(s: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", s.strip(), re.I)
    assert m, s
    return float(m[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                          "meg": 1e6, None: 1.0}[m[2] and m[2].lower()]


def test_the_kick_and_the_enable_ramp_are_the_bench_decks():
    """The hand starts from what the bench does at EN: the charge of its Ikick pulse (PULSE:
    amplitude x (width + (rise + fall)/2), from EN) and EN's ramp, read from the rendered
    deck."""
    deck = bench.deck_text(REPO / "dut.spice", "tt", 0.0, B["tmax"], 27, B["tstop"],
                           base={"OUTP": "x1.b1", "OUTN": "x1.b2", "E": "x1.e"})
    m = re.search(r"^Ikick\s+0\s+OUTP\s+pulse\(([^)]*)\)", deck, re.M | re.I)
    v1, v2, td, tr, tf, pw = (spice_num(x) for x in m[1].split()[:6])
    assert v1 == 0 and td == pytest.approx(B["t_en"])
    assert v2 * (pw + (tr + tf) / 2) == pytest.approx(HAND["kick_charge"], rel=1e-9)
    m = re.search(r"^Ven\s+EN\s+0\s+pwl\(([^)]*)\)", deck, re.M | re.I)
    pts = [spice_num(x) for x in m[1].split()]
    t, v = pts[0::2], pts[1::2]
    assert v == [0, 0, VCC] and t[1] == pytest.approx(B["t_en"])
    assert t[2] - t[1] == pytest.approx(HAND["en_rise"], rel=1e-9)


@pytest.mark.parametrize("side", [0, 1])
def test_the_comparison_at_its_limits(side):
    """Synthetic figures through the same comparison: just inside each edge passes, just
    past it fails."""
    edge, e = HAND["startup_window"][side], 1e-12
    inward = 1 if side == 0 else -1
    assert startup_agrees(2e-9 + edge + inward * e, 2e-9)
    assert not startup_agrees(2e-9 + edge - inward * e, 2e-9)


def synthetic(gain=2.5, q=10.0, rt=200.0, f=20e9, n=0.4, lag=0.1e-9, ve_off=0.5, ve_dc=0.2,
              i_on=2e-3):
    """Inputs of startup() with a flat tail curve (the loop gain then depends on the
    describing function alone)."""
    ch = {"passives": {"ca": 1.5e-15, "cp": 4e-17}, "pair_off": {"ve": ve_off},
          "pair_on": {"itail": 1e-3}, "tail": {"ve": [0.0, 1.0], "itail": [1e-3, 1e-3], "mt_w": 10.0}}
    s = {"tail": {"mt_w": 10.0, "ct_w": 30.0, "ct_l": 30.0}}
    t = {"low": {"f": f, "rt": rt, "q": q}, "g_low": gain / rt, "gain_low": gain, "x": size.drive(gain)}
    return t, {"n_on": n, "ve_dc": ve_dc}, ch, s, {"t_lag": lag, "i_on": i_on}


def test_the_bias_delay_and_the_kick_by_their_formulas():
    t, ev, ch, s, on = synthetic()
    su = size.startup(t, ev, ch, s, on, 27.0)
    ct = 1.5e-15 * 900 + 4e-17 * 120
    assert su["ctail"] == pytest.approx(ct)
    assert su["t_bias"] == pytest.approx(0.1e-9 + ct * 0.3 / 2e-3)
    w0 = 2 * math.pi * 20e9
    assert su["c_eff"] == pytest.approx(10 / (w0 * 200))
    assert su["a_kick"] == pytest.approx(HAND["kick_charge"] / 2 * w0 * 200 / 10)
    assert su["a_on"] == pytest.approx(su["a_kick"] * math.exp(-w0 / 20 * su["t_bias"]))
    assert su["sigma"] == pytest.approx(1.5 * w0 / 20)
    assert su["t_start"] == pytest.approx(su["t_bias"] + su["t_grow"])
    # the low mode that cannot start has no start-up time
    t, ev, ch, s, on = synthetic(gain=0.9)
    assert size.startup(t, ev, ch, s, on, 27.0)["t_start"] is None


@pytest.mark.parametrize("gain", [1.5, 2.0, 3.0])
def test_the_growth_integral_against_an_ode_solver(gain):
    """dA/dt = (gain Gm(x)/gm - 1) w0/2Q A, x = n A/2VT, solved by solve_ivp from A_on to
    startup_frac of V0 = 2 x* VT / n: the time startup() integrates."""
    from scipy.integrate import solve_ivp
    from scipy.special import ive
    t, ev, ch, s, on = synthetic(gain=gain)
    su = size.startup(t, ev, ch, s, on, 27.0)
    vt = size._vt(27.0)
    decay = 2 * math.pi * 20e9 / 20
    x = lambda a: 0.4 * a / (2 * vt)
    rhs = lambda _, a: [decay * (gain * 2 * ive(1, x(a[0])) / (x(a[0]) * ive(0, x(a[0]))) - 1) * a[0]]
    v0 = 2 * t["x"] * vt / 0.4
    hit = lambda _, a: a[0] - B["startup_frac"] * v0
    hit.terminal = True
    sol = solve_ivp(rhs, (0, 100e-9), [su["a_on"]], events=hit, rtol=1e-10, atol=1e-15)
    assert su["t_grow"] == pytest.approx(sol.t_events[0][0], rel=1e-4)
    # and the small-signal part is the exponential at sigma = (gain - 1) w0/2Q
    assert su["t_grow"] > math.log(B["startup_frac"] * v0 / su["a_on"]) / su["sigma"]


def test_hand_startup_against_the_pre_layout_bench(hand_and_bench):
    """At each VTUNE end the hand's start-up lies in the window about the bench's; the same
    figure timed from t=0 (EN's t_en on top), without its bias delay, doubled or halved
    does not."""
    a, pts, _ = hand_and_bench
    for t in a["tanks"]:
        su, bt = t["startup"], pts[t["vtune"]]["startup"]
        assert su["t_start"] == pytest.approx(su["t_bias"] + su["t_grow"])
        assert startup_agrees(su["t_start"], bt), (t["vtune"], su["t_start"], bt)
        assert not startup_agrees(su["t_start"] + B["t_en"], bt), t["vtune"]
        assert not startup_agrees(su["t_start"] - su["t_bias"], bt), t["vtune"]
        assert not startup_agrees(2 * su["t_start"], bt) and not startup_agrees(su["t_start"] / 2, bt)


def test_the_hand_startup_uses_the_specs_and_the_kits_values(hand_and_bench, spine):
    """The kick, the tail's turn-on (its kit run at the hand's VE_dc) and Ctail as built."""
    a, _, _ = hand_and_bench
    r = load(spine / "size" / "size.json")
    cm = r["char"]["passives"]
    from deltatank import sizes
    st = sizes.load("vco_x")["tail"]
    for t in a["tanks"]:
        su = t["startup"]
        assert su["ctail"] == pytest.approx(size.cmim_c(st["ct_w"], st["ct_l"], cm))
        assert su["ve_off"] == pytest.approx(r["char"]["pair_off"]["ve"])
        lo = t["low"]
        assert su["a_kick"] == pytest.approx(HAND["kick_charge"] / 2 * 2 * math.pi * lo["f"] * lo["rt"] / lo["q"])
    deck = (spine / "size" / "tail_on" / "char_tail_on.spice").read_text()
    assert re.search(rf"^Ven EN 0 pwl\(0 0 {HAND['en_rise']} {VCC}\)$", deck, re.M)
    assert re.search(rf"^Ve E 0 {a['ve_dc']}$", deck, re.M)
    assert f"w={st['mt_w']}e-6" in deck


def test_the_milestone_carries_the_computed_start_up(hand_and_bench):
    """spec/milestone1.md's start-up line is size.json's figure, VTUNE 0 / 1.2 V."""
    a, _, _ = hand_and_bench
    text = (REPO / "spec" / "milestone1.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| start-up to 90 %"))
    want = " / ".join(f"{t['startup']['t_start'] * 1e9:.2f}" for t in a["tanks"])
    assert row.split("|")[2].strip().startswith(want), (row, want)
