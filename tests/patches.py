"""Planted faults as patches (tests/cases/): each applies to a COPY of the one project file it
names (`--- a/<path>`), never to the file itself."""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from prawl import ROOT

CASES = Path(__file__).parent / "cases"


def target(patch: Path) -> str:
    """The project-relative path a patch edits."""
    for line in Path(patch).read_text().splitlines():
        if line.startswith("--- a/"):
            return line[6:].split("\t")[0]
    raise ValueError(f"{patch}: no '--- a/<path>' line")


def apply(patch: Path, dest: Path) -> Path:
    """Copy the patch's file to dest/<its name>, patch the copy, return it.  git apply runs in an
    empty temporary folder outside every repository, so it cannot reach the project's files."""
    rel = target(patch)
    with tempfile.TemporaryDirectory() as tmp:
        copy = Path(tmp) / rel
        copy.parent.mkdir(parents=True)
        shutil.copyfile(ROOT / rel, copy)
        env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(Path(tmp).parent)}
        p = subprocess.run(["git", "apply", str(Path(patch).resolve())], cwd=tmp, env=env,
                           capture_output=True, text=True)
        if p.returncode:
            raise ValueError(f"{patch} does not apply to {rel}: {p.stderr.strip()}")
        out = Path(dest) / Path(rel).name
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(copy, out)
    return out
