"""The unmet list (SPEC.md "Unmet list"): every target of spec/targets.toml that this run's
checks do not show built and met, with the measured figure beside its target.

    python -m prawl.unmet [--results build/testrun.json] [--wall S --cores N] [--out FILE]

spec/checks.toml maps each target id to its check: pytest tests of this run (from the outcome
file the `prawl.testrun` plugin writes), a figure measured from this run's outputs or read from
a committed report, or `none` with the reason there is no check yet.  An id with no mapping,
a test that failed or did not run, a figure beyond its target, and a report figure that no
test of this run re-checks are all unmet.  A failed test listed in spec/misses.toml (a case
that fails in the current design and stays in) adds its reason to its target's row.  The list
does not fail the run (exit 0).
"""
import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, read_toml
from .misses import MissesError, load as load_misses

TARGETS = ROOT / "spec" / "targets.toml"
CHECKS = ROOT / "spec" / "checks.toml"
RESULTS = BUILD / "testrun.json"
REPORT = ROOT / "reports" / "unmet.md"
COMMAND = "python -m prawl.unmet"


class UnmetError(RuntimeError):
    pass


def _toml(path: Path) -> dict:
    return read_toml(path, UnmetError)


def load_targets(path=TARGETS) -> list[dict]:
    items = _toml(path).get("item", [])
    for it in items:
        if not {"id", "kind", "what"} <= set(it) or (it["kind"] == "figure") != ("target" in it):
            raise UnmetError(f"{path}: item {it.get('id', '?')} needs id, kind, what (and target for a figure)")
    return items


def load_checks(path=CHECKS, ids=None) -> dict:
    checks = _toml(path)
    for k, c in checks.items():
        if ids is not None and k not in ids:
            raise UnmetError(f"{path}: [\"{k}\"] is not a target id of {TARGETS.name}")
        if not {"tests", "figure", "none"} & set(c):
            raise UnmetError(f"{path}: [\"{k}\"] names no tests, no figure and no reason (none)")
    return checks


# ----------------------------------------------------------------- the checks of one id
def tests_ok(patterns: list[str], results: dict) -> str | None:
    """None when every named test ran and passed; else why not.  A name without a parameter
    ("file.py::test") stands for all its parametrisations."""
    for p in patterns:
        got = {n: o for n, o in results.items() if n == p or n.startswith(p + "[")}
        if not got:
            return f"did not run: {p}"
        bad = [f"{n} {o}" for n, o in got.items() if o != "passed"]
        if bad:
            return f"{bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    return None


def meets(value: float, target: str) -> bool:
    m = re.fullmatch(r"\s*(<=|>=)\s*([-+0-9.eE]+)\s*\S*\s*", target)
    if not m:
        raise UnmetError(f"target {target!r}: want '<= N' or '>= N' (with an optional unit)")
    return value <= float(m[2]) if m[1] == "<=" else value >= float(m[2])


@dataclass
class Figure:
    value: float | None           # None: not measured
    text: str                     # the measurement, with where it comes from
    this_run: bool = True         # measured in this run (False: a committed report's value)


@dataclass
class Row:
    id: str
    what: str
    target: str
    measured: str
    why: str


def measure(fn) -> Figure:
    try:
        return fn()
    except Exception as e:               # a missing or changed report: say so in the list
        return Figure(None, f"could not measure: {type(e).__name__}: {e}")


def figure_why(f: Figure, target: str) -> str | None:
    if f.value is None:
        return "not measured in this run"
    why = [] if meets(f.value, target) else [f"{f.value:.3g} against {target}"]
    if not f.this_run:
        why.append("not re-checked in this run (a committed report's value)")
    return "; ".join(why) or None


def check_misses(misses: dict, checks: dict):
    """Each listed miss names a target whose tests include it (so that its failure is listed)."""
    for node, m in misses.items():
        tests = checks.get(m["target"], {}).get("tests", [])
        if not any(node == t or node.startswith(t + "[") for t in tests):
            raise UnmetError(f"listed miss {node}: its target {m['target']} does not name it in {CHECKS.name}")


def evaluate(targets, checks, results, figures, misses=None) -> list[Row]:
    rows = []
    for it in targets:
        c = checks.get(it["id"])
        target = it.get("target", "built")
        measured, why = "", None
        if c is None:
            why = "no check"
        elif "none" in c:
            why = f"no check: {c['none']}"
        else:
            why = tests_ok(c.get("tests", []), results)
            why = (why and "; ".join([why] + [f"listed miss {n}: {m['why']}" for n, m in (misses or {}).items()
                                              if m["target"] == it["id"] and results.get(n) == "failed"]))
            if "figure" in c:
                f = measure(figures[c["figure"]])
                measured, why = f.text, why or figure_why(f, target)
        if why:
            rows.append(Row(it["id"], it["what"], target, measured, why))
    return rows


def render(rows: list[Row], total: int, header: str = "") -> str:
    cell = lambda s: str(s).replace("|", "\\|")
    t = [header] if header else []
    t += ["| id | what | target | measured | why unmet |", "|---|---|---|---|---|"]
    t += [f"| {r.id} | {cell(r.what)} | {cell(r.target)} | {cell(r.measured)} | {cell(r.why)} |" for r in rows]
    t += ["", f"unmet: {len(rows)} of {total} targets"]
    return "\n".join(t) + "\n"


# ----------------------------------------------------------------- figures
def md_tables(path: Path) -> list[list[dict]]:
    """Every Markdown table of a report as a list of {column: cell} rows (a repeated column
    name gets " #2", " #3")."""
    tables, head = [], None
    for line in path.read_text().splitlines() + [""]:
        if not line.startswith("|"):
            head = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if head is None:
            head = [h if h not in cells[:i] else f"{h} #{cells[:i].count(h) + 1}" for i, h in enumerate(cells)]
            tables.append([])
        elif not set("".join(cells)) <= set("-: "):
            tables[-1].append(dict(zip(head, cells)))
    return tables


def _worst(ratios: dict, target_is_max=True) -> tuple[float, str]:
    """The worst ratio and all of them as text."""
    pick = max if target_is_max else min
    worst = pick(ratios.values())
    return worst, ", ".join(f"{k} {v:.2f}" for k, v in ratios.items())


def figure_functions(wall=None, cores=None) -> dict:
    def ci_wall():
        if wall is None:
            return Figure(None, "not a .ci/run (pass --wall and --cores)")
        return Figure(float(wall), f"{wall} s on {cores} cores")

    def ff_area():
        p = BUILD / "results.json"
        if not p.exists():
            return Figure(None, "no build/results.json")
        area = {r["name"]: r["area"] for r in json.loads(p.read_text())["cells"] if r.get("area")}
        if "DFFR_1" not in area:
            return Figure(None, "DFFR_1 not built")
        v, text = _worst({n: a / area["DFFR_1"] for n, a in sorted(area.items()) if n.startswith("TBFF")})
        return Figure(v, f"{text} (area of this run's build)")

    def clk_to_q():
        from .timber.cells import rows
        r = {cell: row["cq"] / ref["cq"] for cell, _, row, ref in rows("tt") if ref}
        v, text = _worst(r)
        return Figure(v, f"{text} (released tt Liberty, 0.1 ns, 10 fF)")

    def power(prefix):
        def f():
            path = ROOT / "reports" / "timber_cells.md"
            r = {row["element"]: float(row["x DFFR_1"]) for tab in md_tables(path) for row in tab
                 if "extracted" in row and row["corner"] == "tt" and row["element"].startswith(prefix)}
            v, text = _worst(r)
            return Figure(v, f"{text} (reports/timber_cells.md, tt)", this_run=False)
        return f

    def latch_margin():
        path = ROOT / "reports" / "timber_margin.md"
        r = {f"{row['variant']} {row['corner'].split(' (')[0]}": float(row["measured/ideal"])
             for row in md_tables(path)[0] if row["variant"].startswith("TBLAT")}
        v, text = _worst(r, target_is_max=False)
        return Figure(v, f"{text} (reports/timber_margin.md)", this_run=False)

    return {"ci_wall": ci_wall, "ff_area": ff_area, "clk_to_q": clk_to_q,
            "ff_power": power("TBFF"), "latch_power": power("TBLAT"), "latch_margin": latch_margin}


# ----------------------------------------------------------------- main
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, default=RESULTS, help="test outcomes of this run (prawl.testrun)")
    ap.add_argument("--wall", type=int, default=None, help="wall time of this CI run so far, s")
    ap.add_argument("--cores", type=int, default=None, help="cores the CI run had")
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    try:
        targets = load_targets()
        checks = load_checks(ids={t["id"] for t in targets})
        misses = load_misses()
        check_misses(misses, checks)
        results = json.loads(a.results.read_text()) if a.results.exists() else {}
        rows = evaluate(targets, checks, results, figure_functions(a.wall, a.cores), misses)
    except (UnmetError, MissesError) as e:
        sys.exit(f"unmet: {e}")
    src = a.results.relative_to(ROOT) if a.results.is_relative_to(ROOT) else a.results
    header = (f"# Unmet targets\n\nGenerated by `{COMMAND}` (`make unmet`; `.ci/run` prints it last) "
              f"from {src}{'' if a.results.exists() else ' (missing: no test ran)'}, "
              f"{TARGETS.relative_to(ROOT)} and {CHECKS.relative_to(ROOT)}.\n")
    text = render(rows, len(targets), header)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
