"""Calibration, recovered margin and hold bound per variant and corner, rising and falling data
apart (search.py), with the generator driving a group of N elements (scenarios.group).

The next stage is timed with a declared borrowed-data delay dq: late data masked by borrowing
interval j must give Q by (end of interval j) + dq (latch: lateness + dq).
Flip-flop, select level l (borrows interval l+1): deeply masked data gives Q at qd (set by the
delayed clock); the last lateness still masked is cap (end_{l+1}, the worse data edge).  dq is
declared 15 % above the largest qd - cap; interval l+1 may then end anywhere in [qd - dq, cap]
and its declared end is the middle.  Data at the declared end is then simulated on both edges
and dq raised to 15 % above its Q - end where that is more.
Latch: dq = 15 % above Q - lateness inside TB and ED; end of TB = last lateness with no flag;
c = last lateness masked with Q by lateness + dq; data at c is then simulated on both edges,
each after a flagged cycle, and dq raised to 15 % above its Q - c where that is more.
Q of masked data is found settled when it holds its value over the cycle's second half (as the
rules want) or, where it settles after the falling CLK edge, when its last crossing is past that
edge and it ends the cycle at its value (the calibration measures such late borrowing, the rules
still fail it: TBFF3-C4 at ss, level 2, with the group load, before its generator was re-sized).
Recovered margin t (TIMBER paper Sec. 4, c = k t): the least end_j / j over the intervals j
(latch: end of TB and c / k), on the worse data edge.
Hold bound: the latest lateness of data still taken (Q changes or a flag rises) at the select
levels that follow the last tap, on either edge, with the whole group at that level (every
element's selected master on the last tap: its slowest edge); the stated bound is the first
lateness found not taken past it.  Rule 4 (rules.py) then holds every level to it: the full sweep's points
past it and CI's points 5 % past it must not be taken.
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
POINTS = 6


def _up(x: float) -> float:
    return math.ceil(x * 100 - 1e-9) / 100


def _masked(s, cy, a=None) -> bool:
    """Q ends at the cycle's value: steady over the second half, or settling after it."""
    late = s.q is None and s.q_last is not None and s.q_last > sc.T / 2
    return s.q == cy.value or (late and s.q_end == cy.value)


def _q_after(todo, jobs, tag):
    """Run (key, lateness list) sweeps; per key, the worst Q time over the points (ns after the
    edge, `relative`: minus the lateness), nan when a point is not masked."""
    decks = [(key, pts, sc.sweep(variants()[key[0]], key[1], key[2], pts)) for key, pts, _ in todo]
    res = run_all([(d, WD, f"{k[0]}_{k[1]}_L{k[2]}_{tag}{i}") for i, (k, _, (d, _)) in enumerate(decks)],
                  jobs)
    out = {}
    for (key, pts, (_, plan)), (_, _, relative), r in zip(decks, todo, res):
        s = observe(r, plan)[sc.WARMUP:sc.WARMUP + len(pts)]
        if not all(x.q_last is not None and _masked(x, cy) for x, cy in zip(s, plan.cycles[sc.WARMUP:])):
            out[key] = math.nan
        else:
            out[key] = max(x.q_last - (a if relative else 0) for x, a in zip(s, pts))
    return out


def _deep(names, corners, jobs):
    """Q settling for data well inside each interval, worst of both data edges (flip-flop: Q
    time per level; latch: Q - lateness inside TB and inside ED)."""
    todo = []
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            b = v.bounds(corner)
            if v.latch:
                a, e = 0.5 * b[0], 0.5 * (b[0] + b[1])
                todo.append(((vn, corner, 0), [a, a, e, e], True))
                continue
            for level in range(v.k):
                lo = b[level - 1] if level else 0.0
                a = lo + 0.3 * (b[level] - lo)
                todo.append(((vn, corner, level), [a, a], False))
    return _q_after(todo, jobs, "deep")


def _taken(s, cy, a):
    """Data taken: Q is not the previous value or a flag is not low (X counts as taken)."""
    return not (s.q == 1 - cy.value and all(f == 0 for f in s.flags.values()))


def windows(names=None, corners=CORNERS, jobs: int = 4, rounds: int = 2) -> dict:
    names = names or list(variants())
    deep = _deep(names, corners, jobs)
    masked = _masked
    quiet = lambda s, cy, a: s.q == cy.value and all(f == 0 for f in s.flags.values())
    ss, dq = [], {}
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            c, tag = v.c(corner), f"{vn}_{corner}"
            for level in last_tap_levels(v):
                ss.append(search.Search(f"{tag}_hold{level}", _mk(v, corner, level, level), _taken,
                                        c - 0.1, 1.45 * c))
            if v.latch:
                dq[tag] = _up(DQ_MARGIN * deep[(vn, corner, 0)])
                in_time = lambda s, cy, a, d=dq[tag]: masked(s, cy, a) and s.q_last <= a + d
                ss.append(search.Search(f"{tag}_tb", _mk(v, corner, 0), quiet, 0.1 * c, 0.7 * c))
                ss.append(search.Search(f"{tag}_c", _mk(v, corner, 0), in_time, 0.6 * c, 1.4 * c))
                continue
            for level in range(v.k):
                q = deep[(vn, corner, level)]
                ss.append(search.Search(f"{tag}_L{level}", _mk(v, corner, level), masked,
                                        q - 1.5, q - 0.05))
    br = search.run(ss, rounds=rounds, points=POINTS, jobs=jobs, workdir=WD)
    out = {}
    for vn in names:
        v = variants()[vn]
        for corner in corners:
            out[f"{vn}_{corner}"] = _result(v, corner, br, deep, dq)
    _check_ends(out, jobs)
    return out


def last_tap_levels(v) -> list[int]:
    """The select levels at which the element's master follows the last tap: data taken latest.
    (The other levels are held to the same bound by the sweep's and CI's rule-4 points.)"""
    return [l for l in v.levels if min(l, v.k - 1) == v.k - 1] if not v.latch else [0]


def _mk(v, corner, level, load_level=0):
    return lambda pts: sc.sweep(v, corner, level, pts, load_level=load_level)


def _result(v, corner, br, deep, dq) -> dict:
    tag = f"{v.name}_{corner}"
    mine = {k: b for k, b in br.items() if k.startswith(tag + "_")}
    hold = {f"{k[len(tag) + 5:]}{e}": b for k, x in mine.items() if k.startswith(tag + "_hold")
            for e, b in x.items()}                       # "<level><edge>" -> bracket
    worst = max(hold, key=lambda k: hold[k][1])
    r = {"variant": v.name, "corner": corner, "hold": hold, "hold_worst": worst,
         "hold_bound": hold[worst][1], "hold_taken": max(b[0] for b in hold.values()),
         "step": max(b[1] - b[0] for x in mine.values() for b in x.values())}
    if v.latch:
        tb, c = br[f"{tag}_tb"], br[f"{tag}_c"]
        r["dq"] = dq[tag]
        r["ends"] = {e: [tb[e][0], c[e][0]] for e in search.EDGES}
        r["windows"] = [(search.both(tb)[0],) * 2, (search.both(c)[0],) * 2]
        r["margin_edges"] = {e: min(tb[e][0], c[e][0] / v.k) for e in search.EDGES}
        r["declared"] = [round(r["windows"][0][0], 2), math.floor(r["windows"][1][1] * 100) / 100]
    else:
        qd = [deep[(v.name, corner, l)] for l in range(v.k)]
        caps = {e: [br[f"{tag}_L{l}"][e][0] for l in range(v.k)] for e in search.EDGES}
        cap = [min(caps[e][l] for e in search.EDGES) for l in range(v.k)]
        r["dq"] = _up(DQ_MARGIN * max(q - a for q, a in zip(qd, cap)))
        r["ends"] = caps
        r["windows"] = [(q - r["dq"], a) for q, a in zip(qd, cap)]
        r["margin_edges"] = {e: min(x / (j + 1) for j, x in enumerate(caps[e])) for e in search.EDGES}
        r["declared"] = [round((a + b) / 2, 2) for a, b in r["windows"]]
    r["margin"] = min(r["margin_edges"].values())
    return r


def _check_ends(out: dict, jobs: int):
    """Data at each declared end (both edges) must give Q by end + dq (flip-flops) or by
    c + dq (latch: each edge at c after a flagged cycle at 0.95 c, as the sweep comes to it);
    where it does not, dq is raised to 15 % above what it took (recorded as dq_end)."""
    todo = []
    for tag, w in out.items():
        v = variants()[w["variant"]]
        if v.latch:
            c = declare(w)[1]
            todo.append(((v.name, w["corner"], 0), [0.95 * c, c, c, 0.95 * c, c], True))
            continue
        for level, b in enumerate(declare(w)):
            todo.append(((v.name, w["corner"], level), [b, b], True))
    tails = _q_after(todo, jobs, "end")
    for (vn, corner, level), pts, _ in todo:
        w = out[f"{vn}_{corner}"]
        t = tails[(vn, corner, level)]
        w.setdefault("dq_end", {})[level] = t
        if math.isnan(t):
            raise RuntimeError(f"{vn} {corner} level {level}: data at "
                               f"{', '.join(f'{a:.2f}' for a in pts)} ns is not masked on both edges")
        w["dq"] = max(w["dq"], _up(DQ_MARGIN * t))


def declare(w: dict) -> list[float]:
    """Interval ends to declare: flip-flop, the middle of each window to 10 ps; latch, the end
    of TB and c (down to 10 ps)."""
    return w["declared"]


def declare_hold(w: dict) -> float:
    """Stated hold bound: the first lateness found not taken past the latest taken, up to 10 ps."""
    return _up(w["hold_bound"])
