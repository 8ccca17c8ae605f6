"""ngspice runner shared by every bench: corners, decks, measurements, process pool.

A deck is plain SPICE text; `run()` writes it into a work folder with the kit's .spiceinit,
runs `ngspice -b`, and returns the `.measure` results.  A measurement that fails, a run that
does not converge or a missing result raises SimError naming the deck: no value is defaulted.
"""
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ROOT
from .env import pdk_root, sim_env, tool


class SimError(RuntimeError):
    pass


def corners() -> dict:
    with open(ROOT / "template" / "corners.toml", "rb") as f:
        return tomllib.load(f)


def corner_header(corner: str) -> str:
    """Model include, supply value and temperature lines for one corner."""
    c = corners()[corner]
    lib = pdk_root() / "libs.tech/ngspice/models/cornerMOShv.lib"
    return (f"* corner {corner}: {c['lib']} {c['vdd']} V {c['temp']} C\n"
            f".lib {lib} {c['lib']}\n"
            f".param vdd={c['vdd']}\n"
            f".temp {c['temp']}\n")


def cdl_to_spice(text: str) -> str:
    """Hand CDL (M-prefix devices, for the kit LVS deck) -> ngspice (X-prefix subcircuit models)."""
    out = []
    for line in text.splitlines():
        s = line.lstrip()
        if s[:1] in ("M", "m"):
            line = "X" + s[1:]
        elif s.upper().startswith((".PININFO", "*.PININFO")):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


_DECL = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.I | re.M)
_MEAS = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.I)


def run(deck: str, workdir: Path, name: str = "deck", timeout: int = 600,
        allow_failed: bool = False) -> dict[str, float | None]:
    """Run one deck; return {measure_name: value}. Raises SimError on any failed measure,
    unless allow_failed: then a failed measure (e.g. a crossing that never happens) is None."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    # the kit's init, plus one model-evaluation thread: ngspice's default of 2 OpenMP threads
    # spin against each other when several decks run in parallel (7x slower)
    text = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    if not init.exists() or init.read_text() != text:      # atomic: decks share folders
        tmp = workdir / f".spiceinit.{os.getpid()}"
        tmp.write_text(text)
        os.replace(tmp, init)
    (workdir / f"{name}.sp").write_text(deck)
    try:
        p = subprocess.run([tool("ngspice"), "-b", f"{name}.sp"], cwd=workdir, env=sim_env(),
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{workdir/name}.sp: ngspice did not finish in {timeout} s")
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    if p.returncode != 0 or "Timestep too small" in log or "no convergence" in log.lower():
        tail = "\n".join(log.splitlines()[-15:])
        raise SimError(f"{workdir/name}.sp: ngspice failed (rc {p.returncode}):\n{tail}")
    failed = re.findall(r"^\s*(\S+)\s*=?\s*failed", log, re.M | re.I)
    failed += re.findall(r"measure\s+'?(\S+?)'?\s+failed", log, re.I)
    failed += re.findall(r"^\s*\.meas\w*\s+\w+\s+(\S+)\s.*failed!?\s*$", log, re.M | re.I)
    failed = {f.lower() for f in failed}
    if failed and not allow_failed:
        raise SimError(f"{workdir/name}.sp: measurement failed: {', '.join(sorted(failed))}")
    wanted = {n.lower() for n in _DECL.findall(deck)}
    res = {}
    for line in log.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() in wanted:
            res[m.group(1).lower()] = float(m.group(2))
    res.update({f: None for f in failed & wanted if f not in res})
    missing = wanted - set(res)
    if missing:
        raise SimError(f"{workdir/name}.sp: no result for measurement {', '.join(sorted(missing))}")
    for k, v in res.items():
        if v is not None and math.isnan(v):
            raise SimError(f"{workdir/name}.sp: measurement {k} is NaN")
    return res


def _job(args):
    deck, workdir, name, *opts = args  # optional 4th item: keyword arguments for run()
    return run(deck, workdir, name, **(opts[0] if opts else {}))


def run_many(jobs: list[tuple[str, Path, str]], processes: int | None = None) -> list[dict]:
    """Run (deck, workdir, name[, run_kwargs]) jobs in a pool sized to the cores; results in job order."""
    n = processes or int(os.environ.get("PRAWL_JOBS", 0)) or os.cpu_count() or 2
    if len(jobs) == 1 or n == 1:
        return [_job(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=min(n, len(jobs))) as pool:
        return list(pool.map(_job, jobs))
