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
    s = json.loads((block / "reports" / "signoff" / "signoff.json").read_text())
    assert s["drc_errors"] == 0, s["drc_rules"]
    assert s["lvs_match"] is True
    # the DRC ran the kit deck on our merged GDS and wrote its report
    assert list((block / "reports" / "signoff" / "drc").glob("*.lyrdb"))


def test_block_uses_every_row_cell(block):
    v = lib_vars()
    used = flow.def_cells(block / "results" / f"{TOP}.def")
    assert flow.check_cells(block / "results" / f"{TOP}.def", Path(v["LIB_TT"]), Path(v["LEF"])) == []
    assert 150 <= sum(used.values()) and sum(n for c, n in used.items() if not c.startswith("FILL")) >= 200


def test_block_tap_policy(block, tmp_path):
    v = lib_vars()
    d = block / "results" / f"{TOP}.def"
    assert flow.check_taps(d, Path(v["LEF"])) == []
    # the check can fail: a tap turned into a filler, and a tap removed
    t = template.get()
    text = d.read_text()
    bad = tmp_path / "bad.def"
    bad.write_text(text.replace(f" {t.tap.tap_cell} + ", f" {t.tap.tapless[0]} + "))
    assert any("longer than" in e or "row start" in e for e in flow.check_taps(bad, Path(v["LEF"])))
    lines = [l for l in text.splitlines() if not re.match(rf"\s*- PRAWL_TAP_0 {t.tap.tap_cell} ", l)]
    bad.write_text("\n".join(lines))
    assert any("empty" in e for e in flow.check_taps(bad, Path(v["LEF"])))


def test_block_sta_three_corners(block):
    r = json.loads((block / "reports" / "sta.json").read_text())
    for c in ("ss", "tt", "ff"):
        assert r["slack"][c]["setup"] is not None and r["slack"][c]["hold"] is not None
        assert (block / "results" / f"{TOP}_{c}.spef").stat().st_size > 10000
    assert r["slack"]["ss"]["setup"] >= 0, "setup fails at the slow corner"
    assert r["slack"]["ff"]["hold"] >= 0, "hold fails at the fast corner"
    log = (block / "logs" / "sta.log").read_text()
    assert "Error" not in log
    rpt = (block / "reports" / "sta.rpt").read_text()
    for c in ("ss", "tt", "ff"):
        assert f"Corner: {c}" in rpt
    assert set(r["corners_liberty"].values()) == {
        "prawl_ss_3p00V_125C.lib", "prawl_tt_3p30V_27C.lib", "prawl_ff_3p60V_m40C.lib"}


def test_block_gds_holds_every_instance(block):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(block / "results" / f"{TOP}.gds"))
    top = ly.cell(TOP)
    n_gds = sum(1 for _ in top.each_inst())
    n_def = sum(flow.def_cells(block / "results" / f"{TOP}.def").values())
    assert n_gds >= n_def        # instances plus the via cells of the routing
    names = {ly.cell(i).name for i in top.each_child_cell()}
    assert set(flow.def_cells(block / "results" / f"{TOP}.def")) <= names
    assert not list((block / "results").glob("*.part.gds"))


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
