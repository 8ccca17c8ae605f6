"""Measure the interval windows per variant and corner; rewrite b_ns (declared interval ends),
dq_ns (declared borrowed-data delay) and hold_ns (stated hold bound) in timber/params.toml
(the _pex tables for the extracted cells)."""
import json
import re

from . import PARAMS, WORK
from .params import CORNERS, keys, variants
from .windows import declare, declare_hold, windows


def _table(name, vals):
    return f"{name} = {{ " + ", ".join(f"{c} = {vals[c]}" for c in ("tt", "ss", "ff")) + " }"


def calibrate(jobs: int = 4, names=None) -> dict:
    """Measure the windows of variants `names` (default: all); the saved calibration keeps the
    other variants' windows from the last run."""
    unknown = sorted(set(names or ()) - set(variants()))
    if unknown:
        raise SystemExit(f"{PARAMS}: no variant {', '.join(unknown)} (known: {', '.join(variants())})")
    w = windows(names, jobs=jobs)
    path = WORK / "calibration.json"
    saved = json.loads(path.read_text()) if names and path.exists() else {}
    path.write_text(json.dumps(saved | w, indent=1))
    apply(w, names)
    return w


def apply(w: dict, names=None):
    """Write the declared ends, dq and hold bound of measured windows w into timber/params.toml
    for variants `names` (default: all): each table replaced in its variant's section, or added
    at the section's end."""
    text = PARAMS.read_text()
    for vn in names or variants():
        ws = {c: w[f"{vn}_{c}"] for c in CORNERS}
        vals = ({c: "[" + ", ".join(f"{x:.2f}" for x in declare(ws[c])) + "]" for c in CORNERS},
                {c: f"{ws[c]['dq']:.2f}" for c in CORNERS},
                {c: f"{declare_hold(ws[c]):.2f}" for c in CORNERS})
        for c in CORNERS:
            print(vn, c, "declared", vals[0][c], "dq", vals[1][c], "hold bound", vals[2][c])
        head = re.search(rf"^\[variant\.{re.escape(vn)}\]\n", text, re.M)
        if not head:
            raise ValueError(f"{PARAMS}: no [variant.{vn}] section")
        end = re.compile(r"^\[", re.M).search(text, head.end())
        end = end.start() if end else len(text)
        sec = text[head.end():end]
        for name, v in zip(keys(), vals):
            line = _table(name, v)
            sec, n = re.subn(rf"^{name} = \{{[^}}]*\}}$", line, sec, flags=re.M)
            if n == 0:
                sec = sec.rstrip("\n") + "\n" + line + "\n\n"
            elif n > 1:
                raise ValueError(f"{PARAMS}: [variant.{vn}] has {n} {name} tables")
        text = text[:head.end()] + sec + text[end:]
    PARAMS.write_text(text)
