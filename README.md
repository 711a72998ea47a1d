# POLSH

POLSH is a library of level-shifter and isolation cells for the IHP SG13G2 process. Every cell is generated from source. A hand-written SPICE schematic in `cells/` gives the devices and their sizes, a Python layout module in `src/polsh/layouts/` places the kit's SG13_dev PCells on our row template and wires them, and the package writes the LEF abstract from the finished layout. The package's characteriser simulates the netlist that `signoff extract` writes and makes a Liberty file for each corner in `lib/`, and a Verilog model of each cell in `verilog/` is written from the typical Liberty. The direction and use of each port, and the cell's LEF class, are declared once in `src/polsh/ports.py`, and a new cell must have its entry there before it can be built. The kit's DRC and LVS and the rest of the sign-off are judged by `signoff`.

The cells built so far are listed below. The plan's other cells, views and benches are rows of `signoff/pending`.

| cell | function | supplies | size (um) |
|---|---|---|---|
| TAP | substrate tie | VDD, VSS | 1.44 by 6.72 |
| LSUP_X1 | X = A, 1.2 V to 3.3 V, cross-coupled with keepers | VDD, VDDH, VSS | 13.92 by 6.72 |
| ISOLO_X1 | X = A & !ISO, holds X low while ISO is high | VDD, VSS | 4.80 by 6.72 |

The row template is described in `doc/template.rst`, the sizing of LSUP_X1 in `doc/lsup_x1_study.rst`, the characterisation and the timing views in `doc/characterisation.rst`, the routed block in `doc/routed_block.rst`, the measured figures and the comparison with the kit's cells in `doc/datasheet.rst`, and the design review in `doc/design_review.rst`.

## Commands

Two commands do everything, and each sets up its own Python environment on a fresh machine.

| command | what it does |
|---|---|
| `make signoff` | builds every cell's layout and LEF into `build/`, checks pin access, extracts the netlists, characterises the cells, writes the Verilog models and routes the block, then runs `signoff run signoff/polsh.toml` |
| `make test` | builds the layouts and extracts their netlists, which some tests simulate, then runs the package's tests with pytest |

`make setup` alone makes the virtual environment `.venv` from the machine's Python 3.12 with uv, from the pinned `requirements.lock`, and then installs ihp-gdsfactory 2.0.1 without its dependencies. `make cells` rebuilds the layouts and LEFs only. `make extract` runs `signoff extract`, `make liberty` (`python -m polsh characterise`) writes `build/lib/polsh_typ.lib`, `polsh_slow.lib` and `polsh_fast.lib` and prints how long it took, and `make verilog` writes `build/verilog/CELL.v` from the typical one. `make block` writes the routed block's netlist from the cell list, places and routes it with OpenROAD-flow-scripts in `build/block/`, and writes the block's floorplan report, which fails if a strap leaves its reserved track, a row goes more than 28 um without a TAP, or a kit cell is in the block. `make pin-access` places every row cell at each offset of the platform's Metal2 tracks and fails if a signal pin cannot be reached at one of them (see `doc/template.rst`). `.venv/bin/python -m polsh views` copies the built LEF, Liberty and Verilog files over the committed ones in `lef/`, `lib/` and `verilog/`, the block's netlist over `block/polsh_block.v`, and the pin-access table, the block report and the comparison table over `doc/pin_access.rst`, `doc/block_floorplan.rst` and `doc/comparison.rst`. The transient benches in `benches/` print their toggle rate, and signoff then runs `.venv/bin/python -m polsh post CELL` in each run's folder, which measures the delays, transitions, settled levels, static currents and energy per cycle from the raw files and runs the stress monitor over every transient (`python -m polsh stress DECK` runs the monitor alone). The supply-sequence bench of LSUP_X1 takes `python -m polsh sequences` instead, which checks that X follows A once both supplies are up and gives the static currents and stress in the settled windows of each sequence. `.venv/bin/python -m polsh compare` runs the same benches on LSUP_X1 and on the kit's sg13g2_LevelUp and sg13g2_inv_1 at every corner and temperature, and writes the comparison table of `doc/comparison.rst`. `.venv/bin/python -m polsh kit` prints figures of the kit's own cells measured from its GDS, which the template and the docs quote: how far its standard cells reach past their VSS edge, and the size, pitch and gate lengths of sg13g2_LevelUp.

## Sign-off

`signoff` is the project's sign-off tool and is needed for `make signoff`. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and that the library is not signed off yet. `signoff/polsh.limits.toml` holds the kind, kit and corners, and is a locked copy that must not be edited.

## Tools

| tool | used for |
|---|---|
| Python 3.12 and uv | the package and its tests |
| KLayout 0.30 (the `klayout` Python module) | drawing the layouts |
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | PCells, layer map, models, DRC and LVS decks |
| ngspice 45 | the schematic study, the benches, the characteriser and the comparison |
| OpenROAD, with the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | the pin-access check and the routed block |
| signoff, with Magic, Netgen and KLayout | sign-off |
| Icarus Verilog | the test that simulates the block's netlist |
| GNU make | the two commands above |

Continuous integration runs `.ci/run`, which installs what it needs, rebuilds every cell, checks pin access, extracts and characterises the cells, writes the Verilog models, routes the block, runs the sign-off and the tests, and prints `signoff/pending` and the time of each step.
