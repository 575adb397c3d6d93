"""make lvs: the kit's KLayout LVS (deep mode) of a block against its CDL.
run_lvs.py exits 0 even on a mismatch, so the result is read from the .lvsdb
cross-reference: every circuit pair, net, pin and device must match (device sizes are
compared by the deck, so a size error shows as a device mismatch).

  python -m signoff.lvs GDS CDL TOPCELL RUN_DIR
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from deltatank import kit, runs, tools

BAD = ("Mismatch", "NoMatch", "Skipped")


def compare(lvsdb: Path) -> dict:
    """Status of every circuit pair and every non-matching object in the cross-reference."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError(f"{lvsdb} holds no cross-reference (comparison did not run)")
    circuits, problems = {}, []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        st = str(cp.status()).split(".")[-1]
        circuits[name] = st
        for kind, it in (("net", xref.each_net_pair), ("pin", xref.each_pin_pair),
                         ("device", xref.each_device_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for pair in it(cp):
                s = str(pair.status()).split(".")[-1]
                if any(s.startswith(b) for b in BAD):
                    x, y = pair.first(), pair.second()
                    problems.append(f"{name}: {kind} {x.expanded_name() if x else '-'} / "
                                    f"{y.expanded_name() if y else '-'}: {s}")
    match = bool(circuits) and all(s == "Match" for s in circuits.values()) and not problems
    return {"match": match, "circuits": circuits, "problems": problems}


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
        subprocess.run(cmd, cwd=run_dir, env=kit.env(), stdout=log, stderr=subprocess.STDOUT)
    seconds = time.perf_counter() - t0
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS wrote no .lvsdb; see {run_dir}/lvs.log")
    r = compare(dbs[0])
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
