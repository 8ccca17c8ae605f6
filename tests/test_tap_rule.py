"""The tap rule (template/prawl.toml [tap], README "Row template and layout") against the kit
DRC on rows of the built cells (prawl/verify/taprule.py): case c-02 (TAP and FILL_4 rows with
the case's verdicts), and rows just inside and one site past each limit, between two tied cells
and at either row end, with TAP and logic-cell neighbours, R0 and MX.  The arrangements past a
limit are the ones the sweep (`python -m prawl.verify.taprule`, reports/tap_rule.md) found
marked: the FILL_4s far from the tie."""
import re

import pytest

from prawl import ROOT, template
from prawl.verify import taprule as T

CASE = ROOT.parent / "shared" / "cases" / "c-02"


def F(n4, n1=0, first="FILL_4"):
    """n4 FILL_4 and n1 FILL_1, the FILL_4s first (or last)."""
    a, b = ["FILL_4"] * n4, ["FILL_1"] * n1
    return a + b if first == "FILL_4" else b + a


def case_rows() -> dict:
    """Case c-02's rows as its README tables them: label -> (row, the kit verdict it states)."""
    text = (CASE / "README.md").read_text()
    out = {}
    for m in re.finditer(r"^\|\s*(\d+)\s*\|\s*([^|]+)\|\s*([^|]+)\|\s*([^|]+)\|", text, re.M):
        cells = []
        for part in m.group(2).replace("(row ends)", "").split(","):
            part = part.strip()
            k = re.fullmatch(r"(\d+) x (\w+)", part)
            cells += [k.group(2)] * int(k.group(1)) if k else [part]
        out[f"c-02 row {m.group(1)}"] = (cells, m.group(4).strip() == "clean")
    return out


MIXED20 = ["FILL_4", "FILL_1", "FILL_1", "FILL_4", "FILL_4", "FILL_1", "FILL_1", "FILL_4"]
MIXED10 = ["FILL_4", "FILL_1", "FILL_1", "FILL_4"]
EDGE = {   # label -> (row, orientation): at each limit (legal) and one site past it (marked)
    "TAP mixed 19 sites TAP": (["TAP"] + MIXED20[:-1] + ["FILL_1"] * 3 + ["TAP"], "R0"),
    "TAP mixed 20 TAP": (["TAP"] + MIXED20 + ["TAP"], "R0"),
    "TAP 5F4 2F1 TAP (22, together)": (["TAP"] + F(5, 2) + ["TAP"], "R0"),
    "TAP 5F4 3F1 TAP (23, together)": (["TAP"] + F(5, 3) + ["TAP"], "R0"),
    "INV_1 5F4 2F1 INV_1 (22, together)": (["INV_1"] + F(5, 2) + ["INV_1"], "R0"),
    "INV_1 5F4 3F1 INV_1 (23, together)": (["INV_1"] + F(5, 3) + ["INV_1"], "R0"),
    "TAP mixed 9 |end": (["TAP", "FILL_1", "FILL_4", "FILL_1", "FILL_1", "FILL_1", "FILL_1"], "R0"),
    "TAP mixed 10 |end": (["TAP"] + MIXED10, "R0"),
    "start| mixed 10 TAP": (MIXED10 + ["TAP"], "R0"),
    "TAP 2F1 2F4 |end (10, together)": (["TAP"] + F(2, 2, "FILL_1"), "R0"),
    "TAP 3F1 2F4 |end (11, together)": (["TAP"] + F(2, 3, "FILL_1"), "R0"),
    "NAND2_1 2F1 2F4 |end (10, together)": (["NAND2_1"] + F(2, 2, "FILL_1"), "R0"),
    "INV_1 3F1 2F4 |end (11, together)": (["INV_1"] + F(2, 3, "FILL_1"), "R0"),
    "start| 2F4 2F1 TAP (10, together)": (F(2, 2) + ["TAP"], "R0"),
    "start| 2F4 3F1 TAP (11, together)": (F(2, 3) + ["TAP"], "R0"),
    "start| 2F4 2F1 DFFR_1 (10, together)": (F(2, 2) + ["DFFR_1"], "R0"),
    "start| 2F4 3F1 INV_1 (11, together)": (F(2, 3) + ["INV_1"], "R0"),
    "MX TAP 5F4 2F1 TAP (22, together)": (["TAP"] + F(5, 2) + ["TAP"], "MX"),
    "MX TAP mixed 20 TAP": (["TAP"] + MIXED20 + ["TAP"], "MX"),
    "MX TAP 2F1 2F4 |end (10, together)": (["TAP"] + F(2, 2, "FILL_1"), "MX"),
    "MX TAP 3F1 2F4 |end (11, together)": (["TAP"] + F(2, 3, "FILL_1"), "MX"),
}


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    assert (CASE / "README.md").is_file(), f"case c-02 is missing: {CASE} (../shared must lie beside the clone)"
    rows = {k: r for k, (r, _) in case_rows().items()} | {k: r for k, (r, _) in EDGE.items()}
    orient = {k: o for k, (_, o) in EDGE.items()}
    return rows, T.kit_verdicts(rows, tmp_path_factory.mktemp("taprule"), orient)


def test_case_c02_rows_as_the_case_states():
    rows = case_rows()
    assert len(rows) == 7, rows
    for label, (row, clean) in rows.items():
        assert T.legal(row) is clean, (label, row)


def test_kit_drc_agrees_with_the_tap_rule(kit):
    rows, found = kit
    for label, (row, clean) in case_rows().items():
        assert (not found[label]) is clean, (label, found[label])
    assert T.disagreements(rows, found) == []
    assert sum(T.legal(r) for r in rows.values()) == 12 and sum(not T.legal(r) for r in rows.values()) == 16


def test_rule_limits_each_side():
    """The rule alone (template.tap_run_legal through taprule.legal): at each of its four limits
    legal, one FILL_1 more illegal, between two tied cells and at either row end, fillers mixed
    and together; a row of fillers alone never."""
    t = template.get()
    sites = {k: round(getattr(t.tap, k) / t.row.site_width) for k in
             ("kit_max_run", "kit_max_end_run", "kit_max_sorted_run", "kit_max_sorted_end_run")}
    assert sites == {"kit_max_run": 19, "kit_max_end_run": 9, "kit_max_sorted_run": 22, "kit_max_sorted_end_run": 10}
    mixed = lambda n: ["FILL_1", "FILL_4"] + ["FILL_1"] * (n - 5)          # F1 F4 F1...: not together
    together = lambda n: ["FILL_4"] + ["FILL_1"] * (n - 4)
    for n, ok in ((19, True), (20, False)):
        assert T.legal(["TAP"] + mixed(n) + ["INV_1"]) is ok
    for n, ok in ((22, True), (23, False)):
        assert T.legal(["TAP"] + together(n) + ["INV_1"]) is ok
    for n, ok in ((9, True), (10, False)):
        assert T.legal(["TAP"] + mixed(n)) is ok and T.legal(mixed(n) + ["TAP"]) is ok
    for n, ok in ((10, True), (11, False)):
        assert T.legal(["TAP"] + together(n)) is ok and T.legal(together(n) + ["TAP"]) is ok
        assert T.legal(together(n) + ["TAP"] + ["FILL_1"] * 2) is ok
    assert not T.legal(["FILL_1"] * 3)
    assert T.runs(["FILL_1", "TAP", "FILL_4", "INV_1", "FILL_1", "FILL_1"]) == \
        [(["FILL_1"], 0.48, True), (["FILL_4"], 1.92, False), (["FILL_1", "FILL_1"], 0.96, True)]


def test_a_kit_verdict_off_the_rule_is_named():
    """Made-up kit verdicts: a legal row marked, an illegal row clean, another rule on a row,
    a marker outside every row: each named alone."""
    rows = {"a": ["TAP"] + F(5) + ["TAP"], "b": ["TAP"] + F(6) + ["TAP"]}
    ok = {"a": {}, "b": {"LU.d1": 1}}
    assert T.disagreements(rows, ok) == []
    assert [d[:2] for d in T.disagreements(rows, {"a": {"LU.d": 1}, "b": {"LU.d1": 1}})] == ["a:"]
    assert [d[:2] for d in T.disagreements(rows, {"a": {}, "b": {}})] == ["b:"]
    assert [d[:2] for d in T.disagreements(rows, {"a": {"M1.b": 1}, "b": {"LU.d1": 1}})] == ["a:"]
    assert [d[:9] for d in T.disagreements(rows, ok | {"(outside)": {"LU.d": 1}})] == ["(outside)"]


def test_sweep_verdict_needs_a_marked_row_past_each_limit():
    """Made-up sweep verdicts: all as the rule wants; then each past-limit row clean in turn
    (that limit named), a legal row marked, another rule."""
    rows = {"any in": ["TAP"] + MIXED20[:-1] + ["FILL_1"] * 3 + ["TAP"], "any past": ["TAP"] + MIXED20 + ["TAP"],
            "sorted in": ["TAP"] + F(5, 2) + ["TAP"], "sorted past": ["TAP"] + F(5, 3) + ["TAP"],
            "end any in": ["TAP", "FILL_1", "FILL_4", "FILL_1", "FILL_1", "FILL_1", "FILL_1"],
            "end any past": ["TAP"] + MIXED10, "end sorted in": ["TAP"] + F(2, 2, "FILL_1"),
            "end sorted past": ["TAP"] + F(2, 3, "FILL_1")}
    good = {k: ({"LU.d": 1} if "past" in k else {}) for k in rows}
    assert T.sweep_verdict(rows, good) == []
    for k, kind in (("any past", "any between"), ("sorted past", "sorted between"),
                    ("end any past", "any end"), ("end sorted past", "sorted end")):
        assert [b.split(" limit")[0] for b in T.sweep_verdict(rows, good | {k: {}})] == \
            [f"no arrangement one site past the {kind}"], k
    assert [b.split(":")[0] for b in T.sweep_verdict(rows, good | {"sorted in": {"LU.d1": 1}})] == ["sorted in"]
    assert [b.split(":")[0] for b in T.sweep_verdict(rows, good | {"any in": {"M1.b": 1}})] == ["any in", "any in"]
