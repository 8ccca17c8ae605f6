"""The R+C netlist the build extracts is the same text every time: Magic numbers a net's
sub-nodes in hash order, and kept numbers (timber/char) and the committed Liberty rest on it."""
import hashlib
import shutil

import pytest

from prawl import BUILD
from prawl.layout.extract import _rename_subnodes, extract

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
