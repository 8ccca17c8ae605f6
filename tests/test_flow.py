"""Issue 6: a routed block on PRAWL rows (flow/Makefile).

The every-cell block (flow/designs/prawl_allcells.v) runs from RTL to the merged GDS; the kit
DRC finds nothing, the kit LVS matches, every row cell is in it, the tap policy holds, and
OpenSTA reads the three corner Liberty files with the SPEF of each corner.  Bad input stops
the flow with the step named and its log, and leaves no GDS.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from prawl import ROOT, flow, template
from prawl.testrun import once_per_session

pytestmark = pytest.mark.slow

FLOW = ROOT / "flow"
TOP = "prawl_allcells"


def make(*args, timeout=3000):
    env = dict(os.environ, THREADS=os.environ.get("PRAWL_FLOW_THREADS", "2"))
    return subprocess.run(["make", "--no-print-directory", "-C", str(FLOW), *args],
                          capture_output=True, text=True, timeout=timeout, env=env)


def lib_vars():
    """The library views the flow reads (Makefile defaults unless overridden in the environment)."""
    return {k: make("-s", f"print-{k}", timeout=60).stdout.strip() for k in ("LEF", "LIB_TT", "CDL")}


@pytest.fixture(scope="module")
def block():
    """One flow run per test session, in the session's own folder (prawl.testrun)."""
    def run(folder):
        p = make("run", f"WORK={folder / TOP}")
        return {"rc": p.returncode, "log": p.stdout[-4000:] + "\n" + p.stderr[-2000:]}
    r, folder = once_per_session("flow", run)
    assert r["rc"] == 0, f"flow failed:\n{r['log']}"
    return folder / TOP


def test_block_drc_and_lvs(block):
    assert signoff_problems(json.loads((block / "reports" / "signoff" / "signoff.json").read_text())) == []
    # the DRC ran the kit deck on our merged GDS and wrote its report
    assert list((block / "reports" / "signoff" / "drc").glob("*.lyrdb"))


def signoff_problems(s: dict) -> list[str]:
    bad = [] if s.get("drc_errors") == 0 else [f"DRC {s.get('drc_errors')} errors {s.get('drc_rules')}"]
    return bad + ([] if s.get("lvs_match") is True else [f"LVS {s.get('lvs_match')}"])


def test_one_marker_and_one_lvs_defect_in_block_copies(block, tmp_path):
    """The kit decks on copies of the routed block: the merged GDS with one lone Metal1 strip
    5 nm narrower than M1.a beside the die gives that one marker and nothing else; the block's
    CDL with one INV_1 instance's input and output exchanged fails the kit LVS of the unchanged
    GDS."""
    import klayout.db as db
    from prawl.verify import drc, lvs
    ly = db.Layout()
    ly.read(str(block / "results" / f"{TOP}.gds"))
    top = ly.cell(TOP)
    bb = top.bbox()
    top.shapes(ly.layer(8, 0)).insert(db.Box(bb.right + 3000, bb.bottom + 3000, bb.right + 3155, bb.bottom + 5000))
    gds = tmp_path / f"{TOP}.gds"
    ly.write(str(gds))
    items = drc.run_items(gds, TOP, tmp_path / "drc")
    assert [i[0] for i in items] == ["M1.a"], items[:5]
    cdl = (block / "results" / f"{TOP}.cdl").read_text()
    line = next(ln for ln in cdl.splitlines() if ln.startswith("X") and ln.endswith(" INV_1"))
    f = line.split()
    bad = tmp_path / f"{TOP}.cdl"
    bad.write_text(cdl.replace(line + "\n", " ".join([f[0], f[2], f[1]] + f[3:]) + "\n", 1))
    v = lvs.klayout(block / "results" / f"{TOP}.gds", bad, TOP, tmp_path / "lvs")
    assert v.ok is False, v
    print(f"CAUGHT: one M1.a strip in a copy of the block GDS -> kit DRC (M1.a x1); {f[0]} Y/A exchanged "
          f"in a copy of its CDL -> kit LVS ({v.reason})")


@pytest.mark.parametrize("term", ["drc", "lvs"])
def test_one_signoff_term_off_in_a_report_copy_is_named(block, term):
    s = json.loads((block / "reports" / "signoff" / "signoff.json").read_text())
    if term == "drc":
        s["drc_errors"], s["drc_rules"] = 1, {"M2.b": 1}
    else:
        s["lvs_match"] = False
    bad = signoff_problems(s)
    assert len(bad) == 1 and bad[0].startswith("DRC 1" if term == "drc" else "LVS False"), bad


def test_block_uses_every_row_cell(block):
    v = lib_vars()
    assert flow.check_cells(block / "results" / f"{TOP}.def", Path(v["LIB_TT"]), Path(v["LEF"])) == []
    assert count_problems(flow.def_cells(block / "results" / f"{TOP}.def")) == []


def count_problems(used) -> list[str]:
    """The block is a real one: at least 200 instances besides fillers (a total of 150, checked
    before, followed from it and never failed alone)."""
    logic = sum(n for c, n in used.items() if not c.startswith("FILL"))
    return [] if logic >= 200 else [f"{logic} instances besides fillers, fewer than 200"]


@pytest.mark.parametrize("logic, ok", [(200, True), (199, False)])
def test_instance_count_each_side(logic, ok):
    """Made-up counts at and one short of the limit, 500 fillers beside them."""
    from collections import Counter
    assert (count_problems(Counter({"FILL_1": 500, "INV_1": logic})) == []) is ok


@pytest.mark.parametrize("gone", ["XOR2_1", "TBLAT_1"])
def test_one_unused_row_cell_is_named(block, tmp_path, gone):
    """A copy of the block's DEF whose every instance of one cell is renamed to another
    master: that cell alone is named as unused."""
    v = lib_vars()
    text = (block / "results" / f"{TOP}.def").read_text()
    bad = tmp_path / "bad.def"
    bad.write_text(re.sub(rf"(^\s*-\s+\S+\s+){gone}(\s)", r"\g<1>INV_1\2", text, flags=re.M))
    assert flow.check_cells(bad, Path(v["LIB_TT"]), Path(v["LEF"])) == [gone]


def test_block_tap_policy(block, tmp_path):
    v = lib_vars()
    d = block / "results" / f"{TOP}.def"
    assert flow.check_taps(d, Path(v["LEF"])) == []
    # the check can fail on one tap among good ones: turned into a filler, or removed
    t = template.get()
    text = d.read_text()
    bad = tmp_path / "bad.def"
    bad.write_text(re.sub(rf"(- PRAWL_TAP_0 ){t.tap.tap_cell} ", rf"\g<1>{t.tap.tapless[0]} ", text, count=1))
    errs = flow.check_taps(bad, Path(v["LEF"]))
    assert errs and all("longer than" in e or "row start" in e or "row end" in e for e in errs), errs
    lines = [ln for ln in text.splitlines() if not re.match(rf"\s*- PRAWL_TAP_0 {t.tap.tap_cell} ", ln)]
    bad.write_text("\n".join(lines))
    errs = flow.check_taps(bad, Path(v["LEF"]))
    assert any("empty" in e for e in errs) and len({e.split(":")[0] for e in errs}) == 1, errs


def test_block_sta_three_corners(block):
    assert sta_report_problems(block, json.loads((block / "reports" / "sta.json").read_text()),
                               (block / "reports" / "sta.rpt").read_text()) == []


LIBERTY = {"ss": "prawl_ss_3p00V_125C.lib", "tt": "prawl_tt_3p30V_27C.lib", "ff": "prawl_ff_3p60V_m40C.lib"}


def sta_report_problems(block, r: dict, rpt: str) -> list[str]:
    """STA ran at every corner with its own Liberty and SPEF: slacks stated, each corner's paths
    in sta.rpt, no error in the log."""
    bad = []
    for c in ("ss", "tt", "ff"):
        if r["slack"][c]["setup"] is None or r["slack"][c]["hold"] is None:
            bad.append(f"{c}: no slack")
        if (block / "results" / f"{TOP}_{c}.spef").stat().st_size <= 10000:
            bad.append(f"{c}: SPEF almost empty")
        if f"Corner: {c}" not in rpt:
            bad.append(f"{c}: no paths in sta.rpt")
        if r["corners_liberty"].get(c) != LIBERTY[c]:
            bad.append(f"{c}: Liberty {r['corners_liberty'].get(c)}, not {LIBERTY[c]}")
    if "Error" in (block / "logs" / "sta.log").read_text():
        bad.append("sta.log holds an error")
    return bad


@pytest.mark.parametrize("term", ["tt rpt", "ff liberty", "ss liberty swapped"])
def test_one_sta_report_term_off_is_named(block, term):
    """Copies of sta.rpt without the tt corner's paths, of sta.json with ff read on another
    Liberty, or ss and tt swapped: that corner (those corners) alone named."""
    r = json.loads((block / "reports" / "sta.json").read_text())
    rpt = (block / "reports" / "sta.rpt").read_text()
    if term == "tt rpt":
        rpt, want = rpt.replace("Corner: tt", "Corner: xx"), ["tt: no paths in sta.rpt"]
    elif term == "ff liberty":
        r["corners_liberty"]["ff"] = LIBERTY["tt"]
        want = [f"ff: Liberty {LIBERTY['tt']}, not {LIBERTY['ff']}"]
    else:
        r["corners_liberty"]["ss"], r["corners_liberty"]["tt"] = LIBERTY["tt"], LIBERTY["ss"]
        want = [f"ss: Liberty {LIBERTY['tt']}, not {LIBERTY['ss']}", f"tt: Liberty {LIBERTY['ss']}, not {LIBERTY['tt']}"]
    assert sta_report_problems(block, r, rpt) == want


def gds_problems(gds: Path, def_path: Path) -> list[str]:
    """Masters of the DEF whose instance count in the merged GDS differs from the DEF's."""
    import klayout.db as db
    from collections import Counter
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    used = flow.def_cells(def_path)
    got = Counter(ly.cell(i.cell_index).name for i in top.each_inst())
    return [f"{m}: {got.get(m, 0)} instances in the GDS, {n} in the DEF" for m, n in sorted(used.items()) if got.get(m, 0) != n]


def test_block_gds_holds_every_instance(block):
    assert gds_problems(block / "results" / f"{TOP}.gds", block / "results" / f"{TOP}.def") == []
    assert not list((block / "results").glob("*.part.gds"))


def test_one_master_missing_from_a_gds_copy_is_named(block, tmp_path):
    """A copy of the merged GDS with every instance of NOR2_1 and one INV_1 instance deleted:
    those two masters alone are named, with their counts."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(block / "results" / f"{TOP}.gds"))
    top = ly.cell(TOP)
    nor = ly.cell("NOR2_1").cell_index()
    n_def = flow.def_cells(block / "results" / f"{TOP}.def")
    for inst in [i for i in top.each_inst() if i.cell_index == nor]:
        inst.delete()
    next(i for i in top.each_inst() if ly.cell(i.cell_index).name == "INV_1").delete()
    out = tmp_path / f"{TOP}.gds"
    ly.write(str(out))
    assert gds_problems(out, block / "results" / f"{TOP}.def") == [
        f"INV_1: {n_def['INV_1'] - 1} instances in the GDS, {n_def['INV_1']} in the DEF",
        f"NOR2_1: 0 instances in the GDS, {n_def['NOR2_1']} in the DEF"]


NOTE = ROOT / "reports" / "flow.md"
NAME = "prawl_allcells (20 ns)"


def test_flow_report_is_this_run(block):
    """reports/flow.md's every-cell block: its cells, area, utilisation, DRC, LVS, slacks, die,
    TAP and filler counts are the ones this run gives (the step times are wall seconds)."""
    fresh = flow.note([(NAME, flow.collect(block))], "make -C flow note")
    assert flow.figures(NOTE.read_text(), NAME) == flow.figures(fresh, NAME)


@pytest.mark.parametrize("plant", ["setup 1 ps", "hold 1 ps", "TAP count", "fillers", "std cells",
                                   "LVS", "slack row gone", "step time"])
def test_one_flow_report_figure_off_is_named(plant):
    """A copy of the report with one figure of the block changed: only that line differs (a
    step time changes nothing; a slack row gone is refused)."""
    text = NOTE.read_text()
    want = flow.figures(text, NAME)
    row = next(l for l in text.splitlines() if l.startswith(f"| {NAME} | ") and l.count("|") > 8)
    ss, line = want[1], want[4]
    cells = row.split("|")
    edits = {"setup 1 ps": (ss, ss.replace(f"| {ss.split('|')[3].strip()} |", f"| {float(ss.split('|')[3]) + 0.001:.3f} |")),
             "hold 1 ps": (ss, ss[:ss.rindex("| ", 0, -2)] + f"| {float(ss.split('|')[4]) - 0.001:.3f} |"),
             "TAP count": (line, re.sub(r"(\d+) TAP", lambda m: f"{int(m.group(1)) + 1} TAP", line)),
             "fillers": (line, re.sub(r"(\d+) fillers", lambda m: f"{int(m.group(1)) - 1} fillers", line)),
             "std cells": (row, "|".join(cells[:2] + [f" {int(cells[2]) + 1} "] + cells[3:])),
             "LVS": (row, row.replace("| match |", "| MISMATCH |")),
             "slack row gone": (ss, ""),
             "step time": (row, "|".join(cells[:6] + [" 999.9 "] + cells[7:]))}
    old, new = edits[plant]
    assert new != old
    changed = text.replace(old + "\n", new + "\n" if new else "", 1)
    if plant == "slack row gone":
        with pytest.raises(ValueError, match="2 slack rows"):
            flow.figures(changed, NAME)
        return
    got = flow.figures(changed, NAME)
    diff = [k for k, (a, b) in enumerate(zip(want, got)) if a != b]
    assert diff == ([] if plant == "step time" else [{row: 0, ss: 1, line: 4}[old]]), (plant, diff)


# ------------------------------------------------------------------ bad input
def _stopped(p, step, work):
    out = p.stdout + p.stderr
    assert p.returncode != 0
    assert f"step '{step}' failed" in out, out[-2000:]
    assert not list(Path(work).rglob("*.gds")), "a GDS was left by a failed run"
    return out


def test_missing_verilog_stops(tmp_path):
    p = make("run", f"VERILOG_FILES={tmp_path / 'nothere.v'}", "TOP=x", f"WORK={tmp_path / 'w'}", timeout=120)
    out = _stopped(p, "inputs", tmp_path / "w")
    assert "nothere.v" in out


def test_unknown_top_stops(tmp_path):
    w = tmp_path / "w"
    p = make("run", "TOP=no_such_top", f"VERILOG_FILES={FLOW / 'designs' / 'prawl_allcells.v'}",
             f"WORK={w}", timeout=300)
    out = _stopped(p, "synth", w)
    log = w / "logs" / "synth.log"
    assert str(log) in out and "no_such_top" in log.read_text()


def test_design_too_big_for_floorplan_stops(tmp_path):
    w = tmp_path / "w"
    p = make("run", "CORE_SIZE=30 30", f"WORK={w}", timeout=300)
    out = _stopped(p, "floorplan", w)
    assert str(w / "logs" / "floorplan.log") in out
    assert "does not fit" in (w / "logs" / "floorplan.log").read_text()


def test_failed_merge_leaves_no_gds(block, tmp_path):
    """A step failing late (no cell GDS for the merge) names the step; no GDS is left."""
    w = tmp_path / "w"
    shutil.copytree(block / "results", w / "results")
    shutil.copy2(block / "platform.tcl", w / "platform.tcl")
    for f in (w / "results").glob("*.gds"):
        f.unlink()
    empty = tmp_path / "nocells"
    empty.mkdir()
    p = make("gds", f"WORK={w}", f"CELL_GDS_DIR={empty}", "-o", str(w / "results" / "7_final.odb"),
             timeout=300)
    out = _stopped(p, "gds", w)
    assert "no GDS for the placed cell" in out


def test_block_without_taps_fails_kit_latchup(block):
    """The tap policy is the kit's latch-up rule: the routed block with every TAP turned into the
    filler of its width fails LU.d/LU.d1 in the kit DRC, and no other rule (make -C flow
    notap-drc; measured: 224 taps, LU.d 17 + LU.d1 23, about a minute of DRC)."""
    p = make("notap-drc", f"WORK={block}", timeout=1800)
    assert p.returncode == 0, (p.stdout + p.stderr)[-3000:]
    assert "latch-up rules caught the missing taps, no other rule fired" in p.stdout
    print(p.stdout[-600:])
