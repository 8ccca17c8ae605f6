"""A TIMBER tap's load is the group's state: a tap that clocks the selected masters draws several
times its deselected charge, and OpenSTA times the generator's CLK -> DCKj arc at the sum of the
group's tap capacitances (the greatest of each pin's range on late paths, the least on early).

Case c-04 (../shared/cases/c-04): the same group at select level 0 and a falling D that arrives
after the capturing CLK edge, later than the extracted group takes it; OpenSTA must call each
row's setup VIOLATED (the early tap: the least of each DCK1's range).
Case c-07 (../shared/cases/c-07): DCKGEN2C2_1 driving eight TBFF2_1, all at select level 1, and a
short path into e0/D launched by the same CLK edge.  On the extracted group that data is taken in
the current cycle; OpenSTA with the released Liberty must call each row's hold VIOLATED.  And the
released tap capacitances must not lie below what the pin draws in the case's states (ngspice on
the extracted cell, this file's own bench: charge from the tap's source over a 0.4 ns edge / VDD).
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from prawl import ROOT
from prawl.liberty import Lib
from prawl.verify.libcheck.benches import CAP_SLEW, FAST, Drive, Thresholds, window
from prawl.verify.libcheck.read import read
from prawl.verify.libcheck.sim import Bench
from prawl.views import OUT

CASES = ROOT.parent / "shared" / "cases"
C04, C07 = CASES / "c-04", CASES / "c-07"
LIBS = {c: OUT / "lib" / f for c, f in (("tt", "prawl_tt_3p30V_27C.lib"), ("ss", "prawl_ss_3p00V_125C.lib"),
                                        ("ff", "prawl_ff_3p60V_m40C.lib"))}
# case c-07's rows: (corner, rising D ns after CLK); each must be VIOLATED
C07_ROWS = [("tt", 3.40), ("tt", 3.60), ("ss", 5.60), ("ss", 6.00)]
# case c-07's capacitance states: (cell, tap, the other inputs), the taps not named low
C07_STATES = [("TBFF2_1", "DCK2", {"CLK": 1, "D": 0, "S1": 1, "S2": 0}),
              ("TBFF3_1", "DCK2", {"CLK": 1, "D": 0, "S1": 1, "S2": 0}),
              ("TBFF3_1", "DCK3", {"CLK": 1, "D": 0, "S1": 1, "S2": 1})]


# case c-04's rows: (corner, falling D ns after the capturing CLK edge); each must be VIOLATED
C04_ROWS = [("tt", 1.95), ("tt", 2.00), ("ss", 3.12), ("ss", 3.30)]
# (case, its .sdc, the variable it sets, the check's report line)
RUNS = {"c-04": (C04, "late_fall.sdc", "LATENESS", "report_checks -path_delay max -fall_to [get_pins e0/D]"),
        "c-07": (C07, "short_rise.sdc", "ARRIVAL", "report_checks -path_delay min -rise_to [get_pins e0/D]")}


def case_file(folder: Path, name: str) -> Path:
    p = folder / name
    assert p.is_file(), f"case {folder.name} is missing: {p} (../shared must lie beside the clone)"
    return p


def sta_slack(case: str, lib: Path, value: float, tmp_path: Path) -> float:
    """OpenSTA's slack at e0/D for a case's lines (its README) at one lateness or arrival."""
    folder, sdc, var, report = RUNS[case]
    tcl = tmp_path / f"{case}.tcl"
    tcl.write_text("\n".join([f"read_liberty {lib}", f"read_verilog {case_file(folder, 'group_tbff2_c2.v')}",
                              "link_design grp", f"set {var} {value}", f"read_sdc {case_file(folder, sdc)}",
                              f"{report} -digits 4"]) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    m = re.search(r"^\s*([-0-9.]+)\s+slack \((MET|VIOLATED)\)", p.stdout, re.M)
    assert p.returncode == 0 and m, f"OpenSTA gave no slack for case {case}:\n{p.stdout}{p.stderr}"
    return float(m.group(1))


@pytest.mark.parametrize("corner,lateness", C04_ROWS)
def test_case_c04_late_fall_is_a_setup_violation(corner, lateness, tmp_path):
    assert sta_slack("c-04", LIBS[corner], lateness, tmp_path) <= 0


@pytest.mark.parametrize("corner,arrival", C07_ROWS)
def test_case_c07_short_path_is_a_hold_violation(corner, arrival, tmp_path):
    assert sta_slack("c-07", LIBS[corner], arrival, tmp_path) < 0


@pytest.mark.parametrize("case", list(RUNS))
def test_case_sta_fails_without_its_liberty(case, tmp_path):
    with pytest.raises(AssertionError, match="no slack"):
        sta_slack(case, tmp_path / "missing.lib", 2.0, tmp_path)


def drawn(cell: str, tap: str, others: dict, corner: str, work: Path) -> dict:
    """Charge from the tap's source / VDD (pF) over a CAP_SLEW rising, then falling edge, the
    element cleared, then CLK raised with D low (Q = 0), the other inputs as given."""
    lib = read(LIBS[corner])
    c = lib.cells[cell]
    r = Thresholds(lib).ramp(CAP_SLEW)
    W = window(r, 0.002)
    init = {p: 0 for p in c.inputs()}
    init.update({k: v for k, v in others.items() if k != "CLK"})
    dr = Drive(init)                                   # RESET_B low from 0: the clear
    dr.edge("RESET_B", 0.3, FAST, 1)
    dr.edge("CLK", 0.8, FAST, others.get("CLK", 0))
    t1 = 2.0 + r / 2
    dr.edge(tap, t1, r, 1)
    dr.edge(tap, t1 + W, r, 0)
    b = Bench(cell, corner, loads={o: 0.002 for o in c.outputs()})
    dr.on(b)
    w = b.transient(t1 + 2 * W, work, f"{cell}_{tap}_{corner}", [tap])
    src = f"i(vin_{tap})"
    return {"rise": abs(w.integral(src, t1 - r / 2, t1 + W - r / 2)) / b.vdd * 1e12,
            "fall": abs(w.integral(src, t1 + W - r / 2, t1 + 2 * W)) / b.vdd * 1e12}


def below(lib: Lib, cell: str, tap: str, q: dict) -> list[str]:
    """Each capacitance the Liberty states for the tap (the single values and the greatest of
    a range) that lies below the charge drawn, per edge."""
    bad = []
    for edge in ("rise", "fall"):
        stated = {"capacitance": float(lib.pin(cell, tap)["attrs"]["capacitance"]),
                  f"{edge}_capacitance": lib.cap(cell, tap, edge),
                  f"greatest of {edge}_capacitance_range": lib.cap(cell, tap, edge, "greatest")}
        bad += [f"{cell} {tap} {k} {v * 1e3:.3f} fF < {q[edge] * 1e3:.3f} fF drawn ({edge})"
                for k, v in stated.items() if v < q[edge]]
    return bad


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    work = tmp_path_factory.mktemp("c07_caps")
    return {(cell, tap, corner): drawn(cell, tap, others, corner, work)
            for corner in LIBS for cell, tap, others in C07_STATES}


@pytest.mark.parametrize("corner", list(LIBS))
def test_case_c07_tap_capacitance_not_below_the_selected_charge(charges, corner):
    lib = Lib(LIBS[corner])
    bad = [b for cell, tap, _ in C07_STATES for b in below(lib, cell, tap, charges[(cell, tap, corner)])]
    assert bad == []


def test_case_c07_selected_charge_is_the_heavy_one(charges):
    """The case's states are the heavy ones (a bench that lost the select would measure the
    deselected 1.7-6.4 fF and prove nothing): at tt each tap draws more than 15 fF."""
    assert all(charges[(cell, tap, "tt")]["rise"] > 15e-3 for cell, tap, _ in C07_STATES)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_case_c07_capacitance_just_below_the_charge_fails(charges, edge, tmp_path):
    """Planted: one tap's stated values at 0.99 x the charge it draws, at one corner and edge,
    the rest as released: exactly that tap is named."""
    cell, tap, _ = C07_STATES[0]
    q = charges[(cell, tap, "ss")][edge]
    text = LIBS["ss"].read_text()
    i = text.index(f"cell ({cell})")
    j = text.index(f"pin ({tap})", i)
    k = text.index("}", j)
    v = f"{0.99 * q:.6g}"
    block = re.sub(rf"(\b{edge}_capacitance : )[0-9.eE+-]+;", rf"\g<1>{v};", text[j:k])
    block = re.sub(rf"({edge}_capacitance_range \([0-9.eE+-]+, )[0-9.eE+-]+\)", rf"\g<1>{v})", block)
    bad_lib = tmp_path / "ss.lib"
    bad_lib.write_text(text[:j] + block + text[k:])
    lib = Lib(bad_lib)
    got = [b for c, t, _ in C07_STATES for b in below(lib, c, t, charges[(c, t, "ss")])]
    assert got and all(b.startswith(f"{cell} {tap} ") and f"({edge})" in b for b in got), got
