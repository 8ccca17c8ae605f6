"""The checker's own ngspice fixture and measurements (nothing shared with prawl.char).

A Bench instantiates the cell's Magic-extracted (R+C) subcircuit by its own port line, drives
every input with a PWL wave of its own, loads outputs, and either runs one transient whose
waves come back through `wrdata` (delays, transitions and charges are then measured here, in
Python, on the sampled waves) or one operating point per input vector (leakage).
"""
import bisect
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ... import BUILD, ROOT, spice
from ...env import pdk_root

# transients carry a shunt of 1e14 ohm per node: its value does not matter (1e14 to 1e18 give
# TBFF2_1's D charge to 6 digits), its presence does (without one that charge is 5 % smaller:
# nodes with no DC path), and with less than 1e15 the TIMBER elements' first operating point at
# -40 C fails; operating points for leakage carry none
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-15"
SHUNT = " rshunt=1e14"
GROUP_SHUNT = " rshunt=1e12"  # a TIMBER element in its group (generator + 8 elements): with 1e14
                              # no operating point at -40 C (TBFF2_1, TBFF3_1)
STEP = 0.01          # ns, largest transient step (the characteriser uses its own)


class SimFailure(RuntimeError):
    pass


def corner(name: str) -> dict:
    with open(ROOT / "template" / "corners.toml", "rb") as f:
        return tomllib.load(f)[name]


def subckt(cell: str) -> tuple[Path, str, list[str]]:
    """The extracted netlist, the subcircuit to instantiate and its ports, read from the file."""
    path = BUILD / "cells" / cell / f"{cell}_pex.spice"
    if not path.exists():
        raise SimFailure(f"{path}: no extracted netlist (run make first)")
    for line in path.read_text().splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == f"{cell}_ext":
            return path, tok[1], tok[2:]
    raise SimFailure(f"{path}: no .subckt {cell}_ext")


@dataclass
class Bench:
    cell: str
    corner: str
    waves: dict = field(default_factory=dict)   # pin -> [(t ns, V)] or a DC voltage
    loads: dict = field(default_factory=dict)   # pin -> pF
    cards: list = field(default_factory=list)
    shunt: str = SHUNT

    @property
    def vdd(self) -> float:
        return corner(self.corner)["vdd"]

    def level(self, pin, v: int):
        self.waves[pin] = v * self.vdd

    def pwl(self, pin, points):
        """points: [(t ns, level 0/1)]."""
        self.waves[pin] = [(t, lvl * self.vdd) for t, lvl in points]

    def _head(self, shunt: bool = True) -> list[str]:
        c = corner(self.corner)
        path, name, ports = subckt(self.cell)
        lines = [f"* libcheck {self.cell} {self.corner}",
                 f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOShv.lib'} {c['lib']}",
                 f".temp {c['temp']}", f".include {path}",
                 OPTIONS + (self.shunt if shunt else ""),
                 f"vvdd vdd 0 dc {c['vdd']}", "vvss vss 0 dc 0"]
        for pin, w in self.waves.items():
            if isinstance(w, list):
                pts = " ".join(f"{t:.6g}n {v:.6g}" for t, v in w)
                lines.append(f"vin_{pin} {pin} 0 pwl({pts})")
            else:
                lines.append(f"vin_{pin} {pin} 0 dc {w:.6g}")
        for pin, cap in self.loads.items():
            lines.append(f"cload_{pin} {pin} 0 {cap:.6g}p")
        lines.append(f"xdut {' '.join(ports)} {name}")
        return lines + self.cards

    def transient(self, tstop: float, work: Path, tag: str, nodes: list[str], step: float = STEP) -> "Waves":
        """One transient to tstop (ns); returns the sampled voltages of nodes and the VDD and
        input-source currents."""
        srcs = [p for p, w in self.waves.items()]
        vecs = [f"v({n})" for n in nodes] + ["i(vvdd)"] + [f"i(vin_{p})" for p in srcs]
        out = f"{tag}.dat"
        body = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                f"tran {step}n {tstop:.6g}n 0 {step}n", f"wrdata {out} {' '.join(vecs)}", ".endc", ".end"]
        try:
            spice.run("\n".join(self._head() + body) + "\n", work, tag, timeout=3600)
        except spice.SimError as e:
            raise SimFailure(str(e))
        return Waves.read(Path(work) / out, self.vdd)

    def op_current(self, vec: dict, work: Path, tag: str, seed: dict | None = None,
                   probe: str | None = None, options: str = "") -> tuple[float, float | None]:
        """VDD current (A, drawn) at the operating point of one input vector {pin: 0/1}, with
        .nodeset from seed {node: fraction of VDD} and extra .options; and v(probe) there
        (fraction of VDD)."""
        for p, v in vec.items():
            self.level(p, v)
        cards = [".nodeset " + " ".join(f"v({n})={v * self.vdd:.6g}" for n, v in seed.items())] if seed else []
        prints = ["print -i(vvdd)"] + ([f"print v({probe})"] if probe else [])
        head = [ln + (" " + options if options and ln == OPTIONS else "") for ln in self._head(shunt=False)]
        deck = "\n".join(head + cards + [".control", "op"] + prints + [".endc", ".end"]) + "\n"
        try:
            spice.run(deck, work, tag, timeout=3600)
        except spice.SimError as e:
            raise SimFailure(str(e))
        log = (Path(work) / f"{tag}.log").read_text().splitlines()

        def value(name):
            got = [ln for ln in log if ln.strip().lower().startswith(name.lower() + " ")]
            if not got:
                raise SimFailure(f"{work}/{tag}.log: no operating-point value of {name}")
            return float(got[-1].split("=")[1])
        return value("-i(vvdd)"), (value(f"v({probe})") / self.vdd if probe else None)


@dataclass
class Waves:
    t: list
    v: dict        # name -> samples (v(node) and i(source))
    vdd: float

    @classmethod
    def read(cls, path: Path, vdd: float) -> "Waves":
        lines = path.read_text().split("\n")
        names = lines[0].split()
        cols = [[] for _ in names]
        for ln in lines[1:]:
            tok = ln.split()
            if len(tok) == len(names):
                for c, x in zip(cols, tok):
                    c.append(float(x))
        t = [x * 1e9 for x in cols[0]]
        return cls(t, {n: c for n, c in zip(names[1:], cols[1:])}, vdd)

    def crossing(self, node: str, frac: float, direction: str, after: float = 0.0) -> float:
        """First time (ns) after `after` that v(node) crosses frac*VDD going up ('rise') or
        down ('fall'); linear between samples."""
        y, th = self.v[f"v({node})"], frac * self.vdd
        for k in range(1, len(self.t)):
            if self.t[k] <= after:
                continue
            a, b = y[k - 1], y[k]
            if (direction == "rise" and a < th <= b) or (direction == "fall" and a > th >= b):
                return self.t[k - 1] + (th - a) / (b - a) * (self.t[k] - self.t[k - 1])
        raise SimFailure(f"v({node}) never crosses {frac:.0%} VDD ({direction}) after {after:.4g} ns")

    def at(self, node: str, t: float) -> float:
        """v(node) at t (ns), as a fraction of VDD."""
        y, k = self.v[f"v({node})"], max(bisect.bisect_left(self.t, t), 1)
        if k == len(self.t):
            return y[-1] / self.vdd
        a = (t - self.t[k - 1]) / (self.t[k] - self.t[k - 1])
        return (y[k - 1] + a * (y[k] - y[k - 1])) / self.vdd

    def integral(self, vec: str, t1: float, t2: float) -> float:
        """Trapezoid integral of a current over [t1, t2] ns, in coulombs."""
        t, y = self.t, self.v[vec]
        tot = 0.0      # only the samples that bound [t1, t2] (found by bisection)
        for k in range(max(bisect.bisect_right(t, t1), 1), min(bisect.bisect_left(t, t2) + 1, len(t))):
            a, b = max(t[k - 1], t1), min(t[k], t2)
            if b <= a:
                continue
            ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
            yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / (t[k] - t[k - 1])
            tot += (ya + yb) / 2 * (b - a) * 1e-9
        return tot

    def energy(self, t1: float, t2: float) -> float:
        """Energy drawn from VDD over [t1, t2] ns, in pJ."""
        return -self.integral("i(vvdd)", t1, t2) * self.vdd * 1e12

    def settled(self, node: str, after: float) -> bool:
        y = self.v[f"v({node})"][-1] / self.vdd
        return self.t[-1] > after and min(y, 1 - y) < 0.02 and not math.isnan(y)


def final_state(bench: Bench, tstop: float, work: Path, tag: str) -> dict:
    """Every node voltage (V) at the end of a transient on the bench (only its last 0.1 ns is
    kept, in an ASCII raw file read here)."""
    body = [".control", "set filetype=ascii", f"tran 0.01n {tstop:.6g}n {tstop - 0.1:.6g}n",
            f"write {tag}.raw", ".endc", ".end"]
    try:
        spice.run("\n".join(bench._head() + body) + "\n", work, tag, timeout=3600)
    except spice.SimError as e:
        raise SimFailure(str(e))
    return _raw_voltages(Path(work) / f"{tag}.raw")


def _raw_voltages(path: Path) -> dict:
    """Net voltages (V) at the last point of an ASCII raw file (device-internal nodes left out)."""
    lines = path.read_text().splitlines()
    names, k = [], lines.index("Variables:") + 1
    while lines[k] != "Values:":
        tok = lines[k].split()
        names.append((tok[1], tok[2]))
        k += 1
    vals = [ln.split()[-1] for ln in lines[k + 1:] if ln.strip()][-len(names):]
    return {n[2:-1]: float(v) for (n, kind), v in zip(names, vals)
            if kind == "voltage" and n.startswith("v(") and "#" not in n}
