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
from prawl.char import bench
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
    slew becomes the slowest and fails; every flag cut 5 % short fails, Q still below."""
    lib = read(_write(tmp_path, released))
    tops = {o: top_transition(lib.cells["TBFF2_1"], o)[0] for o in lib.cells["TBFF2_1"].outputs()}
    slow, fast = max(tops, key=tops.get), min(tops, key=tops.get)
    assert fast == "Q" and tops["Q"] < 0.5 * tops[slow], tops
    over = settings()["slews"][-1] * 1.01 / tops["Q"]
    bad = problems(read(_write(tmp_path, _scaled_top_column(released, "TBFF2_1", over, "Q"))))
    assert len(bad) == 1 and bad[0].startswith("TBFF2_1/Q: transition"), bad
    short = released
    for flag in tops:                              # the flags end within 1 % of each other
        if flag != "Q":
            short = _scaled_top_column(short, "TBFF2_1", 0.95, flag)
    bad = problems(read(_write(tmp_path, short)))
    assert len(bad) == 1 and bad[0].startswith("TBFF2_1/") and not bad[0].startswith("TBFF2_1/Q"), bad


def _write(tmp_path, text):
    p = tmp_path / SS.name
    p.write_text(text)
    return p


BRACKETS = {"ss": (0.2013, 0.2016), "tt": (0.3197, 0.32), "ff": (0.4706, 0.4712)}


def _bracket(job):
    """Stands in for top_load_job: made-up brackets per corner (no simulation)."""
    return job, BRACKETS[job[1]]


@pytest.mark.parametrize("corners", [["ss", "tt", "ff"], ["ff", "tt", "ss"]])
def test_top_load_is_the_slowest_corners_in_either_order(monkeypatch, capsys, corners):
    """python -m prawl.char --top-load prints the least lower end over the corners, rounded
    down to 3 digits: 0.201 pF from ss whether ss comes first or last (a greatest gives 0.470)."""
    from prawl.char import __main__ as char
    monkeypatch.setattr(char, "top_load_job", _bracket)
    assert char.top_loads(["DFFR_1"], corners, 1) == 0
    assert "DFFR_1: top load 0.201 pF" in capsys.readouterr().out


@pytest.mark.parametrize("where", ["greatest first", "last two swapped"])
@pytest.mark.parametrize("key", bench.INDICES)
def test_an_index_out_of_order_is_refused(tmp_path, key, where):
    """The top of every index is its last entry (max_capacitance, default_max_transition, the
    top-load search): char.toml with an index out of order is refused, naming the key."""
    src = ROOT / "template" / "char.toml"
    v = bench.read_settings(src)[key]
    bad = [v[-1]] + v[:-1] if where == "greatest first" else v[:-2] + [v[-1], v[-2]]
    text, n = re.subn(rf"(?m)^{key} = \[[^\]]*\]", f"{key} = {bad}", src.read_text())
    assert n == 1
    (tmp_path / "char.toml").write_text(text)
    with pytest.raises(bench.CharError, match=rf"char.toml: {key} = .* is not an ascending list"):
        bench.read_settings(tmp_path / "char.toml")


@pytest.mark.parametrize("own", [[0.002, 0.01, 0.005], [0.2, 0.002, 0.01], [0.002, 0.002, 0.01]])
def test_an_own_index_out_of_order_is_refused(monkeypatch, own):
    monkeypatch.setattr(bench, "settings", lambda: {"cell_loads": {"INV_1": own}, "loads": [0.002, 0.16]})
    with pytest.raises(bench.CharError, match=r"\[cell_loads\] INV_1: .* is not an ascending list"):
        bench.load_index("INV_1")


class _Deck:
    """Stands in for a characterisation deck: run() gives made-up measurements (s)."""
    def __init__(self, res):
        self.res = res

    def run(self, workdir, tag):
        return self.res


def _edges(rise, fall):
    return {"0_0r": [0.0, rise * 1e-9, 0.0], "0_0f": [0.0, fall * 1e-9, 0.0]}


@pytest.mark.parametrize("order", [0, 1])
def test_comb_top_transition_is_the_slowest_arc_and_edge(monkeypatch, tmp_path, order):
    """Two arcs, the slowest edge in the second arc's rise, offered first and then last (a least
    would give 0.5 ns)."""
    from prawl import func
    from prawl.char import comb
    decks = [_edges(1.0, 2.5), _edges(3.1, 0.5)][::(-1 if order else 1)]
    monkeypatch.setattr(comb, "arc_cases", lambda cell: [("A", "Y", [({}, "negative")]), ("B", "Y", [({}, "negative")])])
    it = iter(decks)
    monkeypatch.setattr(comb, "arc_deck", lambda *a: (_Deck(next(it)), "rise", "fall"))
    assert comb.top_transition(func.load("NAND2_1"), "ss", 0.1, tmp_path, "t") == pytest.approx(3.1)


@pytest.mark.parametrize("order", [0, 1])
def test_seq_top_transition_is_the_slowest_arc_and_state(monkeypatch, tmp_path, order):
    """DFFR_1: clock -> Q and the clear from four states; the slowest is a clear state, first
    and then last among them, or clock -> Q in the other order (a least gives 0.4 ns)."""
    from prawl import func
    from prawl.char import seq
    states = [0.4, 2.9, 1.0, 0.7] if order else [0.7, 1.0, 0.6, 2.9]
    clear = {f"0_0s{k}": [0.0, t * 1e-9, 0.0] for k, t in enumerate(states)}
    ck = _edges(3.3, 0.5) if order else _edges(0.5, 1.2)
    monkeypatch.setattr(seq, "clock_to_q", lambda *a, **k: _Deck(ck))
    monkeypatch.setattr(seq, "clear_to_q", lambda *a, **k: _Deck(clear))
    got = seq.top_transition(func.load("DFFR_1"), "ss", 0.1, tmp_path, "t")
    assert got == pytest.approx(3.3 if order else 2.9)


@pytest.mark.parametrize("order", [0, 1])
def test_timber_top_transition_takes_the_slowest_output(monkeypatch, tmp_path, order):
    """TBFF2_1: Q from clock, borrow and clear, and three flags' rise and fall; the slowest is
    the first flag's rise or the last flag's fall (a least gives 0.3 ns)."""
    from prawl import func
    from prawl.char import timber
    cell = func.load("TBFF2_1")
    n = len(cell.timber["flags"])
    cols = [0.0] * (4 * n)
    for k in range(n):
        cols[4 * k + 1], cols[4 * k + 3] = 1.5e-9, 0.3e-9
    cols[1 if order else 4 * n - 1] = 3.4e-9
    monkeypatch.setattr(timber, "clock_to_q", lambda *a: _Deck(_edges(1.2, 1.0)))
    monkeypatch.setattr(timber, "borrow_to_q", lambda *a: _Deck(_edges(1.3, 1.1)))
    monkeypatch.setattr(timber, "clear_to_q", lambda *a: _Deck({"0_0": [0.0, 0.9e-9, 0.0]}))
    monkeypatch.setattr(timber, "clk_to_flags", lambda *a: _Deck({"0_0": cols}))
    assert timber.top_transition(cell, "ss", 0.1, tmp_path, "t") == pytest.approx(3.4)
