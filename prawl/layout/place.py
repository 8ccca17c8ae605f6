"""Placement recipe -> device columns, Activ/GatPoly/Cont shapes and router pins.

A recipe (cells/<NAME>/cell.toml, [layout]) gives two rows of column tokens, one token per
0.48 µm column, left to right; the rows are padded to equal length with '.':
    net      contacted diffusion column on that net (Cont + Metal1 strip)
    -        uncontacted diffusion shared by two devices (series stack)
    MN1      gate column of device MN1 (from the CDL; NMOS row or PMOS row as its model says)
    +        extra gate column of a long-L device, placed symmetrically: '+ MN1 +'
    .        empty column
    |        internal guard-ring spoke (both rows, same column): splits a wide cell
Example: nmos = "VSS MN1 Y", pmos = "VDD MP1 Y".
"""
from dataclasses import dataclass, field

from .. import template
from ..cdl import Subckt


class RecipeError(ValueError):
    pass


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def norm(self):
        return Rect(self.layer, *(round(v, 4) for v in (self.x1, self.y1, self.x2, self.y2)))


@dataclass
class Placement:
    name: str
    ncols: int                                 # columns 0..ncols; 0 and ncols are the edge rings
    width: float
    rings: list[int]                           # ring columns (edges and spokes)
    rects: list[Rect] = field(default_factory=list)
    pins: dict[str, list[set]] = field(default_factory=dict)   # net -> list of node sets
    fixed: dict = field(default_factory=dict)  # node -> net (pin and obstacle nodes)
    pads: dict = field(default_factory=dict)   # M1 node -> net, nodes carrying a Cont pad
    padw: dict = field(default_factory=dict)   # M1 node -> Metal1 width of its Cont pad
    blocked: set = field(default_factory=set)  # nodes nobody may use
    col_x: dict = field(default_factory=dict)  # column -> x of its diffusion Cont
    metal3: bool = False                       # the router may use Metal3 (recipe: metal3 = true)


def _tokens(s: str) -> list[str]:
    return s.split()


def place(name: str, sub: Subckt, layout: dict, where: str) -> Placement:
    t = template.get()
    R, row = t.rules, t.row
    rows = {k: _tokens(layout.get(k, "")) for k in ("nmos", "pmos")}
    n = max(len(rows["nmos"]), len(rows["pmos"]))
    for k in rows:
        rows[k] += ["."] * (n - len(rows[k]))
    ncols = n + 1
    pitch = row.site_width
    width = round(ncols * pitch, 4)
    spokes = [i + 1 for i, (a, b) in enumerate(zip(rows["nmos"], rows["pmos"])) if "|" in (a, b)]
    for c in spokes:
        if rows["nmos"][c - 1] != "|" or rows["pmos"][c - 1] != "|":
            raise RecipeError(f"{where}: ring spoke '|' at column {c} must be in both rows")
    rings = [0] + spokes + [ncols]
    seg_starts = [0] + spokes
    for a, b in zip(rings, rings[1:]):
        if (b - a) * pitch > t.tap.compartment_max + 1e-6:
            raise RecipeError(f"{where}: columns {a}..{b} span {(b-a)*pitch:.2f} µm without a ring "
                              f"spoke (max {t.tap.compartment_max}, LU.d1): add a '|' column")
    P = Placement(name, ncols, width, rings, metal3=bool(layout.get("metal3", False)))
    seen = set()
    devs = {d.name: d for d in sub.devices}
    half = t.ring.width / 2
    cnt = R.cnt_size / 2
    act_ext = cnt + R.cnt_act_enc         # Activ beyond a diffusion Cont centre
    pm = row.m1_pitch

    def ty(track):
        return track * pm

    for kind, toks in (("n", rows["nmos"]), ("p", rows["pmos"])):
        rowname = "nmos" if kind == "n" else "pmos"
        geo = getattr(t, rowname)
        # column x of diffusion contacts (shifted away from an adjacent ring)
        for i, tok in enumerate(toks):
            c = i + 1
            x = c * pitch
            if c - 1 in rings:
                x += t.ring.edge_shift
            if c + 1 in rings:
                x -= t.ring.edge_shift
            P.col_x[c] = x
        i = 0
        col_height = {}                    # diffusion column -> max W of its devices
        col_net = {}                       # diffusion column -> net
        col_devs = {}                      # diffusion column -> devices touching it
        dev_cols = []
        while i < n:
            tok = toks[i]
            c = i + 1
            if tok not in devs:
                if tok not in (".", "|", "-", "+") and tok not in sub.nets:
                    raise RecipeError(f"{where}: {rowname} token '{tok}' is neither a device nor a "
                                      f"net of {sub.path.name}")
                i += 1
                continue
            if tok in devs:
                d = devs[tok]
                if d.kind != kind:
                    raise RecipeError(f"{where}: {tok} is a {d.model} but sits in the {rowname} row")
                if tok in seen:
                    raise RecipeError(f"{where}: device {tok} placed twice")
                seen.add(tok)
                # extent of the gate: '+' tokens symmetric around the name
                k = 0
                while i - k - 1 >= 0 and toks[i - k - 1] == "+" and i + k + 1 < n and toks[i + k + 1] == "+":
                    k += 1
                lc, rc = c - k - 1, c + k + 1         # diffusion columns on both sides
                if lc < 1 or rc > n or any(toks[x - 1] in (".", "|", "+") or toks[x - 1] in devs
                                           for x in (lc, rc)):
                    raise RecipeError(f"{where}: device {tok} needs a diffusion column on both sides")
                lx, rx = P.col_x[lc], P.col_x[rc]
                gx = c * pitch                    # a ring beside a column shifts it, not the gate
                space = min(gx - d.l / 2 - (lx + cnt), rx - cnt - (gx + d.l / 2))
                if space < R.cnt_act_gat - 1e-6:
                    raise RecipeError(f"{where}: {tok} L={d.l} does not fit between columns {lc} and "
                                      f"{rc} (Cnt.f {R.cnt_act_gat}); write it as '+ {tok} +'")
                lmin = R.lmin_nmos if kind == "n" else R.lmin_pmos
                if d.l < lmin - 1e-6:
                    raise RecipeError(f"{sub.path}: {tok} L={d.l} below the minimum {lmin} (Gat.a3/a4)")
                if not geo.w_min - 1e-6 <= d.w <= geo.w_max + 1e-6:
                    raise RecipeError(f"{sub.path}: {tok} W={d.w} outside {geo.w_min}..{geo.w_max} "
                                      f"(row template); split it into parallel fingers")
                for dc in (lc, rc):
                    col_height[dc] = max(col_height.get(dc, 0), d.w)
                    if toks[dc - 1] != "-":
                        col_net[dc] = toks[dc - 1]
                    col_devs.setdefault(dc, []).append(d)
                dev_cols.append((d, lc, rc))
                # Activ of the device: from its left to its right diffusion column
                if kind == "n":
                    y1, y2 = geo.active_top - d.w, geo.active_top
                else:
                    y1, y2 = geo.active_bottom, geo.active_bottom + d.w
                layer = "hvndiff" if kind == "n" else "hvpdiff"
                P.rects.append(Rect(layer, lx - act_ext, y1, rx + act_ext, y2))
                gy = geo.gate_track * pm
                if kind == "n":
                    py1, py2 = y1 - R.gat_endcap, gy + cnt + R.cnt_gat_enc
                else:
                    py1, py2 = gy - cnt - R.cnt_gat_enc, y2 + R.gat_endcap
                P.rects.append(Rect("poly", gx - d.l / 2, py1, gx + d.l / 2, py2))
                P.rects.append(Rect("pc", gx - cnt, gy - cnt, gx + cnt, gy + cnt))
                pad = t.route.cont_pad / 2
                P.rects.append(Rect("m1", gx - pad, gy - pad, gx + pad, gy + pad))
                node = ("m1", c, geo.gate_track)
                _own(P, node, d.g, where)
                P.pads[node] = d.g
                P.padw[node] = t.route.cont_pad
                P.pins.setdefault(d.g, []).append({node})
                i += k + 1
                continue
            i += 1   # net tokens are handled with their devices below
        for dc, ds in col_devs.items():
            if dc not in col_net:                      # '-': the net both devices share
                common = set.intersection(*({x.d, x.s} for x in ds))
                if len(ds) != 2 or len(common) != 1:
                    raise RecipeError(f"{where}: shared diffusion '-' at column {dc} must join two "
                                      f"devices on one common net ({', '.join(x.name for x in ds)})")
                col_net[dc] = common.pop()
        for d, lc, rc in dev_cols:
            if {col_net[lc], col_net[rc]} != {d.d, d.s}:
                raise RecipeError(f"{where}: {d.name} has source/drain {d.s}/{d.d} in the CDL but "
                                  f"columns {lc}/{rc} carry {col_net[lc]}/{col_net[rc]}")
        # contacted diffusion columns: Cont on every track inside the column's Activ
        for i, tok in enumerate(toks):
            c = i + 1
            if tok in (".", "|", "+", "-") or tok in devs:
                continue
            if c not in col_height:
                raise RecipeError(f"{where}: {rowname} diffusion '{tok}' at column {c} touches no device")
            w = col_height[c]
            if kind == "n":
                lo, hi = geo.active_top - w, geo.active_top
                tracks = [tr for tr in range(1, geo.gate_track) if ty(tr) - act_ext >= lo - 1e-6]
            else:
                lo, hi = geo.active_bottom, geo.active_bottom + w
                tracks = [tr for tr in range(geo.gate_track + 1, row.tracks)
                          if ty(tr) + act_ext <= hi + 1e-6]
            if not tracks:
                raise RecipeError(f"{where}: no Cont fits at column {c} (W {w})")
            x = P.col_x[c]
            ctype = "hvndc" if kind == "n" else "hvpdc"
            for tr in tracks:
                P.rects.append(Rect(ctype, x - cnt, ty(tr) - cnt, x + cnt, ty(tr) + cnt))
            pad = t.route.cont_pad / 2
            ylo, yhi = ty(min(tracks)) - pad, ty(max(tracks)) + pad
            nodes = {("m1", c, tr) for tr in tracks}
            rail = None
            if tok == "VSS" and kind == "n":
                rail, ylo = 0, 0.0
                nodes |= {("m1", c, tr) for tr in range(0, min(tracks))}
            if tok == "VDD" and kind == "p":
                rail, yhi = row.tracks, row.height
                nodes |= {("m1", c, tr) for tr in range(max(tracks) + 1, row.tracks + 1)}
            P.rects.append(Rect("m1", x - R.m1_width / 2, ylo, x + R.m1_width / 2, yhi))
            for nd in nodes:
                _own(P, nd, tok, where)
            for tr in tracks:
                P.pads[("m1", c, tr)] = tok
            P.pins.setdefault(tok, []).append(nodes)
    missing = set(devs) - seen
    if missing:
        raise RecipeError(f"{where}: CDL devices not placed: {', '.join(sorted(missing))}")
    _rings(P, t, ties=layout.get("ties", True), solid=layout.get("solid", False))
    return P


def _own(P, node, net, where):
    if P.fixed.get(node, net) != net:
        raise RecipeError(f"{where}: node {node} claimed by {P.fixed[node]} and {net}")
    P.fixed[node] = net


def _rings(P: Placement, t, ties: bool = True, solid: bool = False):
    """Guard rings, rails, edge fingers, NWell; rails are pins; ring columns are obstacles.
    ties=False leaves out every tie Cont (tapless filler); solid=True fills the whole cell with
    tie Activ (a one-site cell is too narrow for a ring hole, Act.b)."""
    R, row, ring = t.rules, t.row, t.ring
    H, W, half, pm = row.height, P.width, ring.width / 2, row.m1_pitch
    cnt = R.cnt_size / 2
    # p+ ring (VSS) around the NMOS, n+ ring (VDD) around the PMOS
    P.rects += [Rect("hvpsd", -half, -half, W + half, half),
                Rect("hvpsd", -half, ring.p_inner[0], W + half, ring.p_inner[1]),
                Rect("hvnsd", -half, ring.n_inner[0], W + half, ring.n_inner[1]),
                Rect("hvnsd", -half, H - half, W + half, H + half)]
    for c in P.rings:
        x = c * row.site_width
        P.rects += [Rect("hvpsd", x - half, -half, x + half, ring.p_inner[1]),
                    Rect("hvnsd", x - half, ring.n_inner[0], x + half, H + half)]
    if solid:
        P.rects += [Rect("hvpsd", -half, -half, W + half, ring.p_inner[1]),
                    Rect("hvnsd", -half, ring.n_inner[0], W + half, H + half)]
    P.rects.append(Rect("nwell", -ring.nwell_overhang, ring.nwell_y,
                        W + ring.nwell_overhang, H + ring.nwell_overhang))
    # rails with tie Cont every other column
    rw = row.rail_width / 2
    P.rects += [Rect("m1", 0, -rw, W, rw), Rect("m1", 0, H - rw, W, H + rw)]
    for c in range(0, P.ncols + 1) if ties else ():
        x = c * row.site_width
        P.rects += [Rect("hvpsc", x - cnt, -cnt, x + cnt, cnt),
                    Rect("hvnsc", x - cnt, H - cnt, x + cnt, H + cnt)]
    # fingers: tie Cont up the ring sides, Metal1 to the rail
    pad = t.route.cont_pad / 2
    for c in P.rings if ties else ():
        x = c * row.site_width
        for tr in range(1, ring.finger_top_track + 1):
            P.rects.append(Rect("hvpsc", x - cnt, tr * pm - cnt, x + cnt, tr * pm + cnt))
        for tr in range(ring.finger_bottom_track, row.tracks):
            P.rects.append(Rect("hvnsc", x - cnt, tr * pm - cnt, x + cnt, tr * pm + cnt))
        P.rects += [Rect("m1", x - R.m1_width / 2, -rw, x + R.m1_width / 2, ring.finger_top_track * pm + pad),
                    Rect("m1", x - R.m1_width / 2, ring.finger_bottom_track * pm - pad, x + R.m1_width / 2, H + rw)]
    # rail nodes are pins of VSS / VDD; ring columns and the edges are obstacles
    for c in range(0, P.ncols + 1):
        for layer in ("m1", "m2"):
            P.blocked.add((layer, c, 0))
            P.blocked.add((layer, c, row.tracks))
    for c in P.rings:                 # cell edges: shared with the neighbour, no wiring at all;
        for tr in range(0, row.tracks + 1):   # spokes: Metal1 fingers below/above the channel
            if c in (0, P.ncols):
                P.blocked.add(("m2", c, tr))
            if c in (0, P.ncols) or tr <= ring.finger_top_track or tr >= ring.finger_bottom_track:
                P.blocked.add(("m1", c, tr))
    for c in range(1, P.ncols):       # rails: no Via1 pad on track 1 or on the last track
        P.pads[("m1", c, 0)] = "VSS"
        P.pads[("m1", c, row.tracks)] = "VDD"
    for c in P.rings:                 # finger ends: no Via1 pad of another net on the next track
        P.pads[("m1", c, ring.finger_top_track)] = "VSS"
        P.pads[("m1", c, ring.finger_bottom_track)] = "VDD"
    vss = {("m1", c, 0) for c in range(1, P.ncols)}
    vdd = {("m1", c, row.tracks) for c in range(1, P.ncols)}
    for nd in vss:
        P.blocked.discard(nd)
        P.fixed[nd] = "VSS"
    for nd in vdd:
        P.blocked.discard(nd)
        P.fixed[nd] = "VDD"
    P.pins.setdefault("VSS", []).append(vss)
    P.pins.setdefault("VDD", []).append(vdd)
    # merge pin groups that share nodes (e.g. VSS strips that reach the rail)
    for net, groups in P.pins.items():
        merged = []
        for g in groups:
            g = set(g)
            for m in [m for m in merged if m & g]:
                merged.remove(m)
                g |= m
            merged.append(g)
        P.pins[net] = merged
