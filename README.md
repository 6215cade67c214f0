<!-- ------------------------------------------------------------------------------
     README.md   the seven_carry standard-cell library
     ------------------------------------------------------------------------------ -->

# seven_carry

seven_carry is a standard-cell library for the IHP SG13G2 process on a 7-track row of 2.94 um. It is built around the hybrid-CMOS full adder of "Energy-Efficient CMOS Full Adders" (Section III, Fig. 4) and is aimed at an open-shuttle tapeout. Every view is generated from source: layouts are drawn in Python on klayout.db with the project's own PCells, and LEF and Verilog are written from the layouts, the schematics and the tt Liberty.

## 1 Requirements

The build needs the tools below on PATH and the kit under `PDK_ROOT`.

| Tool | Use |
|------|-----|
| `PDK_ROOT` with `ihp-sg13g2` | rule tables, device models, DRC and LVS decks |
| Python 3.11 with `venv` | layout scripts, LEF and Verilog writers, tests (packages in `requirements.txt`) |
| ngspice | simulation with the project's own spiceinit |
| KLayout, Magic, Netgen | used by `signoff` |
| OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and Yosys | placement and routing of the blocks |
| `signoff` | the project's sign-off |

`signoff` is a tool the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

## 2 Use

On a fresh machine, with `PDK_ROOT` and `FLOW_HOME` set, the library is built with

    make

and then checked with `make check`. The first Python step creates the virtual environment `build/venv` from `requirements.txt`, so these two commands are all the set-up that the build needs.

The logic cells that carry a `cells/CELL/CELL.place` are placed and routed by the exact CP-SAT model of `seven_carry/cellgen` (OR-Tools, pinned in `requirements.txt`). The model runs at design time only, with

    make solve CELL=INV_1

which steps the width up from the floor that the rules set until a placement routes, on one worker with a fixed seed and deterministic limits, and writes `cells/CELL/CELL.place`. Its header holds a hash of the CDL, the rule values, the template values and the OR-Tools version, and `make` draws the GDS from the committed file without solving. The build stops with a one-line message when the file is missing, garbled or stale. `LABELS="P PN"` names inner nets that the benches probe.

Liberty at the three corners of `signoff/seven_carry.limits.toml` is written to `build/lib` by

    make lib

which extracts every cell with `signoff extract` and characterises the extracted netlists in ngspice, at most `JOBS` runs at a time. Every output of a cell carries the grid point's load. The ss corner is at 125 C. At 1.08 V the slow process is slower at -40 C, and no shipped Liberty covers that case. Each run prints its transient count and CPU time by cell and corner, and keeps them in `build/characterise/budget.csv`. The Verilog models take their path delays from the tt Liberty, so `make` runs these steps as well.

The blocks of `blocks/` are placed and routed with

    make block

which assembles the flow platform under `build/platform` from `platform/`, the kit's technology LEF and KLayout files, and the library's LEF, Liberty and GDS, and then runs OpenROAD-flow-scripts on each block into its own run folder `build/block/NAME`, ending in `6_final.odb` and `6_final.gds`. The flow uses `JOBS` threads. The platform holds every netlist as written: instances are dont_touch from the floorplan on, ports are not buffered, and the repair passes and clock tree synthesis are skipped.

The density rules of the kit are run on the merged GDS of one routed block, `DENSITY_BLOCK` (`adders` unless set), by

    make density

which keeps the deck's log and marker database in `build/density` and writes `doc/results/density.rst`. Unmet rules are listed in that report and do not stop the build, while a deck that cannot run or an output that cannot be read does.

Every logic cell is simulated beside the kit's cells for its function by

    make compare

which extracts the kit's cells with `signoff extract` into `build/compare/kit`, maps the kit's full adder and 4-bit adder from `a + b + ci` with yosys and abc onto the kit's typical Liberty, and drives every design through extracted sg13g2_inv_1 drivers at tt with 1.2 V and 0.6 V. It writes `doc/results/kit_comparison.rst`, a plot of delay against energy in `build/compare/delay_energy.png`, and the figures in `build/compare/results.json`. A target of the plan that is not met must stand in `signoff/pending` under its key `compare:DESIGN:FIGURE`, and the target fails when the list and the targets disagree. The rows for the unmet targets, with their figures, are written to `build/compare/pending_rows.txt`.

The tests and the sign-off are run with

    make check

which checks that the tools are on PATH, builds the library and the blocks, and then runs `make signoff`, `make density`, `make compare`, `make datasheets`, `make pages` and `make test` in that order. A failing step after the build does not stop the later ones, and the target fails if any step failed. Each step's time is printed and kept in `build/check_times.txt`, and `make pages` fails when the datasheets, the comparison page or the density report that this run wrote differ from the committed pages. `make signoff` runs `signoff run` on `JOBS` cores for each configuration: `signoff/seven_carry.toml` signs off the library and its routed adders block, and `signoff/rca4.toml` signs off the routed RCA4 as an analog block, with drc, lvs, pex, a sum bench at every corner and the supply-sweep search at tt. Each run has its own last line.

The datasheets in `doc/datasheets` and their layout pictures in `build/datasheets` are written by

    make datasheets

Each page lists the specification rows of its cell with the values of the last sign-off run, read from `build/signoff/seven_carry/spec/values.csv`. The target must therefore run after `make signoff`, and it stops with a one-line message when that file is missing. The pages are committed and the pictures are not, so a page shows its picture only after this target has run.

`.ci/run` installs the Debian packages that the build needs and runs `make check`. It then prints `signoff/pending`, the time of each signoff check from its report, the time of each step, and its own wall and CPU time.

## 3 Contents

The source tree is laid out as below.

| Folder | Contents |
|--------|----------|
| `seven_carry/` | row template, rule reader, layer table, PCells, layout helpers, LEF and Verilog writers, spiceinit, characteriser, Liberty writer and reader, check of the Liberty between its grid points, datasheet writer, platform assembly, checks of placed blocks, block schematic writer, supply-sweep search, density deck runner, comparison bench |
| `seven_carry/cellgen/` | exact placer and router of the logic cells: lane grid, placement enumeration, candidate shapes and their pair rules, routing model, width search, `.place` files, drawing |
| `seven_carry/islands.py` | the island placer and grid router that still draws FA_HYB_1 |
| `cells/CELL/` | hand-written schematic `CELL.cdl`, layout script `CELL.py`, generated solution `CELL.place` of a logic cell drawn by the model, generated Verilog `CELL.v` with specify |
| `lef/` | generated LEF of each cell and of the site |
| `platform/` | OpenROAD-flow-scripts platform of the 2.94 um row: settings, tracks, taps, supply grid and the hooks that keep netlists fixed |
| `blocks/NAME/` | structural Verilog, SDC and flow settings of each block |
| `benches/` | SPICE decks and the sweep command that signoff runs on the extracted netlists |
| `signoff/` | sign-off configurations of the library and of RCA4, the locked limits file, the pending list |
| `doc/` | design review table, generated datasheets, the density report, the comparison with the kit and design notes |
| `tests/` | pytest files with their cases |

The locked limits file `signoff/seven_carry.limits.toml` is the specification's part of the configuration and is never edited here.
