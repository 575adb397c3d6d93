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
    """Handler for the project's P-S-P transformer `.subckt <model> p1 p2 pc s1 s2 sub`.

    The layout holds three coil devices: the outer primary ring (inductor3 on p1, pc, p2),
    the secondary (inductor2 on s1, s2) and the inner primary ring (inductor2 on p1, p2,
    in parallel with the outer one).  primary = (p1, p2, pc) and secondary = (s1, s2) are
    net names as kpex writes them, so the coil leads must carry labels.  Matching is by
    net set, because kpex orders coil terminals by position; the caller's names fix the
    winding sense.  Checks that pc really is the inductor3's centre tap (middle terminal)
    and that no other coil is present, so a layout change that moves, drops or adds a
    coil fails here instead of simulating the wrong thing.  The three devices become one
    model instance; its substrate terminal goes to the net the coils' own substrate
    terminals extracted to (the coil's capacitance to the substrate is in the model, the
    marker keeps kpex from extracting it).  That net is named by the layout -- GND where
    the guard ring ties the substrate to the GND label -- never a fixed ``sub!``: ngspice
    has no global nodes, so a ``sub!`` that no other line names is a floating local node
    (seen: the model's substrate left on xpex.sub!, f off by 0.05 %)."""
    p1, p2, pc = primary
    s1, s2 = secondary

    def _map(coils: list[Device]) -> list[str]:
        pri = [d for d in coils if d.model == "inductor3" and set(d.nets[:3]) == {p1, p2, pc}]
        inner = [d for d in coils if d.model == "inductor2" and set(d.nets[:2]) == {p1, p2}]
        sec = [d for d in coils if d.model == "inductor2" and set(d.nets[:2]) == {s1, s2}]
        if len(pri) != 1 or len(sec) != 1 or len(inner) != 1 or len(coils) != 3:
            found = ", ".join(f"{d.name} {d.model} {' '.join(d.nets)}" for d in coils)
            raise ValueError(f"expected one inductor3 on {primary}, one inductor2 on {(p1, p2)} and "
                             f"one inductor2 on {secondary}; found: {found}")
        if pri[0].nets[1] != pc:
            raise ValueError(f"{pc} is not the centre tap of {pri[0].name} (nets {pri[0].nets})")
        subs = {d.nets[-1] for d in coils}
        if len(subs) != 1:
            raise ValueError(f"the coils' substrate terminals extracted to different nets {sorted(subs)}")
        sub = subs.pop()
        desc = " + ".join(f"{d.name} {d.model} {' '.join(f'{k}={v}' for k, v in d.params.items())}"
                          for d in (pri[0], sec[0], inner[0]))
        return [f"* {desc}", f"{name} {p1} {p2} {pc} {s1} {s2} {sub} {model}"]
    return _map


# ---------------------------------------------------------------------------------------
# De-embedding of device-internal capacitance
# ---------------------------------------------------------------------------------------
# kpex black-boxes only MIM caps: inside a PCell it still extracts the device's own metal
# and poly, some of which the kit model already holds, since it was fitted on that very
# structure.  The fix: extract the same device instances alone, in place, with no routing,
# and subtract from the full extraction what kpex finds between those terminals of each
# device whose capacitance the kit model holds -- and only those.  Each model says which
# terminal-role pairs it holds, with the kit line that holds it (``HeldCaps``); a pair it
# does not hold (for the varactor: a gate to the substrate) stays in the netlist, as does
# coupling between different devices (no model holds it).

from dataclasses import field as _field  # noqa: E402 (this section's own import)


@dataclass(frozen=True)
class HeldCaps:
    """The capacitance a kit model holds between its terminals.

    roles: the terminal roles in kpex's X-line order (the subckt's pin order, substrate
    last); held: {(role, role): "kit file:line -- the element that holds it"}; kept:
    {(role, role): why such a pair is not held} for the pairs worth a reason; pcell: the
    layout PCell of the device (for the devices-alone reference layout)."""
    model: str
    pcell: str
    roles: tuple
    held: dict
    kept: dict = _field(default_factory=dict)

    def holds(self, a: str, b: str) -> str | None:
        return self.held.get((a, b)) or self.held.get((b, a))

    def why_kept(self, a: str, b: str) -> str:
        return self.kept.get((a, b)) or self.kept.get((b, a)) or NOT_HELD


# sg13_hv_svaricap, from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_svaricaphv_mod.lib
# (included by cornerMOShv.lib:121 for mos_tt):
#   :27  .subckt sg13_hv_svaricap G1 W G2 bn
#   :73  nmvcap1 G1 bi1 W0 sg13_hv_svaricap ...  (mosvar, osdi/mosvar.osdi: the MOS C-V of
#   :76  nmvcap2 G2 bi2 W0 sg13_hv_svaricap ...   gate to well, with its fringe: :118 cfrl,
#        :119 cfrw, "fringing capacitance in length/width direction" in mosvar.osdi); W0 is
#        W through the well resistance rww (:79)
#   :85  ck_g12 G1 G2a c = ((ck0+ckw*w)+ckwnx*w/(Nx*Ny))*Nx*Ny, :86 rk G2a G2: the coupling
#        of the two gate combs (15.7 fF at w=9.74u Nx=10; kpex finds 16.3 fF per device)
#   :80-82 dsubw W1 W (+ :81 rsubw W1 bn): the well-substrate JUNCTION, which kpex does not
#        extract (it makes the nwell a plate of net W), so kpex's W-sub! is wiring: not held
#   no element joins G1 or G2 to bn: gate-to-substrate capacitance is not held
_SVARICAP_LIB = "sg13g2_svaricaphv_mod.lib"
SVARICAP = HeldCaps(
    model="sg13_hv_svaricap", pcell="SVaricap", roles=("G1", "W", "G2", "bn"),
    held={("G1", "W"): f"{_SVARICAP_LIB}:73 nmvcap1 G1-W0 (mosvar gate-well C incl. fringe cfrl/cfrw :118-119)",
          ("G2", "W"): f"{_SVARICAP_LIB}:76 nmvcap2 G2-W0 (mosvar gate-well C incl. fringe cfrl/cfrw :118-119)",
          ("G1", "G2"): f"{_SVARICAP_LIB}:85 ck_g12 G1-G2a (gate comb coupling, rk :86)"},
    kept={("G1", "bn"): f"{_SVARICAP_LIB}:27-86: no element joins a gate to bn",
          ("G2", "bn"): f"{_SVARICAP_LIB}:27-86: no element joins a gate to bn",
          ("W", "bn"): f"{_SVARICAP_LIB}:80-82 dsubw is the well junction, which kpex does not "
                       "extract (the nwell is a plate of net W): kpex's W-sub! is wiring"})
NOT_HELD = "no element of the kit model joins these terminals"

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


def deembed(full_text: str, ref_text: str, models: Sequence[HeldCaps]) -> tuple[str, list[dict]]:
    """Subtract from ``full_text`` the caps that ``ref_text`` (the same devices alone) holds
    between those terminals of each device whose pair its model holds (``HeldCaps``).
    Devices pair up in order within each (model, parameters) group; the counts must agree.
    Each net pair's Cext lines are scaled down together, never below zero.

    Returns (text, report): one row per net pair on which the reference found capacitance
    between a device's terminals: {"pair", "roles", "models", "in_devices_fF",
    "removed_fF", "held_by"} -- held_by lists the kit lines that hold what was removed, or
    is None when the pair stays (then "why_kept" says so)."""
    spec = {h.model: h for h in models}
    full, ref = _devices(full_text, spec), _devices(ref_text, spec)
    if {k: len(v) for k, v in full.items()} != {k: len(v) for k, v in ref.items()}:
        raise ValueError("de-embedding: the reference extraction holds other devices than the layout")
    ref_caps = _caps(ref_text)
    remove: dict[tuple[str, str], float] = {}
    rows: dict[tuple[str, str], dict] = {}
    for k, devs in ref.items():
        h = spec[k[0]]
        for rd, fd in zip(devs, full[k]):
            if len(rd.nets) != len(h.roles):
                raise ValueError(f"{rd.name} {h.model}: {len(rd.nets)} terminals, roles {h.roles}")
            role = {n: i for i, n in enumerate(rd.nets)}
            for _, a, b, c in ref_caps:
                if a in role and b in role and a != b:
                    pair = tuple(sorted((fd.nets[role[a]], fd.nets[role[b]])))
                    if pair[0] == pair[1]:
                        continue
                    ra, rb = h.roles[role[a]], h.roles[role[b]]
                    why = h.holds(ra, rb)
                    row = rows.setdefault(pair, {"roles": set(), "models": set(), "in_devices_fF": 0.0,
                                                 "held": set(), "kept": set()})
                    row["roles"].add("-".join(sorted((ra, rb))))
                    row["models"].add(h.model)
                    row["in_devices_fF"] += c
                    if why:
                        row["held"].add(why)
                        remove[pair] = remove.get(pair, 0.0) + c
                    else:
                        row["kept"].add(f"{h.model}: {h.why_kept(ra, rb)}")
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
    report = []
    for (a, b), row in sorted(rows.items()):
        removed = min(remove.get((a, b), 0.0), total.get((a, b), 0.0))
        r = {"pair": f"{a}-{b}", "roles": "/".join(sorted(row["roles"])),
             "models": "/".join(sorted(row["models"])), "in_devices_fF": row["in_devices_fF"],
             "removed_fF": removed, "held_by": "; ".join(sorted(row["held"])) or None}
        if row["kept"]:
            r["why_kept"] = "; ".join(sorted(row["kept"]))
        report.append(r)
    return "\n".join(out) + "\n", report


def deembed_table(report: list[dict]) -> str:
    """The de-embedding report as text lines (pex prints it)."""
    lines = [f"{'net pair':<16s} {'roles':<12s} {'in devices':>10s} {'removed':>8s}  held by (kit line)"]
    for r in report:
        lines.append(f"{r['pair']:<16s} {r['roles']:<12s} {r['in_devices_fF']:8.2f}fF {r['removed_fF']:6.2f}fF  "
                     + (r["held_by"] or "") + (f"{'; ' if r['held_by'] else ''}kept: {r['why_kept']}"
                                               if r.get("why_kept") else ""))
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------
# Floating nodes
# ---------------------------------------------------------------------------------------
# ngspice has no global nodes: a name such as ``sub!`` inside a subckt is a local node of
# each instance, and one that nothing else names floats (``.option rshunt`` only keeps the
# matrix regular).  The check: flatten the netlist from its top subckt and join every node
# to the nodes it has a DC path to (resistors, inductors, sources, the terminals of a kit
# device other than a capacitor); a node with no DC path to a port of the top subckt or to
# ground floats.  Conductors that the extraction reports only through their coupling
# capacitances (kpex's Cext lines: pieces of metal no device terminal touches) are what
# they are and are not counted; a device or model terminal left on such a node is.

CAP_MODELS = ("cap_cmim",)


def _subckts(text: str) -> dict[str, dict]:
    subs, cur = {}, None
    for line in _logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = subs[tok[1]] = {"ports": [t for t in tok[2:] if "=" not in t], "lines": []}
        elif head == ".ends":
            cur = None
        elif cur is not None and not head.startswith("."):
            cur["lines"].append(tok)
    return subs


def floating_nodes(text: str, top: str) -> list[str]:
    """Nodes of the flattened subckt ``top`` (hierarchical names, e.g. xpex.sub!) that a
    device or model terminal names but that have no DC path to a port of ``top`` or to
    ground."""
    subs = _subckts(text)
    if top not in subs:
        raise ValueError(f"no .subckt {top}")
    parent: dict[str, str] = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def join(a, b):
        parent[find(a)] = find(b)

    terminal, cap_only = set(), set()

    def walk(name, path, netmap):
        local = lambda n: "0" if n.lower() in ("0", "gnd") and n not in netmap else netmap.get(n, f"{path}{n}")
        for tok in subs[name]["lines"]:
            head = tok[0].lower()
            pos = [t for t in tok[1:] if "=" not in t]
            if head[0] == "k":                      # couples inductors: no nodes
                continue
            if head[0] == "x":
                model, nodes = pos[-1], [local(n) for n in pos[:-1]]
                if model in subs:                   # a model's pins are terminals too
                    terminal.update(nodes)
                    walk(model, f"{path}{tok[0].lower()}.", dict(zip(subs[model]["ports"], nodes)))
                    continue
                terminal.update(nodes)
                if model not in CAP_MODELS:         # a kit device: its terminals are one node
                    for n in nodes[1:]:
                        join(nodes[0], n)
                continue
            nodes = [local(n) for n in pos[:2]]
            if head[0] == "c":
                cap_only.update(nodes)
                continue
            terminal.update(nodes)
            if head[0] in "rlv":
                join(nodes[0], nodes[1])

    walk(top, "", {p: p for p in subs[top]["ports"]})
    anchors = {find(p) for p in subs[top]["ports"]} | {find("0")}
    return sorted(n for n in terminal if find(n) not in anchors)
