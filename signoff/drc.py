"""make drc: the kit's full DRC deck on a block — default rule set with the extra
(maximal) rules, plus antenna; density and fill only on the finished tile.
Zero errors or the step fails.  Findings are fixed in the layout, never waived.

  python -m signoff.drc GDS TOPCELL RUN_DIR
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

import klayout.rdb as rdb

from deltatank import kit, runs, tools


def count(lyrdb: Path) -> dict[str, int]:
    """Items per rule category in a KLayout report database."""
    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    out: dict[str, int] = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        out[name] = out.get(name, 0) + 1
    return out


def run(gds: Path, topcell: str, run_dir: Path, block: bool = True) -> dict:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    run_dir = runs.fresh(Path(run_dir).resolve())
    cmd = [tools.python(), str(kit.drc_script()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--mp=1", "--density_thr=1", "--antenna"]
    if block:
        cmd.append("--no_density")
    t0 = time.perf_counter()
    with open(run_dir / "drc.log", "w") as log:
        # TMPDIR of its own: the kit's PCell library, which KLayout loads at start, writes and
        # deletes a fixed-name file there, so runs side by side must not share one
        proc = subprocess.run(cmd, cwd=run_dir, env=dict(kit.env(), TMPDIR=str(run_dir)), stdout=log,
                              stderr=subprocess.STDOUT)
    seconds = time.perf_counter() - t0
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC wrote no .lyrdb (exit {proc.returncode}); see {run_dir}/drc.log")
    cats: dict[str, int] = {}
    for db in dbs:
        for k, v in count(db).items():
            cats[k] = cats.get(k, 0) + v
    return {"errors": sum(cats.values()), "categories": cats, "exit": proc.returncode,
            "seconds": seconds, "lyrdb": [str(d) for d in dbs]}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m signoff.drc GDS TOPCELL RUN_DIR", file=sys.stderr)
        return 2
    try:
        r = run(Path(argv[0]), argv[1], Path(argv[2]))
    except (ValueError, RuntimeError, kit.NoKit) as exc:
        print(f"drc: {exc}", file=sys.stderr)
        return 2
    tools.write_json(Path(argv[2]) / "drc.json", r)
    for k, v in sorted(r["categories"].items()):
        print(f"  {k}: {v}")
    print(f"drc {argv[1]}: {r['errors']} errors ({r['seconds']:.1f} s)")
    return 0 if r["errors"] == 0 and r["exit"] == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
