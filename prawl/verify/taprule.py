"""The tap rule (template/prawl.toml [tap]) against the kit DRC: rows of built cells abutted in
one orientation, each row alone, checked by the kit's run_drc.py; a row's kit verdict (LU.d or
LU.d1 marked: illegal; nothing: legal; any other rule: an error) must be the one the rule gives.

    python -m prawl.verify.taprule [--run-dir DIR]

checks every arrangement of FILL_4 and FILL_1 (i) between two TAPs at the longest legal run
and one site longer, (ii) from a TAP to the row end and from the row start to a TAP at the
longest legal run and one site longer, and writes reports/tap_rule.md (minutes: outside CI;
tests/test_tap_rule.py runs case c-02 and the worst arrangements found here).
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


def runs(row: list[str]) -> list[tuple[float, bool]]:
    """(length µm, touches a row end) of every run of tapless cells in a row, left to right."""
    tapless = set(template.get().tap.tapless)
    out, length, start = [], 0.0, True
    for k, name in enumerate(row):
        if name in tapless:
            length += width(name)
            continue
        if length:
            out.append((round(length, 6), start))
        length, start = 0.0, False
    if length:
        out.append((round(length, 6), True))
    return out


def the_run(row: list[str]) -> tuple[float, bool]:
    """The one run of tapless cells of a sweep row."""
    (run,) = runs(row)
    return run


def legal(row: list[str]) -> bool:
    """The tap rule: every run of tapless cells is at most kit_max_run long between two cells
    that carry ties, at most kit_max_end_run from one to the row end; a row of tapless cells
    alone is never legal."""
    t = template.get().tap
    if all(n in t.tapless for n in row):
        return False
    return all(length <= (t.kit_max_end_run if end else t.kit_max_run) + 1e-6 for length, end in runs(row))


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


def sweep_rows() -> dict:
    t = template.get()
    site = t.row.site_width
    between = round(t.tap.kit_max_run / site + 1e-6)
    end = round(t.tap.kit_max_end_run / site + 1e-6)
    tap, rows = t.tap.tap_cell, {}
    for n in (between, between + 1):
        for r in arrangements(n):
            rows[f"{tap} {' '.join(r)} {tap}"] = [tap] + r + [tap]
    for n in (end, end + 1):
        for r in arrangements(n):
            rows[f"{tap} {' '.join(r)} |end"] = [tap] + r
            rows[f"start| {' '.join(r)} {tap}"] = r + [tap]
    return rows


def sweep_verdict(rows: dict, found: dict) -> list[str]:
    """What the sweep must show: every row the rule calls legal passes the kit DRC; at one site
    past each limit some arrangement is marked (else the limit is not the longest); no marker
    of any other rule or outside the rows."""
    bad = [f"{label}: {rules}" for label, rules in found.items() if set(rules) - set(LATCHUP)]
    bad += [f"{label}: the rule says legal, the kit DRC marks {found[label]}"
            for label, row in rows.items() if legal(row) and found[label]]
    for end in (False, True):
        past = [l for l, row in rows.items() if not legal(row) and the_run(row)[1] == end]
        if not any(found[l] for l in past):
            bad.append(f"no arrangement one site past the {'row-end' if end else 'between'} limit is marked")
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
        length, end = the_run(row)
        key = (f"{length:.2f} µm {'to a row end' if end else 'between two TAPs'}", legal(row))
        g = groups.setdefault(key, [0, 0, ""])
        g[0] += 1
        if found[label]:
            g[1] += 1
            g[2] = g[2] or label
    lines = ["# Tap rule against the kit DRC", "",
             f"Generated by `python -m prawl.verify.taprule` ({time.time() - t0:.0f} s): every arrangement of "
             f"FILL_4 and FILL_1 at the rule's limits (template/prawl.toml [tap]: kit_max_run = {t.kit_max_run} µm "
             f"between two cells that carry ties, kit_max_end_run = {t.kit_max_end_run} µm to a row end) and one "
             "site longer, between two TAPs, from a TAP to the row end and from the row start to a TAP, R0, each "
             "row alone, kit `run_drc.py --no_density`.", "",
             "| run | rule | arrangements | marked LU.d/LU.d1 | first marked |", "|---|---|---|---|---|"]
    for (what, ok), (n, marked, first) in groups.items():
        lines.append(f"| {what} | {'legal' if ok else 'illegal'} | {n} | {marked} | {first or '-'} |")
    lines += ["", "Verdict: " + ("every legal row passes, and one site past each limit some arrangement is "
                                 "marked." if not bad else "FAILED")]
    lines += [f"- {b}" for b in bad]
    Path(a.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
