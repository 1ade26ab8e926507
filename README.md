# udgrid-hvadders

A 3.3 V standard-cell library for IHP SG13G2, built only from the kit's thick-oxide transistors (`sg13_hv_nmos`, `sg13_hv_pmos`) on a row template of our own. Its centre is a hybrid full adder, made of a 10-transistor XOR-XNOR cell (XX2) and an 18-transistor adder (FA18). So far INV_1, TAP, XX2, FA18, the tie cell TIE, the 18-transistor half adder HA_1 and the drivers INV_4 and BUF_4 exist. Cells are written as symbolic sources, drawn by our Rust tool `udgrid` and judged by `signoff`.

## Building and checking

```sh
make          # builds every view: build/gds/*.gds, build/lef/*.lef and build/lef/site.lef
make block    # the routed block rca4 in build/block/rca4/: netlist, ODB, DEF, SPEF, merged GDS and limit check
make check    # cargo test, the characterisation, the block and the flow tests, then signoff run signoff/hvadders.toml on what was just built
```

`make check` also draws the router's own test cells from `tests/cases` and runs signoff's drc, lvs and lef checks on them with `signoff/router_cases.toml` (`make cases`). It also has OpenROAD read every committed LEF (`make lef-read`), because signoff's lef check accepted a LEF that OpenROAD's reader refuses (see `signoff/pending`). While working on cells, `make drc lvs` runs `signoff run signoff/hvadders.toml --only drc,abutment,lvs` once for both targets. signoff reads the committed LEFs in `lef/`, and its rebuilt check compares them with `build/lef/`, so after a change to a cell run `make views`, which copies the built LEFs over the committed ones, and commit them with the change.

`make check` also runs the testbench of the block's Verilog over all 512 input vectors with Icarus (`make block-sim`) and builds the block before `signoff run`, whose routed check judges it. It runs the flow tests as well (`make block-test`, `tests/block_flow_test.sh`), each case in its own folder under `build/block_tests/`: the small block `parity3`, 14.40 um wide, and a copy moved by one site and one row must route to a GDS with no TritonRoute violation and Metal4 straps on the tracks, and four floorplans off the row or track grids must stop with the grid check's message before the floorplan is made. Two more cases must be stopped by the block's capacitance limit check, which `make block` runs with OpenSTA at typ and slow on the routed block and its SPEF: one with a load past INV_1's limit, one with a truncated Liberty file. `doc/block.rst` describes the block, its flow and its platform files in `block/platform/`. `make block-png` redraws `doc/rca4.png` from the block's GDS.

`signoff` is a tool that the project needs and does not contain. It comes with the machine, at `/usr/local/bin/signoff`, and the project never edits it. It runs the kit's KLayout deck for DRC, Magic for extraction, Netgen for LVS, and ngspice with Icarus Verilog for the logic check. Its report is `build/signoff/hvadders/report.json`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, with the reason.

CI runs `.ci/run`, which installs make, git and python3 with apt, stops if cargo, signoff, ngspice, magic, netgen, klayout, openroad, sta, yosys, iverilog, vvp or the `ihp-sg13g2` kit under `PDK_ROOT` is missing, or if `$PYTHON_EXE` (else `python3`) cannot import KLayout's Python module, runs `make check`, which builds the block before `signoff run`, and prints `signoff/pending`.

## State

The library has INV_1, INV_4, BUF_4, TAP, TIE, XX2, HA_1 and FA18. On an 8-core machine (2026-12-21), the whole `signoff run signoff/hvadders.toml` in `.ci/run`, held to six cores and in a second run to two, passed drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, lock, routed and faults on all eight cells and the block `rca4` at typ and slow (run B34 of `doc/block.rst`). It ended `SIGNOFF OPEN`, because three of the project's own rows are listed misses. `carry8_low` and `carry8_high` hold a chain of eight FA18 carries with no restoring cell, which FA18's rule of at most four carries between restoring cells forbids, and they stand on `signoff/pending` with their figures beside the restored chain's rows, which are met. `liberty_centres_fa18` is the third (below). `signoff/pending` also lists cells, benches, faults and cases of the plan that are not built or not met yet under the project's own `plan:` keys, so no release is cut. In the block, BUF_4 drives SUB's four XX2 B pins and the first carry in, INV_4 drives the CO port behind the INV_1 that restores the last carry, and each sum reaches its port through two INV_1, the first of which restores it. `make block` checks every net against its driver's `max_capacitance` with OpenSTA at typ and slow on the routed block and its SPEF.

The carry chain benches are `rca4_carry`, which holds the four carries of the block to the swing limits and starts from node sets at its first vector, `rca4_sta`, which fails when OpenSTA, with the derates that FA18's Liberty states, times the block's carry faster than the simulated chain, and `carry8`, the chain of eight, plain and restored after the fourth adder. `xx2_path` holds three XX2 in series to the swing limits, which sets XX2's stated unrestored depth of three. `max_cap` holds every output's `max_capacitance` to the library's rule. `inc_carry` holds the block's increment lane (four HA_1 with the first B on TIE's HI) to the swing limits, and `inc_block` and `inc_block_max` hold the same lane in the whole routed block, every input port behind an INV_1 and every net with its routed wire from `benches/rca4_wire.toml`, with 10 fF on every output and with every sum at HA_1 S's `max_capacitance`. `add_block` holds the adder's carries, sums and CO in the same whole block over every one-input change that ripples through all four carries, both ways. `make block-wire`, part of `make check`, fails when that wire file differs from the route just made. `tie_powerup` holds TIE's outputs after power-up. `lib_centres` has OpenSTA read one timing group of each cell at the centre of every table cell with `report_dcalc` and compares it with ngspice there, within 5 % or 2 ps. INV_1, INV_4, BUF_4, XX2 and HA_1 meet it. The row of FA18 is a listed miss, because in one state module 3 lets CO follow A through a transmission gate until the select lines turn, so the 50 % delay of that edge jumps between two loads. `doc/cells.rst` describes the cells, their sizing, their benches and the characterisation.

`make lib` extracts INV_1, TIE, XX2, HA_1, FA18, INV_4 and BUF_4 with `signoff extract` and characterises them with `udgrid char` at typ and slow, two processes with one ngspice session each, into `build/lib/` and `build/verilog/`. Each output's tables end at its `max_capacitance`, which `cells/max_capacitance.toml` gives. That file is written by `python3 benches/max_cap.py --study` from the library's rule: at the slow corner, the output's worst arc, driven by the tables' smallest input slew, reaches the tables' largest input slew (2.5 ns) at that load. The `max_cap` bench checks the rule on the committed Liberty in signoff's spec check. `make views` copies the built Liberty and Verilog, with the LEFs, over the committed `lib/` and `verilog/`, and signoff's rebuilt check compares the two.

The Liberty and Verilog writers of `udgrid char` (`src/char/liberty.rs`, `src/char/verilog.rs`) are tested in `cargo test` on hand-made models of INV_1, XX2 and TAP. Those tests also write the views to a temporary folder and run `tests/liberty_read.sh` on them, which has OpenSTA and Yosys read each Liberty file and Icarus and Yosys each Verilog model, and fails on any warning, so `cargo test` needs `sta`, `yosys`, `iverilog` and `vvp`. The same script can be run on built views, for example `bash tests/liberty_read.sh lib/typ/*.lib verilog/*.v`.

The bench scripts under `benches/` (`swing.py`, `sequence.py`, the deck writers `swing_deck.py`, `rca4_carry_deck.py`, `carry_chain_deck.py`, `xx2_path_deck.py` and `inc_block_deck.py`, the vector writer `ripple_vectors.py`, the wire reader `rca4_wire.py`, `sizing.py` and the cells' sizing and energy-check scripts, `xor3t_hand.py`, `char_hand.py`, the centre check `lib_centres.py` and the grid study `grid_study.py`) use the Python 3 standard library only, and their tests in `tests/benches/` run in `make test`. The carry bench's start cases copy the project's tracked files to `build/carry_start/`, resize one PMOS of XX2 there, draw the cells with `target/release/udgrid` and run `signoff sim` on `rca4_carry` at typ, so `make test` builds udgrid first and needs signoff and git. `benches/ha1_sizing.py` likewise draws and extracts each size of HA_1 in a copy of the project under `build/ha1_sizing/`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | symbolic sources (`.sym`), schematics kept apart from the layout (`.spice`), Verilog models (`.v`), Liberty comments (`.notes`) and the outputs' `max_capacitance.toml` |
| `rules/hv.toml` | the row template, each value with the kit rule it was read from |
| `src/` | the `udgrid` tool (symbolic reader, placer, router, GDS and LEF writers in `src/layout/`, the characterisation model and the Liberty and Verilog writers in `src/char/`) |
| `tests/` | Rust tests, with their symbolic inputs in `tests/cases/`; the bench scripts' tests in `tests/benches/`; planted faults in `tests/faults/`; the flow tests `block_flow_test.sh` with their floorplans in `tests/block/` |
| `benches/` | ngspice decks that signoff runs as benches (`xor3t.sp`, `xx2_swing.sp`, `fa18_swing.sp`, `ha1_swing.sp`, `rca4_carry.sp`, `carry8.sp`, `xx2_path.sp`, `tie_powerup.sp`, `inc_carry.sp`, `inc_block.sp`, `inc_block_max.sp`, `add_block.sp`), the command benches `rca4_sta.py`, `lib_centres.py` and `max_cap.py`, their scripts, the drivers' comparison with the kit `kit_drivers.py`, and the CI budget script (`make budget`) |
| `lef/` | committed LEFs, generated by `udgrid lef` and `udgrid site` |
| `lib/`, `verilog/` | committed Liberty at typ and slow and Verilog models with path delays, generated by `udgrid char` |
| `block/` | the block `rca4` (`rca4/`: structural Verilog, testbench, floorplan in `config.mk`), the small block `parity3` of the flow tests (`parity3/`), the platform files (`platform/`) and the flow scripts (`flow/`) |
| `signoff/` | `hvadders.toml`, the locked specification `hvadders.limits.toml`, and `pending` |
| `doc/` | `template.rst` (the row template), `symbolic.rst` (the `.sym` format), `cells.rst` (XX2, FA18, TIE, HA_1, INV_4, BUF_4, their benches and the characterisation), `block.rst` (the block `rca4`, with `rca4.png`), `design_review.rst`, `results.rst` |
| `.ci/run` | the CI entry point |

GDS, extracted netlists, the block's ODB and DEF, and logs stay in `build/` and are never committed.

## Tool versions

These are the versions on the machine where the figures in `doc/` were made.

| tool | version | used for |
|---|---|---|
| cargo, rustc | 1.95.0 | building and testing `udgrid` |
| signoff | 1.6c | every check |
| KLayout | 0.30.8 | the kit's DRC deck, run by signoff |
| KLayout Python module | 0.30.12 | merging the block's GDS and drawing its picture, run by `$PYTHON_EXE` |
| Magic | 8.3.629 | extraction, run by signoff |
| Netgen | 1.5.321 | LVS, run by signoff |
| ngspice | 45 | signoff's logic and arcs checks, `udgrid char` and the benches |
| Icarus Verilog | 13.0 | signoff's logic check, reading the written Verilog models in `cargo test` |
| OpenSTA | 3.1.0 | reading the written Liberty files in `cargo test`, and timing the block's carry in the `rca4_sta` bench |
| Yosys | 0.69+post | reading the written Liberty files and Verilog models in `cargo test`, the netlist of the block `rca4` |
| OpenROAD | 26Q2 | reading every committed LEF in `make check`, placing, routing and extracting the block `rca4`, and its capacitance limit check |
| IHP SG13G2 kit | open-source PDK, latest changelog entry "Unreleased, 2024-10-14" | models, decks, layer properties, technology LEF |

The SG13G2 layout rules are cited at Rev. 0.4. The kit's own list of tool versions names older releases (ngspice 43, KLayout 0.30.3, Magic 8.3.589) than those above.

| crate | version | used for |
|---|---|---|
| gds21 | 0.2.0 | writing and reading GDS |
| lef21 | 0.2.0 | writing LEF |
| toml | 0.5.11 | reading `rules/hv.toml` |
| chrono | 0.4.46 | fixed GDS dates, so that a rebuild gives the same file |
