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
    assert set(SPEC_CELLS) <= set(all_cells())


def test_every_cell_clean(results):
    rows = {r["name"]: r for r in results["cells"]}
    assert set(rows) == set(all_cells()), "build/results.json is from a partial build"
    for name, r in rows.items():
        assert not r["error"], (name, r["error"])
        assert r["drc"] == 0, (name, r["drc_rules"])
        assert r["lvs_klayout"] in (True, None) and r["lvs_netgen"] is True, name
        if r["devices"]:
            assert r["lvs_klayout"] is True and r["port_order"] is True, (name, r["lvs_reasons"])


def test_abutment_array_clean(results):
    arr = results["array"]
    n = len(all_cells())
    assert arr and arr["drc"] == 0, arr
    assert arr["cells"] >= 4 * n * n, "the array must hold every ordered pair in four orientations"


def test_lef_has_site_symmetry_and_pins():
    t = template.get()
    lef = (BUILD / "prawl.lef").read_text()
    assert f"SITE {t.row.site_name}" in lef and f"SIZE {t.row.site_width:.3f} BY {t.row.height:.3f}" in lef
    for name in all_cells():
        m = re.search(rf"MACRO {name}\n(.*?)END {name}\n", lef, re.S)
        assert m, name
        body = m.group(1)
        assert "CLASS CORE" in body and "SYMMETRY X Y" in body and f"SITE {t.row.site_name}" in body
        w = float(re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", body).group(1))
        assert abs(w / t.row.site_width - round(w / t.row.site_width)) < 1e-6, (name, w)
        for pin in ("VDD", "VSS"):
            assert f"PIN {pin}" in body, (name, pin)
        assert "GatPoly" not in body and "Activ" not in body, name
