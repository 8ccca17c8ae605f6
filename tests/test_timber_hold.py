"""Rule 4 (the hold bound) and the calibration's worst values, on made-up observations: no
simulation.  Each multi-item verdict has a planted case in which one item fails among good
ones, on each side of the limit and for each term (Q, each flag); each worst value is tested
on unequal inputs in both orders."""
import dataclasses
import math
import re
import shutil

import pytest

from prawl.timber import calibrate, search, windows
from prawl.timber.params import CORNERS, variants
from prawl.timber.rules import Seen, judge
from prawl.timber.scenarios import Cycle, Plan

HOLD = 4.0


def _var(name="TBFF3-C2"):
    return dataclasses.replace(variants()[name], hold_ns={c: HOLD for c in CORNERS})


def _judge(var, lateness, got, level=2):
    """Late cycles at `lateness`, data settling 0, 1, 0, ...; got: per cycle (Q, {flag: v})."""
    outs = ["SO1", "SO2"] if var.element == "TBFF3_1" else ["SO1", "SO2", "ERR"] \
        if var.element == "TBFF2_1" else ["ERR"]
    cycles = [Cycle("late", a, value=(n + 1) % 2) for n, a in enumerate(lateness)]
    seen = [Seen(q, None, {o: f.get(o, 0) for o in outs}, None) for q, f in got]
    return judge(var, Plan(var.name, "tt", level, 1, cycles, outs), seen, 0.025)



@pytest.mark.parametrize("vn", ["TBFF2-C2", "TBFF3-C2", "TBLAT-C2"])
def test_rule4_passes_when_nothing_is_taken(vn):
    v = _var(vn)
    got = [(n % 2, {}) for n in range(4)]          # Q keeps the old value, flags low
    verdicts = _judge(v, [HOLD, HOLD * 1.05, HOLD, HOLD * 1.05], got, level=min(2, v.k - 1))
    assert [x.rule for x in verdicts] == ["hold"] * 4 and all(x.ok for x in verdicts)


TERMS = [("TBFF3-C2", t) for t in ("Q", "SO1", "SO2", "X")] + [("TBFF2-C2", t) for t in ("SO1", "SO2", "ERR")] \
    + [("TBLAT-C2", t) for t in ("Q", "ERR")]


@pytest.mark.parametrize("vn,term", TERMS, ids=[f"{v}-{t}" for v, t in TERMS])
@pytest.mark.parametrize("bad", [0, 1, 2, 3])
def test_rule4_one_taken_item_among_good_ones_fails_alone(vn, term, bad):
    """Past the hold bound, one cycle of four takes the data (Q flips, or is undecided, or a
    flag rises): that cycle alone fails, for each output of each element."""
    v = _var(vn)
    got = [(n % 2, {}) for n in range(4)]
    q, f = got[bad]
    got[bad] = ((1 - q, f) if term == "Q" else (None, f) if term == "X" else (q, {term: 1}))
    verdicts = _judge(v, [HOLD * 1.05] * 4, got, level=min(2, v.k - 1))
    assert [x.ok for x in verdicts] == [n != bad for n in range(4)]


def test_rule4_limit_each_side():
    """At the stated bound the point is judged; just inside it is not (beyond the interval)."""
    v = _var("TBFF3-C2")
    got = [(1, {"SO1": 1, "SO2": 1})] * 2           # taken, as data inside the bound may be
    at, inside = _judge(v, [HOLD, HOLD - 0.001], got)
    assert at.rule == "hold" and at.ok is False
    assert inside.rule == "beyond" and inside.ok is None


def test_rule4_only_where_a_bound_is_stated():
    v = dataclasses.replace(variants()["TBFF3-C2"], hold_ns={})
    (x,) = _judge(v, [HOLD * 2], [(1, {})])
    assert x.rule == "beyond"
    with pytest.raises(KeyError, match="states no hold bound"):
        v.hold("tt")


# --- the calibration's worst values -----------------------------------------------------------
def _brackets(v, hold, caps):
    """Search brackets of one variant at tt: hold {"<level><edge>": hi}, caps {edge: [lo]}."""
    br = {}
    for k, hi in hold.items():
        br.setdefault(f"{v.name}_tt_hold{k[:-4]}", {})[k[-4:]] = (hi - 0.05, hi)
    for l in range(v.k):
        br[f"{v.name}_tt_L{l}"] = {e: (caps[e][l], caps[e][l] + 0.02) for e in search.EDGES}
    return br


@pytest.mark.parametrize("order", [0, 1])
def test_hold_bound_is_the_latest_over_levels_and_edges(order):
    v = variants()["TBFF2-C2"]
    hi = [3.1, 3.6, 3.3, 3.2]
    if order:
        hi.reverse()
    hold = dict(zip(["1fall", "1rise", "2fall", "2rise"], hi))
    caps = {"fall": [1.2, 2.4], "rise": [1.3, 2.5]}
    deep = {(v.name, "tt", l): 3.0 for l in range(v.k)}
    r = windows._result(v, "tt", _brackets(v, hold, caps), deep, {})
    assert r["hold_bound"] == 3.6 and r["hold_worst"] == max(hold, key=hold.get)
    assert r["hold_taken"] == pytest.approx(3.55)


@pytest.mark.parametrize("order", [0, 1])
def test_margin_is_the_least_end_over_intervals_and_edges(order):
    v = variants()["TBFF3-C2"]
    a, b = [1.5, 2.2, 3.3], [1.2, 2.8, 3.9]          # t: min(1.5, 1.1, 1.1) = 1.1 ; min(1.2, 1.4, 1.3) = 1.2
    caps = {"fall": a, "rise": b} if order else {"fall": b, "rise": a}
    deep = {(v.name, "tt", l): x for l, x in enumerate([2.0, 3.0, 4.0])}
    r = windows._result(v, "tt", _brackets(v, {"2fall": 3.5, "2rise": 3.5}, caps), deep, {})
    assert r["margin"] == pytest.approx(1.1)          # the edges' least, not their greatest (1.2)
    a_edge, b_edge = ("fall", "rise") if order else ("rise", "fall")
    assert r["margin_edges"][a_edge] == pytest.approx(1.1) and r["margin_edges"][b_edge] == pytest.approx(1.2)
    # dq from the worse (earlier) end of each interval: max(qd - cap) over the levels
    assert r["dq"] == windows._up(1.15 * max(q - min(x, y) for q, x, y in zip([2.0, 3.0, 4.0], a, b)))


@pytest.mark.parametrize("ends", [[1.0, 2.8, 3.9], [1.9, 2.8, 3.0]])
def test_dq_is_the_latest_q_after_an_end_in_either_level_order(ends):
    """dq: the greatest Q-after-end over the levels, the largest at the first level and then at
    the last (a least would give 0.1 ns)."""
    v = variants()["TBFF3-C2"]
    deep = {(v.name, "tt", l): x for l, x in enumerate([2.0, 3.0, 4.0])}
    r = windows._result(v, "tt", _brackets(v, {"2fall": 3.5, "2rise": 3.5}, {"fall": ends, "rise": ends}), deep, {})
    assert r["dq"] == windows._up(1.15 * 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_latch_margin_is_the_least_of_the_interval_and_c_over_k(order):
    """The latch: per edge min(end of TB, c / k), then the least edge; brackets per edge
    unequal in both orders (a greatest would give 1.9 or 1.6); step is the widest bracket."""
    v = variants()["TBLAT-C2"]
    tb = {"fall": (1.6, 1.62), "rise": (2.5, 2.51)}
    c = {"fall": (2.2 * v.k, 2.2 * v.k + 0.05), "rise": (1.9 * v.k, 1.9 * v.k + 0.1)}   # c / k = 2.2 and 1.9
    if order:
        tb, c = ({"fall": x["rise"], "rise": x["fall"]} for x in (tb, c))
    br = {f"{v.name}_tt_tb": tb, f"{v.name}_tt_c": c, f"{v.name}_tt_hold1": {"fall": (3.0, 3.05), "rise": (3.0, 3.02)}}
    r = windows._result(v, "tt", br, {}, {f"{v.name}_tt": 0.5})
    first, second = ("rise", "fall") if order else ("fall", "rise")
    assert r["margin_edges"] == {first: pytest.approx(1.6), second: pytest.approx(1.9)}
    assert r["margin"] == pytest.approx(1.6)
    assert r["step"] == pytest.approx(0.1)
    assert r["windows"][0][0] == pytest.approx(1.6) and r["windows"][1][0] == pytest.approx(1.9 * v.k)


@pytest.mark.parametrize("order", [0, 1])
def test_both_edges_bracket_is_the_lower_one(order):
    """search.both: the bracket where pred holds on both edges, each edge the lower in turn."""
    b = {"fall": (1.0, 1.2), "rise": (0.8, 0.9)}
    if order:
        b = {"fall": b["rise"], "rise": b["fall"]}
    assert search.both(b) == (0.8, 0.9)


# --- masked data, as the calibration finds it: settled over the second half, or after it -------
HALF = windows.sc.T / 2


@pytest.mark.parametrize("q, last, end, want", [
    (1, 3.0, 1, True),                    # steady over the second half
    (0, 3.0, 0, False),                   # steady at the old value
    (None, HALF + 0.1, 1, True),          # settles just after the falling CLK edge, ends right
    (None, HALF + 0.1, 0, False),         # ... ends wrong
    (None, HALF + 0.1, None, False),      # ... ends between the levels
    (None, HALF - 0.1, 1, False),         # not steady although the last crossing is before it
    (None, None, 1, False),               # no crossing at all
])
def test_masked_each_side_of_the_half_period(q, last, end, want):
    seen = Seen(q, last, {}, None, end)
    assert windows._masked(seen, Cycle("late", 1.0, value=1)) is want


# --- the search keeps a bracket whose ends it has simulated -----------------------------------
def test_search_moves_a_bracket_whose_low_end_fails():
    assert search._narrow([1.0, 2.0, False, False], {1.0: False, 1.5: False, 2.0: False}) == [0.0, 1.0, False, True]


def test_search_moves_a_bracket_whose_high_end_passes():
    assert search._narrow([1.0, 2.0, False, False], {1.0: True, 1.5: True, 2.0: True}) == [2.0, 3.0, True, False]


def test_search_narrows_to_the_first_failure():
    assert search._narrow([1.0, 2.0, False, False],
                          {1.0: True, 1.25: True, 1.5: False, 1.75: True, 2.0: False}) == [1.25, 1.5, True, True]


# --- calibrate writes the stated hold bound ---------------------------------------------------
def test_calibration_writes_every_table_and_keeps_the_rest(tmp_path, monkeypatch):
    p = tmp_path / "params.toml"
    shutil.copy(calibrate.PARAMS, p)
    before = p.read_text()
    monkeypatch.setattr(calibrate, "PARAMS", p)
    monkeypatch.setattr("prawl.timber.params.PARAMS", p)
    w = {}
    for vn, v in variants().items():
        for c in CORNERS:
            n = 2 if v.latch else v.k
            w[f"{vn}_{c}"] = {"declared": [0.5 + i for i in range(n)], "dq": 0.77, "hold_bound": 9.871}
    calibrate.apply(w)
    after = variants()
    for vn, v in after.items():
        assert v.hold_ns == {c: 9.88 for c in CORNERS}, vn      # up to 10 ps
        assert v.dq_ns == {c: 0.77 for c in CORNERS}
    # nothing but those tables changed: the clock, group and rules sections are intact
    strip = lambda t: [l for l in t.splitlines() if not l.startswith(("b_ns", "dq_ns", "hold_ns"))]
    assert strip(p.read_text()) == [l for l in strip(before)]


def test_calibration_of_named_variants_leaves_the_others(tmp_path, monkeypatch):
    p = tmp_path / "params.toml"
    shutil.copy(calibrate.PARAMS, p)
    monkeypatch.setattr(calibrate, "PARAMS", p)
    monkeypatch.setattr("prawl.timber.params.PARAMS", p)
    before = variants()
    w = {f"TBFF2-C4_{c}": {"declared": [0.5, 1.5], "dq": 0.77, "hold_bound": 9.871} for c in CORNERS}
    calibrate.apply(w, ["TBFF2-C4"])
    after = variants()
    assert after["TBFF2-C4"].dq_ns == {c: 0.77 for c in CORNERS}
    assert all(after[vn] == v for vn, v in before.items() if vn != "TBFF2-C4")


def test_calibration_of_an_unknown_variant_stops_naming_the_file():
    with pytest.raises(SystemExit, match=r"params\.toml: no variant TBFF9-C9"):
        calibrate.calibrate(names=["TBFF9-C9"])


@pytest.mark.parametrize("tail,want", [(0.40, 0.47), (0.565, 0.65)])
def test_end_check_raises_the_latch_dq_at_c(monkeypatch, tail, want):
    """The latch's data at the declared c, each edge after a flagged cycle at 0.95 c: a Q later
    than c + dq raises dq to 15 % above it (0.565 ns, as the sweep once saw at -40 C); one inside
    leaves it.  The flip-flop beside it keeps its own."""
    seen = {}
    def fake(todo, jobs, tag):
        seen.update({k: pts for k, pts, _ in todo})
        return {k: (tail if k[0] == "TBLAT-C2" else 0.1) for k, _, _ in todo}
    monkeypatch.setattr(windows, "_q_after", fake)
    out = {"TBLAT-C2_ff": {"variant": "TBLAT-C2", "corner": "ff", "declared": [0.5, 2.42], "dq": 0.47},
           "TBFF3-C2_ff": {"variant": "TBFF3-C2", "corner": "ff", "declared": [1.0, 1.6, 2.2], "dq": 0.84}}
    windows._check_ends(out, 1)
    assert seen[("TBLAT-C2", "ff", 0)] == pytest.approx([2.299, 2.42, 2.42, 2.299, 2.42])
    assert out["TBLAT-C2_ff"]["dq"] == want and out["TBFF3-C2_ff"]["dq"] == 0.84


def test_end_check_stops_where_data_at_c_is_not_masked(monkeypatch):
    monkeypatch.setattr(windows, "_q_after", lambda todo, jobs, tag: {k: float("nan") for k, _, _ in todo})
    out = {"TBLAT-C2_ff": {"variant": "TBLAT-C2", "corner": "ff", "declared": [0.5, 2.42], "dq": 0.47}}
    with pytest.raises(RuntimeError, match=r"TBLAT-C2 ff level 0: data at 2.30, 2.42, 2.42, 2.30, 2.42 ns"):
        windows._check_ends(out, 1)


def test_report_states_a_missing_hold_bound():
    """Netlists calibrated without a hold bound (the hand CDL's b_ns): the report says so
    instead of stopping."""
    from prawl.timber import report
    v = dataclasses.replace(variants()["TBFF3-C2"], hold_ns={})
    assert report._stated_hold(v, "tt") == "not stated"
    assert report._stated_hold(_var(), "tt") == f"{HOLD:.2f}"


@pytest.mark.parametrize("ends", [[3.0, 2.0, 4.0], [2.0, 4.0, 3.0], [2.0, 2.0, 4.0]])
def test_declared_ends_that_do_not_ascend_are_refused(tmp_path, monkeypatch, ends):
    """c is the last declared end: a list out of order (the greatest first or in the middle)
    or with two equal ends is refused, naming the file, variant and corner."""
    from prawl.timber import params
    text = params.PARAMS.read_text()
    name = "TBFF3-C2"
    p = tmp_path / "params.toml"
    head, sep, rest = text.partition(f'[variant.{name}]')
    body, nxt, tail = rest.partition("\n[")
    body = re.sub(r"(?m)^(b_ns(?:_pex)?\s*=\s*\{\s*tt\s*=\s*)\[[^\]]*\]", rf"\g<1>{ends}", body)
    assert str(ends) in body
    p.write_text(head + sep + body + nxt + tail)
    monkeypatch.setattr(params, "PARAMS", p)
    with pytest.raises(ValueError, match=rf"params.toml: \[variant.{name}\] declared ends at tt"):
        params.variants()


@pytest.mark.parametrize("vn, want", [("TBFF2-C2", [1, 2]), ("TBFF3-C2", [2]), ("TBLAT-C2", [0])])
def test_last_tap_levels_are_those_at_or_above_k_minus_1(vn, want):
    """Levels that select the last tap: clamped at k - 1 from below and above (k = 2: levels 1
    and 2; k = 3: level 2 only; a greatest would pick the levels at or below k - 1)."""
    assert windows.last_tap_levels(variants()[vn]) == want


@pytest.mark.parametrize("order", [1, -1])
def test_search_narrows_the_same_whatever_order_the_points_came_in(order):
    ok = {1.0: True, 1.25: True, 1.5: False, 1.75: True, 2.0: False}
    got = search._narrow([1.0, 2.0, False, False], dict(list(ok.items())[::order]))
    assert got == [1.25, 1.5, True, True]



@pytest.mark.parametrize("bad_corner", ["ff", "tt", "ss"])
@pytest.mark.parametrize("term", ["Q", "SO2"])
def test_one_temperatures_wrong_observation_fails_alone(bad_corner, term, capsys):
    """Rule 1 on TBFF3-C2 at -40, 27 and 125 C from made-up observations (late data in the first
    interval: Q right, SO1 relayed, SO2 low); one temperature's late cycle keeps the old Q, or
    raises SO2: that job's verdict alone fails, the summary
    counts one failure and names it, and the rules report shows that corner short by one."""
    from prawl.timber import report
    v = _var("TBFF3-C2")
    jobs = {}
    for corner in CORNERS:
        b = v.bounds(corner)
        cycles = [Cycle("late", 0.5 * b[0], value=1), Cycle("late", 0.5 * b[0], value=0)]
        seen = [Seen(c.value, None, {"SO1": 1, "SO2": 0}, None) for c in cycles]     # SO1: the relay
        if corner == bad_corner:
            seen[1] = Seen(1, None, {"SO1": 1, "SO2": 0}, None) if term == "Q" else Seen(0, None, {"SO1": 1, "SO2": 1}, None)
        verdicts = judge(v, Plan(v.name, corner, 0, 1, cycles, ["SO1", "SO2"]), seen, 0.025)
        assert [x.rule for x in verdicts] == ["rule1", "rule1"]
        jobs[f"rule1_{corner}"] = {"variant": v.name, "corner": corner, "kind": "sweep", "args": {},
                                   "verdicts": [dataclasses.asdict(x) | {"cycle": n} for n, x in enumerate(verdicts)]}
    result = {"jobs": jobs, "wall_s": 1.0}
    assert report.summary(result) == 1
    out = capsys.readouterr().out
    assert f"FAIL rule1_{bad_corner} cycle 1" in out and "rule1: 5/6 pass" in out
    rows = [ln for ln in report.rules_md(result, "made up") if ln.startswith(f"| {v.name} |")]
    assert sorted(ln.split(" | ")[3] for ln in rows) == ["1/2", "2/2", "2/2"]
    assert next(ln for ln in rows if ln.split(" | ")[3] == "1/2").split(" | ")[1] == report.TEMP[bad_corner]


@pytest.mark.parametrize("relative", [False, True])
@pytest.mark.parametrize("order", [1, -1])
def test_q_after_is_the_latest_over_the_points(monkeypatch, order, relative):
    """The worst Q time of a sweep's points (absolute, or less each point's lateness), the
    latest first and then last (a least gives 2.1 or 1.6 ns); one point not masked gives nan."""
    v = variants()["TBFF3-C2"]
    pts = [1.0, 0.5][::order]
    q_last = [3.6, 2.1][::order]                    # relative: 2.6 and 1.6
    cycles = [Cycle("ontime", value=1)] * windows.sc.WARMUP + [Cycle("late", a, value=n % 2) for n, a in enumerate(pts)]
    plan = Plan(v.name, "tt", 0, 1, cycles, ["SO1", "SO2"])
    seen = [Seen(1, 0.3, {}, None)] * windows.sc.WARMUP + [Seen(c.value, t, {}, None) for c, t in zip(cycles[-2:], q_last)]
    monkeypatch.setattr(windows.sc, "sweep", lambda *a: ("deck", plan))
    monkeypatch.setattr(windows, "run_all", lambda decks, jobs: ["raw"] * len(decks))
    monkeypatch.setattr(windows, "observe", lambda r, p: list(seen))
    got = windows._q_after([((v.name, "tt", 0), pts, relative)], 1, "t")
    assert got[(v.name, "tt", 0)] == pytest.approx(2.6 if relative else 3.6)
    seen[-1] = Seen(1 - cycles[-1].value, q_last[-1], {}, None)        # one point not masked
    assert math.isnan(windows._q_after([((v.name, "tt", 0), pts, relative)], 1, "t")[(v.name, "tt", 0)])


@pytest.mark.parametrize("ends, t", [([1.2, 2.0, 3.3], 1.0), ([0.9, 2.4, 3.6], 0.9), ([1.5, 2.8, 3.0], 1.0)])
def test_sweep_margin_is_the_least_end_per_stage_and_the_latest_taken(ends, t):
    """reports/timber_margin.md's sweep-grid columns from made-up verdicts of TBFF3-C2 at tt:
    t = least end_j / j with the least at the middle, first and last level; the latest point
    taken past c, at level 0 in one case and level 2 in another."""
    from prawl.timber import report
    v = variants()["TBFF3-C2"]
    c = v.c("tt")
    ends, t = [e * c / 4 for e in ends], t * c / 4                          # every end before c
    late = [c + 0.5, c + 1.0] if t != 0.9 * c / 4 else [c + 1.0, c + 0.5]  # level 0, level 2
    jobs = {}
    for level, e in enumerate(ends):
        pts = [(0.5 * e, 1), (e, 1), (1.05 * e, 0)]                           # (a, Q): masked up to e
        if level in (0, 2):
            pts.append((late[level // 2], 1))                                 # past c, taken
        verdicts = [{"rule": "rule1", "a": a, "value": 1, "ok": True, "cycle": n,
                     "got": f"Q={q} SO1=0 SO2=0"} for n, (a, q) in enumerate(pts)]
        jobs[f"j{level}"] = {"variant": v.name, "corner": "tt", "kind": "sweep", "args": {"level": level},
                             "verdicts": verdicts}
    got = report.sweep_margins({"jobs": jobs})[(v.name, "tt")]
    assert got[0] == pytest.approx(t) and got[1] == pytest.approx(c + 1.0)


@pytest.mark.parametrize("vn, level, frac", [("TBFF3-C2", 0, 0.5), ("TBFF3-C2", 0, 1.5),
                                             ("TBFF2-C2", 2, 0.5), ("TBFF2-C2", 2, 1.5)])
def test_relay_bound_is_the_interval_of_as_level_clamped_at_k_minus_1(vn, level, frac):
    """Relay B's select level after A's late cycle: A mismatches (and raises its selects) only
    for data within the interval of A's level, clamped at k - 1.  TBFF3 at level 0 (below
    k - 1): data in the first interval relays, data in the second does not; TBFF2 at level 2
    (above k - 1): the last interval's end judges, and both relay to level 2 + 1 (SO1 + SO2)."""
    from prawl.timber.rules import judge_relay
    v = variants()[vn]
    b = v.bounds("tt")
    a = frac * b[0] if level == 0 else b[0] + 0.5 * (frac - 0.5) * (b[1] - b[0])    # k = 2: both in (b0, b1)
    cycles = [Cycle("ontime", value=n % 2) for n in range(3)] + [Cycle("late", a, value=1), Cycle("ontime", value=0)]
    outs = ["SO1", "SO2"] + (["ERR"] if v.element == "TBFF2_1" else [])
    plan = Plan(v.name, "tt", level, 1, cycles, outs, {"delta": 0.0, "path": 10.0, "connected": True})
    seen = [Seen(c.value, 0.4, {o: 0 for o in outs}, None) for c in cycles]
    got = judge_relay(v, plan, seen, seen, 0.025)
    b_rules = [x.rule for x in got if x.rule.startswith("B(")]
    want = 1 if (level == 0 and frac < 1) else 2 if level == 2 else 0
    assert b_rules[4].startswith(f"B(level {want}):"), b_rules


@pytest.mark.parametrize("v0", [0, 1])
def test_deck_window_reads_the_least_and_greatest_level(tmp_path, v0):
    """A TIMBER deck's window measure on a node that pulses high (v0 = 0) or dips low (v0 = 1):
    _lo is the least level, _hi the greatest, whichever comes first in time (ngspice run)."""
    from prawl.spice import corners
    from prawl.timber.bench import Deck
    from prawl.timber.runner import _one
    d = Deck("tt", "window")
    d.pwl("n", v0, [(1.0, 1 - v0), (3.0, v0)], 0.1)
    d.m("lvl_end find v(n) at=4.5n")
    d.window("w", "n", 0.5, 4.0)
    res = _one((d.text(5.0), tmp_path, "window"))
    vdd = corners()["tt"]["vdd"]
    assert res["w_lo"] == pytest.approx(0.0, abs=1e-6) and res["w_hi"] == pytest.approx(vdd, rel=1e-6)


def test_ci_hold_decks_put_the_group_at_the_last_level():
    """Each CI hold deck (rule 4 on the extracted cells) has the rest of the group at the
    element's last select level, where the last tap clocks every selected master."""
    from prawl.timber import sweep
    jobs = sweep.hold_jobs(["tt"])
    got = {(j.variant, j.kind): (j.args["load_level"], j.args.get("level")) for j in jobs}
    # TBFF2_1's last level S1 S2 = 1 1 also has its master on DCK2
    assert got == {("TBFF3-C2", "levels"): (2, None), ("TBFF2-C2", "levels"): (2, None),
                   ("TBLAT-C2", "levels"): (0, None), ("TBFF3-C2", "sweep"): (2, 2),
                   ("TBFF2-C2", "sweep"): (2, 2), ("TBLAT-C2", "sweep"): (0, 0)}
