"""vco_x bench: start-up from EN, steady-state frequency and amplitude at the lowest
and highest VTUNE, core current.  Every point runs at tmax and again at tmax/2
(the npn13G2 reverse-transit timestep trap, notes/toolchain.md); the bench fails if
frequency moves more than 0.3 % or amplitude more than 3 % between the two.

  python -m blocks.vco_x.bench --out runs/vco_x/pre                 # pre-layout
  python -m blocks.vco_x.bench --out runs/vco_x/post --dut NET.spice # post-layout
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2
import numpy as np

from deltatank import corners, measure, netlist, runs, tools

HERE = Path(__file__).resolve().parent
VCC = 1.2            # V, the brief's supply
VB = 1.0             # V, base bias: keeps the tail nmos saturated (E ~ 0.25 V) with Vbc < ~0.6 V
VTUNE = (0.0, VCC)   # tuning range ends: the varactor well swings from ground to the supply
T_EN = 0.2e-9        # s, enable edge
TSTOP = 12e-9        # s
WINDOW = 2e-9        # s, steady-state window at the end
TMAX = 0.1e-12       # s, <= 0.1 ps at 21 GHz (toolchain trap)
TOL_F, TOL_A = 0.003, 0.03
# Start-up check: from enable the oscillator must reach a usable differential amplitude
# within the brief's start-up time.  A_MIN is what the npn CML divider needs to switch
# fully (~0.2 V differential) with a factor 2 of margin.
A_MIN = 0.4          # V, differential peak
T_START_MAX = 20e-9  # s, the brief's start-up figure (row 4)
# The transformer tank has two modes; the wanted low mode sits near 21 GHz, the unwanted
# high mode near 35-45 GHz.  A frequency outside this band means the tank jumped modes.
F_BAND = (15e9, 27e9)


def deck_text(dut: Path, corner: str, vtune: float, tmax: float, temp: float) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("tb_startup.spice.j2").render(
        corner=corners.get(corner), temp=temp, vcc=VCC, vb=VB, vtune=vtune, tmax=tmax,
        tstop=TSTOP, t_en=T_EN, dut=str(dut))


def run_point(run_dir: Path, dut: Path, corner: str, vtune: float, tmax: float,
              temp: float = 27.0) -> dict:
    run_dir = runs.fresh(run_dir)
    deck = run_dir / "tb_startup.spice"
    deck.write_text(deck_text(dut, corner, vtune, tmax, temp))
    proc = runs.ngspice(deck)
    wave = run_dir / "wave.txt"
    if proc.returncode != 0 or not wave.exists():
        raise RuntimeError(f"ngspice failed in {run_dir} (see ngspice.log)")
    d = np.loadtxt(wave, skiprows=1)
    # source currents flow into the + node: negate for the current drawn
    t, vd, icc, ien = d[:, 0], d[:, 1], -d[:, 2], -d[:, 3]
    pt = {"vtune": vtune, "tmax": tmax, "corner": corner, "temp": temp}
    try:
        st = measure.steady(t, vd, WINDOW)
        pt.update(freq=st["freq"], amp=st["amp"],
                  startup=measure.startup_time(t, vd, T_EN, st["amp"]))
    except measure.NoOscillation as exc:
        pt.update(freq=None, amp=float(0.5 * np.ptp(vd[t >= t[-1] - WINDOW])), startup=None,
                  error=str(exc))
    t0 = t[-1] - WINDOW
    pt["i_core"] = measure.average(t, icc, t0) + measure.average(t, ien, t0)
    return pt


def bench(out: Path, dut: Path | None = None, corner: str = "tt", overrides: dict | None = None) -> dict:
    """All points in parallel, one run folder each; returns and writes results.json."""
    corners.get(corner)                 # refuse a bad corner before any run folder is made
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if dut is None:
        dut = netlist.write("vco_x", "sim", out / "vco_x.spice", overrides)
    dut = Path(dut).resolve()
    pts = [(v, tm) for v in VTUNE for tm in (TMAX, TMAX / 2)]
    res = runs.parallel(lambda p: run_point(out / f"{corner}_vt{p[0]:g}_tmax{p[1]*1e15:g}f",
                                            dut, corner, p[0], p[1]), pts)
    fine = {r["vtune"]: r for r in res if r["tmax"] == TMAX}
    half = {r["vtune"]: r for r in res if r["tmax"] != TMAX}
    errors = [r["error"] for r in res if "error" in r]
    for v in VTUNE:
        a, b = fine[v], half[v]
        if a["freq"] and b["freq"]:
            df = abs(a["freq"] - b["freq"]) / a["freq"]
            da = abs(a["amp"] - b["amp"]) / a["amp"]
            a["tmax_check"] = {"df": df, "da": da}
            if df > TOL_F or da > TOL_A:
                errors.append(f"VTUNE={v:g}: tmax/2 moves f by {df:.2%} / amplitude by {da:.2%} "
                              f"(limits {TOL_F:.1%} / {TOL_A:.0%})")
    pts_fine = [fine[v] for v in VTUNE]
    for p in pts_fine:
        if p["freq"] and not F_BAND[0] <= p["freq"] <= F_BAND[1]:
            errors.append(f"VTUNE={p['vtune']:g}: oscillates at {p['freq']/1e9:.2f} GHz, outside "
                          f"{F_BAND[0]/1e9:g}-{F_BAND[1]/1e9:g} GHz (high mode of the transformer tank)")
        if p["freq"] and p["amp"] < A_MIN:
            errors.append(f"VTUNE={p['vtune']:g}: amplitude {p['amp']*1e3:.0f} mV below {A_MIN*1e3:.0f} mV")
        if p["startup"] and p["startup"] > T_START_MAX:
            errors.append(f"VTUNE={p['vtune']:g}: start-up {p['startup']*1e9:.1f} ns > {T_START_MAX*1e9:g} ns")
    ok = not errors
    summary = {
        "corner": corner, "dut": str(dut), "ok": ok, "errors": errors, "points": res,
        "f_min": min((p["freq"] for p in pts_fine if p["freq"]), default=None),
        "f_max": max((p["freq"] for p in pts_fine if p["freq"]), default=None),
        "amp_min": min(p["amp"] for p in pts_fine),
        "i_core": max(p["i_core"] for p in pts_fine),
        "startup": (max(p["startup"] for p in pts_fine) if all(p["startup"] for p in pts_fine)
                    else None),
    }
    tools.write_json(out / "results.json", summary)
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.vco_x.bench", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="run folder of this bench")
    ap.add_argument("--dut", default=None, help="DUT netlist (default: pre-layout from sizes.toml)")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    try:
        s = bench(Path(a.out), Path(a.dut) if a.dut else None, a.corner)
    except (ValueError, RuntimeError, OSError) as exc:
        print(f"bench: {exc}", file=sys.stderr)
        return 2
    for p in s["points"]:
        f = f"{p['freq']/1e9:.3f} GHz" if p["freq"] else "no osc."
        su = f"{p['startup']*1e9:.2f} ns" if p["startup"] else "-"
        print(f"VTUNE={p['vtune']:.1f} tmax={p['tmax']*1e15:.0f}fs  f={f}  A={p['amp']*1e3:.0f} mV  "
              f"I={p['i_core']*1e3:.2f} mA  startup={su}")
    for e in s["errors"]:
        print(f"FAIL: {e}")
    return 0 if s["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
