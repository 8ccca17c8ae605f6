"""LEF from Magic's `lef write`, kept to routing layers, and the library LEF with the SITE.

Magic lists everything connected to a pin, GatPoly included; the router only sees Metal1 and
up, so pin ports and OBS keep Metal1/Via1/Metal2 geometry only.
"""
import re
from pathlib import Path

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
    out.write_text(library([clean_macro(Path(p).read_text()) for p in lefs]))
