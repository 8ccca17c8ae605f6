"""The tap rule (template/prawl.toml [tap], template.tap_run_legal) against the kit DRC: rows of
built cells abutted, each row alone, checked by the kit's run_drc.py (LU.d or LU.d1 marked: the
kit calls the row illegal; nothing: legal; any other rule: an error).  Every row the rule calls
legal must pass.  The rule is the longest run every arrangement of its kind passes, so the kit
also passes some longer runs (FILL_1 alone: 24 sites between two TAPs, 12 to a row end); CI's
rows (tests/test_tap_rule.py) are case c-02's and arrangements at and one site past each limit
that the kit marks, and there the two verdicts must be equal.

    python -m prawl.verify.taprule [--run-dir DIR] [--report FILE]      (make tap-rule)

checks every arrangement of FILL_4 and FILL_1 from one site to one site past the rule's limits,
between two TAPs and at either row end, and writes reports/tap_rule.md (about half an hour on
one core: outside CI; tests/test_tap_rule.py runs case c-02 and rows at and past each limit).
"""
import argparse
import sys
import time
from pathlib import Path

from .. import BUILD, ROOT, template
from ..layout import array
from . import drc

LATCHUP = ("LU.d", "LU.d1")
SPACING = 40.0          # µm between rows: no two rows interact


def _gds(name: str) -> Path:
    return BUILD / "cells" / name / f"{name}.gds"


def width(name: str) -> float:
    return array.cell_width(_gds(name), name)


def runs(row: list[str]) -> list[tuple[list[str], float, bool]]:
    """(masters, length µm, touches a row end) of every run of tapless cells in a row."""
    tapless = set(template.get().tap.tapless)
    out, run, start = [], [], True
    for name in row + [None]:
        if name in tapless:
            run.append(name)
            continue
        if run:
            out.append((run, round(sum(width(n) for n in run), 6), start or name is None))
        run, start = [], False
    return out


def the_run(row: list[str]) -> tuple[list[str], float, bool]:
    """The one run of tapless cells of a sweep row."""
    (run,) = runs(row)
    return run


def legal(row: list[str]) -> bool:
    """The tap rule (template.tap_run_legal) on every run of the row; a row of tapless cells
    alone is never legal."""
    t = template.get()
    if all(n in t.tap.tapless for n in row):
        return False
    return all(template.tap_run_legal(t, m, length, end) for m, length, end in runs(row))


def kit_verdicts(rows: dict, run_dir: Path, orient: dict | None = None) -> dict:
    """{label: row} -> {label: {rule: count}} from one kit DRC run over every row, SPACING apart,
    each in orient[label] (default R0); a marker outside every row's band is charged to
    '(outside)'."""
    H = template.get().row.height
    placements, band = [], {}
    for k, (label, row) in enumerate(rows.items()):
        y = -k * SPACING
        placements += array.rows_at([(row, (orient or {}).get(label, "R0"))], _gds, y0=y)
        band[label] = (y - (SPACING - H) / 2, y + H + (SPACING - H) / 2)
    path = array.place(placements, _gds, "TAPRULE", Path(run_dir) / "taprule.gds")
    out = {label: {} for label in rows}
    for rule, _, _, y in drc.run_items(path, "TAPRULE", Path(run_dir)):
        label = next((l for l, (a, b) in band.items() if a <= y <= b), "(outside)")
        out.setdefault(label, {})
        out[label][rule] = out[label].get(rule, 0) + 1
    return out


def disagreements(rows: dict, found: dict) -> list[str]:
    """Rows whose kit verdict is not the rule's, and markers of any other rule or outside every
    row."""
    bad = [f"{label}: {rules}" for label, rules in found.items() if set(rules) - set(LATCHUP) or label not in rows]
    for label, row in rows.items():
        kit = not any(r in LATCHUP for r in found.get(label, {}))
        if kit != legal(row):
            bad.append(f"{label}: the rule says {'legal' if legal(row) else 'illegal'}, the kit DRC "
                       f"{'passes it' if kit else 'marks ' + str(found[label])}")
    return bad


def arrangements(sites: int) -> list[list[str]]:
    """Every sequence of FILL_4 (4 sites) and FILL_1 that is `sites` sites long."""
    if sites == 0:
        return [[]]
    out = [["FILL_1"] + r for r in arrangements(sites - 1)]
    if sites >= 4:
        out += [["FILL_4"] + r for r in arrangements(sites - 4)]
    return out


def sorted_run(masters: list[str]) -> bool:
    """The run's fillers of each kind lie together (at most one change of master)."""
    return sum(a != b for a, b in zip(masters, masters[1:])) <= 1


def sweep_rows() -> dict:
    """Every arrangement of FILL_4 and FILL_1 from one site to one site past the sorted limits:
    between two TAPs, from a TAP to the row end, from the row start to a TAP."""
    t = template.get()
    sites = lambda um: round(um / t.row.site_width)
    tap, rows = t.tap.tap_cell, {}
    for n in range(1, sites(t.tap.kit_max_sorted_run) + 2):
        for r in arrangements(n):
            rows[f"{tap} {' '.join(r)} {tap}"] = [tap] + r + [tap]
    for n in range(1, sites(t.tap.kit_max_sorted_end_run) + 2):
        for r in arrangements(n):
            rows[f"{tap} {' '.join(r)} |end"] = [tap] + r
            rows[f"start| {' '.join(r)} {tap}"] = r + [tap]
    return rows


def limit_class(row: list[str]) -> str:
    masters, _, end = the_run(row)
    return f"{'sorted' if sorted_run(masters) else 'any'} {'end' if end else 'between'}"


def sweep_verdict(rows: dict, found: dict) -> list[str]:
    """What the sweep must show: every row the rule calls legal passes the kit DRC; one site past
    each of the four limits some arrangement of its kind is marked (else the limit is not the
    longest); no marker of any other rule or outside the rows."""
    t = template.get()
    bad = [f"{label}: {rules}" for label, rules in found.items() if set(rules) - set(LATCHUP) or label not in rows]
    bad += [f"{label}: the rule says legal, the kit DRC marks {found[label]}"
            for label, row in rows.items() if legal(row) and found[label]]
    limits = {"any between": t.tap.kit_max_run, "any end": t.tap.kit_max_end_run,
              "sorted between": t.tap.kit_max_sorted_run, "sorted end": t.tap.kit_max_sorted_end_run}
    for kind, um in limits.items():
        past = [l for l, row in rows.items() if abs(the_run(row)[1] - um - t.row.site_width) < 1e-6
                and (limit_class(row) == kind or kind.startswith("any"))]
        if not any(found.get(l) for l in past):
            bad.append(f"no arrangement one site past the {kind} limit ({um} µm) is marked")
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-dir", default=str(BUILD / "taprule"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "tap_rule.md"))
    a = ap.parse_args(argv)
    t0 = time.time()
    rows = sweep_rows()
    found = kit_verdicts(rows, Path(a.run_dir))
    bad = sweep_verdict(rows, found)
    t = template.get().tap
    groups = {}
    for label, row in rows.items():
        masters, length, end = the_run(row)
        key = (f"{length:.2f} µm {'to a row end' if end else 'between two TAPs'}, "
               f"{'FILL_4s together' if sorted_run(masters) else 'mixed'}", legal(row))
        g = groups.setdefault(key, [0, 0, ""])
        g[0] += 1
        if found[label]:
            g[1] += 1
            g[2] = g[2] or label
    lines = ["# Tap rule against the kit DRC", "",
             f"Generated by `python -m prawl.verify.taprule` ({time.time() - t0:.0f} s): every arrangement of "
             f"FILL_4 and FILL_1 from one site to one site past the rule's longest limits (template/prawl.toml [tap]: "
             f"kit_max_run {t.kit_max_run} and kit_max_sorted_run {t.kit_max_sorted_run} µm between two cells that "
             f"carry ties, kit_max_end_run {t.kit_max_end_run} and kit_max_sorted_end_run {t.kit_max_sorted_end_run} µm "
             "to a row end; sorted: the FILL_4s together at one end of the run), between two TAPs, from a TAP to the "
             "row end and from the row start to a TAP, R0, each row alone, kit `run_drc.py --no_density`.", "",
             "| run | rule | arrangements | marked LU.d/LU.d1 | first marked |", "|---|---|---|---|---|"]
    for (what, ok), (n, marked, first) in groups.items():
        lines.append(f"| {what} | {'legal' if ok else 'illegal'} | {n} | {marked} | {first or '-'} |")
    lines += ["", "Verdict: " + ("every row the rule calls legal passes, and one site past each limit some "
                                 "arrangement of its kind is marked." if not bad else "FAILED")]
    lines += [f"- {b}" for b in bad]
    Path(a.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
