"""Sequential cells (flip-flop with clear, latch): clock-to-Q and clear-to-Q NLDM tables,
clock pin power, setup/hold, recovery/removal and minimum pulse widths, leakage per state.

Constraint search (stated in the Liberty header): the data edge is swept towards the clock
edge; a point passes when Q has crossed 50 % by t_clock + (1 + pushout) x the reference
clock-to-Q (data settled long before) and still holds the right value at the end.  Each sweep
brackets the first failure of the previous one; the constraint is the last passing offset.
"""
from .bench import CharError, Deck, ramp, settings
from .comb import _tables, _worst, settle

DSLEW = 0.1          # ns, slew of the signals that are not being swept


class Seq:
    def __init__(self, cell):
        self.cell = cell
        q = cell.seq
        self.kind, self.clk, self.d, self.q = q["kind"], q["clock"], q["data"], q["output"]
        self.clr = q.get("clear")
        self.others = [p for p in cell.inputs if p not in (self.clk, self.d, self.clr)]

    def deck(self, corner, load):
        src = {self.clk: "pwl", self.d: "pwl"}
        if self.clr:
            src[self.clr] = "pwl"
        for p in self.others:         # extra inputs held inactive (0)
            src[p] = 0
        return Deck(self.cell.name, corner, src, {self.q: load})

    def drive(self, d, clk, data, clr=None):
        d.pwl(self.clk, clk)
        d.pwl(self.d, data)
        if self.clr:
            d.pwl(self.clr, clr or [(0, 1)])

    @staticmethod
    def edge(t, r, frm, to):
        """(start, level), (end, level) of one edge whose 50 % point is at t."""
        return [(t - r / 2, frm), (t + r / 2, to)]


def clock_to_q(S, corner, workdir):
    """CLK->Q (ff: rising edge; latch: GATE rising with D already set) rise and fall tables,
    plus the clock pin's own energy per edge when Q does not change."""
    s = settings()
    d = S.deck(corner, s["loads"][0])
    rd = ramp(DSLEW)
    for i, sl in enumerate(s["slews"]):
        for j, c in enumerate(s["loads"]):
            r, w = ramp(sl), settle(sl, c)
            t0 = 1.0                                     # clear released (or D set) here
            tA = t0 + 1.0 + r                            # edge 1: Q rises
            tF = tA + r + w                              # clock falls
            tDfall = tF + r + w / 2                      # D -> 0 while clock low
            tB = tF + r + w                              # edge 2: Q falls
            tF2 = tB + r + w                             # edge 3 (fall), 4 (rise): Q stays 0
            tB2 = tF2 + r + w
            tend = tB2 + r + w
            clk = [(0, 0)] + S.edge(tA, r, 0, 1) + S.edge(tF, r, 1, 0) + S.edge(tB, r, 0, 1) \
                + S.edge(tF2, r, 1, 0) + S.edge(tB2, r, 0, 1)
            data = [(0, 1)] + S.edge(tDfall, rd, 1, 0)
            clr = [(0, 0)] + S.edge(t0, rd, 0, 1)
            if S.kind == "latch":
                # Q follows D while transparent: set D low at start, high before edge 1
                data = [(0, 0)] + S.edge(t0, rd, 0, 1) + S.edge(tDfall, rd, 1, 0)
            S.drive(d, clk, data, clr)
            d.load(S.q, c)
            d.tran(tend)
            d.measure(f"{i}_{j}", [
                d.delay("d1", S.clk, "rise", S.q, "rise", td=tA - r), d.slew("s1", S.q, "rise", td=tA - r),
                d.delay("d2", S.clk, "rise", S.q, "fall", td=tB - r), d.slew("s2", S.q, "fall", td=tB - r),
                d.energy("e1", tA - r, tF - r), d.energy("e2", tB - r, tF2 - r),
                d.energy("e3", tF2 - r, tB2 - r), d.energy("e4", tB2 - r, tend)])
    return d


def clear_to_q(S, corner):
    """Clear (active low) -> Q fall table, clear slew x load."""
    s = settings()
    d = S.deck(corner, s["loads"][0])
    rd = ramp(DSLEW)
    for i, sl in enumerate(s["slews"]):
        for j, c in enumerate(s["loads"]):
            r, w = ramp(sl), settle(sl, c)
            tA = 1.0
            tF = tA + rd + w
            tR = tF + rd + w                              # clear falls: Q falls
            tend = tR + r + w
            S.drive(d, [(0, 0)] + S.edge(tA, rd, 0, 1) + S.edge(tF, rd, 1, 0), [(0, 1)],
                    [(0, 1)] + S.edge(tR, r, 1, 0))
            d.load(S.q, c)
            d.tran(tend)
            d.measure(f"{i}_{j}", [d.delay("d", S.clr, "fall", S.q, "fall", td=tR - r),
                                   d.slew("s", S.q, "fall", td=tR - r),
                                   d.energy("e", tR - r, tend)])
    return d


# --- constraints ---------------------------------------------------------------------------
def _stimulus(S, test, x, rd, rc, w):
    """Waveforms for one constraint test at offset x (ns): clk, data, clear, the clock event
    time tE (50 %) and Q's right final level.  ff: capture on the rising clock edge at tE;
    latch: close on the falling gate edge at tE."""
    t0 = 1.0
    tE = t0 + 2 * w + abs(x) + rd + rc
    clr = [(0, 0)] + S.edge(t0, rd, 0, 1)                   # start from Q = 0
    tp = t0 + w / 2                                         # early pulse / gate opening
    if S.kind == "latch":
        clk = [(0, 0)] + S.edge(tp, rc, 0, 1) + S.edge(tE, rc, 1, 0)
        pre = clk
    else:
        clk = [(0, 0)] + S.edge(tE, rc, 0, 1)
        pre = [(0, 0)] + S.edge(tp, rc, 0, 1) + S.edge(tp + w / 4, rc, 1, 0) + S.edge(tE, rc, 0, 1)
    if test == "setup_rise":                                # D rises x before the event
        return clk, [(0, 0)] + S.edge(tE - x, rd, 0, 1), clr, tE, 1
    if test == "setup_fall":                                # Q preset to 1, D falls x before
        return pre, [(0, 1)] + S.edge(tE - x, rd, 1, 0), clr, tE, 0
    if test == "hold_rise":                                 # D=1 captured, drops x after
        return clk, [(0, 1)] + S.edge(tE + x, rd, 1, 0), clr, tE, 1
    if test == "hold_fall":                                 # D=0 captured, rises x after
        return pre, [(0, 1)] + S.edge(t0 + w, rd, 1, 0) + S.edge(tE + x, rd, 0, 1), clr, tE, 0
    if test == "recovery":                                  # clear released x before the edge
        return clk, [(0, 1)], [(0, 0)] + S.edge(tE - x, rd, 0, 1), tE, 1
    if test == "removal":                                   # clear released x after the edge
        return clk, [(0, 1)], [(0, 0)] + S.edge(tE + x, rd, 0, 1), tE, 0
    t1 = tE
    if test == "clock_high":                                # high pulse x loads D = 1
        if S.kind == "latch":
            return ([(0, 1)] + S.edge(t0, rd, 1, 0) + S.edge(t1, rc, 0, 1) + S.edge(t1 + x, rc, 1, 0),
                    [(0, 0)] + S.edge(t0 + w / 2, rd, 0, 1), None, t1 + x, 1)
        return [(0, 0)] + S.edge(t1, rc, 0, 1) + S.edge(t1 + x, rc, 1, 0), [(0, 1)], clr, t1 + x, 1
    if test == "clock_low":                                 # ff: low pulse x reloads the master
        return ([(0, 1)] + S.edge(t1, rc, 1, 0) + S.edge(t1 + x, rc, 0, 1),
                [(0, 0)] + S.edge(t1 - w / 2, rd, 0, 1), clr, t1 + x, 1)
    if test == "clear_low":                                 # Q=1, clear pulse x resets it
        return ([(0, 0)] + S.edge(tp, rc, 0, 1) + S.edge(tp + w / 4, rc, 1, 0), [(0, 1)],
                [(0, 1)] + S.edge(t1, rd, 1, 0) + S.edge(t1 + x, rd, 0, 1), t1 + x, 0)
    raise CharError(f"unknown constraint test {test}")


def search(S, corner, test, dslew, cslew, ref, workdir, tag, span=None, floor=False):
    """Smallest passing x (ns): each sweep brackets the first failure of the previous one."""
    s = settings()
    n = s["sweep_points"]
    lo, hi = span or s["sweep_span"]
    rd, rc = ramp(dslew), ramp(cslew)
    w = settle(max(dslew, cslew), s["loads"][0])
    for stage in range(s["sweep_stages"]):
        xs = [hi - (hi - lo) * k / (n - 1) for k in range(n)]       # from easy to hard
        d = S.deck(corner, s["loads"][0])
        wants = []
        for k, x in enumerate(xs):
            clk, data, clr, tE, want = _stimulus(S, test, x, rd, rc, w)
            tend = tE + 2 * w + abs(x) + rd
            S.drive(d, clk, data, clr)
            d.tran(tend)
            tchk = tE + (1 + s["pushout"]) * ref
            d.measure(f"x{k}", [f"qa find v({S.q.lower()}) at={tchk:.6g}e-9",
                                f"qe find v({S.q.lower()}) at={tend - 0.05:.6g}e-9"])
            wants.append(want)
        res = d.run(workdir, f"{tag}_{stage}")
        th = s["delay_threshold"] * d.vdd
        ok = [all((v > th) == bool(want) for v in res[f"x{k}"]) for k, want in enumerate(wants)]
        if not ok[0]:
            raise CharError(f"{S.cell.name} {corner} {test}: fails even at {xs[0]:.3f} ns")
        if all(ok):
            if stage == 0 and not floor:
                raise CharError(f"{S.cell.name} {corner} {test}: passes even at {xs[-1]:.3f} ns")
            return xs[-1]
        f = ok.index(False)
        hi, lo = xs[f - 1], xs[f]
    return hi


def characterise(cell, corner, workdir):
    s = settings()
    S = Seq(cell)
    d = clock_to_q(S, corner, workdir)
    res = d.run(workdir, "clk_q")
    vdd = d.vdd
    n, m = len(s["slews"]), len(s["loads"])
    rise = _tables(res, 0, 1, 4, vdd, s, "rise")
    fall = _tables(res, 2, 3, 5, vdd, s, "fall")
    arcs = [{"pin": S.clk, "out": S.q, "type": "rising_edge", "sense": "non_unate",
             "rise": rise, "fall": fall}]
    clkpow = {"rise": [-res[f"{i}_0"][7] * vdd * 1e12 for i in range(n)],
              "fall": [-res[f"{i}_0"][6] * vdd * 1e12 for i in range(n)]}
    if S.kind == "latch":
        arcs.append(_latch_d_to_q(S, corner, workdir))
    if S.clr:
        dc = clear_to_q(S, corner)
        rc = dc.run(workdir, "clear_q")
        arcs.append({"pin": S.clr, "out": S.q, "type": "clear", "sense": "positive_unate",
                     "fall": {"delay": [[rc[f"{i}_{j}"][0] * 1e9 for j in range(m)] for i in range(n)],
                              "transition": [[rc[f"{i}_{j}"][1] * 1e9 for j in range(m)] for i in range(n)],
                              "energy": [[-rc[f"{i}_{j}"][2] * vdd * 1e12 for j in range(m)] for i in range(n)]}})
    # constraints on the data (and clear) pin, reference clock-to-Q at the lightest load
    cs = s["constraint_slews"]
    mid = n // 2
    ref = max(rise["delay"][mid][0], fall["delay"][mid][0])
    cons = {}
    tests = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
    if S.clr:
        tests += ["recovery", "removal"]
    for test in tests:
        cons[test] = [[search(S, corner, test, ds, ck, ref, workdir, f"{test}_{a}_{b}")
                       for b, ck in enumerate(cs)] for a, ds in enumerate(cs)]
    hold = {S.clr: 1} if S.clr else {}
    return {"arcs": arcs, "clock_power": clkpow, "constraints": cons,
            "min_pulse": min_pulse(S, corner, ref, workdir),
            "leakage": leakage(S, corner, workdir), "pins": pin_caps(cell, corner, workdir, hold)}


def _latch_d_to_q(S, corner, workdir):
    """Transparent latch D->Q tables (D slew x load) with the gate held open."""
    s = settings()
    d = S.deck(corner, s["loads"][0])
    for i, sl in enumerate(s["slews"]):
        for j, c in enumerate(s["loads"]):
            r, w = ramp(sl), settle(sl, c)
            t1 = 1.0 + w
            t2 = t1 + r + w
            tend = t2 + r + w
            S.drive(d, [(0, 0)] + S.edge(0.5, ramp(DSLEW), 0, 1),
                    [(0, 0)] + S.edge(t1, r, 0, 1) + S.edge(t2, r, 1, 0))
            d.load(S.q, c)
            d.tran(tend)
            d.measure(f"{i}_{j}", [
                d.delay("d1", S.d, "rise", S.q, "rise", td=t1 - r), d.slew("s1", S.q, "rise", td=t1 - r),
                d.delay("d2", S.d, "fall", S.q, "fall", td=t2 - r), d.slew("s2", S.q, "fall", td=t2 - r),
                d.energy("e1", t1 - r, t2 - r), d.energy("e2", t2 - r, tend)])
    res = d.run(workdir, "d_q")
    vdd = d.vdd
    return {"pin": S.d, "out": S.q, "type": "combinational", "sense": "positive_unate",
            "rise": _tables(res, 0, 1, 4, vdd, s, "rise"),
            "fall": _tables(res, 2, 3, 5, vdd, s, "fall")}


def min_pulse(S, corner, ref, workdir):
    """Minimum pulse widths (ns) by the same search on the pulse width."""
    tests = ["clock_high"] + (["clock_low"] if S.kind == "ff" else []) + (["clear_low"] if S.clr else [])
    lo = ramp(DSLEW) + 0.01                     # a pulse must be wider than its own edges
    # a pulse narrower than its edges cannot be applied: if even that passes, report it (floor)
    return {t: search(S, corner, t, DSLEW, DSLEW, ref, workdir, f"pulse_{t}", span=(lo, 4.0), floor=True)
            for t in tests}


def leakage(S, corner, workdir):
    """Leakage per state (pW): every input vector with Q preset to 0 and to 1 by .nodeset;
    a state the inputs do not allow (Q flips) is dropped."""
    from .comb import _when
    states = []
    for k, vec in enumerate(S.cell.vectors()):
        for qv in (0, 1):
            d = Deck(S.cell.name, corner, dict(vec), {})
            d.cards.append(f".nodeset v({S.q.lower()})={qv * d.vdd:.6g}")
            d.op_point("op", ["-i(vvdd)", f"v({S.q.lower()})"])
            p, q = d.run(workdir, f"leak_{k}_{qv}")["op"]
            if (q > d.vdd / 2) == bool(qv):
                states.append({"when": _when({**vec, S.q: qv}), "value": p * d.vdd * 1e12})
    return states


def pin_caps(cell, corner, workdir, hold=None):
    """Input capacitance (pF) per pin: charge into the pin over a 0.4 ns edge / VDD, with the
    other inputs at `hold` (default 0; an active-low clear held at 1)."""
    hold = hold or {}
    caps = {}
    for pin in cell.inputs:
        others = {p: hold.get(p, 0) for p in cell.inputs if p != pin}
        d = Deck(cell.name, corner, {pin: "pwl", **others}, {o: 0.002 for o in cell.outputs})
        r = ramp(0.4)
        d.pwl(pin, [(0, 0), (1, 0), (1 + r, 1), (6, 1), (6 + r, 0)])
        d.tran(11)
        d.measure("c", [d.charge("q1", pin, 0.5, 6), d.charge("q2", pin, 5.5, 11)])
        q1, q2 = d.run(workdir, f"cap_{pin}")["c"]
        caps[pin] = {"rise_cap": abs(q1) / d.vdd * 1e12, "fall_cap": abs(q2) / d.vdd * 1e12}
    return caps
