"""The checker's benches: each simulates one Liberty entry at one sample point on the extracted
netlist and returns what it measured (ns, pF, pJ, pW), with the input edge that moved each
output edge.  Definitions are the Liberty's (its header): delays between the input and output
threshold crossings, transitions between the slew thresholds, an input slew applied as a
linear ramp over slew / (upper - lower threshold), internal energy per output edge = half
the energy drawn from VDD over the output's cycle (up and down) minus C_load VDD^2.
"""
import functools
import itertools
import re
import tomllib
from pathlib import Path

from ... import ROOT
from .read import Cell, Library, evaluate, when
from .sim import GROUP_SHUNT, Bench, SimFailure, Waves, final_state, subckt

FAST = 0.1           # ns, slew of every edge that is not the one under test
CAP_SLEW = 0.4       # ns, input edge of the capacitance benches (the middle of the slew index)
CAP_STEP = 0.05      # ns, largest step of the long transients (TIMBER capacitance, the group
                     # check), whose charges are integrated over ngspice's own timepoints and
                     # levels read settled: TBFF2_1 DCK2 at tt within 0.3 % of 0.01 ns, 2.5 against 6 min
SETTLED_I = 1e-7     # A: a window ends with the supply current below this (tail < 1e-3 pJ)
TIMBER_SETTLE = 2.0  # ns from a TIMBER state's clock edge to the measured pin's edge: its clock
                     # nodes move for over 1 ns at ss (TBFF2_1's DCK2, S1 = 1, CLK = 1, drew
                     # 18.78 fF 0.6 ns after CLK and 20.23 fF 2 ns after, characteriser's bench)
# the operating point of a leakage state, tried in turn until one converges and keeps Q (the
# TIMBER elements at -40 C have nodes with no DC path): as it is, then with a shunt on every
# node, the weakest first, each checked to pass < 1 % of the leakage.  (extra .options, ohm)
LEAK_TRIES = [("", None)] + [(f"itl1=1000 itl6=1000 rshunt={r:g}", r) for r in (1e18, 1e17, 1e16)]


class Thresholds:
    def __init__(self, lib: Library):
        h = lib.header
        self.d_in = float(h["input_threshold_pct_rise"]) / 100
        self.d_out = float(h["output_threshold_pct_rise"]) / 100
        self.lo = float(h["slew_lower_threshold_pct_rise"]) / 100
        self.hi = float(h["slew_upper_threshold_pct_rise"]) / 100
        self.derate = float(h.get("slew_derate_from_library", 1))

    def ramp(self, slew: float) -> float:
        """0-100 % time of a linear edge whose slew, as the Liberty states it (the time between
        the slew thresholds times slew_derate_from_library), is `slew`."""
        return slew / self.derate / (self.hi - self.lo)


class Drive:
    """PWL waves built edge by edge; each edge is placed by its 50 % time."""

    def __init__(self, init: dict):
        self.w = {p: [(0.0, v)] for p, v in init.items()}

    def edge(self, pin, t50, ramp, to):
        last = self.w[pin][-1]
        if t50 - ramp / 2 <= last[0]:
            raise SimFailure(f"edge of {pin} at {t50:.4g} ns starts before its previous point")
        if last[1] != to:
            self.w[pin] += [(t50 - ramp / 2, last[1]), (t50 + ramp / 2, to)]

    def on(self, bench: Bench):
        for p, pts in self.w.items():
            bench.pwl(p, pts)


class NotSettled(SimFailure):
    pass


def window(ramp, load):
    """ns after an edge by which the output has settled (checked, never assumed)."""
    return 2.0 + 2 * ramp + 60 * load


def widening(bench):
    """Run bench(W) with the window W of `window`, doubled (up to 3 times) while an output
    has not settled within it (a delayed-clock generator's tap comes ns after its edge)."""
    @functools.wraps(bench)
    def run(*args, **kw):
        for k in range(4):
            try:
                return bench(*args, widen=2 ** k, **kw)
            except NotSettled:
                if k == 3:
                    raise
    return run


def check_settled(w: Waves, node: str, level: int, t: float, what: str):
    y = w.at(node, t)
    i = abs(_value_at(w, "i(vvdd)", t))
    if abs(y - level) > 0.02 or i > SETTLED_I:
        raise NotSettled(f"{what}: not settled at {t:.4g} ns (v({node}) = {y:.3f} VDD, |i(VDD)| = {i:.3g} A)")


def _value_at(w: Waves, vec: str, t: float) -> float:
    for k in range(1, len(w.t)):
        if w.t[k] >= t:
            return w.v[vec][k]
    return w.v[vec][-1]


def edge_measure(w: Waves, th: Thresholds, inp, in_dir, out, t_after):
    """(output direction, delay, transition) of the first output edge after the input's 50 %
    crossing (after t_after)."""
    t_in = w.crossing(inp, th.d_in, in_dir, t_after)
    best = None
    for od in ("rise", "fall"):
        try:
            t = w.crossing(out, th.d_out, od, t_in)
        except SimFailure:
            continue
        if best is None or t < best[1]:
            best = (od, t)
    if best is None:
        raise SimFailure(f"{out} does not move after {inp} {in_dir} at {t_in:.4g} ns")
    od, t_out = best
    a, b = (th.lo, th.hi) if od == "rise" else (th.hi, th.lo)
    t1 = w.crossing(out, a, od, t_in - 5.0)
    t2 = w.crossing(out, b, od, t1)
    return od, t_out - t_in, (t2 - t1) * th.derate


# --- combinational arcs ------------------------------------------------------------------
def sensitizing(cell: Cell, pin: str, out: str) -> list[dict]:
    """Every vector of the other inputs under which out follows pin (Liberty function)."""
    others = [p for p in cell.inputs() if p != pin]
    f = cell.pins[out].attrs["function"]
    res = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if evaluate(f, {**side, pin: 0}) != evaluate(f, {**side, pin: 1}):
            res.append(side)
    return res


@widening
def comb_point(lib, cell, pin, out, slew, load, corner, work: Path, tag, sides=None, widen=1) -> dict:
    """pin up then down under every sensitising vector, out loaded: per output edge the worst
    delay and transition, the internal energy per edge (worst vector) and the senses seen."""
    th = Thresholds(lib)
    r = th.ramp(slew)
    W = window(r, load) * widen
    res = {"pairs": set(), "rise": [], "fall": [], "energy": []}
    for k, side in enumerate(sides or sensitizing(cell, pin, out)):
        b = Bench(cell.name, corner, loads={out: load})
        for p, v in side.items():
            b.level(p, v)
        t1 = 1.0 + r / 2
        t2 = t1 + W
        d = Drive({pin: 0})
        d.edge(pin, t1, r, 1)
        d.edge(pin, t2, r, 0)
        d.on(b)
        w = b.transient(t2 + W, work, f"{tag}_{k}", [pin, out])
        e = []
        for t, in_dir in ((t1, "rise"), (t2, "fall")):
            od, dl, tr = edge_measure(w, th, pin, in_dir, out, t - r)
            check_settled(w, out, od == "rise", t + W - r / 2 - 0.01, f"{cell.name} {corner} {pin}->{out}")
            res["pairs"].add((in_dir, od))
            res[od].append((dl, tr))
            e.append(w.energy(t - r / 2, t + W - r / 2))
        res["energy"].append((sum(e) - load * b.vdd ** 2) / 2)
    e = [(x, x) for x in res["energy"]]
    return {**largest(res["rise"], ("cell_rise", "rise_transition")), **largest(res["fall"], ("cell_fall", "fall_transition")),
            **largest(e, ("rise_power", "fall_power")), "sense": sense_of(res["pairs"]), "kind": "combinational"}


def largest(rows, names) -> dict:
    """{name: the largest value of its column over the rows}: the worst vector or state."""
    return {n: max(r[i] for r in rows) for i, n in enumerate(names)}


def sense_of(pairs) -> str:
    same = any(a == b for a, b in pairs)
    opposite = any(a != b for a, b in pairs)
    return "non_unate" if same and opposite else "positive_unate" if same else "negative_unate"


# --- leakage -------------------------------------------------------------------------------
def leakage(lib, cell, corner, work: Path) -> dict:
    """Operating point (pW) of every `when` state of the Liberty, or of the cell alone when it
    has none.  A state that stores Q (flip-flop, latch, TIMBER element) is first reached by a
    transient from the inputs (Q prepared at either level, then the vector, the clock last);
    every net voltage at its end seeds the operating point (.nodeset), which must keep Q.  A
    state no operating point holds is given as the reason (a string) instead of a value."""
    b = Bench(cell.name, corner)
    conds = [c for c, _ in cell.leakage] or [""]
    path, _, _ = subckt(cell.name)
    if not re.search(r"^X\S*\s.*\bsg13_hv_[np]mos\b", path.read_text(), re.M):
        return {c: 0.0 for c in conds}       # capacitors only: no DC path (an op would report gmin)
    res = {}
    for k, cond in enumerate(conds):
        st = when(cond) if cond else {}
        vec = {**quiet_levels(cell), **{p: v for p, v in st.items() if p in cell.inputs()}}
        seed, q = (_stored_state(cell, corner, vec, st, work, f"leak{k}"), Roles(cell).q) if cell.seq else ({}, None)
        try:
            res[cond] = _held_op(b, cell, corner, cond, vec, st, seed, q, work, f"leak{k}") * b.vdd * 1e12
        except SimFailure as e:
            res[cond] = str(e)
    return res


def _held_op(b, cell, corner, cond, vec, st, seed, q, work, tag) -> float:
    """VDD current (A) of the first operating point of LEAK_TRIES that converges, keeps Q and
    whose shunts (if any) can pass < 1 % of it."""
    why = []
    for k, (options, shunt) in enumerate(LEAK_TRIES):
        try:
            amps, vq = b.op_current(vec, work, f"{tag}_{k}", seed, q, options)
        except SimFailure as e:
            why.append(f"'{options}': no convergence ({str(e).splitlines()[-1][:60]})")
            continue
        if q and abs(vq - st.get(q, round(vq))) > 0.1:
            why.append(f"'{options}': Q lost (v(Q) = {vq:.2f} VDD)")
        elif shunt and (len(seed) + len(vec)) * b.vdd / shunt > 0.01 * abs(amps):
            why.append(f"'{options}': the shunts could pass more than 1 % of {abs(amps):.3g} A")
        else:
            return amps
    raise SimFailure(f"{cell.name} {corner}: no operating point holds {cond}: " + "; ".join(why))


def _stored_state(cell, corner, vec, st, work, tag) -> dict:
    R = Roles(cell)
    q = st.get(R.q)
    for q0 in ((q, 1 - q) if q is not None else (0,)):
        dr, t0 = R.start(q0, 1.0)
        for p, v in sorted(vec.items(), key=lambda pv: pv[0] == R.clk):       # the clock last
            dr.edge(p, t0 + (0.6 if p == R.clk else 0.3), FAST, v)
        b = Bench(cell.name, corner)
        dr.on(b)
        volts = final_state(b, t0 + 4.0, work, f"{tag}_{q0}")
        if q is None or (volts[R.q.lower()] > b.vdd / 2) == bool(q):
            return {n: v / b.vdd for n, v in volts.items() if "#" not in n and n not in ("vdd", "vss")}
    raise SimFailure(f"{cell.name} {corner}: no input sequence reaches the leakage state {st}")


def quiet_levels(cell: Cell) -> dict:
    """Inputs a `when` does not name: clear inactive, TIMBER taps low, selects at level 0."""
    t = timber(cell.name)
    lv = {p: 0 for p in cell.inputs()}
    clear = cell.seq.get("clear", "")
    if clear.startswith("!"):
        lv[clear[1:]] = 1
    if t:
        lv[t["clear"]] = 1
        lv.update(t["level0"])
    return lv


def timber(name: str) -> dict:
    p = ROOT / "cells" / name / "cell.toml"
    with open(p, "rb") as f:
        return tomllib.load(f).get("timber", {})


# --- flip-flop and latch ---------------------------------------------------------------------
class Roles:
    """Clock, data, clear and output of a plain sequential cell, from its ff/latch group."""

    def __init__(self, cell: Cell):
        s = cell.seq
        self.latch = s["kind"] == "latch"
        self.clk = s["enable" if self.latch else "clocked_on"]
        self.d = s["data_in" if self.latch else "next_state"]
        self.clr = s["clear"].lstrip("!") if s.get("clear") else None
        state = cell.seq["args"][0] if cell.seq.get("args") else "IQ"
        self.q = next(o for o in cell.outputs() if cell.pins[o].attrs.get("function") == state)
        self.inputs = cell.inputs()
        self.base = quiet_levels(cell)

    def start(self, q: int, wait: float = 2.0, d0: int | None = None) -> tuple[Drive, float]:
        """Waves that store Q = q, and when they are done (Q settled `wait` ns after its edge).
        ff: the clear, then for q = 1 a clock pulse with D = 1; latch: open with D = q, then
        closed."""
        init = dict(self.base)
        if self.latch:
            init[self.clk], init[self.d] = 1, q
            dr = Drive(init)
            dr.edge(self.clk, 0.5, FAST, 0)
            return dr, 1.0
        init[self.d] = q if d0 is None else d0         # d0: D while the clear holds, then q
        if self.clr:
            init[self.clr] = 0
        dr = Drive(init)
        dr.edge(self.clr, 0.3, FAST, 1)
        dr.edge(self.d, 0.55, FAST, q)
        if q:
            dr.edge(self.clk, 0.8, FAST, 1)
            dr.edge(self.clk, 0.8 + wait, FAST, 0)
            return dr, 1.8 + wait
        return dr, 1.0


# --- the ff / latch group against the cell --------------------------------------------------
def definition(name: str) -> dict:
    """The cell's own roles (cells/<name>/cell.toml [sequential] or [timber]: clock, data,
    clear), never the Liberty's group, which the group check judges."""
    with open(ROOT / "cells" / name / "cell.toml", "rb") as f:
        d = tomllib.load(f)
    return d.get("timber") or d.get("sequential") or {}


def function_plan(cell: Cell, corner: str) -> dict:
    """Stimulus of the group check: per cycle, in slots of their own, D then the clear in the
    clock's high phase, the falling edge, D then the clear in the low phase, the rising edge;
    16 cycles take every combination of those four levels.  TIMBER elements: the study's
    clock, ideal taps at j*c/k, selects at level 0, high-phase changes past c + 2 ns (data
    later than the checking period is the next cycle's); other cells a 10 ns clock.  Q is
    sampled 0.2 ns before every change.  {"init", "events": [(t, pin, 0|1)], "samples": [t]}."""
    r = definition(cell.name)
    clk, d, clr = r["clock"], r["data"], r.get("clear")
    if timber(cell.name):
        T = Timber(cell, corner)
        period, hi = T.period, T.c + 2.0
    else:
        period, hi = 10.0, 2.0
    half = period / 2
    init = {**quiet_levels(cell), clk: 0, d: 0, **({clr: 1} if clr else {})}
    events, e = [], 1.0
    for d_hi, r_hi, d_lo, r_lo in itertools.product((1, 0), repeat=4):
        events.append((e, clk, 1))
        events += [(e + hi, d, d_hi)] + ([(e + (hi + half) / 2, clr, r_hi)] if clr else [])
        events.append((e + half, clk, 0))
        events += [(e + half + 0.3 * half, d, d_lo)] + ([(e + half + 0.6 * half, clr, r_lo)] if clr else [])
        if timber(cell.name):
            events += [(e + dt, q, lv) for q, dt in T.taps.items() for lv, dt in ((1, dt), (0, dt + half))]
        e += period
    events.sort()
    changes = sorted({t for t, p, _ in events if p in (clk, d, clr)})
    return {"init": init, "events": events, "samples": [t - 0.2 for t in changes[1:]] + [e - 0.2]}


def group_function(lib, cell, corner, work, tag) -> dict:
    """ngspice on the extracted cell under `function_plan`: each output's level at each sample
    (a fraction of VDD)."""
    plan = function_plan(cell, corner)
    dr = Drive(plan["init"])
    for t, p, v in plan["events"]:
        dr.edge(p, t, FAST, v)
    b = Bench(cell.name, corner, loads={o: 0.005 for o in cell.outputs()})
    dr.on(b)
    w = b.transient(plan["samples"][-1] + 0.1, work, tag, cell.outputs(), step=CAP_STEP)
    return {o: [w.at(o, t) for t in plan["samples"]] for o in cell.outputs()}


@widening
def seq_clock_q(lib, cell, slew, load, corner, work, tag, widen=1) -> dict:
    """Clock -> Q: Q up at one opening edge and down at a later one; between them a closing edge
    and an opening edge with D = Q = 1 (the clock pin's own energy per edge) and D changed
    while the clock is closed (Q must not move: the arc is edge-triggered)."""
    th, R = Thresholds(lib), Roles(cell)
    r = th.ramp(slew)
    W = window(r, load) * widen
    dr, t0 = R.start(0)
    b = Bench(cell.name, corner, loads={R.q: load})
    dr.edge(R.d, t0 + 0.5, FAST, 1)
    ts = [t0 + 1.5 + r / 2 + k * W for k in range(6)]        # open, close, open, close, (D falls), open
    for k in range(4):
        dr.edge(R.clk, ts[k], r, 1 - k % 2)
    dr.edge(R.d, ts[3] + W / 2, FAST, 0)             # clock closed: Q holds 1
    dr.edge(R.clk, ts[5], r, 1)
    dr.on(b)
    w = b.transient(ts[5] + W, work, tag, [R.clk, R.d, R.q])
    what = f"{cell.name} {corner} {R.clk}->{R.q}"
    od1, d1, tr1 = edge_measure(w, th, R.clk, "rise", R.q, ts[0] - r)
    od2, d2, tr2 = edge_measure(w, th, R.clk, "rise", R.q, ts[5] - r)
    moved = [k for k in (1, 2, 3, 4) if abs(w.at(R.q, ts[k] + W - r / 2 - 0.01) - 1) > 0.02]
    if (od1, od2) != ("rise", "fall") or moved:
        raise SimFailure(f"{what}: Q moved {od1}/{od2} at the opening edges and at {moved} "
                         "(closing edge, or D while closed)")
    for t, q in ((ts[0], 1), (ts[1], 1), (ts[2], 1), (ts[5], 0)):
        check_settled(w, R.q, q, t + W - r / 2 - 0.01, what)
    e = {k: w.energy(ts[k] - r / 2, ts[k] + W - r / 2) for k in (0, 1, 2, 5)}
    internal = (e[0] + e[5] - load * b.vdd ** 2) / 2
    return {"cell_rise": d1, "rise_transition": tr1, "cell_fall": d2, "fall_transition": tr2,
            "rise_power": internal, "fall_power": internal, "kind": "rising_edge",
            "pin_rise_power": e[2], "pin_fall_power": e[1]}


def latch_d_q(lib, cell, slew, load, corner, work, tag) -> dict:
    """Open latch: D -> Q like a combinational arc."""
    R = Roles(cell)
    return comb_point(lib, cell, R.d, R.q, slew, load, corner, work, tag, sides=[{R.clk: 1}])


CLEAR_STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]      # (clock, data) while the clear falls


@widening
def clear_q(lib, cell, slew, load, corner, work, tag, widen=1) -> dict:
    """Clear -> Q fall from Q = 1 at every clock and data level: the worst delay, transition
    and energy drawn from VDD over the edge."""
    th, R = Thresholds(lib), Roles(cell)
    r = th.ramp(slew)
    W = window(r, load) * widen
    out = []
    for k, (ck, dv) in enumerate(CLEAR_STATES):
        dr, t0 = R.start(1, W)
        dr.edge(R.clk, t0, FAST, ck)
        dr.edge(R.d, t0 + 0.3, FAST, dv)
        tc = t0 + 1.5 + r / 2
        dr.edge(R.clr, tc, r, 0)
        b = Bench(cell.name, corner, loads={R.q: load})
        dr.on(b)
        w = b.transient(tc + W, work, f"{tag}_{k}", [R.clr, R.q])
        od, dl, tr = edge_measure(w, th, R.clr, "fall", R.q, tc - r)
        if od != "fall":
            raise SimFailure(f"{cell.name} {corner}: Q rose when {R.clr} fell")
        check_settled(w, R.q, 0, tc + W - 0.01, f"{cell.name} {corner} clear")
        out.append((dl, tr, w.energy(tc - r / 2, tc + W)))
    return {**largest(out, ("cell_fall", "fall_transition", "fall_power")), "sense": "positive_unate", "kind": "clear"}


# --- constraints and pulse widths: own bisection -----------------------------------------------
PUSHOUT = 0.10       # the Liberty header's criterion: Q by (1 + PUSHOUT) x the reference clock-to-Q
RESOLUTION = 0.002   # ns: bisection stops when pass and fail are closer than this
PASS_FAIL_STEP = 0.05    # ns, max transient step of pass/fail benches (their edges set the steps)


def bisect(passes, x_pass: float, x_fail: float, what: str, guess: float | None = None) -> float:
    """Smallest passing x (ns) in [x_fail, x_pass], which must pass at x_pass (if it passes at
    x_fail too, x_fail is returned: nothing narrower can be applied).  With a guess, the
    bracket starts +/- 0.03 ns around it and widens (x4 per try) until it holds the
    boundary; then halves until it is RESOLUTION wide.  The guess changes only how many
    simulations it takes, never the boundary found."""
    hi, lo = x_pass, x_fail
    if guess is not None:
        h = 0.03
        hi, lo = min(guess + h, x_pass), max(guess - h, x_fail)
        while not passes(hi):
            if hi >= x_pass:
                raise SimFailure(f"{what}: fails even at {x_pass:.3f} ns")
            lo, h = hi, 4 * h
            hi = min(hi + h, x_pass)
        while passes(lo):
            if lo <= x_fail:
                return x_fail
            hi, h = lo, 4 * h
            lo = max(lo - h, x_fail)
    else:
        if not passes(hi):
            raise SimFailure(f"{what}: fails even at {hi:.3f} ns")
        if passes(lo):
            return lo
    while hi - lo > RESOLUTION:
        mid = (hi + lo) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


# test -> (Q stored before, Q's right value after, D level before its tested edge)
CONSTRAINTS = {"setup_rise": (0, 1), "setup_fall": (1, 0), "hold_rise": (1, 0), "hold_fall": (0, 1),
               "recovery": (0, 1), "removal": (0, 0)}


def constraint(lib, cell, test, dslew, cslew, corner, work, tag, guess=None) -> float:
    """Setup/hold of D (named by D's edge), recovery/removal of the clear, against the
    clock's active edge (ff: rising; latch: closing); ns, by bisection on the offset x."""
    th, R = Thresholds(lib), Roles(cell)
    rd, rc = th.ramp(dslew), th.ramp(cslew)
    q0, q1 = CONSTRAINTS[test]
    final_only = R.latch or test == "removal"
    n = [0]

    def waves(x):
        if R.latch:                               # open from t = 0 with Q = D = q0
            dr, t0 = Drive({**R.base, R.clk: 1, R.d: q0}), 1.0
        else:
            dr, t0 = R.start(q0, 1.0)
        tE = t0 + 4.0 + rd + rc                 # active clock edge (50 %)
        if test.startswith("setup"):
            dr.edge(R.d, tE - x, rd, q1)
        elif test.startswith("hold"):
            dr.edge(R.d, t0 + 0.5, FAST, q1)     # the value the edge must take
            dr.edge(R.d, tE + x, rd, 1 - q1)
        else:                                     # clear held from t = 0, D = 1
            dr = Drive({**R.base, R.d: 1, R.clr: 0})
            dr.edge(R.clr, tE + (-x if test == "recovery" else x), rd, 1)
        dr.edge(R.clk, tE, rc, 0 if R.latch else 1)
        return dr, tE

    ref = None
    if not final_only:                            # clock-to-Q with the offset far from the edge
        dr, tE = waves(3.0)
        b = Bench(cell.name, corner, loads={R.q: 0.002})
        dr.on(b)
        w = b.transient(tE + 6.0, work, f"{tag}_ref", [R.q])
        ref = w.crossing(R.q, th.d_out, "rise" if q1 else "fall", tE) - tE

    def passes(x):
        dr, tE = waves(x)
        end = tE + 3.0 + abs(x)
        b = Bench(cell.name, corner, loads={R.q: 0.002})
        dr.on(b)
        n[0] += 1
        w = b.transient(end, work, f"{tag}_{n[0]}", [R.q], PASS_FAIL_STEP)
        ok = (w.at(R.q, end - 0.01) > 0.5) == bool(q1)
        if ref is not None:
            ok &= (w.at(R.q, tE + (1 + PUSHOUT) * ref) > th.d_out) == bool(q1)
        return ok

    return bisect(passes, 3.0, -3.0, f"{cell.name} {corner} {test}", guess)


def pulse(lib, cell, kind, corner, work, tag, guess=None) -> float:
    """Narrowest pulse (ns, 50 % to 50 %, FAST edges) after which Q ends right:
    clock_high loads D = 1 into Q = 0; clock_low (ff) reloads the master; clear_low resets Q = 1."""
    R = Roles(cell)
    r = Thresholds(lib).ramp(FAST)
    n = [0]

    def passes(x):
        q0, want = (1, 0) if kind == "clear_low" else (0, 1)
        if kind == "clock_low":                   # clock high from t = 0: the clear's release captures nothing
            dr = Drive({**R.base, R.d: 1, R.clk: 1, R.clr: 0})
            dr.edge(R.clr, 0.3, FAST, 1)
            t0 = 1.5
        else:
            dr, t0 = R.start(q0, 1.0)
            dr.edge(R.d, t0 + 0.3, FAST, 1)
            t0 += 1.0
        pin, a = {"clock_high": (R.clk, 1), "clock_low": (R.clk, 0), "clear_low": (R.clr, 0)}[kind]
        dr.edge(pin, t0, r, a)
        dr.edge(pin, t0 + x, r, 1 - a)
        b = Bench(cell.name, corner, loads={R.q: 0.002})
        dr.on(b)
        n[0] += 1
        end = t0 + x + 5.0
        w = b.transient(end, work, f"{tag}_{n[0]}", [R.q], PASS_FAIL_STEP)
        return (w.at(R.q, end - 0.01) > 0.5) == bool(want)

    return bisect(passes, 4.0, r + 0.01, f"{cell.name} {corner} {kind} pulse", guess)


# --- input capacitance -------------------------------------------------------------------------
def pin_cap(lib, cell, pin, corner, work, tag) -> dict:
    """Charge from the pin's source over a CAP_SLEW rising and then falling edge / VDD, under
    every vector of the other inputs (and every stored Q of a sequential cell), outputs at the
    lightest load; the largest per edge, pF.  A TIMBER element: `timber_pin_cap`."""
    if timber(cell.name):
        return timber_pin_cap(lib, cell, pin, corner, work, tag)
    th = Thresholds(lib)
    r = th.ramp(CAP_SLEW)
    W = window(r, 0.002)
    others = [p for p in cell.inputs() if p != pin]
    vecs = [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]
    R = Roles(cell) if cell.seq else None
    rise, fall = [], []
    k = 0
    for vec, q in itertools.product(vecs, (0, 1) if R else (None,)):
        if R:
            dr, t0 = R.start(q, 1.0)
            for p, v in sorted(vec.items(), key=lambda pv: pv[0] == R.clk):   # clock last
                dr.edge(p, t0 + (0.6 if p == R.clk else 0.3), FAST, v)
            dr.edge(pin, t0 + 0.15, FAST, 0)                       # the pin low before its edges
            t1 = t0 + 1.5 + r / 2
        else:
            dr = Drive({**vec, pin: 0})
            t1 = 1.0 + r / 2
        b = Bench(cell.name, corner, loads={o: 0.002 for o in cell.outputs()})
        dr.edge(pin, t1, r, 1)
        dr.edge(pin, t1 + W, r, 0)
        dr.on(b)
        k += 1
        w = b.transient(t1 + 2 * W, work, f"{tag}_{k}", [pin])
        src = f"i(vin_{pin})"
        rise.append(abs(w.integral(src, t1 - r / 2, t1 + W - r / 2)) / b.vdd * 1e12)
        fall.append(abs(w.integral(src, t1 + W - r / 2, t1 + 2 * W)) / b.vdd * 1e12)
    c = largest(list(zip(rise, fall)), ("rise_capacitance", "fall_capacitance"))
    return {**c, "capacitance": (c["rise_capacitance"] + c["fall_capacitance"]) / 2}


def timber_pin_cap(lib, cell, pin, corner, work, tag) -> dict:
    """A TIMBER element's pin: every vector of the other inputs (taps, selects, CLK, D; the
    clear inactive) from every stored Q, D held at either level while the clear is applied
    (a second master remembers it), as segments of one transient, each started by the clear.
    Per state and edge the whole charge / VDD and the charge to the edge's 50 % crossing /
    (VDD / 2); the range per edge is the least and the greatest of these, and capacitance the
    greatest (the Liberty header's convention for a pin with a range), pF."""
    r = Thresholds(lib).ramp(CAP_SLEW)
    W = window(r, 0.002)
    dr, starts, end = timber_cap_drive(cell, pin, r, W)
    b = Bench(cell.name, corner, loads={o: 0.002 for o in cell.outputs()})
    dr.on(b)
    w = b.transient(end, work, tag, [pin], step=CAP_STEP)
    src, q_v = f"i(vin_{pin})", 1e12 / b.vdd
    rise, fall = [], []
    for t1 in starts:
        rise += [abs(w.integral(src, t1 - r / 2, t1 + W - r / 2)) * q_v,
                 abs(w.integral(src, t1 - r / 2, t1)) * 2 * q_v]
        fall += [abs(w.integral(src, t1 + W - r / 2, t1 + 2 * W)) * q_v,
                 abs(w.integral(src, t1 + W - r / 2, t1 + W)) * 2 * q_v]
    return ranged(rise, fall)


def timber_cap_drive(cell, pin, r, W) -> tuple:
    """The waves of timber_pin_cap: (Drive, the 50 % time of each state's rising edge of the
    pin, the end).  The pin goes low before each state's vector (D and the clear are also
    driven to set the state up, and an edge to the level already held draws nothing)."""
    R, t = Roles(cell), timber(cell.name)
    base = {**quiet_levels(cell), pin: 0}
    others = [p for p in cell.inputs() if p not in (pin, t["clear"])]
    dr, s, starts = Drive(base), 0.0, []
    for bits in itertools.product((0, 1), repeat=len(others)):
        vec = dict(zip(others, bits))
        for q, d0 in itertools.product((0, 1), (0, 1)):
            for p in sorted(others, key=lambda p: p != R.clk):     # to the quiet levels, clock first
                dr.edge(p, s + (0.2 if p == R.clk else 0.4), FAST, base[p])
            dr.edge(R.d, s + 0.6, FAST, d0)                       # D while the clear holds
            dr.edge(R.clr, s + 0.8, FAST, 0)
            dr.edge(R.clr, s + 1.1, FAST, 1)
            dr.edge(R.d, s + 1.35, FAST, q)
            t0 = s + 1.8
            if q:                                                 # store 1: one clock pulse
                dr.edge(R.clk, t0, FAST, 1)
                dr.edge(R.clk, t0 + 1.0, FAST, 0)
                t0 += 2.0
            dr.edge(pin, t0 + 0.15, FAST, 0)                      # the pin low before its edges
            for p, v in sorted(vec.items(), key=lambda pv: pv[0] == R.clk):   # clock last
                dr.edge(p, t0 + (0.6 if p == R.clk else 0.3), FAST, v)
            t1 = t0 + 0.6 + TIMBER_SETTLE + r / 2
            dr.edge(pin, t1, r, 1)
            dr.edge(pin, t1 + W, r, 0)
            starts.append(t1)
            s = t1 + 2 * W
    return dr, starts, s


def ranged(rise: list, fall: list) -> dict:
    """A pin's capacitances from every state's measures, per edge: the greatest (capacitance:
    the greater edge's) and the range (least, greatest)."""
    c = largest(list(zip(rise, fall)), ("rise_capacitance", "fall_capacitance"))
    return {**c, "capacitance": max(c.values()),
            "rise_capacitance_range": (min(rise), c["rise_capacitance"]),
            "fall_capacitance_range": (min(fall), c["fall_capacitance"])}


# --- TIMBER elements ---------------------------------------------------------------------------
def params_and_variant(name: str) -> tuple[dict, dict]:
    """timber/params.toml and the element's variant with the 2 ns generator."""
    with open(ROOT / "timber" / "params.toml", "rb") as f:
        p = tomllib.load(f)
    return p, next(v for v in p["variant"].values()
                   if v["element"] == name and v["generator"].endswith("C2_1"))


class Timber:
    """The fixture the TIMBER Liberty model is stated for (README, TIMBER timing): CLK at the
    study's clock, each tap DCKj a clean copy of CLK delayed by j*c/k (c of the element's
    variant with the 2 ns generator at this corner, timber/params.toml), selects held; the
    constraints in the group instead (`group_bench`)."""

    def __init__(self, cell: Cell, corner: str):
        self.cell, self.corner = cell, corner
        t = timber(cell.name)
        self.t = t
        p, v = params_and_variant(cell.name)
        self.c = v["b_ns"][corner][-1]
        self.taps = {q: int(q[3:]) * self.c / v["k"] for q in cell.inputs() if q.startswith("DCK")}
        self.period = p["clock"]["period_ns"]
        self.high = self.period / 2
        self.gen, self.n = v["generator"], p["group"]["n"]      # the constraint benches' group

    def drive(self, edges, level: dict, r_clk=FAST, r_fall=FAST, r_tap=FAST, clear_at=0.3,
              ideal_taps=True) -> Drive:
        """CLK rising at each time in edges (50 %) and falling `high` later, the taps after it
        (ideal_taps=False: no tap sources, the generator drives them); the clear released at
        clear_at; other inputs at `level`."""
        t = self.t
        init = {p: 0 for p in self.cell.inputs() if ideal_taps or p not in self.taps}
        init.update(level)
        init[t["clear"]] = 0
        dr = Drive(init)
        dr.edge(t["clear"], clear_at, FAST, 1)
        for e in edges:
            dr.edge(t["clock"], e, r_clk, 1)
            dr.edge(t["clock"], e + self.high, r_fall, 0)
        for q, d in self.taps.items() if ideal_taps else ():
            for e in edges:
                dr.edge(q, e + d, r_tap, 1)
                dr.edge(q, e + d + self.high, FAST, 0)
        return dr


def timber_q(lib, cell, related, slew, load, corner, work, tag) -> dict:
    """CLK -> Q (on-time data, D settled 1 ns before the edge's ramp) or setup tap -> Q
    (borrowed data: D crosses 50 % at the tap's 50 %): Q up in one run and down in another,
    each after an on-time cycle that stores the old value; energy over the measured clock
    cycle's high phase from the measured edge (its taps included)."""
    th, T = Thresholds(lib), Timber(cell, corner)
    r = th.ramp(slew)
    t = T.t
    edges = [1.0 + r / 2, 1.0 + r / 2 + T.period]
    borrow = related != t["clock"]
    m = edges[1] + (T.taps[related] if borrow else 0)           # the measured edge (50 %)
    out, e = {}, []
    for want, old in (("rise", 0), ("fall", 1)):
        dr = T.drive(edges, {**t["level0"], t["data"]: old}, **({"r_tap": r} if borrow else {"r_clk": r}))
        dr.edge(t["data"], m if borrow else m - r / 2 - 1.0, FAST, 1 - old)
        b = Bench(cell.name, corner, loads={t["output"]: load})
        dr.on(b)
        w = b.transient(edges[1] + T.high - 0.4, work, f"{tag}_{want}", [related, t["data"], t["output"]])
        od, dl, tr = edge_measure(w, th, related, "rise", t["output"], m - r)
        if od != want:
            raise SimFailure(f"{cell.name} {corner} {related}->Q: Q {od} where it must {want}")
        check_settled(w, t["output"], want == "rise", edges[1] + T.high - 0.5, f"{cell.name} {corner}")
        out[f"cell_{want}"], out[f"{want}_transition"] = dl, tr
        e.append(w.energy(m - r / 2, edges[1] + T.high - 0.5))
    internal = (sum(e) - load * b.vdd ** 2) / 2
    return {**out, "rise_power": internal, "fall_power": internal, "kind": "rising_edge"}


def timber_flags(lib, cell, slew, load, corner, work, tag) -> dict:
    """Error/select outputs at the flag level: data late in the last interval sets them at
    that cycle's falling CLK edge (slew under test) and the next, error-free cycle clears them
    at its falling edge; they must not move at the rising edge between."""
    th, T = Thresholds(lib), Timber(cell, corner)
    r = th.ramp(slew)
    t = T.t
    e1 = 1.0
    edges = [e1, e1 + T.period, e1 + 2 * T.period]
    dr = T.drive(edges, t["flag_level"], r_fall=r)
    taps = sorted(T.taps.values())
    dr.edge(t["data"], edges[1] + (taps[-2] + taps[-1]) / 2, FAST, 1)
    b = Bench(cell.name, corner, loads={f: load for f in t["flags"]})
    dr.on(b)
    w = b.transient(edges[2] + T.period - 0.1, work, tag, [t["clock"]] + list(t["flags"]))
    out = {}
    for f in t["flags"]:
        res = {}
        for e0, want in ((edges[1], "rise"), (edges[2], "fall")):
            before = w.at(f, e0 + T.high - r / 2 - 0.05)
            if (before > 0.5) != (want == "fall"):
                raise SimFailure(f"{cell.name} {corner} {f}: moved before the falling CLK edge")
            od, dl, tr = edge_measure(w, th, t["clock"], "fall", f, e0 + T.high - r)
            if od != want:
                raise SimFailure(f"{cell.name} {corner} {f}: {od} where it must {want}")
            res[f"cell_{want}"], res[f"{want}_transition"] = dl, tr
        out[f] = {**res, "kind": "falling_edge"}
    return out


@widening
def timber_clear(lib, cell, slew, load, corner, work, tag, widen=1) -> dict:
    th, T = Thresholds(lib), Timber(cell, corner)
    r = th.ramp(slew)
    t = T.t
    W = window(r, load) * widen
    dr = T.drive([1.0], {**t["level0"], t["data"]: 1})
    tc = 1.0 + T.high + max(T.taps.values()) + 2.0 + r / 2          # after every tap has fallen
    dr.edge(t["clear"], tc, r, 0)
    b = Bench(cell.name, corner, loads={t["output"]: load})
    dr.on(b)
    w = b.transient(tc + W, work, tag, [t["clear"], t["output"]])
    od, dl, tr = edge_measure(w, th, t["clear"], "fall", t["output"], tc - r)
    if od != "fall":
        raise SimFailure(f"{cell.name} {corner}: Q rose when the clear fell")
    check_settled(w, t["output"], 0, tc + W - 0.01, f"{cell.name} {corner} clear")
    return {"cell_fall": dl, "fall_transition": tr, "fall_power": w.energy(tc - r / 2, tc + W),
            "sense": "positive_unate", "kind": "clear"}


def group_bench(T) -> Bench:
    """The element (xdut) in its group: its variant's generator (EN high) drives the taps of
    the element and of the group's other n - 1 elements, one m= instance sharing CLK, the taps
    and the clear, D low, selects at level 0, outputs open.  Q at 5 fF, flags at 2 fF."""
    t = T.t
    b = Bench(T.cell.name, T.corner, loads={t["output"]: 0.005, **{f: 0.002 for f in t["flags"]}},
              shunt=GROUP_SHUNT)
    gpath, gname, gports = subckt(T.gen)
    _, ename, eports = subckt(T.cell.name)
    rest = {t["data"]: "VSS", **{p: "VDD" if v else "VSS" for p, v in t["level0"].items()},
            **{o: f"rest_{o}" for o in T.cell.outputs()}}
    b.cards = [f".include {gpath}",
               f"xgen {' '.join({'CLK': t['clock'], 'EN': 'VDD'}.get(p, p) for p in gports)} {gname}",
               f"xrest {' '.join(rest.get(p, p) for p in eports)} {ename} m={T.n - 1}"]
    return b


TAP_AGREE = 0.02     # ns: a run's tap may lie this far from one of the quiet runs' (D at the old
                     # value, at the new one: the element's state loads the tap, TBFF3_1 ss 31 ps
                     # apart); the offset is read from the run's own tap


def near_quiet(at: float, quiet) -> bool:
    """A run's tap lies within TAP_AGREE of the nearer quiet run's."""
    return min(abs(at - q) for q in quiet) <= TAP_AGREE


def timber_constraint(lib, cell, test, corner, work, tag, guess=None) -> float:
    """Setup of D against the setup tap (level 0), hold against the last tap (flag level), named
    by D's edge, in the group (`group_bench`); the offset x counts from the tap's 50 % rise at
    the element pin, read in every run (it must lie within TAP_AGREE of the quiet run's).
    setup: D's new value x before the tap must be on Q by the tap + (1 + PUSHOUT) x the
    reference tap -> Q (D halfway between CLK and the tap; the latch: D at the tap, earlier
    data passes before it) and still before the falling CLK edge, and no error flag before the
    next rising edge; hold: D's new value x after the tap must be ignored (Q keeps the old
    value, which D held from the first cycle's low phase) with no error flag.  CLK (element and
    generator) and D: slew FAST, as the Liberty states slews."""
    th, T = Thresholds(lib), Timber(cell, corner)
    r = th.ramp(FAST)
    t = T.t
    kind, edge = test.split("_")
    new = int(edge == "rise")                 # D after its tested edge
    tap = t["setup_tap" if kind == "setup" else "hold_tap"]
    level = t["level0" if kind == "setup" else "flag_level"]
    edges = [1.0, 1.0 + T.period]
    tq, tflag = edges[1] + T.high - 0.3, edges[1] + T.period - 0.3
    n = [0]

    def run(d_at):
        dr = T.drive(edges, {**level, t["data"]: new if kind == "hold" else 1 - new},
                     r_clk=r, r_fall=r, ideal_taps=False)
        if kind == "hold":
            dr.edge(t["data"], edges[0] + 0.75 * T.period, r, 1 - new)
        if d_at is not None:
            dr.edge(t["data"], d_at, r, new)
        b = group_bench(T)
        dr.on(b)
        n[0] += 1
        w = b.transient(tflag + 0.1, work, f"{tag}_{n[0]}", [tap, t["output"], t["error"]], PASS_FAIL_STEP)
        return w, w.crossing(tap, th.d_in, "rise", edges[1])

    t_tap = run(None)[1]                      # quiet: D at the old value over the tap
    quiet = (t_tap, run(edges[1] + 0.1)[1])   # and at the new value from just after CLK
    near = lambda at: near_quiet(at, quiet)
    ref = None
    if kind == "setup":
        w, at = run(t_tap if t["kind"] == "latch" else (edges[1] + t_tap) / 2)
        ref = w.crossing(t["output"], th.d_out, edge, edges[1]) - at
        if ref <= 0 or not near(at):
            raise SimFailure(f"{cell.name} {corner} {test}: reference data not launched by {tap} "
                             f"({tap} at {at:.4f} ns, quiet runs {quiet[0]:.4f}/{quiet[1]:.4f}; Q {ref:.4f} ns after it)")

    measured = {}                             # x placed from the quiet run's tap -> x at the run's own

    def passes(x):
        d_at = t_tap - x if kind == "setup" else t_tap + x
        w, at = run(d_at)
        if not near(at):
            raise SimFailure(f"{cell.name} {corner} {test}: {tap} at {at:.4f} ns, quiet runs "
                             f"{quiet[0]:.4f}/{quiet[1]:.4f}")
        measured[x] = at - d_at if kind == "setup" else d_at - at
        want = new if kind == "setup" else 1 - new
        ok = (w.at(t["output"], tq) > 0.5) == bool(want) and w.at(t["error"], tflag) < 0.5
        if ref is not None:
            ok &= (w.at(t["output"], at + (1 + PUSHOUT) * ref) > th.d_out) == bool(want)
        return ok

    span = t_tap - edges[1]
    hi, lo = (0.5 * span, -0.5 * span) if kind == "setup" else (0.3 * span, -0.3 * span)
    x = bisect(passes, hi, lo, f"{cell.name} {corner} {test}", guess)
    return measured[x]                        # bisect returns only offsets it ran


# --- reports/timber_power.md -------------------------------------------------------------------
def element_power(lib, cell, corner, work, tag) -> float:
    """Average power (µW) from VDD of one element at the study's clock with on-time data
    toggling every cycle, Q at the report's load (timber/params.toml q_load_ff), flags at
    out_load_ff; a TIMBER element in its Liberty fixture (ideal taps, level 0), DFFR_1 alone.
    Averaged over cycles 3 and 4 of 4."""
    with open(ROOT / "timber" / "params.toml", "rb") as f:
        clock = tomllib.load(f)["clock"]
    period = clock["period_ns"]
    edges = [1.0 + k * period for k in range(5)]
    t = timber(cell.name)
    if t:
        T = Timber(cell, corner)
        dr = T.drive(edges, t["level0"])
        d, q, outs = t["data"], t["output"], {f: clock["out_load_ff"] * 1e-3 for f in t["flags"]}
    else:
        R = Roles(cell)
        dr = Drive({**R.base, R.clr: 0})
        dr.edge(R.clr, 0.3, FAST, 1)
        for e in edges:
            dr.edge(R.clk, e, FAST, 1)
            dr.edge(R.clk, e + period / 2, FAST, 0)
        d, q, outs = R.d, R.q, {}
    for k, e in enumerate(edges[:-1]):
        dr.edge(d, e + 0.75 * period, FAST, (k + 1) % 2)
    b = Bench(cell.name, corner, loads={q: clock["q_load_ff"] * 1e-3, **outs})
    dr.on(b)
    w = b.transient(edges[4] - 1.0, work, tag, [q], PASS_FAIL_STEP)
    t1, t2 = edges[2] - 1.0, edges[4] - 1.0
    return w.energy(t1, t2) / (t2 - t1) * 1e3          # pJ / ns = mW; µW
