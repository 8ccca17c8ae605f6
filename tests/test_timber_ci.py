"""CI subset of the TIMBER benches: the three rules, one temperature each (rule 2 on every
element), rule 4 (the stated hold bound) on the extracted cells at every corner, and the two
planted faults, which the rule checks themselves must catch.

The faults are patches (tests/cases/timber_faults/<fault>_<cell>.patch) applied to copies of
the hand CDL; the bench reads the copy through its ordinary netlist input.  The full sweep
(every variant, corner, select level, glitch, relay and power bench) is `make timber` (hand
CDL) and `make timber-extracted`, outside CI.
"""
import os

import pytest

import patches
from prawl.testrun import once_per_session
from prawl.timber import sweep
from prawl.timber.params import CORNERS, variants

PROCS = int(os.environ.get("PRAWL_JOBS", 0)) or 2
FAULTS = sorted(patches.CASES.glob("timber_faults/*.patch"))
ELEMENT = {variants()[vn].element: vn for vn in sweep.RULE2_CI}     # cell -> its rule-2 variant


def _fault(patch):
    """set_open_TBFF2_1.patch -> ("set_open", "TBFF2_1")"""
    a, b, cell = patch.stem.split("_", 2)
    return f"{a}_{b}", cell


def _jobs(folder):
    """The clean subset and, for each fault, its element's rule-2 deck on the patched copy."""
    jobs = sweep.ci_jobs() + sweep.hold_jobs()
    for patch in FAULTS:
        fault, cell = _fault(patch)
        j = sweep.rule2_job(ELEMENT[cell])
        j.name += f"_{fault}"
        j.override = {cell: str(patches.apply(patch, folder / "faults" / fault))}
        jobs.append(j)
    return jobs


@pytest.fixture(scope="module")
def runs():
    """All decks in one parallel batch, once per test session in the session's own folder."""
    return once_per_session("timber_ci", lambda folder: sweep.run(_jobs(folder), PROCS, work=folder)["jobs"])[0]


def _checked(job, rule=None):
    return [v for v in job["verdicts"] if v["ok"] is not None
            and (rule is None or v["rule"].endswith(rule))]


CLEAN = ([("ci_rule1_TBFF3-C2_tt", "rule1")] + [(f"ci_rule2_{vn}_ss", "rule2") for vn in sweep.RULE2_CI]
         + [("ci_rule3_TBLAT-C2_ff", "rule3")])


@pytest.mark.parametrize("name,rule", CLEAN)
def test_rule_holds(runs, name, rule):
    job = runs[name]
    assert _checked(job, rule), f"{name}: no {rule} check ran"
    bad = [v for v in _checked(job) if not v["ok"]]
    assert not bad, "\n".join(f"cycle {v['cycle']} {v['rule']} a={v['a']:.3f}: want {v['want']}, "
                              f"got {v['got']}; Q by {v.get('deadline')} ns, "
                              f"settled at {v.get('q_last')} ns" for v in bad)


def test_every_element_has_both_faults():
    assert fault_gaps(FAULTS) == []


def fault_gaps(faults) -> list[str]:
    """(fault, element) pairs with no patch, or patches of no such pair."""
    have, want = {_fault(p) for p in faults}, {(f, c) for f in ("set_open", "tdet_swap") for c in ELEMENT}
    return [f"no {f} patch for {c}" for f, c in sorted(want - have)] + [f"{f} patch for {c}: not a planted fault"
                                                                        for f, c in sorted(have - want)]


@pytest.mark.parametrize("k", [0, 3, -1])
def test_one_missing_fault_patch_is_named(k):
    """The fault list with one patch left out (the first, a middle one, the last): that pair alone."""
    gone = FAULTS[k]
    fault, cell = _fault(gone)
    assert fault_gaps([p for p in FAULTS if p != gone]) == [f"no {fault} patch for {cell}"]


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_planted_fault_is_caught_by_rule2(runs, patch):
    fault, cell = _fault(patch)
    job = runs[f"ci_rule2_{ELEMENT[cell]}_ss_{fault}"]
    failed = [v for v in _checked(job) if not v["ok"]]
    assert any(v["rule"].endswith("rule2") for v in failed), \
        f"{patch.name}: the rule checks did not notice the damaged error path"
    v = next(v for v in failed if v["rule"].endswith("rule2"))
    print(f"CAUGHT: {patch.name} -> TIMBER rule 2 at ss 125 C (cycle {v['cycle']}: want "
          f"{v['want']}, got {v['got']})")


HOLD = [(vn, c) for vn in sweep.RULE2_CI for c in CORNERS]


def _taken(v) -> bool:
    got = dict(x.split("=") for x in v["got"].split())
    return got.pop("Q") != str(1 - v["value"]) or any(x != "0" for x in got.values())


@pytest.mark.parametrize("vn,corner", HOLD, ids=[f"{vn}-{c}" for vn, c in HOLD])
def test_hold_bound_holds(runs, vn, corner):
    """Extracted element at every select level, and at the last level with the whole group
    there, generator at the group's load: data 5 % past the stated hold bound is taken at no
    level on either edge; 5 % inside it, some level takes it (the bound is not set far out)."""
    v = variants(extracted=True)[vn]
    verdicts = runs[f"ci_hold_{vn}_{corner}"]["verdicts"] + runs[f"ci_holdtop_{vn}_{corner}"]["verdicts"]
    assert hold_problems(v, corner, verdicts) == []


def hold_problems(v, corner, verdicts) -> list[str]:
    """verdicts: the every-level deck's and the last level's (whole group there) together."""
    bound = v.hold(corner)
    past = [x for x in verdicts if x["a"] > bound]
    inside = [x for x in verdicts if 0 < x["a"] < bound]
    if not len(past) == len(inside) == 2 * (len(v.levels) + 1):
        return ["the decks did not judge every level and edge"]
    bad = [f"{x['rule']} a={x['a']:.3f} ns (bound {bound:.2f}): want {x['want']}, got {x['got']}"
           for x in past if x["rule"].split(":")[-1] != "hold" or not x["ok"]]
    if not any(_taken(x) for x in inside):
        bad.append(f"no level takes data at 0.95 x the stated bound {bound:.2f} ns: " +
                   "; ".join(f"{x['rule']} a={x['a']:.3f}: {x['got']}" for x in inside))
    return bad


def _made_up(v, corner, past_taken=None, inside_taken=(0,)):
    """Verdicts of a hold deck: every level and edge 5 % past and 5 % inside the bound; past
    points ok unless their index is past_taken, inside points taken at the given indices."""
    b, out = v.hold(corner), []
    for n in range(2 * (len(v.levels) + 1)):
        value = n % 2
        took = n == past_taken
        out.append({"rule": "L:hold", "a": 1.05 * b, "value": value, "ok": not took, "want": "-",
                    "got": f"Q={value if took else 1 - value} SO1=0"})
        got = f"Q={value if n in inside_taken else 1 - value} SO1=0"
        out.append({"rule": "L:rule1", "a": 0.95 * b, "value": value, "ok": True, "want": "-", "got": got})
    return out


@pytest.mark.parametrize("case", ["good", "one past taken", "none inside taken", "a level not judged"])
def test_hold_verdict_on_made_up_decks(case):
    """One past point taken among good ones fails naming it; no inside point taken fails (the
    bound would be set far out); a deck short of a level or edge fails; inside points taken at
    one level only pass."""
    v = variants(extracted=True)["TBFF3-C2"]
    verdicts = {"good": _made_up(v, "tt"), "one past taken": _made_up(v, "tt", past_taken=3),
                "none inside taken": _made_up(v, "tt", inside_taken=()),
                "a level not judged": _made_up(v, "tt")[:-2]}[case]
    bad = hold_problems(v, "tt", verdicts)
    want = {"good": 0, "one past taken": 1, "none inside taken": 1, "a level not judged": 1}[case]
    assert len(bad) == want, bad
    if case == "one past taken":
        assert bad[0].startswith("L:hold a=") and "got Q=1" in bad[0]
