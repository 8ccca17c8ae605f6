"""pytest plugin of the CI run (`make test` loads it with -p prawl.testrun), and the one run
folder per test session.

--results FILE   write {test id: passed | failed | skipped | xfailed | xpassed} of this run
                 (read by `python -m prawl.unmet`); works under pytest-xdist.
--forbid-skips   CI skips nothing: a skipped, xfailed, xpassed or deselected test fails the run.
--misses FILE    listed misses (spec/misses.toml): test cases that fail in the current design and
                 stay in.  They run and are recorded as they end; when every failed test of the
                 run is listed there, the run does not fail on them (prawl.unmet lists each).
"""
import fcntl
import json
import os
import traceback
from pathlib import Path

import pytest

from . import BUILD
from .misses import load as load_misses

SESSIONS = BUILD / "pytest"


def once_per_session(name: str, compute):
    """compute(folder) once per test session, into a folder of the session's own
    (build/pytest/<run id>/<name>), even when pytest-xdist gives the tests that need it to
    several workers: the first takes a lock and runs it, the others wait and read its result
    (JSON).  Two sessions at once never share the folder.  Returns (result, folder)."""
    run = SESSIONS / (os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}")
    folder, done = run / name, run / f"{name}.json"
    folder.mkdir(parents=True, exist_ok=True)
    with open(run / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            try:
                out = {"ok": True, "value": compute(folder)}
            except Exception:
                out = {"ok": False, "error": traceback.format_exc(limit=8)}
            done.write_text(json.dumps(out))
    out = json.loads(done.read_text())
    if not out["ok"]:
        pytest.fail(f"{name} (run once for this session in {folder}) failed:\n{out['error']}")
    return out["value"], folder


RANK = {"passed": 0, "skipped": 1, "xfailed": 1, "xpassed": 2, "failed": 3}


def pytest_addoption(parser):
    g = parser.getgroup("prawl")
    g.addoption("--results", default=None, help="write this run's test outcomes as JSON")
    g.addoption("--forbid-skips", action="store_true",
                help="fail the run on any skipped, xfailed, xpassed or deselected test")
    g.addoption("--misses", default=None, help="listed misses (TOML): their failures do not fail the run")


def _outcome(report) -> str:
    if hasattr(report, "wasxfail"):
        return "xpassed" if report.passed else "xfailed"
    return report.outcome


class Recorder:
    def __init__(self, config):
        self.config = config
        self.outcome: dict[str, str] = {}
        self.deselected = 0

    def pytest_runtest_logreport(self, report):
        """A test's outcome is the worst of its setup, call and teardown."""
        o = _outcome(report) if report.when == "call" or not report.passed else "passed"
        self.outcome[report.nodeid] = max(o, self.outcome.get(report.nodeid, "passed"), key=RANK.get)

    def pytest_deselected(self, items):
        self.deselected += len(items)

    @pytest.hookimpl(trylast=True)
    def pytest_sessionfinish(self, session):
        if hasattr(self.config, "workerinput"):        # an xdist worker: the controller records
            return
        path = self.config.getoption("results")
        if path:
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(json.dumps(dict(sorted(self.outcome.items())), indent=1) + "\n")
        self.listed_misses(session)
        if not self.config.getoption("forbid_skips"):
            return
        counts = {o: sum(v == o for v in self.outcome.values()) for o in ("skipped", "xfailed", "xpassed")}
        reporter = self.config.pluginmanager.get_plugin("terminalreporter")
        counts["deselected"] = max(self.deselected, len(reporter.stats.get("deselected", [])) if reporter else 0)
        opts = [f"{o} {v!r}" for o, v in (("-k", self.config.option.keyword),
                                            ("-m", self.config.option.markexpr),
                                            ("--deselect", self.config.option.deselect)) if v]
        bad = {k: n for k, n in counts.items() if n}
        if bad or opts:
            print(f"\nforbid-skips: this run may skip nothing, but it had "
                  f"{', '.join(f'{n} {k}' for k, n in bad.items()) or 'no skip'}"
                  f"{'; selection ' + ' '.join(opts) if opts else ''}")
            session.exitstatus = pytest.ExitCode.TESTS_FAILED

    def listed_misses(self, session):
        """Every failed test listed as a miss: the run passes on them, and says so."""
        path = self.config.getoption("misses")
        if not path:
            return
        misses = load_misses(Path(path))
        failed = {n for n, o in self.outcome.items() if o == "failed"}
        now = sorted(n for n in misses if self.outcome.get(n) == "passed")
        print(f"\nlisted misses ({path}): {len(failed & set(misses))} failed as listed"
              + "".join(f"\n  passes now, remove it from the list: {n}" for n in now))
        if failed and failed <= set(misses) and session.exitstatus == pytest.ExitCode.TESTS_FAILED:
            session.exitstatus = pytest.ExitCode.OK


def pytest_configure(config):
    config.pluginmanager.register(Recorder(config), "prawl-testrun-recorder")
