"""Boundary searches: several lateness points per deck, a few rounds, many searches in parallel."""
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .runner import run_all
from . import WORK
from . import scenarios as sc
from .rules import observe


@dataclass
class Search:
    name: str
    make: Callable          # lateness list -> (deck, plan)
    pred: Callable          # (Seen, Cycle, a) -> bool, True below the boundary
    lo: float
    hi: float


def run(searches: list[Search], rounds: int = 2, points: int = 8, jobs: int = 4,
        workdir: Path = WORK / "search") -> dict[str, tuple[float, float]]:
    """Narrow each [lo, hi] bracket around the last a with pred True; returns final brackets."""
    br = {s.name: (s.lo, s.hi) for s in searches}
    for r in range(rounds):
        batch = []
        for s in searches:
            lo, hi = br[s.name]
            pts = [lo + (hi - lo) * (i + 1) / (points + 1) for i in range(points)]
            deck, plan = s.make([a for a in pts for _ in (0, 1)])   # each a rising and falling
            batch.append((s, pts, plan, (deck, workdir, f"{s.name}_r{r}")))
        results = run_all([b[3] for b in batch], jobs)
        for (s, pts, plan, _), res in zip(batch, results):
            seen = observe(res, plan)
            first = next(i for i, c in enumerate(plan.cycles) if c.kind == "late")
            ok = [all(s.pred(seen[first + 2 * i + p], plan.cycles[first + 2 * i + p], a)
                      for p in (0, 1)) for i, a in enumerate(pts)]
            lo, hi = br[s.name]
            for a, good in zip(pts, ok):
                if good:
                    lo = a
                else:
                    hi = a
                    break
            br[s.name] = (lo, hi)
    return br
