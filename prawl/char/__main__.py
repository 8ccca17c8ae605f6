"""Characterise the library: every cell at every corner, in parallel, into build/char/.

    python -m prawl.char [--corners tt,ss,ff] [--cells A,B] [--jobs N]

Then `python -m prawl.views` writes Liberty and Verilog from build/char/.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from .. import BUILD, func
from ..cdl import parse
from ..layout.cell import CELLS, all_cells
from . import comb, seq
from .bench import CharError

DEFAULT_CORNERS = ["tt", "ss", "ff"]


def characterise(name: str, corner: str) -> dict:
    cell = func.load(name)
    work = BUILD / "char" / corner / name
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    if not parse(CELLS / name / f"{name}.cdl").devices:
        data = {"arcs": [], "pins": {}, "leakage": [{"when": "", "value": 0.0}]}
    elif cell.is_seq:
        data = seq.characterise(cell, corner, work)
    else:
        data = comb.characterise(cell, corner, work)
    data.update(cell=name, corner=corner, seconds=round(time.time() - t0, 1))
    out = BUILD / "char" / corner / f"{name}.json"
    out.write_text(json.dumps(data, indent=1))
    return data


def _job(args):
    name, corner = args
    try:
        return characterise(name, corner)
    except CharError as e:
        return {"cell": name, "corner": corner, "error": str(e)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    ap.add_argument("--cells", default="", help="comma-separated (default: every cell)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("PRAWL_JOBS", 0)) or os.cpu_count())
    a = ap.parse_args(argv)
    names = [c for c in a.cells.split(",") if c] or all_cells()
    unknown = [n for n in names if n not in all_cells()]
    if unknown:
        sys.exit(f"error: not in the characterisation list (no cells/<NAME>/cell.toml): {', '.join(unknown)}")
    corners = a.corners.split(",")
    # longest first: sequential cells, then by transistor count
    jobs = sorted(((n, c) for n in names for c in corners),
                  key=lambda j: (-func.load(j[0]).is_seq, -len(parse(CELLS / j[0] / f"{j[0]}.cdl").devices)))
    t0 = time.time()
    print(f"characterising {len(names)} cells x {len(corners)} corners with {a.jobs} jobs", flush=True)
    errors = []
    with ProcessPoolExecutor(a.jobs) as pool:
        futs = [pool.submit(_job, j) for j in jobs]
        for k, f in enumerate(as_completed(futs), 1):
            r = f.result()
            if "error" in r:
                errors.append(r)
                print(f"  [{k}/{len(jobs)}] {r['cell']} {r['corner']}: FAILED {r['error']}", flush=True)
            else:
                print(f"  [{k}/{len(jobs)}] {r['cell']} {r['corner']}: {r['seconds']} s", flush=True)
    runs = sum(1 for c in corners for _ in (BUILD / "char" / c).rglob("*.sp"))
    print(f"wall time {time.time() - t0:.0f} s, {runs} ngspice decks")
    if errors:
        sys.exit(f"error: {len(errors)} characterisation job(s) failed (see above); no table was filled in")


if __name__ == "__main__":
    main()
