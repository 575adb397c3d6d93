"""Oscillator figures from transient waveforms (numpy arrays, SI units)."""
from __future__ import annotations

import numpy as np


class NoOscillation(ValueError):
    pass


def crossings(t: np.ndarray, v: np.ndarray, level: float = 0.0) -> np.ndarray:
    """Rising crossings of ``level``, linearly interpolated between samples."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def cycle_peaks(t, v):
    """(time, peak |v|) of each full cycle between rising zero crossings."""
    tc = crossings(t, v)
    out = []
    for a, b in zip(tc[:-1], tc[1:]):
        m = (t >= a) & (t < b)
        if m.any():
            out.append((0.5 * (a + b), 0.5 * (v[m].max() - v[m].min())))
    return np.array(out).reshape(-1, 2)


def steady(t, vd, window: float, min_amp: float = 1e-3) -> dict:
    """Frequency and differential peak amplitude over the last ``window`` seconds."""
    m = t >= t[-1] - window
    tc = crossings(t[m], vd[m])
    amp = 0.5 * (vd[m].max() - vd[m].min())
    if len(tc) < 3 or amp < min_amp:
        raise NoOscillation(f"no oscillation in the last {window*1e9:g} ns (amplitude {amp*1e3:.2f} mV)")
    n = len(tc) - 1
    return {"freq": n / (tc[-1] - tc[0]), "amp": amp, "cycles": n}


def settling(t, vd, window: float) -> dict:
    """How far f and amplitude still move: the last window against the one before it.
    Returns {"df", "da"} as fractions of the last window's figures."""
    last = steady(t, vd, window)
    m = t <= t[-1] - window
    prev = steady(t[m], vd[m], window)
    return {"df": abs(last["freq"] - prev["freq"]) / last["freq"],
            "da": abs(last["amp"] - prev["amp"]) / last["amp"]}


def startup_time(t, vd, t_enable: float, final_amp: float, frac: float = 0.9) -> float:
    """Time from enable until the cycle-peak envelope first reaches frac * final amplitude."""
    pk = cycle_peaks(t, vd)
    hit = pk[(pk[:, 1] >= frac * final_amp) & (pk[:, 0] >= t_enable)]
    if not len(hit):
        raise NoOscillation(f"envelope never reached {frac:.0%} of {final_amp*1e3:.1f} mV")
    return float(hit[0, 0] - t_enable)


def fundamental(t, y, freq: float) -> float:
    """Amplitude of y's component at freq over whole cycles of the record (projection on
    cos and sin, trapezoidal on the non-uniform steps)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    n = int((t[-1] - t[0]) * freq)
    if n < 1:
        raise NoOscillation("less than one cycle in the record")
    m = t <= t[0] + n / freq
    t, y = t[m], y[m]
    w = 2 * np.pi * freq
    span = t[-1] - t[0]
    a = np.trapezoid(y * np.cos(w * t), t) * 2 / span
    b = np.trapezoid(y * np.sin(w * t), t) * 2 / span
    return float(np.hypot(a, b))


def average(t, y, t0: float) -> float:
    """Time average of y from t0 to the end (trapezoidal, non-uniform steps)."""
    m = t >= t0
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def peaks(f: np.ndarray, mag: np.ndarray, prominence: float = 1.5) -> list[tuple[float, float]]:
    """Resonances of an impedance magnitude over frequency: local maxima that stand at
    least ``prominence`` times above the lowest point on either side before a higher
    one.  Each peak is refined by a parabola through the three samples in log-log.
    Returns [(f, |Z|)] by frequency."""
    f, mag = np.asarray(f, float), np.asarray(mag, float)
    out = []
    for i in range(1, len(f) - 1):
        if not (mag[i] > mag[i - 1] and mag[i] >= mag[i + 1]):
            continue
        left = mag[:i][::-1]
        right = mag[i + 1:]
        lo_l = left[: np.argmax(left > mag[i])].min() if (left > mag[i]).any() else left.min()
        lo_r = right[: np.argmax(right > mag[i])].min() if (right > mag[i]).any() else right.min()
        if mag[i] < prominence * max(lo_l, lo_r):
            continue
        x = np.log(f[i - 1:i + 2])
        y = np.log(mag[i - 1:i + 2])
        a, b, c = np.polyfit(x - x[1], y, 2)
        dx = -b / (2 * a) if a < 0 else 0.0
        out.append((float(np.exp(x[1] + dx)), float(np.exp(c - b * b / (4 * a))) if a < 0 else float(mag[i])))
    return out
