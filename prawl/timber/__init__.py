"""TIMBER sequentials (Release 2) at schematic level: benches, rule checks, tables.

One deck generator (bench.py) builds every ngspice deck from a scenario (scenarios.py);
rules.py turns measurements into pass/fail per rule; report.py writes reports/timber_*.md.
Cell netlists come from the hand CDL by default or from any file with the same subcircuit
(e.g. build/<cell>/<cell>_pex.spice), see netlists.py.  PRAWL_TIMBER_NETLIST=extracted in the
environment runs every bench on the Magic-extracted (R and C) netlists of the library build
instead, in its own work directory (build/timber_extracted).
"""
import os

from .. import BUILD, ROOT

PARAMS = ROOT / "timber" / "params.toml"
EXTRACTED = os.environ.get("PRAWL_TIMBER_NETLIST", "cdl") == "extracted"
if os.environ.get("PRAWL_TIMBER_NETLIST", "cdl") not in ("cdl", "extracted"):
    raise SystemExit("PRAWL_TIMBER_NETLIST must be cdl or extracted")
WORK = BUILD / ("timber_extracted" if EXTRACTED else "timber")
