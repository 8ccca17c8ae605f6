"""Sequential cells (flip-flop with clear, latch): clock-to-Q and clear-to-Q NLDM tables,
clock pin power, setup/hold, recovery/removal and minimum pulse widths, leakage per state.

Every point is one short transient: the stored state comes from the inputs (a clear, a
capture or an open latch forces it), and measured edges stop the run once Q and the supply
current have settled.  Constraint search (stated in the Liberty header): the data (or clear) edge is
swept towards the clock edge; a point passes when Q has crossed 50 % by
t_clock + (1 + pushout) x the reference clock-to-Q and still holds the right value at the end.
Each sweep brackets the first failure of the previous one; the constraint is the last passing
offset.
"""
import itertools

from .bench import CharError, Deck, load_index, ramp, settings
from .comb import CAP_SLEW, _tables, _when, _worst, cycle, nonnegative, settle, worst_cap, cap_range

DSLEW = 0.1          # ns, slew of the signals that are not being swept
T0 = 0.3             # ns, first measured edge starts here


class Seq:
    def __init__(self, cell):
        self.cell = cell
        q = cell.seq
        self.kind, self.clk, self.d, self.q = q["kind"], q["clock"], q["data"], q["output"]
        self.clr = q.get("clear")
        self.latch = self.kind == "latch"
    # D levels while the clear is applied, in the capacitance benches: an element that stores
    # more than Q (a TIMBER master) remembers them
    d_clear_levels = (1,)
    # pin capacitance as a range (least, greatest) over the states tried, not the greatest alone
    ranged_caps = False
    # ns from the vector's clock edge to the measured pin's edge in the capacitance benches:
    # TBFF2_1's DCK2 at ss, S1 = 1, CLK = 1, drew 18.78 fF 0.6 ns after CLK, 20.20 at 1.33 ns,
    # 20.23 at 2 ns, 20.24 at 4 ns (the element's clock nodes still moving)
    vector_settle = 2.0

    def cap_vectors(self):
        """States of the other inputs in the pin-capacitance benches."""
        return self.cell.vectors()

    def deck(self, corner, load):
        src = {p: "pwl" for p in self.cell.inputs}
        return Deck(self.cell.name, corner, src, {self.q: load})

    def drive(self, d, waves: dict):
        """waves: pin -> [(t, level)], or a constant level; clear defaults to inactive (1)."""
        for p in self.cell.inputs:
            w = waves.get(p, 1 if p == self.clr else 0)
            d.pwl(p, w if isinstance(w, list) else [(0, w)])

    @staticmethod
    def edge(t, r, frm, to):
        """Points of one edge whose 50 % crossing is at t."""
        return [(t - r / 2, frm), (t + r / 2, to)]


def prep(S, q, load, d_clear=1):
    """Waves that put Q at q from the inputs alone, and the time (ns) they are done.
    ff: the clear forces 0 (D = d_clear meanwhile, then 1); for 1 a clock pulse then loads
    D = 1.  latch: open with D = q at t = 0 (the operating point already holds Q = q), then
    closed."""
    rf = ramp(DSLEW)
    if S.latch:
        return {S.clk: [(0, 1)] + S.edge(0.1, rf, 1, 0), S.d: [(0, q)]}, 0.3
    d = [(0, 1)] if d_clear else [(0, 0)] + S.edge(0.2, rf, 0, 1)
    w = {S.clr: [(0, 0)] + S.edge(0.1, rf, 0, 1), S.clk: [(0, 0)], S.d: d}
    if not q:
        return w, 0.3
    hold = settle(DSLEW, load)
    tc = 0.3 if d_clear else 0.8                    # the capture 0.6 ns after D's late edge
    w[S.clk] = [(0, 0)] + S.edge(tc, rf, 0, 1) + S.edge(tc + hold, rf, 1, 0)
    return w, tc + 0.2 + hold


def then(w: dict, pin: str, points: list) -> dict:
    """Append points to one pin's wave (a copy)."""
    w = {k: list(v) for k, v in w.items()}
    w[pin] = w.get(pin, [(0, 0)]) + points
    return w


def grid(S) -> dict:
    """The tables' slews and loads: the library's slews, the cell's load index."""
    return {"slews": settings()["slews"], "loads": load_index(S.cell.name)}


def clock_to_q(S, corner, s=None, clock_power=True):
    """Clock -> Q rise and fall tables (clock slew x load: grid s, the cell's by default) and
    the clock pin's own energy per edge while Q stays at 1 (lightest load)."""
    s = s or grid(S)
    d = S.deck(corner, s["loads"][0])
    rf = ramp(DSLEW)
    for i, sl in enumerate(s["slews"]):
        r = ramp(sl)
        for j, c in enumerate(s["loads"]):
            d.load(S.q, c)
            for tag, q0, edge in (("r", 0, "rise"), ("f", 1, "fall")):
                w, t = prep(S, q0, c)
                w = then(w, S.d, S.edge(t + 0.1, rf, q0, 1 - q0))        # new data
                # measured clock edge: its window starts 1.2 ns after D's edge, whose
                # coupled charge has flowed back to VDD by then (0.2 ns after it, DFFR_1's
                # clock-to-Q energy read 0.02 pJ, 8 %, too high at tt)
                tc = t + 1.3 + r / 2
                w = then(w, S.clk, S.edge(tc, r, 0, 1))
                S.drive(d, w)
                d.tran_until(S.q, 1 - q0, after=tc + r / 2)
                d.measure(f"{i}_{j}{tag}", [d.delay("d", S.clk, "rise", S.q, edge, td=tc - r / 2),
                                            d.slew("s", S.q, edge, td=tc - r / 2),
                                            d.energy("e", tc - r / 2, None)])
        if not clock_power:
            continue
        # clock rise then fall with D = Q = 1: the clock pin's own energy
        d.load(S.q, s["loads"][0])
        w, t = prep(S, 1, s["loads"][0])
        tc = t + 1.3 + r / 2       # 1.3 ns after the preparing pulse (0.3 ns: DFFR_1's rise
                                   # energy at ss read 14 % high, the fall edge still settling)
        tf = tc + r / 2 + settle(sl, s["loads"][0])
        tend = tf + r / 2 + settle(sl, s["loads"][0])
        S.drive(d, then(w, S.clk, S.edge(tc, r, 0, 1) + S.edge(tf, r, 1, 0)))
        d.tran(tend)
        d.measure(f"{i}c", [d.energy("er", tc - r / 2, tf - r / 2), d.energy("ef", tf - r / 2, tend - 0.01)])
    return d


CLEAR_STATES = [(0, 1), (0, 0), (1, 1), (1, 0)]     # (clock, data) while the clear falls


def clear_to_q(S, corner, s=None):
    """Clear (active low) -> Q fall table, clear slew x load, from Q = 1 at every state of
    clock and data (tag s<k> per CLEAR_STATES): the Liberty table is the worst of them."""
    s = s or grid(S)
    d = S.deck(corner, s["loads"][0])
    rf = ramp(DSLEW)
    for i, sl in enumerate(s["slews"]):
        r = ramp(sl)
        for j, c in enumerate(s["loads"]):
            d.load(S.q, c)
            for k, (clk, dv) in enumerate(CLEAR_STATES):
                w, t = prep(S, 1, c)               # Q = 1, clock low, D = 1
                if clk:
                    w = then(w, S.clk, S.edge(t + 0.1, rf, 0, 1))
                if not dv:
                    w = then(w, S.d, S.edge(t + 0.3, rf, 1, 0))
                tc = t + 0.6 + r / 2
                S.drive(d, then(w, S.clr, S.edge(tc, r, 1, 0)))
                d.tran_until(S.q, 0, after=tc + r / 2)
                d.measure(f"{i}_{j}s{k}", [d.delay("d", S.clr, "fall", S.q, "fall", td=tc - r / 2),
                                           d.slew("s", S.q, "fall", td=tc - r / 2),
                                           d.energy("e", tc - r / 2, None)])
    return d


def latch_d_to_q(S, corner, s=None):
    """Transparent latch D -> Q tables (D slew x load) with the gate open."""
    s = s or grid(S)
    d = S.deck(corner, s["loads"][0])
    for i, sl in enumerate(s["slews"]):
        r = ramp(sl)
        for j, c in enumerate(s["loads"]):
            d.load(S.q, c)
            for tag, a, b, edge in (("r", 0, 1, "rise"), ("f", 1, 0, "fall")):
                S.drive(d, {S.clk: 1, S.d: [(0, a), (T0, a), (T0 + r, b)]})
                d.tran_until(S.q, b, after=T0 + r)
                d.measure(f"{i}_{j}{tag}", [d.delay("d", S.d, edge, S.q, edge),
                                            d.slew("s", S.q, edge), d.energy("e")])
    return d


# --- constraints ---------------------------------------------------------------------------
# test -> (Q before the test, Q's right final level).  As Liberty defines them, a test is named
# by the edge of the constrained pin: setup_rise/hold_rise move D's rising edge (setup: the
# new 1 must be taken; hold: the old 0 must be kept), recovery/removal the clear's release.
PULSES = ("clock_high", "clock_low", "clear_low")
TESTS = {"setup_rise": (0, 1), "setup_fall": (1, 0), "hold_rise": (1, 0), "hold_fall": (0, 1),
         "recovery": (0, 1), "removal": (0, 0),
         "clock_high": (0, 1), "clock_low": (0, 1), "clear_low": (1, 0)}


def stimulus(S, test, x, rd, rc, ref, load):
    """Waves for one test point at offset x (ns), the clock event time tE (50 %) and the end.
    ff: the rising clock edge at tE captures; latch: the falling gate edge at tE closes."""
    q0, _ = TESTS[test]
    if S.latch:                                         # open from t = 0: Q = D forced
        w, t = {S.clk: [(0, 1)], S.d: [(0, q0)]}, T0
    else:                                               # clear, and a capture of D = 1 if q0
        w, t = prep(S, q0, load)
    # the tested edge at tE -/+ x stays 2 ns after t, so the old value is established first
    # (without the 2 ns, DLATCH_1's hold at ss read 0.032 ns: the old 0 was still propagating)
    tE = t + abs(x) + rd + rc + 2.0
    # judged 2.5 ns after everything: Q settled, not still resolving
    tend = tE + abs(x) + rd + rc + 3 * ref + 2.5
    close = S.edge(tE, rc, 1, 0) if S.latch else S.edge(tE, rc, 0, 1)
    d0 = w[S.d][0][1]                                   # D level the preparation left
    data = {"setup_rise": [(0, 0)] + S.edge(tE - x, rd, 0, 1),
            "setup_fall": [(0, 1)] + S.edge(tE - x, rd, 1, 0),
            "hold_rise": [(0, d0)] + (S.edge(t, rd, 1, 0) if d0 else []) + S.edge(tE + x, rd, 0, 1),
            "hold_fall": [(0, 1)] + S.edge(tE + x, rd, 1, 0)}
    if test in data:
        w[S.d] = data[test]
        return then(w, S.clk, close), tE, tend
    if test in ("recovery", "removal"):                 # clear released x before / after the edge
        sign = -1 if test == "recovery" else 1
        w = {S.clk: [(0, 0)], S.d: [(0, 1)], S.clr: [(0, 0)] + S.edge(tE + sign * x, rd, 0, 1)}
        return then(w, S.clk, close), tE, tend
    t1 = t + rc + 1.0               # D settled first (0.27 ns after D's edge DLATCH_1's pulse
                                    # at ss passed 0.228 ns; with D settled it needs 0.26 ns)
    tend = t1 + x + rc + 3 * ref + 2.5        # Q settled (as above)
    if test == "clock_high":                            # a high pulse of width x loads D = 1
        if S.latch:                                     # close with Q = 0, then D = 1
            w = {S.clk: [(0, 1)] + S.edge(0.1, ramp(DSLEW), 1, 0), S.d: [(0, 0)] + S.edge(0.2, rd, 0, 1)}
        return then(w, S.clk, S.edge(t1, rc, 0, 1) + S.edge(t1 + x, rc, 1, 0)), t1 + x, tend
    if test == "clock_low":                             # ff: clock high, a low pulse reloads the master
        w[S.clk] = [(0, 1)]
        return then(w, S.clk, S.edge(t1, rc, 1, 0) + S.edge(t1 + x, rc, 0, 1)), t1 + x, tend
    if test == "clear_low":                             # a clear pulse of width x resets Q = 1
        return then(w, S.clr, S.edge(t1, rd, 1, 0) + S.edge(t1 + x, rd, 0, 1)), t1 + x, tend
    raise CharError(f"unknown constraint test {test}")


def search(S, corner, test, dslew, cslew, workdir, tag, span=None, floor=False):
    """Smallest passing x (ns): each sweep brackets the first failure of the previous one.  The
    reference clock-to-Q is measured first, in the same fixture, at the easiest offset."""
    s = settings()
    n = s["sweep_points"]
    lo, hi = span or s["sweep_span"]
    rd, rc = ramp(dslew), ramp(cslew)
    want = TESTS[test][1]
    # judged on the final value only: pulses, removal, and a latch (Q follows D while open,
    # so there is no clock-to-Q to push out)
    pulse = test in PULSES or test == "removal" or S.latch
    ref = 0.0
    if not pulse:
        d = S.deck(corner, s["loads"][0])
        d.coarse = True
        waves, tE, tend = stimulus(S, test, hi, rd, rc, 1.0, s["loads"][0])
        S.drive(d, waves)
        d.tran(tend)
        th = s["delay_threshold"] * d.vdd
        d.measure("ref", [f"r trig at={tE:.6g}e-9 targ v({S.q.lower()}) val={th:.6g} cross=1 td={tE:.6g}e-9"])
        ref = d.run(workdir, f"{tag}_ref")["ref"][0] * 1e9
    for stage in range(s["sweep_stages"]):
        xs = [hi - (hi - lo) * k / (n - 1) for k in range(n)]       # from easy to hard
        d = S.deck(corner, s["loads"][0])
        d.coarse = True
        for k, x in enumerate(xs):
            waves, tE, tend = stimulus(S, test, x, rd, rc, max(ref, 0.2), s["loads"][0])
            S.drive(d, waves)
            d.tran(tend)
            tchk = tend - 0.05 if pulse else tE + (1 + s["pushout"]) * ref
            d.measure(f"x{k}", [f"qa find v({S.q.lower()}) at={tchk:.6g}e-9",
                                f"qe find v({S.q.lower()}) at={tend - 0.05:.6g}e-9"])
        res = d.run(workdir, f"{tag}_{stage}")
        th = s["delay_threshold"] * d.vdd
        ok = [all((v > th) == bool(want) for v in res[f"x{k}"]) for k in range(n)]
        if not ok[0]:
            raise CharError(f"{S.cell.name} {corner} {test}: fails even at {xs[0]:.3f} ns")
        if all(ok):
            if stage == 0 and not floor:
                raise CharError(f"{S.cell.name} {corner} {test}: passes even at {xs[-1]:.3f} ns")
            return xs[-1]
        f = ok.index(False)
        hi, lo = xs[f - 1], xs[f]
    return hi


def min_pulse(S, corner, workdir):
    """Minimum pulse widths (ns) by the same search on the width; a pulse narrower than its own
    edges cannot be applied, so if even that passes it is reported (floor)."""
    tests = ["clock_high"] + ([] if S.latch else ["clock_low"]) + (["clear_low"] if S.clr else [])
    lo = ramp(DSLEW) + 0.01
    return {t: search(S, corner, t, DSLEW, DSLEW, workdir, f"pulse_{t}", span=(lo, 4.0), floor=True)
            for t in tests}


def leakage(S, corner, workdir):
    """Leakage per state (pW).  An operating point alone may settle metastable (µA of fake
    leakage) and a transient's current is numerical noise at pA, so: a transient on the hand
    CDL prepares each state from the inputs (Q at 0 or 1, then the vector) and records every
    node; an operating point with all nodes .nodeset there gives the leakage.  Wire R and C
    carry no DC current, so the CDL is the right netlist.  A state whose Q is not within 10 %
    of a rail is rejected."""
    from pathlib import Path
    from ..cdl import parse, to_x_prefix
    from ..layout.cell import CELLS
    cdl = CELLS / S.cell.name / f"{S.cell.name}.cdl"
    sch = Path(workdir) / f"{S.cell.name}_sch.spice"
    sch.write_text(to_x_prefix(cdl.read_text()))
    inner = sorted({n for dv in parse(cdl).devices for n in (dv.d, dv.g, dv.s)}
                   - set(S.cell.inputs) - {"VDD", "VSS"})
    d = S.deck(corner, 0.002)
    d.netlist = sch
    cases = []
    for vec in S.cell.vectors():
        for q0 in (0, 1):
            w, t = prep(S, q0, 0.002)
            t1 = t + 0.3
            w = to_vector(S, w, vec, t1)
            tend = t1 + 4.0
            S.drive(d, w)
            d.tran(tend)
            d.measure(f"s{len(cases)}", [f"n{j} find v({_node(S, n)}) at={tend - 0.01:.6g}e-9"
                                         for j, n in enumerate(inner)])
            cases.append(vec)
    res = d.run(workdir, "leakage_states")
    states = {}
    for k, vec in enumerate(cases):
        volts = dict(zip(inner, res[f"s{k}"]))
        q = volts[S.q]
        if not near_rail(q, d.vdd):
            continue
        when = _when({**vec, S.q: int(q > d.vdd / 2)})
        if when in states:
            continue
        op = S.deck(corner, 0.002)
        op.netlist, op.leakage = sch, True
        S.drive(op, {p: [(0, v)] for p, v in vec.items()})
        op.cards.append(".nodeset " + " ".join(f"v({_node(S, n)})={v:.6g}" for n, v in volts.items()))
        op.op_point("op", ["-i(vvdd)", f"v({S.q.lower()})"])
        i, qop = op.run(workdir, f"leakage_{k}")["op"]
        op.check_leakage([i])
        if (qop > d.vdd / 2) != (q > d.vdd / 2) or not near_rail(qop, d.vdd):
            continue
        states[when] = i * d.vdd * 1e12
    return [{"when": w, "value": v} for w, v in sorted(states.items())]


def near_rail(v: float, vdd: float) -> bool:
    """A stored level within 10 % of VDD of the nearer rail (a leakage state is kept)."""
    return min(v, vdd - v) <= 0.1 * vdd


def _node(S, net: str) -> str:
    """Bench name of a CDL net: a pin is a top-level node, an inner net lives in x0."""
    return net.lower() if net in S.cell.outputs else f"x0.{net.lower()}"


def to_vector(S, w: dict, vec: dict, t1: float) -> dict:
    """Waves w continued to the input vector vec from t1 on: data first, the clock last."""
    for p, v in vec.items():
        last = w.get(p, [(0, 1 if p == S.clr else 0)])[-1][1]
        if v != last:
            w = then(w, p, S.edge(t1 + (0.6 if p == S.clk else 0.3), ramp(DSLEW), last, v))
    return w


def pin_caps(S, corner, workdir, pins=None):
    """Input capacitance (pF) per pin: charge into the pin over a CAP_SLEW edge / VDD, rising
    and then falling, from every stored Q and every vector of the other inputs; the Liberty
    value is the largest (an open latch's D drives Q: several times its closed value).  With
    S.ranged_caps also the charge to the edge's 50 % crossing / (VDD / 2) (what a driver's delay
    to 50 % sees), and the range: the least and the greatest of both over the states."""
    caps = {}
    load = settings()["loads"][0]
    r = ramp(CAP_SLEW)
    wait = settle(CAP_SLEW, load)
    for pin in pins or S.cell.inputs:
        d = S.deck(corner, load)
        k = 0
        for vec in S.cap_vectors():
            if vec.get(pin, 0):
                continue
            for q0, d_clear in itertools.product((0, 1), S.d_clear_levels):
                w, t = prep(S, q0, load, d_clear)
                w = to_vector(S, w, {**vec, pin: 0}, t + 0.3)
                t2 = t + 0.9 + S.vector_settle + r / 2       # the vector's clock edge at t + 0.9
                t3 = t2 + r + wait
                S.drive(d, then(w, pin, S.edge(t2, r, 0, 1) + S.edge(t3, r, 1, 0)))
                d.tran(t3 + r / 2 + wait)
                d.measure(f"s{k}", [d.charge("qr", pin, t2 - r / 2, t3 - r / 2),
                                    d.charge("qf", pin, t3 - r / 2, None),
                                    d.charge("hr", pin, t2 - r / 2, t2),
                                    d.charge("hf", pin, t3 - r / 2, t3)])
                k += 1
        res = d.run(workdir, f"cap_{pin}")
        full = [(abs(res[f"s{i}"][0]) / d.vdd * 1e12, abs(res[f"s{i}"][1]) / d.vdd * 1e12) for i in range(k)]
        half = [(abs(res[f"s{i}"][2]) / d.vdd * 2e12, abs(res[f"s{i}"][3]) / d.vdd * 2e12) for i in range(k)]
        caps[pin] = cap_range(full + half) if S.ranged_caps else worst_cap(full)
    return caps


def parts(cell) -> list[str]:
    """Independent pieces of one sequential cell's characterisation (run in parallel)."""
    S = Seq(cell)
    tests = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"] + (["recovery", "removal"] if S.clr else [])
    return ["tables", "misc"] + tests


def top_transition(cell, corner, load, workdir, tag) -> float:
    """The slowest Q transition (ns) of every table's arc, both edges (clear: from every
    CLEAR_STATES), at the top input slew and one load (bench.top_load)."""
    S = Seq(cell)
    g = {"slews": settings()["slews"][-1:], "loads": [load]}
    decks = [(clock_to_q(S, corner, g, clock_power=False), ["0_0r", "0_0f"])]
    if S.latch:
        decks.append((latch_d_to_q(S, corner, g), ["0_0r", "0_0f"]))
    if S.clr:
        decks.append((clear_to_q(S, corner, g), [f"0_0s{k}" for k in range(len(CLEAR_STATES))]))
    worst = 0.0
    for n, (d, keys) in enumerate(decks):
        res = d.run(workdir, f"{tag}_{n}")
        worst = max([worst] + [res[k][1] * 1e9 for k in keys])
    return worst


def run_part(cell, corner, part, workdir) -> dict:
    S = Seq(cell)
    s = {**settings(), **grid(S)}
    if part == "tables":
        d = clock_to_q(S, corner)
        res = d.run(workdir, "clk_q")
        vdd = d.vdd
        n = len(s["slews"])
        rise, fall = cycle(_tables(res, "r", vdd, s, "rise"), _tables(res, "f", vdd, s, "fall"))
        arcs = [{"pin": S.clk, "out": S.q, "type": "rising_edge", "sense": "non_unate",
                 "rise": rise, "fall": fall}]
        clkpow = {"rise": [-res[f"{i}c"][0] * vdd * 1e12 for i in range(n)],
                  "fall": [-res[f"{i}c"][1] * vdd * 1e12 for i in range(n)]}
        if S.latch:
            r2 = latch_d_to_q(S, corner).run(workdir, "d_q")
            rise, fall = cycle(_tables(r2, "r", vdd, s, "rise"), _tables(r2, "f", vdd, s, "fall"))
            arcs.append({"pin": S.d, "out": S.q, "type": "combinational", "sense": "positive_unate",
                         "rise": rise, "fall": fall})
        if S.clr:
            rc = clear_to_q(S, corner).run(workdir, "clear_q")
            fall = None
            for k in range(len(CLEAR_STATES)):
                fall = _worst(fall, _tables(rc, f"s{k}", vdd, s, "fall"))
            nonnegative(fall["energy"], f"{cell.name} {corner}: clear -> {S.q} internal energy")
            arcs.append({"pin": S.clr, "out": S.q, "type": "clear", "sense": "positive_unate",
                         "fall": fall})
        return {"arcs": arcs, "clock_power": clkpow, "loads": s["loads"]}
    if part == "misc":
        return {"min_pulse": min_pulse(S, corner, workdir), "leakage": leakage(S, corner, workdir),
                "pins": pin_caps(S, corner, workdir)}
    cs = s["constraint_slews"]
    return {"constraints": {part: [[search(S, corner, part, ds, ck, workdir, f"{part}_{a}_{b}")
                                    for b, ck in enumerate(cs)] for a, ds in enumerate(cs)]}}


def assemble(fragments: list[dict]) -> dict:
    out = {"constraints": {}}
    for f in fragments:
        for k, v in f.items():
            if k == "constraints":
                out["constraints"].update(v)
            elif k == "arcs":
                out.setdefault("arcs", []).extend(v)
            elif k == "pins":
                out.setdefault("pins", {}).update(v)
            else:
                out[k] = v
    return out
