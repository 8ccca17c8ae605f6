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
    return [i for db in _run(gds, top, run_dir) for i in items(db)]


def run(gds: Path, top: str, run_dir: Path) -> Counter:
    return Counter(rule for db in _run(gds, top, run_dir) for rule in count(db).elements())


def _run(gds: Path, top: str, run_dir: Path) -> list[Path]:
    gds, run_dir = Path(gds), Path(run_dir)
    if run_dir.exists():
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    cmd = [kit_python(), str(script), f"--path={gds.resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--no_density"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=sim_env(), timeout=3000)
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DrcError(f"DRC of {gds} wrote no report (see {run_dir / 'run_drc.log'})")
    return dbs
