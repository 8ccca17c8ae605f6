"""The one deck generator: a Deck collects cells, sources, instances and measures.

Times are in ns. Logic levels are written as 0/1 and become 0/vdd. Every measure reads pins
only (never an internal node), so the same deck runs on extracted netlists.
"""
from dataclasses import dataclass, field

from ..spice import corner_header
from . import netlists
from .runner import BASE


def ns(t: float) -> str:
    return f"{t:.4f}n"


@dataclass
class Deck:
    corner: str
    title: str
    netlist_override: dict = field(default_factory=dict)  # cell -> file (PEX netlist, CDL copy)
    cells: dict = field(default_factory=dict)
    body: list = field(default_factory=list)
    meas: list = field(default_factory=list)
    supplies: set = field(default_factory=set)

    def use(self, cell: str) -> list[str]:
        if cell not in self.cells:
            self.cells[cell] = netlists.load(cell, self.netlist_override.get(cell))
        return netlists.pins(self.cells[cell], cell)

    def x(self, inst: str, cell: str, vdd: str = "vdd", m: int = 1, **conn):
        """Instance of `cell`; conn maps pin name -> net (VDD/VSS default to vdd/0);
        m > 1 stands for m identical copies with identical inputs."""
        order = self.use(cell)
        conn = {k.upper(): v for k, v in conn.items()}
        conn.setdefault("VDD", vdd)
        conn.setdefault("VSS", "0")
        missing = [p for p in order if p.upper() not in conn]
        if missing:
            raise ValueError(f"{inst} ({cell}): unconnected pins {missing}")
        self.supply(conn["VDD"])
        mult = f" m={m}" if m != 1 else ""
        self.body.append(f"X{inst} " + " ".join(conn[p.upper()] for p in order) + f" {cell}{mult}")

    def supply(self, node: str):
        if node not in self.supplies and node != "0":
            self.supplies.add(node)
            self.body.append(f"V{node} {node} 0 {{vdd}}")

    def dc(self, node: str, level: int | str):
        v = {0: "0", 1: "{vdd}"}.get(level, level)
        self.body.append(f"V{node} {node} 0 {v}")

    def clock(self, node: str, first_edge: float, period: float, slew: float):
        """50 % duty clock, rising 50 % crossings at first_edge + n*period."""
        td = first_edge - slew / 2
        self.body.append(f"V{node} {node} 0 PULSE(0 {{vdd}} {ns(td)} {ns(slew)} {ns(slew)} "
                         f"{ns(period / 2 - slew)} {ns(period)})")

    def pwl(self, node: str, v0: int, events: list[tuple[float, int]], slew: float):
        """Logic waveform: start at v0; each event (t, v) crosses 50 % at t with ramp `slew`."""
        pts, cur, last = [(0.0, v0)], v0, 0.0
        for t, v in sorted(events):
            if v == cur:
                continue
            a, b = t - slew / 2, t + slew / 2
            if a <= last:
                raise ValueError(f"{node}: events closer than the slew at {t} ns")
            pts += [(a, cur), (b, v)]
            cur, last = v, b
        txt = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in pts)
        self.body.append(f"V{node} {node} 0 PWL({txt})")

    def cap(self, node: str, ff: float):
        self.body.append(f"C{node}_load {node} 0 {ff}f")

    def m(self, line: str):
        self.meas.append(".meas tran " + line)

    def window(self, name: str, node: str, t0: float, t1: float):
        """min and max of v(node) over [t0, t1] -> name_lo, name_hi."""
        self.m(f"{name}_lo min v({node}) from={ns(t0)} to={ns(t1)}")
        self.m(f"{name}_hi max v({node}) from={ns(t0)} to={ns(t1)}")

    def delay(self, name: str, trig: str, targ: str, after: float, trig_edge="rise",
              targ_edge="cross"):
        """First trig crossing after `after` to first targ crossing after it (50 % levels)."""
        self.m(f"{name} trig v({trig}) val='vdd/2' {trig_edge}=1 td={ns(after)} "
               f"targ v({targ}) val='vdd/2' {targ_edge}=1 td={ns(after)}")

    def text(self, tstop: float, tstep: float = 0.05) -> str:
        cells = "\n".join(self.cells.values())
        return (f"* {self.title}\n{corner_header(self.corner)}{cells}\n"
                + "\n".join(self.body) + "\n"
                # reltol 1e-4: timing within ~2 ps of a 10 ps-step run; gear: trap rang on the slow
                # generator edges (runner.py falls back); rshunt 1e12: -40 C operating point
                + BASE + "\n"
                + f".tran {ns(tstep)} {ns(tstop)}\n" + "\n".join(self.meas) + "\n.end\n")
