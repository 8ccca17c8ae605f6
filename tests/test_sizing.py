"""The sizing study's worst values (prawl/sizing.py, reports/sizing.md; not run in CI): made-up
measurements in both orders, no simulation."""
import pytest

from prawl import sizing


@pytest.mark.parametrize("order", [1, -1])
def test_arc_summary_takes_the_worst_arc(order):
    """NAND2 (two arcs, both inverting): each summary column is the larger of the two arcs,
    the larger in arc A for some columns and in arc B for others, the arcs in either order
    (a least would report the other arc's value)."""
    cell = sizing.c_nand2("NAND2_T", 1.0, 1.0, 2.0)
    arcs = sizing.arcs_of(cell)
    assert [a[0] for a in arcs] == ["A", "B"]
    vals = [{"dr": 10, "df": 40, "tr": 15, "tf": 60, "sr": 30, "sf": 20},
            {"dr": 30, "df": 20, "tr": 45, "tf": 25, "sr": 10, "sf": 50}][::order]
    res = {f"{k}{i}": v * 1e-12 for i, d in enumerate(vals) for k, v in d.items()}
    s = sizing.summarize_arcs(cell, res, "tt")
    # an inverting arc: a pin rise gives the output fall (df -> tplh, dr -> tphl)
    assert (s["tplh"], s["tphl"]) == pytest.approx((40, 30))
    assert (s["tslh"], s["tshl"]) == pytest.approx((60, 45))
    assert (s["slew_r"], s["slew_f"]) == pytest.approx((30, 50))


@pytest.mark.parametrize("want", ["n", "p"])
def test_gate_columns_are_the_larger_finger_count(want):
    """An inverter's columns: the N or P device's finger count, whichever is larger (one
    device three fingers wide, the other at the minimum width, which cannot be split)."""
    wide, narrow = 3 * (sizing.NMAX if want == "n" else sizing.PMAX), sizing.WMIN
    cell = sizing.c_inv("INV_T", *((wide, narrow) if want == "n" else (narrow, wide)))
    f = cell.fingers()
    n, p = sum(d.kind == "n" for d in f), sum(d.kind == "p" for d in f)
    assert (n > p) == (want == "n") and cell.columns() == max(n, p) and n != p
