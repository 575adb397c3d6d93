"""vco_x bench: start-up from EN, steady-state frequency and amplitude at the lowest
and highest VTUNE, core current.  Conditions and limits come from spec/spec.toml
([supply], [temps], [corners.*], [bench.vco_x] and row 4), never from this file.

Every point
  * must reach tstop (convergence),
  * must have settled: f and amplitude of the last two windows agree within the settle
    tolerances; an unsettled point is run again with tstop longer by a counted number of
    windows, up to a counted number of retries, and then fails as not settled,
  * is run again at tmax/2 with the same tstop (the npn13G2 reverse-transit timestep trap,
    notes/toolchain.md), and f and amplitude must agree within the tmax tolerances,
  * must oscillate in the low-mode band, above the amplitude floor, and reach 90 % of its
    final amplitude within the start-up limit.

  python -m blocks.vco_x.bench --out runs/vco_x/pre                 # pre-layout
  python -m blocks.vco_x.bench --out runs/vco_x/post --dut NET.spice # post-layout
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2
import numpy as np

from deltatank import corners, kit, measure, netlist, runs, spec, tools

HERE = Path(__file__).resolve().parent
_SPEC = spec.limits()
LIM = _SPEC["bench"]["vco_x"]
VCC = _SPEC["supply"]["vcc"]
TEMP = _SPEC["temps"]["nominal"]
T_START_MAX = spec.limit(spec.row(LIM["startup_row"]))


PORTS = ["VCC", "GND", "OUTP", "OUTN", "VTUNE", "VB", "EN"]     # vco_x's pin order


def base_nodes(dut: Path) -> dict:
    """The bench's names of the pair's base nodes, {"OUTP": base of the device whose
    collector is OUTP, "OUTN": ..., "E": the pair's common emitter}, found by walking the
    DUT netlist from its vco_x subckt down to the npn13G2 instances (pre-layout x1.b1,
    x1.e; post-layout the extracted nets inside the parasitic subckt, e.g. x1.xpex.kpex_11)."""
    found = {}
    for _, model, nodes in netlist.kit_instances(dut, "vco_x", PORTS):
        if model == "npn13g2" and nodes[0] in ("outp", "outn"):
            found.setdefault(nodes[0].upper(), nodes[1])
            found.setdefault("E", nodes[2])
    if set(found) != {"OUTP", "OUTN", "E"}:
        raise ValueError(f"{dut}: no npn13G2 with its collector on OUTP and OUTN")
    return found


def deck_text(dut: Path, corner: str, vtune: float, tmax: float, temp: float, tstop: float,
              base: dict | None = None) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("tb_startup.spice.j2").render(
        corner=corners.get(corner), temp=temp, vcc=VCC, vb=LIM["vb"], vtune=vtune, tmax=tmax,
        tstop=tstop, window=LIM["window"], t_en=LIM["t_en"], dut=str(dut),
        base=base or base_nodes(dut))


def modes_deck_text(dut: Path, corner: str, vtune: float, temp: float) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)),
                             undefined=jinja2.StrictUndefined)
    f_lo, f_hi, ppd = LIM["mode_sweep"]
    return env.get_template("tb_modes.spice.j2").render(
        corner=corners.get(corner), temp=temp, vcc=VCC, vtune=vtune, dut=str(dut),
        f_lo=f_lo, f_hi=f_hi, points_per_decade=int(ppd))


def modes(run_dir: Path, dut: Path, corner: str, vtune: float, temp: float = TEMP) -> dict:
    """The passive tank's resonances at one VTUNE (tb_modes): the low mode is the lowest
    impedance peak, the high mode the next one; ratio None when no second peak lies in
    the sweep (then the high mode is above its end)."""
    run_dir = runs.fresh(run_dir)
    if temp > kit.HOT_VARACTOR_ABOVE:           # the kit's varactor card fails hot: fixed copy
        kit.shadow_hot_varactor(run_dir)
    deck = run_dir / "tb_modes.spice"
    deck.write_text(modes_deck_text(dut, corner, vtune, temp))
    proc = runs.ngspice(deck)
    data = run_dir / "zdiff.txt"
    out = {"vtune": vtune, "dir": str(run_dir), "peaks": [], "f_low": None, "f_high": None, "ratio": None}
    if proc.returncode != 0 or not data.is_file():
        out["error"] = f"ngspice failed (see {run_dir / 'ngspice.log'})"
        return out
    f, z = np.loadtxt(data, skiprows=1, unpack=True)
    pk = measure.peaks(f, z)
    out["peaks"] = pk
    if pk:
        out["f_low"] = pk[0][0]
    if len(pk) > 1:
        out["f_high"] = pk[1][0]
        out["ratio"] = pk[1][0] / pk[0][0]
    return out


def judge_modes(ms: list[dict]) -> list[dict]:
    """mode_ratio gate: the high mode at least mode_ratio_min x the low one at every VTUNE
    (a sweep that ends below that ratio without a second peak fails as unproven)."""
    errors, lim = [], LIM["mode_ratio_min"]
    f_end = LIM["mode_sweep"][1]
    for m in ms:
        msg = None
        if m.get("error") or m["f_low"] is None:
            msg = m.get("error") or "no resonance found in the passive sweep"
        elif m["ratio"] is not None and m["ratio"] < lim:
            msg = (f"high mode {m['f_high']/1e9:.2f} GHz is only {m['ratio']:.3f}x the low mode "
                   f"{m['f_low']/1e9:.2f} GHz (limit {lim:g}x)")
        elif m["ratio"] is None and f_end / m["f_low"] < lim:
            msg = f"no high mode up to {f_end/1e9:g} GHz, which is < {lim:g}x the low mode"
        if msg:
            errors.append({"gate": "mode_ratio", "vtune": m["vtune"], "tmax": None,
                           "msg": f"VTUNE={m['vtune']:g}: {msg}"})
    return errors


def measure_point(t, vd, icc, ien, tstop: float, vbc=None, vbd=None, vce=None) -> dict:
    """The figures of one waveform: f, amplitude, start-up, current, settling, and whether
    the transient reached tstop.  icc and ien are the currents drawn from VCC and EN;
    vbc the pair's base-collector voltages (one row per side), vbd the differential base
    swing: the peak Vbc over the last window and the swing ratio n of eq. (3.3), the base
    swing's fundamental over the collectors'; vce the pair's collector-emitter voltages
    (one row per side): their peak over the last window (stretch row 8, held under the
    npn13G2's breakdown region)."""
    w = LIM["window"]
    pt = {"t_end": float(t[-1]), "reached": bool(t[-1] >= tstop * (1 - 1e-9)),
          "freq": None, "amp": None, "startup": None, "settle": None}
    if len(t) < 2:
        return pt
    t0 = t[-1] - w
    pt["i_core"] = measure.average(t, icc, t0) + measure.average(t, ien, t0)
    try:
        st = measure.steady(t, vd, w)
    except measure.NoOscillation:
        pt["amp"] = float(0.5 * np.ptp(vd[t >= t0]))
        return pt
    pt.update(freq=st["freq"], amp=st["amp"])
    m = t >= t0
    if vbc is not None:
        # the larger of the two sides, and which side it is (OUTP: the device whose
        # collector is OUTP): a mismatched pair saturates on its worse side first
        peaks = [float(np.max(v[m])) for v in vbc]
        side = int(np.argmax(peaks))
        pt["vbc_peak"], pt["vbc_side"] = peaks[side], PORTS[2 + side]
    if vce is not None:
        pt["vce_peak"] = float(max(np.max(v[m]) for v in vce))
    if vbd is not None:
        pt["n"] = measure.fundamental(t[m], vbd[m], st["freq"]) / measure.fundamental(t[m], vd[m], st["freq"])
    try:
        pt["startup"] = measure.startup_time(t, vd, LIM["t_en"], st["amp"], LIM["startup_frac"])
    except measure.NoOscillation:
        pass
    try:
        pt["settle"] = measure.settling(t, vd, w)
    except measure.NoOscillation:      # oscillating only in the last window: still growing
        pt["settle"] = {"df": 1.0, "da": 1.0}
    return pt


def settled(pt: dict) -> bool:
    s = pt.get("settle")
    return bool(s) and s["df"] <= LIM["settle_tol_f"] and s["da"] <= LIM["settle_tol_a"]


def simulate(run_dir: Path, dut: Path, corner: str, vtune: float, tmax: float, temp: float,
             tstop: float) -> dict:
    run_dir = runs.fresh(run_dir)
    if temp > kit.HOT_VARACTOR_ABOVE:           # the kit's varactor card fails hot: fixed copy
        kit.shadow_hot_varactor(run_dir)
    deck = run_dir / "tb_startup.spice"
    deck.write_text(deck_text(dut, corner, vtune, tmax, temp, tstop))
    proc = runs.ngspice(deck)
    wave = run_dir / "wave.txt"
    base = {"vtune": vtune, "tmax": tmax, "corner": corner, "temp": temp, "tstop": tstop,
            "dir": str(run_dir)}
    if proc.returncode != 0 or not wave.exists() or wave.stat().st_size == 0:
        return {**base, "t_end": 0.0, "reached": False, "freq": None, "amp": None,
                "startup": None, "settle": None, "exit": proc.returncode}
    d = np.loadtxt(wave, skiprows=1, ndmin=2)
    # source currents flow into the + node: negate for the current drawn
    return {**base, **measure_point(d[:, 0], d[:, 1], -d[:, 2], -d[:, 3], tstop,
                                    vbc=(d[:, 4], d[:, 5]), vbd=d[:, 6], vce=(d[:, 7], d[:, 8]))}


def run_point(run_dir: Path, dut: Path, corner: str, vtune: float, tmax: float,
              temp: float = TEMP, tstop: float | None = None) -> dict:
    """One point, run longer (by settle_extend windows, at most settle_retries times)
    until it has settled; the last run's figures, with the count of retries."""
    tstop = LIM["tstop"] if tstop is None else tstop
    for retry in range(LIM["settle_retries"] + 1):
        pt = simulate(run_dir, dut, corner, vtune, tmax, temp, tstop)
        pt["retries"] = retry
        if not pt["reached"] or pt["freq"] is None or settled(pt) or retry == LIM["settle_retries"]:
            return pt
        tstop += LIM["settle_extend"] * LIM["window"]
    raise AssertionError("unreachable")


def judge(points: list[dict]) -> list[dict]:
    """Every gate on every point: a list of {"gate", "vtune", "msg"}; empty means pass.
    ``points`` holds each VTUNE at tmax and at tmax/2 (pairs by VTUNE)."""
    errors = []

    def err(gate, p, msg):
        errors.append({"gate": gate, "vtune": p["vtune"], "tmax": p["tmax"],
                       "msg": f"VTUNE={p['vtune']:g} tmax={p['tmax']*1e15:g}fs: {msg}"})

    tmax = max(p["tmax"] for p in points)
    for p in points:
        if not p["reached"]:
            err("convergence", p, f"ngspice stopped at {p['t_end']*1e9:.3f} ns of "
                                  f"{p['tstop']*1e9:.3f} ns")
            continue
        if p["freq"] is None:
            err("startup", p, f"no oscillation by {p['tstop']*1e9:g} ns "
                              f"(amplitude {p['amp']*1e3:.2f} mV)")
            continue
        if not settled(p):
            s = p["settle"]
            err("settle", p, f"not settled after {p['retries']} retries (tstop "
                             f"{p['tstop']*1e9:g} ns): the last two windows differ by f "
                             f"{s['df']:.3%} / amplitude {s['da']:.2%} (limits "
                             f"{LIM['settle_tol_f']:.1%} / {LIM['settle_tol_a']:.0%})")
        if p["tmax"] != tmax:
            continue
        lo, hi = LIM["mode_band"]
        if not lo <= p["freq"] <= hi:
            err("mode_band", p, f"oscillates at {p['freq']/1e9:.3f} GHz, outside "
                                f"{lo/1e9:g}-{hi/1e9:g} GHz (the tank jumped modes)")
        if p["amp"] < LIM["amp_min"]:
            err("amplitude", p, f"amplitude {p['amp']*1e3:.1f} mV below the "
                                f"{LIM['amp_min']*1e3:.0f} mV floor")
        if p.get("vbc_peak") is None:
            err("vbc", p, "the pair's base-collector voltage was not measured")
        elif p["vbc_peak"] > LIM["vbc_max"]:
            err("vbc", p, f"base-collector peak {p['vbc_peak']:.3f} V > {LIM['vbc_max']:g} V: the "
                          f"pair saturates (forward-biased collector junction)")
        if p["startup"] is None:
            err("startup", p, f"never reached {LIM['startup_frac']:.0%} of its final amplitude")
        elif p["startup"] > T_START_MAX:
            err("startup", p, f"start-up {p['startup']*1e9:.2f} ns > {T_START_MAX*1e9:g} ns")
    fine = {p["vtune"]: p for p in points if p["tmax"] == tmax}
    for p in points:
        a = fine.get(p["vtune"])
        if p["tmax"] == tmax or a is None or not a["freq"] or not p["freq"]:
            continue
        df = abs(a["freq"] - p["freq"]) / a["freq"]
        da = abs(a["amp"] - p["amp"]) / a["amp"]
        a["tmax_check"] = {"df": df, "da": da}
        if df > LIM["tmax_tol_f"] or da > LIM["tmax_tol_a"]:
            err("tmax", a, f"tmax/2 moves f by {df:.3%} / amplitude by {da:.2%} "
                           f"(limits {LIM['tmax_tol_f']:.1%} / {LIM['tmax_tol_a']:.0%})")
    return errors


def aggregate(points: list[dict]) -> dict:
    """Worst cases over the tmax points: lowest and highest f, lowest amplitude, highest
    current, slowest start-up (None unless every point started up)."""
    tmax = max(p["tmax"] for p in points)
    pts = [p for p in points if p["tmax"] == tmax]
    fs = [p["freq"] for p in pts if p["freq"]]
    amps = [p["amp"] for p in pts if p["amp"] is not None]
    cur = [p["i_core"] for p in pts if "i_core" in p]
    st = [p["startup"] for p in pts]
    vbc = [p["vbc_peak"] for p in pts if p.get("vbc_peak") is not None]
    vce = [p["vce_peak"] for p in pts if p.get("vce_peak") is not None]
    return {"f_min": min(fs, default=None), "f_max": max(fs, default=None),
            "vbc_peak": max(vbc, default=None), "vce_peak": max(vce, default=None),
            "amp_min": min(amps, default=None), "i_core": max(cur, default=None),
            "startup": max(st) if st and all(s is not None for s in st) else None}


def bench(out: Path, dut: Path | None = None, corner: str = "tt", overrides: dict | None = None,
          temp: float = TEMP) -> dict:
    """All points in parallel, one run folder each; returns and writes results.json."""
    corners.get(corner)                 # refuse a bad corner, or no kit, before any run folder is made
    kit.require()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").unlink(missing_ok=True)
    if dut is None:
        dut = netlist.write("vco_x", "sim", out / "vco_x.spice", overrides)
    dut = Path(dut).resolve()
    tmax, vts = LIM["tmax"], LIM["vtune"]
    name = lambda v, tm: out / f"{corner}_vt{v:g}_tmax{tm*1e15:g}f"
    pts = runs.parallel(lambda a: run_point(name(*a), dut, corner, a[0], a[1], temp),
                        [(v, tm) for tm in (tmax, tmax / 2) for v in vts])
    # the tmax/2 run compares at the tstop its tmax point settled at: a point that needed
    # a longer run than its twin runs again from there
    fine = {p["vtune"]: p for p in pts if p["tmax"] == tmax}
    redo = [p for p in pts if p["tmax"] != tmax and p["tstop"] != fine[p["vtune"]]["tstop"]]
    again = runs.parallel(lambda p: run_point(name(p["vtune"], p["tmax"]), dut, corner, p["vtune"],
                                              p["tmax"], temp, fine[p["vtune"]]["tstop"]), redo)
    pts = [p for p in pts if p not in redo] + again
    ms = runs.parallel(lambda v: modes(out / f"{corner}_modes_vt{v:g}", dut, corner, v, temp), vts)
    errors = judge(pts) + judge_modes(ms)
    summary = {"corner": corner, "temp": temp, "dut": str(dut), "ok": not errors,
               "errors": errors, "points": pts, "modes": ms, **aggregate(pts)}
    tools.write_json(out / "results.json", summary)
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.vco_x.bench", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="run folder of this bench")
    ap.add_argument("--dut", default=None, help="DUT netlist (default: pre-layout from sizes.toml)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=int, default=TEMP, help=f"C (default {TEMP:g}; spec [temps])")
    a = ap.parse_args(argv)
    try:
        if a.dut and not Path(a.dut).is_file():
            raise ValueError(f"no DUT netlist {a.dut}")
        if a.temp not in _SPEC["temps"]["all"]:
            raise ValueError(f"temperature {a.temp:g} C is not one of spec [temps] all {_SPEC['temps']['all']}")
        s = bench(Path(a.out), Path(a.dut) if a.dut else None, a.corner, temp=a.temp)
    except (ValueError, RuntimeError, OSError) as exc:
        print(f"bench: {exc}", file=sys.stderr)
        return 2
    for p in s["points"]:
        f = f"{p['freq']/1e9:.3f} GHz" if p["freq"] else "no osc."
        su = f"{p['startup']*1e9:.2f} ns" if p["startup"] else "-"
        amp = f"{p['amp']*1e3:.0f} mV" if p["amp"] is not None else "-"
        print(f"VTUNE={p['vtune']:.1f} tmax={p['tmax']*1e15:.0f}fs tstop={p['tstop']*1e9:g}ns  f={f}  "
              f"A={amp}  I={p.get('i_core', float('nan'))*1e3:.2f} mA  startup={su}  "
              f"Vbc={p.get('vbc_peak', float('nan')):.3f} V  Vce={p.get('vce_peak', float('nan')):.3f} V  "
              f"n={p.get('n', float('nan')):.3f}")
    for e in s["errors"]:
        print(f"FAIL [{e['gate']}]: {e['msg']}")
    return 0 if s["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
