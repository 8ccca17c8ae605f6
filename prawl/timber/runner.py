"""Parallel ngspice runs for the TIMBER benches, with a fallback integration setting.

A few decks stop with "Timestep too small" under one setting and pass under another (gear and
trapezoidal each failed once on the slow generator edges). Such a deck is rerun with the next
setting of FALLBACK; the settings used are recorded with the results. Other failures raise.
"""
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from ..spice import SimError, run

BASE = ".options reltol=1e-4 method=gear rshunt=1e12"
FALLBACK = [".options reltol=1e-4 method=trap rshunt=1e12",
            ".options reltol=2e-4 method=gear rshunt=1e12"]


def _one(job):
    deck, workdir, name = job
    for i, opt in enumerate([BASE] + FALLBACK):
        try:
            res = run(deck.replace(BASE, opt), workdir, name, allow_failed=True)
            res["_setting"] = i
            return res
        except SimError as e:
            if "Timestep too small" not in str(e) or i == len(FALLBACK):
                raise


def run_all(jobs: list[tuple], processes: int = 4) -> list[dict]:
    """(deck, workdir, name) jobs in a pool of `processes` (PRAWL_JOBS overrides)."""
    n = int(os.environ.get("PRAWL_JOBS", 0)) or processes
    if n <= 1 or len(jobs) <= 1:
        return [_one(j) for j in jobs]
    out, t0, step = [], time.time(), max(1, len(jobs) // 20)
    with ProcessPoolExecutor(max_workers=min(n, len(jobs))) as pool:
        for i, r in enumerate(pool.map(_one, jobs), 1):      # progress on long sweeps
            out.append(r)
            if i % step == 0 or i == len(jobs):
                print(f"  {i}/{len(jobs)} decks, {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    return out
