Tied states in OpenSTA
======================

A design ties unused inputs to constants. OpenSTA then disables every arc whose ``when``
or sense the constants rule out, and times the path through the arcs that are left. We
check that each state a library describes leaves a path on both output edges.

The test
--------

- For every built cell, related pin and side state in which the output follows the pin,
  we write a one-cell module. The pin drives port ``in``, the output drives port ``out``,
  and the side inputs are tied to ``1'b0`` or ``1'b1``.
- One OpenSTA run for each corner reads that corner's library once and links each module
  in turn (``link_design -no_black_boxes``). The input transition is the reference slew,
  96.6 ps, and the load is 10 fF.
- For each module, ``report_checks -from in -rise_to out`` and ``-fall_to out`` must each
  report a path with a finite, positive arrival. The path must start on the input edge of
  the state's sense. Any line of OpenSTA's log that is a warning or an error fails the
  test, and so do a failed run and a missing library.
- The test is ``tests/test_sta_states.py``. It runs in about 4 s on 2 cores.

.. list-table::
   :header-rows: 1

   * - corner
     - states
     - edges checked
     - paths missing, one-edge ``when`` groups
     - paths missing, both edges in every group
   * - ff_m40
     - 34
     - 68
     - 9
     - 0
   * - tt_27
     - 34
     - 68
     - 9
     - 0
   * - ss_125
     - 34
     - 68
     - 9
     - 0

The 34 states are a221oi_1 21, mux2_2 6, xnor2_1 4, nand2b_2 2 and buf_8 1. With the
libraries in which nine ``when`` groups of a221oi_1 held ``cell_fall`` only, the rising
output has no path in exactly those nine states at every corner: A1 when
``A2&!B1&!B2&!C1``, A2 when ``A1&!B1&!B2&!C1``, B1 when ``!A1&!A2&B2&!C1``, B2 when
``!A1&!A2&B1&!C1``, and C1 in its five states with one of A1, A2, B1, B2 high or none.

xnor2_1 with A tied to 1
------------------------

With A tied to 1, B drives Y with positive sense. OpenSTA disables the negative-sense arc
of B ("Disabled by constant" in ``report_edges``) and times the path through the
positive arc. Its delay is right, but the slew at Y is not. Delay calculation still
evaluates all four arcs of B to Y, the disabled ones too, and Y takes the largest slew of
each edge.

The run is ``scripts/probe_xnor2_slew.py`` (``reports/probe_xnor2_slew.txt``): one
OpenSTA run on the tt_27 library and one ngspice run of the same point, at a 96.6 ps input
transition and 25 fF (off the load grid). Times are in ps.

.. list-table::
   :header-rows: 1

   * - figure
     - Y rise
     - Y fall
   * - OpenSTA delay
     - 167.05
     - 200.65
   * - ngspice delay
     - 167.08
     - 200.65
   * - OpenSTA slew at Y
     - 235.32
     - 161.08
   * - slew of the enabled arc (``report_dcalc``)
     - 114.12
     - 161.08
   * - slew of the disabled arc
     - 235.32
     - 153.17
   * - ngspice slew
     - 114.09
     - 161.07
   * - OpenSTA slew at Y, ``when`` on each sense
     - 235.32
     - 161.08

- The rising slew at Y is the disabled arc's: 106 % over ngspice. The next stage sees it.
  On the falling edge the enabled arc has the larger slew, so that edge is right.
- A ``when`` on each sense arc does not remove it. We wrote ``when : "A"`` (and
  ``sdf_cond``) on B's positive arc and ``when : "!A"`` on its negative arc, and the same
  with ``B`` on A's arcs. OpenSTA 3.1.0 reads them (``report_edges`` shows
  ``Condition: !A`` and "Disabled by constant"), but its delay calculation still evaluates
  the disabled arc, and the slew at Y is unchanged. ``set_case_analysis 1`` on A gives the
  same slew.
- With A free, that library still gives all four edge pairs of B to Y, at the same
  arrivals as the library without ``when``.
- The tables are right: the enabled arc's slew is within 0.03 % of ngspice. The miss is
  OpenSTA's delay calculation, which does not honour the constant, and a ``when`` does
  not change that.
