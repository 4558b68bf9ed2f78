# Runs and their figures

Each figure names the run that made it. All runs were on 2026-12-19, on a machine with the
kit ihp-sg13g2 0.3.0 and ngspice 45. "2 cores" means the run was held to two cores with
`taskset -c 0,1`, as CI has.

## `.ci/run` on a clean clone, empty HOME, 2 cores (commit 54c71ef)

- Whole run: 1,616 s wall (26.9 min) of the specification's 60 min.
- `cerise all`, cold cache: 2,799 ngspice runs, 33,012 transients, for sg13g2_buf_8,
  sg13g2_a221oi_1, sg13g2_mux2_2, sg13g2_xnor2_1 and sg13g2_nand2b_2 at ff_m40, tt_27 and
  ss_125, with the sink capacitances of all six cells.
- pytest: 115 passed, 1 xfailed (the listed miss `brief:miss:ebufn_a_cap_te_b`).
- `signoff run signoff/cerise.toml`: SIGNOFF OPEN; open only `liberty` for sg13g2_ebufn_2,
  which stands on `signoff/pending`; `arcs` 915 of 915; `reference` 3 of 3; spec
  `kit_drivers` passed; faults 5 of 5 caught.

## Cold and warm characterisation (commit 54c71ef, 6 workers)

- `rm -rf build; CERISE_WORKERS=6 python -m cerise.cli all`: 534.9 s wall, 2,741 s of CPU;
  2,799 ngspice runs, 33,012 transients.
- The same command again (warm): 0 ngspice runs, 2,799 cache hits; 13.2 s wall for
  `characterise` alone at commit 1879cfe, most of it the sympy fits.

## signoff figures (commit 1879cfe, local run of `signoff run signoff/cerise.toml`)

- kit_median_error_ff_m40_plain_pct = 3.782, tt_27 = 3.4927, ss_125 = 3.0062 (limit 25), each
  the median of 26,572 entries.
- spec.kit_drivers = 16.611 % (limit 25): worst group sg13g2_a221oi_1 C1 to Y rising.
- arcs 915 of 915; faults 5 of 5 caught.

## Repairs of outputs and inputs (2026-12-20)

- Baseline: a cold `make run` of commit 8f2cde7 (the code of 72c5a97 with cells.toml's
  `built` key), 6 workers shared with other work: 2,799 ngspice runs, 33,012 transients.
- The repaired code, cold, into a build folder of its own (`cerise all --build ... --workers
  6`): ff_m40 in a first attempt at 0379382, whose stored-result check refused a221oi_1's
  one-edge `when` arcs (mended in 889c3d8); the second attempt, at 889c3d8, took 947 s wall
  for 22,011 transients (930 cache hits, ff_m40's).
- Compared with `cmp`: 61 of 61 files identical (three libraries, the sample, 18 driver files,
  three linear libraries, 36 Elmore tables).
- `signoff run signoff/cerise.toml` on the baseline build with the code of 72c5a97: SIGNOFF OPEN
  (open only sg13g2_ebufn_2's `liberty` rows); arcs 915 of 915; reference 3 of 3 with
  kit_median_error ff_m40 3.7820 %, tt_27 3.4927 %, ss_125 3.0062 %; spec kit_drivers
  16.6115 %; faults 5 of 5.
- Probes of bad input and interrupted runs, each before (72c5a97) and after: `reports/repairs.md`.

## Tied states on both edges, and the team's style (2026-12-20)

- Every state tabled for one input edge is now tabled for both: 9 `when` arcs of a221oi_1
  a corner gain their rising tables, 1,638 transients a corner; a cold `cerise all` is
  3,150 ngspice runs and 37,926 transients. Every default arc and every other `when` arc is
  unchanged (tt_27 compared group by group, 30 of 39 identical, the 9 differ only by their
  added rise tables).
- The style pass (module headers, units in one module, the ramp time passed into the decks)
  left the outputs as they were: two cold builds of the code before and after it, 61 of 61
  files identical under `cmp`.
- `tests/test_sta_states.py`: 34 states and 68 output edges at each corner, every one with
  a path; on the libraries before the change, 9 of 68 at each corner had none.
- `.ci/run` on a clean clone, empty HOME, all 8 cores (commit 3511899): 1,424 s wall;
  characterise 1,127 s, pytest 113 s (349 passed, 8 xfailed: the listed misses), signoff
  152 s. SIGNOFF OPEN, open only sg13g2_ebufn_2's `liberty` rows; arcs 1,023 of 1,023;
  reference 3 of 3 with kit_median_error ff_m40 3.7082 %, tt_27 3.3485 %, ss_125 2.8510 %
  (the 9 added rise tables a corner enter the medians); spec kit_drivers 16.6115 %, as
  before; faults 5 of 5.

- The delay deck sets each load with `alter` of its capacitor in place of `alterparam` and
  `reset`: three jobs run both ways (nand2b_2 at tt_27 and 96.6 ps, a221oi_1 at ss_125 and
  2507.4 ps, mux2_2 at ff_m40 and 18.6 ps, 14 loads each, one core) printed identical figures
  in 0.91, 2.43 and 2.54 s against 1.21, 2.92 and 3.25 s. A 2-core `.ci/run` of 3511899 had
  spent 546 s on a221oi_1 at ff_m40 alone when it was stopped for this change.

## A router's SPEF (2026-12-20)

- The routed fixture: `tests/fixtures/routed/make_fixture.sh` on the flow's ihp-sg13g2
  platform, 2 cores, 100 s wall. 80 nets, 79 with couplings; 708 coupling `*CAP` lines, 450
  of them 0; 30 ports (14 in, 16 out); 66 cells of the five built kinds, 30 of them buf_8
  port buffers of the flow. Read at 2392222: 80 of 80 nets, none refused, none unmodelled;
  each net's caps with coupling grounded are within 4.3e-6 of its declared total (OpenRCX
  writes six digits).
- `reduce` at 2392222 on that commit's cold build (`characterise --workers 4`, 3,150 ngspice
  runs, 37,926 transients): 36 case tables and the fixture's at three corners, each corner
  80 nets read, 0 refused, 0 unmodelled, 290 sink rows.
- `scripts/bench_spef.py` at 2392222, one core: `reports/bench_spef.txt`. A first run of the
  same code on an idle machine gave 0.2460 s for the generated net; the committed one, with
  other work on the machine, 0.3509 s.

## Moments, the pi and the reduced formats (2026-12-20)

One net of each class at each corner, rising net (`build/reduced/<corner>/<case>.pi.csv` of `cerise
reduce` at ed1f7fc, on the build characterised at 2392222). The wire R and C come from the technology
LEF and are the same at every corner; only the sink pin capacitances change.

| class | case, net | corner | y1 (fF) | y2 (fF ps) | y3 (fF ps^2) | C_near (fF) | R (ohm) | C_far (fF) | farthest sink | wire Elmore (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| short | short_a n0 | ff_m40 | 8.89813 | -3.20746 | 1.21989 | 0.464726 | 45.0978 | 8.4334 | s0:A | 0.416466 |
| short | short_a n0 | tt_27 | 8.53513 | -2.91244 | 1.04945 | 0.452517 | 44.5813 | 8.08261 | s0:A | 0.396275 |
| short | short_a n0 | ss_125 | 8.20916 | -2.66 | 0.910798 | 0.44058 | 44.0756 | 7.76858 | s0:A | 0.378143 |
| long | long_a n0 | ff_m40 | 131.779 | -9355.57 | 796986 | 21.9563 | 775.693 | 109.822 | s0:B | 106.205 |
| long | long_a n0 | tt_27 | 131.371 | -9269.33 | 784794 | 21.8897 | 773.332 | 109.482 | s0:B | 105.582 |
| long | long_a n0 | ss_125 | 130.995 | -9190.07 | 773654 | 21.8281 | 771.147 | 109.167 | s0:B | 105.006 |
| tree | tree_a n0 | ff_m40 | 96.3527 | -1131.9 | 13985.1 | 4.74032 | 134.866 | 91.6124 | s5:A | 14.3008 |
| tree | tree_a n0 | tt_27 | 93.7202 | -1068.15 | 12807.7 | 4.63754 | 134.6 | 89.0827 | s5:A | 13.8791 |
| tree | tree_a n0 | ss_125 | 91.3067 | -1011.35 | 11788.5 | 4.54212 | 134.343 | 86.7646 | s5:A | 13.4918 |
| repeated | repeated_a n1 | ff_m40 | 46.4809 | -257.169 | 1528.39 | 3.20919 | 137.344 | 43.2717 | s1:B | 7.1781 |
| repeated | repeated_a n1 | tt_27 | 45.7107 | -246.857 | 1432.11 | 3.1593 | 136.338 | 42.5514 | s1:B | 7.01504 |
| repeated | repeated_a n1 | ss_125 | 45.0084 | -237.646 | 1348 | 3.1124 | 135.39 | 41.896 | s1:B | 6.86579 |
| routed | routed net12 | tt_27 | 25.2321 | -47.3047 | 97.2138 | 2.21337 | 89.2775 | 23.0187 | u_hit:B2 | 2.56247 |

- No net of the cases or the fixture at any corner is a lumped C.
- OpenSTA on the reduced files (`tests/test_reduced.py` at ed1f7fc): every SPEF, Tcl and SDF of the
  8 cases without an sg13g2_ebufn_2 sink and of the fixture, at three corners, read with no Warning or
  Error; the load at each cell-driven net's driver equals y1 within 1 % on the SPEF path (rising) and the
  Tcl path (both edges); the SDF's annotated wire delay of each net's farthest sink equals the written
  Elmore. The four cases with an ebufn_2 sink do not link (listed miss `brief:miss:sta_reads_ebufn_cases`).
- The falling arc on the SPEF path against the Tcl path: `reports/probe_rspf_falling.txt`. Rising arcs
  agree to 0.0003 ps; falling arcs are 0.8 % (short_b) to 76.8 % (long_b) faster on the SPEF, whose
  falling load is the sinks' pin capacitance alone (listed miss `brief:miss:rspf_falling_arc`).

## sg13g2_ebufn_2 and the three-state arcs (2026-12-20)

- `signoff run signoff/cerise.toml` on this change's build (all six cells, three corners):
  SIGNOFF PASS; lock 3, logic 18, liberty 66, arcs 1,069, reference 3, spec 1, rebuilt 1 and
  faults 8 items, all passed; goals not applicable. The libraries leave out sg13g2_ebufn_2's
  disable group at every corner and its enable group at tt_27, each on the pending list with
  its figures (Method, section Three-state arcs).
- sg13g2_ebufn_2's worst `arcs` items of each arc and table (signoff's report.json of that run,
  against the nearer end of the ngspice range that signoff gives):

| arc | table | worst | item | table (ps) | ngspice (ps) |
|---|---|---|---|---|---|
| A to Z, combinational | delay | -0.55 % | `ss_125/delay/A-Z/rise/between` | 346.25 | 348.16 |
| A to Z, combinational | slew | -0.41 % | `ss_125/slew/A-Z/rise/between` | 72.67 | 72.97 |
| TE_B to Z, three_state_enable | delay | +3.28 % | `ff_m40/delay/TE_B-Z/fall/between` | 134.86 | 130.58 |
| TE_B to Z, three_state_enable | slew | -3.81 % | `ff_m40/slew/TE_B-Z/fall/between` | 41.43 | 43.07 |

- The disable group's pull resistor: `reports/probe_disable_pull.txt`, and each run's own
  check at the reference slew and 102.8 fF (the pending list's rows).
- The delay and enable decks' step bound is now 10 ps at every slew (it was also slew / 20,
  Method, section Decks). The 1,370 runs of the five slews under 200 ps ran again in 364 s on
  6 cores; the committed sample's tables moved by at most 0.16 % (0.23 ps). signoff on that
  build: SIGNOFF PASS, the same counts as above; kit_median_error ff_m40 3.6758 %, tt_27
  3.2931 %, ss_125 2.8278 %; spec kit_drivers 16.6113 %; the worst ebufn_2 items as in the
  table.

## Playback and timing capacitances (2026-12-20)

- `cerise prove playback` at 07786e6 on the build characterised at 3935263 (timing capacitances
  at 5 and 10 ps, and the grid's slews; every case's tied driver state tabled in full), 2 workers:
  worst_normalised ff_m40 0.9793, tt_27 0.9879, ss_125 0.7352 (Method, section Playback, for the
  classes). Five worst sinks over the three corners:

| corner | case, sink | input | model (ps) | transistor (ps) | error | sink part | driver part |
|---|---|---|---|---|---|---|---|
| tt_27 | long_a s0:B | fall, 18.6 ps | 166.323 | 158.494 | +4.940 % | -3.726 % | +8.666 % |
| ff_m40 | short_a s0:A | fall, 2000 ps | 81.475 | 85.670 | -4.897 % | -0.128 % | -4.768 % |
| tt_27 | repeated_a s0:A | fall, 355 ps | 332.913 | 319.469 | +4.208 % | -0.023 % | +4.232 % |
| ff_m40 | repeated_b s1:A | rise, 18.6 ps | 101.749 | 105.825 | -3.852 % | -0.086 % | -3.766 % |
| ss_125 | repeated_a s0:A | fall, 2000 ps | 899.298 | 867.410 | +3.676 % | -0.005 % | +3.681 % |

- Elmore's pessimism at 07786e6: short +1.5 to +94.0 %, long +0.7 to +26.6 %, tree -12.6 to
  +11.4 %, repeated -16.7 to +8.4 % (the three corners together).
- The ramp: `reports/probe_thevenin_variants.txt` (four ramps, gated slews, at 3935263) and
  `reports/probe_thevenin_heldout.txt` (two ramps, 29 and 1000 ps, at 07786e6).
- The lump of `lumped_far_end` under playback: `reports/probe_lumped_far_end_playback.txt`.
- OpenSTA's load under a pi against the Liberty's pin capacitance:
  `reports/probe_pin_cap_sta.txt` (on the build of 3935263).
- Playback's own time, tt_27, warm cache, 2 cores: 47 s at 3935263, 4.4 s once the crossing
  searches ran in floats (222998e), with the same figures. Its second pass at tt_27 with the
  reference runs cached: 105 s with the reduced deck's step bound from 1 ps poles up, 8 s from
  10 ps up (089d577), every model t50 within 0.003 ps.
- `.ci/run` on a clean clone, empty HOME, 2 cores, at 269ba6d: green (SIGNOFF PASS, 9 faults
  caught), but 4,085 s, past the specification's 60 minutes: characterise 2,428 s, pytest 195 s
  (1,284 passed, 12 xfailed), signoff 1,398 s (spec 477 s, faults 919 s, of which 11 minutes were
  the lump under playback rebuilding every case and running the bench afresh at three corners).
  The lump is now planted against playback's test of long_a, playback's first pass runs in closed
  form, and its decks step from 10 ps poles up.
- `.ci/run` on a clean clone, empty HOME, 2 cores, at 0805c87: 3,342 s (55.7 min) of the
  specification's 60: setup 49 s, characterise 2,730 s (2,240 s at 52a6956), pytest 172 s (1,297
  passed, 13 xfailed), signoff 379 s (SIGNOFF PASS: liberty 66, logic 18, arcs 1,024, reference 3,
  spec 2, rebuilt 1, faults 9; spec 101 s, faults 261 s), histograms 8 s. The histograms under
  `reports/histograms/` were this run's until df15a69.
- A second `.ci/run` at 089d577 was stopped in signoff: other runs of ours shared the machine and
  its characterise took 2,840 s, so its time says nothing of the bound.
- Every cell at every corner in a thread of its own, sharing the pool, was tried and dropped: a cold
  characterise of tt_27 on 2 cores had not finished sg13g2_a221oi_1 after 810 s, where the CI run
  beside it, one cell after another, took 876 s for the whole corner; we saw no clear gain.

## The OpenSTA proof (2026-12-20)

- `cerise prove sta` at 2c1c162 on the build characterised at 6a64916, warm cache (playback's
  reference runs), 2 workers: 5.3 s at ff_m40, 4.6 s at tt_27, 4.7 s at ss_125. Gated figures:
  worst_pct_tcl and worst_pct_spef_rising ff_m40 6.96 %, tt_27 6.35 %, ss_125 6.42 %; medians and
  the ungated spef_falling in Method, section OpenSTA proof. Ten worst Tcl paths at tt_27:

| case, sink | input | OpenSTA (ps) | transistor (ps) | error |
|---|---|---|---|---|
| repeated_b s0:S | rise, 18.6 ps | 137.341 | 146.656 | -6.352 % |
| repeated_b s1:A | rise, 18.6 ps | 137.520 | 146.843 | -6.349 % |
| repeated_a s1:B | fall, 18.6 ps | 172.587 | 183.703 | -6.051 % |
| repeated_a s0:A | fall, 18.6 ps | 171.946 | 183.014 | -6.048 % |
| long_a s0:B | rise, 18.6 ps | 150.921 | 158.260 | -4.638 % |
| repeated_b s1:A | fall, 18.6 ps | 150.713 | 157.039 | -4.029 % |
| repeated_b s0:S | fall, 18.6 ps | 150.541 | 156.854 | -4.025 % |
| repeated_c s1:B | rise, 18.6 ps | 198.787 | 206.849 | -3.897 % |
| repeated_c s0:A | rise, 18.6 ps | 198.587 | 206.633 | -3.894 % |
| tree_b s2:B2 | fall, 2000 ps | 298.153 | 309.730 | -3.738 % |

- The worst at ff_m40: short_a s0:A, input falling at 2,000 ps, 79.705 against 85.670 ps
  (-6.962 %); at ss_125: repeated_a s0:A, input falling at 18.6 ps, 261.736 against 279.695 ps
  (-6.421 %).

## The caps proof (2026-12-20)

- `cerise prove caps` at 5571716 on the build characterised there (pin capacitances each edge from
  rest, without the static current), 6 workers: largest_ff ff_m40 0.229, tt_27 0.204, ss_125 0.210
  fF (Method, section Capacitance proof, for each class). Its reference runs, cold, took 55 to 68 s
  a corner on 2 workers, and 23 s on 6; warm, 2.6 s.
- Before the pin capacitance deck ran each edge from rest (the deck of 6a64916, fall after rise):
  tt_27 three-state output 0.389 fF (tree_d's s0:Z falling, 4.477 against 4.865 fF), enable 0.166
  fF, net total 0.610 fF against the edges' mean; the net total against each edge's y1 was then
  0.417 fF at ff_m40 before, 0.085 after.
- The planted fault `cap_wrong_state` on a scratch copy at tt_27: largest_ff_data_full 2.637 fF
  (repeated_a s1:B, 6.638 against 4.002 fF).
- `cerise prove playback` and `cerise prove sta` at 5571716: worst_normalised 0.979, 0.995, 0.736;
  worst_pct_tcl 6.96, 6.35, 6.41 % (ff_m40, tt_27, ss_125). The tt_27 figure was 0.988 at 07786e6:
  long_a's s0:B reference moved from 158.494 to 158.438 ps once the run sensed its pins' charges and
  ran on to the stop time, the model staying at 166.323 ps.
- pytest at 5571716 on 4 cores: 1,396 passed, 13 xfailed, 231 s.
- After the review (design review C1 to C7), `cerise prove caps` at c2988f2, 4 workers on a cold
  reference: largest_ff ff_m40 0.228, tt_27 0.177, ss_125 0.176 fF; net totals 0.027 to 0.032 fF;
  against each edge's own capacitance no pin past 0.03 fF. Its reference runs stop at their last
  measure again: 22.5 to 25.3 s a corner on 4 workers, against 55 to 68 s on 2 workers when they ran
  on to the stop time. Playback (0.979, 0.995, 0.736) and the OpenSTA figures (6.96, 6.35, 6.41 %)
  did not move in their third digit. pytest at c2988f2 on 4 cores: 1,395 passed, 13 xfailed, 239 s.
- `.ci/run` on a clean clone, empty HOME, 2 cores, at e94feec (reference runs that went on to the stop
  time, no fault cap_liberty_plus): green (SIGNOFF PASS: liberty 66, logic 18, arcs 1,024, reference 3,
  spec 5, rebuilt 1, faults 10), but 3,776 s, past the specification's 60 minutes: characterise 2,836 s
  (our own runs shared the machine), pytest 202 s (1,396 passed, 13 xfailed), signoff 671 s (spec 256
  s, faults 412 s). Since then the reference runs stop at their last measure (c2988f2), the timing
  capacitance runs end with the ramp (pin capacitance runs of every corner: 3.0 min on 2 cores against
  about 9), and the senses test runs on a 2 x 2 grid of short runs (36 s to 13 s; signoff's fault
  senses_merged runs it too).
- `.ci/run` on a clean clone, empty HOME, 2 cores, at df15a69, the machine otherwise idle: 3,431 s (57.2
  min) of the specification's 60: setup 59 s, characterise 2,492 s, reduce 5 s, pytest 219 s (1,396
  passed, 13 xfailed), signoff 645 s (SIGNOFF PASS: liberty 66, logic 18, arcs 1,024, reference 3, spec 5,
  rebuilt 1, faults 11; spec 242 s beside logic and arcs, faults 399 s), histograms 9 s. The histograms
  under `reports/histograms/` are this run's (14 cases, tree_d among them).
- `.ci/run` on a clean clone, empty HOME, 2 cores, at e1e0ea7 (the same decks; code read again), the
  machine otherwise idle: 3,228 s (53.8 min): setup 37 s, characterise 2,400 s, reduce 5 s, pytest 195 s,
  signoff 578 s (SIGNOFF PASS; spec 214 s, faults 11 of 11 in 359 s), histograms 10 s.

## Packed characterisation (2026-12-21)

- Before and after: a cold `make run` of 3941645 (one process a slew, 4 workers) and a cold
  `characterise` of the packed code of 76c4459 (3 workers), both on this machine with other work
  beside them. Compared with `cmp`: every library, linear library, driver file and the sample, 43 files
  and results, identical; the packed run adds the driver files of sg13g2_inv_1, not built then. The
  result files differ only in what made them.
- Processes: 3,150 a cold characterisation before (the CI log of 3941645), 476 after (160, 158 and 158
  a corner at 76c4459).
- `.ci/run` on a clean clone, empty HOME, 2 cores, at d5c8b2a: the cold characterisation took 1,670 s
  (ff_m40 558.0 s wall and 1,104.1 s CPU, tt_27 519.7 s and 1,030.9 s, ss_125 590.4 s and 1,173.0 s;
  14,079, 13,687 and 14,077 transients) against the budget of 1,800 s. The same run's pytest failed on two
  tests that the next commits mend (a test of an unknown cell that named sg13g2_inv_1, now in cells.toml,
  and two tolerances without `abs`), so its whole time is not a figure.
- Where the time goes: the floor is the transients themselves. `scripts/bench_packing.py` at 3bd0e39
  (`reports/bench_packing.txt`): sg13g2_nand2b_2 at tt_27, 8 packed processes of 760 transients took
  39.5 s of ngspice CPU against 34.0 s of ngspice's own analysis time with each transient in a
  process of its own, a ratio of 1.16; the CI's 0.078 s of CPU a transient is near the 0.09 s of the
  plan's floor.
- With sg13g2_inv_1 built (the code of bcd92ab, 4 workers): 444 processes and 41,636 transients a
  characterisation with 46 cache hits (pin capacitance runs of a run before it); a warm one 490 cache
  hits and no ngspice.
- signoff with the code and build of bcd92ab (4 cores): SIGNOFF PASS; liberty 75, logic 21, arcs
  1,048 (sg13g2_inv_1 at three corners among them), reference 3, spec 5, rebuilt 1, faults 11 of 11.

## `.ci/run` after issues 20 and 21 (2026-12-21)

- At 99a1747, clean clone, empty HOME, 2 cores, with another CI on the other six cores the whole time:
  green, 2,810 s (46.8 min): setup 48 s, characterise 1,868 s (ff_m40 512.0 s, tt_27 575.5 s, ss_125
  777.7 s wall; 42,007 transients in 490 processes, sg13g2_inv_1 among the cells), reduce 4 s, pytest
  295 s (1,511 passed, 7 xfailed), signoff 581 s (SIGNOFF PASS: liberty 75, logic 21, arcs 1,048,
  reference 3, spec 5, rebuilt 1, faults 11 of 11 in 373 s), histograms 11 s. The characterisation's CPU
  a transient rose with the other run beside it (ss_125 1,474.7 s of CPU against 1,173.0 s at d5c8b2a),
  so this run's times are not the budget's figure.
- At 7d30660, clean clone, empty HOME, 6 cores: green, 1,325 s; characterise 690 s, pytest 290 s (1,511
  passed, 7 xfailed), signoff 274 s (SIGNOFF PASS, faults 11 of 11). The histograms under
  `reports/histograms/` are this run's; the playback figures are those of df15a69 to the digit.

- At 444eb02, clean clone, empty HOME, 2 cores, the machine otherwise idle: green, 2,912 s (48.5 min)
  of the plan's 50 and the specification's 60: setup 56 s, characterise 1,941 s (ff_m40 565.7 s,
  tt_27 625.3 s, ss_125 747.2 s wall; 1,118.4, 1,237.9 and 1,482.9 s of CPU), reduce 4 s, pytest 313 s
  (1,511 passed, 7 xfailed), signoff 587 s (SIGNOFF PASS; faults 11 of 11 in 349 s), histograms 9 s.
- The plan's budget of 1,800 s for the cold characterisation was met at d5c8b2a (1,670 s) and missed at
  444eb02 (1,941 s), with the same decks and 0.3 % more transients (sg13g2_inv_1): the CPU a transient
  went from 0.078 to 0.092 s between the two runs on this machine (ss_125 from 0.083 to 0.105 s). The
  time is the transients' own: 1.16 times their solve time in ngspice's own count (the benchmark above),
  the rest being 490 process starts and the timing capacitance decks' resets. Left to take: the side-state
  sample points that the full tables run again (five of a tabled state's 182 or 196 a table), whose
  figures would then come from another process's state, which no test holds yet.
- At 913c677 (the linear view as the driver files' segments, and its test at unseen points), clean clone,
  empty HOME, 2 cores, the machine otherwise idle: green, 2,670 s (44.5 min): setup 37 s, characterise
  1,790 s (ff_m40 542.5 s, tt_27 556.6 s, ss_125 688.5 s wall; 1,076.3, 1,099.4 and 1,366.6 s of CPU),
  reduce 3 s, pytest 336 s (1,517 passed, 7 xfailed), signoff 496 s (SIGNOFF PASS; faults 11 of 11 in
  317 s), histograms 7 s.

## Probes

`reports/probe_*.txt`, each with its script under `scripts/` named in its first line.
