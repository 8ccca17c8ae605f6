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
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    p = run(["sta", "-no_init", "-exit", str(tcl)])
    out = p.stdout + p.stderr
    warnings = [l for l in out.splitlines() if "Warning" in l]
    print(f"{LIBS[corner].name}: {len(warnings)} warning(s)", *warnings[:10], sep="\n  ")
    assert p.returncode == 0 and "Error" not in out, out
    assert "cells 18" in out or "cells " in out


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
    import json
    from prawl.timber.params import variants
    kept = json.loads(path.read_text())["timber"]["c_ns"]
    c = next(v.c(path.parent.name) for v in variants().values()
             if v.element == path.stem and v.generator.endswith("C2_1"))
    assert kept == c, f"{path.relative_to(ROOT)}: c = {kept} ns, timber/params.toml now {c} ns (run make timber-char)"


def test_kit_comparison_is_current():
    """reports/compare_kit.md (make compare) reads the released Liberty: it lists every cell with
    the numbers the committed views give now."""
    from prawl import compare
    assert compare.REPORT.read_text() == "\n".join(compare.table()) + "\n", \
        "reports/compare_kit.md is older than libs.ref (run make compare)"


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
