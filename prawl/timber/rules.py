"""From measurements to behaviour per cycle, and the three rules.

A cycle's Q is 1/0 when it sits above 80 % / below 20 % of vdd both at the end of the cycle and
over its second half; otherwise it is X.  An output flag is 1/0 when it stays above/below those
levels for the whole cycle it is used in (from a quarter period after the falling edge that
latched it to the next falling edge); otherwise X.
"""
from dataclasses import dataclass

from ..spice import corners
from .scenarios import T, Plan, edge


def _level(lo, hi, end, vdd):
    if lo is None or hi is None:
        return None
    if lo > 0.8 * vdd and (end is None or end > 0.8 * vdd):
        return 1
    if hi < 0.2 * vdd and (end is None or end < 0.2 * vdd):
        return 0
    return None


@dataclass
class Seen:
    q: int | None          # settled Q value in the cycle
    q_last: float | None   # last 50 % crossing of Q in the cycle, ns after the edge (None: none)
    flags: dict            # output -> 1/0/None
    tq: float | None       # clock-to-Q, ns (on-time cycles)
    q_end: int | None = None   # Q at the end of the cycle alone (1/0/None)


def observe(res: dict, plan: Plan, tag: str = "") -> list[Seen]:
    vdd = corners()[plan.corner]["vdd"]
    out = []
    for n, _ in enumerate(plan.cycles):
        q = _level(res[f"{tag}q{n}_lo"], res[f"{tag}q{n}_hi"], res[f"{tag}q{n}_end"], vdd)
        last = res[f"{tag}q{n}_last"]
        flags = {o: _level(res[f"{tag}{o.lower()}_{n}_lo"], res[f"{tag}{o.lower()}_{n}_hi"],
                           None, vdd) for o in plan.outputs}
        tq = res.get(f"{tag}tq{n}")
        end = res[f"{tag}q{n}_end"]
        out.append(Seen(q, None if last is None else last * 1e9 - edge(n), flags,
                        None if tq is None else tq * 1e9, _level(end, end, end, vdd)))
    return out


# --- expectations -----------------------------------------------------------------------------
@dataclass
class Verdict:
    cycle: int
    rule: str              # ontime | rule1 | rule2 | rule3 | hold | en0 | beyond | boundary
    a: float               # lateness or glitch start, ns
    w: float
    ok: bool | None        # None: not checked (beyond the checking period, or a boundary)
    want: str
    got: str
    value: int | None = None   # the value the cycle's data settles to
    deadline: float | None = None   # Q must settle by then (ns after the edge) ...
    q_last: float | None = None     # ... and settled then (None: no crossing in the cycle)


def flag_output(var) -> str:
    """The error flag of a variant: SO2 (k = 3, error-detection interval borrowed), ERR else."""
    return "SO2" if var.element == "TBFF3_1" else "ERR"


def expected_outputs(var, level: int, mismatch: bool) -> dict:
    """Select/flag outputs of a flip-flop for a cycle (thermometer relay: S+1 on an error)."""
    if var.latch:
        return {}
    out = {"SO1": int(mismatch), "SO2": int(mismatch and level >= 1)}
    if var.element == "TBFF2_1":
        out["ERR"] = int(mismatch and level >= 2)
    return out


def _fmt(d: dict) -> str:
    return " ".join(f"{k}={'X' if v is None else v}" for k, v in d.items())


def judge(var, plan, seen: list[Seen], guard_frac: float,
          levels: list[int] | None = None) -> list[Verdict]:
    """Verdict per cycle.  Q must settle by the end of the borrowed interval + the declared dq
    (latch: lateness + dq); guard_frac*c: half-width of the sampling boundaries
    (the latch's TB/ED boundary, the flip-flop's M0 at the edge itself).  levels: select level
    per cycle (default: the plan's level for every cycle)."""
    c = var.c(plan.corner)
    bounds = var.bounds(plan.corner)
    d2q = var.dq(plan.corner)
    out = []
    for n, (cy, s) in enumerate(zip(plan.cycles, seen)):
        level = plan.level if levels is None else levels[n]
        out.extend(_judge_one(var, plan, n, cy, s, level, c, bounds, d2q, guard_frac))
        out[-1].value = cy.value
    return out


def _judge_one(var, plan, n, cy, s, level, c, bounds, d2q, guard_frac):
    prev = None if cy.value is None else 1 - cy.value
    got = {"Q": s.q, **s.flags}
    if cy.kind == "ontime":
        want = {"Q": cy.value, **{o: 0 for o in plan.outputs}}
        if cy.value is None:   # relay: B's data did not change (A's Q stayed)
            want["Q"] = s.q if s.q is not None else -1
        return [_verdict(n, "ontime", cy, want, got)]
    if not plan.en:            # plain master-slave flip-flop: late data is next cycle's data
        return [_verdict(n, "en0", cy, {"Q": prev, **{o: 0 for o in plan.outputs}}, got)]
    if cy.kind == "late" and var.hold_ns and cy.a >= var.hold(plan.corner):
        # rule 4, the hold bound: data this late is the next cycle's, never taken
        return [_verdict(n, "hold", cy, {"Q": prev, **{o: 0 for o in plan.outputs}}, got)]
    if var.latch:
        return [_judge_latch(n, cy, s, got, c, bounds[0], d2q, guard_frac * c, plan.outputs)]
    b = bounds[min(level, var.k - 1)]
    if cy.a > b:
        return [Verdict(n, "beyond", cy.a, 0, None, "-", _fmt(got))]
    want = {"Q": cy.value}
    if cy.a >= guard_frac * c:   # at the edge itself M0 may or may not catch the data
        want.update(expected_outputs(var, level, True))
    v = _verdict(n, "rule2" if level >= var.tb else "rule1", cy, want, got)
    _timed(v, s, b + d2q)
    return [v]


def _judge_latch(n, cy, s, got, c, b_tb, d2q, g, outputs):
    if cy.kind == "late":
        if cy.a > c:
            return Verdict(n, "beyond", cy.a, 0, None, "-", _fmt(got))
        rule = "rule1" if cy.a <= b_tb - g else "rule2" if cy.a >= b_tb + g else "boundary"
        want = {"Q": cy.value}
        if rule != "boundary":
            want["ERR"] = int(rule == "rule2")
        v = _verdict(n, rule, cy, want, got)
        _timed(v, s, cy.a + d2q)
        return v
    # glitch back to the previous value on [a, a + w] after correct on-time data
    end = cy.a + cy.w
    if end > c - g:
        return Verdict(n, "beyond", cy.a, cy.w, None, "-", _fmt(got))
    if end <= b_tb - g or cy.a >= b_tb + g:
        rule, want = "rule3", {"Q": cy.value, "ERR": 0}
    elif cy.a <= b_tb - g and end >= b_tb + g:   # spans the end of TB: a true late transition
        rule, want = "rule2", {"Q": cy.value, "ERR": 1}
    else:
        rule, want = "boundary", {"Q": cy.value}
    v = _verdict(n, rule, cy, want, got)
    _timed(v, s, end + d2q)
    return v


def _timed(v: Verdict, s: Seen, deadline: float):
    """Q must settle (last 50 % crossing) no later than the deadline, ns after the edge; the
    verdict records both times."""
    v.ok = v.ok and (s.q_last is None or s.q_last <= deadline)
    v.deadline, v.q_last = deadline, s.q_last


def _verdict(n, rule, cy, want, got):
    ok = all(got.get(k) == v for k, v in want.items())
    return Verdict(n, rule, cy.a, cy.w, ok, _fmt(want), _fmt(got))


def judge_relay(var, plan, seen_a, seen_b, guard_frac) -> list[Verdict]:
    """A judged as usual; B's data lateness comes from A's measured Q timing and its select
    level from A's expected select outputs one cycle earlier (0 when the relay is cut)."""
    from .scenarios import Cycle
    va = judge(var, plan, seen_a, guard_frac)
    cyc_b, lev_b = [Cycle("ontime", value=0)], [0]   # B's data in cycle 0: A's reset Q
    for n in range(1, len(plan.cycles)):
        a, sa = plan.cycles[n - 1], seen_a[n - 1]
        lat = None if sa.q_last is None else sa.q_last + plan.extra["path"] - T
        mism = a.kind == "late" and 0 <= a.a <= var.bounds(plan.corner)[min(plan.level, var.k - 1)]
        exp = expected_outputs(var, plan.level, mism)
        lev_b.append(exp["SO1"] + exp["SO2"] if plan.extra["connected"] else 0)
        if lat is None or lat < 0:
            cyc_b.append(Cycle("ontime", value=sa.q))
        else:
            cyc_b.append(Cycle("late", lat, value=sa.q))
    from copy import copy
    pb = copy(plan)
    pb.cycles, pb.en = cyc_b, 1
    vb = judge(var, pb, seen_b, guard_frac, levels=lev_b)
    for v in va:
        v.rule = "A:" + v.rule
    for v, lv, cy in zip(vb, lev_b, cyc_b):
        if not plan.extra["connected"] and v.rule == "beyond":
            # control: without the relay B's late data past interval 1 must go wrong
            v.rule, v.ok = "control", not v.got.startswith(f"Q={cy.value}")
        v.rule = f"B(level {lv}):" + v.rule
    return va + vb
