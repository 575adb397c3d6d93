"""Milestone-1 hand analysis of the transformer-coupled class-C VCO (Padovan ch. 3).

  python -m deltatank.size --fc 20e9 --xi 2 --k 0.63

The thesis (../shared/reference/padovan-2016-phased-array-bicmos.txt) gives the equations;
this module evaluates them on the project's own transformer model (deltatank.coil, the
block's sizes.toml) and on kit devices characterised by small ngspice runs
(templates/char_*.spice.j2), and prints the design they give:

  eq. (3.13)  Omega0(xi, k) = w0 / w2 of the low mode (the "-" root); the "+" root is the
              high mode.  Checked at the given (xi, k): the thesis has Omega0 ~ 0.89 at
              xi ~ 2, k ~ 0.63.
  eq. (3.14)  d w0 / d C2 = d w2 / d C2 * (Omega0 - 2 xi dOmega0/dxi): the bracket, the
              "sensitivity factor", as computed (the thesis calls it almost unity).
  eq. (3.3)   n = Cbias / (Cbias + Cin); Cin of the pair from a kit AC run at its DC bias.
              In the cross-coupled pair a device's collector swings against its base, so
              Cbc is Miller-multiplied: KCL at the base gives n = (Cb - Cbc)/(Cb + Cbe + Cbc),
              which is eq. (3.3) with Cin = Cbe + Cbc when Cbc << Cb.  Cbe and Cbc come
              from the kit's n at two Cbias values.
  eq. (3.2)   the base-collector voltage peaks at VB - VCC + V0 (1 + n) / 2;
  eq. (3.4)   so V0 <= 2 Vlim / (1 + n), Vlim = VCC - VB + Vbc,max;
  eq. (3.5)   L(dw) = kT R_T (1+n)^2 / (2 Vlim)^2 (1 + 1/(2n)) (w0 / (Q dw))^2, i.e. eq. (3.1)
              with F = 1 + 1/(2n) at V0 = V0,max; at a smaller V0, eq. (3.1) with that F.
  eq. (3.6)   n_opt = (sqrt(17) - 1) / 8.

The design: C2 and C1 put the low mode at fc (xi = (w1/w2)^2, VTUNE at mid-range); the
varactor fingers and the fixed primary cap C_F follow from the kit's unit varactor and the
pair's and coil's own capacitances.  The lossy tank (coil R from the PEEC with a
square-root skin law, varactor Q from the kit) gives R_T and Q of both modes.  The pair's
-G (kit, at its DC bias, scaled with the tail current) times each mode's R_T is that
mode's small-signal loop gain: the low mode must start with margin, the high mode must not
start (spec [hand]).  The tail is sized so that V0 reaches V0,max where R_T is largest; the
amplitude follows from the bipolar pair's describing function.  Cbias gives the n nearest
n_opt at which both start-up rules hold.  For the sizes as built, the start-up time from EN
(startup(): the bias coming up, then the bench's kick growing by the same describing
function; one kit run of the tail's turn-on, templates/char_tail_on.spice.j2).
"""
from __future__ import annotations

import argparse
import copy
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coil, corners, runs, sizes, spec, tools

K_B = 1.380649e-23
N_OPT = (math.sqrt(17) - 1) / 8          # eq. (3.6)
THESIS_CBIAS = 320e-15                    # section 3.3.1
THESIS_RBIAS = 10e3
TEMPLATES = Path(__file__).resolve().parent / "templates"


# ----------------------------------------------------------------------------------
# The thesis's equations
# ----------------------------------------------------------------------------------
def _check_xk(xi: float, k: float) -> None:
    if not (isinstance(xi, (int, float)) and math.isfinite(xi) and xi > 0):
        raise ValueError(f"xi must be a positive number, not {xi!r}")
    if not (isinstance(k, (int, float)) and 0 < k < 1):
        raise ValueError(f"k must lie in (0, 1), not {k!r}")


def omega0(xi: float, k: float, high: bool = False) -> float:
    """Eq. (3.13): w0 / w2 of the low mode ("-" root), or of the high mode ("+")."""
    _check_xk(xi, k)
    a = 1 - k * k
    root = math.sqrt((1 + xi) ** 2 - 4 * xi * a)
    return math.sqrt((1 + xi + (root if high else -root)) / (2 * a))


def domega0_dxi(xi: float, k: float, high: bool = False) -> float:
    """dOmega0/dxi of eq. (3.13), by differentiation."""
    a = 1 - k * k
    root = math.sqrt((1 + xi) ** 2 - 4 * xi * a)
    droot = ((1 + xi) - 2 * a) / root
    d_sq = (1 + (droot if high else -droot)) / (2 * a)
    return d_sq / (2 * omega0(xi, k, high))


def sensitivity(xi: float, k: float) -> float:
    """The bracket of eq. (3.14): (d w0/d C2) / (d w2/d C2) of the low mode."""
    return omega0(xi, k) - 2 * xi * domega0_dxi(xi, k)


def mode_ratio(xi: float, k: float) -> float:
    """High mode over low mode, both roots of eq. (3.13)."""
    return omega0(xi, k, high=True) / omega0(xi, k)


def swing_ratio(cb: float, cin: float, rb: float | None = None, f: float | None = None) -> float:
    """Eq. (3.3); with Rbias (to an AC ground at VB) in parallel with Cin, |n| at f."""
    if rb is None:
        return cb / (cb + cin)
    w = 2 * math.pi * f
    return abs(1j * w * cb / (1j * w * (cb + cin) + 1 / rb))


def swing_ratio_miller(cb: float, cbe: float, cbc: float) -> float:
    """n of the cross-coupled pair: the base swings n v, its own collector -v, so Cbc
    carries (1 + n) v: Cb (1 - n) = n Cbe + (1 + n) Cbc."""
    return (cb - cbc) / (cb + cbe + cbc)


def v0_max(vlim: float, n: float) -> float:
    """Eq. (3.4)."""
    return 2 * vlim / (1 + n)


def vbc_peak(vb: float, vcc: float, v0: float, n: float) -> float:
    """Eq. (3.2) at the peak of the cosine."""
    return vb - vcc + v0 / 2 * (1 + n)


def leeson(f0: float, foff: float, rt: float, v0: float, q: float, F: float,
           temp_c: float = 27.0) -> float:
    """Eq. (3.1), dBc/Hz."""
    return 10 * math.log10(K_B * (temp_c + 273.15) * F * rt / v0 ** 2 * (f0 / (q * foff)) ** 2)


def phase_noise(f0: float, foff: float, rt: float, n: float, vlim: float, q: float,
                temp_c: float = 27.0) -> float:
    """Eq. (3.5), dBc/Hz: tank loss and the pair's collector shot noise at V0 = V0,max."""
    kt = K_B * (temp_c + 273.15)
    return 10 * math.log10(kt * rt * (1 + n) ** 2 / (2 * vlim) ** 2 * (1 + 1 / (2 * n))
                           * (f0 / (q * foff)) ** 2)


def tank_caps(fc: float, xi: float, l1: float, l2: float, k: float) -> tuple[float, float]:
    """C1, C2 that put the low mode at fc with w1^2 = xi w2^2 (eq. 3.13 inverted)."""
    w2 = 2 * math.pi * fc / omega0(xi, k)
    return 1 / (l1 * xi * w2 ** 2), 1 / (l2 * w2 ** 2)


def modes_lossless(c1: float, c2: float, l1: float, l2: float, k: float) -> tuple[float, float]:
    """Low and high mode (Hz) of the lossless tank by eq. (3.13)."""
    w1sq, w2sq = 1 / (l1 * c1), 1 / (l2 * c2)
    xi = w1sq / w2sq
    w2 = math.sqrt(w2sq)
    return (omega0(xi, k) * w2 / (2 * math.pi), omega0(xi, k, high=True) * w2 / (2 * math.pi))


# ----------------------------------------------------------------------------------
# The lossy tank, seen from the primary
# ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Tank:
    """Differential lumped tank: the transformer (L1, L2, k with series R1, R2 that grow
    as Rdc + (R(f0) - Rdc) sqrt(f/f0), the skin law), C1 across the
    primary, across the secondary the varactor bank cv (series-R form, Q qv at f0) and
    cs (lossless) and shunt g2; the coil's primary-secondary capacitances as the
    two-port they make: cx across each winding, cc coupling (coil_figures)."""
    l1: float
    l2: float
    k: float
    r1: float
    r2: float
    r1dc: float
    r2dc: float
    f0: float
    c1: float
    cv: float
    qv: float
    cs: float = 0.0
    g2: float = 0.0
    cc: float = 0.0
    cx: float = 0.0

    def r(self, f, rf0, rdc):
        return rdc + (rf0 - rdc) * np.sqrt(f / self.f0)

    def z(self, f) -> np.ndarray:
        """Differential impedance at the primary, Z11 of the two-port."""
        f = np.atleast_1d(np.asarray(f, float))
        w = 2 * np.pi * f
        m = self.k * math.sqrt(self.l1 * self.l2)
        rsv = 1 / (2 * np.pi * self.f0 * self.cv * self.qv) if self.cv else 0.0
        zl = np.empty((len(f), 2, 2), complex)
        zl[:, 0, 0] = self.r(f, self.r1, self.r1dc) + 1j * w * self.l1
        zl[:, 1, 1] = self.r(f, self.r2, self.r2dc) + 1j * w * self.l2
        zl[:, 0, 1] = zl[:, 1, 0] = 1j * w * m
        yv = 1 / (rsv + 1 / (1j * w * self.cv)) if self.cv else 0.0
        yc = np.empty((len(f), 2, 2), complex)
        yc[:, 0, 0] = 1j * w * (self.c1 + self.cx)
        yc[:, 1, 1] = 1j * w * (self.cs + self.cx) + self.g2 + yv
        yc[:, 0, 1] = yc[:, 1, 0] = -1j * w * self.cc
        return np.linalg.inv(np.linalg.inv(zl) + yc)[:, 0, 0]

    def resonances(self, f_lo: float, f_hi: float, n: int = 2000) -> list[dict]:
        """Peaks of |Z| (geometric sweep, refined by golden search): f, R_T = |Z| there,
        and the loaded Q = (w/2) |d arg Z / d w| at the peak."""
        from scipy.optimize import minimize_scalar
        f = np.geomspace(f_lo, f_hi, n)
        mag = np.abs(self.z(f))
        out = []
        for i in range(1, n - 1):
            if mag[i] > mag[i - 1] and mag[i] >= mag[i + 1]:
                r = minimize_scalar(lambda x: -abs(self.z(x)[0]), bracket=(f[i - 1], f[i], f[i + 1]),
                                    tol=1e-12)
                fp = float(r.x)
                h = fp * 1e-5
                ph = np.unwrap(np.angle(self.z([fp - h, fp + h])))
                q = fp / 2 * abs(ph[1] - ph[0]) / (2 * h)
                out.append({"f": fp, "rt": float(abs(self.z(fp)[0])), "q": float(q)})
        return out


# ----------------------------------------------------------------------------------
# Kit characterisation (small ngspice runs, one folder each)
# ----------------------------------------------------------------------------------
def _render(template: str, **kw) -> str:
    import jinja2
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True,
                             lstrip_blocks=True, keep_trailing_newline=True)
    return env.get_template(template).render(**kw)


def _run(run_dir: Path, name: str, text: str) -> Path:
    run_dir = runs.fresh(run_dir)
    deck = run_dir / f"{name}.spice"
    deck.write_text(text)
    proc = runs.ngspice(deck)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (see {run_dir / 'ngspice.log'})")
    return run_dir


def _records(path: Path) -> list[dict]:
    """ngspice `print a b c >> file` of scalars: 'name = value' lines; a record ends where
    a name comes round again (echo'd header lines carry no '=')."""
    recs, cur = [], {}
    for line in path.read_text().splitlines():
        name, eq, val = line.partition("=")
        if not eq:
            continue
        name = name.strip().rpartition(".")[2]       # 'ac1.side' -> 'side'
        if name in cur:
            recs.append(cur)
            cur = {}
        cur[name] = float(val.split(",")[0])
    if cur:
        recs.append(cur)
    return recs


def char_passives(run_dir: Path, s: dict, corner: str, temp: float, f: float,
                  sides=(5.0, 20.0)) -> dict:
    """Kit MIM cap: C = ca * side^2 + cp * 4 side (F/um^2, F/um) from two squares; the
    block's varactor-gate and base-bias poly resistors at DC (ohm)."""
    res = [("G", s["varactor"]["rg_w"], s["varactor"]["rg_l"]),
           ("B", s["bias"]["rb_w"], s["bias"]["rb_l"])]
    d = _run(run_dir, "char_passives", _render(
        "char_passives.spice.j2", corner=corners.get(corner), temp=temp, f=f, sides=list(sides),
        resistors=res))
    rows = _records(d / "cmim.txt")
    (a, ca_), (b, cb_) = [(r["side"], r["cap"]) for r in rows]
    area, perim = np.linalg.solve(np.array([[a * a, 4 * a], [b * b, 4 * b]]), [ca_, cb_])
    rr = [r["r"] for r in _records(d / "res.txt")]
    return {"ca": float(area), "cp": float(perim), "points": rows, "r_gate": rr[0], "r_bias": rr[1]}


def cmim_c(side_w: float, side_l: float, cm: dict) -> float:
    return cm["ca"] * side_w * side_l + cm["cp"] * 2 * (side_w + side_l)


def cmim_side(c: float, cm: dict, grid: float = 0.1) -> float:
    """Side of the square cmim of capacitance c, on a 0.1 um grid."""
    ca, cp = cm["ca"], cm["cp"]
    s = (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * c)) / (2 * ca)
    return round(round(s / grid) * grid, 3)


def char_varactor(run_dir: Path, s: dict, corner: str, temp: float, f: float,
                  vtunes) -> list[dict]:
    """One unit of the block's varactor: C and Q at each VTUNE, gates at 0 V."""
    v = s["varactor"]
    d = _run(run_dir, "char_varactor", _render(
        "char_varactor.spice.j2", block="vco_x", corner=corners.get(corner), temp=temp, f=f,
        vtunes=list(vtunes), w=v["w"], l=v["l"], nx=v["nx"]))
    return [{"vtune": r["vt"], "c": r["cap"], "q": r["q"]} for r in _records(d / "cv.txt")]


def char_pair(run_dir: Path, s: dict, corner: str, temp: float, vcc: float, vb: float,
              en: float, cb_side: float, f_lo: float, f_hi: float, npoints: int = 20) -> dict:
    """The pair with its bias network and tail at its DC point (EN = en): tail current,
    VE, Vbe, and over f the differential G and C at the collectors and n."""
    d = _run(run_dir, "char_pair", _render(
        "char_pair.spice.j2", block="vco_x", s=s, corner=corners.get(corner), temp=temp,
        vcc=vcc, vb=vb, en=en, cb_w=cb_side, cb_l=cb_side, f_lo=f_lo, f_hi=f_hi,
        npoints=npoints))
    op = _records(d / "op.txt")[0]
    ac = np.loadtxt(d / "pair_ac.txt", skiprows=1, ndmin=2)
    return {"itail": op["itail"], "iref": op["iref"], "ve": op["v(e)"], "vbe": op["vbe"],
            "f": ac[:, 0].tolist(), "g": ac[:, 1].tolist(), "c": ac[:, 2].tolist(),
            "n": ac[:, 3].tolist()}     # n's in-phase part (its quadrature part is ~3 % of it)


def char_tail(run_dir: Path, s: dict, corner: str, temp: float, vcc: float) -> dict:
    """The tail mirror's output current over its drain voltage VE (EN at VCC)."""
    d = _run(run_dir, "char_tail", _render(
        "char_tail.spice.j2", s=s, corner=corners.get(corner), temp=temp, vcc=vcc,
        ve_lo=0.05, ve_hi=0.8, ve_step=0.01))
    dc = np.loadtxt(d / "tail_dc.txt", skiprows=1, ndmin=2)
    return {"ve": dc[:, 0].tolist(), "itail": dc[:, 1].tolist(), "iref": dc[:, 2].tolist(),
            "mt_w": s["tail"]["mt_w"]}


def char_tail_on(run_dir: Path, s: dict, corner: str, temp: float, vcc: float, ve: float,
                 en_rise: float) -> dict:
    """The block's tail mirror as built, EN ramped 0 -> VCC in en_rise as the bench ramps
    it, its drain held at ve: the tail current's turn-on (the reference resistor charging
    the mirror's gates).  Returns the final current i_on and the charge lag t_lag =
    t_end - Q(t_end)/i_on: the delay of a step of i_on that delivers the same charge.  The
    mirror settles in < 1 ns; 2 ns leaves it settled (checked: the last 10 % within 0.1 %)."""
    tstop = 2e-9
    d = _run(run_dir, "char_tail_on", _render(
        "char_tail_on.spice.j2", s=s, corner=corners.get(corner), temp=temp, vcc=vcc, ve=ve,
        en_rise=en_rise, tstep=1e-12, tstop=tstop))
    t, i = np.loadtxt(d / "tail_on.txt", skiprows=1, ndmin=2).T
    late = i[t >= 0.9 * t[-1]]
    if t[-1] < tstop * (1 - 1e-9) or np.ptp(late) > 1e-3 * abs(i[-1]):
        raise RuntimeError(f"the tail's turn-on did not settle by {tstop*1e9:g} ns (see {d})")
    return {"i_on": float(i[-1]), "t_lag": float(t[-1] - np.trapezoid(i, t) / i[-1]), "ve": ve}


def _at(ch: dict, key: str, f: float) -> float:
    return float(np.interp(f, ch["f"], ch[key]))


# ----------------------------------------------------------------------------------
# The design
# ----------------------------------------------------------------------------------
def coil_figures(xf: coil.Transformer) -> dict:
    """L1, L2, k, R at f0 and DC from the PEEC; the coil's own capacitances folded to the
    differential two-port: a ground cap counts half; of the primary-secondary caps, the pair
    whose ends move together in the low mode (p1 and the secondary end of the same sense)
    is a coupling cc, the anti-phase pair adds half its value to each side and couples
    with the opposite sign.  For eq. (3.13), which takes C1 and C2 as the capacitance
    across each winding, c1_eq and c2_eq fold them in: in the low mode the in-phase caps
    carry almost no current, the anti-phase ones load both windings."""
    e = coil.electrical(xf)
    caps = coil.model_caps(xf)
    flip = e["L3"][0][2] < 0
    s_in, s_anti = ("s2", "s1") if flip else ("s1", "s2")
    c = lambda a, b: caps.get((a, b), caps.get((b, a), 0.0))
    return {"l1": e["L1"], "l2": e["L2"], "k": e["k"], "r1": e["R1"], "r2": e["R2"],
            "r1dc": e["R1dc"], "r2dc": e["R2dc"], "q1": e["Q1"], "q2": e["Q2"], "f0": e["freq"],
            "c1_coil": c("p1", "sub") / 2, "c2_coil": c("s1", "sub") / 2,
            "cc_coil": (c("p1", s_in) - c("p1", s_anti)) / 2,
            "cx_coil": (c("p1", s_in) + c("p1", s_anti)) / 2,
            "c1_eq": c("p1", "sub") / 2 + c("p1", s_anti),
            "c2_eq": c("s1", "sub") / 2 + c("p1", s_anti)}


def characterise(out: Path, s: dict, corner: str, temp: float, fc: float) -> dict:
    """Every kit run the hand analysis needs, in parallel, one folder each."""
    lim = spec.limits()
    vcc, vb = lim["supply"]["vcc"], lim["bench"]["vco_x"]["vb"]
    vts = lim["bench"]["vco_x"]["vtune"]
    hand = lim["hand"]
    # the kit is characterised at fixed reference sizes (spec [hand]), not at today's, so
    # that the design is a function of fc and xi alone: re-running it on its own result
    # gives the same sizes
    s = copy.deepcopy(s)
    s["varactor"]["nx"] = hand["char_varactor_nx"]
    s["tail"]["mt_w"] = hand["char_mt_w"]
    cb_side, cb2 = hand["char_cbias_sides"]
    f_lo, f_hi = hand["pair_sweep"]
    jobs = {
        "passives": lambda: char_passives(out / "passives", s, corner, temp, fc),
        "varactor": lambda: char_varactor(out / "varactor", s, corner, temp, fc,
                                          [vts[0], (vts[0] + vts[-1]) / 2, vts[-1]]),
        "tail": lambda: char_tail(out / "tail", s, corner, temp, vcc),
        "pair_on": lambda: char_pair(out / "pair_on", s, corner, temp, vcc, vb, vcc, cb_side,
                                     f_lo, f_hi),
        "pair_on_cb2": lambda: char_pair(out / "pair_on_cb2", s, corner, temp, vcc, vb, vcc, cb2,
                                         f_lo, f_hi),
        "pair_off": lambda: char_pair(out / "pair_off", s, corner, temp, vcc, vb, 0.0, cb_side,
                                      f_lo, f_hi),
        "pair_off_cb2": lambda: char_pair(out / "pair_off_cb2", s, corner, temp, vcc, vb, 0.0, cb2,
                                          f_lo, f_hi),
    }
    res = dict(runs.parallel(lambda kv: (kv[0], kv[1]()), list(jobs.items())))
    res["cb_char"] = [cb_side, cb2]
    res["varactor_nx"] = s["varactor"]["nx"]
    res["cin_fig"] = pair_figures(res, fc)
    return res


def _cbe_cbc(n1: float, cb1: float, n2: float, cb2: float) -> tuple[float, float]:
    """Cbe, Cbc from n at two Cbias values: n Cbe + (1 + n) Cbc = Cb (1 - n)."""
    A = np.array([[n1, 1 + n1], [n2, 1 + n2]])
    cbe, cbc = np.linalg.solve(A, [cb1 * (1 - n1), cb2 * (1 - n2)])
    return float(cbe), float(cbc)


def pair_figures(ch: dict, fc: float) -> dict:
    """Cbe, Cbc (so Cin) of the pair at its DC bias ("on") and with the tail off ("off")."""
    cm = ch["passives"]
    cbs = [cmim_c(x, x, cm) for x in ch["cb_char"]]
    out = {}
    for state in ("on", "off"):
        n1 = _at(ch[f"pair_{state}"], "n", fc)
        n2 = _at(ch[f"pair_{state}_cb2"], "n", fc)
        cbe, cbc = _cbe_cbc(n1, cbs[0], n2, cbs[1])
        out[state] = {"cbe": cbe, "cbc": cbc, "cin": cbe + cbc, "n_char": [n1, n2]}
    return out


def _pair_at(ch: dict, state: str, key: str, f: float, cb: float) -> float:
    """The pair's G or C at f for a Cbias cb, linear in n between the two kit runs: the
    base drive, so the pair's -G, is n times the collector swing, and Cbias in series with
    Cin is Cin n."""
    pf = ch["cin_fig"][state]
    n = swing_ratio_miller(cb, pf["cbe"], pf["cbc"])
    n1, n2 = pf["n_char"]
    y1, y2 = _at(ch[f"pair_{state}"], key, f), _at(ch[f"pair_{state}_cb2"], key, f)
    return y1 + (y2 - y1) * (n - n1) / (n2 - n1)


def _tail_current(ch: dict, mt_w: float, ve: float) -> float:
    """I_tail at drain voltage ve for a tail of width mt_w (a mirror's output scales with
    its width at the same VGS and VDS)."""
    t = ch["tail"]
    return float(np.interp(ve, t["ve"], t["itail"])) * mt_w / t["mt_w"]


def _vt(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / 1.602176634e-19


def drive(gain: float) -> float:
    """x = base swing / VT at which the pair's large-signal transconductance has fallen to
    1/gain of its small-signal value: the bipolar pair's describing function
    Gm(x)/gm = 2 I1(x) / (x I0(x)) (each device's collector current is Is exp(v/VT) under
    a cosine drive of x VT; its fundamental over its mean is 2 I1(x)/I0(x)).  0 below
    gain 1: no oscillation."""
    from scipy.optimize import brentq
    from scipy.special import ive
    if gain <= 1:
        return 0.0
    f = lambda x: 2 * ive(1, x) / (x * ive(0, x)) - 1 / gain
    return float(brentq(f, 1e-6, 4 * gain + 10))


def operating_point(ch: dict, tanks: list, mt_w: float, n: float, vlim: float,
                    temp: float) -> dict:
    """Tail current, amplitude, VE, Vbc and phase noise at each VTUNE end for a tail of
    width mt_w.  The pair's -G (kit, at its DC bias) scales with the current (gm = I/2VT
    per device); the oscillation settles where the describing function has brought the
    loop gain -G R_T down to 1: x = drive(gain), V0 = 2 x VT / n.  The emitters then sit
    VT ln I0(x) above their DC point, which sets the mirror's VDS and so its current."""
    from scipy.special import ive
    lim = spec.limits()
    hand, vcc, vb = lim["hand"], lim["supply"]["vcc"], lim["bench"]["vco_x"]["vb"]
    vt = _vt(temp)
    i_char = ch["pair_on"]["itail"]
    i_dc = _tail_current(ch, mt_w, ch["pair_on"]["ve"])
    ve_dc = ch["pair_on"]["ve"] - vt * math.log(i_dc / i_char)   # Vbe at the new current
    i_dc = _tail_current(ch, mt_w, ve_dc)
    iref = float(np.interp(ve_dc, ch["tail"]["ve"], ch["tail"]["iref"]))
    F = 1 + 1 / (2 * n)
    out = []
    for t in tanks:
        r = dict(t)
        r["gain_low"] = t["g_low"] * i_dc / i_char * t["low"]["rt"]
        r["gain_high"] = t["g_high"] * i_dc / i_char * (t["high"]["rt"] if t["high"] else 0.0)
        ve, i_ss, x = ve_dc, i_dc, 0.0
        for _ in range(50):                  # x, VE and the mirror's current, to a fixed point
            x = drive(t["g_low"] * i_ss / i_char * t["low"]["rt"])
            ve = ve_dc + (vt * (math.log(ive(0, x)) + x) if x else 0.0)
            i_ss = _tail_current(ch, mt_w, ve)
        v0 = 2 * x * vt / n
        r.update(x=x, v0=v0, ve=ve, i_tail=i_ss, i_core=i_ss + iref, vbc_peak=vbc_peak(vb, vcc, v0, n))
        if v0 > 0:
            r["pn"] = {str(fo): leeson(t["low"]["f"], fo, t["low"]["rt"], v0, t["low"]["q"], F, temp)
                       for fo in hand["foff"]}
        else:
            r["pn"] = {str(fo): float("nan") for fo in hand["foff"]}
        r["pn_eq35"] = {str(fo): phase_noise(t["low"]["f"], fo, t["low"]["rt"], n, vlim,
                                             t["low"]["q"], temp) for fo in hand["foff"]}
        out.append(r)
    return {"ve_dc": ve_dc, "i_dc": i_dc, "iref": iref, "tanks": out}


def startup(t: dict, ev: dict, ch: dict, s: dict, on: dict, temp: float) -> dict:
    """Start-up by hand at one VTUNE end (a tank of operating_point): the time from EN until
    the envelope reaches startup_frac of the final amplitude V0, as the bench measures it.
    The model, read off the bench's waveforms (EN, the mirror's gate G, the emitters E, the
    envelope), in three steps:
      1. Bias.  EN low leaves E where the pair holds it as emitter followers at leakage
         (VE_off, the kit run with the tail off).  Until the tail has pulled Ctail from there
         down to the DC point VE_dc, the pair carries no current.  The tail's current comes
         up with its gate (EN's ramp, the reference resistor charging the mirror's gates;
         kit run of the mirror as built, char_tail_on), which delays its charge by t_lag:
             t_bias = t_lag + Ctail (VE_off - VE_dc) / I_on.
      2. The kick.  The bench's kick (spec [hand] kick_charge into OUTP at EN; half of it
         is differential) leaves the low mode ringing at A_kick = q / 2 / C_eff, where
         C_eff = Q / (w0 R_T) is the low mode's parallel capacitance at the primary.  With
         the pair off it decays at w0/2Q for t_bias, to A_on.
      3. Growth.  The envelope grows as dA/dt = sigma A, sigma = (gain(x) Gm(x)/gm - 1)
         w0/2Q, x = n A / 2VT: the same describing function, and the same class-C rise of
         VE and the mirror's current with it, that set V0 (operating_point).  While A is
         small sigma = (gain - 1) w0/2Q; it falls to 0 at V0.  t_grow is the integral of
         dA / (sigma A) from A_on to startup_frac V0.
    t_start = t_bias + t_grow.  Left out: thermal noise (the bench has none, its kick
    starts it) and E's fall dragging the mirror's gate (its gate-drain capacitance).
    Returns the steps' figures and t_start (None where the low mode cannot start)."""
    from scipy.integrate import quad
    from scipy.special import ive
    lim = spec.limits()
    q_kick, frac = lim["hand"]["kick_charge"], lim["bench"]["vco_x"]["startup_frac"]
    vt, n, ve_dc = _vt(temp), ev["n_on"], ev["ve_dc"]
    ctail = cmim_c(s["tail"]["ct_w"], s["tail"]["ct_l"], ch["passives"])
    ve_off = ch["pair_off"]["ve"]
    t_bias = on["t_lag"] + ctail * (ve_off - ve_dc) / on["i_on"]
    lo = t["low"]
    w0 = 2 * math.pi * lo["f"]
    decay = w0 / (2 * lo["q"])
    c_eff = lo["q"] / (w0 * lo["rt"])
    a_kick = q_kick / 2 / c_eff
    a_on = a_kick * math.exp(-decay * t_bias)
    out = {"t_bias": t_bias, "t_lag": on["t_lag"], "ctail": ctail, "ve_off": ve_off,
           "c_eff": c_eff, "a_kick": a_kick, "a_on": a_on,
           "sigma": (t["gain_low"] - 1) * decay, "t_grow": None, "t_start": None}
    if t["x"] <= 0 or t["gain_low"] <= 1:         # the small signal cannot grow
        return out
    i_char = ch["pair_on"]["itail"]

    def sigma(x):          # operating_point's loop gain at drive x, less the loss
        ve = ve_dc + vt * (math.log(ive(0, x)) + x)
        gain = t["g_low"] * _tail_current(ch, s["tail"]["mt_w"], ve) / i_char * lo["rt"]
        return decay * (gain * 2 * ive(1, x) / (x * ive(0, x)) - 1)

    x_on, x_end = n * a_on / (2 * vt), frac * t["x"]
    t_grow = quad(lambda lx: 1 / sigma(math.exp(lx)), math.log(x_on), math.log(x_end),
                  limit=200)[0] if x_on < x_end else 0.0
    out.update(t_grow=t_grow, t_start=t_bias + t_grow)
    return out


def evaluate(s: dict, cf: dict, ch: dict, fc: float, temp: float) -> dict:
    """The hand figures of one sizing (a sizes.toml dict) on the characterised kit."""
    lim = spec.limits()
    hand = lim["hand"]
    vcc, vb = lim["supply"]["vcc"], lim["bench"]["vco_x"]["vb"]
    cm, var, pf = ch["passives"], ch["varactor"], ch["cin_fig"]
    scale = s["varactor"]["nx"] / ch["varactor_nx"]   # the unit scales with its fingers
    cv_max, cv_mid, cv_min = (r["c"] * scale for r in var)
    qv = min(r["q"] for r in var)
    count = int(s["varactor"]["count"])
    cb = cmim_c(s["bias"]["cb_w"], s["bias"]["cb_l"], cm)
    n_on = swing_ratio_miller(cb, pf["on"]["cbe"], pf["on"]["cbc"])
    n_off = swing_ratio_miller(cb, pf["off"]["cbe"], pf["off"]["cbc"])
    c1_pair = (_pair_at(ch, "on", "c", fc, cb) + _pair_at(ch, "off", "c", fc, cb)) / 2
    c_f = 2 * cmim_c(s["tank"]["cf_w"], s["tank"]["cf_l"], cm)
    c1 = c1_pair + cf["c1_eq"] + c_f                  # across each winding, for eq. (3.13)
    c2s = [cf["c2_eq"] + count * c for c in (cv_max, cv_mid, cv_min)]
    lo, mid, hi = (modes_lossless(c1, c2, cf["l1"], cf["l2"], cf["k"]) for c2 in c2s)
    xi = (cf["l2"] * c2s[1]) / (cf["l1"] * c1)
    g2 = 1 / (2 * ch["passives"]["r_gate"])          # the two gate resistors, differentially
    tanks = []
    for cvar, vt in ((count * cv_max, var[0]["vtune"]), (count * cv_min, var[-1]["vtune"])):
        t = Tank(l1=cf["l1"], l2=cf["l2"], k=cf["k"], r1=cf["r1"], r2=cf["r2"], r1dc=cf["r1dc"],
                 r2dc=cf["r2dc"], f0=cf["f0"], c1=c1_pair + cf["c1_coil"] + c_f, cv=cvar,
                 qv=qv, cs=cf["c2_coil"], g2=g2,
                 cc=cf["cc_coil"], cx=cf["cx_coil"])
        pk = t.resonances(*hand["mode_search"])
        low, high = pk[0], (pk[1] if len(pk) > 1 else None)
        tanks.append({"vtune": vt, "low": low, "high": high,
                      "g_low": -_pair_at(ch, "on", "g", low["f"], cb),
                      "g_high": -_pair_at(ch, "on", "g", high["f"], cb) if high else 0.0})
    vlim = vcc - vb + hand["vbc_max"]
    v0m = v0_max(vlim, n_on)
    op = operating_point(ch, tanks, s["tail"]["mt_w"], n_on, vlim, temp)
    return {"count": count, "nx": s["varactor"]["nx"], "cbias": cb, "cb_side": s["bias"]["cb_w"], "cf_side": s["tank"]["cf_w"],
            "mt_w": s["tail"]["mt_w"], "n_on": n_on, "n_off": n_off, "c1": c1, "c1_pair": c1_pair, "c_f": c_f,
            "c2": c2s, "cv": [cv_max, cv_mid, cv_min], "qv": qv, "xi": xi,
            "f_lo": lo[0], "f_mid": mid[0], "f_hi": hi[0], "ratio": hi[0] / lo[0],
            "mode_ratio": [lo[1] / lo[0], hi[1] / hi[0]], "sens": sensitivity(xi, cf["k"]),
            "vlim": vlim, "v0_max": v0m, **op}


def feasible(ev: dict) -> bool:
    """Both start-up rules of spec [hand]: the low mode starts with margin at every VTUNE
    end, the high mode cannot start at any."""
    hand = spec.limits()["hand"]
    return (min(t["gain_low"] for t in ev["tanks"]) >= hand["gain_low_min"]
            and max(t["gain_high"] for t in ev["tanks"]) <= hand["gain_high_max"])


def design(fc: float, xi: float, cf: dict, ch: dict, s: dict, temp: float) -> dict:
    """The sizes the equations give at (fc, xi), in order:
      1. C1, C2 for the low mode at fc (eq. 3.13 inverted, VTUNE mid-range);
      2. the varactor bank in whole fingers; C1 then takes the low mode back to fc;
      3. Cbias: n from n_opt (eq. 3.6) outwards in steps of 0.01 across 0.3-0.6 (eq. 3.3,
         Miller form), the first n at which both start-up rules hold (feasible());
      4. for each n: C_F = C1 less the pair's and coil's own, the tail width that puts V0
         at V0,max (eq. 3.4) where R_T is largest.
    Returns the sizes and their evaluate() figures ("feasible": whether a n met the rules;
    if none did, the n_opt design)."""
    from scipy.optimize import brentq
    hand = spec.limits()["hand"]
    cm, var, pf = ch["passives"], ch["varactor"], ch["cin_fig"]
    p_on = pf["on"]
    cb_of = lambda n: (n * (p_on["cbe"] + p_on["cbc"]) + p_on["cbc"]) / (1 - n)   # Miller form
    cb_want = cb_of(N_OPT)
    c1_want, c2_want = tank_caps(fc, xi, cf["l1"], cf["l2"], cf["k"])
    # the bank: whole varactor fingers (the kit unit scales with Nx), in units of at most the
    # characterised Nx each
    nx_unit = int(ch["varactor_nx"])
    per_finger = var[1]["c"] / nx_unit
    fingers = max(1, round((c2_want - cf["c2_eq"]) / per_finger))
    count = math.ceil(fingers / nx_unit)
    nx = max(1, round(fingers / count))
    cv_mid = var[1]["c"] * nx / nx_unit
    c2 = cf["c2_eq"] + count * cv_mid
    target = 2 * math.pi * fc * math.sqrt(cf["l2"] * c2)
    if target >= 1:
        raise ValueError(f"{count} varactors put the secondary alone below {fc/1e9:g} GHz")
    xi_b = brentq(lambda x: omega0(x, cf["k"]) - target, 1e-4, 1e4)
    c1 = c2 * cf["l2"] / (cf["l1"] * xi_b)

    def build(cb_side: float) -> dict:
        cb = cmim_c(cb_side, cb_side, cm)
        c1_pair = (_pair_at(ch, "on", "c", fc, cb) + _pair_at(ch, "off", "c", fc, cb)) / 2
        c_f = c1 - c1_pair - cf["c1_eq"]
        if c_f <= 0:
            raise ValueError(f"xi {xi:g} at {fc/1e9:g} GHz needs C1 {c1*1e15:.1f} fF, below the "
                             f"pair's and coil's own {(c1 - c_f)*1e15:.1f} fF")
        cf_side = cmim_side(c_f / 2, cm)                 # two anti-parallel halves
        s2 = copy.deepcopy(s)
        s2["bias"].update(cb_w=cb_side, cb_l=cb_side)
        s2["varactor"].update(count=count, nx=nx)
        s2["tank"].update(cf_w=cf_side, cf_l=cf_side)
        ev = evaluate(s2, cf, ch, fc, temp)

        def excess(w):             # V0 = V0,max where R_T is largest; the other end swings less
            op = operating_point(ch, ev["tanks"], w, ev["n_on"], ev["vlim"], temp)
            return max(t["v0"] for t in op["tanks"]) - ev["v0_max"]
        w_lo, w_hi = 1.0, 10 * s["tail"]["mt_w"]
        if excess(w_lo) > 0 or excess(w_hi) < 0:
            raise ValueError("no tail width between 1 um and 10x today's puts V0 at V0,max")
        # on the layout's grid: 10 nm per finger, so the PCell draws what the CDL says
        step = 0.01 * s["tail"]["mt_ng"]
        s2["tail"]["mt_w"] = round(round(brentq(excess, w_lo, w_hi, xtol=0.001) / step) * step, 3)
        ev = evaluate(s2, cf, ch, fc, temp)
        ev["sizes"] = {"count": count, "nx": nx, "cf_side": cf_side, "cb_side": cb_side,
                       "mt_w": s2["tail"]["mt_w"]}
        return ev

    lo, hi = hand["n_range"]
    ns = sorted(np.arange(lo, hi + 1e-9, 0.01), key=lambda n: abs(n - N_OPT))
    sides = list(dict.fromkeys(cmim_side(cb_of(n), cm) for n in [N_OPT] + ns))
    first = None
    for side in sides:
        ev = build(side)
        if not lo <= ev["n_on"] <= hi:
            continue
        first = first or ev
        if feasible(ev):
            break
    else:
        ev = first
    return {"c1_want": c1_want, "c2_want": c2_want, "cb_want": cb_want, "xi_asked": xi,
            "feasible": feasible(ev), **ev}


def analyse(fc: float, xi: float, k: float, out: Path, block: str = "vco_x",
            corner: str = "tt") -> dict:
    """The whole hand analysis: the thesis checks at (xi, k), the kit characterisation,
    the design at (fc, xi) on the block's transformer, an xi scan, and the hand figures
    of the block's sizes as they stand.  Writes out/size.json."""
    if not (isinstance(fc, float) and math.isfinite(fc) and 1e9 <= fc <= 200e9):
        raise ValueError(f"fc {fc!r} Hz is not a frequency of this tank (1-200 GHz)")
    _check_xk(xi, k)
    from . import kit
    kit.require()
    lim = spec.limits()
    temp = lim["temps"]["nominal"]
    s = sizes.load(block)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "size.json").unlink(missing_ok=True)
    cf = coil_figures(sizes.transformer(s))
    ch = characterise(out, s, corner, temp, fc)
    pf = ch["cin_fig"]
    thesis = {"omega0": omega0(xi, k), "omega0_high": omega0(xi, k, high=True),
              "sens": sensitivity(xi, k), "mode_ratio": mode_ratio(xi, k),
              "n_320f_10k": swing_ratio(THESIS_CBIAS, pf["on"]["cin"], THESIS_RBIAS, fc),
              "n_320f_miller": swing_ratio_miller(THESIS_CBIAS, pf["on"]["cbe"], pf["on"]["cbc"]),
              "rbias_corner": 1 / (2 * math.pi * THESIS_RBIAS * THESIS_CBIAS),
              "rbias_corner_block": 1 / (2 * math.pi * ch["passives"]["r_bias"]
                                         * cmim_c(s["bias"]["cb_w"], s["bias"]["cb_l"], ch["passives"]))}
    d = design(fc, xi, cf, ch, s, temp)
    hand = lim["hand"]
    scan = []
    for x in hand["xi_scan"]:
        try:
            dd = design(fc, x, cf, ch, s, temp)
        except ValueError:
            continue
        scan.append({"xi": x, **dd["sizes"], "feasible": dd["feasible"], "n_on": dd["n_on"], "xi_built": dd["xi"], "f_lo": dd["f_lo"], "f_hi": dd["f_hi"], "ratio": dd["ratio"],
                     "gain_low": min(t["gain_low"] for t in dd["tanks"]),
                     "gain_high": max(t["gain_high"] for t in dd["tanks"]),
                     "i_core": max(t["i_core"] for t in dd["tanks"]),
                     "pn1m": max(list(t["pn"].values())[0] for t in dd["tanks"])})
    ok = [sc for sc in scan if sc["feasible"]]
    # the sizes as built, with their start-up (the tail's turn-on: one kit run of them)
    built = evaluate(s, cf, ch, fc, temp)
    on = char_tail_on(out / "tail_on", s, corner, temp, lim["supply"]["vcc"], built["ve_dc"],
                      hand["en_rise"])
    for t in built["tanks"]:
        t["startup"] = startup(t, built, ch, s, on, temp)
    res = {"block": block, "corner": corner, "temp": temp, "fc": fc, "xi": xi, "k": k,
           "coil": cf, "pair": pf, "thesis": thesis, "design": d, "scan": scan,
           "xi_best": max(sc["xi"] for sc in ok) if ok else None,
           "as_built": built,
           "char": {"passives": ch["passives"], "varactor": ch["varactor"],
                    **{kk: {x: ch[kk][x] for x in ("itail", "iref", "ve", "vbe")}
                       for kk in ch if kk.startswith("pair")}}}
    tools.write_json(out / "size.json", res)
    return res


# ----------------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------------
def _figures(p, d: dict, hand: dict) -> None:
    p(f"  xi {d['xi']:.2f} (VTUNE mid-range); C1 {d['c1']*1e15:.1f} fF (pair {d['c1_pair']*1e15:.1f}, "
      f"C_F {d['c_f']*1e15:.1f}); C2 {d['c2'][0]*1e15:.1f}-{d['c2'][2]*1e15:.1f} fF")
    p(f"  low mode {d['f_lo']/1e9:.2f}-{d['f_hi']/1e9:.2f} GHz (eq. 3.13): tuning ratio {d['ratio']:.3f}; "
      f"high/low {d['mode_ratio'][0]:.2f}/{d['mode_ratio'][1]:.2f}; sensitivity factor {d['sens']:.3f}")
    p(f"  n {d['n_on']:.3f} at bias, {d['n_off']:.3f} tail off; Vlim {d['vlim']:.2f} V, V0,max "
      f"{d['v0_max']*1e3:.0f} mV (eq. 3.4); VE {d['ve_dc']:.3f} V at the DC point, I_tail {d['i_dc']*1e3:.2f} mA")
    p(f"  {'VTUNE':>5} {'f_low':>8} {'R_T':>6} {'Q':>5} {'gain':>5} {'f_high':>8} {'R_T,h':>6} "
      f"{'gain_h':>6} {'VE':>6} {'I_core':>7} {'V0':>6} {'Vbc':>6} {'PN1M':>7} {'PN10M':>7}")
    for t in d["tanks"]:
        lo, hi = t["low"], t["high"] or {"f": float("nan"), "rt": float("nan")}
        pn = list(t["pn"].values())
        p(f"  {t['vtune']:5.2f} {lo['f']/1e9:7.2f}G {lo['rt']:6.1f} {lo['q']:5.1f} {t['gain_low']:5.2f} "
          f"{hi['f']/1e9:7.2f}G {hi['rt']:6.1f} {t['gain_high']:6.2f} {t['ve']:6.3f} "
          f"{t['i_core']*1e3:5.2f}mA {t['v0']*1e3:4.0f}mV {t['vbc_peak']:5.2f}V {pn[0]:7.1f} {pn[-1]:7.1f}")


def report(r: dict) -> str:
    th, d, cf, pf = r["thesis"], r["design"], r["coil"], r["pair"]
    hand = spec.limits()["hand"]
    lines = []
    p = lines.append
    p(f"delta-tank hand analysis (Padovan ch. 3) at xi = {r['xi']:g}, k = {r['k']:g}, "
      f"fc = {r['fc']/1e9:g} GHz; block {r['block']}, {r['corner']}, {r['temp']:g} C")
    p("")
    p("The thesis's equations at the given xi and k")
    ok = abs(th["omega0"] - 0.89) <= hand["omega0_tol"]
    p(f"  Omega0 (eq. 3.13)        {th['omega0']:.4f}  thesis ~0.89: "
      f"{'agrees' if ok else 'DIFFERS'} (within {hand['omega0_tol']:g})")
    unity = abs(th["sens"] - 1) <= 0.1
    p(f"  sensitivity (eq. 3.14)   {th['sens']:.4f}  "
      + ("almost unity, as the thesis says" if unity else
         f"NOT the thesis's 'almost unity': d w0/d C2 = {th['sens']:.2f} x d w2/d C2 "
         f"(relative to w0: {th['sens'] / th['omega0']:.2f} x)"))
    p(f"  high/low mode ratio      {th['mode_ratio']:.3f}  (high-mode Omega {th['omega0_high']:.4f})")
    p("")
    p(f"Transformer (PEEC of blocks/{r['block']}/sizes.toml at {cf['f0']/1e9:g} GHz; the design "
      f"uses its k, not the given {r['k']:g})")
    p(f"  L1 {cf['l1']*1e12:.1f} pH  L2 {cf['l2']*1e12:.1f} pH  k {cf['k']:.3f}  Q1 {cf['q1']:.1f}  "
      f"Q2 {cf['q2']:.1f}; own caps (differential): C1 {cf['c1_coil']*1e15:.1f} fF, "
      f"C2 {cf['c2_coil']*1e15:.1f} fF, P-S {cf['cx_coil']*1e15:.1f} fF")
    p("")
    ch = r["char"]
    p("Pair (kit AC run: its Nx, Cbias, Rbias and tail mirror)")
    for state, what in (("on", f"at its DC bias (I_tail {ch['pair_on']['itail']*1e3:.2f} mA, "
                                f"VE {ch['pair_on']['ve']:.3f} V)"), ("off", "tail off")):
        q = pf[state]
        p(f"  Cin = Cbe + Cbc = {q['cbe']*1e15:.1f} + {q['cbc']*1e15:.1f} = {q['cin']*1e15:.1f} fF  {what}")
    inr = lambda x: "in" if hand["n_range"][0] <= x <= hand["n_range"][1] else "OUTSIDE"
    p(f"  n (eq. 3.3) at the thesis's 320 fF / 10 kohm: {th['n_320f_10k']:.3f} ({inr(th['n_320f_10k'])} "
      f"0.3-0.6; Miller form {th['n_320f_miller']:.3f}; 1/(2 pi Rb Cb) {th['rbias_corner']/1e6:.0f} MHz)")
    p(f"  Cbias: n_opt {N_OPT:.3f} (eq. 3.6) wants {d['cb_want']*1e15:.1f} fF; the design takes the n "
      + ("nearest it at which both start-up rules hold" if d["feasible"] else
         "of n_opt (no n in 0.3-0.6 meets both start-up rules at this xi)")
      + f": cmim {d['cb_side']:g} x {d['cb_side']:g} um, "
      f"{d['cbias']*1e15:.1f} fF, n {d['n_on']:.3f} at bias, {d['n_off']:.3f} tail off "
      f"({inr(d['n_on'])}/{inr(d['n_off'])} 0.3-0.6)")
    p("")
    p(f"Design for the low mode at {r['fc']/1e9:g} GHz, xi {r['xi']:g}: C1 {d['c1_want']*1e15:.1f} fF, "
      f"C2 {d['c2_want']*1e15:.1f} fF; varactor of Nx {d['nx']}: {d['cv'][0]*1e15:.1f} -> "
      f"{d['cv'][2]*1e15:.1f} fF (Q >= {d['qv']:.0f})")
    z = d["sizes"]
    p(f"  -> {z['count']} varactors of Nx {z['nx']}, C_F 2 x cmim {z['cf_side']:g} x {z['cf_side']:g} um, Cbias "
      f"{z['cb_side']:g} x {z['cb_side']:g} um, tail mt_w {z['mt_w']:g} um (V0 = V0,max where R_T peaks)")
    _figures(p, d, hand)
    gl, gh = min(t["gain_low"] for t in d["tanks"]), max(t["gain_high"] for t in d["tanks"])
    p(f"  verdict: low-mode gain {gl:.2f} " + ("starts" if gl >= hand["gain_low_min"] else "is SHORT")
      + f", high-mode gain {gh:.2f} " + ("is held off" if gh <= hand["gain_high_max"] else
                                          "could START THE HIGH MODE: not a usable xi on this transformer"))
    p(f"  gain = the pair's -G at its DC bias x R_T: >= {hand['gain_low_min']:g} in the low mode to "
      f"start, <= {hand['gain_high_max']:g} in the high mode so it cannot; PN dBc/Hz by eq. (3.1) with "
      f"F = 1 + 1/(2n) at that V0 (eq. 3.5 at V0,max: "
      f"{max(list(t['pn_eq35'].values())[0] for t in d['tanks']):.1f} at 1 MHz)")
    p("")
    p("xi scan (same fc and kit): varactors, C_F, f range, tuning ratio, low/high-mode gain, I_core, PN 1 MHz")
    for sc in r["scan"]:
        p(f"  xi {sc['xi']:4.2f} ({sc['xi_built']:4.2f}): {sc['count']} x Nx {sc['nx']:2d}, C_F {sc['cf_side']:4.1f} um, "
          f"Cb {sc['cb_side']:4.1f} um (n {sc['n_on']:.2f}), {sc['f_lo']/1e9:6.2f}-"
          f"{sc['f_hi']/1e9:6.2f} GHz, {sc['ratio']:.3f}, gain {sc['gain_low']:4.2f}/{sc['gain_high']:4.2f}, "
          f"{sc['i_core']*1e3:4.2f} mA, {sc['pn1m']:6.1f}")
    p(f"  largest xi that starts the low mode and not the high one: "
      + (f"{r['xi_best']:g}" if r["xi_best"] is not None else "none in the scan"))
    p("")
    a = r["as_built"]
    p(f"blocks/{r['block']}/sizes.toml as it stands: {a['count']} varactors of Nx {a['nx']}, C_F {a['cf_side']:g} um, "
      f"Cbias {a['cb_side']:g} um, mt_w {a['mt_w']:g} um")
    _figures(p, a, hand)
    frac = spec.limits()["bench"]["vco_x"]["startup_frac"]
    p(f"  start-up, EN to {frac:.0%} of V0 (startup(): bias, then the kick's "
      f"{hand['kick_charge']*1e15:g} fC growing at sigma by the describing function):")
    for t in a["tanks"]:
        su = t.get("startup")
        if not su:
            continue
        if su["t_start"] is None:
            p(f"  {t['vtune']:5.2f} does not start (low-mode gain {t['gain_low']:.2f})")
            continue
        p(f"  {t['vtune']:5.2f} {su['t_start']*1e9:.2f} ns: bias {su['t_bias']*1e9:.2f} ns (gate "
          f"{su['t_lag']*1e9:.2f} + Ctail {su['ctail']*1e12:.2f} pF from VE {su['ve_off']:.3f} V), "
          f"kick {su['a_kick']*1e3:.3f} mV -> {su['a_on']*1e3:.4f} mV, 1/sigma "
          f"{1/su['sigma']*1e9:.3f} ns, growth {su['t_grow']*1e9:.2f} ns")
    return "\n".join(lines)


def _freq(text: str) -> float:
    try:
        return coil._num(text)
    except ValueError:
        raise ValueError(f"--fc {text!r} is not a frequency (e.g. 20e9 or 20g)") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m deltatank.size", description=__doc__.split("\n")[0])
    ap.add_argument("--fc", required=True, help="low-mode frequency at mid-range VTUNE, Hz (20e9, 20g)")
    ap.add_argument("--xi", required=True, help="(w1/w2)^2 of eq. (3.13)")
    ap.add_argument("--k", required=True, help="coupling factor for the eq. (3.13)/(3.14) checks")
    ap.add_argument("--block", default="vco_x")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=None, help="run folder (default runs/size)")

    def one_line_error(msg):
        print(f"size: {msg}", file=sys.stderr)
        sys.exit(2)
    ap.error = one_line_error
    a = ap.parse_args(argv)
    try:
        fc = _freq(a.fc)
        try:
            xi, k = float(a.xi), float(a.k)
        except ValueError:
            raise ValueError(f"--xi {a.xi!r} and --k {a.k!r} must be numbers") from None
        _check_xk(xi, k)
        r = analyse(fc, xi, k, Path(a.out) if a.out else runs.RUNS / "size", a.block, a.corner)
    except (ValueError, RuntimeError, OSError) as exc:
        print(f"size: {exc}", file=sys.stderr)
        return 2
    print(report(r))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
