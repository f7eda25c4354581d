# obkeep

obkeep is a library of domino standard cells for the SkyWater SKY130 process, and the Python tool that draws, checks and characterises them. The cells are meant to survive coupling onto the dynamic node. Every domino cell has a high-Vt keeper on its own diffusion, a high-skewed output inverter and a dynamic node (`dyn`) drawn with twice the minimum metal spacing.

The cells sit on a tall row of their own: the site `obk_tall` is 0.46 um wide and 5.44 um high (16 horizontal tracks of 0.34 um), with 0.62 um met1 rails, li1 pins on track crossings and separate tap cells. Every number that the cells share is in `tech/row_template.toml`.

## Cells

| Cell | Function | Style | Size (sites) | State |
|---|---|---|---|---|
| obk_dmaj3_4 | Z = CLK & (A&B \| B&C \| A&C) | footed domino, x4 output | 10 | drawn, LVS and DRC clean; no Liberty yet |
| obk_tap | VPWR and VGND tied to the n-well and substrate | tap | 1 | drawn |
| obk_fill_1, obk_fill_2, obk_fill_4 | filler | spacer | 1, 2, 4 | drawn |

The remaining cells of the first release (obk_dor4_4, obk_dao21_4, obk_dor8_4, obk_dor8n_4, obk_inv_2, obk_inv_8, obk_buf_8, obk_tiehilo) are listed in `signoff/pending` until they are drawn. See `doc/cells.rst` for the circuits and the input rules that every domino cell relies on.

## Setting up

You need the machine's process kit under `$PDK_ROOT` (sky130A), Magic, Netgen, ngspice, KLayout and the sign-off command `signoff` on the path. Install the package from the clone:

    python3 -m pip install -e ".[test]"

Build the library (GDS, .mag and LEF under `build/`, and the extracted netlists under `build/extracted/`):

    make build

Run the tests (pytest, then `signoff run signoff/obkeep.toml`, whole):

    make test

`.ci/run` does all three on a fresh clone.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs but does not contain. It judges DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and the specification rows. A result is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While items are still open, they are rows of `signoff/pending`, and the verdict is `SIGNOFF OPEN`. The specification's limits are in `signoff/obkeep.limits.toml`, a locked copy that must never be edited here.

## The obkeep command

| Command | What it does |
|---|---|
| `obkeep build CELL ...` or `obkeep build --all` | draws each cell from `cells/CELL/CELL.cdl` and `cells/CELL/cell.toml` with the project's gdstk generator, writes `build/gds/CELL.gds`, then has Magic write `build/mag/CELL.mag` and `build/lef/CELL.lef`; it also writes the site LEF `build/lef/obk_tall.lef` |
| `obkeep refresh` | copies the built LEF files over the committed ones in `lef/` (run it after a layout change, then commit) |
| `obkeep check-template [GDS ...]` | holds finished GDS files (default `build/gds/*.gds`) to the row template |

`obkeep build` never writes into `lef/`, so that signoff's `rebuilt` check compares a fresh build with what is committed. The placement list in `cell.toml` gives the diffusion strips (in half-site columns and um heights), the gate straps, contacts, wires and pins. The generator checks every gate of the placement against a device of the schematic (model, W and the nets on each side) before it draws anything.

LibreCell's lclayout front end, named in the architecture as the first layout path, is not written yet. The gdstk generator, which the architecture names as its fallback, draws every cell today.

## Packages

The Python package depends on `gdstk` and `klayout` from PyPI and on `pytest` for the tests. Both layout packages are served, so no substitute was needed.

## Layout

| Path | Contents |
|---|---|
| `obkeep/` | the Python package: `cli.py`, `template.py`, `layout/` (gdstk generator, tap and fill cells, Magic export), `views/`, `checks/` |
| `tech/` | `row_template.toml` |
| `cells/CELL/` | the schematic `CELL.cdl`, written as a schematic and never derived from layout, and the placement list `cell.toml` |
| `lef/`, `verilog/` | committed views |
| `signoff/` | `obkeep.toml`, the locked `obkeep.limits.toml`, `pending` |
| `doc/` | the user guide pages and the design review record |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes |
