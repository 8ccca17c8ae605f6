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


RMIN = 1.0   # ohm: shorter resistors (Magic writes many of a few milliohm at contacts and
             # vias) are shorted; they change no delay but make ngspice's matrix stiff


def _short_small_r(lines: list[str]) -> list[str]:
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for line in lines:
        tok = line.split()
        if tok and tok[0][:1] in "Rr" and len(tok) >= 4 and float(tok[3]) < RMIN:
            a, b = find(tok[1]), find(tok[2])
            if a != b:                       # keep a pin name as the representative
                if "." in a:
                    parent[a] = b
                else:
                    parent[b] = a
    out = []
    for line in lines:
        tok = line.split()
        if tok and tok[0][:1] in "Rr" and len(tok) >= 4 and float(tok[3]) < RMIN:
            continue
        if tok and tok[0][:1] in "RrCc" and len(tok) >= 4:
            a, b = find(tok[1]), find(tok[2])
            if a == b:
                continue
            line = " ".join([tok[0], a, b] + tok[3:])
        elif tok and tok[0][:1] in "Xx":
            if any("=" in t for t in tok):       # device: name d g s b model params
                tok = [tok[0]] + [find(t) for t in tok[1:5]] + tok[5:]
            else:                                # subcircuit instance: name nodes... subckt
                tok = [tok[0]] + [find(t) for t in tok[1:-1]] + [tok[-1]]
            line = " ".join(tok)
        out.append(line)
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
    lines = _short_small_r(lines)
    lines += [f".subckt {name} {' '.join(pins)}", f"X0 {' '.join(mpins)} {name}_ext", ".ends"]
    path.write_text("\n".join(lines) + "\n")
