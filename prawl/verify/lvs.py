"""LVS of a cell against its hand CDL: the kit's KLayout deck (sign-off) and Magic + netgen."""
import subprocess
from pathlib import Path

from ..cdl import to_x_prefix
from ..env import kit_python, pdk_root, sim_env, tool


def klayout(gds: Path, cdl: Path, top: str, run_dir: Path) -> bool:
    """Kit deck run_lvs.py --run_mode=deep; True when the netlists match."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [kit_python(), str(script), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=sim_env(), timeout=3000)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.log").write_text(log)
    return "Congratulations! Netlists match" in log and "Status           | PASS" in log


def netgen(layout_spice: Path, cdl: Path, top: str, run_dir: Path) -> bool:
    """Magic-extracted netlist vs the hand CDL turned X-prefix; True on a unique match."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sch = run_dir / f"{top}_sch.spice"
    sch.write_text(to_x_prefix(Path(cdl).read_text()))
    setup = pdk_root() / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
    out = run_dir / "netgen.out"
    p = subprocess.run([tool("netgen"), "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
                        f"{sch.resolve()} {top}", str(setup), str(out.resolve())],
                       capture_output=True, text=True, cwd=run_dir, timeout=600)
    (run_dir / "netgen.log").write_text(p.stdout + p.stderr)
    report = out.read_text() if out.exists() else ""
    return "Circuits match uniquely." in report and "Cell pin lists are equivalent" in report


def no_devices(layout_spice: Path, top: str) -> bool:
    """A cell without transistors (TAP, FILL): Magic must extract no device and keep VDD and VSS
    as two separate pins (a short would merge them)."""
    pins, devices = None, 0
    for line in Path(layout_spice).read_text().splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", top]:
            pins = tok[2:]
        elif pins is not None and tok and tok[0][0] in "XMxm":
            devices += 1
    return pins is not None and sorted(pins) == ["VDD", "VSS"] and devices == 0
