"""One arc per cell re-simulated on the extracted netlist against a Liberty file.

    python -m prawl.verify.arccheck [--lib FILE] [--corner tt] [CELL ...]

For each cell with timing, the first arc of its first output is simulated afresh at one table
point (0.4 ns input slew, 20 fF load) with a single-edge deck written here, independent of the
characteriser's, and compared with the Liberty value: cell_rise and cell_fall must lie within
10 % (a halved delay fails).
"""
import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .. import BUILD, func, spice
from ..char.bench import Deck, ramp, settings
from ..char.comb import sensitizing
from ..layout.cell import all_cells
from ..views import OUT

TOL = 0.10
SI, LJ = 3, 3          # table point: slews[3] = 0.4 ns, loads[3] = 0.02 pF
TIMBER_POINT = (1, 1)  # the same point on the TIMBER elements' 3 x 3 grid (template/char.toml)


def liberty_arcs(path: Path) -> dict:
    """{cell: (related pin, output, timing type, rise delay, fall delay)} at (SI, LJ)."""
    lib = parse_liberty(Path(path).read_text())
    s = settings()
    out = {}
    for c in lib.get_groups("cell"):
        for pin in c.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "output":
                continue
            for t in pin.get_groups("timing"):
                kind = str(t["timing_type"] or "combinational").strip('"')
                if kind not in ("combinational", "rising_edge"):
                    continue
                vals = {}
                for edge in ("rise", "fall"):
                    g = [x for x in t.groups if x.group_name == f"cell_{edge}"]
                    table = g[0].get_array("values")
                    i, j = (SI, LJ) if len(table) == len(s["slews"]) else TIMBER_POINT
                    vals[edge] = float(table[i][j])
                out[c.args[0].strip('"')] = (str(t["related_pin"]).strip('"'), pin.args[0].strip('"'),
                                            kind, vals["rise"], vals["fall"])
                break
            break
    return out


def simulate(name, pin, out, kind, corner, work: Path) -> tuple[float, float]:
    """Worst rise and fall delay (ns) of pin -> out at (SI, LJ), one edge per transient (decks
    and logs in `work`)."""
    s = settings()
    cell = func.load(name)
    slew, load = s["slews"][SI], s["loads"][LJ]
    r = ramp(slew)
    res = {"rise": [], "fall": []}
    if cell.timber:                             # CLK -> Q in the TIMBER fixture, taps running
        from ..char.timber import Element, T_RESET
        E = Element(cell, corner)
        cases = []
        for val in (1, 0):
            t1 = T_RESET + 0.5
            t2 = t1 + E.period
            d = E.deck({out: load})
            E.drive(d, [t1, t2], [(0, 1 - val), (t2 - 1.05, 1 - val), (t2 - 0.95, val)], E.level0, r_clk=r)
            d.tran(t2 + 4)
            edge = "rise" if val else "fall"
            d.measure("p", [d.delay("d", pin, "rise", out, edge, td=t2 - r)])
            cases.append((edge, d))
    elif kind == "rising_edge":
        q = cell.seq
        cases = []
        for val in (1, 0):                      # capture val after Q holds !val
            src = {q["clock"]: "pwl", q["data"]: "pwl"}
            if q.get("clear"):
                src[q["clear"]] = 1
            d = Deck(name, corner, src, {out: load})
            d.pwl(q["data"], [(0, 1 - val), (4, 1 - val), (4.1, val)])
            d.pwl(q["clock"], [(0, 0), (1, 0), (1.1, 1), (2, 1), (2.1, 0), (8, 0), (8 + r, 1)])
            d.tran(20)
            edge = "rise" if val else "fall"
            d.measure("p", [d.delay("d", q["clock"], "rise", out, edge, n=2)])
            cases.append((edge, d))
    else:
        cases = []
        for side, sense in sensitizing(cell, pin, out):
            for in_edge in ("rise", "fall"):
                lvl = 1 if in_edge == "rise" else 0
                d = Deck(name, corner, {pin: "pwl", **side}, {out: load})
                d.pwl(pin, [(0, 1 - lvl), (2, 1 - lvl), (2 + r, lvl)])
                d.tran(15)
                edge = in_edge if sense == "positive" else ("fall" if in_edge == "rise" else "rise")
                d.measure("p", [d.delay("d", pin, in_edge, out, edge)])
                cases.append((edge, d))
    for k, (edge, d) in enumerate(cases):
        res[edge].append(d.run(work, f"arc_{k}")["p"][0] * 1e9)
    return max(res["rise"]), max(res["fall"])


def check(lib: Path, corner: str, names=None, work: Path = BUILD / "arccheck"):
    arcs = liberty_arcs(lib)
    rows = []
    for name in names or all_cells():
        if name not in arcs:
            continue
        pin, out, kind, lr, lf = arcs[name]
        sr, sf = simulate(name, pin, out, kind, corner, Path(work) / corner / name)
        ok = abs(lr - sr) <= TOL * abs(sr) and abs(lf - sf) <= TOL * abs(sf)
        rows.append((name, f"{pin}->{out}", lr, sr, lf, sf, ok))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lib", default=None)
    a = ap.parse_args(argv)
    lib = a.lib or OUT / "lib" / f"{spice.corners()[a.corner]['name']}.lib"
    ok = True
    for name, arc, lr, sr, lf, sf, good in check(Path(lib), a.corner, a.cells or None):
        ok &= good
        print(f"{name:10s} {arc:12s} rise lib {lr:.4f} sim {sr:.4f}  fall lib {lf:.4f} sim {sf:.4f}  "
              f"{'PASS' if good else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
