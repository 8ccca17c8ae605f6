"""LVS of a cell against its hand CDL, by every path the project uses, each with its reason.

- kit KLayout deck (`run_lvs.py --run_mode=deep`, sign-off).  It sets no tolerance for
  sg13_hv_nmos/sg13_hv_pmos, so W and L compare with KLayout's default relative tolerance of
  1e-6 (`default_relative_tolerance`, KLayout's dbDeviceClass.cc): any size change fails.
- Magic extraction + netgen with the kit's setup file (w and l within its `tolerance`, 1 %).
  A match needs a unique match, equivalent pin lists and no property error.
- port order: the layout's pin order (the Magic port indices, which the generator numbers in the
  CDL's order; a GDS keeps them as the order of its pin labels) equals the `.subckt` order, which
  a positional SPICE instance and the Verilog model rely on.  Both tools above match pins by name.

    python -m prawl.verify.lvs CELL --cdl FILE [--gds FILE] [--run-dir DIR]

runs every path on a user's edit (GDS default: the built one) and exits 0 only when all match.
"""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, ROOT
from ..cdl import CdlError, subckt_pins, to_x_prefix
from ..env import SetupError, kit_python, pdk_root, sim_env, tool


class LvsError(RuntimeError):
    pass


@dataclass
class Verdict:
    path: str            # which LVS path
    ok: bool
    reason: str

    def __bool__(self):
        raise TypeError("a Verdict has no truth value: read .ok")

    def __str__(self):
        return f"{self.path}: {'match' if self.ok else 'MISMATCH'} ({self.reason})"


# --- kit KLayout deck -----------------------------------------------------------------------

def klayout(gds: Path, cdl: Path, top: str, run_dir: Path) -> Verdict:
    """Kit deck run_lvs.py --run_mode=deep; the reason names the unmatched devices and pins."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [kit_python(), str(script), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=sim_env(), timeout=3000)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.log").write_text(log)
    path = "kit KLayout deck"
    if "Congratulations! Netlists match" in log and "Status           | PASS" in log:
        return Verdict(path, True, "netlists match")
    db_file = run_dir / f"{top}.lvsdb"
    if "Netlists don't match" not in log or not db_file.exists():
        return Verdict(path, False, f"run did not finish (see {run_dir / 'run_lvs.log'})")
    return Verdict(path, False, _lvsdb_reason(db_file))


def _lvsdb_reason(db_file: Path, most: int = 4) -> str:
    """The cross-reference's unmatched devices (with W and L of both sides) and pins."""
    import klayout.db as kdb
    lvsdb = kdb.LayoutVsSchematic()
    lvsdb.read(str(db_file))
    xref, match = lvsdb.xref(), kdb.NetlistCrossReference.Match
    found = []
    for pair in xref.each_circuit_pair():
        if pair.status() == match:
            continue
        for d in xref.each_device_pair(pair):
            if d.status() != match:
                found.append(f"device {_dev(d.second())} (schematic) vs {_dev(d.first())} (layout)")
        for p in xref.each_pin_pair(pair):
            if p.status() != match:
                found.append(f"pin {p.second() and p.second().name()} (schematic) vs "
                             f"{p.first() and p.first().name()} (layout)")
    more = f" and {len(found) - most} more" if len(found) > most else ""
    return "netlists do not match: " + ("; ".join(found[:most]) + more if found else "see the lvsdb")


def _dev(d) -> str:
    if d is None:
        return "none"
    return f"{d.expanded_name()} W={d.parameter('W'):.9g} L={d.parameter('L'):.9g}"


# --- Magic extraction + netgen --------------------------------------------------------------

EXTRACT = """gds read {gds}
load {top}
select top cell
port makeall
extract do local
extract all
ext2spice lvs
ext2spice -o {top}_lvs.spice
quit -noprompt
"""


def extract(gds: Path, top: str, run_dir: Path) -> Path:
    """Magic device netlist of a GDS; its pins are the GDS pin labels, in their order."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}_lvs.spice"
    out.unlink(missing_ok=True)
    script = run_dir / "extract_lvs.tcl"
    script.write_text(EXTRACT.format(gds=Path(gds).resolve(), top=top))
    rc = pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    p = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                       cwd=run_dir, capture_output=True, text=True, timeout=600, env=sim_env(),
                       stdin=subprocess.DEVNULL)
    (run_dir / "extract_lvs.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise LvsError(f"{gds}: Magic extraction of {top} failed (see {run_dir / 'extract_lvs.log'})")
    return out


def netgen(layout_spice: Path, cdl: Path, top: str, run_dir: Path) -> Verdict:
    """Magic-extracted netlist vs the hand CDL turned X-prefix, with the kit's setup file."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sch = run_dir / f"{top}_sch.spice"
    sch.write_text(to_x_prefix(Path(cdl).read_text()))
    out = run_dir / "netgen.out"
    out.unlink(missing_ok=True)
    p = subprocess.run([tool("netgen"), "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
                        f"{sch.resolve()} {top}", str(netgen_setup()), str(out.resolve())],
                       capture_output=True, text=True, cwd=run_dir, timeout=600)
    (run_dir / "netgen.log").write_text(p.stdout + p.stderr)
    return netgen_verdict(out.read_text() if out.exists() else "")


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech/netgen/ihp-sg13g2_setup.tcl"


def netgen_verdict(report: str) -> Verdict:
    """A match is a unique match with equivalent pin lists and no property error.  The top cell
    is compared last: its "Cell pin lists ..." line is the report's last one."""
    path = "Magic + netgen"
    final = report[report.rfind("Final result:"):] if "Final result:" in report else ""
    pins = re.findall(r"^Cell pin lists .*$", report, re.M)
    if not final:
        return Verdict(path, False, "netgen wrote no final result")
    if re.search(r"^Netlists do not match", report, re.M):
        return Verdict(path, False, "netlists do not match")
    if "pin matching" in final or not pins or pins[-1] != "Cell pin lists are equivalent.":
        return Verdict(path, False, "pin lists differ: " + (pins[-1] if pins else final.splitlines()[0]))
    if "Circuits match uniquely." not in final:
        return Verdict(path, False, final.splitlines()[0])
    if "Property errors were found" in final:
        errs = re.findall(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\((delta=[^)]*)\)", report, re.M)
        detail = "; ".join(f"{p} layout {a} vs schematic {b} ({d})" for p, a, b, d in errs[:4])
        return Verdict(path, False, "property errors: " + (detail or "see netgen.out"))
    return Verdict(path, True, "unique match, pin lists equivalent, no property error")


# --- port order ------------------------------------------------------------------------------

def port_order(layout_spice: Path, cdl: Path, top: str) -> Verdict:
    lay = subckt_pins(Path(layout_spice).read_text(), top)
    sch = subckt_pins(Path(cdl).read_text(), top)
    if lay == sch:
        return Verdict("port order", True, " ".join(sch))
    return Verdict("port order", False, f"layout {' '.join(lay)} vs schematic {' '.join(sch)}")


def no_devices(layout_spice: Path, top: str) -> Verdict:
    """A cell without transistors (TAP, FILL): Magic must extract no device and keep VDD and VSS
    as two separate pins (a short would merge them)."""
    text = Path(layout_spice).read_text()
    pins = subckt_pins(text, top)
    devices = sum(1 for line in text.splitlines() if line[:1] in ("X", "M", "x", "m"))
    ok = sorted(pins) == ["VDD", "VSS"] and devices == 0
    return Verdict("Magic rails", ok, f"pins {' '.join(pins)}, {devices} devices")


# --- every path ------------------------------------------------------------------------------

def check(cell: str, cdl: Path, gds: Path, run_dir: Path) -> list[Verdict]:
    """Every LVS path on (gds, cdl); a cell without devices gets the rails check instead."""
    run_dir = Path(run_dir)
    text = Path(cdl).read_text()
    try:
        subckt_pins(text, cell)
    except CdlError:
        raise LvsError(f"{cdl}: no .SUBCKT {cell}") from None
    layout = extract(gds, cell, run_dir / "magic")
    if not re.search(r"^\s*M", text, re.M):
        return [no_devices(layout, cell)]
    return [klayout(gds, cdl, cell, run_dir / "klayout"),
            netgen(layout, cdl, cell, run_dir / "netgen"),
            port_order(layout, cdl, cell)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prawl.verify.lvs",
                                 description="LVS of one cell by every path the project uses")
    ap.add_argument("cell")
    ap.add_argument("--cdl", required=True, type=Path, help="the schematic (hand CDL) to check")
    ap.add_argument("--gds", type=Path, help="layout (default: the built build/cells/CELL/CELL.gds)")
    ap.add_argument("--run-dir", type=Path, help="work folder (default: build/lvs/CELL)")
    a = ap.parse_args(argv)
    if not (ROOT / "cells" / a.cell / "cell.toml").exists():
        print(f"unknown cell {a.cell} (no cells/{a.cell}/cell.toml)", file=sys.stderr)
        return 2
    gds = a.gds or BUILD / "cells" / a.cell / f"{a.cell}.gds"
    for what, f in (("CDL", a.cdl), ("GDS", gds)):
        if not f.is_file():
            hint = " (run make cells first)" if what == "GDS" and not a.gds else ""
            print(f"{what} file {f} does not exist{hint}", file=sys.stderr)
            return 2
    try:
        verdicts = check(a.cell, a.cdl, gds, a.run_dir or BUILD / "lvs" / a.cell)
    except (LvsError, CdlError, SetupError) as e:
        print(f"LVS of {a.cell}: {e}", file=sys.stderr)
        return 2
    for v in verdicts:
        print(v)
    ok = all(v.ok for v in verdicts)
    print(f"LVS {a.cell}: {'clean' if ok else 'FAILED'} ({gds} vs {a.cdl})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
