"""Magic extraction of a built cell: R+C parasitics for simulation (LVS: prawl.verify.lvs).

The R+C netlist takes its resistors from Magic's `extresist` and its capacitors from a C-only
Magic extraction of the same cell: `extresist` moves every coupling capacitor to the substrate
("coupling capacitors are added twice, moving the capacitance to the substrate", Magic's
source; no option of Magic 8.3 keeps them), so the DFFR_1 netlist it wrote kept none of the
40 non-zero couplings between signal nets (3 written, each of value 0).  The C-only extraction
keeps them all; `coupling_problems` checks the result against it net by net.

The output subckt keeps the cell name and its pins, so a bench can swap the hand CDL for it.
"""
import hashlib
import re
from collections import defaultdict
from pathlib import Path

from ..cdl import parse
from .cell import CELLS, BuildError, run_magic

CAP = """load {name}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {name}_cap.spice
quit -noprompt
"""

RES = """load {name}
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


SCRIPTS = {"cap": CAP, "pex": RES}


def extract(name: str, celldir: Path, mode: str) -> Path:
    """mode 'cap' -> <name>_cap.spice (devices and every capacitor, no R); 'pex' ->
    <name>_pex.spice: the R network of extresist with the capacitors of a 'cap' extraction
    (made first), checked against it."""
    celldir = Path(celldir)
    if not (celldir / f"{name}.mag").exists():
        raise BuildError(f"{name}: no {name}.mag in {celldir}: build the cell first")
    cap = extract(name, celldir, "cap") if mode == "pex" else None
    out = celldir / f"{name}_{mode}.spice"
    out.unlink(missing_ok=True)
    script = celldir / f"extract_{mode}.tcl"
    script.write_text(SCRIPTS[mode].format(name=name))
    run_magic(script, celldir, celldir / f"extract_{mode}.log")
    if not out.exists():
        raise BuildError(f"{name}: Magic extraction ({mode}) wrote nothing (see {celldir}/extract_{mode}.log)")
    if mode == "pex":
        ref = net_caps(cap.read_text())
        _wrap(name, out, ref, _device_nets(cap.read_text()))
        bad = coupling_problems(net_caps(out.read_text()), ref)
        if bad:
            raise BuildError(f"{out}: capacitance differs from the C-only extraction {cap.name}: "
                             + "; ".join(bad[:5]) + (f" (and {len(bad) - 5} more)" if len(bad) > 5 else ""))
    return out


# --- capacitors: every one Magic finds, on the R network ----------------------------------
UNIT_FF = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
SUPPLIES = ("VDD", "VSS")
CAP_REL, CAP_ABS = 1e-4, 1e-5    # the pieces of a C-only capacitor are written to 6 significant
# digits (their sum is within 5e-6 of it) and Magic prints C-only values to 1e-5 fF: a pair of
# nets agrees within 0.01 % + 1e-5 fF, or a capacitor was lost, moved or added.


def farads_ff(v: str) -> float:
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)$", v)
    if not m or m.group(2).lower() not in UNIT_FF:
        raise BuildError(f"unreadable capacitance {v!r}")
    return float(m.group(1)) * UNIT_FF[m.group(2).lower()]


def net_of(node: str) -> str:
    """Net of a netlist node: Magic's generated names end in '#' in C-only netlists and not in
    extresist ones; sub-nodes (NET.t3, NET.n0) belong to NET."""
    m = SUBNODE.match(node)
    return (m[1] if m else node).rstrip("#")


def net_caps(text: str) -> dict[tuple[str, str], float]:
    """Capacitance (fF) between each pair of nets, summed over sub-nodes; zeros left out."""
    pairs = defaultdict(float)
    for line in text.splitlines():
        t = line.split()
        if _kind(t) == "C":
            a, b = sorted((net_of(t[1]), net_of(t[2])))
            if a != b:
                pairs[a, b] += farads_ff(t[3])
    return {k: v for k, v in pairs.items() if v}


def coupling_problems(got: dict, ref: dict) -> list[str]:
    """Where got (the R+C netlist) differs from ref (the C-only extraction): per pair of nets
    (a coupling, or a net's capacitance to a supply) and per net's total, beyond CAP_REL and
    CAP_ABS.  Empty when they agree."""
    def totals(pairs):
        t = defaultdict(float)
        for (a, b), v in pairs.items():
            t[a] += v
            t[b] += v
        return t
    bad = []
    for what, g, r in (("C", got, ref), ("total C of", totals(got), totals(ref))):
        for k in sorted(set(g) | set(r)):
            x, y = g.get(k, 0.0), r.get(k, 0.0)
            if abs(x - y) > CAP_REL * abs(y) + CAP_ABS:
                name = "-".join(k) if isinstance(k, tuple) else k
                bad.append(f"{what} {name} {x:.5g} fF, C-only {y:.5g} fF")
    return bad


def _device_nets(text: str) -> set[str]:
    """Nets on a device terminal or on the subckt line of a netlist."""
    nets = set()
    for line in text.splitlines():
        t = line.split()
        if _kind(t) == "M":
            nets.update(net_of(n) for n in t[1:5])
        elif t[:1] == [".subckt"]:
            nets.update(t[2:])
    return nets


def _with_caps(lines: list[str], pairs: dict, wired: set) -> list[str]:
    """The extresist netlist (sub-nodes already named canonically) with its capacitors replaced
    by the C-only ones.  A capacitor between a signal net and a supply is spread over the
    signal's sub-nodes, each to the supply's port, in the shares of its net's capacitance that
    extresist put on them (where along the wires the capacitance sits); a coupling between two
    signal nets joins their hubs: the node named like the net (a pin's port), else its largest
    share.  Spreading couplings too (half over each net's sub-nodes) moved TBLAT_1's Q edges by
    0.2 ps of 430 and took 2.5 x the ngspice time (the matrix ties every sub-node of one net to
    the other).  Everything is summed in name order: the same text every run."""
    values, nodes, out = defaultdict(list), defaultdict(set), []
    for line in lines:
        t = line.split()
        k = _kind(t)
        ends = t[1:3] if k in ("R", "C") else t[1:5] if k == "M" else []
        for n in ends:
            nodes[net_of(n)].add(n)
        if k == "C":                   # rounded: Magic's sums move in the 6th digit between runs
            for n in ends:
                values[n].append(abs(farads_ff(_rounded(line).split()[3])))
            continue
        out.append(line)
    for net in {n for pair in pairs for n in pair} - set(nodes):
        if net in wired:
            raise BuildError(f"net {net} of the C-only extraction is not in the R netlist")
        nodes[net] = {net}                     # a floating region (a filler's well): its own node
    weight = {n: sum(sorted(v)) for n, v in values.items()}
    share, hub = {}, {}
    for net, ns in nodes.items():
        ns = sorted(ns)
        total = sum(weight.get(n, 0.0) for n in ns)
        hub[net] = net if net in ns else max(ns, key=lambda n: (weight.get(n, 0.0), n))
        share[net] = [(n, weight[n] / total) for n in ns if weight.get(n)] if total else [(hub[net], 1.0)]
    caps = defaultdict(float)
    for (a, b), v in sorted(pairs.items()):
        signal = [(x, y) for x, y in ((a, b), (b, a)) if x not in SUPPLIES]
        if len(signal) == 1:                   # to a supply: along the signal's wires
            x, y = signal[0]
            for n, f in share[x]:
                caps[tuple(sorted((n, hub[y])))] += v * f
        else:                                  # a coupling (or the supplies' own): hub to hub
            caps[tuple(sorted((hub[a], hub[b])))] += v
    end = next(i for i, l in enumerate(out) if l.split()[:1] == [".ends"])
    return out[:end] + [f"C{i} {n} {m} {v:.6g}f" for i, ((n, m), v) in enumerate(sorted(caps.items()))] + out[end:]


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
    parasitics = sorted((_rounded(lines[i]) if lines[i][0] in "Rr" else lines[i] for i in body), key=key)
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
    """R or C value to 3 significant digits: extresist's sums differ in the 6th digit from run
    to run (0.52157f / 0.52156f), enough to move a Liberty number's last printed digit.  (The
    C-only values are the same in every run: their pieces keep 6 digits.)"""
    t = line.split()
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", t[3])
    if m:
        t[3] = f"{float(m.group(1)):.3g}{m.group(2)}"
    return " ".join(t)


def _wrap(name: str, path: Path, pairs: dict, wired: set):
    """Rename Magic's subckt (pins in its own order), put the C-only capacitors (pairs) on its
    canonically named sub-nodes and wrap it in the CDL pin order."""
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
    lines = _canonical(_with_caps(_rename_subnodes(_short_small_r(lines)), pairs, wired))
    lines += [f".subckt {name} {' '.join(pins)}", f"X0 {' '.join(mpins)} {name}_ext", ".ends"]
    path.write_text("\n".join(lines) + "\n")
