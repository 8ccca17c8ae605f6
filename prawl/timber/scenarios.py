"""Stimulus plans -> decks.  Every deck is a group: one DCKGEN, the element(s) under test and
the rest of the group's n elements as one instance with m = n - (DUTs) (identical copies with
identical inputs, so their tap load is exact).  Cycle n has its rising edge at (n+1)*T.
"""
from dataclasses import dataclass, field

from . import netlists
from .bench import Deck
from .params import Variant, load

P = load()
T = P["clock"]["period_ns"]
SLEW = P["clock"]["slew_ns"]
N_GROUP = P["group"]["n"]
ONTIME = -T / 4          # on-time data: a quarter period before the edge
SETTLE = 0.3             # Q is read up to this long before the next edge


def edge(n: int) -> float:
    return (n + 1) * T


WARMUP = 3   # on-time cycles first; cycle 0 still carries the operating point's history, so
             # taps and clock-to-Q are read in cycles 1 (Q falls) and 2 (Q rises)


def _warmup():
    return [Cycle("ontime") for _ in range(WARMUP)]


@dataclass
class Cycle:
    kind: str              # ontime | late | glitch
    a: float = ONTIME      # data lateness after the edge (ns); glitch start for kind glitch
    w: float = 0.0         # glitch width (ns)
    value: int = 0         # value the cycle's data settles to (filled in by the plan)


@dataclass
class Plan:
    variant: str
    corner: str
    level: int
    en: int
    cycles: list
    outputs: list          # flag/select outputs measured per cycle
    extra: dict = field(default_factory=dict)


def level_pins(level: int) -> dict:
    return {"S1": int(level >= 1), "S2": int(level >= 2)}


def element_outputs(cell: str) -> list[str]:
    ps = netlists.pins(netlists.cdl_path(cell).read_text(), cell)
    return [p for p in ps if p not in ("Q",) and p.startswith(("SO", "ERR"))]


def _element_conn(cell, prefix, d, level, en, clk="clk"):
    """Connections for one element: outputs on <prefix><pin>, taps on dck<j>."""
    ps = netlists.pins(netlists.cdl_path(cell).read_text(), cell)
    conn = {}
    for p in ps:
        if p in ("VDD", "VSS"):
            continue
        if p == "Q" or p.startswith(("SO", "ERR")):
            conn[p] = f"{prefix}{p.lower()}"
        elif p == "CLK":
            conn[p] = clk
        elif p.startswith("DCK"):
            conn[p] = p.lower()
        elif p == "D":
            conn[p] = d
        elif p in ("S1", "S2"):
            conn[p] = "vdd" if level_pins(level)[p] else "0"
        elif p == "EN":
            conn[p] = "vdd" if en else "0"
        elif p == "RESET_B":
            conn[p] = "rb"
        else:
            raise ValueError(f"{cell}: no bench connection for pin {p}")
    return conn


def group(d: Deck, var: Variant, duts: dict, load_level=0, load_en=1, vdd_gen="vdd",
          vdd_el="vdd", load_d="0"):
    """Generator + DUT elements (prefix -> (D net, level, en)) + the rest of the group.
    EN belongs to the generator for flip-flop groups (EN = 0 holds the taps low) and to each
    element for latches (the generator then runs)."""
    taps = {f"DCK{j + 1}": f"dck{j + 1}" for j in range(var.k)}
    gen_en = "vdd" if var.latch or all(en for _, _, en in duts.values()) else "0"
    d.x("gen", var.generator, vdd=vdd_gen, CLK="clk", EN=gen_en, **taps)
    for prefix, (dnet, level, en) in duts.items():
        d.x(f"{prefix}el", var.element, vdd=vdd_el,
            **_element_conn(var.element, prefix, dnet, level, en))
        d.cap(f"{prefix}q", P["clock"]["q_load_ff"])
        for o in element_outputs(var.element):
            d.cap(f"{prefix}{o.lower()}", P["clock"]["out_load_ff"])
    m = N_GROUP - len(duts)
    if m > 0:
        d.x("load", var.element, vdd=vdd_el, m=m,
            **_element_conn(var.element, "ld_", load_d, load_level, load_en))


def _common(d: Deck, ncyc: int):
    d.supply("vdd")      # also the logic-1 tie (S, EN) when the cells run on other supplies
    d.clock("clk", edge(0), T, SLEW)
    d.pwl("rb", 0, [(0.25 * T, 1)], SLEW)
    return edge(ncyc - 1) + 1.5 * T + 0.5   # stop: last cycle's outputs read to its next fall


def _data_events(cycles):
    """D waveform: cycle n settles to value n's; late/glitch cycles move after the edge."""
    ev, prev = [], 0
    for n, c in enumerate(cycles):
        c.value = 1 - n % 2
        e = edge(n)
        if c.kind == "glitch":
            ev += [(e + ONTIME, c.value), (e + c.a, prev), (e + c.a + c.w, c.value)]
        else:
            ev.append((e + c.a, c.value))
        prev = c.value
    return ev


def _cycle_measures(d: Deck, prefix, ncyc, outputs, cycles, tag=""):
    """Per cycle n: Q's last crossing, end value and second-half window, each output's window
    over the cycle it is used in, and clock-to-Q.  Names carry `tag` (e.g. a/b in the relay)."""
    for n in range(ncyc):
        e = edge(n)
        q = f"{prefix}q"
        d.m(f"{tag}q{n}_last when v({q})='vdd/2' cross=LAST from={e:.4f}n to={e + T - SETTLE:.4f}n")
        d.m(f"{tag}q{n}_end find v({q}) at={e + T - SETTLE:.4f}n")
        d.window(f"{tag}q{n}", q, e + T / 2, e + T - SETTLE)
        for o in outputs:
            d.window(f"{tag}{o.lower()}_{n}", f"{prefix}{o.lower()}", e + 0.75 * T, e + 1.5 * T - 0.5)
        d.delay(f"{tag}tq{n}", "clk", q, e - 1.0)


def sweep(var: Variant, corner: str, level: int, lateness: list[float], en: int = 1,
          load_level: int = 0, **deck_opts) -> tuple[str, Plan]:
    """Late-data sweep: two on-time cycles, one cycle per lateness (ns), one on-time cycle;
    the rest of the group at load_level (the hold searches: the element's own level, so the
    tap that clocks the selected masters carries all of them)."""
    cycles = _warmup() + [Cycle("late", a) for a in lateness] + [Cycle("ontime")]
    return _deck(var, corner, level, en, cycles, deck_opts, load_level)


def glitch(var: Variant, corner: str, glitches: list[tuple[float, float]],
           **deck_opts) -> tuple[str, Plan]:
    """Glitches (start, width in ns after the edge) on correct on-time data."""
    cycles = _warmup() + [Cycle("glitch", a, w) for a, w in glitches] + [Cycle("ontime")]
    return _deck(var, corner, 0, 1, cycles, deck_opts, 0)


def reference(corner: str, lateness: list[float], cell: str = "DFFR_1", **deck_opts):
    """The plain flip-flop alone (no generator): on-time cycles and data at the given times."""
    cycles = _warmup() + [Cycle("late", a) for a in lateness]
    d = Deck(corner, f"{cell} {corner} reference", **deck_opts)
    stop = _common(d, len(cycles))
    d.pwl("d", 0, _data_events(cycles), SLEW)
    d.x("ref", cell, Q="q", CLK="clk", D="d", RESET_B="rb")
    d.cap("q", P["clock"]["q_load_ff"])
    _cycle_measures(d, "", len(cycles), [], cycles)
    return d.text(stop, 0.5), Plan(cell, corner, 0, 0, cycles, [])


def _deck(var, corner, level, en, cycles, deck_opts, load_level):
    d = Deck(corner, f"{var.name} {corner} level {level} en {en} group level {load_level}", **deck_opts)
    stop = _common(d, len(cycles))
    d.pwl("d", 0, _data_events(cycles), SLEW)
    group(d, var, {"": ("d", level, en)}, load_level=load_level)
    outs = element_outputs(var.element)
    _cycle_measures(d, "", len(cycles), outs, cycles)
    for j in range(var.k):
        d.delay(f"tap{j + 1}r", "clk", f"dck{j + 1}", edge(1) - 1.0, "rise", "rise")
        d.delay(f"tap{j + 1}f", "clk", f"dck{j + 1}", edge(1) + T / 2 - 1.0, "fall", "fall")
    plan = Plan(var.name, corner, level, en, cycles, outs)
    return d.text(stop, 0.5), plan


def levels(var: Variant, corner: str, lateness: list[float], load_level: int = 0,
           **deck_opts) -> tuple[str, Plan]:
    """One element at every select level on the same late data (D shared, outputs on
    l<level>_*), the rest of the group as the load at load_level: one deck judges every level."""
    cycles = _warmup() + [Cycle("late", a) for a in lateness] + [Cycle("ontime")]
    d = Deck(corner, f"{var.name} {corner} levels {var.levels} group level {load_level}", **deck_opts)
    stop = _common(d, len(cycles))
    d.pwl("d", 0, _data_events(cycles), SLEW)
    group(d, var, {f"l{lv}_": ("d", lv, 1) for lv in var.levels}, load_level=load_level)
    outs = element_outputs(var.element)
    for lv in var.levels:
        _cycle_measures(d, f"l{lv}_", len(cycles), outs, cycles, tag=f"l{lv}_")
    return d.text(stop, 0.5), Plan(var.name, corner, 0, 1, cycles, outs, {"levels": var.levels})


# --- two elements in series through the error relay ------------------------------------------
def relay(var: Variant, corner: str, lateness: list[float], a_level: int, delta: float,
          connected: bool = True, **deck_opts) -> tuple[str, Plan]:
    """Element A (select level a_level from the bench) -> ideal path -> element B.

    A's data is late by lateness[i] in cycle i+2 (on time otherwise). The path A.Q -> B.D is
    T - tq_A + delta long, so B's data is late by delta plus whatever A borrowed. B's select
    inputs are A's select outputs through one RELAYOR2_1 per bit (other input low), or tied low
    when not connected (the control case).
    """
    cycles = _warmup()
    for a in lateness:
        cycles += [Cycle("late", a), Cycle("ontime"), Cycle("ontime")]
    d = Deck(corner, f"{var.name} {corner} relay A level {a_level} delta {delta}", **deck_opts)
    stop = _common(d, len(cycles))
    d.pwl("d", 0, _data_events(cycles), SLEW)
    group(d, var, {"a": ("d", a_level, 1), "b": ("bd", 0, 1)})
    # B's select pins come from the relay, not from the bench
    b_line = next(i for i, l in enumerate(d.body) if l.startswith("Xbel "))
    order = netlists.pins(d.cells[var.element], var.element)
    f = d.body[b_line].split()
    for bit in ("S1", "S2"):
        if bit in order:
            f[1 + order.index(bit)] = f"b{bit.lower()}"
            if connected:
                d.x(f"or{bit.lower()}", "RELAYOR2_1", Y=f"b{bit.lower()}", A=f"aso{bit[1]}", B="0")
            else:
                d.dc(f"b{bit.lower()}", 0)
    d.body[b_line] = " ".join(f)
    path = T - delta_ref(corner) + delta
    d.body += ["Epa pa 0 aq 0 1", "Rpa pa pb 50", f"Tpath pb 0 pc 0 Z0=50 TD={path:.4f}n",
               "Rpc pc 0 50", "Epc bd 0 pc 0 2"]
    outs = element_outputs(var.element)
    _cycle_measures(d, "a", len(cycles), outs, cycles, tag="a")
    _cycle_measures(d, "b", len(cycles), outs, cycles, tag="b")
    plan = Plan(var.name, corner, a_level, 1, cycles, outs,
                {"delta": delta, "path": path, "connected": connected})
    return d.text(stop, 0.5), plan


def delta_ref(corner: str) -> float:
    """Nominal clock-to-Q used to set the A -> B path (the exact value is measured)."""
    return {"ff": 0.25, "tt": 0.35, "ss": 0.52}[corner]


# --- power: the whole group toggling on-time data every cycle ----------------------------------
def power(var: Variant | None, corner: str, cycles: int = 10, **deck_opts) -> tuple[str, Plan]:
    """Group power per element: element supply, generator supply and the power the CLK and D
    drivers spend on the pins (driver supply minus an identical unloaded driver's)."""
    cyc = [Cycle("ontime") for _ in range(cycles)]
    d = Deck(corner, f"{var.name if var else 'DFFR_1'} {corner} power", **deck_opts)
    d.cells["BENCHDRV"] = (".subckt BENCHDRV y a vdd\n"
                           "Xn1 m a 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1\n"
                           "Xp1 m a vdd vdd sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1\n"
                           "Xn2 y m 0 0 sg13_hv_nmos w=1.3u l=0.45u ng=1 m=2\n"
                           "Xp2 y m vdd vdd sg13_hv_pmos w=2.0u l=0.4u ng=1 m=3\n.ends")
    stop = _common(d, cycles)
    d.body = [l.replace("Vclk clk", "Vclks clks") for l in d.body]
    d.pwl("ds", 0, _data_events(cyc), SLEW)
    for net, src in (("clk", "clks"), ("d", "ds")):
        for sup, y in ((f"vp{net}", net), (f"vq{net}", f"{net}_twin")):
            d.supply(sup)
            d.body.append(f"Xdrv_{y} {y} {src} {sup} BENCHDRV")
    if var:
        group(d, var, {"": ("d", 0, 1)}, vdd_gen="vddg", vdd_el="vdde", load_d="d")
    else:
        d.x("ref", "DFFR_1", vdd="vdde", Q="q", CLK="clk", D="d", RESET_B="rb")
        d.x("load", "DFFR_1", vdd="vdde", m=N_GROUP - 1, Q="ld_q", CLK="clk", D="d", RESET_B="rb")
        d.cap("q", P["clock"]["q_load_ff"])
        d.cap("ld_q", P["clock"]["q_load_ff"] * (N_GROUP - 1))
    t0, t1 = edge(2) - T / 2, edge(cycles - 1) - T / 2
    for sup in sorted(d.supplies):
        if sup != "vdd":
            d.m(f"i_{sup} avg i(V{sup}) from={t0:.4f}n to={t1:.4f}n")
    _cycle_measures(d, "", cycles, [], cyc)
    return d.text(stop, 0.5), Plan(var.name if var else "DFFR_1", corner, 0, 1, cyc, [])
