"""The pair's base-collector peak by hand, eq. (3.2) VB - VCC + V0 (1 + n)/2 (size.json as
built, per VTUNE end), against something other than itself: the pre-layout bench's measured
Vbc peak at the same VTUNE.  Two checks, each by the swing term Vbc - (VB - VCC), the part
eq. (3.2) predicts (Vbc itself sits near 0.1 V at VTUNE 0, where a ratio of Vbc would
magnify any offset):
  (a) the hand figure vs the bench's Vbc       spec [hand] vbc_swing_tol (the hand amplitude's
                                               +15-17 % rides in the swing term)
  (b) eq. (3.2) on the bench's own V0 and n    spec [hand] vbc_eq_tol (tight: the equation
      vs the bench's Vbc                       itself)
A factor of 2 on the swing term, or its sign flipped, fails both."""
import pytest

from deltatank import size, spec

LIM = spec.limits()
HAND = LIM["hand"]
B = LIM["bench"]["vco_x"]
VCC = LIM["supply"]["vcc"]


def swing(vbc: float) -> float:
    """Eq. (3.2)'s swing term V0 (1 + n)/2 of a Vbc peak: what is left above VB - VCC."""
    return vbc - (B["vb"] - VCC)


def vbc_agrees(vbc: float, vbc_bench: float, tol: float) -> bool:
    """A Vbc peak against the bench's, by the swing terms: within tol, relative."""
    return abs(swing(vbc) / swing(vbc_bench) - 1) <= tol


def test_the_tolerances_are_the_specs():
    assert HAND["vbc_swing_tol"] == 0.25
    assert HAND["vbc_eq_tol"] == 0.05
    assert (B["vb"], VCC) == (1.0, 1.2)       # VB - VCC = -0.2 V, the offset the swing rides on


@pytest.mark.parametrize("key", ["vbc_swing_tol", "vbc_eq_tol"])
def test_the_comparison_at_its_limits(key):
    """Synthetic peaks through the same comparison: just inside each side passes, just past
    each side fails; a doubled swing and a flipped one fail."""
    tol, e = HAND[key], 1e-3
    bench = B["vb"] - VCC + 0.5                 # a swing of 0.5 V
    at = lambda r: B["vb"] - VCC + 0.5 * r      # a peak whose swing is r x the bench's
    assert vbc_agrees(at(1 + tol * (1 - e)), bench, tol)
    assert vbc_agrees(at(1 - tol * (1 - e)), bench, tol)
    assert not vbc_agrees(at(1 + tol * (1 + e)), bench, tol)
    assert not vbc_agrees(at(1 - tol * (1 + e)), bench, tol)
    assert not vbc_agrees(at(2), bench, tol) and not vbc_agrees(at(-1), bench, tol)


def test_hand_vbc_against_the_benchs(hand_and_bench):
    """(a) At each VTUNE end, the hand's eq. (3.2) peak against the bench's measured one;
    the hand figure with its swing doubled or flipped fails."""
    a, pts, _ = hand_and_bench
    tol = HAND["vbc_swing_tol"]
    for t in a["tanks"]:
        p = pts[t["vtune"]]
        assert vbc_agrees(t["vbc_peak"], p["vbc_peak"], tol), (t["vtune"], t["vbc_peak"], p["vbc_peak"])
        s = swing(t["vbc_peak"])
        assert s == pytest.approx(t["v0"] * (1 + a["n_on"]) / 2, rel=1e-9)
        assert not vbc_agrees(B["vb"] - VCC + 2 * s, p["vbc_peak"], tol), t["vtune"]
        assert not vbc_agrees(B["vb"] - VCC - s, p["vbc_peak"], tol), t["vtune"]


def test_eq_3_2_on_the_benchs_own_amplitude_and_n(hand_and_bench):
    """(b) Eq. (3.2) evaluated on the bench's own V0 and n (size.vbc_peak) against the
    bench's measured Vbc at the same point: the equation itself, tightly; a doubled or
    flipped swing fails."""
    _, pts, _ = hand_and_bench
    tol = HAND["vbc_eq_tol"]
    for v, p in pts.items():
        eq = size.vbc_peak(B["vb"], VCC, p["amp"], p["n"])
        assert vbc_agrees(eq, p["vbc_peak"], tol), (v, eq, p["vbc_peak"])
        s = swing(eq)
        assert not vbc_agrees(B["vb"] - VCC + 2 * s, p["vbc_peak"], tol), v
        assert not vbc_agrees(B["vb"] - VCC - s, p["vbc_peak"], tol), v
