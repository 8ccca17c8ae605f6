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


def _untouched() -> dict:
    """Modification times of every committed file and of every output a build writes."""
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    files = [ROOT / f for f in tracked] + [BUILD / "results.json", BUILD / "prawl.lef"]
    files += [p for d in ("cells", "drc") for p in (BUILD / d).rglob("*")]
    return {str(p): p.stat().st_mtime_ns for p in files if p.is_file()}


@pytest.mark.parametrize("case, words", [
    ("PDK=nokit", "PDK=nokit: PRAWL is a library of ihp-sg13g2 only"),
    ("PDK_ROOT unset", "PDK_ROOT is not set"),
    ("PDK_ROOT empty", "has no ihp-sg13g2 folder"),
    ("kit half-installed", "ihp-sg13g2 is incomplete (no libs.tech/magic/ihp-sg13g2.magicrc"),
    ("no magic", "'magic' is not on PATH")])
def test_setup_problem_stops_the_build_untouched(case, words, tmp_path):
    """A wrong kit name, a missing or empty kit, or a missing tool stops the whole build with
    the problem named, before any committed file or earlier output is touched."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    if case == "PDK=nokit":
        env["PDK"] = "nokit"
    elif case == "PDK_ROOT unset":
        del env["PDK_ROOT"]
    elif case == "PDK_ROOT empty":
        env["PDK_ROOT"] = str(tmp_path)
    elif case == "kit half-installed":
        (tmp_path / "ihp-sg13g2").mkdir()
        env["PDK_ROOT"] = str(tmp_path)
    else:
        env["PATH"] = str(Path(sys.executable).parent)
    before = _untouched()
    p = subprocess.run([sys.executable, "-m", "prawl.build", "--jobs", "1"], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode != 0 and words in out and "Traceback" not in out, out[-2000:]
    assert _untouched() == before, f"a build stopped for '{case}' touched files"
