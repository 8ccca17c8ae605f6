"""The functional proof tells a flip-flop from a latch and from a wire: stand-ins with the ports
of the extracted DFFR_1 and DLATCH_1 but another behaviour must fail it at tt and ss.

Case c-01 (../shared/cases/c-01): DFFR_1 as Q = D AND RESET_B with no clock, DLATCH_1 as two
inverters.  tests/cases/funcsim_standins: the built cell behind a wrong wrapper (DFFR_1 on the
falling edge, with a synchronous clear, with no clear; DLATCH_1 open while GATE is low), and the
built cell unchanged behind the stand-in's name, which must pass."""
import re
from pathlib import Path

import pytest

from prawl import ROOT
from prawl.char import bench
from prawl.verify import funcsim
from prawl.views import OUT

CASE = ROOT.parent / "shared" / "cases" / "c-01"
STANDINS = Path(__file__).parent / "cases" / "funcsim_standins"
VERILOG = (OUT / "verilog" / "prawl.v").resolve()


def stand_in(cell: str, fake: Path, dest: Path) -> Path:
    """A copy of the built extracted netlist in which <cell>_ext is the stand-in's subcircuit;
    the built one is renamed <cell>_real (a stand-in may wrap it)."""
    text, n = re.subn(rf"(?m)^\.subckt {cell}_ext ", f".subckt {cell}_real ", bench.netlist(cell).read_text())
    assert n == 1, f"{cell}: no .subckt {cell}_ext in the built netlist"
    assert re.search(rf"(?mi)^\.subckt {cell}_ext ", fake.read_text()), f"{fake}: defines no {cell}_ext"
    out = dest / f"{cell}_{fake.stem.replace('.', '_')}.spice"
    out.write_text(text + "\n" + fake.read_text())
    return out


def _proof(cell, fake, corner, tmp_path):
    net = stand_in(cell, fake, tmp_path)
    return funcsim.check(cell, corner, VERILOG, tmp_path / corner, netlist=net)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", ["DFFR_1", "DLATCH_1"])
def test_case_c01_stand_in_fails(cell, corner, tmp_path):
    fake = CASE / f"{cell}_ext.fake.spice"
    assert fake.is_file(), f"case c-01 is missing: {fake} (../shared must lie beside the clone)"
    ok, msg = _proof(cell, fake, corner, tmp_path)
    print(cell, corner, msg)
    assert not ok, f"c-01: the functional proof passed the {cell} stand-in at {corner}: {msg}"


WRONG = sorted(p for p in STANDINS.glob("*.spice") if not p.stem.endswith(".as_built"))


@pytest.mark.parametrize("fake", WRONG, ids=lambda p: p.stem)
def test_wrong_sequential_stand_in_fails(fake, tmp_path):
    cell = fake.stem.split(".")[0]
    ok, msg = _proof(cell, fake, "tt", tmp_path)
    print(fake.stem, msg)
    assert not ok, f"the functional proof passed {fake.stem}: {msg}"


@pytest.mark.parametrize("cell", ["DFFR_1", "DLATCH_1"])
def test_built_cell_behind_a_stand_in_name_passes(cell, tmp_path):
    ok, msg = _proof(cell, STANDINS / f"{cell}.as_built.spice", "tt", tmp_path)
    assert ok, msg


def test_stand_in_folder_holds_each_kind():
    assert {p.stem for p in STANDINS.glob("*.spice")} == {
        "DFFR_1.falling_edge", "DFFR_1.sync_clear", "DFFR_1.no_clear", "DLATCH_1.open_low",
        "DFFR_1.as_built", "DLATCH_1.as_built"}
