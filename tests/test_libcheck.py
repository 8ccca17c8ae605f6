"""The independent Liberty check (prawl/verify/libcheck) on CI's sample: the committed Liberty
agrees with it, and damaged copies fail by its normal comparison.  The sample's simulations
run in `make test`'s libcheck stage (cached in build/libcheck); here they are read back."""
import re

import pytest

import libdamage as D
from damage import damage_liberty
from textdiff import stale_lines
from prawl import views
from prawl.liberty import Lib
from prawl.testrun import once_per_session
from prawl.verify.libcheck import check
from prawl.verify.libcheck import __main__ as libcheck_main
from prawl.verify.libcheck.__main__ import libraries
from prawl.verify.libcheck.read import LibertyError, read

pytestmark = pytest.mark.slow
CORNERS = ("tt", "ss", "ff")
# the sample (check.select): 26 cells, and these benches and compared entries
SAMPLE_CELLS, SAMPLE_JOBS, SAMPLE_ARCS = 26, 210, 69


@pytest.fixture(scope="module")
def sample():
    """The sample's benches, simulated once per session (its cache, build/libcheck, is shared:
    pytest-xdist workers each running the benches at once wrote over one another's waves)
    and then read from that cache by every worker."""
    libs = libraries(views.OUT / "lib", CORNERS)
    jobs = check.select(libs, [], full=False)
    once_per_session("libcheck_sample", lambda folder: len(check.simulate(jobs, libs, progress=lambda s: None)))
    results = check.simulate(jobs, libs, progress=lambda s: None)
    rows = [r for c in CORNERS for r in check.compare(libs[c], c, results)]
    return libs, results, rows


def judge(sample, corner, text, tmp_path):
    """Rows of a damaged copy (text) of one corner's Liberty, against the sample's simulations."""
    libs, results, _ = sample
    p = tmp_path / libs[corner].path.name
    p.write_text(text)
    return check.compare(read(p), corner, results)


def text_of(sample, corner):
    return sample[0][corner].path.read_text()


def row(sample, corner, cell, entry, where):
    got = [r for r in sample[2] if (r.corner, r.cell, r.entry, r.where) == (corner, cell, entry, where)]
    assert len(got) == 1, f"{corner} {cell} {entry} {where}: {len(got)} rows"
    return got[0]


def test_committed_liberty_agrees_with_the_independent_check(sample):
    libs, results, rows = sample
    for r in rows:
        if not r.ok:
            print(f"DISAGREE {r.corner} {r.cell} {r.entry} {r.where}: liberty {r.liberty} simulated {r.simulated}")
    for (entry, corner), r in sorted(check.worst(rows).items()):
        print(f"{entry:16s} {corner}: worst ratio {r.ratio:.2f} ({r.cell} {r.where})")
    assert rows and all(r.ok for r in rows)
    cells = {r.cell for r in rows}
    arcs = {(r.corner, r.cell, r.where.split(" [")[0].split(" ")[-1]) for r in rows if r.entry == "delay"}
    print(f"{len(cells)} cells, {len(results)} benches, {len(arcs)} arcs, {len(rows)} entries")
    assert len(cells) == SAMPLE_CELLS == len(libs["tt"].cells)
    assert (len(results), len(arcs)) == (SAMPLE_JOBS, SAMPLE_ARCS)


KINDS = {"delay", "transition", "internal_power", "pin_power", "capacitance", "leakage",
         "constraint", "min_pulse_width", "timing_sense", "timing_type", "function"}
TIMBER_ARCS = {"CLK->Q", "DCK1->Q", "RESET_B->Q", "CLK->ERR", "CLK->SO1"}
GEN_ARCS = {"CLK->DCK1", "CLK->DCK3", "EN->DCK2"}


def test_sample_covers_every_entry_type_at_every_corner(sample):
    assert coverage_gaps(sample[2]) == []


def coverage_gaps(rows) -> list[str]:
    """Entry kinds missing at a corner, TIMBER element and generator arcs missing from the sample."""
    seen = {(r.entry, r.corner) for r in rows}
    gaps = [f"no {k} at {c}" for k in sorted(KINDS) for c in CORNERS if (k, c) not in seen]
    arc = lambda r: r.where.split(" [")[0].split(" ")[-1]
    timber = {arc(r) for r in rows if r.cell.startswith("TB") and r.entry == "delay"}
    gens = {arc(r) for r in rows if r.cell.startswith("DCKGEN3") and r.entry == "delay"}
    return gaps + [f"no TIMBER arc {a}" for a in sorted(TIMBER_ARCS - timber)] + \
        [f"no generator arc {a}" for a in sorted(GEN_ARCS - gens)]


@pytest.mark.parametrize("drop", [("leakage", "ss"), ("timing_type", "tt"), ("pin_power", "ff"), "DCK1->Q", "EN->DCK2"])
def test_a_sample_missing_one_kind_corner_or_arc_is_named(sample, drop):
    rows = sample[2]
    if isinstance(drop, tuple):
        kept = [r for r in rows if (r.entry, r.corner) != drop]
        want = [f"no {drop[0]} at {drop[1]}"]
    else:
        kept = [r for r in rows if not (r.entry == "delay" and r.where.split(" [")[0].split(" ")[-1] == drop)]
        want = [f"no {'TIMBER' if drop.endswith('Q') else 'generator'} arc {drop}"]
    assert coverage_gaps(kept) == want


def test_corner_order_of_every_delay_entry():
    """ss slower than tt slower than ff for every delay and transition entry at every point
    whose input slew is at most 0.8 ns.  Slower inputs at light loads are left out: there the
    gate's switching threshold, not its drive, sets the delay, and it moves with the corner
    (INV_1 cell_rise at 3.2 ns, 2 fF: ss 0.568, tt 0.591, ff 0.606 ns)."""
    bad, n = corner_order(libraries(views.OUT / "lib", CORNERS))
    print(f"{n} entries in corner order, {len(bad)} not")
    assert n > 5000 and not bad, bad[:10]


def corner_order(libs) -> tuple[list, int]:
    bad, n = [], 0
    for name, cell in libs["tt"].cells.items():
        for k, arc in enumerate(cell.arcs):
            for t, tab in arc.tables.items():
                if t.endswith("constraint"):
                    continue
                s, f = (libs[c].cells[name].arcs[k].tables[t] for c in ("ss", "ff"))
                for i, row_ in enumerate(tab.values):
                    if tab.index_1 and tab.index_1[i] > 0.8:
                        continue
                    for j, v in enumerate(row_):
                        n += 1
                        if not s.values[i][j] > v > f.values[i][j]:
                            bad.append((name, arc.related, arc.pin, t, i, j, s.values[i][j], v, f.values[i][j]))
    return bad, n


@pytest.mark.parametrize("side", ["above ss", "below ff"])
def test_one_entry_out_of_corner_order_is_named(side):
    """NAND2_1's cell_fall at one point of the tt Liberty moved just past ss (1.001 x), or just
    under ff: that entry alone is out of order."""
    libs = libraries(views.OUT / "lib", CORNERS)
    k = next(i for i, a in enumerate(libs["tt"].cells["NAND2_1"].arcs) if "cell_fall" in a.tables)
    tab = libs["tt"].cells["NAND2_1"].arcs[k].tables["cell_fall"]
    other = libs["ss" if side == "above ss" else "ff"].cells["NAND2_1"].arcs[k].tables["cell_fall"]
    tab.values[2][3] = other.values[2][3] * (1.001 if side == "above ss" else 0.999)
    bad, _ = corner_order(libs)
    assert [(b[0], b[3], b[4], b[5]) for b in bad] == [("NAND2_1", "cell_fall", 2, 3)]


# --- damaged copies: each must fail, by the normal comparison ---------------------------------
SCALED = [("delay", "INV_1", "ff"), ("transition", "INV_1", "ff"), ("internal_power", "NAND2_1", "tt"),
          ("pin_power", "DFFR_1", "tt"), ("capacitance", "INV_1", "ff"), ("leakage", "NAND2_1", "tt"),
          ("constraint", "DFFR_1", "tt"), ("min_pulse_width", "DFFR_1", "tt"),
          ("delay", "TBFF2_1", "ff"), ("internal_power", "TBLAT_1", "ss"), ("constraint", "TBFF3_1", "tt"),
          ("capacitance", "TBFF3_1", "tt"), ("capacitance", "TBFF2_1", "ff")]


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("entry,cell,corner", SCALED, ids=lambda x: str(x))
def test_scaled_entry_is_caught(sample, entry, cell, corner, factor, tmp_path):
    rows = judge(sample, corner, D.scale(text_of(sample, corner), cell, entry, factor), tmp_path)
    bad = [r for r in rows if not r.ok]
    assert bad and all(r.cell == cell and r.entry == entry for r in bad), bad[:5]
    print(f"CAUGHT: {cell} {corner} {entry} x {factor}: {len(bad)} entries")


# (entry, cell, corner, row `where`, edit(text, value))
POINTS = [
    ("delay", "INV_1", "ff", "cell_rise A->Y [3,3]", lambda t, v: D.set_point(t, "INV_1", r"^\s*cell_rise \(", 3, 3, v)),
    ("transition", "INV_1", "ff", "fall_transition A->Y [3,3]",
     lambda t, v: D.set_point(t, "INV_1", r"^\s*fall_transition \(", 3, 3, v)),
    ("internal_power", "NAND2_1", "tt", "rise_power B->Y [3,3]",
     lambda t, v: D.set_point(t, "NAND2_1", r"^\s*rise_power \(energy_template_NAND2_1\)", 3, 3, v, nth=1)),
    ("pin_power", "DFFR_1", "tt", "CLK fall_power [3]",
     lambda t, v: D.set_point(t, "DFFR_1", r"^\s*fall_power \(pin_energy_template\)", 0, 3, v)),
    ("capacitance", "INV_1", "ff", "A rise_capacitance", lambda t, v: D.set_attr(t, "INV_1", r"^\s*rise_capacitance", v)),
    ("leakage", "NAND2_1", "tt", "when !A&B", lambda t, v: D.set_attr(t, "NAND2_1", r"^\s*value", v, nth=1)),
    ("constraint", "DFFR_1", "tt", "D setup_rising fall_constraint vs CLK [0,0]",
     lambda t, v: D.set_point(t, "DFFR_1", r"^\s*fall_constraint \(", 0, 0, v)),
    ("min_pulse_width", "DFFR_1", "tt", "CLK min_pulse_width_low",
     lambda t, v: D.set_attr(t, "DFFR_1", r"^\s*min_pulse_width_low", v)),
    ("constraint", "TBFF3_1", "tt", "D hold_rising fall_constraint vs DCK3 [0,0]",
     lambda t, v: D.set_point(t, "TBFF3_1", r"^\s*fall_constraint \(", 0, 0, v, nth=1)),
    # a TIMBER tap's range: the greatest (late paths: the last tap's hold) and the least (early)
    ("capacitance", "TBFF3_1", "tt", "DCK3 rise_capacitance_range greatest",
     lambda t, v: D.set_range_end(t, "TBFF3_1", "DCK3", "rise", 1, v)),
    ("capacitance", "TBFF2_1", "ff", "DCK1 fall_capacitance_range least",
     lambda t, v: D.set_range_end(t, "TBFF2_1", "DCK1", "fall", 0, v)),
]


@pytest.mark.parametrize("steps", [-1.01, -0.99, 0.99, 1.01])
@pytest.mark.parametrize("entry,cell,corner,where,edit", POINTS, ids=lambda x: x if isinstance(x, str) else "")
def test_value_off_by_tolerance_steps(sample, entry, cell, corner, where, edit, steps, tmp_path):
    """One entry of one corner's Liberty just past its tolerance, up or down, fails while every
    other entry of the sample at that corner passes; just inside it passes."""
    good = row(sample, corner, cell, entry, where)
    t = check.tolerances()[entry]
    value = good.simulated + steps * (t["rel"] * abs(good.simulated) + t["abs"])
    rows = judge(sample, corner, edit(text_of(sample, corner), value), tmp_path)
    r = [x for x in rows if (x.cell, x.entry, x.where) == (cell, entry, where)]
    assert len(r) == 1 and abs(r[0].liberty - value) < 1e-6 * max(1, abs(value))
    assert r[0].ok == (abs(steps) < 1), f"{where}: {value} judged {'ok' if r[0].ok else 'bad'}"
    assert all(x.ok for x in rows if x is not r[0]), [x for x in rows if not x.ok and x is not r[0]]


def test_rise_fall_swap_is_caught_where_they_are_close(sample, tmp_path):
    """CLKBUF_4 (balanced: cell_rise and cell_fall within 10 %) with its rise and fall tables
    exchanged."""
    libs = sample[0]
    arc = libs["ff"].cells["CLKBUF_4"].arcs[0]
    r, f = arc.tables["cell_rise"].at(3, 3), arc.tables["cell_fall"].at(3, 3)
    assert abs(r - f) < 0.1 * max(r, f)
    text = text_of(sample, "ff")
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        text = D.swap_tables(text, "CLKBUF_4", a, b)
    bad = [x for x in judge(sample, "ff", text, tmp_path) if not x.ok]
    assert bad and {x.cell for x in bad} == {"CLKBUF_4"}
    print("CAUGHT: CLKBUF_4 rise/fall swapped:", *[f"{x.where} {x.liberty} vs {x.simulated}" for x in bad])


def test_flipped_timing_sense_is_caught(sample, tmp_path):
    bad = [x for x in judge(sample, "tt", D.flip_sense(text_of(sample, "tt"), "NAND2_1"), tmp_path) if not x.ok]
    assert [(x.cell, x.entry) for x in bad] == [("NAND2_1", "timing_sense")]


def test_changed_timing_type_is_caught(sample, tmp_path):
    """DFFR_1's clear arc stated as a preset in the tt copy: that cell's clear bench finds no
    such arc, the only row that fails."""
    text = text_of(sample, "tt")
    s, e = D.cell_span(text, "DFFR_1")
    cell, n = re.subn(r"timing_type : clear;", "timing_type : preset;", text[s:e], count=1)
    assert n == 1
    bad = [x for x in judge(sample, "tt", text[:s] + cell + text[e:], tmp_path) if not x.ok]
    assert [(x.cell, x.entry) for x in bad] == [("DFFR_1", "clear")], [(x.cell, x.entry, x.where) for x in bad]


def test_ss_cell_in_the_ff_file_is_caught(sample, tmp_path):
    text = D.replace_cell(text_of(sample, "ff"), text_of(sample, "ss"), "INV_1")
    bad = [x for x in judge(sample, "ff", text, tmp_path) if not x.ok]
    assert bad and {x.cell for x in bad} == {"INV_1"} and {"delay", "transition"} <= {x.entry for x in bad}


def test_negated_setup_is_caught(sample, tmp_path):
    text = D.set_point(text_of(sample, "tt"), "DFFR_1", r"^\s*fall_constraint \(", 0, 0,
                       -row(sample, "tt", "DFFR_1", "constraint", "D setup_rising fall_constraint vs CLK [0,0]").liberty)
    bad = [x for x in judge(sample, "tt", text, tmp_path) if not x.ok]
    assert [(x.cell, x.entry) for x in bad] == [("DFFR_1", "constraint")]


def in_group(text: str, cell: str, old: str, new: str) -> str:
    """One line of a cell's ff/latch group replaced (the cell's own, no other's)."""
    s, e = D.cell_span(text, cell)
    body = text[s:e]
    assert body.count(old) == 1, f"{cell}: {old!r} not once in the cell"
    return text[:s] + body.replace(old, new) + text[e:]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["DFFR_1", "TBFF2_1"])
def test_case_c05_clear_polarity_is_caught(sample, cell, corner, tmp_path):
    """Case c-05: the corner's Liberty with one cell's clear written without its "!": that
    cell's group check fails naming the clear, every other entry passes."""
    text = in_group(text_of(sample, corner), cell, 'clear : "!RESET_B";', 'clear : "RESET_B";')
    bad = [x for x in judge(sample, corner, text, tmp_path) if not x.ok]
    assert [(x.cell, x.entry) for x in bad] == [(cell, "function")], bad
    assert "clear RESET_B" in bad[0].where and "differ" in bad[0].liberty, bad[0]


# (cell, corner, line of its group, the damaged line): edge, data, enable, output and the group gone
GROUP_DAMAGES = [("DFFR_1", "ss", 'clocked_on : "CLK";', 'clocked_on : "!CLK";'),
                 ("TBFF3_1", "ff", 'next_state : "D";', 'next_state : "!D";'),
                 ("DLATCH_1", "tt", 'enable : "GATE";', 'enable : "!GATE";'),
                 ("DLATCH_1", "ss", 'data_in : "D";', 'data_in : "!D";'),
                 ("TBLAT_1", "tt", 'function : "IQ";', 'function : "IQN";'),
                 ("TBFF2_1", "ss", 'clear : "!RESET_B";', 'clear : "!D";'),
                 ("DFFR_1", "tt", 'ff (IQ, IQN) {', 'ff_gone (IQ, IQN) {')]


@pytest.mark.parametrize("cell,corner,old,new", GROUP_DAMAGES, ids=lambda x: str(x))
def test_group_damage_is_caught(sample, cell, corner, old, new, tmp_path):
    """Other lines of a group changed (and a group removed): that cell's group check fails,
    every other entry passes."""
    text = in_group(text_of(sample, corner), cell, old, new)
    bad = [x for x in judge(sample, corner, text, tmp_path) if not x.ok]
    assert bad and {x.cell for x in bad} == {cell} and "function" in {x.entry for x in bad}, bad


# case c-06: one unit line of the header changed, the numbers as released
UNIT_LINES = {"leak": ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', {"leakage"}),
              "time": ('time_unit : "1ns";', 'time_unit : "1ps";',
                       {"delay", "transition", "constraint", "min_pulse_width"}),
              "cap": ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);",
                      {"capacitance", "internal_power", "pin_power"})}


def unit_copy(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("copy", list(UNIT_LINES))
def test_case_c06_unit_line_is_caught(sample, copy, corner, tmp_path):
    """Case c-06: a copy of the corner's Liberty with one unit line changed fails, every failing
    entry of that line's kinds and naming the line (energy is in capacitance x voltage^2)."""
    old, new, kinds = UNIT_LINES[copy]
    bad = [x for x in judge(sample, corner, unit_copy(text_of(sample, corner), old, new), tmp_path) if not x.ok]
    line = new.split(" : ")[0].split(" (")[0]
    assert bad and all(x.entry in kinds and line in x.where for x in bad), bad[:5]
    assert {x.entry for x in bad} >= kinds - {"pin_power", "min_pulse_width"}, {x.entry for x in bad}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("copy", list(UNIT_LINES))
def test_case_c06_simple_reader_refuses_the_copy(copy, corner, tmp_path):
    """prawl.liberty (the tests', reports' and model check's reader, which converts nothing)
    refuses each case c-06 copy naming the line, and reads the released file."""
    old, new, _ = UNIT_LINES[copy]
    src = views.OUT / "lib" / next(p.name for p in (views.OUT / "lib").glob(f"prawl_{corner}_*.lib"))
    Lib(src)
    p = tmp_path / src.name
    p.write_text(unit_copy(src.read_text(), old, new))
    with pytest.raises(ValueError, match=new.split(" ")[0]):
        Lib(p)


def test_same_unit_written_otherwise_passes(sample, tmp_path):
    """time_unit "1000ps" is 1 ns: the numbers are read converted and every entry agrees (the
    check reads units, it does not refuse spellings)."""
    rows = judge(sample, "tt", unit_copy(text_of(sample, "tt"), 'time_unit : "1ns";', 'time_unit : "1000ps";'), tmp_path)
    assert rows and all(x.ok for x in rows)


@pytest.mark.parametrize("line,garbled", [('time_unit : "1ns";', 'time_unit : "1 nano";'),
                                          ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pV";'),
                                          ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pz);"),
                                          ('voltage_unit : "1V";', 'voltage_unit : "1W";')])
def test_missing_or_unread_unit_line_stops_the_reading(sample, line, garbled, tmp_path):
    """A unit line removed, or one this check cannot read, is an error naming it, never read
    as the checker's own unit."""
    name = line.split(" ")[0]
    for new in ("", garbled):
        p = tmp_path / "u.lib"
        p.write_text(unit_copy(text_of(sample, "tt"), line, new))
        with pytest.raises(LibertyError, match=name):
            read(p)


def test_halved_liberty_delay_is_caught(sample, tmp_path):
    """CI check 7 (SPEC.md): one arc's delay halved in a copy of the Liberty."""
    for cell, arc, corner in (("INV_1", "A->Y", "ff"), ("NAND2_1", "A->Y", "tt")):
        text = damage_liberty(text_of(sample, corner), cell, arc)
        bad = [x for x in judge(sample, corner, text, tmp_path) if not x.ok]
        assert bad and {(x.cell, x.entry) for x in bad} == {(cell, "delay")}, bad
        print(f"CAUGHT: Liberty delay halved ({cell} {arc}) -> independent check")


# --- committed reports ---------------------------------------------------------------------------
def test_timber_power_report_agrees_with_the_independent_check(sample):
    rows = check.compare_reports(sample[1])
    for r in rows:
        print(f"{r.corner} {r.where}: report {r.liberty} simulated {r.simulated:.2f} ratio {r.ratio:.2f}")
    assert len(rows) == 6 and all(r.ok for r in rows)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_power_report_row_is_caught(sample, factor, tmp_path):
    """reports/timber_power.md with one element's power scaled, in a copy."""
    path = tmp_path / "timber_power.md"
    text = check.ROOT.joinpath("reports", "timber_power.md").read_text()
    corner = _corner_of("TBFF2_1", sample)
    line = next(l for l in text.splitlines() if l.startswith(f"| TBFF2-C2 | {corner} |"))
    cols = line.split("|")
    cols[3] = f" {float(cols[3]) * factor:.2f} "
    path.write_text(text.replace(line, "|".join(cols)))
    bad = [r for r in check.compare_reports(sample[1], check.power_report(path)) if not r.ok]
    assert [r.cell for r in bad] == ["TBFF2_1"]


def _corner_of(cell, sample):
    return next(j.corner for j in sample[1] if j.cell == cell and j.bench == "element_power")


def test_timber_cells_report_is_current():
    """reports/timber_cells.md is recomputed from the released Liberty and
    reports/timber_power.md and compared as text."""
    from prawl.timber import cells
    stale = stale_lines((check.ROOT / "reports" / "timber_cells.md").read_text(), cells.report())
    assert not stale, "reports/timber_cells.md is older than libs.ref or reports/timber_power.md " \
        "(run python -m prawl.timber.cells):\n" + "\n".join(stale)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_timber_report_constraint_is_the_larger_edge(monkeypatch, larger):
    """reports/timber_cells.md's setup and hold: the larger of the rise and fall constraints,
    each edge the larger in turn (made-up tables)."""
    from types import SimpleNamespace
    from prawl.timber import cells
    vals = {"rise": 0.31, "fall": 0.12} if larger == "rise" else {"rise": 0.12, "fall": 0.31}
    monkeypatch.setattr(cells, "kids", lambda t, k: [k.split("_")[0]])
    lib = SimpleNamespace(timing=lambda *a: None, lookup=lambda table, s1, s2: vals[table])
    assert cells._check(lib, "TBFF2_1", "DCK1", "setup_rising") == 0.31


@pytest.mark.parametrize("order", [1, -1])
def test_worst_disagreement_is_the_largest_in_either_order(order):
    rows = [check.Row("tt", "A", "delay", "x", 1.0, 1.0, True, 0.2),
            check.Row("tt", "B", "delay", "y", 1.0, 1.1, False, 3.0)][::order]
    assert check.worst(rows)[("delay", "tt")].cell == "B"


# --- TIMBER constraints: the group fixture (benches.timber_constraint) --------------------------
from prawl.verify.libcheck import benches as B        # noqa: E402


def _tt_lib():
    return read(views.OUT / "lib" / "prawl_tt_3p30V_27C.lib")


@pytest.mark.parametrize("name", ["TBFF2_1", "TBFF3_1", "TBLAT_1"])
def test_timber_constraint_bench_is_the_group(name):
    """The checker's constraint bench: the variant's 2 ns generator (EN high) on the element's
    CLK and taps, and the group's other N - 1 elements as one m= instance (D low, selects at
    level 0, outputs open); no tap is driven by a source."""
    T = B.Timber(_tt_lib().cells[name], "tt")
    b = B.group_bench(T)
    T.drive([1.0, 21.0], T.t["level0"], ideal_taps=False).on(b)
    lines = b._head()
    gpath, gname, gports = B.subckt(T.gen)
    assert T.gen.endswith("C2_1") and f".include {gpath}" in lines
    assert not set(T.taps) & set(b.waves)
    gen = next(ln.split() for ln in lines if ln.startswith("xgen "))
    assert gen[-1] == gname and dict(zip(gports, gen[1:-1]))["EN"] == "VDD"
    rest = next(ln.split() for ln in lines if ln.startswith("xrest "))
    conn = dict(zip(B.subckt(name)[2], rest[1:-2]))
    assert rest[-1] == f"m={B.params_and_variant(name)[0]['group']['n'] - 1}" and conn[T.t["data"]] == "VSS"
    assert all(conn[q] == q for q in T.taps) and all(conn[o] == f"rest_{o}" for o in T.cell.outputs())


def _level_before(points, t):
    """The level a PWL wave holds just before t."""
    return [v for tp, v in points if tp < t][-1]


@pytest.mark.parametrize("name", ["TBFF2_1", "TBFF3_1", "TBLAT_1"])
def test_timber_cap_bench_raises_every_pin_from_low_in_every_state(name):
    """Each state's measured edge of every pin (D and the clear too, which also set the state
    up) starts from 0 and reaches 1: an edge to the level already held draws no charge, and
    read as the least capacitance it is zero."""
    cell = _tt_lib().cells[name]
    r, W = 0.5, 3.0
    for pin in cell.inputs():
        dr, starts, _ = B.timber_cap_drive(cell, pin, r, W)
        pts = dr.w[pin]
        assert [_level_before(pts, t1 - r / 2) for t1 in starts] == [0] * len(starts), pin
        assert all((t1 + r / 2, 1) in pts and (t1 + W + r / 2, 0) in pts for t1 in starts), pin


class _FakeRun:
    """A bench whose element passes iff D's tested edge lies >= limit from its own tap (setup:
    before it, hold: after it); the tap comes `shift` ns later in a run with a D edge within 2 ns
    of it (not in the quiet run with D switched just after CLK)."""
    TAP, REF = 23.7, 0.8

    def __init__(self, test, limit, shift, flag_from=None):
        self.kind, edge = test.split("_")
        self.new, self.limit, self.shift, self.flag_from = int(edge == "rise"), limit, shift, flag_from
        self.waves = {}

    def pwl(self, pin, pts):
        self.waves[pin] = pts

    def transient(self, tstop, work, tag, nodes, step=None):
        d = [(a[0] + b[0]) / 2 for a, b in zip(self.waves["D"], self.waves["D"][1:]) if a[0] > 21.0]
        tap = self.TAP + (self.shift if d and abs(d[-1] - self.TAP) < 2.0 else 0.0)
        x = None if not d else (tap - d[-1] if self.kind == "setup" else d[-1] - tap)
        ok = x is None or x >= self.limit
        q = self.new if (self.kind == "setup") == ok else 1 - self.new
        err = int(self.flag_from is not None and x is not None and x < self.flag_from)
        run = self

        class W:
            def crossing(self, node, frac, direction, after=0.0):
                return tap if node != "Q" else tap + run.REF

            def at(self, node, t):
                return err if node == "ERR" else q
        return W()


@pytest.mark.parametrize("test", ["setup_rise", "hold_fall"])
@pytest.mark.parametrize("limit, guess", [(0.05, 0.0), (-0.2, 0.3), (0.31, 0.3)])
def test_timber_constraint_returns_the_offset_from_the_runs_own_tap(monkeypatch, test, limit, guess, tmp_path):
    """The least passing offset, measured from the run's own tap (9 ps after the quiet run's,
    more than the bisection's resolution), from a guess on either side of the limit."""
    monkeypatch.setattr(B, "group_bench", lambda T: _FakeRun(test, limit, 0.009))
    x = B.timber_constraint(_tt_lib(), _tt_lib().cells["TBFF2_1"], test, "tt", tmp_path, "p", guess)
    assert limit <= x <= limit + 2 * B.RESOLUTION


def test_timber_constraint_flag_term_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(B, "group_bench", lambda T: _FakeRun("hold_rise", -5.0, 0.0, flag_from=0.12))
    x = B.timber_constraint(_tt_lib(), _tt_lib().cells["TBFF2_1"], "hold_rise", "tt", tmp_path, "p", 0.2)
    assert 0.12 <= x <= 0.12 + 2 * B.RESOLUTION


@pytest.mark.parametrize("shift", [0.021, -0.021])
def test_timber_constraint_run_whose_tap_moved_fails(monkeypatch, shift, tmp_path):
    monkeypatch.setattr(B, "group_bench", lambda T: _FakeRun("setup_fall", 0.0, shift))
    with pytest.raises(B.SimFailure, match="quiet run"):
        B.timber_constraint(_tt_lib(), _tt_lib().cells["TBFF2_1"], "setup_fall", "tt", tmp_path, "p", 0.0)


@pytest.mark.parametrize("quiet", [(10.0, 10.05), (10.05, 10.0)])
def test_independent_tap_is_near_the_nearer_quiet_run_in_either_order(quiet):
    """The independent check's group runs: a tap near either quiet run's (given in either
    order) agrees, one farther than TAP_AGREE from both does not."""
    tol = B.TAP_AGREE
    assert B.near_quiet(10.0 + 0.9 * tol, quiet) and B.near_quiet(10.05 - 0.9 * tol, quiet)
    assert not B.near_quiet(10.05 + 1.1 * tol, quiet) and not B.near_quiet(10.0 - 1.1 * tol, quiet)


@pytest.mark.parametrize("pins", [["CLK", "DCK1", "DCK2", "DCK3", "D"], ["DCK3", "D", "DCK2", "CLK", "DCK1"],
                                  ["DCK10", "DCK2", "DCK1"]])
def test_timber_report_taps_in_tap_order(pins):
    """reports/timber_cells.md times setup against the first tap and hold against the last,
    whatever order the Liberty lists the pins in (and DCK10 after DCK2)."""
    from prawl.timber import cells
    taps = cells.tap_pins(pins)
    assert taps[0] == "DCK1" and taps[-1] == ("DCK10" if "DCK10" in pins else "DCK3")


@pytest.mark.parametrize("order", [1, -1])
def test_independent_worst_is_the_largest_per_column_in_either_order(order):
    """The independent check's worst over vectors or states (delay, transition, energy, pin
    charge): each column's largest, which lies in a different row per column, rows in either
    order (a least would take 0.1, 0.2 and 0.3)."""
    rows = [(0.4, 0.2, 0.9), (0.1, 0.7, 0.3), (0.6, 0.5, 0.4)][::order]
    assert B.largest(rows, ("d", "t", "e")) == {"d": 0.6, "t": 0.7, "e": 0.9}


@pytest.mark.parametrize("order", [1, -1])
def test_independent_capacitance_range_in_either_order(order):
    """A TIMBER pin's measures over its states (made up): per edge the least and the greatest
    lie in different states, capacitance is the greater edge's greatest, states in either
    order (min for max gives a range upside down and capacitance 1.0 or 2.0)."""
    rise, fall = [3.0, 1.0, 2.0][::order], [2.0, 4.0, 0.5][::order]
    assert B.ranged(rise, fall) == {"rise_capacitance": 3.0, "fall_capacitance": 4.0, "capacitance": 4.0,
                                    "rise_capacitance_range": (1.0, 3.0), "fall_capacitance_range": (0.5, 4.0)}


@pytest.mark.parametrize("guess", [None, -0.95, 0.0, 0.95])
@pytest.mark.parametrize("b", [-0.999, -0.4, 0.37, 0.999])
def test_bisect_finds_the_least_passing_x_near_either_end(b, guess):
    """The independent bisection on a made-up pass/fail (x >= b passes) in [-1, 1]: the least
    passing x within RESOLUTION, with the boundary near either end (the bracket's clamps at
    x_fail and x_pass) and the guess below, at or above it."""
    x = B.bisect(lambda x: x >= b, 1.0, -1.0, "made up", guess)
    assert b <= x < b + B.RESOLUTION


@pytest.mark.parametrize("b, want", [(-1.5, "x_fail"), (1.5, "fails even at")])
def test_bisect_outside_its_span(b, want):
    """Passing already at x_fail returns x_fail (nothing narrower applies); failing at x_pass
    is an error, with and without a guess."""
    for guess in (None, 0.0):
        if want == "x_fail":
            assert B.bisect(lambda x: x >= b, 1.0, -1.0, "made up", guess) == -1.0
        else:
            with pytest.raises(B.SimFailure, match=want):
                B.bisect(lambda x: x >= b, 1.0, -1.0, "made up", guess)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_edge_measure_takes_the_earliest_output_edge(first):
    """The output edge after an input edge is the earliest crossing in either direction: made-up
    waves with the rise first, then the fall first (a latest would pick the other); an output
    that never crosses is an error."""
    from types import SimpleNamespace
    th = SimpleNamespace(d_in=1.65, d_out=1.65, lo=0.66, hi=2.64, derate=1.0)
    at = {"rise": 1.3, "fall": 1.8} if first == "rise" else {"rise": 1.8, "fall": 1.3}

    class Waves:
        def crossing(self, sig, level, d, after):
            if sig == "A":
                return 1.0
            if at.get(d) is None:
                raise B.SimFailure("no crossing")
            early = th.lo if d == "rise" else th.hi
            return at[d] + (0.0 if level == th.d_out else -0.1 if level == early else 0.1)

    od, delay, tr = B.edge_measure(Waves(), th, "A", "rise", "Y", 0.0)
    assert od == first and delay == pytest.approx(0.3) and tr == pytest.approx(0.2)
    at.update(rise=None, fall=None)
    with pytest.raises(B.SimFailure, match="does not move"):
        B.edge_measure(Waves(), th, "A", "rise", "Y", 0.0)


@pytest.mark.parametrize("t1,t2", [(0.0, 3.0), (0.5, 2.25), (1.0, 2.0), (-1.0, 9.0), (2.6, 2.9), (3.0, 4.0)])
def test_wave_integral_and_value_between_any_ends(t1, t2):
    """Waves.integral and Waves.at (they bisect for the bounding samples) against the closed
    form on a made-up sampled current y = t (ns) on uneven samples: window ends off samples, on
    them, beyond the wave and between two samples; at() inside, before and after."""
    from prawl.verify.libcheck.sim import Waves
    t = [0.0, 0.5, 1.0, 1.75, 2.5, 3.0]
    w = Waves(t, {"i(v)": list(t), "v(n)": [3.3 * x / 3.0 for x in t]}, 3.3)
    a, b = max(t1, 0.0), min(t2, 3.0)
    want = max(b * b - a * a, 0.0) / 2 * 1e-9
    assert w.integral("i(v)", t1, t2) == pytest.approx(want, rel=1e-12, abs=1e-24)
    assert w.at("n", (t1 + t2) / 2) == pytest.approx(min(max((t1 + t2) / 2, 0.0), 3.0) / 3.0)


# --- reports/libcheck.md (make libcheck-full) is the released Liberty's, and README counts it --
def full_report_problems(report: str, readme: str, lib_dir) -> list[str]:
    """The report names the sha256 of each Liberty it judged: each must be the released file's;
    README's sentence on it states the report's entry and disagreement counts."""
    import hashlib
    bad = []
    m = re.search(r"^Liberty checked: (.*)\.$", report, re.M)
    named = dict(re.findall(r"(\S+\.lib) sha256 ([0-9a-f]{64})", m.group(1))) if m else {}
    files = {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(lib_dir.glob("*.lib"))}
    if named != files:
        bad.append(f"the report checked {named or 'no named Liberty'}, the released files are {files}")
    c = re.search(r"(\d+) entries compared, (\d+) disagree", report)
    r = re.search(r"`make\s+libcheck-full`\s+checks\s+every\s+cell\s+at\s+every\s+corner\s+into\s+reports/libcheck\.md"
                  r"\s+\((\d+)\s+entries;\s+(\d+)\s+disagree", readme)
    if not c or not r or c.groups() != r.groups():
        bad.append(f"README states {r.groups() if r else 'no count'}, the report {c.groups() if c else 'no count'}")
    return bad


def _full_report_problems(kind: str) -> list[str]:
    root = check.ROOT
    bad = full_report_problems((root / "reports" / "libcheck.md").read_text(), (root / "README.md").read_text(),
                               views.OUT / "lib")
    return [b for b in bad if b.startswith("README") == (kind == "count")]


def test_full_report_is_the_released_liberty():
    assert _full_report_problems("liberty") == []


def test_readme_counts_the_full_report():
    assert _full_report_problems("count") == []


def full_report_disagreements(report: str) -> int:
    """The count of disagreeing entries reports/libcheck.md states (no count line: an error)."""
    c = re.search(r"(\d+) entries compared, (\d+) disagree", report)
    if not c:
        raise ValueError("reports/libcheck.md states no 'N entries compared, M disagree' line")
    return int(c.group(2))


def test_full_report_has_no_disagreement():
    assert full_report_disagreements((check.ROOT / "reports" / "libcheck.md").read_text()) == 0


@pytest.mark.parametrize("count", ["0", "1", "none"])
def test_full_report_disagreement_count_is_read(count):
    """0 passes, 1 is counted, a report without the line is refused."""
    rep = "78 cell x corner pairs, 3975 entries compared, %s disagree." % count
    if count == "none":
        with pytest.raises(ValueError):
            full_report_disagreements(rep.replace("disagree", "differ"))
    else:
        assert full_report_disagreements(rep) == int(count)


@pytest.mark.parametrize("damage", ["digest", "no line", "readme count", "report count"])
def test_stale_full_report_or_count_fails(damage, tmp_path):
    """From the committed report given the released files' Liberty line (so it passes): one
    digest changed, the line removed, README's count or the report's off by one: each named
    alone."""
    from types import SimpleNamespace
    root = check.ROOT
    rep, readme = (root / "reports" / "libcheck.md").read_text(), (root / "README.md").read_text()
    files = [SimpleNamespace(path=p) for p in sorted((views.OUT / "lib").glob("*.lib"))]
    rep = re.sub(r"^Liberty checked: .*\n", "", rep, flags=re.M)      # a report of the released files
    rep = rep.replace("\n\n", "\n\n" + libcheck_main.checked(dict(enumerate(files))) + "\n\n", 1)
    assert full_report_problems(rep, readme, views.OUT / "lib") == []
    if damage == "digest":
        rep = re.sub(r"sha256 ([0-9a-f])", lambda m: "sha256 " + ("1" if m.group(1) != "1" else "2"), rep, count=1)
    elif damage == "no line":
        rep = re.sub(r"^Liberty checked: .*$", "", rep, flags=re.M)
    elif damage == "readme count":
        readme = re.sub(r"(reports/libcheck\.md\s+\()(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 1), readme)
    else:
        rep = re.sub(r"(\d+) entries compared", lambda m: f"{int(m.group(1)) - 1} entries compared", rep)
    bad = full_report_problems(rep, readme, views.OUT / "lib")
    assert len(bad) == 1 and (("README" in bad[0]) == (damage.endswith("count"))), bad

