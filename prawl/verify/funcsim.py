"""Functional proof: the extracted (R+C) netlist in ngspice against the cell's Verilog model
in Icarus, on the same stimulus.  Cells without logic get a stated DC test instead.

    python -m prawl.verify.funcsim [--corners tt,ss] [CELL ...]

Combinational cells: every input vector in Gray-code order, held 5 ns, outputs sampled at the
end.  Sequential cells: a clocked stimulus (reset at the start and in the middle for a cell
with a clear) of pseudo-random data, outputs sampled just before each clock edge.  Expected
values come from the generated Verilog library run in Icarus, not from a second table.
TIEHI/TIELO: output within 10 % of its rail while sourcing/sinking 10 µA; TAP/FILL: less than
1 nA from VDD to VSS (no DC path beyond leakage).
"""
import argparse
import random
import subprocess
import sys
from pathlib import Path

from .. import BUILD, func, spice
from ..cdl import parse
from ..char.bench import Deck, netlist
from ..env import tool
from ..layout.cell import CELLS, all_cells
from ..views import OUT

PERIOD = 5.0        # ns per vector / clock period (a cell's [verify] period_ns overrides it)
EDGE = 0.1          # ns input ramps


def stimulus(cell) -> list[dict]:
    """Input values per period."""
    if not cell.is_seq:
        n = len(cell.inputs)
        gray = [i ^ (i >> 1) for i in range(2 ** n)]
        return [{p: (g >> k) & 1 for k, p in enumerate(cell.inputs)} for g in gray + gray[:1]]
    rnd = random.Random(7)
    q = cell.seq
    steps = []
    for k in range(24):
        v = {p: 0 for p in cell.inputs}
        v[q["data"]] = rnd.randint(0, 1)
        if q.get("clear"):
            v[q["clear"]] = 0 if k in (0, 1, 12) else 1
        steps.append(v)
    return steps


def expected(cell, steps, vfile: Path, work: Path) -> list[dict]:
    """Outputs sampled from the Verilog model in Icarus, one dict per step."""
    q = cell.seq
    PERIOD = cell.verify.get("period_ns", globals()["PERIOD"])
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p};" for p in cell.inputs] + [f"  wire {o};" for o in cell.outputs]
    conn = ", ".join(f".{p}({p})" for p in cell.outputs + cell.inputs)
    lines.append(f"  {cell.name} dut ({conn});")
    lines.append("  initial begin")
    for k, v in enumerate(steps):
        for p, val in v.items():
            if q and p == q["clock"]:
                continue
            lines.append(f"    {p} = {val};")
        if q:
            # clock low for the first half, high (ff: rising edge / latch: open) for the second
            lines.append(f"    {q['clock']} = 0; #{PERIOD / 2};")
            lines.append(f"    {q['clock']} = 1; #{PERIOD / 2 - 0.2};")
        else:
            lines.append(f"    #{PERIOD - 0.2};")
        lines.append('    $display("S ' + " ".join(f"%b" for _ in cell.outputs) + '", '
                     + ", ".join(cell.outputs) + ");")
        lines.append("    #0.2;")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = work / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = work / "tb.vvp"
    for cmd in ([tool("iverilog"), "-o", str(exe), str(tb), str(vfile)], [tool("vvp"), str(exe)]):
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=work)
        if p.returncode != 0:
            raise RuntimeError(f"{cell.name}: {' '.join(cmd[:1])} failed: {p.stderr or p.stdout}")
    vals = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("S ")]
    return [dict(zip(cell.outputs, v)) for v in vals]


def simulate(cell, steps, corner, work: Path) -> list[dict]:
    """ngspice on the extracted netlist; 'x' where an output sits between 20 % and 80 %."""
    q = cell.seq
    PERIOD = cell.verify.get("period_ns", globals()["PERIOD"])
    d = Deck(cell.name, corner, {p: "pwl" for p in cell.inputs}, {o: 0.005 for o in cell.outputs})
    waves = {p: [] for p in cell.inputs}
    for k, v in enumerate(steps):
        t = k * PERIOD
        for p in cell.inputs:
            if q and p == q["clock"]:
                waves[p] += [(t, 0), (t + PERIOD / 2, 0), (t + PERIOD / 2 + EDGE, 1), (t + PERIOD - EDGE, 1)]
            else:
                waves[p] += [(t + EDGE, v[p]), (t + PERIOD, v[p])]
    for p, w in waves.items():
        d.pwl(p, w if w[0][0] == 0 else [(0, w[0][1])] + w)
    d.tran(len(steps) * PERIOD)
    meas = [f"o{k}_{j} find v({o.lower()}) at={(k + 1) * PERIOD - 0.2:.4f}e-9"
            for k in range(len(steps)) for j, o in enumerate(cell.outputs)]
    d.measure("s", meas)
    vals = d.run(work, f"func_{corner}")["s"]
    vdd = d.vdd
    out = []
    for k in range(len(steps)):
        row = {}
        for j, o in enumerate(cell.outputs):
            v = vals[k * len(cell.outputs) + j]
            row[o] = "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"
        out.append(row)
    return out


def dc_test(cell, corner, work: Path) -> tuple[bool, str]:
    """Stated DC tests for cells without logic."""
    d = Deck(cell.name, corner, {}, {})
    if cell.outputs:                          # TIEHI / TIELO: 10 µA load towards the other rail
        o = cell.outputs[0]
        high = cell.functions[o] == "1"
        d.cards.append(f"iload {o.lower()} 0 dc {'10u' if high else '-10u'}")
        d.op_point("op", [f"v({o.lower()})"])
        v = d.run(work, f"dc_{corner}")["op"][0]
        return tie_holds(v, d.vdd, high), f"{o} = {v:.3f} V with 10 µA load"
    d.op_point("op", ["-i(vvdd)"])
    i = d.run(work, f"dc_{corner}")["op"][0]
    return quiet(i), f"I(VDD) = {i * 1e12:.3f} pA"


def quiet(i: float) -> bool:
    """A cell without logic (TAP, FILL) draws under 1 nA from VDD, either sign."""
    return abs(i) < 1e-9


def tie_holds(v: float, vdd: float, high: bool) -> bool:
    """A tie output under its 10 µA load stays within 10 % of VDD of its rail."""
    return v > 0.9 * vdd if high else v < 0.1 * vdd


def check(name: str, corner: str, vfile: Path, work: Path | None = None) -> tuple[bool, str]:
    cell = func.load(name)
    work = Path(work or BUILD / "funcsim" / corner / name)
    work.mkdir(parents=True, exist_ok=True)
    if cell.timber:
        from . import timbersim
        return timbersim.check(cell, corner, vfile, work)
    if not cell.is_logic or all(e in ("0", "1") for e in cell.functions.values()) and not cell.is_seq:
        return dc_test(cell, corner, work)
    steps = stimulus(cell)
    want = expected(cell, steps, vfile, work)
    got = simulate(cell, steps, corner, work)
    bad = differ(want, got, cell.outputs)
    known = sum(1 for w in want for o in cell.outputs if w[o] in ("0", "1"))
    if bad:
        k, w, g = bad[0]
        return False, f"{len(bad)} of {len(steps)} samples differ; first at step {k}: model {w} spice {g}"
    return True, f"{len(steps)} samples, {known} known output values agree"


def differ(want: list[dict], got: list[dict], outputs) -> list[tuple]:
    """(step, model, spice) of every sample where a known model output ("0"/"1") is not the
    level ngspice read (a late or wrong output reads "x" or the other level)."""
    return [(k, w, g) for k, (w, g) in enumerate(zip(want, got))
            if any(w[o] not in ("x", "z") and w[o] != g[o] for o in outputs)]


def _job(args):
    name, corner, vfile = args
    try:
        return name, corner, *check(name, corner, vfile)
    except Exception as e:
        return name, corner, False, f"{type(e).__name__}: {e}"


def main(argv=None):
    from concurrent.futures import ProcessPoolExecutor
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--verilog", default=str(OUT / "verilog" / "prawl.v"))
    a = ap.parse_args(argv)
    names = a.cells or all_cells()
    jobs = [(n, c, Path(a.verilog).resolve()) for n in names for c in a.corners.split(",")]
    ok = True
    with ProcessPoolExecutor() as pool:
        for name, corner, good, msg in pool.map(_job, jobs):
            ok &= good
            print(f"{name:10s} {corner}: {'PASS' if good else 'FAIL'}  {msg}", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
