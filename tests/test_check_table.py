"""tests/README.md, "What each check guarantees" (SPEC.md, CI check 8): one row per test function
that spec/checks.toml names, per figure, and per function of prawl/ that calls min() or max()
(a value that is judged, reported or written to Liberty, or a use that decides none), each
naming the test that plants one bad item among good ones or feeds unequal inputs in both
orders, or saying what is missing.  The tables' own gate has planted cases: a row removed, a
test named that does not exist, a min/max function without a row, a garbled table."""
import ast
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
README = ROOT / "tests" / "README.md"
CHECKS = ROOT / "spec" / "checks.toml"
HEADS = {"Checks": ["check", "items", "verdict terms", "limit, each side",
                    "one bad item among good ones", "names the item"],
         "Figures": ["figure", "items", "worst value taken", "one bad item among good ones"],
         "Worst, least and greatest values": ["site", "value, and where it goes", "takes", "both orders"],
         "Uses of min and max that decide no judged value": ["site", "why"]}
VALUES, UNUSED = "Worst, least and greatest values", "Uses of min and max that decide no judged value"
STATES = ("none:", "partial:", "n/a:", "`tests/")       # the plant column begins with one of these


class TableError(ValueError):
    pass


def tables(text: str) -> dict[str, list[list[str]]]:
    """Section title -> rows (cells stripped); a missing section, a header other than HEADS, or
    a row with the wrong number of cells or an empty one is an error naming it."""
    out = {}
    for title, head in HEADS.items():
        m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
        if not m:
            raise TableError(f"{README.name}: no section '## {title}'")
        lines = [ln for ln in m.group(1).splitlines() if ln.startswith("|")]
        if len(lines) < 2 or _cells(lines[0]) != head:
            raise TableError(f"{README.name} '{title}': the header is not | {' | '.join(head)} |")
        rows = []
        for ln in lines[2:]:
            cells = _cells(ln)
            if len(cells) != len(head) or not all(cells):
                raise TableError(f"{README.name} '{title}': row with {len(cells)} cells, an empty one or a stray '|': {ln[:80]}")
            rows.append(cells)
        out[title] = rows
    return out


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def checked_tests(checks: dict) -> set[str]:
    """Test functions (parametrisation stripped) that spec/checks.toml names."""
    return {re.sub(r"\[.*\]$", "", t) for v in checks.values() for t in v.get("tests", [])}


def minmax_sites(root: Path = ROOT) -> set[str]:
    """path::function (Class.method, or <module>) of every min() or max() call under prawl/;
    a nested function counts under the top-level one that holds it."""
    found = set()
    for p in sorted((root / "prawl").rglob("*.py")):
        rel = p.relative_to(root).as_posix()
        for node in ast.parse(p.read_text(), filename=rel).body:
            owners = [(node, node.name)] if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) else \
                [(m, f"{node.name}.{m.name}") for m in node.body if isinstance(m, (ast.FunctionDef, ast.AsyncFunctionDef))] \
                if isinstance(node, ast.ClassDef) else [(node, "<module>")]
            for sub, name in owners:
                if any(isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id in ("min", "max")
                       for n in ast.walk(sub)):
                    found.add(f"{rel}::{name}")
    return found


def _defined(root: Path, path: str, name: str) -> bool:
    p = root / path
    return p.exists() and re.search(rf"^def {re.escape(name)}\(", p.read_text(), re.M) is not None


def problems(text: str, checks: dict, root: Path = ROOT) -> list[str]:
    """What makes the tables incomplete or wrong; [] when they are whole."""
    t = tables(text)
    bad = []
    rows = [r[0].strip("`") for r in t["Checks"]]
    want = checked_tests(checks)
    bad += [f"Checks: no row for {n}" for n in sorted(want - set(rows))]
    bad += [f"Checks: {n} is not named in {CHECKS.name}" for n in sorted(set(rows) - want)]
    bad += [f"Checks: {n} has {rows.count(n)} rows" for n in sorted(set(rows)) if rows.count(n) > 1]
    figs = {v["figure"] for v in checks.values() if "figure" in v}
    got = {r[0].strip("`") for r in t["Figures"]}
    bad += [f"Figures: no row for {f}" for f in sorted(figs - got)] + [f"Figures: {f} is no figure" for f in sorted(got - figs)]
    for title, col in (("Checks", 4), ("Figures", 3), (VALUES, 3)):
        bad += [f"{title}: {r[0]}: '{r[col][:30]}' begins with none:, partial:, n/a: or a test"
                for r in t[title] if not r[col].startswith(STATES) or (title == VALUES and r[col].startswith("n/a:"))]
    for path, name in sorted(set(re.findall(r"`(tests/[\w/]+\.py)::(\w+)`", text))):
        if not _defined(root, path, name):
            bad.append(f"names {path}::{name}, which is not a test function")
    sites = [r[0].strip("`") for title in (VALUES, UNUSED) for r in t[title]]
    need = minmax_sites(root)
    bad += [f"no site row for {s} (it calls min or max)" for s in sorted(need - set(sites))]
    bad += [f"site {s} has {sites.count(s)} rows" for s in sorted(set(sites)) if sites.count(s) > 1]
    for s in sites:
        path, _, fn = s.partition("::")
        if not (root / path).exists():
            bad.append(f"site {s}: no such file")
        elif fn and fn != "<module>" and fn not in _functions(root / path):
            bad.append(f"site {s}: no such function")
    return bad


def _functions(path: Path) -> set[str]:
    """Top-level functions and Class.methods of a Python file."""
    out = set()
    for n in ast.parse(path.read_text()).body:
        if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out.add(n.name)
        elif isinstance(n, ast.ClassDef):
            out |= {f"{n.name}.{m.name}" for m in n.body if isinstance(m, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return out


def not_full(text: str, title: str, col: int) -> list[str]:
    """Rows of one table whose test column says none or partial."""
    return [f"{r[0]}: {r[col]}" for r in tables(text)[title] if r[col].startswith(("none:", "partial:"))]


@pytest.fixture(scope="module")
def text():
    return README.read_text()


@pytest.fixture(scope="module")
def checks():
    return tomllib.loads(CHECKS.read_text())


def test_tables_are_complete(text, checks):
    assert problems(text, checks) == []


def _without_row(text, key):
    lines = text.splitlines(keepends=True)
    hit = [ln for ln in lines if ln.startswith(f"| `{key}` |")]
    assert len(hit) == 1, key
    return "".join(ln for ln in lines if ln is not hit[0])


def test_a_check_without_its_row_fails(text, checks):
    got = problems(_without_row(text, "tests/test_signoff.py::test_block_sta_clean"), checks)
    assert got == ["Checks: no row for tests/test_signoff.py::test_block_sta_clean"]


def test_a_min_max_function_without_its_row_fails(text, checks):
    got = problems(_without_row(text, "prawl/timber/windows.py::_result"), checks)
    assert got == ["no site row for prawl/timber/windows.py::_result (it calls min or max)"]


def test_a_site_whose_function_is_gone_fails(text, checks):
    row = next(ln for ln in text.splitlines() if ln.startswith("| `prawl/unmet.py::_worst` |"))
    extra = row.replace("::_worst`", "::_worst_gone`")
    assert problems(text.replace(row, row + "\n" + extra), checks) == ["site prawl/unmet.py::_worst_gone: no such function"]


def test_a_named_test_that_does_not_exist_fails(text, checks):
    """A plant named in one row's last columns that is no test function."""
    row = next(ln for ln in text.splitlines() if ln.startswith("| `tests/test_signoff.py::test_block_sta_clean` |"))
    ref = re.search(r"`tests/[\w/]+\.py::(\w+)`", row.split("|", 5)[5]).group(0)
    got = problems(text.replace(row, row.replace(ref, ref.replace("::test_", "::test_no_"))), checks)
    assert got == [f"names {ref.strip('`').replace('::test_', '::test_no_')}, which is not a test function"]


def test_a_check_named_twice_or_not_in_checks_fails(text, checks):
    row = next(ln for ln in text.splitlines() if ln.startswith("| `tests/test_signoff.py::test_block_sta_clean` |"))
    assert problems(text.replace(row, row + "\n" + row), checks) == \
        ["Checks: tests/test_signoff.py::test_block_sta_clean has 2 rows"]
    fewer = {k: {**v, "tests": [t for t in v.get("tests", []) if t != "tests/test_signoff.py::test_block_sta_clean"]}
             for k, v in checks.items()}
    assert problems(text, fewer) == [f"Checks: tests/test_signoff.py::test_block_sta_clean is not named in {CHECKS.name}"]


@pytest.mark.parametrize("garble", ["section", "header", "cells", "state"])
def test_garbled_table_fails(text, checks, garble):
    row = next(ln for ln in text.splitlines() if ln.startswith("| `tests/test_signoff.py::test_block_sta_clean` |"))
    if garble == "section":
        bad = text.replace("## Figures", "## Figure")
    elif garble == "header":
        bad = text.replace("| site | why |", "| site | reason |")
    elif garble == "cells":
        bad = text.replace(row, row.rsplit("|", 2)[0] + "|")
    else:
        cells = _cells(row)
        bad = text.replace(row, "| " + " | ".join(cells[:4] + ["maybe: " + cells[4]] + cells[5:]) + " |")
        assert problems(bad, checks) == [f"Checks: {cells[0]}: '{('maybe: ' + cells[4])[:30]}' begins with none:, partial:, n/a: or a test"]
        return
    with pytest.raises(TableError):
        problems(bad, checks)


def test_minmax_sites_finds_methods_nested_and_module_calls(tmp_path):
    """The scan that decides which functions need a row: a method, a nested function under its
    top-level one, module level; a function without min/max needs none."""
    (tmp_path / "prawl").mkdir()
    (tmp_path / "prawl" / "m.py").write_text(
        "X = max(1, 2)\n"
        "def f():\n    def g():\n        return min(1, 2)\n    return g\n"
        "def h():\n    return sorted([2, 1])\n"
        "class C:\n    def m(self):\n        return max([1])\n")
    assert minmax_sites(tmp_path) == {"prawl/m.py::<module>", "prawl/m.py::f", "prawl/m.py::C.m"}


def test_every_multi_item_check_has_a_single_item_plant(text):
    """SPEC.md check 8: every check over several items has a plant with one bad item among good
    ones, each side and term (a listed miss while rows say none or partial)."""
    bad = not_full(text, "Checks", 4) + not_full(text, "Figures", 3)
    assert not bad, f"{len(bad)} checks without a full single-item plant:\n" + "\n".join(bad)


def test_every_value_site_is_tested_in_both_orders(text):
    """SPEC.md check 8: every worst, least or greatest value judged, reported or written to
    Liberty has a test on unequal inputs in both orders (a listed miss while rows say none or
    partial)."""
    bad = not_full(text, VALUES, 3)
    assert not bad, f"{len(bad)} values without a both-orders test:\n" + "\n".join(bad)
