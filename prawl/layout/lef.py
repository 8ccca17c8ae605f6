"""LEF from Magic's `lef write`, kept to routing layers, and the library LEF with the SITE.

Magic lists everything connected to a pin, GatPoly included; the router only sees Metal1 and
up, so pin ports and OBS keep routing-layer geometry only.  Cells that route on Metal3 (the TIMBER
elements) get an abstract view in the library LEF (see `abstract`).
"""
import re
from pathlib import Path

import klayout.db as db

from .. import template

ROUTING = {"Metal1", "Via1", "Metal2", "Via2", "Metal3"}


def clean_macro(text: str) -> str:
    """The MACRO block of one Magic LEF, with non-routing layers dropped."""
    m = re.search(r"^MACRO .*?^END \S+\s*$", text, re.M | re.S)
    if not m:
        raise ValueError("no MACRO in LEF")
    out, keep = [], True
    for line in m.group(0).splitlines():
        s = line.strip()
        if s.startswith("LAYER "):
            keep = s.split()[1] in ROUTING
            if not keep:
                continue
        elif s.startswith(("END", "PORT", "PIN", "OBS", "DIRECTION", "USE", "CLASS", "FOREIGN",
                           "ORIGIN", "SIZE", "SYMMETRY", "SITE", "MACRO", "ANTENNA")):
            keep = True
        if keep:
            out.append(line.rstrip())
    # drop empty OBS sections
    txt = "\n".join(out)
    txt = re.sub(r"\n\s*OBS\s*\n\s*END\s*(?=\n)", "", txt)
    return txt + "\n"


def site() -> str:
    t = template.get()
    return (f"SITE {t.row.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {t.row.site_width:.3f} BY {t.row.height:.3f} ;\nEND {t.row.site_name}\n")


def library(macros: list[str]) -> str:
    head = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
            "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n")
    return head + site() + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"


def write_library(lefs: list[Path], out: Path):
    macros = [clean_macro(Path(p).read_text()) for p in lefs]
    out.write_text(library([abstract(m) if "LAYER Metal3" in m else m for m in macros]))


# --- abstract view of the Metal3 cells ---------------------------------------------------------
# OpenROAD's pin-access step checks the rules against the macro's shapes for every pair of
# access points of neighbouring pins (FlexPA::genPatterns, seen in a stack trace): with the TIMBER cells' thousands of Metal1 rectangles it
# did not finish in 30 CPU minutes.  A cell that routes on Metal3 therefore gets the abstract
# view that large macros get: one Metal1 blockage over the cell with a window (the real shapes
# inside it) around each pin that has only Metal1, pins that reach Metal2 offered on Metal2
# only, and everything else of the pin nets as blockage.

def _parse(macro: str):
    """(pins {name: {layer: [rect]}}, obs {layer: [rect]}) of one cleaned MACRO block."""
    pins, obs, cur, layer = {}, {}, None, None
    for line in macro.splitlines():
        s = line.split()
        if not s:
            continue
        if s[0] == "PIN":
            cur = pins.setdefault(s[1], {})
        elif s[0] == "OBS":
            cur = obs
        elif s[0] == "END" and len(s) > 1 and s[1] in pins:
            cur = None
        elif s[0] == "LAYER" and cur is not None:
            layer = cur.setdefault(s[1], [])
        elif s[0] == "RECT" and cur is not None:
            layer.append(tuple(float(v) for v in s[1:5]))
        elif s[0] == "POLYGON" and cur is not None:
            raise ValueError("abstract view: POLYGON in a Magic LEF")
    return pins, obs


def _region(rects, dbu=1000):
    r = db.Region()
    for x1, y1, x2, y2 in rects:
        r.insert(db.Box(round(x1 * dbu), round(y1 * dbu), round(x2 * dbu), round(y2 * dbu)))
    return r.merged()


def _rect_lines(region, indent, dbu=1000):
    out = []
    for poly in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        out.append(f"{indent}RECT {b.left / dbu:.3f} {b.bottom / dbu:.3f} {b.right / dbu:.3f} {b.top / dbu:.3f} ;")
    return sorted(out)


def abstract(macro: str) -> str:
    """Abstract view of a cleaned MACRO block (see above); power pins stay as they are."""
    t = template.get()
    halo = round((t.rules.m1_space + t.route.via_pad_m1) * 1000)
    pins, obs = _parse(macro)
    obs = {k: list(v) for k, v in obs.items()}
    ports, m1_only = {}, []
    for name, layers in pins.items():
        if name in ("VDD", "VSS"):
            continue
        keep = "Metal2" if layers.get("Metal2") else "Metal1"
        ports[name] = (keep, layers[keep])
        if keep == "Metal1":
            m1_only += layers[keep]
        for layer, rects in layers.items():
            if layer != keep:
                obs.setdefault(layer, []).extend(rects)
    m1 = _region(obs.get("Metal1", []))
    window = _region(m1_only).sized(halo)       # room for a Via1 pad and its spacing
    blanket = db.Region((m1 + _region(m1_only)).bbox())
    m1_obs = (blanket - window) + (m1 & window)
    out = [macro.split("\n  PIN ", 1)[0]]
    for name, layers in pins.items():
        block = re.search(rf"^  PIN {re.escape(name)}\n.*?^  END {re.escape(name)}$", macro, re.M | re.S).group(0)
        if name in ports:
            layer, rects = ports[name]
            port = [f"      LAYER {layer} ;"] + [f"        RECT {' '.join(f'{v:.3f}' for v in r)} ;" for r in rects]
            block = re.sub(r"(    PORT\n).*?(\n    END\n)", lambda m: m.group(1) + "\n".join(port) + m.group(2),
                           block, flags=re.S)
        out.append(block)
    out.append("  OBS")
    for layer in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        reg = m1_obs if layer == "Metal1" else _region(obs.get(layer, []))
        if not reg.is_empty():
            out += [f"    LAYER {layer} ;"] + _rect_lines(reg, "      ")
    out.append("  END")
    out.append(re.search(r"^END \S+\s*$", macro, re.M).group(0).strip())
    return "\n".join(out) + "\n"
