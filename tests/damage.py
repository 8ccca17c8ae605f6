"""Planted faults for CI (SPEC, CI check 7): damaged COPIES of built cells, written where
the caller says (the tests: their own tmp_path), never over build/cells or committed files.
The normal checks must catch each:

    spacing(...)      a Metal1 or Activ shape grown to 0.10 µm of its neighbour -> kit DRC
    drop_contact(...) every Cont of one gate's poly contact removed            -> kit LVS
    swap_labels(...)  two input pin labels exchanged                           -> kit LVS
    cut_inner(...)    a Metal1 wire of an unlabelled (inner) net cut           -> kit LVS
    shift_lef_pin(...) one PIN RECT of a LEF copy moved by 1 µm                -> pins.check
    damage_liberty(...) one arc's cell_rise/cell_fall tables halved            -> independent Liberty check
"""
import re
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, TEXT1 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (8, 25)
GAP = 100                # dbu: 0.10 µm, below M1.b 0.18 and Act.b 0.21


def load(gds: Path):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def save(layout: db.Layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def _top(layout):
    (top,) = layout.top_cells()
    return top


# --- spacing cut --------------------------------------------------------------------------

def spacing(layout: db.Layout, layer=METAL1, gap=GAP) -> db.Box:
    """Grow the shape on `layer` nearest to a neighbour toward it until `gap` dbu remain.
    Adds a bump (the facing part of the two edges, at most 0.30 µm long) and returns it."""
    top = _top(layout)
    li = layout.layer(*layer)
    reg = db.Region(top.begin_shapes_rec(li)).merged()
    pairs = [p for p in reg.space_check(2000, False, db.Metrics.Projection).each()
             if p.distance() > gap and (p.first.dx() == 0 or p.first.dy() == 0)]
    if not pairs:
        raise ValueError(f"no facing {layer} edges to bring closer")
    p = min(pairs, key=lambda q: q.distance())
    a, b = p.first, p.second
    if a.dy() == 0:                              # horizontal edges facing in y
        lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        mid, half = (lo + hi) // 2, min(hi - lo, 300) // 2
        ya, yb = a.p1.y, b.p1.y
        yend = yb - gap if yb > ya else yb + gap
        bump = db.Box(mid - half, min(ya, yend), mid + half, max(ya, yend))
    else:                                        # vertical edges facing in x
        lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        mid, half = (lo + hi) // 2, min(hi - lo, 300) // 2
        xa, xb = a.p1.x, b.p1.x
        xend = xb - gap if xb > xa else xb + gap
        bump = db.Box(min(xa, xend), mid - half, max(xa, xend), mid + half)
    top.shapes(li).insert(bump)
    return bump


def lone_strip(layout: db.Layout, layer, width: int, length: int = 2000, gap: int = 3000) -> db.Box:
    """A strip `width` x `length` dbu on `layer`, alone, `gap` dbu right of the cell's bounding
    box (beyond every spacing rule of the cell's shapes): a width rule judges it by itself."""
    top = _top(layout)
    bb = top.bbox()
    box = db.Box(bb.right + gap, bb.bottom + gap // 3, bb.right + gap + width, bb.bottom + gap // 3 + length)
    top.shapes(layout.layer(*layer)).insert(box)
    return box


# --- LVS damages --------------------------------------------------------------------------

def drop_contact(layout: db.Layout, nth: int = 0) -> int:
    """Remove every Cont on the nth GatPoly shape that has any: that gate's only contact.
    Returns the number of Cont squares removed."""
    top = _top(layout)
    cont = top.shapes(layout.layer(*CONT))
    polys = [p for p in db.Region(top.shapes(layout.layer(*GATPOLY))).merged().each()]
    contacted = [p for p in polys if any(db.Region(s.polygon).interacting(db.Region(p)).count()
                                         for s in cont.each())]
    target = db.Region(contacted[nth])
    doomed = [s for s in cont.each() if not db.Region(s.polygon).interacting(target).is_empty()]
    for s in doomed:
        cont.erase(s)
    return len(doomed)


def swap_labels(layout: db.Layout, a: str, b: str):
    """Exchange the pin texts a and b (Magic writes them on 8/25)."""
    top = _top(layout)
    texts = {s.text_string: s for s in top.shapes(layout.layer(*TEXT1)).each() if s.is_text()}
    if a not in texts or b not in texts:
        raise ValueError(f"labels {a}, {b} not both in {top.name}")
    ta, tb = texts[a], texts[b]
    ta.text_string, tb.text_string = b, a


def _nets(layout: db.Layout):
    """LayoutToNetlist over Cont - Metal1 - Via1 - Metal2 with the 8/25 labels."""
    top = _top(layout)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    ly = {k: l2n.make_layer(layout.layer(*v), k)
          for k, v in (("cont", CONT), ("m1", METAL1), ("via1", VIA1), ("m2", METAL2))}
    txt = l2n.make_text_layer(layout.layer(*TEXT1), "txt")
    for a, b in (("cont", "cont"), ("m1", "m1"), ("via1", "via1"), ("m2", "m2"),
                 ("cont", "m1"), ("m1", "via1"), ("via1", "m2")):
        l2n.connect(ly[a], ly[b])
    l2n.connect(ly["m1"], txt)
    l2n.extract_netlist()
    return l2n, ly, l2n.netlist().circuit_by_name(top.name)


def cut_inner(layout: db.Layout, width: int = 200) -> db.Box:
    """Cut a Metal1 wire of an unlabelled net with a `width` dbu gap so that the net's Conts
    fall into two nets.  Returns the removed box."""
    top = _top(layout)
    l2n, ly, circuit = _nets(layout)
    m1 = top.shapes(layout.layer(*METAL1))
    for net in circuit.each_net():
        if net.name:
            continue
        conts = l2n.shapes_of_net(net, ly["cont"], True)
        for piece in l2n.shapes_of_net(net, ly["m1"], True).each():
            bb = piece.bbox()
            w, h = bb.width(), bb.height()
            if min(w, h) > 200 or max(w, h) < 3 * width:
                continue                         # only thin, long wire pieces
            c = bb.center()
            cut = (db.Box(bb.left - 10, c.y - width // 2, bb.right + 10, c.y + width // 2) if h > w
                   else db.Box(c.x - width // 2, bb.bottom - 10, c.x + width // 2, bb.top + 10))
            trial = db.Layout()
            trial.dbu = layout.dbu
            tt = trial.create_cell(top.name)
            tt.copy_tree(top)
            tm1 = tt.shapes(trial.layer(*METAL1))
            kept = db.Region(tm1) - db.Region(cut)
            tm1.clear()
            tm1.insert(kept)
            l2, ly2, c2 = _nets(trial)
            split = [n for n in c2.each_net()
                     if not (l2.shapes_of_net(n, ly2["cont"], True) & conts).is_empty()]
            if len(split) >= 2:                  # the Conts of the net are now on two nets
                kept_m1 = db.Region(m1) - db.Region(cut)
                m1.clear()
                m1.insert(kept_m1)
                return cut
    raise ValueError(f"{top.name}: no inner Metal1 wire whose cut splits its net")


# --- LEF and Liberty ----------------------------------------------------------------------

def shift_lef_pin(lef_text: str, pin: str, layer: str = "Metal1", dx: float = 1.0) -> tuple[str, str]:
    """Move the first RECT of `pin` on `layer` by dx µm; returns (new text, the moved RECT line)."""
    m = re.search(rf"^\s*PIN {re.escape(pin)}\s*$.*?^\s*END {re.escape(pin)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise ValueError(f"no PIN {pin}")
    block = m.group(0)
    lm = re.search(rf"LAYER {layer}\s*;\s*\n\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)
    if not lm:
        raise ValueError(f"PIN {pin} has no RECT on {layer}")
    x1, y1, x2, y2 = (float(v) for v in lm.groups())
    new = f"RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;"
    old = lm.group(0)[lm.group(0).index("RECT"):]
    block2 = block[:lm.start()] + lm.group(0).replace(old, new) + block[lm.end():]
    return lef_text[:m.start()] + block2 + lef_text[m.end():], new


def _group(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """Span (from `head`, through its matching brace) of the first group matching regex head."""
    m = re.compile(head).search(text, start, len(text) if end is None else end)
    if not m:
        raise ValueError(f"no group {head!r}")
    i, depth = text.index("{", m.end() - 1), 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return m.start(), j + 1
    raise ValueError(f"unbalanced braces after {head!r}")


def damage_liberty(lib_text: str, cell: str, arc: str) -> str:
    """Halve the cell_rise and cell_fall tables of one arc "RELATED->PIN" (e.g. "A->Y") of one
    cell; the independent Liberty check (prawl/verify/libcheck) must then fail it."""
    related, pin = (s.strip() for s in arc.split("->"))
    c0, c1 = _group(lib_text, rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{')
    p0, p1 = _group(lib_text, rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{', c0, c1)
    pos, hit = p0, None
    while hit is None:
        t0, t1 = _group(lib_text, r"\btiming\s*\(\s*\)\s*\{", pos, p1)
        if re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', lib_text[t0:t1]):
            hit = (t0, t1)
        pos = t1
    t0, t1 = hit
    body = lib_text[t0:t1]
    for table in ("cell_rise", "cell_fall"):
        g0, g1 = _group(body, rf"\b{table}\s*\([^)]*\)\s*\{{")
        v0, v1 = _values(body, g0, g1)
        halved = re.sub(r"-?\d+(\.\d*)?([eE][-+]?\d+)?",
                        lambda n: f"{float(n.group(0)) / 2:.6g}", body[v0:v1])
        body = body[:v0] + halved + body[v1:]
    return lib_text[:t0] + body + lib_text[t1:]


def _values(body: str, g0: int, g1: int) -> tuple[int, int]:
    """Span of the argument list of values(...) inside body[g0:g1]."""
    m = re.compile(r"\bvalues\s*\(").search(body, g0, g1)
    if not m:
        raise ValueError("table without values")
    return m.end(), body.index(")", m.end())


# --- one DRC run for many copies ----------------------------------------------------------

def gallery(items: dict[str, db.Layout], out: Path, top: str = "DAMAGE_GALLERY", space: int = 20000):
    """Place the single-cell layouts side by side, `space` dbu apart (beyond every rule's reach,
    LU.a 20 µm), in one GDS, each as its own cell named by its key."""
    g = db.Layout()
    g.dbu = 0.001
    gt = g.create_cell(top)
    x = 0
    for name, layout in items.items():
        c = g.create_cell(name)
        c.copy_tree(_top(layout))
        bb = c.bbox()
        gt.insert(db.CellInstArray(c.cell_index(), db.Trans(x - bb.left, 0)))
        x += bb.width() + space
    return save(g, out)


def charge(items) -> dict[str, dict[str, int]]:
    """Violations per rule per cell from the (rule, cell, x, y) items of a kit DRC run
    (drc.run_items).  The kit deck runs in deep mode: each marker belongs to a cell, so items
    are charged by cell name (each gallery item is its own cell), not by position."""
    per = {}
    for rule, cell, _, _ in items:
        per.setdefault(cell, {})
        per[cell][rule] = per[cell].get(rule, 0) + 1
    return per
