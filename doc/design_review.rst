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
