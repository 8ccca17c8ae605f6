"""spec/misses.toml: test cases that fail in the current design and stay in (never deleted or
swapped for one that passes).  A listed miss runs in CI and does not fail it; the unmet list
(prawl.unmet) shows it under the target it bears on, with the reason.

    ["tests/file.py::test_name[param]"]     # the exact pytest node id
    target = "R2.models_agree"              # a target id of spec/targets.toml
    why = "what fails and what was measured"
"""
import tomllib
from pathlib import Path

from . import ROOT

MISSES = ROOT / "spec" / "misses.toml"


class MissesError(RuntimeError):
    pass


def load(path: Path = MISSES) -> dict:
    """{node id: {"target", "why"}}; a missing, garbled or incomplete file is an error."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MissesError(f"{path}: missing")
    except tomllib.TOMLDecodeError as e:
        raise MissesError(f"{path}: not valid TOML ({e})")
    for node, m in data.items():
        if "::" not in node or not isinstance(m, dict) or set(m) != {"target", "why"}:
            raise MissesError(f"{path}: [\"{node}\"] wants a pytest node id with target and why")
    return data
