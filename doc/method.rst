Method
======

We characterise each built cell at each corner with ngspice, from the kit's plain cell
netlists and its ``cornerMOSlv.lib`` section for the corner. The tables go into one NLDM
Liberty for each corner. We fit a driver model d(C) = d0 + Rd C on each default arc's table,
and read RC nets into a tree of five node kinds for the Elmore delay of each sink. Every
figure comes from our own runs.

- Two deck templates under ``cerise/spice/decks/`` make every figure of the
  characterisation: ``delay_slew`` gives delay and transition, and ``pin_cap`` gives
  charge over swing. The job pool fills a template, runs it in a folder of its own and
  caches its figures.
- For each cell, related pin and sense, we sample the side states and table the slow ones.
  We then write a default arc, and a ``when`` arc for each tabled state.
- Each pin's capacitance is measured in that pin's sink state.
- The driver fits take the default arcs' tables, so they need no runs of their own.
- A run stages its outputs beside ``build/`` and swaps them in together.

Grid
----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - axis
     - points
   * - input slew
     - 13 points, each the 20-80 % time of the input ramp: 18.6, 40, 66, 96.6, 140, 200,
       290, 420, 600, 850, 1200, 1750 and 2507.4 ps. This is the kit's range. 96.6 ps, the
       kit's second index point, is the reference slew
   * - load
     - 14 points: 1 fF, then 1 fF plus 0.004, 0.01, 0.02, 0.04, 0.07, 0.11, 0.17, 0.25,
       0.36, 0.5, 0.67, 0.85 and 1 of the way from 1 fF to the cell's ``max_capacitance``.
       That is the kit's own figure, written in ``cells.toml``: 2.4 pF for buf_8; 0.3 pF
       for a221oi_1 and xnor2_1; 0.6 pF for mux2_2, nand2b_2 and ebufn_2

The points are denser at the light end, where delay bends most under a slow input.

Decks
-----

- **Input.** The input is a straight ramp whose 20-80 % time is the table's slew. The full
  ramp takes slew / 0.6 and starts at 10 ps. The side inputs are held at their rails, and
  ``set num_threads=1`` keeps each ngspice run on one thread. Every point starts from rest,
  at the DC operating point with the input at its first level. A cell whose input switched
  shortly before holds another charge on its inner nodes and can be faster at fast slews and
  light loads; the tables do not bound that.
- **delay_slew.** One process runs one arc, one input edge and one side state, at every
  slew and every load of the table. It sets each slew's ramp with ``alter`` of the source's
  PWL and each load with ``alter`` of the load capacitor, and destroys each transient's plot
  after its ``tran``, so start-up is paid once an arc, edge and state and memory stays flat.
  Each point prints ``cerise_point = slew=SLEWps,load=LOAD`` before its figures, and a
  failed measure names that point. The side-state samples run the same way, each sample
  slew with its own loads. ``enable`` is packed alike; ``disable`` runs every slew of an edge
  and hold in one process, one transient a slew (section Three-state arcs).

  - It stops on ``.option autostop`` once every ``.meas`` is met. A ``.meas`` still
    missing at the ceiling fails the run. The ceiling is 10 ps + 2 ramps + 40 ns.
  - The ``.tran`` step is at most 10 ps. ngspice's truncation-error control takes smaller
    steps where the input ramp or the output moves fast; the ramp's corners are breakpoints.
    A bound of slew / 20 as well, as we had it before, changed a221oi_1 A1 rising at
    18.6 ps and tt_27, over the 14 loads, by at most 0.09 ps in delay and 0.2 ps in
    20-80 % time, and took 5.84 s where 10 ps alone takes 1.28 s (one-off runs of the two
    filled decks on one core, at commit 368041c).
  - The deck prints the input's 50, 20 and 80 % crossings, and the output's.
  - Every run checks that the input's 20-80 % time, as ngspice saw it, is the table's
    slew within 0.1 %. If not, the arc is a miss (see Outputs).
- **pin_cap.** This deck drives one pin up, then down, with a 50 ps ramp. The fall starts
  3 ns after the rise ends. It integrates the current from the pin's source over each
  edge's window.
- **timing_cap.** One process runs one pin's timing capacitance runs (section Timing
  capacitance) at every slew. Each later slew's ramp is set with ``alterparam`` and
  ``reset``, which builds the circuit again: ``alter`` of the sources in place keeps the
  last run's state as the next operating point's first guess, and moved ebufn_2 Z's
  currents at rest in their seventh digit.

  - It runs its full time, since its figures are integrals over fixed windows.
  - The step is slew / 20.
  - The output carries the first table load, 1 fF, unless the pin measured is the output
    itself.
- **Method and reltol.** Every deck runs with ``method=gear`` and ``reltol=1e-6``.
- **Packing moves no figure.** Every table entry, capacitance and fit of a cold run is
  bit-identical packed and one process a slew (section Runs); levers that moved figures
  (reltol 1e-5, ``option interp``, a coarser grid) are not taken.

Why reltol is 1e-6: under a slow input, the output edge can still be fast. With reltol
1e-4, the solver crossed that edge in 10 ps steps and put its 20-80 % time 2.7 ps off, past
the 2 ps that signoff's ``arcs`` check allows. A smaller step also cures it, but at 4.6
times the run time. The run is ``scripts/probe_step.py`` (``reports/probe_step.txt``):
mux2_2 S to X rising with S falling, at 1750 ps and 1 fF, tt_27.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24

   * - reltol
     - step bound
     - output 20-80 % time
     - run time, 14 loads
   * - 1e-4
     - 10 ps
     - 25.31 ps
     - 1.80 s
   * - 1e-6
     - 10 ps
     - 22.86 ps
     - 1.74 s
   * - 1e-4
     - 1 ps
     - 22.68 ps
     - 8.29 s
   * - 1e-6
     - 0.2 ps
     - 22.65 ps (converged)
     - 47.82 s

Runs
----

- **Workers.** The pool runs as many workers as the process may use cores (or
  ``CERISE_WORKERS``). A worker is a thread that starts one ngspice at a time in a run folder
  of its own, ``build/runs/<host>-<pid>-<worker>/``, with a subfolder a job. Any
  ``concurrent.futures`` executor may be passed in; each worker then hands it its job.
- **Order.** Jobs wait in one queue, whichever thread gave them, and the job of the most
  transients runs first (the earliest of equals). ``characterise`` gives each cell of a
  corner a thread of its own, and each cell gives the pool its side-state samples,
  three-state runs and capacitances together, then each group's full tables, group by
  group in the cell's order, once that group's samples are in. A cell's fits are made in
  its thread while the other cells' jobs run; the corner's Liberty, written at its end,
  takes 0.04 s. A run's figures go into the cache as it ends.
- **Counts.** ``characterise`` prints, per cell, the transients it ran (cache hits left out)
  and, per corner, its ngspice processes, transients, wall and CPU seconds (this process and
  its ngspice runs).
- **Hung runs.** A run whose log has not grown for 300 s is ended, and fails naming its
  deck and the last point it printed; ngspice prints after every transient, which takes
  0.1 to 3 s for a cell here. A run past its bound has no figures, so the bound never
  decides one. ``ngspice --version`` has a bound of 60 s. OpenSTA and Yosys run with a
  bound of 600 s, in the product and the tests, with ``TERM=dumb`` and a short ``TMPDIR`` of
  their own: Yosys's ABC hangs on its pipe where ``TERM`` is unset or dumb and ``TMPDIR``
  is 36 characters or longer (35 ran in 1 s).
- **Ending.** ngspice, OpenSTA and Yosys run in sessions of their own, out of reach of the
  terminal's Ctrl-C, and die with the thread that started them (``setpriv --pdeathsig
  KILL``). One Ctrl-C ends the command: its ngspice runs are killed, its queued jobs fail,
  its stage is dropped, and it prints one line and exits 130. A command killed outright
  leaves no ngspice behind, and the next run takes ``build/run.lock`` with no cleanup.

Thresholds and units
--------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - figure
     - definition
     - unit in Liberty and driver files
   * - delay
     - The output's 50 % crossing minus the input's 50 % crossing. It is positive when the
       output is later
     - 1ns
   * - transition
     - The output's \|t80 - t20\|, with ``slew_derate_from_library : 1``
     - 1ns
   * - input slew
     - The input ramp's 20-80 % time
     - 1ns
   * - capacitance
     - Charge over swing (see Pin capacitances)
     - 1pF
   * - drive resistance
     - Rd of the driver fit
     - 1kohm

Voltage is in 1V and current in 1uA. Inside Cerise every value is SI (s, F, ohm, V). A
value is converted only where a file is written or read, and a file that we read gives its
own units in its header.

Side states
-----------

A side state fixes the levels of a pin's other inputs. An arc of a pin is a side state in
which the output follows the pin; its sense is ``positive_unate`` or ``negative_unate``.
States compete for each related pin, sense and input edge.

- **Sampling.** Where a pin and sense have more than one state, each state is run at five
  points for each input edge: the four grid corners, and the reference point. The
  reference point is the reference slew at the middle load (load 8 of 14). That makes 3
  runs and 5 transients for each state and input edge.
- **Tabling.** The slowest state has the largest mean delay over the five points. A state
  is tabled in full when its delay at any of the points is at least 95 % of the slowest
  state's delay there.
- **Both edges.** A state tabled for one input edge is tabled for the other too. Then
  every ``when`` arc carries both output edges.
- **Default arc.** At each table point, the default arc (no ``when``) takes the largest
  delay and the largest transition of the tabled states. Each is taken on its own. The
  transition of the slowest-delay state alone jumps where two states trade places, and a
  table of it misses between its points (``reports/probe_interpolation.txt``).
- **When arcs.** Each tabled state is written as a ``when`` arc, with ``sdf_cond``, when
  the pin and sense have more than one state.
- **Misses.** A miss in any tabled state leaves the whole arc out (see Outputs): a timing
  group holds both edges or is not written.

Why both edges: when constants in the design select a ``when`` state, OpenSTA disables
the default arc of that pin. A ``when`` arc that holds one output edge then leaves the
other edge with no arc, and OpenSTA finds no path. We chose to table the other edge
rather than write such a state's ``when`` arc only where both of its edges were tabled.
That way a case that ties its driver in a state is timed on that state's own tables.

The cost of this choice: before it, a221oi_1 had 9 ``when`` arcs with one edge at each
corner, among its 21. Tabling their other edges costs 9 x 13 slews x 14 loads = 1,638
transients for each corner, 4,914 in all. For comparison, the characterisation at commit
54c71ef took 33,012 transients. The other choice costs no run, but it leaves those states
to the default arc.

Pin capacitances
----------------

- **Sink state.** Each input is measured in the sink state that ``cells.toml`` names for
  it: the side state in which the output follows the pin. The cases tie every sink's other
  inputs to it.
- **Charge over swing.** ``rise_capacitance`` and ``fall_capacitance`` are the \|charge\|
  that the pin's source delivers over each edge's window, divided by the supply.
  ``capacitance`` is their mean.
- **Each edge from rest.** The deck holds two copies of the cell on the same side sources:
  one pin rises from 0 V, the other falls from vdd, each from its own operating point, as
  a net's first edge after an idle time does and as the transistor-level reference runs
  do. An edge that follows the other draws another charge, since nodes inside the cell
  that no transistor holds keep what the last edge left: at tt_27 sg13g2_ebufn_2's Z falls
  with 4.47 fF after a rise and 4.85 fF from rest, TE_B with 6.19 and 6.35 fF, xnor2_1's B
  with 4.80 and 4.55 fF (a probe of ours with the first deck's window). The deck first
  measured the fall after the rise; the caps proof found the difference (section
  Capacitance proof).
- **The idle time it assumes.** The charge of a fall drifts towards the figure from rest
  as the time since the rise grows. The review's probe of the caps proof (design review
  C2) held the rise at tt_27 before the fall (fF; blank: not run):

  .. list-table::
     :header-rows: 1

     * - pin, falling
       - 3 ns
       - 30 ns
       - 300 ns
       - 3 us
       - from rest
     * - sg13g2_ebufn_2 Z
       - 4.510
       - 4.634
       - 4.754
       - 4.843
       - 4.855
     * - sg13g2_xnor2_1 B
       - 4.816
       -
       - 4.812
       -
       - 4.549
     * - sg13g2_mux2_2 S
       - 6.061
       - 6.086
       - 6.108
       -
       - 6.127
     * - sg13g2_a221oi_1 B1
       - 3.605
       - 3.632
       - 3.657
       -
       - 3.671

  The Liberty's capacitances and the caps proof hold for a first edge after an idle time
  of microseconds; on a net that toggles every few nanoseconds a pin can draw up to 0.35
  fF (Z) or 0.27 fF (xnor2_1 B) otherwise, which no figure of ours covers.
- **Window and static current.** A cell's charge has a slow tail after its pin's edge (the
  review's probe, design review C1: Z rising at tt_27 reads 4.466, 4.505 and 4.544 fF when
  the window ends 3, 6 and 12 ns after the ramp, with 22, 11 and 5.5 nA still flowing), so
  the deck and the reference runs read
  each pin over the same window: from before the edge to 3 ns after the pin's own 50 %
  (``CHARGE_WINDOW``). Each window's charge is taken without the source's current at rest:
  before the 50 % that of the state the pin leaves, after it that of the state it reaches,
  which is the other copy's at rest (Z high draws 0.03 nA at tt_27 and 0.21 nA at ss_125).
  A 10 fF capacitor beside 100 Mohm reads 10 fF within 1 %
  (``test_measure.py::test_a_leaky_capacitor_reads_its_capacitance``).
- **ebufn_2.** A is measured with the driver off (TE_B = 1), the load that another driver
  of the net sees. TE_B is measured while it switches the driver, with A = 1. Z is measured
  in its off state (TE_B = 1, A = 0), as a three-state load. A drives an inner inverter,
  so the state of the output stage hardly reaches it: at tt_27 A sees 3.297 fF with TE_B =
  1 and 3.298 fF with TE_B = 0. The Liberty and the driver files carry the TE_B = 1 figure;
  the listed miss ``brief:miss:ebufn_a_cap_te_b`` stands for the 5 % difference that the
  issue asked to show.
- **Where they are written.** The driver files carry all three figures for every pin of
  the six cells at every corner, including a cell that is not built. The Liberty carries
  ``capacitance`` at full swing; its ``rise_capacitance`` and ``fall_capacitance`` are the
  timing capacitances at the reference slew (next section). A three-state output carries
  them too.

Timing capacitance
------------------

A sink has not drawn its full-swing charge when its driver's output crosses 50 %. With
full-swing pin capacitances the reduced model runs slow on nets whose load is mostly pins.

- **Definition.** An input's timing capacitance for an edge is the charge its source
  delivers from before the edge up to the pin's own 50 % crossing, divided by vdd / 2, in
  the pin's sink state, with 1 fF on the output. The pin capacitance deck measures it
  beside the full-swing charge (``qhalfrise``, ``qhalffall``): the ramp is ideal, so the
  pin crosses 50 % at the middle of the ramp.
- **Over the input slew.** Each pin is measured at every slew of its cell's grid and at 5
  and 10 ps, in runs that end with the ramp (the charge to 50 % needs no tail; the tables
  moved by 0.01 % when they stopped running 3 ns on), since a sink sees edges faster than
  the grid's first: buf_8 on short_b gives
  a 12.5 ps edge at tt_27. The driver files hold the table (``timing_slews``,
  ``timing_rise_capacitance``, ``timing_fall_capacitance``), interpolated linearly; a slew
  outside it is an error. At tt_27 and 96.6 ps the inputs draw 0.70 (mux2_2 A0 and A1,
  falling) to 1.04 (xnor2_1 B, falling) of their full-swing charge; sg13g2_ebufn_2's Z, a
  drain junction, draws 1.16 of it rising and 0.49 falling.
- **Where it is used.** ``cerise reduce`` builds the pi, the Elmores and the reduced SPEF,
  Tcl and SDF with each sink's timing capacitance at the reference slew. Playback looks
  each sink's up at the slew it saw (section Playback).
- **Why the Liberty carries it.** OpenSTA drops a pi, and the wire's Elmore delay with it,
  whose total is below the sum of its sinks' Liberty pin capacitances
  (``GraphDelayCalc::parasiticLoad``: the load is then the pins alone and the wire delay
  0; ``scripts/probe_pin_cap_sta.py``, ``reports/probe_pin_cap_sta.txt``, on the build of
  3935263). With full-swing Liberty capacitances beside a pi of timing capacitances, 62 of
  194 net edges at tt_27 (64 at ff_m40, 63 at ss_125) would lose their pi: short_b and 60
  of the routed fixture's. With the timing capacitance in ``rise_capacitance`` and
  ``fall_capacitance`` no pi falls below its pins. signoff's ``arcs`` check compares these
  with the charge over the full swing, within a factor of 1.35; buf_8 A at 0.72 of full
  swing falling (6.98 against 9.69 fF) would fail it. ``signoff/cerise.toml`` therefore declares ``[models] differs`` for
  capacitance with this reason, and signoff prints that it did not compare it. The caps
  proof holds both definitions against the transistor-level sinks (section Capacitance
  proof).

Three-state arcs
----------------

sg13g2_ebufn_2's output floats while TE_B is 1. TE_B to Z is written as two timing groups
on Z: ``three_state_enable`` (TE_B falling, negative unate) and ``three_state_disable``
(TE_B rising, positive unate). By Liberty's definition the enable group's rise tables are Z
going from Z to 1 (A = 1) and its fall tables Z to 0 (A = 0); the disable group's rise tables
are 0 to Z (A = 0) and its fall tables 1 to Z (A = 1). A to Z is the combinational arc with
TE_B = 0. Each has its own deck template.

- **Enable.** Before the edge Z floats, and its level would be whatever leakage left. A
  switch of 1 ohm holds it at the rail opposite its final value and opens at t0 / 2, before
  the ramp starts, so the delay starts from a rail. The delay and transition are taken at
  the header's thresholds (50 %; 20 and 80 %). Z is read where TE_B has gone the first
  fifth of its swing: a run whose Z is not then within 5 % of vdd of that rail is a miss.
  Under a slow TE_B the driver turns on before TE_B reaches 50 %, so some delays are
  negative (ff_m40, 2507.4 ps, 1 fF: -435.7 ps; design review, T4).
- **Disable: the driver's release.** Z is held at vdd / 2 by an ideal source, so that no
  load or resistor sets the figure. Before the edge the driver sources or sinks a current
  i0 into the source; the release is where that current has fallen to i0 / 2, and the
  delay runs from the input's 50 % to it. Once the driver lets go the load cannot reach
  back into it, so each table row is one figure, repeated along the load axis. A 1 to Z
  delay comes out negative under all but the fastest slews: the driver lets go before TE_B
  reaches 50 % (tt_27, 96.6 ps: +45.0 ps for 0 to Z, -18.5 ps for 1 to Z). One process runs
  every slew of an edge; it has no autostop, since the input's measures are met before the
  release at fast slews.
- **The disable group's transitions.** OpenSTA 3.1.0 warns on a disable group without
  transition tables ("missing rise_transition"), and it keeps the largest slew of all arcs
  at a pin (design review R32), so any transition that the group carries can become Z's
  slew on every path through Z. A released output has no edge of its own. The group
  therefore carries, at each load and for each edge, the least transition of Z's driven
  groups (A to Z and its ``when`` arcs, and the enable group where it is written) at any
  slew, in every row: no larger than any of theirs at any slew and load, and so, with
  linear interpolation, between the table's points too. The enable group's own
  transitions, which the plan named, raised Z's slew from A to 0.543 ns against 0.178 ns
  where TE_B's rise is 2.5 ns (design review D1). A test times A to Z in OpenSTA with TE_B a
  live input (rising 2.5 ns, falling 18.6 ps) on a library with the group and without it:
  Z's slew is the same on both edges.
- **The holds.** Holding Z at 0.4 and 0.6 of vdd in place of 0.5 must move no entry past
  the table bound (5 % or 2 ps, whichever is larger); a group that moves further is left out
  with the figure. At 96.6 ps it moves 1.27 ps at most. Under slow slews 1 to Z moves more:

  .. list-table::
     :header-rows: 1
     :widths: 12 22 30 22 14

     * - corner
       - 0 to Z, largest move
       - 1 to Z, largest move
       - 1 to Z, entries past the bound
       - written
     * - ff_m40
       - +2.28 ps at 2,507 ps (hold 0.4)
       - +37.36 ps at 2,507 ps (6.2 %, hold 0.6)
       - 9, at 200 to 2,507 ps
       - no
     * - tt_27
       - +2.03 ps at 2,507 ps (hold 0.4)
       - +32.99 ps at 2,507 ps (4.6 %, hold 0.6)
       - 1: +2.46 ps at 200 ps against a bound of 2.41 ps
       - no
     * - ss_125
       - +2.26 ps at 2,507 ps (hold 0.4)
       - +28.80 ps at 2,507 ps (3.6 %, hold 0.6)
       - none
       - yes

  These are one-off runs of the release decks at the three holds, at the commit that
  made them (this change); every run of ``characterise`` makes the check again.
- **Guards.** A run whose input slew is not the table's, or whose driver does not put 1 uA
  or more into the hold in the sense of its driven level before the edge (193 and 279 uA at
  tt_27; leakage is about 15 nA), is a miss. A release that never halves the current within
  the ramp and 1 ns fails the run.
- **A second simulation.** A deck written in the tests holds Z with a 10 pF capacitor
  charged to vdd / 2 in place of the source, and reads its current through a 0 V source: at
  tt_27 and 96.6 ps both edges agree with the release deck within 1 ps, and the edges lie
  63.5 ps apart, so a swapped edge shows. signoff does not simulate disable arcs (its note:
  "entry types that are not simulated: three_state_disable"), so this is the project's own
  check. The earlier method, a pull resistor, has no limit as the resistor grows (692 to
  6,011 ps for 10 to 80 kohm at 102.8 fF; design review R37).
- **The enable group at tt_27 is left out.** signoff's ``arcs`` check, at tt_27, 290 ps and
  3.396 fF, gives TE_B falling to Z rising (A = 1) 81.82 ps where the table gives 86.19 ps
  (+5.3 %), and a transition of 62.88 ps against 59.49 ps (-5.4 %). Both runs start Z at 0 V;
  they differ in the cell's inner node net2, between TE_B's p-device and Z's. signoff's deck
  floats Z at the operating point, where leakage takes it to 1.098 V with net2, then pulls Z
  to 0 V through 5.56 kohm for 1.47 ns and lets it float 0.28 ns before the edge; net2 is
  left at 0.389 V. Our deck starts from rest with Z held at 0 V, where net2 sits at
  0.189 V. With net2 set to 0.389 V our deck gives 81.80 ps and 63.02 ps, and signoff's own
  stimulus with a 20 ns pull leaves net2 at 0.312 V and gives 83.60 ps (runs of both decks,
  this change). Liberty's three_state_enable says nothing of a cell's inner nodes, so the
  miss is the cell's history rather than a fault of either run. We keep the state from rest,
  a three-state output's after a long time off, and the group stays left out at tt_27 with
  its row and these figures (design review X11, D2). At ff_m40 and ss_125 every item that
  signoff ran on the group passed.
- **Z's capacitance in OpenSTA.** OpenSTA adds Z's own capacitance (its Liberty
  ``rise_capacitance``, 5.20 fF at tt_27 since the Liberty carries timing capacitances) to
  the load of the net that Z drives; the tables' load is the deck's, outside the cell, as
  signoff's ``arcs`` check simulates it. A to Z with 1 fF on Z then takes 105.71 ps in
  OpenSTA against 88.37 ps in the table at tt_27 (``tests/test_three_state.py`` at
  222998e; 103.40 ps with the full-swing 4.48 fF): the listed miss
  ``brief:miss:ebufn_z_pin_in_its_load``. Load indices that hold Z's capacitance, as the
  kit's own Liberty has them, fail signoff's ``arcs`` check (ff_m40 A to Z falling at
  17.56 fF: 124.3 ps against 131.3 ps, a signoff run of this change).
- **An added slew.** A first signoff run of ``arcs`` at tt_27 found the enable group's
  falling transition 5.2 % off between 1750 and 2507.4 ps (45.21 ps against 47.68 ps at
  2129 ps and 2.198 fF). ``cells.toml`` gives ebufn_2 ``added_slews = [2130.0]``; its tables
  have 14 slews. With it, ``arcs`` passed all 1,077 items at the three corners (a signoff
  run of this change, before the disable group and the tt_27 enable group were left out).
- **Driver files.** A to Z has a driver model; the TE_B to Z groups have none, and the file
  says so: a disabled output drives nothing, and an enable arc is timed from its tables.

Driver fits
-----------

- **The fit.** For each default arc, output edge and table slew, we fit d(C) = d0 + Rd C
  by least squares over the table's 14 loads. There are no runs of their own.
- **Segments.** One line over the whole load axis misses light loads (design review R21).
  The driver file also holds d0 and Rd of each segment between adjacent table loads at
  each table slew, exact at the table's points, and the ``rise_transition`` or
  ``fall_transition`` table. Playback takes the segment that holds its load, linear
  between the two table slews around its slew: the bilinear interpolation of the table.
- **Tied states.** Every side state in which a case ties a driver or a repeater is tabled
  in full at every corner, however fast it is, and its ``when`` arc gets the same fits
  (R23). A state that is the only one of its pin and sense is the default arc. At present
  these are a221oi_1 C1 with A1 = A2 = B1 = B2 = 0 (tree_c) and mux2_2 A1 with A0 = 0,
  S = 1 (repeated_c); the other cases' states stand alone.
- **Two backends.** The sympy backend builds the tree OutPin(Rd, d0) to Wire(0, 0) to
  InPin(C) with symbols. Its stage Elmore is d0 + Rd C. It then sets the derivatives of
  the summed squared miss, with respect to Rd and to d0, to zero (the normal equations),
  and solves them exactly over rationals of the table's values in ps, fF and kohm. numpy
  solves the same least squares.
- **Agreement.** The two must agree to 1e-9, relative to the larger of the value and
  1 ps for d0, or 1 ohm for Rd. If they do not, the fit fails. We keep the sympy values,
  with the fit's rms error.
- **Driver file.** Each cell and corner gets a driver file. It holds each pin's three
  capacitances and its timing capacitances, and each default and tied arc's d0, Rd and rms
  error at each table slew, with the load range of the fit, its segments and its
  transition table. Between table slews, values are interpolated linearly. A slew
  outside the table is an error.
- **The linear view.** The same drivers form a table_lookup library for each corner, which
  OpenSTA reads and ABC maps with like the NLDM library (ABC reads no generic_cmos library:
  "Templates are not defined"). Each default arc's ``cell_rise`` and ``cell_fall`` hold, at
  each table slew, the driver file's segments d0 + Rd C at the table's loads. A table
  interpolated linearly between two loads is the segment between them, so the view gives
  playback's driver model at every point in range, and the NLDM delay at the table's points.
  Each slew's whole-axis line is not written: it is slow at light loads and fast at heavy
  ones (R21). The driver model has no transition, so ``rise_transition`` and
  ``fall_transition`` are the NLDM tables that the driver file holds. The view leaves out
  the three-state groups, the ``when`` arcs and every edge that the driver file leaves out.
  The driver files stay the primary output.
- **The linear view against ngspice.** ``tests/test_linear_view.py`` takes every delay table
  of the view at five points midway between table slews and loads, which no fit saw: the
  first and last intervals of each axis in their four pairs, and the middle interval of
  both. It sets each against fresh runs of every side state of its pin and sense (the
  slowest of them), with the bound of 5 % or 2 ps, whichever is larger; a point past it
  fails the test. Since the view's delays are the NLDM library's, a miss there is the NLDM
  table's too. The cost is 72 processes and 360 transients a corner, 87 s for the three
  corners on 2 cores. A run of this change, 180 points a corner, none past:

  .. list-table::
     :header-rows: 1

     * - corner
       - worst point (share of the bound)
       - error there
       - median \|error\|
     * - ff_m40
       - nand2b_2 B rise, 2129 ps, 2.198 fF (0.47)
       - -4.05 %
       - 0.16 %
     * - tt_27
       - nand2b_2 B rise, 2129 ps, 2.198 fF (0.33)
       - -1.64 %
       - 0.11 %
     * - ss_125
       - nand2b_2 B rise, 2129 ps, 2.198 fF (0.27)
       - -1.35 %
       - 0.09 %

Mapping
-------

- **The seventh cell.** ABC needs an inverter to map (``abc -liberty`` stops with "cannot
  detect the invertor gate"), and none of the first six cells is one, so sg13g2_inv_1 is
  characterised like the others at every corner.
- **The test.** We map ``tests/cases/map_small.v`` (an adder and a comparator, 40 gates
  after ``synth``, no flip-flops) with ``abc -liberty`` onto each NLDM library and each
  linear view. Every gate must map to a cell of the library; Yosys's ``equiv_make``,
  ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert`` prove the netlist equal
  to the source, with the two designs' ports compared as well, since ``equiv_make`` matches
  signals by name; OpenSTA then times every output with no warning. On the libraries of
  this change each maps the 40 gates to 60 cells (a221oi_1 1, inv_1 23, nand2b_2 28,
  xnor2_1 8), and the slowest output at 10 fF and 96.6 ps takes 0.439, 0.637 and
  0.975 ns on the NLDM libraries of ff_m40, tt_27 and ss_125, and the same on the linear
  views (``tests/test_yosys_map.py``, a run of this change).

The model tree
--------------

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 26 26

   * - kind
     - intrinsic delay
     - resistance
     - capacitance
     - in a net read from SPEF
   * - OutPin
     - yes
     - drive resistance
     - \-
     - the driving pin; the root
   * - Buffer
     - yes
     - output resistance
     - internal, seen by the net above
     - a repeater arc's input pin (``repeater`` in ``cells.toml``) whose instance drives another net of the file
   * - PassTransistor
     - yes (may be 0)
     - series R
     - \- (non-isolating)
     - none; the reader makes none
   * - Wire
     - \-
     - R
     - C: all seen upstream, C/2 below R
     - each node, with R the resistor from its parent (0 at the driver's node) and C 0
   * - InPin
     - yes (may be 0)
     - \-
     - sink capacitance
     - each grounded capacitance, unnamed; each sink pin, named

- **Nets and Buffers.** An OutPin roots a net. A Buffer ends the net above it, where its
  internal capacitance is a sink capacitance, and it roots the net below it. Nets are
  joined through a Buffer by instance name, and only there. All arithmetic goes through a
  math backend, FloatMath or SymbolicMath, so one tree serves both floats and sympy.
- **Repeaters.** Only a repeater arc makes a Buffer: ``cells.toml`` names it (sg13g2_buf_8's
  A; sg13g2_ebufn_2's A where the design's Verilog ties TE_B to 0). Any other input pin
  ends its net as an InPin, even where its instance drives another net, so a design that
  loops through gates or flip-flops is read net by net. A repeater whose output drives no
  net of the file is an InPin too. A loop of repeaters is refused, naming its instances.
- **No recursion.** Every walk is iterative: downstream capacitance runs over the nodes in
  reverse pre-order, Elmore in one pre-order pass, and the reader's walk of a net on a
  queue. A chain of 10,000 nodes needs no deeper Python stack than a chain of ten.
- **Downstream capacitance.** ``propagate_downstream_capacitance`` returns the
  capacitance that a node's parent sees. Each node keeps, as ``downstream_cap``, the
  capacitance that its own R drives, and ``rc_delay`` = R x ``downstream_cap``. The root's
  downstream capacitance is the net's total C.
- **Elmore.** The stage Elmore of a sink is the sum of the intrinsic delays and
  ``rc_delay`` from its net's root to the sink. The wire Elmore is the same sum without
  the root's terms.
- **In ``cerise reduce``.** Sink pins load the tree with their ``rise_capacitance`` for a
  rising net and their ``fall_capacitance`` for a falling one. The root takes the driver
  model of the case's arc and edge at the reference slew. Where a driver file holds no
  model, the stage Elmore is left empty and the table says why.

Moments and the pi
------------------

- **Moments.** For each net, at each net edge, we take the first three moments of the
  driving-point admittance, Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., on the same tree as the
  Elmore delay. With node capacitances C_i, each node's wire Elmore T_i and, for each
  resistor k, S_k the sum of C_j T_j below it: y1 = sum C_i, y2 = -sum C_i T_i,
  y3 = sum C_i U_i, where U_i sums R_k S_k over the path to node i. A Wire puts half its C
  at each end; an InPin and a Buffer that ends the net put theirs on their parent's node.
  The driver's own resistance is left out: the moments are the net's. Four passes over
  the nodes, two up and two down; no recursion. Both backends run the same code.
- **The pi.** O'Brien and Savarino: C_far = y2^2 / y3, R = -y3^2 / y2^3,
  C_near = y1 - C_far. A net with no resistance, or with \|y2\| below 1e-30 s F (an RC
  product under 1 fs for 1 fF), is a lumped C: C_near = y1, R = 0, C_far = 0. The pi
  table says which nets were.
- **Wires at each corner.** Wire R and C are the technology LEF's at every corner. The
  kit gives no temperature coefficient of its metals, so at ss_125 a wire's R is its
  typical R, and the hot corner's wire delay is optimistic by that coefficient (design
  review, X2).
- **Pin capacitances.** The sinks' rise_capacitance load the rising net and their
  fall_capacitance the falling one, so each edge has a pi of its own. y1 holds the pins:
  OpenSTA counts a pi as the whole load and adds no Liberty pin capacitance to it.

Reduced formats
---------------

``cerise reduce`` writes, for every case and the routed fixture at every corner, in
``build/reduced/<corner>/``:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - file
     - what
   * - ``<case>.pi.csv``
     - each net and edge: y1, y2, y3, the pi, whether it is lumped, and the farthest sink
       with its wire Elmore
   * - ``<case>.spef``
     - one ``*R_NET`` a net: ``*DRIVER``, ``*CELL``, ``*C2_R1_C1`` (C2 at the driver, R1,
       C1 far), ``*LOADS`` with ``*RC <sink> <wire Elmore>``; the rising net's pi and Elmore.
       Units 1 PS, 1 FF, 1 OHM; ``PIN_CAP INPUT_ONLY``. Read with
       ``read_spef -pin_cap_included``
   * - ``<case>.tcl``
     - ``sta::set_pi_model_cmd`` and ``sta::set_elmore_cmd`` for each net, each edge its own
       pi and Elmore, for min and max, in SI units
   * - ``<case>.sdf``
     - ``INTERCONNECT`` from the driver pin to each sink pin: the wire Elmore, rise and
       fall, min:typ:max equal, ``TIMESCALE 1ps``

- **Why the Tcl.** OpenSTA's RSPF reader files the pi under the rising edge, max paths
  only. A falling arc, or a min path, then sees the sinks' pin capacitance alone: on repeated_a at tt_27 its
  driver's falling arc takes 65.25 ps on the SPEF against 134.46 ps with the Tcl pi
  (``scripts/probe_rspf_falling.py``, ``reports/probe_rspf_falling.txt``, at commit
  222998e). The probe's first runs set a 0.0966 ps input slew, since OpenSTA read the
  slew in the units that ``set_cmd_units`` had just set; it now gives 96.6 ps. OpenSTA's own ``set_pi_model`` sets both edges
  alike, so we call its per-edge form.
- **Ports.** ``*R_NET`` needs a driving cell, so a net driven by an input port has its pi
  in the Tcl only; the SPEF says so in a comment. On the SPEF path such a net carries its
  sinks' pin capacitance alone: the fixture's a[0] at tt_27, 9.686 fF against y1 =
  12.397 fF (OpenSTA run of the design review's row Q9).
- **The SDF way.** It annotates the wire delays only; the cells then see their sinks' pin
  capacitance, so a timing run loads the Tcl as well.
- **Names.** A name that the source SPEF escaped (an escaped Verilog identifier such as
  ``\blend_n[0]``) is written escaped again; a bus bit is not.
- ``tcl/load_case.tcl`` loads a design with its reduced parasitics one way: ``spef``,
  ``tcl`` or ``sdf``.

Reading SPEF
------------

The reader takes SPEF as an extractor writes it; the flow's OpenRCX output is the model.

- **Names.** ``*NAME_MAP`` is read, and every reported name is the design's, with SPEF's
  escapes removed (``a[0]``, not ``*12`` or ``a\[0\]``). Nodes are named ``net:N`` and
  ``instance:pin``, whatever the file's delimiter.
- **Ports.** ``*P`` entries are design ports. An input port drives its net as an ideal
  source (the stage Elmore is the wire Elmore, and the table says so); an output port is a
  load with no pin capacitance, also said. A bidirectional port is refused. ``*I`` entries
  keep the cell-pin view: O or B drives.
- **Coupling.** A ``*CAP`` line with two nodes is grounded at factor 1 on the node of this
  net, whichever is written first, as OpenSTA's ``read_spef`` does without
  ``-keep_capacitive_coupling``. A zero one is skipped. Every table of the net gives the
  grounded total.
- **Rules.** Every R and C is a finite number of zero or more; no resistor joins a node to
  itself; the resistors form a tree from the one driver; the declared total equals the sum
  of the net's capacitors, coupling included, within 0.1 %. A net that breaks a rule is
  refused with its name, cause and line, and reading goes on at the next net. A fault of
  the file itself (units, a line outside a net, a net declared twice) stops the read.
- **Unmodelled cells.** A net with a pin of a cell that has no driver file is listed with
  that cell and counted, and not reduced: no pin is given a zero capacitance.
- **Three-state outputs.** With the design's Verilog, an ebufn_2 Z whose TE_B is tied to 1
  is a load of its net, not a driver, and ebufn_2's A repeats where TE_B is tied to 0.
  Without the Verilog no pin is tied, and ``reduce --spef`` says so.
- **``reduce --spef``.** It writes every net it read, lists the refused and unmodelled ones,
  and exits 1 when a net was refused. Every corner is reduced before a table is written. A
  routed design does not say which input switches, so each net's driver is bounded by two
  arcs: the slowest and the fastest, by d0 + Rd C at the net's load and the reference slew.
  An arc from a tied pin takes no part; of equal ones, the first in the driver file is
  taken. The table gives the stage Elmore of both with their arcs. A repeater takes its own
  arc, an input port none.

Benchmark
~~~~~~~~~

``scripts/bench_spef.py`` reads a generated net of 10,001 nodes (a spine of
5,000 segments with a stub at each node, 50 sinks), builds its tree and
computes every sink's Elmore; it reduces the routed fixture whole; and it times
OpenSTA's ``read_spef`` of both files in the same run. One core, the best of five. The goal
for the generated net is under 0.5 s. Run at commit 2392222; output in
``reports/bench_spef.txt``.

.. list-table::
   :header-rows: 1

   * - file
     - Cerise (s)
     - OpenSTA ``read_spef`` (s)
   * - generated net, read, tree and every Elmore
     - 0.3509
     - 0.0828
   * - routed fixture, 80 nets, both edges reduced
     - 0.0907
     - 0.0081

Playback
--------

``cerise prove playback --corner C`` sets the reduced model of every case against the
same case at transistor level, sink by sink. It is signoff's bench ``playback``.

- **Runs.** Every case, both input edges and three input slews: 18.6 ps (the grid's
  first), 355 ps (off the grid, in the middle of 290 to 420 ps) and 2,000 ps (in the last interval).
  Times run from the driver input's 50 % crossing.
- **Reference (a).** One ngspice deck of the whole case (``spice/decks/net.sp``): every
  instance of the case's Verilog as the kit's subcircuit, tied as the Verilog ties it,
  every SPEF resistor and capacitor, port ``in`` driven by the straight ramp of the
  characterisation. Each sink's 50, 20 and 80 % crossings are measured, and each driving
  point (the driver's output, a repeater's output) at 23 levels from 1 to 99 %, which
  rebuild its waveform. A sink's output port carries 1 fF, the load of the pin
  capacitance deck. No model value enters this run. Each cell pin on a net meets it
  through a 0 V source whose current a charge node integrates, for the caps proof
  (section Capacitance proof); the charges are read at the stop time, so a run goes on
  to it, two steps past it.
- **Reduced model (b).** One linear deck for each net (``spice/decks/reduced.sp``): the
  driver as a Thevenin ramp behind a resistor, into the net's pi; each sink a unit-gain
  buffer into a single pole whose time constant is its wire Elmore. The pi and the Elmores
  are ``cerise reduce``'s, built with each sink's timing capacitance.
- **The Thevenin ramp.** For a trial load C the resistor is the local Rd, the slope of the
  table segment that holds C at the input slew; the ramp's own 20-80 % time is the table's
  transition at C; its start puts the 50 % crossing into a lumped C at the table's delay
  at C. C_eff is found by bisection on [max(C_near, the table's first load), y1], so that
  the charge the ramp delivers into the pi up to the driving point's 50 % crossing is
  C_eff vdd / 2 (the effective-capacitance method of Qian, Pullela and Pillage). A net
  with no sign change or no convergence fails by name.
- **Which ramp.** We first ran four ramps on every case, corner, edge and slew of the
  gated set (``scripts/probe_thevenin_variants.py``, ``reports/probe_thevenin_variants.txt``):
  the ramp's own 20-80 % time, or the output's into the lumped load, set to the table's
  transition at y1 or at C, R the delay's slope. Only the ramp's own time at C kept every
  sink inside the bound at every corner; the output's time has no solution on long_b at
  tt_27 and ss_125, where the table's transition is below ln 4 Rd C. The plan had the
  transition at y1 (design review R27); on our runs it missed at ff_m40. That choice was
  made on the set it is judged on (U3), so we chose again on slews the bench does not gate,
  29 and 1,000 ps (``scripts/probe_thevenin_heldout.py``,
  ``reports/probe_thevenin_heldout.txt``), between the ramp above and the one that meets
  both the table's delay and its transition into a lumped load (R the transition's slope
  over ln 4, the output's time matched): the first stays inside the bound at every corner
  (worst 0.961), the second misses on the repeated class (1.105 at tt_27). We kept the
  first. Its output into a lumped load is 18 % slower than the table's transition (listed
  miss ``brief:miss:thevenin_ramp_transition``), and a repeater's stage inherits that slew.
- **Two passes.** The first pass takes every sink's timing capacitance at the reference
  slew; the second takes each at the 20-80 % time that its pole gave in the first, and
  builds the pi again. A repeater's stage runs after the stage above it, its input slew
  and time the model's own at the repeater's input pin.
- **Error.** Per sink, (t50 of b - t50 of a) / t50 of a. The gated figure is the worst
  over all sinks of the corner of \|t50 of b - t50 of a\| / max(5 % of t50 of a, 2 ps),
  ``worst_normalised``, gated at 1 by the ``[[spec]]`` row ``playback``. The bench prints
  each group's worst and median \|error\|: a group is driver cell x arc x input edge x
  input slew x class of net, at one corner.
- **An arc that misses.** A driver arc is the case's first stage's cell, pin, sense,
  ``when`` and output edge. One whose worst sink, over every case, input edge and slew it
  drives at the corner, is past 1 is left out: its fits and tables leave the corner's driver
  file (a ``[[left_out]]`` entry takes their place with the worst sink), its edge leaves
  the linear view, and it is listed on signoff/pending in the playback block, one corner at a time, as
  ``brief:arc:CELL/PIN/SENSE[/WHEN]/playback_EDGE/CORNER`` with that sink's error. Its sinks
  leave the gated figure; a case left with no driven sink is printed as having no driver
  model, and a bench run on such a file skips that case and edge by name. With no sink
  left, no figure is made and the bench fails. A repeater's arc is judged through the
  cases whose first stage it is, not through the stage below a repeater. No arc has been
  left out at 07786e6.
- **Sink part and driver part.** The second pass also feeds the reference's own
  driving-point waveform, carried on to both rails, into the same poles. Its error is the
  sink part; the rest of the sink's error is the driver part.
- **Step.** The linear deck's step is at most the fastest of the ramp, the pi's time
  constants and the poles, taken as 10 ps at least, over 20: a 0.02 ps near-end pole of
  short_a had made a 2 ns run take millions of steps, and a 1 ps floor still cost a second
  a run. Against the 1 ps floor, every model t50 at tt_27 moved by 0.003 ps at most.
- **First pass in closed form.** The first pass only gives each sink the slew at which its
  timing capacitance is looked up, so it is not run in ngspice: the ramp through the pi's
  two poles and the sink's own is a sum of exponentials whose crossings Cerise finds
  directly (``thevenin.sink_slews``). It agrees with a run of the same deck to 0.1 %
  (``test_thevenin.py::test_one_point_pi_and_sinks_against_python``), and the gated
  figures did not move in their fourth digit.

Results of ``cerise prove playback`` at 5571716 (216 runs of a sink a corner: 36 sink pins,
both input edges, three slews; repeater inputs and tree_d's tied-off Z are sinks):

.. list-table::
   :header-rows: 1

   * - corner
     - worst_normalised
     - short
     - long
     - tree
     - repeated
   * - ff_m40
     - 0.979
     - 4.90 %
     - 3.45 %
     - 2.96 %
     - 3.85 %
   * - tt_27
     - 0.995
     - 1.92 %
     - 4.98 %
     - 2.34 %
     - 4.22 %
   * - ss_125
     - 0.736
     - 1.05 %
     - 3.18 %
     - 1.80 %
     - 3.68 %

The class columns give the worst \|error\| of the class. The worst sink, long_a's s0:B at
tt_27 (18.6 ps, input falling, +4.98 %), is a sink part of -3.70 % and a driver part of
+8.68 % that partly cancel; so is the same sink at the other corners. On short_a at ff_m40
and 2,000 ps (-4.90 %) the driver part is -4.77 %. The margin is thin at two corners, and
the repeated class carries the driving point's slow slew into the repeater's stage (design
review U2). At 07786e6, before the reference runs sensed their pins' charges and ran on to
the stop time, the same sink's reference was 158.494 ps and its figure 0.988; it is
158.438 ps now, against the same 166.323 ps of the model.

Elmore's pessimism
------------------

Per sink, (stage Elmore - t50 of a) / t50 of a: the stage Elmore is d0 + Rd y1 + the wire
Elmore, with the driver's whole-axis line at the stage's input slew and the second pass's
pi, summed over the stages of a repeated path. It is a table and a histogram, never a gate.
At 5571716 it runs from +0.7 to +94.0 % on the short and long classes (ss_125 long to
ff_m40 short), and from -16.7 to +11.4 % on trees and repeated paths. The short class's
+94 % is mostly the whole-axis line at a light load and a slow slew (R21), not the wire.

OpenSTA proof
-------------

``cerise prove sta --corner C`` times every case in OpenSTA and sets each whole path
against the same reference run (a) that playback makes. It is signoff's bench ``sta``.

- **Runs.** Every case, both input edges and playback's three input slews. The reference
  runs are playback's decks, so the cache serves them when playback has run. OpenSTA runs
  once for each case, corner and way (``tcl/dcalc.tcl``): ``build/lib/cerise_<corner>.lib``,
  the case's Verilog with its tie constants, ``link_design -no_black_boxes``, then (i) the
  reduced SPEF with ``read_spef -pin_cap_included`` or (ii) the reduced Tcl, a pi and an
  Elmore for each edge. For each slew it sets ``set_input_transition`` on ``in`` and
  updates timing before any property is read.
- **Arcs.** ``report_dcalc`` on each cell arc gives the delay and the arc's own driver
  waveform slew. ``report_edges`` on the same pins says which edge is enabled, and its delay
  must equal report_dcalc's to 0.002 ps; exactly one enabled edge and arc must carry the
  path, or the bench fails. OpenSTA 3.1.0's ``report_dcalc`` prints nothing for a wire
  edge, so a wire arc's delay is ``report_edges``' max delay.
- **Paths.** A path runs from ``in`` to one sink: the wire into the driver, the driver's
  arc, the net's wire arc to the sink, and through a repeater its arc and the next wire.
  The sum is set against the sink's t50 of (a) from the driver input's 50 %. On repeated_a
  the sum equals OpenSTA's own arrival in ``report_checks`` to 0.01 ps
  (``test_sta.py::test_the_summed_arcs_are_opensta_own_arrival_through_the_repeater``).
  OpenSTA still takes a held-off three-state output on a net (tree_d's s0:Z) as a driver and
  gives the net's sink pins a slew of 0, with the kit's Liberty as well, so a sink cell's
  own arc on such a net is fast. The paths here stop at the sink pins and do not show it.
- **Failures.** Any OpenSTA warning or error, an exit other than 0, a missing ``sta`` or
  a report line the bench does not read fails the bench. ``report_parasitic_annotation``
  may list only the input port and the outputs of sink cells, whose nets the case's SPEF
  does not hold. A case that needs a cell left out of the library is printed and passed
  over while the cell's ``cerise:liberty`` row stands on signoff/pending; otherwise the
  bench fails.
- **Figures.** Per path, (sum - t50 of a) / t50 of a. Three kinds: ``tcl`` (every path),
  ``spef_rising`` (SPEF paths whose every net rises) and ``spef_falling``. Each group
  (driver cell x arc x input edge x input slew x class of net) prints its worst and median
  \|error\| per kind. ``worst_pct_tcl`` and ``worst_pct_spef_rising`` are gated at 10 % by
  the ``[[spec]]`` rows ``sta_tcl`` and ``sta_spef_rising``. ``spef_falling`` is printed
  and not gated: OpenSTA's RSPF reader files the pi under the rising edge and max paths
  only, so a falling net on the SPEF path has no pi and no wire delay (design review R30).
- **SDF.** Each case's SDF, read with ``read_sdf`` at each corner: every INTERCONNECT is
  annotated once and its wire delay equals the written Elmore on both edges
  (``test_reduced.py::test_sdf_interconnect_reads_back``, a test with no bound).
- **Carried slews.** Per path, the slew that OpenSTA carries at each driver pin against
  the enabled arc's own; OpenSTA keeps the largest of all arcs at a pin, disabled ones
  included (design review R32). The bench counts the paths where the two are more than 1 %
  apart and prints the five furthest.

Results of ``cerise prove sta`` at 5571716 on the build characterised there (210 paths a
corner and way: 35 sink pins, both input edges, three slews):

.. list-table::
   :header-rows: 1

   * - corner
     - tcl worst
     - tcl median
     - spef_rising worst
     - spef_rising median
     - spef_falling worst
     - spef_falling median
     - carried slew apart
   * - ff_m40
     - 6.96 %
     - 0.87 %
     - 6.96 %
     - 1.05 %
     - 80.2 %
     - 25.1 %
     - 26 of 210
   * - tt_27
     - 6.35 %
     - 0.66 %
     - 6.35 %
     - 0.73 %
     - 81.7 %
     - 24.7 %
     - 25 of 210
   * - ss_125
     - 6.41 %
     - 0.65 %
     - 6.41 %
     - 0.65 %
     - 83.3 %
     - 24.7 %
     - 25 of 210

- Worst \|error\| of each class on the Tcl path: ff_m40 short 6.96, long 5.15, tree 5.53,
  repeated 6.13 %; tt_27 3.02, 4.63, 3.74, 6.35 %; ss_125 1.88, 4.05, 2.96, 6.41 %. The
  first figures, at 2c1c162 on the build of 6a64916 without tree_d, differ from these in
  the second decimal at most.
- Every worst path is fast. At ff_m40 it is short_a's s0:A at 2,000 ps, input falling
  (79.7 against 85.7 ps); at tt_27 and ss_125 it is a repeated case at 18.6 ps, where the
  repeater's stage adds its own error to the driver's.
- The SPEF's rising paths time as the Tcl's do: the pi is the same, and so are the delays.
  Its falling paths are 80 to 83 % fast at worst (repeated_d's repeater input, no wire
  delay and only the pin capacitances as the load).
- The furthest carried slew is long_c's xnor2_1 output: 663 ps carried against the enabled
  arc's 326 ps at tt_27 and 18.6 ps, and 1,017 against 501 ps at ss_125. It slows only the
  sink cell's own arc, which no path here times.

Capacitance proof
-----------------

``cerise prove caps --corner C`` sets the model's capacitances against the charges of the
transistor-level sinks in playback's reference runs (a). It is signoff's bench ``caps``.

- **Charges.** In run (a) each cell pin on a net meets it through a 0 V source; a
  behavioural current source copies the source's current into 1 pF behind 1 Gohm, so the
  node's voltage is the charge (1 V a pC; the leak loses 1e-5 of it in 10 ns). A node
  starts at its pin's current at rest times the leak, so each is read against its own
  value at t0, and the current at rest of the pin's first state leaves the charge; that of
  its second state stays in (Z: 0.21 nA at ss_125, 0.0006 fC over the window). Nodes of
  1 fF behind 1 Tohm had left tree_a's operating point unsolved.
- **Over the swing.** A sink pin's charge 3 ns after its own 50 % crossing, the window of
  the pin capacitance deck: a buffer of the pin's voltage drives a delay line of that
  length, and the charge is read when the line's far end crosses 50 %, so that the run
  still ends at its last measure. Read where the pin itself had settled (99.9 %), short_b's
  a221oi_1 B1 drew 3.42 to 3.66 fF by the input slew against a slew-free 3.60 fF in the pin
  capacitance deck: the sink cell's Miller charge was still to come, or had come. A net's
  charge is its driver's at the same time of its last sink.
- **To 50 %.** A sink pin's charge at its own 50 % crossing, over vdd / 2.
- **Classes and model values.** Sink pins by pin class: data, select, enable, and the
  three-state output of an sg13g2_ebufn_2 tied off (tree_d's s0:Z). Over the swing a pin
  is set against ``capacitance`` as the corner's Liberty prints it; to 50 % against its
  timing capacitance, from the driver file's table, at the 20-80 % time it saw in run (a).
  The Liberty's ``rise_capacitance`` and ``fall_capacitance``, the table at 96.6 ps, are
  not set against a sink at its own slew here (design review U7). A net's total over the swing is set against y1 over the swing:
  the pi that playback and ``cerise reduce`` build from the SPEF, with each sink pin at its
  full-swing capacitance of the net's edge (the driver file's ``rise_capacitance`` or
  ``fall_capacitance``), so that the tree and the moments are judged too. We first set it
  against the sum of ``capacitance``, the edges' mean: tree_d's net, with Z and TE_B
  falling, missed by 0.42 fF at ff_m40. That choice was made on the set it is judged on.
- **Each edge beside.** Against ``capacitance`` a pin's error is at least half the
  difference of its edges (ebufn_2 TE_B at ff_m40: 0.23 fF). The bench prints, not gated,
  each class's largest error against each edge's own full-swing capacitance.
- **Figures.** Error = model - measured, in fF. Each class prints its largest and median
  \|error\| over the swing and to 50 %; ``largest_ff``, over every pin and net of the
  corner, is gated at 0.3 fF by the ``[[spec]]`` row ``caps``. A class with no figure, a
  missing charge or a pin with no model value fails the bench.
- **Faults.** ``tests/faults/cap_wrong_state.patch`` ties every nand2b_2 sink's A_N to 1 in
  run (a): repeated_a's s1:B draws 4.00 fF against its 6.64 fF at tt_27, and the row
  fails on the value (2.64 fF). ``tests/faults/cap_liberty_plus.patch`` writes mux2_2's S
  into the Liberty 0.4 fF high, a model error just past the bound: the select class reads
  0.399 fF at tt_27 and the row fails.
- **One-point check.** short_b's sink swapped for a 4 fF capacitor in the same deck reads
  4 fF within 1 % over the swing and to 50 %, and the driver's charge the wire's and 4 fF
  (``test_caps.py::test_one_point_plain_capacitor_in_the_reference_deck``).

Results of ``cerise prove caps`` at c2988f2 on the build characterised there (largest / median
\|error\| in fF of each class, over the swing and to 50 % together; 14 cases, both input
edges, three slews):

.. list-table::
   :header-rows: 1

   * - corner
     - largest_ff
     - data
     - select
     - enable
     - three-state output
     - net total
   * - ff_m40
     - 0.228
     - 0.093 / 0.008
     - 0.058 / 0.006
     - 0.228 / 0.143
     - 0.158 / 0.136
     - 0.027 / 0.003
   * - tt_27
     - 0.177
     - 0.090 / 0.004
     - 0.034 / 0.006
     - 0.082 / 0.049
     - 0.177 / 0.129
     - 0.032 / 0.004
   * - ss_125
     - 0.176
     - 0.092 / 0.004
     - 0.025 / 0.007
     - 0.044 / 0.017
     - 0.176 / 0.119
     - 0.029 / 0.003

- The largest at each corner is the floor of Liberty's mean: tree_a's s4:TE_B rising at
  ff_m40 (6.814 against 6.585 fF), tree_d's s0:Z falling at tt_27 and ss_125 (4.688 against
  4.865 fF at tt_27). Against each edge's own full-swing capacitance no pin is off by more
  than 0.03 fF.
- At 5571716, with the deck's window ending 3 ns after the ramp and a current at the read
  time taken off, the figures were 0.229, 0.204 and 0.210 fF, and the net totals 0.085 to
  0.136 fF.

Histograms
----------

``cerise histograms`` (``make test`` runs it after signoff into ``build/histograms/``)
reads the playback tables of every corner and signoff's ``report.json``. It draws signed
errors per corner and per class of net, per class of arc (sense and the driver's output
edge), the sink and driver parts, Elmore's pessimism, and signoff's ``arcs`` items (table
against ngspice, delays and slews). Each PNG has a text table beside it; the per-sink table
names every sink. The committed copies are under ``reports/histograms/``, each naming its
run.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - folder
     - what
   * - ``lib/``
     - ``cerise_<corner>.lib``: the NLDM library of each corner
   * - ``drivers/``
     - ``<corner>/<cell>.toml``: the driver files. ``cerise_<corner>_linear.lib``: the
       linear view
   * - ``samples/``
     - ``cerise_tt_27_sg13g2_buf_8.lib``, which signoff compares with the committed sample
   * - ``results/``
     - ``<corner>/<cell>.json``: each cell's stored tables and capacitances, or its
       left-out error
   * - ``reduced/``
     - ``<corner>/<case>.elmore.csv``: wire and stage Elmore of every sink, both edges;
       ``.pi.csv``, ``.spef``, ``.tcl`` and ``.sdf`` of each (section Reduced formats); for
       ``reduce --spef``, the same of the file, and ``<stem>.nets.csv``
   * - ``prove/``
     - ``playback/<corner>.csv``: every sink's reference and model t50, error, sink and
       driver parts and Elmore (section Playback); ``sta/<corner>.csv``: every path's
       reference t50, OpenSTA's cell and wire sums, error and carried slews (section
       OpenSTA proof); ``caps/<corner>.csv``: every pin's and net's measured and model
       capacitance (section Capacitance proof); written by the benches, not staged
   * - ``histograms/``
     - the PNGs and text tables of ``cerise histograms``; not staged

- **Staging.** A run takes ``build/run.lock`` and copies these folders into a stage beside
  ``build/``, then writes its outputs there. At its end it writes its swap plan and moves
  every folder in together, with the pending list. It holds the lock until the swap is
  done. Before its runs, a run writes a trial file in ``build/`` and in each output folder;
  a folder that cannot be written (read-only or immutable) fails the run at once, in one
  line that names it. A move of the swap that fails, or a Ctrl-C during it, undoes the
  moves before it, so ``build/`` is left as it was. A second run fails at once. A swap cut
  short by a killed run is finished by the next command that takes the lock: a run, or a
  command that reads ``build/`` (``reduce --spef``, ``prove``, ``histograms``), which says
  so in one line. A command that reads ``build/`` while a run is swapping waits up to 10 s,
  and is then refused in one line.
- **Failures.** A run that fails exits 1 and names every failure; examples are a deck that
  ngspice rejects and a worker that dies. Nothing is swapped in.
- **Stored results.** Libraries and driver files are rebuilt from the stored results of
  every built cell, so ``--cell`` merges its cells into the rest. A stored result carries a
  sha256 over what made it: the characterisation's sources and decks, the kit's models,
  cell netlist, ``.spiceinit`` and OSDI files, and ngspice's version. A result made
  otherwise is refused, and so is one that does not fit its cell.
- **Misses.** A measured miss is no failure. The run leaves the item out, lists it with its
  measured error and exits 0:

  - an arc that misses is left out, with its ``when`` arcs (``brief:arc`` row);
  - a cell whose every arc misses is left out (``cerise:liberty:CELL/CORNER/present``);
  - a corner whose every cell misses has no library (``cerise:liberty:CORNER/present``).

  The rows go into a block of ``signoff/pending`` that each run rewrites whole. A run
  writes that block only for the project's ``build/``, or for a list named with
  ``--pending``. An error in the pending list names the list and the row's line
  in it. The driver file of a left-out cell holds its sink capacitances and its
  error.
