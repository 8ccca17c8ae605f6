"""Released views in the kit's layout: <out>/{cdl,lef,lib,verilog}.

    python -m prawl.views [--out libs.ref/prawl]

Liberty (one per corner) and Verilog come from jinja2 templates fed with the cell definitions
(cells/*/cell.toml) and the characterisation results (build/char/<corner>/<cell>.json); the LEF
is the library LEF of the last build.  Output is deterministic: two runs give the same bytes.
"""
import argparse
import json
import re
import shutil
import sys
from pathlib import Path

import jinja2

from . import BUILD, ROOT, func, spice, template
from .char import kept
from .char.bench import CharError, load_index, own_loads, settings
from .liberty import bilinear
from .layout.cell import CELLS, all_cells

LIB = "prawl"
OUT = ROOT / "libs.ref" / LIB
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "prawl" / "templates"),
                         keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
# reference point of the Verilog specify delays: input slew (ns) and load (pF), bilinear in
# each arc's tables on the cell's own indices (reports/compare_kit.md takes the same point)
REF_SLEW, REF_LOAD = 0.1, 0.01


def num(v: float) -> str:
    return f"{v:.5g}"


def rows(table) -> str:
    return ", \\\n            ".join('"' + ", ".join(num(v) for v in r) + '"' for r in table)


ENV.globals.update(num=num, rows=rows)
ENV.filters["num"] = num


def char_data(corner: str, name: str) -> dict:
    p = BUILD / "char" / corner / f"{name}.json"
    if func.load(name).kept:              # kept by make timber-char
        p = ROOT / "timber" / "char" / corner / f"{name}.json"
    if not p.exists():
        raise SystemExit(f"error: no characterisation of {name} at {corner} ({p}); run make char")
    d = json.loads(p.read_text())
    bad = kept.edited(d) if func.load(name).kept else []
    if bad:
        raise SystemExit(f"error: {p}: {', '.join(bad)} not as make timber-char wrote them (prawl/char/kept.py)")
    return d


def pin_capacitance(c: dict) -> dict:
    """A pin's Liberty capacitances from its characterised ones: capacitance the mean of rise
    and fall; with a range (TIMBER elements) the greater edge's greatest, and the range."""
    ranged = "rise_cap_min" in c
    return {"rise_cap": c["rise_cap"], "fall_cap": c["fall_cap"],
            "cap": max(c["rise_cap"], c["fall_cap"]) if ranged else (c["rise_cap"] + c["fall_cap"]) / 2,
            "range": {"rise": (c["rise_cap_min"], c["rise_cap"]),
                      "fall": (c["fall_cap_min"], c["fall_cap"])} if ranged else None}


def cell_context(name: str, corner: str) -> dict:
    cell = func.load(name)
    d = char_data(corner, name)
    t = template.get()
    try:
        own = own_loads(name)                 # a load index of its own: templates named after the cell
        index = own or (settings()["timber_loads"] if cell.timber else load_index(name))
    except CharError as e:
        raise SystemExit(f"error: {e}")
    if d["arcs"] and d.get("loads") != index:       # numbers without a recorded index are refused too
        raise SystemExit(f"error: {name} at {corner} was characterised on loads {d['loads']}, not on its "
                         f"index {index} (template/char.toml): characterise it again")
    width = json.loads((BUILD / "cells" / name / "info.json").read_text())["width"] \
        if (BUILD / "cells" / name / "info.json").exists() else None
    area = (width or _lef_width(name)) * t.row.height
    kind = "fill" if name.startswith("FILL") else "tap" if name == t.tap.tap_cell else "logic"
    leak = d["leakage"]
    seq, tb = cell.seq, cell.timber
    if tb:                                   # Liberty model of a TIMBER element: char/timber.py
        seq = {k: tb[k] for k in ("kind", "clock", "data", "clear", "output")} | {"kind": "ff"}
    pins = d.get("pins", {})
    inputs = []
    for p in cell.inputs:
        entry = {"name": p, **pin_capacitance(pins.get(p, {"rise_cap": 0.0, "fall_cap": 0.0})),
                 "clock": bool(seq and p == seq["clock"]) or bool(tb and p.startswith("DCK")),
                 "pulses": {}, "power": None, "checks": []}
        if tb:
            k = d["constraints"]
            if p == tb["data"]:
                entry["checks"] = [
                    {"related": tb[f"{kind}_tap"], "type": f"{kind}_rising", "template": "scalar",
                     "rise": k[f"{kind}_rise"], "fall": k[f"{kind}_fall"]} for kind in ("setup", "hold")]
        elif seq:
            mp = d["min_pulse"]
            if p == seq["clock"]:
                entry["pulses"]["min_pulse_width_high"] = mp["clock_high"]
                if "clock_low" in mp:
                    entry["pulses"]["min_pulse_width_low"] = mp["clock_low"]
                entry["power"] = d["clock_power"]
            if p == seq.get("clear"):
                entry["pulses"]["min_pulse_width_low"] = mp["clear_low"]
            k = d["constraints"]
            edge = "rising" if seq["kind"] == "ff" else "falling"
            if p == seq["data"]:
                entry["checks"] += [
                    {"related": seq["clock"], "type": f"setup_{edge}",
                     "rise": k["setup_rise"], "fall": k["setup_fall"]},
                    {"related": seq["clock"], "type": f"hold_{edge}",
                     "rise": k["hold_rise"], "fall": k["hold_fall"]}]
            if p == seq.get("clear"):
                entry["checks"] += [
                    {"related": seq["clock"], "type": "recovery_rising", "rise": k["recovery"], "fall": None},
                    {"related": seq["clock"], "type": "removal_rising", "rise": k["removal"], "fall": None}]
        inputs.append(entry)
    outputs = []
    for o in cell.outputs:
        fn = "IQ" if seq and o == seq["output"] else cell.functions.get(o, "")
        arcs = []
        for a in d["arcs"]:
            if a["out"] != o:
                continue
            arcs.append({"pin": a["pin"],
                         "sense": a.get("sense") if a.get("type") not in ("rising_edge", "falling_edge") else None,
                         "template": f"delay_template_{name}" if own else "timber_delay_template" if tb else "delay_template",
                         "etemplate": f"energy_template_{name}" if own else "timber_energy_template" if tb else "energy_template",
                         "type": a.get("type", "combinational"),
                         "rise": a.get("rise"), "fall": a.get("fall"),
                         # no internal_power where none was measured (TIMBER flag outputs)
                         "power": any(v for e in ("rise", "fall") if a.get(e)
                                      for row in a[e]["energy"] for v in row)})
        outputs.append({"name": o, "function": fn, "arcs": arcs})
    return {"name": name, "area": area, "kind": kind, "dont_use": cell.dont_use, "timber": bool(tb),
            "own_loads": own, "own_slews": settings()["timber_slews" if tb else "slews"], "loads": index,
            "max_capacitance": index[-1],
            "leakage": leak, "leakage_avg": sum(s["value"] for s in leak) / len(leak),
            "seq": seq, "inputs": inputs, "outputs": outputs}


def _lef_width(name: str) -> float:
    lef = (BUILD / "cells" / name / f"{name}.lef").read_text()
    return float(re.search(r"SIZE\s+([0-9.]+)\s+BY", lef).group(1))


def liberty(corner: str, names: list[str]) -> str:
    c = spice.corners()[corner]
    ctx = {"corner": {"key": corner, "name": c["name"], "vdd": c["vdd"], "temp": c["temp"]},
           "s": settings(), "cells": [cell_context(n, corner) for n in names]}
    return ENV.get_template("liberty.lib.j2").render(**ctx)


def verilog(names: list[str]) -> str:
    cells = []
    for n in names:
        cell = func.load(n)
        ctx = cell_context(n, "tt")
        vfun = {o: _vexpr(e) for o, e in cell.functions.items()}
        paths = []
        for o in ctx["outputs"]:
            for a in o["arcs"]:
                r, f = (at_ref(a[e]["delay"], ctx) if a[e] else None for e in ("rise", "fall"))
                rise, fall = path_delays(r, f)
                paths.append({"pin": a["pin"], "out": o["name"], "type": a["type"], "rise": rise, "fall": fall,
                              "why": ""})
                if cell.timber and a["type"] == "rising_edge" and a["pin"] != cell.timber["clock"] \
                        and cell.timber["kind"] == "ff":     # the master follows the selected tap
                    paths += [paths[-1] | {"pin": q, "why": f"repeats {a['pin']} => {o['name']} (a relayed "
                                           "borrow: not in the Liberty)"}
                              for q in sorted(p for p in cell.inputs if p.startswith("DCK")) if q != a["pin"]]
        checks = {}
        for p in ctx["inputs"]:
            for k in p["checks"]:
                checks[k["type"]] = check_limit(k)
            checks.update({f"{p['name']}_{k}": v for k, v in p["pulses"].items()})
        tb = None
        if cell.timber:
            tb = dict(cell.timber)
            tb["taps"] = sorted(p for p in cell.inputs if p.startswith("DCK"))
            tb["selects"] = sorted(p for p in cell.inputs if p.startswith("S") and p[1:].isdigit())
            # D's setup against the tap, per data edge: the model's sampling point
            setup = next(k for p in ctx["inputs"] for k in p["checks"] if k["type"] == "setup_rising")
            tb["setup"] = {e: setup[e][0][0] for e in ("rise", "fall")}
            dq = char_data("tt", n)["timber"].get("d_q")
            if dq:                           # the latch's transparent path: measured, not in the Liberty
                paths.append({"pin": tb["data"], "out": tb["output"], "type": "combinational",
                              "rise": at_ref(dq["rise"]["delay"], ctx), "fall": at_ref(dq["fall"]["delay"], ctx),
                              "why": "the open latch's D -> Q, measured by make timber-char (timber/char "
                                     "d_q) but not in the Liberty, which times the latch on CLK"})
        cells.append({"name": n, "desc": cell.description, "inputs": cell.inputs,
                      "outputs": cell.outputs, "fun": vfun, "seq": cell.seq, "paths": paths,
                      "checks": checks, "timber": tb})
    return ENV.get_template("cells.v.j2").render(cells=cells, lib=LIB)


def at_ref(table, ctx) -> float:
    """A table of the cell at the specify point REF_SLEW, REF_LOAD, on its own indices."""
    return bilinear(ctx["own_slews"], ctx["loads"], table, REF_SLEW, REF_LOAD)


def path_delays(rise, fall) -> tuple[float, float]:
    """Specify-path delays (ns): an edge with no table takes the other's; below 0 is 0."""
    return max(rise if rise is not None else fall, 0.0), max(fall if fall is not None else rise, 0.0)


def check_limit(check: dict) -> float:
    """A timing check's Verilog limit: the greatest entry of its rise and fall tables."""
    return max(max(max(row) for row in check[e]) for e in ("rise", "fall") if check[e])


def _vexpr(e: str) -> str:
    return {"0": "1'b0", "1": "1'b1"}.get(e, e.replace("!", "~"))


def library_lef(names) -> str:
    """build/prawl.lef, which only a build of every cell writes: stop when it is missing or older
    than a cell's own LEF (a build of some cells, `prawl.build CELL ...`, leaves it as it was)."""
    lef = BUILD / "prawl.lef"
    if not lef.exists():
        sys.exit("error: build/prawl.lef missing; run make first")
    newer = [n for n in names if (BUILD / "cells" / n / f"{n}.lef").exists()
             and (BUILD / "cells" / n / f"{n}.lef").stat().st_mtime > lef.stat().st_mtime]
    if newer:
        sys.exit(f"error: build/prawl.lef is older than the LEF of {', '.join(newer)}; run make (every cell)")
    return lef.read_text()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args(argv)
    out = Path(a.out)
    names = all_cells()
    texts = {}
    for corner in a.corners.split(","):
        texts[f"lib/{spice.corners()[corner]['name']}.lib"] = liberty(corner, names)
    texts[f"verilog/{LIB}.v"] = verilog(names)
    texts[f"cdl/{LIB}.cdl"] = "".join((CELLS / n / f"{n}.cdl").read_text() + "\n" for n in names)
    texts[f"lef/{LIB}.lef"] = library_lef(names)
    for rel, text in texts.items():       # all rendered before anything is written
        p = out / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        print(f"wrote {p}")


if __name__ == "__main__":
    main()
