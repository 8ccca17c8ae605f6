"""Tool and kit lookup; every failure names what is missing."""
import os
import shutil
from pathlib import Path


class SetupError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no ihp-sg13g2 folder")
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
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env
