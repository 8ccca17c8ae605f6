"""Combinational cells: NLDM delay/transition/power tables per arc, pin capacitance, leakage.

For every input pin, every assignment of the other inputs under which the output follows the
pin (the Verilog/Liberty function decides) is simulated; an arc's table is the worst case over
those assignments.  One deck per (pin, assignment) holds all 7 x 7 slew/load points, each
point driving the pin up and then down.
"""
from .bench import Deck, ramp, settings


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
    """Generous settling window (ns) after an edge for the slowest cell and corner."""
    return 1.0 + 1.5 * ramp(slew) + 40 * load


def arc_deck(cell, corner, pin, out, side, sense):
    s = settings()
    d = Deck(cell.name, corner, {pin: "pwl", **side}, {out: s["loads"][0]})
    ddir1 = "rise" if sense == "positive" else "fall"
    ddir2 = "fall" if ddir1 == "rise" else "rise"
    for i, sl in enumerate(s["slews"]):
        for j, c in enumerate(s["loads"]):
            r, w = ramp(sl), settle(sl, c)
            t1 = 0.1
            t2 = t1 + r + w
            tstop = t2 + r + w
            d.pwl(pin, [(0, 0), (t1, 0), (t1 + r, 1), (t2, 1), (t2 + r, 0)])
            d.load(out, c)
            d.tran(tstop)
            d.measure(f"{i}_{j}", [
                d.delay("d1", pin, "rise", out, ddir1), d.slew("s1", out, ddir1),
                d.delay("d2", pin, "fall", out, ddir2, td=t2), d.slew("s2", out, ddir2, td=t2),
                d.energy("e1", 0.0, t2), d.energy("e2", t2, tstop),
                d.charge("q1", pin, 0.0, t2), d.charge("q2", pin, t2, tstop)])
    return d, ddir1, ddir2


def leakage_deck(cell, corner):
    d = Deck(cell.name, corner, {p: 0 for p in cell.inputs}, {})
    for k, vec in enumerate(cell.vectors()):
        for p, v in vec.items():
            d.dc(p, v)
        d.op_point(f"v{k}", ["-i(vvdd)"])
    return d


def characterise(cell, corner, workdir):
    """All tables of one combinational cell at one corner (units: ns, pF, pJ, pW)."""
    s = settings()
    vdd = None
    arcs = []
    pins = {}
    for out in cell.outputs:
        if cell.functions.get(out) in ("0", "1"):
            continue
        for pin in cell.inputs:
            cases = sensitizing(cell, pin, out)
            if not cases:
                continue
            rise = fall = None
            cap = []
            for k, (side, sense) in enumerate(cases):
                d, dir1, dir2 = arc_deck(cell, corner, pin, out, side, sense)
                vdd = d.vdd
                res = d.run(workdir, f"{pin}_{out}_{k}")
                tab = {dir1: _tables(res, 0, 1, 4, vdd, s, dir1),
                       dir2: _tables(res, 2, 3, 5, vdd, s, dir2)}
                rise = _worst(rise, tab["rise"])
                fall = _worst(fall, tab["fall"])
                # input capacitance from the mid-slew, lightest-load point: C = Q / VDD
                q = res[f"{len(s['slews']) // 2}_0"]
                cap.append((abs(q[6]) / vdd * 1e12, abs(q[7]) / vdd * 1e12))
            senses = {c[1] for c in cases}
            arcs.append({"pin": pin, "out": out,
                         "sense": senses.pop() + "_unate" if len(senses) == 1 else "non_unate",
                         "when": [_when(side) for side, _ in cases],
                         "rise": rise, "fall": fall})
            pins[pin] = {"rise_cap": max(c[0] for c in cap), "fall_cap": max(c[1] for c in cap)}
    for pin in cell.inputs:
        pins.setdefault(pin, {"rise_cap": 0.0, "fall_cap": 0.0})
    leak = leakage_deck(cell, corner)
    lres = leak.run(workdir, "leakage")
    vdd = leak.vdd
    states = [{"when": _when(vec), "value": lres[f"v{k}"][0] * vdd * 1e12}
              for k, vec in enumerate(cell.vectors())]
    return {"arcs": arcs, "pins": pins, "leakage": states}


def _tables(res, di, si, ei, vdd, s, ddir):
    """delay, transition and internal energy tables (slews x loads) for one output edge."""
    n, m = len(s["slews"]), len(s["loads"])
    delay = [[res[f"{i}_{j}"][di] * 1e9 for j in range(m)] for i in range(n)]
    trans = [[res[f"{i}_{j}"][si] * 1e9 for j in range(m)] for i in range(n)]
    energy = []
    for i in range(n):
        row = []
        for j, c in enumerate(s["loads"]):
            e = -res[f"{i}_{j}"][ei] * vdd * 1e12            # pJ from VDD
            if ddir == "rise":
                e -= c * vdd * vdd                          # the load's C V^2 is switching power
            row.append(e)
        energy.append(row)
    return {"delay": delay, "transition": trans, "energy": energy}


def _worst(a, b):
    if a is None:
        return b
    return {k: [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(a[k], b[k])] for k in a}


def _when(vec: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in vec.items())
