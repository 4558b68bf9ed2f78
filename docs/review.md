# Design review: what covers each finding

One row for each finding R1–R12 of the design review of the architecture. A row names the
test or run that covers the finding, or the issue that it waits for. "Waits" means that
nothing here covers it yet; its part stands on `signoff/pending`.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | every side state at every table point blows the budget | `characterise.select_states` and `characterise_cell`: each state at the four grid corners and the reference point, full tables for the slowest and those within 5 %; tests `test_states.py::test_slowest_state_either_order`, `::test_band_edge_just_inside_and_just_past`, `::test_slower_at_one_point_only_is_tabled`, `::test_default_arc_takes_the_slowest_at_every_point` | built; exercised on the five combinational cells: a221oi_1 has 21 side states (C1 alone 9, all tabled for its falling output), mux2_2 and xnor2_1 two a pin and sense |
| R2 | driver load sweeps were a second characterisation | `drivers.arc_fits` fits d0 + Rd C on the NLDM table's own loads at each table slew; `cerise characterise` starts no run for it (the `ngspice runs started` line of a warm run is 0); the one-point check `test_drivers.py::test_one_point_check_every_arc_and_edge` runs its off-grid loads in a test, never in the fits | built |
| R3 | a fixed tstop makes every run as long as the slowest | deck `delay_slew`: `.option autostop` under a tstop ceiling, `.tran` step at most min(slew / 20, 10 ps), the loads of one slew looped in one ngspice process; test `test_measure.py::test_input_ramp_in_ngspice_equals_table_slew`; every delay run checks that the input's 20–80 % time is the table's slew (`characterise.check_input`) | built |
| R4 | a gated proof could stand on the list as "not built" | `cerise/pending.py`, run by `make test`; tests `test_pending.py` | built |
| R5 | pooled medians hide a one-cell or one-class fault | the long-wire one-point check `test_model.py::test_long_wire_one_point_check` (2 mm of Metal1, far-end wire Elmore against R (C/2 + C_pin), a hand calculation from the LEF's values written in the test, 2 %); the driver one-point check `test_drivers.py::test_one_point_check_every_arc_and_edge` (every characterised cell, arc and edge, one off-grid load, 5 %, all three corners); the kit bench gates its worst group (cell x arc x edge); faults `drive_resistance_x1000` (one-point check and spec `kit_drivers`) and `nand2b_edges_swapped` (one-point check), both caught in `signoff run` | built for the long wire, the drivers and the kit; the playback groups and the fault `lumped_far_end` wait for the playback proof |
| R6 | one folder per worker is shared under threads | `pool.run_job`: a subfolder per job named by its cache key, figures through the future, the cache written by the caller only (temporary name, `os.replace`); test `test_pool.py::test_two_jobs_with_one_key_in_parallel` | built |
| R7 | three-state arcs measure nothing or a leakage level | — | waits for the characterisation of sg13g2_ebufn_2, with its enable and disable templates; its driver file holds sink capacitances only, and no arc, until then (its rows stand on `signoff/pending`) |
| R8 | OpenSTA black-boxes a left-out cell | — | waits for the `sta` bench |
| R9 | one pin capacitance per input misses 0.3 fF by side state | `cells.toml` names each input's sink state; deck `pin_cap` measures in it, for every input of the six cells at the three corners, into the driver files; tests `test_states.py::test_sink_states_make_the_output_follow`, `test_measure.py::test_charge_over_swing_of_plain_capacitor`, `test_drivers.py::test_ebufn_a_file_holds_the_driver_off_value`, `test_drivers.py::test_sink_cap_against_a_second_simulation` | built for the Liberty pin capacitances and the driver files; the `caps` proof waits for its issue |
| R10 | where a net ends at a Buffer was defined two ways | `formats.spef.build_trees` joins nets through a Buffer by instance name; `model.tree.net_nodes` ends a net at its Buffers, whose internal C is a sink C of the net above; invariant 1 per net: `test_model.py::test_invariant_1_root_downstream_c_on_cases` (the three `repeated` cases among them) | built for total C and Elmore; moments and the pi wait for their issue |
| R11 | a model section named in the plan does not exist | `kit.Kit.model_lines` loads one cornerMOSlv section; tests `test_kit.py::test_model_lines_load_one_cornermoslv_section`, `::test_six_cells_use_only_lv_devices` | built |
| R12 | sink pin capacitance counted twice or never in OpenSTA | — | waits for the reduced SPEF and Tcl formats |
