"""Compose built cells into rows (KLayout): tapless cells between taps, and the abutment array.

The abutment array holds every ordered pair of cells side by side (an Eulerian circuit of the
complete directed graph on the cells, so each pair appears once), in four rows:
R0, MX (flipped, sharing the VDD rail with the first), MY and R180 (sharing VSS again).
Tapless cells only ever sit between tie-carrying cells, as the tap policy allows.
"""
from pathlib import Path

import klayout.db as db

from .. import template


def pair_sequence(cells: list[str]) -> list[str]:
    """A cyclic sequence in which every ordered pair (a, b), a == b included, is adjacent once."""
    n = len(cells)
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, path = [0], []
    while stack:            # Hierholzer
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            path.append(stack.pop())
    return [cells[i] for i in path[::-1]]


def segments(seq: list[str], gds_of, length: float) -> list[list[str]]:
    """Cut a pair sequence into pieces about `length` µm long; each piece starts with the cell
    the previous one ended with, so every adjacent pair of seq lies inside one piece."""
    out, cur, w = [], [seq[0]], cell_width(gds_of(seq[0]), seq[0])
    for name in seq[1:]:
        cur.append(name)
        w += cell_width(gds_of(name), name)
        if w >= length:
            out.append(cur)
            cur, w = [name], cell_width(gds_of(name), name)
    if len(cur) > 1:
        out.append(cur)
    return out


def _load(layout, gds: Path, name: str):
    tmp = db.Layout()
    tmp.read(str(gds))
    src = tmp.cell(name)
    if src is None:
        raise ValueError(f"{gds}: no cell {name}")
    dst = layout.cell(name) or layout.create_cell(name)
    dst.copy_tree(src)
    return dst


def compose(rows: list[tuple[list[str], str]], gds_of, top: str, out: Path) -> Path:
    """rows: [(cell names, orientation)] stacked upward; orientation R0, MX, MY or R180.
    Row k occupies [k*H, (k+1)*H]; MX/R180 rows are flipped so neighbours share a rail."""
    return place(rows_at(rows, gds_of), gds_of, top, out)


def rows_at(rows, gds_of, x0=0.0, y0=0.0) -> list[tuple[str, float, float, str]]:
    """Row lists -> (name, x, y of the row's lower edge, orientation) placements."""
    H = template.get().row.height
    out = []
    for k, (names, orient) in enumerate(rows):
        x = x0
        for name in names:
            out.append((name, x, y0 + k * H, orient))
            x += cell_width(gds_of(name), name)
    return out


_widths = {}


def cell_width(gds: Path, name: str) -> float:
    if name not in _widths:
        tmp = db.Layout()
        tmp.read(str(gds))
        _widths[name] = _width(tmp.cell(name), tmp)
    return _widths[name]


def place(placements, gds_of, top: str, out: Path):
    """Instantiate cells at (x, y) with an orientation into one top cell; returns the GDS path."""
    H = template.get().row.height
    layout = db.Layout()
    layout.dbu = 0.001
    topc = layout.create_cell(top)
    cache = {}
    for name, x, y, orient in placements:
        if name not in cache:                # its width once: after an insert into the top cell,
            c = _load(layout, gds_of(name), name)          # a bounding box query updates the
            cache[name] = c, _width(c, layout)             # whole layout (quadratic in placements)
        c, w = cache[name]
        # DCplxTrans(mag, rot, mirror about the x-axis, dx, dy); MY = R180 after MX
        tr = {"R0": db.DCplxTrans(1, 0, False, x, y),
              "MX": db.DCplxTrans(1, 0, True, x, y + H),
              "MY": db.DCplxTrans(1, 180, True, x + w, y),
              "R180": db.DCplxTrans(1, 180, False, x + w, y + H)}[orient]
        topc.insert(db.DCellInstArray(c.cell_index(), tr))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def _width(cell, layout) -> float:
    """Cell width from its prBoundary (189/4), written by Magic from FIXED_BBOX."""
    li = layout.find_layer(189, 4)
    if li is None:
        raise ValueError(f"{cell.name}: no prBoundary layer")
    box = cell.dbbox_per_layer(li)
    if box.empty():
        raise ValueError(f"{cell.name}: empty prBoundary")
    return round(box.width(), 3)
