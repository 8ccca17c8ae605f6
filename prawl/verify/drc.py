"""Sign-off DRC: the kit's KLayout deck, run_drc.py --no_density (the maximal deck, with the
thick-oxide rules; never --disable_extra_rules)."""
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..env import kit_python, pdk_root, sim_env


class DrcError(RuntimeError):
    pass


def items(lyrdb: Path) -> list[tuple[str, str, float, float]]:
    """(rule, cell, x, y) of every violation in a KLayout report database.  In deep mode a
    marker sits in the cell where it was found, in that cell's coordinates (first point)."""
    root = ET.parse(lyrdb).getroot()
    out = []
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip("'\"")
        cell = item.findtext("cell", "").strip("'\"")
        val = " ".join(v.text or "" for v in item.iter("value"))
        m = _XY.search(val)
        x, y = (float(m.group(1)), float(m.group(2))) if m else (float("nan"), float("nan"))
        out.append((cat, cell, x, y))
    return out


def count(lyrdb: Path) -> Counter:
    """Violations per rule in a KLayout report database."""
    return Counter(i[0] for i in items(lyrdb))


_XY = re.compile(r"\(([-0-9.]+),([-0-9.]+)[;)]")


def run_items(gds: Path, top: str, run_dir: Path) -> list[tuple[str, str, float, float]]:
    """Run the deck; every violation as (rule, cell, x, y)."""
    return items(_run(gds, top, run_dir))


def run(gds: Path, top: str, run_dir: Path) -> Counter:
    return count(_run(gds, top, run_dir))


def _run(gds: Path, top: str, run_dir: Path) -> Path:
    gds, run_dir = Path(gds), Path(run_dir)
    if run_dir.exists():
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    cmd = [kit_python(), str(script), f"--path={gds.resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--no_density",
           "--density_thr=1"]        # KLayout threads in every deck: the threaded maximal deck
                                     # segfaults now and then (seen once in 8-thread CI, exit 11;
                                     # like KLayout issue 1907); parallelism comes from our processes
    p = subprocess.run(cmd, capture_output=True, text=True, env=sim_env(), timeout=3000)
    log = p.stdout + p.stderr
    (run_dir / "run_drc.log").write_text(log)
    return report(gds, top, run_dir, p.returncode, log)


def report(gds: Path, top: str, run_dir: Path, rc: int, log: str) -> Path:
    """The merged report of a finished kit DRC run, or DrcError.  run_drc.py exits 0 when clean
    and 1 on violations, but also 1 when a deck crashed (a traceback), and it merges the two decks
    (main, maximal) into <gds>_<top>_full.lyrdb only when both wrote a report: a crashed or
    missing deck must never read as a clean layout."""
    full = Path(run_dir) / f"{Path(gds).stem}_{top}_full.lyrdb"
    verdict = {0: "DRC Check Passed", 1: "Violations were detected"}.get(rc)
    broken = [w for w in ("Traceback", "generated an exception", "returned non-zero exit status") if w in log]
    if verdict is None or verdict not in log or broken or not full.exists():
        why = f"exit {rc}" + (f", {broken[0]!r} in its output" if broken else "") + \
              ("" if full.exists() else f", no merged report {full.name}")
        raise DrcError(f"kit DRC of {gds} did not finish ({why}); see {Path(run_dir) / 'run_drc.log'}")
    return full
