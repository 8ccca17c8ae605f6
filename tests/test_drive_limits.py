"""max_capacitance per drive (SPEC.md, Sign-off values), read from the released slow Liberty
(no simulation): every cell with a load index of its own (template/char.toml [cell_loads])
states each output's max_capacitance at the top of that index, and there, at the top input
slew, the cell's slowest output transition is the top of the slew range (the top load is
written to 3 digits, rounded down: the transition may fall short by the rounding, never exceed
it).  Planted cases scale one cell's top column in a copy, each side of the band, and on a
cell with several outputs make the fastest output the slowest or the slowest one short."""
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
    """(slowest transition at the top slew and top load, top load, max_capacitance) of one output."""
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
        tops = {out: top_transition(cell, out) for out in cell.outputs()}
        for out, (_, load, cap) in tops.items():
            if abs(cap - load) > 1e-9:
                bad.append(f"{name}/{out}: max_capacitance {cap} is not the top of its index {load}")
        slowest = max(tops, key=lambda o: tops[o][0])
        tr, load, _ = tops[slowest]
        if not BAND[0] <= tr / top_slew <= BAND[1]:
            bad.append(f"{name}/{slowest}: transition {tr:.3f} ns at {load} pF, top slew {top_slew} ns")
    return bad


@pytest.fixture(scope="module")
def released():
    return SS.read_text()


def test_every_own_index_ends_where_the_transition_reaches_the_top(released, tmp_path):
    lib = read(_write(tmp_path, released))
    assert problems(lib) == []
    assert {n for n, c in lib.cells.items() if c.arcs} == set(own_cells()), "a cell with arcs on the shared index"


def _scaled_top_column(text, cell, factor, pin=None):
    """A copy with the last column of every transition table of `cell` (of its output `pin`
    only, if given) scaled."""
    s = text.index(f"  cell ({cell}) {{")
    e = text.find("\n  cell (", s + 1)
    e = len(text) if e < 0 else e
    if pin:
        s = text.index(f"    pin ({pin}) {{", s, e)
        e = min(x for x in (text.find("\n    pin (", s + 1), e) if x > 0)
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
    bad = problems(read(_write(tmp_path, _scaled_top_column(released, "CLKBUF_4", factor))))
    assert len(bad) == 1 and bad[0].startswith("CLKBUF_4/X: transition"), bad


def test_a_multi_output_cell_is_judged_by_its_slowest_output(released, tmp_path):
    """TBFF2_1's flags reach the top slew at its top load, its Q (1.0 to 1.3 ns) does not:
    the cell passes (judged by the slowest output, not the fastest); Q scaled past the top
    slew becomes the slowest and fails; the slowest flag cut 5 % short fails, Q still below."""
    lib = read(_write(tmp_path, released))
    tops = {o: top_transition(lib.cells["TBFF2_1"], o)[0] for o in lib.cells["TBFF2_1"].outputs()}
    slow, fast = max(tops, key=tops.get), min(tops, key=tops.get)
    assert fast == "Q" and tops["Q"] < 0.5 * tops[slow], tops
    over = settings()["slews"][-1] * 1.01 / tops["Q"]
    for pin, factor, want in (("Q", over, "TBFF2_1/Q: transition"), (slow, 0.95, f"TBFF2_1/{slow}: transition")):
        bad = problems(read(_write(tmp_path, _scaled_top_column(released, "TBFF2_1", factor, pin))))
        assert len(bad) == 1 and bad[0].startswith(want), (pin, bad)


def _write(tmp_path, text):
    p = tmp_path / SS.name
    p.write_text(text)
    return p
