# PRAWL

A 3.3 V standard-cell library on its own thick-oxide row template for IHP SG13G2
(`sg13_hv_nmos` / `sg13_hv_pmos` only, full guard rings, straight gates), built around the
TIMBER flip-flop and latch.  Requirements: `../shared/SPEC.md` (next to this repository).

## Commands

```
make setup      # once: checks the tools and PDK_ROOT, makes .venv with the Python deps
make            # main job: build every cell from source and verify it (kit DRC, LVS), summary table
make test       # what CI runs (.ci/run): the main job plus the test suite
```

Needs on PATH: magic, netgen, klayout, ngspice, yosys, openroad, sta, iverilog; `PDK_ROOT`
holding `ihp-sg13g2`; `PYTHON_EXE` = the EDA Python that runs the kit's `run_drc.py`/`run_lvs.py`.
`JOBS=N` sets the parallelism (default: all cores).

## Layout of the repository

| folder | what |
|---|---|
| `template/` | `prawl.toml`: the row template (row height, site, rails, rings, tap policy) with the kit rule behind each value; `corners.toml`: PVT corners |
| `cells/<NAME>/` | `<NAME>.cdl`: hand-written schematic (M-prefix, for the kit LVS deck); `cell.toml`: function and placement recipe |
| `prawl/layout/` | the one generator: placement (`place.py`), in-cell router (`route.py`), Magic Tcl + GDS/LEF (`cell.py`), extraction, abutment array |
| `prawl/verify/` | kit DRC (`run_drc.py --no_density`), kit LVS (`run_lvs.py --run_mode=deep`) and netgen |
| `prawl/build.py` | `make`: everything above in parallel, writes `reports/cells.md` |
| `reports/` | generated reports (each names the command that regenerates it) |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs from elsewhere |

Outputs go to `build/` (never committed).
