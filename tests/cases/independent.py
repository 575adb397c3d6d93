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
