"""Build every cell from source and verify it: layout, kit DRC, kit LVS, Magic + netgen LVS,
the abutment array, the library LEF and reports/cells.md.

    python -m prawl.build [CELL ...] [--jobs N] [--no-array]

Exit status is non-zero when any cell fails to build, has a DRC error or an LVS mismatch.
"""
import argparse
import json
import os
import shutil
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import BUILD, ROOT, env, template
from .layout import array, cell, lef
from .layout.extract import extract
from .verify import drc, lvs


def _dir(name):
    return BUILD / "cells" / name


def gds(name):
    return _dir(name) / f"{name}.gds"


def layout_job(name):
    try:
        return cell.build(name, _dir(name)) | {"ok": True}
    except Exception as e:           # reported per cell; the run goes on and fails at the end
        return {"name": name, "ok": False, "error": f"{type(e).__name__}: {e}"}


GAP = 20.0   # µm between cells in the DRC gallery: beyond every rule's reach (LU.a 20)
SEGMENT = 150.0   # µm: the pair sequence is cut into rows about this long (consecutive pieces
                  # share their end cell, so every pair still abuts once): one row of every
                  # pair merged NWell and ThickGateOx into mm-long polygons and slowed the deck 7x


def sheets(names, with_array: bool, parts: int, gds_of=gds) -> list[tuple[str, list, dict]]:
    """GDS sheets for the kit DRC, run in parallel: each cell alone (a tapless cell between two
    TAP cells, as the tap policy says), 20 µm apart; the abutment array cut into pieces of four
    rows, dealt out over `parts` more sheets.  gds_of: cell name -> its GDS (default: the
    build's).  Each sheet: (top, placements, regions), so every
    violation is charged to the cell or the array it lies in."""
    t = template.get()
    H = t.row.height
    placements, regions, x = [], {}, 0.0
    for n in names:
        group = [t.tap.tap_cell, n, t.tap.tap_cell] if n in t.tap.tapless else [n]
        start = x
        for name, px, py, o in array.rows_at([(group, "R0")], gds_of, x0=x):
            placements.append((name, px, py, o))
            x = px + array.cell_width(gds_of(name), name)
        regions[n] = (start - GAP / 2, -GAP / 2, x + GAP / 2, H + GAP / 2)
        x += GAP
    out = [("PRAWL_CELLS", placements, regions)]
    if with_array:
        pieces = array.segments(array.pair_sequence(names), gds_of, SEGMENT)
        for k in range(parts):
            pl, y0 = [], 0.0
            for part in pieces[k::parts]:                # blocks of four rows, GAP apart
                y0 -= 4 * H + GAP
                pl += array.rows_at([(part, "R0"), (part, "MX"), (part, "MY"), (part, "R180")], gds_of, y0=y0)
            if pl:
                out.append((f"PRAWL_ARRAY_{k}", pl, {"PRAWL_ARRAY": (-1e9, -1e9, 1e9, 1e9)}))
    return out


def drc_job(sheet):
    top, placements, regions = sheet
    path = array.place(placements, gds, top, BUILD / "drc" / top / f"{top}.gds")
    found = drc.run_items(path, top, BUILD / "drc" / top)
    per = {n: {} for n in regions}
    for rule, where, x, y in found:
        if where != top:                        # found inside a cell: charge the cell itself
            key = where if where in per else f"inside {where}"
        else:                                   # found between instances: charge by position
            hit = [n for n, (x1, y1, x2, y2) in regions.items() if x1 <= x <= x2 and y1 <= y <= y2]
            key = hit[0] if hit else "outside every cell"
        per.setdefault(key, {})
        per[key][rule] = per[key].get(rule, 0) + 1
    narray = len(placements) if top.startswith("PRAWL_ARRAY") else 0
    return {"drc": per, "array_cells": narray}


def verify_job(name):
    """R+C extraction for simulation, then LVS by every path (prawl.verify.lvs)."""
    d = _dir(name)
    try:
        extract(name, d, "pex")         # R+C netlist for simulation and characterisation
        v = {x.path: x for x in lvs.check(name, cell.CELLS / name / f"{name}.cdl", gds(name), d / "lvs")}
        reasons = [str(x) for x in v.values() if not x.ok]
        if "Magic rails" in v:          # TAP, FILL: no devices to compare, the rails instead
            return {"name": name, "lvs_klayout": None, "lvs_netgen": v["Magic rails"].ok,
                    "port_order": None, "lvs_reasons": reasons}
        return {"name": name, "lvs_klayout": v["kit KLayout deck"].ok,
                "lvs_netgen": v["Magic + netgen"].ok, "port_order": v["port order"].ok,
                "lvs_reasons": reasons}
    except Exception as e:
        return {"name": name, "error": f"{type(e).__name__}: {e}"}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells to build (default: all under cells/)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("PRAWL_JOBS", 0)) or os.cpu_count())
    ap.add_argument("--no-array", action="store_true", help="skip the abutment array")
    a = ap.parse_args(argv)
    template.get()                                  # a malformed table stops everything here
    env.pdk_root()                                  # so does a missing kit or tool, before any
    for t in ("magic", "netgen", "klayout"):        # output is touched
        env.tool(t)
    env.kit_python()
    names = a.cells or cell.all_cells()
    unknown = [n for n in names if not (cell.CELLS / n / "cell.toml").exists()]
    if unknown:
        sys.exit(f"unknown cell(s): {', '.join(unknown)} (no cells/<NAME>/cell.toml)")
    t0 = time.time()
    print(f"building {len(names)} cells with {a.jobs} jobs", flush=True)
    with ProcessPoolExecutor(a.jobs) as pool:
        built = {r["name"]: r for r in pool.map(layout_job, names)}
    for n, r in built.items():
        print(f"  layout {n:12s} {'ok' if r['ok'] else 'FAILED: ' + r['error']}", flush=True)
    good = [n for n in names if built[n]["ok"]]
    t_layout = time.time() - t0
    results = {}
    with_array = not a.no_array and not a.cells and len(good) == len(names)
    if (BUILD / "drc").exists():
        shutil.rmtree(BUILD / "drc")                # no stale sheet or report survives
    with ProcessPoolExecutor(a.jobs) as pool:
        drc_f = [pool.submit(drc_job, sh) for sh in sheets(good, with_array, a.jobs)]
        futs = [pool.submit(verify_job, n) for n in good]
        for f in as_completed(futs):
            r = f.result()
            results[r["name"]] = r
            print(f"  LVS {r['name']:12s} " + (r.get("error") or
                  f"klayout {_word(r['lvs_klayout'])}, netgen {_word(r['lvs_netgen'])}, "
                  f"port order {_word(r['port_order'])}"), flush=True)
            for why in r.get("lvs_reasons", []):
                print(f"      {why}", flush=True)
        d = {"drc": {}, "array_cells": 0}
        for f in drc_f:
            r = f.result()
            d["array_cells"] += r["array_cells"]
            for n, rules in r["drc"].items():
                for rule, k in rules.items():
                    d["drc"].setdefault(n, {})[rule] = d["drc"].get(n, {}).get(rule, 0) + k
                d["drc"].setdefault(n, {})
    for n, rules in d["drc"].items():
        print(f"  DRC {n:12s} {sum(rules.values())} {rules or ''}", flush=True)
        results.setdefault(n, {"name": n})
        results[n]["drc"] = sum(rules.values())
        results[n]["drc_rules"] = rules
    arr = results.get("PRAWL_ARRAY")
    if arr:
        arr["cells"] = d["array_cells"]
    wall = time.time() - t0
    rows = []
    ok = True
    for n in names:
        b, r = built[n], results.get(n, {})
        row = {"name": n, **{k: b.get(k) for k in ("sites", "width", "area", "devices")},
               **{k: r.get(k) for k in ("drc", "drc_rules", "lvs_klayout", "lvs_netgen", "port_order",
                                        "lvs_reasons")},
               "error": b.get("error") or r.get("error")}
        rows.append(row)
        ok &= bool(b["ok"] and r.get("drc") == 0 and r.get("lvs_klayout") is not False
                   and r.get("lvs_netgen") and r.get("port_order") is not False)
    unowned = {k: r.get("drc_rules") for k, r in results.items() if k not in names and k != "PRAWL_ARRAY"}
    ok &= not unowned                           # a violation that no cell or the array owns
    if arr:
        ok &= arr.get("drc") == 0
    elif not a.no_array and not a.cells:
        ok = False
    if not a.cells:
        BUILD.mkdir(exist_ok=True)
        lef.write_library([_dir(n) / f"{n}.lef" for n in good], BUILD / "prawl.lef")
    summary = table(rows, arr)
    print(summary)
    print(f"wall time: layout {t_layout:.1f} s, total {wall:.1f} s on {a.jobs} jobs")
    (BUILD / "results.json").write_text(json.dumps({"cells": rows, "array": arr, "unowned": unowned, "wall": wall},
                                                   indent=1, default=str))
    if not a.cells and ok:
        write_report(summary)
    if not ok:
        print("FAILED: see the table above", file=sys.stderr)
        return 1
    return 0


def _word(v):
    return "match" if v else ("n/a (no devices)" if v is None else "MISMATCH")


def table(rows, arr) -> str:
    t = template.get()
    lines = ["| cell | width (sites) | width µm | area µm² | transistors | DRC errors | LVS KLayout | LVS netgen | port order |",
             "|---|---:|---:|---:|---:|---:|---|---|---|"]
    for r in rows:
        if r["error"]:
            lines.append(f"| {r['name']} | | | | | | ERROR: {r['error']} | | |")
            continue
        drcs = f"{r['drc']}" + (f" {r['drc_rules']}" if r["drc"] else "")
        lines.append(f"| {r['name']} | {r['sites']} | {r['width']:.2f} | {r['area']:.2f} | "
                     f"{r['devices']} | {drcs} | {_word(r['lvs_klayout'])} | {_word(r['lvs_netgen'])} | "
                     f"{_word(r['port_order'])} |")
    if arr:
        lines.append(f"| abutment array ({arr['cells']} placements, R0/MX/MY/R180) | | | | | "
                     f"{arr['drc']}{' ' + str(arr['drc_rules']) if arr['drc'] else ''} | | | |")
    return "\n".join(lines)


def write_report(summary: str):
    t = template.get()
    text = f"""# PRAWL cells

Generated by `make` (`python -m prawl.build`); do not edit.

Row: {t.row.tracks} Metal1 tracks = {t.row.height} µm, site {t.row.site_width} µm. DRC: kit
`run_drc.py --no_density` (maximal deck); tapless cells ({', '.join(t.tap.tapless)}) are checked
between two {t.tap.tap_cell} cells. LVS: kit `run_lvs.py --run_mode=deep` against the hand CDL,
Magic extraction + netgen (no property error past the kit setup's tolerance) as a second opinion,
and the layout's port order against the CDL's `.subckt` line (`python -m prawl.verify.lvs`).

Width: one site per column of the cell grid; a contacted gate takes two columns (0.96 µm:
Cnt.a 0.16 + 2 x Cnt.f 0.11 + Gat.a3 0.45 = 0.83, rounded up to the 0.48 µm Metal2 pitch so
every gate and diffusion Cont sits on a Metal2 track), the shared ring side one more (Act.b from
the ring to the first diffusion); series stacks keep the same pitch.

{summary}
"""
    (ROOT / "reports" / "cells.md").write_text(text)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (template.TemplateError, env.SetupError) as e:
        sys.exit(f"error: {e}")
