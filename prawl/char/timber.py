"""TIMBER elements (TBFF2_1, TBFF3_1, TBLAT_1): the numbers of their Liberty model.

Model (README, "TIMBER timing"): ff() on CLK; CLK->Q (rising_edge) launches on-time data;
setup_tap->Q (rising_edge) launches borrowed data: the flip-flops pass data masked in the first
interval to Q at that tap, the latch passes it on arrival and no later than the tap (measured
with D arriving at the tap, so the arc never undercuts the latch); setup of D against the rising
edge of setup_tap (end of the first time-borrowing interval), hold against the rising edge of
hold_tap (end of the checking period c); the error outputs change on the falling CLK edge
(falling_edge arcs).  STA takes the tap times from the generator's arcs.

Fixture: the element alone on its extracted netlist, CLK at the study's period (timber/params.toml), each
DCKj a copy of CLK delayed by j*c/k (c of the variant with the 2 ns generator, per corner),
select/enable inputs held (level0: no borrowing stage before; flag_level: the last interval
selected, every error output enabled).  Tables on a 3 x 3 grid (timber_slews x timber_loads).
Constraints: sweeps that bracket the first failure, as for the plain sequentials; setup passes
when Q is right before the falling edge and the error flag stays low (select outputs may rise:
that is the relay); hold passes when the element keeps the old data (Q, no error) although D
changed x after the last tap.
"""
from .bench import CharError, Deck, ramp, settings
from .comb import _tables, cycle
from . import seq
from ..timber.params import load, variants

DSLEW = 0.1          # ns, slew of the inputs not being swept
T_RESET = 0.3        # ns, clear released here


class Element:
    def __init__(self, cell, corner):
        t = cell.timber
        self.cell, self.corner = cell, corner
        self.clk, self.d, self.q, self.clr = t["clock"], t["data"], t["output"], t["clear"]
        self.flags, self.error = list(t["flags"]), t["error"]
        self.level0, self.flag_level = dict(t["level0"]), dict(t["flag_level"])
        self.taps = sorted(p for p in cell.inputs if p.startswith("DCK"))
        self.setup_tap, self.hold_tap = t["setup_tap"], t["hold_tap"]
        v = next(v for v in variants().values()
                 if v.element == cell.name and v.generator.endswith("C2_1"))
        c, k = v.c(corner), v.k
        self.tap_t = {p: int(p[3:]) * c / k for p in self.taps}    # DCKj after the CLK edge
        self.c = c
        clock = load()["clock"]                 # the study's clock (50 % duty): at ss the error
        self.period = clock["period_ns"]        # latch of the extracted TBFF2_1 needs ~2.5 ns of
        self.high = self.period / 2             # CLK high after the last tap to be set

    def deck(self, loads: dict) -> Deck:
        src = {p: "pwl" for p in self.cell.inputs}
        return Deck(self.cell.name, self.corner, src, loads)

    def clock(self, edges: list[float], r_rise: float, r_fall: float | None = None):
        """CLK rising at each 50 % time in edges, falling `high` later."""
        r_fall = r_fall if r_fall is not None else r_rise
        w = [(0, 0)]
        for t in edges:
            w += [(t - r_rise / 2, 0), (t + r_rise / 2, 1),
                  (t + self.high - r_fall / 2, 1), (t + self.high + r_fall / 2, 0)]
        return w

    def drive(self, d: Deck, clk_edges, data: list, level: dict, r_clk=None, r_fall=None,
              clear=None, r_tap=None):
        r_clk = r_clk if r_clk is not None else ramp(DSLEW)
        rf = ramp(DSLEW)
        rt = r_tap if r_tap is not None else rf
        waves = {self.clk: self.clock(clk_edges, r_clk, r_fall), self.d: data,
                 self.clr: clear or [(0, 0), (T_RESET - rf / 2, 0), (T_RESET + rf / 2, 1)]}
        for p in self.taps:                    # the generator's taps: delayed clean clocks
            waves[p] = self.clock([t + self.tap_t[p] for t in clk_edges], rt, rf)
        for p in self.cell.inputs:
            w = waves.get(p, [(0, level.get(p, 0))])
            d.pwl(p, w)

    @staticmethod
    def edge(t, r, a, b):
        return [(t - r / 2, a), (t + r / 2, b)]


def grid():
    s = settings()
    return {"slews": s["timber_slews"], "loads": s["timber_loads"]}


def _points():
    """(i, j, applied ramp, load) over the TIMBER grid: slews x loads."""
    g = grid()
    for i, sl in enumerate(g["slews"]):
        for j, c in enumerate(g["loads"]):
            yield i, j, ramp(sl), c


def _first_edges(E):
    """Two rising CLK edges: the first loads the old data, the second is measured."""
    t1 = T_RESET + 0.5
    return t1, t1 + E.period


def clock_to_q(E):
    g = grid()
    d = E.deck({E.q: g["loads"][0]})
    rf = ramp(DSLEW)
    for i, j, r, c in _points():
        d.load(E.q, c)
        for tag, q0, edge in (("r", 0, "rise"), ("f", 1, "fall")):
            t1, t2 = _first_edges(E)
            data = [(0, q0)] + E.edge(t2 - r / 2 - 1.0, rf, q0, 1 - q0)
            E.drive(d, [t1, t2], data, E.level0, r_clk=r)
            d.tran(t2 + E.high - 0.4)
            d.measure(f"{i}_{j}{tag}", [d.delay("d", E.clk, "rise", E.q, edge, td=t2 - r / 2),
                                        d.slew("s", E.q, edge, td=t2 - r / 2),
                                        d.energy("e", t2 - r / 2, t2 + E.high - 0.5)])
    return d


def borrow_to_q(E, pin=None):
    """Borrowed data, D crossing 50 % at the setup tap's edge: Q measured from the tap (pin =
    the tap; its slew swept) or from D (pin = D, the latch's transparent path; D slew swept)."""
    g = grid()
    pin = pin or E.setup_tap
    d = E.deck({E.q: g["loads"][0]})
    for i, j, r, c in _points():
        d.load(E.q, c)
        for tag, q0, edge in (("r", 0, "rise"), ("f", 1, "fall")):
            t1, t2 = _first_edges(E)
            tt = t2 + E.tap_t[E.setup_tap]
            rd, rt = (r, ramp(DSLEW)) if pin == E.d else (ramp(DSLEW), r)
            E.drive(d, [t1, t2], [(0, q0)] + E.edge(tt, rd, q0, 1 - q0), E.level0, r_tap=rt)
            d.tran(t2 + E.high - 0.4)
            sdir = edge if pin == E.d else "rise"
            d.measure(f"{i}_{j}{tag}", [d.delay("d", pin, sdir, E.q, edge, td=tt - r / 2 - 0.05),
                                        d.slew("s", E.q, edge, td=tt - r / 2),
                                        d.energy("e", tt - r / 2, t2 + E.high - 0.5)])
    return d


def clk_to_flags(E):
    """Error outputs: data late in the last interval (flag level) sets them at the falling CLK
    edge of that cycle; the next cycle, with no error, clears them at its falling edge."""
    g = grid()
    d = E.deck({f: g["loads"][0] for f in E.flags})
    taps = [E.tap_t[p] for p in E.taps]
    late = (taps[-2] + taps[-1]) / 2
    for i, j, r, c in _points():
        for f in E.flags:
            d.load(f, c)
        t1, t2 = _first_edges(E)
        t3 = t2 + E.period
        data = [(0, 0)] + E.edge(t2 + late, ramp(DSLEW), 0, 1)
        E.drive(d, [t1, t2, t3], data, E.flag_level, r_fall=r)
        tf2, tf3 = t2 + E.high, t3 + E.high
        d.tran(t3 + E.period - 0.1)            # read-out may take most of the low phase
        meas = []
        for k, f in enumerate(E.flags):
            meas += [d.delay(f"r{k}", E.clk, "fall", f, "rise", td=tf2 - r / 2),
                     d.slew(f"sr{k}", f, "rise", td=tf2 - r / 2),
                     d.delay(f"f{k}", E.clk, "fall", f, "fall", td=tf3 - r / 2),
                     d.slew(f"sf{k}", f, "fall", td=tf3 - r / 2)]
        d.measure(f"{i}_{j}", meas)
    return d


def clear_to_q(E):
    g = grid()
    d = E.deck({E.q: g["loads"][0]})
    rf = ramp(DSLEW)
    for i, j, r, c in _points():
        d.load(E.q, c)
        t1, _ = _first_edges(E)
        tc = t1 + E.high + max(E.tap_t.values()) + 2.0 + r / 2     # after every tap has fallen
        clear = [(0, 0)] + E.edge(T_RESET, rf, 0, 1) + E.edge(tc, r, 1, 0)
        E.drive(d, [t1], [(0, 1)], E.level0, clear=clear)
        d.tran_until(E.q, 0, after=tc + r / 2)
        d.measure(f"{i}_{j}", [d.delay("d", E.clr, "fall", E.q, "fall", td=tc - r / 2),
                               d.slew("s", E.q, "fall", td=tc - r / 2),
                               d.energy("e", tc - r / 2, None)])
    return d


# --- constraints ---------------------------------------------------------------------------
def _constraint_deck(E, test, xs):
    """One point per offset x.  setup: D edge x before setup_tap; hold: x after hold_tap.
    Judged before the falling edge (Q) and after it (the first flag)."""
    t1, t2 = _first_edges(E)
    rf = ramp(DSLEW)
    kind, rise = test.split("_")
    q0 = 0 if rise == "rise" else 1        # D before its tested (rise/fall) edge
    level = E.level0 if kind == "setup" else E.flag_level
    d = E.deck({E.q: settings()["timber_loads"][0], **{f: 0.002 for f in E.flags}})
    d.coarse = True
    tq, tflag = t2 + E.high - 0.3, t2 + E.period - 0.3     # flag: just before the next edge
    for k, x in enumerate(xs):
        if kind == "setup":                # Q = q0 from t1; the new 1 - q0 must be taken at t2
            td = t2 + E.tap_t[E.setup_tap] - x
            data = [(0, q0)] + E.edge(td, rf, q0, 1 - q0)
        else:                              # Q = 1 - q0 from t1; t2 must take the old q0 and
            td = t2 + E.tap_t[E.hold_tap] + x          # ignore the new 1 - q0 x after the tap
            data = [(0, 1 - q0)] + E.edge(t1 + 1.0, rf, 1 - q0, q0) + E.edge(td, rf, q0, 1 - q0)
        E.drive(d, [t1, t2], data, level)
        d.tran(tflag + 0.1)
        d.measure(f"x{k}", [f"q find v({E.q.lower()}) at={tq:.6g}e-9",
                            f"e find v({E.error.lower()}) at={tflag:.6g}e-9"])
    return d, (1 - q0 if kind == "setup" else q0)


def search(E, test, workdir, span):
    """Smallest passing offset x (ns) by sweeps that bracket the first failure."""
    s = settings()
    n, lo, hi = s["sweep_points"], span[0], span[1]
    for stage in range(s["timber_sweep_stages"]):
        xs = [hi - (hi - lo) * k / (n - 1) for k in range(n)]      # easy to hard
        d, want = _constraint_deck(E, test, xs)
        res = d.run(workdir, f"{test}_{stage}")
        th = d.vdd / 2
        ok = [(res[f"x{k}"][0] > th) == bool(want) and res[f"x{k}"][1] < th for k in range(n)]
        if not ok[0]:
            raise CharError(f"{E.cell.name} {E.corner} {test}: fails even at {xs[0]:.3f} ns")
        if all(ok):
            raise CharError(f"{E.cell.name} {E.corner} {test}: passes even at {xs[-1]:.3f} ns")
        f = ok.index(False)
        hi, lo = xs[f - 1], xs[f]
    return hi


class _Quiet(seq.Seq):
    """The element as seq.py's leakage and pin-capacitance benches see it: every tap held low
    (generator disabled: a plain master-slave flip-flop) and the selects at level 0.  Its
    second master keeps the D it saw while the clear was applied: both levels are tried
    (the independent check found TBFF2_1's S1 capacitance at ff 5 % above the one level's)."""
    d_clear_levels = (1, 0)
    class _Cell:
        def __init__(self, cell):
            self.name, self.inputs, self.outputs = cell.name, cell.inputs, cell.outputs
            self.clk, self.d = cell.timber["clock"], cell.timber["data"]

        def vectors(self):
            for dv in (0, 1):
                yield {self.clk: 0, self.d: dv}

    def __init__(self, cell):
        t = cell.timber
        self.cell, self.level0 = self._Cell(cell), dict(t["level0"])
        self.kind, self.clk, self.d, self.q, self.clr = "ff", t["clock"], t["data"], t["output"], t["clear"]
        self.latch = False

    def drive(self, d, waves: dict):
        for p in self.cell.inputs:
            w = waves.get(p, self.level0.get(p, 1 if p == self.clr else 0))
            d.pwl(p, w if isinstance(w, list) else [(0, w)])


def parts(cell) -> list[str]:
    return ["tables", "flags", "misc", "setup_rise", "setup_fall", "hold_rise", "hold_fall"]


def run_part(cell, corner, part, workdir) -> dict:
    E = Element(cell, corner)
    g = grid()
    s = {**settings(), **g}
    if part == "tables":
        r1 = clock_to_q(E).run(workdir, "clk_q")
        r2 = borrow_to_q(E).run(workdir, "borrow_q")
        r3 = clear_to_q(E).run(workdir, "clear_q")
        vdd = Deck(cell.name, corner, {}, {}).vdd
        both = lambda res: cycle(_tables(res, "r", vdd, s, "rise"), _tables(res, "f", vdd, s, "fall"))
        (r1r, r1f), (r2r, r2f) = both(r1), both(r2)
        arcs = [{"pin": E.clk, "out": E.q, "type": "rising_edge", "sense": "non_unate",
                 "rise": r1r, "fall": r1f},
                {"pin": E.setup_tap, "out": E.q, "type": "rising_edge", "sense": "non_unate",
                 "rise": r2r, "fall": r2f},
                {"pin": E.clr, "out": E.q, "type": "clear", "sense": "positive_unate",
                 "fall": _tables(r3, "", vdd, s, "fall")}]
        out = {"arcs": arcs, "timber": {"taps_ns": E.tap_t, "c_ns": E.c}}
        if cell.timber["kind"] == "latch":        # transparent D -> Q, for the Verilog model
            r4 = borrow_to_q(E, E.d).run(workdir, "d_q")
            rise, fall = both(r4)
            out["timber"]["d_q"] = {"rise": rise, "fall": fall}
        return out
    if part == "flags":
        res = clk_to_flags(E).run(workdir, "flags")
        n, m = len(g["slews"]), len(g["loads"])
        arcs = []
        for k, f in enumerate(E.flags):
            tab = lambda col: [[res[f"{i}_{j}"][4 * k + col] * 1e9 for j in range(m)] for i in range(n)]
            zero = [[0.0] * m for _ in range(n)]
            arcs.append({"pin": E.clk, "out": f, "type": "falling_edge", "sense": "non_unate",
                         "rise": {"delay": tab(0), "transition": tab(1), "energy": zero},
                         "fall": {"delay": tab(2), "transition": tab(3), "energy": zero}})
        return {"arcs": arcs}
    if part == "misc":
        Q = _Quiet(cell)
        return {"leakage": seq.leakage(Q, corner, workdir), "pins": seq.pin_caps(Q, corner, workdir)}
    ref = E.tap_t[E.setup_tap if part.startswith("setup") else E.hold_tap]
    span = (-0.9 * ref, 0.6 * ref) if part.startswith("setup") else (-0.9 * ref, 0.5 * E.c)
    x = search(E, part, workdir, span)
    return {"constraints": {part: [[x]]}}
