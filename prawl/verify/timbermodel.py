"""TIMBER Verilog models against ngspice on the extracted cells, at every decisive point.

    python -m prawl.verify.timbermodel [--fixture F] [--verilog V]     check the models
    python -m prawl.verify.timbermodel --fixture-from RESULTS [--invalid]   write the fixture

The fixture (tests/cases/timber_models/observed.json) holds what ngspice saw on the extracted
cells in the `sweep` and `glitch` jobs of a `python -m prawl.timber --full` run (RESULTS, with
PRAWL_TIMBER_NETLIST=extracted): per cycle the lateness a, glitch width w, settled value and the
observed Q/flags; with --invalid also a deck of its own with an invalid select code
(INVALID: S1 = 0, S2 = 1), and the sha256 of each extracted netlist used.

The check rebuilds each job's stimulus with prawl.timber.scenarios, runs Icarus on the
generator and the element models (Verilog rendered by prawl.views from the template), samples
Q and the flags as prawl.timber.rules.observe does, and compares at every decisive point.
Decisive (`decisive`): every D edge of the cycle lies farther than one sweep step (c/20) from
every boundary the Liberty implies for the job's element, select code, EN and edge sense: the
rising CLK edge (the flip-flop's M0, the latch with EN = 0) and, per tap that closes a latch on D
(the flip-flop's selected tap, the latch's DCK1 and DCK3), tap - setup .. tap + hold with the
tap anywhere between its early and late time.  The other cycles are counted as excluded.  Jobs
of other kinds (relay, levels, power) are not used.
Taps: OpenSTA writes an SDF for the generator and its N elements from the corner's Liberty
(the load is the N elements' tap pin capacitance: the least of each pin's range for the early
delay, the greatest for the late one), and Icarus annotates the generator's CLK -> DCKj IOPATHs
from it (the typical value OpenSTA writes, their mean); a load or slew outside the generator
table's index is refused.
The elements' setup against the tap (their sampling point) is set per corner from the Liberty
(Icarus ignores SDF timing checks).  The element models keep their tt delays (the bench's 0.06 ns
clock and 2 fF flag loads lie outside the TIMBER tables' grid).
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from .. import ROOT
from ..env import tool
from ..liberty import Lib, bilinear, kids, nums

FIXTURE = ROOT / "tests" / "cases" / "timber_models" / "observed.json"
LIBS = ROOT / "libs.ref" / "prawl" / "lib"
STEP = 1 / 20          # the sweep step, as a fraction of c: the decisive margin
INVALID = [("TBFF3-C2", "tt", {"S1": 0, "S2": 1}, [0.1, 0.2, 0.3, 0.55, 0.7, 0.85, 1.0, 1.1])]
REFRESH = ("PRAWL_TIMBER_NETLIST=extracted python -m prawl.timber --full; python -m "
           "prawl.verify.timbermodel --fixture-from build/timber_extracted/results_full.json --invalid")


class ModelError(RuntimeError):
    """Input the check cannot use: it fails, never passes."""


# --- taps from the Liberty: OpenSTA's SDF of the group ------------------------------------------
def liberty(corner: str) -> Path:
    from ..spice import corners
    p = LIBS / f"{corners()[corner]['name']}.lib"
    if not p.exists():
        raise ModelError(f"no Liberty for {corner}: {p}")
    return p


def bench_slew(lib: Lib) -> float:
    """The benches' clock ramp (0-100 %) as the Liberty's transition (its slew thresholds)."""
    from ..timber.scenarios import SLEW
    a = lib.root["attrs"]
    if float(a.get("slew_derate_from_library", 1)) != 1:
        raise ModelError("slew_derate_from_library is not 1")
    return SLEW * (float(a["slew_upper_threshold_pct_rise"]) - float(a["slew_lower_threshold_pct_rise"])) / 100


def _index(lib: Lib, table) -> tuple[list, list]:
    own = [k for k in table["kids"] if k["name"] in ("index_1", "index_2")]
    tpl = lib.templates[table["args"][0]]["kids"]
    pick = lambda n: next((nums(k["args"][0]) for k in own + tpl if k["name"] == n))
    return pick("index_1"), pick("index_2")


def element_pins(cell: str) -> tuple[list, list]:
    from .. import func
    c = func.load(cell)
    return c.inputs, c.outputs


def tap_loads(lib: Lib, var, n: int, end: str) -> dict:
    """tap -> {rise, fall}: the n elements' pin capacitance on each tap they use (pF), the
    least or the greatest of each pin's range (end)."""
    taps = [p for p in element_pins(var.element)[0] if p.startswith("DCK")]
    return {t: {e: n * lib.cap(var.element, t, e, end) for e in ("rise", "fall")} for t in taps}


def expected_taps(lib: Lib, var, n: int, end: str) -> dict:
    """tap -> {rise, fall} delay from the generator's CLK -> tap tables at the group's load
    (the least or the greatest of the pins' ranges: OpenSTA's early and late delays), refusing
    a slew or load outside the table's index (never extrapolated)."""
    slew, out = bench_slew(lib), {}
    for tap, load in tap_loads(lib, var, n, end).items():
        t = lib.timing(var.generator, tap, "CLK")
        out[tap] = {}
        for e in ("rise", "fall"):
            table = kids(t, f"cell_{e}")[0]
            i1, i2 = _index(lib, table)
            for what, v, ix in (("load", load[e], i2), ("input slew", slew, i1)):
                if not ix[0] <= v <= ix[-1]:
                    raise ModelError(f"{var.generator} pin {tap} (CLK -> {tap}, cell_{e}): {what} "
                                     f"{v:.4g} outside the table's range {ix[0]:g}..{ix[-1]:g} "
                                     f"({n} x {var.element} {tap}); not extrapolated")
            vals = [nums(r) for r in kids(table, "values")[0]["args"]]
            out[tap][e] = bilinear(i1, i2, vals, slew, load[e])
    return out


def group_netlist(var, n: int) -> str:
    ins, _ = element_pins(var.element)
    gins, gouts = element_pins(var.generator)
    taps = [p for p in gouts if p.startswith("DCK")]
    ports = sorted({p.lower() for p in ins + gins if not p.startswith("DCK")})
    lines = [f"module grp ({', '.join(ports)});", f"  input {', '.join(ports)};",
             f"  wire {', '.join(t.lower() for t in taps)};",
             f"  {var.generator} gen (" + ", ".join(f".{p}({p.lower()})" for p in gins + taps) + ");"]
    for i in range(n):
        lines.append(f"  {var.element} e{i} (" + ", ".join(f".{p}({p.lower()})" for p in ins) + ");")
    return "\n".join(lines + ["endmodule", ""])


def tap_sdf(var, corner: str, work: Path) -> tuple[Path, dict]:
    """OpenSTA's SDF of the group at the corner, reduced to the generator's CLK -> tap IOPATHs
    the elements use; returns it and per tap the rise delays (min, typ, max): min and max
    checked against the Liberty at the least and the greatest of the taps' capacitance ranges,
    typ (their mean) the one Icarus annotates."""
    from ..timber.scenarios import N_GROUP
    libp = liberty(corner)
    lib = Lib(libp)
    ends = {"min": expected_taps(lib, var, N_GROUP, "least"), "max": expected_taps(lib, var, N_GROUP, "greatest")}
    want = ends["max"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "group.v").write_text(group_netlist(var, N_GROUP))
    (work / "sta.tcl").write_text(
        f"read_liberty {libp}\nread_verilog group.v\nlink_design grp\n"
        f"create_clock -name clk -period 20 [get_ports clk]\n"
        f"set_input_transition {bench_slew(lib):.6g} [all_inputs]\n"
        "write_sdf -include_typ -digits 4 -no_timestamp -no_version group.sdf\nexit\n")
    p = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=work,
                       capture_output=True, text=True)
    sdf = work / "group.sdf"
    if p.returncode or not sdf.exists() or re.search(r"^(Error|Warning)", p.stdout + p.stderr, re.M):
        raise ModelError(f"sta failed on {work / 'sta.tcl'}: {(p.stdout + p.stderr)[-800:]}")
    m = re.search(r'\(CELLTYPE "%s"\)\s*\(INSTANCE gen\)(.*?)\n \)' % var.generator, sdf.read_text(), re.S)
    if not m:
        raise ModelError(f"{sdf}: no CELL for the generator instance gen")
    paths, taps = [], {}
    num = r"([-\d.]+)"
    for line in m.group(1).splitlines():
        io = re.match(rf"\s*\(IOPATH CLK (DCK\d) \({num}:{num}:{num}\) \({num}:{num}:{num}\)", line)
        if io and io.group(1) in want:
            tap, (r0, r1, r2, f0, f1, f2) = io.group(1), (float(x) for x in io.groups()[1:])
            for end, e, v in (("min", "rise", r0), ("max", "rise", r2), ("min", "fall", f0), ("max", "fall", f2)):
                if abs(v - ends[end][tap][e]) > 0.002:
                    raise ModelError(f"{sdf}: CLK -> {tap} {e} {end} {v} ns, the Liberty gives "
                                     f"{ends[end][tap][e]:.4f} ns at the group's load")
            paths.append(line.strip())
            taps[tap] = (r0, r1, r2)
    if sorted(taps) != sorted(want):
        raise ModelError(f"{sdf}: IOPATHs for {sorted(taps)}, the elements use {sorted(want)}")
    out = work / "taps.sdf"
    out.write_text('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "grp")\n (DIVIDER /)\n (TIMESCALE 1ns)\n'
                   f' (CELL\n  (CELLTYPE "{var.generator}")\n  (INSTANCE gen)\n  (DELAY\n   (ABSOLUTE\n'
                   + "".join(f"    {x}\n" for x in paths) + "   )\n  )\n )\n)\n")
    return out, taps


def constraints(lib: Lib, cell: str) -> dict:
    """{setup|hold: {rise, fall}} of D against its taps (scalar tables), from the Liberty."""
    out = {}
    for t in kids(lib.pin(cell, "D"), "timing"):
        kind = t["attrs"]["timing_type"].split("_")[0]
        out[kind] = {e: lib.lookup(kids(t, f"{e}_constraint")[0]) for e in ("rise", "fall")}
    if set(out) != {"setup", "hold"}:
        raise ModelError(f"{cell}: the Liberty gives D constraints {sorted(out)}, not setup and hold")
    return out


# --- decisive points ------------------------------------------------------------------------------
def boundaries(var, job: dict, taps: dict, cons: dict) -> list[dict]:
    """Where the Liberty says the outcome of a data edge changes, per edge sense, ns after the
    edge: {rise: (lo, hi), fall: (lo, hi)} for the CLK edge (M0; the latch with EN = 0) and for
    each tap that closes a latch on D (the flip-flop's selected tap; the latch's DCK1 and DCK3),
    from tap - setup to tap + hold, the tap anywhere from its early to its late time (taps:
    (min, typ, max) rise delays: the group's state is not known to the Liberty)."""
    en = job["args"].get("en", 1)
    out = [] if var.latch and en else [{"rise": (0.0, 0.0), "fall": (0.0, 0.0)}]
    if not en and not var.latch:
        return out
    for tap in (["DCK1", "DCK3"] if var.latch else [selected_tap(var, select_code(job))]):
        lo, _, hi = taps[tap]
        out.append({e: (lo + min(-cons["setup"][e], cons["hold"][e]), hi + max(-cons["setup"][e], cons["hold"][e]))
                    for e in ("rise", "fall")})
    return out


def select_code(job: dict) -> dict:
    if "select" in job:
        return job["select"]
    lv = job["args"].get("level", 0)
    return {"S1": int(lv >= 1), "S2": int(lv >= 2)}


def selected_tap(var, code: dict) -> str:
    """The CDL's mux: TBFF2_1 S1 ? DCK2 : DCK1; TBFF3_1 S1 ? (S2 ? DCK3 : DCK2) : DCK1."""
    if not code["S1"]:
        return "DCK1"
    return "DCK3" if var.k == 3 and code["S2"] else "DCK2"


def data_edges(cycle) -> list[tuple[float, str]]:
    """(time after the edge, rise|fall) of every D edge of a cycle."""
    from ..timber.scenarios import ONTIME
    up, down = ("rise", "fall") if cycle.value else ("fall", "rise")
    if cycle.kind == "glitch":
        return [(ONTIME, up), (cycle.a, down), (cycle.a + cycle.w, up)]
    return [(cycle.a, up)]


def decisive(cycle, bounds: list[dict], step: float) -> bool:
    """A cycle is decisive when each of its D edges lies farther than one sweep step from every
    boundary interval of its sense."""
    return all(t < b[e][0] - step or t > b[e][1] + step for t, e in data_edges(cycle) for b in bounds)


# --- Icarus -------------------------------------------------------------------------------------
def plan_of(job: dict):
    """The job's stimulus, rebuilt with the scenario functions (the deck text is not used)."""
    from ..timber.sweep import Job
    from ..timber import scenarios as sc
    j = Job("fixture", job["kind"], job["variant"], job["corner"], dict(job["args"]), extracted=True)
    if job["kind"] == "glitch":
        j.args["glitches"] = [tuple(g) for g in j.args["glitches"]]
    if job["kind"] not in ("sweep", "glitch"):
        raise ModelError(f"job kind {job['kind']} is not checked here")
    _, plan = j.build()
    return plan, sc._data_events(plan.cycles)


def testbench(var, job: dict, plan, events, cons: dict) -> str:
    from ..timber.scenarios import T, edge
    ins, outs = element_pins(var.element)
    gins, gouts = element_pins(var.generator)
    en = job["args"].get("en", 1)
    code = select_code(job)
    fixed = {"EN": en, **code}
    ncyc = len(plan.cycles)
    stop = edge(ncyc - 1) + 1.5 * T + 0.5
    ev = [(0.25 * T, "RESET_B", 1)] + [(t, "D", v) for t, v in events]
    for n in range(ncyc + 2):
        ev += [(edge(n), "CLK", 1), (edge(n) + T / 2, "CLK", 0)]
    L = ["`timescale 1ns/1ps", "module tb;",
         "  reg CLK = 0, D = 0, RESET_B = 0, GEN_EN = %d;" % (1 if var.latch else en)]
    L += [f"  reg {p} = {v};" for p, v in fixed.items() if p in ins]
    L += [f"  wire {p};" for p in outs + gouts]
    L.append(f"  {var.generator} gen (" + ", ".join(
        [f".{p}({p})" for p in gouts] + [".CLK(CLK)", ".EN(GEN_EN)"]) + ");")
    params = f"#(.SETUP_RISE({cons['setup']['rise']:.6g}), .SETUP_FALL({cons['setup']['fall']:.6g}))"
    L.append(f"  {var.element} {params} dut (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");")
    L.append('  initial $sdf_annotate("taps.sdf", tb);')
    L += [f'  always @({p}) $display("W {p} %.4f %b", $realtime, {p});' for p in outs + gouts]
    L.append("  initial begin")
    now = 0.0
    for t, p, v in sorted((round(t, 3), p, v) for t, p, v in ev if t <= stop):   # whole ps
        L.append(f"    #{t - now:.3f} {p} = {v};")
        now = t
    L += [f"    #{round(stop, 3) - now:.3f} $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def icarus(tb: str, vfile: Path, work: Path) -> dict:
    """pin -> [(time, value)] of every output change."""
    (work / "tb.v").write_text(tb)
    res = []
    for cmd in ([tool("iverilog"), "-gspecify", "-o", "tb.vvp", "tb.v", str(vfile)], [tool("vvp"), "-n", "tb.vvp"]):
        p = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
        msgs = [l for l in (p.stdout + p.stderr).splitlines()
                if re.search(r"error|SDF (ERROR|WARNING)", l, re.I)]
        if p.returncode or msgs:
            raise ModelError(f"{cmd[0]} in {work}: rc {p.returncode}: {' | '.join(msgs)[:800]}")
        res.append(p.stdout)
    waves = {}
    for line in res[-1].splitlines():
        tok = line.split()
        if tok[:1] == ["W"]:
            waves.setdefault(tok[1], []).append((float(tok[2]), tok[3]))
    return waves


def steady(wave: list, t0: float, t1: float):
    """0/1 when the signal holds that value over [t0, t1], else None (as rules.observe)."""
    v = "x"
    for t, x in wave:
        if t <= t0:
            v = x
        elif t <= t1:
            return None
    return int(v) if v in ("0", "1") else None


def observe(waves: dict, plan, outputs: list) -> list[dict]:
    from ..timber.scenarios import SETTLE, T, edge
    out = []
    for n in range(len(plan.cycles)):
        e = edge(n)
        got = {"Q": steady(waves.get("Q", []), e + T / 2, e + T - SETTLE)}
        got.update({o: steady(waves.get(o, []), e + 0.75 * T, e + 1.5 * T - 0.5) for o in outputs})
        out.append(got)
    return out


def annotated(waves: dict, taps: dict, job: dict, var) -> list[str]:
    """Each tap's first rise after cycle 1's edge comes at the SDF's delay (to the ps), or the
    annotation did not take; no tap rises when a flip-flop group's EN is 0."""
    from ..timber.scenarios import edge
    out = []
    for tap, d in sorted(taps.items()):
        rise = next((t - edge(1) for t, v in waves.get(tap, []) if v == "1" and t > edge(1)), None)
        want = None if (not var.latch and not job["args"].get("en", 1)) else d[1]
        if (rise is None) != (want is None) or (want is not None and abs(rise - want) > 0.0015):
            out.append(f"{tap} rose {rise} ns after the edge in Icarus, the SDF says {want}")
    return out


def parse_got(s: str) -> dict:
    out = {}
    for tok in s.split():
        k, v = tok.split("=")
        out[k] = None if v == "X" else int(v)
    return out


def fmt(d: dict) -> str:
    return " ".join(f"{k}={'X' if v is None else v}" for k, v in d.items())


def check_job(name: str, job: dict, vfile: Path, work: Path) -> dict:
    """{decisive, excluded, bad: [text]} for one fixture job."""
    from ..timber.params import variants
    var = variants(True)[job["variant"]]
    lib = Lib(liberty(job["corner"]))
    cons = constraints(lib, var.element)
    work.mkdir(parents=True, exist_ok=True)
    _, taps = tap_sdf(var, job["corner"], work)
    plan, events = plan_of(job)
    if len(plan.cycles) != len(job["cycles"]):
        raise ModelError(f"{name}: {len(job['cycles'])} observed cycles, the stimulus has {len(plan.cycles)}")
    outs = [o for o in element_pins(var.element)[1] if o != "Q"]
    waves = icarus(testbench(var, job, plan, events, cons), vfile, work)
    seen = observe(waves, plan, outs)
    bounds = boundaries(var, job, taps, cons)
    step = STEP * var.c(job["corner"])
    res = {"decisive": 0, "excluded": 0, "bad": [], "taps": annotated(waves, taps, job, var)}
    for cy, obs, model in zip(plan.cycles, job["cycles"], seen):
        if abs(cy.a - obs["a"]) > 1e-6 or abs(cy.w - obs["w"]) > 1e-6 or cy.value != obs["value"]:
            raise ModelError(f"{name} cycle {obs['n']}: observed a={obs['a']} w={obs['w']} value="
                             f"{obs['value']}, the rebuilt stimulus a={cy.a} w={cy.w} value={cy.value}")
        if not decisive(cy, bounds, step):
            res["excluded"] += 1
            continue
        res["decisive"] += 1
        spice = parse_got(obs["got"])
        if any(model.get(k) != v for k, v in spice.items()):
            res["bad"].append(f"{name} cycle {obs['n']} a={cy.a:.4f} w={cy.w:.4f}: ngspice "
                              f"{obs['got']}, model {fmt({k: model.get(k) for k in spice})}")
    return res


# --- the fixture ----------------------------------------------------------------------------------
def load_fixture(path: Path) -> dict:
    from ..timber.params import variants
    try:
        fx = json.loads(Path(path).read_text())
        for name, j in fx["jobs"].items():
            for k in ("variant", "corner", "kind", "args", "cycles"):
                j[k]
            variants(True)[j["variant"]]
            for c in j["cycles"]:
                c["n"], c["a"], c["w"], c["value"], parse_got(c["got"])
        fx["digests"].items()
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
        raise ModelError(f"{path}: unreadable fixture ({type(e).__name__}: {e}); refresh: {REFRESH}")
    if not fx["jobs"]:
        raise ModelError(f"{path}: no jobs; refresh: {REFRESH}")
    return fx


def stale(fx: dict) -> list[str]:
    """Cells whose extracted netlist differs from the one the observations were made on."""
    from ..char.bench import netlist_digest
    return [f"{cell}: extracted netlist {netlist_digest(cell)[:12]}, the fixture was made on "
            f"{d[:12]}; refresh: {REFRESH}" for cell, d in sorted(fx["digests"].items())
            if netlist_digest(cell) != d]


def check(fixture: Path, vfile: Path, work: Path) -> tuple[bool, list[str]]:
    fx = load_fixture(fixture)
    lines = stale(fx)
    ok = not lines
    for name, job in sorted(fx["jobs"].items()):
        try:
            r = check_job(name, job, vfile, work / name)
        except ModelError as e:
            ok = False
            lines.append(f"{name}: FAILED: {e}")
            continue
        ok = ok and not r["bad"] and not r["taps"] and r["decisive"] > 0
        lines.append(f"{name}: {r['decisive']} decisive, {r['excluded']} excluded, "
                     f"{len(r['bad'])} disagree" + "".join(f"\n  {b}" for b in r["bad"])
                     + "".join(f"\n  taps not annotated: {b}" for b in r["taps"])
                     + ("" if r["decisive"] else "\n  no decisive point: undecided"))
    return ok, lines


def fixture_jobs(results: dict) -> dict:
    out = {}
    for name, j in sorted(results["jobs"].items()):
        if j.get("kind") not in ("sweep", "glitch"):
            continue
        out[name] = {k: j[k] for k in ("variant", "corner", "kind", "args")}
        if "select" in j:
            out[name]["select"] = j["select"]
        out[name]["cycles"] = [{"n": v["cycle"], "a": v["a"], "w": v["w"], "value": v["value"],
                                "got": v["got"]} for v in j["verdicts"]]
    return out


def run_invalid(work: Path) -> dict:
    """ngspice on the extracted cells with an invalid select code (INVALID): one deck each."""
    from ..char.bench import netlist
    from ..timber import netlists, sweep
    from ..timber.params import variants
    from ..timber.runner import run_all
    out = {}
    for vn, corner, code, fs in INVALID:
        v = variants(True)[vn]
        over = {c: str(netlist(c)) for c in (v.element, v.generator)}
        name = f"{vn}_{corner}_S1{code['S1']}S2{code['S2']}"
        job = sweep.Job(name, "sweep", vn, corner, {"level": 0, "lateness": [f * v.c(corner) for f in fs]},
                        override=over, extracted=True)
        deck, plan = job.build()
        order = netlists.pins(netlists.load(v.element, over[v.element]), v.element)
        lines = deck.splitlines()
        i = next(k for k, l in enumerate(lines) if l.startswith("Xel "))
        f = lines[i].split()
        for pin, val in code.items():
            f[1 + order.index(pin)] = "vdd" if val else "0"
        lines[i] = " ".join(f)
        res = run_all([("\n".join(lines) + "\n", work, name)], 1)[0]
        out[name] = sweep.evaluate(job, plan, res) | {"select": code}
    return out


def write_fixture(results_path: Path, invalid: bool, out: Path = FIXTURE) -> Path:
    from ..char.bench import netlist, netlist_digest
    from ..timber.params import variants
    try:
        results = json.loads(Path(results_path).read_text())
        jobs = fixture_jobs(results)
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ModelError(f"{results_path}: unreadable results ({type(e).__name__}: {e})")
    if invalid:
        jobs |= fixture_jobs({"jobs": run_invalid(Path(results_path).parent / "models_invalid")})
    cells = sorted({c for j in jobs.values() for c in (variants(True)[j["variant"]].element,
                                                       variants(True)[j["variant"]].generator)})
    newer = [c for c in cells if netlist(c).stat().st_mtime > Path(results_path).stat().st_mtime]
    if newer:
        raise ModelError(f"{results_path} is older than the extracted netlists of {newer}: rerun it")
    fx = {"about": "ngspice observations on the extracted TIMBER cells (prawl.verify.timbermodel)",
          "source": {"file": Path(results_path).name, "command": results.get("command", "?"),
                     "invalid_select": INVALID if invalid else []},
          "digests": {c: netlist_digest(c) for c in cells}, "jobs": jobs}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(fx, indent=None, separators=(",", ":")).replace('},{"n"', '},\n{"n"') + "\n")
    return out


def render(work: Path) -> Path:
    """The TIMBER models (generators and elements) rendered from the template."""
    from .. import views
    from ..timber.params import variants
    names = sorted({c for v in variants(True).values() for c in (v.element, v.generator)})
    work.mkdir(parents=True, exist_ok=True)
    p = work / "timber_models.v"
    p.write_text(views.verilog(names))
    return p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prawl.verify.timbermodel", description=__doc__.split("\n")[0])
    ap.add_argument("--fixture", default=str(FIXTURE))
    ap.add_argument("--verilog", help="models to check (default: rendered from the template)")
    ap.add_argument("--work", default=str(ROOT / "build" / "timbermodel"))
    ap.add_argument("--fixture-from", metavar="RESULTS", help="write the fixture from a --full results file")
    ap.add_argument("--invalid", action="store_true", help="with --fixture-from: also run the INVALID decks")
    a = ap.parse_args(argv)
    try:
        if a.fixture_from:
            print("wrote", write_fixture(Path(a.fixture_from), a.invalid, Path(a.fixture)))
            return 0
        work = Path(a.work)
        ok, lines = check(Path(a.fixture), Path(a.verilog) if a.verilog else render(work), work)
    except ModelError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("models agree with ngspice at every decisive point" if ok else "FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
