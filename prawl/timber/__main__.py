"""python -m prawl.timber [--ci | --full] [--reports] [--calibrate] [-j N]

--ci         the CI subset (three rules, one temperature each); exit status 1 on a failure
--full       every variant, corner, select level, glitch, relay and power bench
--windows    also the window/margin/hold searches (else the last --calibrate run's are used)
--reports    rewrite reports/timber_*.md from this run (with --full)
--rewrite    rewrite reports/timber_*.md from the last saved --full run, no simulation (e.g. once
             the schematic-level runs whose values the extracted reports show beside exist)
--calibrate  measure the interval windows and rewrite the b_ns tables in timber/params.toml
--variants A,B  calibrate only these variants (e.g. after a change to their generator)
--netlist CELL=FILE  use FILE (same subcircuit and pins) for CELL, e.g. an extracted netlist
"""
import argparse
import sys
import time

from . import WORK, report, sweep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prawl.timber", description=__doc__.split("\n")[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--ci", action="store_true")
    g.add_argument("--full", action="store_true")
    ap.add_argument("--reports", action="store_true")
    ap.add_argument("--rewrite", action="store_true")
    ap.add_argument("--windows", action="store_true")
    ap.add_argument("--calibrate", action="store_true")
    ap.add_argument("--variants", type=lambda s: s.split(","), default=None, metavar="A,B")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=FILE")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    override = dict(x.split("=", 1) for x in a.netlist)
    t0 = time.time()
    if a.rewrite:
        return rewrite()
    if a.calibrate:
        from .calibrate import calibrate
        calibrate(a.jobs, a.variants)
    if not (a.ci or a.full):
        return 0
    jobs = sweep.ci_jobs() if a.ci else sweep.full_jobs()
    for j in jobs:
        j.override = override
    result = sweep.run(jobs, a.jobs, with_ref=a.full)
    if a.full and a.windows:
        from .windows import windows
        result["windows"] = windows(jobs=a.jobs)
        result["windows_source"] = "this run"
    elif a.full and (WORK / "calibration.json").exists():
        import json
        result["windows"] = json.loads((WORK / "calibration.json").read_text())
        result["windows_source"] = "the last `python -m prawl.timber --calibrate` run"
    result["wall_s"] = time.time() - t0
    result["command"] = " ".join(["python -m prawl.timber"] + (argv or sys.argv[1:]))
    path = sweep.save(result, WORK / ("results_ci.json" if a.ci else "results_full.json"))
    fails = report.summary(result)
    print(f"results: {path}  wall {result['wall_s']:.0f} s")
    if a.full and a.reports:
        for p in report.write(result, result["command"]):
            print("wrote", p)
    return 1 if fails else 0


def rewrite() -> int:
    import json
    path = WORK / "results_full.json"
    if not path.exists():
        raise SystemExit(f"--rewrite: no saved full run ({path}); run --full first")
    result = json.loads(path.read_text())
    command = result.get("command", "python -m prawl.timber --full --reports")
    for p in report.write(result, command + "; python -m prawl.timber --rewrite"):
        print("wrote", p)
    return 1 if report.summary(result) else 0


if __name__ == "__main__":
    sys.exit(main())
