"""Bad input stops the build with the file and the problem named (issue: Release 1 foundation)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from prawl import BUILD, ROOT, template
from prawl.cdl import CdlError, parse
from prawl.layout.place import RecipeError, place

CASES = Path(__file__).parent / "cases" / "recipes"
GOOD = {"nmos": "Y MN1 - MN2 VSS", "pmos": "Y MP1 VDD MP2 Y"}


def test_good_recipe_places():
    P = place("NAND2_X", parse(CASES / "NAND2_X.cdl"), GOOD, "case")
    assert P.ncols == 6 and set(P.pins) >= {"A", "B", "Y", "VDD", "VSS"}


@pytest.mark.parametrize("layout, words", [
    ({"nmos": "Y MN1 - MN9 VSS", "pmos": GOOD["pmos"]}, "neither a device nor a net"),
    ({"nmos": "Y MN1 - MN2 FOO", "pmos": GOOD["pmos"]}, "neither a device nor a net"),
    ({"nmos": "VSS MN1 - MN2 Y", "pmos": GOOD["pmos"]}, "source/drain"),          # CDL/recipe mismatch
    ({"nmos": "Y MN1 - MN2 VSS", "pmos": "Y MP1 VDD"}, "not placed"),
    ({"nmos": "Y MP1 - MN2 VSS", "pmos": "Y MN1 VDD MP2 Y"}, "sits in the nmos row"),
    ({"nmos": "Y MN1 MN2 VSS", "pmos": GOOD["pmos"]}, "diffusion column on both sides"),
])
def test_bad_recipe_is_named(layout, words):
    with pytest.raises(RecipeError, match=words) as e:
        place("NAND2_X", parse(CASES / "NAND2_X.cdl"), layout, "cells/NAND2_X/cell.toml")
    assert "cells/NAND2_X/cell.toml" in str(e.value)


@pytest.mark.parametrize("case, words", [("BADMODEL", "unknown device model"),
                                         ("BADBULK", "bulk must be VSS")])
def test_bad_cdl_is_named(case, words):
    with pytest.raises(CdlError, match=words) as e:
        parse(CASES / f"{case}.cdl")
    assert f"{case}.cdl" in str(e.value)


def test_malformed_template(tmp_path):
    src = (ROOT / "template" / "prawl.toml").read_text()
    bad = tmp_path / "prawl.toml"
    bad.write_text(src.replace("active_top = 1.88", "active_top = 1.95"))
    with pytest.raises(template.TemplateError, match="nmos.active_top") as e:
        template.load(bad)
    assert str(bad) in str(e.value)
    bad.write_text(src.replace("[ring]", "[rong]"))
    with pytest.raises(template.TemplateError, match=r"\[ring\] is missing"):
        template.load(bad)
    bad.write_text(src + "\n[[[")
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(bad)


def _outputs():
    """The built INV_1 views with their modification times: a stopped build must not touch them."""
    d = BUILD / "cells" / "INV_1"
    return {p.name: p.stat().st_mtime_ns for p in d.glob("INV_1.*")} if d.exists() else {}


def test_unset_pdk_root_stops_build():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    before = _outputs()
    p = subprocess.run([sys.executable, "-m", "prawl.build", "INV_1", "--no-array"], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0 and "PDK_ROOT is not set" in p.stdout + p.stderr
    assert _outputs() == before, "a build stopped for a missing kit touched build/cells/INV_1"


def test_missing_tool_stops_build():
    env = dict(os.environ, PATH=str(Path(sys.executable).parent))   # no magic on PATH
    before = _outputs()
    p = subprocess.run([sys.executable, "-m", "prawl.build", "INV_1", "--no-array"], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0 and "'magic' is not on PATH" in p.stdout + p.stderr
    assert _outputs() == before, "a build stopped for a missing tool touched build/cells/INV_1"
