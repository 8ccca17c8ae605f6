# PRAWL block flow

Any Verilog design on PRAWL rows, from RTL to a routed, merged GDS that passes the kit's DRC and
LVS, timed by OpenSTA at the three corners.

```
make -C flow                                            # the every-cell block (designs/prawl_allcells.v)
make -C flow VERILOG_FILES="a.v b.v" TOP=mytop CLOCK_PORT=clk [CLOCK_PERIOD=20]
make -C flow gcd                                        # OpenROAD-flow-scripts' gcd, read from $FLOW_HOME
make -C flow note                                       # block + gcd, writes ../reports/flow.md
make -C flow notap-drc                                  # the block without taps must fail the kit latch-up rules
```

Needs the library built (`make` at the top: `build/cells/*/*.gds`) and its released views in
`libs.ref/prawl/` (LEF, CDL, three Liberty files); `LIB_DIR=...` points elsewhere.  Results go to
`build/flow/<TOP>/` (`results/`, `reports/`, `logs/`); `reports/summary.json` holds the numbers.
`../reports/flow.md` names the commit its runs were made at; CI routes the every-cell block in
every run and fails when the report's figures for it (cells, area, DRC, LVS, slacks, TAP and
filler counts; not the step times, wall seconds) differ from its own run
(tests/test_flow.py::test_flow_report_is_this_run).  The gcd rows are not remade in CI.

| variable | default | meaning |
|---|---|---|
| `VERILOG_FILES`, `TOP` | the every-cell block | design sources and top module |
| `CLOCK_PORT`, `CLOCK_PERIOD` (ns), `IO_PCT` | `clk`, template/signoff.toml (20, 0.2) | default constraints (`scripts/constraint.sdc`, below); `SDC=` brings your own |
| `CORE_UTIL` (%) or `CORE_SIZE` ("w h" µm) | 45 | core size |
| `PLACE_DENSITY` | 0.65 | global placement density |
| `CORE_MARGIN` (µm) | 4.0 | core to die edge; at least the NWell overhang of the template |
| `PDN_PITCH`, `PDN_WIDTH` (µm) | 40, 1.6 | Metal4 straps joining the Metal1 rails |
| `CTS_BUF` | `CLKBUF_4` | clock tree buffer |
| `THREADS` | 2 | OpenROAD threads |

## Steps (`make <step>` runs up to it)

1. `synth` — Yosys (`scripts/synth.tcl`): `synth -flatten`, `dfflibmap`, `abc -D <period>` on the
   typical Liberty, `insbuf` (port-to-port and constant-driven ports), then `hilomap` to the tie
   cells, one tie cell per constant pin (fanout 1: no tie net spans the block); a constant left
   in the netlist stops the step.  Taps, fillers, ties and `dont_use` cells (the TIMBER cells)
   are kept out of mapping.  Hand-instantiated row cells need `(* keep *)`.
2. `floorplan` — rows of the template's site; tracks at the template pitches (Metal1/3/5 at the
   Metal1 pitch, Metal2/4 at the site width, offset 0); pins; power grid: Metal1 rails of the
   template's rail width on the cell rails, Metal4 straps.  A design larger than its core stops
   here, and so does a clock port that is not a port of the design (the constraints are read first).
3. `place` — global placement, `repair_design` (with 50 % slew and capacitance margins: a
   net's extracted wire capacitance is up to 1.5 x its correlated estimate, below), detailed
   placement.  The estimates (placement, CTS, global routing) use the wire RC of
   `flow/parasitics.toml`: the tech LEF's Metal3 (signals) and Metal4 (clocks) values with the
   capacitance scaled by the ratio of the routed every-cell block's OpenRCX ss extraction to the
   plain estimate, summed over its nets (`make -C flow wire-caps` after a run: signal 2.40,
   clock 1.97).  Per net the ratio spreads from 1.0 to 3.7 (10th-90th percentile), so a long
   chain of short nets can still meet setup on the estimate and miss it after extraction
   (tests/cases/flow_defects/late_path.v at 11.5 ns: +0.10 ns at global routing, -2.22 ns at ss
   in sign-off); STA then stops the run.
4. `cts` — `clock_tree_synthesis` with `CTS_BUF`, setup/hold repair over the three corners,
   legalisation, then tap cells (see below).
5. `grt` — global routing, then `repair_design` and `repair_timing` (setup and hold) on the
   parasitics of the routed guides, re-routed incrementally; 6. `drt` — detailed routing on
   Metal2-Metal5; a routing violation left stops the flow.
7. `finish` — fillers (widest first), `global_connect`, DEF, Verilog, CDL (with fillers, the cell
   subcircuits appended), SPEF per corner (OpenRCX with the kit rules `template/corners.toml`
   pairs with each corner: max/nom/min for ss/tt/ff; `reports/rcx.json`); checks the
   tap policy on the DEF, and for the every-cell block that every row cell is in it.
8. `gds` — KLayout merge of the DEF with the cell GDS, kit layer map (`scripts/merge_gds.py`).
9. `sta` — OpenSTA, `define_corners ss tt ff`, each corner with its Liberty and SPEF; writes the
   constraints it held (`reports/sta_constraints.sdc`) and `reports/sta.json` (the worst setup
   and hold slack per corner, and per corner and clock), and **fails** on negative setup or hold
   slack at any corner for any clock (the message names corner, check and clock), a clock with
   no constrained path, and any max-slew or max-capacitance violator, naming the worst pin and
   its cell (also a worst slack below zero that OpenSTA's violator count takes as zero: it
   treats a capacitance within 1 fF of its limit as met).
10. `signoff` — kit `run_drc.py --no_density` and `run_lvs.py --run_mode=deep` on the merged GDS
    (the project's runners in `prawl/verify`).

**Default constraints** (SPEC.md "Sign-off values"), each named once in `template/signoff.toml`:
clock period 20 ns, 50 % duty, uncertainty 0.25 ns setup / 0.10 ns hold, input and output delay
20 % of the period (against the first clock; `CLOCK_PORT="clk_a clk_b"` puts a clock, named
after its port, on each, all at that period with their edges aligned), input transition 0.2 ns
on every input, 10 fF on every output, derates 0.95 early / 1.05 late on cell and net delays at
every corner, `set_max_transition 1.6` on the design.
`tests/test_signoff.py` reads the spec's table and list from `../shared/SPEC.md` and compares
them with `template/corners.toml`, `template/signoff.toml`, the every-cell block's
`sta_constraints.sdc`, `rcx.json` and Liberty per corner, and the Liberty limits.

Every number of the row comes from `template/prawl.toml` and cell roles (ties, buffer,
`dont_use`) from the Liberty, through `python -m prawl.flow config` → `build/flow/<TOP>/platform.tcl`.

**Tap cells.** Logic cells carry their own ties; the tapless fillers need a tie within
`[tap] max_tap_distance`.  OpenROAD's `tapcell` puts a fixed grid down before placement: with a
per-row pitch of 9.6 µm no cell wider than that fits (DFFR_1 is 16.32 µm), and with
`-distance 9.6` (checkerboard) a row gets a tap every 19.2 µm, which leaves filler runs longer than
the template allows.  So the flow places taps after the last legalisation, in the whitespace only:
one where a whitespace run touches a row end, then one every `max_tap_distance`.  The finish step
checks every row of the DEF against that rule.  That the rule is the kit's latch-up rule is
shown by `make -C flow notap-drc`: the routed block with every TAP turned into a filler of the
same width, merged and run through the kit DRC, must hit LU.d/LU.d1 and no other rule (CI runs
it on the every-cell block).

**Failures.** A missing Verilog file, an unknown top, a design that does not fit, or any failing
step stops the flow with `flow: step '<step>' failed; log: <path>`.  `make run` (the default)
starts from an empty work folder and the GDS is written under a temporary name and renamed only
when complete, so a failed run leaves no GDS.
