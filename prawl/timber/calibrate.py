"""Measure the interval windows per variant and corner; rewrite b_ns (declared interval ends)
and dq_ns (declared borrowed-data delay) in timber/params.toml."""
import json
import re

from . import PARAMS, WORK
from .params import CORNERS, keys, variants
from .windows import declare, windows


def _table(name, vals):
    return f"{name} = {{ " + ", ".join(f"{c} = {vals[c]}" for c in ("tt", "ss", "ff")) + " }"


def calibrate(jobs: int = 4) -> dict:
    w = windows(jobs=jobs)
    (WORK / "calibration.json").write_text(json.dumps(w, indent=1))
    apply(w)
    return w


def apply(w: dict):
    """Write the declared ends and dq of measured windows w into timber/params.toml."""
    text = PARAMS.read_text()
    for vn in variants():
        b = {c: "[" + ", ".join(f"{x:.2f}" for x in declare(w[f"{vn}_{c}"])) + "]" for c in CORNERS}
        dq = {c: f"{w[f'{vn}_{c}']['dq']:.2f}" for c in CORNERS}
        for c in CORNERS:
            print(vn, c, "windows", [tuple(round(x, 3) for x in p) for p in w[f"{vn}_{c}"]["windows"]],
                  "declared", b[c], "dq", dq[c])
        for name, vals in zip(keys(), (b, dq)):
            # within the variant's section: up to the next header at a line start
            text, n = re.subn(rf"(\[variant\.{re.escape(vn)}\](?:(?!\n\[).)*?){name} = \{{[^}}]*\}}",
                              lambda m: m.group(1) + _table(name, vals), text, flags=re.S)
            if n == 0 and name.endswith("_pex"):     # first extracted calibration: add the table
                text, n = re.subn(rf"(\[variant\.{re.escape(vn)}\](?:(?!\n\[).)*?dq_ns = \{{[^}}]*\}}\n)",
                                  lambda m: m.group(1) + _table(name, vals) + "\n", text, flags=re.S)
            if n != 1:
                raise ValueError(f"{PARAMS}: [variant.{vn}] has no single {name} table")
    PARAMS.write_text(text)
