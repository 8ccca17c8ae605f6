"""Bad input stops the build with the file and the problem named (issue: Release 1 foundation)."""
import copy
import os
import re
import subprocess
import sys
import tomllib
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


# --- each relation of the row template, just past its limit, on a copy of the table ---------------
def _leaves(raw):
    """(section, key, index or None) of every number in the table."""
    for sec, d in raw.items():
        for k, v in d.items():
            if isinstance(v, (int, float)) and not isinstance(v, bool):
                yield sec, k, None
            elif isinstance(v, list):
                yield from ((sec, k, i) for i, x in enumerate(v) if isinstance(x, (int, float)))


def _moved(raw, leaf, delta):
    out = copy.deepcopy(raw)
    sec, k, i = leaf
    if i is None:
        out[sec][k] += delta
    else:
        out[sec][k][i] += delta
    return out


def _failing(raw) -> list[str]:
    try:
        template._check(template._ns(raw), "copy")
    except template.TemplateError as e:
        return str(e).split("quotes: ", 1)[1].split("; ")
    return []


RAW = tomllib.loads((ROOT / "template" / "prawl.toml").read_text())
NAMES = [n for n, _, _ in template.relations(template._ns(RAW))]


@pytest.mark.parametrize("name", NAMES)
def test_each_relation_fails_just_past_its_limit(name):
    """Each relation the row template keeps with the kit rules: one number of a copy of the
    table moved (by bisection) to the first value at which the relation misses EPS fails it,
    on each side of an equality, and the last value before that passes.  The number moved is
    the one feeding the fewest relations; where it feeds this one alone, it alone fails."""
    base = {n: v for n, _, v in template.relations(template._ns(RAW))}
    kind = next(k for n, k, _ in template.relations(template._ns(RAW)) if n == name)
    def value(raw, n=name):
        return next(v for m, _, v in template.relations(template._ns(raw)) if m == n)
    feeds = {}
    for leaf in _leaves(RAW):
        moved = {n: v for n, _, v in template.relations(template._ns(_moved(RAW, leaf, 1e-3)))}
        feeds[leaf] = {n for n in base if abs(moved[n] - base[n]) > 1e-9}
    leaf = min((lf for lf in feeds if name in feeds[lf]), key=lambda lf: (len(feeds[lf]), lf))
    slope = (value(_moved(RAW, leaf, 1e-3)) - base[name]) / 1e-3
    # the limits the value may not cross: -EPS for ge; -EPS and +EPS for eq
    for limit in ([-template.EPS] if kind == "ge" else [-template.EPS, template.EPS]):
        lo, hi = 0.0, (limit - base[name]) / slope * 1.5          # bracket the crossing
        for _ in range(60):
            mid = (lo + hi) / 2
            ok = template.holds(kind, value(_moved(RAW, leaf, mid)))
            lo, hi = (mid, hi) if ok else (lo, mid)
        assert abs(value(_moved(RAW, leaf, hi)) - limit) < 1e-9
        past = _failing(_moved(RAW, leaf, hi))
        assert name in past and name not in _failing(_moved(RAW, leaf, lo)), (leaf, past)
        if feeds[leaf] == {name}:
            assert past == [name], (leaf, past)


def _null_direction(rows: list[list[float]], target: list[float]) -> list[float] | None:
    """A vector d with rows . d = 0 and target . d = 1, by Gaussian elimination (None if the
    target lies in the rows' span)."""
    m = [list(r) for r in rows] + [list(target)]
    n, piv, r = len(m[0]), [], 0
    for c in range(n):
        k = max(range(r, len(m) - 1), key=lambda i: abs(m[i][c]), default=None)
        if k is None or abs(m[k][c]) < 1e-9:
            continue
        m[r], m[k] = m[k], m[r]
        for i in range(len(m)):
            if i != r and abs(m[i][c]) > 0:
                f = m[i][c] / m[r][c]
                m[i] = [a - f * b for a, b in zip(m[i], m[r])]
        piv.append(c)
        r += 1
    free = [c for c in range(n) if c not in piv and abs(m[-1][c]) > 1e-9]
    if not free:
        return None
    d = [0.0] * n
    d[free[0]] = 1.0                      # the other free columns 0; pivots follow from the rows
    for i, c in enumerate(piv):
        d[c] = -m[i][free[0]] / m[i][c]
    t = sum(a * b for a, b in zip(target, d))
    return [x / t for x in d]


@pytest.mark.parametrize("name", NAMES)
def test_each_relation_fails_alone_just_past_its_limit(name):
    """Each relation alone: the numbers of a copy of the table moved together along a direction
    that leaves every other relation's value as it is (from the relations' slopes), to the
    first value at which this relation misses EPS; the last value before that passes."""
    leaves = list(_leaves(RAW))
    rel = lambda raw: {n: v for n, _, v in template.relations(template._ns(raw))}
    base = rel(RAW)
    slopes = [{n: (v - base[n]) / 1e-3 for n, v in rel(_moved(RAW, lf, 1e-3)).items()} for lf in leaves]
    d = _null_direction([[sl[n] for sl in slopes] for n in NAMES if n != name], [sl[name] for sl in slopes])
    assert d is not None, f"{name} is a sum of other relations"
    def along(t):
        raw = RAW
        for lf, x in zip(leaves, d):
            if x:
                raw = _moved(raw, lf, t * x)
        return raw
    kind = next(k for n, k, _ in template.relations(template._ns(RAW)) if n == name)
    for limit in ([-template.EPS] if kind == "ge" else [-template.EPS, template.EPS]):
        lo, hi = 0.0, (limit - base[name]) * 1.5
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if template.holds(kind, rel(along(mid))[name]) else (lo, mid)
        assert _failing(along(hi)) == [name] and _failing(along(lo)) == [], (name, _failing(along(hi)))


@pytest.mark.parametrize("sect,key", [(s, k) for s, ks in template.REQUIRED.items() for k in ks])
def test_each_missing_key_is_named(tmp_path, sect, key):
    """A copy of the row template without one required key: the load stops naming the section,
    the key and the file."""
    src = (ROOT / "template" / "prawl.toml").read_text()
    head, sep, rest = src.partition(f"[{sect}]\n")
    assert sep, sect
    body, nxt, tail = rest.partition("\n[")
    body, n = re.subn(rf"(?m)^{key}\s*=.*(\n(?=\s+[^\[\s]).*)*\n?", "", body, count=1)
    assert n == 1, (sect, key)
    bad = tmp_path / "prawl.toml"
    bad.write_text(head + sep + body + nxt + tail)
    with pytest.raises(template.TemplateError, match=rf"\[{sect}\] {key} is missing") as e:
        template.load(bad)
    assert str(bad) in str(e.value)
