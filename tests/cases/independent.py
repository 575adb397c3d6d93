"""Independent computations of the bench's figures, used only by the tests.  Each uses a
different method from deltatank.measure (spectrum, analytic signal, ngspice's own meas),
so a mistake in one (a factor of 2, a wrong edge, a sign) shows as a disagreement."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
from scipy.signal import hilbert


def uniform(t, v, t0, t1, dt=0.05e-12):
    """v resampled on a uniform grid from t0 to t1 (ngspice steps are not uniform)."""
    tu = np.arange(t0, t1, dt)
    return tu, np.interp(tu, t, v)


def fft_freq(t, v, t0, t1) -> float:
    """Frequency of the strongest spectral line between t0 and t1: Hann window, zero-padded
    FFT, and a Gaussian (log-parabolic) fit through the peak bin and its neighbours."""
    tu, vu = uniform(t, v, t0, t1)
    dt = tu[1] - tu[0]
    n = 1 << int(np.ceil(np.log2(len(vu) * 16)))
    spec = np.abs(np.fft.rfft((vu - vu.mean()) * np.hanning(len(vu)), n))
    k = int(np.argmax(spec[1:-1])) + 1
    a, b, c = np.log(spec[k - 1:k + 2])
    delta = 0.5 * (a - c) / (a - 2 * b + c)
    return (k + delta) / (n * dt)


def fft_ratio(t, num, den, t0, t1) -> float:
    """|num| / |den| at den's strongest spectral line (Hann window, zero padding; the
    window's gain cancels in the ratio)."""
    tu, a = uniform(t, num, t0, t1)
    _, b = uniform(t, den, t0, t1)
    n = 1 << int(np.ceil(np.log2(len(tu) * 16)))
    w = np.hanning(len(tu))
    sa = np.abs(np.fft.rfft((a - a.mean()) * w, n))
    sb = np.abs(np.fft.rfft((b - b.mean()) * w, n))
    k = int(np.argmax(sb[1:-1])) + 1
    return float(sa[k] / sb[k])


def envelope_startup(t, v, t_en, frac, window) -> float:
    """Time from t_en until the analytic-signal envelope |v + j H(v)| first reaches frac of
    its mean over the last window (envelope ripple is averaged over 8 samples per side)."""
    tu, vu = uniform(t, v, t[0], t[-1])
    env = np.abs(hilbert(vu))
    # the Hilbert transform rings at the two ends of a finite record: judge the end
    # level a window before the end and leave out the last 5 %
    keep = tu <= tu[-1] - 0.05 * (tu[-1] - tu[0])
    tu, env = tu[keep], env[keep]
    final = env[tu >= tu[-1] - window].mean()
    k = np.nonzero((env >= frac * final) & (tu >= t_en))[0]
    return float(tu[k[0]] - t_en)


def read_meas(path: Path) -> dict:
    """ngspice `print` of scalars: lines 'name = value'."""
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if m:
            out[m[1]] = float(m[2])
    return out


def read_wave(run_dir: Path):
    d = np.loadtxt(Path(run_dir) / "wave.txt", skiprows=1, ndmin=2)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def read_base(run_dir: Path):
    """t, vd and the differential base swing vbd of the bench's wave file."""
    d = np.loadtxt(Path(run_dir) / "wave.txt", skiprows=1, ndmin=2)
    return d[:, 0], d[:, 1], d[:, 6]


def square_count(layout, cell, sheets: dict, ports: list, via=None, h: float = 0.25) -> float:
    """DC resistance [ohm] between two port edges of the drawn metal of ``cell``, counted in
    squares on a raster: every h x h cell (um) whose centre lies in a layer's metal is one
    square of that layer's sheet resistance, joined to its four neighbours (a resistor net
    of squares: straight runs, corners, junctions and width changes count as the current
    flows, no corner factors); every via cut has RPV, split over the cells it covers (in
    proportion to the area); each port is an edge of the metal, joined to the cells along it
    by half a square.  No PEEC bar, strand or cell of deltatank.coil takes part: only the
    layout's own regions.

    sheets {layer name: ((layer, datatype), ohm/sq)}; via ((layer, datatype), lower layer
    name, upper layer name, RPV per cut) or None; ports [(layer name, (x1, y1, x2, y2) um)]:
    two boxes, each holding the edge's first row of cells.  Only the metal connected to the
    first port counts (the other windings of the drawing float apart)."""
    import klayout.db as kdb
    import scipy.sparse as sp
    import scipy.sparse.linalg as spl
    from scipy.sparse.csgraph import connected_components

    dbu = layout.dbu
    regs = {}
    for name, (ld, rs) in sheets.items():
        li = layout.find_layer(*ld)
        regs[name] = (kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))).merged()
    bb = kdb.Box()
    for r in regs.values():
        bb += r.bbox()
    x0, y0 = np.floor(bb.left * dbu / h) * h - h, np.floor(bb.bottom * dbu / h) * h - h
    nx = int(np.ceil((bb.right * dbu - x0) / h)) + 2
    ny = int(np.ceil((bb.top * dbu - y0) / h)) + 2
    ids, off = {}, 0
    for name, r in regs.items():
        m = np.zeros((nx, ny), bool)
        for p in r.each():
            for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                b = t.bbox()
                if not t.is_box():
                    raise ValueError("square_count: Manhattan metal only")
                i0 = int(np.ceil((b.left * dbu - x0) / h - 0.5))
                i1 = int(np.ceil((b.right * dbu - x0) / h - 0.5))
                j0 = int(np.ceil((b.bottom * dbu - y0) / h - 0.5))
                j1 = int(np.ceil((b.top * dbu - y0) / h - 0.5))
                m[i0:i1, j0:j1] = True
        a = -np.ones((nx, ny), int)
        a[m] = np.arange(off, off + int(m.sum()))
        off += int(m.sum())
        ids[name] = a
    rows, cols, vals = [], [], []

    def links(a, b, g):
        rows.extend([a, b, a, b])
        cols.extend([a, b, b, a])
        vals.extend([g, g, -g, -g])
    for name, a in ids.items():
        g = 1.0 / sheets[name][1]
        for u, v in ((a[:-1, :], a[1:, :]), (a[:, :-1], a[:, 1:])):
            k = (u >= 0) & (v >= 0)
            links(u[k], v[k], np.full(int(k.sum()), g))
    if via is not None:
        ld, lo, hi, rpv = via
        li = layout.find_layer(*ld)
        cuts = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        for p in cuts.each():
            b = p.bbox().to_dtype(dbu)
            area = b.width() * b.height()
            for i in range(int(np.floor((b.left - x0) / h)), int(np.ceil((b.right - x0) / h))):
                for j in range(int(np.floor((b.bottom - y0) / h)), int(np.ceil((b.top - y0) / h))):
                    ov = (max(0.0, min(b.right, x0 + (i + 1) * h) - max(b.left, x0 + i * h))
                          * max(0.0, min(b.top, y0 + (j + 1) * h) - max(b.bottom, y0 + j * h)))
                    if ov > 0 and ids[lo][i, j] >= 0 and ids[hi][i, j] >= 0:
                        links(np.array([ids[lo][i, j]]), np.array([ids[hi][i, j]]),
                              np.array([ov / area / rpv]))
    rows = np.concatenate([np.atleast_1d(v) for v in rows])
    cols = np.concatenate([np.atleast_1d(v) for v in cols])
    vals = np.concatenate([np.atleast_1d(v) for v in vals])
    G = sp.csr_matrix((vals, (rows, cols)), shape=(off, off))
    pn = []
    for name, (bx1, by1, bx2, by2) in ports:
        a = ids[name]
        i0, i1 = int(np.ceil((bx1 - x0) / h - 0.5)), int(np.ceil((bx2 - x0) / h - 0.5))
        j0, j1 = int(np.ceil((by1 - y0) / h - 0.5)), int(np.ceil((by2 - y0) / h - 0.5))
        c = a[i0:i1, j0:j1].ravel()
        c = c[c >= 0]
        if not len(c):
            raise ValueError(f"square_count: no metal at port {name} {(bx1, by1, bx2, by2)}")
        pn.append((c, 2.0 / sheets[name][1]))
    _, lab = connected_components(G, directed=False)
    keep = np.nonzero(lab == lab[pn[0][0][0]])[0]
    if lab[pn[1][0][0]] != lab[pn[0][0][0]]:
        raise ValueError("square_count: the two ports are not connected")
    pos = -np.ones(off, int)
    pos[keep] = np.arange(len(keep))
    Gk = G[keep][:, keep].tolil()
    rhs = np.zeros(len(keep))
    for k, (c, g) in enumerate(pn):
        for n in pos[c]:
            Gk[n, n] += g
            if k == 0:
                rhs[n] += g                 # port 0 at 1 V, port 1 at 0 V
    v = spl.spsolve(Gk.tocsc(), rhs)
    current = sum(g * (1.0 - v[n]) for n in pos[pn[0][0]] for g in [pn[0][1]])
    return float(1.0 / current)
