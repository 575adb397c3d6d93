"""make lvs: the kit's KLayout LVS (deep mode) of a block against its CDL.
run_lvs.py exits 0 even on a mismatch, so the result is read from the .lvsdb
cross-reference: every circuit pair, net, pin and device must match (device sizes are
compared by the deck, so a size error shows as a device mismatch), and the deck's own
verdict in its log must be "match" (its strict port mode checks the top-level labels,
which the cross-reference does not record).  The problem list starts with what names
the cause: a short (one layout net with two labels), a label on the wrong net, a device
whose size has no counterpart (parameter, both values, CDL instance name).

What the kit deck compares (KLayout 0.30, ihp-sg13g2 LVS): every primary parameter of a
device class with KLayout's default relative tolerance of 1e-6 — nmos W, L (fingers are
combined, W summed; AS/AD/PS/PD are not compared), rppd w, l, ps, b, m, cmim A, P, m
(w and l only through A and P), npn13G2 we, le, Nx, m (parallel devices combine into m),
svaricap w, l, Nx — except the inductors, whose w, s, d are compared within 5 %.

  python -m signoff.lvs GDS CDL TOPCELL RUN_DIR
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from deltatank import kit, runs, tools

BAD = ("Mismatch", "NoMatch", "Skipped", "MatchWithWarning")
# the kit deck's comparison (custom_devices.lvs): inductors compare w, s, d within 5 %;
# every other primary parameter is compared with KLayout's default relative 1e-6
TOL = {("inductor", "w"): 0.05, ("inductor", "s"): 0.05, ("inductor", "d"): 0.05,
       ("inductor3", "w"): 0.05, ("inductor3", "s"): 0.05, ("inductor3", "d"): 0.05}
DEFAULT_TOL = 1e-6


def _status(x) -> str:
    return str(x).split(".")[-1]


def _auto(name: str | None) -> bool:
    """KLayout's own names for unlabelled nets ($12) carry no design intent."""
    return not name or name.startswith("$")


def cdl_names(cdl: Path | None, topcell: str) -> dict:
    """{(name without its element letter, model lowercased): CDL instance name} for the
    devices of ``topcell``: the SPICE reader drops the letter (RB1 -> B1, CB1 -> B1)."""
    out: dict = {}
    if cdl is None or not Path(cdl).is_file():
        return out
    lines, inside = [], False
    for raw in Path(cdl).read_text().splitlines():
        t = raw.strip()
        if t.startswith("+") and lines:
            lines[-1] += " " + t[1:]
            continue
        lines.append(t)
    for t in lines:
        low = t.lower().split()
        if not low or t.startswith("*"):
            continue
        if low[0] == ".subckt":
            inside = len(low) > 1 and low[1] == topcell.lower()
        elif low[0] == ".ends":
            inside = False
        elif inside and low[0][0].isalpha():
            name = t.split()[0]
            for tok in low[1:]:
                if "=" not in tok:
                    out.setdefault((name[1:].upper(), tok), name)
    return out


def _params(d) -> dict:
    """Primary (compared) parameters: {lowercase name: (name, value)}."""
    return {p.name.lower(): (p.name, d.parameter(p.name))
            for p in d.device_class().parameter_definitions() if p.is_primary}


def _pstr(d) -> str:
    return " ".join(f"{n}={v:.6g}" for n, v in _params(d).values())


def _diff(a, b) -> dict:
    """Primary parameters the deck would find different: {name: (layout, schematic)}."""
    cls = a.device_class().name.lower()
    pa, pb = _params(a), _params(b)
    out = {}
    for k in sorted(set(pa) & set(pb)):
        x, y = pa[k][1], pb[k][1]
        tol = TOL.get((cls, k), DEFAULT_TOL)
        if abs(x - y) > tol * 0.5 * (abs(x) + abs(y)):
            out[pb[k][0]] = (x, y)
    return out


def _dstr(dd: dict, layout_name: str) -> str:
    return ", ".join(f"{k} {v[1]:.6g} in the schematic, {v[0]:.6g} in the layout ({layout_name})"
                     for k, v in dd.items())


def deck_verdict(log: Path) -> bool | None:
    """The kit deck's own verdict from its log: its compare also runs flag_missing_ports
    (strict port mode), which the cross-reference status does not carry."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if "Netlists don't match" in text:
        return False
    if "Netlists match" in text:
        return True
    return None


def compare(lvsdb: Path, cdl: Path | None = None, topcell: str | None = None) -> dict:
    """Status of every circuit pair and every non-matching object in the cross-reference.

    ``problems`` starts with the findings that name the cause — a short (one layout net
    holding two labels), a label on the wrong net (swapped pins), an open (a pin's label cut
    off from its devices), a device whose size has
    no counterpart on the other side (with the parameter and both values) — and then
    lists every non-matching net, pin and device pair, layout side first."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError(f"{lvsdb} holds no cross-reference (comparison did not run)")
    circuits, findings, problems = {}, [], []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        names = cdl_names(cdl, topcell or name)

        def dname(d, schematic):
            if d is None:
                return "-"
            n = d.expanded_name()
            if schematic:
                n = names.get((n.upper(), d.device_class().name.lower()), n)
            return n

        st = _status(cp.status())
        circuits[name] = st
        # nets: shorts (several labels on one layout net), labels on the wrong net, and
        # opens (a schematic pin's net is an unlabelled layout net: its label sits on a
        # piece cut off from it, which LVS purges as floating)
        sch_pins = {p.second().name() for p in xref.each_pin_pair(cp) if p.second() is not None}
        for pair in xref.each_net_pair(cp):
            x, y = pair.first(), pair.second()
            if x is not None and _auto(x.name) and y is not None and y.name in sch_pins:
                findings.append(f"{name}: open: schematic pin net {y.name} is the unlabelled layout net "
                                f"{x.name}: the {y.name} label is cut off from the devices on it")
                continue
            if x is None or _auto(x.name):
                continue
            labels = sorted(set(x.name.split(",")))
            if len(labels) > 1:
                findings.append(f"{name}: short: one layout net holds the labels {' and '.join(labels)}")
            elif y is not None and not _auto(y.name) and y.name not in labels:
                findings.append(f"{name}: label: layout net labelled {x.name} is schematic net {y.name} "
                                f"(pins swapped or mislabelled: {x.name}, {y.name})")
        # devices: paired ones that differ, unpaired ones without an equal counterpart
        lay, sch = [], []
        for pair in xref.each_device_pair(cp):
            x, y = pair.first(), pair.second()
            if x is not None and y is not None:
                dd = _diff(x, y)
                if dd:
                    findings.append(f"{name}: device {dname(y, True)} ({y.device_class().name}): "
                                    f"{_dstr(dd, dname(x, False))}")
            elif x is not None:
                lay.append(x)
            elif y is not None:
                sch.append(y)
        for y in list(sch):             # an equal unpaired layout device: collateral, not size
            twin = next((x for x in lay if x.device_class().name.lower() == y.device_class().name.lower()
                         and not _diff(x, y)), None)
            if twin is not None:
                lay.remove(twin)
                sch.remove(y)
        for y in sch:
            cls = y.device_class().name.lower()
            cands = [x for x in lay if x.device_class().name.lower() == cls]
            if not cands:
                findings.append(f"{name}: device {dname(y, True)} ({y.device_class().name} {_pstr(y)}): "
                                f"no layout device of this class left to match it")
                continue
            x = min(cands, key=lambda c: len(_diff(c, y)))
            lay.remove(x)
            findings.append(f"{name}: device {dname(y, True)} ({y.device_class().name}): "
                            f"{_dstr(_diff(x, y), dname(x, False))}")
        for x in lay:
            findings.append(f"{name}: layout device {dname(x, False)} ({x.device_class().name} {_pstr(x)}): "
                            f"not in the schematic")
        for kind, it in (("net", xref.each_net_pair), ("pin", xref.each_pin_pair),
                         ("device", xref.each_device_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for pair in it(cp):
                s = _status(pair.status())
                if any(s.startswith(bad) for bad in BAD):
                    x, y = pair.first(), pair.second()
                    if kind == "device":
                        xs, ys = dname(x, False), dname(y, True)
                    else:
                        xs, ys = (x.expanded_name() if x else "-"), (y.expanded_name() if y else "-")
                    problems.append(f"{name}: {kind} {xs} (layout) / {ys} (schematic): {s}")
    problems = findings + problems
    match = bool(circuits) and all(s == "Match" for s in circuits.values()) and not problems
    return {"match": match, "circuits": circuits, "problems": problems, "findings": findings}


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> dict:
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise ValueError(f"no such file {f}")
    run_dir = runs.fresh(Path(run_dir).resolve())
    cmd = [tools.python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.perf_counter()
    with open(run_dir / "lvs.log", "w") as log:
        # TMPDIR of its own (the kit's PCell library: see signoff/drc.py)
        subprocess.run(cmd, cwd=run_dir, env=dict(kit.env(), TMPDIR=str(run_dir)), stdout=log,
                       stderr=subprocess.STDOUT)
    seconds = time.perf_counter() - t0
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS wrote no .lvsdb; see {run_dir}/lvs.log")
    r = compare(dbs[0], cdl, topcell)
    r["deck"] = deck_verdict(run_dir / "lvs.log")
    if r["deck"] is not True:
        r["problems"].append(f"{topcell}: kit deck: " + ("netlists don't match (its log; strict port "
                             "mode also checks the top-level port labels)" if r["deck"] is False
                             else "no verdict in its log"))
        r["match"] = False
    r["seconds"] = seconds
    return r


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m signoff.lvs GDS CDL TOPCELL RUN_DIR", file=sys.stderr)
        return 2
    try:
        r = run(Path(argv[0]), Path(argv[1]), argv[2], Path(argv[3]))
    except (ValueError, RuntimeError, kit.NoKit) as exc:
        print(f"lvs: {exc}", file=sys.stderr)
        return 2
    tools.write_json(Path(argv[3]) / "lvs.json", r)
    for p in r["problems"]:
        print(f"  {p}")
    print(f"lvs {argv[2]}: {'MATCH' if r['match'] else 'MISMATCH'} "
          f"({', '.join(f'{k}={v}' for k, v in r['circuits'].items())}; {r['seconds']:.1f} s)")
    return 0 if r["match"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
