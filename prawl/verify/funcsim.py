"""Functional proof: the extracted (R+C) netlist in ngspice against the cell's Verilog model
in Icarus, on the same stimulus.  Cells without logic get a stated DC test instead.

    python -m prawl.verify.funcsim [--corners tt,ss] [CELL ...]

Combinational cells: every input vector in Gray-code order, held 5 ns, outputs sampled at the
end.  Sequential cells: one input changes per step (clock, data or clear), held half that; the
outputs are sampled at the end of every step, so a data change with the clock at either level,
both clock edges, and the clear asserted and released at either clock level are each judged
(`sequence`); a fixed-seed random walk of single changes follows.  Expected values come from
the generated Verilog library run in Icarus, not from a second table.
TIEHI/TIELO: output within 10 % of its rail while sourcing/sinking 10 µA; TAP/FILL: less than
1 nA from VDD to VSS (no DC path beyond leakage).
"""
import argparse
import random
import subprocess
import sys
from pathlib import Path

from .. import BUILD, func
from ..char.bench import Deck
from ..env import tool
from ..layout.cell import all_cells
from ..views import OUT

PERIOD = 5.0        # ns per vector / clock period (a cell's [verify] period_ns overrides it)
EDGE = 0.1          # ns input ramps


def stimulus(cell) -> list[dict]:
    """Input values per step."""
    if cell.is_seq:
        return sequence(cell.seq, cell.inputs)
    n = len(cell.inputs)
    gray = [i ^ (i >> 1) for i in range(2 ** n)]
    return [{p: (g >> k) & 1 for k, p in enumerate(cell.inputs)} for g in gray + gray[:1]]


RANDOM_STEPS = 16   # single changes of the random walk that ends a sequential stimulus


def sequence(seq: dict, inputs: list[str]) -> list[dict]:
    """Steps of a sequential cell, one input changed per step: for each stored value b, D moves
    to !b with the clock low, the clock rises, D moves back and forth with it high, falls, D
    moves with it low; then (a cell with a clear) the clear asserted with the clock low and with
    it high, the clock moved while cleared, released at that level, the next edges; then the
    random walk."""
    clk, d, clr = seq["clock"], seq["data"], seq.get("clear")
    v = {p: 0 for p in inputs} | ({clr: 1} if clr else {})
    steps = []

    def to(pin, val):
        v[pin] = val
        steps.append(dict(v))

    def load(b):                      # D = b taken by a rising-edge flip-flop and an open-high latch
        to(d, b), to(clk, 1), to(clk, 0)

    if clr:
        to(clr, 0), to(clr, 1)
    for b in (0, 1):
        load(b)
        to(d, 1 - b), to(clk, 1)
        to(d, b), to(d, 1 - b), to(d, b)
        to(clk, 0), to(d, 1 - b)
    for level in (0, 1) if clr else ():
        load(1), to(clk, level)
        to(clr, 0), to(clk, 1 - level), to(clk, level), to(clr, 1)
        to(clk, 0), to(clk, 1), to(clk, 0)
    rnd = random.Random(7)
    pins = [clk, d] + ([clr] if clr else [])
    for _ in range(RANDOM_STEPS):
        p = rnd.choice(pins)
        to(p, 1 - v[p])
    return steps


def step_ns(cell) -> float:
    """How long each step is held: the period (a cell's [verify] period_ns overrides it), half
    of it for a sequential cell (one input changes per step)."""
    period = cell.verify.get("period_ns", PERIOD)
    return period / 2 if cell.is_seq else period


def expected(cell, steps, vfile: Path, work: Path) -> list[dict]:
    """Outputs sampled from the Verilog model in Icarus, one dict per step."""
    hold = step_ns(cell)
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p};" for p in cell.inputs] + [f"  wire {o};" for o in cell.outputs]
    conn = ", ".join(f".{p}({p})" for p in cell.outputs + cell.inputs)
    lines.append(f"  {cell.name} dut ({conn});")
    lines.append("  initial begin")
    for v in steps:
        lines += [f"    {p} = {val};" for p, val in v.items()]
        lines.append(f"    #{hold - 0.2:.4f};")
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
    if len(vals) != len(steps):
        raise RuntimeError(f"{cell.name}: Icarus printed {len(vals)} samples of {len(steps)}")
    return [dict(zip(cell.outputs, v)) for v in vals]


def simulate(cell, steps, corner, work: Path, netlist: Path | None = None) -> list[dict]:
    """ngspice on the extracted netlist; 'x' where an output sits between 20 % and 80 %."""
    hold = step_ns(cell)
    d = Deck(cell.name, corner, {p: "pwl" for p in cell.inputs}, {o: 0.005 for o in cell.outputs},
             netlist=netlist)
    for p in cell.inputs:
        wave = [(0, steps[0][p])]
        for k, v in enumerate(steps):
            wave += [(k * hold + EDGE, v[p]), ((k + 1) * hold, v[p])]
        d.pwl(p, wave)
    d.tran(len(steps) * hold)
    meas = [f"o{k}_{j} find v({o.lower()}) at={(k + 1) * hold - 0.2:.4f}e-9"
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


def check(name: str, corner: str, vfile: Path, work: Path | None = None,
          netlist: Path | None = None) -> tuple[bool, str]:
    """(passed, message) of one cell at one corner; netlist: another file holding the cell's
    subcircuit in place of the built extracted one (sequential cells)."""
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
    got = simulate(cell, steps, corner, work, netlist)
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
