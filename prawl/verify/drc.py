"""Sign-off DRC: the kit's KLayout deck, run_drc.py --no_density (the maximal deck, with the
thick-oxide rules; never --disable_extra_rules)."""
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..env import kit_python, pdk_root, sim_env


class DrcError(RuntimeError):
    pass


def count(lyrdb: Path) -> Counter:
    """Violations per rule in a KLayout report database."""
    root = ET.parse(lyrdb).getroot()
    c = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip("'\"")
        c[cat] += 1
    return c


def run(gds: Path, top: str, run_dir: Path) -> Counter:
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
    total = Counter()
    for db in dbs:
        total += count(db)
    return total
