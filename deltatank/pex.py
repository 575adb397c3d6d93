"""Parasitic extraction glue: klayout-pex (kpex) 2.5D CC run -> ngspice deck with the kit models.

Facts this relies on (klayout-pex 0.6.12 as installed by scripts/install_kpex.sh, which also
patches kpex's sg13g2 tech file so that layouts with coils extract at all):

* The netlist is ``<out_dir>/<gds stem>__<cell>/<cell>_k25d_pex_netlist.spice``: one
  ``.SUBCKT <cell> <pins...> sub!``. Pins are the nets named by text labels on
  ``<metal>/25`` (text on the drawing or pin datatype does not name a net; pin shapes are not
  needed in CC mode); their order follows the layout, so always connect by name. ``sub!``
  (substrate) comes last. Unnamed nets are written ``\\$7``, ``\\$I18``; to_ngspice renames them kpex_7, kpex_I18.
* Devices are already X calls to the kit subckts with SI parameters, e.g.
  ``X$8 c b e sub! npn13G2 le=9e-07 we=7e-08 Nx=2 m=1``, ``X$4 top bot cap_cmim w= l= m=1``,
  ``X$7 a b sub! rppd w= l= ps=0 b=0 m=1``, ``X$3 g1 w g2 sub! sg13_hv_svaricap w= l= Nx=2``,
  ``X$5 d g s sub! sg13_lv_nmos w= l= as= ad= + ps= pd=`` (one line per gate finger),
  ``X$1 tie sub! ptap1``. They simulate unchanged with the kit's .lib sections.
* Parasitic caps are ``Cext_<n> netA netB <value>f`` (couplings and caps to sub!).
* Coils (our tech-file patch): ``X$1 la lb sub! inductor2 w= s= d= nr_r=`` and
  ``X$2 t1 t2 t3 sub! inductor3 ...``. No kit subckt has these names, so a coil that was not
  replaced stops ngspice instead of vanishing. Terminals come sorted by port position (x, then
  y), not by LA/LB/LC name: the ends' order depends on placement, the centre tap LC of an
  inductor3 is always the middle one. The metal of the coil still gets its own Cext caps.
* TRAP: ngspice treats a node called ``gnd`` (any case) as node 0, even inside the subckt.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

REPO = Path(__file__).resolve().parent.parent
KPEX = REPO / ".venv-kpex" / "bin" / "kpex"
COIL_MODELS = ("inductor2", "inductor3")


def run_kpex(gds: str | os.PathLike, cell: str, out_dir: str | os.PathLike, threads: int = 1) -> Path:
    """Run kpex 2.5D in CC mode (the RC mode fails on layouts holding an npn13G2).

    MIM caps are black-boxed because the kit's cap_cmim model already holds their capacitance.
    Returns the SPICE netlist path; raises RuntimeError with a one-line message on failure.
    """
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    if not KPEX.exists():
        raise RuntimeError(f"kpex not installed at {KPEX}: run scripts/install_kpex.sh")
    if not gds.is_file():
        raise RuntimeError(f"GDS not found: {gds}")
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", "CC", "--blackbox", "True", "--threads", str(threads),
           "--out-dir", str(out_dir)]
    log = out_dir / f"kpex_{cell}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=out_dir).returncode
    stem = gds.name.split(".")[0]             # kpex strips all suffixes (x.gds.gz -> x)
    netlist = out_dir / f"{stem}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    if rc != 0 or not netlist.is_file():
        errs = [l.strip() for l in log.read_text(errors="replace").splitlines() if "ERROR" in l]
        raise RuntimeError(f"kpex failed (rc={rc}) on {gds.name}:{cell}: "
                           f"{errs[0] if errs else 'no netlist'} (log {log})")
    return netlist


@dataclass(frozen=True)
class Device:
    """One X line of the kpex netlist (continuation lines joined)."""
    name: str                 # e.g. "X$2"
    model: str                # e.g. "inductor3"
    nets: tuple[str, ...]     # terminal nets in kpex order; for coils the last one is sub!
    params: dict[str, str]


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def _parse_x(line: str) -> Device:
    tok = line.split()
    params = dict(t.split("=", 1) for t in tok if "=" in t)
    pos = [t for t in tok[1:] if "=" not in t]
    return Device(tok[0], pos[-1], tuple(pos[:-1]), params)


# The caller's coil handler: gets every extracted coil, returns the lines that replace them all.
CoilMap = Callable[[list[Device]], Sequence[str]]


def to_ngspice(kpex_netlist_text: str, coil_subckt_map: CoilMap | None,
               rshunt: float | None = None) -> str:
    """Make a kpex netlist simulable with the kit models and the project's coil model.

    coil_subckt_map receives the coil devices (inductor2/inductor3 X lines) and returns the
    X line(s) put in their place, inside the same subckt; see transformer_map(). With None, a
    netlist holding coils is refused. rshunt (ohm, e.g. 1e12) adds `.option rshunt`: a net
    reached only through caps (a coil end, an unstrapped gate finger, an unused label) has no
    DC path; without it the operating point can go singular (seen: "singular matrix: check
    node pc", gmin and source stepping failed).
    """
    lines = _logical_lines(kpex_netlist_text)
    parsed = [(i, _parse_x(l)) for i, l in enumerate(lines) if l[:1] in ("X", "x")]
    coils = [(i, d) for i, d in parsed if d.model in COIL_MODELS]
    if coils and coil_subckt_map is None:
        raise ValueError(f"netlist holds coils {[d.name for _, d in coils]} but no coil_subckt_map")
    out = list(lines)
    if coils:
        repl = list(coil_subckt_map([d for _, d in coils]))
        for i, _ in coils:
            out[i] = None                    # type: ignore[call-overload]
        out[coils[0][0]] = "\n".join(repl)   # replacement sits where the first coil was
        out = [l for l in out if l is not None]
    text = "\n".join(out) + "\n"
    # Unnamed nets come as `\$7`: ngspice simulates them, but `$` starts a variable in its
    # control language, so such a node cannot be printed or measured. Rename them.
    text = re.sub(r"\\\$(\w+)", r"kpex_\1", text)
    if re.search(r"^X\S*\s.*\b(inductor2|inductor3)\b", text, re.M | re.I):
        raise ValueError("coil line left in the netlist after coil_subckt_map")
    if rshunt is not None:
        text = f".option rshunt={rshunt:g}\n" + text
    return text


def transformer_map(model: str, primary: tuple[str, str, str], secondary: tuple[str, str],
                    name: str = "XTR1") -> CoilMap:
    """Handler for the project's transformer `.subckt <model> p1 p2 pc s1 s2`.

    primary = (p1, p2, pc) and secondary = (s1, s2) are net names as kpex writes them, so the
    coil leads must carry labels. Matching is by net set, because kpex orders coil terminals
    by position; the caller's names fix the winding sense. Checks that pc really is the
    inductor3's centre tap (middle terminal) and that no other coil is present, so a layout
    change that moves or adds a coil fails here instead of simulating the wrong thing.
    The coil's substrate terminal is dropped: its substrate coupling belongs in the model.
    """
    p1, p2, pc = primary
    s1, s2 = secondary

    def _map(coils: list[Device]) -> list[str]:
        pri = [d for d in coils if d.model == "inductor3" and set(d.nets[:3]) == {p1, p2, pc}]
        sec = [d for d in coils if d.model == "inductor2" and set(d.nets[:2]) == {s1, s2}]
        if len(pri) != 1 or len(sec) != 1 or len(coils) != 2:
            found = ", ".join(f"{d.name} {d.model} {' '.join(d.nets)}" for d in coils)
            raise ValueError(f"expected one inductor3 on {primary} and one inductor2 on "
                             f"{secondary}; found: {found}")
        if pri[0].nets[1] != pc:
            raise ValueError(f"{pc} is not the centre tap of {pri[0].name} (nets {pri[0].nets})")
        return [f"* {pri[0].name} {pri[0].model} {' '.join(f'{k}={v}' for k, v in pri[0].params.items())}"
                f" + {sec[0].name} {sec[0].model} {' '.join(f'{k}={v}' for k, v in sec[0].params.items())}",
                f"{name} {p1} {p2} {pc} {s1} {s2} {model}"]
    return _map


# ---------------------------------------------------------------------------------------
# De-embedding of device-internal capacitance
# ---------------------------------------------------------------------------------------
# kpex black-boxes only MIM caps: inside a PCell it still extracts the device's own metal
# and poly (for sg13_hv_svaricap: the Metal1 and poly gate combs, G1-G2, and the gate poly
# over its own well, G-W), which the kit model already holds, since it was fitted on that
# very structure.  Counting them again adds ~100 fF of fixed capacitance to the varactor
# nets of vco_x.  The fix: extract the same device instances alone, in place, with no
# routing, and subtract what kpex finds between the terminals of each device from the
# full extraction.  Coupling between different devices stays (no model holds it).

_CEXT = re.compile(r"^(Cext_\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$")


def _caps(text: str) -> list[tuple[str, str, str, float]]:
    return [(m[1], m[2], m[3], float(m[4])) for m in map(_CEXT.match, text.splitlines()) if m]


def _devices(text: str, models) -> dict[tuple, list[Device]]:
    """Devices of ``models`` grouped by (model, parameters), in netlist order."""
    out: dict[tuple, list[Device]] = {}
    for line in _logical_lines(text):
        if line[:1] in ("X", "x"):
            d = _parse_x(line)
            if d.model in models:
                out.setdefault((d.model, tuple(sorted(d.params.items()))), []).append(d)
    return out


def deembed(full_text: str, ref_text: str, models: Sequence[str]) -> tuple[str, dict]:
    """Subtract from ``full_text`` the caps ``ref_text`` (the same devices alone) holds
    between the terminals of each device of ``models``.  Devices pair up in order within
    each (model, parameters) group; the counts must agree.  Each net pair's Cext lines
    are scaled down together, never below zero.  Returns (text, {net pair: fF removed})."""
    full, ref = _devices(full_text, models), _devices(ref_text, models)
    if {k: len(v) for k, v in full.items()} != {k: len(v) for k, v in ref.items()}:
        raise ValueError("de-embedding: the reference extraction holds other devices than the layout")
    ref_caps = _caps(ref_text)
    remove: dict[tuple[str, str], float] = {}
    for k, devs in ref.items():
        for rd, fd in zip(devs, full[k]):
            role = {n: i for i, n in enumerate(rd.nets)}
            for _, a, b, c in ref_caps:
                if a in role and b in role and a != b:
                    pair = tuple(sorted((fd.nets[role[a]], fd.nets[role[b]])))
                    if pair[0] != pair[1]:
                        remove[pair] = remove.get(pair, 0.0) + c
    total: dict[tuple[str, str], float] = {}
    for _, a, b, c in _caps(full_text):
        pair = tuple(sorted((a, b)))
        total[pair] = total.get(pair, 0.0) + c
    scale = {p: max(0.0, 1.0 - r / total[p]) if total.get(p) else 1.0 for p, r in remove.items()}
    out = []
    for line in full_text.splitlines():
        m = _CEXT.match(line)
        pair = tuple(sorted((m[2], m[3]))) if m else None
        if pair in scale:
            line = f"{m[1]} {m[2]} {m[3]} {float(m[4]) * scale[pair]:.6g}f"
        out.append(line)
    removed = {f"{a}-{b}": min(r, total.get((a, b), 0.0)) for (a, b), r in remove.items()}
    return "\n".join(out) + "\n", removed
