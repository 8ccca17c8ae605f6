"""Cell netlists for the benches: hand CDL (converted for ngspice) or a same-named override file
(an extracted netlist, or an edited copy of the hand CDL)."""
import re
from pathlib import Path

from .. import ROOT
from . import EXTRACTED
from ..cdl import subckt_pins as pins
from ..spice import cdl_to_spice


def cdl_path(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


def load(cell: str, override: str | Path | None = None) -> str:
    """ngspice text defining subcircuit `cell`.

    override: a file holding the same subcircuit and pin order (an extracted netlist or a CDL).
    """
    if override is None and EXTRACTED:
        from ..char.bench import netlist        # the build's PEX netlist, never older than its GDS
        override = netlist(cell)
    if override:
        text = Path(override).read_text()
        if pins(text, cell) != pins(cdl_path(cell).read_text(), cell):
            raise ValueError(f"{override}: pin order differs from {cdl_path(cell)}")
        text = _unwrap(text, cell)
        return text if not _has_m_devices(text) else cdl_to_spice(text)
    return cdl_to_spice(cdl_path(cell).read_text())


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
