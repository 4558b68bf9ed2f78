# Repairs of outputs and inputs: probes before and after

Each probe was run on the code of 72c5a97 ("before") and on the repaired code ("after"), on
copies of the project and of a full build (the output probes: scratch scripts that wrap
`cerise.cli.main` with one injected fault, 2 workers). Each now has a test that fails on the
code before; the test files are named in the last column.

## Outputs

| probe | before | after | test |
|---|---|---|---|
| `characterise --cell sg13g2_buf_8 --corner tt_27` on a full build | exit 0; tt_27 library holds buf_8 alone; nand2b_2's driver file has 0 arcs | exit 0; 5 cells; nand2b_2's 4 arcs kept | test_outputs |
| `reduce` after it | exit 0; 32 tt_27 rows with a blank stage column | exit 0; none blank | test_outputs |
| a deck that ngspice rejects (xnor2_1 at ss_125) | exit 1; ss_125 library rewritten with 4 cells | exit 1; every failure named; no output replaced | test_outputs |
| a worker killed (nand2b_2 at tt_27) | BrokenProcessPool traceback | exit 1; "the worker process died", named; no output replaced | test_outputs, test_pool |
| a measured miss (mux2_2 at ss_125) | exit 1; no pending row | exit 0; mux2_2 left out at ss_125 with its row and measured error | test_outputs |
| `--cell sg13g2_ebufn_2` | exit 0; tt_27 library holds ebufn_2 alone, without three-state arcs | exit 2: not built yet | test_outputs |
| `--cell` named twice | characterised twice; library of one cell | characterised once; 5 cells | test_outputs |
| `prove kit` with a built cell's driver file cut to no arcs | skipped: a221oi_1 cut, worst median 16.61 to 12.89 % | exit 2, naming the file | test_inputs |
| `prove kit --corner nocorner`, `reduce --corner nocorner` | KeyError traceback; "no driver file" | exit 2; the three corners listed | test_inputs |

## Inputs

| probe | before | after | test |
|---|---|---|---|
| SPEF value `abc`, `-0.001`, `nan`, `inf` (R or C, or a net's total) | traceback, or read as given | one line: file, line, net | test_spef |
| SPEF `*C_UNIT 0`, `*T_UNIT -1`, a second unit line | read (every C zero), or first kept | one line: file, line | test_spef |
| `*D_NET` total 0.103 % off its caps (either way) | read | refused; 0.097 % still read | test_spef |
| duplicate net; no `*END`; `*D_NET n1` or `n1 abc` | one kept; net dropped, exit 0 | refused by file, line and net | test_spef |
| pin direction `X` | read | refused | test_spef |
| loop, no driver, two drivers, stray node, net behind an unreached buffer | messages without the file | file and line of the net | test_spef |
| limits file with `tt_27` twice | second wins: tt_27 library at 1.08 V | refused, naming tt_27 | test_kit |
| limits vdd `"1.2"`, `true`, `0`, `-1.2`, `nan`; temp `"hot"` | read, or a ValueError traceback | refused | test_kit |
| cells.toml max_capacitance `"2.4pF"` or `-0.3` | ValueError traceback; or decks that fail | refused, naming the cell | test_states |
| the kit's Liberty: text, short or missing row, NaN, falling index | traceback, or NaN kept (a group's median moved 16.61 to 16.74 %) | refused: file, cell and table | test_inputs |
| cache entry binary, of the wrong shape, missing a figure or point | UnicodeDecodeError, or used as the result | dropped; the job runs again | test_pool |
| ngspice version memo | trusted from path, size and mtime; a garbled memo raised | asked of the binary once a pool; no memo read | test_pool |
| `.meas` window past tstop (`integ`) | 0.0, returned and cached | failed run, naming the measure | test_pool |

## Mutants that lived

Each mutant was applied to a scratch copy; the new test fails on it and passes on the code.

| module, mutant | test that now fails on it |
|---|---|
| drivers.fit_symbolic and fit_float: the rms with a swapped sign | test_drivers: test_rms_error_of_a_sweep_with_known_misses |
| tech.Tech.wire: length limit moved to 1 um | test_tech: test_wire_length_just_inside_and_just_past_zero |
| cases.read_recipes: `or` to `and` | test_cases: test_duplicate_or_empty_case_name_alone_fails |
| spef.build_trees: the unreached-buffer error | test_spef: test_net_driven_only_by_an_unreached_buffer_fails |
| drivers.fit: AGREE / max, or 2e-9 | test_drivers: test_agree_just_inside_and_just_past |
| characterise.sample_points: a point off its corner | test_states: test_sample_points_are_the_corners_and_the_reference |
