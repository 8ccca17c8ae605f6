"""Characterise the library: every cell at every corner, in parallel, into build/char/.

    python -m prawl.char [--corners tt,ss,ff] [--cells A,B] [--jobs N] [--keep]
    python -m prawl.char --cells A,B --parts P,Q --keep   (kept cells: those parts again)
    python -m prawl.char --top-load --cells A,B [--corners ss]

Then `python -m prawl.views` writes Liberty and Verilog from build/char/.  --top-load measures,
per cell and corner, the load at which its slowest output transition, at the top of its input
slews, reaches the top of the slew range (the top of a load index of its own: [cell_loads] in
template/char.toml), and prints it; no table is written (its decks: build/char/<corner>/<cell>/top_load).
"""
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from .. import BUILD, ROOT, func
from ..cdl import parse
from ..layout.cell import CELLS, all_cells
from . import bench, comb, kept, seq, timber
from .bench import CharError

DEFAULT_CORNERS = ["tt", "ss", "ff"]
TIMBER_CHAR = ROOT / "timber" / "char"     # committed numbers of the TIMBER elements


def jobs_for(name: str, corner: str) -> list[tuple[str, str, str]]:
    cell = func.load(name)
    if cell.timber:
        return [(name, corner, p) for p in timber.parts(cell)]
    return [(name, corner, p) for p in (seq.parts(cell) if cell.is_seq else ["all"])]


def run_job(job) -> dict:
    """One piece of one cell at one corner; errors come back named, never as values."""
    name, corner, part = job
    cell = func.load(name)
    work = BUILD / "char" / corner / name
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    try:
        if not parse(CELLS / name / f"{name}.cdl").devices:
            data = {"arcs": [], "pins": {}, "leakage": [{"when": "", "value": 0.0}]}
        elif cell.timber:
            data = timber.run_part(cell, corner, part, work)
        elif cell.is_seq:
            data = seq.run_part(cell, corner, part, work)
        else:
            data = comb.characterise(cell, corner, work)
    except CharError as e:
        return {"job": job, "error": str(e)}
    return {"job": job, "data": data, "seconds": round(time.time() - t0, 1)}


def characterise(name: str, corner: str) -> dict:
    """One cell at one corner, serially (for scripts and tests)."""
    results = [run_job(j) for j in jobs_for(name, corner)]
    bad = [r["error"] for r in results if "error" in r]
    if bad:
        raise CharError("; ".join(bad))
    return save(name, corner, results)


def top_load_job(job) -> tuple:
    name, corner = job
    cell = func.load(name)
    if not parse(CELLS / name / f"{name}.cdl").devices:
        return job, f"{name}: no devices, no output to load"
    kind = timber if cell.timber else seq if cell.is_seq else comb
    start = bench.settings()["timber_loads" if cell.timber else "loads"][-1]
    work = BUILD / "char" / corner / name / "top_load"
    work.mkdir(parents=True, exist_ok=True)
    try:
        return job, bench.top_load(f"{name} {corner}",
                                   lambda c, tag: kind.top_transition(cell, corner, c, work, tag), start)
    except CharError as e:
        return job, str(e)


def top_loads(names, corners, processes) -> int:
    """Print each cell's bracket per corner and its top: the least lower end over the corners
    (the slowest corner's), rounded down to 3 significant digits."""
    with ProcessPoolExecutor(processes) as pool:
        got = dict(pool.map(top_load_job, [(n, c) for n in names for c in corners]))
    bad = [v for v in got.values() if isinstance(v, str)]
    top = bench.settings()["slews"][-1]
    for n in names:
        if any(isinstance(got[(n, c)], str) for c in corners):
            continue
        for c in corners:
            lo, hi = got[(n, c)]
            print(f"{n} {c}: output transition reaches {top} ns between {lo:.5g} and {hi:.5g} pF")
        lo = min(got[(n, c)][0] for c in corners)
        digits = 2 - math.floor(math.log10(lo))
        print(f"{n}: top load {math.floor(lo * 10 ** digits) / 10 ** digits:.{max(digits, 0)}f} pF")
    for v in bad:
        print(f"error: {v}", file=sys.stderr)
    return 1 if bad else 0


def save(name, corner, results) -> dict:
    order = jobs_for(name, corner)
    results = sorted(results, key=lambda r: order.index(tuple(r["job"])))     # arcs in part order
    data = seq.assemble([r["data"] for r in results]) if len(results) > 1 else results[0]["data"]
    data.update(cell=name, corner=corner, seconds=round(sum(r["seconds"] for r in results), 1))
    (BUILD / "char" / corner / f"{name}.json").write_text(json.dumps(data, indent=1))
    return data


def merge_kept(name, corner, results):
    """The kept file of one cell with the entries of some parts characterised again (build/char
    gets the merged file, --keep then stamps it): refused when a kept entry was edited."""
    old = json.loads((TIMBER_CHAR / corner / f"{name}.json").read_text())
    bad = kept.edited(old)
    if bad:
        raise CharError(f"{name} {corner}: kept entries edited: {', '.join(bad)}")
    new = seq.assemble([r["data"] for r in results])
    got = {(a["pin"], a["out"]) for a in new.get("arcs", [])}
    old["arcs"] = [a for a in old.get("arcs", []) if (a["pin"], a["out"]) not in got] + new.get("arcs", [])
    for k in ("constraints", "pins"):
        old.setdefault(k, {}).update(new.get(k, {}))
    old.update({k: v for k, v in new.items() if k not in ("arcs", "constraints", "pins")})
    for k in (kept.DIGESTS, "netlist_sha256", "generator_sha256"):
        old.pop(k, None)
    old.update(cell=name, corner=corner, seconds=round(sum(r["seconds"] for r in results), 1))
    (BUILD / "char" / corner / f"{name}.json").write_text(json.dumps(old, indent=1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    ap.add_argument("--cells", default="", help="comma-separated (default: every cell)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("PRAWL_JOBS", 0)) or os.cpu_count())
    ap.add_argument("--keep", action="store_true",
                    help="copy the results of cells with char = \"kept\" into timber/char/ (committed)")
    ap.add_argument("--parts", default="",
                    help="with --keep: characterise only these parts of kept cells; their entries replace "
                         "the kept file's, whose other entries must be as the characterisation wrote them")
    ap.add_argument("--top-load", action="store_true",
                    help="measure the load at which each cell's output transition reaches the top slew and print it (no table is written)")
    a = ap.parse_args(argv)
    # the TIMBER elements and generators (char = "kept"): ~2 h of ngspice on 2 cores, so not by
    # default; make timber-char keeps their numbers in timber/char/
    names = [c for c in a.cells.split(",") if c] or [n for n in all_cells() if not func.load(n).kept]
    unknown = [n for n in names if n not in all_cells()]
    if unknown:
        sys.exit(f"error: not in the characterisation list (no cells/<NAME>/cell.toml): {', '.join(unknown)}")
    corners = a.corners.split(",")
    if a.top_load:
        sys.exit(top_loads(names, corners, a.jobs))
    # longest first: sequential pieces, then by transistor count
    jobs = [j for n in names for c in corners for j in jobs_for(n, c)]
    parts = [p for p in a.parts.split(",") if p]
    if parts:
        if not a.keep or not all(func.load(n).kept for n in names):
            sys.exit("error: --parts re-characterises parts of kept cells: give --keep and kept cells only")
        jobs = [j for j in jobs if j[2] in parts]
    jobs.sort(key=lambda j: (j[2] == "all", -len(parse(CELLS / j[0] / f"{j[0]}.cdl").devices)))
    t0 = time.time()
    print(f"characterising {len(names)} cells x {len(corners)} corners ({len(jobs)} jobs) "
          f"with {a.jobs} processes", flush=True)
    errors, done = [], {}
    with ProcessPoolExecutor(a.jobs) as pool:
        futs = [pool.submit(run_job, j) for j in jobs]
        for k, f in enumerate(as_completed(futs), 1):
            r = f.result()
            name, corner, part = r["job"]
            if "error" in r:
                errors.append(r)
                print(f"  [{k}/{len(jobs)}] {name} {corner} {part}: FAILED {r['error']}", flush=True)
                continue
            print(f"  [{k}/{len(jobs)}] {name} {corner} {part}: {r['seconds']} s", flush=True)
            done.setdefault((name, corner), []).append(r)
    for (name, corner), rs in done.items():
        if parts:
            merge_kept(name, corner, rs)
        elif len(rs) == len(jobs_for(name, corner)):
            save(name, corner, rs)
    runs = sum(1 for c in corners for n in names for _ in (BUILD / "char" / c / n).rglob("*.sp"))
    print(f"wall time {time.time() - t0:.0f} s, {runs} ngspice decks")
    if errors:
        sys.exit(f"error: {len(errors)} characterisation job(s) failed (see above); no table was filled in")
    if a.keep:
        for (name, corner) in done:
            if func.load(name).kept:
                dst = TIMBER_CHAR / corner / f"{name}.json"
                dst.parent.mkdir(parents=True, exist_ok=True)
                data = json.loads((BUILD / "char" / corner / f"{name}.json").read_text())
                data.pop("seconds", None)
                data["netlist_sha256"] = bench.netlist_digest(name)
                if func.load(name).timber:      # an element: its constraints are measured in
                    gen = timber.Element(func.load(name), corner).gen          # its generator's group
                    data["generator_sha256"] = bench.netlist_digest(gen)
                data[kept.DIGESTS] = kept.digests(data)
                dst.write_text(json.dumps(data, sort_keys=True) + "\n")
                print(f"kept {dst}")


if __name__ == "__main__":
    main()
