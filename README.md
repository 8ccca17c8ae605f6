# PRAWL

A 3.3 V standard-cell library on its own thick-oxide row template for IHP SG13G2
(`sg13_hv_nmos` / `sg13_hv_pmos` only, full guard rings, straight gates), built around the
TIMBER flip-flop and latch.  Requirements: `../shared/SPEC.md` (next to this repository).

## Commands

```
make setup      # once: checks the tools and PDK_ROOT, makes .venv with the Python deps
make            # main job: build every cell from source and verify it (kit DRC, LVS), summary table
make test       # what CI runs (.ci/run): build, characterise, then the test suite
```

`.ci/run` runs these two (`make setup`, `make test`) and ends, whatever the tests gave, with
the **unmet list** (`make unmet`, also written to `reports/unmet.md`): every target of the
spec (`spec/targets.toml`, a byte copy of `../shared/targets.toml`: `cp ../shared/targets.toml
spec/`) that this run's checks do not show built and met, with the measured figure beside its
target and the reason.  `spec/checks.toml` maps each target id to the pytest tests that show
it (their outcomes in this run, recorded by the `prawl.testrun` plugin in
`build/testrun.json`), a figure measured from this run or read from a committed report (a
report's figure counts only once a test of the run re-checks it), or `none` with the reason
there is no check yet.  The list fails nothing by itself; CI skips nothing (a skipped, xfailed
or deselected test fails `make test`); long runs outside CI are make targets.  A test case that
fails in the current design stays in as a listed miss (`spec/misses.toml`: node id, target,
reason): it runs, its failure does not fail `make test` when every failure of the run is listed
(`prawl.testrun --misses`), and the unmet list gives its reason under its target.

Needs on PATH: magic, netgen, klayout, ngspice, yosys, openroad, sta, iverilog; `PDK_ROOT`
holding `ihp-sg13g2`; `PYTHON_EXE` = the EDA Python that runs the kit's `run_drc.py`/`run_lvs.py`.
`PDK`, when set, must be `ihp-sg13g2` (the Makefile sets it; a Python entry point run by hand
with another `PDK` stops and says so).
`JOBS=N` sets the parallelism (default: all cores).  Python packages come from `pyproject.toml`
(jinja2, pytest, pytest-xdist, klayout, liberty-parser), installed by `make setup`.

Other targets:

| target | what |
|---|---|
| `make char` | full characterisation: every cell at tt/ss/ff on the Magic-extracted (R+C) netlists into `build/char` |
| `make views` | write the released views `libs.ref/prawl/{cdl,lef,lib,verilog}` from `build/` (commit them) |
| `make compare` | `reports/compare_kit.md`: PRAWL beside the nearest `sg13g2_stdcell` cell |
| `make funcsim` | functional proof: ngspice on the extracted netlists vs Icarus on the Verilog models, tt and ss |
| `make timber` | TIMBER benches at schematic level, all variants at -40/27/125 C; `reports/timber_*_cdl.md` |
| `make timber-calibrate` | measure the TIMBER interval windows, rewrite `timber/params.toml` (about 39 min on 3 processes) |
| `make timber-extracted` | the same calibration and benches on the extracted cells; `reports/timber_{rules,margin,power}.md` (calibration 35 min on 6 processes, then the latch variants again with `--variants`, 6.5 min on 8; sweep 23 min on 6: the runs that made the committed reports) |
| `python -m prawl.timber --rewrite` | rewrite the TIMBER reports from the last saved full run, no simulation (`PRAWL_TIMBER_NETLIST=extracted` for the extracted ones: their schematic columns come from the last `make timber-calibrate` and `make timber`) |
| `make timber-char` | Liberty numbers of the TIMBER elements and generators into `timber/char/` (then `make views`); the elements 29 min on 8 processes (1732 s; with DFFR_1 and DLATCH_1 on their own load indices, 1814 s), each generator job 2-9 min; CI checks a sample of them independently, every entry's digest and every table, capacitance and leakage entry's consistency (below), and fails when a kept file is older than the netlist or the c it was measured with |
| `make tap-rule` | the tap rule against the kit DRC: every arrangement of FILL_4 and FILL_1 up to one site past its limits, `reports/tap_rule.md` (CI runs case c-02 and rows at and past each limit: tests/test_tap_rule.py) |
| `make libcheck-full` | the independent Liberty check of every cell at every corner, `reports/libcheck.md` (CI checks a sample); 7317 s on 8 processes (2026-12-20, a clean-clone CI run beside it for its first 70 minutes) |
| `python -m prawl.timber.cells` | `reports/timber_cells.md`: area, clock-to-Q, setup/hold, leakage, power of each element beside DFFR_1 |
| `make -C flow ...` | place and route a design on PRAWL rows (see `flow/README.md`) |
| `make unmet` | the unmet list from the last `make test` (`reports/unmet.md`) |

## The library

| cell | function |
|---|---|
| INV_1, INV_2, INV_4 | Y = !A |
| BUF_2, CLKBUF_4 | X = A (CLKBUF_4 balanced for clock trees) |
| NAND2_1, NOR2_1, AOI21_1, OAI21_1 | Y = !(A&B), !(A\|B), !(A1&A2\|B1), !((A1\|A2)&B1) |
| MUX2_1, XOR2_1 | X = S ? A1 : A0, X = A ^ B |
| DFFR_1 | rising-edge D flip-flop, active-low asynchronous RESET_B (Q CLK D RESET_B) |
| DLATCH_1 | latch transparent while GATE is high (Q D GATE) |
| TIEHI, TIELO | L_HI = 1, L_LO = 0 (no gate on a rail) |
| TAP, FILL_1, FILL_4 | tie cell; tapless fillers |
| TBFF2_1, TBFF3_1 | TIMBER flip-flops, k = 2 (TB, TB) and k = 3 (TB, ED, ED) intervals (Q SO1 SO2 [ERR] CLK D DCK1..DCKk S1 S2 RESET_B) |
| TBLAT_1 | TIMBER latch, continuous borrowing (Q ERR CLK D DCK1 DCK3 EN RESET_B) |
| DCKGEN2C2_1, DCKGEN2C4_1, DCKGEN3C2_1, DCKGEN3C4_1 | delayed-clock generators, one per group of TIMBER elements: DCKj = CLK delayed by about j*c/k, held low when EN = 0; C2/C4 name the c at tt: on the extracted cells with a group of 8 elements on the taps, c at tt is 2.84-3.54 ns (C2) and 3.85-4.46 ns (C4), on the hand CDL (no junction capacitance) 2.00-2.41 and 2.88-3.12 ns (`timber/params.toml` b_ns_pex and b_ns, from `make timber-extracted` and the calibration of the hand CDL) |
| RELAYOR2_1 | Y = A \| B, minimum size: ORs the select outputs of fan-in TIMBER elements |

The TIMBER family is `dont_use` (synthesis never maps registers onto it): instantiate it.  The
transition detector and the set-dominant error latch are inside each TIMBER cell, not separate
cells: they read the masters' internal nodes, share the element's clock buffers and must see
the same clock edges as the masters (a separate detector cell would add four pins, their wiring
and skew between the compare window and the latches it watches).  The delay cells are the
generators (one per group), the error-relay OR is `RELAYOR2_1`.

### TIMBER timing (Liberty model)

Each TIMBER element is an `ff()` on CLK with these arcs and checks (prawl/char/timber.py):
- CLK -> Q (rising_edge): on-time data.
- DCK1 -> Q (rising_edge): data borrowed in the first interval reaches Q at the first tap (the
  flip-flops pass the delayed master at that edge; the latch passes data on arrival and never
  later, so its arc is measured with D arriving at the tap).  STA takes the later launch, so the
  next stage is timed as if this one borrowed: safe, pessimistic by up to one interval for a
  stage that never borrows (`set_disable_timing -from DCK1 -to Q` on an instance gives the
  no-borrowing view).
- D: setup_rising against DCK1 (the end of the first time-borrowing interval at select level 0)
  and hold_rising against the last tap (the end of the checking period c): short paths must be
  longer than c + hold.  Both are measured in the group, per data edge: the variant's 2 ns
  generator drives the element and [group] n - 1 more (one `m=` instance, at level 0) from an
  ideal CLK, and the offset counts from the tap's 50 % crossing at the element pin in the same
  run.  (With the other elements at the flag level, where the last tap clocks every selected
  master, TBFF3_1's DCK3 at tt moved 20.4 ps with D's edge near it, past the fixture's 20 ps
  guard that a point's tap is the quiet runs' edge: that fixture is not used, and how much
  the hold measured from a heavier tap's crossing differs was not measured; STA times the tap
  itself at the group's greatest capacitance, below.)  Setup
  has a push-out criterion, as the plain flip-flops: the new data must be on Q by the tap +
  1.1 x Q's delay from the tap for data that arrives well before it (flip-flops: halfway between
  CLK and the tap; the latch: at the tap), with no error flag.
- CLK -> SO1/SO2/ERR (falling_edge): the select/error outputs change on the falling CLK edge.
- The tap times, and so c, come from the generator's CLK -> DCKj arcs: time with propagated
  clocks (`set_propagated_clock [all_clocks]`), so the delayed-clock nets carry the generator's
  delay at the sum of the group's tap capacitances.  A tap's load depends on the element's
  state: where it clocks the selected master (TBFF2_1's DCK2 at select level 1) it draws
  several times its deselected charge (at tt, over every state of the other inputs:
  TBFF2_1's DCK1 1.77-21.59 fF and DCK2 1.62-21.25 fF, TBFF3_1's DCK2 1.94-27.12 and DCK3
  1.69-27.13 fF, rising edges; the Liberty stated 1.67 fF for TBFF2_1's DCK2, its deselected
  value, until the session of 2026-12-18).  So every pin of a TIMBER element states a
  range (`rise/fall_capacitance_range (least, greatest)` over every state of the other inputs,
  below), which OpenSTA applies per path: the least on early paths (a setup check's capture
  tap), the greatest on late ones (a hold check's capture tap, a launch); `capacitance` and
  `rise/fall_capacitance` state the greatest for tools that read one value.  Both cases of
  tests/test_tap_loads.py put DCKGEN2C2_1 before eight TBFF2_1 (OpenSTA with each case's
  lines, one run per row): case c-07 (all at level 1, a short path into one, which by the case
  the extracted group takes a cycle early) is a hold violation at every row, which the
  deselected DCK2 stated before passed by 0.19-0.89 ns (DCK2 at 2.870 ns at tt; now 3.659 ns,
  the rows fail by 0.31-0.71 ns); case c-04 (level 0, a falling D after the capturing edge,
  which by the case the extracted group loses) is a setup violation at every row, which the
  single DCK1 value stated before (its charge in the selected state) passed by 0.07-0.25 ns
  (DCK1 at 1.886 ns at tt; now 1.193 ns, the rows fail by 0.54-0.99 ns).  The price: a setup
  check against DCK1 assumes the lightest group, where DCK1 comes earliest (0.69 ns before the
  all-selected group's arc at tt: less borrowing than a group at level 0 gives), and a hold
  check against the last tap the heaviest (DCK2 3.659 ns after CLK at tt, at 8 x its
  greatest).  tests/test_timber_sta.py checks OpenSTA's slacks on a three-register pipeline
  (tests/cases/timber_sta) against a hand computation from the Liberty tables, and a short
  path into a TBFF2_1 whose generator drives a full group (hold.v, hold.sdc: 3.150 ns at tt,
  after DCK2 at the deselected load + the hold once measured with ideal taps, before DCK2 +
  the group's hold): OpenSTA flags it, and on the extracted cells at the last select level
  that data is taken one cycle early (0.2 ns later it is not).
- A relayed borrow (select level 1 or 2: the master follows DCK2/DCK3) is not in the Liberty; it is
  verified by simulation (Verilog model and ngspice, `make funcsim`).
- Keep CLK high well past c: with CLK high for only c + 2 ns, the extracted TBFF2_1 at ss did
  not set its error latch for data in the last interval (the detector window is CLK & tap);
  the characterisation and the benches use the study's clock (20 ns, 50 % duty).  The C4
  generators' segments are sized so that with the group's load their last tap at 125 C comes
  6.1-7.0 ns after CLK (`prawl/timber/dckgen.py`): as first drawn it came at 8.1-9.1 ns, under
  2 ns before CLK falls, and the C4 variants then raised no flag late in their checking period
  at 125 C.  The TIMBER element tables use a 3 x 3 grid (slews 0.1/0.4/1.6 ns, loads
  5/20 fF and the element's top, 102-103 fF: template/char.toml `[cell_loads]`), constraints are
  scalars, and there is no clock-pin power.
- The generators have a load index of their own (template/char.toml `[cell_loads]`, 2-281 fF):
  a generator drives its [group] n = 8 elements (up to 221 fF, 8 x the greatest of TBFF3_1's DCK3 at ff), and
  its `max_capacitance` is the top of that index, where its transition reaches 3.2 ns at ss
  (tests/test_generator_loads.py checks the cover against the released pin capacitances).

Routing: the library LEF gives the TIMBER elements (the cells that route on Metal3) an abstract
view (`prawl/layout/lef.py`, `abstract`): pins that reach Metal2 are offered on Metal2 only,
Metal1-only pins keep their Metal1 inside a window of one Metal1 blockage over the cell, and
every other routing shape stays a blockage (tests/test_lef_abstract.py checks that no shape is
lost).  With Magic's full view (about 1400 rectangles per element) OpenROAD's pin access did not
finish in 30 CPU minutes; with the abstract view the every-cell block, which holds a TIMBER slice
(both generator kinds at c = 2 and 4 ns, the three elements, the relay OR), routes in about two
minutes and its merged GDS passes the kit DRC and LVS.

The Verilog models (`libs.ref/prawl/verilog/prawl.v`) follow the hand CDL: Q from the rising
CLK edge, the master at the selected tap (TBFF3_1: `S1 ? (S2 ? DCK3 : DCK2) : DCK1`, so the
invalid code S1 = 0, S2 = 1 selects DCK1 in both), flags at the falling CLK edge; a master takes
D as it was the Liberty's setup (per data edge) before its tap.  The models carry no tap delay of
their own: the generator's CLK -> DCKj delays come from the Liberty through SDF.
`python -m prawl.verify.timbermodel` has OpenSTA write the SDF of a generator driving its
[group] n elements at each corner (a load or slew outside the generator's table is refused)
with `write_sdf -include_typ` (Icarus applies the typical value; by default OpenSTA writes
(min::max) with none, and Icarus then annotates no IOPATH, leaving the model's 10 fF tap
delays; with the tap pins' capacitance ranges the typical is the mean of the early and late
delay), Icarus annotates it under `iverilog -gspecify`, and the models are compared with what ngspice saw on the extracted cells
(tests/cases/timber_models/observed.json: every cycle of the extracted sweep and glitch jobs,
both data edges, every select level, and one invalid-code deck) at every decisive point: a cycle
whose every D edge lies more than one sweep step (c/20) from every boundary the Liberty implies
(the CLK edge; tap - setup .. tap + hold of each tap that closes a latch on D, the tap anywhere
between its early and late delay: the group's state is not in the Liberty).  The other cycles
are counted as excluded.  tests/test_timber_models.py runs it in CI (Icarus and OpenSTA only),
with planted models (taps at the 10 fF point; DCK3 for the invalid code) that must disagree.
`make funcsim` also runs the models against ngspice on the extracted netlists on one stimulus
per element (on-time, borrowed, relayed, flagged, too-late and glitching data).

Views for users, laid out like the kit's `libs.ref/<lib>`:
`libs.ref/prawl/lib/prawl_{tt_3p30V_27C,ss_3p00V_125C,ff_3p60V_m40C}.lib`,
`libs.ref/prawl/lef/prawl.lef` (with the site `PRAWLSite`, use it with the kit's
`sg13g2_tech.lef`), `libs.ref/prawl/verilog/prawl.v` (functional models with `specify`;
`iverilog -gspecify` applies the delays: each path the tt Liberty arc at 0.1 ns and 10 fF,
bilinear on the cell's own indices; its header lists the four TIMBER paths with no Liberty arc,
DCK2/DCK3 => Q repeating DCK1 => Q and TBLAT_1's D => Q from its kept d_q;
tests/test_verilog_delays.py checks every path; the TIMBER elements' were at 5 fF before),
`libs.ref/prawl/cdl/prawl.cdl`.

Functional proof (`make funcsim`, `prawl/verify/funcsim.py`; CI: tests/test_views.py at tt and
ss): the extracted netlist in ngspice and the Verilog model in Icarus on one stimulus, every
output compared at every sample.  Combinational cells: every input vector.  DFFR_1 and
DLATCH_1: one input changes per 2.5 ns step and the output is sampled at the end of each, so
D moves with the clock low and with it high, both clock edges are judged, and the clear is
asserted and released with the clock low and with it high (then 16 random single changes; 60
samples for DFFR_1, 36 for DLATCH_1).  Stand-ins with the cell's ports must fail it at tt and
ss (tests/test_funcsim_standins.py): case c-01 (DFFR_1 as Q = D AND RESET_B with no clock,
DLATCH_1 as two inverters) and the built cell behind a wrong wrapper (DFFR_1 on the falling
edge, with a synchronous clear or none; DLATCH_1 open while GATE is low, at tt); the built cell
behind the same wrapper unchanged passes.  Before this stimulus, D moved only right after the
clock fell and Q was sampled only at the end of the high phase, where a flip-flop, a latch and
a wire all give Q = D: the c-01 stand-ins, the synchronous clear and the open-low latch passed.
The TIMBER elements have their own stimulus (`prawl/verify/timbersim.py`, above).

## Row template and layout

`template/prawl.toml` is the one table every generator reads; each value names the kit rule
behind it.  Row: 18 Metal1 tracks = 7.56 µm, site 0.48 µm (the Metal2 pitch), Metal1 rails
0.30 µm.  Every cell has a p+ tie ring (VSS) around its NMOS and an n+ tie ring (VDD) around its
PMOS; the vertical ring sides sit on the cell edges so neighbours share them, and cells abut
in R0, MX, MY and R180.

Tap policy (template/prawl.toml [tap], `template.tap_run_legal`): every logic cell and TAP
carries tie Cont on its rings and on Metal1 fingers at both edges; FILL_1 and FILL_4 carry none.
A run of fillers between two cells that carry ties is legal up to 9.12 µm (19 sites) in any
arrangement, and up to 10.56 µm (22 sites) when its FILL_4s lie together at one end of it (a
gap filled widest first, as the flow fills); a run from such a cell to a row
end, up to 4.32 µm (9 sites) in any arrangement and 4.80 µm (10 sites) with its FILL_4s
together.  Each limit is the longest run that the kit DRC (LU.d, LU.d1: tie Activ within 6 µm
of a tie Cont) passes in every arrangement of its kind, and one site longer it marks some
(reports/tap_rule.md, `python -m prawl.verify.taprule`: every arrangement of FILL_4 and FILL_1
from one site to one site past the longer limits, between two TAPs and at either row end).  The
kit marks only the tie Activ its 6 µm reach cuts, so its verdict depends on the arrangement:
TAP FILL_4 FILL_1 FILL_1 FILL_4 FILL_4 FILL_1 FILL_1 FILL_4 TAP (9.60 µm) is marked while TAP +
5 FILL_4 + TAP (9.60 µm) and runs of FILL_1 alone of 24 sites between two TAPs (the longest
tried) and 12 to a row end (13 are marked) pass; the rule does not count on the latter.  A filler's distance to a TAP is not the rule
(the sentence this replaces said within 9.6 µm of a TAP or logic cell): TAP + 3 FILL_4 at a row
end, every filler within 5.76 µm of the TAP, is marked.  The flow keeps inside the rule: a TAP
wherever a run would pass 9.6 µm (20 sites), gaps filled widest first, never a filler at a row
end (`prawl/flow.py` check_taps on every routed block, which also applies the rule).  CI shows
the rule with the kit DRC (tests/test_tap_rule.py): case c-02 (TAP and FILL_4 rows, with the
case's verdicts) and rows at each limit and one site past it, between TAPs and between logic
cells, at either row end, in R0 and MX.

The one generator (`prawl/layout/`): a cell is its hand CDL (`cells/<NAME>/<NAME>.cdl`) plus
a placement recipe (`cells/<NAME>/cell.toml`: two rows of column tokens, written by hand or by
`python -m prawl.layout.auto CELL`, which anneals the pairing and order of the devices for
short nets and few nets across any column); `place.py` turns it into Activ/GatPoly/Cont shapes,
`route.py` wires it on a Metal1/Metal2 grid that encodes the spacing rules (cells with
`metal3 = true`, the TIMBER elements, also get horizontal Metal3 through Via2: one row of
100 devices does not route on two layers), `cell.py` writes Magic Tcl and runs Magic in batch
for the `.mag`, GDS and LEF.  The schematic is never derived from the layout.

Verification (`make`): the kit's `run_drc.py --no_density` (maximal deck with the thick-oxide
rules) over a sheet holding every cell alone (tapless cells between two TAP cells) and
the abutment array (every ordered pair of cells, four orientations, cut into rows of about
150 µm that share their end cells and checked as several GDS sheets in parallel), and LVS by
three paths (`prawl/verify/lvs.py`), each giving its verdict and reason.  Results: `reports/cells.md`.

| LVS path | a match needs | device size tolerance |
|---|---|---|
| kit `run_lvs.py --run_mode=deep` against the hand CDL (sign-off) | "Netlists match" and status PASS | W and L within a relative 1e-6 of the mean: the kit deck sets no tolerance for `sg13_hv_nmos`/`sg13_hv_pmos`, so KLayout's default applies (`default_relative_tolerance` in KLayout's `dbDeviceClass.cc`) |
| Magic extraction of the GDS + netgen with the kit's setup file (`libs.tech/netgen/ihp-sg13g2_setup.tcl`; X-prefix netlist derived mechanically from the same CDL) | a unique match, equivalent pin lists and **no property error** | w and l within the setup file's `tolerance` (1 %, of the mean) |
| port order | the layout's pin order equals the CDL's `.subckt` order | - |

Both tools match pins by name, so a `.subckt` line with two ports swapped passes them; the port
order path catches it.  The generator numbers the Magic ports in the CDL's order, and a GDS
keeps them as the order of its pin labels (Magic's `port makeall` reads them back).  The
released CDL and the Verilog module keep the same order (`tests/test_views.py`).

A device resized by less than netgen's 1 % (0.95 % in the test) passes netgen and fails the kit
deck: netgen is the second opinion, the kit deck is the sign-off.  To check an edit of your own:

```
python -m prawl.verify.lvs NAND2_1 --cdl my/NAND2_1.cdl [--gds my/NAND2_1.gds] [--run-dir DIR]
```

runs every path (GDS default: the built one, `build/cells/NAND2_1/NAND2_1.gds`), prints each
verdict with its reason, and exits 0 only when all match (1 on a mismatch, 2 on an unknown cell,
a missing file or a CDL without that `.SUBCKT`).

CI damages copies of built cells (`tests/test_integrity_damage.py`, `tests/test_lvs_damage.py`,
helpers in `tests/damage.py`, patches in `tests/cases/lvs_damage/`) and prints each catch as
`CAUGHT: <damage> -> <check> (<message>)`: a spacing cut (kit DRC), the only contact of a gate
removed, two pin labels swapped, an inner wire cut (kit LVS), a LEF pin moved (pin check), and
the two that LVS alone must fail, on copies whose GDS stays clean in the kit DRC: one device's W
or L of NAND2_1 and DFFR_1 just past each path's tolerance on each side (1.05 x: kit deck 1.05e-6,
netgen 1.05 %) with the cases just inside (0.95 x) beside them, and two ports swapped in the
`.subckt` line (NAND2_1 A/B and Y/A, DFFR_1 D/CLK, TBFF2_1 D/DCK1).

## Characterisation

`template/char.toml` holds the ranges: input slews 0.05-3.2 ns (20-80 %), loads 2-160 fF (per
drive where a cell has a load index of its own, `[cell_loads]`: each output's `max_capacitance`
is the top of its cell's load index, the load at which the cell's slowest output transition, at
the top of its input slews, reaches 3.2 ns at ss, measured by `python -m prawl.char --top-load`:
0.142 pF for RELAYOR2_1 to 1.52 pF for CLKBUF_4, 0.201 pF for DFFR_1 and DLATCH_1, 0.102 to
0.103 pF for the TIMBER elements, whose error/select flags are their slowest outputs; one index
per cell, so a TIMBER Q, at 1.0 to 1.3 ns there, is held to its flags' range),
7 x 7 NLDM tables; constraints on a 2 x 2 slew grid.  Every point is a short ngspice transient
(Gear integration: with the trapezoidal rule the supply current of the R+C netlists rang for
ever; `rshunt=1e14`, or TBFF2_1's initial operating point at -40 C fails.  The shunt's value
does not matter, 1e14 to 1e18 ohm give TBFF2_1's D charge to 6 digits, but its presence does:
without any, that charge is 5 % smaller and DCKGEN3C4_1's CLK -> DCK3 rise 1 % earlier, found
by the independent check below: nodes with no DC path that any shunt pins) on the extracted
netlist that stops once the output is within 2 % of its rail and the
supply current is below 2 nA (5 x the largest leakage of any cell); sequential states are
prepared from the inputs.

The extracted netlist (`prawl/layout/extract.py`) takes its resistors from Magic's `extresist`
and every capacitor, ground and coupling, from a C-only Magic extraction of the same cell:
`extresist` moves each coupling capacitor to the substrate (Magic's source says so; no option
of Magic 8.3 keeps them), so the DFFR_1 netlist it wrote kept none of the 40 non-zero
couplings between signal nets.  A capacitor to a supply is spread over the signal net's
sub-nodes (in the shares of capacitance `extresist` gave them), a coupling between two signal
nets joins their ports (spread over the sub-nodes it moved TBLAT_1's Q edges by 0.2 ps of 430
and took 2.5 x the ngspice time).
The build checks every cell: per pair of nets and per net's total, the R+C netlist holds the
C-only capacitance within 0.01 % + 1e-5 fF (pieces are written to 6 digits, Magic prints the
C-only values to 1e-5 fF).  The netlist is the same text on every build: Magic numbers a net's
sub-nodes in hash order, so they are renamed by their devices and neighbours, parasitics are
sorted and resistors rounded to 3 digits.

Setup/hold, recovery/removal: the data edge is swept towards the clock edge (four sweeps of
seven points, each bracketing the first failure of the last: 4.6 ps), a point passing when Q
crosses 50 % within 1.1 x the reference clock-to-Q and ends right (judged 2.5 ns after the last
edge).  The value the clock must take is established 2 ns before the tested edges, and D
settles 1 ns before a pulse (the independent check below found DLATCH_1's hold at ss 0.032 ns
with the old 0 still propagating, against -0.007 ns, and its minimum gate pulse 0.228 ns with
D's edge 0.27 ns before the pulse, against 0.26 ns).  As in Liberty, a check is
named by the constrained pin's edge: hold `rise_constraint` moves D's rising edge after the
clock (the old 0 must stay).  Minimum pulse widths: the same sweep on the width.

Worst states (each table or value is the largest over the states tried):
- combinational arcs: every vector of the other inputs under which the output follows the pin;
- pin capacitance (charge over a 0.4 ns edge / VDD, rising and falling, outputs at 2 fF):
  every vector of the other inputs, and for sequential cells each stored Q (DLATCH_1's D
  with the latch open: 9.3 fF against 1.9 fF closed); TIMBER elements: every vector of the
  other inputs (taps, selects, CLK, D; the clear inactive), each stored Q and D at either
  level while the clear is applied (their second master keeps it: TBFF2_1's S1 at ff 5 %
  more), and a range: the least and the greatest over those states of the whole charge / VDD
  and the charge to the edge's 50 % crossing / (VDD / 2) (what a driver's delay to 50 %
  sees); the other cells state the greatest alone, which OpenSTA applies to early paths too:
  a driver's early delay into such a pin is computed at its heaviest state (DLATCH_1's D:
  9.3 fF where 1.9 fF may be all it draws), optimistic for a hold check by that difference's
  share of the delay (not measured);
- DFFR_1 RESET_B -> Q: CLK low or high, D 0 or 1; which state is slower depends on slew and
  load (Q = 1, D = 1, CLK high against low: +14 to +18 % at 3.2 ns and the top load, -0.4 to
  -4.3 % at 0.1 ns / 10 fF over the three corners, `pytest -s
  tests/test_char_conventions.py -k slower_clear`), and the table keeps the slower;
- clock -> Q, D -> Q of the open latch: one state (the other inputs are the function's).

Leakage: per state, an operating point without shunt resistors (ngspice's `rshunt` passes about
33 fA per node, more than a thick-oxide cell leaks at tt and ff; a leakage deck whose shunts could
pass 1 % of its least leakage is rejected) on the extracted netlist for combinational cells, on
the hand CDL for sequential cells (every node preset from a transient).

Internal power: energy from VDD, integrated until the supply current has settled, over a rise
and a fall of the output, minus C_load x VDD^2, halved, for both edges.  Per edge from VDD
alone a falling output went negative (INV_1 tt -0.0105 pJ at 0.05 ns: the charge the rising
input couples into VDD through the PMOS gate comes back on the falling edge); the cycle is what
the cell dissipates and is never negative.  The clear arc (Q falls only) keeps its own
edge's energy.  Tests: no table negative; INV_1, BUF_2, CLKBUF_4 and MUX2_1 at tt equal, within
2 %, a bench of their own that integrates 25 ns past each edge (at 0.05 ns / 160 fF and
3.2 ns / 2 fF; the old integration, stopped at 98 % of the rail, missed 2 % of C_load VDD^2).
Energy does not rise with load everywhere: at slow input slews, in the last stage of
multi-stage cells (CLKBUF_4) and on the clear arc it falls, because the short-circuit current
shrinks as the output slows (INV_1 tt at 3.2 ns: 0.29 pJ at 2 fF, 0.16 pJ at 160 fF).

## Independent Liberty check

`prawl/verify/libcheck/` re-simulates the released Liberty with nothing of the characteriser:
its own deck writer (the extracted subcircuit instantiated by its own port line), stimulus,
measurement (waves written by ngspice's `wrdata`, crossings, transitions and charges measured
in Python; transients with the characteriser's `rshunt`, see above, operating points without),
bisection, and its own reading of the Liberty (liberty-parser: functions, `when`
states, thresholds, table indices and units come from the file: time_unit,
capacitive_load_unit, leakage_power_unit and voltage_unit are read and every number converted
into the checker's ns, pF, pW and pJ (internal power: capacitance x voltage^2), a unit line
missing or unreadable stops it, and each compared row of a kind whose line is not the
checker's unit names that line; case c-06, a copy with "1nW", "1ps" or (1,ff), fails every
entry of that kind at each corner naming the line, "1000ps" passes; before, no check read a
unit line).  prawl/liberty.py, the reader of the tests, the TIMBER reports and the model
check, converts nothing and refuses a file whose units are not 1ns, (1,pf), 1pW and 1V.  Per cell and corner it checks every
entry type the cell has: cell_rise/cell_fall and the transitions of every arc, with the arc's
timing_type and timing_sense taken from which input edge moved which output edge (a clock arc
must also not move on the closing edge or on D while closed; the TIMBER flags not before the
falling edge); internal_power (half the energy from VDD over the output's up-and-down cycle
minus C_load VDD^2; TIMBER Q arcs over the clock's high phase); clock pin power; pin
capacitance (charge from the pin's source over a 0.4 ns edge / VDD, worst over every vector of
the other inputs and stored Q; a TIMBER element's range over every vector of the other inputs,
the clear inactive, each stored Q and D at either level during the clear, which its second
master remembers, as segments of one transient, each state's whole charge / VDD and its
charge to the edge's 50 % crossing / (VDD / 2), least and greatest; until this check tried
every state it agreed with the deselected 1.7 fF of TBFF2_1's DCK2); the ff or latch group
(clocked_on, next_state, enable, data_in, clear, preset, and the output's function of its
state) of every sequential cell at every corner: a fixed stimulus from the cell's own roles
(cells/<NAME>/cell.toml, never the group it judges: 16 cycles, D and the clear changed in
slots of their own in the clock's high and low phase, every combination; the TIMBER elements
at level 0 with ideal taps and their high-phase changes past c + 2 ns) on the extracted cell,
and the group read as a state machine on the same stimulus must give ngspice's Q at every
sample it decides (96 samples for a flip-flop, 64 for DLATCH_1); case c-05
(DFFR_1's or TBFF2_1's `clear : "RESET_B"`, at each corner) fails it naming the cell's
group and clear, as do a falling clocked_on, an inverted next_state, data_in or enable, an
output function of IQN, a clear on D and a missing group (tests/test_libcheck.py; before
this check the clear's "!" was stripped unread, and a Liberty with it dropped passed CI while
synthesis inverted the every-cell block's reset); leakage per `when` state and cell_leakage_power
(operating point; a stored state is reached by a transient and every net of it seeds the
point, which must keep Q; where it does not converge or keep Q without one, a shunt of
1e18-1e16 ohm per node that can pass < 1 % of the leakage); setup, hold,
recovery, removal and minimum pulse widths by its own bisection to 2 ps (criterion of the
Liberty header: Q by 1.1 x the reference clock-to-Q and ending right; latch and removal and
pulses: ending right, judged 3 ns or more after the last edge); the TIMBER CLK->Q, DCK1->Q,
RESET_B->Q and falling-edge SO/ERR arcs, setup against DCK1 and hold against the last tap
(in the group, as the characteriser: its own bench, bisection and push-out sample), and the generators' CLK->DCKj and EN->DCKj.  Sample points: each table's interior point
(index 3 of 7, 1 of 3) and, with `--full`, its largest slew x load; constraints at the
corners of their slew ranges.

Tolerances (`prawl/verify/libcheck/tolerances.toml`, |liberty - simulated| <= rel x |sim| + abs):
delay 2 % + 3 ps, transition 3 % + 5 ps, internal and pin power 5 % + 0.003 pJ, capacitance
2 % + 0.1 fF, leakage 5 % + 0.005 pW, constraints and pulse widths 5 % + 12 ps, the TIMBER
power report's element power 15 % + 0.5 µW.  Why: the two
simulators' own difference on the same netlist (delays within 0.5 %, transitions 1 %,
capacitance 0.5 %, leakage 3 % where the characteriser's sequential leakage uses the hand CDL
and about 1 fA of operating-point resolution (TIEHI reads -0.0016 pW at ff: the tie cells'
leakage is noise, below 0.005 pW), the characteriser's constraint resolution 4.6 ps and, for
TIMBER, its span over 6^3 steps (a share of the tap's time: about 5-13 ps);
the power report drives its pins through inverters and its taps from the real
generator, the check with ideal 0.1 ns edges: 3-13 %) with room for the time step; each is
far inside a factor of 2 and inside the ss-to-ff spread of its entry (a delay moves about
2 x, a capacitance and an energy about 20-40 %), so a min-for-max file fails, and
rise and fall tables are told apart wherever they differ by more than the tolerance
(tests/test_libcheck.py swaps CLKBUF_4's, within 10 % of each other).

The kept numbers (`timber/char/`, `make timber-char`: the TIMBER elements and generators,
which CI does not characterise again; the views are written from them, so the committed and the
regenerated views agree whatever they hold) are held by two more checks in every CI run
(tests/test_kept_numbers.py):
- digests (`prawl/char/kept.py`): each kept file carries the sha256 of every entry (each arc,
  constraint, pin, the leakage states, the load index, the TIMBER fixture) as the
  characterisation wrote it; an entry changed afterwards is named and `make views` refuses the
  file.  Case c-03 (TBFF2_1 tt D hold fall 0.18327 -> 0.091636 ns, then `make views`) fails
  there, naming `constraint hold_fall`; so does every entry of every kept file x 0.5 or x 2.
  The digests of the files kept before them were stamped from the files as committed.
- consistency without simulation (`prawl/verify/libcheck/consistency.py`, `python -m
  prawl.verify.libcheck.consistency`): in the released Liberty at every corner each point of a
  delay, transition or internal power table against the additive prediction from the other
  rows and columns, each pin capacitance against the median of the corners, each leakage state
  against the multiplicative prediction from the other states and corners, and
  cell_leakage_power against their mean; within a factor 1.43 (tolerances.toml [consistency]),
  where the released files' entries lie within 1.10 (tables), 1.05 (capacitance) and 1.29
  (leakage).  Each of the 19503 non-zero table points, 261 pin capacitances and 84 leakage states
  alone x 0.5 or x 2, at every corner, fails it.

What does not hold: a constraint (a scalar: nothing predicts it) that the characterisation
itself measured wrong, written with a matching digest, is caught only where the sample below
simulates it (one of the 36 TIMBER constraints per element and run) or by `make
libcheck-full`; simulating all 36 in the group takes about 225 CPU-s each (9 runs of about 20 s
at the 2 ps resolution), over 2 CPU-hours, which a 2-core CI run of 60 minutes cannot hold.
And 5 kept constraints are so small that x 0.5 (all 5) or x 2 (2 of them) stays within the
independent check's 5 % + 12 ps (tests/test_kept_numbers.py recounts them): TBLAT_1 setup_rise at tt (-0.012 ns, x 2 too), ss (-0.024
ns) and ff (-0.006 ns, x 2 too), TBLAT_1 hold_fall at ff (0.025 ns), TBFF3_1 setup_fall at ff
(-0.013 ns).

CI (`make test`, stage libcheck, then tests/test_libcheck.py) checks a sample: the cells in
name order take tt, ss, ff in turn (the plain flip-flop and latch at every corner), every entry
type each has at the interior point, a TIMBER element one constraint test (setup_rise,
hold_fall, setup_fall in turn) and the capacitance range of that test's tap (TBFF2_1 DCK1 at ff,
TBFF3_1 DCK3 at tt, TBLAT_1 DCK1 at ss; its other pins only in `make libcheck-full`) (2-core stage:
504 s in a clean-clone `taskset -c 0,1 bash .ci/run`, whose whole run took 2390 s; on the
slower host of 2026-12-18, 985 s of 5054 s, every stage about twice its earlier time; with the
every-state TIMBER capacitance benches and the group checks, 332 s of a 1087 s clean-clone
run on 8 cores, the 2-core time not measured again);
damaged copies of the Liberty (each entry type x 0.5 and x 2, one value of one corner just past
its tolerance either side (1.01 steps; 0.99 steps passes, and every other entry still does), rise and fall swapped, timing_sense flipped, the ss cell in the ff file, a setup
negated, a delay halved) must fail by the same comparison.  `make libcheck-full` checks every
cell at every corner into reports/libcheck.md (3975 entries; 127 disagree; the run of
2026-12-20 on the released files, 7317 s on 8 processes, its Liberty line names each file's
sha256, and tests/test_libcheck.py holds them to the released files and README's counts to
the report's).  What disagrees, each a listed miss (tests/test_libcheck.py
test_full_report_has_no_disagreement): 36 TIMBER pin capacitances (D's least rise, and the
clear's rise, of the three elements at each corner) that the checker read as near zero: its
bench raised D and the clear from the level the state's set-up had left them at, an edge
that draws nothing; the bench now lowers the pin first (tests/test_libcheck.py
test_timber_cap_bench_raises_every_pin_from_low_in_every_state), and the full run was not
made again (about 2 h on 8 cores).  84 TIMBER pin capacitances, where the characteriser's
and the checker's benches differ by 2.9-6.6 %, past 2 % + 0.1 fF, each the greatest over the states:
S1 of TBFF2_1 and TBFF3_1 and D of TBFF3_1 at every corner and of TBFF2_1 and TBLAT_1 at ff
(the Liberty higher), RESET_B's fall of TBFF2_1 and TBFF3_1 and TBLAT_1 CLK's fall at every
corner (the checker higher), and TBFF2_1 S2 at tt (2.16 fF in the Liberty, 1.16 fF
simulated).  Measured on TBFF2_1 at tt (per-state runs of both benches, 2026-12-20): the
characteriser's greatest S1 and S2 come from the states with D high while the clear is applied
and Q = 0 (S1 25.19 fF, S2 2.16 fF), each its own transient started from an operating point
solved with the clear active and D high; over every other state its greatest is S1 24.25 fF,
S2 1.08 fF, the checker's over all its states 24.27 and 1.16 fF, and the checker, which reaches that state through a clear pulse
inside one transient (0.3 ns, and 3 ns tried), never draws the higher value (at ss its first two
states, from its own operating point, draw S2 1.90 fF).  Which of the two a cell holds after a
real reset is not settled.  With the mended bench TBFF2_1 at tt reads D's least rise 6.446 fF
(Liberty 6.414) and RESET_B 15.83/15.76 fF rise/fall (Liberty 15.81/15.78): the RESET_B rows'
fall disagreement was the same bench fault; the other elements and corners were not re-run.  Six leakage entries of TBFF3_1 and TBLAT_1 at ff with CLK and D low, where on
the extracted netlist no operating point holds Q = 0 and the one with Q = 1 draws 3.8-5.0 nW
against the Liberty's 43-75 pW from the hand CDL, a node with no DC path at -40 C, open; and
reports/timber_power.md's TBLAT-C2 element power at ff, 93.82 against 79.14 µW.  Other reports: reports/compare_kit.md is
recomputed from the released Liberty and compared as text (tests/test_views.py);
reports/timber_cells.md is recomputed from the released Liberty and reports/timber_power.md
and compared as text (tests/test_libcheck.py); timber_power.md's element power is re-simulated
at the sample (DFFR_1 at every corner, each element with its 2 ns generator at its corner);
reports/timber_margin.md is not re-simulated in CI: its hold bounds are (the CI hold decks,
below), its interval ends, dq and margins only in `make timber-extracted`; a test checks that
it covers every variant and corner and states the hold bound of `timber/params.toml`.
reports/timber_*_cdl.md (hand CDL, `make timber`) come from the earlier calibration, which had
no hold bound and searched one data edge, and the C4 generators as first drawn; the hand-CDL
b_ns of the C4 variants are recalibrated for the present ones (`python -m prawl.timber
--calibrate --variants TBFF2-C4,TBFF3-C4,TBLAT-C4`), those of the C2 variants are the earlier
calibration's.  Redoing it for the C2 variants changes the c the kept TIMBER Liberty numbers
were measured with (each element with its C2 generator), so `make timber-char` follows.

## TIMBER benches (Release 2)

Hand CDL in `cells/`: `TBFF2_1` (checking period c in two borrowing intervals), `TBFF3_1` (one
borrowing and two error-detection intervals), `TBLAT_1` (continuous borrowing), the shared
delayed-clock generators `DCKGEN*` (written by `python -m prawl.timber.dckgen`, one per k and c)
and `RELAYOR2_1`.  `timber/params.toml` holds the clock, the group size and, per variant and
corner, the calibrated interval ends and the borrowed-data delay dq (`b_ns`/`dq_ns` for the
hand CDL, `b_ns_pex`/`dq_ns_pex` for the extracted cells).  The benches (`prawl/timber/`)
launch data late by steps of c/20 and judge three rules per cycle, on the hand CDL or, with
`PRAWL_TIMBER_NETLIST=extracted`, on the Magic-extracted netlists of the built cells; the CI
runs a subset (`tests/test_timber_ci.py`): rule 1 at 27 C, rule 2 at 125 C on each element,
rule 3 at -40 C, and the two planted faults on each element (error latch's set node open;
transition detector's delayed-clock and data inputs exchanged), which rule 2 must catch.  A
planted fault is a patch (`tests/cases/timber_faults/<fault>_<cell>.patch`) that the test
applies to a copy of the hand CDL (`tests/patches.py`, `git apply` in an empty folder); the
bench reads the copy as it reads any netlist (`--netlist CELL=FILE`, `Job.override`).  The
product holds no fault switch (`tests/test_timber_cells.py`).

Calibration (`python -m prawl.timber --calibrate`; on the extracted cells with
`PRAWL_TIMBER_NETLIST=extracted`, the first half of `make timber-extracted`) drives the element
from its generator with the group's real load: [group] n = 8, the element under test and n - 1
more on every tap.  It searches rising and falling data apart and simulates both ends of every
bracket it keeps (prawl/timber/search.py, windows.py); `--variants A,B` calibrates only those
(the others keep their tables).  Per variant and corner it states in
`timber/params.toml`: the interval ends (c = the last), dq (15 % above the latest Q of masked
data, deep in each interval and at each declared end on both edges; the latch's data at c
follows a flagged cycle, as in the sweep, where its Q came 0.1 ns later than after a quiet
one), and the hold bound (`hold_ns_pex`):
the first lateness found not taken past the latest data still taken (Q changed or a flag
raised) at the select levels whose master follows the last tap, on either data edge, with the
whole group at that level (the last tap then clocks every element's selected master: its
slowest edge: TBFF2-C2's bound at tt is 3.90 ns, 3.22 with the rest of the group at level 0,
where data at 3.40-3.60 ns was still taken in a group at level 1, case c-07; TBFF3-C2 4.42
against 3.67; the latch, whose bound is set at level 0, 3.79 against 3.77).
reports/timber_margin.md gives each with the search that measured it, and the recovered margin
t = the least end_j / j over the intervals (TIMBER paper, Sec. 4: c = k t; the latch: the end of
its borrowing interval and c/3) on the worse data edge, beside the ideal c/k.  Rule 4: no data
later than the stated hold bound is taken at any select level; the full sweep judges every
point past it (the rest of the group at level 0), and CI runs, per element (TBFF3-C2,
TBFF2-C2, TBLAT-C2) and corner, two decks on the extracted cells, one with an instance per
select level and the rest of the group at the last level, one at the last level with the
whole group there (the calibration's fixture: with only 6 of 8 elements on TBFF3_1's DCK3,
the first deck took no data at 0.95 x the bound), data 5 % past the bound on both edges
(must not be taken at any level) and 5 % inside it (some level must take it:
tests/test_timber_ci.py::test_hold_bound_holds).

## Layout of the repository

| folder | what |
|---|---|
| `template/` | `prawl.toml` row template; `corners.toml` PVT corners; `char.toml` characterisation settings |
| `cells/<NAME>/` | `<NAME>.cdl` hand-written schematic (M-prefix, for the kit LVS deck); `cell.toml` function, nearest kit cell, placement recipe |
| `prawl/layout/` | the one generator: placement, in-cell router, Magic Tcl/GDS/LEF, extraction, abutment array |
| `prawl/verify/` | kit DRC and LVS, netgen, LEF-pin check, kit XOR, functional proof; `libcheck/` the independent Liberty check |
| `prawl/char/` | characteriser (benches, combinational, sequential) |
| `prawl/views.py`, `prawl/templates/` | Liberty and Verilog from jinja2 templates |
| `prawl/timber/`, `timber/` | TIMBER circuits, benches and parameters (Release 2) |
| `flow/` | Yosys + OpenROAD flow on PRAWL rows |
| `libs.ref/prawl/` | released views (committed, regenerated and compared in CI) |
| `reports/` | generated reports (each names the command that regenerates it) |
| `spec/` | `targets.toml` (copy of the spec's targets), `checks.toml` (target id -> check) |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs from elsewhere; `tests/README.md` "What each check guarantees": per check its items, terms, limits and the test planting one bad item among good ones, per worst/least/greatest value its both-orders test (kept whole by `tests/test_check_table.py`) |

Outputs go to `build/` (never committed).  A test run writes its shared runs (the routed
block, the TIMBER CI subset, the regenerated views) once per session into
`build/pytest/<run id>/`, everything else into each test's own `tmp_path`: two test sessions at
once share no folder.
