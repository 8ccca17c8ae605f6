"""CI subset of the TIMBER benches (about 4 minutes on 2 cores): the three rules, one temperature
each, and the two planted faults, which the rule checks themselves must catch.

The full sweep (every variant, corner, select level, glitch, relay and power bench) is
`make timber` (hand CDL) and `make timber-extracted`, outside CI.
"""
import os

import pytest

from prawl.timber import netlists, sweep
from prawl.testrun import once_per_session
from prawl.timber.params import variants

PROCS = int(os.environ.get("PRAWL_JOBS", 0)) or 2


@pytest.fixture(scope="module")
def runs():
    """Clean subset and the rule-2 deck with each fault, in one parallel batch, once per test
    session in the session's own folder."""
    cells = {v.element for v in variants().values()}
    jobs = sweep.ci_jobs()
    for fault in netlists.MUTATIONS:
        for j in sweep.ci_jobs({c: fault for c in cells}, only_rule2=True):
            j.name += f"_{fault}"
            jobs.append(j)
    return once_per_session("timber_ci", lambda folder: sweep.run(jobs, PROCS, work=folder)["jobs"])[0]


def _checked(job, rule=None):
    return [v for v in job["verdicts"] if v["ok"] is not None
            and (rule is None or v["rule"].endswith(rule))]


@pytest.mark.parametrize("name,rule", [("ci_rule1_TBFF3-C2_tt", "rule1"),
                                       ("ci_rule2_TBFF3-C2_ss", "rule2"),
                                       ("ci_rule3_TBLAT-C2_ff", "rule3")])
def test_rule_holds(runs, name, rule):
    job = runs[name]
    assert _checked(job, rule), f"{name}: no {rule} check ran"
    bad = [v for v in _checked(job) if not v["ok"]]
    assert not bad, "\n".join(f"cycle {v['cycle']} {v['rule']} a={v['a']:.3f}: want {v['want']}, "
                              f"got {v['got']}; Q by {v.get('deadline')} ns, "
                              f"settled at {v.get('q_last')} ns" for v in bad)


@pytest.mark.parametrize("fault", netlists.MUTATIONS)
def test_planted_fault_is_caught_by_rule2(runs, fault):
    job = runs[f"ci_rule2_TBFF3-C2_ss_{fault}"]
    failed = [v for v in _checked(job) if not v["ok"]]
    assert any(v["rule"].endswith("rule2") for v in failed), \
        f"{fault}: the rule checks did not notice the damaged error path"
