"""max_capacitance per drive (SPEC.md, Sign-off values), read from the released slow Liberty
(no simulation): every cell with a load index of its own (template/char.toml [cell_loads]) states
each output's max_capacitance at the top of that index, and there, at the top input slew, its
slowest output transition is the top of the slew range (the top load is written to 3 digits,
rounded down: the transition may fall short by the rounding, never exceed it).  Planted cases
scale one cell's top column in a copy, each side of the band."""
import re

import pytest

from prawl import ROOT, spice
from prawl.char.bench import settings
from prawl.verify.libcheck.read import read

SS = ROOT / "libs.ref/prawl/lib" / f"{spice.corners()['ss']['name']}.lib"
BAND = (0.99, 1.0 + 1e-3)       # transition at the top / top slew: 3-digit rounding (<= 1 % of the load) below, none above


def own_cells():
    return sorted(settings().get("cell_loads", {}))


def top_transition(cell, out):
    """(slowest transition at the top slew and top load, top load, max_capacitance)."""
    trs = [t for a in cell.arcs if a.pin == out for k, t in a.tables.items() if k.endswith("transition")]
    assert trs, f"{cell.name}/{out}: no transition table"
    tops = {t.index_2[-1] for t in trs}
    assert len(tops) == 1, f"{cell.name}/{out}: tables end at different loads {tops}"
    return max(t.at(len(t.index_1) - 1, len(t.index_2) - 1) for t in trs), tops.pop(), \
        float(cell.pins[out].attrs["max_capacitance"])


def problems(lib) -> list[str]:
    top_slew = settings()["slews"][-1]
    bad = []
    for name in own_cells():
        cell = lib.cells[name]
        for out in cell.outputs():
            tr, load, cap = top_transition(cell, out)
            if abs(cap - load) > 1e-9:
                bad.append(f"{name}/{out}: max_capacitance {cap} is not the top of its index {load}")
            if not BAND[0] <= tr / top_slew <= BAND[1]:
                bad.append(f"{name}/{out}: transition {tr:.3f} ns at {load} pF, top slew {top_slew} ns")
    return bad


@pytest.fixture(scope="module")
def released():
    return SS.read_text()


def test_every_own_index_ends_where_the_transition_reaches_the_top(released, tmp_path):
    p = tmp_path / SS.name
    p.write_text(released)
    assert problems(read(p)) == []
    assert {"CLKBUF_4", "INV_1", "RELAYOR2_1"} <= set(own_cells())


def _scaled_top_column(text, cell, factor):
    """A copy with the last column of every transition table of `cell` scaled."""
    s = text.index(f"  cell ({cell}) {{")
    e = text.find("\n  cell (", s + 1)
    e = len(text) if e < 0 else e
    def scale(m):
        rows = re.findall(r'"([^"]*)"', m.group(2))
        new = []
        for r in rows:
            v = [float(x) for x in r.split(",")]
            v[-1] *= factor
            new.append(", ".join(f"{x:.6g}" for x in v))
        return m.group(1) + ", \\\n".join(f'"{r}"' for r in new) + m.group(3)
    seg = re.sub(r"((?:rise|fall)_transition \([^)]*\) \{.*?values \()(.*?)(\);)", scale,
                 text[s:e], flags=re.S)
    return text[:s] + seg + text[e:]


@pytest.mark.parametrize("factor", [0.95, 1.01])
def test_one_cell_top_off_its_slew_fails_alone(released, tmp_path, factor):
    """CLKBUF_4's transition at its top load 5 % short of the top slew (an index that stops
    early) or 1 % past it (a table read beyond the slew range): that cell alone fails."""
    p = tmp_path / SS.name
    p.write_text(_scaled_top_column(released, "CLKBUF_4", factor))
    bad = problems(read(p))
    assert len(bad) == 1 and bad[0].startswith("CLKBUF_4/X: transition"), bad
