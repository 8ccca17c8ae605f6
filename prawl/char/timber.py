"""TIMBER elements (TBFF2_1, TBFF3_1, TBLAT_1): the numbers of their Liberty model.

Model (README, "TIMBER timing"): ff() on CLK; CLK->Q (rising_edge) launches on-time data;
setup_tap->Q (rising_edge) launches borrowed data: the flip-flops pass data masked in the first
interval to Q at that tap, the latch passes it on arrival and no later than the tap (measured
with D arriving at the tap, so the arc never undercuts the latch); setup of D against the rising
edge of setup_tap (end of the first time-borrowing interval), hold against the rising edge of
hold_tap (end of the checking period c); the error outputs change on the falling CLK edge
(falling_edge arcs).  STA takes the tap times from the generator's arcs.

Arcs' fixture: the element alone on its extracted netlist, CLK at the study's period
(timber/params.toml), each DCKj a copy of CLK delayed by j*c/k (c of the variant with the 2 ns
generator, per corner), select/enable inputs held (level0: no borrowing stage before;
flag_level: the last interval selected, every error output enabled).  Tables on a 3 x 3 grid
(timber_slews x the element's own load index, [cell_loads] in template/char.toml).
Constraints' fixture: the group, that generator's extracted netlist driving the element and
N - 1 more at level 0 (see "constraints" below); sweeps that bracket the first failure, as for the plain
sequentials, on the offset from the tap's own 50 % edge at the element pin; setup passes with
Q right by the tap + (1 + pushout) x the tap -> Q delay of early data, no error flag (select
outputs may rise: that is the relay); hold passes when the element keeps the old data (Q, no
error) although D changed x after the last tap.
Pin capacitances (_Quiet): a range per edge over every state of the other inputs, so that
STA loads a generator's tap with the least on early paths and the greatest on late ones.
"""
import itertools

from .bench import CharError, Deck, netlist, own_loads, ramp, settings
from .comb import _tables, cycle
from . import seq
from ..cdl import parse
from ..layout.cell import CELLS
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
        self.c, self.gen, self.n = c, v.generator, load()["group"]["n"]   # constraints: the group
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
              clear=None, r_tap=None, taps=True):
        """Sources of one point; taps=False leaves DCKj to the generator (constraint decks)."""
        r_clk = r_clk if r_clk is not None else ramp(DSLEW)
        rf = ramp(DSLEW)
        rt = r_tap if r_tap is not None else rf
        waves = {self.clk: self.clock(clk_edges, r_clk, r_fall), self.d: data,
                 self.clr: clear or [(0, 0), (T_RESET - rf / 2, 0), (T_RESET + rf / 2, 1)]}
        for p in self.taps:                    # ideal taps: delayed clean clocks
            waves[p] = self.clock([t + self.tap_t[p] for t in clk_edges], rt, rf)
        for p in self.cell.inputs:
            if taps or p not in self.taps:
                d.pwl(p, waves.get(p, [(0, level.get(p, 0))]))

    @staticmethod
    def edge(t, r, a, b):
        return [(t - r / 2, a), (t + r / 2, b)]


def grid(E) -> dict:
    """The tables' grid: timber_slews x the element's own load index, else timber_loads."""
    s = settings()
    return {"slews": s["timber_slews"], "loads": own_loads(E.cell.name) or s["timber_loads"]}


def _points(g):
    """(i, j, applied ramp, load) over a grid {slews, loads}."""
    for i, sl in enumerate(g["slews"]):
        for j, c in enumerate(g["loads"]):
            yield i, j, ramp(sl), c


def _first_edges(E):
    """Two rising CLK edges: the first loads the old data, the second is measured."""
    t1 = T_RESET + 0.5
    return t1, t1 + E.period


def clock_to_q(E, g=None):
    g = g or grid(E)
    d = E.deck({E.q: g["loads"][0]})
    rf = ramp(DSLEW)
    for i, j, r, c in _points(g):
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


def borrow_to_q(E, pin=None, g=None):
    """Borrowed data, D crossing 50 % at the setup tap's edge: Q measured from the tap (pin =
    the tap; its slew swept) or from D (pin = D, the latch's transparent path; D slew swept)."""
    g = g or grid(E)
    pin = pin or E.setup_tap
    d = E.deck({E.q: g["loads"][0]})
    for i, j, r, c in _points(g):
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


def clk_to_flags(E, g=None):
    """Error outputs: data late in the last interval (flag level) sets them at the falling CLK
    edge of that cycle; the next cycle, with no error, clears them at its falling edge."""
    g = g or grid(E)
    d = E.deck({f: g["loads"][0] for f in E.flags})
    taps = [E.tap_t[p] for p in E.taps]
    late = (taps[-2] + taps[-1]) / 2
    for i, j, r, c in _points(g):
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


def clear_to_q(E, g=None):
    g = g or grid(E)
    d = E.deck({E.q: g["loads"][0]})
    rf = ramp(DSLEW)
    for i, j, r, c in _points(g):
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


# --- constraints: the element in its group ----------------------------------------------------
# Fixture (README, TIMBER timing): the variant's generator (the 2 ns one, as c above) drives the
# element under test and the group's other N - 1 elements (one m= instance: CLK, taps and clear
# shared, D low, selects at level 0, outputs open); CLK of generator and element at DSLEW; Q at
# the lightest TIMBER load, flags at 2 fF.  The offset x counts from the tap's 50 % crossing at
# the element pin (the Liberty's related pin DCKj) in the same point: D moves the tap (its
# coupling, and the element's state loading the tap: TBFF3_1 tt 20 ps, ss 31 ps between D at
# the old and at the new value), so D is placed from a quiet run's tap (taps deck: D at the old
# value; D at the new value from just after CLK), a point's tap must lie within TAP_TOL of one
# of the two, and the offset reported is the one measured in the passing point.  setup
# (level 0): the new data must reach Q by that point's tap + (1 + pushout) x Q's delay from
# the tap for data that arrives well before it (flip-flops: halfway between CLK and the tap;
# latch: at the tap, as its DCK1 -> Q arc, since earlier data passes before the tap), stay
# there, and raise no error flag; hold (flag level): the old data must be kept (Q) with no
# error flag although D changed x after the last tap.
TAP_TOL = 0.02       # ns: a point's tap further than this from both quiet runs' is an error


def _group_deck(E) -> Deck:
    """The element's deck without tap sources, plus the generator and the m = N - 1 load at
    level 0.  (With the load at the flag level, where the last tap clocks every selected
    master, TBFF3_1's DCK3 at tt moved 20.4 ps with D's edge near it, past TAP_TOL: that
    fixture is not used; STA times the tap itself at the group's greatest capacitance.)"""
    src = {p: "pwl" for p in E.cell.inputs if p not in E.taps}
    d = Deck(E.cell.name, E.corner, src, {E.q: settings()["timber_loads"][0], **{f: 0.002 for f in E.flags}})
    d.coarse = d.group = True
    gen = parse(CELLS / E.gen / f"{E.gen}.cdl").pins
    gnet = {"CLK": E.clk.lower(), "EN": "vdd"}
    lnet = {E.d: "vss", **{p: "vdd" if v else "vss" for p, v in E.level0.items()},
            **{o: f"ld_{o.lower()}" for o in E.cell.outputs}}
    d.cards = [f".include {netlist(E.gen)}",
               f"xgen {' '.join(gnet.get(p, p.lower()) for p in gen)} {E.gen}",
               f"xload {' '.join(lnet.get(p, p.lower()) for p in _ext_ports(E.cell.name))} "
               f"{E.cell.name}_ext m={E.n - 1}"]
    return d


def _ext_ports(cell: str) -> list[str]:
    """Ports of the extracted <cell>_ext (m= is refused on the pin-ordering wrapper <cell>)."""
    for line in netlist(cell).read_text().splitlines():
        tok = line.split()
        if len(tok) > 2 and tok[0].lower() == ".subckt" and tok[1] == f"{cell}_ext":
            return tok[2:]
    raise CharError(f"{netlist(cell)}: no .subckt {cell}_ext")


def _rise(d, node, t):
    """Measure arguments: node's first 50 % rise after t (ns)."""
    return f"when v({node.lower()})={d.v(settings()['delay_threshold'])} rise=1 td={t:.6g}e-9"


def _kind(E, test):
    kind, edge = test.split("_")
    tap = E.setup_tap if kind == "setup" else E.hold_tap
    return kind, tap, (0 if edge == "rise" else 1), (E.level0 if kind == "setup" else E.flag_level)


def _data(E, kind, q0, t1, td):
    """D for one point.  setup: q0 from t = 0 (so Q = q0 from t1), the new 1 - q0 at td; hold:
    1 - q0 (Q = 1 - q0 from t1), the old q0 from the first cycle's low phase (out of its
    checking period, so only the second edge can take it), the new 1 - q0 at td."""
    rf = ramp(DSLEW)
    if kind == "setup":
        return [(0, q0)] + E.edge(td, rf, q0, 1 - q0)
    return [(0, 1 - q0)] + E.edge(t1 + 0.75 * E.period, rf, 1 - q0, q0) + E.edge(td, rf, q0, 1 - q0)


def group_taps(E, test, workdir) -> tuple[float, float]:
    """Times (ns) of the tested tap's 50 % rise after the second CLK edge with D quiet at the
    old value over it (the new one comes after CLK falls) and at the new value (from CLK + 0.1)."""
    kind, tap, q0, level = _kind(E, test)
    t1, t2 = _first_edges(E)
    d = _group_deck(E)
    for k, td in enumerate((t2 + E.high + 1.0, t2 + 0.1)):
        E.drive(d, [t1, t2], _data(E, kind, q0, t1, td), level, taps=False)
        d.tran(t2 + 3 * E.c)
        d.measure(f"taps{k}", [f"t {_rise(d, tap, t2)}"])
    res = d.run(workdir, f"{test}_taps")
    return tuple(res[f"taps{k}"][0] * 1e9 for k in range(2))


def _near(t: float, taps) -> bool:
    return min(abs(t - r) for r in taps) <= TAP_TOL


def group_ref(E, test, taps, workdir) -> float:
    """Q's delay (ns) from the setup tap for data that arrives well before it (see above)."""
    _, tap, q0, level = _kind(E, test)
    t1, t2 = _first_edges(E)
    tap_at = taps[0]
    td = tap_at if E.cell.timber["kind"] == "latch" else (t2 + tap_at) / 2
    d = _group_deck(E)
    E.drive(d, [t1, t2], _data(E, "setup", q0, t1, td), level, taps=False)
    d.tran(t2 + E.high - 0.2)
    th = d.v(settings()["delay_threshold"])
    d.measure("ref", [f"t {_rise(d, tap, t2)}",
                      f"q when v({E.q.lower()})={th} {'rise' if q0 == 0 else 'fall'}=1 td={t2:.6g}e-9"])
    t, tq = (v * 1e9 for v in d.run(workdir, f"{test}_ref")["ref"])
    if not _near(t, taps) or tq <= t:
        raise CharError(f"{E.cell.name} {E.corner} {test}: reference data not launched by {tap} "
                        f"(tap at {t:.4f} ns, taps deck {taps[0]:.4f}/{taps[1]:.4f}; Q at {tq:.4f})")
    return tq - t


def _constraint_deck(E, test, tds, ref):
    """One point per D edge time td.  Read: the tap, Q at the push-out deadline (setup: the
    point's own tap + (1 + pushout) x ref), Q before the falling edge, the error flag just
    before the next rising edge."""
    kind, tap, q0, level = _kind(E, test)
    t1, t2 = _first_edges(E)
    d = _group_deck(E)
    tq, tflag = t2 + E.high - 0.3, t2 + E.period - 0.3
    q = E.q.lower()
    for k, td in enumerate(tds):
        E.drive(d, [t1, t2], _data(E, kind, q0, t1, td), level, taps=False)
        d.tran(tflag + 0.1)
        late = []
        if kind == "setup":                # the deadline from this point's tap, in ngspice
            d.body += [f"meas tran m_dl {_rise(d, tap, t2)}",
                       f"let m_dl = m_dl + {(1 + settings()['pushout']) * ref:.6g}e-9"]
            late = [f"p find v({q}) at=$&m_dl"]
        d.measure(f"x{k}", [f"t {_rise(d, tap, t2)}", *late, f"q find v({q}) at={tq:.6g}e-9",
                            f"e find v({E.error.lower()}) at={tflag:.6g}e-9"])
    return d, (1 - q0 if kind == "setup" else q0)


def _point(E, kind, res, td, want, taps, th) -> tuple[bool, float]:
    """(passes: every Q sample right and the error flag low, the measured offset x)."""
    t, *qs, e = res
    t *= 1e9
    if not _near(t, taps):
        raise CharError(f"{E.cell.name} {E.corner}: tap at {t:.4f} ns in a point, "
                        f"{taps[0]:.4f}/{taps[1]:.4f} ns in the quiet runs")
    return all((v > th) == bool(want) for v in qs) and e < th, (t - td if kind == "setup" else td - t)


def search(E, test, workdir, span):
    """Smallest passing offset x (ns) by sweeps that bracket the first failure (D placed from
    the quiet run's tap; the value is the offset measured in the last passing point); span is
    in units of the tap's time after CLK at this fixture (the hold tap's: c)."""
    s = settings()
    kind = test.split("_")[0]
    taps = group_taps(E, test, workdir)
    tap_at = taps[0]
    t2 = _first_edges(E)[1]
    ref = group_ref(E, test, taps, workdir) if kind == "setup" else 0.0
    unit = tap_at - t2
    n, lo, hi = s["sweep_points"], span[0] * unit, span[1] * unit
    for stage in range(s["timber_sweep_stages"]):
        xs = [hi - (hi - lo) * k / (n - 1) for k in range(n)]      # easy to hard
        tds = [tap_at - x if kind == "setup" else tap_at + x for x in xs]
        d, want = _constraint_deck(E, test, tds, ref)
        res = d.run(workdir, f"{test}_{stage}")
        got = [_point(E, kind, res[f"x{k}"], tds[k], want, taps, d.vdd / 2) for k in range(n)]
        ok = [g[0] for g in got]
        if not ok[0]:
            raise CharError(f"{E.cell.name} {E.corner} {test}: fails even at {xs[0]:.3f} ns")
        if all(ok):
            raise CharError(f"{E.cell.name} {E.corner} {test}: passes even at {xs[-1]:.3f} ns")
        f = ok.index(False)
        hi, lo, x_pass = xs[f - 1], xs[f], got[f - 1][1]
    return x_pass


class _Quiet(seq.Seq):
    """The element as seq.py's leakage bench sees it: every tap held low (generator disabled:
    a plain master-slave flip-flop) and the selects at level 0.  Its pin capacitances are a
    range over every vector of the other inputs (taps, selects, CLK, D; the clear inactive)
    and stored Q: a tap draws several times more where it clocks the selected master (TBFF2_1's
    DCK2 at level 1) than where it is deselected, and the generator's delay to the group sees
    the sum.  Its second master keeps the D it saw while the clear was applied: both levels
    are tried (the independent check found TBFF2_1's S1 capacitance at ff 5 % above the one
    level's)."""
    d_clear_levels = (1, 0)
    ranged_caps = True
    class _Cell:
        def __init__(self, cell):
            self.name, self.inputs, self.outputs = cell.name, cell.inputs, cell.outputs
            self.clk, self.d = cell.timber["clock"], cell.timber["data"]
            self.others = [p for p in cell.inputs if p != cell.timber["clear"]]

        def vectors(self):
            for dv in (0, 1):
                yield {self.clk: 0, self.d: dv}

        def every_vector(self):
            for levels in itertools.product((0, 1), repeat=len(self.others)):
                yield dict(zip(self.others, levels))

    def cap_vectors(self):
        return self.cell.every_vector()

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
    """Independent pieces (run in parallel): each pin's capacitance is one (every vector of the
    other inputs: minutes each)."""
    return (["tables", "flags", "leakage"] + [f"cap_{p}" for p in cell.inputs]
            + ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])


def top_transition(cell, corner, load, workdir, tag) -> float:
    """The slowest transition (ns) of Q (clock, borrow, clear and, for the latch, D arcs, both
    edges) and of every flag, at the top of timber_slews and one load on the outputs each deck
    measures (bench.top_load)."""
    E = Element(cell, corner)
    g = {"slews": settings()["timber_slews"][-1:], "loads": [load]}
    runs = [(clock_to_q(E, g), ["0_0r", "0_0f"], [1]), (borrow_to_q(E, None, g), ["0_0r", "0_0f"], [1]),
            (clear_to_q(E, g), ["0_0"], [1]),
            (clk_to_flags(E, g), ["0_0"], [4 * k + m for k in range(len(E.flags)) for m in (1, 3)])]
    if cell.timber["kind"] == "latch":
        runs.append((borrow_to_q(E, E.d, g), ["0_0r", "0_0f"], [1]))
    worst = 0.0
    for n, (d, keys, cols) in enumerate(runs):
        res = d.run(workdir, f"{tag}_{n}")
        worst = max([worst] + [res[k][c] * 1e9 for k in keys for c in cols])
    return worst


def run_part(cell, corner, part, workdir) -> dict:
    E = Element(cell, corner)
    g = grid(E)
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
        out = {"arcs": arcs, "timber": {"taps_ns": E.tap_t, "c_ns": E.c}, "loads": g["loads"]}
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
    if part == "leakage":
        return {"leakage": seq.leakage(_Quiet(cell), corner, workdir)}
    if part.startswith("cap_"):
        return {"pins": seq.pin_caps(_Quiet(cell), corner, workdir, [part[4:]])}
    span = (-0.5, 0.5) if part.startswith("setup") else (-0.3, 0.3)   # x the tap's time
    x = search(E, part, workdir, span)
    return {"constraints": {part: [[x]]}}
