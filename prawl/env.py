"""Tool and kit lookup; every failure names what is missing."""
import os
import shutil
from pathlib import Path


class SetupError(RuntimeError):
    pass


KIT = "ihp-sg13g2"
# files of the kit every build reads: a half-installed kit stops here, not in a tool
KIT_FILES = ("libs.tech/magic/ihp-sg13g2.magicrc", "libs.tech/klayout/tech/drc/run_drc.py",
             "libs.tech/klayout/tech/lvs/run_lvs.py", "libs.tech/ngspice/models/cornerMOShv.lib")


def pdk_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, after checking that PDK (when set) names it and that it is whole."""
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise SetupError(f"PDK={pdk}: PRAWL is a library of {KIT} only; set PDK={KIT} (the Makefile does)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError(f"PDK_ROOT is not set (it must point at the folder holding {KIT})")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {KIT} folder")
    missing = [f for f in KIT_FILES if not (kit / f).is_file()]
    if missing:
        raise SetupError(f"PDK_ROOT={root}: {KIT} is incomplete (no {', '.join(missing)})")
    return kit


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"required tool '{name}' is not on PATH")
    return path


def kit_python() -> str:
    """The EDA Python that runs the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise SetupError("PYTHON_EXE is not set to the EDA Python (with klayout) that runs run_drc.py")
    return exe


def sim_env() -> dict:
    """Environment for ngspice and the kit scripts: PDK fixed to ihp-sg13g2, one thread per job."""
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env
