"""Integrity of the kept numbers (timber/char/<corner>/<cell>.json, written by `make timber-char`):
CI does not characterise the TIMBER elements and generators again, so each kept file carries the
sha256 of every entry as the characterisation wrote it, and a number edited afterwards is named
(`edited`).  This shows that a number is the characterisation's, not that it is right: the
independent check (prawl/verify/libcheck) judges the values."""
import hashlib
import json

DIGESTS = "entry_sha256"


def entries(data: dict) -> dict:
    """Entry name -> its numbers: each arc (pin->output), each constraint, each pin's
    capacitances, the leakage states, the load index and the TIMBER fixture."""
    out = {}
    for a in data.get("arcs", []):
        out[f"arc {a['pin']}->{a['out']}"] = a
    for k, v in data.get("constraints", {}).items():
        out[f"constraint {k}"] = v
    for p, v in data.get("pins", {}).items():
        out[f"pin {p}"] = v
    for k in ("leakage", "loads", "timber"):
        if k in data:
            out[k] = data[k]
    return out


def _sha(value) -> str:
    return hashlib.sha256(json.dumps(value, sort_keys=True).encode()).hexdigest()


def digests(data: dict) -> dict:
    return {name: _sha(v) for name, v in entries(data).items()}


def edited(data: dict) -> list[str]:
    """Entries whose numbers differ from the digest the characterisation wrote; every entry
    when the file has no digests."""
    want = data.get(DIGESTS)
    if not isinstance(want, dict):
        return [f"no {DIGESTS}: not written by make timber-char"]
    got = digests(data)
    return sorted(n for n in set(want) | set(got) if want.get(n) != got.get(n))
