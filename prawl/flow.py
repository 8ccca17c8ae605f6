"""Glue for the PRAWL block flow (flow/Makefile): platform settings, checks, sign-off, report.

    python -m prawl.flow config  --lib LIB.lib --lef LEF --out platform.tcl --margin UM --cts-buf C
                                 [--clock-port P --rcx-dir DIR --tech-lef LEF --period NS --io-fraction F]
    python -m prawl.flow check-cells --def X.def --lib LIB.lib          (every row cell used?)
    python -m prawl.flow signoff --gds X.gds --cdl X.cdl --top T --run-dir DIR
    python -m prawl.flow report  --work DIR --top T [--md OUT.md]
    python -m prawl.flow notap   --def X.def --lef LEF --out DIR --top T -- MERGE_GDS_COMMAND...
    python -m prawl.flow wire-caps --table wire_caps.txt --out wire_caps.json  (flow/parasitics.toml)

Every number of the row (site, row height, track pitches, rail width, tap cell and distance,
tapless fillers, NWell overhang) is read from template/prawl.toml; cell roles (tie cells,
dont_use cells) from the Liberty the flow runs on; the sign-off values from template/signoff.toml,
the RC rules per corner from template/corners.toml, the estimates' wire RC from
flow/parasitics.toml and the tech LEF.  Nothing is retyped here.
"""
import argparse
import json
import math
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from . import ROOT, env, read_toml, template


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- Liberty facts
def lib_cells(lib: Path) -> dict[str, dict]:
    """cell -> {area, dont_use, pins: {name: (direction, function)}} from a Liberty file."""
    from liberty.parser import parse_liberty
    text = Path(lib).read_text()
    lib_grp = parse_liberty(text)
    out = {}
    for c in lib_grp.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        pins = {}
        for p in c.get_groups("pin"):
            d = str(p.get("direction", "")).strip('"')
            f = p.get("function")
            pins[str(p.args[0]).strip('"')] = (d, str(f).strip('"') if f is not None else None)
        du = c.get("dont_use")
        out[name] = {"area": float(c.get("area", 0)), "dont_use": str(du).lower() == "true",
                     "pins": pins, "seq": bool(c.get_groups("ff") or c.get_groups("latch"))}
    return out


def tie_cells(cells: dict) -> dict[str, tuple[str, str]]:
    """{'hi': (cell, pin), 'lo': (cell, pin)}: single-output cells whose function is 1 / 0."""
    ties = {}
    for n, c in sorted(cells.items()):
        if c["dont_use"]:
            continue
        outs = [(p, f) for p, (d, f) in c["pins"].items() if d == "output"]
        ins = [p for p, (d, _) in c["pins"].items() if d == "input"]
        if len(outs) == 1 and not ins and outs[0][1] in ("1", "0"):
            ties.setdefault("hi" if outs[0][1] == "1" else "lo", (n, outs[0][0]))
    if set(ties) != {"hi", "lo"}:
        raise FlowError("the Liberty has no tie-high and tie-low cell (function \"1\" / \"0\")")
    return ties


def buffer_cell(cells: dict) -> tuple[str, str, str]:
    """(cell, input, output) of the smallest usable buffer (one input A, output function = A)."""
    bufs = []
    for n, c in cells.items():
        ins = [p for p, (d, _) in c["pins"].items() if d == "input"]
        outs = [(p, f) for p, (d, f) in c["pins"].items() if d == "output"]
        if not c["dont_use"] and not c["seq"] and len(ins) == 1 and len(outs) == 1 and outs[0][1] == ins[0]:
            bufs.append((c["area"], n, ins[0], outs[0][0]))
    if not bufs:
        raise FlowError("the Liberty has no buffer cell")
    return min(bufs)[1:]


def physical_cells(t) -> list[str]:
    """Cells without logic that synthesis never picks: the tap cell and the tapless fillers."""
    return [t.tap.tap_cell, *t.tap.tapless]


def lef_widths(lef: Path) -> dict[str, float]:
    text = Path(lef).read_text()
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([0-9.]+)\s+BY", text, re.S)}


def lef_site(lef: Path, name: str) -> tuple[float, float]:
    m = re.search(rf"SITE\s+{re.escape(name)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", Path(lef).read_text(), re.S)
    if not m:
        raise FlowError(f"{lef}: no SITE {name} (the site named in template/prawl.toml)")
    return float(m.group(1)), float(m.group(2))


# ---------------------------------------------------------------- platform.tcl
def _snap_up(v: float, grid: float) -> float:
    return round(math.ceil(v / grid - 1e-9) * grid, 6)


SIGNOFF = ROOT / "template" / "signoff.toml"


def signoff_values(period: float | None = None, io_fraction: float | None = None) -> dict:
    """The default constraints and STA limits (template/signoff.toml) as platform.tcl names;
    a design's own period or IO fraction (make CLOCK_PERIOD=, IO_PCT=) replaces the table's."""
    s = _toml(SIGNOFF)
    try:
        v = {"clock_period": period if period is not None else s["clock"]["period_ns"],
             "clock_duty": s["clock"]["duty"],
             "uncertainty_setup": s["clock"]["uncertainty_setup_ns"],
             "uncertainty_hold": s["clock"]["uncertainty_hold_ns"],
             "io_delay_fraction": io_fraction if io_fraction is not None else s["io"]["delay_fraction"],
             "input_transition": s["io"]["input_transition_ns"],
             "output_load": s["io"]["output_load_ff"] / 1000.0,      # pF, the Liberty's unit
             "derate_early": s["derate"]["early"], "derate_late": s["derate"]["late"],
             "max_transition": s["limits"]["max_transition_ns"]}
    except KeyError as e:
        raise FlowError(f"{SIGNOFF}: no value {e}")
    bad = [k for k, x in v.items() if not isinstance(x, (int, float)) or x <= 0]
    if bad:
        raise FlowError(f"{SIGNOFF}: {', '.join(bad)} must be a positive number")
    return v


def rcx_rules(rcx_dir: Path) -> dict[str, Path]:
    """OpenRCX rules file per sign-off corner, from template/corners.toml's rcx."""
    corners = _toml(ROOT / "template" / "corners.toml")
    out = {}
    for c in ("ss", "tt", "ff"):
        if "rcx" not in corners.get(c, {}):
            raise FlowError(f"template/corners.toml: corner {c} has no rcx")
        out[c] = Path(rcx_dir) / f"ihp-sg13g2.{corners[c]['rcx']}.magic.rules"
        if not out[c].is_file():
            raise FlowError(f"{out[c]}: OpenRCX rules of corner {c} not found")
    return out


PARASITICS = ROOT / "flow" / "parasitics.toml"


def wire_rc(tech_lef: Path) -> dict:
    """Per-µm wire R (kohm) and C (pF) of the signal and clock estimates: the tech LEF layer
    named in flow/parasitics.toml, its capacitance scaled by the table's correlation factor."""
    table = _toml(PARASITICS)
    text = Path(tech_lef).read_text()
    out = {}
    for kind in ("signal", "clock"):
        try:
            layer, scale = table[kind]["layer"], float(table[kind]["c_scale"])
        except KeyError as e:
            raise FlowError(f"{PARASITICS}: [{kind}] has no {e}")
        m = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}", text, re.M | re.S)
        if not m:
            raise FlowError(f"{tech_lef}: no LAYER {layer}")
        body = m.group(1)
        vals = {}
        for key, pat in (("width", r"^\s*WIDTH\s+([\d.]+)\s*;"), ("rsq", r"RESISTANCE RPERSQ\s+([\d.eE+-]+)"),
                         ("csq", r"CAPACITANCE\s+CPERSQDIST\s+([\d.eE+-]+)"), ("edge", r"EDGECAPACITANCE\s+([\d.eE+-]+)")):
            f = re.search(pat, body, re.M)
            if not f:
                raise FlowError(f"{tech_lef}: LAYER {layer} has no {key}")
            vals[key] = float(f.group(1))
        out[f"wire_r_{kind}"] = vals["rsq"] / vals["width"] / 1000.0
        out[f"wire_c_{kind}"] = scale * (vals["csq"] * vals["width"] + 2 * vals["edge"])
    return out


def wire_caps(table: Path, least: float = 0.002) -> dict:
    """flow/parasitics.toml's correlation from make wire-caps' table: per kind of net, the sum of
    the extracted wire capacitance over the sum of the estimate (nets with an estimate of at
    least `least` pF), with the 10th and 90th percentile of the per-net ratio."""
    rows = {}
    for n, line in enumerate(Path(table).read_text().splitlines(), 1):
        f = line.split()
        if len(f) != 4 or f[1] not in ("signal", "clock"):
            raise FlowError(f"{table}:{n}: not '<net> <signal|clock> <estimate> <extracted>': {line}")
        try:
            est, ext = (float(x.split("-")[0]) for x in f[2:])
        except ValueError:
            raise FlowError(f"{table}:{n}: capacitance is not a number: {line}")
        if est >= least:
            rows.setdefault(f[1], []).append((est, ext))
    out = {}
    for kind, r in sorted(rows.items()):
        q = sorted(b / a for a, b in r)
        out[kind] = {"nets": len(r), "c_scale": round(sum(b for _, b in r) / sum(a for a, _ in r), 2),
                     "p10": round(q[len(q) // 10], 2), "p90": round(q[9 * len(q) // 10], 2)}
    if set(out) != {"signal", "clock"}:
        raise FlowError(f"{table}: no {'/'.join(sorted({'signal', 'clock'} - set(out)))} nets")
    return out


def _toml(path: Path) -> dict:
    return read_toml(path, FlowError)


def config(lib: Path, lef: Path, out: Path, margin: float, cts_buf: str, clock_port: str = "clk",
           rcx_dir: Path | None = None, period: float | None = None,
           io_fraction: float | None = None, tech_lef: Path | None = None) -> None:
    t = template.get()
    row = t.row
    site = lef_site(lef, row.site_name)
    if abs(site[0] - row.site_width) > 1e-6 or abs(site[1] - row.height) > 1e-6:
        raise FlowError(f"{lef}: SITE {row.site_name} is {site[0]} x {site[1]}, the template says "
                        f"{row.site_width} x {row.height}")
    cells = lib_cells(lib)
    widths = lef_widths(lef)
    missing = [c for c in physical_cells(t) if c not in widths]
    if missing:
        raise FlowError(f"{lef}: physical cells {missing} (template [tap]) are not in the LEF")
    if cts_buf not in cells:
        raise FlowError(f"{lib}: clock buffer {cts_buf} is not in the Liberty")
    ties = tie_cells(cells)
    buf = buffer_cell(cells)
    # the NWell reaches nwell_overhang beyond every cell edge: the core keeps at least that much
    # from the die edge; the core corner sits on the Metal2 track grid (x) and on a row boundary (y;
    # OpenROAD snaps the rows to multiples of the row height).
    if margin < t.ring.nwell_overhang:
        raise FlowError(f"core margin {margin} µm is less than the NWell overhang "
                        f"{t.ring.nwell_overhang} µm (template [ring] nwell_overhang)")
    mx, my = _snap_up(margin, row.site_width), _snap_up(margin, row.height)
    fills = sorted(t.tap.tapless, key=lambda c: -widths[c])
    dont_use = sorted(n for n, c in cells.items() if c["dont_use"])
    no_synth = sorted(set(dont_use) | set(physical_cells(t)) | {ties["hi"][0], ties["lo"][0]})
    v = {
        "site": row.site_name, "row_height": row.height, "site_width": row.site_width,
        "m1_pitch": row.m1_pitch, "rail_width": row.rail_width,
        "tap_cell": t.tap.tap_cell, "tap_distance": t.tap.max_tap_distance,
        "fill_cells": " ".join(fills), "dont_use": " ".join(dont_use),
        "no_synth": " ".join(no_synth),
        "tiehi_cell": ties["hi"][0], "tiehi_port": ties["hi"][1],
        "tielo_cell": ties["lo"][0], "tielo_port": ties["lo"][1],
        "buf_cell": buf[0], "buf_in": buf[1], "buf_out": buf[2], "cts_buf": cts_buf, "core_margin_x": mx, "core_margin_y": my,
        "nwell_overhang": t.ring.nwell_overhang, "clock_port": clock_port,
    }
    v.update(signoff_values(period, io_fraction))
    if rcx_dir is not None:
        v.update({f"rcx_{c}": p for c, p in rcx_rules(rcx_dir).items()})
    if tech_lef is not None:
        v.update(wire_rc(tech_lef))
    lines = ["# Generated by python -m prawl.flow config from template/prawl.toml and the Liberty;",
             "# do not edit."]
    lines += [f"set prawl({k}) {{{val}}}" for k, val in v.items()]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- checks
def def_cells(def_path: Path) -> Counter:
    text = Path(def_path).read_text()
    comp = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not comp:
        raise FlowError(f"{def_path}: no COMPONENTS section")
    return Counter(m.group(1) for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", comp.group(1), re.M))


def def_placement(def_path: Path):
    """(dbu, rows [(y, x0, x1)], components [(name, master, x, y)]) of a placed DEF."""
    text = Path(def_path).read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS\s+(\d+)", text).group(1))
    rows = [(int(m.group(2)), int(m.group(1)), int(m.group(1)) + int(m.group(3)) * int(m.group(4)))
            for m in re.finditer(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)",
                                 text, re.M)]
    comp = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    comps = [(m.group(1), m.group(2), int(m.group(3)), int(m.group(4))) for m in
             re.finditer(r"-\s+(\S+)\s+(\S+)[^;]*?\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", comp)]
    return dbu, rows, comps


def check_taps(def_path: Path, lef: Path) -> list[str]:
    """Tap policy (template [tap]) on a finished block: every run of tapless cells lies between
    two cells that carry ties (never at a row end), is at most max_tap_distance long and keeps
    the tap rule (template.tap_run_legal: longer than kit_max_run, its fillers together); no
    site is left empty."""
    t = template.get()
    tapless = set(t.tap.tapless)
    widths = lef_widths(lef)
    dbu, rows, comps = def_placement(def_path)
    dmax = round(t.tap.max_tap_distance * dbu)
    by_row = {}
    for name, master, x, y in comps:
        by_row.setdefault(y, []).append((x, x + round(widths[master] * dbu), master, name))
    errs = []
    for y, x0, x1 in rows:
        cells = sorted(by_row.get(y, []))
        pos, run_start, run = x0, None, []
        for xa, xb, master, name in cells + [(x1, x1, None, None)]:
            if xa != pos:
                errs.append(f"row y={y / dbu}: {(xa - pos) / dbu} µm empty at x={pos / dbu}")
            if master in tapless:
                run.append(master)
                if run_start is None:
                    run_start = xa
                    if xa == x0:
                        errs.append(f"row y={y / dbu}: tapless {name} ({master}) at the row start x={xa / dbu}")
            else:
                if run_start is not None:
                    if master is None:
                        errs.append(f"row y={y / dbu}: tapless run ends at the row end x={x1 / dbu}")
                    if xa - run_start > dmax:
                        errs.append(f"row y={y / dbu}: tapless run {run_start / dbu}..{xa / dbu} µm is longer "
                                    f"than {t.tap.max_tap_distance} µm")
                    elif not template.tap_run_legal(t, run, (xa - run_start) / dbu, master is None):
                        errs.append(f"row y={y / dbu}: tapless run {run_start / dbu}..{xa / dbu} µm breaks the "
                                    f"tap rule (its fillers not together: {' '.join(run)})")
                run_start, run = None, []
            pos = max(pos, xb)
    return errs


def row_cells(lib: Path, lef: Path) -> list[str]:
    """The row cells a block must use: every LEF macro that the Liberty has (the dont_use
    TIMBER cells too: the every-cell block instantiates them)."""
    cells = lib_cells(lib)
    return sorted(n for n in lef_widths(lef) if n in cells)


def check_cells(def_path: Path, lib: Path, lef: Path) -> list[str]:
    used = def_cells(def_path)
    return [c for c in row_cells(lib, lef) if used[c] == 0]


def signoff(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    from .verify import drc, lvs
    run_dir = Path(run_dir)
    res = {}
    t0 = time.monotonic()
    items = drc.run_items(gds, top, run_dir / "drc")
    res["drc_seconds"] = round(time.monotonic() - t0, 1)
    res["drc_errors"] = len(items)
    res["drc_rules"] = dict(Counter(i[0] for i in items))
    res["drc_items"] = [list(i) for i in items[:200]]
    t0 = time.monotonic()
    v = lvs.klayout(gds, cdl, top, run_dir / "lvs")
    res["lvs_match"], res["lvs_reason"] = v.ok, v.reason
    res["lvs_seconds"] = round(time.monotonic() - t0, 1)
    res["drc_log"] = str(run_dir / "drc")
    res["lvs_log"] = str(run_dir / "lvs" / "run_lvs.log")
    (run_dir / "signoff.json").write_text(json.dumps(res, indent=1))
    return res


def notap(def_path: Path, lef: Path, out: Path, top: str, merge: list[str]) -> dict:
    """The tap policy is the kit's latch-up rule: the routed block with every tap cell turned
    into the tapless filler of its width must fail LU.d/LU.d1 in the kit DRC, and nothing else
    (any other rule means the swap broke the layout).  `merge` is the flow's merge_gds.py
    command without --def/--out."""
    import subprocess
    from .verify import drc
    env.pdk_root()                      # a wrong or missing kit stops before anything is written
    for f in (def_path, lef):
        if not Path(f).is_file():
            raise FlowError(f"{f}: no such file (route the block first: make -C flow run)")
    t = template.get()
    w = lef_widths(lef)
    fill = [f for f in t.tap.tapless if w.get(f) == w.get(t.tap.tap_cell)]
    if not fill:
        raise FlowError(f"{lef}: no tapless filler as wide as {t.tap.tap_cell}")
    out.mkdir(parents=True, exist_ok=True)
    d, gds = out / f"{top}.def", out / f"{top}.gds"
    text = Path(def_path).read_text()
    n = text.count(f" {t.tap.tap_cell} + ")
    if not n:
        raise FlowError(f"{def_path} places no {t.tap.tap_cell}")
    d.write_text(text.replace(f" {t.tap.tap_cell} + ", f" {fill[0]} + "))
    p = subprocess.run([*merge, "--def", str(d), "--out", str(gds)], capture_output=True, text=True)
    if p.returncode:
        raise FlowError(f"merging {d} failed: {p.stderr[-2000:]}")
    return {"taps": n, "filler": fill[0], "rules": dict(drc.run(gds, top, out / "drc"))}


def notap_problem(rules: dict) -> str | None:
    """Why a DRC result of the tapless block does not show the tap policy guarding latch-up."""
    other = {r: k for r, k in rules.items() if not r.startswith("LU.")}
    if other:
        return f"rules other than latch-up fire, the swap broke the layout: {other}"
    if not rules.get("LU.d", 0) + rules.get("LU.d1", 0):
        return "the block without taps passes the kit latch-up rules LU.d/LU.d1: the tap check guards nothing"
    return None


# ---------------------------------------------------------------- report
STEPS = ["synth", "floorplan", "place", "cts", "grt", "drt", "finish", "gds", "sta", "signoff"]


def collect(work: Path) -> dict:
    work = Path(work)
    r = {"times": {}}
    for s in STEPS:
        f = work / "logs" / f"{s}.time"
        if f.exists():
            r["times"][s] = float(f.read_text().split()[0])
    for name in ("finish.json", "sta.json", "signoff/signoff.json"):
        f = work / "reports" / name
        if f.exists():
            r.update(json.loads(f.read_text()))
    if not (work / "reports" / "sta.ok").exists():          # the run stopped before or at STA
        failed = [s for s in STEPS if (work / "logs" / f"{s}.log").exists() and s not in r["times"]]
        r["stopped"] = failed[0] if failed else "not run"
        log = work / "logs" / f"{r['stopped']}.log"
        if log.exists():
            why = [l for l in log.read_text().splitlines() if "Error" in l or "error" in l]
            r["stopped_why"] = why[-1].strip() if why else ""
    return r


def markdown(rows: list[tuple[str, dict]]) -> str:
    head = ["design", "cells (std)", "cells (all)", "core µm²", "util %"] + \
           [f"{s} s" for s in STEPS] + ["DRC", "LVS"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, r in rows:
        drc = r.get("drc_errors")
        out.append("| " + " | ".join([
            name, str(r.get("std_cells", "")), str(r.get("all_cells", "")),
            f"{r['core_area']:.0f}" if "core_area" in r else "",
            f"{100 * r['utilisation']:.1f}" if "utilisation" in r else ""] +
            [f"{r['times'][s]:.1f}" if s in r.get("times", {}) else "" for s in STEPS] +
            ["" if drc is None else f"{drc} errors",
             "" if "lvs_match" not in r else ("match" if r["lvs_match"] else "MISMATCH")]) + " |")
    out += ["", "| design | corner | worst setup slack ns | worst hold slack ns |", "|---|---|---|---|"]
    for name, r in rows:
        for c, v in r.get("slack", {}).items():
            s = "n/a" if v.get("setup") is None else f"{v['setup']:.3f}"
            h = "n/a" if v.get("hold") is None else f"{v['hold']:.3f}"
            out.append(f"| {name} | {c} | {s} | {h} |")
    return "\n".join(out) + "\n"


def note(rows: list[tuple[str, dict]], command: str, made_at: str = "") -> str:
    out = ["# PRAWL block flow: routed blocks on PRAWL rows", "",
           f"Generated by `{command}` (flow/Makefile; numbers from build/flow/<top>/)"
           + (f", from runs at commit {made_at}" if made_at else "") + ".  CI routes the every-cell "
           "block in every run and compares its figures here (all but the step times, which are "
           "wall seconds of the run that made this file) with its own run (tests/test_flow.py); the "
           "gcd runs are not made in CI: their rows are those of that commit.", "",
           "Cells: std = logic cells incl. CTS buffers and ties; all = std + TAP + fillers. "
           "Utilisation = (std + TAP area) / core area. Step times are wall seconds "
           "(signoff = kit DRC `run_drc.py --no_density` + kit LVS `run_lvs.py --run_mode=deep`).",
           "Slack from OpenSTA on the routed netlist with the per-corner Liberty and SPEF "
           "(OpenRCX, kit rules max/nom/min for ss/tt/ff) under SPEC.md's sign-off values "
           "(template/signoff.toml); setup and hold at every corner; STA stops a run on a negative "
           "slack or a slew or capacitance violator.", ""]
    out.append(markdown(rows))
    for name, r in rows:
        out.append(f"- {name}: die {r.get('die_w', 0):.2f} x {r.get('die_h', 0):.2f} µm, "
                   f"{r.get('tap_cells', '?')} TAP, {r.get('filler_cells', '?')} fillers; "
                   f"DRC rules hit: {r.get('drc_rules') or ('none' if 'drc_errors' in r else 'DRC not run')}; Liberty {r.get('corners_liberty', {})}"
                   + (f"; **stopped at {r['stopped']}**: {r.get('stopped_why', '')}" if "stopped" in r else ""))
    return "\n".join(out) + "\n"


def figures(text: str, name: str) -> list[str]:
    """What a flow note says of one run that the run decides: its row of the cells table with
    the step times blanked, its slack rows and its summary line; a note without the run's row,
    slacks or line is refused."""
    cols = len(STEPS)
    row = [l for l in text.splitlines() if l.startswith(f"| {name} | ") and l.count("|") == 8 + cols]
    slack = [l for l in text.splitlines() if l.startswith(f"| {name} | ") and l.count("|") == 5]
    line = [l for l in text.splitlines() if l.startswith(f"- {name}: ")]
    if len(row) != 1 or len(slack) != 3 or len(line) != 1:
        raise ValueError(f"flow note: {name}: {len(row)} cells rows, {len(slack)} slack rows, {len(line)} "
                         "summary lines (1, 3 and 1 wanted)")
    c = row[0].split("|")
    c[6:6 + cols] = [" - "] * cols
    return ["|".join(c)] + slack + line


def commit() -> str:
    """The work tree's commit, and whether it has uncommitted changes."""
    git = lambda *a: subprocess.run(["git", "-C", str(ROOT), *a], capture_output=True, text=True).stdout.strip()
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if git("status", "--porcelain") else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("config")
    c.add_argument("--lib", required=True)
    c.add_argument("--lef", required=True)
    c.add_argument("--out", required=True)
    c.add_argument("--margin", type=float, required=True)
    c.add_argument("--cts-buf", required=True)
    c.add_argument("--clock-port", default="clk")
    c.add_argument("--rcx-dir", help="the kit's OpenRCX rules folder (corners.toml names the file per corner)")
    c.add_argument("--period", type=float, help="clock period, ns (default: template/signoff.toml)")
    c.add_argument("--io-fraction", type=float, help="IO delay / period (default: template/signoff.toml)")
    c.add_argument("--tech-lef", help="tech LEF whose layers flow/parasitics.toml names (wire RC of the estimates)")
    k = sub.add_parser("check-cells")
    k.add_argument("--def", dest="def_", required=True)
    k.add_argument("--lib", required=True)
    k.add_argument("--lef", required=True)
    q = sub.add_parser("check-taps")
    q.add_argument("--def", dest="def_", required=True)
    q.add_argument("--lef", required=True)
    s = sub.add_parser("signoff")
    s.add_argument("--gds", required=True)
    s.add_argument("--cdl", required=True)
    s.add_argument("--top", required=True)
    s.add_argument("--run-dir", required=True)
    r = sub.add_parser("report")
    r.add_argument("--work", required=True)
    r.add_argument("--name", required=True)
    w = sub.add_parser("wire-caps", help="flow/parasitics.toml's correlation from make wire-caps")
    w.add_argument("--table", required=True)
    w.add_argument("--out", required=True)
    m = sub.add_parser("note", help="reports/flow.md from finished runs")
    m.add_argument("--run", action="append", required=True, help="NAME=WORKDIR")
    m.add_argument("--out", required=True)
    m.add_argument("--command", required=True)
    n = sub.add_parser("notap", help="kit DRC of the block with its taps turned into fillers")
    n.add_argument("--def", dest="def_", required=True)
    n.add_argument("--lef", required=True)
    n.add_argument("--out", required=True)
    n.add_argument("--top", required=True)
    n.add_argument("merge", nargs="+", help="merge_gds.py command (after --)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "config":
            config(Path(a.lib), Path(a.lef), Path(a.out), a.margin, a.cts_buf, a.clock_port,
                   Path(a.rcx_dir) if a.rcx_dir else None, a.period, a.io_fraction,
                   Path(a.tech_lef) if a.tech_lef else None)
        elif a.cmd == "check-cells":
            miss = check_cells(Path(a.def_), Path(a.lib), Path(a.lef))
            if miss:
                sys.exit(f"error: {a.def_} does not use the row cells {', '.join(miss)}")
            print(f"every row cell is used in {a.def_}")
        elif a.cmd == "check-taps":
            errs = check_taps(Path(a.def_), Path(a.lef))
            if errs:
                sys.exit("error: tap policy broken in " + a.def_ + ":\n  " + "\n  ".join(errs[:30]))
            print(f"tap policy holds in {a.def_}")
        elif a.cmd == "signoff":
            res = signoff(Path(a.gds), Path(a.cdl), a.top, Path(a.run_dir))
            print(f"DRC: {res['drc_errors']} errors {res['drc_rules']} ({res['drc_seconds']} s); "
                  f"LVS: {'match' if res['lvs_match'] else 'MISMATCH'} ({res['lvs_seconds']} s)")
            if res["drc_errors"] or not res["lvs_match"]:
                for i in res["drc_items"][:30]:
                    print("  DRC", *i)
                sys.exit(f"error: sign-off failed (DRC report in {res['drc_log']}, LVS log {res['lvs_log']})")
        elif a.cmd == "report":
            res = collect(Path(a.work))
            print(markdown([(a.name, res)]), end="")
            (Path(a.work) / "reports" / "summary.json").write_text(json.dumps(res, indent=1))
        elif a.cmd == "notap":
            r = notap(Path(a.def_), Path(a.lef), Path(a.out), a.top, a.merge)
            print(f"{r['taps']} taps turned into {r['filler']}: kit DRC {r['rules']}")
            if notap_problem(r["rules"]):
                sys.exit(f"error: {notap_problem(r['rules'])}")
            print("latch-up rules caught the missing taps, no other rule fired")
        elif a.cmd == "wire-caps":
            res = wire_caps(Path(a.table))
            Path(a.out).write_text(json.dumps(res, indent=1))
            print(json.dumps(res))
        elif a.cmd == "note":
            rows = [(n, collect(Path(w))) for n, w in (r.split("=", 1) for r in a.run)]
            Path(a.out).write_text(note(rows, a.command, commit()))
            print(f"wrote {a.out}")
    except (FlowError, template.TemplateError, env.SetupError) as e:
        sys.exit(f"error: {e}")


if __name__ == "__main__":
    main()
