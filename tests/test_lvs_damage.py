"""CI check 7, the damages LVS alone must fail: one device's W or L just past the tolerance of
each LVS path (each side), and two ports swapped in the `.subckt` line.  Each damage is made on
a copy of a built cell (its GDS and hand CDL, in the session's folder); the copy's GDS stays
clean in kit DRC; `prawl.verify.lvs.check` (every LVS path, as the user's command runs it) must
fail it.  Every catch is printed as "CAUGHT: <damage> -> <check> (<message>)".

Tolerances: netgen's is read from the kit's setup file; the kit KLayout deck sets none for
sg13_hv_nmos/pmos, so KLayout's default relative tolerance applies (KLAYOUT_REL).  Both
compare |a - b| with the mean of a and b.
"""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

import patches
from prawl import BUILD, ROOT, build
from prawl.layout import array
from prawl.testrun import once_per_session
from prawl.verify import drc, lvs

pytestmark = pytest.mark.slow
KLAYOUT_REL = 1e-6          # KLayout's default_relative_tolerance (dbDeviceClass.cc)
PATHS = ("kit KLayout deck", "Magic + netgen", "port order")
SIZE_CELLS = ("NAND2_1", "DFFR_1")               # a combinational and a sequential cell
SWAPS = sorted(patches.CASES.glob("lvs_damage/*.patch"))
CELLS = sorted(set(SIZE_CELLS) | {patches.target(p).split("/")[1] for p in SWAPS})


def netgen_tolerance(model: str = "sg13_hv_nmos", text: str | None = None) -> dict:
    """{'w': .., 'l': ..} of `model` from the kit's netgen setup file (both circuits agree)."""
    text = text if text is not None else lvs.netgen_setup().read_text()
    for block in text.split("set devices {}")[1:]:
        if re.search(rf"^lappend devices {model}$", block, re.M):
            found = {tuple(sorted(re.findall(r"\{(\w+) ([\d.eE+-]+)\}", t)))
                     for t in re.findall(r"property \"-circuit[12] \$dev\" tolerance (.*)$", block, re.M)}
            if len(found) != 1:
                raise ValueError(f"{model}: circuit1 and circuit2 tolerances differ: {found}")
            return {k: float(v) for k, v in found.pop()}
    raise KeyError(f"{model} not in {lvs.netgen_setup()}")


def test_netgen_tolerance_is_read_from_the_kit():
    tol = netgen_tolerance("sg13_hv_nmos")
    assert tol == netgen_tolerance("sg13_hv_pmos") and set(tol) == {"w", "l"}
    assert all(0 < v < 0.1 for v in tol.values())


@pytest.mark.parametrize("plant", ["circuit2 w", "circuit1 l", "nmos gone"])
def test_a_setup_copy_with_one_tolerance_off_is_refused(plant):
    """A copy of the kit's netgen setup with one circuit's W or L tolerance of the MOS devices
    changed, or sg13_hv_nmos dropped from them: the reader refuses, naming the model (the other
    model still reads where its entry is whole)."""
    text = lvs.netgen_setup().read_text()
    mos = text.index("lappend devices sg13_hv_nmos")
    head, tail = text[:mos], text[mos:]
    if plant == "circuit2 w":
        tail = tail.replace('"-circuit2 $dev" tolerance {w 0.01}', '"-circuit2 $dev" tolerance {w 0.02}', 1)
    elif plant == "circuit1 l":
        tail = tail.replace('"-circuit1 $dev" tolerance {w 0.01} {l 0.01}', '"-circuit1 $dev" tolerance {w 0.01} {l 0.011}', 1)
    else:
        tail = tail.replace("lappend devices sg13_hv_nmos\n", "", 1)
    assert head + tail != text
    with pytest.raises((ValueError, KeyError), match="sg13_hv_nmos"):
        netgen_tolerance("sg13_hv_nmos", head + tail)
    if plant == "nmos gone":
        assert netgen_tolerance("sg13_hv_pmos", head + tail) == netgen_tolerance("sg13_hv_pmos")


@pytest.mark.parametrize("report, ok, reason", [
    ("NAND2_1_clean.out", True, "unique match, pin lists equivalent, no property error"),
    ("NAND2_1_prop.out", False, "property errors: w layout 9.4e-07 vs schematic 1.04e-06 (delta=10.1%"),
    ("NAND2_1_pins.out", False, "pin lists differ"),
    ("NAND2_1_nomatch.out", False, "netlists do not match"),
    ("", False, "netgen wrote no final result")])
def test_netgen_verdict_has_every_term(report, ok, reason):
    """netgen reports of NAND2_1 against edited CDLs (tests/fixtures/netgen): clean; MP1 W 0.94
    -> 1.04 (a unique match with a property error); an extra port C; MN1's gate A -> B."""
    text = (ROOT / "tests" / "fixtures" / "netgen" / report).read_text() if report else ""
    v = lvs.netgen_verdict(text)
    assert v.ok is ok and v.reason.startswith(reason), v


# --- the copies: built GDS and hand CDL of each cell, kit DRC on the GDS copies --------------

@pytest.fixture(scope="module")
def copies():
    """Once per session: each cell's GDS copied and checked by the kit DRC (a tapless cell
    between two tap cells, as the build checks it)."""
    def make(folder):
        where = {}
        for c in CELLS:
            src = BUILD / "cells" / c / f"{c}.gds"
            if not src.exists():
                raise FileNotFoundError(f"{src.relative_to(ROOT)} missing: run `make cells` first")
            where[c] = shutil.copyfile(src, folder / f"{c}.gds")
        gds_of = lambda n: where.get(n) or build.gds(n)         # the tap cells: the build's
        top, placements, _ = build.sheets(CELLS, False, 1, gds_of)[0]
        sheet = array.place(placements, gds_of, top, folder / "drc" / f"{top}.gds")
        found = drc.run_items(sheet, top, folder / "drc")
        return {"gds": {c: str(p) for c, p in where.items()}, "drc": [list(f) for f in found]}
    value, _ = once_per_session("lvs_damage_copies", make)
    return value


def test_copies_are_drc_clean(copies):
    """The damages below are in the CDL only: the layout copies pass the kit DRC."""
    assert copies["drc"] == [], f"kit DRC on the GDS copies: {copies['drc'][:5]}"
    print(f"kit DRC on the GDS copies of {', '.join(CELLS)}: 0 violations")


def _run(copies, cell, cdl_text, tmp_path):
    tmp_path.mkdir(parents=True, exist_ok=True)
    cdl = tmp_path / f"{cell}.cdl"
    cdl.write_text(cdl_text)
    return {v.path: v for v in lvs.check(cell, cdl, copies["gds"][cell], tmp_path / "lvs")}


def _report(what, got, want):
    """Assert each path's verdict; print the catch (or the control's pass)."""
    wrong = [f"{p}: want {'match' if want[p] else 'MISMATCH'}, got {got[p]}" for p in PATHS
             if got[p].ok != want[p]]
    assert not wrong, f"{what}: " + "; ".join(wrong)
    failed = [got[p] for p in PATHS if not got[p].ok]
    passed = ", ".join(p for p in PATHS if got[p].ok)
    if failed:
        print(f"CAUGHT: {what} -> " + "; ".join(f"{v.path} ({v.reason})" for v in failed)
              + (f"; passed by {passed}" if passed else ""))
    else:
        print(f"CONTROL: {what} -> every LVS path matches")


# --- device W or L just past each path's tolerance --------------------------------------------

# (name, relative change as a function of netgen's tolerance, expected verdicts)
SIZES = [("past KLayout", lambda tol: 1.05 * KLAYOUT_REL, {"kit KLayout deck": False, "Magic + netgen": True}),
         ("inside KLayout", lambda tol: 0.95 * KLAYOUT_REL, {"kit KLayout deck": True, "Magic + netgen": True}),
         ("inside netgen", lambda tol: 0.95 * tol, {"kit KLayout deck": False, "Magic + netgen": True}),
         ("past netgen", lambda tol: 1.05 * tol, {"kit KLayout deck": False, "Magic + netgen": False})]
CASES = [(c, p, s, k) for c in SIZE_CELLS for p in ("W", "L") for s in (+1, -1) for k in range(len(SIZES))]


def resized(text: str, param: str, rel: float) -> tuple[str, str]:
    """The CDL with its first device's W or L changed so that |new - old| / mean = |rel|."""
    lines = text.splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines) if l[:1] in "Mm")
    m = re.search(rf"\b{param}=([\d.]+)u", lines[i])
    old = float(m.group(1))
    new = old * (1 + rel / 2) / (1 - rel / 2)
    lines[i] = lines[i][:m.start(1)] + f"{new:.12g}" + lines[i][m.end(1):]
    return "".join(lines), f"{lines[i].split()[0]} {param} {old:g} -> {new:.12g} µm"


@pytest.mark.parametrize("cell, param, side, k", CASES,
                         ids=[f"{c}-{p}{'+' if s > 0 else '-'}-{SIZES[k][0].replace(' ', '_')}"
                              for c, p, s, k in CASES])
def test_device_size_damage(copies, tmp_path, cell, param, side, k):
    name, rel, want = SIZES[k]
    tol = netgen_tolerance()[param.lower()]
    text, change = resized((ROOT / "cells" / cell / f"{cell}.cdl").read_text(), param, side * rel(tol))
    got = _run(copies, cell, text, tmp_path)
    _report(f"{cell} {change} ({name}: netgen {tol:.0%}, KLayout {KLAYOUT_REL:g})", got,
            {**want, "port order": True})


# --- two ports swapped in the .subckt line ------------------------------------------------------

@pytest.mark.parametrize("patch", SWAPS, ids=[p.stem for p in SWAPS])
def test_port_swap_damage(copies, tmp_path, patch):
    cell = patches.target(patch).split("/")[1]
    got = _run(copies, cell, patches.apply(patch, tmp_path / "cdl").read_text(), tmp_path)
    _report(f"{patch.stem} ({patch.read_text().splitlines()[0].split(': ', 1)[1]})", got,
            {"kit KLayout deck": True, "Magic + netgen": True, "port order": False})


def test_clean_copies_match(copies, tmp_path):
    """Control: every cell's copy with its unchanged CDL matches on every path."""
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda c: (c, _run(copies, c, (ROOT / "cells" / c / f"{c}.cdl").read_text(),
                                                tmp_path / c)), CELLS))
    for c, got in runs:
        _report(f"{c} unchanged", got, dict.fromkeys(PATHS, True))


# --- the user's command ---------------------------------------------------------------------

def test_command_exit_status(copies, tmp_path, capsys):
    """0 when every path matches, 1 on a mismatch (each verdict printed with its reason)."""
    gds = copies["gds"]["NAND2_1"]
    clean = ["NAND2_1", "--cdl", str(ROOT / "cells/NAND2_1/NAND2_1.cdl"), "--gds", gds]
    assert lvs.main(clean + ["--run-dir", str(tmp_path / "clean")]) == 0
    bad = patches.apply(patches.CASES / "lvs_damage/ports_A_B_NAND2_1.patch", tmp_path / "cdl")
    assert lvs.main(["NAND2_1", "--cdl", str(bad), "--gds", gds, "--run-dir", str(tmp_path / "bad")]) == 1
    out = capsys.readouterr().out
    assert "port order: MISMATCH (layout Y A B VDD VSS vs schematic Y B A VDD VSS)" in out
    assert out.count("kit KLayout deck: match") == 2 and "LVS NAND2_1: FAILED" in out


def test_command_bad_input(tmp_path, capsys):
    """Exit 2 with a message naming the cell or file, before any tool runs."""
    other = tmp_path / "other.cdl"
    other.write_text(".SUBCKT INV_1 Y A VDD VSS\n.ENDS\n")
    cdl = str(ROOT / "cells/NAND2_1/NAND2_1.cdl")
    for args, msg in [(["NOKIT_CELL", "--cdl", cdl], "unknown cell NOKIT_CELL"),
                      (["NAND2_1", "--cdl", str(tmp_path / "none.cdl")], "none.cdl does not exist"),
                      (["NAND2_1", "--cdl", cdl, "--gds", str(tmp_path / "none.gds")], "none.gds does not exist"),
                      (["NAND2_1", "--cdl", str(other), "--run-dir", str(tmp_path / "r")],
                       f"{other}: no .SUBCKT NAND2_1")]:
        assert lvs.main(args) == 2, args
        assert msg in capsys.readouterr().err, args
