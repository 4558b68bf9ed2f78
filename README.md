# Cerise

Cerise characterises seven SG13G2 standard cells with ngspice, reduces RC nets to pi
models with fitted driver models, and proves both against ngspice and OpenSTA, per sink,
per corner and per class of arc. Every number in its models comes from its own ngspice
runs on the installed ihp-sg13g2 kit.

Two commands do all set-up:

    make run     # create .venv, install, characterise the cells built so far at all corners, reduce the cases
    make test    # the same, then the tests, `signoff run signoff/cerise.toml` (whose benches run the proofs),
                 # the histograms in build/histograms/, and the pending list

The cells built are those that `cerise/cells.toml` marks `built = true`: all seven, sg13g2_buf_8,
sg13g2_a221oi_1, sg13g2_mux2_2, sg13g2_xnor2_1, sg13g2_nand2b_2, sg13g2_ebufn_2, whose TE_B to Z arcs are
three_state_enable and three_state_disable groups (the disable delay is the driver's release), and
sg13g2_inv_1, so that Yosys's ABC can map. `make run` writes one NLDM Liberty per
corner (`build/lib/cerise_ff_m40.lib`, `build/lib/cerise_tt_27.lib`, `build/lib/cerise_ss_125.lib`),
a driver file per cell and corner (`build/drivers/<corner>/<cell>.toml`), the same drivers as a
table_lookup library whose delays are each slew's segments d0 + Rd C between adjacent table loads, the NLDM
delays at the table's points (`build/drivers/cerise_<corner>_linear.lib`, the linear view, which OpenSTA and
Yosys read like the NLDM library; it leaves out the three-state groups, the `when` arcs and every edge that a
driver file leaves out), each characterised cell's tables
(`build/results/<corner>/<cell>.json`), and a per-sink Elmore table per case and corner
(`build/reduced/<corner>/<case>.elmore.csv`), each net's moments and pi (`<case>.pi.csv`), the reduced
SPEF (`<case>.spef`, one `*R_NET` a net), the same pi and Elmore as OpenSTA Tcl for both edges (`<case>.tcl`)
and the wire Elmore as SDF (`<case>.sdf`), and the same of the routed fixture
(`build/reduced/<corner>/routed.elmore.csv`, `routed.nets.csv`). `python -m cerise.cli cases` regenerates the
committed cases in `tests/cases/` from `tests/cases/recipes.toml`.

`python -m cerise.cli reduce --spef FILE [--verilog FILE] [--net NET]` reduces an extractor's SPEF
at each corner into `build/reduced/<corner>/<stem>.elmore.csv` (every sink, both net edges, with the
stage Elmore of the driver's slowest and fastest arcs at the net's load) and `<stem>.nets.csv` (every net:
reduced, refused with its line and cause, or unmodelled with the cells that Cerise has not measured).
It exits 1 when a net was refused. An unmodelled net is listed and counted, and never given a zero
pin capacitance; it does not fail the command.

`prove kit` reads the pending list named with `--pending` (default `signoff/pending`).
`python -m cerise.cli prove playback --corner C` plays every case back at one corner: each case's
whole net at transistor level against the reduced pi with the fitted Thevenin driver, per sink, at
three input slews and both edges. It writes `build/prove/playback/<corner>.csv` and prints each
group's worst and median error and the gated `worst_normalised` (signoff's bench `playback`).
`python -m cerise.cli prove sta --corner C` times the same cases in OpenSTA on the corner's
Liberty, through the reduced Tcl and the reduced SPEF, and sets each whole path (driver input to
sink, through repeaters) against playback's transistor-level runs. It writes
`build/prove/sta/<corner>.csv` and prints each group's worst and median error and the gated
`worst_pct_tcl` and `worst_pct_spef_rising` (signoff's bench `sta`).
`python -m cerise.cli prove caps --corner C` sets each sink pin's capacitance over the swing and its
timing capacitance, and each net's total, against the charges that the transistor-level sinks draw in
playback's runs. It writes `build/prove/caps/<corner>.csv` and prints each class's largest and median
error and the gated `largest_ff` (signoff's bench `caps`).
`python -m cerise.cli histograms` draws the errors of those tables and of signoff's `arcs` items into
`build/histograms/` (PNG and text); the committed copies are in `reports/histograms/`.

A run writes all its outputs in a folder beside `build/` and swaps them in together at its end.
A run that fails (a deck that ngspice rejects, a worker that dies) names every failure, exits 1 and
leaves every output as it was. `--cell` merges the cells named into the existing libraries and
driver files. A measured miss is no failure: the cell is left out of that corner's library, the
run writes it with its measured error into the block of `signoff/pending` that it owns, and
exits 0. Every error of the project's own kinds is one line naming the file, cell or corner.

## What the project needs on the machine

- Python 3.11 or newer, with `venv`; `pip` installs numpy, sympy, liberty-parser, matplotlib, pytest and hypothesis into `.venv`.
- ngspice 45 with the OSDI device models of the kit.
- `setpriv` (util-linux), through which each ngspice run dies with the command that started it.
- The kit ihp-sg13g2 under `$PDK_ROOT`. Every ngspice run sets `PDK=ihp-sg13g2` itself.
- OpenSTA (`sta`) and Yosys, which `signoff` runs on the written Liberty.
- `signoff`, the sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
  on `signoff/pending`; `make test` accepts it, and no release is made while the list
  holds a row.

`.ci/run` installs `make` and `patch` from Debian where they are missing, checks for the
tools above, and calls `make test`. Every call of ngspice, OpenSTA or Yosys, in the product and in
the tests, has a bound far above the tool's own time; a run past it is ended and fails naming its
deck or command (the note *Method*, section Runs). `.venv` holds only the packages that Cerise imports;
Cerise runs from this folder as `.venv/bin/python -m cerise.cli COMMAND`, with the commands
`characterise`, `cases`, `reduce`, `prove kit`, `prove playback`, `prove sta`, `prove caps`, `histograms`, `pending` and `all` (progress on stderr).
`make test` prints the time of each stage (`stage NAME: N s, exit CODE`), and `.ci/run` the whole (`stage all: N s`).

## Layout

- `cerise/kit.py`: the kit's files and their readers (netlist ports, cell areas, the kit's Liberty of a
  corner); the corners, read from the locked `signoff/cerise.limits.toml`.
- `cerise/units.py`: the SI size of every unit that Cerise writes or reads.
- `cerise/cells.toml`: the seven cells, their Liberty functions, pin classes and sink states. Each cell's
  pins and output are its ports in the kit's netlist but VDD and VSS; a name that differs fails before any
  run, naming `cerise/cells.toml` and the cell.
- `cerise/spice/decks/*.sp`: ngspice deck templates; `delay_slew`, `enable`, `disable`, `pin_cap` and
  `timing_cap` characterise the cells, each delay deck running every slew and load of its arc, edge and
  side state in one process; `net` is a whole case at transistor level, `reduced` its reduced model.
- `cerise/spice/pool.py`: the job pool (worker threads, the longest job first, a bound on each run), run
  folders and the cache.
- `cerise/tools.py`: OpenSTA and Yosys runs, each with its environment and bound.
- `cerise/spice/measure.py`: reading `name = value` figures; delay, slew, charge over swing.
- `cerise/characterise.py`, `cerise/liberty.py`: side states, tables, pin capacitances, Liberty.
- `cerise/tech.py`: per-layer wire R and C and via R from the kit's technology LEF.
- `cerise/model/`: `math.py` (FloatMath, SymbolicMath), `tree.py` (OutPin, Buffer,
  PassTransistor, Wire, InPin; downstream capacitance; Elmore per sink) and `moments.py` (y1, y2, y3;
  the O'Brien and Savarino pi).
- `cerise/formats/spef.py`: read SPEF as an extractor writes it (`*NAME_MAP`, ports, coupling grounded), each bad
  net refused by name, cause and line; write `*D_NET`; nets as trees of the five kinds, joined only at repeaters.
- `cerise/formats/verilog.py`: a flat structural netlist; the ties that decide where a repeater repeats.
- `cerise/formats/sdf.py`, `cerise/formats/sta_tcl.py`: INTERCONNECT delays; the pi and Elmore as OpenSTA Tcl.
- `tcl/load_case.tcl`: loads a design with its reduced SPEF, Tcl or SDF in OpenSTA.
- `cerise/cases.py`, `tests/cases/`: recipes and the generated SPEF and Verilog cases.
- `cerise/drivers.py`: d(C) = d0 + Rd C on the NLDM load axis, float and sympy, and per load segment; a
  corner's driver files and its linear library.
- `cerise/reduce.py`: the per-sink Elmore tables of the cases, and of any SPEF file (`reduce --spef`).
- `cerise/outputs.py`: the staged outputs of a run, swapped in together; each cell's stored tables.
- `cerise/prove/kit.py`: bench `kit` (`python -m cerise.cli prove kit --corner tt_27`), the driver models
  against the kit's shipped Liberty, read with liberty-parser.
- `cerise/prove/playback.py`: bench `playback`; `cerise/prove/reference.py`, the transistor-level run of a
  case; `cerise/prove/thevenin.py`, the Thevenin ramp, C_eff and the reduced deck;
  `cerise/prove/histograms.py`, the error histograms and tables.
- `cerise/prove/sta.py` and `tcl/dcalc.tcl`: bench `sta`, OpenSTA's arcs summed along each whole path.
- `cerise/prove/caps.py`: bench `caps`, the capacitances against the transistor-level charges.
- `cerise/pending.py`: the rules of `signoff/pending` (`python -m cerise.cli pending`), and the block of
  left-out cells that a run writes.
- `tests/faults/*.patch`: planted faults, each a deliberate test bug that signoff plants in a copy.
- `tests/decks/`: the decks that only tests run (a step into an RC tree).
- `tests/fixtures/routed/`: a routed SPEF and its Verilog from the machine's OpenROAD flow, with what made them.
- `tests/test_sta_states.py`, `tests/test_yosys_map.py`: OpenSTA times every tied state of every built cell;
  Yosys maps `tests/cases/map_small.v` with every library written.
- `scripts/probe_*.py`: one-off probes whose output is in `reports/`; `scripts/bench_spef.py`: the SPEF
  reader's benchmark against OpenSTA's `read_spef` (`reports/bench_spef.txt`).
- `signoff/`: `cerise.limits.toml` (locked), `cerise.toml`, `pending`.
- `samples/`: one committed Liberty sample, compared with the rebuilt one by signoff.
- `doc/method.rst`: the method: decks, thresholds, side states, pin and timing capacitances, fits, the model tree,
  the reduced formats, playback, Elmore's pessimism, histograms, outputs.
- `doc/design_review.rst`: every design-review finding, its failing case and severity, its fix, and the test or run that covers it.
- `doc/sta_states.rst`: the tied-state test, and the slew OpenSTA takes from a disabled arc.
- `reports/runs.md`: the runs and their figures; `reports/repairs.md`: the probes of bad input and failed runs.

## Method, in short

Each input edge is a straight ramp, and each side state of a pin is sampled before the slow
ones are tabled in full; pin capacitance is charge over swing in each input's sink state. The
note *Method* in `doc/` gives the decks, thresholds, side states, pin capacitances, fits,
model tree and outputs, with every figure that a check needs.

The cache lives in `build/cache`; a hit starts no ngspice. `CERISE_WORKERS` sets the
number of workers, each running one ngspice at a time (default: the cores this process may use).
`characterise` prints, per corner, its ngspice processes, transients, wall and CPU seconds. One Ctrl-C
ends a command with one line and exit code 130, its ngspice runs killed and its outputs as they were.
