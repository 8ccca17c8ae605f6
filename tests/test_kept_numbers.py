"""The kept numbers (timber/char, `make timber-char`): the TIMBER elements' and generators'
Liberty entries, which CI does not characterise again.

- Digests (prawl/char/kept.py): every kept entry is as the characterisation wrote it; any entry
  x 0.5 or x 2 in any kept file is named, and the view writer refuses the file (case c-03: the
  TBFF2_1 tt D hold fall 0.18327 -> 0.091636 ns).
- Consistency (prawl/verify/libcheck/consistency.py): every table point, pin capacitance and
  leakage state of the kept cells at every corner of the released Liberty agrees with what its
  neighbours predict, and each one alone x 0.5 or x 2 is named.
"""
import copy
import json
import re
from pathlib import Path

import pytest

from prawl import ROOT, views
from prawl.char import kept
from prawl.verify.libcheck import check
from prawl.verify.libcheck import consistency as C
from prawl.verify.libcheck.__main__ import libraries
from prawl.verify.libcheck.read import LibertyError

KEPT = sorted((ROOT / "timber" / "char").glob("*/*.json"))
CASE = ROOT.parent / "shared" / "cases" / "c-03"


@pytest.fixture(scope="module")
def libs():
    return libraries(views.OUT / "lib", check.CORNERS)


@pytest.fixture(scope="module")
def cells():
    return C.kept_cells()


# --- digests ----------------------------------------------------------------------------------
def test_kept_files_are_as_characterised():
    assert len(KEPT) == 3 * len(C.kept_cells()), KEPT
    bad = {str(p.relative_to(ROOT)): kept.edited(json.loads(p.read_text())) for p in KEPT}
    assert not any(bad.values()), {k: v for k, v in bad.items() if v}


def _leaves(x, path=()):
    """(path, number) of every number in a JSON value."""
    if isinstance(x, dict):
        for k, v in x.items():
            yield from _leaves(v, path + (k,))
    elif isinstance(x, list):
        for k, v in enumerate(x):
            yield from _leaves(v, path + (k,))
    elif isinstance(x, (int, float)) and not isinstance(x, bool):
        yield path, x


def _set(d, path, value):
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value


@pytest.mark.parametrize("path", KEPT, ids=lambda p: f"{p.parent.name}/{p.stem}")
def test_each_kept_entry_scaled_is_named(path):
    """Every entry of the file, its first and its last number, x 0.5 and x 2 alone: that entry
    and no other is named."""
    data = json.loads(path.read_text())
    for name, value in kept.entries(data).items():
        nums = [p for p, v in _leaves(value) if v != 0]
        assert nums, f"{path}: {name} holds no non-zero number"
        for leaf in {nums[0], nums[-1]}:
            for f in (0.5, 2.0):
                d = copy.deepcopy(data)
                entry = kept.entries(d)[name]
                _set(entry, leaf, f * dict(_leaves(value))[leaf])
                assert kept.edited(d) == [name], (path, name, leaf, f)


def test_a_kept_file_without_digests_is_refused():
    data = json.loads(KEPT[0].read_text())
    data.pop(kept.DIGESTS)
    assert kept.edited(data) and "not written by make timber-char" in kept.edited(data)[0]


def _case_c03(tmp_path) -> Path:
    """Case c-03 on a copy: the kept TBFF2_1 numbers at tt with D hold fall x 0.5."""
    assert (CASE / "README.md").is_file(), f"case c-03 is missing: {CASE} (../shared must lie beside the clone)"
    src = ROOT / "timber" / "char" / "tt" / "TBFF2_1.json"
    data = json.loads(src.read_text())
    [[v]] = data["constraints"]["hold_fall"]
    assert abs(v - 0.18327) < 1e-5, v
    data["constraints"]["hold_fall"] = [[v * 0.5]]
    dst = tmp_path / "timber" / "char" / "tt" / "TBFF2_1.json"
    dst.parent.mkdir(parents=True)
    dst.write_text(json.dumps(data, sort_keys=True) + "\n")
    return dst


def test_case_c03_is_named_and_refused_by_the_view_writer(tmp_path, monkeypatch):
    dst = _case_c03(tmp_path)
    assert kept.edited(json.loads(dst.read_text())) == ["constraint hold_fall"]
    monkeypatch.setattr(views, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match=r"TBFF2_1.json: constraint hold_fall not as make timber-char wrote"):
        views.char_data("tt", "TBFF2_1")


# --- consistency ------------------------------------------------------------------------------
def test_kept_liberty_entries_agree_with_their_neighbours(libs, cells):
    rows = C.entries(libs, cells)
    kinds = {e.kind for e in rows}
    assert kinds == {"delay", "transition", "internal_power", "capacitance", "leakage"}, kinds
    assert {(e.corner, e.cell) for e in rows} == {(c, n) for c in check.CORNERS for n in cells}
    bad = [str(e) for e in rows if not e.ok]
    assert not bad, bad


def _tables(libs, cells):
    for corner, lib in libs.items():
        for name in cells:
            for a in lib.cells[name].arcs:
                for tname, t in {**a.tables, **a.power}.items():
                    if tname in C.KIND and len(t.values) > 1 and len(t.values[0]) > 1:
                        yield corner, name, a, tname, t


def test_every_table_point_scaled_is_named(libs, cells):
    """Every point of every kept table at every corner, x 0.5 and x 2 alone.  Its prediction
    never reads the point itself, so the check of the damaged copy judges it against the
    prediction from the released table: computed once here."""
    tol, missed, n = check.tolerances(), [], 0
    for corner, name, a, tname, t in _tables(libs, cells):
        for i, row in enumerate(t.values):
            for j, v in enumerate(row):
                if v == 0:                      # 0 x 2 = 0: nothing changes
                    continue
                p = C.table_prediction(t.values, i, j)
                for f in (0.5, 2.0):
                    n += 1
                    if C.agrees(f * v, p, *C._limits(C.KIND[tname], tol)):
                        missed.append(f"{corner} {name} {a.related}->{a.pin} {tname} [{i},{j}] x{f}")
    assert n > 30000 and not missed, (n, missed[:20])


@pytest.mark.parametrize("f", [0.5, 2.0])
def test_one_table_point_scaled_in_a_copy_fails_alone(libs, cells, f):
    """End to end on copies, at every corner: the c-03-like point (TBFF2_1 CLK->Q cell_fall
    [2,2]) and a generator's corner point (DCKGEN3C4_1 CLK->DCK3 rise_transition [0,0]); the
    damaged point is named, every other miss lies in its table."""
    for corner in check.CORNERS:
        for cell, related, pin, tname, (i, j) in (("TBFF2_1", "CLK", "Q", "cell_fall", (2, 2)),
                                                  ("DCKGEN3C4_1", "CLK", "DCK3", "rise_transition", (0, 0))):
            d = copy.deepcopy(libs)
            arc = next(a for a in d[corner].cells[cell].arcs if (a.related, a.pin) == (related, pin) and tname in {**a.tables, **a.power})
            t = {**arc.tables, **arc.power}[tname]
            t.values[i][j] *= f
            bad = C.misses(d, cells)
            where = f"{related}->{pin} {tname}"
            assert f"{where} [{i},{j}]" in [e.where for e in bad], (corner, cell, bad)
            assert all(e.where.startswith(where) and (e.corner, e.cell) == (corner, cell) for e in bad), bad


def test_every_capacitance_and_leakage_scaled_is_named(libs, cells):
    """Every pin capacitance and leakage state of every kept cell at every corner, x 0.5 and x 2
    alone, through the capacitance and leakage checks of that cell: that entry is named."""
    missed = []
    for corner in check.CORNERS:
        for name in cells:
            c = libs[corner].cells[name]
            plants = [("pin", p, a) for p in c.pins for a in C.CAPS if C.cap_value(c.pins[p].attrs, a) is not None] + \
                     [("leak", k, None) for k in range(len(c.leakage))]
            for kind, key, attr in plants:
                for f in (0.5, 2.0):
                    d = dict(libs)
                    d[corner] = copy.copy(libs[corner])
                    d[corner].cells = {**libs[corner].cells, name: copy.deepcopy(c)}
                    dc = d[corner].cells[name]
                    if kind == "pin":
                        name_, _, end = attr.partition(" ")
                        v = dc.pins[key].attrs[name_]
                        at = {"least": 0, "greatest": 1}.get(end)
                        dc.pins[key].attrs[name_] = (tuple(x * f if k == at else x for k, x in enumerate(v))
                                                     if end else v * f)
                        where = f"{key} {attr}"
                    else:
                        s, v = dc.leakage[key]
                        dc.leakage[key] = (s, v * f)
                        where = f"leakage when {s}"
                    bad = [e for e in C.caps(d, [name]) + C.leakage(d, [name]) if not e.ok]
                    if (corner, where) not in [(e.corner, e.where) for e in bad]:
                        missed.append(f"{corner} {name} {where} x{f}")
    assert not missed, missed


def test_cell_leakage_power_off_the_mean_is_named(libs, cells):
    for side in (1, -1):
        d = copy.deepcopy(libs)
        c = d["ss"].cells["TBLAT_1"]
        mean = sum(v for _, v in c.leakage) / len(c.leakage)
        c.attrs["cell_leakage_power"] = mean * (1 + side * 2 * C.PRINTED) + side * check.tolerances()["leakage"]["abs"]
        assert [(e.corner, e.cell, e.where) for e in C.misses(d, cells)] == \
            [("ss", "TBLAT_1", "cell_leakage_power (mean of the states)")]


@pytest.mark.parametrize("kind", ["delay", "transition", "internal_power", "capacitance", "leakage"])
def test_agreement_limit_each_side(kind):
    """Just inside and just past rel x max(|v|, |p|) + abs, above and below the prediction, with
    the value and the prediction in either order."""
    tol = check.tolerances()
    rel, floor = C._limits(kind, tol)
    p = 1.0
    for side in (1, -1):
        # v = p + side * (rel * max(v, p) + floor) solved for v
        edge = (p + floor) / (1 - rel) if side > 0 else p - rel * p - floor
        for eps, ok in ((-1e-9, True), (1e-9, False)):
            v = edge + side * eps
            assert C.agrees(v, p, rel, floor) is ok, (side, eps)
            assert C.agrees(p, v, rel, floor) is ok, (side, eps)


def test_worst_is_the_largest_share_in_either_order():
    a = C.Entry("tt", "X", "delay", "a", 1.0, 1.05, True)
    b = C.Entry("tt", "X", "delay", "b", 1.0, 1.20, True)
    assert C.worst([a, b])["delay"] is b and C.worst([b, a])["delay"] is b
    assert a.share == pytest.approx(0.05 / 1.05) and C.Entry("tt", "X", "delay", "c", 1.05, 1.0, True).share == a.share


def test_missing_or_garbled_input_fails(libs, cells, tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file for corner"):
        libraries(tmp_path, check.CORNERS)
    d = dict(libs)
    d["ff"] = copy.deepcopy(libs["ff"])
    del d["ff"].cells["TBFF3_1"]
    with pytest.raises(LibertyError, match="no cell TBFF3_1"):
        C.entries(d, cells)
    d = dict(libs)
    d["ss"] = copy.deepcopy(libs["ss"])
    d["ss"].cells["TBLAT_1"].pins["D"].attrs.pop("rise_capacitance")
    with pytest.raises(LibertyError, match="D rise_capacitance: missing at"):
        C.entries(d, cells)
    with pytest.raises(LibertyError, match="nothing to predict it from"):
        C.leakage_prediction({("A", "tt"): 1.0, ("A", "ss"): 2.0}, "A", "tt")
    with pytest.raises(LibertyError):
        C.main([str(tmp_path)])


def too_small(kept: list[tuple], tol: dict) -> tuple[int, int]:
    """How many kept constraints x 0.5, and how many x 2, stay within the independent check's
    constraint tolerance: (corner, cell, test, value) items."""
    within = lambda v, f: abs(f * v - v) <= tol["rel"] * abs(v) + tol["abs"]
    return sum(within(v, 0.5) for *_, v in kept), sum(within(v, 2.0) for *_, v in kept)


def readme_small_count(text: str) -> tuple[int, int]:
    m = re.search(r"And (\d+) kept constraints are so small that x 0\.5 \(all (\d+)\) or x 2 \((\d+) of them\)", text)
    assert m and m.group(1) == m.group(2), "README: no count of the small kept constraints"
    return int(m.group(1)), int(m.group(3))


def kept_constraints() -> list[tuple]:
    out = []
    for f in sorted((ROOT / "timber" / "char").glob("*/TB*.json")):
        d = json.loads(f.read_text())
        out += [(d["corner"], d["cell"], k, v[0][0]) for k, v in d["constraints"].items()]
    return out


def test_readme_counts_the_small_kept_constraints():
    assert readme_small_count((ROOT / "README.md").read_text()) == too_small(kept_constraints(), check.tolerances()["constraint"])


@pytest.mark.parametrize("order", [1, -1])
def test_small_constraint_count_at_the_tolerance_edge(order):
    """Made-up constraints each side of 5 % + 12 ps for x 0.5 (|v| / 2 = 0.05 |v| + 0.012: |v|
    = 0.02667 ns) and for x 2 (|v| = 0.05 |v| + 0.012: 0.01263 ns), in either order."""
    tol = {"rel": 0.05, "abs": 0.012}
    vals = [0.0266, -0.0268, 0.0126, -0.0127, 0.5][::order]
    assert too_small([("tt", "X", "t", v) for v in vals], tol) == (3, 1)

