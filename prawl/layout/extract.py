"""Magic extraction of a built cell: device netlist for LVS, or R+C parasitics for simulation.

The output subckt keeps the cell name and its pins, so a bench can swap the hand CDL for it.
"""
from pathlib import Path

from ..cdl import parse
from .cell import CELLS, BuildError, run_magic

LVS = """load {name}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {name}_lvs.spice
quit -noprompt
"""

PEX = """load {name}
select top cell
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {name}_pex.spice
quit -noprompt
"""


def extract(name: str, celldir: Path, mode: str = "lvs") -> Path:
    """mode 'lvs' -> <name>_lvs.spice; mode 'pex' -> <name>_pex.spice (R and C)."""
    celldir = Path(celldir)
    if not (celldir / f"{name}.mag").exists():
        raise BuildError(f"{name}: no {name}.mag in {celldir}: build the cell first")
    out = celldir / f"{name}_{mode}.spice"
    out.unlink(missing_ok=True)
    script = celldir / f"extract_{mode}.tcl"
    script.write_text((LVS if mode == "lvs" else PEX).format(name=name))
    run_magic(script, celldir, celldir / f"extract_{mode}.log")
    if not out.exists():
        raise BuildError(f"{name}: Magic extraction ({mode}) wrote nothing (see {celldir}/extract_{mode}.log)")
    if mode == "pex":
        _wrap(name, out)
    return out


def _wrap(name: str, path: Path):
    """Rename Magic's subckt (pins in its own order) and wrap it in the CDL pin order."""
    pins = parse(CELLS / name / f"{name}.cdl").pins
    text = path.read_text()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == [".subckt", name]:
            mpins = tok[2:]
            lines[i] = " ".join([".subckt", f"{name}_ext"] + mpins)
            break
    else:
        raise BuildError(f"{path}: no .subckt {name}")
    if set(mpins) != set(pins):
        raise BuildError(f"{path}: extracted pins {mpins} differ from the CDL pins {pins}")
    lines += [f".subckt {name} {' '.join(pins)}", f"X0 {' '.join(mpins)} {name}_ext", ".ends"]
    path.write_text("\n".join(lines) + "\n")
