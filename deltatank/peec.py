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
  both volumes (Hoer-Love) where the filaments are near (distance - across, and along the
  axis where they do not overlap - < NEAR x their larger cross dimension), in double
  precision in the PEEC (HL_DTYPE; against extended precision < 2e-6 per pair, and the
  transformer's L and k to 1e-9); beyond that the centre-line filament formula (Grover,
  "Inductance Calculations", 1946, ch. 4: parallel filaments of unequal length with
  offset), whose error there is < 0.5 % of that pair's (small) mutual: the transformer's
  L and k move < 0.02 % from NEAR 3 to 6.  Perpendicular filaments have no partial
  mutual inductance.
* A structure symmetric about x = 0 (the transformer) is solved from its half
  (``MirrorSolver``): odd (differential) and even (common) mode, each half the size.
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
NEAR = 3.0      # exact formula below this distance / largest cross dimension
HL_DTYPE = np.float64      # precision of the exact formula in the PEEC (see pair_L)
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
def _hl_F(x, y, z, dtype=np.longdouble):
    """Hoer-Love's integrand F(x, y, z) (x along the current), extended precision by
    default; d^6 F / dx^2 dy^2 dz^2 = 1/r.  Terms whose polynomial factor vanishes are
    dropped where their log/atan is singular."""
    x, y, z = (np.asarray(v, dtype=dtype) for v in (x, y, z))
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return _hl_F_body(x, y, z)


def _hl_F_body(x, y, z):
    """The terms of F.  ln((a + r) / sqrt(b^2 + c^2)) is written asinh(a / sqrt(b^2 + c^2))
    (no cancellation for a < 0) and atan(a b / (c r)) as atan2 with a non-negative
    denominator; where a term's log or atan is singular its polynomial factor is 0, and a
    tiny offset keeps 0 x finite = 0."""
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    tiny = np.finfo(x.dtype).tiny
    out = (y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * x * np.arcsinh(x / (np.sqrt(y2 + z2) + tiny))
    out += (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * y * np.arcsinh(y / (np.sqrt(x2 + z2) + tiny))
    out += (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * z * np.arcsinh(z / (np.sqrt(x2 + y2) + tiny))
    out += (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + x2 * z2)) * r / 60
    xy, xz, yz = x * y, x * z, y * z
    out -= xy * z / 6 * (z2 * np.arctan2(xy * np.sign(z), np.abs(z) * r)
                         + y2 * np.arctan2(xz * np.sign(y), np.abs(y) * r)
                         + x2 * np.arctan2(yz * np.sign(x), np.abs(x) * r))
    return out


def _diffs(a1, a2, b1, b2):
    """The four corner differences of two intervals and their signs."""
    return ([b2 - a1, b2 - a2, b1 - a1, b1 - a2], [1, -1, -1, 1])


def hoer_love(lo1, hi1, lo2, hi2, axis: int, dtype=np.longdouble) -> np.ndarray:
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
    acc = np.zeros(lo1.shape[0], dtype=dtype)
    for i in range(4):
        for j in range(4):
            for k in range(4):
                acc += sx[i] * sy[j] * sz[k] * _hl_F(dx[i], dy[j], dz[k], dtype)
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
    d = np.maximum(d, 1e-12)     # collinear filaments apart along the axis: the ln d terms cancel
    a1, a2, b1, b2 = lo1[:, axis], hi1[:, axis], lo2[:, axis], hi2[:, axis]

    def F(u):
        return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)
    return MU0 / (4 * math.pi) * (F(a2 - b1) + F(a1 - b2) - F(a1 - b1) - F(a2 - b2))


def _near(dist, gap, cross):
    return np.hypot(dist, gap) < NEAR * cross


def pair_L(lo1, hi1, lo2, hi2, axis: int) -> np.ndarray:
    """Partial mutual inductance [H] of parallel filaments (corner arrays (n, 3), current
    along ``axis``): Hoer-Love's exact formula where the two are near (their distance -
    across, and along the axis where they do not overlap - < NEAR x their largest cross
    dimension), Grover's centre-line formula beyond (error there < 0.5 % of that pair's
    mutual, which is small beside the near terms: the model's L moves < 1e-4 against the
    exact formula for every pair, README)."""
    lo1, hi1, lo2, hi2 = (np.asarray(v, float) for v in (lo1, hi1, lo2, hi2))
    tr = [i for i in range(3) if i != axis]
    c1, c2 = (lo1 + hi1) / 2, (lo2 + hi2) / 2
    dist = np.hypot(c1[:, tr[0]] - c2[:, tr[0]], c1[:, tr[1]] - c2[:, tr[1]])
    gap = np.maximum(0.0, np.maximum(lo1[:, axis], lo2[:, axis]) - np.minimum(hi1[:, axis], hi2[:, axis]))
    cross = np.maximum((hi1 - lo1)[:, tr].max(axis=1), (hi2 - lo2)[:, tr].max(axis=1))
    near = _near(dist, gap, cross)
    m = np.empty(len(lo1))
    if near.any():
        m[near] = _hoer_love_chunked(lo1[near], hi1[near], lo2[near], hi2[near], axis)
    far = ~near
    if far.any():
        m[far] = grover_filaments(lo1[far], hi1[far], lo2[far], hi2[far], axis)
    return m


def _hoer_love_chunked(lo1, hi1, lo2, hi2, axis, chunk=16384):
    """hoer_love at HL_DTYPE in cache-sized chunks."""
    out = np.empty(len(lo1))
    for k in range(0, len(lo1), chunk):
        out[k:k + chunk] = hoer_love(lo1[k:k + chunk], hi1[k:k + chunk], lo2[k:k + chunk],
                                     hi2[k:k + chunk], axis, HL_DTYPE)
    return out


def partial_L(f: Filaments, g: Filaments | None = None) -> np.ndarray:
    """Dense partial-inductance matrix [H] of all filaments of ``f`` (with ``g``: between
    the filaments of f and those of g, which must then be a symmetric block, as the block
    between a half and its mirror image is; only its upper triangle is computed).
    Perpendicular filaments have none.  Row blocks, each against the columns from its
    first row on: Grover's formula for all, the exact one where near (``pair_L``)."""
    g = f if g is None else g
    n = len(f.r)
    Lp = np.zeros((n, n))
    for a in (0, 1, 2):
        idx = np.nonzero(f.axis == a)[0]
        if not len(idx):
            continue
        tr = [i for i in range(3) if i != a]
        lo1, hi1, lo2, hi2 = f.lo[idx], f.hi[idx], g.lo[idx], g.hi[idx]
        c1, c2 = (lo1 + hi1) / 2, (lo2 + hi2) / 2
        cr1 = (hi1 - lo1)[:, tr].max(axis=1)
        cr2 = (hi2 - lo2)[:, tr].max(axis=1)
        B = max(1, 2_000_000 // len(idx))
        for r0 in range(0, len(idx), B):
            R, C = slice(r0, min(len(idx), r0 + B)), slice(r0, None)
            d = np.hypot(c1[R, tr[0]][:, None] - c2[C, tr[0]][None, :],
                         c1[R, tr[1]][:, None] - c2[C, tr[1]][None, :])
            a1, a2 = lo1[R, a][:, None], hi1[R, a][:, None]
            b1, b2 = lo2[C, a][None, :], hi2[C, a][None, :]
            gap = np.maximum(0.0, np.maximum(a1, b1) - np.minimum(a2, b2))
            near = _near(d, gap, np.maximum(cr1[R][:, None], cr2[C][None, :]))
            dd = np.maximum(d, 1e-12)

            def F(u):
                return u * np.arcsinh(u / dd) - np.sqrt(u * u + dd * dd)
            M = MU0 / (4 * math.pi) * (F(a2 - b1) + F(a1 - b2) - F(a1 - b1) - F(a2 - b2))
            ii, jj = np.nonzero(near)
            keep = jj >= ii                     # the upper triangle of the block's square
            ii, jj = ii[keep], jj[keep]
            if len(ii):
                M[ii, jj] = _hoer_love_chunked(lo1[ii + r0], hi1[ii + r0], lo2[jj + r0], hi2[jj + r0], a)
            nr = M.shape[0]
            M[:, :nr] = np.triu(M[:, :nr]) + np.triu(M[:, :nr], 1).T
            rows, cols = idx[R], idx[C]
            Lp[np.ix_(rows, cols)] = M
            Lp[np.ix_(cols, rows)] = M.T
    return Lp


def _roots(n: int, pairs) -> list:
    """Union-find over nodes 0..n-1 joined by ``pairs``: the root of each node."""
    parent = list(range(n))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for a, b in pairs:
        ra, rb = root(a), root(b)
        if ra != rb:
            parent[ra] = rb
    return [root(i) for i in range(n)]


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
        roots = _roots(nn, zip(self.f.n1, self.f.n2))
        self.refs = sorted(set(roots))
        self.keep = [i for i in range(nn) if i not in set(self.refs)]

    def zports(self, freq: float, ports: list[tuple[str, str]]) -> np.ndarray:
        """Port impedance matrix [ohm]: port k drives current into ports[k][0] and out of
        ports[k][1]; Z[i, k] = (V(i+) - V(i-)) / I_k."""
        import scipy.linalg as sl
        w = 2 * math.pi * freq
        Zb = np.diag(self.f.r).astype(complex) + 1j * w * self.Lp
        K = self.keep
        Ak = self.A[K]
        Yn = Ak @ sl.lu_solve(sl.lu_factor(Zb, overwrite_a=True, check_finite=False), Ak.T.astype(complex))
        pos = {n: i for i, n in enumerate(K)}
        P = np.zeros((len(K), len(ports)))
        for k, (a, b) in enumerate(ports):
            for n, s in ((a, 1.0), (b, -1.0)):
                i = self.node[n]
                if i in pos:
                    P[pos[i], k] += s
        return P.T @ np.linalg.solve(Yn, P)


class MirrorSolver:
    """The PEEC of a structure symmetric about the plane x = 0, solved from one half.

    ``bars`` are the half at x <= 0 (no filament may reach into x > 0); the other half is
    their mirror image.  ``mirror(name)`` gives the name of a node's mirror image; a node
    that is its own image (mirror(n) == n) lies on the plane (it joins the two halves).
    Any current splits into an odd part (the differential mode: Jx(-x) = Jx(x), Jy(-x) =
    -Jy(x); the plane nodes at 0 V) and an even part (the common mode), each solved on the
    half: the half's partial inductances plus those to the mirrored half (with the mode's
    sign), so each mode is a system of half the size.  The same equations as ``Solver``
    on the whole structure, to rounding (tests/cases/test_xfmr_model.py)."""

    def __init__(self, bars: list[Bar], mirror):
        self.bars = bars
        self.f = f = discretise(bars)
        if (f.hi[:, 0] > 1e-12).any():
            k = int(np.argmax(f.hi[:, 0]))
            raise ValueError(f"MirrorSolver: a filament reaches into x > 0 ({f.hi[k, 0]:g} m)")
        mf = Filaments(f.axis, f.lo.copy(), f.hi.copy(), f.r, f.n1, f.n2, f.nodes)
        mf.lo[:, 0], mf.hi[:, 0] = -f.hi[:, 0], -f.lo[:, 0]
        self.Lp = partial_L(f)
        self.Lm = partial_L(f, mf)          # half to the mirrored half
        self.node = {n: i for i, n in enumerate(f.nodes)}
        self.plane = np.array([mirror(n) == n for n in f.nodes])
        self.mirror = mirror
        nn, nb = len(f.nodes), len(f.r)
        self.A = np.zeros((nn, nb))
        self.A[f.n1, np.arange(nb)] = 1.0
        self.A[f.n2, np.arange(nb)] = -1.0
        roots = _roots(nn, zip(f.n1, f.n2))
        comps: dict = {}
        for i, r in enumerate(roots):
            comps.setdefault(r, []).append(i)
        # odd mode: plane nodes are at 0 V; a half-conductor that touches no plane node
        # floats and takes one reference.  Even mode: one reference per conductor.
        self.ref = {"odd": set(np.nonzero(self.plane)[0].tolist()), "even": set()}
        for c in comps.values():
            pl = [i for i in c if self.plane[i]]
            if not pl:
                self.ref["odd"].add(c[0])
            self.ref["even"].add(pl[0] if pl else c[0])

    def _sign(self, mode: str) -> np.ndarray:
        # current of a filament's mirror image per unit current of the filament (both
        # counted along +axis): odd x +1, y/z -1; even the opposite
        s = np.where(self.f.axis == 0, 1.0, -1.0)
        return s if mode == "odd" else -s

    def _y(self, mode: str, w: float, zb=None):
        K = [i for i in range(len(self.f.nodes)) if i not in self.ref[mode]]
        Ak = self.A[K]
        if zb is None:
            import scipy.linalg as sl
            Zb = (1j * w) * (self.Lp + self.Lm * self._sign(mode)[None, :])
            Zb[np.diag_indices_from(Zb)] += self.f.r
            X = sl.lu_solve(sl.lu_factor(Zb, overwrite_a=True, check_finite=False), Ak.T.astype(complex))
        else:
            X = zb(Ak.T)
        return K, Ak @ X

    def _inject(self, mode: str, K: list, ports) -> np.ndarray:
        """Reduced injections of the modes for unit port currents."""
        pos = {n: i for i, n in enumerate(K)}
        J = np.zeros((len(K), len(ports)), complex)
        for k, (a, b) in enumerate(ports):
            for name, s in ((a, 1.0), (b, -1.0)):
                if name in self.node:                   # a node of the half, or on the plane
                    i, sm = self.node[name], 1.0
                else:                                   # a node of the mirrored half
                    i, sm = self.node[self.mirror(name)], (-1.0 if mode == "odd" else 1.0)
                if self.plane[i]:
                    if mode == "even" and i in pos:
                        J[pos[i], k] += s / 2           # half of it to each half
                    continue
                if i in pos:
                    J[pos[i], k] += s * sm / 2
        return J

    def _volt(self, mode: str, K: list, V: np.ndarray, ports) -> np.ndarray:
        pos = {n: i for i, n in enumerate(K)}
        out = np.zeros((len(ports), V.shape[1]), complex)
        for k, (a, b) in enumerate(ports):
            for name, s in ((a, 1.0), (b, -1.0)):
                if name in self.node:
                    i, sm = self.node[name], 1.0
                else:
                    i, sm = self.node[self.mirror(name)], (-1.0 if mode == "odd" else 1.0)
                if i in pos:
                    out[k] += s * sm * V[pos[i]]
        return out

    def zports(self, freq: float, ports: list[tuple[str, str]], modes=("odd", "even")) -> np.ndarray:
        """Port impedance matrix [ohm] as Solver.zports; the node names of the mirrored
        half are mirror(name).  ``modes``: ("odd",) alone when every port is differential
        (its two nodes mirror images of each other), which the even mode does not see."""
        w = 2 * math.pi * freq
        Z = np.zeros((len(ports), len(ports)), complex)
        for mode in modes:
            K, Y = self._y(mode, w)
            J = self._inject(mode, K, ports)
            Z += self._volt(mode, K, np.linalg.solve(Y, J), ports)
        return Z

    def dc(self, ports: list[tuple[str, str]]) -> tuple[np.ndarray, np.ndarray]:
        """DC (resistive) port matrix [ohm], and the DC partial-inductance matrix [H] of
        the ports (the DC current pattern's magnetic energy: L_ik = I_i^T Lp I_k, both
        halves).  Sparse; no frequency."""
        import scipy.sparse as sp
        import scipy.sparse.linalg as spl
        R = np.zeros((len(ports), len(ports)))
        Ld = np.zeros((len(ports), len(ports)))
        for mode in ("odd", "even"):
            K = [i for i in range(len(self.f.nodes)) if i not in self.ref[mode]]
            Ak = sp.csr_matrix(self.A[K])
            G = (Ak @ sp.diags(1.0 / self.f.r) @ Ak.T).tocsc()
            J = self._inject(mode, K, ports).real
            V = spl.splu(G).solve(J) if G.shape[0] else np.zeros_like(J)
            R += self._volt(mode, K, V, ports).real
            Ib = (Ak.T @ V) / self.f.r[:, None]                 # branch currents of the half
            Lm = self.Lp + self.Lm * self._sign(mode)[None, :]
            Ld += 2 * (Ib.T @ Lm @ Ib)
        return R, Ld
