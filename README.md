# cleat-deck

cleat-deck is a dense standard-cell library for IHP SG13G2 and the library decks that prove it.
The cells are seven Metal1 tracks (2.94 um) tall on the kit's 0.48 um site, against the nine
tracks (3.78 um) of the kit's own sg13g2_stdcell, so a drive-1 inverter takes 4.23 um² where the
kit's takes 5.44 um². Every cell is drawn from a text stick diagram (`cells/CELL.stick`) by our own
compiler, which takes each width, spacing and enclosure from the kit's rule values and each
number that two cells must share from the template, `tmpl/dense.toml`. The schematics are written
apart from the layouts, as Hdl21 modules in `schematics/`, so LVS compares two independent
descriptions.

## Cells

| cell | function | sites | area (um²) |
| --- | --- | --- | --- |
| `cleat_inv_1`, `_2`, `_4`, `_8` | Y = !A | 3, 4, 6, 10 | 4.23, 5.64, 8.47, 14.11 |
| `cleat_buf_2`, `_4` | X = A | 5, 8 | 7.06, 11.29 |
| `cleat_clkbuf_2` | X = A, rise and fall balanced | 6 | 8.47 |
| `cleat_clkfilt_2` | X = CLK, a SET filter on the clock | 21 | 29.64 |
| `cleat_tie` | HI = 1, LO = 0 | 4 | 5.64 |
| `cleat_tap` | well and substrate ties | 2 | 2.82 |
| `cleat_fill_1`, `_2`, `_4` | none | 1, 2, 4 | 1.41, 2.82, 5.64 |

The inverters' fingers share their drains from drive 2 up, and each drive's input capacitance and
delay into four of its own inputs follow `cleat_inv_1`'s (`tests/test_ladder.py`). Both stages of
`cleat_buf_2` use 0.87 of the drive-1 widths, so that its input stays lighter than `cleat_buf_4`'s,
and its output is that much weaker than a true drive 2. The clock
cells `cleat_clkbuf_8` and `cleat_clkinv_2` are not drawn yet (`signoff/pending`).

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the library from source: virtual environments, netlists in `build/netlists/`, `build/lib.gds`, one GDS per cell in `build/gds/`, LEF in `build/lef/`, the extracted netlists in `build/extracted/`, Liberty at each corner in `build/liberty/`, Verilog models in `build/verilog/`, and the routed block in `build/block/` |
| `make check` | everything `make` does, then the tests (pytest), `cleat drc` and `cleat lvs` on a one-cell GDS, `cleat qa` on the library and on the kit's sg13g2_stdcell, `signoff run signoff/cleat.toml` and `cleat pulse-check`; it prints how long each step took and the pending list, and fails when QA on our library, signoff or the pulse check fails |

`make views` copies the fresh LEF, netlists, Liberty and Verilog into the committed `lef/`,
`netlists/`, `liberty/` and `verilog/`, which signoff's `rebuilt` check compares with the ones just
built. The compiler alone is `cleat build cells --template tmpl/dense.toml -o build/lib.gds`; doc/stick.rst
describes the stick language, and doc/clkfilt.rst the SET filter clock buffer `cleat_clkfilt_2`.
`cleat char` characterises the extracted cells with ngspice at the specification's three corners,
one single-threaded run per worker on every core, and prints how many runs it made and how long
they took. `cleat views build/liberty/cleat_dense_tt.lib` writes the Verilog models. The
characterisation is described in doc/characterisation.rst.
`cleat glitch NETLIST --corner C` finds the SET filter's window by bisection at one corner
(doc/glitch.rst); signoff's `glitch` bench and `cleat char` call the same search, and
`cleat pulse-check build/signoff/cleat`, the step after signoff in `make check`, compares the
filter's `min_pulse_width` in Liberty with what signoff's bench printed.
`block/protect_filter.tcl` sets dont_touch on the filter's instances in any OpenROAD flow.
`cleat drc FILE.gds` judges any GDS of library cells: it splits the file under `build/drc/`,
runs `signoff run ... --only drc,abutment` on the split cells (the kit's DRC and abutment), then
runs the library deck `decks/library.drc`, prints its findings per rule and cell, and exits
non-zero when either left something. `make bench-deck` times the deck against the kit's DRC.
doc/library_rules.rst gives the rules, their cases and a worked finding.
`cleat lvs FILE.gds --schem DIR` does the same for LVS. It needs `DIR/CELL.spice` for every cell
that signoff compares (the tap too, when it comes from `build/gds`), splits the file under
`build/lvs/`, runs `signoff run ... --only lvs` on the split cells (Magic and Netgen against those
schematics), then runs the pairing deck `decks/pairing.lvs`. It prints the deck's findings, the
pair (A and B) of each cell that holds a filter's keeper-held node and the cells that hold none,
and exits non-zero when signoff's lvs did not pass or a finding is left. `make lvs-one-cell` runs
it on the built filter against `build/netlists`, and `make bench-pairing` times the deck against
signoff's lvs. doc/pairing.rst gives the pairing rules, their cases and a worked finding.
`cleat qa build/lib.gds` checks the library's views against each other and the routing grid:
every cell in GDS, LEF, Liberty at each corner and Verilog, macros of whole sites, signal pins
that take a Via1 on a track crossing, rails and NWell shared by every cell, drive families whose
input capacitance rises and delay falls, and, for our library, agreement with the template. It
runs `decks/qa.drc` on the GDS and exits non-zero when any finding is left; `make qa` runs it on
the built library. `make qa-kit` runs its generic rules on the kit's sg13g2_stdcell with
`--study`, which records the findings in `build/qa/kit_findings.txt` rather than failing on them,
and signoff compares that file with the committed `doc/kit_findings.txt`. doc/qa.rst gives the
rules, their cases and the kit's findings.
`make block` places and routes `block/cleat_block.v` with the OpenROAD flow scripts on a platform
that `cleat platform` makes at run time outside the repository. It fails when the routed block
lacks any row cell, and prints the block's instance count and flow time. doc/block.rst describes
the block and its platform.

## What the project needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off; only SIGNOFF PASS is signed off |
| KLayout, Magic, Netgen, ngspice | called by signoff for the kit's DRC, extraction, LVS and simulation; ngspice also runs our characterisation |
| OpenROAD, OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys | the routed block; the flow's own `make lvs` is not used |
| Python 3.11 with `venv` | the `cleat` package (klayout and liberty-parser from PyPI, with pytest and pytest-xdist for the tests, which run one worker a core) and, in a second environment, hdl21 and ihp-hdl21 |
| the IHP SG13G2 PDK under `$PDK_ROOT` | rule values, layer map, device models |

We never run the kit's DRC or LVS scripts ourselves: signoff runs the kit's KLayout DRC deck and
matches each cell with Magic and Netgen. Note that every signoff run empties its report folder
(`build/signoff/cleat/`), so the tests never call it.

## Sign-off status

`signoff/pending` lists what is not met yet, one row each, and `make check` prints it. The
specification's part of the configuration, `signoff/cleat.limits.toml`, and the ceiling of the
pending list are locked, and `signoff lock` compares them with the shared copies. No release is
cut while the pending list holds a row.

## Layout

| folder | contents |
| --- | --- |
| `cells/` | stick diagrams, one per cell |
| `block/` | the routed block: structural netlist, SDC, flow configuration and its Tcl hooks |
| `cleat/` | template and rule loaders, stick parser, compiler (plan, packing, drawing, net check), LEF writer, characteriser, the function check at every crossing of the corners' supplies and temperatures, the SET filter's glitch search and pulse check, Liberty and Verilog writers, the block's platform and usage check, the deck drivers, the QA rules on LEF, Liberty and Verilog, the `cleat` command |
| `decks/` | the library deck, the pairing deck and the QA deck, KLayout Ruby scripts that `cleat drc`, `cleat lvs` and `cleat qa` run in batch |
| `char/` | each cell's output functions, drive and role, for the characteriser |
| `benches/` | signoff's own benches (the clock cells' rise and fall balance), the SET filter's stage and heavy-load decks and the second simulation of its window |
| `schematics/` | Hdl21 schematics and their netlister |
| `tmpl/` | the dense template |
| `lef/`, `netlists/`, `liberty/`, `verilog/` | committed views, each first line naming its generator |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `doc/` | the template's budget, the stick language, the SET filter and its window, the library rules, the pairing rules, the QA rules and the kit's QA findings, the characterisation, the routed block and the design review table |
| `tests/` | pytest cases, with their own inputs in `tests/cases/` (the decks' cases in `tests/cases/library/`, `tests/cases/pairing/` and `tests/cases/qa/`) and planted faults in `tests/faults/` |
| `scripts/` | the step timer of `make check`, `block_probe.sh`, which routes the block in a patched copy, `bench_deck.py` and `bench_pairing.py`, the decks' benchmarks, the filter's sizing study, `glitch_sweep.py`, which plots the filter's response against pulse width, and the OpenROAD probe of `protect_filter.tcl` |
