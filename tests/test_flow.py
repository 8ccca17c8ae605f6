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

from prawl import BUILD, ROOT, flow, template

pytestmark = pytest.mark.slow

FLOW = ROOT / "flow"
TOP = "prawl_allcells"
WORK = BUILD / "flow" / TOP


def make(*args, timeout=3000):
    env = dict(os.environ, THREADS=os.environ.get("PRAWL_FLOW_THREADS", "2"))
    return subprocess.run(["make", "--no-print-directory", "-C", str(FLOW), *args],
                          capture_output=True, text=True, timeout=timeout, env=env)


def lib_vars():
    """The library views the flow reads (Makefile defaults unless overridden in the environment)."""
    return {k: make("-s", f"print-{k}", timeout=60).stdout.strip() for k in ("LEF", "LIB_TT", "CDL")}


@pytest.fixture(scope="module")
def block():
    """One flow run per test session, even when pytest-xdist gives these tests to several
    workers: the first takes a lock and runs it, the others wait and read its results."""
    import fcntl
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID", str(os.getpid()))
    WORK.parent.mkdir(parents=True, exist_ok=True)
    stamp = WORK.parent / f".{TOP}.run"
    with open(WORK.parent / f".{TOP}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (stamp.exists() and stamp.read_text().split("\n")[0] == run_id):
            stamp.unlink(missing_ok=True)
            p = make("run")
            stamp.write_text(f"{run_id}\n{p.returncode}\n{p.stdout[-4000:]}\n{p.stderr[-2000:]}")
        rc, log = stamp.read_text().split("\n", 2)[1:]
    assert rc == "0", f"flow failed:\n{log}"
    return WORK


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


@pytest.mark.full
def test_block_without_taps_fails_kit_drc(block, tmp_path, request):
    """The tap policy is the kit's latch-up rule: the same routed block with every TAP turned
    into FILL_1 (same width) must fail LU.d/LU.d1 (measured: 35 markers).  One more kit DRC
    run (several minutes), so outside CI: run with -m full."""
    if "full" not in (request.config.getoption("-m") or ""):
        pytest.skip("extra kit DRC run: run with -m full")
    from prawl.verify import drc
    t = template.get()
    v = {k: make("-s", f"print-{k}", timeout=60).stdout.strip()
         for k in ("TECH_LEF", "LEF", "LAYER_MAP", "CELL_GDS_DIR")}
    d = tmp_path / "notap.def"
    d.write_text((block / "results" / f"{TOP}.def").read_text()
                 .replace(f" {t.tap.tap_cell} + FIXED", f" {t.tap.tapless[-1]} + FIXED"))
    gds = tmp_path / "notap.gds"
    p = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(FLOW / "scripts" / "merge_gds.py"),
                        "--def", str(d), "--lef", v["TECH_LEF"], "--lef", v["LEF"], "--cells", v["CELL_GDS_DIR"],
                        "--map", v["LAYER_MAP"], "--top", TOP, "--out", str(gds)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    rules = drc.run(gds, TOP, tmp_path / "drc")
    assert rules["LU.d"] + rules["LU.d1"] > 0, rules
