"""Calibration and margin searches per variant and corner (both data polarities everywhere).

Flip-flop, select level j (borrows interval j+1): Q of deeply masked data comes at qd (set by
the delayed clock); a lateness a is served in time when Q settles by a + d2q, so the interval
may end no earlier than lo = qd - d2q and no later than hi = the last lateness masked with Q
by a + d2q.  The declared end is the middle of [lo, hi].  Recovered margin = hi at level 0.
Latch: end of TB = last lateness with no flag; c = last lateness masked with Q by a + d2q.
Hold bound (last interval selected): first lateness taken as next-cycle data, Q kept, no flag.
"""
import math

from ..spice import run_many
from . import WORK
from . import scenarios as sc
from . import search
from .params import CORNERS, variants
from .rules import observe

WD = WORK / "windows"


def _mk(v, corner, level):
    return lambda pts: sc.sweep(v, corner, level, pts)


def _q_deep(names, corners, jobs):
    """Q settling time for masked data well inside each flip-flop interval (max of polarities)."""
    todo = []
    for vn in names:
        v = variants()[vn]
        if v.latch:
            continue
        for corner in corners:
            b = v.bounds(corner)
            for level in range(v.k):
                a = 0.3 * (b[level] - (b[level - 1] if level else 0)) + (b[level - 1] if level else 0)
                todo.append((vn, corner, level, sc.sweep(v, corner, level, [a, a])))
    res = run_many([(d, WD, f"{vn}_{c}_L{l}_deep", {"allow_failed": True})
                    for vn, c, l, (d, _) in todo], jobs)
    out = {}
    for (vn, c, l, (_, plan)), r in zip(todo, res):
        s = observe(r, plan)[sc.WARMUP:sc.WARMUP + 2]
        out[(vn, c, l)] = max(x.q_last for x in s) if all(x.q_last for x in s) else math.nan
    return out


def windows(ref: dict, names=None, corners=CORNERS, jobs: int = 4, rounds: int = 3) -> dict:
    names = names or list(variants())
    qd = _q_deep(names, corners, jobs)
    ss = []
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            d2q, c, tag = ref[corner]["d2q"], v.c(corner), f"{vn}_{corner}"
            in_time = lambda s, cy, a, d2q=d2q: s.q == cy.value and s.q_last is not None \
                and s.q_last <= a + d2q
            held = lambda s, cy, a: not (s.q == 1 - cy.value and all(f == 0 for f in s.flags.values()))
            top = v.k - 1 if not v.latch else 0
            ss.append(search.Search(f"{tag}_hold", _mk(v, corner, top), held, c - 0.1, c + 0.7))
            if v.latch:
                quiet = lambda s, cy, a: s.q == cy.value and all(f == 0 for f in s.flags.values())
                ss.append(search.Search(f"{tag}_tb", _mk(v, corner, 0), quiet, 0.1 * c, 0.7 * c))
                ss.append(search.Search(f"{tag}_c", _mk(v, corner, 0), in_time, 0.6 * c, 1.4 * c))
                continue
            for level in range(v.k):
                lo = qd[(vn, corner, level)] - d2q
                ss.append(search.Search(f"{tag}_L{level}", _mk(v, corner, level), in_time,
                                        lo, lo + 0.4))
    br = search.run(ss, rounds=rounds, points=5, jobs=jobs, workdir=WD)
    out = {}
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            tag = f"{vn}_{corner}"
            r = {"variant": vn, "corner": corner, "hold_bound": br[f"{tag}_hold"][1],
                 "step": max(b - a for a, b in (x for k, x in br.items() if k.startswith(tag)))}
            if v.latch:
                r["windows"] = [(br[f"{tag}_tb"][0], br[f"{tag}_tb"][0]), (br[f"{tag}_c"][0],) * 2]
                r["margin"] = br[f"{tag}_tb"][0]
            else:
                r["windows"] = [(qd[(vn, corner, l)] - ref[corner]["d2q"], br[f"{tag}_L{l}"][0])
                                for l in range(v.k)]
                r["margin"] = br[f"{tag}_L0"][0]
            out[tag] = r
    return out


def declare(w: dict) -> list[float]:
    """Interval ends to declare from measured windows: the middle, to 10 ps (latch c: down)."""
    lo_hi = w["windows"]
    if variants()[w["variant"]].latch:
        return [round(lo_hi[0][0], 2), math.floor(lo_hi[1][1] * 100) / 100]
    return [round((a + b) / 2, 2) for a, b in lo_hi]
