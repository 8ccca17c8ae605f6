"""TIMBER sequentials (Release 2) at schematic level: benches, rule checks, tables.

One deck generator (bench.py) builds every ngspice deck from a scenario (scenarios.py);
rules.py turns measurements into pass/fail per rule; report.py writes reports/timber_*.md.
Cell netlists come from the hand CDL by default or from any file with the same subcircuit
(e.g. build/<cell>/<cell>_pex.spice), see netlists.py.
"""
from pathlib import Path

from .. import BUILD, ROOT

PARAMS = ROOT / "timber" / "params.toml"
WORK = BUILD / "timber"
