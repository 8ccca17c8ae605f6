"""The R+C netlist the build extracts keeps every capacitor of a C-only extraction (couplings
included) on Magic's resistor network, and is the same text every time: Magic numbers a net's
sub-nodes in hash order, and kept numbers (timber/char) and the committed Liberty rest on it."""
import hashlib
import shutil

import pytest

from prawl import BUILD
from prawl.layout.cell import all_cells, run_magic
from prawl.layout.extract import (CAP_ABS, CAP_REL, RES, _rename_subnodes, coupling_problems,
                                  extract, net_caps)

SUPPLIES = {"VDD", "VSS"}

# Magic writes the same branch of DCK1 as .t0 in one run and .t1 in the next
RUN_A = """X1 Q.t0 DCK1.t0 VSS.t0 VSS sg13_hv_nmos w=0.35u l=0.45u
X2 Q.t1 DCK1.t1 VDD.t0 VDD sg13_hv_pmos w=0.5u l=0.4u
R1 DCK1 DCK1.t0 38
R2 DCK1 DCK1.t1 17
C1 DCK1.t0 VSS 0.367f"""
RUN_B = RUN_A.replace("DCK1.t0", "@").replace("DCK1.t1", "DCK1.t0").replace("@", "DCK1.t1")


def test_subnode_numbering_does_not_depend_on_magic():
    a, b = _rename_subnodes(RUN_A.splitlines()), _rename_subnodes(RUN_B.splitlines())
    assert RUN_A != RUN_B and a == b


def test_a_changed_parasitic_still_shows():
    changed = RUN_B.replace(" 17", " 18")
    assert _rename_subnodes(changed.splitlines()) != _rename_subnodes(RUN_A.splitlines())


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["TBFF2_1", "TBFF3_1", "TBLAT_1"])
def test_extraction_repeats_byte_for_byte(cell, tmp_path):
    built = BUILD / "cells" / cell / f"{cell}_pex.spice"
    assert built.exists(), "run make first"
    digests = set()
    for i in range(6):                       # the old numbering gave 3 variants in 12 runs
        d = tmp_path / str(i)
        shutil.copytree(BUILD / "cells" / cell, d, ignore=shutil.ignore_patterns("*.ext", "*.spice"))
        digests.add(hashlib.sha256(extract(cell, d, "pex").read_bytes()).hexdigest())
    assert digests == {hashlib.sha256(built.read_bytes()).hexdigest()}


def _files(cell):
    d = BUILD / "cells" / cell
    assert (d / f"{cell}_pex.spice").exists(), "run make first"
    return [(d / f"{cell}_{m}.spice").read_text() for m in ("pex", "cap")]


@pytest.mark.slow
@pytest.mark.parametrize("cell", all_cells())
def test_every_cell_keeps_its_couplings(cell):
    """Per pair of nets and per net's total, the R+C netlist holds the C-only capacitance."""
    pex, cap = _files(cell)
    assert coupling_problems(net_caps(pex), net_caps(cap)) == []


@pytest.mark.slow
def test_extresist_capacitors_fail_the_check(tmp_path):
    """Magic's extresist moves every coupling to the substrate: its DFFR_1 netlist (the one the
    project used before) keeps no signal-to-signal coupling, and the check says so."""
    shutil.copy(BUILD / "cells" / "DFFR_1" / "DFFR_1.mag", tmp_path)
    (tmp_path / "old.tcl").write_text(RES.format(name="DFFR_1"))      # as extresist writes it
    run_magic(tmp_path / "old.tcl", tmp_path, tmp_path / "old.log")
    old = net_caps((tmp_path / "DFFR_1_pex.spice").read_text())
    ref = net_caps(_files("DFFR_1")[1])
    signal = lambda caps: {k for k, v in caps.items() if not SUPPLIES & set(k)}
    assert len(signal(ref)) >= 30 and not signal(old) & signal(ref)
    bad = coupling_problems(old, ref)
    assert any(p.startswith("C CLK-a_") for p in bad) and any(p.startswith("total C of") for p in bad)


REF = {("A", "B"): 1.0, ("A", "VSS"): 2.0, ("B", "VSS"): 0.5, ("A", "C"): 0.001}


def _scaled(key, f):
    return {k: v * f if k == key else v for k, v in REF.items()}


@pytest.mark.parametrize("key", sorted(REF))
@pytest.mark.parametrize("side", [1, -1])
def test_one_pair_just_past_the_tolerance_fails(key, side):
    """One pair of nets off by just over CAP_REL + CAP_ABS, the others exact: that pair and the
    totals of its two nets are named, nothing else; just inside, nothing."""
    limit = CAP_REL + CAP_ABS / REF[key]
    bad = coupling_problems(_scaled(key, 1 + side * 1.01 * limit), REF)
    assert [p.split()[1] for p in bad if p.startswith("C ")] == ["-".join(key)]
    assert coupling_problems(_scaled(key, 1 + side * 0.99 * limit), REF) == []


def test_a_coupling_moved_to_the_substrate_fails():
    """A-B written as A-VSS and B-VSS: A's and B's totals agree, the pairs do not."""
    moved = dict(REF)
    c = moved.pop(("A", "B"))
    moved[("A", "VSS")] += c
    moved[("B", "VSS")] += c
    bad = coupling_problems(moved, REF)
    assert "C A-B 0 fF, C-only 1 fF" in bad
    assert not any(p.startswith(("total C of A ", "total C of B ")) for p in bad)


def test_a_capacitor_added_or_dropped_fails():
    assert coupling_problems({**REF, ("B", "C"): 0.01}, REF)
    assert coupling_problems({k: v for k, v in REF.items() if k != ("A", "C")}, REF)


@pytest.mark.parametrize("side", [1, -1])
def test_a_total_alone_past_the_tolerance_fails(side):
    """Every pair of A just inside its own tolerance, all the same way (above, then below the
    C-only values): no pair is named, A's total alone is."""
    near = {k: v * (1 + side * 0.99 * (CAP_REL + CAP_ABS / v)) if "A" in k else v for k, v in REF.items()}
    bad = coupling_problems(near, REF)
    assert len(bad) == 1 and bad[0].startswith("total C of A "), bad
