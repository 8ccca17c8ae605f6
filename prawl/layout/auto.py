"""Automatic placement recipe for large cells: the same token rows a hand recipe gives
(see place.py), derived from the CDL.

NMOS and PMOS devices on the same gate net are paired into one column; pairs are chained
left to right so that neighbours share a diffusion in both rows where they can (each device
may be flipped); where they cannot, the rows break ('.').  A ring spoke ('|') replaces a break
whenever a compartment would grow past the template's limit.  `order` (device names) may fix
the sequence of pairs for a better result.
"""
import random

from .. import template
from ..cdl import Subckt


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


def tokens(sub: Subckt, order: list[str] | None = None, trials: int = 300) -> dict:
    """Shortest chaining found over seeded random restarts (deterministic)."""
    t = template.get()
    devs = {d.name for d in sub.devices}
    pairs = _pairs(sub)
    if order:
        rank = {name: k for k, name in enumerate(order)}
        pairs.sort(key=lambda pr: min(rank.get(d.name, 10**6) for d in pr if d))
        best = _chain(pairs, fixed=True)
    else:                 # seeded restarts; keep the least congested, then the narrowest
        rnd = random.Random(1)
        cands = [_chain(pairs, fixed=True)]
        for _ in range(trials):
            rnd.shuffle(pairs)
            cands.append(_chain(pairs, rnd=rnd))
        best = min(cands, key=lambda r: (_density(r, sub), len(r["n"])))
    _spokes(best, int(round(t.tap.compartment_max / t.row.site_width)), devs)
    return {"nmos": " ".join(best["n"]), "pmos": " ".join(best["p"])}


def _chain(pairs, fixed=False, rnd=None):
    rows = {"n": [], "p": []}
    ends = {"n": None, "p": None}            # net of the open diffusion at each row's end
    remaining = list(pairs)

    def fits(pr):
        return all(dev is None or (ends[k] is not None and _orient(dev, ends[k]))
                   for k, dev in zip("np", pr))

    while remaining:
        pick = remaining[0] if fixed else next((pr for pr in remaining if fits(pr)), remaining[0])
        remaining.remove(pick)
        if not fits(pick):                       # both rows restart on a fresh diffusion
            for k in rows:
                if ends[k] is not None:
                    rows[k].append(".")
                    ends[k] = None
            _align(rows)
            flip = rnd is not None and rnd.random() < 0.5
            for k, dev in zip("np", pick):
                start = (dev.d if flip else dev.s) if dev else None
                rows[k].append(start or ".")
                ends[k] = start
        ext = max(_extra(dev) for dev in pick if dev)    # long-L gates: '+' columns each side
        for k, dev in zip("np", pick):
            if dev is None:
                rows[k] += ["."] * (2 * ext + 2)
                ends[k] = None
                continue
            o = _orient(dev, ends[k])
            rows[k] += ["+"] * ext + [dev.name] + ["+"] * ext + [o[1]]
            ends[k] = o[1]
    _align(rows)
    return rows


def _density(rows, sub) -> int:
    """Most nets crossing any column boundary: what the in-cell router must carry."""
    cols = {}
    for k in rows:
        for i, tok in enumerate(rows[k]):
            if tok in sub.nets:
                cols.setdefault(tok, []).append(i)
    for d in sub.devices:
        for i, tok in enumerate(rows["n" if d.kind == "n" else "p"]):
            if tok == d.name:
                cols.setdefault(d.g, []).append(i)
    cut = [0] * (len(rows["n"]) + 1)
    for net, cs in cols.items():
        if net in ("VDD", "VSS") or len(cs) < 2:
            continue
        for c in range(min(cs), max(cs)):
            cut[c] += 1
    return max(cut)


def _extra(dev) -> int:
    """'+' columns on each side of a gate so Cnt.f holds: diffusion Cont pitch 2(k+1) x 0.48
    must reach L + Cnt.a 0.16 + 2 x Cnt.f 0.11."""
    t = template.get()
    need = dev.l + t.rules.cnt_size + 2 * t.rules.cnt_act_gat
    k = 0
    while 2 * (k + 1) * t.row.site_width < need - 1e-9:
        k += 1
    return k


def _align(rows):
    n = max(len(r) for r in rows.values())
    for r in rows.values():
        r += ["."] * (n - len(r))


def _spokes(rows, limit, devs):
    """Turn breaks into ring spokes so no compartment spans more than `limit` columns.  A
    spoke column is '.' in both rows with only diffusion or '.' beside it."""
    n = len(rows["n"])
    last = 0                                   # column of the last ring (0 = left edge)
    while n + 1 - last > limit:
        cand = [i for i in range(min(last + limit - 1, n) - 1, last, -1) if _spoke_ok(rows, i, devs)]
        if not cand:
            raise ValueError("auto placement: no room for a ring spoke; give an order")
        i = cand[0]
        for r in rows.values():
            r[i] = "|"
        last = i + 1


def _spoke_ok(rows, i, devs):
    for r in rows.values():
        if r[i] != ".":
            return False
        for j in (i - 1, i + 1):
            if 0 <= j < len(r) and (r[j] in devs or r[j] in ("+", "-", "|")):
                return False
    return True
