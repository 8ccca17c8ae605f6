"""No-simulation check of the Liberty numbers CI does not characterise again (cells with
char = "kept": the TIMBER elements and generators, `make timber-char`): every entry of every
table, pin capacitance and leakage state at every corner is held against the value the other
entries predict, so one entry x 2 or x 0.5 is named wherever it lies.

- timing and power tables (2-D): point [i][j] against the median of the additive predictions
  v[i][k] + v[l][j] - v[l][k] over every other row l and column k (never the point itself);
- pin capacitance (capacitance, rise_, fall_capacitance, each end of a range): each corner against the median of
  the corners;
- leakage states: state s at corner c against the median of the multiplicative predictions
  v[s][c'] v[s'][c] / v[s'][c'] over the other states and corners; cell_leakage_power against
  the mean of the states.

An entry passes when |v - p| <= rel x max(|v|, |p|) + abs: rel of [consistency] in
tolerances.toml (one for every kind; why: there), abs the kind's own (delay 0.003 ns ...).
Constraints (scalars) have no neighbours to predict them: the independent simulation's sample
and the kept numbers' digests (prawl/char/kept.py) are what CI holds them to.
"""
import math
import statistics
from dataclasses import dataclass

from . import check
from .read import LibertyError

KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "internal_power", "fall_power": "internal_power"}
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance") + tuple(
    f"{e}_capacitance_range {end}" for e in ("rise", "fall") for end in ("least", "greatest"))


@dataclass
class Entry:
    corner: str
    cell: str
    kind: str           # delay, transition, internal_power, capacitance, leakage
    where: str
    value: float
    predicted: float
    ok: bool

    @property
    def share(self) -> float:
        """|value - predicted| as a share of the larger (0 when both are 0)."""
        big = max(abs(self.value), abs(self.predicted))
        return abs(self.value - self.predicted) / big if big else 0.0

    def __str__(self):
        return f"{self.corner} {self.cell} {self.where}: {self.value:.6g}, predicted {self.predicted:.6g}"


PRINTED = 1e-4      # the Liberty prints 5 significant digits: the mean of printed states


def agrees(v: float, p: float, rel: float, floor: float) -> bool:
    """|v - p| <= rel x max(|v|, |p|) + floor."""
    return abs(v - p) <= rel * max(abs(v), abs(p)) + floor


def _limits(kind: str, tol: dict) -> tuple[float, float]:
    return tol["consistency"]["rel"], tol[kind]["abs"]


def table_prediction(values: list, i: int, j: int) -> float:
    """Median of the additive predictions of values[i][j] from the other rows and columns."""
    return statistics.median(values[i][k] + values[l][j] - values[l][k]
                             for l in range(len(values)) for k in range(len(values[0]))
                             if l != i and k != j)


def leakage_prediction(v: dict, s, c) -> float:
    """v {(state, corner): pW}: the median multiplicative prediction of v[s, c]."""
    states = {x for x, _ in v} - {s}
    corners = {y for _, y in v} - {c}
    logs = [math.log(v[s, y]) + math.log(v[x, c]) - math.log(v[x, y])
            for x in states for y in corners if v[s, y] > 0 and v[x, c] > 0 and v[x, y] > 0]
    if not logs:
        raise LibertyError(f"leakage {s} at {c}: nothing to predict it from")
    return math.exp(statistics.median(logs))


def tables(libs: dict, cells: list[str]) -> list[Entry]:
    tol, out = check.tolerances(), []
    for corner, lib in libs.items():
        for name in cells:
            for a in lib.cells[name].arcs:
                for tname, t in {**a.tables, **a.power}.items():
                    v = t.values
                    if tname not in KIND or len(v) < 2 or len(v[0]) < 2:
                        continue
                    for i in range(len(v)):
                        for j in range(len(v[0])):
                            p, kind = table_prediction(v, i, j), KIND[tname]
                            out.append(Entry(corner, name, kind, f"{a.related}->{a.pin} {tname} [{i},{j}]",
                                             v[i][j], p, agrees(v[i][j], p, *_limits(kind, tol))))
    return out


def cap_value(attrs: dict, item: str):
    """A pin's capacitance item: an attribute, or one end of a range ('<attr> least|greatest')."""
    attr, _, end = item.partition(" ")
    v = attrs.get(attr)
    return v if v is None or not end else v[0 if end == "least" else 1]


def caps(libs: dict, cells: list[str]) -> list[Entry]:
    tol, out = check.tolerances(), []
    for name in cells:
        for pin in libs[next(iter(libs))].cells[name].pins:
            for item in CAPS:
                got = {c: cap_value(lib.cells[name].pins[pin].attrs, item) for c, lib in libs.items()}
                if all(g is None for g in got.values()):
                    continue
                if any(g is None for g in got.values()):
                    raise LibertyError(f"{name} {pin} {item}: missing at {[c for c, g in got.items() if g is None]}")
                m = statistics.median(float(g) for g in got.values())
                out += [Entry(c, name, "capacitance", f"{pin} {item}", float(g), m,
                              agrees(float(g), m, *_limits("capacitance", tol))) for c, g in got.items()]
    return out


def leakage(libs: dict, cells: list[str]) -> list[Entry]:
    tol, out = check.tolerances(), []
    for name in cells:
        v = {(s, c): pw for c, lib in libs.items() for s, pw in lib.cells[name].leakage}
        for (s, c), pw in v.items():
            p = leakage_prediction(v, s, c)
            out.append(Entry(c, name, "leakage", f"leakage when {s}", pw, p, agrees(pw, p, *_limits("leakage", tol))))
        for c, lib in libs.items():
            states = [pw for s, pw in lib.cells[name].leakage]
            total, mean = float(lib.cells[name].attrs["cell_leakage_power"]), sum(states) / len(states)
            out.append(Entry(c, name, "leakage", "cell_leakage_power (mean of the states)", total, mean,
                             agrees(total, mean, PRINTED, tol["leakage"]["abs"])))
    return out


def entries(libs: dict, cells: list[str]) -> list[Entry]:
    """Every entry of the cells' tables, pin capacitances and leakage at every corner of libs
    ({corner: Library}, read by libcheck.read) beside its prediction."""
    for c, lib in libs.items():
        lost = [n for n in cells if n not in lib.cells]
        if lost:
            raise LibertyError(f"{lib.path}: no cell {', '.join(lost)}")
    return tables(libs, cells) + caps(libs, cells) + leakage(libs, cells)


def misses(libs: dict, cells: list[str]) -> list[Entry]:
    return [e for e in entries(libs, cells) if not e.ok]


def worst(rows: list[Entry]) -> dict:
    """kind -> the entry farthest from its prediction (largest share)."""
    out = {}
    for e in rows:
        if e.kind not in out or e.share > out[e.kind].share:
            out[e.kind] = e
    return out


def kept_cells() -> list[str]:
    from ... import func
    from ...layout.cell import all_cells
    return [n for n in all_cells() if func.load(n).kept]


def main(argv=None) -> int:
    """python -m prawl.verify.libcheck.consistency [LIB_DIR]: the released Liberty's kept cells."""
    import sys
    from pathlib import Path
    from ...views import OUT
    from .__main__ import libraries
    argv = sys.argv[1:] if argv is None else argv
    rows = entries(libraries(Path(argv[0]) if argv else OUT / "lib", check.CORNERS), kept_cells())
    for kind, e in sorted(worst(rows).items()):
        print(f"{kind}: {sum(r.kind == kind for r in rows)} entries, farthest {e} "
              f"(share {e.share:.3f}, factor {1 / (1 - e.share):.3f})")
    bad = [e for e in rows if not e.ok]
    for e in bad:
        print(f"DISAGREE {e}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
