"""LEF pins against the layout: every PIN shape on Metal1/Metal2 in a cell's LEF must lie
entirely on metal of the same net in the cell's GDS.

Nets come from the GDS itself (KLayout LayoutToNetlist through Metal1 - Via1 - Metal2 - Via2 - Metal3), named
by the pin labels Magic writes (text on 8/25, 10/25; pin shapes 8/2, 10/2 join the metal too).

    python -m prawl.verify.pins [CELL ...]      # cells built under build/cells/
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LEF layer -> GDS (layer, datatype) of drawing, pin shape and pin text
LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}
VIA1 = (19, 0)
VIA2, METAL3 = (29, 0), (30, 0)      # kit GDS layers Via2, Metal3


@dataclass
class Problem:
    cell: str
    pin: str
    layer: str
    rect: tuple          # LEF coordinates, µm
    why: str

    def __str__(self):
        r = " ".join(f"{v:.3f}" for v in self.rect)
        return f"{self.cell} pin {self.pin} {self.layer} RECT {r}: {self.why}"


def lef_pins(text: str) -> dict[str, list[tuple[str, tuple]]]:
    """PIN name -> [(layer, (x1, y1, x2, y2) or polygon points)] of every PORT shape."""
    pins, pin, layer = {}, None, None
    for stmt in re.split(r";|\n", text):
        tok = stmt.split()
        if not tok:
            continue
        if tok[0] == "PIN" and len(tok) > 1:
            pin, layer = tok[1], None
            pins.setdefault(pin, [])
        elif tok[0] == "END" and pin is not None and tok[1:2] == [pin]:
            pin = None
        elif pin is None:
            continue
        elif tok[0] == "LAYER":
            layer = tok[1]
        elif tok[0] in ("RECT", "POLYGON"):
            nums = tuple(float(v) for v in tok[1:] if v != "MASK")
            pins[pin].append((layer, nums))
    return pins


def nets(gds: Path, top: str):
    """Per net name: {LEF layer: Region (dbu)} from KLayout connectivity of the GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    via = l2n.make_layer(layout.layer(*VIA1), "via1")
    l2n.connect(via)
    metal = {}
    for name, (draw, pin, text) in LAYERS.items():
        m = l2n.make_layer(layout.layer(*draw), name)
        p = l2n.make_layer(layout.layer(*pin), name + "_pin")
        t = l2n.make_text_layer(layout.layer(*text), name + "_text")
        for a, b in ((m, m), (p, p), (m, p), (m, t), (p, t), (m, via)):
            l2n.connect(a, b)
        metal[name] = m
    # Via2 / Metal3 (TIMBER cells route on Metal3 too): connectivity only, pins are not there
    via2 = l2n.make_layer(layout.layer(*VIA2), "via2")
    m3 = l2n.make_layer(layout.layer(*METAL3), "Metal3")
    for a, b in ((via2, via2), (m3, m3), (metal["Metal2"], via2), (via2, m3)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top)
    out = {}
    for net in circuit.each_net():
        regions = {k: l2n.shapes_of_net(net, r, True) for k, r in metal.items()}
        for name in (net.name or "").split(","):      # one net with two names: a short
            if name:
                out.setdefault(name, []).append(regions)
    return out, layout.dbu


def check(gds: Path, lef: Path, top: str) -> list[Problem]:
    """Problems of one cell; empty when every LEF pin shape sits on its own net's metal."""
    found, dbu = nets(gds, top)
    problems = []
    for pin, shapes in lef_pins(Path(lef).read_text()).items():
        mine = found.get(pin, [])
        if len(mine) > 1:
            problems.append(Problem(top, pin, "-", (), f"{len(mine)} separate nets labelled {pin}"))
        for layer, nums in shapes:
            if layer not in LAYERS:
                continue
            pts = [db.Point(round(x / dbu), round(y / dbu)) for x, y in zip(nums[::2], nums[1::2])]
            shape = db.Region(db.Box(*pts) if len(pts) == 2 else db.Polygon(pts))
            rect = nums
            if not mine:
                problems.append(Problem(top, pin, layer, rect, "no net of that name in the GDS"))
                continue
            off = shape - mine[0][layer]
            if not off.is_empty():
                problems.append(Problem(top, pin, layer, rect,
                                        f"{off.area() * dbu * dbu:.4f} µm² not on {pin} metal"))
    if not any(layer in LAYERS for s in lef_pins(Path(lef).read_text()).values() for layer, _ in s):
        problems.append(Problem(top, "-", "-", (), "LEF has no Metal1/Metal2 pin shape"))
    return problems


def check_built(name: str, build: Path | None = None, lef: Path | None = None) -> list[Problem]:
    from .. import BUILD
    d = (build or BUILD) / "cells" / name
    return check(d / f"{name}.gds", lef or d / f"{name}.lef", name)


def main(argv=None):
    from .. import BUILD
    names = argv or sorted(p.name for p in (BUILD / "cells").iterdir() if (p / f"{p.name}.lef").exists())
    bad = 0
    for n in names:
        probs = check_built(n)
        bad += bool(probs)
        print(f"{n:12s} {'ok' if not probs else 'FAILED'}")
        for p in probs:
            print(f"    {p}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
