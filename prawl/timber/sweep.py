"""Job lists (CI subset and full sweep), parallel run, evaluation into one results file."""
import json
import time
from dataclasses import asdict, dataclass, field, replace

from .runner import run_all
from . import EXTRACTED, WORK
from . import scenarios as sc
from . import search
from .params import CORNERS, load, variants
from .rules import judge, judge_relay, observe

GUARD = load()["rules"]["guard_frac"]


@dataclass
class Job:
    name: str
    kind: str                 # sweep | glitch | relay | power
    variant: str | None
    corner: str
    args: dict = field(default_factory=dict)
    override: dict = field(default_factory=dict)    # cell -> netlist file
    extracted: bool = EXTRACTED     # the declared values of the extracted cells (the _pex tables)

    @property
    def var(self):
        return variants(self.extracted)[self.variant] if self.variant else None

    def build(self):
        opts = {"netlist_override": self.override}
        make = {"sweep": sc.sweep, "glitch": sc.glitch, "relay": sc.relay, "power": sc.power,
                "levels": sc.levels}
        return make[self.kind](self.var, self.corner, **self.args, **opts)


def fractions(step: float, top: float = 1.1) -> list[float]:
    return [round(i * step, 4) for i in range(int(round(top / step)) + 1)]


def _chunks(xs, n):
    return [xs[i:i + n] for i in range(0, len(xs), n)]


def full_jobs(chunk: int = 24) -> list[Job]:
    jobs = []
    for vn, v in variants().items():
        for corner in CORNERS:
            c = v.c(corner)
            for level in v.levels:
                top = 1.4 if level == max(v.levels) else 1.1   # past c: the hold region
                lat = [f * c for f in fractions(1 / 20, top)]
                for i, part in enumerate(_chunks(lat, chunk)):
                    jobs.append(Job(f"{vn}_{corner}_L{level}_{i}", "sweep", vn, corner,
                                    {"level": level, "lateness": part}))
            jobs.append(Job(f"{vn}_{corner}_en0", "sweep", vn, corner,
                            {"level": 0, "en": 0, "lateness": [f * c for f in (0.1, 0.3, 0.6, 1.0)]}))
            if v.latch:
                # widths c/20, 0.15c, 0.3c, never below two input ramps (a glitch that reaches
                # the rail); starts every c/10 while the glitch ends inside c
                gl = [(p * c, max(w * c, 2 * sc.SLEW)) for w in (0.05, 0.15, 0.3)
                      for p in fractions(0.1, 1.0) if p * c + max(w * c, 2 * sc.SLEW) <= c + 1e-9]
                for i, part in enumerate(_chunks(gl, chunk)):
                    jobs.append(Job(f"{vn}_{corner}_glitch_{i}", "glitch", vn, corner,
                                    {"glitches": part}))
            else:
                jobs += relay_jobs(vn, corner)
            jobs.append(Job(f"{vn}_{corner}_power", "power", vn, corner, {"cycles": 7}))
    for corner in CORNERS:
        jobs.append(Job(f"DFFR_1_{corner}_power", "power", None, corner, {"cycles": 7}))
    return jobs


def relay_jobs(vn: str, corner: str) -> list[Job]:
    """Two elements in series: single-stage masking, relayed two-stage borrow (and the same with
    the relay cut), and for k = 2 the flag on the first error beyond k stages."""
    v = variants()[vn]
    c, b = v.c(corner), v.bounds(corner)
    late = [0.5 * b[0]]
    # single: B's data 0.1c early even when A's borrowed Q comes at its deadline b[0] + dq (with
    # -b[0] - 0.1c alone it came 30 ps before B's edge in the resized schematic TBFF2-C2 at tt,
    # so B borrowed and raised its select outputs, rightly, against the bench's expectation)
    single = sc.delta_ref(corner) - b[0] - v.dq(corner) - 0.1 * c
    out = [Job(f"{vn}_{corner}_relay_single", "relay", vn, corner,
               {"lateness": late, "a_level": 0, "delta": single}),
           Job(f"{vn}_{corner}_relay_two", "relay", vn, corner,
               {"lateness": late, "a_level": 0, "delta": 0.1 * c}),
           Job(f"{vn}_{corner}_relay_cut", "relay", vn, corner,
               {"lateness": late, "a_level": 0, "delta": 0.1 * c, "connected": False})]
    if v.k == 2:
        out.append(Job(f"{vn}_{corner}_relay_beyond", "relay", vn, corner,
                       {"lateness": [0.5 * (b[0] + b[1])], "a_level": 1, "delta": -0.3 * c}))
    return out


def ci_jobs() -> list[Job]:
    """CI subset on the short checking period: rule 1 at 27 C, rule 2 at 125 C on each element
    (the decks that judge the error path of each element), rule 3 at -40 C."""
    v3, vl = variants()["TBFF3-C2"], variants()["TBLAT-C2"]
    b = v3.bounds("tt")
    r1 = [0.0, 0.25 * b[0], 0.5 * b[0], 0.75 * b[0], b[0], 0.5 * v3.c("tt")]
    tb, c = vl.bounds("ff")
    gl = [(0.0, 0.5 * tb), (0.2 * tb, 0.6 * tb), (tb + 0.1 * (c - tb), 0.3 * (c - tb)),
          (tb + 0.5 * (c - tb), 0.4 * (c - tb)), (0.5 * tb, tb + 0.2 * (c - tb))]
    return ([Job("ci_rule1_TBFF3-C2_tt", "sweep", "TBFF3-C2", "tt", {"level": 0, "lateness": r1})]
            + [rule2_job(vn) for vn in RULE2_CI]
            + [Job("ci_rule3_TBLAT-C2_ff", "glitch", "TBLAT-C2", "ff", {"glitches": gl})])


RULE2_CI = ("TBFF3-C2", "TBFF2-C2", "TBLAT-C2")      # one variant per element


def rule2_job(vn: str, corner: str = "ss") -> Job:
    """Late data in the error-detection interval (select level tb of a flip-flop; after the
    latch's borrowing interval), with one masked cycle first and, where the level leaves one,
    a point past its deadline."""
    v = variants()[vn]
    b = v.bounds(corner)
    level = 0 if v.latch else v.tb
    top = 1 if v.latch else min(level, v.k - 1)      # the interval that level borrows up to
    lo, hi = b[top - 1], b[top]
    lat = [0.5 * b[0]] + [lo + f * (hi - lo) for f in ((0.2, 0.5, 0.8) if v.latch else (0.2, 0.5, 0.8, 1.0))]
    if hi < b[-1]:
        lat.append(0.9 * b[-1])
    return Job(f"ci_rule2_{vn}_{corner}", "sweep", vn, corner, {"level": level, "lateness": lat})


def hold_jobs(corners=CORNERS) -> list[Job]:
    """Rule 4 on the extracted cells, data 5 % past the stated hold bound (never taken) and 5 %
    inside it (taken where the bound is set), each on falling and rising data, the generator
    driving the whole group: each element (with its 2 ns generator) at every select level at
    once, the rest of the group at the last level (ci_hold_*), and the element at the last
    level with the whole group there (ci_holdtop_*: the calibration's fixture, where the last
    tap clocks every element's selected master and comes latest)."""
    from ..char.bench import netlist
    jobs = []
    for vn in RULE2_CI:
        v = variants(True)[vn]
        over = {cell: str(netlist(cell)) for cell in (v.element, v.generator)}
        for corner in corners:
            h, top = v.hold(corner), max(v.levels)
            late = [1.05 * h, 1.05 * h, 0.95 * h, 0.95 * h]
            jobs.append(Job(f"ci_hold_{vn}_{corner}", "levels", vn, corner,
                            {"lateness": late, "load_level": top}, override=over, extracted=True))
            jobs.append(Job(f"ci_holdtop_{vn}_{corner}", "sweep", vn, corner,
                            {"level": top, "lateness": late, "load_level": top}, override=over, extracted=True))
    return jobs


def reference(corners_needed, processes: int = 4, work=WORK) -> dict:
    """DFFR_1 per corner: clock-to-Q (mean of rise and fall), setup (10 % clock-to-Q push-out)
    and d2q = setup + clock-to-Q (data to Q at the setup limit), to compare with dq."""
    corners_needed = sorted(set(corners_needed))
    base = run_all([(sc.reference(c, [0.0])[0], work / "ref", f"ref_{c}") for c in corners_needed],
                   processes)
    tq = {c: 0.5 * (r["tq1"] + r["tq2"]) * 1e9 for c, r in zip(corners_needed, base)}
    ss = [search.Search(f"setup_{c}", lambda p, c=c: sc.reference(c, p),
                        lambda s, cy, a, c=c: s.q == cy.value and s.tq is not None
                        and s.tq <= 1.1 * tq[c], -0.3, 0.1) for c in corners_needed]
    br = search.run(ss, rounds=2, points=6, jobs=processes, workdir=work / "ref")
    out = {}
    for c in corners_needed:
        setup = -search.both(br[f"setup_{c}"])[0]
        out[c] = {"tq": tq[c], "setup": setup, "d2q": setup + tq[c]}
    return out


def run(jobs: list[Job], processes: int = 4, with_ref: bool = False, work=WORK) -> dict:
    """Run the jobs in `work`; return {'ref': DFFR_1 timing (with_ref), 'jobs': {name: {...}},
    'wall_s'}."""
    t0 = time.time()
    ref = reference([j.corner for j in jobs], processes, work) if with_ref else {}
    built = [j.build() for j in jobs]
    res = run_all([(deck, work / "runs", j.name)
                    for j, (deck, _) in zip(jobs, built)], processes)
    out = {}
    for j, (_, plan), r in zip(jobs, built, res):
        out[j.name] = evaluate(j, plan, r)
    return {"ref": ref, "jobs": out, "wall_s": time.time() - t0}


def evaluate(job: Job, plan, res: dict) -> dict:
    d = {"kind": job.kind, "variant": job.variant, "corner": job.corner,
         "override": {k: str(v) for k, v in job.override.items()},
         "args": {k: v for k, v in job.args.items()}}
    if job.kind == "power":
        d["power_uW"] = power_per_element(job, res)
        seen = observe(res, plan)
        d["tq"] = [s.tq for s in seen[2:4]]
        return d
    v = job.var
    if job.kind == "levels":          # one element per select level, each judged at its level
        d["verdicts"] = []
        for lv in plan.extra["levels"]:
            seen = observe(res, replace(plan, level=lv), f"l{lv}_")
            for x in judge(v, replace(plan, level=lv), seen, GUARD):
                x.rule = f"L{lv}:{x.rule}"
                d["verdicts"].append(asdict(x))
        return d
    if job.kind == "relay":
        sa, sb = observe(res, plan, "a"), observe(res, plan, "b")
        d["verdicts"] = [asdict(x) for x in judge_relay(v, plan, sa, sb, GUARD)]
        d["relay"] = plan.extra
    else:
        seen = observe(res, plan)
        d["verdicts"] = [asdict(x) for x in judge(v, plan, seen, GUARD)]
        d["tq"] = [s.tq for s in seen[1:3]]
        d["taps"] = {k: val * 1e9 for k, val in res.items() if k.startswith("tap") and val}
    return d


def power_per_element(job: Job, res: dict) -> dict:
    """uW per element: element supply, generator/N, CLK and D pin power/N (driver minus twin)."""
    from ..spice import corners
    vdd = corners()[job.corner]["vdd"]
    p = {k[2:]: -val * vdd * 1e6 for k, val in res.items() if k.startswith("i_")}
    n = sc.N_GROUP
    out = {"element": p["vdde"] / n,
           "generator": p.get("vddg", 0.0) / n,
           "clk_pin": (p["vpclk"] - p["vqclk"]) / n,
           "d_pin": (p["vpd"] - p["vqd"]) / n}
    out["total"] = sum(out.values())
    return out


def save(result: dict, path=WORK / "results.json"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path
