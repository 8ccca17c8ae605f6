"""TIMBER cells (Release 2) and DFFR_1/DLATCH_1: CDL conventions, generator recipes, planted
faults as netlist mutations, and the rule judge on hand-made observations (no simulation)."""
import re

import pytest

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


@pytest.mark.parametrize("cell", ["TBFF2_1", "TBFF3_1", "TBLAT_1"])
@pytest.mark.parametrize("fault", netlists.MUTATIONS)
def test_mutation_changes_only_the_detector(cell, fault):
    text = netlists.cdl_path(cell).read_text()
    bad = netlists.mutate(text, cell, fault)
    diff = [(a, b) for a, b in zip(text.splitlines(), bad.splitlines()) if a.split() != b.split()]
    assert diff and all(a.startswith("MTD") for a, _ in diff)
    if fault == "set_open":
        assert all("ESET_OPEN" in b for _, b in diff)
    else:
        clk, data = netlists.TDET_PINS[cell]
        gates = sorted(b.split()[2] for _, b in diff)
        assert gates == sorted(a.split()[2] for a, _ in diff)[::-1] or set(gates) == {clk, data}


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


def test_margin_report_covers_every_variant_and_corner():
    """reports/timber_margin.md tabulates the recovered margin (against its ideal) and the hold
    bound (with the hold time) of every variant at every corner."""
    from prawl.timber.params import CORNERS
    from prawl.unmet import md_tables
    table = md_tables(ROOT / "reports" / "timber_margin.md")[0]
    for vn in variants():
        for corner in CORNERS:
            row = [r for r in table if r["variant"] == vn and f"({corner}," in r["corner"]]
            assert len(row) == 1, f"{vn} {corner}: {len(row)} rows"
            vals = {k: float(row[0][k]) for k in ("margin", "ideal", "measured/ideal", "hold bound", "hold time")}
            assert vals["margin"] > 0 and vals["hold bound"] > vals["hold time"] >= 0, (vn, corner, vals)
