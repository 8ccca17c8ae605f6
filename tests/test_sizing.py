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


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_within_takes_the_least_key_near_the_least_value(order):
    """The smallest stage (or beta) within 3 % of the fastest, keys in either order: the
    fastest is 2.0 (key 3), 2.05 (key 1.5) is within 3 %, 2.07 (key 1) is not; frac 0 gives
    the fastest's key (a greatest would give 3 and 3.5)."""
    items = [(1.0, 2.07), (1.5, 2.05), (3.0, 2.0), (3.5, 2.3)][::order]
    values = dict(items)
    assert sizing.smallest_within(values, 0.03) == 1.5
    assert sizing.smallest_within(values, 0.0) == 3.0


@pytest.mark.parametrize("order", [1, -1])
def test_slower_and_stack_factor_take_the_worse_corner(order):
    per = dict([("tt", 1.61), ("ss", 1.87)][::order])
    assert sizing.slower(per) == 1.87 and sizing.stack_factor(per) == 1.85
    assert sizing.slower({"tslh": 40.0, "tshl": 55.0, "x": 99.0}, *["tslh", "tshl"][::order]) == 55.0


def test_clock_mismatch_is_the_worse_corner_each():
    """Skew and slew mismatch each the worse corner's: the skew worse in tt, the slew mismatch
    worse in ss, the corners given in either order."""
    tt = {"tplh": 100.0, "tphl": 110.0, "slew_r": 50.0, "slew_f": 52.0}
    ss = {"tplh": 150.0, "tphl": 154.0, "slew_r": 70.0, "slew_f": 77.0}
    assert sizing.mismatch(tt, ss) == sizing.mismatch(ss, tt) == (10.0, 7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_clock_choice_is_the_least_mismatch_near_the_fastest(order):
    """Configurations (mismatch, delay): the fastest 100, 104 within 5 %, 106 not; the least
    mismatch among the first two wins (not the fastest, not the overall least mismatch)."""
    ck = dict([("a", (5.0, 100.0)), ("b", (2.0, 104.0)), ("c", (0.5, 106.0))][::order])
    assert sizing.clock_choice(ck, 0.05) == "b"


@pytest.mark.parametrize("kn, kp, beta, want", [(2.0, 1.0, 1.5, 0.65), (1.2, 1.6, 1.5, 2.14 / 2.4)])
def test_unit_fit_is_the_tighter_of_the_two_stacks(kn, kp, beta, want):
    """The NMOS stack binds in one case, the PMOS stack in the other (a greatest would take
    the looser)."""
    assert sizing.unit_fit(kn, kp, beta) == pytest.approx(want)
