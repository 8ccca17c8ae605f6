"""CI check 6 (issue 7): a KLayout XOR of Activ, GatPoly and Metal1 finds no PRAWL cell equal to
a kit sg13g2_stdcell cell (origins aligned; the kit GDS is read in place)."""
import pytest

from prawl import BUILD
from prawl.verify import kitxor

pytestmark = pytest.mark.slow           # needs the cells built by `make`


def test_no_cell_equals_a_kit_cell():
    ours = kitxor.built_cells(BUILD)
    assert ours, "no built cells under build/cells: run `make` first"
    rows = kitxor.compare(ours)
    o, k, a = rows[0]
    print(f"closest pair {o} vs {k}: XOR {sum(a.values()):.3f} µm² {a}")
    assert not kitxor.equal(rows), f"PRAWL cell equal to a kit cell: {kitxor.equal(rows)}"


def test_xor_catches_a_kit_cell():
    """The check must be able to fail: a kit cell (read in place) offered as ours is flagged."""
    kit = kitxor.kit_regions()
    rows = kitxor.compare({"AS_OURS": kit["sg13g2_nand2_1"]})
    assert ("AS_OURS", "sg13g2_nand2_1") in kitxor.equal(rows)
    print("CAUGHT: kit cell sg13g2_nand2_1 offered as a PRAWL cell -> kit XOR (area 0)")


@pytest.mark.parametrize("order", [0, 1])
def test_closest_pair_is_the_least_xor_in_either_order(monkeypatch, order):
    """compare sorts by total XOR area and report gives each cell its closest kit cell: made-up
    areas, the closest kit cell offered first and then last (a greatest would name kit_far)."""
    kit = {"kit_near": 1.0, "kit_far": 5.0}
    if order:
        kit = dict(reversed(kit.items()))
    monkeypatch.setattr(kitxor, "kit_regions", lambda: kit)
    monkeypatch.setattr(kitxor, "xor_areas", lambda a, b: {"Activ": abs(a - b), "GatPoly": 0.0, "Metal1": 0.0})
    rows = kitxor.compare({"OURS_A": 1.5, "OURS_B": 4.0})
    assert [(o, k) for o, k, _ in rows][0] == ("OURS_A", "kit_near")
    text = kitxor.report(rows, 2, 2)
    assert "| OURS_A | kit_near |" in text and "| OURS_B | kit_far |" in text
    assert "Closest pair: OURS_A vs kit_near" in text


@pytest.mark.parametrize("odd", ["Activ", "GatPoly", "Metal1"])
def test_a_pair_equal_on_two_layers_is_not_equal(odd):
    """Made-up XOR areas: a pair differing only on one layer (each layer in turn, by 1e-6 µm²)
    is no equal pair; among such pairs, the one equal on all three is the only one named."""
    rows = [("OURS", "kit_a", {"Activ": 0.0, "GatPoly": 0.0, "Metal1": 0.0, odd: 1e-6}),
            ("OURS", "kit_b", {"Activ": 0.0, "GatPoly": 0.0, "Metal1": 0.0})]
    assert kitxor.equal(rows) == [("OURS", "kit_b")]
