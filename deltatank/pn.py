"""Impulse-sensitivity (Hajimiri-Lee 1998) phase noise.

ngspice has no periodic noise analysis and its devices are silent in .tran
(notes/toolchain.md), so the oscillator's phase noise is put together from two things
ngspice does do:

1. The impulse sensitivity function (ISF) by charge injection.  A bench deck (ideal
   elements live only there) gets one PWL current source ``Iinj`` that pushes small
   triangular charge packets q into a node, one at each of N_PHASES = 32 phases of the
   period, spaced ``spacing`` periods apart so that the amplitude disturbance of one has
   died away before the next.  The same deck with the same source at zero amplitude is the
   reference run: both runs have the same PWL breakpoints, so the simulator's time grid
   differs only where the waveform does.  The phase step of each packet is read from the
   rising zero crossings of the output against the reference's, averaged over ``n_read``
   periods just before the packet and just before the next one:
       dphi = -2 pi f (dt_after - dt_before),    g(phi) = dphi / q   [rad/C]
   (a crossing that comes later is a phase lag).  phi is the packet's centre against the
   reference's last rising crossing.  Linearity is shown by running the same packets at q/2:
   the steps must halve (``linearity``: the largest |g(q) - g(q/2)| over max |g(q)|).

2. The noise densities at frozen bias points along the cycle.  At each of the 32 phases the
   node voltages of the reference's settled waveform are clamped by ideal voltage sources
   and ngspice's ``.noise`` runs at the carrier frequency f0.  Each device's noise then
   flows into the clamps at its terminals; the clamp of node k absorbs exactly what an
   injection into node k would have delivered.  The deck's output is a noiseless B source
       v(sense) = sum_k g_k(phi) i(Vclamp_k)     [rad/s]
   so ngspice's per-device contributions (pts_per_summary 1) are directly each noise
   source's g^2 S_i(phi) with the correlation of its currents into several nodes kept
   (one source seen at a base and a collector adds with its sign).  A source behind an
   inductor (a winding's series loss) reaches the clamps through the winding's impedance
   at f0: its Norton equivalent there, 4kT R/|R + j w0 L|^2, is the tank's parallel loss.

3. Combined (Hajimiri-Lee 1998 eq. 21 with Gamma/q_max = g and one-sided densities):
       L(df) = 10 log10( sum_s mean_phi[ g(phi)^2 S_s(phi) ] / (2 (2 pi df)^2) )
   in the 1/f^2 region (100 kHz - 10 MHz here), with each source's share listed.

A packet on a node that recovers more slowly than ``spacing`` (vco_x's varactor gates: their
common mode decays with ~1 ns and moves the varactors' capacitance meanwhile) leaves part of
its phase step to be read with the next packet: the steps keep their sum, the phase they are
filed under smears.  The ISF's DC part is kept: it is how white noise on such a node turns
into frequency noise (the gates' DC-return resistors RG, the varactors' well resistance).

Left out: the 1/f^3 region (flicker noise's upconversion through the ISF's DC term; the
densities are taken at f0, where the kit's flicker terms are small); AM-to-PM conversion of
amplitude noise beyond what the ISF's own packets carry within ``spacing`` periods; the
noise densities' frequency dependence away from f0 (each source is taken white, at its
value at f0, over the harmonics of the ISF); noise of the bench's ideal supplies; the
correlation of one source with another (ngspice's device noise sources are independent).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import jinja2
import numpy as np

from . import measure, netlist, runs, tools

N_PHASES = 32
K_B = 1.380649e-23
TEMPLATES = Path(__file__).resolve().parent / "templates"


class NoOscillation(RuntimeError):
    """The circuit does not oscillate after its settling time: it has no phase noise
    figure (which fails a phase-noise row as 'not a valid figure')."""


# ------------------------------------------------------------------ injection and steps
def injection_line(node: str, centres, q: float, width: float, name: str = "Iinj",
                   ref: str = "0") -> str:
    """A PWL current source pushing a triangle of charge q (peak 2q/width, base ``width``)
    into ``node`` at each centre; q = 0 gives the reference's identical breakpoints."""
    pts = ["0 0"]
    for c in sorted(centres):
        pts += [f"{c - width / 2:.15e} 0", f"{c:.15e} {2 * q / width:.9e}", f"{c + width / 2:.15e} 0"]
    body = "\n+ ".join(" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6))
    # ngspice I n+ n-: the current leaves the source at n-, i.e. flows into ``node``
    return f"{name} {ref} {node} pwl(\n+ {body} )"


def _offsets(tc_ref: np.ndarray, tc_inj: np.ndarray, t0: float, t1: float) -> float:
    """Mean time offset of the injected run's rising crossings from the reference's, over
    the reference's crossings in [t0, t1]."""
    r = tc_ref[(tc_ref >= t0) & (tc_ref <= t1)]
    if len(r) == 0:
        raise ValueError(f"no reference crossings in [{t0:.4e}, {t1:.4e}]")
    j = np.clip(np.searchsorted(tc_inj, r), 1, len(tc_inj) - 1)
    near = np.where(abs(tc_inj[j] - r) < abs(tc_inj[j - 1] - r), tc_inj[j], tc_inj[j - 1])
    return float(np.mean(near - r))


def phase_steps(t_ref, v_ref, t_inj, v_inj, centres, period: float, n_read: int,
                guard: float) -> tuple[np.ndarray, np.ndarray]:
    """(phi, dphi) of each packet: phi in [0, 2 pi) against the reference's last rising
    crossing before the packet; dphi from the crossings' offset n_read periods before the
    packet (less ``guard``) against the same before the next packet (or the record's end)."""
    tc_ref, tc_inj = measure.crossings(t_ref, v_ref), measure.crossings(t_inj, v_inj)
    centres = np.sort(np.asarray(centres, float))
    ends = list(centres[1:]) + [min(t_ref[-1], t_inj[-1]) + guard]
    phi, dphi = [], []
    for c, nxt in zip(centres, ends):
        before = _offsets(tc_ref, tc_inj, c - guard - n_read * period, c - guard)
        after = _offsets(tc_ref, tc_inj, nxt - guard - n_read * period, nxt - guard)
        last = tc_ref[tc_ref <= c][-1]
        phi.append(2 * math.pi * ((c - last) / period % 1.0))
        dphi.append(-2 * math.pi * (after - before) / period)
    return np.array(phi), np.array(dphi)


def value_steps(t_ref, v_ref, t_inj, v_inj, centres, n_read_time: float,
                guard: float) -> np.ndarray:
    """The static counterpart of phase_steps (the validation against .noise): the step of
    the injected run's value over the reference's, averaged over n_read_time before each
    packet and before the next."""
    centres = np.sort(np.asarray(centres, float))
    ends = list(centres[1:]) + [min(t_ref[-1], t_inj[-1]) + guard]
    tg = np.linspace(0, min(t_ref[-1], t_inj[-1]), 200001)
    d = np.interp(tg, t_inj, v_inj) - np.interp(tg, t_ref, v_ref)

    def mean(a, b):
        m = (tg >= a) & (tg <= b)
        return float(np.mean(d[m]))
    return np.array([mean(nx - guard - n_read_time, nx - guard) - mean(c - guard - n_read_time, c - guard)
                     for c, nx in zip(centres, ends)])


# ------------------------------------------------------------------ runs
def _load(path: Path) -> np.ndarray:
    return np.loadtxt(path, skiprows=1, ndmin=2)


def run_deck(run_dir: Path, text: str, tstop: float | None = None,
             wave: str = "wave.txt") -> np.ndarray:
    """One deck in its own fresh folder; its wrdata file as columns (time first).  A run
    that fails or stops before tstop raises: no figure is read from half a transient."""
    run_dir = runs.fresh(run_dir)
    deck = run_dir / "deck.spice"
    deck.write_text(text)
    proc = runs.ngspice(deck)
    out = run_dir / wave
    if proc.returncode != 0 or not out.is_file() or out.stat().st_size == 0:
        raise RuntimeError(f"ngspice failed in {run_dir} (see its ngspice.log)")
    d = _load(out)
    # wrdata prints 9 digits: 1e-6 of tstop (22 fs at 22 ns) is below any timestep used here
    if tstop is not None and d[-1, 0] < tstop * (1 - 1e-6):
        raise RuntimeError(f"{run_dir}: the transient stopped at {d[-1, 0]:.4e} s of {tstop:.4e} s")
    return d


def schedule(t, v, t_settle: float, spacing: int, n_phases: int = N_PHASES) -> dict:
    """Packet centres from a settled pre-run: packet j at a rising crossing + (j spacing +
    j / n_phases) periods, j = 0 .. n_phases-1, and a lead-in packet one spacing before
    packet 0, at the phase of packet n_phases-1 (``lead``), whose step is not read.

    Why the lead-in: a node that recovers more slowly than ``spacing`` (vco_x's varactor
    gates) hands part of each packet's step on to the next packet's reading.  With the
    lead-in every read packet takes in what the one before it handed on and hands on its
    own, as on a circle of phases: the steps keep their mean and their shape (smoothed by
    the hand-on).  Without it packet 0 alone would lack that share, an artefact at one
    phase that the ISF's AC part (its harmonics, which weight the noise near f0) would
    count as real."""
    tc = measure.crossings(t, v)
    tc = tc[tc >= t_settle]
    if len(tc) < spacing + 4:
        raise NoOscillation("the pre-run does not oscillate after its settling time")
    period = float(np.mean(np.diff(tc[: min(len(tc), 50)])))
    start = tc[spacing + 2]
    centres = start + period * (np.arange(n_phases) * spacing + np.arange(n_phases) / n_phases)
    lead = start - period * (spacing + 1 / n_phases)
    # tstop on a 1 ps grid, so that the deck's figure and the one the run is held to agree
    tstop = math.ceil((centres[-1] + (spacing + 1) * period) / 1e-12) * 1e-12
    return {"period": period, "centres": centres, "lead": float(lead), "tstop": float(tstop)}


def isf(out: Path, render, nodes: list[str], q: dict, width_frac: float, spacing: int,
        n_read: int, t_settle: float, tstop_pre: float, halves: bool = True) -> dict:
    """The ISF of each node by charge injection (see the module text).

    render(inject: str, tstop: float) -> deck text that writes wave.txt with the time and
    the output (rising zero crossings) as its first two columns.  q: {node: charge [C]};
    each node runs at q and, with ``halves``, at q/2.  The pre-run (to tstop_pre, past
    t_settle) only gives the period the packets are placed by.  Returns {"period", "centres", "ref" (the reference's
    columns), "nodes": {node: {"phi", "g", "g_half", "linearity"}}}."""
    out = Path(out)
    pre = run_deck(out / "pre", render("", tstop_pre), tstop_pre)
    sch = schedule(pre[:, 0], pre[:, 1], t_settle, spacing)
    period, centres, tstop = sch["period"], sch["centres"], sch["tstop"]
    width = width_frac * period
    ks = (1, 2) if halves else (1,)
    jobs = [("ref", None, 0.0)] + [(f"{n}_q{k}", n, q[n] / k) for n in nodes for k in ks]

    def one(job):
        name, node, qq = job
        line = injection_line(node or nodes[0], [sch["lead"], *centres], qq, width)
        return name, run_deck(out / re.sub(r"[^\w.]", "_", name), render(line, tstop), tstop)
    waves = dict(runs.parallel(one, jobs))
    ref = waves["ref"]
    res = {"period": period, "centres": centres.tolist(), "width": width, "tstop": tstop,
           "ref": ref, "nodes": {}}
    for n in nodes:
        g = {}
        for k in ks:
            w = waves[f"{n}_q{k}"]
            phi, dphi = phase_steps(ref[:, 0], ref[:, 1], w[:, 0], w[:, 1], centres, period,
                                    n_read, guard=2 * width)
            g[k] = dphi / (q[n] / k)
        lin = float(np.max(abs(g[1] - g[2])) / np.max(abs(g[1]))) if halves else None
        res["nodes"][n] = {"phi": phi, "g": g[1], "g_half": g.get(2), "linearity": lin, "q": q[n]}
    return res


def sample_at_phases(t, cols, t_first: float, period: float, phi) -> np.ndarray:
    """The reference's columns at t_first + phi/(2 pi) period (t_first: a rising crossing
    of a settled period); rows by phase."""
    ts = t_first + np.asarray(phi) / (2 * math.pi) * period
    return np.array([[np.interp(x, t, c) for c in cols] for x in ts])


# ------------------------------------------------------------------ noise at frozen bias
def parse_noise(log_text: str) -> dict:
    """ngspice's noise1 vectors printed by `print all` (densities in V/sqrt(Hz)) squared:
    {name: V^2/Hz}."""
    out = {}
    for m in re.finditer(r"^(onoise_\S+|inoise_spectrum)\s*=\s*(\S+)", log_text, re.M):
        out[m.group(1)] = float(m.group(2)) ** 2
    if "onoise_spectrum" not in out:
        raise RuntimeError("no onoise_spectrum in the noise run's output")
    return out


def contributions(vecs: dict) -> dict:
    """Per noise source (the finest names ngspice gives: a device's total onoise_<dev> is
    left out where its parts onoise_<dev>_<part> are listed), each g^2 S; their sum is
    checked against onoise_spectrum."""
    names = [k for k in vecs if k.startswith("onoise_") and k != "onoise_spectrum"]
    parts = {k.removeprefix("onoise_"): v for k, v in vecs.items() if k in names
             and not any(o != k and o.startswith(k + "_") for o in names)}
    tot = vecs["onoise_spectrum"]
    # ngspice prints 7 digits: the squares of many rounded parts add up to ~1e-5 of the total
    if tot > 0 and abs(sum(parts.values()) - tot) > 1e-4 * tot:
        raise RuntimeError(f"the noise sources' parts ({sum(parts.values()):.6e}) do not add up "
                           f"to onoise_spectrum ({tot:.6e})")
    return parts


def clamp_lines(volts: dict) -> tuple[str, dict]:
    """Ideal voltage sources holding each node at its frozen value; {node: source name}.
    Also the noise analysis's input source Vnin (ngspice wants one with an ac value; its
    node touches nothing else, and its resistor is noiseless)."""
    names = {n: f"Vclamp{i}" for i, n in enumerate(volts)}
    lines = [f"{names[n]} {n} 0 dc {v:.12e}" for n, v in volts.items()]
    lines += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1 noisy=0"]
    return "\n".join(lines), names


def sense_line(weights: dict, names: dict, node: str = "sense") -> str:
    """v(node) = sum_k g_k i(Vclamp_k): the ISF-weighted current into the clamps [rad/s].
    ngspice's i(V) is the current into the clamp's + terminal, i.e. what the circuit
    pushes into node k: the same sense as an injection into k."""
    terms = " + ".join(f"({w:.12e})*i({names[n]})" for n, w in weights.items())
    return f"B{node} {node} 0 V = {terms}"


# The three .noise analyses of each frozen phase (see split_dc): the whole ISF at the
# carrier, and its DC part c0 (the mean over the phases) at the carrier and at F_LOW.
ANALYSES = (("full", "sense", "f0"), ("dc_f0", "sense0", "f0"), ("dc_low", "sense0", "f_low"))
F_LOW = 1e6       # Hz: the DC part's noise taken at row 2's offset, inside the 1/f^2 region


def noise_control(f0: float, f_low: float = F_LOW) -> str:
    """The control lines of a frozen deck: the three analyses, each's vectors printed after
    a marker line that parse_sections splits on."""
    fr = {"f0": f0, "f_low": f_low}
    out = []
    for label, node, f in ANALYSES:
        out += [f"noise v({node}) Vnin lin 1 {fr[f]:.12e} {fr[f]:.12e} 1", f"echo @@ {label}", "print all"]
    return "\n".join(out)


def parse_sections(log_text: str) -> dict:
    """{analysis label: parse_noise of its section} of a frozen deck's log."""
    parts = re.split(r"^@@ (\w+)\s*$", log_text, flags=re.M)
    got = {parts[k]: contributions(parse_noise(parts[k + 1])) for k in range(1, len(parts) - 1, 2)}
    missing = [a[0] for a in ANALYSES if a[0] not in got]
    if missing:
        raise RuntimeError(f"the frozen deck's log lacks the analyses {', '.join(missing)}")
    return got


def split_dc(sections: list[dict]) -> dict:
    """Each source's density in the phase's derivative, with the ISF's DC part taken where
    it acts.  The ISF's harmonics c_n pick each source's Norton current near n f0 (Hajimiri-
    Lee eq. 8-10): c0 its content near DC, the rest near f0, 2 f0, ...  A .noise at f0 with
    the whole ISF weights every harmonic with the density at f0 -- wrong for a source that
    reaches the clamps only through a capacitor (a varactor's channel and end resistances,
    a junction's series resistance): at f0 its current is large, near DC it is nil, and a
    node whose ISF is mostly DC (the varactor gates, the bases) would count it in full.  So
    per source, averaged over the phases:
        S = [mean full(g, f0) - mean dc_f0(c0, f0)]  +  mean dc_low(c0, F_LOW)
    the first bracket the harmonics n >= 1 at f0 (exact for a stationary source, whose
    cross terms with the DC part average to zero), the second the DC part at F_LOW.  For a
    white source straight into a node (a resistor to ground, shot noise) the DC terms
    cancel and S is the whole-ISF figure.  Returns {source: {"ac", "dc", "total", "full"}},
    "full" the uncorrected whole-ISF figure; an AC part below zero (a cyclostationary
    source's cross term) counts zero in the total and stays visible in "ac"."""
    mean = {a[0]: combine([sec[a[0]] for sec in sections]) for a in ANALYSES}
    out = {}
    for k in sorted(set().union(*mean.values())):
        full, d0, dl = (mean[a].get(k, 0.0) for a in ("full", "dc_f0", "dc_low"))
        out[k] = {"ac": full - d0, "dc": dl, "total": max(full - d0, 0.0) + dl, "full": full}
    return out


def frozen_noise(out: Path, render_noise, volts_by_phase, g_by_phase, f0: float) -> list[dict]:
    """The .noise analyses of ANALYSES at each phase: render_noise(clamps, sense, control)
    -> deck text that holds the DUT, the two lines given (the clamps; the sense sources
    v(sense) with the phase's ISF and v(sense0) with its DC part, the mean of g_by_phase
    over the phases) and the control lines given.  volts_by_phase: [{node: V}];
    g_by_phase: [{node: g}].  Returns, per phase, {analysis: {source: g^2 S}}
    [rad^2/s^2/Hz]; split_dc puts them together."""
    out = Path(out)
    c0 = {n: float(np.mean([g[n] for g in g_by_phase])) for n in g_by_phase[0]}
    control = noise_control(f0)

    def one(j):
        clamps, names = clamp_lines(volts_by_phase[j])
        sense = sense_line(g_by_phase[j], names) + "\n" + sense_line(c0, names, "sense0")
        text = render_noise(clamps, sense, control)
        d = runs.fresh(out / f"ph{j:02d}")
        (d / "deck.spice").write_text(text)
        proc = runs.ngspice(d / "deck.spice")
        log = (d / "ngspice.log").read_text()
        if proc.returncode != 0:
            raise RuntimeError(f"ngspice failed in {d} (see its ngspice.log)")
        return parse_sections(log)
    return runs.parallel(one, range(len(volts_by_phase)))


# ------------------------------------------------------------------ combination
def combine(per_phase: list[dict]) -> dict:
    """{source: mean over the phases of g^2 S} [rad^2/s^2/Hz] (a source missing at a phase
    counts zero there); the sum is the white density of d(phi)/dt."""
    names = sorted({k for p in per_phase for k in p})
    return {k: float(np.mean([p.get(k, 0.0) for p in per_phase])) for k in names}


def l_dbc(total: float, df) -> np.ndarray | float:
    """L(df) = 10 log10(total / (2 (2 pi df)^2)), dBc/Hz; total = sum of mean g^2 S."""
    return 10 * np.log10(total / (2 * (2 * math.pi * np.asarray(df, float)) ** 2))


def fom(l: float, f0: float, f_off: float, p_dc: float) -> float:
    """Padovan eq. (3.16) (reference line 1529): FOM = L(f_off) - 10 log10[(1/P_DC)(f0/f_off)^2],
    P_DC in mW."""
    return float(l - 10 * math.log10((1e-3 / p_dc) * (f0 / f_off) ** 2))


def render(template: str, **kw) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(TEMPLATES)]),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(**kw)


# ------------------------------------------------------------------ brute force (trnoise)
def phase_record(t, v) -> tuple[np.ndarray, float]:
    """Excess phase at each rising crossing against the record's own mean frequency
    (least-squares line through crossing time vs index): phi_n = -2 pi f (t_n - line_n),
    sampled at the mean frequency f.  Returns (phi, f)."""
    tc = measure.crossings(t, v)
    n = np.arange(len(tc))
    a, b = np.polyfit(n, tc, 1)
    f = 1.0 / a
    return -2 * math.pi * f * (tc - (a * n + b)), f


def dphidt_psd(phi: np.ndarray, fs: float, nseg: int) -> tuple[np.ndarray, np.ndarray]:
    """One-sided PSD of d(phi)/dt [rad^2/s^2/Hz] from phase samples at rate fs: the first
    difference (white for a 1/f^2 phase, so no window leakage from the random walk) by
    Welch (Hann, nseg segments, half overlap), divided back by |1 - exp(-j 2 pi f/fs)|^2
    and multiplied by (2 pi f)^2."""
    from scipy.signal import welch
    d = np.diff(phi)
    nper = len(d) // ((nseg + 1) // 2) if nseg > 1 else len(d)
    f, p = welch(d, fs=fs, window="hann", nperseg=min(nper, len(d)), detrend="constant")
    f, p = f[1:], p[1:]
    return f, p / (2 * np.sin(np.pi * f / fs)) ** 2 * (2 * np.pi * f) ** 2


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """An ngspice binary raw file of a real transient: (variable names, rows x columns)."""
    blob = Path(path).read_bytes()
    head_end = blob.index(b"Binary:\n") + len(b"Binary:\n")
    head = blob[:head_end].decode("latin-1").splitlines()
    nvar = int(next(h for h in head if h.startswith("No. Variables:")).split(":")[1])
    npts = int(next(h for h in head if h.startswith("No. Points:")).split(":")[1])
    i = head.index("Variables:")
    names = [head[i + 1 + k].split()[1] for k in range(nvar)]
    data = np.frombuffer(blob[head_end:head_end + 8 * nvar * npts], dtype="<f8")
    return names, data.reshape(npts, nvar)


# ------------------------------------------------------------------ the 2 GHz validation
def osc2g() -> dict:
    """The validation oscillator (templates/pn_osc2g.spice.j2), scaled to 2 GHz: L 1 nH and
    the C that resonates with it, Q 10, small-signal loop gain G R = 3 so it starts within a
    few ns, and a current limit of 4 mA (amplitude ~(4/pi) I0 R ~ 0.62 V).  The noise is far
    above the tank's own thermal noise (4kT/R ~ 1.3e-22 A^2/Hz) so that the phase noise at
    1-10 MHz stands ~100 dB over the integrator's numerical floor, yet each packet of noise
    moves the phase by far less than a radian (the ISF's small-signal premise; the phase
    itself wanders ~2 rad over 10 us, which the ISF, periodic in phi, does not mind):
    na1 = 1 mA, na2 = 3 mA at NT = 5 ps: 2 NA^2 NT = 1e-17 and 9e-17 A^2/Hz.  The
    cyclostationary source is made large and put near the peak, where g is small, so that
    leaving its modulation out (stationary_total) would miss by ~2 dB."""
    f0, l = 2e9, 1e-9
    c = 1 / ((2 * math.pi * f0) ** 2 * l)
    r = 10 * 2 * math.pi * f0 * l
    return dict(f0=f0, l=l, c=c, r=r, gm=3 / r, i0=4e-3, na1=1e-3, na2=3e-3, nt=5e-12,
                va=0.4, vw=0.05, v_start=0.05)


OSC2G_ISF = dict(q=20e-15,          # C: 0.5 % of the tank's peak charge C V0 ~ 3.9 pC
                 width_frac=0.02,   # the packet's base, 2 % of the period (7 degrees)
                 spacing=40,        # periods between packets: the amplitude's recovery
                                    # (tau ~ 2Q/w0 ~ 1.6 ns, ~3 periods) 13 times over
                 n_read=5, t_settle=20e-9, tmax_frac=1 / 200)
LINEARITY_TOL = 0.03  # |g(q) - g(q/2)| over max|g|: the packets' second-order phase step and
                      # the reading's numerical floor measured 1.2-2.8 % from 10 to 40 fC


def alpha2g(v, p: dict):
    """The cyclostationary source's modulation at the tank voltage v (as the deck's Bn2)."""
    return 0.5 * (1 + np.tanh((np.asarray(v) - p["va"]) / p["vw"]))


def isf_2g(out: Path, p: dict | None = None) -> dict:
    """ISF of the 2 GHz oscillator's tank node by injection (32 phases, q and q/2), and the
    prediction from the known densities: S1 = 2 na1^2 nt (stationary), S2(phi) =
    2 na2^2 nt alpha(v(phi))^2 (cyclostationary, alpha at the reference's voltage)."""
    p = p or osc2g()
    s = OSC2G_ISF
    period = 1 / p["f0"]
    tmax = s["tmax_frac"] * period

    def rend(inj, tstop):
        return render("pn_osc2g.spice.j2", noise=False, inject=inj, tstop=tstop, tmax=tmax, seed=0, **p)
    r = isf(out, rend, ["x"], {"x": s["q"]}, s["width_frac"], s["spacing"], s["n_read"],
            s["t_settle"], s["t_settle"] + 60 * period)
    n = r["nodes"]["x"]
    ref = r["ref"]
    tc = measure.crossings(ref[:, 0], ref[:, 1])
    t_first = tc[tc >= s["t_settle"]][0]
    v = sample_at_phases(ref[:, 0], [ref[:, 1]], t_first, r["period"], n["phi"])[:, 0]
    s1 = 2 * p["na1"] ** 2 * p["nt"]
    s2 = 2 * p["na2"] ** 2 * p["nt"] * alpha2g(v, p) ** 2
    per = {"In1": float(np.mean(n["g"] ** 2 * s1)), "Bn2": float(np.mean(n["g"] ** 2 * s2))}
    return {"isf": n, "period": r["period"], "v_phi": v, "contrib": per,
            "total": sum(per.values()), "stationary_total": float(np.mean(n["g"] ** 2) * (s1 + np.mean(s2)))}


def noise_samples(seed: int, n: int, p: dict) -> tuple[np.ndarray, np.ndarray]:
    """The two sources' Gaussian samples (rms na1, na2), n each, from one fixed seed."""
    rng = np.random.default_rng(seed)
    return rng.standard_normal(n) * p["na1"], rng.standard_normal(n) * p["na2"]


def trnoise_2g(out: Path, seeds, t_record: float, p: dict | None = None,
               source: str = "file") -> dict:
    """Brute force: one noise transient per seed (t_settle + t_record, tmax = NT), the
    excess phase at each rising crossing, and the one-sided PSD of d(phi)/dt averaged over
    the runs (Welch, 4 segments per run).  L(df) = S_phi/2 = S_dphidt / (2 (2 pi df)^2).

    source "file": trnoise's process (Gaussian samples every NT, linearly interpolated) with
    numpy's samples from the fixed seed, read by XSPICE filesource -- ngspice 45's trnoise
    cannot be seeded here: with `setseed N` (also followed by `reset` or `mc_source`),
    `set rndseed=N` in .spiceinit, `.option seed=N` or `ngspice -D rndseed=N`, two runs of
    the same deck and seed gave different noise.  source "trnoise": ngspice's own generator,
    not reproducible (kept to show it gives the same figures)."""
    p = p or osc2g()
    ts = OSC2G_ISF["t_settle"]
    tstop = ts + t_record
    if source not in ("file", "trnoise"):
        raise ValueError(f"source must be file or trnoise, not {source!r}")

    def one(seed):
        text = render("pn_osc2g.spice.j2", noise=source, inject="", tstop=tstop, tmax=p["nt"],
                      seed=int(seed), **p).replace("wrdata wave.txt v(x)",
                                                    "set filetype=binary\nwrite wave.raw v(x)")
        d = runs.fresh(Path(out) / f"seed{seed}")
        if source == "file":
            n = int(math.ceil(tstop / p["nt"])) + 2
            t = np.arange(n) * p["nt"]
            for name, v in zip(("n1", "nz"), noise_samples(int(seed), n, p)):
                np.savetxt(d / f"{name}.txt", np.c_[t, v], fmt="%.6e")
        (d / "deck.spice").write_text(text)
        proc = runs.ngspice(d / "deck.spice")
        if proc.returncode != 0 or not (d / "wave.raw").is_file():
            raise RuntimeError(f"ngspice failed in {d}")
        if "error" in (d / "ngspice.log").read_text().lower():
            raise RuntimeError(f"{d}: ngspice reported an error (see its ngspice.log)")
        _, a = read_raw(d / "wave.raw")
        if a[-1, 0] < tstop * (1 - 1e-6):
            raise RuntimeError(f"{d}: the transient stopped at {a[-1, 0]:.4e} s")
        m = a[:, 0] >= ts
        phi, f = phase_record(a[m, 0], a[m, 1])
        fr, s = dphidt_psd(phi, f, 4)
        return fr, s, f, float(np.ptp(phi))
    res = runs.parallel(one, list(seeds))
    n = min(len(r[0]) for r in res)
    return {"f": res[0][0][:n], "s": np.mean([r[1][:n] for r in res], axis=0),
            "f0": [r[2] for r in res], "phase_span": [r[3] for r in res], "runs": len(res)}


def band_l(f, s, df: float, ratio: float = 2.0) -> float:
    """L at df from a d(phi)/dt PSD: its mean over [df/sqrt(ratio), df sqrt(ratio)] (white in
    the 1/f^2 region), as dBc/Hz at df."""
    m = (f >= df / math.sqrt(ratio)) & (f <= df * math.sqrt(ratio))
    if m.sum() < 2:
        raise ValueError(f"fewer than 2 PSD bins around {df:g} Hz: the record is too short")
    return float(l_dbc(float(np.mean(s[m])), df))


# ------------------------------------------------------------------ the static case
STATIC = dict(r=1e9, c=1e-12, ib=0.3e-9,   # R C = 1 ms: the step stays; v(x) = 0.3 V
              q=1e-15,                     # C: a 1 mV step on 1 pF
              tmax=1e-12, n_packets=4, spacing=1e-9, width=10e-12,
              f0=1e9,                      # Hz: the 'carrier' of the frozen .noise
              rs=10.0, cs=10e-15)          # the series form's branch: Rs Cs = 0.1 ps; at 10 MHz
                                           # its white part is 5e-3 of R1's 1/f^2 density


def static_chain(out: Path, offsets, p: dict | None = None, two: bool = False,
                 series: bool = False) -> dict:
    """The whole chain on the static case (templates/pn_static.spice.j2): injection of q
    at a few instants (the same PWL source and reference run as the oscillator's), the
    steps read (value_steps), g = step/q, the nodes clamped at their bias and .noise at f0
    with v(sense) = sum_k g_k i(Vclamp_k) (frozen_noise), combine, and L at each offset;
    beside it, ngspice's own .noise of the unclamped circuit at the offsets, as
    10 log10(S_v/2).  ``two``: the two-node form (a resistor between two such nodes, the
    output their difference), where one source enters two nodes with opposite signs.
    ``series``: the one-node form with a series Rs + Cs branch to ground, a source that
    reaches the clamp only through a capacitor (split_dc must drop it at f0)."""
    p = {**STATIC, **(p or {})}
    out = Path(out)
    centres = p["spacing"] * (1 + np.arange(p["n_packets"]))
    tstop = p["spacing"] * (p["n_packets"] + 1)
    if two and series:
        raise ValueError("the series form is a one-node form")
    kw = {k: p[k] for k in ("r", "c", "ib", "rs", "cs")} | {"two": two, "series": series}
    nodes = ["x", "y"] if two else ["x"]

    def rend(inj):
        return render("pn_static.spice.j2", mode="tran", inject=inj, tstop=tstop, tmax=p["tmax"], **kw)
    jobs = {"ref": injection_line("x", centres, 0.0, p["width"])}
    jobs |= {n: injection_line(n, centres, p["q"], p["width"]) for n in nodes}
    w = dict(runs.parallel(lambda k: (k, run_deck(out / k, rend(jobs[k]), tstop)), list(jobs)))
    g = {n: value_steps(w["ref"][:, 0], w["ref"][:, 1], w[n][:, 0], w[n][:, 1], centres,
                        p["spacing"] / 4, guard=2 * p["width"]) / p["q"] for n in nodes}
    # the bias of each node: the reference holds only the output, so the DC solution
    vb = {"x": p["ib"] * p["r"] * (2 / 3 if two else 1), "y": p["ib"] * p["r"] / 3}
    per = frozen_noise(out / "frozen", lambda cl, se, ctl: render(
        "pn_static.spice.j2", mode="frozen", clamps=cl, sense=se, control=ctl, **kw),
        [{n: vb[n] for n in nodes}], [{n: float(np.mean(g[n])) for n in nodes}], p["f0"])
    parts = split_dc(per)
    contrib = {k: v["total"] for k, v in parts.items()}
    total = sum(contrib.values())
    d = runs.fresh(out / "ac")
    (d / "deck.spice").write_text(render("pn_static.spice.j2", mode="ac", f_lo=min(offsets),
                                         f_hi=max(offsets), **kw))
    if runs.ngspice(d / "deck.spice").returncode != 0:
        raise RuntimeError(f"ngspice failed in {d}")
    rows = [ln.split() for ln in (d / "onoise.txt").read_text().splitlines()]
    nz = np.array([[float(r[1]), float(r[2])] for r in rows if len(r) == 3 and r[0].isdigit()])
    ref = {float(f): float(10 * np.log10(v ** 2 / 2)) for f, v in nz}
    return {"g": {n: v.tolist() for n, v in g.items()}, "g_expected": 1 / p["c"],
            "contrib": contrib, "total": total, "parts": parts,
            "total_full": sum(v["full"] for v in parts.values()),
            "chain": {float(f): float(l_dbc(total, f)) for f in offsets},
            "noise": {float(f): ref[min(ref, key=lambda x: abs(np.log(x / f)))] for f in offsets}}


# ------------------------------------------------------------------ validation forms and gates
TRNOISE_TOL_DB = 3.0      # the brief: the ISF prediction and the trnoise transient agree within 3 dB
STATIC_TOL_DB = 0.1       # the static chain against ngspice's .noise: the integrator form leaves out
                          # (1/(2 pi R C df))^2 ~ 3e-12 at 100 kHz; what is left is the step reading
                          # (1e-4 seen); 0.1 dB is a 2.3 % error in the density, 2x C gives 6 dB
VAL2G = {
    # CI: four fixed-seed runs of 10 us (2e4 periods, ~2 min on 4 cores), offsets where a
    # 10 us record holds enough Welch bins in a 2:1 band (~60 at 1 MHz: +-0.6 dB)
    "short": dict(seeds=[1, 2, 3, 4], t_record=10e-6, offsets=[1e6, 3e6, 10e6]),
    # make pnval: eight runs of 40 us (~15 min on 6 cores), down to 300 kHz
    "full": dict(seeds=[1, 2, 3, 4, 5, 6, 7, 8], t_record=40e-6, offsets=[0.3e6, 1e6, 3e6, 10e6]),
}


def within(value: float, ref: float, tol: float) -> bool:
    """The gate of both validations: |value - ref| <= tol (dB)."""
    return abs(value - ref) <= tol


def validate_2g(out: Path, form: str = "short") -> dict:
    """ISF prediction (injection + known densities) against the trnoise transient."""
    if form not in VAL2G:
        raise ValueError(f"form must be one of {', '.join(VAL2G)}, not {form!r}")
    v = VAL2G[form]
    out = Path(out)
    i = isf_2g(out / "isf")
    b = trnoise_2g(out / "trnoise", v["seeds"], v["t_record"])
    rows = []
    for df in v["offsets"]:
        pred, brute = float(l_dbc(i["total"], df)), band_l(b["f"], b["s"], df)
        rows.append({"df": df, "isf": pred, "trnoise": brute, "diff": pred - brute,
                     "ok": within(pred, brute, TRNOISE_TOL_DB)})
    n = i["isf"]
    return {"form": form, "rows": rows, "ok": all(r["ok"] for r in rows),
            "linearity": n["linearity"], "linearity_ok": n["linearity"] <= LINEARITY_TOL,
            "contrib": i["contrib"], "total": i["total"], "stationary_total": i["stationary_total"],
            "phi": n["phi"].tolist(), "g": n["g"].tolist(), "g_half": n["g_half"].tolist(),
            "v_phi": i["v_phi"].tolist(), "period": i["period"], "runs": b["runs"],
            "t_record": v["t_record"], "phase_span": b["phase_span"]}


# ------------------------------------------------------------------ vco_x
THESIS_PN = -137.0        # dBc/Hz at 1 MHz (Padovan 2016): compared only, never a pass mark
VARIANTS = {"x": "vco_x"}
# The noise-carrying nodes of vco_x (found in the DUT netlist by vco_nodes): the collectors,
# the pair's bases (collector and base shot noise, base resistance, Rb), the emitter node
# (the tail's drain noise), the varactor gates (RG) and the mirror's gate (the mirror's and
# its reference resistor's noise).  The transformer's loss resistors sit inside its model,
# behind its windings: they reach the clamps on OUTP/OUTN/VG1/VG2 through the windings'
# impedance at f0 (the Norton form, module text).  Left out: the bench's ideal supplies
# (VCC, VB, VTUNE, EN are sources here; their noise belongs to the next block).
NODES = ["OUTP", "OUTN", "B1", "B2", "E", "VG1", "VG2", "G"]
# the differential pair's mirror image: side 2's ISF is side 1's half a period later
MIRROR = {"OUTN": "OUTP", "B2": "B1", "VG2": "VG1"}
# charge per packet (C): ~0.5 % of each node's charge swing (C_node x swing: collectors
# ~0.4 pF x 0.4 V, bases ~0.15 pF x 0.15 V, gates ~0.3 pF x 0.3 V); the emitter and the
# mirror gate barely swing (Ctail, the mirror's gate cap) and get larger packets so their
# small steps stand over the reading's floor
VCO_Q = {"OUTP": 1e-15, "OUTN": 1e-15, "B1": 0.2e-15, "B2": 0.2e-15, "VG1": 0.5e-15,
         "VG2": 0.5e-15, "E": 5e-15, "G": 5e-15}
FORMS = {
    # CI: the mirror image for side 2, q only, 10 periods between packets
    "short": dict(nodes=["OUTP", "B1", "E", "VG1", "G"], halves=False, spacing=10),
    # make pn: every node injected, q and q/2, 20 periods between packets
    "full": dict(nodes=NODES, halves=True, spacing=20),
}
VCO_ISF = dict(width_frac=0.02, n_read=4, t_settle=6e-9,
               tmax=None)     # None: the bench's tmax (spec [bench.vco_x], the npn13G2 trap)
OFFSETS = (1e6, 10e6)         # Hz: rows 2 and 7


def _netlist_instances(dut: Path, paths: bool = False) -> list[tuple]:
    """(model, nodes as the bench names them) of every kit instance under vco_x (with its
    instance path first when ``paths``), as blocks/vco_x/bench.base_nodes walks them."""
    ports = ["vcc", "gnd", "outp", "outn", "vtune", "vb", "en"]
    found = netlist.kit_instances(dut, "vco_x", ports)
    return found if paths else [(model, nodes) for _, model, nodes in found]


def vco_nodes(dut: Path) -> dict:
    """{NODES name: the bench's node name} in the DUT netlist (pre-layout x1.b1 ...,
    post-layout the extracted nets)."""
    inst = _netlist_instances(dut)
    out = {"OUTP": "outp", "OUTN": "outn"}
    for model, n in inst:
        if model == "npn13g2" and n[0] in ("outp", "outn"):
            out.setdefault("B1" if n[0] == "outp" else "B2", n[1])
            out.setdefault("E", n[2])
        elif model == "sg13_hv_svaricap":
            out.setdefault("VG1", n[0])
            out.setdefault("VG2", n[2])
    for model, n in inst:
        if model == "sg13_lv_nmos" and out.get("E") in (n[0], n[2]):
            out.setdefault("G", n[1])
    missing = [k for k in NODES if k not in out]
    if missing:
        raise ValueError(f"{dut}: cannot find the node(s) {', '.join(missing)} of vco_x")
    return out


def _tb(dut: Path, corner: str, vtune: float, mode: str, **kw) -> str:
    from blocks.vco_x import bench            # the bench's conditions (spec [bench.vco_x])
    from . import corners
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(bench.HERE)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("tb_pn.spice.j2").render(
        mode=mode, corner=corners.get(corner), temp=bench.TEMP, vcc=bench.VCC,
        vb=bench.LIM["vb"], vtune=vtune, t_en=bench.LIM["t_en"], dut=str(dut), **kw)


def group(contrib: dict, models: dict | None = None) -> dict:
    """Each source's share summed by the instance it belongs to: the name's path between the
    device letter and the element (q.x1.xq1a.qnpn13g2_ic -> xq1a, r.x1.xl1.rpa_thermal ->
    xl1; post-layout x1.xpex.x$22 -> xpex.x$22), labelled with the kit model where
    ``models`` ({path: model}) knows it (post-layout names say nothing else)."""
    out = {}
    for k, v in contrib.items():
        parts = k.split(".")
        path = ".".join(parts[1:-1]) if len(parts) > 2 else k
        key = path.removeprefix("x1.")
        if models and path in models:
            key = f"{key} ({models[path]})"
        out[key] = out.get(key, 0.0) + v
    return dict(sorted(out.items(), key=lambda kv: -kv[1]))


def instance_models(dut: Path) -> dict:
    """{instance path (x1.xpex.x$22): 'model node1 node2 ...'} of the kit devices."""
    return {path: f"{model} {' '.join(nodes[:3])}" for path, model, nodes in _netlist_instances(dut, True)}


def vco_point(out: Path, dut: Path, corner: str, vtune: float, form: str) -> dict:
    """One VTUNE end: ISF of the nodes (the form's), noise at 32 frozen bias points, L."""
    from blocks.vco_x import bench
    fm = FORMS[form]
    nodes = vco_nodes(dut)
    tmax = VCO_ISF["tmax"] or bench.LIM["tmax"]
    names = [nodes[k] for k in NODES]

    def rend(inj, tstop):
        return _tb(dut, corner, vtune, "tran", inject=inj, tstop=tstop, tmax=tmax, nodes=names)
    t0 = VCO_ISF["t_settle"]
    try:
        r = isf(out / "isf", rend, [nodes[k] for k in fm["nodes"]],
                {nodes[k]: VCO_Q[k] for k in fm["nodes"]}, VCO_ISF["width_frac"], fm["spacing"],
                VCO_ISF["n_read"], t0, t0 + 2e-9, halves=fm["halves"])
    except NoOscillation as exc:
        # no figure: the phase-noise rows fail at this point as 'not a valid figure'
        return {"vtune": vtune, "corner": corner, "temp": bench.TEMP, "freq": None,
                "error": str(exc), "L": {str(f): None for f in OFFSETS},
                "fom": {str(f): None for f in OFFSETS}}
    period = r["period"]

    def every_node(key: str) -> dict:
        """{NODES name: g} from the injected nodes' steps (key "g" or "g_half"), the side
        not injected as its mirror image: g_k(phi_j) = g_src(phi_{j+16})."""
        out = {k: np.asarray(r["nodes"][nodes[k]][key]) for k in fm["nodes"]}
        for k, src in MIRROR.items():
            out.setdefault(k, np.roll(out[src], -N_PHASES // 2))
        return out

    g = every_node("g")
    phi = r["nodes"][nodes[fm["nodes"][0]]]["phi"]
    ref = r["ref"]
    tc = measure.crossings(ref[:, 0], ref[:, 1])
    t_first = tc[tc >= t0][0]
    vals = sample_at_phases(ref[:, 0], [ref[:, 2 + i] for i in range(len(names))], t_first, period, phi)
    volts = [{names[i]: float(vals[j, i]) for i in range(len(names))} for j in range(N_PHASES)]

    def noise(sub: str, gk: dict) -> dict:
        """split_dc of the frozen .noise runs with the ISF gk on every node."""
        weights = [{nodes[k]: float(gk[k][j]) for k in NODES} for j in range(N_PHASES)]
        return split_dc(frozen_noise(out / sub, lambda cl, se, ctl: _tb(
            dut, corner, vtune, "frozen", clamps=cl, sense=se, control=ctl), volts, weights, 1 / period))

    parts = noise("noise", g)
    contrib = {k: v["total"] for k, v in parts.items()}
    total = sum(contrib.values())
    total_full = sum(v["full"] for v in parts.values())
    lin = {k: r["nodes"][nodes[k]]["linearity"] for k in fm["nodes"]}
    l_half = None
    if fm["halves"]:
        # the linearity in what L is made of: the whole chain again with the q/2 steps
        half = sum(v["total"] for v in noise("noise_half", every_node("g_half")).values())
        l_half = {str(f): float(l_dbc(half, f)) for f in OFFSETS}
    # the core's current (I(VCC) + I(EN), row 3's) over the settled record of the reference
    i_core = measure.average(ref[:, 0], ref[:, -2], t_first) + measure.average(ref[:, 0], ref[:, -1], t_first)
    L = {str(f): float(l_dbc(total, f)) for f in OFFSETS}
    return {"vtune": vtune, "corner": corner, "temp": bench.TEMP, "freq": 1 / period, "total": total,
            "L": L, "i_core": i_core, "p_dc": bench.VCC * i_core,
            "fom": {f: fom(v, 1 / period, float(f), bench.VCC * i_core) for f, v in L.items()},
            "contrib": contrib, "parts": parts,
            # the whole ISF at f0 for every source (without split_dc), for comparison
            "L_full": {str(f): float(l_dbc(total_full, f)) for f in OFFSETS},
            "by_instance": group(contrib, instance_models(dut) if "xpex" in str(contrib) else None),
            "linearity": lin, "L_half": l_half,
            "g": {k: v.tolist() for k, v in g.items()}, "phi": np.asarray(phi).tolist(),
            "volts": volts}


# ------------------------------------------------------------------ the benchmark (make pnbench)
BENCH_DB = 0.5        # dB: the confidence both sides are held to (1 sigma of the brute force's
                      # L at 1 MHz; the ISF's own spread, q against q/2, is of this order)
BENCH_SAMPLE = 2e-9   # s of noise transient after the settling time, timed for its CPU rate


def brute_force_record(db: float = BENCH_DB, df: float = 1e6, ratio: float = 2.0) -> float:
    """The record (s) a brute-force noise transient needs for a 1-sigma error of ``db`` in
    L at df: a periodogram's bins are independent chi-square(2) estimates (relative sigma 1
    each), so K bins averaged in the band [df/sqrt(ratio), df sqrt(ratio)] (as band_l) give
    1/sqrt(K): K = 1/(10^(db/10) - 1)^2, and a record T holds band x T of them."""
    k = 1.0 / (10 ** (db / 10) - 1) ** 2
    return k / (df * (math.sqrt(ratio) - 1 / math.sqrt(ratio)))


def _child_cpu() -> float:
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def benchmark(out: Path, dut: Path | None, corner: str = "tt") -> dict:
    """ISF phase noise of one corner (short form, both VTUNE ends) against the brute force at
    equal confidence, in CPU seconds of ngspice measured in this run: the ISF's runs as they
    run; the brute force as its CPU rate (a noise transient of vco_x at VTUNE 0 -- the bench's
    tmax, white current noise at both collectors -- timed over t_settle + BENCH_SAMPLE) times
    the record brute_force_record() asks for, per VTUNE end.  Runs one at a time (DELTATANK_JOBS
    is not changed: the CPU is summed, not the wall time)."""
    from blocks.vco_x import bench
    out = Path(out).resolve()
    c0 = _child_cpu()
    res = run_vco(out / "isf", "x", [corner], dut, "short")
    isf_cpu = _child_cpu() - c0
    dut = Path(res["dut"])
    nodes = vco_nodes(dut)
    names = [nodes[k] for k in NODES]
    tmax = VCO_ISF["tmax"] or bench.LIM["tmax"]
    noise = "\n".join(f"Ibf{i} 0 {n} trnoise(1u {tmax:.6e} 0 0)" for i, n in enumerate(("OUTP", "OUTN")))
    t_s = VCO_ISF["t_settle"]
    tstop = t_s + BENCH_SAMPLE
    c1 = _child_cpu()
    run_deck(out / "brute_sample", _tb(dut, corner, 0.0, "tran", inject=noise, tstop=tstop, tmax=tmax,
                                       nodes=names), tstop)
    sample_cpu = _child_cpu() - c1
    rate = sample_cpu / tstop                       # CPU s per simulated s (settling included)
    record = brute_force_record()
    brute_cpu = len(res["points"]) * rate * (t_s + record)
    return {"corner": corner, "view": res["view"], "isf_cpu_s": isf_cpu, "sample_cpu_s": sample_cpu,
            "sample_t_s": tstop, "record_s": record, "brute_cpu_s": brute_cpu, "ratio": brute_cpu / isf_cpu,
            "db": BENCH_DB, "L": {p["vtune"]: p["L"][str(1e6)] for p in res["points"]}}


def worst_of(points: list[dict]) -> dict:
    """{offset: the worst (highest) L over the points}; None where a point has none (it did
    not oscillate): a row is judged at its worst point."""
    out = {}
    for f in OFFSETS:
        v = [p["L"][str(f)] for p in points]
        out[str(f)] = None if any(x is None for x in v) else max(v)
    return out


def run_vco(out: Path, variant: str, corner_list: list[str], dut: Path | None, form: str,
            overrides: dict | None = None, vtunes: list[float] | None = None) -> dict:
    """The phase noise of the variant at both VTUNE ends of each corner.  dut: a netlist
    (post-layout); None renders the pre-layout one from sizes.toml with ``overrides``
    (the planted faults).  ``vtunes``: a subset of the ends (a planted fault that must fail
    the row need only fail it at one)."""
    from blocks.vco_x import bench
    from . import kit
    kit.require()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "pn.json").unlink(missing_ok=True)
    view = "post" if dut else "pre"
    if dut is None:
        dut = netlist.write(VARIANTS[variant], "sim", out / "vco_x.spice", overrides)
    elif overrides:
        raise ValueError("overrides apply to the pre-layout netlist only")
    dut = Path(dut).resolve()
    vco_nodes(dut)                                      # refuse a netlist without the nodes
    pts = runs.parallel(lambda a: vco_point(out / f"{a[0]}_vt{a[1]:g}", dut, a[0], a[1], form),
                        [(c, v) for c in corner_list for v in (vtunes or bench.LIM["vtune"])])
    worst = {c: worst_of([p for p in pts if p["corner"] == c]) for c in corner_list}
    res = {"variant": variant, "view": view, "dut": str(dut), "form": form, "points": pts,
           "worst": worst, "thesis_1M": THESIS_PN}
    tools.write_json(out / "pn.json", res)
    return res


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m deltatank.pn", description=__doc__.split("\n")[0])
    ap.add_argument("--variant", default=None, help="VCO variant: x (xdb is not built yet)")
    ap.add_argument("--corners", default="tt", help="comma-separated corners, e.g. tt,ss,ff")
    ap.add_argument("--dut", default=None, help="DUT netlist (default: pre-layout from sizes.toml)")
    ap.add_argument("--form", default="full", help="full (make pn) or short (CI)")
    ap.add_argument("--validate", default=None, help="short|full: the 2 GHz trnoise and static validations")
    ap.add_argument("--benchmark", action="store_true",
                    help="ISF against the brute force at equal confidence, CPU ratio (make pnbench)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        from . import corners
        if a.benchmark:
            if a.dut and not Path(a.dut).is_file():
                raise ValueError(f"no DUT netlist {a.dut}")
            return _print_benchmark(Path(a.out), Path(a.dut) if a.dut else None, a.corners)
        if a.validate is not None:
            if a.validate not in VAL2G:
                raise ValueError(f"--validate must be one of {', '.join(VAL2G)}, not {a.validate!r}")
            return _print_validation(Path(a.out), a.validate)
        if a.variant is None:
            raise ValueError("--variant is required (x)")
        if a.variant == "xdb":
            raise ValueError("variant xdb: the XDB VCO (blocks/vco_xdb) does not exist yet")
        if a.variant not in VARIANTS:
            raise ValueError(f"unknown variant {a.variant!r}; known: {', '.join(VARIANTS)}")
        if a.form not in FORMS:
            raise ValueError(f"--form must be one of {', '.join(FORMS)}, not {a.form!r}")
        cl = [c.strip() for c in a.corners.split(",")]
        for c in cl:
            corners.get(c)
        if len(set(cl)) != len(cl) or not all(cl):
            raise ValueError(f"bad corner list {a.corners!r}")
        if a.dut and not Path(a.dut).is_file():
            raise ValueError(f"no DUT netlist {a.dut}")
        if a.dut:
            vco_nodes(Path(a.dut))
        res = run_vco(Path(a.out), a.variant, cl, Path(a.dut) if a.dut else None, a.form)
    except (ValueError, RuntimeError, OSError) as exc:
        print(f"pn: {exc}", file=sys.stderr)
        return 2
    text = summary(res)
    print(text)
    tools.write_text(Path(a.out) / "pn.txt", text + "\n")
    return 0


def summary(res: dict) -> str:
    """The command's printed summary (also written to pn.txt beside pn.json)."""
    from . import spec
    out = [f"vco_{res['variant']} ({res['view']}-layout, {res['form']} form): impulse-sensitivity "
           f"phase noise, {N_PHASES} phases"]
    for p in res["points"]:
        if p.get("error"):
            out.append(f"  {p['corner']} VTUNE={p['vtune']:.1f} V  no figure: {p['error']}")
            continue
        out.append(f"  {p['corner']} VTUNE={p['vtune']:.1f} V  f={p['freq']/1e9:.3f} GHz  "
                   + "  ".join(f"L({float(f)/1e6:g} MHz)={v:.1f} dBc/Hz" for f, v in p["L"].items())
                   + f"  P={p['p_dc']*1e3:.2f} mW  FOM={p['fom'][str(OFFSETS[0])]:.1f} dBc/Hz (eq. 3.16)")
        tot = p["total"]
        for k, v in list(p["by_instance"].items())[:6]:
            out.append(f"      {k:44s} {100 * v / tot:5.1f} %")
        lin = {k: v for k, v in p["linearity"].items() if v is not None}
        if lin:
            k = max(lin, key=lin.get)
            d = p["L_half"][str(OFFSETS[0])] - p["L"][str(OFFSETS[0])]
            out.append(f"      linearity (q against q/2): L moves {d:+.2f} dB; single phases up to "
                       f"{lin[k]:.1%} of max|g| ({k})")
    for c, w in res["worst"].items():
        out.append(f"  worst at {c}: " + "  ".join(
            f"L({float(f)/1e6:g} MHz)=" + ("no figure" if v is None else f"{v:.1f} dBc/Hz") for f, v in w.items()))
    r2, r7 = spec.row(2), spec.row(7)
    out.append(f"  the brief: row 2 at most {spec.limit(r2):g} dBc/Hz at 1 MHz, row 7 {spec.limit(r7):g} dBc/Hz "
               f"at 10 MHz, at tt (thesis {THESIS_PN:g} dBc/Hz at 1 MHz, for comparison only)")
    return "\n".join(out)


def _print_benchmark(out: Path, dut: Path | None, corner: str) -> int:
    from . import corners
    corners.get(corner)
    b = benchmark(out, dut, corner)
    tools.write_json(out / "benchmark.json", b)
    print(f"vco_x {b['view']}-layout at {b['corner']}, both VTUNE ends, confidence +-{b['db']:g} dB at 1 MHz")
    print(f"  ISF (short form): {b['isf_cpu_s']:.0f} CPU s of ngspice")
    print(f"  brute force: {b['sample_cpu_s']:.0f} CPU s for {b['sample_t_s'] * 1e9:.0f} ns of noise transient; "
          f"{b['record_s'] * 1e6:.0f} us of record per VTUNE end -> {b['brute_cpu_s'] / 3600:.0f} CPU h")
    print(f"  ratio brute force / ISF: {b['ratio']:.0f}x (target 50x or better)")
    return 0


def _print_validation(out: Path, form: str) -> int:
    v = validate_2g(out / "trnoise_2g", form)
    s = static_chain(out / "static", [1e5, 1e6, 1e7])
    s2 = static_chain(out / "static_two", [1e5, 1e6, 1e7], two=True)
    s3 = static_chain(out / "static_series", [1e5, 1e6, 1e7], series=True)
    tools.write_json(out / "validation.json", {"trnoise_2g": v, "static": s, "static_two": s2,
                                               "static_series": s3})
    print(f"2 GHz ideal-tank oscillator, {v['runs']} fixed-seed noise runs (trnoise's process) of {v['t_record']*1e6:g} us "
          f"(linearity q vs q/2: {v['linearity']:.2%}, limit {LINEARITY_TOL:.0%})")
    for r in v["rows"]:
        print(f"  {r['df']/1e6:5g} MHz  ISF {r['isf']:7.2f}  brute force {r['trnoise']:7.2f}  "
              f"diff {r['diff']:+.2f} dB  {'ok' if r['ok'] else 'FAIL'} (limit {TRNOISE_TOL_DB:g} dB)")
    ok = v["ok"] and v["linearity_ok"]
    for name, st in (("static", s), ("static, two nodes", s2), ("static, series RC", s3)):
        for f in st["chain"]:
            d = st["chain"][f] - st["noise"][f]
            ok &= within(st["chain"][f], st["noise"][f], STATIC_TOL_DB)
            print(f"  {name} {f/1e6:5g} MHz  chain {st['chain'][f]:8.3f}  .noise {st['noise'][f]:8.3f}  "
                  f"diff {d:+.4f} dB")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
