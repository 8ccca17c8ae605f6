"""Plan, simulate and compare: which entries are checked where, and the verdict per entry.

A plan is a list of jobs; a job is one bench at one sample point (its result cached under
build/libcheck, keyed by the extracted netlist and this checker's own source), and yields
measured values for items (corner, cell, entry, where).  Comparing a Liberty with the results
reads only the Liberty and the cache: a damaged copy is judged against the same simulations.
"""
import hashlib
import json
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ... import BUILD, ROOT
from . import benches as B
from .read import Library, LibertyError, evaluate, read

HERE = Path(__file__).parent
WORK = BUILD / "libcheck"
CORNERS = ("tt", "ss", "ff")
DELAY = ("cell_rise", "cell_fall")
TRANS = ("rise_transition", "fall_transition")
TESTS = {("setup", "rise_constraint"): "setup_rise", ("setup", "fall_constraint"): "setup_fall",
         ("hold", "rise_constraint"): "hold_rise", ("hold", "fall_constraint"): "hold_fall",
         ("recovery", "rise_constraint"): "recovery", ("removal", "rise_constraint"): "removal"}
PULSES = {"min_pulse_width_high": "clock_high", "min_pulse_width_low": "clock_low"}


def tolerances() -> dict:
    with open(HERE / "tolerances.toml", "rb") as f:
        return tomllib.load(f)


@dataclass(frozen=True)
class Job:
    corner: str
    cell: str
    bench: str          # comb, seq, latch_dq, clear, timber_q, flags, leakage, cap, constraint, pulse
    args: tuple         # bench arguments (pins, slews, loads, test)
    point: tuple = ()   # table indices the bench samples

    @property
    def key(self) -> str:
        return "_".join(str(x) for x in (self.bench, *self.args)).replace(".", "p").replace(" ", "")


def _points(table, full: bool) -> list[tuple]:
    """Interior point and the largest slew x load (full); the interior point only (sample)."""
    n, m = len(table.index_1), max(len(table.index_2), 1)
    pts = [((n - 1) // 2, (m - 1) // 2)]
    if full:
        pts.append((n - 1, m - 1))
    return pts


def _arc_bench(cell, arc, timber: bool) -> str:
    if arc.kind == "clear":
        return "timber_clear" if timber else "clear"
    if arc.kind == "falling_edge":
        return "flags"
    if timber:
        return "timber_q"
    if arc.kind == "rising_edge":
        return "seq"
    return "latch_dq" if cell.seq else "comb"


def plan(lib: Library, corner: str, cells: list[str], full: bool) -> list[Job]:
    jobs = []
    for name in cells:
        c = lib.cells[name]
        t = B.timber(name)
        if c.leakage or "cell_leakage_power" in c.attrs:
            jobs.append(Job(corner, name, "leakage", ()))
        if c.seq or B.definition(name):             # the ff/latch group against the cell
            jobs.append(Job(corner, name, "group", ()))
        for pin in c.inputs():
            if "capacitance" in c.pins[pin].attrs:
                jobs.append(Job(corner, name, "cap", (pin,)))
        for a in c.arcs:
            table = a.tables.get("cell_rise") or a.tables.get("cell_fall")
            if table is not None:
                kind = _arc_bench(c, a, bool(t))
                for i, j in _points(table, full):
                    sl, ld = table.index_1[i], table.index_2[j]
                    args = {"comb": (a.related, a.pin, sl, ld), "timber_q": (a.related, sl, ld)}.get(kind, (sl, ld))
                    job = Job(corner, name, kind, args, (i, j))
                    if job not in jobs:                   # one flags bench serves every flag
                        jobs.append(job)
            for tname, table in a.tables.items():
                if not tname.endswith("_constraint"):
                    continue
                test = TESTS[(a.kind.split("_")[0], tname)]
                if t:
                    jobs.append(Job(corner, name, "timber_constraint", (test,), (0, 0)))
                    continue
                for i, j in ([(0, 0), (len(table.index_1) - 1, len(table.index_2) - 1)] if full else [(0, 0)]):
                    jobs.append(Job(corner, name, "constraint", (test, table.index_1[i], table.index_2[j]), (i, j)))
        if name == "DFFR_1" or t:                        # reports/timber_power.md
            jobs.append(Job(corner, name, "element_power", ()))
        for pin in c.inputs():
            for attr, kind in PULSES.items():
                if attr in c.pins[pin].attrs:
                    kind = "clear_low" if c.seq.get("clear", "").lstrip("!") == pin else kind
                    jobs.append(Job(corner, name, "pulse", (kind,)))
    return jobs


def run_job(job: Job, lib_path: str) -> dict:
    lib = read(lib_path)
    cell = lib.cells[job.cell]
    work = WORK / job.corner / job.cell / job.key
    work.mkdir(parents=True, exist_ok=True)
    a = job.args
    guess = single_entry(cell, job)[1] if job.bench in ("constraint", "timber_constraint", "pulse") else None
    f = {"comb": lambda: B.comb_point(lib, cell, a[0], a[1], a[2], a[3], job.corner, work, "p"),
         "seq": lambda: B.seq_clock_q(lib, cell, a[0], a[1], job.corner, work, "p"),
         "latch_dq": lambda: B.latch_d_q(lib, cell, a[0], a[1], job.corner, work, "p"),
         "clear": lambda: B.clear_q(lib, cell, a[0], a[1], job.corner, work, "p"),
         "timber_clear": lambda: B.timber_clear(lib, cell, a[0], a[1], job.corner, work, "p"),
         "timber_q": lambda: B.timber_q(lib, cell, a[0], a[1], a[2], job.corner, work, "p"),
         "flags": lambda: B.timber_flags(lib, cell, a[0], a[1], job.corner, work, "p"),
         "leakage": lambda: B.leakage(lib, cell, job.corner, work),
         "cap": lambda: B.pin_cap(lib, cell, a[0], job.corner, work, "p"),
         "constraint": lambda: {"value": B.constraint(lib, cell, a[0], a[1], a[2], job.corner, work, "p", guess)},
         "timber_constraint": lambda: {"value": B.timber_constraint(lib, cell, a[0], job.corner, work, "p", guess)},
         "pulse": lambda: {"value": B.pulse(lib, cell, a[0], job.corner, work, "p", guess)},
         "element_power": lambda: {"value": B.element_power(lib, cell, job.corner, work, "p")},
         "group": lambda: B.group_function(lib, cell, job.corner, work, "p"),
         }[job.bench]
    try:
        res = f()
    except B.SimFailure as e:
        return {"error": str(e)}
    if isinstance(res.get("sense"), set):
        res["sense"] = sorted(res["sense"])
    return res


def _digest(job: Job) -> str:
    """Cache key: the cell's extracted netlist, the checker's own source, the job."""
    h = hashlib.sha256()
    h.update((BUILD / "cells" / job.cell / f"{job.cell}_pex.spice").read_bytes())
    if job.bench == "timber_constraint":          # measured in the group: the generator too
        gen = B.params_and_variant(job.cell)[1]["generator"]
        h.update((BUILD / "cells" / gen / f"{gen}_pex.spice").read_bytes())
    for p in sorted(HERE.glob("*.py")):
        h.update(p.read_bytes())
    h.update((HERE.parent.parent.parent / "timber" / "params.toml").read_bytes())
    h.update(repr((job.corner, job.bench, job.args)).encode())
    return h.hexdigest()


def _cached(job_and_lib):
    job, lib_path = job_and_lib
    f = WORK / job.corner / job.cell / f"{job.key}.json"
    d = _digest(job)
    if f.exists():
        got = json.loads(f.read_text())
        if got.get("digest") == d:
            return got["result"]
    res = run_job(job, lib_path)
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps({"digest": d, "result": res}, indent=1))
    return res


def simulate(jobs: list[Job], libs: dict, processes: int | None = None, progress=print) -> dict:
    """{job: result}; jobs run longest kinds first in a pool, each cached."""
    n = processes or int(os.environ.get("PRAWL_JOBS", 0)) or os.cpu_count() or 2
    order = {"timber_constraint": 0, "constraint": 1, "pulse": 2, "flags": 3, "timber_q": 3, "element_power": 3,
             "timber_clear": 4, "cap": 5, "leakage": 6}
    todo = sorted(jobs, key=lambda j: (order.get(j.bench, 9), j.cell))
    out = {}
    with ProcessPoolExecutor(max_workers=n) as pool:
        for k, (job, res) in enumerate(zip(todo, pool.map(_cached, [(j, str(libs[j.corner].path)) for j in todo])), 1):
            out[job] = res
            progress(f"  [{k}/{len(todo)}] {job.corner} {job.cell} {job.key}: "
                     f"{'FAILED ' + res['error'] if 'error' in res else 'done'}")
    return out


@dataclass
class Row:
    corner: str
    cell: str
    entry: str          # tolerance class: delay, transition, ..., timing_sense, timing_type
    where: str          # arc / pin / state and table point
    liberty: object
    simulated: object
    ok: bool
    ratio: float        # |liberty - simulated| / allowed (0 for exact entries that agree)


def _judge(rows, corner, cell, entry, where, lv, sv, tol):
    if isinstance(lv, str) or isinstance(sv, str):
        ok = lv == sv
        rows.append(Row(corner, cell, entry, where, lv, sv, ok, 0.0 if ok else float("inf")))
        return
    t = tol[entry]
    allowed = t["rel"] * abs(sv) + t["abs"]
    ratio = abs(lv - sv) / allowed
    rows.append(Row(corner, cell, entry, where, lv, sv, ratio <= 1.0, ratio))


def _arc(cell, job):
    a = job.args
    for arc in cell.arcs:
        if job.bench == "comb" and arc.kind == "combinational" and (arc.related, arc.pin) == (a[0], a[1]):
            return arc
        if job.bench == "latch_dq" and arc.kind == "combinational":
            return arc
        if job.bench == "seq" and arc.kind == "rising_edge":
            return arc
        if job.bench in ("clear", "timber_clear") and arc.kind == "clear":
            return arc
        if job.bench == "timber_q" and arc.kind == "rising_edge" and arc.related == a[0]:
            return arc
    return None


def _arc_rows(rows, corner, cell, arc, res, point, tol, label):
    i, j = point
    where = f"{label} [{i},{j}]"
    for name in DELAY + TRANS:
        if name in arc.tables:
            _judge(rows, corner, cell.name, "delay" if name in DELAY else "transition",
                   f"{name} {where}", arc.tables[name].at(i, j), res[name], tol)
    for name, table in arc.power.items():
        _judge(rows, corner, cell.name, "internal_power", f"{name} {where}", table.at(i, j), res[name], tol)
    if arc.sense is not None:
        _judge(rows, corner, cell.name, "timing_sense", label, arc.sense, res["sense"], tol)
    _judge(rows, corner, cell.name, "timing_type", label, arc.kind, res["kind"], tol)


def compare(lib: Library, corner: str, results: dict) -> list[Row]:
    """Every item of this corner's jobs: the Liberty's value beside the simulated one."""
    tol = tolerances()
    rows = []
    for job, res in results.items():
        if job.corner != corner:
            continue
        cell = lib.cells.get(job.cell)
        if cell is None or "error" in res:
            rows.append(Row(corner, job.cell, job.bench, job.key, None, res.get("error", "no cell"), False, float("inf")))
            continue
        try:
            _compare_job(rows, corner, cell, job, res, tol)
        except (KeyError, IndexError, ValueError, LibertyError) as x:    # the file lacks what the entry needs
            rows.append(Row(corner, job.cell, job.bench, job.key, None,
                            f"not comparable: {type(x).__name__} {x}", False, float("inf")))
    return named_units(lib, rows)


def _compare_job(rows, corner, cell, job, res, tol):
    """The rows of one job (compare)."""
    if job.bench == "flags":
        for arc in cell.arcs:
            if arc.kind == "falling_edge":
                _arc_rows(rows, corner, cell, arc, res[arc.pin], job.point, tol, f"{arc.related}->{arc.pin}")
    elif job.bench in ("comb", "latch_dq", "seq", "clear", "timber_clear", "timber_q"):
        arc = _arc(cell, job)
        if arc is None:
            rows.append(Row(corner, job.cell, job.bench, job.key, None, "no such arc", False, float("inf")))
            return
        _arc_rows(rows, corner, cell, arc, res, job.point, tol, f"{arc.related}->{arc.pin}")
        if job.bench == "seq":
            clk = B.Roles(cell).clk
            for edge in ("rise", "fall"):
                table = cell.pins[clk].pin_power.get(f"{edge}_power")
                if table is not None:
                    _judge(rows, corner, cell.name, "pin_power", f"{clk} {edge}_power [{job.point[0]}]",
                           table.at(job.point[0]), res[f"pin_{edge}_power"], tol)
    elif job.bench == "leakage":
        for cond, value in cell.leakage:
            _judge(rows, corner, cell.name, "leakage", f"when {cond}", value, res[cond], tol)
        got = [v for v in res.values() if not isinstance(v, str)]
        _judge(rows, corner, cell.name, "leakage", "cell_leakage_power", float(cell.attrs["cell_leakage_power"]),
               sum(got) / len(got) if len(got) == len(res) else "not every state simulated", tol)
    elif job.bench == "cap":
        pin = job.args[0]
        attrs = cell.pins[pin].attrs
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if name in attrs:
                _judge(rows, corner, cell.name, "capacitance", f"{pin} {name}",
                       float(attrs[name]), res[name], tol)
        for name in ("rise_capacitance_range", "fall_capacitance_range"):
            if name in attrs or name in res:       # either side without the other: a miss
                got = attrs.get(name, ("not in the Liberty",) * 2)
                want = res.get(name, ("no range measured",) * 2)
                for end, g, w in zip(("least", "greatest"), got, want):
                    _judge(rows, corner, cell.name, "capacitance", f"{pin} {name} {end}", g, w, tol)
    elif job.bench == "element_power":
        return                                        # a report's figure: compare_reports
    elif job.bench == "group":
        for out, where, got in group_rows(cell, corner, res):
            _judge(rows, corner, cell.name, "function", f"{out} {where}", got, "agrees", tol)
    else:
        where, value = single_entry(cell, job)
        _judge(rows, corner, cell.name, "min_pulse_width" if job.bench == "pulse" else "constraint",
               where, value, res["value"], tol)


UNIT_OF = {"delay": "time", "transition": "time", "constraint": "time", "min_pulse_width": "time",
           "capacitance": "capacitance", "leakage": "leakage", "internal_power": "energy", "pin_power": "energy"}


def named_units(lib: Library, rows: list[Row]) -> list[Row]:
    """Each row of a kind whose unit line is not the checker's own unit names that line (the
    values are compared converted: a line that disagrees with its numbers fails them all)."""
    for r in rows:
        kind = UNIT_OF.get(r.entry)
        if kind and abs(lib.units[kind] - 1) > 1e-9:
            r.where += f" [{lib.units['lines'][kind]}]"
    return rows


def group_model(cell, plan: dict) -> dict:
    """Each output's level at each sample as the Liberty's ff or latch group and the output's
    function say (no simulation): ff, state := next_state on each rising edge of clocked_on;
    latch, state := data_in while enable holds; then clear (state 0) and preset (1), both:
    clear_preset_var1; None where nothing has set the state yet."""
    s, v = cell.seq, dict(plan["init"])
    names = s.get("args") or ["IQ", "IQN"]
    state, out = None, {o: [] for o in cell.outputs() if _uses_state(cell, o, names)}
    events, k = plan["events"], 0
    for ts in plan["samples"]:
        while k < len(events) and events[k][0] <= ts:
            _, p, lv = events[k]
            old, v = v, {**v, p: lv}
            if s.get("kind") == "ff" and not evaluate(s["clocked_on"], old) and evaluate(s["clocked_on"], v):
                state = evaluate(s["next_state"], old)
            if s.get("kind") == "latch" and evaluate(s["enable"], v):
                state = evaluate(s["data_in"], v)
            c, pr = (evaluate(s[x], v) if s.get(x) else 0 for x in ("clear", "preset"))
            if c or pr:
                state = {"L": 0, "H": 1}.get(s.get("clear_preset_var1")) if c and pr else int(not c)
            k += 1
        for o in out:
            f = cell.pins[o].attrs["function"]
            out[o].append(None if state is None else
                          evaluate(f, {**v, names[0]: state, names[-1]: 1 - state}))
    return out


def _uses_state(cell, out: str, names) -> bool:
    f = cell.pins[out].attrs.get("function", "")
    return any(n in f.replace("!", " ").replace("(", " ").replace(")", " ").split() for n in names)


def group_rows(cell, corner: str, res: dict) -> list[tuple]:
    """(output, where, verdict) of the group check: the model's level against ngspice's at
    every sample the model decides; a level within 10 % of VDD of a rail reads 0 or 1, any
    other a disagreement.  A cell with no sequential group, or no output it decides, fails."""
    if not cell.seq:
        return [("-", "ff/latch group", "the Liberty states no ff or latch group for a sequential cell")]
    plan = B.function_plan(cell, corner)
    model = group_model(cell, plan)
    if not model:
        return [("-", "ff/latch group", "no output's function reads the group's state")]
    rows = []
    g = cell.seq
    desc = " ".join(f"{k} {g[k]}" for k in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset") if k in g)
    for o, want in model.items():
        got = [None if 0.1 < x < 0.9 else int(x >= 0.9) for x in res[o]]
        pairs = [(i, m, g_) for i, (m, g_) in enumerate(zip(want, got)) if m is not None]
        bad = [(i, m, g_) for i, m, g_ in pairs if m != g_]
        where = f"{g.get('kind')} group ({desc}) against ngspice, {len(pairs)} samples"
        if len(pairs) < len(want) // 2:
            rows.append((o, where, f"only {len(pairs)} of {len(want)} samples decided by the group"))
        elif bad:
            i, m, g_ = bad[0]
            rows.append((o, where, f"{len(bad)} differ, the first at {plan['samples'][i]:.2f} ns: "
                                   f"the Liberty's {o}={m}, ngspice {'X' if g_ is None else g_}"))
        else:
            rows.append((o, where, "agrees"))
    return rows


def single_entry(cell, job) -> tuple[str, float]:
    """The Liberty entry a constraint or pulse job measures: (where, value)."""
    if job.bench == "pulse":
        R = B.Roles(cell)
        pin, attr = {"clock_high": (R.clk, "min_pulse_width_high"), "clock_low": (R.clk, "min_pulse_width_low"),
                     "clear_low": (R.clr, "min_pulse_width_low")}[job.args[0]]
        return f"{pin} {attr}", float(cell.pins[pin].attrs[attr])
    for arc in cell.arcs:
        for tname, table in arc.tables.items():
            if tname.endswith("_constraint") and TESTS[(arc.kind.split("_")[0], tname)] == job.args[0]:
                i, j = job.point
                return f"{arc.pin} {arc.kind} {tname} vs {arc.related} [{i},{j}]", table.at(i, j)
    raise LibertyError(f"{cell.name}: no {job.args[0]} entry")


def worst(rows: list[Row]) -> dict:
    """(entry, corner) -> the row with the largest ratio."""
    out = {}
    for r in rows:
        k = (r.entry, r.corner)
        if k not in out or r.ratio > out[k].ratio:
            out[k] = r
    return out


def select(libs: dict, cells: list[str], full: bool) -> list[Job]:
    """The jobs of a run.  full: every cell at every corner.  Sample (CI): the cells in name
    order take the corners in turn, so every cell is checked at one corner and every corner
    holds a third of the cells, but the plain flip-flop and latch are checked at every corner
    (they alone have pin power, pulse widths, recovery and removal); a TIMBER element keeps
    one constraint test (setup_rise, hold_fall, setup_fall, hold_rise in turn) and the
    capacitance of the tap that test is against (every state of the other inputs: minutes);
    the ff/latch group check runs for every sequential cell at every corner."""
    corners = list(libs)
    names = sorted(set.union(*(set(l.cells) for l in libs.values())))
    for n in cells:
        if n not in names:
            raise LibertyError(f"{n}: no such cell in {', '.join(str(l.path) for l in libs.values())}")
    jobs = []
    for k, name in enumerate(names):
        if cells and name not in cells:
            continue
        plain_seq = any(l.cells[name].seq for l in libs.values() if name in l.cells) and not B.timber(name)
        group_everywhere = not full and not plain_seq and B.definition(name)   # the group check is cheap
        for c in (corners if full or plain_seq or group_everywhere else [corners[k % len(corners)]]):
            if name not in libs[c].cells:
                raise LibertyError(f"{libs[c].path}: no cell {name}")
            t = B.timber(name)
            test = ("setup_rise", "hold_fall", "setup_fall", "hold_rise")[k % 4]
            for job in plan(libs[c], c, [name], full):
                if group_everywhere and c != corners[k % len(corners)] and job.bench != "group":
                    continue
                if not full and job.bench == "timber_constraint" and job.args[0] != test:
                    continue
                if not full and t and job.bench == "cap" and job.args[0] != t[f"{test.split('_')[0]}_tap"]:
                    continue
                jobs.append(job)
    return jobs


def power_report(path: Path = ROOT / "reports" / "timber_power.md") -> dict:
    """{(row name, corner): element uW} of the committed TIMBER power report."""
    out = {}
    for line in path.read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) > 3 and cols[1] in CORNERS:
            try:
                out[(cols[0], cols[1])] = float(cols[2])
            except ValueError:
                pass
    return out


def compare_reports(results: dict, report: dict | None = None) -> list[Row]:
    """reports/timber_power.md's element power beside the checker's own bench: DFFR_1's row and
    each element's row with the 2 ns generator (its power barely depends on c)."""
    tol = tolerances()
    report = power_report() if report is None else report
    with open(ROOT / "timber" / "params.toml", "rb") as f:
        variants = tomllib.load(f)["variant"]
    rows = []
    for job, res in results.items():
        if job.bench != "element_power":
            continue
        name = job.cell if job.cell == "DFFR_1" else next(
            n for n, v in variants.items() if v["element"] == job.cell and v["generator"].endswith("C2_1"))
        got = report.get((name, job.corner))
        if "error" in res or got is None:
            rows.append(Row(job.corner, job.cell, "report_power", name, got, res.get("error", "no report row"),
                            False, float("inf")))
            continue
        _judge(rows, job.corner, job.cell, "report_power", f"reports/timber_power.md {name} element uW",
               got, res["value"], tol)
    return rows
