"""Boundary searches: several lateness points per deck, a few rounds, many searches in parallel.

Rising and falling data have their own bracket (TBFF2_1's M1 takes rising data 0.1-0.3 ns
longer than falling data): one deck per search and round carries the points of both, falling
and rising data in turn, as the cycles' values alternate."""
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .runner import run_all
from . import WORK
from .rules import observe

EDGES = ("fall", "rise")        # data settling to 0 / to 1


@dataclass
class Search:
    name: str
    make: Callable          # lateness list -> (deck, plan)
    pred: Callable          # (Seen, Cycle, a) -> bool, True below the boundary
    lo: float
    hi: float


def both(b: dict) -> tuple[float, float]:
    """One bracket for 'pred holds on both data edges': below the lower lo it does on both,
    at the lower hi it fails on one."""
    return min(x[0] for x in b.values()), min(x[1] for x in b.values())


def _points(lo, hi, n):
    return [lo + (hi - lo) * (i + 1) / (n + 1) for i in range(n)]


def run(searches: list[Search], rounds: int = 2, points: int = 8, jobs: int = 4,
        workdir: Path = WORK / "search", extra_rounds: int = 3) -> dict[str, dict[str, tuple[float, float]]]:
    """Narrow each [lo, hi] bracket around the last a with pred True, per data edge; returns
    {name: {"fall": (lo, hi), "rise": (lo, hi)}}.  The ends are simulated too until pred holds
    at lo and fails at hi; a bracket whose end says otherwise moves outwards by its width (up
    to extra_rounds more rounds, then an error naming the search)."""
    br = {s.name: {e: [s.lo, s.hi, False, False] for e in EDGES} for s in searches}  # lo hi lo_ok hi_bad
    for r in range(rounds + extra_rounds):
        todo = [s for s in searches if r < rounds or not all(b[2] and b[3] for b in br[s.name].values())]
        if not todo:
            break
        batch = []
        for s in todo:
            pts = {}
            for e in EDGES:
                lo, hi, lo_ok, hi_bad = br[s.name][e]
                pts[e] = ([] if lo_ok else [lo]) + _points(lo, hi, points) + ([] if hi_bad else [hi])
            n = max(len(p) for p in pts.values())
            for e in EDGES:                          # equal counts: repeat the last point
                pts[e] += pts[e][-1:] * (n - len(pts[e]))
            deck, plan = s.make([pts[e][i] for i in range(n) for e in EDGES])
            first = next(i for i, c in enumerate(plan.cycles) if c.kind == "late")
            for i in range(2 * n):          # the plan's values must alternate as assumed
                if plan.cycles[first + i].value != ("fall", "rise").index(EDGES[i % 2]):
                    raise ValueError(f"{s.name}: late cycle {i} does not settle {EDGES[i % 2]}ing")
            batch.append((s, pts, plan, first, (deck, workdir, f"{s.name}_r{r}")))
        results = run_all([b[-1] for b in batch], jobs)
        for (s, pts, plan, first, _), res in zip(batch, results):
            seen = observe(res, plan)
            for k, e in enumerate(EDGES):
                ok = {a: s.pred(seen[first + 2 * i + k], plan.cycles[first + 2 * i + k], a)
                      for i, a in enumerate(pts[e])}
                br[s.name][e] = _narrow(br[s.name][e], ok)
    bad = [f"{n} ({e}: {b[0]:.3f}-{b[1]:.3f} ns)" for n, x in br.items() for e, b in x.items()
           if not (b[2] and b[3])]
    if bad:
        raise RuntimeError("boundary searches did not bracket their boundary: " + ", ".join(bad))
    return {n: {e: (b[0], b[1]) for e, b in x.items()} for n, x in br.items()}


def _narrow(b, ok: dict) -> list:
    """New [lo, hi, lo_ok, hi_bad] from pred at the points simulated (a -> bool)."""
    lo, hi, lo_ok, hi_bad = b
    w = hi - lo
    if lo in ok and not ok[lo]:                 # the boundary lies below the bracket
        return [lo - w, lo, False, True]
    if hi in ok and ok[hi] and all(ok.values()):  # ... above it
        return [hi, hi + w, True, False]
    lo_ok = lo_ok or lo in ok
    hi_bad = hi_bad or hi in ok
    for a in sorted(x for x in ok if lo < x < hi):
        if ok[a]:
            lo, lo_ok = a, True
        else:
            return [lo, a, lo_ok, True]
    return [lo, hi, lo_ok, hi_bad]
