"""Release 1 views: Liberty, Verilog, LEF (issue: Release 1 proof).  Needs `make` and
`make char` outputs in build/."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from prawl import BUILD, ROOT, spice, views
from prawl.cdl import subckt_pins
from prawl.layout.cell import all_cells
from prawl.testrun import once_per_session
from prawl.verify import funcsim
from textdiff import stale_lines

pytestmark = pytest.mark.slow
LIBS = {c: views.OUT / "lib" / f"{spice.corners()[c]['name']}.lib" for c in ("tt", "ss", "ff")}
CASES = Path(__file__).parent / "cases"
TECH_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=kw.pop("cwd", BUILD),
                          env={**os.environ, "TMPDIR": "/tmp"}, **kw)


@pytest.fixture(scope="module")
def regenerated():
    """The views regenerated once per test session, in the session's own folder."""
    return once_per_session("views", lambda out: views.main(["--out", str(out)]))[1]


VIEW_FILES = ["lib/" + p.name for p in LIBS.values()] + ["verilog/prawl.v", "lef/prawl.lef", "cdl/prawl.cdl"]


def differing(a: Path, b: Path) -> list[str]:
    """The released view files that differ between two trees (missing on either side: differs)."""
    return [rel for rel in VIEW_FILES
            if not ((a / rel).exists() and (b / rel).exists() and (a / rel).read_bytes() == (b / rel).read_bytes())]


def test_committed_views_equal_regenerated(regenerated):
    bad = differing(views.OUT, regenerated)
    assert not bad, f"committed views differ from the regenerated ones (run make views): {', '.join(bad)}"


@pytest.mark.parametrize("rel", VIEW_FILES)
def test_one_changed_view_among_equal_ones_is_named(tmp_path, rel):
    """A copy of the released views with one file's last byte changed, then that file removed:
    that file alone differs."""
    copy = tmp_path / "views"
    shutil.copytree(views.OUT, copy)
    p = copy / rel
    data = p.read_bytes()
    p.write_bytes(data[:-1] + (b"#" if data[-1:] != b"#" else b"%"))
    assert differing(views.OUT, copy) == [rel]
    p.unlink()
    assert differing(views.OUT, copy) == [rel]


def test_regeneration_is_deterministic(regenerated, tmp_path):
    views.main(["--out", str(tmp_path)])
    for p in regenerated.rglob("*.*"):
        assert (tmp_path / p.relative_to(regenerated)).read_bytes() == p.read_bytes(), p


def test_library_lef_older_than_a_cell_stops_naming_it(tmp_path, monkeypatch):
    """A build of one cell leaves build/prawl.lef as it was: the views stop, naming the cell."""
    for n in ("INV_1", "NAND2_1"):
        (tmp_path / "cells" / n).mkdir(parents=True)
        (tmp_path / "cells" / n / f"{n}.lef").write_text(f"MACRO {n}\n")
    (tmp_path / "prawl.lef").write_text("library\n")
    os.utime(tmp_path / "cells/INV_1/INV_1.lef", (0, 0))
    os.utime(tmp_path / "prawl.lef", (100, 100))
    os.utime(tmp_path / "cells/NAND2_1/NAND2_1.lef", (200, 200))
    monkeypatch.setattr(views, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match=r"older than the LEF of NAND2_1; run make"):
        views.library_lef(["INV_1", "NAND2_1"])
    os.utime(tmp_path / "cells/NAND2_1/NAND2_1.lef", (0, 0))
    assert views.library_lef(["INV_1", "NAND2_1"]) == "library\n"
    (tmp_path / "prawl.lef").unlink()
    with pytest.raises(SystemExit, match="prawl.lef missing"):
        views.library_lef(["INV_1"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_opensta_reads_liberty(corner, tmp_path):
    assert sta_read_problems(LIBS[corner], tmp_path) == []


def sta_read_problems(lib: Path, tmp_path: Path) -> list[str]:
    """OpenSTA reads the Liberty without an error and finds every cell of the library in it."""
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    p = run(["sta", "-no_init", "-exit", str(tcl)])
    out = p.stdout + p.stderr
    warnings = [ln for ln in out.splitlines() if "Warning" in ln]
    print(f"{lib.name}: {len(warnings)} warning(s)", *warnings[:10], sep="\n  ")
    bad = [f"{lib.name}: exit {p.returncode}"] if p.returncode else []
    bad += [f"{lib.name}: {ln}" for ln in out.splitlines() if "Error" in ln]
    m = re.search(r"^cells (\d+)$", out, re.M)
    if not m or int(m.group(1)) != len(all_cells()):
        bad.append(f"{lib.name}: OpenSTA found {m.group(1) if m else 'no'} cells, the library has {len(all_cells())}")
    return bad


@pytest.mark.parametrize("plant", ["syntax", "cell gone"])
def test_opensta_refuses_a_broken_liberty(tmp_path, plant):
    """A copy of the tt Liberty with one cell's group left unclosed (a syntax error), or with
    one cell removed: OpenSTA's read is refused, naming the file."""
    text = LIBS["tt"].read_text()
    s = text.index("  cell (NAND2_1) {")
    e = text.index("\n  cell (", s + 1)
    bad_text = text[:s] + text[s:e].replace("area :", "area :: ", 1) + text[e:] if plant == "syntax" \
        else text[:s] + text[e + 1:]
    p = tmp_path / LIBS["tt"].name
    p.write_text(bad_text)
    bad = sta_read_problems(p, tmp_path)
    assert bad and all(b.startswith(p.name) for b in bad), bad
    if plant == "cell gone":
        assert bad == [f"{p.name}: OpenSTA found {len(all_cells()) - 1} cells, the library has {len(all_cells())}"]


def test_yosys_maps_a_design(tmp_path):
    lib = LIBS["tt"]
    script = (f"read_verilog {CASES / 'counter.v'}; synth -top counter; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; "
              f"hilomap -hicell TIEHI L_HI -locell TIELO L_LO; opt_clean; stat -liberty {lib}")
    p = run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "y.log")])
    log = (tmp_path / "y.log").read_text()
    assert p.returncode == 0, p.stderr
    stat = log.split("Printing statistics")[-1]
    assert "DFFR_1" in stat and "$_" not in stat, stat       # every cell mapped onto PRAWL


def test_openroad_reads_lef(tmp_path):
    tcl = tmp_path / "lef.tcl"
    tcl.write_text(f"read_lef {TECH_LEF}\nread_lef {views.OUT / 'lef' / 'prawl.lef'}\nexit\n")
    p = run(["openroad", "-no_init", "-exit", str(tcl)])
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "ERROR" not in out, out
    assert f"prawl.lef, created {len(funcsim.all_cells())} library cells" in out, out


@pytest.mark.parametrize("cell", all_cells())
def test_cell_in_every_view(cell):
    """Each cell is in the LEF, the three Liberty files, the Verilog and the CDL."""
    missing = missing_from(cell, views.OUT)
    assert not missing, f"{cell} missing from {', '.join(missing)}"


def missing_from(cell: str, out: Path) -> list[str]:
    """The released view files (under out) that do not hold the cell."""
    want = {"lef/prawl.lef": rf"^MACRO {cell}$", "verilog/prawl.v": rf"^module {cell} \(",
            "cdl/prawl.cdl": rf"^\.SUBCKT {cell} "}
    want.update({f"lib/{lib.name}": rf"^  cell \({cell}\) {{" for lib in LIBS.values()})
    return [rel for rel, rx in want.items() if not re.search(rx, (out / rel).read_text(), re.M)]


@pytest.mark.parametrize("rel", VIEW_FILES)
def test_a_cell_missing_from_one_view_is_named(tmp_path, rel):
    """A copy of the released views where one file has lost NAND2_1 (its name changed): that
    file alone is named, and INV_1 is still found everywhere."""
    copy = tmp_path / "views"
    shutil.copytree(views.OUT, copy)
    p = copy / rel
    text = re.sub(r"(?<![A-Za-z0-9_])NAND2_1(?![A-Za-z0-9_])", "NAND2_9", p.read_text())
    p.write_text(text)
    assert missing_from("NAND2_1", copy) == [rel] and missing_from("INV_1", copy) == []


@pytest.mark.parametrize("cell", all_cells())
def test_port_order_is_the_cdl_order(cell):
    """Every released view that lists ports in order keeps the hand CDL's .subckt order: the
    released CDL, and the Verilog module (without VDD and VSS), which a positional instance
    uses.  (The layout's order is checked by LVS: prawl.verify.lvs.port_order.)"""
    assert port_order_problems(cell, views.OUT) == []


def port_order_problems(cell: str, out: Path) -> list[str]:
    order = subckt_pins((ROOT / "cells" / cell / f"{cell}.cdl").read_text(), cell)
    released = subckt_pins((out / "cdl" / "prawl.cdl").read_text(), cell)
    m = re.search(rf"^module {cell} \((.*?)\);", (out / "verilog" / "prawl.v").read_text(), re.M)
    module = [p.strip() for p in m.group(1).split(",") if p.strip()] if m else None
    bad = [] if released == order else [f"{cell}: released CDL {released} vs cells/{cell}/{cell}.cdl {order}"]
    if module != [p for p in order if p not in ("VDD", "VSS")]:
        bad.append(f"{cell}: Verilog module {module} vs CDL {order}")
    return bad


@pytest.mark.parametrize("view", ["cdl", "verilog"])
def test_two_ports_swapped_in_one_released_view_are_named(tmp_path, view):
    """A copy of the released views with NAND2_1's A and B swapped in one view's port list: that
    cell and view alone fail; MUX2_1 still passes."""
    copy = tmp_path / "views"
    shutil.copytree(views.OUT, copy)
    rel, rx = {"cdl": ("cdl/prawl.cdl", r"(?m)^(\.SUBCKT NAND2_1 )(.*)$"),
               "verilog": ("verilog/prawl.v", r"(?m)^(module NAND2_1 \()(.*)$")}[view]
    p = copy / rel
    text, n = re.subn(rx, lambda m: m.group(1) + re.sub(r"\bA\b|\bB\b", lambda x: "B" if x.group(0) == "A" else "A", m.group(2)),
                      p.read_text(), count=1)
    assert n == 1
    p.write_text(text)
    bad = port_order_problems("NAND2_1", copy)
    assert len(bad) == 1 and bad[0].startswith({"cdl": "NAND2_1: released CDL", "verilog": "NAND2_1: Verilog module"}[view]), bad
    assert port_order_problems("MUX2_1", copy) == []


def test_verilog_compiles_with_specify(tmp_path):
    p = run(["iverilog", "-gspecify", "-o", str(tmp_path / "a.vvp"), str(views.OUT / "verilog" / "prawl.v")])
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_functional_proof(corner, tmp_path):
    names = funcsim.all_cells()
    bad = []
    for name in names:
        ok, msg = funcsim.check(name, corner, (views.OUT / "verilog" / "prawl.v").resolve(), tmp_path / name)
        print(f"{name:10s} {corner}: {'PASS' if ok else 'FAIL'} {msg}")
        if not ok:
            bad.append((name, msg))
    assert not bad, bad


def _kept():
    from prawl.char.__main__ import TIMBER_CHAR
    return sorted(TIMBER_CHAR.glob("*/*.json"))


@pytest.mark.parametrize("path", _kept(), ids=lambda p: f"{p.parent.name}/{p.stem}")
def test_kept_numbers_are_from_the_cell_as_built(path):
    """The TIMBER elements' and generators' Liberty numbers (timber/char, `make timber-char`) were
    measured on the extracted netlist the build makes now: a changed schematic or layout shows."""
    import json
    from prawl.char import bench
    kept = json.loads(path.read_text())
    assert kept.get("netlist_sha256") == bench.netlist_digest(path.stem), \
        f"{path.relative_to(ROOT)}: characterised on another netlist than build/cells/{path.stem} (run make timber-char, then make views)"
    if path.stem.startswith("TB"):          # an element: constraints measured in its generator's group
        from prawl import func
        from prawl.char.timber import Element
        gen = Element(func.load(path.stem), path.parent.name).gen
        assert kept.get("generator_sha256") == bench.netlist_digest(gen), \
            f"{path.relative_to(ROOT)}: constraints measured with another {gen} than build/cells/{gen} (run make timber-char)"


@pytest.mark.parametrize("path", [p for p in _kept() if p.stem.startswith("TB")],
                         ids=lambda p: f"{p.parent.name}/{p.stem}")
def test_kept_numbers_use_the_declared_period(path):
    """An element is characterised with its taps at j*c/k of the study's c (timber/params.toml):
    a recalibration that moves c makes its kept numbers stale too."""
    assert period_problem(path) is None


def period_problem(path: Path) -> str | None:
    """Why the kept numbers at path (<corner>/<element>.json) are not on the declared c."""
    import json
    from prawl.timber.params import variants
    kept = json.loads(path.read_text())["timber"]["c_ns"]
    c = next(v.c(path.parent.name) for v in variants().values()
             if v.element == path.stem and v.generator.endswith("C2_1"))
    return None if kept == c else f"{path.parent.name}/{path.name}: c = {kept} ns, timber/params.toml now {c} ns (run make timber-char)"


@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_one_kept_file_off_its_period_is_named(tmp_path, delta):
    """Copies of the kept element numbers with TBFF3_1 at ss 10 ps off c, either way: that file
    alone is named."""
    import json
    bad = []
    for p in [p for p in _kept() if p.stem.startswith("TB")]:
        q = tmp_path / p.parent.name / p.name
        q.parent.mkdir(exist_ok=True)
        d = json.loads(p.read_text())
        if (p.parent.name, p.stem) == ("ss", "TBFF3_1"):
            d["timber"]["c_ns"] += delta
        q.write_text(json.dumps(d))
        bad += [x for x in [period_problem(q)] if x]
    assert len(bad) == 1 and bad[0].startswith("ss/TBFF3_1.json"), bad


def test_kit_comparison_is_current():
    """reports/compare_kit.md (make compare) reads the released Liberty: it lists every cell with
    the numbers the committed views give now."""
    from prawl import compare
    stale = stale_lines(compare.REPORT.read_text(), "\n".join(compare.table()) + "\n")
    assert not stale, "reports/compare_kit.md is older than libs.ref (run make compare):\n" + "\n".join(stale)


def test_one_stale_report_line_is_named():
    """A copy of reports/compare_kit.md with one row's number changed, and one with a row gone:
    the line is named (and only it, while the rest agree)."""
    from prawl import compare
    fresh = "\n".join(compare.table()) + "\n"
    lines = fresh.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("| INV_1 "))
    cols = lines[k].split("|")
    cols[3] = " 99.99" + cols[3][cols[3].index(" /"):]                     # INV_1's area
    changed = lines[:k] + ["|".join(cols)] + lines[k + 1:]
    assert stale_lines("\n".join(changed) + "\n", fresh) == [f"line {k + 1}: {changed[k]} | {lines[k]}"]
    assert stale_lines("\n".join(lines[:-1]) + "\n", fresh) == [f"line {len(lines)}: <none> | {lines[-1]}"]


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_verilog_check_limit_is_the_greatest_entry(larger):
    """$setuphold's limit: the greatest entry over both tables, in rise and then in fall (a
    least gives -0.05)."""
    small, big = [[0.1, -0.05], [0.2, 0.3]], [[0.1, 0.7], [0.2, 0.0]]
    k = {"rise": big, "fall": small} if larger == "rise" else {"rise": small, "fall": big}
    assert views.check_limit(k) == 0.7
    assert views.check_limit({"rise": small, "fall": None}) == 0.3


@pytest.mark.parametrize("r, f, want", [(-0.2, 0.5, (0.0, 0.5)), (0.5, -0.2, (0.5, 0.0)),
                                        (None, 0.4, (0.4, 0.4)), (0.3, None, (0.3, 0.3))])
def test_verilog_path_delays_floor_at_zero_and_fill_a_missing_edge(r, f, want):
    assert views.path_delays(r, f) == want


@pytest.mark.parametrize("late", ["x", "1"])
@pytest.mark.parametrize("bad_corner", ["tt", "ss"])
def test_one_late_output_at_one_corner_is_the_only_difference(late, bad_corner):
    """A two-output cell's samples at two corners (made up): at one corner one output is late
    at one step (ngspice still mid-swing, or at the old level); that step at that corner alone
    differs, the other output and corner agree, and unknown model values are not judged."""
    want = [{"Q": "0", "QN": "1"}, {"Q": "1", "QN": "0"}, {"Q": "x", "QN": "x"}, {"Q": "0", "QN": "1"}]
    spice_ok = [{"Q": "0", "QN": "1"}, {"Q": "1", "QN": "0"}, {"Q": "1", "QN": "1"}, {"Q": "0", "QN": "1"}]
    got = {c: [dict(r) for r in spice_ok] for c in ("tt", "ss")}
    got[bad_corner][1]["QN"] = late
    for c in ("tt", "ss"):
        bad = funcsim.differ(want, got[c], ["Q", "QN"])
        assert [b[0] for b in bad] == ([1] if c == bad_corner else [])


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("side", [1, -1])
def test_tie_dc_verdict_each_side(high, side):
    """TIEHI / TIELO under 10 µA: 1 mV on the rail side of 90 % (10 %) of VDD holds, 1 mV past
    it fails, at each corner's VDD."""
    for c in ("tt", "ss"):
        vdd = spice.corners()[c]["vdd"]
        limit = (0.9 if high else 0.1) * vdd
        v = limit + side * 1e-3 * (1 if high else -1)
        assert funcsim.tie_holds(v, vdd, high) is (side > 0)


@pytest.mark.parametrize("i, ok", [(0.999e-9, True), (-0.999e-9, True), (1.001e-9, False), (-1.001e-9, False)])
def test_no_logic_dc_verdict_each_side(i, ok):
    """TAP and FILL: a supply current just under 1 nA (either sign) passes, just over fails."""
    assert funcsim.quiet(i) is ok


@pytest.mark.parametrize("who", ["model", "ngspice"])
@pytest.mark.parametrize("pin", ["Q", "ERR"])
def test_one_timber_observation_off_is_named(who, pin):
    """Made-up TIMBER cycles (Q and a flag intended per cycle): one pin of one cycle off in the
    model or in ngspice (late: still x, or the old level) is the only disagreement named."""
    from prawl.verify import timbersim
    cyc = [{"want": {"Q": 1, "ERR": 0}}, {"want": {"Q": 0, "ERR": 1}}, {"want": {"Q": 1, "ERR": 0}}]
    model = [{k: str(v) for k, v in c["want"].items()} for c in cyc]
    spice = [dict(r) for r in model]
    assert timbersim.disagreements(cyc, model, spice) == []
    (model if who == "model" else spice)[1][pin] = "x"
    bad = timbersim.disagreements(cyc, model, spice)
    assert len(bad) == 1 and bad[0].startswith(f"cycle 1 {pin}:"), bad
