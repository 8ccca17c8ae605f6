"""SPICE benches for characterisation: one deck = one fixture + many unrolled points.

Each point alters the stimulus and the load, runs a transient (or an operating point) and
echoes one line `RES <tag> <values...>`; a point whose measurement fails leaves its line
incomplete and the whole deck is rejected with the cell, corner and arc named.
"""
import hashlib
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import BUILD, ROOT, spice
from ..cdl import parse
from ..layout.cell import CELLS


class CharError(RuntimeError):
    pass


INDICES = ("slews", "loads", "constraint_slews", "timber_slews", "timber_loads")


@lru_cache(maxsize=1)
def settings():
    return read_settings(ROOT / "template" / "char.toml")


def read_settings(path: Path) -> dict:
    """char.toml; an index that does not ascend is refused (its last entry is the top that
    max_capacitance, default_max_transition and the top-load search take)."""
    with open(path, "rb") as f:
        s = tomllib.load(f)
    for k in INDICES:
        v = s.get(k)
        if not v or any(b <= a for a, b in zip(v, v[1:])):
            raise CharError(f"{path}: {k} = {v} is not an ascending list")
    return s


def own_loads(cell: str) -> list[float] | None:
    """The cell's own output load index (pF) under [cell_loads] in char.toml, or None."""
    own = settings().get("cell_loads", {}).get(cell)
    if own is not None and (len(own) < 2 or any(b <= a for a, b in zip(own, own[1:])) or own[0] <= 0):
        raise CharError(f"template/char.toml [cell_loads] {cell}: {own} is not an ascending list of loads")
    return own


def load_index(cell: str) -> list[float]:
    """The output load index (pF) the cell is characterised on: its own, else `loads`."""
    return own_loads(cell) or settings()["loads"]


def top_load(label: str, transition, start: float) -> tuple[float, float]:
    """(lo, hi) in pF around the load at which transition(load, tag), a cell's slowest output
    transition at the top of its input slews, reaches the top of `slews` (SPEC.md: a cell's
    load range ends there): `start` doubled until reached (top_load_doublings at most), then
    bisected top_load_steps times.  The transition grows with the load, so lo never exceeds it."""
    s = settings()
    top = s["slews"][-1]
    lo, hi = 0.0, start
    for k in range(s["top_load_doublings"] + 1):
        if transition(hi, f"top{k}") >= top:
            break
        lo, hi = hi, 2 * hi
    else:
        raise CharError(f"{label}: transition below {top} ns up to {lo:.4g} pF")
    for k in range(s["top_load_steps"]):
        mid = (lo + hi) / 2
        if transition(mid, f"bisect{k}") >= top:
            hi = mid
        else:
            lo = mid
    return lo, hi


def netlist(cell: str) -> Path:
    """The Magic-extracted netlist with R and C, written by the build; never older than the
    layout it was extracted from."""
    d = BUILD / "cells" / cell
    p, gds = d / f"{cell}_pex.spice", d / f"{cell}.gds"
    if not p.exists() or not gds.exists() or p.stat().st_mtime < gds.stat().st_mtime:
        raise CharError(f"{cell}: no extracted netlist newer than its layout in {d}; run make first")
    return p


def netlist_digest(cell: str) -> str:
    """sha256 of the extracted netlist (canonical and rounded, so equal builds give equal
    digests): kept numbers record it, and a test finds numbers older than the cell."""
    return hashlib.sha256(netlist(cell).read_bytes()).hexdigest()


def _window(t1, t2) -> str:
    return (f" from={t1:.6g}e-9" if t1 is not None else "") + (f" to={t2:.6g}e-9" if t2 is not None else "")


def ramp(slew: float) -> float:
    s = settings()
    return slew / (s["slew_high"] - s["slew_low"])


@dataclass
class Deck:
    """Fixture for one cell at one corner: supplies, one source per input, loads on outputs."""
    cell: str
    corner: str
    sources: dict            # pin -> initial level (0/1) or "pwl"
    loads: dict              # output pin -> capacitance in pF
    netlist: Path | None = None
    body: list = field(default_factory=list)
    tags: list = field(default_factory=list)
    cards: list = field(default_factory=list)      # extra netlist cards (e.g. .nodeset)
    coarse: bool = False                           # pass/fail sweeps: constraint step/options
    leakage: bool = False                          # operating points for leakage: no shunt
    group: bool = False                            # TIMBER constraints in the group: its options

    @property
    def vdd(self) -> float:
        return spice.corners()[self.corner]["vdd"]

    @property
    def options_key(self) -> str:
        if self.group:
            return "group_options"
        return "leakage_options" if self.leakage else "constraint_options" if self.coarse else "options"

    def text(self) -> str:
        s = settings()
        sub = parse(CELLS / self.cell / f"{self.cell}.cdl")
        lines = [f"* {self.cell} at {self.corner}", spice.corner_header(self.corner),
                 f".include {self.netlist or netlist(self.cell)}",
                 f".options {s[self.options_key]}",
                 "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        for pin, lvl in self.sources.items():
            wave = f"dc {lvl * self.vdd:.6g}" if lvl in (0, 1) else "pwl(0 0 1e-9 0)"
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {wave}")
        for pin, c in self.loads.items():
            lines.append(f"cl{pin.lower()} {pin.lower()} 0 {c}p")
        lines.append(f"x0 {' '.join(p.lower() for p in sub.pins)} {self.cell}")
        lines += self.cards
        lines += [".control", "set noaskquit"] + self.body + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    # --- building blocks for points -------------------------------------------------------
    def pwl(self, pin: str, points: list[tuple[float, int]]):
        """Drive pin with a piecewise-linear wave: [(time ns, level 0/1), ...]."""
        vals = " ".join(f"{t:.6g}e-9 {lvl * self.vdd:.6g}" for t, lvl in points)
        self.body.append(f"alter @v{pin.lower()}[pwl] = [ {vals} ]")

    def dc(self, pin: str, level: int):
        self.body.append(f"alter v{pin.lower()} dc = {level * self.vdd:.6g}")

    def load(self, pin: str, c: float):
        self.body.append(f"alter cl{pin.lower()} {c:.6g}e-12")

    def tran(self, tstop: float):
        s = settings()
        step = s["constraint_tstep" if self.coarse else "tstep"]
        self.body += ["delete all", f"tran {step}n {tstop:.6g}n"]

    def tran_until(self, node: str, level: int, after: float = 0.0, tmax: float | None = None):
        """Transient that stops once, after time `after` (ns), node is within 2 % of level (0/1)
        and the supply current has settled below settle_current (so the energy integrated to
        the end is the whole transition's), so a point costs its own delay and transition
        only; tmax bounds it (then a measure fails and the deck is rejected)."""
        s = settings()
        tmax = tmax or s["tmax"]
        v = (0.98 if level else 0.02) * self.vdd
        i = s["settle_current"]
        self.body += ["delete all", f"stop when time > {after:.6g}e-9 when v({node.lower()}) "
                      f"{'>' if level else '<'} {v:.6g} when i(vvdd) > {-i:.6g} when i(vvdd) < {i:.6g}",
                      f"tran {s['tstep']}n {tmax:.6g}n"]

    def measure(self, tag: str, meas: list[str]):
        """meas lines are 'name <ngspice meas arguments>'; echoes RES tag v1 v2 ...  Names get
        an m_ prefix: a failed measure must never echo a node voltage of the same name."""
        names = []
        for m in meas:
            name, _, args = m.partition(" ")
            self.body.append(f"meas tran m_{name} {args}")
            names.append(f"m_{name}")
        self.body.append(f'echo "RES {tag} ' + " ".join(f"$&{n}" for n in names) + '"')
        self.body.append("destroy all")
        self.tags.append((tag, len(names)))

    def op_point(self, tag: str, exprs: list[str]):
        self.body.append("op")
        names = []
        for i, e in enumerate(exprs):
            self.body.append(f"let m_r{i} = {e}")
            names.append(f"m_r{i}")
        self.body.append(f'echo "RES {tag} ' + " ".join(f"$&{n}" for n in names) + '"')
        self.body.append("destroy all")
        self.tags.append((tag, len(names)))

    # --- thresholds -------------------------------------------------------------------------
    def v(self, frac: float) -> str:
        return f"{frac * self.vdd:.6g}"

    def delay(self, name, src, sdir, dst, ddir, n=1, td=0.0):
        th = self.v(settings()["delay_threshold"])
        return (f"{name} trig v({src.lower()}) val={th} {sdir}={n} td={td:.6g}e-9 "
                f"targ v({dst.lower()}) val={th} {ddir}=1 td={td:.6g}e-9")

    def slew(self, name, node, ddir, td=0.0):
        s = settings()
        lo, hi = self.v(s["slew_low"]), self.v(s["slew_high"])
        a, b = (lo, hi) if ddir == "rise" else (hi, lo)
        return (f"{name} trig v({node.lower()}) val={a} {ddir}=1 td={td:.6g}e-9 "
                f"targ v({node.lower()}) val={b} {ddir}=1 td={td:.6g}e-9")

    def energy(self, name, t1=None, t2=None):
        """Charge through the VDD source between t1 and t2 (ns; default: the whole run), in C;
        times -VDD it is the energy drawn."""
        return f"{name} integ i(vvdd)" + _window(t1, t2)

    def charge(self, name, pin, t1=None, t2=None):
        return f"{name} integ i(v{pin.lower()})" + _window(t1, t2)

    def shunt_bound(self) -> float:
        """Upper bound (A) of the current that `.options rshunt` would draw: every node of the
        deck at VDD through one shunt each; 0 without a shunt."""
        text = self.text()
        found = re.findall(r"^\s*\.options\b.*?\brshunt\s*=\s*([0-9.eE+-]+)", text, re.I | re.M)
        if not found:
            return 0.0
        nodes = set()
        for t in (self.netlist or netlist(self.cell)).read_text().splitlines() + text.splitlines():
            tok = t.split()
            if tok and tok[0][0] in "RrCcXxMmVv" and not tok[0].startswith((".",)):
                nodes.update(n for n in tok[1:] if "=" not in n and not n[0].isdigit())
        return len(nodes) * self.vdd / min(float(r) for r in found)

    def check_leakage(self, amps: list[float]):
        """A leakage deck must not carry a shunt that could pass more than leakage_shunt_share
        of the smallest leakage it measured (ngspice's rshunt=1e14 passes ~33 fA per node:
        more than a thick-oxide cell leaks at tt and ff)."""
        bound, share = self.shunt_bound(), settings()["leakage_shunt_share"]
        least = min(abs(a) for a in amps)
        if bound > share * least:
            raise CharError(f"{self.cell} {self.corner}: leakage deck has a shunt that may pass "
                            f"{bound * 1e12:.3g} pA, more than {share:.0%} of the least leakage "
                            f"{least * 1e12:.3g} pA: remove rshunt from the deck")

    def run(self, workdir: Path, name: str) -> dict[str, list[float]]:
        """Run the deck; {tag: [values]} with every point complete, or CharError."""
        try:
            spice.run(self.text(), workdir, name, timeout=1800)
        except spice.SimError as e:
            raise CharError(f"{self.cell} {self.corner} {name}: {e}")
        log = (Path(workdir) / f"{name}.log").read_text()
        got = {}
        for line in log.splitlines():
            if line.startswith("RES "):
                tok = line.split()
                got[tok[1]] = tok[2:]
        out = {}
        for tag, n in self.tags:
            vals = got.get(tag, [])
            try:
                nums = [float(v) for v in vals]
            except ValueError:
                nums = []
            if len(nums) != n:
                raise CharError(f"{self.cell} {self.corner} {name}: measurement failed at point {tag} "
                                f"(got {vals}); see {workdir}/{name}.log")
            out[tag] = nums
        return out
