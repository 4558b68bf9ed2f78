Second review of the plan: the cases that held
==============================================

Three cases came from a second reading of the plan and the specification. Each was
checked with the shortest simulation that shows it, where a simulation can. The runs are
the probe scripts under ``scripts/``; their output is in ``reports/``.

1. Arc choice ignored the input edge
------------------------------------

The plan let side states compete per related pin and output edge. On a pin whose output
follows it in both senses, the two senses then share one arc.

*Held.* Run: ``scripts/probe_senses.py`` (``reports/probe_senses.txt``), tt_27, 1 fF.
mux2_2 S to X rising takes 86.6 ps with S rising and 119.0 ps with S falling at an
18.6 ps slew; at 2507.4 ps the order turns (424.4 ps against 359.8 ps). xnor2_1 A to Y
rising takes 72.7 ps with A rising and 56.3 ps with A falling at 18.6 ps.

*Fixed* in ``cerise/characterise.py``: states compete per related pin, sense and input
edge. Each sense is its own default arc with its own ``timing_sense``, and its fully
tabled states are its ``when`` arcs. The test
``test_states.py::test_select_pin_gets_an_arc_for_each_sense`` keeps the case, and the
planted fault ``senses_merged`` (a ``[[fault]]`` of ``signoff/cerise.toml``) must fail it. mux2_2
and xnor2_1 are in the library with an arc for each sense, and signoff's ``arcs`` check
passes them at the three corners. The driver files hold one fit for each sense, and the kit
bench compares each sense with the kit's arcs of that sense. The input edge in the
playback and sta proof groups waits for those proofs; the rule stands in the pending row
``brief:proof:playback``.

2. No proof had to use a slow input slew
----------------------------------------

A straight line d(C) = d0 + Rd C over the table's loads fails where the input ramp is
slow, because the cell switches during the ramp.

*Held.* Run: ``scripts/probe_slow_slew.py`` (``reports/probe_slow_slew.txt``), a221oi_1
at tt_27, each pin in its sink state, a line over 31 loads from 1 to 300 fF. At 10 fF the
line is 32 % to 62 % above ngspice at a 2507.4 ps slew, and 0 % to 4 % above at 96.6 ps.

*Not built yet.* The driver fits are built, one line over the table's loads at each
table slew; the playback and sta proofs, which would show the miss, come later. Their
rule: each case runs at a fast, a middle off-grid and a last-interval slew, each slew is
gated apart, and d(C) is fitted piecewise in load wherever one line misses. The rule
stands in the pending row ``brief:proof:playback``.

3. The capacitance row gated a median
-------------------------------------

The specification bounds capacitance at 0.3 fF absolute for each class, with no median.
A median over a group hides one pin that is far out.

*Held*, by reading: a gate rule shows in no simulation, and the ``caps`` bench is not
built. Its rule: gate the largest ``|error|`` over every sink pin, three-state output
and net total, in each class and corner; keep medians only where the specification's
bound is a median. The rule stands in the pending row ``brief:proof:caps``.

Review of the staged outputs
============================

Outputs are staged beside ``build/``, rebuilt from each cell's stored tables and swapped in
together; a measured miss leaves its arc, cell or corner out and writes its row. One
reviewer read the change against the repairs it makes and ran each case below in a
scratch copy, with a made-up characterisation where ngspice was not needed (S9 and S10
by reading). Each finding was mended in the same change.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 8 32

   * - id
     - finding
     - failing case
     - severity
     - fix, and the test that covers it
   * - S1
     - Two runs at once lose the results of the first
     - ``--cell sg13g2_buf_8`` and ``--cell sg13g2_mux2_2`` at once: both exit 0; the second
       run's copy predates the first's swap, so buf_8's old figures come back
     - high
     - ``build/run.lock`` is held from the copy to the end of the swap; a second run fails at
       once naming the holder (``test_a_second_run_waits_for_none_and_fails_while_the_first_holds_the_lock``)
   * - S2
     - A left-out sample cell kept the last run's sample, so the rebuilt comparison saw an old file
     - buf_8 left out at tt_27: ``samples/cerise_tt_27_sg13g2_buf_8.lib`` unchanged
     - high
     - the sample is dropped when its cell is left out (``test_a_left_out_sample_cell_drops_the_sample``)
   * - S3
     - Stored tables were checked for shape only
     - a NaN capacitance, no groups, or no caps merged into the library at exit 0, or a traceback
     - high
     - a stored result must fit its cell: every default arc not left out, both edges, finite
       tables on rising axes, three positive capacitances on every pin
       (``test_a_garbled_stored_result_fails``, 16 cases)
   * - S4
     - A miss stopped ``make test`` before signoff
     - a cell left out at tt_27: the driver one-point test and ``prove kit`` fail on its empty
       driver file
     - medium
     - the driver file of a left-out cell or arc says so; ``prove kit`` and the one-point test
       pass it over only while its row stands on ``signoff/pending``
   * - S5
     - The left-out rows followed ``--build``
     - a run on a scratch build rewrote the rows of the project's build
     - medium
     - the list is written for the project's ``build/`` or a list named with ``--pending``;
       another build prints its rows (``test_a_build_of_its_own_writes_no_pending_list_unless_one_is_named``)
   * - S6
     - A list that cannot be written broke the swap halfway
     - an immutable list: folders swapped in, then a traceback, and every later run failed
     - medium
     - the list is read before the run and its new text written beside it before the swap
       (``test_a_pending_list_that_cannot_be_written_stops_the_run_before_the_swap``,
       ``test_a_missing_pending_list_fails_before_any_run``)
   * - S7
     - ``built`` had a default
     - ``biult = true``: buf_8 left out of every library with no row
     - medium
     - ``built`` is required and unknown keys of a cell or pin are errors
   * - S8
     - Only whole cells could be left out
     - every cell missed at ss_125: an empty library and five rows
     - medium
     - an arc whose tables miss is left out with a ``brief:arc`` row; a corner whose every
       cell misses has no library and one ``cerise:liberty:CORNER/present`` row
       (``test_a_missed_arc_leaves_the_arc_out_and_lists_it``,
       ``test_a_corner_whose_every_cell_missed_has_no_library_and_is_listed``)
   * - S9
     - A stage's owner was judged by its pid
     - a run killed in its swap whose pid is reused is never recovered (by reading)
     - medium
     - the lock decides: its holder finishes or drops every other stage
       (``test_a_swap_cut_short_is_finished_by_the_next_run``)
   * - S10
     - Stored tables did not say what made them
     - changed slews or decks, then ``--cell``: a library of two generations (by reading)
     - low
     - each result carries a hash of the characterisation's sources, the kit's models and
       cells and ngspice's version; a merge refuses another hash
       (``test_a_stored_result_reads_back_exactly``)
