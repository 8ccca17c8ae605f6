"""One cell from source: CDL + recipe -> placement -> routing -> Magic Tcl -> .mag, GDS, LEF.

    python -m prawl.layout.cell INV_1 [outdir]
"""
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import BUILD, ROOT, template
from ..cdl import parse
from ..env import pdk_root, tool
from . import auto
from .place import Rect, RecipeError, place
from .route import route

CELLS = ROOT / "cells"


class BuildError(RuntimeError):
    pass


def recipe(name: str) -> dict:
    path = CELLS / name / "cell.toml"
    if not path.exists():
        raise RecipeError(f"{path}: recipe missing")
    try:
        with open(path, "rb") as f:
            r = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise RecipeError(f"{path}: not valid TOML: {e}")
    if "layout" not in r:
        raise RecipeError(f"{path}: no [layout] section")
    return r


def all_cells() -> list[str]:
    return sorted(p.parent.name for p in CELLS.glob("*/cell.toml"))


def wires(P, usage):
    """Routed nodes/edges -> Metal1, Via1, Metal2, Via2, Metal3 rectangles."""
    t = template.get()
    pitch, pm = t.row.site_width, t.row.m1_pitch
    w1 = t.rules.m1_width / 2
    w2 = t.rules.m2_width / 2
    p1 = t.route.via_pad_m1 / 2
    p2x, p2y = (v / 2 for v in t.route.via_pad_m2)
    p3x, p3y = (v / 2 for v in t.route.via_pad_m3)
    sx, sy = (v / 2 for v in t.route.m2_stack_patch)
    w3 = t.rules.m3_width / 2
    v = t.route.via_cut_drawn / 2
    rects = []
    for net, (nodes, edges) in usage.items():
        # Metal1 width at each node: via pads and gate Cont pads are wider than a wire; a wire
        # joining two wide pads on adjacent tracks takes the narrower pad width (no M1.b notch)
        padw = {n: w for n, w in P.padw.items() if n in nodes}
        for a, b in edges:
            if {a[0], b[0]} == {"m1", "m2"}:
                padw[("m1",) + a[1:]] = t.route.via_pad_m1
        for a, b in sorted(edges):      # sorted: a stable script whatever the hash seed
            (la, ca, ta), (lb, cb, tb) = a, b
            xa, ya, xb, yb = ca * pitch, ta * pm, cb * pitch, tb * pm
            if {la, lb} == {"m2", "m3"}:
                rects += [Rect("via2", xa - v, ya - v, xa + v, ya + v),
                          Rect("m2", xa - p2x, ya - p2y, xa + p2x, ya + p2y),
                          Rect("m3", xa - p3x, ya - p3y, xa + p3x, ya + p3y)]
            elif la == lb == "m3":
                rects.append(Rect("m3", min(xa, xb) - w3, ya - w3, max(xa, xb) + w3, ya + w3))
            elif la != lb:
                rects += [Rect("via1", xa - v, ya - v, xa + v, ya + v),
                          Rect("m1", xa - p1, ya - p1, xa + p1, ya + p1),
                          Rect("m2", xa - p2x, ya - p2y, xa + p2x, ya + p2y)]
            elif la == "m1":
                w = w1
                lo, hi = min(xa, xb), max(xa, xb)
                if xa == xb:
                    w = max(w1, min(padw.get(a, 0), padw.get(b, 0)) / 2)
                    if max(padw.get(a, 0), padw.get(b, 0)) >= t.route.via_pad_m1:
                        # a via pad above a diffusion strip moved off the grid (ring beside
                        # it): the wire spans both x so no notch opens under the pad (M1.b)
                        cx = P.col_x.get(ca, xa)
                        lo, hi = min(lo, cx), max(hi, cx)
                rects.append(Rect("m1", lo - w, min(ya, yb) - w1, hi + w, max(ya, yb) + w1))
            elif xa == xb:                  # vertical Metal2: ends are via-pad long (M2.c1)
                rects.append(Rect("m2", xa - w2, min(ya, yb) - p2y, xa + w2, max(ya, yb) + p2y))
            else:                           # horizontal Metal2 between two columns
                rects.append(Rect("m2", min(xa, xb) - w2, ya - w2, max(xa, xb) + w2, ya + w2))
        if not edges and len(nodes) == 1 and next(iter(nodes)) in P.padw:
            # a lone gate pad (a port on one gate only): via-pad size meets M1.d
            n = next(iter(nodes))
            x, y = n[1] * pitch, n[2] * pm
            rects.append(Rect("m1", x - p1, y - p1, x + p1, y + p1))
        # a stacked Via1/Via2 with no Metal2 wire: Metal2 patch of at least M2.d
        m2_wired = {n for e in edges if e[0][0] == e[1][0] == "m2" for n in e}
        for n in sorted(nodes):
            if n[0] == "m2" and n not in m2_wired:
                x, y = n[1] * pitch, n[2] * pm
                rects.append(Rect("m2", x - sx, y - sy, x + sx, y + sy))
    return rects


def label_points(P, usage, ports):
    """One label per port on a Metal1 node of its net (a pin node where possible)."""
    t = template.get()
    pitch, pm = t.row.site_width, t.row.m1_pitch
    out = {}
    for port in ports:
        if port in ("VDD", "VSS"):
            y = 0.0 if port == "VSS" else t.row.height
            out[port] = (P.width / 2, y)
            continue
        cands = sorted(n for n in usage.get(port, (set(), set()))[0] if n[0] == "m1")
        pads = [n for n in cands if P.pads.get(n) == port]
        if not (pads or cands):
            raise BuildError(f"{P.name}: port {port} has no Metal1 shape")
        n = (pads or cands)[0]
        x = P.col_x.get(n[1], n[1] * pitch) if P.pads.get(n) == port and n[2] not in (
            t.nmos.gate_track, t.pmos.gate_track) else n[1] * pitch
        out[port] = (x, n[2] * pm)
    return out


def magic_tcl(name, P, rects, labels, pininfo) -> str:
    t = template.get()
    order = ["hvndiff", "hvpdiff", "hvpsd", "hvnsd", "poly", "m1", "m2", "m3", "nwell",
             "hvndc", "hvpdc", "hvpsc", "hvnsc", "pc", "via1", "via2"]
    lines = ["drc off", "snap internal", f"cellname rename (UNNAMED) {name}"]
    for layer in order:
        for r in rects:
            if r.layer == layer:
                r = r.norm()
                lines.append(f"box {r.x1}um {r.y1}um {r.x2}um {r.y2}um; paint {layer}")
    # port indices follow the CDL's .subckt order: the extracted netlist lists its pins in
    # this order, and LVS compares it with the schematic's (prawl.verify.lvs.port_order)
    for i, (port, (x, y)) in enumerate(labels.items(), start=1):
        io = pininfo.get(port, "B")
        cls = {"I": "input", "O": "output", "B": "inout"}[io]
        use = {"VDD": "power", "VSS": "ground"}.get(port, "signal")
        lines += [f"box {x:.4f}um {y:.4f}um {x:.4f}um {y:.4f}um",
                  f"label {port} c metal1", f"port make {i}",
                  f"port class {cls}", f"port use {use}"]
    lines += [f"property FIXED_BBOX \"0 0 {P.width:.3f} {t.row.height:.3f}\"",
              "property LEFclass CORE",
              f"property LEFsite {t.row.site_name}",
              "property LEFsymmetry \"X Y\"",
              f"save {name}.mag",
              f"gds write {name}.gds",
              f"lef write {name}.lef",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(script: Path, cwd: Path, log: Path):
    rc = pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    p = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                       cwd=cwd, capture_output=True, text=True, timeout=600,
                       env={**__import__("os").environ, "PDK": "ihp-sg13g2"}, stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BuildError(f"magic failed on {script} (see {log})")
    return p.stdout + p.stderr


def build(name: str, outdir: Path | None = None) -> dict:
    outdir = Path(outdir or BUILD / "cells" / name)
    outdir.mkdir(parents=True, exist_ok=True)
    for stale in ("gds", "lef", "mag"):
        (outdir / f"{name}.{stale}").unlink(missing_ok=True)
    sub = parse(CELLS / name / f"{name}.cdl")
    r = recipe(name)
    where = str(CELLS / name / "cell.toml")
    lay = r["layout"]
    if lay.get("auto"):                       # rows derived from the CDL (layout/auto.py)
        lay = {**lay, **auto.tokens(sub, lay.get("order"))}
    P = place(name, sub, lay, where)
    usage = route(P)
    rects = P.rects + wires(P, usage)
    labels = label_points(P, usage, sub.pins)
    script = outdir / f"{name}.tcl"
    script.write_text(magic_tcl(name, P, rects, labels, sub.pininfo))
    run_magic(script, outdir, outdir / f"{name}.magic.log")
    for ext in ("gds", "lef", "mag"):
        if not (outdir / f"{name}.{ext}").exists():
            raise BuildError(f"{name}: Magic wrote no {ext} (see {outdir / (name + '.magic.log')})")
    return {"name": name, "width": P.width, "sites": P.ncols, "devices": len(sub.devices),
            "area": round(P.width * template.get().row.height, 4), "dir": outdir}


if __name__ == "__main__":
    info = build(sys.argv[1], Path(sys.argv[2]) if len(sys.argv) > 2 else None)
    print(info)
