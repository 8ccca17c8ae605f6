"""Calibration and margin searches per variant and corner (both data polarities everywhere).

The next stage is timed with a declared borrowed-data delay dq: late data masked by borrowing
interval j must give Q by (end of interval j) + dq (latch: lateness + dq).
Flip-flop, select level j (borrows interval j+1): deeply masked data gives Q at qd (set by the
delayed clock); the last lateness still masked is cap; data at the declared end b gives Q at
b + tail.  dq is declared 15 % above the largest qd - cap and tail of the variant at the
corner; interval j+1 may then end anywhere in [qd - dq, cap], and its declared end is the
middle.  Recovered margin = cap at level 0.
Latch: dq = 15 % above Q - lateness in the middle of the checking period; end of TB = last
lateness with no flag; c = last lateness masked with Q by lateness + dq.
Hold bound (last interval selected): first lateness taken as next-cycle data, Q kept, no flag.
"""
import math

from . import WORK
from . import scenarios as sc
from . import search
from .params import CORNERS, variants
from .rules import observe
from .runner import run_all

WD = WORK / "windows"
DQ_MARGIN = 1.15


def _mk(v, corner, level):
    return lambda pts: sc.sweep(v, corner, level, pts)


def _deep(names, corners, jobs):
    """Q settling after the edge for data well inside each interval (flip-flop: per level;
    latch: Q - lateness inside TB and inside ED), worst of both polarities."""
    todo = []
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            b = v.bounds(corner)
            if v.latch:
                pts = [0.5 * b[0], 0.5 * b[0], 0.5 * (b[0] + b[1]), 0.5 * (b[0] + b[1])]
                todo.append((vn, corner, 0, pts, sc.sweep(v, corner, 0, pts)))
                continue
            for level in range(v.k):
                lo = b[level - 1] if level else 0.0
                a = lo + 0.3 * (b[level] - lo)
                todo.append((vn, corner, level, [a, a], sc.sweep(v, corner, level, [a, a])))
                e = b[level]                    # data at the declared end: Q - lateness
                todo.append((vn, corner, (level, "end"), [e, e], sc.sweep(v, corner, level, [e, e])))
    res = run_all([(d, WD, f"{vn}_{c}_L{_tag(l)}_deep") for vn, c, l, _, (d, _) in todo], jobs)
    out = {}
    for (vn, c, l, pts, (_, plan)), r in zip(todo, res):
        s = observe(r, plan)[sc.WARMUP:sc.WARMUP + len(pts)]
        if not all(x.q_last and x.q == cy.value for x, cy in
                   zip(s, plan.cycles[sc.WARMUP:])):
            out[(vn, c, l)] = math.nan
        elif variants()[vn].latch or isinstance(l, tuple):
            out[(vn, c, l)] = max(x.q_last - a for x, a in zip(s, pts))
        else:
            out[(vn, c, l)] = max(x.q_last for x in s)
    return out


def _tag(level) -> str:
    return f"{level[0]}{level[1]}" if isinstance(level, tuple) else str(level)


def windows(names=None, corners=CORNERS, jobs: int = 4, rounds: int = 2) -> dict:
    names = names or list(variants())
    deep = _deep(names, corners, jobs)
    masked = lambda s, cy, a: s.q == cy.value
    held = lambda s, cy, a: not (s.q == 1 - cy.value and all(f == 0 for f in s.flags.values()))
    quiet = lambda s, cy, a: s.q == cy.value and all(f == 0 for f in s.flags.values())
    ss, dq = [], {}
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            c, tag = v.c(corner), f"{vn}_{corner}"
            ss.append(search.Search(f"{tag}_hold", _mk(v, corner, v.k - 1 if not v.latch else 0),
                                    held, c - 0.1, c + 0.7))
            if v.latch:
                dq[tag] = math.ceil(DQ_MARGIN * deep[(vn, corner, 0)] * 100) / 100
                in_time = lambda s, cy, a, d=dq[tag]: masked(s, cy, a) and s.q_last <= a + d
                ss.append(search.Search(f"{tag}_tb", _mk(v, corner, 0), quiet, 0.1 * c, 0.7 * c))
                ss.append(search.Search(f"{tag}_c", _mk(v, corner, 0), in_time, 0.6 * c, 1.4 * c))
                continue
            for level in range(v.k):
                q = deep[(vn, corner, level)]
                ss.append(search.Search(f"{tag}_L{level}", _mk(v, corner, level), masked,
                                        q - 1.2, q - 0.1))
    br = search.run(ss, rounds=rounds, points=6, jobs=jobs, workdir=WD)
    out = {}
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            tag = f"{vn}_{corner}"
            r = {"variant": vn, "corner": corner, "hold_bound": br[f"{tag}_hold"][1],
                 "step": max(b - a for k, (a, b) in br.items() if k.startswith(tag + "_"))}
            if v.latch:
                r["dq"] = dq[tag]
                r["windows"] = [(br[f"{tag}_tb"][0],) * 2, (br[f"{tag}_c"][0],) * 2]
                r["margin"] = br[f"{tag}_tb"][0]
            else:
                qd = [deep[(vn, corner, l)] for l in range(v.k)]
                cap = [br[f"{tag}_L{l}"][0] for l in range(v.k)]
                # Q of data at the interval end settles at end + (Q - lateness) there; Q of
                # deeply masked data at qd, which must be within dq of the end's lower bound
                tail = [deep[(vn, corner, (l, "end"))] for l in range(v.k)]
                r["dq"] = math.ceil(DQ_MARGIN * max(max(q - a for q, a in zip(qd, cap)), *tail)
                                    * 100) / 100
                r["windows"] = [(q - r["dq"], a) for q, a in zip(qd, cap)]
                r["margin"] = cap[0]
            out[tag] = r
    return out


def declare(w: dict) -> list[float]:
    """Interval ends to declare from measured windows: the middle, to 10 ps (latch c: down)."""
    lo_hi = w["windows"]
    if variants()[w["variant"]].latch:
        return [round(lo_hi[0][0], 2), math.floor(lo_hi[1][1] * 100) / 100]
    return [round((a + b) / 2, 2) for a, b in lo_hi]
