"""Combinational cells: NLDM delay/transition/power tables per arc, pin capacitance, leakage.

For every input pin, every assignment of the other inputs under which the output follows the
pin (the Verilog/Liberty function decides) is simulated; an arc's table is the worst case over
those assignments.  One deck per (pin, assignment) holds all 7 x 7 slew/load points, each
point driving the pin up and then down.
"""
from .bench import CharError, Deck, load_index, ramp, settings


def sensitizing(cell, pin, out):
    """[(side vector, sense)] where out follows pin; sense 'positive' or 'negative'."""
    res = []
    others = [p for p in cell.inputs if p != pin]
    for vec in cell.vectors():
        if vec[pin] or any(vec[p] for p in ()):
            continue
        v0 = cell.eval(out, vec)
        v1 = cell.eval(out, {**vec, pin: 1})
        if v0 != v1:
            side = {p: vec[p] for p in others}
            res.append((side, "positive" if v1 else "negative"))
    return res


def settle(slew, load):
    """Generous settling window (ns) after an edge, for stimuli that need a fixed wait."""
    return 1.0 + 1.5 * ramp(slew) + 40 * load


T0 = 0.05   # ns: edges start here; every point is two transients, one per input edge, each
            # stopping once the output has settled (Deck.tran_until)


def arc_deck(cell, corner, pin, out, side, sense, grid):
    """One deck of the arc pin -> out under side: every point of grid {slews, loads}."""
    d = Deck(cell.name, corner, {pin: "pwl", **side}, {out: grid["loads"][0]})
    ddir1 = "rise" if sense == "positive" else "fall"
    ddir2 = "fall" if ddir1 == "rise" else "rise"
    for i, sl in enumerate(grid["slews"]):
        for j, c in enumerate(grid["loads"]):
            r = ramp(sl)
            d.load(out, c)
            for tag, a, b, ddir, edge in (("r", 0, 1, ddir1, "rise"), ("f", 1, 0, ddir2, "fall")):
                d.pwl(pin, [(0, a), (T0, a), (T0 + r, b)])
                d.tran_until(out, 1 if ddir == "rise" else 0, after=T0 + r)
                d.measure(f"{i}_{j}{tag}", [d.delay("d", pin, edge, out, ddir), d.slew("s", out, ddir),
                                            d.energy("e")])
    return d, ddir1, ddir2


CAP_SLEW = 0.4   # ns: input edge of the pin-capacitance points (the kit's Liberty: one value per pin)


def pin_cap_deck(cell, corner, pin):
    """The pin rising and then falling under every vector of the other inputs, every output
    at the lightest load: the charge into the pin over each edge / VDD."""
    light = load_index(cell.name)[0]
    d = Deck(cell.name, corner, {p: "pwl" for p in cell.inputs}, {o: light for o in cell.outputs})
    r = ramp(CAP_SLEW)
    states = []
    for vec in cell.vectors():
        if vec[pin]:
            continue
        for p, v in vec.items():
            if p != pin:
                d.pwl(p, [(0, v)])
        for tag, a, b in (("r", 0, 1), ("f", 1, 0)):
            d.pwl(pin, [(0, a), (T0, a), (T0 + r, b)])
            d.tran(T0 + r + settle(CAP_SLEW, light))
            d.measure(f"s{len(states)}{tag}", [d.charge("q", pin)])
        states.append(vec)
    return d, states


def worst_cap(caps: list[tuple[float, float]]) -> dict:
    """Pin capacitance of a Liberty pin: the largest over the states tried, per edge."""
    return {"rise_cap": max(c[0] for c in caps), "fall_cap": max(c[1] for c in caps)}


def cap_range(caps: list[tuple[float, float]]) -> dict:
    """A pin's capacitance range per edge: the greatest (rise_cap, fall_cap: what the Liberty's
    capacitance states and late paths see) and the least (rise_cap_min, fall_cap_min: early
    paths) over the states and measures tried."""
    return {**worst_cap(caps), "rise_cap_min": min(c[0] for c in caps),
            "fall_cap_min": min(c[1] for c in caps)}


def pin_caps(cell, corner, workdir) -> dict:
    out = {}
    for pin in cell.inputs:
        d, states = pin_cap_deck(cell, corner, pin)
        res = d.run(workdir, f"cap_{pin}")
        out[pin] = worst_cap([(abs(res[f"s{k}r"][0]) / d.vdd * 1e12, abs(res[f"s{k}f"][0]) / d.vdd * 1e12)
                              for k in range(len(states))])
    return out


def leakage_deck(cell, corner):
    d = Deck(cell.name, corner, {p: 0 for p in cell.inputs}, {}, leakage=True)
    for k, vec in enumerate(cell.vectors()):
        for p, v in vec.items():
            d.dc(p, v)
        d.op_point(f"v{k}", ["-i(vvdd)"])
    return d


def arc_cases(cell):
    """(pin, out, [(side vector, sense)]) of every arc: out follows pin under those vectors."""
    for out in cell.outputs:
        if cell.functions.get(out) in ("0", "1"):
            continue
        for pin in cell.inputs:
            cases = sensitizing(cell, pin, out)
            if cases:
                yield pin, out, cases


def characterise(cell, corner, workdir):
    """All tables of one combinational cell at one corner (units: ns, pF, pJ, pW), on the
    library's slews and the cell's load index (recorded with the tables)."""
    grid = {"slews": settings()["slews"], "loads": load_index(cell.name)}
    arcs = []
    for pin, out, cases in arc_cases(cell):
        rise = fall = None
        for k, (side, sense) in enumerate(cases):
            d, dir1, dir2 = arc_deck(cell, corner, pin, out, side, sense, grid)
            res = d.run(workdir, f"{pin}_{out}_{k}")
            tab = {dir1: _tables(res, "r", d.vdd, grid, dir1), dir2: _tables(res, "f", d.vdd, grid, dir2)}
            r, f = cycle(tab["rise"], tab["fall"])
            rise, fall = _worst(rise, r), _worst(fall, f)
        senses = {c[1] for c in cases}
        arcs.append({"pin": pin, "out": out,
                     "sense": senses.pop() + "_unate" if len(senses) == 1 else "non_unate",
                     "when": [_when(side) for side, _ in cases],
                     "rise": rise, "fall": fall})
    leak = leakage_deck(cell, corner)
    lres = leak.run(workdir, "leakage")
    leak.check_leakage([lres[f"v{k}"][0] for k in range(len(lres))])
    states = [{"when": _when(vec), "value": lres[f"v{k}"][0] * leak.vdd * 1e12}
              for k, vec in enumerate(cell.vectors())]
    return {"arcs": arcs, "pins": pin_caps(cell, corner, workdir), "leakage": states, "loads": grid["loads"]}


def top_transition(cell, corner, load, workdir, tag) -> float:
    """The slowest output transition (ns) of every arc under every sensitising vector, both
    output edges, at the top input slew and one load (bench.top_load)."""
    grid = {"slews": settings()["slews"][-1:], "loads": [load]}
    worst = 0.0
    for pin, out, cases in arc_cases(cell):
        for k, (side, sense) in enumerate(cases):
            d, _, _ = arc_deck(cell, corner, pin, out, side, sense, grid)
            res = d.run(workdir, f"{tag}_{pin}_{out}_{k}")
            worst = max(worst, res["0_0r"][1] * 1e9, res["0_0f"][1] * 1e9)
    return worst


def _tables(res, tag, vdd, s, ddir):
    """delay, transition and internal energy tables (s["slews"] x s["loads"]) of the points
    res[i_j<tag>] = [delay, transition, VDD charge, ...] for one output edge."""
    n, m = len(s["slews"]), len(s["loads"])
    pt = lambda i, j: res[f"{i}_{j}{tag}"]
    delay = [[pt(i, j)[0] * 1e9 for j in range(m)] for i in range(n)]
    trans = [[pt(i, j)[1] * 1e9 for j in range(m)] for i in range(n)]
    energy = []
    for i in range(n):
        row = []
        for j, c in enumerate(s["loads"]):
            e = -pt(i, j)[2] * vdd * 1e12                   # pJ from VDD
            if ddir == "rise":
                e -= c * vdd * vdd                          # the load's C V^2 is switching power
            if e < 0 and ddir == "rise":
                raise CharError(f"VDD gave {-e:.4g} pJ less than C_load VDD^2 on a rising output at "
                                f"slew {s['slews'][i]} ns, load {c} pF: the integration stopped early")
            row.append(e)
        energy.append(row)
    return {"delay": delay, "transition": trans, "energy": energy}


def cycle(rise: dict, fall: dict) -> tuple[dict, dict]:
    """Rise and fall tables whose internal energy is half the cycle's (output up and down).
    Measured from VDD per edge, the charge an input edge couples into VDD through the gates
    comes back on the opposite edge: alone, a falling output's energy went negative (INV_1 tt
    -0.0105 pJ at 0.05 ns); the cycle's sum, minus C_load VDD^2, is what the cell dissipates."""
    e = [[(a + b) / 2 for a, b in zip(ra, rb)] for ra, rb in zip(rise["energy"], fall["energy"])]
    nonnegative(e, "internal energy of an output cycle")
    return {**rise, "energy": e}, {**fall, "energy": e}


def nonnegative(table, what: str):
    """Refuse an energy table whose least entry is below 0, naming it."""
    least = min(min(r) for r in table)
    if least < 0:
        raise CharError(f"{what} below 0 ({least:.4g} pJ)")


def _worst(a, b):
    if a is None:
        return b
    return {k: [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(a[k], b[k])] for k in a}


def _when(vec: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in vec.items())
