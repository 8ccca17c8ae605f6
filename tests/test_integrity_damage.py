"""CI check 7 (issue 7): planted faults in COPIES of built cells (in each test's tmp_path) must be caught by
the normal checks: kit DRC, kit LVS, the LEF pin check.  Each damage on two cells; every catch
is printed as "CAUGHT: <damage> -> <check>" (pytest -rP shows it in the CI log)."""
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import pytest

import damage
from prawl import BUILD, ROOT
from prawl.verify import drc, lvs, pins

pytestmark = pytest.mark.slow           # kit DRC and LVS runs on built cells
CELLS = BUILD / "cells"


def gds(name):
    path = CELLS / name / f"{name}.gds"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} missing: run `make` first")
    return path


def caught(what, check, detail=""):
    print(f"CAUGHT: {what} -> {check}{' (' + detail + ')' if detail else ''}")


# --- spacing cut below the rule -> kit DRC, all damaged copies in one run ------------------

LAYER = {damage.METAL1: "Metal1", damage.ACTIV: "Activ"}
SPACING = [("INV_1", damage.METAL1, "M1.b"), ("NAND2_1", damage.METAL1, "M1.b"),
           ("INV_1", damage.ACTIV, "Act.b"), ("NAND2_1", damage.ACTIV, "Act.b")]


def test_spacing_cut_caught_by_kit_drc(tmp_path):
    items, bumps = {}, {}
    for name, layer, rule in SPACING:
        items.setdefault(name, damage.load(gds(name)))           # the original, as control
        bad = damage.load(gds(name))
        bumps[(name, rule)] = damage.spacing(bad, layer)
        items[f"{name}_{rule.replace('.', '')}"] = bad
    run = tmp_path / "spacing"
    path = damage.gallery(items, run / "DAMAGE_GALLERY.gds")
    found = drc.run_items(path, "DAMAGE_GALLERY", run)
    per = damage.charge(found)
    print(f"kit DRC of {len(items)} cells in one gallery: {dict(Counter(i[0] for i in found))}")
    missed = []
    for name, layer, rule in SPACING:
        n_bad = per.get(f"{name}_{rule.replace('.', '')}", {}).get(rule, 0)
        n_ok = per.get(name, {}).get(rule, 0)
        what = f"{name} {LAYER[layer]} grown to 0.10 µm of a neighbour at {bumps[(name, rule)]} (dbu)"
        if n_bad > 0 and n_ok == 0:
            caught(what, "kit DRC run_drc.py", f"{rule} x{n_bad}; original 0")
        else:
            missed.append(f"{what}: {rule} damaged {n_bad}, original {n_ok}")
    assert not missed, "DAMAGE NOT CAUGHT: " + "; ".join(missed)


# --- one layer's width just past its rule, the other layers clean -> kit DRC -------------------
# (layer, rule, minimum width in dbu: the kit deck's sg13g2_tech_default.json)
WIDTH = [(damage.METAL1, "M1.a", 160), (damage.ACTIV, "Act.a", 150), (damage.GATPOLY, "Gat.a", 130),
         ((31, 0), "NW.a", 620), ((14, 0), "pSD.a", 310), ((44, 0), "TGO.f", 860)]
NAMES = {"M1.a": "Metal1", "Act.a": "Activ", "Gat.a": "GatPoly", "NW.a": "NWell", "pSD.a": "pSD",
         "TGO.f": "ThickGateOx"}


def test_one_layer_just_below_its_width_fails_alone(tmp_path):
    """INV_1 copies, each with one lone strip 5 nm narrower than its layer's minimum width
    (Metal1, Activ, GatPoly, NWell, pSD, ThickGateOx) and, as the other side, one at exactly
    the minimum: in one kit DRC run each narrow copy shows its own rule and no other, the copies
    at the rule and the original show none."""
    items = {"INV_1": damage.load(gds("INV_1"))}
    for layer, rule, w in WIDTH:
        for side, width in (("below", w - 5), ("at", w)):
            bad = damage.load(gds("INV_1"))
            damage.lone_strip(bad, layer, width)
            items[f"INV_1_{rule.replace('.', '')}_{side}"] = bad
    run = tmp_path / "width"
    per = damage.charge(drc.run_items(damage.gallery(items, run / "DAMAGE_GALLERY.gds"), "DAMAGE_GALLERY", run))
    wrong = {k: v for k, v in per.items() if not k.endswith("_below")}
    for layer, rule, w in WIDTH:
        got = per.get(f"INV_1_{rule.replace('.', '')}_below", {})
        if got == {rule: 1}:
            caught(f"INV_1 with a {NAMES[rule]} strip {(w - 5) / 1000:.3f} µm wide", "kit DRC run_drc.py",
                   f"{rule} x1, no other rule; {w / 1000:.3f} µm and the original clean")
        else:
            wrong[f"INV_1_{rule.replace('.', '')}_below"] = got
    assert not wrong, f"copies whose markers are not their own rule alone: {wrong}"


# --- a cell clean alone but not beside its neighbours -> the abutment array ---------------------
def test_a_cell_bad_only_when_abutted_fails_the_array_alone(tmp_path):
    """FILL_4 given a Metal1 strip 50 nm inside each side edge (clean alone: far from its rails):
    abutted, two strips face each other 0.10 µm apart, below M1.b.  The build's sheets of
    INV_1, FILL_4 and TAP (each cell alone, and their abutment array in four orientations) in
    one kit DRC each: the cells' sheet is clean, the array's shows M1.b and nothing else."""
    from prawl import build
    from prawl.layout import array
    bad = damage.load(gds("FILL_4"))
    top = damage._top(bad)
    w = round(array.cell_width(gds("FILL_4"), "FILL_4") * 1000)      # the abutment pitch (prBoundary), dbu
    for x0 in (50, w - 210):
        top.shapes(bad.layer(*damage.METAL1)).insert(damage.db.Box(x0, 3000, x0 + 160, 4000))
    fill = damage.save(bad, tmp_path / "FILL_4.gds")
    gds_of = lambda n: fill if n == "FILL_4" else gds(n)
    found = {}
    for name, placements, _ in build.sheets(["INV_1", "FILL_4", "TAP"], True, 1, gds_of=gds_of):
        path = array.place(placements, gds_of, name, tmp_path / name / f"{name}.gds")
        found[name] = Counter(i[0] for i in drc.run_items(path, name, tmp_path / name))
    assert found["PRAWL_CELLS"] == Counter(), found
    assert set(found["PRAWL_ARRAY_0"]) == {"M1.b"}, found
    caught("FILL_4 with Metal1 strips 50 nm inside its edges", "kit DRC of the abutment array",
           f"M1.b x{found['PRAWL_ARRAY_0']['M1.b']}; the cells alone clean")


# --- LVS damages: only contact removed, inputs swapped, inner node cut -> kit LVS ----------

def _contact(layout, cell):
    return f"all {damage.drop_contact(layout)} Cont of the first contacted gate poly of {cell} removed"


def _swap(a, b):
    def f(layout, cell):
        damage.swap_labels(layout, a, b)
        return f"{cell} pin labels {a} and {b} swapped"
    return f


def _cut(layout, cell):
    return f"inner Metal1 wire of {cell} cut at {damage.cut_inner(layout)} (dbu)"


LVS = [("contact", "INV_1", _contact), ("contact", "NAND2_1", _contact),
       ("swap", "AOI21_1", _swap("A1", "B1")), ("swap", "OAI21_1", _swap("A1", "B1")),
       ("cut", "BUF_2", _cut), ("cut", "AOI21_1", _cut)]


@pytest.mark.parametrize("kind, cell, fault", LVS, ids=[f"{k}-{c}" for k, c, _ in LVS])
def test_lvs_damage_caught(kind, cell, fault, tmp_path):
    layout = damage.load(gds(cell))
    what = fault(layout, cell)
    run = tmp_path / f"{kind}_{cell}"
    bad = damage.save(layout, run / f"{cell}.gds")
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    with ThreadPoolExecutor(2) as pool:                           # control and damage together
        ok_f = pool.submit(lvs.klayout, gds(cell), cdl, cell, run / "lvs_original")
        bad_f = pool.submit(lvs.klayout, bad, cdl, cell, run / "lvs")
        ok, bad = ok_f.result(), bad_f.result()
    assert ok.ok, f"control: original {cell} does not pass kit LVS ({ok.reason})"
    assert not bad.ok, f"DAMAGE NOT CAUGHT: {what} passes kit LVS"
    caught(what, "kit LVS run_lvs.py", bad.reason)


# --- LEF pin moved off its shape -> pin check ----------------------------------------------

@pytest.mark.parametrize("cell, pin", [("INV_1", "A"), ("AOI21_1", "B1")])
def test_lef_pin_shift_caught(cell, pin, tmp_path):
    lef = CELLS / cell / f"{cell}.lef"
    assert not pins.check(gds(cell), lef, cell), f"control: original {cell} LEF fails the pin check"
    text, moved = damage.shift_lef_pin(lef.read_text(), pin, "Metal1", 1.0)
    bad = tmp_path / f"{cell}.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    problems = pins.check(gds(cell), bad, cell)
    what = f"{cell} LEF PIN {pin} Metal1 rect moved by 1 µm to {moved}"
    assert any(p.pin == pin for p in problems), f"DAMAGE NOT CAUGHT: {what} passes the pin check"
    caught(what, "prawl.verify.pins", str(problems[0]))


# --- the Liberty hook (caught by the independent Liberty check, tests/test_libcheck.py) ----

LIB = """library (t) { cell ("INV_1") { pin (Y) { direction : output;
  timing () { related_pin : "A"; cell_rise (tbl) { index_1 ("0.1, 0.2"); values ("0.08, 0.10", "0.12, 0.14"); }
    cell_fall (tbl) { values ("2.0e-2, 4.0e-2", "6.0e-2, 8.0e-2"); }
    rise_transition (tbl) { values ("0.3, 0.4", "0.5, 0.6"); } } } } }
"""


def test_damage_liberty_halves_one_arc():
    out = damage.damage_liberty(LIB, "INV_1", "A->Y")
    assert 'values ("0.04, 0.05", "0.06, 0.07")' in out
    assert 'values ("0.01, 0.02", "0.03, 0.04")' in out
    assert 'index_1 ("0.1, 0.2")' in out and 'values ("0.3, 0.4", "0.5, 0.6")' in out
    with pytest.raises(ValueError):
        damage.damage_liberty(LIB, "INV_1", "B->Y")


# --- the DRC wrapper itself: a crashed or partial kit run never reads as clean --------------

@pytest.mark.parametrize("rc, log, merged, ok", [
    (0, "KLayout DRC Check Passed: No DRC violations", True, True),
    (1, "Violations were detected in the layout", True, True),
    (0, "KLayout DRC Check Passed: No DRC violations", False, False),      # one deck's report only
    (1, "Traceback (most recent call last):\n ... returned non-zero exit status 11.", False, False),
    (1, "Violations were detected ... sg13g2_maximal generated an exception: x", True, False),
    (11, "", True, False)])
def test_drc_report_needs_a_finished_run(tmp_path, rc, log, merged, ok):
    """run_drc.py exits 1 both on violations and when a deck crashes (seen: the maximal deck
    segfaulted with exit 11 after the main deck had written its report, and the old wrapper read
    the main report alone as a clean layout)."""
    full = tmp_path / "X_TOP_full.lyrdb"
    if merged:
        full.write_text("<report-database/>")
    if ok:
        assert drc.report(tmp_path / "X.gds", "TOP", tmp_path, rc, log) == full
    else:
        with pytest.raises(drc.DrcError, match="did not finish"):
            drc.report(tmp_path / "X.gds", "TOP", tmp_path, rc, log)
