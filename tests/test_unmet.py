"""The unmet list (issue 12): the project's copy of the targets is the spec's, every mapping
names a real target, and the list's gates fail just past their limits."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from prawl import ROOT, unmet

SHARED = ROOT.parent / "shared" / "targets.toml"
CASES = Path(__file__).parent / "cases" / "unmet"


def test_targets_copy_equals_the_spec():
    if not SHARED.exists():
        assert os.environ.get("CI") != "true", f"{SHARED} is missing: CI needs ../shared beside the clone"
        print(f"{SHARED} not here: the copy is not compared (outside CI)")
        return
    assert unmet.TARGETS.read_bytes() == SHARED.read_bytes(), \
        f"{unmet.TARGETS.relative_to(ROOT)} differs from ../shared/targets.toml (cp ../shared/targets.toml spec/)"


def test_mapping_names_only_targets_and_known_figures():
    targets = unmet.load_targets()
    checks = unmet.load_checks(ids={t["id"] for t in targets})
    figures = unmet.figure_functions()
    for t in targets:
        c = checks.get(t["id"], {})
        assert c.get("figure", "") in {"", *figures}, f"{t['id']}: unknown figure {c['figure']}"
        if "none" not in c:
            assert ("figure" in c) == (t["kind"] == "figure"), f"{t['id']}: a figure needs a measurement"


def test_mapping_of_an_unknown_id_is_refused(tmp_path):
    bad = tmp_path / "checks.toml"
    bad.write_text('["R9.nothing"]\ntests = ["tests/x.py::test_y"]\n')
    with pytest.raises(unmet.UnmetError, match=r"checks.toml.*R9.nothing.*not a target id"):
        unmet.load_checks(bad, ids={"R1.cells"})


# ------------------------------------------------------------------ gates, each side
TWO = unmet.load_targets(CASES / "two_targets.toml")
MAP = {"X.built": {"tests": ["tests/t.py::test_a"]}, "X.figure": {"figure": "f", "tests": ["tests/t.py::test_b"]}}
PASS = {"tests/t.py::test_a[1]": "passed", "tests/t.py::test_a[2]": "passed", "tests/t.py::test_b": "passed"}


def rows(results=PASS, mapping=MAP, value=2.5, this_run=True):
    fig = {"f": lambda: unmet.Figure(value, f"{value} measured", this_run)}
    return {r.id: r for r in unmet.evaluate(TWO, mapping, results, fig)}


def test_everything_passing_gives_an_empty_list():
    assert rows() == {}
    assert unmet.render([], 2).endswith("unmet: 0 of 2 targets\n")


@pytest.mark.parametrize("outcome", ["failed", "skipped", "xfailed"])
def test_a_check_that_did_not_pass_is_listed(outcome):
    r = rows({**PASS, "tests/t.py::test_a[2]": outcome})
    assert list(r) == ["X.built"] and outcome in r["X.built"].why


@pytest.mark.parametrize("bad", ["tests/t.py::test_a", "tests/t.py::test_c", "tests/t.py::test_d"])
def test_one_failed_check_of_several_lists_the_id(bad):
    """An id shown by three tests: the one that failed (first, middle or last) is named, and
    the other id stays off the list."""
    mapping = {**MAP, "X.built": {"tests": ["tests/t.py::test_a", "tests/t.py::test_c", "tests/t.py::test_d"]}}
    results = {**PASS, "tests/t.py::test_c": "passed", "tests/t.py::test_d": "passed"}
    results.update({n: "failed" for n in results if n == bad or n.startswith(bad + "[")})
    r = rows(results, mapping)
    assert list(r) == ["X.built"] and r["X.built"].why.startswith(bad) and "failed" in r["X.built"].why


def test_a_check_that_did_not_run_is_listed():
    r = rows({k: v for k, v in PASS.items() if "test_b" not in k})
    assert list(r) == ["X.figure"] and "did not run" in r["X.figure"].why


def test_an_id_without_mapping_is_no_check():
    r = rows(mapping={"X.figure": MAP["X.figure"]})
    assert list(r) == ["X.built"] and r["X.built"].why == "no check"
    r = rows(mapping={**MAP, "X.built": {"none": "not built yet"}})
    assert r["X.built"].why == "no check: not built yet"


@pytest.mark.parametrize("value, listed", [(2.5, False), (2.5001, True)])
def test_figure_at_and_just_past_an_upper_target(value, listed):
    r = rows(value=value)
    assert ("X.figure" in r) == listed
    if listed:
        assert r["X.figure"].measured == f"{value} measured" and "against <= 2.5" in r["X.figure"].why


@pytest.mark.parametrize("value, ok", [(0.95, True), (0.9499, False)])
def test_lower_target_each_side(value, ok):
    assert unmet.meets(value, ">= 0.95") == ok
    assert unmet.meets(3600, "<= 3600 s") and not unmet.meets(3601, "<= 3600 s")


def test_figure_from_a_report_is_not_met_until_rechecked():
    r = rows(value=1.0, this_run=False)
    assert "not re-checked in this run" in r["X.figure"].why


def test_unmeasured_or_broken_figure_is_listed():
    assert "not measured" in rows(value=None)["X.figure"].why

    def broken():
        raise FileNotFoundError("reports/nothere.md")
    r = {x.id: x for x in unmet.evaluate(TWO, MAP, PASS, {"f": broken})}
    assert "could not measure" in r["X.figure"].measured and "nothere.md" in r["X.figure"].measured


def test_cli_prints_and_writes_the_table(tmp_path):
    res = tmp_path / "results.json"
    res.write_text('{"tests/test_cells.py::test_every_cell_clean": "failed"}\n')
    out = tmp_path / "unmet.md"
    p = subprocess.run([sys.executable, "-m", "prawl.unmet", "--results", str(res), "--out", str(out),
                        "--wall", "100", "--cores", "2"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert out.read_text() in p.stdout
    table = out.read_text()
    assert "`python -m prawl.unmet`" in table.splitlines()[2]
    assert "| R1.cells |" in table and "| R3.pnr |" in table and "| N.corner_150C |" in table
    assert "| CI.wall_time |" not in table                     # 100 s meets <= 3600 s
    n = len(unmet.load_targets())
    assert f"of {n} targets" in table.splitlines()[-1]


# ------------------------------------------------------------------ the CI run's plugin
OUTCOMES = Path(__file__).parent / "cases" / "testrun" / "case_outcomes.py"


def pytest_run(tmp_path, *args):
    res = tmp_path / "results.json"
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "prawl.testrun",
                        "--forbid-skips", "--results", str(res), *args], cwd=ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr, json.loads(res.read_text()) if res.exists() else None


def test_plugin_records_every_outcome(tmp_path):
    rc, out, res = pytest_run(tmp_path, str(OUTCOMES))
    name = str(OUTCOMES.relative_to(ROOT))
    assert res == {f"{name}::test_fails": "failed", f"{name}::test_passes": "passed",
                   f"{name}::test_passes_twice[1]": "passed", f"{name}::test_passes_twice[2]": "passed",
                   f"{name}::test_skips": "skipped", f"{name}::test_xfails": "xfailed"}, out


@pytest.mark.parametrize("args, bad", [
    (["F::test_passes", "F::test_passes_twice"], None),          # all selected pass: exit 0
    (["F::test_passes", "F::test_skips"], "1 skipped"),
    (["F::test_passes", "F::test_xfails"], "1 xfailed"),
    (["F::test_skips", "-n", "2"], "1 skipped"),                   # under pytest-xdist too
    (["F", "-k", "passes"], "selection -k 'passes'"),              # the others deselected
    (["F::test_passes", "-n", "2", "--deselect", "F::test_passes_twice"], "selection --deselect")])
def test_ci_run_may_skip_nothing(tmp_path, args, bad):
    name = str(OUTCOMES.relative_to(ROOT))
    rc, out, _ = pytest_run(tmp_path, *[a.replace("F", name, 1) if a.startswith("F") else a for a in args])
    if bad is None:
        assert rc == 0, out
    else:
        assert rc != 0 and "forbid-skips" in out and bad in out, out


# ------------------------------------------------------------------ listed misses (spec/misses.toml)
def _misses(tmp_path, *nodes, text=None):
    p = tmp_path / "misses.toml"
    p.write_text(text if text is not None else "".join(
        f'["{n}"]\ntarget = "X.built"\nwhy = "fails by design"\n' for n in nodes))
    return str(p)


@pytest.mark.parametrize("listed, runs, ok", [
    (["F::test_fails"], ["F::test_fails", "F::test_passes"], True),   # the only failure is listed
    ([], ["F::test_fails", "F::test_passes"], False),                  # nothing listed
    (["F::test_passes"], ["F::test_fails", "F::test_passes"], False),  # another test is listed
    (["F::test_fails"], ["F::test_passes"], True)])                    # listed, not failing here
def test_only_listed_misses_may_fail_the_run(tmp_path, listed, runs, ok):
    name = str(OUTCOMES.relative_to(ROOT))
    fix = lambda n: n.replace("F", name, 1)
    rc, out, res = pytest_run(tmp_path, "--misses", _misses(tmp_path, *map(fix, listed)), *map(fix, runs))
    assert (rc == 0) is ok, out
    assert res[fix("F::test_passes")] == "passed"
    if "F::test_fails" in runs:
        assert res[fix("F::test_fails")] == "failed"            # recorded as it ended
    if listed == ["F::test_passes"]:
        assert "passes now" in out


@pytest.mark.parametrize("text", ["", "not toml [", '["no_node_id"]\ntarget = "X.built"\nwhy = "w"\n',
                                  '["t.py::test_a"]\ntarget = "X.built"\n'])
def test_garbled_misses_file_fails_the_run(tmp_path, text):
    name = str(OUTCOMES.relative_to(ROOT))
    rc, out, _ = pytest_run(tmp_path, "--misses", _misses(tmp_path, text=text or None) if text else
                            str(tmp_path / "absent.toml"), f"{name}::test_passes")
    assert rc != 0 and "misses" in out, out


def test_a_failed_listed_miss_gives_its_reason_under_its_target():
    miss = {"tests/t.py::test_a[2]": {"target": "X.built", "why": "fails by design"}}
    fig = {"f": lambda: unmet.Figure(2.5, "2.5 measured", True)}
    r = {x.id: x for x in unmet.evaluate(TWO, MAP, {**PASS, "tests/t.py::test_a[2]": "failed"}, fig, miss)}
    assert list(r) == ["X.built"] and "listed miss tests/t.py::test_a[2]: fails by design" in r["X.built"].why
    assert {x.id for x in unmet.evaluate(TWO, MAP, PASS, fig, miss)} == set()     # passing: not listed


def test_a_miss_its_target_does_not_name_is_refused():
    unmet.check_misses({"tests/t.py::test_a[1]": {"target": "X.built", "why": "w"}}, MAP)
    with pytest.raises(unmet.UnmetError, match="test_b.*X.built"):
        unmet.check_misses({"tests/t.py::test_b": {"target": "X.built", "why": "w"}}, MAP)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("target_is_max", [True, False])
def test_figure_takes_the_worst_ratio_in_either_order(order, target_is_max):
    """A figure over several items (variants, corners) is its worst: the largest against an
    upper target, the least against a lower one; the worst item first and then last."""
    ratios = {"A": 1.1, "B": 2.4, "C": 1.7}
    if order:
        ratios = dict(reversed(ratios.items()))
    v, text = unmet._worst(ratios, target_is_max)
    assert v == (2.4 if target_is_max else 1.1)
    assert set(text.split(", ")) == {"A 1.10", "B 2.40", "C 1.70"}



@pytest.mark.parametrize("own, reporter", [(3, 0), (0, 2)])
def test_forbid_skips_counts_the_greater_deselected_count(own, reporter, capsys):
    """Deselections counted by the recorder's hook and by the terminal reporter: the run fails
    on the greater, whichever of the two saw them (a least would see 0 and pass)."""
    from types import SimpleNamespace
    from prawl import testrun
    stats = SimpleNamespace(stats={"deselected": [object()] * reporter})
    config = SimpleNamespace(
        getoption=lambda k: {"results": None, "misses": None, "forbid_skips": True}[k],
        pluginmanager=SimpleNamespace(get_plugin=lambda n: stats),
        option=SimpleNamespace(keyword="", markexpr="", deselect=None))
    rec = testrun.Recorder(config)
    rec.deselected = own
    session = SimpleNamespace(exitstatus=pytest.ExitCode.OK)
    rec.pytest_sessionfinish(session)
    assert session.exitstatus == pytest.ExitCode.TESTS_FAILED
    assert f"{max(own, reporter)} deselected" in capsys.readouterr().out


# ------------------------------------------------------------------ figures over several items
def _figure_env(tmp_path, monkeypatch, name, values):
    """A made-up report or build giving figure `name` one item per value (other corners and
    elements beside them that the figure must not read)."""
    rep = tmp_path / "reports"
    rep.mkdir(exist_ok=True)
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    if name in ("ff_power", "latch_power"):
        prefix = "TBFF" if name == "ff_power" else "TBLAT"
        rows = [f"| {prefix}{k}-C2 | tt | 1 | {v} | - | - |" for k, v in enumerate(values)]
        rows += [f"| {prefix}9-C2 | ss | 1 | 9.99 | - | - |", "| DFFR_1 | tt | 1 | 1.00 | - | - |"]
        (rep / "timber_cells.md").write_text("| element | corner | extracted | x DFFR_1 | schematic | x DFFR_1 |\n"
                                             "|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    elif name == "latch_margin":
        rows = [f"| TBLAT-C{k} | 27 C (tt, 3.3 V) | {v} |" for k, v in enumerate(values)]
        rows += ["| TBFF2-C2 | 27 C (tt, 3.3 V) | 0.10 |"]
        (rep / "timber_margin.md").write_text("| variant | corner | measured/ideal |\n|---|---|---|\n" + "\n".join(rows) + "\n")
    elif name == "ff_area":
        cells = [{"name": "DFFR_1", "area": 10.0}, {"name": "INV_1", "area": 99.0}]
        cells += [{"name": f"TBFF{k}_1", "area": 10.0 * v} for k, v in enumerate(values)]
        monkeypatch.setattr(unmet, "BUILD", tmp_path)
        (tmp_path / "results.json").write_text(json.dumps({"cells": cells}))
    else:                                               # clk_to_q: rows of the tt Liberty
        from prawl.timber import cells
        ref = {"cq": 0.4}
        rows = [("DFFR_1", "-", ref, None)] + [(f"TB{k}", "G", {"cq": 0.4 * v}, ref) for k, v in enumerate(values)]
        monkeypatch.setattr(cells, "rows", lambda corner: rows)


FIGURES = {"ff_power": ("F.timber_ff_power", 2.5), "latch_power": ("F.timber_latch_power", 2.0),
           "clk_to_q": ("F.timber_clk_to_q", 1.25), "ff_area": ("F.timber_ff_area", 3.5),
           "latch_margin": ("F.timber_latch_margin", 0.95)}


@pytest.mark.parametrize("where", [0, 1, 2])
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("name", list(FIGURES))
def test_figure_over_several_items_fails_on_one_just_past(tmp_path, monkeypatch, name, past, where):
    """Three items, two well inside the target and one just past it (or exactly at it), in
    each position: the figure is that item's value and is unmet only when past."""
    tid, limit = FIGURES[name]
    upper = name != "latch_margin"
    good = limit * (0.9 if upper else 1.1)
    edge = round(limit + (0.01 if past else 0) * (1 if upper else -1), 2)
    values = [good, good * (0.95 if upper else 1.05)]
    values.insert(where, edge)
    _figure_env(tmp_path, monkeypatch, name, [f"{v:.2f}" if name in ("ff_power", "latch_power", "latch_margin") else v
                                               for v in values])
    target = next(t["target"] for t in unmet.load_targets() if t["id"] == tid)
    f = unmet.measure(unmet.figure_functions()[name])
    assert f.value == pytest.approx(edge) and unmet.meets(f.value, target) is not past, (f, target)
