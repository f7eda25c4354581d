# obkeep

obkeep is a library of domino standard cells for the SkyWater SKY130 process, and the Python tool that draws, checks and characterises them. The cells are meant to survive coupling onto the dynamic node. Every domino cell has a high-Vt keeper on its own diffusion, a high-skewed output inverter and a dynamic node (`dyn`) drawn with twice the minimum metal spacing.

The cells sit on a tall row of their own: the site `obk_tall` is 0.46 um wide and 5.44 um high (16 horizontal tracks of 0.34 um), with 0.62 um met1 rails, li1 pins on track crossings and separate tap cells. Every number that the cells share is in `tech/row_template.toml`.

## Cells

| Cell | Function | Style | Size (sites) | State |
|---|---|---|---|---|
| obk_dmaj3_4 | Z = CLK & (A&B \| B&C \| A&C) | footed domino, x4 output | 10 | drawn by the gdstk generator, LVS and DRC clean, 23 relaxed rules (`doc/relaxed/obk_dmaj3_4.txt`); Liberty with input rules at tt, ss_hot and sf_hot; datasheet `doc/datasheets/obk_dmaj3_4.rst` |
| obk_dor4_4 | Z = CLK & (A \| B \| C \| D) | footless domino, x4 output | 9 | drawn by the gdstk generator, LVS and DRC clean, 21 relaxed rules (`doc/relaxed/obk_dor4_4.txt`); Liberty with input rules at tt, ss_hot and sf_hot; datasheet `doc/datasheets/obk_dor4_4.rst` |
| obk_dao21_4 | Z = CLK & (A1&A2 \| B1) | footed domino, x4 output | 12 | drawn by the gdstk generator, LVS and DRC clean, 27 relaxed rules (`doc/relaxed/obk_dao21_4.txt`); Liberty with input rules at tt, ss_hot and sf_hot; datasheet `doc/datasheets/obk_dao21_4.rst` |
| obk_tap | VPWR and VGND tied to the n-well and substrate | tap | 1 | drawn |
| obk_fill_1, obk_fill_2, obk_fill_4 | filler | spacer | 1, 2, 4 | drawn |

The remaining cells of the first release (obk_dor8_4, obk_dor8n_4, obk_inv_2, obk_inv_8, obk_buf_8, obk_tiehilo) are listed in `signoff/pending` until they are drawn. See `doc/cells.rst` for the circuits and the input rules that every domino cell relies on.

## Setting up

You need the machine's process kit under `$PDK_ROOT` (sky130A), Magic, Netgen, ngspice, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` and the sign-off command `signoff` on the path. Two commands set up and test a clone:

    make build
    make test

`make build` installs the package and its Python dependencies (`pip install -e ".[test]"`), then builds everything that the tests read:

| Target | What it writes |
|---|---|
| `make cells` | GDS, .mag and LEF of every cell under `build/`, and the extracted netlists under `build/extracted/` |
| `make char` | Liberty of the domino cells at tt, ss_hot and sf_hot under `build/lib/CORNER/`, and Verilog with specify delays under `build/verilog/` |
| `make block` | the routed domino block `obk_carry4` (`build/block/6_final.odb` and `.gds`, described in `doc/block.rst`), with its rows held to the template's tap pitch |

`make test` runs pytest and then `signoff run signoff/obkeep.toml`, whole, and prints the time of each against its budget. `make xtalk` runs the crosstalk study of `doc/xtalk.rst`, which CI does not run, because signoff's crosstalk benches make the same measurements. `make sizing` runs the sizing study of `doc/sizing.rst`, which CI does not run either. `.ci/run` does all of this on a fresh clone, with each step timed.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs but does not contain. It judges DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and the specification rows. A result is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While items are still open, they are rows of `signoff/pending`, and the verdict is `SIGNOFF OPEN`. The specification's limits are in `signoff/obkeep.limits.toml`, a locked copy that must never be edited here.

## The obkeep command

| Command | What it does |
|---|---|
| `obkeep build CELL ...` or `obkeep build --all` | draws each cell from `cells/CELL/` with LibreCell's lclayout, or with the project's gdstk generator where lclayout cannot serve, writes `build/gds/CELL.gds` and the build report `build/relaxed/CELL.txt` (the path that served, and the relaxed-rule report measured on the GDS), then has Magic write `build/mag/CELL.mag` and `build/lef/CELL.lef`; it also writes the site LEF `build/lef/obk_tall.lef` |
| `obkeep char --corners tt,ss,sf [CELL ...]` | characterises each domino cell on `build/extracted/CELL.spice`, one ngspice process per corner and one thread each, bisects the input rules of the footed cells (one more process per cell and corner), and writes `build/lib/CORNER/CELL.lib` and, from the tt tables, `build/verilog/CELL.v` |
| `obkeep rules CELL` | signoff's bench of a footed cell's input rules: reads the committed Liberty at the corner that signoff sets and runs each rule at its value and 30 % short of it on signoff's netlist |
| `obkeep refresh` | copies the built LEF files over the committed ones in `lef/`, the build reports over `doc/relaxed/`, the Liberty over `lib/` and the generated Verilog over `verilog/` (run it after a change, then commit) |
| `obkeep xtalk CELL ... [--c12 5f:60f:5f] [--tf 20p:2n] [--corners tt,ss_hot,sf_hot]` | couples an ideal aggressor ramp through C12 onto `dyn` of each extracted cell and finds, for each mode, C12 and corner, the fastest edge that does not flip Z, beside the crosstalk model's edges; one ngspice process per corner (and per group of cells where there are more cores), reports on stdout and CSV files under `build/xtalk/CORNER/` |
| `obkeep sizing CELL ... [--jobs 2] [--corners tt,ss_hot,sf_hot]` | sweeps the widths of the footer, pull-down, precharge and output inverter of each extracted cell, one role at a time and then in combinations, and runs the evaluate and hold benches and a one-cycle energy deck at each point and corner, with the keeper grown by its rule where a point needs it; tables on stdout and in `build/sizing/CELL.txt`, every point in `build/sizing/CELL.csv` |
| `obkeep coupling [--gds GDS] [--netlist V] [--cell-gds GDS ...]` | extracts a routed block (default `build/block/6_final.gds`) with Magic and reports the coupling from every net onto each `dyn`, classed as routed, supply, another cell's or the cell's own, in `build/coupling/` |
| `obkeep datasheet CELL ... [--values PATH] [--run NAME]` | writes a one-page datasheet of each domino cell beside its nearest kit cell, at tt, ss_hot and sf_hot: `doc/datasheets/CELL.rst`, `build/datasheets/CELL.pdf` and the delay-over-load plot `build/datasheets/CELL_delay.png`. Every figure is read from the committed Liberty, the schematic and signoff's spec values (default `build/signoff/obkeep/spec/values.csv`), and the page names the run given with `--run`, or else the values file and its date. It fails on a missing file, value or input rule |
| `obkeep check-template [GDS ...] [--block GDS]` | holds finished cell GDS files (default `build/gds/*.gds`) to the row template. With `--block` it holds the rows of a placed block (such as `build/block/6_final.gds`) to the template's tap pitch and tap distance, and checks cell files only where they are named |

`obkeep build` and `obkeep char` never write into `lef/`, `doc/relaxed/`, `lib/` or `verilog/`, so that signoff's `rebuilt` check compares a fresh build with what is committed.

lclayout runs first, with the technology file `tech/lclayout_tech.py`, `PYTHONHASHSEED=0` and the cell's committed `lclayout_placement.json`, on a copy of the schematic with nmos and pmos models. obkeep then moves its cell onto the row and adds what lclayout does not draw: the template's rails, wells and implants, hvtp and npc, doubled diffusion contacts, the kit's end enclosures and least areas, and li1 pins on track crossings. The gdstk generator draws the cell instead when lclayout stops, when the post-processing cannot keep a rule, when the cell fails the template check or cannot be matched by `signoff extract`, or when it is wider than the generator's cell. The build prints which path served and why. Today lclayout stops on obk_dmaj3_4 and obk_dor4_4 because it cannot route `dyn`, so the gdstk generator draws every cell of the library; the test inverter `tests/cases/lclayout/obk_inv_lc` goes through lclayout. `doc/layout.rst` describes both paths.

The placement list in `cell.toml` gives the diffusion strips (in half-site columns and um heights), the gate straps, contacts, wires and pins. The generator checks every gate of the placement against a device of the schematic (model, W and the nets on each side) before it draws anything.

## Packages

The Python package depends on `gdstk`, `klayout`, `lclayout` (0.0.18) and `matplotlib` (for the datasheets' PDF and plot) from PyPI and on `pytest` for the tests. All three layout packages are served, so no substitute was needed.

## Layout

| Path | Contents |
|---|---|
| `obkeep/` | the Python package: `cli.py`, `template.py`, `layout/` (lclayout front end, gdstk generator, tap and fill cells, Magic export), `char/` (characterisation, input rules and their bench), `xtalk/` (crosstalk model and search), `views/` (site LEF, Liberty reader, datasheets), `checks/` (template check, relaxed-rule report, block coupling, recorded rows) |
| `tech/` | `row_template.toml` and the lclayout technology file `lclayout_tech.py` |
| `cells/CELL/` | the schematic `CELL.cdl`, written as a schematic and never derived from layout, the placement list `cell.toml` and lclayout's placement `lclayout_placement.json` |
| `lef/`, `lib/CORNER/`, `verilog/` | committed views: LEF, Liberty per cell and corner, Verilog models (the domino cells' generated by `obkeep char`) |
| `signoff/` | `obkeep.toml`, the locked `obkeep.limits.toml`, `pending` |
| `benches/` | signoff's SPICE benches: hold and glitch, evaluate delay, kit cells, interface rule |
| `block/` | the domino block's Verilog, SDC, flow settings and its timing report |
| `doc/` | the user guide pages (cells, layout, block, crosstalk, sizing), the design review record, the committed relaxed-rule reports `relaxed/CELL.txt` and the generated datasheets `datasheets/CELL.rst` with the spec values they were made from |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes |
