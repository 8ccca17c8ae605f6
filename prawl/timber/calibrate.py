"""Measure the interval windows per variant and corner; rewrite b_ns (declared interval ends)
and dq_ns (declared borrowed-data delay) in timber/params.toml."""
import json
import re

from . import PARAMS, WORK
from .params import CORNERS, variants
from .windows import declare, windows


def _table(name, vals):
    return f"{name} = {{ " + ", ".join(f"{c} = {vals[c]}" for c in ("tt", "ss", "ff")) + " }"


def calibrate(jobs: int = 4) -> dict:
    w = windows(jobs=jobs)
    text = PARAMS.read_text()
    for vn in variants():
        b = {c: "[" + ", ".join(f"{x:.2f}" for x in declare(w[f"{vn}_{c}"])) + "]" for c in CORNERS}
        dq = {c: f"{w[f'{vn}_{c}']['dq']:.2f}" for c in CORNERS}
        for c in CORNERS:
            print(vn, c, "windows", [tuple(round(x, 3) for x in p) for p in w[f"{vn}_{c}"]["windows"]],
                  "declared", b[c], "dq", dq[c])
        for name, vals in (("b_ns", b), ("dq_ns", dq)):
            text = re.sub(rf"(\[variant\.{re.escape(vn)}\][^\[]*?){name} = \{{[^}}]*\}}",
                          lambda m: m.group(1) + _table(name, vals), text, flags=re.S)
    PARAMS.write_text(text)
    (WORK / "calibration.json").write_text(json.dumps(w, indent=1))
    return w
