"""The released Verilog's specify delays are what its header says: each path the tt Liberty
arc's cell_rise / cell_fall at 0.1 ns input slew and 10 fF load, interpolated in the arc's own
indices (read here with the independent check's Liberty reader and a linear interpolation of
this file's own); the paths with no Liberty arc are exactly the ones the header lists, with the
values it says they take."""
import json
import re
import tomllib

import pytest

from prawl import ROOT, views
from prawl.verify.libcheck.read import read

VFILE = views.OUT / "verilog" / "prawl.v"
TT = views.OUT / "lib" / "prawl_tt_3p30V_27C.lib"
SLEW, LOAD = 0.1, 0.01
PATH = re.compile(r"^\s*\((?:(posedge|negedge) )?(\w+) => \(?(\w+)(?: \+: [^)]+\))?\) = \(([-\d.e]+), ([-\d.e]+)\);$")
KIND = {"posedge": ("rising_edge",), "negedge": ("clear",), None: ("combinational", "falling_edge")}


def specify_paths(text: str) -> dict:
    """{(module, from, to, edge): (rise, fall)} of every specify path."""
    out, module = {}, None
    for line in text.splitlines():
        m = re.match(r"module (\w+) ", line)
        if m:
            module = m.group(1)
        m = PATH.match(line)
        if m:
            out[(module, m.group(2), m.group(3), m.group(1))] = (float(m.group(4)), float(m.group(5)))
    return out


def listed(text: str) -> set:
    """(module, from, to) of the header's paths with no Liberty arc."""
    head = text.split("`timescale")[0]
    return {(m.group(1), m.group(2), m.group(3)) for m in re.finditer(r"^//\s+(\w+) (\w+) => (\w+): ", head, re.M)}


def at_point(table) -> float:
    """The table at SLEW (a row of its index_1) and LOAD, linear between the loads around it."""
    assert SLEW in table.index_1, table.index_1
    row, ys = table.values[table.index_1.index(SLEW)], table.index_2
    k = next(k for k in range(len(ys) - 1) if ys[k] <= LOAD <= ys[k + 1])
    return row[k] + (row[k + 1] - row[k]) * (LOAD - ys[k]) / (ys[k + 1] - ys[k])


def expected(lib, text) -> dict:
    """{path: (rise, fall)} from the Liberty (a missing edge takes the other's, below 0 is 0) and,
    for the paths the header lists, from what it says they repeat or were measured as."""
    out = {}
    for (mod, src, dst, edge) in specify_paths(text):
        arc = next((a for a in lib.cells[mod].arcs if (a.related, a.pin) == (src, dst) and a.kind in KIND[edge]), None)
        if arc is None:
            continue
        r, f = (at_point(arc.tables[t]) if t in arc.tables else None for t in ("cell_rise", "cell_fall"))
        out[(mod, src, dst, edge)] = (max(r if r is not None else f, 0.0), max(f if f is not None else r, 0.0))
    for mod, src, dst in listed(text):
        if src.startswith("DCK"):          # a relayed borrow: the DCK1 => Q arc repeated
            out[(mod, src, dst, "posedge")] = out[(mod, "DCK1", dst, "posedge")]
        else:                              # the open latch's D -> Q, kept by make timber-char
            dq = json.loads((ROOT / "timber" / "char" / "tt" / f"{mod}.json").read_text())
            with open(ROOT / "template" / "char.toml", "rb") as fh:
                slews = tomllib.load(fh)["timber_slews"]
            tab = lambda e: type("T", (), {"index_1": slews, "index_2": dq["loads"],
                                           "values": dq["timber"]["d_q"][e]["delay"]})
            out[(mod, src, dst, None)] = tuple(at_point(tab(e)) for e in ("rise", "fall"))
    return out


def off(got: dict, want: dict) -> list[str]:
    """Paths whose printed delays (5 significant digits) are not the wanted ones, and paths on
    one side only."""
    bad = [f"{k}: no Liberty arc and not listed in the header" for k in got if k not in want]
    bad += [f"{k}: missing from prawl.v" for k in want if k not in got]
    return bad + [f"{k}: {got[k]} against {tuple(round(x, 6) for x in want[k])}" for k in got if k in want
                  and any(abs(g - w) > 1e-4 * abs(w) + 1e-6 for g, w in zip(got[k], want[k]))]


@pytest.fixture(scope="module")
def lib():
    return read(TT)


def test_every_specify_path_is_its_liberty_arc_at_the_stated_point(lib):
    text = VFILE.read_text()
    assert "(typical corner, 0.1 ns input slew,\n// 10 fF load" in text
    got = specify_paths(text)
    assert len(got) == 65
    assert listed(text) == {("TBFF2_1", "DCK2", "Q"), ("TBFF3_1", "DCK2", "Q"), ("TBFF3_1", "DCK3", "Q"),
                            ("TBLAT_1", "D", "Q")}
    assert off(got, expected(lib, text)) == []


@pytest.mark.parametrize("plant", ["TIMBER at 5 fF", "one value 2e-4 off", "a listed path unlisted"])
def test_one_path_off_is_named(lib, plant):
    """A copy of prawl.v: TBFF2_1 CLK => Q at the 5 fF point (the delays as released before),
    one value of INV_1 2e-4 off, or TBLAT_1's D => Q dropped from the header's list: that path
    alone is named."""
    text = VFILE.read_text()
    want = expected(lib, text)
    got = specify_paths(text)
    if plant == "TIMBER at 5 fF":
        arc = next(a for a in lib.cells["TBFF2_1"].arcs if (a.related, a.pin, a.kind) == ("CLK", "Q", "rising_edge"))
        k = ("TBFF2_1", "CLK", "Q", "posedge")
        got[k] = tuple(arc.tables[t].values[0][0] for t in ("cell_rise", "cell_fall"))
    elif plant == "one value 2e-4 off":
        k = ("INV_1", "A", "Y", None)
        got[k] = (got[k][0] * (1 + 2e-4) + 2e-6, got[k][1])
    else:
        k = ("TBLAT_1", "D", "Q", None)
        text = re.sub(r"(?m)^//\s+TBLAT_1 D => Q: .*\n", "", text)
        want = expected(lib, text)
    assert [b.split(":")[0] for b in off(got, want)] == [str(k)]
