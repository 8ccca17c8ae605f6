"""Grid router for the wiring inside a cell (negotiated congestion, A* per connection).

Nodes are (layer, column, track): Metal1 and Metal2 run both ways (Metal2 preferably
vertical, horizontal at a higher cost), Via1 joins them at a node.  Cells that allow it
(P.metal3) also route horizontal Metal3, joined to Metal2 by Via2.  Spacing rules become node rules (template [route]):
  * a node carries one net;
  * Metal1 pads (Cont or Via1) of different nets never sit on vertically adjacent nodes;
  * Metal2 of different nets never sits on vertically adjacent nodes of one column;
  * Metal3 of different nets never sits on horizontally adjacent nodes of one track.
Every net's pins must end up connected, or RouteError names the net.
"""
import heapq
import itertools
from collections import defaultdict

from .. import template


class RouteError(RuntimeError):
    pass


def _neighbours(node):
    layer, c, t = node
    if layer == "m1":
        for dc, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            yield ("m1", c + dc, t + dt), "m1"
        yield ("m2", c, t), "via"
    elif layer == "m2":
        for dt in (1, -1):
            yield ("m2", c, t + dt), "m2"
        for dc in (1, -1):
            yield ("m2", c + dc, t), "m2h"
        yield ("m1", c, t), "via"
        yield ("m3", c, t), "via2"
    else:
        for dc in (1, -1):
            yield ("m3", c + dc, t), "m3"
        yield ("m2", c, t), "via2"


def route(P, max_iter: int = 80, verbose: bool = False):
    t = template.get()
    tracks = t.row.tracks
    cost = {"m1": t.route.cost_m1, "m2": t.route.cost_m2, "m2h": t.route.cost_m2h,
            "via": t.route.cost_via, "m3": t.route.cost_m3, "via2": t.route.cost_via2}
    valid = lambda n: (1 <= n[1] <= P.ncols - 1 and 0 <= n[2] <= tracks and n not in P.blocked
                       and (n[0] == "m1" or 1 <= n[2] <= tracks - 1)
                       and (n[0] != "m3" or P.metal3))
    nets = sorted((n for n, g in P.pins.items() if len(g) > 1),
                  key=lambda n: _bbox(P.pins[n]))
    hist = defaultdict(float)
    usage = {}                       # net -> (nodes, edges)
    occ = defaultdict(set)           # node -> nets using it
    vias = defaultdict(set)          # (c, t) -> nets with a via there
    m2occ = defaultdict(set)         # (c, t) -> nets on metal2

    def add(net, nodes, edges, sign):
        for n in nodes:
            (occ[n].add if sign > 0 else occ[n].discard)(net)
            if n[0] == "m2":
                (m2occ[n[1:]].add if sign > 0 else m2occ[n[1:]].discard)(net)
        for a, b in edges:
            if {a[0], b[0]} == {"m1", "m2"}:
                (vias[a[1:]].add if sign > 0 else vias[a[1:]].discard)(net)

    def step_cost(net, a, b, kind, pres):
        if P.fixed.get(b, net) != net:
            return None
        c = cost[kind] * (1 + hist[b])
        others = len(occ[b] - {net})
        c += pres * others * 4
        if kind == "via":
            ct = b[1:]
            for dt in (1, -1):
                nb = (ct[0], ct[1] + dt)
                if P.pads.get(("m1",) + nb, net) != net:
                    return None
                if vias[nb] - {net}:
                    c += pres * 4 * (1 + hist[("m1",) + nb])
        if b[0] == "m2":
            for dt in (1, -1):
                if m2occ[(b[1], b[2] + dt)] - {net}:
                    c += pres * 4 * (1 + hist[b])
        if b[0] == "m3":
            for dc in (1, -1):
                if occ[("m3", b[1] + dc, b[2])] - {net}:
                    c += pres * 4 * (1 + hist[b])
        return c

    def connect(net, pres):
        groups = [set(g) for g in P.pins[net]]
        tree_nodes = set(groups[0])
        tree_edges = set()
        rest = groups[1:]
        while rest:
            targets = set().union(*rest)
            path = _astar(net, tree_nodes, targets, valid, step_cost, pres)
            if path is None:
                raise RouteError(f"{P.name}: net {net} cannot be routed")
            end = path[-1]
            for a, b in zip(path, path[1:]):
                tree_edges.add((a, b))
            tree_nodes |= set(path)
            hit = [g for g in rest if end in g]
            for g in hit:
                tree_nodes |= g
                rest.remove(g)
        return tree_nodes, tree_edges

    todo = list(nets)
    for it in range(max_iter):
        pres = min(0.5 * (1.6 ** it), 1e4)
        for net in todo:
            if net in usage:
                add(net, *usage[net], -1)
            usage[net] = connect(net, pres)
            add(net, *usage[net], +1)
        bad = _conflicts(P, usage, occ, vias, m2occ)
        if verbose:
            print(f"  {P.name} pass {it}: {len(todo)} nets routed, {len(bad)} conflict nodes", flush=True)
        if not bad:
            return _finish(P, usage)
        for n in bad:
            hist[n] += 1.0
        # next pass: only the nets that touch a conflict (and their neighbours' nodes)
        near = {(l, c, t + dt) for (l, c, t) in bad for dt in (-1, 0, 1)}
        touched = {net for net in nets if usage[net][0] & near or
                   any((("m1",) + e[0][1:]) in near for e in usage[net][1]
                       if {e[0][0], e[1][0]} == {"m1", "m2"})}
        todo = [net for net in nets if net in touched] or list(nets)
    detail = [(n, sorted(occ.get(n, set())), sorted(vias.get(n[1:], set())), P.fixed.get(n),
               P.pads.get(n)) for n in sorted(bad)[:6]]
    raise RouteError(f"{P.name}: routing did not converge after {max_iter} passes; "
                     f"conflicts (node, nets, vias, fixed, pad): {detail}")


def _bbox(groups):
    xs = [n[1] for g in groups for n in g]
    ts = [n[2] for g in groups for n in g]
    return (max(xs) - min(xs)) + (max(ts) - min(ts))


def _astar(net, sources, targets, valid, step_cost, pres):
    tc = [n[1] for n in targets]
    tt = [n[2] for n in targets]
    cmin, cmax, tmin, tmax = min(tc), max(tc), min(tt), max(tt)

    def h(n):
        dc = max(cmin - n[1], 0, n[1] - cmax)
        dt = max(tmin - n[2], 0, n[2] - tmax)
        return dc + dt

    cnt = itertools.count()
    best = {}
    prev = {}
    heap = []
    for s in sorted(sources):       # sorted: set order follows the string hash seed
        best[s] = 0.0
        heapq.heappush(heap, (h(s), next(cnt), s))
    while heap:
        f, _, n = heapq.heappop(heap)
        g = best[n]
        if f - h(n) > g + 1e-9:
            continue
        if n in targets:
            path = [n]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        for m, kind in _neighbours(n):
            if not valid(m):
                continue
            c = step_cost(net, n, m, kind, pres)
            if c is None:
                continue
            ng = g + c
            if ng < best.get(m, float("inf")) - 1e-9:
                best[m] = ng
                prev[m] = n
                heapq.heappush(heap, (ng + h(m), next(cnt), m))
    return None


def _conflicts(P, usage, occ, vias, m2occ):
    bad = set()
    for n, nets in occ.items():
        owner = P.fixed.get(n)
        if len(nets | ({owner} if owner else set())) > 1:
            bad.add(n)
    pads = defaultdict(set)
    for (c, t), nets in vias.items():
        pads[(c, t)] |= nets
    for n, net in P.pads.items():
        pads[n[1:]].add(net)
    for (c, t), nets in pads.items():
        other = pads.get((c, t + 1), set())
        if other and len(nets | other) > 1:
            bad.add(("m1", c, t))
            bad.add(("m1", c, t + 1))
    for (c, t), nets in m2occ.items():
        other = m2occ.get((c, t + 1), set())
        if nets and other and len(nets | other) > 1:
            bad.add(("m2", c, t))
            bad.add(("m2", c, t + 1))
    for (layer, c, t), nets in list(occ.items()):
        other = occ.get(("m3", c + 1, t), set())
        if layer == "m3" and nets and other and len(nets | other) > 1:
            bad.add(("m3", c, t))
            bad.add(("m3", c + 1, t))
    return bad


def _finish(P, usage):
    """Close same-net gaps between vertically adjacent nodes (no notch below M1.b / M2.b)."""
    out = {}
    for net, (nodes, edges) in usage.items():
        edges = set(edges)
        for n in nodes:
            if n[0] == "m3":
                continue
            up = (n[0], n[1], n[2] + 1)
            if up in nodes and (n, up) not in edges and (up, n) not in edges:
                edges.add((n, up))
        out[net] = (nodes, edges)
    # pins with a single group (already connected) still need their nodes for labels
    for net, groups in P.pins.items():
        if net not in out:
            out[net] = (set().union(*groups), set())
    return out
