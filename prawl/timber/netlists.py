"""Cell netlists for the benches: hand CDL (converted for ngspice) or a same-named override file.

Also the planted faults: netlist mutations applied to a copy of a cell's CDL text.
"""
import re
from pathlib import Path

from .. import ROOT
from . import EXTRACTED
from ..spice import cdl_to_spice


def cdl_path(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


def pins(text: str, cell: str) -> list[str]:
    """Pin order of subcircuit `cell` in a CDL/SPICE text (continuation lines allowed)."""
    flat = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", flat, re.I | re.M)
    if not m:
        raise ValueError(f"no .SUBCKT {cell} in netlist")
    return m.group(1).split()


def load(cell: str, override: str | Path | None = None, mutation: str | None = None) -> str:
    """ngspice text defining subcircuit `cell`.

    override: a file holding the same subcircuit and pin order (e.g. an extracted netlist);
    mutation: name of a planted fault (see MUTATIONS), applied to the hand CDL only.
    """
    if override is None and mutation is None and EXTRACTED:
        from ..char.bench import netlist        # the build's PEX netlist, never older than its GDS
        override = netlist(cell)
    if override:
        text = Path(override).read_text()
        if mutation:
            raise ValueError("mutations apply to the hand CDL, not to an override netlist")
        if pins(text, cell) != pins(cdl_path(cell).read_text(), cell):
            raise ValueError(f"{override}: pin order differs from {cdl_path(cell)}")
        text = _unwrap(text, cell)
        return text if not _has_m_devices(text) else cdl_to_spice(text)
    text = cdl_path(cell).read_text()
    if mutation:
        text = mutate(text, cell, mutation)
    return cdl_to_spice(text)


def _unwrap(text: str, cell: str) -> str:
    """An extracted netlist is <cell>_ext plus a wrapper <cell> that reorders the pins; ngspice
    rejects m=N on an instance of a wrapper (the m reaches the inner instance as a parameter),
    so the wrapper goes and <cell>_ext takes the cell's name and pin order."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}_ext\s+(.*)$", text, re.I | re.M)
    if not m:
        return text
    order = pins(text, cell)
    if sorted(m.group(1).split()) != sorted(order):
        raise ValueError(f"{cell}_ext and {cell} have different pins")
    text = re.sub(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\s*$\n?", "", text, flags=re.I | re.M | re.S)
    return text[:m.start()] + f".subckt {cell} " + " ".join(order) + text[m.end():]


def _has_m_devices(text: str) -> bool:
    return bool(re.search(r"^\s*M\S+\s", text, re.M))


# --- planted faults -------------------------------------------------------------------------
# Device groups are named in every TIMBER CDL: MTD* = transition detector, MEL* = error latch.
# ESET is the error latch's set node; TDET_CLOCK/TDET_DATA name the transition detector's
# delayed-clock input and its data input (data captured at CLK, compared with the delayed data).
TDET_PINS = {  # cell: (delayed-clock net, data net) at the transition detector
    "TBFF2_1": ("DCK", "B0"),
    "TBFF3_1": ("DCK", "B0"),
    "TBLAT_1": ("DCK3", "BC"),
}
MUTATIONS = ("set_open", "tdet_swap")


def _devices(text: str):
    for i, line in enumerate(text.splitlines()):
        f = line.split()
        if f and f[0][:1] in "Mm":
            yield i, f


def mutate(text: str, cell: str, fault: str) -> str:
    """Return a damaged copy of a TIMBER cell CDL.

    set_open:  the transition detector no longer reaches the error latch's set node
               (ESET renamed to a dangling net in every MTD* device).
    tdet_swap: the transition detector's delayed-clock and data inputs exchanged
               (gate nets swapped in every MTD* device).
    """
    lines = text.splitlines()
    hits = 0
    for i, f in _devices(text):
        if not f[0].upper().startswith("MTD"):
            continue
        d, g, s = f[1:4]
        if fault == "set_open":
            if "ESET" in (d, s):
                f[1:4] = ["ESET_OPEN" if n == "ESET" else n for n in (d, g, s)]
                hits += 1
        elif fault == "tdet_swap":
            clk, data = TDET_PINS[cell]
            if g in (clk, data):
                f[2] = data if g == clk else clk
                hits += 1
        else:
            raise ValueError(f"unknown fault {fault}")
        lines[i] = " ".join(f)
    if not hits:
        raise ValueError(f"fault {fault} matched no device in {cell}")
    return "\n".join(lines) + "\n"
