"""TIMBER elements: the Verilog model in Icarus against the extracted netlist in ngspice, on one
stimulus that exercises masking, relay and flagging (called by funcsim for cells with [timber]).

The fixture is the characterisation one (char/timber.py): CLK with a high phase of c + 2 ns,
each DCKj a copy of CLK delayed by j*c/k, select/enable inputs set 1 ns before each rising
edge.  Each cycle names its data events (ns after its rising edge) and the outputs the design
intends (None: not judged); Q is sampled 0.3 ns before the falling edge, the select/error
outputs 0.3 ns before the next rising edge.  Both simulators must agree with each other and
with the intended values.
"""
import subprocess
from pathlib import Path

from ..char.timber import Element, T_RESET
from ..char.bench import ramp
from ..env import tool

EDGE = 0.1                  # ns, ramps of the stimulus


def cycles(E) -> list[dict]:
    """[{level, events [(t, D)], want {pin: 0/1}}]; the first cycle follows the reset."""
    t = [E.tap_t[p] for p in E.taps]
    base = {p: 0 for p in E.level0} | E.level0
    if E.cell.timber["kind"] == "latch":
        t1, t3 = t[0], t[-1]
        en0 = base | {"EN": 0}
        return [
            {"level": base, "events": [], "want": {"Q": 0}},
            {"level": base, "events": [(-1.0, 1)], "want": {"Q": 1, "ERR": 0}},           # on time
            {"level": base, "events": [(0.5 * t1, 0)], "want": {"Q": 0, "ERR": 0}},         # TB: masked
            {"level": base, "events": [((t1 + t3) / 2, 1)], "want": {"Q": 1, "ERR": 1}},    # ED: flagged
            {"level": base, "events": [(t3 + 0.5, 0)], "want": {"Q": 1, "ERR": 0}},         # past c
            {"level": base, "events": [], "want": {"Q": 0, "ERR": 0}},                      # next cycle
            {"level": base, "events": [(0.1 * t1, 1), (0.5 * t1, 0)],                       # glitch in TB
             "want": {"Q": 0, "ERR": 0}},
            {"level": base, "events": [(t1 + 0.3 * (t3 - t1), 1), (t1 + 0.6 * (t3 - t1), 0)],
             "want": {"Q": 0, "ERR": 0}},                                                  # glitch in ED
            {"level": en0, "events": [(0.5 * t1, 1)], "want": {"Q": 0, "ERR": 0}},          # EN = 0
            {"level": base, "events": [], "want": {"Q": 1, "ERR": 0}},
        ]
    lv = lambda n: base | {"S1": int(n >= 1), "S2": int(n >= 2)}
    flags = lambda so1, so2, err: {f: v for f, v in zip(E.flags, (so1, so2, err))}
    return [
        {"level": lv(0), "events": [], "want": {"Q": 0}},
        {"level": lv(0), "events": [(-1.0, 1)], "want": {"Q": 1} | flags(0, 0, 0)},          # on time
        {"level": lv(0), "events": [(0.5 * t[0], 0)], "want": {"Q": 0} | flags(1, 0, 0)},    # relay
        {"level": lv(1), "events": [((t[0] + t[1]) / 2, 1)], "want": {"Q": 1} | flags(1, 1, 0)},
        {"level": lv(2), "events": [((t[-2] + t[-1]) / 2, 0)], "want": {"Q": 0} | flags(1, 1, 1)},
        {"level": lv(0), "events": [((t[0] + t[1]) / 2, 1)], "want": {"Q": 0} | flags(0, 0, 0)},  # past
        {"level": lv(0), "events": [], "want": {"Q": 1} | flags(0, 0, 0)},
        {"level": lv(0), "events": [(0.2 * t[0], 0), (0.6 * t[0], 1)],                      # glitch
         "want": {"Q": 1} | flags(0, 0, 0)},
    ]


def _times(E, n):
    t0 = T_RESET + 0.5
    return [t0 + k * E.period for k in range(n)]


def _waves(E, cyc):
    """Piecewise-linear waves of every input: [(t, level)]."""
    edges = _times(E, len(cyc))
    r = ramp(EDGE)
    w = {E.clk: E.clock(edges, r), E.clr: [(0, 0), (T_RESET, 0), (T_RESET + r, 1)]}
    for p in E.taps:
        w[p] = E.clock([t + E.tap_t[p] for t in edges], r)
    d, lvl = [(0, 0)], {p: [(0, v)] for p, v in cyc[0]["level"].items()}
    for te, c in zip(edges, cyc):
        for p, v in c["level"].items():
            if lvl[p][-1][1] != v:
                lvl[p] += [(te - 1.0, lvl[p][-1][1]), (te - 1.0 + r, v)]
        for dt, v in c["events"]:
            d += [(te + dt - r / 2, d[-1][1]), (te + dt + r / 2, v)]
    return w | lvl | {E.d: d}, edges


def _samples(E, edges):
    return [(te + E.high - 0.3, te + E.period - 0.3) for te in edges]


def icarus(E, cyc, vfile: Path, work: Path) -> list[dict]:
    waves, edges = _waves(E, cyc)
    ins, outs = E.cell.inputs, E.cell.outputs
    events = []                                   # (time, pin, value) at the 50 % crossings
    for p, w in waves.items():
        for (ta, a), (tb, b) in zip(w, w[1:]):
            if a != b:
                events.append(((ta + tb) / 2, 0, f"{p} = {b};"))
    for k, (tq, tf) in enumerate(_samples(E, edges)):
        events.append((tq, 1, f'$display("Q {k} %b", {E.q});'))
        events.append((tf, 1, f'$display("F {k} ' + " ".join("%b" for _ in E.flags) + '", '
                       + ", ".join(E.flags) + ");"))
    lines = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in ins]
    lines += [f"  wire {o};" for o in outs]
    lines.append(f"  {E.cell.name} dut (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");")
    lines += ["  initial begin"] + [f"    {p} = {w[0][1]};" for p, w in waves.items()]
    now = 0.0
    for t, _, stmt in sorted(events, key=lambda e: (e[0], e[1])):
        if t > now:
            lines.append(f"    #{t - now:.4f};")
            now = t
        lines.append(f"    {stmt}")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = work / "tb_timber.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = work / "tb_timber.vvp"
    for cmd in ([tool("iverilog"), "-gspecify", "-o", str(exe), str(tb), str(vfile)], [tool("vvp"), str(exe)]):
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=work)
        if p.returncode != 0:
            raise RuntimeError(f"{E.cell.name}: {cmd[0]} failed: {p.stderr or p.stdout}")
    got = [dict() for _ in cyc]
    for line in p.stdout.splitlines():
        tok = line.split()
        if tok and tok[0] == "Q":
            got[int(tok[1])][E.q] = tok[2]
        elif tok and tok[0] == "F":
            got[int(tok[1])].update(zip(E.flags, tok[2:]))
    return got


def ngspice(E, cyc, work: Path) -> list[dict]:
    waves, edges = _waves(E, cyc)
    d = E.deck({E.q: 0.005, **{f: 0.002 for f in E.flags}})
    for p in E.cell.inputs:
        d.pwl(p, waves.get(p, [(0, 0)]))
    samples = _samples(E, edges)
    d.tran(samples[-1][1] + 0.1)
    meas = []
    for k, (tq, tf) in enumerate(samples):
        meas.append(f"q{k} find v({E.q.lower()}) at={tq:.6g}e-9")
        meas += [f"f{k}_{j} find v({f.lower()}) at={tf:.6g}e-9" for j, f in enumerate(E.flags)]
    d.measure("s", meas)
    vals = iter(d.run(work, f"timber_{E.corner}")["s"])
    lvl = lambda v: "1" if v > 0.8 * d.vdd else "0" if v < 0.2 * d.vdd else "x"
    out = []
    for _ in cyc:
        row = {E.q: lvl(next(vals))}
        row.update({f: lvl(next(vals)) for f in E.flags})
        out.append(row)
    return out


def check(cell, corner: str, vfile: Path, work: Path) -> tuple[bool, str]:
    E = Element(cell, corner)
    cyc = cycles(E)
    model, spice = icarus(E, cyc, vfile, work), ngspice(E, cyc, work)
    bad = disagreements(cyc, model, spice)
    if bad:
        return False, f"{len(bad)} disagreements; " + "; ".join(bad[:3])
    n = sum(len(c["want"]) for c in cyc)
    return True, f"{len(cyc)} cycles, {n} intended values: model and ngspice agree"


def disagreements(cyc, model, spice) -> list[str]:
    """Every cycle and pin where the model, ngspice and the intended value are not all equal."""
    return [f"cycle {k} {pin}: intended {want}, model {m.get(pin)}, ngspice {s.get(pin)}"
            for k, (c, m, s) in enumerate(zip(cyc, model, spice)) for pin, want in c["want"].items()
            if not (m.get(pin) == s.get(pin) == str(want))]
