"""The abstract LEF view of the Metal3 cells (prawl/layout/lef.py `abstract`): it must keep
every routing shape either as a pin or as a blockage (else the router may short into it), offer
only real pin metal, and leave the Metal1-only pins reachable."""
import pytest

from prawl import BUILD
from prawl.layout import lef
from prawl.verify import pins

pytestmark = pytest.mark.slow           # needs the cells built by `make`
CELLS = ["TBFF2_1", "TBFF3_1", "TBLAT_1"]


def views(name):
    full = lef.clean_macro((BUILD / "cells" / name / f"{name}.lef").read_text())
    return full, lef.abstract(full)


def region(shapes):
    return lef._region(shapes)


@pytest.mark.parametrize("name", CELLS)
def test_abstract_keeps_every_shape(name):
    full, abst = views(name)
    fp, fo = lef._parse(full)
    ap, ao = lef._parse(abst)
    for layer in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        before = region([r for p in fp.values() for r in p.get(layer, [])] + fo.get(layer, []))
        after = region([r for p in ap.values() for r in p.get(layer, [])] + ao.get(layer, []))
        assert (before - after).is_empty(), f"{name} {layer}: shapes dropped from the abstract view"


@pytest.mark.parametrize("name", CELLS)
def test_abstract_pins_are_real_and_reachable(name, tmp_path):
    full, abst = views(name)
    f = tmp_path / f"{name}.lef"
    f.write_text(abst)
    assert pins.check_built(name, lef=f) == []
    ap, ao = lef._parse(abst)
    m1_obs = region(ao["Metal1"])
    for pin, layers in ap.items():
        if pin in ("VDD", "VSS"):
            continue
        assert len(layers) == 1, f"{pin}: one port layer"
        if "Metal1" in layers:          # a Metal1-only pin sits in a window of the blanket
            assert (region(layers["Metal1"]) & m1_obs).is_empty(), f"{pin} under the Metal1 blockage"


def test_abstract_has_few_shapes():
    full, abst = views("TBFF2_1")
    assert abst.count("RECT") < 0.5 * full.count("RECT")
