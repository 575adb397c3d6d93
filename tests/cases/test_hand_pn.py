"""Phase noise by hand (size.json as built: eq. (3.1) with F = 1 + 1/(2n) at the hand's V0,
and eq. (3.5) where V0 = V0,max) against something other than itself: Leeson evaluated
numerically on the SIMULATED tank, by another route than the hand's.

The hand takes R_T and Q (the phase slope) from its numpy model of the tank and puts them in
the closed form.  Here the tank is the bench's passive sweep (tb_modes: |Z| of the pair's
collectors, EN and VB at 0 V; zdiff.txt of each modes run), and the figure is the tank's
noise itself: the loss current noise 4 kT F / R_T flows into what the oscillator leaves of
the tank's admittance at the offset, the susceptance B' df (the pair's -G cancels G), so
    L(df) = (4 kT F / R_T) / (B'^2 df^2) / V0^2,
with G^2 = 1/R_T^2 and B'^2 read as the constant and the curvature of |Y|^2 = 1/|Z|^2 (in
ln f) over the sweep's half-power band (no Q, no -3 dB width), at the bench's amplitude and with F at
the bench's n.  Hand minus numeric must lie in spec [hand] pn_window; the hand figure with
a factor of 2 in power (3 dB) either way does not."""
import math

import numpy as np
import pytest

from deltatank import spec

LIM = spec.limits()
HAND = LIM["hand"]
B = LIM["bench"]["vco_x"]
K_B = 1.380649e-23


def tank_from_sweep(f, z, f_near):
    """f0, R_T and B'^2 (per Hz^2) of the resonance nearest f_near: |Y|^2 = G^2 + (f0 B')^2
    ln(f/f0)^2 fitted over the samples within its half-power band (|Z| >= |Z|max / sqrt 2,
    contiguous)."""
    f, z = np.asarray(f, float), np.asarray(z, float)
    i = int(np.argmin(abs(np.log(f / f_near))))
    while 0 < i < len(z) - 1 and not (z[i] >= z[i - 1] and z[i] >= z[i + 1]):
        i += 1 if z[i + 1] > z[i] else -1
    lo = hi = i
    while lo > 0 and z[lo - 1] >= z[i] / math.sqrt(2):
        lo -= 1
    while hi < len(z) - 1 and z[hi + 1] >= z[i] / math.sqrt(2):
        hi += 1
    assert hi - lo + 1 >= 4, "fewer than 4 samples across the half-power band"
    m = slice(lo, hi + 1)
    # in ln f, as the sweep is spaced: a tank's B ~ w/w0 - w0/w = 2 sinh(ln(f/f0)) is odd in
    # ln f, so the parabola holds to third order across the band (in f it would not at low Q)
    c2, c1, c0 = np.polyfit(np.log(f[m] / f[i]), 1 / z[m] ** 2, 2)
    f0 = f[i] * math.exp(-c1 / (2 * c2))
    g2 = c0 - c1 * c1 / (4 * c2)               # |Y|^2 at its minimum: G^2
    return {"f0": float(f0), "rt": float(1 / math.sqrt(g2)), "b2": float(c2 / f0 ** 2),
            "points": hi - lo + 1}


def leeson_numeric(tank: dict, v0: float, F: float, foff: float, temp_c: float) -> float:
    """dBc/Hz: the loss noise 4 kT F / R_T into 1 / (B' foff), over V0^2."""
    kt = K_B * (temp_c + 273.15)
    return 10 * math.log10(4 * kt * F / tank["rt"] / (tank["b2"] * foff ** 2) / v0 ** 2)


def pn_agrees(hand: float, numeric: float) -> bool:
    lo, hi = HAND["pn_window"]
    return lo <= hand - numeric <= hi


def test_the_window_is_the_specs():
    assert HAND["pn_window"] == [-2.0, 0.5]
    assert HAND["foff"] == [1e6, 10e6]
    lo, hi = HAND["pn_window"]
    assert hi - lo < 3.0                     # a factor of 2 cannot pass at both ends


@pytest.mark.parametrize("side", [0, 1])
def test_the_comparison_at_its_limits(side):
    edge, e = HAND["pn_window"][side], 1e-3
    inward = 1 if side == 0 else -1
    assert pn_agrees(-110 + edge + inward * e, -110)
    assert not pn_agrees(-110 + edge - inward * e, -110)


@pytest.mark.parametrize("rt, q, f0", [(200.0, 13.0, 20.5e9), (320.0, 16.0, 23.1e9), (150.0, 8.0, 21e9)])
def test_the_numeric_route_on_a_known_tank(rt, q, f0):
    """A parallel RLC swept as tb_modes sweeps (200 points per decade, 5-100 GHz): the fit
    gives f0, R_T and the closed-form Leeson kT F R_T / V0^2 (f0 / (Q df))^2 within 0.05 dB."""
    f = np.logspace(math.log10(5e9), math.log10(100e9), int(200 * math.log10(20)) + 1)
    w, w0 = 2 * np.pi * f, 2 * np.pi * f0
    c = q / (w0 * rt)
    l = 1 / (w0 ** 2 * c)
    z = 1 / np.abs(1 / rt + 1j * w * c + 1 / (1j * w * l))
    tank = tank_from_sweep(f, z, f0)
    assert tank["f0"] == pytest.approx(f0, rel=1e-3) and tank["rt"] == pytest.approx(rt, rel=5e-3)
    kt = K_B * 300.15
    for foff in (1e6, 1e7):
        closed = 10 * math.log10(kt * 2.2 * rt / 0.5 ** 2 * (f0 / (q * foff)) ** 2)
        assert leeson_numeric(tank, 0.5, 2.2, foff, 27.0) == pytest.approx(closed, abs=0.05)


def numeric_at(m: dict, p: dict, foff: float) -> tuple[float, dict]:
    f, z = np.loadtxt(f"{m['dir']}/zdiff.txt", skiprows=1, unpack=True)
    tank = tank_from_sweep(f, z, m["f_low"])
    # the fit found the bench's low mode (its peak finder: log-log parabola)
    assert tank["f0"] == pytest.approx(m["f_low"], rel=0.01)
    assert tank["rt"] == pytest.approx(m["peaks"][0][1], rel=0.03)
    F = 1 + 1 / (2 * p["n"])
    return leeson_numeric(tank, p["amp"], F, foff, LIM["temps"]["nominal"]), tank


def test_hand_phase_noise_against_the_simulated_tank(hand_and_bench):
    """Eq. (3.1) by hand at each VTUNE end and offset against the numeric Leeson of the
    bench's tank, amplitude and n; x2 or /2 in power on the hand figure fails."""
    a, pts, modes = hand_and_bench
    for t in a["tanks"]:
        for foff in HAND["foff"]:
            num, _ = numeric_at(modes[t["vtune"]], pts[t["vtune"]], foff)
            hand = t["pn"][str(float(foff))]
            assert pn_agrees(hand, num), (t["vtune"], foff, hand, num)
            assert not pn_agrees(hand + 10 * math.log10(2), num), (t["vtune"], foff)
            assert not pn_agrees(hand - 10 * math.log10(2), num), (t["vtune"], foff)


def test_eq_3_5_against_the_simulated_tank_where_the_swing_is_v0_max(hand_and_bench):
    """Eq. (3.5) is eq. (3.1) at V0 = V0,max: the hand sized the tail for that where R_T is
    largest, so there it predicts this oscillator, and must meet the same numeric figure."""
    a, pts, modes = hand_and_bench
    t = max(a["tanks"], key=lambda t: t["low"]["rt"])
    assert t["v0"] == pytest.approx(a["v0_max"], rel=0.01)
    for foff in HAND["foff"]:
        num, _ = numeric_at(modes[t["vtune"]], pts[t["vtune"]], foff)
        eq35 = t["pn_eq35"][str(float(foff))]
        assert pn_agrees(eq35, num), (t["vtune"], foff, eq35, num)
        assert not pn_agrees(eq35 + 10 * math.log10(2), num)
        assert not pn_agrees(eq35 - 10 * math.log10(2), num)
