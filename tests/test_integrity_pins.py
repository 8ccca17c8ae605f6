"""CI check 6/7 (issue 7): every LEF pin shape lies on same-net metal of the cell's GDS."""
import pytest

from prawl import BUILD
from prawl.verify import pins

pytestmark = pytest.mark.slow           # needs the cells built by `make`
CELLS = sorted(p.name for p in (BUILD / "cells").glob("*") if (p / f"{p.name}.lef").exists()) \
    if (BUILD / "cells").exists() else []


def test_cells_are_built():
    assert CELLS, "no built cells under build/cells: run `make` first"


@pytest.mark.parametrize("name", CELLS)
def test_lef_pins_on_layout(name):
    problems = pins.check_built(name)
    assert not problems, "\n".join(map(str, problems))
