Design review
=============

Every finding of every review of the design stands in one table below: its failing case,
its severity, what we did about it, and the test or run that covers it. A finding was
taken only after we checked it against the kit, the tools, the code or the plan. No
requirement was eased for one.

The reviews
-----------

- **First review of the plan** (R1 to R12), before any code. Three readers read the whole
  plan side by side, each hunting one kind of failure: ordinary operation; limits, errors
  and mode changes; budgets. R12 came up while we checked the others.
- **Second review of the plan** (C1 to C3; the pending list and the code call them the
  second review's cases 1 to 3). One reader, against the plan and the specification. We
  checked each case with the shortest simulation that shows it, where a simulation can
  show it. The runs are ``scripts/probe_senses.py`` and ``scripts/probe_slow_slew.py``;
  their output is in ``reports/``.
- **Review of the changes** (R13 to R20), held after the first cells were built. Runs on
  a routed design and on bad input had shown faults, and the plan changed to mend them:
  Buffers, reading a router's SPEF, staged outputs and the budget. One reader read the
  specification, the whole plan and the diff. R13 to R15 came from the runs that prompted
  the change: a routed gcd of the kit's flow, and runs on bad input. R16 to R20 came from
  the reader.
- **Review of the staged outputs** (S1 to S10). One reader read the staging change against
  the repairs that it makes. The reader ran each case in a scratch copy, with a made-up
  characterisation where ngspice was not needed; S9 and S10 were found by reading. We
  mended each of them in the same change.
- **Review of the reduced formats** (Q1 to Q11). One reader read the change that adds the
  moments, the pi and the reduced SPEF, Tcl and SDF against the plan's sections on the
  model, the formats and the invariants. The reader ran the moments and reduced-format
  tests, OpenSTA on the written files, and mutations of the code in a scratch copy. We
  mended each finding in the same change but Q9, whose number the method note gives.
- **Review of the three-state arcs** (T1 to T8). One reader read the change that builds
  sg13g2_ebufn_2 against the plan's section on characterisation and R7, ran its tests,
  OpenSTA on small netlists with the written library, and ngspice on the filled decks. We
  mended T1, T3, T4, T6 and T7 and added the tests of T5 in the same change; T2 stands as a
  listed miss, since signoff takes the other convention; T8 is noted.
- **Our own finds** (X1 to X3), made while building these changes.
- **Review of playback** (U1 to U11). One reader read the change that builds the playback
  proof (3935263) against the issue, the plan's sections on driver models and proofs and
  R21 to R33. The reader ran fresh reference runs of four sinks (each reproduced the table to
  the digit), a charge balance of one C_eff, the ramp into a lumped load, and the bench on
  ungated slews (29, 355 and 1,000 ps); it did not run OpenSTA or the CI. We mended U1, U3,
  U8, U10 and most of U11 in 222998e and 07786e6; the rest stand as rows or notes below.
- **Our own finds** (X4 to X6), made while building playback.
- **Our own finds** (X7 to X10), made while building the caps proof.
- **Review of the caps proof** (C1 to C7). One reader read the change that builds the caps
  proof and measures pin capacitances from rest (5571716, e94feec) against issue 15 and
  the plan's sections on characterisation and proofs. The reader ran the caps, measure and
  reference tests, probes of the read window, of the time between edges and of the run
  time on scratch copies, and read the bench's tables; it did not run the full suite,
  signoff, OpenSTA, the CI or the planted fault. We mended C1, C3 and C4 in the next
  change; C2 is stated in the method note; C5 to C7 are answered below.
- **Review of the SPEF reader** (P1 to P14). One reader read the change that reads a
  router's SPEF (Method, section Reading SPEF) against the plan's sections on the model
  and on SPEF from a router. The reader ran the tests that need no build, probes on bad
  input, and OpenROAD's ``write_spef`` with and without ``-coordinates`` on the fixture's
  own design; P1 to P14 came from those runs and from reading. The reader did not run the
  tests that need a build. We mended each of them in the same change but the tie cells of
  P4, which stay open.

- **Review of sections 13 and 15 to 20 of the plan** (R34 to R38), the third turn. One
  reader read the specification and the whole plan, and ran small linear and cell decks,
  signoff on a trial library and OpenSTA on a trial disable group.
- **Review of the packed characterisation** (K1 to K8). One reader read the change that
  packs the characterisation (76c4459) against issue 20 and the plan's sections 6, 13 and
  15. The reader ran the cold libraries of that change against those of the commit before
  it (every file byte-identical), ebufn_2 at ss_125 packed against one process a slew (832
  points, no figure different), the pool's tests, fake ngspice binaries that hang on
  ``--version``, a SIGINT at the swap, and Yosys under short and long ``TMPDIR``; it did not
  run the CI or signoff. We mended K1, K2, K4, K5, K6 and K8 in the next change, K3 with the
  outputs' probes, and K7 with tests.
- **Our own finds** (X11 to X14), made while building the release and mapping, and in the CI runs of
  this change; X15, from a run of the linear view at unseen points; X16, from runs of a table's history
  and of OpenSTA on tree_d.
- **Review of the release bars** (D1 to D8). One reader read the change that builds issue 21
  (bcd92ab) against the issue and the plan's sections 6 and 16. The reader ran the enable
  deck with net2 at three starts, the release decks at three corners, holds and steps,
  OpenSTA on copies of the ss_125 library and the tt_27 linear view, the mapping test, and
  the flow on a linear view with one arc removed; D4, D5 and D8 are from reading. We mended
  D1 to D7 in the next change; D8 stands as noted.
- **Review of the linear view** (L1 to L6). One reader read the change of issue 30 (0340c44,
  925df0f) against the issue. The reader ran the view's tests, every entry of the three views
  against the NLDM libraries and the segments, OpenSTA at three points between the grid's,
  the unseen-point runs with nine points a table, and the test's check on views altered in
  memory; it did not run the full suite, ``make run`` or signoff. We mended L1, L2, L4 and
  L5 in the next change; L3 and L6 stand as noted.

Severity
--------

- **high**: in ordinary use, something wrong is written or timed with no error, a gate
  passes what it should fail, or good outputs are lost. "Something wrong" is a figure, a
  model or a circuit.
- **medium**: a run stops or fails loudly, a budget breaks, or a silent fault needs an
  unusual event (a misspelt key, a run killed in its swap).
- **low**: found by reading. It needs the sources to change between two runs, and every
  table written is still one that ngspice made for its cell.

In the last column, "not yet" names the row of ``signoff/pending`` or the later work that
takes the finding up. Tests are named as ``file::function`` under ``tests/``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Tabling every side state at every table point breaks the budget
     - a221oi_1 has 21 side states. On the plan's first 8 x 8 grid, that is 74 tables x 64
       points x 3 corners = 14,208 transients, 36 to 62 min on 2 cores
     - medium
     - We sample each state at five points. Only the slowest state and those near it get
       full tables, and only those become ``when`` arcs (Method, section Side states)
     - ``test_states.py::test_slowest_state_either_order``,
       ``::test_band_edge_just_inside_and_just_past``,
       ``::test_slower_at_one_point_only_is_tabled``,
       ``::test_default_arc_takes_the_slowest_at_every_point``,
       ``::test_sample_points_are_the_corners_and_the_reference``
   * - R2
     - Driver load sweeps were a second characterisation, with no budget
     - 74 tables x 8 slews x 3 corners = 1,776 sweeps, about 27 min more, past CI's
       120 min
     - medium
     - We fit on the NLDM table's own loads at each table slew, so
       ``cerise characterise`` starts no run for a fit. Loads off the grid serve only the
       checks (Method, section Driver fits)
     - ``test_drivers.py::test_one_point_check_every_arc_and_edge`` runs its off-grid
       load in the test, never in the fits
   * - R3
     - A fixed tstop makes every run as long as the slowest, and a fixed step misses
       fast edges
     - a221oi_1 at ss_125 with a 2.5 ns slew into 300 fF needs 15 ns, while buf_8 at
       ff_m40 is done in 0.1 ns. A 50 ps step puts a slew 4.9 ps off, past signoff's
       bound
     - high
     - We stop on ``.option autostop`` under a tstop ceiling, with a step bound that
       follows the slew. The loads of one slew loop in one process. Every delay run checks
       its own input ramp (Method, section Decks)
     - ``test_measure.py::test_input_ramp_in_ngspice_equals_table_slew``;
       ``characterise.check_input`` on every delay run; run ``scripts/probe_step.py``
       (``reports/probe_step.txt``)
   * - R4
     - A gated proof could stand on the pending list as "not built" for ever
     - No ``playback`` bench yet, with ``brief:proof:playback`` on the list: signoff
       OPEN and CI green, so the gate is never run
     - high
     - ``cerise pending``, run by ``make test``, fails on any of three rows: one that names
       ``arcs``, ``reference`` or ``spec``; a ``brief:proof:X`` row while a bench X exists;
       a left-out row with no measured number. The reader proposed writing all four
       accuracy rows in the first commit. We did not: a gate comes with the part that it
       guards, and the list refuses its pending row from then on
     - ``test_pending.py::test_accuracy_rows_fail``,
       ``::test_proof_row_with_its_bench_fails``, ``::test_left_out_rows_need_a_number``
   * - R5
     - Pooled medians hide a fault of one cell or one class
     - nand2b_2 B to Y with its edges swapped is off by +39 % and -28 % at 100 fF. Yet it
       stays under 10 % in a class shared with four cells. Lumping a 2 mm Metal1 wire's C
       at its far end doubles its Elmore (116 to 232 ps) on one sink of a case
     - high
     - We add one-point checks:

       - the long wire's far-end Elmore against R (C/2 + C_pin) from the LEF's values,
         within 2 %;
       - d0 + Rd C of every characterised cell, arc and edge at one off-grid load, at
         three corners, within 5 %.

       The kit bench gates its worst group (cell x arc x edge). Each planted fault names
       its check
     - ``test_model.py::test_long_wire_one_point_check``;
       ``test_drivers.py::test_one_point_check_every_arc_and_edge``; faults
       ``drive_resistance_x1000`` (that test and spec ``kit_drivers``) and
       ``nand2b_edges_swapped`` (that test). Not yet: the playback groups and the fault
       ``lumped_far_end`` (``brief:proof:playback``, ``brief:fault:lumped_far_end``)
   * - R6
     - One run folder for each worker is shared when the executor runs threads
     - Two threads of one Dask worker write the same deck. A parses B's figures, and the
       cache keeps them under A's key
     - high
     - Each job gets its own subfolder, whose name starts with its cache key. Figures come
       back through the future. Only the caller writes the cache: to a unique temporary
       name, then ``os.replace``
     - ``test_pool.py::test_two_jobs_with_one_key_in_parallel``
   * - R7
     - Three-state arcs measure nothing, or a leakage level
     - TE_B rising: Z floats at its rail into C and never crosses 50 %, so the run fails
       at every corner. An enable edge starts from a leakage level that differs by corner
     - high
     - Each gets its own template. Enable holds Z at the other rail until the edge.
       Disable loads Z with a pull resistor and takes its delay at a stated threshold.
       There is no driver model for disable
     - ``test_three_state.py::test_enable_starts_from_the_rail_against_a_deck_written_here``,
       ``::test_disable_threshold_against_a_deck_written_here``,
       ``::test_the_library_holds_the_three_state_groups``; signoff's ``arcs`` on the enable
       groups at three corners (a signoff run of the three-state change). The disable group
       is left out while the pull resistor sets its delay; its rows stand on the pending
       list with their figures (Method, section Three-state arcs)
   * - R8
     - OpenSTA black-boxes a left-out cell and goes on
     - ebufn_2 left out at ss_125: OpenSTA warns STA-0198 (black box), its A pin has no
       capacitance, and the bench times another circuit
     - high
     - The bench uses ``link_design -no_black_boxes``. Any OpenSTA warning fails it, and
       so does any unannotated net. A case that needs a left-out cell is listed by name
     - Not yet: the sta proof (``brief:proof:sta_dcalc``)
   * - R9
     - One pin capacitance for each input misses the capacitance bound, depending on the
       side state
     - nand2b_2 B at tt_27: 6.64 fF with A_N = 0; 4.02 and 4.24 fF with A_N = 1
     - high
     - ``cells.toml`` names each input's sink state. The ``pin_cap`` deck measures in it,
       and the cases tie every sink to it (Method, section Pin capacitances)
     - ``test_states.py::test_sink_states_make_the_output_follow``,
       ``test_cases.py::test_sinks_are_tied_to_their_sink_states``,
       ``test_measure.py::test_charge_over_swing_of_plain_capacitor``,
       ``test_drivers.py::test_ebufn_a_file_holds_the_driver_off_value``,
       ``::test_sink_cap_against_a_second_simulation``. Not yet: the caps proof
       (``brief:proof:caps``)
   * - R10
     - Where a net ends at a Buffer was defined two ways
     - A repeated case: y1 over the joined tree puts 93 fF of net 2 into net 1's pi, about
       200 ps slow. Stopping at the Buffer instead breaks the rule that the root sees the
       net's total C
     - high
     - Nets are joined through a Buffer by instance name. A net ends at its Buffers, and
       a Buffer's internal C is a sink C of the net above. Total C, moments and the pi are
       per net (Method, section The model tree)
     - ``test_model.py::test_invariant_1_root_downstream_c_on_cases`` (the three
       repeated cases among them); ``test_moments.py::test_invariant_2_pi_keeps_c_and_the_moments``,
       ``test_reduced.py::test_opensta_load_is_y1`` (the pi per net, on every case)
   * - R11
     - A model section that the plan named does not exist
     - ``.lib cornerDIO.lib dio_typ``: ngspice 45 stops with a fatal error, and every
       deck fails
     - medium
     - We load only the corner's section of ``cornerMOSlv.lib``. The six cells use only
       sg13_lv_nmos and sg13_lv_pmos
     - ``test_kit.py::test_model_lines_load_one_cornermoslv_section``,
       ``::test_six_cells_use_only_lv_devices``
   * - R12
     - Sink pin capacitance is counted twice, or never, in OpenSTA
     - The pi includes the sink pins (its total is y1), and OpenSTA may add the Liberty
       pin capacitances again
     - high
     - OpenSTA reads the reduced SPEF with ``read_spef -pin_cap_included``. A test
       checks OpenSTA's net total against y1 within 1 %, on the SPEF path and on the Tcl
       path
     - ``test_reduced.py::test_opensta_load_is_y1``: OpenSTA's load at each driver is y1
       within 1 % on the SPEF path (rising, max) and the Tcl path (both edges and sides).
       Not yet: the sta proof (``brief:proof:sta_dcalc``)
   * - C1
     - Side states competed for each related pin and output edge only, so a pin that the
       output follows in both senses had one arc for both
     - Run ``scripts/probe_senses.py`` (``reports/probe_senses.txt``), tt_27, 1 fF.
       mux2_2 S to X rising takes 86.6 ps with S rising and 119.0 ps with S falling at
       an 18.6 ps slew. At 2507.4 ps the order turns (424.4 against 359.8 ps). xnor2_1 A
       to Y rising takes 72.7 ps with A rising and 56.3 ps with A falling at 18.6 ps
     - high
     - States now compete for each related pin, sense and input edge. Each sense is its
       own default arc, with its own ``timing_sense`` and its own ``when`` arcs. The
       driver files hold one fit for each sense. The kit bench compares each sense with
       the kit's arcs of that sense
     - ``test_states.py::test_select_pin_gets_an_arc_for_each_sense``, which the planted
       fault ``senses_merged`` must fail; signoff's ``arcs`` check on mux2_2 and xnor2_1
       at three corners. Not yet: the input edge in the groups of the playback and sta
       proofs (``brief:proof:playback``)
   * - C2
     - No proof had to use a slow input slew. There, one line d0 + Rd C over the table's
       loads fails, because the cell switches during the ramp
     - Run ``scripts/probe_slow_slew.py`` (``reports/probe_slow_slew.txt``): a221oi_1 at
       tt_27, each pin in its sink state, a line over 31 loads from 1 to 300 fF. At 10 fF
       the line is 32 % to 62 % above ngspice at a 2507.4 ps slew, and 0 % to 4 % above
       at 96.6 ps
     - high
     - Rule for the playback and sta proofs:

       - each case runs at a fast slew, a middle slew off the grid and a slew in the last
         interval;
       - each slew is gated on its own;
       - d(C) is fitted piecewise in load wherever one line misses
     - Not yet: ``brief:proof:playback``
   * - C3
     - The capacitance gate was a median, but the specification bounds each class at
       0.3 fF absolute
     - By reading: a median over a class passes one pin that is far out. No simulation
       shows a gate rule, and the ``caps`` bench is not built
     - high
     - Gate the largest \|error\| over every sink pin, three-state output and net total,
       in each class and corner. Keep medians only where the specification's bound is a
       median
     - Not yet: ``brief:proof:caps``
   * - R13
     - Every gate whose instance drives another net became a Buffer
     - A routed gcd (ihp-sg13g2, 430 nets): the reader joined nets through gates and
       flip-flops. The loop ``_001_`` to ``_036_`` to ``_037_`` to ``_038_`` to
       ``_001_`` recursed until a RecursionError
     - medium
     - Only a repeater arc makes a Buffer. Every walk over a tree is iterative, with a
       test on a chain of 10,000 nodes
     - ``test_spef.py::test_only_a_repeater_arc_joins_nets``,
       ``::test_a_loop_of_gates_reads_without_recursion``,
       ``::test_a_loop_of_repeaters_is_refused_by_its_instances``,
       ``::test_ten_thousand_nodes_against_the_uniform_ladder``,
       ``::test_ten_thousand_nodes_in_sympy``, ``::test_a_thousand_repeaters_in_a_row``;
       ``test_routed.py::test_every_net_is_built_with_none_unmodelled
   * - R14
     - A router's SPEF is refused whole
     - In the same file:

       - the first coupling ``*CAP`` line stops the reader. 427 of 430 nets have
         couplings, and 70 % of those lines are 0;
       - ``*P clk I`` counts as a sink, so 54 port nets have 0 or 2 drivers;
       - ``*NAME_MAP`` is ignored
     - medium
     - Couplings are grounded at factor 1, as OpenSTA grounds them. The node of this net
       is taken, and zeros are skipped. A port's direction is the design's, and names are
       mapped. Every value is checked, and a malformed net is refused by name, with file
       and line
     - ``test_spef.py::test_name_map_ports_and_coupling``, ``::test_ports_in_trees``,
       ``::test_routed_net_rules``, ``::test_a_refused_net_leaves_the_others_read``,
       ``::test_bad_value_refuses_the_net``, ``::test_garbled_net_is_refused_at_its_line``,
       ``::test_total_just_past_the_tolerance_refuses``; ``test_routed.py::test_every_net_is_read``,
       ``::test_totals_equal_the_declared_totals``; ``test_reduce.py::test_a_file_is_reduced_net_by_net``
   * - R15
     - A limited or failed run replaced good outputs
     - ``characterise --cell sg13g2_buf_8 --corner tt_27`` exited 0 and left a tt_27
       library of buf_8 alone. nand2b_2's driver file lost its 4 arcs, and ``reduce``
       then exited 0 with a blank stage column
     - high
     - Outputs are staged beside ``build/`` and swapped in together at the end.
       ``--cell`` merges through the stored results. A failed run exits 1 and keeps
       every old output (Method, section Outputs)
     - ``test_outputs.py::test_a_run_with_cell_merges_into_every_library``,
       ``::test_a_run_with_cell_on_an_empty_build_writes_nothing``,
       ``::test_a_failed_run_exits_non_zero_names_every_failure_and_keeps_every_output``;
       ``test_reduce.py::test_a_driver_without_a_model_leaves_the_stage_empty_and_says_why``
   * - R16
     - The delay gates were to take a median, but the specification bounds the worst
       error
     - An example, tree_a at ss_125, with sink errors of 1, 2, 3, 4, 7, 8 and 9 %: a
       median row passes it at 4 %, while three sinks break 5 %
     - high
     - Rule for the proofs:

       - playback gates the largest \|error\| of any sink against the larger of 5 % and
         2 ps;
       - sta gates the worst whole path at 10 %;
       - each bench prints every group's largest and median beside that figure;
       - a wider bound needs a measured reason. It is one figure for a class of arcs, at
         most twice the specification's
     - Not yet: the playback and sta proofs (``brief:proof:playback``,
       ``brief:proof:sta_dcalc``)
   * - R17
     - Nets of a routed design have no sink capacitance for cells outside the six
     - gcd's ``clknet_3_4__leaf_clk``: 7.56 fF of wire and coupling, plus five dfrbpq_1
       CLK pins (about 13.8 fF) that the SPEF (``PIN_CAP NONE``) leaves at 0. That drops
       65 % of the load
     - high
     - Such a net is listed by name, with its unmodelled cell, and never given a zero. A
       routed fixture of ours is synthesised to the six cells only. The reader also
       offered to measure the pin capacitance of every cell that a SPEF names. We did not
       take that up: the specification's cells are six, and we take no value from the
       kit
     - ``test_spef.py::test_unmodelled_cell_is_listed_not_zeroed``;
       ``test_reduce.py::test_a_file_is_reduced_net_by_net``,
       ``::test_unmodelled_nets_alone_do_not_fail``;
       ``test_routed.py::test_every_net_is_built_with_none_unmodelled
   * - R18
     - A repeater named for each cell is wrong for ebufn_2
     - tree_b's ebufn_2 sink is tied TE_B = 1, yet would become a Buffer. A net reaching
       ebufn_2 on TE_B would be joined through TE_B to Z, with the A to Z drive
     - high
     - The repeater is an arc: A to Z, and only where the case ties TE_B to 0. TE_B ends
       its net. A disabled Z is a three-state load with its driver-off capacitance. A net
       with two drivers is refused by name
     - ``test_spef.py::test_ebufn_repeats_only_with_te_b_tied_low``,
       ``::test_ebufn_te_b_ends_its_net``, ``::test_a_disabled_three_state_output_is_a_load``,
       ``::test_routed_net_rules`` (two drivers). Z's driver-off capacitance is in the
       Liberty and the driver files (Method, section Pin capacitances); a repeated case
       through ebufn_2, repeated_d, ties TE_B to 0
   * - R19
     - Keeping the old outputs on any miss blocked the rule that leaves a miss out, and
       outputs were replaced file by file
     - A disable arc that misses at ss_125 would keep the old ss_125 library and exit
       non-zero, so ``make test`` never reaches signoff. A run that fails in ss_125 leaves
       new ff_m40 and tt_27 libraries beside an old ss_125 one
     - high
     - A measured miss writes the library without the item, lists the item with its
       error and exits 0. All outputs of a run swap in together (Method, section Outputs)
     - ``test_outputs.py::test_a_measured_miss_leaves_the_cell_out_lists_it_and_exits_zero``,
       ``::test_a_missed_arc_leaves_the_arc_out_and_lists_it``,
       ``::test_a_corner_whose_every_cell_missed_has_no_library_and_is_listed``,
       ``::test_a_failed_run_exits_non_zero_names_every_failure_and_keeps_every_output``
   * - R20
     - The budget no longer adds up
     - We measured 33,012 transients for five cells (a221oi_1 alone took 6,221 of 11,001
       at one corner), where the budget counted 8,400 for six. With the budgeted 15 min
       of proofs and 20 min of signoff, the whole came to about 69 min on 2 cores, past
       the 60 min allowed
     - medium
     - The budget is rebuilt from measured times. Every stage of ``make test`` prints
       its time, and ``.ci/run`` prints the whole. The work that builds the proofs
       reports the whole on 2 cores
     - ``scripts/stage`` in the ``Makefile``, and ``.ci/run`` (``stage NAME: N s``). Run:
       ``.ci/run`` on a clean clone at commit 54c71ef took 26.9 min on 2 cores, with no
       proofs (Runs and their figures, first section). Not yet: the whole with the
       proofs, on 2 cores
   * - R21
     - One line d0 + Rd C over the whole load axis misses light loads
     - short_a at 2,000 ps: the line gives 382 ps, the table 262 ps, ngspice 264 ps (+45 %)
     - high
     - The driver files hold d0 and Rd of each segment between adjacent table loads at each
       table slew; playback takes the segment of its load (Method, section Driver fits)
     - ``test_driver_tables.py::test_segments_are_exact_at_the_table_loads``,
       ``::test_delay_and_transition_off_the_grid_in_both_axes``; run: playback at
       07786e6, short class worst 4.90 % (Method, section Playback)
   * - R22
     - A step through Rd / ln 2 is the wrong waveform on resistive nets
     - long class at 18.6 ps: step 9.9 %, ramp 4.7 %
     - high
     - A Thevenin ramp at C_eff (Method, section Playback)
     - ``test_thevenin.py`` (closed forms and the ngspice one-point checks); run: playback at
       07786e6, long class worst 4.94 %
   * - R23
     - The driver model's side state is not the case's
     - tree_c: a221oi_1 C1 tied all-low gives 108 ps into 13 fF, the default arc 192 ps
     - high
     - Every state that a case ties a driver or repeater in is tabled in full at every
       corner, written as a ``when`` arc and fitted; playback and ``cerise reduce`` take it
     - ``test_driver_tables.py::test_each_tied_state_has_its_fits_in_the_built_driver_files``,
       ``test_playback.py::test_a_tied_state_with_others_beside_it_takes_its_when_arc``;
       run: playback at 07786e6, tree_c worst 2.12 % (ff_m40)
   * - R24
     - Full-swing pin capacitances make the model slow against transistor sinks
     - tree_c rising +17 %, tree_b +12 %, short_a +5.8 %
     - high
     - Each input's timing capacitance, its charge to its own 50 % over vdd / 2, as a table
       over its input slew; the pi, the reduced files and playback use it (Method, section
       Timing capacitance)
     - ``test_measure.py::test_charge_over_swing_of_plain_capacitor`` (a plain capacitor's
       timing capacitance is the capacitor, 1 %); run: playback at 07786e6, tree class
       worst 2.49 %
   * - R25
     - A reference loaded by the model's own capacitors eases the bound
     - nand2b_2 B measured at A_N = 1 (4.02 against 6.64 fF) would pass both playback and
       caps
     - high
     - The reference is transistor-level throughout: the kit's cells, tied as the case's
       Verilog ties them; no model value enters it
     - ``test_reference.py`` (every instance and SPEF element in the deck); the capacitance
       half: the caps proof measures each sink pin's charge in run (a), tied as the case
       ties it, and the planted fault ``cap_wrong_state`` (A_N at 1 in run (a)) fails its
       row on the value, 4.00 against 6.64 fF at tt_27 (Method, section Capacitance proof)
   * - R26
     - The ramp as first written had no C_eff solution
     - short_a, ss_125, 2.5 ns: the driving point lands 97 ps late at every C
     - high
     - The source is solved per trial C into a lumped C against the table's delay; C_eff by
       bisection on [max(C_near, first load), y1]; no sign change or no convergence fails
       by net
     - ``test_thevenin.py`` (bracket with no sign change raises; C_eff of a pi with C_far =
       0 is C_near)
   * - R27
     - The adopted slope missed on the plan's own figures
     - long_a at 18.6 ps falling: slope at C_eff 5.1 %, at y1 2.6 %; only tt_27 tried
     - high
     - Chosen by a run of all cases, three corners, three slews, both edges: the ramp's own
       20-80 % time at C. At y1 it misses at ff_m40 (tree_a +5.18 %); the output's time has
       no solution on long_b (Method, section Playback). See U1
     - ``reports/probe_thevenin_variants.txt``
   * - R28
     - A ``when`` arc alone may not steer OpenSTA
     - the default arc might stay beside a true ``when`` arc
     - medium
     - Not adopted as stated: OpenSTA disables the default arc when constants select a
       ``when`` state (Tied states in OpenSTA)
     - ``test_sta_states.py``; ``reports/probe_pin_cap_sta.txt`` (tree_c: only the tied arc
       is enabled); ``test_sta.py::test_tree_c_takes_its_tied_arc_on_both_edges`` (the
       default arc disabled by constant, the delay the tied arc's table on both edges)
   * - R29
     - Timing capacitances at one input slew miss at slow sink slews
     - ff_m40, 2,000 ps, nand2b_2 B driving: short_a -6.9 %, tree_b -5.5 %
     - high
     - The table over the sink's slew, and a second pass at each sink's own slew
     - ``test_driver_tables.py::test_timing_cap_off_the_grid_and_in_the_last_interval``;
       run: playback at 07786e6, short_a at ff_m40 and 2,000 ps -4.90 %, tree_b 2.46 %
   * - R30
     - OpenSTA's RSPF reader gives falling arcs no pi and no wire delay
     - the long class up to 80 % off on falling paths; rising paths match the Tcl pi
     - high
     - The SPEF path is gated on paths whose every net rises; its falling figure is printed
       beside, ungated, with the reason; the Tcl path is gated on both edges (Method,
       section OpenSTA proof)
     - ``test_reduced.py::test_opensta_load_is_y1_on_the_spef_path_falling_or_min`` (listed
       miss ``brief:miss:rspf_falling_arc``); ``test_sta.py::test_spef_falling_is_printed_but_not_gated``;
       run: ``cerise prove sta`` at 2c1c162, spef_rising worst 6.96 %, spef_falling 83.3 %
   * - R31
     - The built Liberty missed the 10 % path bound
     - full-swing pin capacitances: tree_b and tree_c +10.7 to +15.3 % at 18.6 ps; tree_c's
       tied state had no rise table, so 18 paths found no path
     - high
     - The proof runs on the Liberty with timing capacitances and the tied-state arcs (R23,
       R24, R33)
     - ``test_sta.py::test_tree_c_takes_its_tied_arc_on_both_edges``; run: ``cerise prove
       sta`` at 2c1c162, every path timed, Tcl worst 6.96 % (ff_m40), tree class worst
       5.53 % (ff_m40)
   * - R32
     - OpenSTA keeps the largest slew of all arcs at a pin, disabled ones included
     - tree_c output: 342.8 ps from the default arc against 208.3 ps from the tied arc
     - medium
     - Reported, not mended: the bench prints, per path, the slew OpenSTA carries at each
       driver pin against the enabled arc's own, and counts the paths where they part
     - ``test_sta.py::test_a_whole_log_reads_back``; run: ``cerise prove sta`` at 2c1c162,
       25 or 26 of 198 Tcl paths a corner more than 1 % apart, worst long_c's xnor2_1
       output (1,017 against 501 ps at ss_125); listed miss
       ``brief:miss:xnor2_slew_disabled_arc``
   * - R33
     - Timing capacitances written as Liberty rise_ and fall_capacitance fail signoff's
       capacitance comparison
     - buf_8 A falling at tt_27: 6.98 fF against 9.69 fF over the swing, past the factor of
       1.35
     - medium
     - Chosen by a measurement: OpenSTA drops a pi whose total is below its sinks' Liberty
       capacitance, and its wire delay with it; with full-swing Liberty capacitances 62 of
       194 net edges at tt_27 would lose theirs. The Liberty carries the timing capacitance
       at the reference slew and ``[models] differs`` names capacitance with the reason
       (Method, section Timing capacitance)
     - ``reports/probe_pin_cap_sta.txt``; ``test_reduced.py::test_opensta_load_is_y1``
       (every net's load is y1 again). Not yet: a check of the Liberty capacitances against
       transistor-level sinks (``brief:proof:caps``)
   * - R34
     - A quiet aggressor is no ground, so a coupled gate against k = 1 fails
     - two 1 mm Metal2 wires at 0.21 um, victim driven through 350 ohm at 96.6 ps, aggressor
       held by its driver: k = 1 is +17.5 % to +67 % slow; the aggressor's far end moves 255
       to 930 mV
     - high
     - The plan's section 18 keeps the aggressor's pi in the gated model; k = 0, 1, 2 are
       signed histograms only
     - Not yet: the coupling issue (``brief:model:coupling``, ``brief:proof:coupling``)
   * - R35
     - sg13g2_inv_1 in the library fails signoff while the lock lists six cells
     - a library with an unlisted cell: "1 cells of the lib are not in library.cells"
     - medium
     - The locked limits file and pending list gain inv_1 and are copied first (9ab9cb0); its
       ``present`` row stood until it was built
     - ``signoff lock`` (LOCK PASS at 9ab9cb0); signoff's ``liberty`` check of the seven
       cells
   * - R36
     - The budget did not add up, and one lever was wrong
     - lines summed to 2,840 s against 2,700 s; a deck with psp103.osdi alone prints
       "Unknown model type pspnqs103va"
     - medium
     - Characterisation packed (Method, sections Decks and Runs) under 1,800 s; the kit's
       ``.spiceinit`` kept; every table bit-identical to one process a slew
     - ``reports/runs.md`` (the CI of issue 20, cold characterisation on 2 cores);
       ``test_packed.py``
   * - R37
     - The disable cross-check by pull resistors cannot agree
     - tt_27, 96.6 ps, 102.8 fF: 692 to 6,011 ps at 10 to 80 kohm; OpenSTA warns "missing
       rise_transition" on a disable group of cell tables only
     - high
     - The disable delay is the driver's release into an ideal source at vdd / 2, one figure
       a slew; the group carries the enable group's transitions; holds at 0.4 and 0.6 of
       vdd must move no entry past the table bound (Method, section Three-state arcs)
     - ``test_three_state.py::test_release_against_a_capacitor_hold_written_here`` (10 pF,
       1 ps), ``::test_the_hold_sway_just_inside_and_past_the_table_bound``,
       ``::test_the_disable_group_does_not_raise_zs_slew_on_a_data_path``,
       ``::test_a_written_disable_group_repeats_its_release_and_carries_the_enable_transitions``
   * - R38
     - The coupling rules are not the flow's rules
     - Metal2 at 0.21 um: 0.118 fF/um in IHP_rcx_patterns.rules against 0.460 in the magic
       nom file
     - medium
     - The plan's sections 18 and 20: the magic family at every corner, both tabled
     - Not yet: the coupling issue (``brief:input:rc_corners``)
   * - S1
     - Two runs at once lose the results of the first
     - ``--cell sg13g2_buf_8`` and ``--cell sg13g2_mux2_2`` at once: both exit 0. The
       second run's copy predates the first's swap, so buf_8's old figures come back
     - high
     - ``build/run.lock`` is held from the copy to the end of the swap. A second run fails
       at once and names the holder
     - ``test_outputs.py::test_a_second_run_waits_for_none_and_fails_while_the_first_holds_the_lock``
   * - S2
     - A left-out sample cell kept the last run's sample, so the rebuilt comparison saw an
       old file
     - buf_8 left out at tt_27: ``samples/cerise_tt_27_sg13g2_buf_8.lib`` is unchanged
     - high
     - The sample is dropped when its cell is left out
     - ``test_outputs.py::test_a_left_out_sample_cell_drops_the_sample``
   * - S3
     - Stored tables were checked for shape only
     - A NaN capacitance, no groups, or no capacitances were merged into the library
       at exit 0, or raised a traceback
     - high
     - A stored result must fit its cell:

       - every default arc that is not left out;
       - both edges of a default arc;
       - finite tables on rising axes;
       - three positive capacitances on every pin
     - ``test_outputs.py::test_a_garbled_stored_result_fails``
   * - S4
     - A miss stopped ``make test`` before signoff
     - A cell left out at tt_27: the driver one-point test and ``prove kit`` fail on its
       empty driver file
     - medium
     - The driver file of a left-out cell or arc says so. ``prove kit`` and the one-point
       test pass it over only while its row stands on ``signoff/pending``
     - ``test_inputs.py::test_a_left_out_cell_on_the_list_is_passed_over_and_printed``,
       ``::test_a_left_out_cell_not_on_the_list_by_its_own_row_fails``,
       ``::test_a_left_out_arc_on_the_list_is_passed_over_and_one_not_listed_fails``
   * - S5
     - The left-out rows followed ``--build``
     - A run on a scratch build rewrote the rows of the project's build
     - medium
     - The list is written for the project's ``build/``, or a list named with
       ``--pending``. Another build prints its rows
     - ``test_outputs.py::test_a_build_of_its_own_writes_no_pending_list_unless_one_is_named``
   * - S6
     - A list that cannot be written broke the swap halfway
     - An immutable list: the folders were swapped in, then a traceback, and every later
       run failed
     - medium
     - The list is read before the run. Its new text is written beside it before the
       swap
     - ``test_outputs.py::test_a_pending_list_that_cannot_be_written_stops_the_run_before_the_swap``,
       ``::test_a_missing_pending_list_fails_before_any_run``
   * - S7
     - ``built`` had a default
     - ``biult = true``: buf_8 was left out of every library, with no row
     - medium
     - ``built`` is required. Unknown keys of a cell or a pin are errors
     - ``test_states.py::test_garbled_cell_entry_fails``
   * - S8
     - Only whole cells could be left out
     - Every cell missed at ss_125: an empty library and five rows
     - medium
     - An arc whose tables miss is left out, with a ``brief:arc`` row. A corner where
       every cell misses has no library, and one ``cerise:liberty:CORNER/present`` row
     - ``test_outputs.py::test_a_missed_arc_leaves_the_arc_out_and_lists_it``,
       ``::test_a_corner_whose_every_cell_missed_has_no_library_and_is_listed``
   * - S9
     - A stage's owner was judged by its pid
     - By reading: a run killed in its swap, whose pid is then reused, is never recovered
     - medium
     - The lock decides. Its holder finishes or drops every other stage
     - ``test_outputs.py::test_a_swap_cut_short_is_finished_by_the_next_run``
   * - S10
     - Stored tables did not say what made them
     - By reading: change the slews or the decks, then run ``--cell``, and the library
       holds two generations
     - low
     - Each result carries a hash of what made it (Method, section Outputs). A merge
       refuses a result with another hash
     - ``test_outputs.py::test_a_stored_result_reads_back_exactly``
   * - P1
     - A test of the slowest arc expected the wrong arc
     - At 10 fF, (2000 ohm, 10 ps) gives 30 ps and (1000 ohm, 25 ps) 35 ps; the test
       expected the first, and no pair crossed with the load
     - medium
     - Expectations worked out in the test's docstring, each pair in both orders, and a pair
       that crosses at 15 fF tested at 14.9 and 15.1 fF
     - ``test_reduce.py::test_arc_bounds_take_the_largest_and_least_delay_in_either_order``,
       ``::test_arc_bounds_cross_with_the_load``
   * - P2
     - ``*N`` lines were refused
     - OpenROAD's ``write_spef -coordinates`` on the fixture's design: 47 of 80 nets refused
       on ``*N *1:8 *C ...``
     - medium
     - An ``*N`` line names an internal node of the net, which must belong to it; its
       coordinates are skipped
     - ``test_spef.py::test_internal_nodes_with_coordinates``
   * - P3
     - A pin in two nets was read twice
     - The same sink in two nets: one row lost or given to the wrong net; the same repeater
       pin: a traceback
     - medium
     - Every net that lists a pin of another net is refused, at the line of that pin
     - ``test_spef.py::test_a_pin_of_two_nets_refuses_both``
   * - P4
     - A disabled ebufn_2 Z was a second driver
     - A net with x:Y and an ebufn_2 Z whose TE_B is tied to 1 was refused for two drivers.
       Ties made by tie cells (a net driven by sg13g2_tielo) are not read as ties
     - medium
     - With the design's Verilog, a Z whose TE_B is tied to 1 is a load; a net whose only
       driver is such a Z has none and is refused. Not done: ties through tie cells, whose
       function Cerise does not hold; such a pin counts as switching
     - ``test_spef.py::test_a_disabled_three_state_output_is_a_load``. Not yet: tie cells
   * - P5
     - ``*DESIGN_FLOW`` was not read
     - A file with ``PIN_CAP INPUT_OUTPUT`` would count each pin's capacitance twice
     - medium
     - The reader takes ``PIN_CAP NONE`` only, and fails a file that gives another or none
     - ``test_spef.py::test_pin_capacitance_in_the_file_fails``
   * - P6
     - One arc per routed net gave only the slow side
     - The slowest arc by d0 + Rd C bounds set-up, not hold; arcs from tied pins took part
     - medium
     - The table gives the stage Elmore of the slowest and of the fastest arc, each named;
       arcs from tied pins take no part. An input port stays an ideal source: the design
       gives no driver for it, and the table says so
     - ``test_reduce.py::test_fastest_arc_of_a_file_net_by_hand``,
       ``::test_arc_bounds_skip_tied_pins``
   * - P7
     - A net declared twice, or named by an index not in the name map, stopped the file
     - Probes: the whole file failed on one net
     - low
     - Both nets of a name declared twice are refused; a net of an unknown index is refused
       by that index; reading goes on
     - ``test_spef.py::test_a_net_declared_twice_is_refused_both_times``,
       ``::test_a_net_name_missing_from_the_name_map_is_refused``
   * - P8
     - The Verilog reader counted lines from the top for every statement
     - 40,000 instances took 40.5 s
     - low
     - A running line count: 40,000 instances in 0.64 s (a probe run here)
     - ``test_verilog.py`` (line numbers of errors)
   * - P9
     - The benchmark pinned itself to the first core
     - Unrestricted, it ran on core 0, which CI uses
     - low
     - It takes the last core it may use; ``analyse`` walks the tree once
     - ``reports/bench_spef.txt``
   * - P10
     - Each net of a repeater loop named every instance
     - A loop of 2,000 repeaters: 2,000 causes of 16,910 characters
     - low
     - The cause names ten repeaters and gives the count
     - ``test_spef.py::test_a_long_loop_is_named_once_and_cut``
   * - P11
     - The per-net table dropped port notes and named wire C a total
     - ``nets.csv`` of a port net
     - low
     - Every note of the net is given; the column is ``wire_c_ff``, wire and grounded
       coupling without pins
     - ``test_reduce.py::test_a_file_is_reduced_net_by_net``
   * - P12
     - A second driver was reported at the ``*D_NET`` line, and a Buffer root had no test
     - Two drivers; a repeater below an unmodelled net
     - low
     - The second driver's ``*CONN`` line is given. ``analyse`` takes a Buffer with no net
       above as a root
     - ``test_spef.py::test_net_error_names_file_and_line``,
       ``::test_a_net_below_an_unmodelled_net_is_rooted_at_its_buffer``
   * - P13
     - The 10,000-node test counted tree nodes, not net nodes
     - A 5,000-node chain also passed the count
     - low
     - The test counts the net's 10,001 nodes; tests through sympy and through 1,000
       repeaters added
     - ``test_spef.py::test_ten_thousand_nodes_against_the_uniform_ladder``,
       ``::test_ten_thousand_nodes_in_sympy``, ``::test_a_thousand_repeaters_in_a_row``
   * - P14
     - ``reduce --spef`` wrote each corner as it went
     - A missing driver file at the second corner left new tables beside old ones
     - low
     - Every corner is reduced before any table is written
     - ``test_reduce.py::test_a_missing_corner_writes_no_table``
   * - Q1
     - The SPEF path's pi holds for max paths only, which the list and tests did not say
     - repeated_a's drv/Y at tt_27: a rising min path carries 9.686 fF and 23.30 ps on the
       SPEF against 42.30 fF and 66.11 ps with the Tcl
     - medium
     - The pending row and the test name rising, max paths; the Tcl path is checked on both
       edges and both sides
     - ``test_reduced.py::test_opensta_load_is_y1``,
       ``::test_opensta_load_is_y1_on_the_spef_path_falling_or_min``
   * - Q2
     - The cases with an ebufn_2 sink were a listed miss that need not be
     - tree_a links with one black box (Warning 198) and then reads all three files; its
       driver's load is y1
     - medium
     - Such a design links with a black box for the unbuilt cell; that warning, naming the
       cell, is the only one allowed
     - ``test_reduced.py::test_opensta_reads_every_reduced_file``
   * - Q3
     - The strict xfails took any exception
     - A missing table or a missing ``sta`` would pass as the listed miss
     - medium
     - ``raises=AssertionError``; and a test of what the miss measures, the pin capacitance
       that OpenSTA falls back to
     - ``test_reduced.py::test_the_spef_path_falls_back_to_pin_capacitance``
   * - Q4
     - The read-back checked the load and the farthest sink only
     - Swapped C2 and C1, a wrong R unit or a wrong Elmore of a nearer sink passed
     - medium
     - OpenSTA's stored pi of every net and Elmore of every sink, on each edge and side that
       a way holds, against the tables to 1e-5; every SDF INTERCONNECT read back
     - ``test_reduced.py::test_opensta_holds_the_written_pi_and_elmore``,
       ``::test_sdf_interconnect_reads_back``
   * - Q5
     - The one-point bounds were 2 %, far above the model's error
     - A 57 / 43 split of each segment's C passed both checks
     - medium
     - The uniform line's moments within 0.2 % (they are within 0.07 %), its pi within 1 %
       and 0.2 %, the long wire within 0.1 %; the 57 / 43 split is a planted fault of its
       own
     - ``test_moments.py::test_uniform_line_one_point_check``; fault ``wire_cap_split``
   * - Q6
     - No closed form covered a Wire's C split
     - All of a Wire's C below its R passed every moments test
     - low
     - A closed form in sympy Symbols of Wire(R, C) and a pin
     - ``test_moments.py::test_one_wire_with_a_pin_in_symbols``
   * - Q7
     - Invariant 2 is an identity of the pi formulas
     - It holds for any moments
     - low
     - The drawn trees also check y2 by a second path, the sum of R times the square of the
       C below it, and that the pi is realisable
     - ``test_moments.py::test_invariant_2_pi_keeps_c_and_the_moments``
   * - Q8
     - The pi failed on moments in Symbols
     - ``float(y2)`` of an expression
     - low
     - The floor applies to numbers only
     - ``test_moments.py::test_one_wire_with_a_pin_in_symbols``
   * - Q9
     - Nets driven by an input port have no ``*R_NET``
     - The fixture's a[0] at tt_27: 9.686 fF on the SPEF path against y1 = 12.397 fF
     - low
     - Kept: ``*R_NET`` needs a driving cell, and a made-up one would misname the driver.
       The Tcl holds these nets, and the method note gives the number
     - ``test_reduced.py::test_opensta_load_is_y1`` (Tcl path, ports included)
   * - Q10
     - The SDF way times cells against pin capacitance
     - tree_a's driver: 37.29 fF and 53.2 ps against 93.72 fF and 66.4 ps
     - medium
     - The load script and the method note say that the SDF way annotates wire delays only
       and a timing run loads the Tcl as well
     - By reading ``tcl/load_case.tcl``; no timing run uses the SDF way yet
   * - Q11
     - The method note dated a probe by the wrong commit
     - It named a commit before the reduced files existed
     - low
     - The probe was run again at ed1f7fc and the note names that run
     - ``reports/probe_rspf_falling.txt``
   * - X1
     - pytest.approx added an absolute tolerance of 1e-12
     - Any two capacitances in F, or delays of a few ps in s, compared equal: the planted
       lump passed a moments check until its pi line
     - high
     - Every call states ``abs=``; a test fails a call that does not. Every test passed
       again with the tolerance stated
     - ``test_tolerances.py::test_every_approx_states_its_absolute_tolerance``
   * - X2
     - Wire R and C are the same at every corner
     - The case SPEFs and the fixture carry one R per wire; the kit's LEF and RC rules give
       no temperature coefficient, so the hot corner's wire R is the typical one
     - medium
     - None yet: no number for it comes from the kit or our runs. The method note
       (section Moments and the pi) and the runs report say so
     - Not yet
   * - X3
     - The enable group at tt_27 misses signoff's arcs check at a light load
     - 290 ps, 3.396 fF: 86.19 ps in the table against 81.82 ps in signoff's run (+5.3 %);
       our deck gives 86.2 to 86.4 ps however the output is held before the edge
     - medium
     - Left out at tt_27 by cells.toml's ``left_out``, with signoff's figures, until a deck
       that agrees is found (Method, section Three-state arcs)
     - ``test_three_state.py::test_the_library_holds_the_three_state_groups``; row
       ``brief:arc:sg13g2_ebufn_2/TE_B/three_state_enable/tt_27``
   * - U1
     - Four planted-fault patches no longer applied at 3935263
     - ``patch --dry-run``: drive_resistance_x1000, nand2b_edges_swapped and senses_merged
       rejected; signoff's faults check in error
     - high
     - The patches follow the moved code (222998e)
     - Run: ``signoff run --only faults``, 8 of 8 caught, at 222998e
   * - U2
     - Playback's ramp gets the driving point's slew wrong, and the repeated class inherits it
     - Into a lumped load its 20-80 % time is 17.7 % (rising) and 18.2 % (falling) over the
       table's (buf_8 A, tt_27, 170 ps, 70 fF); repeated_a at tt_27, 300 ps: the model's
       driving point 173.5 ps against 139.4 ps; with the reference's slew at the repeater,
       s0:A goes from +4.24 % to +0.95 %
     - high
     - Not mended: the ramp that meets both the delay and the transition misses the bound
       on the repeated class at ungated slews (U3). The per-sink table now carries the
       model's and the reference's slews; the ramp's one-point transition is a listed miss
     - ``test_thevenin.py::test_one_point_playbacks_ramp_gives_the_nldm_transition``
       (strict xfail, ``brief:miss:thevenin_ramp_transition``);
       ``test_playback.py::test_a_repeaters_stage_starts_from_the_models_own_time_and_slew``
   * - U3
     - The ramp was chosen on the set that the bench gates
     - The plan's ramp (transition at y1), chosen on 12 cases, missed on the 13th (tree_a at
       ff_m40, +5.18 %); our choice kept a 1.2 % margin on the gated set itself
     - high
     - Chosen again on ungated slews, 29 and 1,000 ps, before the gated run: worst 0.961
       against 1.105 for the ramp that meets the transition (Method, section Playback).
       No nets beyond the 13 cases were tried
     - ``reports/probe_thevenin_heldout.txt``
   * - U4
     - The ramp's R is the delay's slope, which is 2 to 3 times the transition's slope over
       ln 4 at slow slews and light loads; the ln 4 R C check is off for this ramp
     - buf_8 A at 2,507 ps and 25 fF: 906 against 334 ohm; xnor2_1 A at 4 fF: 19.4 against
       8.8 kohm; this is why the output-matched ramp has no solution on long_b
     - medium
     - Tried R from the transition's slope with the output matched: it misses on the
       repeated class (U3). Left as it is, with the listed miss of U2
     - ``reports/probe_thevenin_heldout.txt``
   * - U5
     - No check compares a Liberty capacitance with ngspice any more
     - ``[models] differs`` leaves out every capacitance item of signoff's arcs check; a pin
       measured in the wrong side state would pass
     - high
     - The Liberty's capacitances are tested to be the driver files' (full swing, and the
       timing capacitance at the reference slew). The comparison with transistor-level sinks
       is the caps proof, not yet built
     - ``test_driver_tables.py::test_liberty_capacitances_are_the_driver_files``;
       ``test_measure.py::test_charge_over_swing_of_plain_capacitor``. Not yet:
       ``brief:proof:caps``
   * - U6
     - With timing capacitances in the Liberty, a lumped load's delay is right but its
       transition is fast
     - tree_c falling at tt_27, 96.6 ps: 193.80 ps against 193.81 ps, transition 213.0 ps
       against 274.5 ps (-22 %); full-swing capacitances give 217.4 ps and 245.8 ps. A stage
       after it is 10 to 11 % fast
     - medium
     - None here: the OpenSTA proof is to report the second stage's delay and slew
     - Not yet: ``brief:proof:sta_dcalc``
   * - U7
     - One Liberty timing capacitance at 96.6 ps differs from the pin's own at the slews its
       sinks see by more than the caps bound
     - ff_m40: nand2b_2 B falling -0.85 fF, xnor2_1 B falling +0.85 fF; 46 of 120
       pin, edge and slew points past 0.3 fF
     - medium
     - For the caps proof: the Liberty figure is judged at 96.6 ps, the table at each sink's
       own slew
     - Not yet: ``brief:proof:caps``
   * - U8
     - The planted lump in the case builder seemed out of playback's reach, both sides
       reading one SPEF
     - The [[fault]] had no build step, so the cases were never made again with the lump
     - medium
     - Measured: with the cases built again, long_a misses at 3.657 (+18.3 %, nearly all
       driver part), through the pi's empty near end; a rounding residue of C_near (about
       -1.5e-28 F) had stopped the bench first and is now taken as 0
     - ``reports/probe_lumped_far_end_playback.txt``; [[fault]]
       ``lumped_far_end_playback`` (build ``cerise cases``, then
       ``test_playback.py::test_long_a_plays_back_within_the_bound`` fails);
       ``test_moments.py::test_a_negative_near_capacitance_is_taken_as_zero_only_within_rounding``
   * - U9
     - Elmore's pessimism mostly measures the driver's line, not the wire
     - short_a at ff_m40 and 2,000 ps: +94 %, where its wire Elmore is 0.4 ps
     - low
     - Kept as the issue defines it (the stage Elmore); the method note says so
     - By reading; ``reports/histograms/elmore_pessimism.txt``
   * - U10
     - The middle slew sat next to a grid point
     - 300 ps is 10 ps from 290 ps, 8 % into its interval
     - low
     - 355 ps, the middle of 290 to 420 ps (07786e6)
     - Run: playback at 07786e6
   * - U11
     - Parts of the issue were not built or not committed
     - The review rows R21 to R33, the method note, histograms under ``reports/``, the
       leaving out of a driver arc that misses, and three tests
     - medium
     - Rows and note written; histograms committed with their run named; the tests of the
       step floor, the ramp under playback's own match and the repeater's stage added. The
       leaving out of a missing driver arc is not built
     - ``test_thevenin.py::test_the_step_bound_takes_a_pole_as_ten_picoseconds_at_least``;
       row ``brief:driver:left_out_on_playback``
   * - X4
     - OpenSTA drops a pi whose total is below its sinks' Liberty capacitance, and the
       wire's Elmore delay with it
     - short_b at tt_27: y1 3.29 fF against the pins' full-swing 3.60 fF: load 3.60 fF, wire
       delay 0; 62 of 194 net edges at tt_27
     - high
     - The Liberty's rise_ and fall_capacitance carry the timing capacitance (R33)
     - ``reports/probe_pin_cap_sta.txt``; ``test_reduced.py::test_opensta_load_is_y1``
   * - X5
     - The RSPF probe set a 0.0966 ps input slew
     - ``set_cmd_units -time ps`` came before ``set_input_transition 0.0966``
     - low
     - The slew is given in ps; the report, the method note and the pending row carry the
       new figures
     - ``reports/probe_rspf_falling.txt`` at 222998e
   * - X6
     - A sink sees edges faster than the table's first slew
     - buf_8 on short_b: 12.5 ps at tt_27, outside the timing capacitance table
     - medium
     - Timing capacitances also at 5 and 10 ps
     - ``test_measure.py::test_charge_over_swing_of_plain_capacitor`` (10 ps); run:
       playback at 07786e6
   * - X7
     - A pin's full-swing charge depends on the edge before it
     - sg13g2_ebufn_2 Z at tt_27 falls with 4.47 fF after a rise and 4.85 fF from rest; the
       caps proof saw 0.39 fF between the deck's mean and tree_d's falling Z
     - high
     - The pin capacitance deck runs each edge from its own operating point, as run (a)
       does (Method, section Pin capacitances)
     - run: ``cerise prove caps``, three-state output class 0.20 fF at tt_27 (Method,
       section Capacitance proof)
   * - X8
     - A pin's reading grew with its window
     - sg13g2_ebufn_2 Z rising: 22 nA still flows 3 ns after the edge; we first took it for
       a static current (see C1)
     - medium
     - One window in both decks, and only the currents at rest taken off (C1)
     - ``test_measure.py::test_a_leaky_capacitor_reads_its_capacitance``
   * - X9
     - A net's total set against the mean of its pins' edges missed
     - tree_d, Z and TE_B falling: 0.42 fF at ff_m40
     - medium
     - y1 over the swing takes each pin's full-swing capacitance of the net's edge. Chosen
       after the miss, on the set it is judged on
     - ``test_caps.py::test_tree_d_gives_each_class_its_figures``
   * - X10
     - No case held a three-state output tied off, so the caps proof had no such class;
       once one did, OpenSTA warned at its INTERCONNECT
     - ``INTERCONNECT from drv/Y to s0/Z not found`` (tree_d's SDF)
     - medium
     - Case tree_d hangs an sg13g2_ebufn_2 with TE_B = 1 on its net. A tied-off output is in
       its net's pi but gets no Elmore, RSPF load or INTERCONNECT, and the OpenSTA proof
       times no path to it
     - ``test_cases.py::test_a_three_state_output_tied_off_hangs_on_the_net_as_a_load``;
       ``test_reduced.py::test_opensta_reads_every_reduced_file[tree_d-*]``
   * - C1
     - The current taken off as static was a slow tail, so the full-swing readings grew
       with the read window, and the two decks read over different windows
     - Z rising at tt_27, window ending 3, 6, 12, 24, 48 ns after the ramp: 4.466, 4.505,
       4.544, 4.582, 4.620 fF; at rest Z high draws 0.03 nA, not 22 nA
     - medium
     - Both decks read a pin 3 ns after its own 50 % (a delay line marks it in run (a));
       only the currents at rest are taken off (Method, section Pin capacitances)
     - ``test_measure.py::test_a_leaky_capacitor_reads_its_capacitance``;
       ``test_caps.py::test_one_point_plain_capacitor_in_the_reference_deck``
   * - C2
     - "From rest" holds for a first edge after an idle time only
     - Z falling at tt_27 3 ns to 3 us after a rise: 4.510 to 4.843 fF against 4.855 from
       rest; xnor2_1 B 4.816 against 4.549
     - medium
     - Kept, and stated with its spread in the method note (section Pin capacitances); no
       figure of ours covers a toggling net
     - None: named in the closing note of the change
   * - C3
     - The net total was a sum that caps.py made itself, so a fault in the pi's y1 could
       not fail it
     - tree_d at tt_27: the driver's charge equals the wires' and the pins' to 0.001 fF
       (Kirchhoff), whatever y1 the reduction writes
     - medium
     - The model value is y1 of the pi that playback and ``cerise reduce`` build, at the
       full-swing capacitances of the net's edge
     - ``test_caps.py::test_tree_d_gives_each_class_its_figures``
   * - C4
     - Against ``capacitance`` a pin's error has a floor of half its edges' difference
     - TE_B at ff_m40: 0.226 fF of the 0.229 fF reported
     - low
     - Each class's error against each edge's own capacitance is printed beside, not gated
     - run: ``cerise prove caps`` (Method, section Capacitance proof)
   * - C5
     - Runs that went on to the stop time cost 2.0 to 2.5 times as much
     - ss_125, 2,000 ps, tree_a: 4.09 against 1.64 s
     - low
     - The runs end at their last measure again, 3 ns after the last sink's 50 %
     - run: ``.ci/run`` at df15a69, 57.2 min on 2 cores, signoff's spec 242 s (Runs and
       their figures)
   * - C6
     - The planted fault is far past the bound and sits in the judge
     - repeated_a s1:B: 2.64 fF against the 0.3 fF bound
     - low
     - A second fault writes mux2_2's S into the Liberty 0.4 fF high; the select class
       reads 0.399 fF at tt_27 and the row fails
     - ``tests/faults/cap_liberty_plus.patch`` (signoff's faults check)
   * - C7
     - Run (a)'s static correction was tested on made-up figures only
     - ``test_a_static_current_at_the_read_time_leaves_the_charge``
     - low
     - Run (a) no longer takes off a current at the read time; the one-point check of a
       plain capacitor in the same deck stands
     - ``test_caps.py::test_one_point_plain_capacitor_in_the_reference_deck``
   * - T1
     - The disable group's transitions became Z's slew on every path
     - tt_27, 96.6 ps, 25 fF on Z, TE_B live: Z's slew on the A path 1.1998 ns where A to Z
       gives 0.1716 ns, and the next buf_8 240 ps against 100 ps
     - high
     - The disable group is left out while the pull resistor sets it (T3)
     - ``test_three_state.py::test_the_library_holds_the_three_state_groups``
   * - T2
     - OpenSTA counts Z's own capacitance in its load
     - tt_27, 1 fF on Z: OpenSTA uses 5.48 fF, A rising to Z 103.40 ps against the table's
       88.36 ps
     - high
     - None that signoff allows: load indices that hold Z's capacitance fail its ``arcs``
       check. A listed miss with its figures (Method, section Three-state arcs)
     - ``test_three_state.py::test_opensta_times_a_to_z_at_the_load_on_the_net`` (strict
       xfail, ``brief:miss:ebufn_z_pin_in_its_load``)
   * - T3
     - The disable table is the pull resistor's, not the cell's, yet it shipped
     - Twice the resistor moved it 69 % to 144 %
     - medium
     - Each run checks the sway at one point and leaves the group out past the table bound,
       with its figures on the pending list
     - ``test_three_state.py::test_the_pull_sway_just_inside_and_past_the_table_bound``
   * - T4
     - The start check read Z 5 ps after the switch opened
     - It checked the switch, not the float; slow enable edges start early
     - low
     - Z is read where the input has gone its first fifth; the method note gives the
       negative delays
     - ``test_three_state.py::test_the_start_check_just_inside_and_past_its_limit``
   * - T5
     - Tests missing
     - No case past the start limits, no check of which run fills cell_rise, no added slew
       just inside
     - low
     - Added
     - ``test_three_state.py::test_the_enable_rise_table_is_the_run_that_drives_one``,
       ``::test_an_added_slew_just_inside_the_limits_is_taken``
   * - T6
     - The driver file's note and left-out row of a three-state group
     - The note vanished when A to Z missed; a left-out group sat under timing_sense
     - low
     - The note is written for every three-state cell; a left-out group is written under
       timing_type
     - ``test_three_state.py::test_the_library_holds_the_three_state_groups`` (the driver
       file's left-out group)
   * - T7
     - Added slews could repeat or sit on a grid point
     - [2130, 2130] gave an index that does not rise
     - low
     - An added slew is 0.1 ps or more off every other point
     - ``test_three_state.py::test_an_added_slew_off_the_grid_or_near_a_point_fails``
   * - T8
     - A three-state arc takes the first side state, not the slowest
     - Right for ebufn_2, whose only other input is A
     - low
     - Noted in the code; to do before a second three-state cell
     - By reading
   * - K1
     - ``ngspice --version`` had no bound and was asked under the pool's lock
     - a fake ngspice whose ``--version`` sleeps: the command sat 15 s with no word; one that
       hangs on its second call kept Ctrl-C from ending the command
     - medium
     - A bound of 60 s, and a lock of its own, so that no worker and no ``close()`` waits on it
     - ``test_pool.py::test_a_hung_version_is_ended``
   * - K2
     - The hang bound was 300 s and 60 s a transient, about 3 hours for a full table
     - 300 + 60 x 182 = 11,220 s against a job of about 16 s; CI's own limit would end first
     - medium
     - A run whose log has not grown for 300 s is ended; ngspice prints after every transient
     - ``test_pool.py::test_hung_ngspice_is_ended_at_its_bound``,
       ``::test_a_run_that_goes_on_printing_is_not_ended``
   * - K3
     - Ctrl-C during the swap left the outputs half-swapped and said none was replaced
     - SIGINT after the first folder's rename: ``lib/`` new, ``drivers/`` old, exit 130
     - medium
     - A Ctrl-C or a failed move during the swap undoes the moves before it, so ``build/`` is as
       it was, as the line says
     - ``test_probes_outputs.py::test_a_swap_that_fails_or_is_interrupted_halfway_is_undone``
   * - K4
     - Some failures of a packed deck named no point
     - a non-zero exit or a run ended at its bound said nothing of where it stopped; an
       error from ``alter cload`` fell on the point before
     - low
     - Both name the last point printed; each point's label is printed before its alters
     - ``test_pool.py::test_a_hung_run_names_its_last_point``,
       ``::test_killed_ngspice_fails_its_job_and_the_pool_goes_on``
   * - K5
     - A missing ``setpriv`` gave a traceback
     - ``characterise`` with ``setpriv`` off PATH: ``FileNotFoundError``
     - low
     - One line naming it; ``.ci/run`` checks for it; ``tools.run`` too
     - ``test_pool.py::test_a_missing_setpriv_is_one_error``
   * - K6
     - The notes did not match the code
     - OpenSTA's bound given as 600 s where the bench used 120 s and the tests 300 s; groups
       said to start as their samples come in; OpenSTA and Yosys outlived a killed command;
       the plan's section 6 still describes a process pool
     - low
     - One bound a tool (``tools.BOUNDS``); the note says the groups go in the cell's order,
       which keeps the cores busy since every job waits in one queue; OpenSTA and Yosys run
       under ``setpriv`` too. The plan is not the project's document: the method note
       (section Runs) is the design as built
     - Method, section Runs
   * - K7
     - The bit-identity of the delay decks rested on one measurement
     - ``alter`` of a source keeps the last run's state as the next operating point's guess,
       which moved the timing capacitance deck's currents at rest in their seventh digit
     - low
     - A test of each built cell at the grid's corners (ss_125), and of the enable, release
       and timing capacitance decks, packed against a process a slew
     - ``test_packed.py``
   * - K8
     - Counts and the cache on an interrupt
     - the per-cell count took in cache hits; figures reached the cache only when a cell's
       thread read them
     - low
     - The per-cell count is what ran; each run's figures go into the cache as it ends
     - ``test_pool.py::test_good_cache_entry_is_used``; Method, section Runs
   * - X11
     - The enable group at tt_27 differs from signoff by where the cell starts, not Z
     - signoff starts the inner node net2 at 0.389 V, left from Z floating at 1.098 V before a
       1.47 ns pull; from rest it is 0.189 V: 81.82 against 86.19 ps at 290 ps and 3.396 fF
     - medium
     - The table keeps the state from rest; the group stays left out at tt_27 with its
       measured error and the cause (Method, section Three-state arcs; D2)
     - ``test_three_state.py::test_the_enable_run_of_signoff_starts_the_inner_node_charged``
   * - X12
     - Yosys's ABC hangs on a long TMPDIR, not on TERM alone
     - TERM unset or dumb: 35 characters of TMPDIR run in 1 s, 36 never end; with TERM=xterm
       either runs
     - medium
     - OpenSTA and Yosys run with TERM=dumb and a TMPDIR of their own under /tmp
     - ``test_tools.py::test_yosys_maps_with_term_unset_from_a_long_folder``
   * - X13
     - A worker whose external executor died stored the last job's figures under the dead job's key
     - ``test_pool.py::test_dead_worker_of_a_process_executor_raises`` in a CI run at 99a1747:
       pytest warned of an unhandled exception in thread cerise-worker-0 (a second
       ``set_result``); the branch of a dead executor fell through to the store
     - high
     - The branch ends the job there; a thread that dies of an exception fails its test
       (pytest's ``filterwarnings``)
     - ``test_pool.py::test_dead_worker_of_a_process_executor_raises`` (nothing stored, the
       worker alive)
   * - X14
     - A cache write that failed ended its worker thread and left the job's waiter waiting
     - by reading: ``_store`` raised out of the worker's loop
     - medium
     - A store that fails fails its job by name; the worker goes on
     - ``test_pool.py::test_a_cache_that_cannot_be_written_fails_the_job_and_the_worker_goes_on``
   * - X15
     - The linear view's whole-axis lines missed the bound at unseen points
     - ff_m40 nand2b_2 B rise, 355 ps, 126.79 fF: 215.49 against 259.48 ps
     - high
     - Its tables are the driver files' segments
     - ``test_linear_view.py::test_linear_view_against_ngspice_at_unseen_points``
   * - X16
     - Method did not say tables start from rest, nor that OpenSTA gives a slew of 0 behind
       a held-off three-state output
     - tree_d, tt_27: s1/S's slew 0 in OpenSTA
     - high
     - Stated in Method, sections Decks and OpenSTA proof
     - By reading
   * - D1
     - The disable group raised Z's slew on a data path, and its test could not fail
     - the test tied TE_B to 0, so no TE_B arc was used; with TE_B live (rise 2.5 ns), Z's
       slew from A was 0.543 ns with the group against 0.178 ns without
     - high
     - The group carries, at each load and edge, the least transition of Z's driven groups at
       any slew, in every row; the test runs with TE_B a live input
     - ``test_three_state.py::test_the_disable_group_does_not_raise_zs_slew_on_a_data_path``,
       ``::test_released_transitions_are_the_least_of_the_driven_groups``
   * - D2
     - The enable miss at tt_27 was filed as signoff's, which Liberty does not support
     - both runs start Z at 0 V; Liberty says nothing of a cell's inner nodes, and a 20 ns
       pull still leaves net2 at 0.312 V (83.60 ps)
     - medium
     - A plain row with the measured error and the cause; the test holds delay and transition
     - ``test_three_state.py::test_the_enable_run_of_signoff_starts_the_inner_node_charged``,
       ``::test_the_enable_row_at_tt_27_carries_the_miss_and_its_cause``
   * - D3
     - The holds table did not match the runs
     - the 0 to Z column gave the 0.6 hold only; tt_27's 1 to Z largest move is 32.99 ps, and
       1.27 ps at 96.6 ps, not 1.1
     - low
     - The table gives each edge's largest move at either hold and the entries past the bound
     - Method, section Three-state arcs
   * - D4
     - A command reading build/ while a run swapped it was not told
     - ``prove playback`` reading as a run swaps reads new ``drivers/`` beside old ``reduced/``
     - medium
     - A reading command notes its output folders at its start and fails, exit 2, if any was
       swapped by its end
     - ``test_probes_outputs.py::test_a_command_that_reads_build_fails_when_a_run_swaps_it_meanwhile``
   * - D5
     - Two gaps in undoing a swap on Ctrl-C
     - Ctrl-C as the plan is written left it for the next command to finish; Ctrl-C after the
       pending list was replaced kept the new list
     - low
     - The plan is written inside the undo's reach; the old list is kept beside the stage and
       put back
     - ``test_probes_outputs.py::test_a_ctrl_c_at_the_plan_or_after_the_list_is_undone``
   * - D6
     - The release had no guards, and a miss read the wrong runs
     - no check of i0's sense or size; an input miss on one hold left that arc's other runs to
       be read as the next arc's
     - low
     - A driver that puts less than 1 uA into the hold in its driven level's sense is a miss;
       each arc's three runs are taken together. A release that never halves the current
       still fails the run: the deck does not fit the cell, which no figure can stand for
     - ``test_three_state.py::test_release_delays_check_the_input_and_the_drivers_current``
   * - D7
     - Gaps in the linear view and in the mapping check
     - an arc left out on one edge left on both; the file did not say that the three-state
       groups are not written; with nand2b_2's B arc cut the flow still mapped and proved
     - low
     - The surviving edge is written; the comment says what is not; the mapping test fails a
       cell whose input has no arc. OpenSTA extrapolates past the table, as on the NLDM
       library; the driver file refuses it
     - ``test_playback.py::test_the_bench_leaves_a_missed_arc_out_of_its_files_and_lists_it``,
       ``test_yosys_map.py::test_a_cell_whose_input_has_no_arc_fails``
   * - D8
     - The pins check takes SG13G2's supply names
     - a kit with VPWR and VGND would fail with "lacks the port VPWR"
     - low
     - Noted: this kit's 84 subcircuits all use VDD and VSS
     - By reading
   * - L1
     - The unseen points lay on the diagonal, so a table and its transpose gave the same
       figures, and slow slews at light loads went unseen
     - ebufn_2's A to Z rise and fall tables transposed: 8 of 8 points passed at every corner
     - medium
     - Five points: the first and last intervals of each axis in their four pairs, and the
       middle one; the worst point is now ff_m40 nand2b_2 B rise at 2129 ps and 2.198 fF
     - ``test_linear_view.py::test_unseen_points_lie_midway_off_the_grid``
   * - L2
     - The view's tables were set against the segments for two arcs at tt_27 only
     - by reading; the reader compared every entry of the three views in a script of its own
     - medium
     - Every cell, arc and edge at every corner, against the segments and the NLDM tables,
       and the view holds every default edge of the driver files
     - ``test_drivers.py::test_linear_library_tables_are_the_segments_and_the_nldm_tables``
   * - L3
     - Nothing leaves a missed arc out of the view and lists it
     - by reading
     - medium
     - Noted: a miss fails the test; the view's delays are the NLDM library's, so it is that
       table's miss too. Only playback takes an edge out of a driver file, and so the view
     - ``test_linear_view.py::test_linear_view_against_ngspice_at_unseen_points``
   * - L4
     - The method note's table paired a worst error and a worst share of different points
     - ff_m40: -2.56 % at 29.3 ps, 0.31 of the bound at 118.3 ps
     - low
     - The table names the worst point and gives its error
     - By reading
   * - L5
     - A long line, an unneeded ``noqa`` and a misleading docstring
     - by reading
     - low
     - Mended
     - By reading
   * - L6
     - The segments' sum cancels, so a driver file of fewer digits would move the view
     - by reasoning; a term is up to 20 times the delay (ff_m40 nand2b_2 B rise, 2507 ps)
     - low
     - Noted at the code: the driver file's 8 digits keep the sum within the Liberty's 6
     - By reading
