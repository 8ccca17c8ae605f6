"""Magic extraction of a built cell: device netlist for LVS, or R+C parasitics for simulation.

The output subckt keeps the cell name and its pins, so a bench can swap the hand CDL for it.
"""
import hashlib
import re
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


def _kind(tok: list[str]) -> str:
    """'R' or 'C' (name a b value), 'M' (device: name d g s b model params), 'X' (subcircuit
    instance) or '' for any other line of a Magic netlist."""
    if tok and tok[0][:1] in "RrCc" and len(tok) >= 4:
        return tok[0][0].upper()
    if tok and tok[0][:1] in "Xx":
        return "M" if any("=" in t for t in tok) else "X"
    return ""


def _short_small_r(lines: list[str]) -> list[str]:
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for line in lines:
        tok = line.split()
        if _kind(tok) == "R" and float(tok[3]) < RMIN:
            a, b = find(tok[1]), find(tok[2])
            if a != b:                       # keep a pin name as the representative
                if "." in a:
                    parent[a] = b
                else:
                    parent[b] = a
    out = []
    for line in lines:
        tok = line.split()
        k = _kind(tok)
        if k == "R" and float(tok[3]) < RMIN:
            continue
        if k in ("R", "C"):
            a, b = find(tok[1]), find(tok[2])
            if a == b:
                continue
            line = " ".join([tok[0], a, b] + tok[3:])
        elif k == "M":
            line = " ".join([tok[0]] + [find(t) for t in tok[1:5]] + tok[5:])
        elif k == "X":                           # subcircuit instance: name nodes... subckt
            line = " ".join([tok[0]] + [find(t) for t in tok[1:-1]] + [tok[-1]])
        out.append(line)
    return out


SUBNODE = re.compile(r"^(.+)\.([a-z])(\d+)$")   # Magic's extresist sub-node: NET.t3, NET.n0


def _digest(x) -> str:
    return hashlib.sha1(repr(x).encode()).hexdigest()


def _rename_subnodes(lines: list[str]) -> list[str]:
    """Sub-nodes numbered by where they sit, not by Magic's hash order. Magic numbers the
    branches of a net (DCK1.t0, DCK1.t1) in an order that changes from run to run, so the same
    layout gave differently named, isomorphic netlists. Each sub-node is described by its
    devices (name, terminal) and its R/C neighbours, refined until the description stops
    splitting; then numbered within its net in the order of those descriptions."""
    elems = []                                   # (kind, value, nodes)
    for l in lines:
        t = l.split()
        k = _kind(t)
        if k in ("R", "C"):
            elems.append((k, _rounded(l).split()[3], t[1:3]))
        elif k == "M":
            elems.extend(((t[0], i), t[5], [n]) for i, n in enumerate(t[1:5]))
    sub = {n for _, _, ns in elems for n in ns if SUBNODE.match(n)}
    if not sub:
        return lines
    color = {n: _digest(SUBNODE.match(n).groups()[:2]) for n in sub}
    name = lambda n: color.get(n, n)
    for _ in range(len(sub)):
        seen = {n: [] for n in sub}
        for kind, value, ns in elems:
            for i, n in enumerate(ns):
                if n in seen:
                    seen[n].append(repr((kind, value, [name(m) for m in ns[:i] + ns[i + 1:]])))
        refined = {n: _digest((color[n], sorted(seen[n]))) for n in sub}
        if len(set(refined.values())) == len(set(color.values())):
            break
        color = refined
    rename, groups = {}, {}
    for n in sorted(sub, key=lambda n: (color[n], n)):
        base, kind = SUBNODE.match(n)[1], SUBNODE.match(n)[2]
        k = groups.setdefault((base, kind), [])
        rename[n] = f"{base}.{kind}{len(k)}"
        k.append(n)
    out = []
    for l in lines:
        t = l.split()
        k = _kind(t)
        if k in ("R", "C", "M"):
            hi = 5 if k == "M" else 3
            l = " ".join([t[0]] + [rename.get(n, n) for n in t[1:hi]] + t[hi:])
        out.append(l)
    return out


def _canonical(lines: list[str]) -> list[str]:
    """Parasitics in a fixed order, renumbered: Magic writes its coupling capacitors in hash
    order, which changes from run to run and with it ngspice's last digits (the committed
    Liberty must be regenerated byte for byte)."""
    body = [i for i, l in enumerate(lines) if _kind(l.split()) in ("R", "C")]
    if not body:
        return lines
    def key(l):
        t = l.split()
        return (t[0][0].upper(), sorted(t[1:3]), float(t[3].rstrip("fFpP")), t[3:])
    parasitics = sorted((_rounded(lines[i]) for i in body), key=key)
    count = {"R": 0, "C": 0}
    renamed = []
    for l in parasitics:
        t = l.split()
        k = t[0][0].upper()
        renamed.append(" ".join([f"{k}{count[k]}"] + sorted(t[1:3]) + t[3:]))   # R, C: symmetric
        count[k] += 1
    first, skip = body[0], set(body)
    rest = [l for i, l in enumerate(lines) if i not in skip]
    return rest[:first] + renamed + rest[first:]


def _rounded(line: str) -> str:
    """R or C value to 3 significant digits: Magic's sums differ in the 6th digit from run to
    run (0.52157f / 0.52156f), enough to move a Liberty number's last printed digit."""
    t = line.split()
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", t[3])
    if m:
        t[3] = f"{float(m.group(1)):.3g}{m.group(2)}"
    return " ".join(t)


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
    lines = _canonical(_rename_subnodes(_short_small_r(lines)))
    lines += [f".subckt {name} {' '.join(pins)}", f"X0 {' '.join(mpins)} {name}_ext", ".ends"]
    path.write_text("\n".join(lines) + "\n")
