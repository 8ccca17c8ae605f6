"""Measure the interval windows per variant and corner and rewrite the b_ns tables of
timber/params.toml with the declared interval ends (windows.declare)."""
import re

from . import PARAMS
from .params import CORNERS, variants
from .sweep import reference
from .windows import declare, windows


def calibrate(jobs: int = 4) -> dict:
    ref = reference(CORNERS)
    w = windows(ref, jobs=jobs)
    text = PARAMS.read_text()
    for vn in variants():
        b = {c: declare(w[f"{vn}_{c}"]) for c in CORNERS}
        for c in CORNERS:
            print(vn, c, "windows", [tuple(round(x, 3) for x in p) for p in w[f"{vn}_{c}"]["windows"]],
                  "declared", b[c])
        new = "b_ns = { " + ", ".join(f"{c} = [{', '.join(f'{x:.2f}' for x in b[c])}]"
                                      for c in ("tt", "ss", "ff")) + " }"
        text = re.sub(rf"(\[variant\.{re.escape(vn)}\][^\[]*?)b_ns = \{{[^}}]*\}}",
                      lambda m: m.group(1) + new, text, flags=re.S)
    PARAMS.write_text(text)
    return {"ref": ref, "windows": w}
