"""TIMBER cells (Release 2) and DFFR_1/DLATCH_1: CDL conventions, generator recipes, the planted
faults' patches (tests/cases/timber_faults), and the rule judge on hand-made observations (no
simulation)."""
import ast
import re
import shutil
import tempfile
from pathlib import Path

import pytest

import patches
from prawl import ROOT
from prawl.timber import dckgen, netlists
from prawl.timber.params import variants
from prawl.timber.rules import Seen, judge
from prawl.timber.scenarios import WARMUP, Cycle, Plan

CELLS = ["DFFR_1", "DLATCH_1", "TBFF2_1", "TBFF3_1", "TBLAT_1", "RELAYOR2_1", *dckgen.RECIPES]
DEV = re.compile(r"^(M\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_nmos|sg13_hv_pmos) "
                 r"W=([\d.]+)u L=([\d.]+)u ng=1 m=1$")


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_conventions(cell):
    text = netlists.cdl_path(cell).read_text()
    subckts = re.findall(r"^\.SUBCKT (\S+) (.*)$", text, re.M)
    assert [s[0] for s in subckts] == [cell], "exactly one subcircuit, named like the cell"
    pins = subckts[0][1].split()
    assert pins[-2:] == ["VDD", "VSS"]
    info = dict(p.split(":") for p in re.search(r"^\*\.PININFO (.*)$", text, re.M).group(1).split())
    assert sorted(info) == sorted(pins)
    outs = [p for p in pins if info[p] == "O"]
    assert pins[:len(outs)] == outs, "outputs first, then inputs, then VDD VSS"
    names = set()
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        m = DEV.match(line)
        assert m, f"not a plain hv device line: {line}"
        name, d, g, s, b, model, w, l = m.groups()
        assert name not in names
        names.add(name)
        w, l = float(w), float(l)
        if model == "sg13_hv_nmos":
            assert b == "VSS" and 0.35 <= w <= 1.30 and 0.45 <= l <= 1.50, line
        else:
            assert b == "VDD" and 0.35 <= w <= 2.14 and 0.40 <= l <= 1.50, line


def test_generator_cdl_is_the_recipe():
    for name in dckgen.RECIPES:
        assert netlists.cdl_path(name).read_text() == dckgen.cdl(name), \
            f"{name}: run python -m prawl.timber.dckgen"


FAULT_PATCHES = sorted(patches.CASES.glob("timber_faults/*.patch"))


@pytest.mark.parametrize("patch", FAULT_PATCHES, ids=lambda p: p.stem)
def test_fault_patch_changes_only_the_detector(patch, tmp_path):
    """Each planted-fault patch applies to a copy of its cell's hand CDL and changes only
    transition-detector devices (MTD*): set_open cuts them from ESET, tdet_swap exchanges the
    delayed clock and the data at their gates."""
    cell = patches.target(patch).split("/")[1]
    text = netlists.cdl_path(cell).read_text()
    bad = patches.apply(patch, tmp_path).read_text()
    assert netlists.cdl_path(cell).read_text() == text, "the patch touched the product's file"
    assert patch_problems(text, bad, patch.stem.split("_")[0]) == []


def patch_problems(text: str, bad: str, kind: str) -> list[str]:
    """What a fault patch's copy changes beyond its kind: lines other than MTD devices, set_open
    lines that still reach ESET, a tdet_swap that is not one exchange with the delayed clock."""
    if len(bad.splitlines()) != len(text.splitlines()):
        return ["the patch adds or removes lines"]
    diff = [(a, b) for a, b in zip(text.splitlines(), bad.splitlines()) if a != b]
    out = [f"changes a non-detector line: {a.split()[0]}" for a, _ in diff if not a.startswith("MTD")]
    diff = [(a, b) for a, b in diff if a.startswith("MTD")]
    if not diff:
        return out + ["changes no detector device"]
    if kind == "set":
        out += [f"{a.split()[0]}: not cut from ESET" for a, b in diff
                if not ("ESET" in a.split()[1:4] and "ESET" not in b.split()[1:4] and "ESET_OPEN" in b.split()[1:4])]
    else:
        old, new = [a.split()[2] for a, _ in diff], [b.split()[2] for _, b in diff]
        if not (len(diff) == 2 and new == old[::-1] and old[0] != old[1] and any(g.startswith("DCK") for g in old)):
            out.append(f"not one exchange of the delayed clock and the data: {old} -> {new}")
    return out


@pytest.mark.parametrize("patch", FAULT_PATCHES[:1] + FAULT_PATCHES[-1:], ids=lambda p: p.stem)
def test_a_patch_that_also_touches_another_device_is_named(patch, tmp_path):
    """The fault copy with one more, non-detector device line changed (its width): that line
    alone is named."""
    cell = patches.target(patch).split("/")[1]
    text = netlists.cdl_path(cell).read_text()
    bad = patches.apply(patch, tmp_path).read_text().splitlines()
    k = next(i for i, ln in enumerate(bad) if ln.split() and ln.split()[0].startswith("M") and not ln.startswith("MTD"))
    name = bad[k].split()[0]
    bad[k] = re.sub(r"\bW=([0-9.]+)", lambda m: f"W={float(m.group(1)) + 0.01:.2f}", bad[k], flags=re.I)
    assert patch_problems(text, "\n".join(bad) + "\n", patch.stem.split("_")[0]) == [f"changes a non-detector line: {name}"]


FAULT_WORDS = re.compile(r"mutat|(?<!de)fault|damage|plant", re.I)


def fault_names(root: Path) -> list[str]:
    """Every function, class, parameter, name, attribute or --option under root/prawl that
    speaks of a fault, mutation, damage or plant."""
    names = {ast.FunctionDef: "name", ast.ClassDef: "name", ast.arg: "arg", ast.Name: "id",
             ast.Attribute: "attr", ast.alias: "name"}
    hits = []
    for f in sorted((root / "prawl").rglob("*.py")):
        for node in ast.walk(ast.parse(f.read_text())):
            name = getattr(node, names.get(type(node), ""), None)
            if isinstance(node, ast.Constant) and isinstance(node.value, str) and node.value.startswith("--"):
                name = node.value
            if name and FAULT_WORDS.search(name):
                hits.append(f"{f.relative_to(root)}:{getattr(node, 'lineno', '?')} {name}")
    return hits


def test_product_holds_no_fault_switch():
    """Planted faults live in tests/ only: no function, class, parameter, name, attribute or
    command-line option of the product (prawl/) speaks of a fault, mutation, damage or plant."""
    hits = fault_names(ROOT)
    assert not hits, "fault switch in the product: " + "; ".join(hits)


@pytest.mark.parametrize("planted", ["def plant_open(cell):\n    return cell\n",
                                     "import argparse\nargparse.ArgumentParser().add_argument('--with-fault')\n"])
def test_one_fault_switch_in_a_product_copy_is_named(tmp_path, planted):
    """A copy of prawl/ with one file given a fault switch (a function, a command-line option):
    that file alone is named."""
    shutil.copytree(ROOT / "prawl", tmp_path / "prawl", ignore=shutil.ignore_patterns("__pycache__"))
    f = tmp_path / "prawl" / "views.py"
    f.write_text(f.read_text() + "\n" + planted)
    hits = fault_names(tmp_path)
    assert hits and all(h.startswith("prawl/views.py:") for h in hits), hits


def _plan(var, corner, level, lat):
    cycles = [Cycle("ontime") for _ in range(WARMUP)] + [Cycle("late", a) for a in lat]
    for n, c in enumerate(cycles):
        c.value = 1 - n % 2
    outs = {"TBFF3_1": ["SO1", "SO2"], "TBFF2_1": ["SO1", "SO2", "ERR"], "TBLAT_1": ["ERR"]}
    return Plan(var.name, corner, level, 1, cycles, outs[var.element])


def test_judge_catches_a_missing_flag_and_a_late_q():
    var = variants()["TBFF3-C2"]
    b = var.bounds("tt")
    plan = _plan(var, "tt", 1, [0.5 * (b[0] + b[1])])
    good = [Seen(c.value, 0.3, {"SO1": 0, "SO2": 0}, 0.3) for c in plan.cycles]
    good[-1] = Seen(plan.cycles[-1].value, b[1] + 0.5 * var.dq('tt'), {"SO1": 1, "SO2": 1}, None)
    v = judge(var, plan, good, guard_frac=0.025)
    assert all(x.ok for x in v), v
    no_flag = list(good)
    no_flag[-1] = Seen(plan.cycles[-1].value, b[1] + 0.5 * var.dq('tt'), {"SO1": 1, "SO2": 0}, None)
    assert not judge(var, plan, no_flag, 0.025)[-1].ok
    late = list(good)
    late[-1] = Seen(plan.cycles[-1].value, b[1] + 1.5 * var.dq('tt'), {"SO1": 1, "SO2": 1}, None)
    assert not judge(var, plan, late, 0.025)[-1].ok


def test_level_above_k_minus_1_is_judged_against_the_last_end():
    """TBFF2_1 (k = 2) at select level 2: the interval end is the last one (level clamped at
    k - 1 from above; the existing case above holds level 1 of k = 3 from below): data just
    before it is judged, just after it is beyond."""
    var = variants()["TBFF2-C2"]
    b = var.bounds("tt")
    plan = _plan(var, "tt", 2, [b[-1] - 0.01, b[-1] + 0.01])
    seen = [Seen(c.value, 0.3, {"SO1": 0, "SO2": 0, "ERR": 0}, 0.3) for c in plan.cycles]
    v = judge(var, plan, seen, guard_frac=0.025)
    assert v[-2].rule in ("rule1", "rule2") and v[-1].rule == "beyond", v[-2:]


def test_margin_report_covers_every_variant_and_corner():
    """reports/timber_margin.md tabulates, for every variant at every corner, the declared ends,
    c, the recovered margin t against its ideal c/k and the hold bound (with the hold time) that
    timber/params.toml states for the extracted cells."""
    assert margin_report_problems((ROOT / "reports" / "timber_margin.md").read_text()) == []


def margin_report_problems(text: str) -> list[str]:
    from prawl.timber.params import CORNERS
    from prawl.unmet import md_tables
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "timber_margin.md"
        p.write_text(text)
        table, bad = md_tables(p)[0], []
    for vn, v in variants(extracted=True).items():
        for corner in CORNERS:
            row = [r for r in table if r["variant"] == vn and f"({corner}," in r["corner"]]
            if len(row) != 1:
                bad.append(f"{vn} {corner}: {len(row)} rows")
                continue
            vals = {k: float(row[0][k]) for k in ("c", "margin", "ideal", "measured/ideal", "hold bound", "hold time")}
            if not (vals["margin"] > 0 and vals["hold bound"] > vals["hold time"] >= 0):
                bad.append(f"{vn} {corner}: margin or hold out of order {vals}")
            if row[0]["declared ends"] != ", ".join(f"{x:.2f}" for x in v.bounds(corner)):
                bad.append(f"{vn} {corner}: declared ends {row[0]['declared ends']}")
            if (vals["c"], vals["hold bound"]) != (v.c(corner), v.hold(corner)):
                bad.append(f"{vn} {corner}: c {vals['c']}, hold bound {vals['hold bound']} against timber/params.toml")
    return bad


@pytest.mark.parametrize("term", ["row", "c", "hold bound", "declared ends", "margin"])
def test_one_margin_row_off_is_named(term):
    """A copy of reports/timber_margin.md with TBFF2-C2 at ss off in one term (its row gone, c,
    the hold bound or a declared end moved by 0.01, the margin at 0): that row alone is named."""
    from prawl.unmet import md_tables
    text = (ROOT / "reports" / "timber_margin.md").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| TBFF2-C2 | 125 C (ss,"))
    head = next(ln for ln in text.splitlines() if ln.startswith("| variant |"))
    cols = [c.strip() for c in head.strip("|").split("|")]
    cells = [c.strip() for c in line.strip("|").split("|")]
    if term == "row":
        bad = margin_report_problems(text.replace(line + "\n", ""))
    else:
        k = cols.index(term)
        if term == "declared ends":
            ends = [float(x) for x in cells[k].split(",")]
            cells[k] = ", ".join(f"{x + (0.01 if i == 0 else 0):.2f}" for i, x in enumerate(ends))
        elif term == "margin":
            cells[k] = "0"
        else:
            cells[k] = f"{float(cells[k]) + 0.01:.2f}"
        bad = margin_report_problems(text.replace(line, "| " + " | ".join(cells) + " |"))
    assert len(bad) == 1 and bad[0].startswith("TBFF2-C2 ss:"), bad