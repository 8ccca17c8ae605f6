"""Release 1 foundation: every cell built from source is clean in the kit DRC and LVS, alone
and in the abutment array; the LEF has what a placer needs.  Reads the results of `make`."""
import json
import re

import pytest

from prawl import BUILD, template
from prawl.layout.cell import all_cells

pytestmark = pytest.mark.slow
SPEC_CELLS = ["INV_1", "INV_2", "INV_4", "BUF_2", "CLKBUF_4", "NAND2_1", "NOR2_1", "AOI21_1",
              "OAI21_1", "MUX2_1", "XOR2_1", "DFFR_1", "DLATCH_1", "TIEHI", "TIELO", "TAP",
              "FILL_1", "FILL_4"]


@pytest.fixture(scope="module")
def results():
    p = BUILD / "results.json"
    assert p.exists(), "run make first"
    return json.loads(p.read_text())


def test_all_release1_cells_exist():
    assert missing_cells(all_cells()) == []


def missing_cells(cells) -> list[str]:
    return [n for n in SPEC_CELLS if n not in cells]


def test_one_release1_cell_missing_is_named():
    for gone in ("INV_1", "DLATCH_1", "FILL_4"):
        assert missing_cells([n for n in all_cells() if n != gone]) == [gone]


def cell_problems(results) -> list[str]:
    """Every cell and term that is not clean in build/results.json, and violations no cell owns."""
    rows = {r["name"]: r for r in results["cells"]}
    bad = [] if set(rows) == set(all_cells()) else [f"partial build: {sorted(set(all_cells()) ^ set(rows))}"]
    for name, r in rows.items():
        if r["error"]:
            bad.append(f"{name}: error {r['error']}")
        if r["drc"] != 0:
            bad.append(f"{name}: DRC {r['drc_rules']}")
        if r["lvs_netgen"] is not True or r["lvs_klayout"] not in (True, None) or \
                (r["devices"] and (r["lvs_klayout"] is not True or r["port_order"] is not True)):
            bad.append(f"{name}: LVS klayout {r['lvs_klayout']}, netgen {r['lvs_netgen']}, "
                       f"port order {r['port_order']}: {r['lvs_reasons']}")
    if "unowned" not in results:
        bad.append("build/results.json has no record of violations owned by no cell (an older build: run make)")
    bad += [f"{k}: DRC {v} owned by no cell" for k, v in results.get("unowned", {}).items()]
    return bad


def test_every_cell_clean(results):
    assert cell_problems(results) == []


TERMS = {"error": ("error", "Magic: boom"), "drc": ("drc", 1), "klayout": ("lvs_klayout", False),
         "netgen": ("lvs_netgen", False), "port order": ("port_order", False)}


@pytest.mark.parametrize("term", list(TERMS) + ["unowned"])
@pytest.mark.parametrize("cell", ["INV_1", "DFFR_1"])
def test_one_bad_cell_among_clean_ones_is_named(results, term, cell):
    """A copy of build/results.json with one cell bad in one term (or one violation owned by
    no cell): that alone is named."""
    copy = json.loads(json.dumps(results))
    if term == "unowned":
        copy["unowned"] = {f"inside {cell}": {"M1.b": 1}}
    else:
        key, value = TERMS[term]
        row = next(r for r in copy["cells"] if r["name"] == cell)
        row[key] = value
    bad = cell_problems(copy)
    assert len(bad) == 1 and bad[0].startswith(f"inside {cell}" if term == "unowned" else f"{cell}: "), bad


def test_abutment_array_clean(results):
    assert array_problems(results["array"], len(all_cells())) == []


def array_problems(arr, n) -> list[str]:
    if not arr:
        return ["no abutment array in build/results.json"]
    bad = [] if arr["drc"] == 0 else [f"array DRC {arr.get('drc_rules')}"]
    if arr["cells"] < 4 * n * n:
        bad.append(f"array holds {arr['cells']} placements, fewer than every ordered pair in four orientations ({4 * n * n})")
    return bad


@pytest.mark.parametrize("term", ["drc", "cells"])
def test_array_one_term_off_fails_alone(results, term):
    n = len(all_cells())
    arr = dict(results["array"])
    if term == "drc":
        arr["drc"], arr["drc_rules"] = 1, {"NW.b": 1}
    else:
        arr["cells"] = 4 * n * n - 1
    bad = array_problems(arr, n)
    assert len(bad) == 1 and bad[0].startswith("array DRC" if term == "drc" else "array holds"), bad
    arr["cells"] = 4 * n * n
    if term == "cells":
        assert array_problems(arr, n) == []


def test_lef_has_site_symmetry_and_pins():
    assert lef_problems((BUILD / "prawl.lef").read_text()) == []


def lef_problems(lef: str) -> list[str]:
    t = template.get()
    bad = [] if f"SITE {t.row.site_name}" in lef and f"SIZE {t.row.site_width:.3f} BY {t.row.height:.3f}" in lef \
        else [f"no SITE {t.row.site_name} {t.row.site_width:.3f} x {t.row.height:.3f}"]
    for name in all_cells():
        m = re.search(rf"MACRO {name}\n(.*?)END {name}\n", lef, re.S)
        if not m:
            bad.append(f"{name}: no MACRO")
            continue
        body = m.group(1)
        for need in ("CLASS CORE", "SYMMETRY X Y", f"SITE {t.row.site_name}", "PIN VDD", "PIN VSS"):
            if not re.search(rf"^\s*{need}\s*;?\s*$", body, re.M):
                bad.append(f"{name}: no {need}")
        w = float(re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", body).group(1))
        if abs(w / t.row.site_width - round(w / t.row.site_width)) >= 1e-6:
            bad.append(f"{name}: width {w} off the site grid")
        bad += [f"{name}: {layer} in the LEF" for layer in ("GatPoly", "Activ") if layer in body]
    return bad


PLANTS = {"symmetry": ("SYMMETRY X Y", "SYMMETRY X"), "class": ("CLASS CORE", "CLASS BLOCK"),
          "rail": ("PIN VSS", "PIN VSSX"), "width": (" BY 7.560", "1 BY 7.560")}   # width: + 0.001 µm


@pytest.mark.parametrize("plant", PLANTS)
def test_one_macro_off_among_good_ones_is_named(plant):
    """The library LEF with one macro (NAND2_1) off in one term: that macro alone is named."""
    lef = (BUILD / "prawl.lef").read_text()
    m = re.search(r"MACRO NAND2_1\n.*?END NAND2_1\n", lef, re.S)
    old, new = PLANTS[plant]
    body = m.group(0).replace(old, new, 1)
    bad = lef_problems(lef.replace(m.group(0), body))
    assert len(bad) == 1 and bad[0].startswith("NAND2_1: "), bad
