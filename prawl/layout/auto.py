"""Automatic placement recipe for large cells: the same token rows a hand recipe gives
(see place.py), derived from the CDL.

    python -m prawl.layout.auto CELL [--steps N]    # writes the rows into cells/CELL/cell.toml

NMOS and PMOS devices on the same gate net are paired into one column; pairs are chained
left to right so that neighbours share a diffusion in both rows where they can (each device
may be flipped); where they cannot, the rows break ('.').  A ring spoke ('|') takes a break
whenever a compartment would grow past the template's limit (a break is forced if none is near).
The order of the pairs is found by simulated annealing (seeded, so deterministic) on the
router's load: the most nets crossing any column boundary first, then the summed net spans,
then the width.  `order` (device names) gives the starting sequence.
"""
import math
import random

from .. import template
from ..cdl import Subckt

W_MAXCUT, W_SPAN, W_WIDTH = 10.0, 2.0, 1.0     # annealing cost weights (short nets first:
                                               # the clock and storage nets of a 100 µm cell)


def _pairs(sub: Subckt):
    ns = [d for d in sub.devices if d.kind == "n"]
    ps = [d for d in sub.devices if d.kind == "p"]
    pairs, used = [], set()
    for n in ns:
        match = next((p for p in ps if p.name not in used and p.g == n.g), None)
        if match:
            used.add(match.name)
        pairs.append((n, match))
    pairs += [(None, p) for p in ps if p.name not in used]
    return pairs


def _orient(dev, left):
    """(left net, right net) of dev with its left terminal on `left` if possible, else None."""
    if dev is None:
        return None
    if left is None:
        return (dev.s, dev.d)
    if dev.s == left:
        return (dev.s, dev.d)
    if dev.d == left:
        return (dev.d, dev.s)
    return None


def tokens(sub: Subckt, order: list[str] | None = None, steps: int = 20000) -> dict:
    t = template.get()
    limit = int(round(t.tap.compartment_max / t.row.site_width))
    pairs = _pairs(sub)
    if order:
        rank = {name: k for k, name in enumerate(order)}
        pairs.sort(key=lambda pr: min(rank.get(d.name, 10**6) for d in pr if d))
    flips = [False] * len(pairs)
    rows = _anneal(pairs, flips, limit, steps)
    _uncontact(rows, sub)
    return {"nmos": " ".join(rows["n"]), "pmos": " ".join(rows["p"])}


def _anneal(pairs, flips, limit, steps):
    rnd = random.Random(1)
    cur = (list(pairs), list(flips))
    rows, cost = _evaluate(*cur, limit)
    best = (rows, cost)
    temp0 = 20.0
    n = len(pairs)
    for k in range(steps):
        temp = temp0 * (1 - k / steps) + 0.05
        order, fl = list(cur[0]), list(cur[1])
        move = rnd.random()
        i, j = sorted(rnd.sample(range(n), 2))
        if move < 0.3:
            order[i], order[j] = order[j], order[i]
            fl[i], fl[j] = fl[j], fl[i]
        elif move < 0.6:
            order.insert(j, order.pop(i))
            fl.insert(j, fl.pop(i))
        elif move < 0.8:
            order[i:j + 1] = order[i:j + 1][::-1]
            fl[i:j + 1] = [not f for f in fl[i:j + 1][::-1]]
        else:
            fl[i] = not fl[i]
        r, c = _evaluate(order, fl, limit)
        if c <= cost or rnd.random() < math.exp((cost - c) / temp):
            cur, cost = (order, fl), c
            if c < best[1]:
                best = (r, c)
    return best[0]


def _evaluate(order, flips, limit):
    rows = _chain(order, flips, limit)
    maxcut, span = _load(rows, order)
    return rows, W_MAXCUT * maxcut + W_SPAN * span + W_WIDTH * len(rows["n"])


def _chain(pairs, flips, limit):
    """Token rows for pairs in this order; flips[i] mirrors pair i where it starts a diffusion."""
    rows = {"n": [], "p": []}
    ends = {"n": None, "p": None}            # net of the open diffusion at each row's end
    ring = 0                                 # column of the last ring (0 = left edge)
    brk = None                               # index of the last break column after that ring

    def fits(pr):
        return all(dev is None or (ends[k] is not None and _orient(dev, ends[k]))
                   for k, dev in zip("np", pr))

    for pick, flip in zip(pairs, flips):
        ext = max(_extra(dev) for dev in pick if dev)    # long-L gates: '+' columns each side
        need = 2 * ext + 2
        join = fits(pick)
        end = len(rows["n"]) + need + (0 if join else 2) + 1      # right edge column after it
        if end - ring > limit:                                       # compartment full
            if brk is None or end - (brk + 1) > limit:
                _break(rows, ends)
                brk = len(rows["n"]) - 1
                join = False
            rows["n"][brk] = rows["p"][brk] = "|"
            ring, brk = brk + 1, None
        if not join:                             # both rows restart on a fresh diffusion
            if rows["n"] and (ends["n"] is not None or ends["p"] is not None):
                _break(rows, ends)
                brk = len(rows["n"]) - 1
            for k, dev in zip("np", pick):
                start = (dev.d if flip else dev.s) if dev else None
                rows[k].append(start or ".")
                ends[k] = start
        for k, dev in zip("np", pick):
            if dev is None:
                rows[k] += ["."] * need
                ends[k] = None
                continue
            o = _orient(dev, ends[k])
            rows[k] += ["+"] * ext + [dev.name] + ["+"] * ext + [o[1]]
            ends[k] = o[1]
        _align(rows)
    if len(rows["n"]) + 1 - ring > limit:        # last compartment: spoke on the last break
        rows["n"][brk] = rows["p"][brk] = "|"
    return rows


def _uncontact(rows, sub):
    """A diffusion shared by the only two devices on an inner net needs no Cont: '-'."""
    uses = {}
    for d in sub.devices:
        for net in (d.d, d.g, d.s):
            uses[net] = uses.get(net, 0) + 1
    devs = {d.name for d in sub.devices}
    for r in rows.values():
        for i in range(1, len(r) - 1):
            if (uses.get(r[i]) == 2 and r[i] not in sub.pins and
                    all(r[j] in devs or r[j] == "+" for j in (i - 1, i + 1))):
                r[i] = "-"


def _break(rows, ends):
    _align(rows)
    for k in rows:
        rows[k].append(".")
        ends[k] = None


def _load(rows, pairs):
    """(most nets crossing a column boundary, summed spans): what the in-cell router carries."""
    lo, hi = {}, {}

    def mark(net, i):
        if net in ("VDD", "VSS"):
            return
        lo[net] = min(lo.get(net, i), i)
        hi[net] = max(hi.get(net, i), i)

    gate = {d.name: d.g for pr in pairs for d in pr if d}
    for k in rows:
        for i, tok in enumerate(rows[k]):
            if tok in gate:
                mark(gate[tok], i)
            elif tok not in (".", "|", "+", "-"):
                mark(tok, i)
    cut = [0] * (len(rows["n"]) + 1)
    for net in lo:
        for c in range(lo[net], hi[net]):
            cut[c] += 1
    return max(cut), sum(cut)


def _extra(dev) -> int:
    """'+' columns on each side of a gate so Cnt.f holds: diffusion Cont pitch 2(k+1) x 0.48
    must reach L + Cnt.a 0.16 + 2 x Cnt.f 0.11, plus the shift of a column next to a ring."""
    t = template.get()
    need = dev.l + t.rules.cnt_size + 2 * t.rules.cnt_act_gat + 2 * t.ring.edge_shift
    k = 0
    while 2 * (k + 1) * t.row.site_width < need - 1e-9:
        k += 1
    return k


def _align(rows):
    n = max(len(r) for r in rows.values())
    for r in rows.values():
        r += ["."] * (n - len(r))


def write(name: str, steps: int) -> dict:
    """Anneal, then put the rows into the cell's recipe in place of `auto = true`."""
    import re
    from .cell import CELLS
    from ..cdl import parse
    sub = parse(CELLS / name / f"{name}.cdl")
    rows = tokens(sub, steps=steps)
    path = CELLS / name / "cell.toml"
    text = path.read_text()
    lay = re.search(r"^\[layout\]\n", text, re.M)
    if not lay:
        raise SystemExit(f"{path}: no [layout] section")
    head, body = text[:lay.end()], text[lay.end():]
    body = re.sub(r"^(auto|nmos|pmos) = .*\n|^# rows written by .*\n", "", body, flags=re.M)
    n, p = rows["nmos"].split(), rows["pmos"].split()
    note = (f"# rows written by `python -m prawl.layout.auto {name} --steps {steps}`: width {len(n)} "
            f"columns, at most {_load({'n': n, 'p': p}, _pairs(sub))[0]} nets across a column\n")
    path.write_text(head + note + f'nmos = "{rows["nmos"]}"\npmos = "{rows["pmos"]}"\n' + body)
    return rows


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="anneal a cell's placement rows into its recipe")
    ap.add_argument("cell")
    ap.add_argument("--steps", type=int, default=100000)
    a = ap.parse_args()
    r = write(a.cell, a.steps)
    print(a.cell, len(r["nmos"].split()), "columns")
