"""The characterisation conventions a Liberty reader relies on, each held against a bench of its
own (its own deck text, stimulus and measurement; only the ngspice runner and the extracted
netlist are shared with the characteriser):

- hold (and setup) rise_constraint is for the constrained pin (D) rising;
- a pin capacitance covers the state that loads the pin most (an open latch's D);
- the clear arc covers the clock state that clears slowest;
- leakage comes from operating points without shunts;
- internal energy is integrated until the supply has settled, is never negative, and does not
  differs from a bench that integrates far past settling.
"""
import re

import pytest

import libdamage as D
from prawl import func, spice
from prawl.char import comb
from prawl.char.bench import CharError, load_index, netlist
from prawl.cdl import parse
from prawl.layout.cell import CELLS
from prawl.liberty import Lib, kids, nums
from prawl.views import OUT

pytestmark = pytest.mark.slow
LIBS = {c: Lib(OUT / "lib" / f"{spice.corners()[c]['name']}.lib") for c in ("tt", "ss", "ff")}
SLEW = 0.1                      # ns, 20-80 %: the constraint tables' first index
RAMP = SLEW / 0.6               # applied 0-100 % ramp


def simulate(cell, corner, waves, loads, tstop, meas, work, name, allow_failed=False):
    """One transient of the extracted cell: waves = {pin: [(t ns, level 0/1), ...]}, loads =
    {pin: pF}, meas = ['.meas tran ...' lines]; returns {measure: value (None: never crossed,
    where allowed)}."""
    vdd = spice.corners()[corner]["vdd"]
    pins = parse(CELLS / cell / f"{cell}.cdl").pins
    lines = [f"* {name}", spice.corner_header(corner), f".include {netlist(cell)}",
             ".options reltol=1e-4 method=gear", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for pin, w in waves.items():
        pts = " ".join(f"{t:.6g}n {lvl * vdd:.6g}" for t, lvl in w)
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({pts})")
    lines += [f"cload_{p.lower()} {p.lower()} 0 {c}p" for p, c in loads.items()]
    lines += [f"x0 {' '.join(p.lower() for p in pins)} {cell}", f".tran 2p {tstop}n"]
    lines += [m.format(half=vdd / 2, vdd=vdd) for m in meas] + [".end"]
    return spice.run("\n".join(lines) + "\n", work, name, allow_failed=allow_failed)


def edge(t, frm, to, ramp=RAMP):
    return [(t - ramp / 2, frm), (t + ramp / 2, to)]


# --- hold: named by D's edge --------------------------------------------------------------
TE = 4.0        # ns: the capturing (flip-flop) or closing (latch) clock edge
MARGIN = 0.015  # ns beyond the sweep's 4.6 ps resolution


def hold_point(cell, d_edge, x, work, name):
    """D moves (d_edge 'rise' or 'fall') x ns after the clock edge at TE; the old D must stay.
    Returns (old value kept, clock-to-Q in ns or None for the latch)."""
    ff = cell == "DFFR_1"
    old = 0 if d_edge == "rise" else 1
    end = TE + 3.0
    if ff:      # Q = 1 - old before TE (reset, then a capture), D = old at TE
        clk = [(0, 0)] + (edge(1.0, 0, 1) + edge(2.0, 1, 0) if old == 0 else []) + edge(TE, 0, 1)
        d = [(0, 1)] + (edge(2.5, 1, 0) if old == 0 else []) + edge(TE + x, old, 1 - old)
        waves = {"CLK": clk, "D": d, "RESET_B": [(0, 0)] + edge(0.5, 0, 1)}
        meas = [f".meas tran q find v(q) at={end}n",
                f".meas tran cq trig at={TE}n targ v(q) val={{half}} {'fall' if old == 0 else 'rise'}=1"]
    else:       # the latch open with D = old, closing at TE
        waves = {"GATE": [(0, 1)] + edge(TE, 1, 0), "D": [(0, old)] + edge(TE + x, old, 1 - old)}
        meas = [f".meas tran q find v(q) at={end}n"]
    r = simulate(cell, "tt", waves, {"Q": 0.002}, end + 0.1, meas, work, name, allow_failed=True)
    vdd = spice.corners()["tt"]["vdd"]
    if ff and r["cq"] is None:                   # Q never moved: the new D was taken
        return False, None
    return (r["q"] > vdd / 2) == bool(old), (r["cq"] * 1e9 if ff else None)


def hold_agrees(cell, d_edge, value, work):
    """The bench passes at value + MARGIN and fails at value - MARGIN (wrong Q, or clock-to-Q
    more than 10 % later than with D far away: the Liberty header's criterion)."""
    ok_far, ref = hold_point(cell, d_edge, 2.0, work, f"{cell}_{d_edge}_ref")
    def passes(x, tag):
        return hold_passes(*hold_point(cell, d_edge, x, work, f"{cell}_{d_edge}_{tag}"), ref)
    return ok_far and passes(value + MARGIN, "after") and not passes(value - MARGIN, "before")


def hold_passes(kept: bool, cq, ref) -> bool:
    """A hold point passes when the old value is kept and (a flip-flop) clock-to-Q is at most
    10 % later than with D far away (the Liberty header's criterion)."""
    return kept and (ref is None or cq <= 1.1 * ref)


@pytest.mark.parametrize("kept, cq, ok", [(True, 1.1 * 0.999, True), (True, 1.1 * 1.001, False),
                                          (False, 1.0, False), (True, None, True)])
def test_hold_point_terms_each_side(kept, cq, ok):
    """The push-out term alone just inside and just past 10 % (Q kept), the kept term alone, and
    the latch (no clock-to-Q reference) on the kept term only."""
    assert hold_passes(kept, cq, None if cq is None else 1.0) is ok


def hold_value(cell, d_edge, lib=LIBS["tt"]):
    clock = "CLK" if cell == "DFFR_1" else "GATE"
    ttype = "hold_rising" if cell == "DFFR_1" else "hold_falling"
    return lib.lookup(kids(lib.timing(cell, "D", clock, ttype), f"{d_edge}_constraint")[0], SLEW, SLEW)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("cell", ["DFFR_1", "DLATCH_1"])
def test_one_hold_edge_off_fails_alone(tmp_path, cell, side):
    """One cell's rise hold value moved 2.5 x MARGIN later or earlier than the Liberty's (the
    bench then passes before it, or fails after it), the fall value as released: the rise edge
    alone disagrees."""
    rise, fall = hold_value(cell, "rise"), hold_value(cell, "fall")
    assert not hold_agrees(cell, "rise", rise + side * 2.5 * MARGIN, tmp_path)
    assert hold_agrees(cell, "fall", fall, tmp_path)


@pytest.mark.parametrize("cell", ["DFFR_1", "DLATCH_1"])
def test_hold_is_named_by_the_data_edge(cell, tmp_path):
    """rise_constraint holds for D rising, fall_constraint for D falling; the other
    convention (named by the value captured) puts each number on the wrong edge and fails."""
    rise, fall = hold_value(cell, "rise"), hold_value(cell, "fall")
    assert abs(rise - fall) > 2 * MARGIN, "the two edges too close to tell a swap"
    assert hold_agrees(cell, "rise", rise, tmp_path) and hold_agrees(cell, "fall", fall, tmp_path)
    assert not (hold_agrees(cell, "rise", fall, tmp_path) and hold_agrees(cell, "fall", rise, tmp_path))


# --- pin capacitance: the worst state -----------------------------------------------------
def test_worst_cap_takes_the_largest_in_either_order():
    small, large = (1.0, 4.0), (3.0, 2.0)
    assert comb.worst_cap([small, large]) == comb.worst_cap([large, small]) == {"rise_cap": 3.0, "fall_cap": 4.0}


@pytest.mark.parametrize("order", [1, -1])
def test_cap_range_takes_least_and_greatest_in_either_order(order):
    """A TIMBER pin's range over its states and measures (made up): per edge the least and
    the greatest lie in different states, which come in either order."""
    caps = [(1.0, 4.0), (3.0, 0.5), (2.0, 2.0)][::order]
    assert comb.cap_range(caps) == {"rise_cap": 3.0, "fall_cap": 4.0, "rise_cap_min": 1.0, "fall_cap_min": 0.5}


@pytest.mark.parametrize("rise,fall", [(3.0, 4.0), (4.0, 3.0)])
def test_ranged_pin_states_the_greater_edge(rise, fall):
    """A ranged pin's Liberty capacitance is the greater edge's greatest, whichever edge that is;
    an unranged pin's the mean."""
    from prawl.views import pin_capacitance
    got = pin_capacitance({"rise_cap": rise, "fall_cap": fall, "rise_cap_min": 1.0, "fall_cap_min": 0.5})
    assert got["cap"] == 4.0 and got["range"] == {"rise": (1.0, rise), "fall": (0.5, fall)}
    assert pin_capacitance({"rise_cap": rise, "fall_cap": fall})["cap"] == 3.5


def test_worst_table_is_the_largest_entry_in_either_order():
    """An arc's table over its sensitising vectors (and the clear arc's over clock states) is
    the elementwise greatest: two tables each larger in some entries, in both orders."""
    a = {"delay": [[1.0, 5.0], [2.0, 2.0]], "transition": [[0.3, 0.1], [0.9, 0.2]]}
    b = {"delay": [[3.0, 4.0], [1.0, 2.5]], "transition": [[0.2, 0.4], [0.8, 0.7]]}
    want = {"delay": [[3.0, 5.0], [2.0, 2.5]], "transition": [[0.3, 0.4], [0.9, 0.7]]}
    assert comb._worst(comb._worst(None, a), b) == comb._worst(comb._worst(None, b), a) == want


@pytest.mark.parametrize("where", ["rise first", "fall last"])
def test_cycle_energy_below_zero_anywhere_is_refused(where):
    """The output cycle's energy is refused when its least entry is below 0, whether the
    negative sum sits in the first entry (from the rise table) or the last (from the fall)."""
    rise = {"energy": [[0.2, 0.3], [0.4, 0.5]]}
    fall = {"energy": [[0.1, 0.1], [0.1, 0.1]]}
    if where == "rise first":
        rise["energy"][0][0] = -0.2
    else:
        fall["energy"][1][1] = -0.6
    with pytest.raises(CharError, match="internal energy of an output cycle below 0 \\(-0.05 pJ\\)"):
        comb.cycle(rise, fall)
    r, f = comb.cycle({"energy": [[0.2, 0.3]]}, {"energy": [[-0.1, 0.1]]})
    assert r["energy"] == f["energy"] == [[0.05, 0.2]]


@pytest.fixture(scope="module")
def d_open_caps(tmp_path_factory):
    """DLATCH_1's D capacitance (pF) per edge with the latch open: its charge over a 0.4 ns
    edge / VDD (the bench's own)."""
    vdd = spice.corners()["tt"]["vdd"]
    r, t1, t2 = 0.4 / 0.6, 1.0, 4.0
    waves = {"GATE": [(0, 1)], "D": [(0, 0)] + edge(t1, 0, 1, r) + edge(t2, 1, 0, r)}
    meas = [f".meas tran qr integ i(vin_d) from={t1 - r / 2}n to={t2 - r / 2}n",
            f".meas tran qf integ i(vin_d) from={t2 - r / 2}n to=7n"]
    q = simulate("DLATCH_1", "tt", waves, {"Q": 0.002}, 7.0, meas, tmp_path_factory.mktemp("dcap"), "d_open")
    return {e: abs(q[k]) / vdd * 1e12 for e, k in (("rise", "qr"), ("fall", "qf"))}


def d_cap_problems(bench: dict, lib) -> list[str]:
    return [f"DLATCH_1 D {e}_capacitance: Liberty {lib.cap('DLATCH_1', 'D', e):.4g}, bench {v:.4g} pF"
            for e, v in bench.items() if lib.cap("DLATCH_1", "D", e) != pytest.approx(v, rel=0.05)]


def test_open_latch_d_capacitance_is_in_the_liberty(d_open_caps):
    """DLATCH_1's D with the latch open drives Q: its charge over a 0.4 ns edge / VDD is the
    Liberty capacitance (the closed latch's value was 5 x smaller)."""
    assert d_cap_problems(d_open_caps, LIBS["tt"]) == []


@pytest.mark.parametrize("factor", [1.051, 0.949, 1.049])
@pytest.mark.parametrize("e", ["rise", "fall"])
def test_one_d_capacitance_edge_off_is_named(d_open_caps, tmp_path, e, factor):
    """The tt Liberty with DLATCH_1's D rise or fall capacitance 5.1 % off the bench, up or
    down: that edge alone is named; 4.9 % passes."""
    text = (OUT / "lib" / f"{spice.corners()['tt']['name']}.lib").read_text()
    s, end = D.cell_span(text, "DLATCH_1")
    p0, p1 = D.group_span(text, s, end, r"^\s*pin \(D\)")
    grp = re.sub(rf"(^\s*{e}_capacitance\s*:\s*)[-\d.eE+]+;", lambda m: f"{m.group(1)}{d_open_caps[e] * factor:.6g};",
                 text[p0:p1], count=1, flags=re.M)
    bad = d_cap_problems(d_open_caps, _lib_copy(tmp_path, "tt", text[:p0] + grp + text[p1:]))
    assert bad == ([] if factor == 1.049 else [bad[0]]) and (not bad or bad[0].startswith(f"DLATCH_1 D {e}_")), bad


# --- the clear arc: every clock state -----------------------------------------------------
@pytest.fixture(scope="module")
def clear_delays(tmp_path_factory):
    """DFFR_1 RESET_B -> Q (ns) at the table's largest slew and load, CLK low (0) and high (1)."""
    work = tmp_path_factory.mktemp("clear")
    return {clk: clear_delay("tt", 3.2, load_index("DFFR_1")[-1], clk, work) for clk in (0, 1)}


def clear_problems(got: dict, lib) -> list[str]:
    """The Liberty's cell_fall at (3.2 ns, top load) is the slower clock state's delay within
    3 %, and CLK high is the slower one by more than 5 %."""
    table = lib.lookup(kids(lib.timing("DFFR_1", "Q", "RESET_B", "clear"), "cell_fall")[0], 3.2, load_index("DFFR_1")[-1])
    bad = [] if got[1] > got[0] * 1.05 else [f"CLK high no slower than low: {got}"]
    if table != pytest.approx(max(got.values()), rel=0.03):
        bad.append(f"cell_fall {table:.4g} ns, slower state {max(got.values()):.4g} ns")
    return bad


def test_clear_to_q_covers_the_clock_high_state(clear_delays):
    """RESET_B -> Q at the table's largest slew and load with CLK high (slower) and low: the
    Liberty cell_fall is the larger, within 3 %."""
    assert clear_problems(clear_delays, LIBS["tt"]) == []


def clear_delay(corner, slew, load, clk, work) -> float:
    """DFFR_1 RESET_B -> Q (ns), Q = 1 and D = 1 stored, CLK held low (0) or high (1)."""
    r = slew / 0.6
    tc = 4.0 + r / 2
    waves = {"RESET_B": [(0, 0)] + edge(0.5, 0, 1) + edge(tc, 1, 0, r),
             "D": [(0, 1)], "CLK": [(0, 0)] + edge(1.0, 0, 1) + ([] if clk else edge(2.0, 1, 0))}
    meas = [".meas tran d trig v(reset_b) val={half} fall=1 targ v(q) val={half} fall=1"]
    return simulate("DFFR_1", corner, waves, {"Q": load}, tc + 15, meas, work, f"clr{corner}{slew}{clk}")["d"] * 1e9


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slower_clear_state_depends_on_slew_and_load(corner, tmp_path):
    """README (worst states): CLK high clears slower at the table's largest slew and load
    (12-19 %), not at 0.1 ns / 10 fF (0-5 % faster); `pytest -s` prints the percentages."""
    pct = {}
    for slew, load in ((0.1, 0.01), (3.2, load_index("DFFR_1")[-1])):
        lo, hi = (clear_delay(corner, slew, load, clk, tmp_path) for clk in (0, 1))
        pct[slew] = (hi / lo - 1) * 100
    print(f"DFFR_1 {corner} RESET_B -> Q, CLK high against low: " +
          ", ".join(f"{s} ns: {p:+.1f} %" for s, p in pct.items()))
    assert 12 <= pct[3.2] <= 19 and -5 <= pct[0.1] <= 0, pct


@pytest.mark.parametrize("case", ["table 3.1 % up", "table 3.1 % down", "table 2.9 % up", "table at CLK low",
                                  "states equal"])
def test_one_clear_term_off_is_named(clear_delays, tmp_path, case):
    """The table entry moved 3.1 % off the slower state (each way) or to the faster state's
    delay, or the two states made equal: that term alone fails; 2.9 % passes."""
    got = dict(clear_delays)
    text = (OUT / "lib" / f"{spice.corners()['tt']['name']}.lib").read_text()
    value = {"table 3.1 % up": 1.031 * got[1], "table 3.1 % down": 0.969 * got[1], "table 2.9 % up": 1.029 * got[1],
             "table at CLK low": got[0]}.get(case)
    if value is not None:
        text = D.set_point(text, "DFFR_1", r"^\s*cell_fall \(", 6, 6, value, nth=1)      # the clear arc's
    else:
        got[0] = got[1]
    bad = clear_problems(got, _lib_copy(tmp_path, "tt", text))
    want = [] if case == "table 2.9 % up" else ["CLK high"] if case == "states equal" else ["cell_fall"]
    assert [b.split(" ")[0] + (" high" if b.startswith("CLK") else "") for b in bad] == want, bad


# --- leakage: no shunt --------------------------------------------------------------------
def test_leakage_deck_with_a_shunt_is_rejected(tmp_path):
    """ngspice's rshunt=1e14 passes ~33 fA per node, more than INV_1 leaks at ff."""
    d = comb.leakage_deck(func.load("INV_1"), "ff")
    assert d.shunt_bound() == 0
    d.cards.append(".options rshunt=1e14")
    res = d.run(tmp_path, "leak_shunt")
    with pytest.raises(CharError, match="shunt"):
        d.check_leakage([v[0] for v in res.values()])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side", [1, -1])
def test_shunt_gate_just_past_its_limit(side, order):
    """The least leakage of the deck (first or last of its states, beside one 10 x larger) just
    above the limit passes, just below it fails."""
    d = comb.leakage_deck(func.load("INV_1"), "ff")
    d.cards.append(".options rshunt=1e16")
    bound, share = d.shunt_bound(), 0.01
    leak = bound / share * (1 + side * 0.001)
    amps = [leak, 10 * leak][::order]
    if side > 0:
        d.check_leakage(amps)
    else:
        with pytest.raises(CharError):
            d.check_leakage(amps)


@pytest.mark.parametrize("order", [1, -1])
def test_shunt_bound_takes_the_smallest_rshunt(order):
    """Two rshunt options in either order: the bound is the smaller resistance's (the larger
    current)."""
    one = comb.leakage_deck(func.load("INV_1"), "ff")
    one.cards.append(".options rshunt=1e14")
    two = comb.leakage_deck(func.load("INV_1"), "ff")
    two.cards += [".options rshunt=1e16", ".options rshunt=1e14"][::order]
    assert two.shunt_bound() == pytest.approx(one.shunt_bound()) and one.shunt_bound() > 0


@pytest.fixture(scope="module")
def inv_leakage(tmp_path_factory):
    """INV_1's leakage power (pW) per state from an operating point without a shunt, tt and ff."""
    work, out = tmp_path_factory.mktemp("leak"), {}
    pins = " ".join(p.lower() for p in parse(CELLS / "INV_1" / "INV_1.cdl").pins)
    for corner in ("tt", "ff"):
        vdd = spice.corners()[corner]["vdd"]
        for a, when in ((0, "!A"), (1, "A")):
            lines = [spice.corner_header(corner), f".include {netlist('INV_1')}", f"vvdd vdd 0 {vdd}",
                     "vvss vss 0 0", f"va a 0 {a * vdd}", f"x0 {pins} INV_1",
                     ".control", "op", "print -i(vvdd)", ".endc", ".end"]
            spice.run("* leak\n" + "\n".join(lines) + "\n", work, f"op{corner}{a}")
            amps = float((work / f"op{corner}{a}.log").read_text().split("-i(vvdd) =")[1].split()[0])
            out.setdefault(corner, {})[when] = amps * vdd * 1e12
    return out


def leakage_problems(bench: dict, lib) -> list[str]:
    """States whose Liberty leakage is not the operating point's within 2 %."""
    bad = []
    for when, pw in bench.items():
        value = next(float(k["attrs"]["value"]) for k in kids(lib.cell("INV_1"), "leakage_power")
                     if k["attrs"]["when"] == when)
        if value != pytest.approx(pw, rel=0.02):
            bad.append(f"INV_1 when {when}: Liberty {value:.4g} pW, operating point {pw:.4g} pW")
    return bad


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_inv_leakage_equals_an_unshunted_operating_point(inv_leakage, corner):
    assert leakage_problems(inv_leakage[corner], LIBS[corner]) == []


def _lib_copy(tmp_path, corner, text):
    p = tmp_path / f"{corner}.lib"
    p.write_text(text)
    return Lib(p)


@pytest.mark.parametrize("factor", [1.021, 0.979, 1.019, 0.981])
@pytest.mark.parametrize("when", ["!A", "A"])
def test_one_leakage_state_off_is_named(inv_leakage, tmp_path, when, factor):
    """The ff Liberty with one INV_1 state's leakage 2.1 % off the operating point, up or down:
    that state alone is named; 1.9 % off passes."""
    text = (OUT / "lib" / f"{spice.corners()['ff']['name']}.lib").read_text()
    states = [k["attrs"]["when"] for k in kids(LIBS["ff"].cell("INV_1"), "leakage_power")]
    lib = _lib_copy(tmp_path, "ff", D.set_attr(text, "INV_1", r"^\s*value", inv_leakage["ff"][when] * factor,
                                               nth=states.index(when)))
    bad = leakage_problems(inv_leakage["ff"], lib)
    assert bad == ([] if abs(factor - 1) < 0.02 else [bad[0]]) and (not bad or bad[0].startswith(f"INV_1 when {when}:")), bad


# --- internal power -----------------------------------------------------------------------
def energy_tables(lib):
    """(cell, pin, related, table name, first row, loads, vdd) of every output energy table."""
    vdd = float(lib.root["attrs"]["nom_voltage"])
    for cell in kids(lib.root, "cell"):
        for pin in kids(cell, "pin"):
            for ip in kids(pin, "internal_power"):
                for t in ip["kids"]:
                    tpl = lib.templates.get(t["args"][0]) if t["args"] else None
                    if t["name"] in ("rise_power", "fall_power") and tpl and len(tpl["kids"]) == 2:
                        rows = [nums(r) for v in kids(t, "values") for r in v["args"]]
                        yield (cell["args"][0], pin["args"][0], ip["attrs"].get("related_pin"),
                               t["name"], rows, nums(tpl["kids"][1]["args"][0]), vdd)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_internal_energy_never_negative(corner):
    assert len(list(energy_tables(LIBS[corner]))) > 50
    assert negative_energy(LIBS[corner]) == []


def negative_energy(lib) -> list[str]:
    return [f"{cell} {rel}->{pin} {name} {min(min(r) for r in rows)}"
            for cell, pin, rel, name, rows, _, _ in energy_tables(lib) if min(min(r) for r in rows) < 0]


@pytest.mark.parametrize("i, j", [(0, 0), (6, 6)])
def test_one_negative_energy_entry_is_named(tmp_path, i, j):
    """The ss Liberty with one entry of NAND2_1's first rise_power table (first or last point)
    at -1e-6 pJ, every other entry as released: that table alone is named."""
    text = (OUT / "lib" / f"{spice.corners()['ss']['name']}.lib").read_text()
    lib = _lib_copy(tmp_path, "ss", D.set_point(text, "NAND2_1", r"^\s*rise_power \(", i, j, -1e-6))
    bad = negative_energy(lib)
    assert len(bad) == 1 and bad[0].startswith("NAND2_1 ") and "rise_power" in bad[0], bad


# (cell, input, output, the other inputs' vectors under which the output follows the input)
ENERGY_ARCS = [("INV_1", "A", "Y", [{}]), ("BUF_2", "A", "X", [{}]), ("CLKBUF_4", "A", "X", [{}]),
               ("MUX2_1", "A0", "X", [{"S": 0, "A1": 0}, {"S": 0, "A1": 1}])]


@pytest.fixture(scope="module")
def energy_bench(tmp_path_factory):
    """(cell, pin, out, slew, load) -> the bench's half cycle energy (pJ): the input up and
    25 ns later down, the energy from VDD over about 25 ns after each edge (far past settling),
    the cycle's sum minus C_load VDD^2, the largest over the side vectors, halved; memoised."""
    work, memo = tmp_path_factory.mktemp("energy"), {}
    vdd = spice.corners()["tt"]["vdd"]

    def run(cell, pin, out, sides, slew, load):
        key = (cell, pin, out, slew, load)
        if key not in memo:
            r = slew / 0.6
            t1 = 1.0 + r / 2                 # edge centres; each window starts 0.5 ns before its edge
            t2, w1, w2 = t1 + 25, 0.5, t1 + 25 - r / 2 - 0.5
            cycles = []
            for k, side in enumerate(sides):
                waves = {pin: [(0, 0)] + edge(t1, 0, 1, r) + edge(t2, 1, 0, r), **{p: [(0, v)] for p, v in side.items()}}
                meas = [f".meas tran e1 integ i(vvdd) from={w1}n to={w2}n",
                        f".meas tran e2 integ i(vvdd) from={w2}n to={w2 + 25}n"]
                q = simulate(cell, "tt", waves, {out: load}, w2 + 25.1, meas, work, f"energy_{cell}_{slew}_{load}_{k}")
                cycles.append(-(q["e1"] + q["e2"]) * vdd * 1e12 - load * vdd ** 2)
            memo[key] = max(cycles) / 2
        return memo[key]
    return run


def energy_problems(lib, cell, pin, out, slew, load, half) -> list[str]:
    ip = [g for g in kids(lib.pin(cell, out), "internal_power") if g["attrs"].get("related_pin") == pin][0]
    got = {n: lib.lookup(kids(ip, n)[0], slew, load) for n in ("rise_power", "fall_power")}
    return [f"{cell} {pin}->{out} {n} at {slew} ns, {load} pF: {v:.4g} pJ, bench {half:.4g}"
            for n, v in got.items() if v != pytest.approx(half, rel=0.02)]


@pytest.mark.parametrize("cell,pin,out,sides", ENERGY_ARCS, ids=[a[0] for a in ENERGY_ARCS])
@pytest.mark.parametrize("slew,load", [(0.05, 0.16), (3.2, 0.002)])
def test_energy_equals_a_long_window_bench(energy_bench, cell, pin, out, sides, slew, load):
    """The Liberty rise and fall power is the bench's (the largest over the side vectors)
    within 2 %.  An integration stopped at 98 % of the rail missed 2 % of C_load VDD^2 (INV_1
    tt at 160 fF: 0.015 against 0.019 pJ)."""
    half = energy_bench(cell, pin, out, sides, slew, load)
    assert energy_problems(LIBS["tt"], cell, pin, out, slew, load, half) == []


@pytest.mark.parametrize("factor", [1.021, 0.979, 1.019])
@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_one_energy_entry_off_is_named(energy_bench, tmp_path, name, factor):
    """The tt Liberty with INV_1's rise_power or fall_power at (3.2 ns, 2 fF) 2.1 % off the
    bench, up or down: that table alone is named; 1.9 % passes."""
    half = energy_bench("INV_1", "A", "Y", [{}], 3.2, 0.002)
    text = (OUT / "lib" / f"{spice.corners()['tt']['name']}.lib").read_text()
    lib = _lib_copy(tmp_path, "tt", D.set_point(text, "INV_1", rf"^\s*{name} \(", 6, 0, half * factor))
    bad = energy_problems(lib, "INV_1", "A", "Y", 3.2, 0.002, half)
    assert bad == ([] if factor == 1.019 else [bad[0]]) and (not bad or f" {name} " in bad[0]), bad


# --- TIMBER constraints: the element in its group (char/timber.py) ------------------------------
from prawl.char import timber                                        # noqa: E402
from prawl.timber.params import load as timber_params                # noqa: E402


@pytest.mark.parametrize("name", ["TBFF2_1", "TBFF3_1", "TBLAT_1"])
def test_timber_constraint_deck_is_the_group(name):
    """The constraint deck: no tap source; the variant's 2 ns generator drives the taps (EN
    high, CLK from the bench) of the element and of N - 1 more elements (one m= instance, D
    low, clear and taps shared, selects at level 0, outputs open)."""
    E = timber.Element(func.load(name), "tt")
    lines = timber._group_deck(E).text().splitlines()
    assert E.gen.endswith("C2_1") and f".include {netlist(E.gen)}" in lines
    assert not [ln for ln in lines if ln.split()[:1] in ([f"v{t.lower()}"] for t in E.taps)]
    gen = next(ln.split() for ln in lines if ln.startswith("xgen "))
    ports = parse(CELLS / E.gen / f"{E.gen}.cdl").pins
    assert gen[-1] == E.gen and dict(zip(ports, gen[1:-1])) == \
        {**{p: p.lower() for p in ports if p.startswith("DCK")}, "CLK": "clk", "EN": "vdd", "VDD": "vdd", "VSS": "vss"}
    rest = next(ln.split() for ln in lines if ln.startswith("xload "))
    assert rest[-2:] == [f"{name}_ext", f"m={timber_params()['group']['n'] - 1}"]
    conn = dict(zip(timber._ext_ports(name), rest[1:-2]))
    assert conn[E.d] == "vss" and conn[E.clk] == "clk" and conn[E.clr] == E.clr.lower()
    assert all(conn[t] == t.lower() for t in E.taps)
    assert all(conn[p] == ("vdd" if v else "vss") for p, v in E.level0.items())
    assert all(conn[o] == f"ld_{o.lower()}" for o in E.cell.outputs)


def test_timber_group_deck_without_the_generators_ports_fails(tmp_path, monkeypatch):
    """An extracted netlist without <cell>_ext (garbled input) stops the deck, named."""
    bad = tmp_path / "x_pex.spice"
    bad.write_text(".subckt TBFF2_1 Q D\n.ends\n")
    monkeypatch.setattr(timber, "netlist", lambda cell: bad)
    with pytest.raises(CharError, match="no .subckt TBFF2_1_ext"):
        timber._group_deck(timber.Element(func.load("TBFF2_1"), "tt"))


def test_timber_setup_deck_reads_q_at_the_points_own_pushout_deadline():
    """setup: Q read at (the point's own tap) + (1 + pushout) x ref, computed in ngspice; hold:
    no push-out sample (Q before the falling edge and the error flag only)."""
    E = timber.Element(func.load("TBFF2_1"), "tt")
    ref = 0.8
    d, want = timber._constraint_deck(E, "setup_rise", [22.0], ref)
    body = "\n".join(d.body)
    late = (1 + timber.settings()["pushout"]) * ref
    assert want == 1 and f"let m_dl = m_dl + {late:.6g}e-9" in body and "m_p find v(q) at=$&m_dl" in body
    assert body.index("meas tran m_dl when v(dck1)") < body.index("let m_dl") < body.index("m_p find")
    d, want = timber._constraint_deck(E, "hold_fall", [24.0], 0.0)
    body = "\n".join(d.body)
    assert want == 1 and "m_dl" not in body and "when v(dck2)" in body


class _FakeDeck:
    vdd = 3.3

    def __init__(self, res):
        self.res = res

    def run(self, workdir, name):
        return self.res


def _fake_search(monkeypatch, test, limit, shift, flag_from=None, tap_at=22.5, ref=0.8, new_state=0.0):
    """search() where a point passes iff its measured offset (from its own tap, `shift` ns after
    the quiet run's) is >= limit; flag_from: the error flag rises for offsets below it;
    new_state: the quiet tap with D at the new value lies this far from the one at the old."""
    E = timber.Element(func.load("TBFF2_1"), "tt")
    kind = test.split("_")[0]
    monkeypatch.setattr(timber, "group_taps", lambda *a: (tap_at, tap_at + new_state))
    monkeypatch.setattr(timber, "group_ref", lambda *a: ref)

    def deck(E, test, tds, ref):
        res = {}
        for k, td in enumerate(tds):
            t = tap_at + shift
            x = t - td if kind == "setup" else td - t
            q = 3.3 if x >= limit else 0.0
            e = 3.3 if flag_from is not None and x < flag_from else 0.0
            res[f"x{k}"] = [t * 1e-9] + [q] * (2 if kind == "setup" else 1) + [e]
        return _FakeDeck(res), 1
    monkeypatch.setattr(timber, "_constraint_deck", deck)
    span = (-0.5, 0.5) if kind == "setup" else (-0.3, 0.3)
    step = (span[1] - span[0]) * (tap_at - 20.8) / (timber.settings()["sweep_points"] - 1) ** \
        timber.settings()["timber_sweep_stages"]
    return timber.search(E, test, None, span), step


@pytest.mark.parametrize("test", ["setup_rise", "hold_fall"])
@pytest.mark.parametrize("limit", [-0.213, 0.02, 0.31])
def test_timber_search_returns_the_least_passing_measured_offset(monkeypatch, test, limit):
    """The smallest passing offset, as measured from the point's own tap (9 ps after the quiet
    run's, more than one step: the offset placed from the quiet tap would be off by it)."""
    x, step = _fake_search(monkeypatch, test, limit, 0.009)
    assert limit <= x < limit + step


@pytest.mark.parametrize("test", ["setup_rise", "hold_rise"])
def test_timber_search_fails_the_flag_term_alone(monkeypatch, test):
    """Q right everywhere, the error flag up below 0.1 ns: the limit is the flag's."""
    x, step = _fake_search(monkeypatch, test, -10.0, 0.0, flag_from=0.1)
    assert 0.1 <= x < 0.1 + step


@pytest.mark.parametrize("limit, match", [(-5.0, "passes even at"), (5.0, "fails even at")])
def test_timber_search_outside_its_span_is_an_error(monkeypatch, limit, match):
    with pytest.raises(CharError, match=match):
        _fake_search(monkeypatch, "hold_rise", limit, 0.0)


@pytest.mark.parametrize("shift", [0.021, -0.021])
def test_timber_point_whose_tap_moved_is_an_error(monkeypatch, shift):
    """A point's tap more than TAP_TOL (0.02 ns) from the quiet run's, either way, is refused."""
    with pytest.raises(CharError, match="in the quiet run"):
        _fake_search(monkeypatch, "setup_fall", 0.0, shift)


@pytest.mark.parametrize("shift, ok", [(0.031 + 0.019, True), (0.031 - 0.019, True), (0.031 + 0.021, False)])
def test_timber_point_tap_near_the_new_state_quiet_run(monkeypatch, shift, ok):
    """The quiet tap with D at the new value 31 ps after the one at the old (TBFF3_1 ss): a
    point's tap within TAP_TOL of it passes although 50 ps from the other; past it on the far
    side, where it is farther than TAP_TOL from both, is refused."""
    if ok:
        x, step = _fake_search(monkeypatch, "setup_rise", 0.02, shift, new_state=0.031)
        assert 0.02 <= x < 0.02 + step
    else:
        with pytest.raises(CharError, match="quiet runs"):
            _fake_search(monkeypatch, "setup_rise", 0.02, shift, new_state=0.031)


@pytest.mark.parametrize("sample, value, ok", [("q", 1.66, True), ("q", 1.64, False),
                                                ("p", 1.64, False), ("e", 1.64, True), ("e", 1.66, False)])
def test_timber_point_judges_each_sample_at_half_vdd(sample, value, ok):
    """Each term of the verdict just past 50 % of VDD (3.3 V) on each side: Q before the
    falling edge (q), Q at the push-out deadline (p), the error flag (e)."""
    E = timber.Element(func.load("TBFF2_1"), "tt")
    vals = {"p": 3.3, "q": 3.3, "e": 0.0, sample: value}
    got = timber._point(E, "setup", [22.5e-9, vals["p"], vals["q"], vals["e"]], 22.3, 1, (22.5, 22.5), 1.65)
    assert got == (ok, pytest.approx(0.2))


@pytest.mark.parametrize("taps", [(10.0, 10.05), (10.05, 10.0)])
def test_timber_tap_is_near_the_nearer_quiet_run_in_either_order(taps):
    """A point's tap is judged against the nearer of the two quiet runs' taps, given in either
    order: near the first and far from the second passes, near the second too; farther than
    TAP_TOL from both is refused (a greatest distance would refuse the first two)."""
    tol = timber.TAP_TOL
    assert timber._near(10.0 + 0.9 * tol, taps) and timber._near(10.05 - 0.9 * tol, taps)
    assert not timber._near(10.05 + 1.1 * tol, taps) and not timber._near(10.0 - 1.1 * tol, taps)


@pytest.mark.parametrize("frac, kept", [(0.0, True), (0.099, True), (0.101, False), (0.5, False),
                                        (0.899, False), (0.901, True), (1.0, True)])
def test_leakage_state_kept_only_near_either_rail(frac, kept):
    """A sequential leakage state is kept when Q lies within 10 % of VDD of the nearer rail:
    each rail in turn, just inside and just past (a farther-rail distance would keep none)."""
    from prawl.char import seq
    assert seq.near_rail(frac * 3.3, 3.3) is kept


class _SeqDeck:
    """A sequential search deck: each point passes iff its x (recorded by the stimulus) is at
    or beyond the limit; run() gives Q high or low at both sample times."""
    vdd, coarse, points = 3.3, False, None

    def __init__(self, limit, xs):
        self.limit, self.xs = limit, xs

    def tran(self, *a):
        pass

    def measure(self, *a):
        pass

    def run(self, workdir, tag):
        if tag.endswith("_ref"):
            self.xs.clear()
            return {"ref": [0.5e-9]}
        out = {f"x{k}": [3.3 if x >= self.limit else 0.0] * 2 for k, x in enumerate(self.xs)}
        self.xs.clear()
        return out


@pytest.mark.parametrize("limit", [-2.1, 0.137, 3.2])
def test_seq_search_returns_the_least_passing_offset(monkeypatch, limit):
    """DFFR_1 setup_rise on made-up points passing at x >= limit, the limit near either end
    of the span and inside it: the search returns the least passing x within one resolution
    (a greatest passing x would return the span's top)."""
    from prawl.char import seq
    S = seq.Seq(func.load("DFFR_1"))
    xs = []
    monkeypatch.setattr(S, "deck", lambda corner, load: _SeqDeck(limit, xs))
    monkeypatch.setattr(S, "drive", lambda d, w: None)
    monkeypatch.setattr(seq, "stimulus", lambda S_, test, x, *a: (xs.append(x), ({}, 1.0, 2.0))[1])
    s = seq.settings()
    lo, hi = s["sweep_span"]
    step = (hi - lo) / (s["sweep_points"] - 1) ** s["sweep_stages"]
    x = seq.search(S, "tt", "setup_rise", 0.1, 0.1, None, "t")
    assert limit <= x < limit + step + 1e-12
