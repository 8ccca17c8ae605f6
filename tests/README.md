# What each check guarantees

SPEC.md "What CI checks", check 8: every check over several corners, ports, clocks or layers has a planted case in which a single item fails while the rest pass, once for each side of the limit and each term of the verdict, just past the limit; and each worst, least or greatest value that is judged, reported or written to Liberty has a test on unequal inputs, in both orders, that fails when min and max change places. The tables below name, for each test function that spec/checks.toml names, each figure, and each such value, the test that does this, or say plainly (none:, partial:) what is missing; a row that is not full keeps CI.single_item_plants or CI.minmax_order on the unmet list. tests/test_check_table.py keeps the tables whole: a row for every named test and figure and for every function of prawl/ that calls min() or max(), and every test it names a test function.

## Checks

| check | items | verdict terms | limit, each side | one bad item among good ones | names the item |
|---|---|---|---|---|---|
| `tests/test_cells.py::test_abutment_array_clean` | every ordered cell pair in R0, MX, MY, R180, dealt over the array sheets | kit DRC markers on the array = 0; placements >= 4 n^2 | 0 markers of run_drc.py --no_density (a spacing below the rule fails); 4 n^2 placements | `tests/test_integrity_damage.py::test_a_cell_bad_only_when_abutted_fails_the_array_alone` (the build's sheets with FILL_4 clean alone but 0.10 µm from its neighbour's Metal1 when abutted: the array sheet shows M1.b alone, the cells' sheet nothing), `tests/test_cells.py::test_array_one_term_off_fails_alone` (a results copy: DRC 1, or one placement short of 4 n^2) | no: rule -> count only, never the pair, orientation or sheet |
| `tests/test_cells.py::test_all_release1_cells_exist` | the 18 Release 1 cells of SPEC.md | each has cells/<NAME>/cell.toml | set inclusion, no numeric limit | `tests/test_cells.py::test_one_release1_cell_missing_is_named` (INV_1, DLATCH_1, FILL_4 each missing alone) | yes: the missing cells |
| `tests/test_cells.py::test_every_cell_clean` | every cell of build/results.json | no build error; DRC markers = 0; kit KLayout LVS; Magic + netgen; port order (TAP, FILL: rails) | 0 markers of the kit deck; KLayout default relative tolerance 1e-6; netgen's tolerance from the kit setup file | `tests/test_cells.py::test_one_bad_cell_among_clean_ones_is_named` (a results copy with INV_1 or DFFR_1 bad in one term: error, DRC, KLayout LVS, netgen, port order, or a violation no cell owns), `tests/test_integrity_damage.py::test_one_layer_just_below_its_width_fails_alone` (kit DRC: one layer 5 nm below its width rule, at the rule clean, for Metal1, Activ, GatPoly, NWell, pSD, ThickGateOx), `tests/test_lvs_damage.py::test_device_size_damage` | yes: each cell and term |
| `tests/test_cells.py::test_lef_has_site_symmetry_and_pins` | the SITE and every MACRO of build/prawl.lef | SITE name and size; CLASS CORE, SYMMETRY X Y, SITE; width on the site grid; PIN VDD and VSS; no GatPoly or Activ | template/prawl.toml [row] site_name, site_width, height; width a multiple of site_width to 1e-6 | `tests/test_cells.py::test_one_macro_off_among_good_ones_is_named` (NAND2_1 alone: symmetry, class, a rail pin renamed, width 0.1 nm off the site grid) | yes: macro and term |
| `tests/test_char_conventions.py::test_clear_to_q_covers_the_clock_high_state` | DFFR_1 RESET_B -> Q with CLK high and CLK low (tt, top slew, top load) | CLK-high delay > 1.05 x CLK-low; Liberty cell_fall = the larger within 3 % | 5 % and rel 3 % (the test's own) | `tests/test_char_conventions.py::test_one_clear_term_off_is_named` (the table 3.1 % off each way or at the faster state; the states made equal; 2.9 % passes) | yes: the term or table |
| `tests/test_char_conventions.py::test_energy_equals_a_long_window_bench` | INV_1, BUF_2, CLKBUF_4, MUX2_1 (2 side vectors) x 2 slew-load points x rise and fall power | Liberty rise_power and fall_power = half the cycle energy, largest over the side vectors | rel 2 % either way (the test's own) | `tests/test_char_conventions.py::test_one_energy_entry_off_is_named` (INV_1 rise or fall power at one point 2.1 % off each way; 1.9 % passes) | yes: the term or table |
| `tests/test_char_conventions.py::test_hold_is_named_by_the_data_edge` | DFFR_1 and DLATCH_1 x rise and fall hold constraint at (0.1, 0.1) ns | the bench passes 15 ps after the Liberty value and fails 15 ps before it (old Q kept, clock-to-Q <= 1.1 x the far-data one); the swapped edges fail | +/-15 ps around the Liberty value (the test's MARGIN); 10 % push-out (Liberty header) | `tests/test_char_conventions.py::test_one_hold_edge_off_fails_alone` (DFFR_1 and DLATCH_1: the rise value 2.5 x MARGIN off each way, fall as released), `tests/test_char_conventions.py::test_hold_point_terms_each_side` (the push-out term 0.1 % inside and past 10 %, the kept term alone) | no: bare asserts; the cell only in the node id |
| `tests/test_char_conventions.py::test_internal_energy_never_negative` | every rise_power and fall_power table of every cell, output and related pin, per corner | least entry >= 0 | 0 (below fails) | `tests/test_char_conventions.py::test_one_negative_energy_entry_is_named` (one entry of one table at -1e-6 pJ, first or last point) | yes: the state, edge or table |
| `tests/test_char_conventions.py::test_inv_leakage_equals_an_unshunted_operating_point` | INV_1 at tt and ff x the states !A and A | Liberty leakage_power = I(VDD) x VDD of the test's own operating point | rel 2 % either way (the test's own) | `tests/test_char_conventions.py::test_one_leakage_state_off_is_named` (the ff Liberty with one state 2.1 % off, up and down; 1.9 % passes) | yes: the state, edge or table |
| `tests/test_char_conventions.py::test_leakage_deck_with_a_shunt_is_rejected` | the leakage states of INV_1's ff deck | shunt current bound <= leakage_shunt_share x the least leakage | leakage_shunt_share 0.01 (template/char.toml) | `tests/test_char_conventions.py::test_shunt_gate_just_past_its_limit` (the least leakage 0.1 % each side of bound/share, beside one 10 x larger) | partly: cell, corner, bound and least leakage, not the state |
| `tests/test_char_conventions.py::test_open_latch_d_capacitance_is_in_the_liberty` | DLATCH_1 D rise and fall capacitance at tt (latch open) | bench charge / VDD = the Liberty capacitance, per edge | rel 5 % either way (the test's own) | `tests/test_char_conventions.py::test_one_d_capacitance_edge_off_is_named` (one edge 5.1 % off, up and down; 4.9 % passes) | yes: the state, edge or table |
| `tests/test_check_table.py::test_every_multi_item_check_has_a_single_item_plant` | every row of the Checks and Figures tables | the plant column begins none: or partial: | any such row fails | n/a: a verdict over this file's rows; the gate itself is test_tables_are_complete | yes: each row's check and its missing part |
| `tests/test_check_table.py::test_every_value_site_is_tested_in_both_orders` | every row of the Worst, least and greatest values table | the test column begins none: or partial: | any such row fails | n/a: a verdict over this file's rows; the gate itself is test_tables_are_complete | yes: each row's site and its missing part |
| `tests/test_check_table.py::test_tables_are_complete` | the four tables; the test functions spec/checks.toml names; its figures; every function of prawl/ that calls min() or max() | a row per named test and figure, no extra or doubled row, a known state in the test columns, every named test a test function, a row per min/max function | exact | `tests/test_check_table.py::test_a_check_without_its_row_fails`, `tests/test_check_table.py::test_a_min_max_function_without_its_row_fails`, `tests/test_check_table.py::test_a_named_test_that_does_not_exist_fails`, `tests/test_check_table.py::test_a_check_named_twice_or_not_in_checks_fails`, `tests/test_check_table.py::test_garbled_table_fails` | yes: the row, test or site |
| `tests/test_extract.py::test_every_cell_keeps_its_couplings` | every cell x every net pair (couplings and to supplies) and every net's total | R+C against C-only per pair; per net total | CAP_REL 1e-4 x C-only + CAP_ABS 1e-5 fF (prawl/layout/extract.py), either way | `tests/test_extract.py::test_one_pair_just_past_the_tolerance_fails` (each pair, each side, 1.01 x and 0.99 x), `tests/test_extract.py::test_a_total_alone_past_the_tolerance_fails` (the total term alone, above and below), `tests/test_extract.py::test_a_coupling_moved_to_the_substrate_fails` | yes: the pair or net with both values; the cell in the node id |
| `tests/test_flow.py::test_flow_report_is_this_run` | reports/flow.md's every-cell block: its cells-table row (step times aside), three slack rows, summary line | each equals the line this run's figures give (prawl/flow.py note, figures) | exact text | `tests/test_flow.py::test_one_flow_report_figure_off_is_named` (a report copy: setup or hold slack 1 ps off, TAP or filler count one off, std cells one more, LVS MISMATCH: that line alone differs; a step time changed: none; a slack row gone: refused) | yes: the differing lines |
| `tests/test_flow.py::test_block_drc_and_lvs` | every kit DRC rule over the routed every-cell block; the block's LVS | drc_errors = 0; lvs_match; a .lyrdb written | 0 markers of the kit deck; LVS match | `tests/test_flow.py::test_one_marker_and_one_lvs_defect_in_block_copies` (the kit decks: one M1.a strip 5 nm narrow in a GDS copy gives that marker alone; one INV_1 instance's Y and A exchanged in a CDL copy fails LVS), `tests/test_flow.py::test_one_signoff_term_off_in_a_report_copy_is_named` (each term of signoff.json alone) | partly: rule -> count; positions only in signoff.json; the LVS assert gives no reason |
| `tests/test_flow.py::test_block_gds_holds_every_instance` | DEF instances and masters against the merged GDS | GDS instances >= DEF instances; DEF masters within the GDS cells; no *.part.gds | counts and set inclusion, no numeric tolerance | `tests/test_flow.py::test_one_master_missing_from_a_gds_copy_is_named` (a GDS copy without NOR2_1 and one INV_1 short: those two named with their counts) | yes: master and counts |
| `tests/test_flow.py::test_block_sta_three_corners` | ss, tt, ff x setup and hold slack; the SPEF and Liberty of each corner | every slack present; SPEF > 10 kB; no Error in sta.log; each corner in sta.rpt; each corner on its own Liberty (the slack signs: test_block_sta_clean) | 10 kB (the test's own); exact names | `tests/test_flow.py::test_one_sta_report_term_off_is_named` (tt missing from sta.rpt; ff on the tt Liberty; ss and tt swapped), `tests/test_signoff.py::test_one_sta_term_off_in_a_report_copy_is_named` (the slacks), `tests/test_signoff.py::test_sta_without_a_corner_spef_fails` | yes: corner and term |
| `tests/test_flow.py::test_block_tap_policy` | every row x every run of tapless cells; every site | empty site; tapless cell at the row start; run reaching the row end; run longer than max_tap_distance | max_tap_distance 9.6 um (template/prawl.toml [tap]), longer fails | `tests/test_flow.py::test_block_tap_policy` (one tap of the block turned into a filler, one removed: one row named), `tests/test_flow_config.py::test_tap_check` (a run exactly 9.6 um passes, one site longer fails; each term on its own row) | yes: row y, x and run length |
| `tests/test_flow.py::test_block_uses_every_row_cell` | every LEF macro the Liberty has | every row cell of the Liberty and LEF placed; at least 200 instances besides fillers | 1 use per cell; 150 and 200 (the test's own) | `tests/test_flow.py::test_one_unused_row_cell_is_named` (XOR2_1, then TBLAT_1, renamed in a DEF copy: that cell alone), `tests/test_flow.py::test_instance_count_each_side` (200 and 199) | yes: the unused cells |
| `tests/test_flow.py::test_block_without_taps_fails_kit_latchup` | every kit DRC rule on the block with every TAP turned into a filler | LU.d or LU.d1 fires; no other rule fires | LU.* > 0; every other rule 0 | `tests/test_flow_config.py::test_notap_verdict` (no LU marker, LU at 0, LU.d1 alone at 1, one other rule at 1 beside LU) | partly: the flow prints the rule -> count dict; the test shows the output tail |
| `tests/test_flow_config.py::test_config_from_template_and_liberty` | platform.tcl keys: site, row height, site width, M1 pitch, rail, tap cell and distance, fillers, ties, buffer, dont_use, no_synth, core margins | equal to template/prawl.toml and the mini Liberty's roles; margins >= the NWell overhang and on the site and row grid | exact; >= nwell_overhang; grid to 1e-6 | `tests/test_flow_config.py::test_one_config_key_off_is_named` (each of 19 written keys off alone), `tests/test_flow_config.py::test_config_refuses_margin_inside_nwell` (1e-6 inside the 0.78 µm overhang refused; at it, snapped to the grid), `tests/test_flow_config.py::test_config_refuses_wrong_site`, `tests/test_flow_config.py::test_repair_buffer_is_the_smallest_in_either_order`, `tests/test_flow_config.py::test_fillers_are_written_widest_first_in_either_template_order` | yes: the key, its value and the wanted one |
| `tests/test_flow_defects.py::test_clock_port_not_found_stops` | the clock port of the clock_ck design | the flow stops at floorplan naming the port | no numeric limit | n/a: a garbled-input design (the clock port is called ck) | yes: the port |
| `tests/test_flow_defects.py::test_constants_and_tied_resets_route` | >= 34 tie nets of the ties_fanout design; every step of its run | no bare constant after synthesis; each tie drives one pin; detailed routing ran; the run exits 0 | 1 pin per tie; >= 34 tie nets | `tests/test_flow_defects.py::test_one_shared_tie_or_bare_constant_is_named` (a made-up netlist: one tie net given a second pin, or one bare constant, the rest clean) | yes: tie net -> pin count |
| `tests/test_flow_defects.py::test_late_path_is_repaired_or_stops` | the late_path design at 11.5 ns | two 'worst slack max' lines in grt.log; exit 0, or STA stops naming a setup slack | slack 0 | n/a: a design-level defect case with one path; its verdict is a pass or a named STA stop | partly: the output tail |
| `tests/test_funcsim_standins.py::test_case_c01_stand_in_fails` | case c-01: DFFR_1 and DLATCH_1 stand-ins x tt and ss | the functional proof fails each | any sample of the stand-in off the model fails the proof (0.8 and 0.2 VDD) | n/a: a plant per cell and corner (each parametrisation one stand-in); `tests/test_funcsim_standins.py::test_built_cell_behind_a_stand_in_name_passes` is its control | yes: cell, corner, the proof's message |
| `tests/test_funcsim_standins.py::test_wrong_sequential_stand_in_fails` | tests/cases/funcsim_standins: DFFR_1 on the falling edge, with a synchronous clear, with no clear; DLATCH_1 open while GATE is low (tt) | the functional proof fails each | as above | n/a: a plant per stand-in; `tests/test_funcsim_standins.py::test_built_cell_behind_a_stand_in_name_passes` is its control | yes: the stand-in and the proof's message |
| `tests/test_inputs.py::test_malformed_template` | 7 sections of template/prawl.toml and their keys; 26 conditions recomputed from [rules] and [tap] | section present; key present; each condition; valid TOML | 1e-6 slack on each condition (prawl/template.py) | `tests/test_inputs.py::test_each_relation_fails_alone_just_past_its_limit` (each of the 26 relations alone: the table moved along a direction that keeps every other relation, to the first failing value and the last passing one, each side of an equality), `tests/test_inputs.py::test_each_relation_fails_just_past_its_limit` (one number moved), `tests/test_inputs.py::test_each_missing_key_is_named` | yes: file and relation or key |
| `tests/test_integrity_damage.py::test_lef_pin_shift_caught` | every pin x shape of INV_1 and AOI21_1 | shape on its own net's metal; a net; one net; a Metal1 or Metal2 shape | any area off the metal (exact) | n/a: a plant (one pin's Metal1 rect moved 1 um among the cell's pins; the other pins are not asserted to pass) | yes: cell, pin, layer, rect |
| `tests/test_integrity_damage.py::test_lvs_damage_caught` | 6 (damage, cell) pairs, each with its original as control | the control matches; the damaged copy does not | kit LVS match | n/a: a plant (only contact, two inputs swapped, an inner wire cut) | yes: the damage and the LVS reason |
| `tests/test_integrity_damage.py::test_spacing_cut_caught_by_kit_drc` | 4 damaged copies beside their 2 originals in one gallery | the damaged copy has the rule, the original none | kit deck; Metal1 or Activ grown to 0.10 um of a neighbour | n/a: a plant (below the rule only; no copy just inside the rule) | yes: cell, layer, position, counts |
| `tests/test_integrity_kitxor.py::test_no_cell_equals_a_kit_cell` | every built cell x every kit cell x Activ, GatPoly, Metal1 | a pair is equal when its XOR area is 0 on all three layers | exactly 0 um^2 per layer | `tests/test_integrity_kitxor.py::test_xor_catches_a_kit_cell` (one equal pair among unequal ones, kit GDS), `tests/test_integrity_kitxor.py::test_a_pair_equal_on_two_layers_is_not_equal` (made-up areas: each layer in turn the only one differing) | yes: the equal pairs |
| `tests/test_integrity_kitxor.py::test_xor_catches_a_kit_cell` | one kit cell offered as PRAWL's x every kit cell | the pair with sg13g2_nand2_1 is equal | 0 um^2 | n/a: a plant | partly: pytest shows the list |
| `tests/test_libcheck.py::test_committed_liberty_agrees_with_the_independent_check` | 3 corners x 26 cells (each at one corner; DFFR_1, DLATCH_1 at every corner) x their entries: 210 benches, 69 arcs (and the ff/latch group of every sequential cell at every corner) | per entry abs(liberty - simulated) <= rel x abs(simulated) + abs (delay, transition, internal and pin power, capacitance, leakage, constraint, pulse width); timing_sense, timing_type and the group's Q at every sample exact | prawl/verify/libcheck/tolerances.toml, either way (delay 2 % + 3 ps ... constraint 5 % + 12 ps) | `tests/test_libcheck.py::test_value_off_by_tolerance_steps` (one of 11 entries over 8 kinds at one corner, TIMBER tap range ends among them, 1.01 steps off each way fails, 0.99 passes, every other entry passing), `tests/test_libcheck.py::test_flipped_timing_sense_is_caught`, `tests/test_libcheck.py::test_changed_timing_type_is_caught` (the clear arc typed as a preset: no such arc) | partly: no assert message; the DISAGREE lines name corner, cell, entry and point |
| `tests/test_libcheck.py::test_case_c05_clear_polarity_is_caught` | case c-05: each corner's Liberty with DFFR_1's, or TBFF2_1's, clear written without "!" | the cell's group read as a state machine gives ngspice's Q at every sample it decides | exact | n/a: the case's copies, one cell each, every other entry of the corner passing | yes: cell, group with its clear, first differing sample |
| `tests/test_libcheck.py::test_group_damage_is_caught` | 7 other group damages (falling clocked_on, inverted next_state, data_in, enable, output function IQN, clear on D, group removed), one cell at one corner each | as above | exact | n/a: plants, one cell each | yes: cell and group |
| `tests/test_libcheck.py::test_case_c06_unit_line_is_caught` | case c-06: each corner's Liberty with leakage_power_unit "1nW", time_unit "1ps" or capacitive_load_unit (1,ff) | the converted entries of that line's kinds against the simulations | the kind's tolerance (factor 1000 off) | n/a: the case's copies, one line each; `tests/test_libcheck.py::test_same_unit_written_otherwise_passes` ("1000ps": every entry agrees) | yes: every failing row names the line |
| `tests/test_libcheck.py::test_same_unit_written_otherwise_passes` | the tt Liberty with time_unit "1000ps" | every entry agrees after conversion | the tolerances | n/a: the other side of the unit check | yes: rows |
| `tests/test_libcheck.py::test_missing_or_unread_unit_line_stops_the_reading` | time, leakage, capacitance and voltage unit lines, each removed or garbled | the reading stops naming the line | exact | n/a: garbled inputs | yes: the line |
| `tests/test_libcheck.py::test_case_c06_simple_reader_refuses_the_copy` | case c-06's 3 copies at each corner, and the released files | prawl.liberty refuses a unit other than 1ns, (1,pf), 1pW, 1V naming the line; reads the released | exact | n/a: the case's copies | yes: the line |
| `tests/test_libcheck.py::test_full_report_is_the_released_liberty` | reports/libcheck.md's Liberty line (3 files) | each named sha256 is the released file's | exact | `tests/test_libcheck.py::test_stale_full_report_or_count_fails` (one digest changed, the line removed, README's count or the report's off by one: each named alone) | yes: the digests or counts |
| `tests/test_libcheck.py::test_readme_counts_the_full_report` | README's sentence on reports/libcheck.md | its entry and disagreement counts are the report's | exact | `tests/test_libcheck.py::test_stale_full_report_or_count_fails` (README's count or the report's off by one) | yes: both counts |
| `tests/test_libcheck.py::test_stale_full_report_or_count_fails` | 4 damaged copies of the report or README | exactly one problem, of the damaged term | exact | n/a: plants | yes: the term |
| `tests/test_libcheck.py::test_full_report_has_no_disagreement` | reports/libcheck.md's count line | 0 entries disagree | exact | `tests/test_libcheck.py::test_full_report_disagreement_count_is_read` (a line stating 0 passes, 1 is counted, no line is refused) | yes: the count |
| `tests/test_libcheck.py::test_full_report_disagreement_count_is_read` | 3 made-up count lines | 0 and 1 read as stated; no line refused | exact | n/a: plants | yes: the count |
| `tests/test_libcheck.py::test_corner_order_of_every_delay_entry` | every delay and transition entry of every cell whose input slew is <= 0.8 ns | ss > tt and tt > ff per entry (strict) | strict order; the 0.8 ns slew cut (the test's own) | `tests/test_libcheck.py::test_one_entry_out_of_corner_order_is_named` (NAND2_1 cell_fall at one tt point just above ss, then just below ff) | yes: cell, arc, table and point |
| `tests/test_libcheck.py::test_flipped_timing_sense_is_caught` | NAND2_1's timing_sense flipped in a tt copy | the failing rows are exactly NAND2_1 timing_sense | exact | n/a: a plant | partly: list compare; a CAUGHT line is printed |
| `tests/test_libcheck.py::test_halved_liberty_delay_is_caught` | one arc's delay halved (INV_1 ff, NAND2_1 tt) | the failing rows are exactly that cell's delay | tolerances.toml delay | n/a: a plant | yes: the bad rows |
| `tests/test_libcheck.py::test_negated_setup_is_caught` | DFFR_1's setup point negated in a tt copy | the failing rows are exactly DFFR_1 constraint | tolerances.toml constraint | n/a: a plant | partly: list compare |
| `tests/test_libcheck.py::test_rise_fall_swap_is_caught_where_they_are_close` | CLKBUF_4 rise and fall tables exchanged in an ff copy | some row fails, every failing row is CLKBUF_4 | tolerances.toml delay and transition | n/a: a plant | partly: set compare; a CAUGHT line is printed |
| `tests/test_libcheck.py::test_sample_covers_every_entry_type_at_every_corner` | 10 entry kinds x 3 corners; TIMBER element and generator arcs in the sample | set inclusion | no numeric limit | `tests/test_libcheck.py::test_a_sample_missing_one_kind_corner_or_arc_is_named` (one kind at one corner, for three kinds and corners; one TIMBER arc; one generator arc) | yes: kind and corner, or arc |
| `tests/test_libcheck.py::test_scaled_entry_is_caught` | one cell x entry kind scaled x 0.5 and x 2 (11 cases) | some row fails, every failing row is that cell and entry | tolerances.toml | n/a: a plant | yes: the bad rows |
| `tests/test_libcheck.py::test_ss_cell_in_the_ff_file_is_caught` | INV_1's ss block in the ff file | the failing rows are INV_1 and include delay and transition | tolerances.toml | n/a: a plant | partly: set compare |
| `tests/test_libcheck.py::test_value_off_by_tolerance_steps` | one entry of 8 kinds set 0.5 or 1.5 tolerance steps off, each side | that entry's row fails beyond 1 step and passes inside | tolerances.toml | n/a: a plant (the other rows are not asserted to pass) | yes: where and value |
| `tests/test_kept_numbers.py::test_case_c03_is_named_and_refused_by_the_view_writer` | case c-03 on a copy: the kept TBFF2_1 tt D hold fall x 0.5 | the entry is named; the view writer refuses the file | exact digest | n/a: a plant (case c-03) | yes: file and entry |
| `tests/test_kept_numbers.py::test_each_kept_entry_scaled_is_named` | every entry of every kept file, its first and last non-zero number | that entry alone is named | exact digest | n/a: a plant per entry and number, x 0.5 and x 2 | yes: the entry |
| `tests/test_kept_numbers.py::test_every_capacitance_and_leakage_scaled_is_named` | 3 corners x 7 kept cells x every pin capacitance attribute and leakage state | the entry is named | as test_kept_liberty_entries_agree_with_their_neighbours | n/a: a plant per entry, x 0.5 and x 2, through the capacitance and leakage checks of its cell | yes: corner, cell, entry |
| `tests/test_kept_numbers.py::test_every_table_point_scaled_is_named` | 3 corners x 7 kept cells x every non-zero point of every delay, transition and internal power table (> 30000 plants) | the point disagrees with its prediction (read from the released table: a point's prediction never reads the point) | as test_kept_liberty_entries_agree_with_their_neighbours | n/a: a plant per point, x 0.5 and x 2 | yes: corner, cell, arc, table, point |
| `tests/test_kept_numbers.py::test_kept_files_are_as_characterised` | every kept file (7 cells x 3 corners) x every entry: arcs, constraints, pins, leakage, load index, TIMBER fixture | sha256 of the entry equals the one make timber-char wrote (prawl/char/kept.py) | exact | `tests/test_kept_numbers.py::test_each_kept_entry_scaled_is_named` (each entry's first and last number x 0.5 and x 2 alone: that entry alone named), `tests/test_kept_numbers.py::test_a_kept_file_without_digests_is_refused` | yes: file and entry |
| `tests/test_kept_numbers.py::test_kept_liberty_entries_agree_with_their_neighbours` | 3 corners x 7 kept cells (TIMBER elements and generators) x every table point (delay, transition, internal power), pin capacitance, leakage state, cell_leakage_power | the entry against its prediction from the other entries (prawl/verify/libcheck/consistency.py); every kind present at every corner and cell | rel 0.3 x max(abs(v), abs(p)) + the kind's abs (tolerances.toml [consistency]); cell_leakage_power the mean within 1e-4 + 0.005 pW | `tests/test_kept_numbers.py::test_every_table_point_scaled_is_named`, `tests/test_kept_numbers.py::test_one_table_point_scaled_in_a_copy_fails_alone`, `tests/test_kept_numbers.py::test_every_capacitance_and_leakage_scaled_is_named` (each entry alone x 0.5 and x 2), `tests/test_kept_numbers.py::test_cell_leakage_power_off_the_mean_is_named` (just past each side), `tests/test_kept_numbers.py::test_agreement_limit_each_side` (1e-9 inside and past each side, each kind), `tests/test_kept_numbers.py::test_missing_or_garbled_input_fails` | yes: corner, cell, entry, value and prediction |
| `tests/test_kept_numbers.py::test_one_table_point_scaled_in_a_copy_fails_alone` | TBFF2_1 CLK->Q cell_fall [2,2] and DCKGEN3C4_1 CLK->DCK3 rise_transition [0,0] at each corner, on Liberty copies | the whole check names that point; every other miss lies in its table | as test_kept_liberty_entries_agree_with_their_neighbours | n/a: a plant, x 0.5 and x 2 | yes: corner, cell, arc, table, point |
| `tests/test_lvs_damage.py::test_clean_copies_match` | each copied cell x 3 LVS paths | kit KLayout deck; Magic + netgen; port order | KLayout default relative tolerance 1e-6; netgen's from the kit setup file | `tests/test_lvs_damage.py::test_device_size_damage` (one device's W or L, each side, just past and just inside each tolerance, every path's verdict); `tests/test_lvs_damage.py::test_port_swap_damage` (port-order term alone) | yes: path, wanted and got |
| `tests/test_lvs_damage.py::test_command_bad_input` | 4 bad inputs to python -m prawl.verify.lvs | exit 2 with the cell or file named | no numeric limit | n/a: a garbled-input test | yes: cell or file |
| `tests/test_lvs_damage.py::test_command_exit_status` | clean and port-swapped NAND2_1 | exit 0 and 1; the verdict lines | no numeric limit | n/a: a plant | yes: exact output lines |
| `tests/test_lvs_damage.py::test_copies_are_drc_clean` | the GDS copies of the damage cells, in one sheet | kit DRC markers = 0 | 0 markers of the kit deck | `tests/test_integrity_damage.py::test_one_layer_just_below_its_width_fails_alone` (the same kit DRC over a gallery of copies: one copy bad in one layer among clean ones, each charged by name) | yes: the first 5 markers |
| `tests/test_lvs_damage.py::test_device_size_damage` | NAND2_1 and DFFR_1 x W and L x each side x past and inside each tolerance | each LVS path's verdict | KLayout 1e-6; netgen's tolerance from the kit | n/a: a plant (1.05 x and 0.95 x each tolerance, each side) | yes: cell, change, path wanted and got |
| `tests/test_lvs_damage.py::test_netgen_tolerance_is_read_from_the_kit` | nmos and pmos x W and L x circuit1 and circuit2 lines of the kit netgen setup | one tolerance set per model, both circuits agree; nmos equal to pmos; 0 < v < 0.1 | 0 < v < 0.1 (the test's own) | `tests/test_lvs_damage.py::test_a_setup_copy_with_one_tolerance_off_is_refused` (one circuit's W, the other's L, or the NMOS entry dropped, in a setup copy) | partly: the differing sets for the circuit term only |
| `tests/test_lvs_damage.py::test_netgen_verdict_has_every_term` | 5 netgen reports of NAND2_1 | clean; property error; pin lists; no match; no final result | netgen's report | n/a: a plant per term | yes: the verdict |
| `tests/test_lvs_damage.py::test_port_swap_damage` | the port-swap patches | port order mismatches, the other paths match | exact order | n/a: a plant | yes: patch, path wanted and got |
| `tests/test_signoff.py::test_block_run_used_spec_values` | 11 constraint kinds (every matching SDC line) and ss, tt, ff RC rules and Liberty | each present and equal to SPEC.md; one clock | abs 5e-5 (tests/signoff_values.py) | `tests/test_signoff.py::test_run_with_one_constraint_off_fails_alone` (period, duty, setup and hold uncertainty, one input and one output delay, input transition, output load, early and late derate, max transition: each 1e-4 past on each side; a missing uncertainty), `tests/test_signoff.py::test_run_with_one_corner_on_another_liberty_fails_alone`, `tests/test_signoff.py::test_run_with_swapped_rc_files_fails` | yes: what, got, SPEC.md's value |
| `tests/test_signoff.py::test_block_sta_clean` | ss, tt, ff x setup and hold slack; max-slew and max-capacitance violators | slack >= 0; violators = 0 | 0 (SPEC.md Sign-off values) | `tests/test_signoff.py::test_one_sta_term_off_in_a_report_copy_is_named` (a sta.json copy: one corner's setup or hold, one clock, one violator count), `tests/test_signoff.py::test_slack_just_past_zero_at_one_corner` (through sta.tcl, each check and side), `tests/test_signoff.py::test_max_transition_just_past_the_worst_pin`, `tests/test_signoff.py::test_max_capacitance_just_past_the_worst_pin`, `tests/test_flow_defects.py::test_one_clock_of_two_just_past_zero_is_named` (each clock of two, setup and hold, each side) | yes: corner, check and clock, or the violator count |
| `tests/test_signoff.py::test_garbled_spec_stops` | SPEC.md with one phrase or one corner row cut | ValueError naming the file | no numeric limit | n/a: a garbled-input test | yes: the path |
| `tests/test_signoff.py::test_liberty_limit_off_fails` | one of 2 keys edited in the ss Liberty | exactly one problem | rel 1e-9 | n/a: a plant | yes: the bad list |
| `tests/test_signoff.py::test_liberty_limits_agree` | per corner: default_max_transition and 8 threshold keys | one entry each, equal to SPEC.md or to the largest characterised slew | rel 1e-9 (tests/signoff_values.py) | `tests/test_signoff.py::test_liberty_limit_off_fails` (each of the 9 header limits at each corner 1e-6 off up and down, missing, doubled) | yes: key, got, wanted |
| `tests/test_signoff.py::test_max_capacitance_just_past_the_worst_pin` | the worst pin's cell output in all three Liberty copies | STA fails on max-capacitance violators 0.1 fF past, passes 0.1 fF inside | the pin's load -/+ 0.1 fF | n/a: a plant (each side; the limit moves at every corner at once) | yes: the count, worst slack, pin and cell |
| `tests/test_signoff.py::test_max_transition_just_past_the_worst_pin` | the worst slew pin of the block | STA fails on max-slew violators 1 ps past, passes 1 ps inside | the pin's slew -/+ 1 ps | n/a: a plant (each side; a design-wide limit) | yes: the count, worst slack, pin and cell |
| `tests/test_signoff.py::test_one_table_value_off_fails_alone` | one of 4 signoff.toml values edited | exactly one problem naming it | rel 1e-9 | n/a: a plant (one side per value, far past 1e-9) | yes: the bad list |
| `tests/test_signoff.py::test_run_with_one_constraint_off_fails_alone` | one SDC line of the block run edited | exactly one problem naming it | abs 5e-5 | n/a: a plant (one side per value, 0.01 past) | yes: the bad list |
| `tests/test_signoff.py::test_run_with_swapped_rc_files_fails` | ss and ff RC rules swapped in rcx.json | exactly those 2 problems | exact names | n/a: a plant | yes: the bad list |
| `tests/test_signoff.py::test_run_without_its_constraints_stops` | sta_constraints.sdc removed | FileNotFoundError naming it | no numeric limit | n/a: a garbled-input test | yes: the file |
| `tests/test_signoff.py::test_slack_just_past_zero_at_one_corner` | the worst corner of setup or hold | rc != 0 and only '<corner>: <check> slack' past; rc 0 inside | 5 ps or half the gap to the next corner, each side of 0 | n/a: a plant (one corner, each check, each side) | yes: corner and check |
| `tests/test_signoff.py::test_spec_gives_every_value` | SPEC.md's corner rows and its 13 sign-off values | ss, tt, ff present; every value found | no numeric limit | `tests/test_signoff.py::test_garbled_spec_stops` (each corner row cut; each value phrase with its number garbled) | no: bare asserts |
| `tests/test_signoff.py::test_sta_without_a_corner_spef_fails` | the ss SPEF removed | rc != 0 naming the file | no numeric limit | n/a: a garbled-input test | yes: the SPEF file |
| `tests/test_signoff.py::test_swapped_rc_pair_fails` | ss and ff rcx swapped in corners.toml | exactly those 2 problems | exact names | n/a: a plant | yes: the bad list |
| `tests/test_signoff.py::test_tables_agree_with_spec` | SPEC.md corner rows x models, vdd, temp, liberty, rcx; 10 signoff.toml values | equal to SPEC.md | rel 1e-9 for numbers, exact for names | `tests/test_signoff.py::test_one_table_value_off_fails_alone` (each of the 10 values of signoff.toml 1e-6 off, up and down), `tests/test_signoff.py::test_one_corner_value_off_fails_alone` (one corner's VDD, temperature, models, Liberty or RC rules), `tests/test_signoff.py::test_swapped_rc_pair_fails` | yes: file, corner, key, got, SPEC.md's value |
| `tests/test_tap_rule.py::test_case_c02_rows_as_the_case_states` | the 7 rows of case c-02 (read from its README) | the tap rule's verdict equals the case's | exact | n/a: the case's own rows, 2 legal and 5 illegal | yes: row and cells |
| `tests/test_tap_loads.py::test_case_c04_late_fall_is_a_setup_violation` | case c-04's 4 rows (tt 1.95, 2.00; ss 3.12, 3.30 ns) | OpenSTA's setup slack at e0/D with the released Liberty <= 0 | 0 ns, each row on its own | n/a: the case's own rows; `tests/test_tap_loads.py::test_case_sta_fails_without_its_liberty` (no Liberty: no slack, a failure) | yes: corner and lateness |
| `tests/test_tap_loads.py::test_case_c07_short_path_is_a_hold_violation` | case c-07's 4 rows (tt 3.40, 3.60; ss 5.60, 6.00 ns) | OpenSTA's hold slack at e0/D with the released Liberty < 0 | 0 ns, each row on its own | n/a: the case's own rows; `tests/test_tap_loads.py::test_case_sta_fails_without_its_liberty` (no Liberty: no slack, a failure) | yes: corner and arrival |
| `tests/test_tap_loads.py::test_case_sta_fails_without_its_liberty` | OpenSTA on case c-04 and on c-07 with a missing Liberty | no slack line is a failure, never a pass | exact | n/a: a plant | yes: the OpenSTA output |
| `tests/test_tap_loads.py::test_case_c07_tap_capacitance_not_below_the_selected_charge` | 3 corners x 3 taps (TBFF2_1 DCK2 at level 1, TBFF3_1 DCK2 at level 1, DCK3 at level 2) x rise and fall x 3 stated values (capacitance, edge capacitance, range's greatest) | stated >= charge / VDD drawn in the case's state (ngspice on the extracted cell) | the charge, below only | `tests/test_tap_loads.py::test_case_c07_capacitance_just_below_the_charge_fails` (one tap's edge values at 0.99 x its ss charge, each edge, the rest as released: only that tap and edge named) | yes: cell, tap, value, charge, edge |
| `tests/test_tap_loads.py::test_case_c07_selected_charge_is_the_heavy_one` | the case's 3 states at tt | each draws > 15 fF (a bench that lost the select measures 1.7-6.4 fF) | 15 fF, below only | n/a: guards the bench of the test above | partly: the assert shows the charges |
| `tests/test_tap_loads.py::test_case_c07_capacitance_just_below_the_charge_fails` | a copy of the ss Liberty with TBFF2_1 DCK2's rise or fall values at 0.99 x the charge | exactly that tap and edge named | 0.99 x | n/a: a plant | yes: cell, tap, edge |
| `tests/test_tap_rule.py::test_kit_drc_agrees_with_the_tap_rule` | case c-02's 7 rows and 21 rows at each limit and one site past it (mixed and together, between TAPs, between logic cells, at either row end, R0 and MX), one kit DRC run | per row: LU.d or LU.d1 marked exactly when the rule says illegal; no other rule; no marker outside a row | template/prawl.toml [tap]: kit_max_run 9.12, kit_max_sorted_run 10.56, kit_max_end_run 4.32, kit_max_sorted_end_run 4.80 µm (19, 22, 9, 10 sites legal; one site more illegal) | `tests/test_tap_rule.py::test_a_kit_verdict_off_the_rule_is_named` (made-up verdicts: a legal row marked, an illegal row clean, another rule, a marker outside), `tests/test_tap_rule.py::test_rule_limits_each_side` (at each of the four limits and one FILL_1 past it), `tests/test_tap_rule.py::test_sweep_verdict_needs_a_marked_row_past_each_limit` | yes: row, the rule's verdict and the markers |
| `tests/test_timber_cells.py::test_fault_patch_changes_only_the_detector` | 6 fault patches x their changed lines | product file untouched; same line count; only MTD* lines; set_open: ESET -> ESET_OPEN; tdet_swap: two gates exchanged, one a DCK | no numeric limit | `tests/test_timber_cells.py::test_a_patch_that_also_touches_another_device_is_named` (a set_open and a tdet_swap copy with one more, non-detector device changed) | yes: the device line |
| `tests/test_timber_cells.py::test_margin_report_covers_every_variant_and_corner` | 6 variants x 3 corners of reports/timber_margin.md | one row; margin > 0; hold bound > hold time >= 0; declared ends; c and hold bound equal timber/params.toml; ideal = c/k; measured/ideal = margin/ideal | exact; abs 6e-4; abs 6e-3 (report rounding) | `tests/test_timber_cells.py::test_one_margin_row_off_is_named` (TBFF2-C2 at ss alone: its row gone, c, hold bound, a declared end 0.01 off, margin 0) | yes: variant, corner and term |
| `tests/test_timber_cells.py::test_product_holds_no_fault_switch` | every def, class, arg, name, attribute, import alias and --option of prawl/**/*.py | none matches mutat, fault (not default), damage, plant | regex | `tests/test_timber_cells.py::test_one_fault_switch_in_a_product_copy_is_named` (a prawl/ copy with a fault function, then a fault option, in one file) | yes: file:line and name |
| `tests/test_timber_ci.py::test_every_element_has_both_faults` | 3 elements x 2 faults of tests/cases/timber_faults | set equality | no numeric limit | `tests/test_timber_ci.py::test_one_missing_fault_patch_is_named` (the first, a middle and the last patch left out in turn) | yes: the fault and element |
| `tests/test_timber_ci.py::test_hold_bound_holds` | 3 variants x 3 corners; in each every select level (the rest of the group at the last level), and the last level with the whole group there, x falling and rising data at 1.05 and 0.95 x the stated bound | past: Q keeps the old value and every flag 0; inside: some level takes the data; 2 x (levels + 1) verdicts each | 1.05 x and 0.95 x hold_ns_pex (timber/params.toml) | `tests/test_timber_hold.py::test_rule4_one_taken_item_among_good_ones_fails_alone` (one cycle of four taken: Q, X, SO1, SO2 of TBFF3-C2, SO1, SO2, ERR of TBFF2-C2, Q, ERR of TBLAT-C2), `tests/test_timber_hold.py::test_rule4_limit_each_side`, `tests/test_timber_ci.py::test_hold_verdict_on_made_up_decks` (one past point taken, no inside point taken, a level not judged) | yes: rule, lateness, bound, wanted and got |
| `tests/test_timber_ci.py::test_planted_fault_is_caught_by_rule2` | 6 faults, one per element and kind, on patched copies | some rule-2 verdict fails | declared b_ns and dq_ns (timber/params.toml) | n/a: a plant | yes: the patch; cycle, wanted and got printed |
| `tests/test_timber_hold.py::test_hold_bound_is_the_latest_over_levels_and_edges` | 2 levels x 2 edges of search brackets, both orders | hold_bound, hold_worst, hold_taken | no limit: a worst value | n/a: a both-orders test of a worst value (see below) | no: bare asserts |
| `tests/test_timber_hold.py::test_rule4_limit_each_side` | 2 cycles: at the bound and 1 ps inside | judged as hold at the bound; beyond (not judged) inside | the bound, each side | n/a: a plant | no: bare asserts |
| `tests/test_timber_hold.py::test_rule4_one_taken_item_among_good_ones_fails_alone` | 4 late cycles, one taken | Q, SO1, SO2, X (None) | 1.05 x the bound | n/a: a plant | no: compares the ok list |
| `tests/test_timber_hold.py::test_rule4_passes_when_nothing_is_taken` | 4 cycles at and 5 % past the bound, each variant | every verdict hold and ok | the bound | n/a: the clean control of the rule-4 plants | no: bare assert |
| `tests/test_timber_models.py::test_fixture_made_on_this_build` | every cell digest of the fixture | sha256 equal to the built netlist's | exact | `tests/test_timber_models.py::test_stale_digest_names_cell_and_command` (one digest zeroed among good ones) | yes: cell, both digests, refresh command |
| `tests/test_timber_models.py::test_models_agree` | per corner: fixture jobs x decisive cycles x Q and flags; each tap; digests | model = ngspice per output; tap within 1.5 ps of the SDF; SDF within 2 ps of the Liberty; decisive > 0; no stale digest | decisive margin c/20 (STEP); 1.5 ps; 2 ps (prawl/verify/timbermodel.py) | `tests/test_timber_models.py::test_one_flipped_observation_fails_on_that_point` (one Q or one flag flipped in one job at each corner), `tests/test_timber_models.py::test_one_tap_off_the_liberty_is_named` (DCK1, then DCK3, 3 ps off alone), `tests/test_timber_models.py::test_sdf_taps_match_the_liberty` (1 ps passes, 3 ps fails, each way), `tests/test_timber_models.py::test_annotated_tap_each_side_of_1_5_ps`, `tests/test_timber_models.py::test_stale_digest_names_cell_and_command` | yes: job, cycle, ngspice and model |
| `tests/test_timber_models.py::test_one_flipped_observation_fails_on_that_point` | one observed Q flipped in one tt job | exactly one disagreement, at that point | exact | n/a: a plant | yes: job and cycle |
| `tests/test_timber_models.py::test_planted_mux_dck3_disagrees` | the models' template with the S2-only select on DCK3 | every disagreement is the S10S21 job | exact | n/a: a plant | partly: all lines joined |
| `tests/test_timber_models.py::test_planted_taps_at_10ff_disagree` | the model module with taps at 10 fF | some disagreement | exact | n/a: a plant | partly: all lines joined |
| `tests/test_verilog_delays.py::test_every_specify_path_is_its_liberty_arc_at_the_stated_point` | every specify path of the released prawl.v (65) | rise and fall = the tt Liberty arc's cell_rise / cell_fall at 0.1 ns and 10 fF, linear between the loads around it (a missing edge takes the other's, below 0 is 0); a path without an arc is one the header lists, with the value it says (the DCK1 arc repeated; TBLAT_1's kept d_q) | 1e-4 relative + 1e-6 ns (prawl.v prints 5 digits) | `tests/test_verilog_delays.py::test_one_path_off_is_named` (a copy: TBFF2_1 CLK => Q at 5 fF, one INV_1 value 2e-4 off, TBLAT_1's D => Q unlisted: that path alone named) | yes: the path and both values |
| `tests/test_views.py::test_cell_in_every_view` | every cell x LEF, 3 Liberty files, Verilog, CDL | the cell's header is in each view | regex present | `tests/test_views.py::test_a_cell_missing_from_one_view_is_named` (NAND2_1 renamed in each one of the 6 files; INV_1 found in all) | yes: cell and the views it is missing from |
| `tests/test_views.py::test_committed_views_equal_regenerated` | 3 Liberty files, Verilog, LEF, CDL | byte equality | exact | `tests/test_views.py::test_one_changed_view_among_equal_ones_is_named` (each of the 6 files changed by one byte, then removed, the others equal) | yes: every differing file |
| `tests/test_views.py::test_functional_proof` | every cell x tt and ss; per cell every sample x output (TIMBER: cycles x Q and flags); TIE, TAP, FILL DC tests | ngspice level equals the model per known output; TIE output at 10 uA; supply current of TAP and FILL | 0.8 and 0.2 VDD; 0.9 and 0.1 VDD at 10 uA; 1 nA (prawl/verify/funcsim.py) | `tests/test_views.py::test_one_late_output_at_one_corner_is_the_only_difference` (made-up samples: one output of two late or wrong at one step of one corner; unknown model values not judged), `tests/test_views.py::test_one_timber_observation_off_is_named` (TIMBER: Q or a flag of one cycle off in the model or in ngspice), `tests/test_views.py::test_tie_dc_verdict_each_side`, `tests/test_views.py::test_no_logic_dc_verdict_each_side` (the DC limits 1 mV or 1 pA each side) | yes: cell, step, model and spice values |
| `tests/test_views.py::test_kept_numbers_use_the_declared_period` | 3 elements x 3 corners of timber/char | kept c_ns = c of timber/params.toml | exact | `tests/test_views.py::test_one_kept_file_off_its_period_is_named` (copies: TBFF3_1 at ss 10 ps off c, either way, the others on it) | yes: path and both values |
| `tests/test_views.py::test_kit_comparison_is_current` | every cell row of reports/compare_kit.md | text equality | exact | `tests/test_views.py::test_one_stale_report_line_is_named` (one row changed, one row gone: that line alone named) | yes: every differing line |
| `tests/test_views.py::test_openroad_reads_lef` | the released LEF read with the kit tech LEF | exit 0; no ERROR; created N library cells with N = every cell | exact count | n/a: one item only (one file, one count) | partly: the whole output |
| `tests/test_views.py::test_opensta_reads_liberty` | the Liberty of each corner (one per parametrisation) | exit 0; no Error line; the cell count equals the library cells (cells/*/cell.toml) | exact count | `tests/test_views.py::test_opensta_refuses_a_broken_liberty` (a tt copy with a syntax error in NAND2_1, or NAND2_1 removed: refused, the count one short) | yes: the file, its error lines, the cell count |
| `tests/test_views.py::test_port_order_is_the_cdl_order` | every cell x the released CDL and the Verilog module | the hand CDL's .subckt order (Verilog without VDD, VSS) | exact order | `tests/test_views.py::test_two_ports_swapped_in_one_released_view_are_named` (NAND2_1 A and B swapped in the released CDL, then the Verilog; MUX2_1 passes) | yes: both orders |
| `tests/test_views.py::test_verilog_compiles_with_specify` | the released Verilog file | iverilog -gspecify exits 0 | exit status | n/a: one item only | partly: iverilog's stderr |

## Figures

| figure | items | worst value taken | one bad item among good ones |
|---|---|---|---|
| `ci_wall` | one value: this CI run's wall time (--wall) | none (one item), held against <= 3600 s | n/a: one item only; `tests/test_unmet.py::test_lower_target_each_side` holds it at 3600 and 3601 s |
| `ff_power` | 'x DFFR_1' of each TBFF variant, extracted rows at tt of reports/timber_cells.md | max, against <= 2.5 | `tests/test_unmet.py::test_figure_over_several_items_fails_on_one_just_past` (a made-up report or build: three items, one just past the target or at it, in each position), `tests/test_unmet.py::test_figure_takes_the_worst_ratio_in_either_order` |
| `latch_power` | 'x DFFR_1' of each TBLAT variant, extracted rows at tt of reports/timber_cells.md | max, against <= 2.0 | `tests/test_unmet.py::test_figure_over_several_items_fails_on_one_just_past` (a made-up report or build: three items, one just past the target or at it, in each position), `tests/test_unmet.py::test_figure_takes_the_worst_ratio_in_either_order` |
| `clk_to_q` | clock-to-Q over DFFR_1's of each TIMBER element at tt (released tt Liberty, 0.1 ns, 10 fF; keyed by element) | max (prawl/unmet.py _worst), against <= 1.25 | `tests/test_unmet.py::test_figure_over_several_items_fails_on_one_just_past` (a made-up report or build: three items, one just past the target or at it, in each position), `tests/test_unmet.py::test_figure_takes_the_worst_ratio_in_either_order` |
| `ff_area` | area over DFFR_1's of TBFF2_1 and TBFF3_1 (build/results.json) | max, against <= 3.5 | `tests/test_unmet.py::test_figure_over_several_items_fails_on_one_just_past` (a made-up report or build: three items, one just past the target or at it, in each position), `tests/test_unmet.py::test_figure_takes_the_worst_ratio_in_either_order` |
| `latch_margin` | measured/ideal of each TBLAT variant and corner in reports/timber_margin.md | min, against >= 0.95 | `tests/test_unmet.py::test_figure_over_several_items_fails_on_one_just_past` (a made-up report or build: three items, one just past the target or at it, in each position), `tests/test_unmet.py::test_figure_takes_the_worst_ratio_in_either_order` |

## Worst, least and greatest values

| site | value, and where it goes | takes | both orders |
|---|---|---|---|
| `flow/scripts/sta.tcl` | least slack per corner and check (setup on max paths, hold on min), worst slew and capacitance pin, to sta.json, the STA gate, flow.md | least slack / worst pin | `tests/test_flow_defects.py::test_one_clock_of_two_just_past_zero_is_named` (the per-clock least slack, each clock of two the failing one), `tests/test_signoff.py::test_slack_just_past_zero_at_one_corner` (each plant fails only its own check: the max/min path mapping), `tests/test_signoff.py::test_named_slew_pin_is_the_least_slack_of_the_violators` (the named pin's slack the least of every violator listed) |
| `prawl/char/__main__.py::top_loads` | top load per cell: the least lower end over the corners, printed, copied by hand into [cell_loads], the Liberty's max_capacitance | min (slowest corner) | `tests/test_drive_limits.py::test_top_load_is_the_slowest_corners_in_either_order` (made-up brackets, ss first and last) |
| `prawl/char/bench.py::Deck.check_leakage` | least leakage of a deck, for the shunt gate and its message | min | `tests/test_char_conventions.py::test_shunt_gate_just_past_its_limit` (the least leakage first and last, each side of the limit) |
| `prawl/char/bench.py::Deck.shunt_bound` | smallest rshunt of the deck, giving the largest shunt current for the leakage gate | min | `tests/test_char_conventions.py::test_shunt_bound_takes_the_smallest_rshunt` (two rshunt options, the smaller first and last) |
| `prawl/char/bench.py::top_load` | target of the top-load search: the last of slews, the top of every cell's load range | last (greatest: char.toml refuses an index that does not ascend) | `tests/test_drive_limits.py::test_an_index_out_of_order_is_refused` (slews with the greatest first, or the last two swapped: refused) |
| `prawl/char/comb.py::_worst` | delay, transition and energy tables over sensitising vectors (and the clear arc's clock states), to the Liberty | max per entry | `tests/test_char_conventions.py::test_worst_table_is_the_largest_entry_in_either_order` (two tables each larger in some entries, both orders) |
| `prawl/char/comb.py::cycle` | least cycle energy entry, for the CharError gate and its message | min | `tests/test_char_conventions.py::test_cycle_energy_below_zero_anywhere_is_refused` (the negative entry first, from rise, or last, from fall) |
| `prawl/char/comb.py::nonnegative` | least entry of an energy table (an output cycle's, the clear arc's), for the CharError gate | min | `tests/test_char_conventions.py::test_cycle_energy_below_zero_anywhere_is_refused` (the negative entry first and last) |
| `prawl/char/comb.py::top_transition` | slowest output transition at the top slew, for --top-load and so max_capacitance | max | `tests/test_drive_limits.py::test_comb_top_transition_is_the_slowest_arc_and_edge` (made-up decks, the slowest arc first and last) |
| `prawl/char/comb.py::cap_range` | a TIMBER pin's capacitance range per edge over every state and both measures, to the Liberty's rise/fall_capacitance_range (least: early paths) and its capacitance values (greatest: late paths) | min and max per edge | `tests/test_char_conventions.py::test_cap_range_takes_least_and_greatest_in_either_order` (least and greatest in different states, both orders) |
| `prawl/char/comb.py::worst_cap` | pin rise and fall capacitance over the states tried, to the Liberty | max per edge | `tests/test_char_conventions.py::test_worst_cap_takes_the_largest_in_either_order` (edges unequal in opposite directions, both orders) |
| `prawl/char/seq.py::near_rail` | whether a stored Q lies within 10 % of VDD of the nearer rail: which leakage states (when rows) reach the Liberty | min (nearer rail) | `tests/test_char_conventions.py::test_leakage_state_kept_only_near_either_rail` (each rail in turn, just inside and just past) |
| `prawl/char/seq.py::search` | least passing offset, to the Liberty setup, hold, recovery, removal and pulse widths (max(ref, 0.2) only sets stimulus time) | least passing | `tests/test_char_conventions.py::test_seq_search_returns_the_least_passing_offset` (made-up points, the limit near either end of the span and inside it), `tests/test_char_conventions.py::test_hold_is_named_by_the_data_edge` |
| `prawl/char/seq.py::top_transition` | slowest Q transition at the top slew, for --top-load and so max_capacitance | max | `tests/test_drive_limits.py::test_seq_top_transition_is_the_slowest_arc_and_state` (made-up decks, the slowest in a clear state or in clock -> Q) |
| `prawl/char/timber.py::_near` | nearest of the two quiet taps, for the CharError gate | min | `tests/test_char_conventions.py::test_timber_tap_is_near_the_nearer_quiet_run_in_either_order` (quiet taps in either order, near each, far from both), `tests/test_char_conventions.py::test_timber_point_tap_near_the_new_state_quiet_run` |
| `prawl/char/timber.py::search` | least passing measured offset, to the TIMBER setup and hold in the Liberty | least passing | `tests/test_char_conventions.py::test_timber_search_returns_the_least_passing_measured_offset` (limits -0.213, 0.02, 0.31, setup and hold) |
| `prawl/char/timber.py::top_transition` | slowest transition of Q and every flag at the top slew, for --top-load and so max_capacitance | max | `tests/test_drive_limits.py::test_timber_top_transition_takes_the_slowest_output` (made-up decks, the first flag or the last flag slowest) |
| `prawl/flow.py::buffer_cell` | smallest-area usable buffer, to platform.tcl buf_cell | min | `tests/test_flow_config.py::test_repair_buffer_is_the_smallest_in_either_order` (made-up Liberty cells, the smallest first and last, a smaller dont_use one beside) |
| `prawl/flow.py::check_taps` | right edge of the cells seen so far in a row, for the empty-site errors | max | `tests/test_flow_config.py::test_tap_check` (cells abutting: the later end is greater; a cell inside another: the earlier end is greater, and only the overlap is named) |
| `prawl/flow.py::collect` | first step with a log and no time, and the last error line of its log, to flow.md | earliest / last | `tests/test_flow_config.py::test_report_names_the_earliest_stopped_step_and_its_last_error` (two stopped steps written in either order; two error lines in either order) |
| `prawl/flow.py::config` | fillers widest first, to platform.tcl fill_cells | greatest first | `tests/test_flow_config.py::test_fillers_are_written_widest_first_in_either_template_order` (the template listing the fillers either way) |
| `prawl/flow.py::wire_caps` | 10th and 90th percentile of the per-net ratios, to wire_caps.json and flow/parasitics.toml's comment | sorted ascending | `tests/test_flow_config.py::test_wire_caps_ratio_of_sums_per_kind` (nets 1.0 and 3.0 in both orders) |
| `prawl/sizing.py::Cell.columns` | gate columns: the larger of the N and P finger counts, to reports/sizing.md and the cell width | max | `tests/test_sizing.py::test_gate_columns_are_the_larger_finger_count` (N wider, then P wider) |
| `prawl/sizing.py::clock_choice` | the clock buffer's ratio and first stage: least mismatch among those within 5 % of the fastest, to reports/sizing.md and CLKBUF_4's sizes | min / min | `tests/test_sizing.py::test_clock_choice_is_the_least_mismatch_near_the_fastest` (configurations in either order) |
| `prawl/sizing.py::mismatch` | a clock buffer's delay skew and slew mismatch, the worse corner each | max | `tests/test_sizing.py::test_clock_mismatch_is_the_worse_corner_each` (one worse in tt, the other in ss, corners either way) |
| `prawl/sizing.py::slower` | the worse edge, corner or pin of a sizing measurement, to reports/sizing.md and the choices | max | `tests/test_sizing.py::test_slower_and_stack_factor_take_the_worse_corner` (either order) |
| `prawl/sizing.py::smallest_within` | the beta, buffer first stage and MUX2/XOR2 inner scale chosen (least key within 2-3 % of the fastest), and the FO4 optimum | min | `tests/test_sizing.py::test_smallest_within_takes_the_least_key_near_the_least_value` (keys in either order; frac 0 and 3 %) |
| `prawl/sizing.py::stack_factor` | a stack's width factor, the worse corner's, rounded to 0.05, to the CDL's sizes | max | `tests/test_sizing.py::test_slower_and_stack_factor_take_the_worse_corner` (the worse corner first and last) |
| `prawl/sizing.py::unit_fit` | INV_1's Wn: the tighter of the NMOS and PMOS stack limits | min | `tests/test_sizing.py::test_unit_fit_is_the_tighter_of_the_two_stacks` (each stack binding in turn) |
| `prawl/sizing.py::summarize_arcs` | worst arc delays and slews of a cell, to reports/sizing.md and the sizing choices | max | `tests/test_sizing.py::test_arc_summary_takes_the_worst_arc` (NAND2 arcs with the larger value in one arc per column, arcs in either order) |
| `prawl/templates/liberty.lib.j2` | default_max_transition: the last of slews, in every Liberty | last (greatest: char.toml refuses slews that do not ascend) | `tests/test_drive_limits.py::test_an_index_out_of_order_is_refused` (slews out of order, each way: refused), `tests/test_signoff.py::test_liberty_limits_agree` (against the greatest of char.toml slews) |
| `prawl/testrun.py::Recorder.pytest_runtest_logreport` | a test's outcome: the worst of setup, call and teardown, to the results file and the unmet list | max rank | `tests/test_unmet.py::test_plugin_records_every_outcome` (test_fails: a failed call after a passed setup, then a passed teardown after it; test_skips likewise) |
| `prawl/testrun.py::Recorder.pytest_sessionfinish` | deselected count from two counters, for the forbid-skips gate | max | `tests/test_unmet.py::test_forbid_skips_counts_the_greater_deselected_count` (each counter the greater in turn) |
| `prawl/timber/bench.py::Deck.window` | ngspice .meas min and max of a node over a window, to every TIMBER level and so every rule verdict | min for lo, max for hi | `tests/test_timber_hold.py::test_deck_window_reads_the_least_and_greatest_level` (ngspice: a node pulsing high, then one dipping low) |
| `prawl/timber/cells.py::_check` | worse of the rise and fall constraint, to reports/timber_cells.md setup and hold | max | `tests/test_libcheck.py::test_timber_report_constraint_is_the_larger_edge` (made-up tables, rise and then fall the larger) |
| `prawl/timber/cells.py::rows` | first and last tap by name: setup against the first, hold against the last, in reports/timber_cells.md | earliest / latest tap | `tests/test_libcheck.py::test_timber_report_taps_in_tap_order` (pins listed in either order, DCK10 after DCK2), `tests/test_libcheck.py::test_timber_cells_report_is_current` |
| `prawl/timber/params.py::Variant.c` | c: the last declared end, for every rule, report and TIMBER check | last (greatest: variants() refuses declared ends that do not ascend) | `tests/test_timber_hold.py::test_declared_ends_that_do_not_ascend_are_refused` (the greatest first, in the middle, two equal: refused) |
| `prawl/timber/report.py::sweep_margins` | margin t from the sweep grid (least end_j / j) and the latest point taken, to reports/timber_margin.md | min / max | `tests/test_timber_hold.py::test_sweep_margin_is_the_least_end_per_stage_and_the_latest_taken` (made-up verdicts: the least end at the first, middle and last level; the latest taken point at level 0, then level 2) |
| `prawl/timber/rules.py::_judge_one` | the interval bound a late cycle is judged against (rule 1, rule 2, beyond) | min (clamp to the last interval) | `tests/test_timber_cells.py::test_judge_catches_a_missing_flag_and_a_late_q` (level 1 of k = 3, below k - 1), `tests/test_timber_cells.py::test_level_above_k_minus_1_is_judged_against_the_last_end` (level 2 of k = 2, above) |
| `prawl/timber/rules.py::judge_relay` | the bound that decides relay B's expected mismatch | min (clamp) | `tests/test_timber_hold.py::test_relay_bound_is_the_interval_of_as_level_clamped_at_k_minus_1` (TBFF3 at level 0, below k - 1, data in and past the first interval; TBFF2 at level 2, above) |
| `prawl/timber/search.py::_narrow` | bracket around the first failure of each calibration search | first failure in ascending lateness | `tests/test_timber_hold.py::test_search_narrows_to_the_first_failure` (a pass after the first failure), `tests/test_timber_hold.py::test_search_narrows_the_same_whatever_order_the_points_came_in` (points in either order) |
| `prawl/timber/search.py::both` | bracket where the predicate holds on both data edges: latch TB and c windows (declared b_ns), DFFR_1's reference setup | min | `tests/test_timber_hold.py::test_both_edges_bracket_is_the_lower_one` (each edge the lower in turn) |
| `prawl/timber/windows.py::_check_ends` | dq raised to 15 % above the Q time at the declared end, to timber/params.toml | max | `tests/test_timber_hold.py::test_end_check_raises_the_latch_dq_at_c` (new value below and above the old) |
| `prawl/timber/windows.py::_q_after` | worst Q time over the points, to dq and dq_end in timber/params.toml | max | `tests/test_timber_hold.py::test_q_after_is_the_latest_over_the_points` (made-up observations, the latest first and last, absolute and less the lateness; one point not masked gives nan) |
| `prawl/timber/windows.py::_result` | hold bound, worst and taken; search step; per-level end over edges; dq; margin per edge and over edges; to timber/params.toml and reports/timber_margin.md | max / min | `tests/test_timber_hold.py::test_hold_bound_is_the_latest_over_levels_and_edges` (levels and edges in both orders), `tests/test_timber_hold.py::test_margin_is_the_least_end_over_intervals_and_edges` (edges' minima unequal, both orders), `tests/test_timber_hold.py::test_dq_is_the_latest_q_after_an_end_in_either_level_order`, `tests/test_timber_hold.py::test_latch_margin_is_the_least_of_the_interval_and_c_over_k` (latch margin, step) |
| `prawl/timber/windows.py::last_tap_levels` | select levels whose hold is searched (they set the hold bound) | min (clamp) | `tests/test_timber_hold.py::test_last_tap_levels_are_those_at_or_above_k_minus_1` (k = 2, k = 3 and the latch: levels below, at and above k - 1) |
| `prawl/unmet.py::_worst` | figure value of ff_area, clk_to_q, ff_power, latch_power (max) and latch_margin (min), to the unmet list | max / min by target | `tests/test_unmet.py::test_figure_takes_the_worst_ratio_in_either_order` (worst first and last, each target sense) |
| `prawl/verify/kitxor.py::compare` | pairs sorted by total XOR area: the closest pair printed and reported | ascending | `tests/test_integrity_kitxor.py::test_closest_pair_is_the_least_xor_in_either_order` (made-up areas, the closest kit cell first and last) |
| `prawl/verify/kitxor.py::report` | closest kit cell per PRAWL cell (first in the sorted rows), to reports/kit_xor.md | least (relies on compare's sort) | `tests/test_integrity_kitxor.py::test_closest_pair_is_the_least_xor_in_either_order` (each cell's closest kit cell named) |
| `prawl/verify/libcheck/benches.py::bisect` | least passing x, the independent constraint and pulse width (min and max keep the bracket in the span) | least passing | `tests/test_libcheck.py::test_bisect_finds_the_least_passing_x_near_either_end` (made-up pass/fail, the boundary near either end of the span and inside, guess below, at and above), `tests/test_libcheck.py::test_bisect_outside_its_span` |
| `prawl/verify/libcheck/benches.py::edge_measure` | earliest output crossing: edge direction, delay, transition and sense compared with the Liberty | earliest | `tests/test_libcheck.py::test_edge_measure_takes_the_earliest_output_edge` (made-up waves, the rise first and then the fall first; no crossing) |
| `prawl/verify/libcheck/benches.py::largest` | the independent check's worst over vectors and states: delay, transition and energy of comb_point and clear_q, pin_cap's rise and fall charge, compared with the Liberty | max per column | `tests/test_libcheck.py::test_independent_worst_is_the_largest_per_column_in_either_order` (each column's largest in a different row, rows in either order) |
| `prawl/verify/libcheck/benches.py::ranged` | the independent check's TIMBER pin capacitance range per edge and its greatest, compared with the Liberty's range ends and capacitance values | min and max per edge; the greater edge | `tests/test_libcheck.py::test_independent_capacitance_range_in_either_order` (least and greatest in different states, both orders) |
| `prawl/verify/libcheck/benches.py::near_quiet` | whether a run's tap lies within TAP_AGREE of the nearer quiet run's tap, for the SimFailure gate of the TIMBER constraint | min | `tests/test_libcheck.py::test_independent_tap_is_near_the_nearer_quiet_run_in_either_order` (quiet taps in either order, near each, far from both) |
| `prawl/verify/libcheck/benches.py::timber_constraint` | the TIMBER setup or hold offset measured at bisect's least passing x | least passing | `tests/test_libcheck.py::test_timber_constraint_returns_the_offset_from_the_runs_own_tap` (guess below, near and above the limit, setup and hold) |
| `prawl/verify/libcheck/check.py::worst` | largest ratio per entry and corner, to reports/libcheck.md and the CI log | max | `tests/test_libcheck.py::test_worst_disagreement_is_the_largest_in_either_order` |
| `prawl/verify/libcheck/consistency.py::Entry.share` | how far a kept entry lies from its prediction, as a share of the larger; `worst` reports the largest per kind (`python -m prawl.verify.libcheck.consistency`, the figures in tolerances.toml) | max of value and prediction; the largest share | `tests/test_kept_numbers.py::test_worst_is_the_largest_share_in_either_order` (two entries in either order; value and prediction swapped) |
| `prawl/verify/libcheck/consistency.py::agrees` | the tolerance's base, the larger of a kept entry and its prediction, for the consistency verdict | max | `tests/test_kept_numbers.py::test_agreement_limit_each_side` (value and prediction in either order, each side of the limit) |
| `prawl/verify/timbermodel.py::boundaries` | (lo, hi) per data edge around each tap, the tap anywhere from its early to its late time, deciding which cycles are compared | early tap + the lesser, late tap + the greater of -setup and hold | `tests/test_timber_models.py::test_boundary_pair_is_ordered_whatever_the_constraint_signs` (positive constraints, and negative ones that reverse the pair), `tests/test_timber_models.py::test_boundary_spans_the_tap_range` (a tap range, with either term the lesser) |
| `prawl/verify/timbermodel.py::expected_taps` | first and last index of the generator table: a load or slew outside is refused | least / greatest index | `tests/test_timber_models.py::test_taps_refused_outside_the_table` (just past each end, and just inside) |
| `prawl/views.py::cell_context` | max_capacitance of every output: the last of the cell's load index, to the Liberty | last (greatest: char.toml refuses a shared or own index that does not ascend) | `tests/test_drive_limits.py::test_an_index_out_of_order_is_refused` (shared loads and timber_loads, each way), `tests/test_drive_limits.py::test_an_own_index_out_of_order_is_refused` (own index, greatest first, in the middle, doubled), `tests/test_generator_loads.py::test_views_refuse_numbers_measured_on_another_index` |
| `prawl/views.py::pin_capacitance` | a ranged (TIMBER) pin's Liberty capacitance: the greater of its rise and fall greatest | max | `tests/test_char_conventions.py::test_ranged_pin_states_the_greater_edge` (rise the greater, then fall) |
| `prawl/views.py::check_limit` | Verilog $setuphold / $recrem limit: the greatest entry of a check's rise and fall tables, in the released Verilog | max | `tests/test_views.py::test_verilog_check_limit_is_the_greatest_entry` (the greatest in rise, then in fall) |
| `prawl/views.py::path_delays` | Verilog specify rise and fall delays at the reference point; a missing edge takes the other's; floored at 0 | max with 0 | `tests/test_views.py::test_verilog_path_delays_floor_at_zero_and_fill_a_missing_edge` (negative rise then negative fall, each edge missing in turn) |

## Uses of min and max that decide no judged value

| site | why |
|---|---|
| `flow/scripts/common.tcl` | lsort of a row's used spans to place taps in the whitespace; no worst value is taken |
| `flow/scripts/floorplan.tcl` | -min_distance of place_pins: pin spacing, no worst value |
| `flow/scripts/grt.tcl` | OpenROAD's report_worst_slack -max (setup) and -min (hold) before and after the post-routing repair, printed to logs/grt.log to read; no gate, report or Liberty takes them (the sign-off slacks are sta.tcl's) |
| `prawl/char/timber.py::clear_to_q` | stimulus time: the clear edge after every tap has fallen |
| `prawl/compare.py::interp` | keeps a table lookup's segment inside the table; picks no worst among items |
| `prawl/layout/auto.py::_align` | layout geometry: column count |
| `prawl/layout/auto.py::_chain` | layout geometry: extra columns of long-L gates |
| `prawl/layout/auto.py::_load` | routing-cost heuristic of a device order |
| `prawl/layout/auto.py::tokens` | sort key of device pairs |
| `prawl/layout/cell.py::wires` | wire rectangle extents |
| `prawl/layout/extract.py::_with_caps` | hub sub-node where a capacitor is attached in the R+C netlist; the judged totals come from coupling_problems |
| `prawl/layout/place.py::place` | placement geometry |
| `prawl/layout/route.py::_astar` | A* routing geometry |
| `prawl/layout/route.py::_bbox` | routing bounding box |
| `prawl/layout/route.py::route` | routing congestion penalty cap |
| `prawl/liberty.py::bilinear` | keeps a table lookup's segment inside the table |
| `prawl/sizing.py::Cell.fingers` | finger count and WMIN floor of the draft CDL's devices |
| `prawl/sizing.py::c_buf` | device width floor at WMIN |
| `prawl/sizing.py::c_mux2` | device width floor at WMIN |
| `prawl/sizing.py::c_xor2` | device width floor at WMIN |
| `prawl/spice.py::run_many` | process pool size |
| `prawl/timber/runner.py::run_all` | process pool size and progress step |
| `prawl/timber/search.py::run` | pads both edges' point lists to one count; the brackets come from _narrow |
| `prawl/timber/sweep.py::full_jobs` | sweep ranges and glitch widths of make timber's stimulus |
| `prawl/timber/sweep.py::hold_jobs` | max(v.levels) picks the stimulus, not a value: the CI hold decks' group at the element's last select level (a variant's levels are the ascending thermometer codes of S1 S2: 0, 1, 2 for the flip-flops); `tests/test_timber_hold.py::test_ci_hold_decks_put_the_group_at_the_last_level` checks the level each deck gets |
| `prawl/timber/sweep.py::rule2_job` | which interval CI's rule-2 lateness points go in; the verdicts come from rules.judge |
| `prawl/verify/libcheck/benches.py::timber_clear` | stimulus time: the clear edge after every tap has fallen |
| `prawl/verify/libcheck/check.py::_points` | index length of a scalar table (1) for the sampled point |
| `prawl/verify/libcheck/sim.py::Waves.at` | index of the sample that bounds t from above, kept at 1 or more; picks no worst among items |
| `prawl/verify/libcheck/sim.py::Waves.integral` | each trapezoid cut to the integration window |
| `prawl/verify/libcheck/sim.py::Waves.settled` | no caller in prawl/ or tests/ |
