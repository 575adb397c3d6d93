"""Quasi-static PEEC of Manhattan conductors: partial inductances of rectangular bars,
filaments across width and thickness, solved as a circuit at one frequency.

Method (Ruehli, "Inductance calculations in a complex integrated circuit environment",
IBM J. Res. Dev. 16(5), 1972; Hoer and Love, "Exact inductance equations for rectangular
conductors with applications to more complicated geometries", J. Res. NBS 69C(2), 1965):

* Every conductor is a chain of rectangular bars (axis x, y or z) between nodes.  A bar
  is split into nw x nt filaments across its width and thickness, graded toward the
  surfaces (skin depth at 21 GHz in TopMetal2 is ~0.63 um against 3 um of metal), all
  running the bar's full length between the bar's two end nodes.  Current crowding
  (skin and proximity effect) then follows from the filaments' impedance matrix.
* Partial inductance of two parallel filaments: the exact six-fold integral of 1/r over
  both volumes (Hoer-Love), evaluated in extended precision where the filaments are
  near (centre distance < NEAR x their larger cross dimension); beyond that the
  centre-line filament formula (Grover, "Inductance Calculations", 1946, ch. 4:
  parallel filaments of unequal length with offset), whose error there is < 1e-3.
  Perpendicular filaments have no partial mutual inductance.
* Filament resistance: length / (sigma * area), sigma = 1 / (Rsheet * t) with the kit's
  sheet resistance and thickness (ITF).
* Circuit: branch impedances Zb = R + j w Lp, nodal admittance Y = A Zb^-1 A^T, one
  reference node per isolated conductor (quasi-static: no capacitance here, so a
  floating conductor's potential is arbitrary; a closed loop still carries its induced
  current).  Ports are node pairs; Z of the ports comes from Y^-1.

What it leaves out: capacitance (deltatank.coilcap holds the coil's), retardation (the
coil is ~1/100 of a wavelength at 21 GHz) and eddy currents in the silicon substrate
(the field solve, signoff/em.py, includes them; they show in R, not in L).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

MU0 = 4e-7 * math.pi
NEAR = 4.0      # exact formula below this centre distance / largest cross dimension
AX = {"x": 0, "y": 1, "z": 2}


@dataclass
class Bar:
    """A rectangular conductor between two nodes, current along ``axis``.
    lo/hi: (x, y, z) corners in metres; rsheet (ohm/sq) with thickness t = hi.z - lo.z
    for x/y bars; for z bars (via stacks) ``r`` gives the resistance directly."""
    axis: str
    lo: tuple
    hi: tuple
    n1: str
    n2: str
    rsheet: float = 0.0
    r: float | None = None
    nw: int = 1
    nt: int = 1
    tag: str = ""

    def length(self) -> float:
        a = AX[self.axis]
        return self.hi[a] - self.lo[a]

    def resistance(self) -> float:
        if self.r is not None:
            return self.r
        a = AX[self.axis]
        w = self.hi[1 - a] - self.lo[1 - a] if a < 2 else None
        t = self.hi[2] - self.lo[2]
        return self.rsheet * t * self.length() / (w * t)


def graded(n: int, lo: float, hi: float) -> np.ndarray:
    """n+1 cut positions on [lo, hi], finer toward both ends (cosine spacing), so the
    outer filaments are thin where skin and proximity effect put the current."""
    if n <= 1:
        return np.array([lo, hi])
    u = 0.5 * (1 - np.cos(np.pi * np.arange(n + 1) / n))
    return lo + (hi - lo) * u


@dataclass
class Filaments:
    axis: np.ndarray        # 0/1/2
    lo: np.ndarray          # (n, 3)
    hi: np.ndarray          # (n, 3)
    r: np.ndarray           # ohm
    n1: np.ndarray
    n2: np.ndarray
    nodes: list = field(default_factory=list)


def discretise(bars: list[Bar]) -> Filaments:
    nodes: dict[str, int] = {}
    ax, lo, hi, r, n1, n2 = [], [], [], [], [], []
    for k, b in enumerate(bars):
        a = AX[b.axis]
        for n in (b.n1, b.n2):
            nodes.setdefault(n, len(nodes))
        L = b.length()
        if not L > 0:
            raise ValueError(f"bar {k} ({b.tag}) has no length")
        if a == 2:          # via stack: one filament, resistance given
            ax.append(2); lo.append(b.lo); hi.append(b.hi)
            r.append(b.resistance())
            n1.append(nodes[b.n1]); n2.append(nodes[b.n2])
            continue
        c = 1 - a           # the transverse in-plane axis
        cw = graded(b.nw, b.lo[c], b.hi[c])
        ct = graded(b.nt, b.lo[2], b.hi[2])
        t = b.hi[2] - b.lo[2]
        sigma = 1.0 / (b.rsheet * t)
        for i in range(len(cw) - 1):
            for j in range(len(ct) - 1):
                l3, h3 = list(b.lo), list(b.hi)
                l3[c], h3[c] = cw[i], cw[i + 1]
                l3[2], h3[2] = ct[j], ct[j + 1]
                area = (cw[i + 1] - cw[i]) * (ct[j + 1] - ct[j])
                ax.append(a); lo.append(tuple(l3)); hi.append(tuple(h3))
                r.append(L / (sigma * area))
                n1.append(nodes[b.n1]); n2.append(nodes[b.n2])
    f = Filaments(np.array(ax), np.array(lo, float), np.array(hi, float), np.array(r),
                  np.array(n1), np.array(n2))
    f.nodes = list(nodes)
    return f


# ---------------------------------------------------------------------------------------
# partial inductance kernels
# ---------------------------------------------------------------------------------------
def _hl_F(x, y, z):
    """Hoer-Love's integrand F(x, y, z) (x along the current), extended precision;
    d^6 F / dx^2 dy^2 dz^2 = 1/r.  Terms whose polynomial factor vanishes are dropped
    where their log/atan is singular."""
    x, y, z = (np.asarray(v, dtype=np.longdouble) for v in (x, y, z))
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return _hl_F_body(x, y, z)


def _hl_F_body(x, y, z):
    r = np.sqrt(x * x + y * y + z * z)
    out = np.zeros(np.broadcast(x, y, z).shape, dtype=np.longdouble)

    def logterm(coef, a, b, c):
        # coef * a * ln((a + r) / sqrt(b^2 + c^2))
        den = np.sqrt(b * b + c * c)
        ok = (den > 0) & (a + r > 0) & (coef != 0)
        val = np.zeros_like(out)
        val[ok] = (coef * a * np.log((a + r) / np.where(den > 0, den, 1)))[ok]
        return val

    def atanterm(coef, a, b, c):
        # coef * atan(a b / (c r))
        ok = (c * r != 0) & (coef != 0)
        val = np.zeros_like(out)
        val[ok] = (coef * np.arctan(a * b / np.where(c * r != 0, c * r, 1)))[ok]
        return val

    x2, y2, z2 = x * x, y * y, z * z
    out += logterm(y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24, x, y, z)
    out += logterm(x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24, y, x, z)
    out += logterm(x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24, z, x, y)
    out += (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * y2 * z2 - 3 * x2 * z2) * r / 60
    out -= atanterm(x * y * z2 * z / 6, x, y, z)
    out -= atanterm(x * y2 * y * z / 6, x, z, y)
    out -= atanterm(x2 * x * y * z / 6, y, z, x)
    return out


def _diffs(a1, a2, b1, b2):
    """The four corner differences of two intervals and their signs."""
    return ([b2 - a1, b2 - a2, b1 - a1, b1 - a2], [1, -1, -1, 1])


def hoer_love(lo1, hi1, lo2, hi2, axis: int) -> np.ndarray:
    """Exact partial mutual inductance [H] of parallel rectangular bars (arrays of
    corners, shape (n, 3)), current along ``axis``.  Coordinates are shifted to the
    pair's own origin before the extended-precision sum."""
    perm = [axis] + [i for i in range(3) if i != axis]
    lo1, hi1, lo2, hi2 = (np.asarray(v, float)[:, perm] for v in (lo1, hi1, lo2, hi2))
    org = lo1.copy()
    lo1, hi1, lo2, hi2 = lo1 - org, hi1 - org, lo2 - org, hi2 - org
    scale = max(np.abs(np.concatenate([hi1, lo2, hi2])).max(), 1e-30)
    lo1, hi1, lo2, hi2 = lo1 / scale, hi1 / scale, lo2 / scale, hi2 / scale
    dx, sx = _diffs(lo1[:, 0], hi1[:, 0], lo2[:, 0], hi2[:, 0])
    dy, sy = _diffs(lo1[:, 1], hi1[:, 1], lo2[:, 1], hi2[:, 1])
    dz, sz = _diffs(lo1[:, 2], hi1[:, 2], lo2[:, 2], hi2[:, 2])
    acc = np.zeros(lo1.shape[0], dtype=np.longdouble)
    for i in range(4):
        for j in range(4):
            for k in range(4):
                acc += sx[i] * sy[j] * sz[k] * _hl_F(dx[i], dy[j], dz[k])
    a1 = np.prod(hi1[:, 1:] - lo1[:, 1:], axis=1)
    a2 = np.prod(hi2[:, 1:] - lo2[:, 1:], axis=1)
    # units: F ~ length^5, the sum / (a1 a2) ~ length; undo the scaling once
    return (MU0 / (4 * math.pi) * acc / (a1 * a2)).astype(float) * scale


def grover_filaments(lo1, hi1, lo2, hi2, axis: int) -> np.ndarray:
    """Partial mutual inductance [H] of the two bars' centre-line filaments (Grover)."""
    lo1, hi1, lo2, hi2 = (np.asarray(v, float) for v in (lo1, hi1, lo2, hi2))
    c1, c2 = (lo1 + hi1) / 2, (lo2 + hi2) / 2
    tr = [i for i in range(3) if i != axis]
    d = np.hypot(c1[:, tr[0]] - c2[:, tr[0]], c1[:, tr[1]] - c2[:, tr[1]])
    a1, a2, b1, b2 = lo1[:, axis], hi1[:, axis], lo2[:, axis], hi2[:, axis]

    def F(u):
        return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)
    return MU0 / (4 * math.pi) * (F(a2 - b1) + F(a1 - b2) - F(a1 - b1) - F(a2 - b2))


def partial_L(f: Filaments) -> np.ndarray:
    """Dense partial-inductance matrix of all filaments [H]."""
    n = len(f.r)
    Lp = np.zeros((n, n))
    size = f.hi - f.lo
    for a in (0, 1, 2):
        idx = np.nonzero(f.axis == a)[0]
        if not len(idx):
            continue
        I, J = np.triu_indices(len(idx))
        I, J = idx[I], idx[J]
        tr = [i for i in range(3) if i != a]
        c = (f.lo + f.hi) / 2
        dist = np.hypot(c[I, tr[0]] - c[J, tr[0]], c[I, tr[1]] - c[J, tr[1]])
        cross = np.maximum(size[I][:, tr].max(axis=1), size[J][:, tr].max(axis=1))
        near = dist < NEAR * cross
        m = np.empty(len(I))
        if near.any():
            m[near] = hoer_love(f.lo[I[near]], f.hi[I[near]], f.lo[J[near]], f.hi[J[near]], a)
        far = ~near
        if far.any():
            m[far] = grover_filaments(f.lo[I[far]], f.hi[I[far]], f.lo[J[far]], f.hi[J[far]], a)
        Lp[I, J] = m
        Lp[J, I] = m
    return Lp


# ---------------------------------------------------------------------------------------
# circuit solution
# ---------------------------------------------------------------------------------------
class Solver:
    """Filaments + partial inductances of a bar list, reusable over frequencies."""

    def __init__(self, bars: list[Bar]):
        self.bars = bars
        self.f = discretise(bars)
        self.Lp = partial_L(self.f)
        nn, nb = len(self.f.nodes), len(self.f.r)
        self.A = np.zeros((nn, nb))
        self.A[self.f.n1, np.arange(nb)] = 1.0
        self.A[self.f.n2, np.arange(nb)] = -1.0
        self.node = {n: i for i, n in enumerate(self.f.nodes)}
        # one reference node per connected conductor (union-find over the branches)
        parent = list(range(nn))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for a, b in zip(self.f.n1, self.f.n2):
            parent[root(a)] = root(b)
        self.refs = sorted({root(i) for i in range(nn)})
        self.keep = [i for i in range(nn) if i not in set(self.refs)]

    def zports(self, freq: float, ports: list[tuple[str, str]]) -> np.ndarray:
        """Port impedance matrix [ohm]: port k drives current into ports[k][0] and out of
        ports[k][1]; Z[i, k] = (V(i+) - V(i-)) / I_k."""
        w = 2 * math.pi * freq
        Zb = np.diag(self.f.r).astype(complex) + 1j * w * self.Lp
        Yb = np.linalg.inv(Zb)
        Yn = self.A @ Yb @ self.A.T
        K = self.keep
        Zn = np.linalg.inv(Yn[np.ix_(K, K)])
        pos = {n: i for i, n in enumerate(K)}
        P = np.zeros((len(K), len(ports)))
        for k, (a, b) in enumerate(ports):
            for n, s in ((a, 1.0), (b, -1.0)):
                i = self.node[n]
                if i in pos:
                    P[pos[i], k] += s
        return P.T @ Zn @ P
